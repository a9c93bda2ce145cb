#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# retime.tcl  capture windows of the serializer's crossings
# ------------------------------------------------------------------
# usage: tclsh bench/retime.tcl [--corner CORNER] [--folder DIR] [--jobs N] [--shifts PS,PS,..] [--step PS]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench op stage.tcl]

# ==================================================================
# settings
# ==================================================================

# timing, seconds
set bit          800e-12
set assert       50e-12    ;# each chain's reset rises from 0 to this time
set release      200e-12   ;# and lets go this long before its feed's first edge
set lead         350e-12   ;# the earliest feed's first edge
set first_edge   1.2e-9
set word_change  3.2e-9
set tail         0.7e-9    ;# covers the last cell bit, read one clock-to-output delay and half a bit after its edge
set max_step     5e-12     ;# at 10 ps most runs at tt stopped on an HBT thermal NaN and were repeated

# search, picoseconds
set reach        700
set resolution   20        ;# an edge is found when its last pass and first failure are this close
set copies_max   1
set jobs         2         ;# in sign-off three corners run at once beside the lanes, each lane one ngspice
set runs_max     24

# Operating point. Every reset stands released and every feed at its first
# level at the start, whatever the shift, so every run has the operating
# point of the run without a shift. Every run skips gmin stepping, so that
# where direct Newton fails (ss and ff) it goes to source stepping at once:
# dynamic and true gmin stepping before it cost 45 to 150 CPU s a run there,
# against about 20 s, and one method at a corner gives every run the same
# start. Where source stepping fails, that run and the later ones take
# ngspice's whole sequence.
set op_options   "gminsteps=0"

# first and second word of each copy's two cells, d0 first
set words {a {0 1 0 0  1 1 0 0}  b {1 0 0 1  0 0 1 0}}

# clock pins of the lane's blocks that a deck leaves out (mux4_cmos_pins_tb,
# cmos_divider_pins_tb, tt)
set pins {ck312 3.0f ck625 3.0f ck1g25 11.0f divider_ck 19.9f}

set leaves {clock_receiver cml_latch cml_divider cml_to_cmos cmos_divider
            mux4_cmos cmos_to_cml ser2}
set cell_library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# ==================================================================
# options
# ==================================================================

set corner tt
set folder ""
set probe  {}
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --folder { set folder $value }
        --jobs   { set jobs $value }
        --shifts { set probe [split $value ,] }
        --step   { set max_step [expr {$value * 1e-12}] }
        default {
            puts stderr "usage: retime.tcl \[--corner CORNER\] \[--folder DIR\] \[--jobs N\] \[--shifts PS,PS,..\] \[--step PS\]"
            exit 2
        }
    }
}

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff} {
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
} elseif {$folder eq ""} {
    set folder [file join $root build retime $corner]
}
file mkdir $folder
set folder [file normalize $folder]

proc fail {message} {
    puts stderr "retime.tcl: $message"
    exit 1
}

if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} { fail "--jobs must be 1, 2 or 3" }
foreach shift $probe {
    if {![string is integer -strict $shift] || abs($shift) > $reach} { fail "shift $shift is not a whole number of ps within $reach" }
}
if {[llength $probe] > 4} { fail "at most four shifts a run" }

set includes {}
if {$signoff} {
    lappend includes $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    set netlist [stage::read_text $::env(SIGNOFF_NETLIST)]
    foreach name $leaves {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $netlist]} {
            lappend includes [file join $root ip $name.sp]
        }
    }
} else {
    foreach name $leaves { lappend includes [file join $root ip $name.sp] }
}
lappend includes $cell_library
foreach path $includes {
    if {![file exists $path]} { fail "no $path" }
}

# ==================================================================
# deck
# ==================================================================

# One run holds the reference side and one shifted copy, or up to four
# copies when run by hand with --shifts.
#
# The reference side is a whole clock chain from its own 5 GHz feed, the
# blocks of clock_chain with their wires. Its ck312 and ck625 clock the 4:1
# cells of every copy and its ck1g25p and ck1g25n, through the serializer's
# delay rppd (d1g25p, d1g25n), the 8:4 stage of every copy.
#
# A copy is the rest of a clock chain (receiver, reset converter, both CML
# dividers and cml_to_cmos, the CMOS divider standing as its pins) on a
# feed of its own that starts later by the copy's shift. Its ck1g25 clocks
# two 4:1 cells, whose converted bits go to the inputs of an 8:4 stage on
# the reference clock, and its ck2g5 clocks a 4:2 stage that takes the
# output of that 8:4 stage. A positive shift is therefore the hold side of
# the 4:1 crossing, the setup side of the 8:4 capture and the hold side of
# the hand-over.
#
# Every chain starts from its operating point with the reset released and
# its feed at its first level. Its own reset source then rises, holds the
# CML dividers by their reset devices for as long as the chain stands, and
# lets go 200 ps (release) before the feed's first edge, whatever the
# shift, so that each chain starts as after a reset in the lane. A chain
# that stood released while the other ran did not keep its dividers'
# phase. The reference's CMOS divider takes its reset from a source held
# low, its counter set at 2 by .ic, so that the second rising ck1g25 edge of
# the reference captures a word without the synchronizer's edges. The first
# ck1g25 period of a chain is short, so it is left to select the bit before
# the first word.
# The first word stands at the data pins from the start and the second
# changes inside the capture window, both through one kit buffer a bit as
# in the lane.

# The serializer's delay rppd of the 8:4 clock, one a side, as drawn in
# ip/serializer.sp, their substrate on VSS.
proc delay_lines {vss} {
    set lines [regexp -all -inline -line {^xrd84[pn]\s.*$} [stage::read_text [file join $::root ip serializer.sp]]]
    if {[llength $lines] != 2} { fail "no delay rppd pair in ip/serializer.sp" }
    lmap line $lines {
        if {![regsub {^(xrd84[pn]\s+\S+\s+\S+\s+)vss\s} $line "\\1$vss " line]} { fail "no substrate pin in $line" }
        set line
    }
}

proc copy_subckt {} {
    global pins
    set deck {}
    lappend deck ".subckt retime_copy clk5g_p clk5g_n rst ck312 ck625 ck1g25pr ck1g25nr"
    lappend deck "+ da0 da1 da2 da3 db0 db1 db2 db3 vcc vdd vss vbn"
    lappend deck ""
    lappend deck "* clock chain, CMOS divider left out"
    set header 1
    set dropped 0
    foreach line [lrange [reference_subckt] 1 end] {
        if {$header && [string match +* $line]} continue
        set header 0
        if {[string match .ends* $line]} continue
        if {[regexp {^xcmosdiv\s} $line]} { incr dropped; continue }
        lappend deck $line
    }
    if {$dropped != 1} { fail "no CMOS divider in clock_chain to leave out" }
    lappend deck ""
    lappend deck "* lane wires on the chain outputs, and the serializer's delay of the 8:4 clock"
    foreach {net cap} {ck5p 18f ck5n 18f ck2g5p 42f ck2g5n 42f ck1g25p 30f ck1g25n 30f ck1g25 70f d1g25p 24f d1g25n 24f} {
        lappend deck [format "cw%-9s %-9s vss  %s" $net $net $cap]
    }
    foreach line [delay_lines vss] { lappend deck $line }
    lappend deck ""
    lappend deck "* pins of the blocks the copy leaves out"
    lappend deck [format "cpdivck    ck1g25  vss  %s" [dict get $pins divider_ck]]
    lappend deck [format "cpcells    ck1g25  vss  {6*%s}" [dict get $pins ck1g25]]
    for {set index 0} {$index < 4} {incr index} {
        lappend deck [format "xpin84%d    d1g25p d1g25n vcc vss vbn  clock_pin units=2" $index]
    }
    lappend deck "xpin42     ck2g5p ck2g5n vcc vss vbn  clock_pin units=3"
    lappend deck "xpin21     ck5p ck5n vcc vss vbn  clock_pin units=4"
    lappend deck ""
    lappend deck "* 4:1 cells and converters"
    foreach cell {a b} {
        lappend deck [format "xcell%s  d%s0 d%s1 d%s2 d%s3  ck312 ck625 ck1g25  q%s qb%s  vdd vss  mux4_cmos" \
            $cell $cell $cell $cell $cell $cell $cell]
        lappend deck [format "xconv%s  q%s qb%s  cml%sp cml%sn  vcc vdd vss vbn  cmos_to_cml" $cell $cell $cell $cell $cell]
        lappend deck [format "cwq%s    q%s    vss  4f" $cell $cell]
        lappend deck [format "cwqb%s   qb%s   vss  4f" $cell $cell]
        lappend deck [format "cwcml%sp cml%sp vss  10f" $cell $cell]
        lappend deck [format "cwcml%sn cml%sn vss  10f" $cell $cell]
    }
    lappend deck ""
    lappend deck "* 8:4 on the reference clock, inverted as in the serializer"
    lappend deck "x84  cmlap cmlan cmlbp cmlbn  ck1g25nr ck1g25pr  halfp halfn  vcc vss vbn  ser2"
    lappend deck "cwhalfp  halfp  vss  12f"
    lappend deck "cwhalfn  halfn  vss  12f"
    lappend deck ""
    lappend deck "* 4:2 on this copy's clock, its b input from a converter at rest"
    lappend deck "xrest    vss vdd  restp restn  vcc vdd vss vbn  cmos_to_cml"
    lappend deck "cwrestp  restp  vss  12f"
    lappend deck "cwrestn  restn  vss  12f"
    lappend deck "x42  halfp halfn restp restn  ck2g5p ck2g5n  quarterp quartern  vcc vss vbn  ser2 units=3"
    lappend deck "cwquarp  quarterp vss  8f"
    lappend deck "cwquarn  quartern vss  8f"
    lappend deck ".ends retime_copy"
    return $deck
}

# The reference chain: clock_chain itself, its CMOS divider's reset on a
# pin of its own.
proc reference_subckt {} {
    set text [stage::read_text [file join $::root ip clock_chain.sp]]
    if {![regexp {(?w)^\.subckt clock_chain .*?^\.ends[^\n]*} $text body]} { fail "no clock_chain in ip/clock_chain.sp" }
    if {[regsub -line {^\.subckt clock_chain (\S+ \S+) rst } $body {.subckt retime_reference \1 rst rstcmos } body] != 1
        || [regsub -line {^(xcmosdiv\s+\S+\s+)rst } $body {\1rstcmos } body] != 1
        || [regsub -line {^\.ends.*$} $body {.ends retime_reference} body] != 1} {
        fail "clock_chain no longer has the ports or CMOS divider the reference takes apart"
    }
    split $body \n
}

# Emitter followers of a CML stage's clock input, for the stages a deck
# leaves out. They stand for the pins' load only, so they run without
# self-heating: with it, the first Newton iterate at ss and 105 C took their
# thermal nodes to NaN and no operating point was found.
proc pin_subckt {} {
    list \
        ".subckt clock_pin ckp ckn vcc vss vbn units=2" \
        "xqc1  vcc ckp cbp vss  npn13G2 Nx=1 selft=0" \
        "xqc2  vcc ckn cbn vss  npn13G2 Nx=1 selft=0" \
        "xmc1  cbp vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units} ad=1.9p as=3.4p pd=10.8u ps=21.4u" \
        "xmc2  cbn vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units} ad=1.9p as=3.4p pd=10.8u ps=21.4u" \
        "cwc1  cbp vss  30f      \$ wire and the clock pairs it drives" \
        "cwc2  cbn vss  30f" \
        ".ends clock_pin"
}

# Start of the reference feed and end of a run with SHIFTS, seconds.
proc timing {shifts} {
    global lead first_edge word_change bit tail
    set earliest 0
    set latest 0
    foreach shift $shifts {
        set earliest [expr {min($earliest, $shift)}]
        set latest [expr {max($latest, $shift)}]
    }
    set start [expr {$lead - $earliest * 1e-12}]
    if {$start < $::assert + $::release + 100e-12 - 1e-15} { fail "a chain's reset would not stand 100 ps" }
    set stop [expr {$start + $first_edge + 9.5 * $bit + $latest * 1e-12 + $tail}]
    list $start $stop
}

proc deck_text {shifts} {
    global includes pins words vbn_volts word_change first_edge max_step start_values held
    lassign [timing $shifts] start stop
    set count [llength $shifts]

    set deck {}
    lappend deck "retime  serializer crossings, copies shifted by [join $shifts {, }] ps"
    foreach path $includes { lappend deck ".include $path" }
    # With KLU's default pivoting the deck at ss_bcs_hot met a singular
    # matrix at an rppd node in every method and found no operating point.
    # Stricter pivots find it, and change neither iterations nor figures at tt.
    lappend deck "" [string trim ".option warn=1 klu pivrel=1e-2 pivtol=1e-12 $::op_options"] ""

    lappend deck "* supplies and tail gate"
    lappend deck "vvcc   vcc   0  {vcc}"
    lappend deck "vvdd   vdd   0  {vdd}"
    lappend deck "vbench vddl  0  {vdd}"
    lappend deck [format "vvbn   vbn   0  %.6g" $vbn_volts]
    lappend deck "cwvbn  vbn   0  100f"
    lappend deck ""

    lappend deck "* 5 GHz feeds, 600 mVppd into each receiver's 100 ohm, floating between"
    lappend deck "* their 50 ohm resistors as behind the board's coupling capacitors"
    set feeds [list r $start]
    set index 0
    foreach shift $shifts {
        lappend feeds [incr index] [expr {$start + $shift * 1e-12}]
    }
    foreach {side delay} $feeds {
        lappend deck [format "vclk%s  sn%s sp%s  pulse(0.6 -0.6 %.6gp 25p 25p 75p 200p)" $side $side $side [expr {$delay * 1e12}]]
        lappend deck "rclkp$side sp$side clkp$side 50"
        lappend deck "rclkn$side sn$side clkn$side 50"
    }
    lappend deck ""

    lappend deck "* resets, each chain's rising from the start and letting go [expr {round($::release * 1e12)}] ps"
    lappend deck "* before its feed's first edge, and the reference's CMOS divider's held low"
    foreach {side delay} $feeds {
        set edge [expr {($delay - $::release) * 1e12}]
        lappend deck [format "vrst%s  rstsource%s 0  pwl(0 0 %.6gp {vdd} %.6gp {vdd} %.6gp 0)" $side $side \
            [expr {$::assert * 1e12}] $edge [expr {$edge + 50}]]
        lappend deck "rrst$side  rstsource$side rst$side  50"
    }
    lappend deck "vrstcmos rstcmos 0  0"
    lappend deck ""

    lappend deck "* words, the first from the start and the second inside the capture window"
    set change [expr {($start + $first_edge + $word_change) * 1e12}]
    foreach cell {a b} {
        set pattern [dict get $words $cell]
        for {set bit 0} {$bit < 4} {incr bit} {
            set first [expr {[lindex $pattern $bit] ? "{vdd}" : "0"}]
            set second [expr {[lindex $pattern [expr {$bit + 4}]] ? "{vdd}" : "0"}]
            lappend deck [format "vw%s%d  w%s%d 0  pwl(0 %s %.6gp %s %.6gp %s)" $cell $bit $cell $bit \
                $first $change $first [expr {$change + 50}] $second]
        }
    }
    lappend deck "* One kit buffer a bit drives that pin of every copy, each through 20 fF."
    lappend deck "* The second word changes far from every capture edge, so its edge rate"
    lappend deck "* does not reach the crossings measured."
    foreach cell {a b} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend deck [format "xbuf%s%d  d%s%d  w%s%d  vddl 0  sg13g2_buf_1" $cell $bit $cell $bit $cell $bit]
            lappend deck [format "cwd%s%d   d%s%d  0  {%d*20f}" $cell $bit $cell $bit $count]
        }
    }
    lappend deck ""

    lappend deck "* reference chain"
    lappend deck "xref  clkpr clknr rstr rstcmos  ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25"
    lappend deck "+     ck625 ck312 ck156  vcc vdd 0 vbn  retime_reference"
    foreach {net cap} {ck5p 18f ck5n 18f ck2g5p 42f ck2g5n 42f ck1g25p 30f ck1g25n 30f
                       ck1g25 70f ck625 70f ck312 70f d1g25p 24f d1g25n 24f} {
        lappend deck [format "cw%-9s %-9s 0  %s" $net $net $cap]
    }
    foreach line [delay_lines 0] { lappend deck $line }
    lappend deck ""

    lappend deck "* pins of the lane's blocks that the run leaves out"
    lappend deck [format "cpck1g25  ck1g25  0  {8*%s}" [dict get $pins ck1g25]]
    set others [expr {8 - 2 * $count}]
    if {$others > 0} {
        lappend deck [format "cpck312   ck312   0  {%d*%s}" $others [dict get $pins ck312]]
        lappend deck [format "cpck625   ck625   0  {%d*%s}" $others [dict get $pins ck625]]
    }
    for {set index $count} {$index < 4} {incr index} {
        lappend deck [format "xpin84%d   d1g25p d1g25n vcc 0 vbn  clock_pin units=2" $index]
    }
    lappend deck "xpin42a   ck2g5p ck2g5n vcc 0 vbn  clock_pin units=3"
    lappend deck "xpin42b   ck2g5p ck2g5n vcc 0 vbn  clock_pin units=3"
    lappend deck "xpin21    ck5p ck5n vcc 0 vbn  clock_pin units=4"
    lappend deck "xtree     tree  ck312  vddl 0  sg13g2_buf_4"
    lappend deck "cwtree    tree  0  10f"
    lappend deck "xword     word  ck156  vddl 0  sg13g2_buf_4"
    lappend deck ""

    lappend deck "* shifted copies"
    for {set index 1} {$index <= $count} {incr index} {
        lappend deck [format "xc%d  clkp%d clkn%d rst%d ck312 ck625 d1g25p d1g25n" $index $index $index $index]
        lappend deck "+     da0 da1 da2 da3 db0 db1 db2 db3  vcc vdd 0 vbn  retime_copy"
    }
    lappend deck ""
    foreach line [reference_subckt] { lappend deck $line }
    lappend deck ""
    foreach line [copy_subckt] { lappend deck $line }
    lappend deck ""
    foreach line [pin_subckt] { lappend deck $line }
    lappend deck ""

    lappend deck "* start"
    lappend deck "* Node voltages of the parts at this corner. Every flip-flop that holds"
    lappend deck "* while the clocks stand is set by .ic to the state it has just before the"
    lappend deck "* first edge, so that no held state is left to the solver."
    foreach line [stage::lines [names $start_values $count] nodeset] { lappend deck $line }
    foreach line [stage::lines [pin_values $count] nodeset] { lappend deck $line }
    foreach line [stage::lines [names $held $count] ic] { lappend deck $line }
    lappend deck ""

    set saved {ck1g25 ck312 d1g25p d1g25n}
    for {set index 1} {$index <= $count} {incr index} {
        foreach net {ck1g25 qa qb cmlap cmlan cmlbp cmlbn halfp halfn ck2g5p ck2g5n
                     x84.a1p x84.a1n x84.b1p x84.b1n x42.a1p x42.a1n
                     xcella.h0 xcella.f0 xcella.m} {
            lappend saved xc$index.$net
        }
    }
    set vectors [join [lmap net $saved {string cat v( $net )}] { }]
    lappend deck ".control"
    lappend deck "set wr_singlescale"
    lappend deck "set wr_vecnames"
    lappend deck "option numdgt=7"
    lappend deck "save $vectors"
    lappend deck [format "tran %gp %.6gn 0 %gp" [expr {$max_step * 1e12}] [expr {$stop * 1e9}] [expr {$max_step * 1e12}]]
    lappend deck "wrdata waves.dat $vectors"
    lappend deck "rusage all"
    lappend deck "quit"
    lappend deck ".endc"
    lappend deck ".end"
    return [join $deck \n]
}

# ==================================================================
# runs
# ==================================================================

# Start one ngspice run in its own folder and return its channel.
proc start_run {name text} {
    global folder corner root signoff
    set run [file join $folder $name]
    file mkdir $run
    set out [open [file join $run deck.sp] w]
    puts $out $text
    close $out
    if {$signoff} {
        foreach init [glob -nocomplain -directory $folder .spiceinit] { file copy -force $init $run }
        set command [list sh -c "cd '$run' && exec ngspice -b deck.sp > run.log 2>&1"]
    } else {
        set command [list [info nameofexecutable] [file join $root scripts bench.tcl] [file join $run deck.sp] $corner $run]
    }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    return $channel
}

# Run the decks of DECKS (a dict of name and text), at most $jobs at a
# time, and fail on any that failed. The self-heating of an npn13G2 can
# take a Newton iterate to NaN after a singular matrix and stop a run on a
# time step too small at any instant. Such a run is repeated with a step
# 10 % shorter, which moves every time point, and then with 0.6 of it.
proc run_all {decks} {
    global jobs folder finished max_step
    set queue [dict keys $decks]
    set running {}
    set repeats [dict create]
    array unset finished
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set queue [lassign $queue name]
            set channel [start_run $name [dict get $decks $name]]
            fileevent $channel readable [list drain $channel $name]
            lappend running $name
        }
        vwait finished(any)
        foreach name $running {
            if {![info exists finished($name)]} continue
            set running [lsearch -all -inline -not -exact $running $name]
            set log [file join $folder $name run.log]
            set text [stage::read_text $log]
            if {[regexp {Transient op started} $text]} {
                set deck [dict get $decks $name]
                if {![regexp -line {^\.option .* gminsteps=0$} $deck]} {
                    fail "operating point only from the transient fallback, see $log"
                }
                puts stderr "retime.tcl: $name found no operating point without gmin stepping, repeated with ngspice's whole sequence as the later runs"
                set ::op_options ""
                file rename -force $log [file join $folder $name no_gmin.log]
                dict set decks $name [regsub -line {^(\.option .*) gminsteps=0$} $deck {\1}]
                lappend queue $name
                unset finished($name)
                continue
            }
            set count [expr {[dict exists $repeats $name] ? [dict get $repeats $name] : 0}]
            if {[regexp {Timestep too small} $text] && [regexp {temperature limiting function received NaN} $text]
                && $count < 2} {
                set step [format %gp [expr {[lindex {0.9 0.6} $count] * $max_step * 1e12}]]
                puts stderr "retime.tcl: $name stopped on a NaN of an HBT thermal node, repeated with a $step step"
                file rename -force $log [file join $folder $name stopped[incr count].log]
                dict set repeats $name $count
                dict set decks $name [regsub -line {^tran \S+ (\S+) 0 \S+$} [dict get $decks $name] "tran $step \\1 0 $step"]
                lappend queue $name
                unset finished($name)
                continue
            }
            if {$finished($name)} { fail "ngspice failed, see $log" }
            if {[regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
                fail "ngspice failed, see $log"
            }
        }
    }
}

proc drain {channel name} {
    global finished
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set finished($name) [catch {close $channel}]
    set finished(any) 1
}

# ==================================================================
# operating point
# ==================================================================

# Node voltages of the part decks (bench/op), named as in a copy or in the
# reference chain. A name that starts with @ stands for the copies: @.xcella.m
# becomes xc1.xcella.m, xc2.xcella.m and so on.
proc usable {node} {
    expr {[string first # $node] < 0 && ![string match n.* $node] && ![string match *.dt $node]}
}

# A net that only kit resistors and capacitors reach takes no nodeset
# under KLU ("doAnalyses: out of memory"), nor does a device's own node,
# except the HBTs' thermal and substrate nodes.
proc resistive {subckt node} {
    if {[regexp {\.(t|s1)$} $node]} { return 0 }
    set parts [split $node .]
    foreach instance [lrange $parts 0 end-1] {
        if {![dict exists $stage::subckts $subckt instances $instance]} { return 1 }
        set subckt [lindex [dict get $stage::subckts $subckt instances $instance] 0]
        if {![dict exists $stage::subckts $subckt]} { return 1 }
    }
    set net [lindex $parts end]
    if {![dict exists $stage::subckts $subckt nets $net]} { return 1 }
    foreach kind [dict get $stage::subckts $subckt nets $net] {
        if {$kind ni {rppd capacitor cap_cmim}} { return 0 }
    }
    return 1
}

proc part_values {} {
    global vbn_volts words
    set common [list vbn_volts $vbn_volts reset 0]
    set values [dict create]

    # clock chains, the copies without their CMOS divider
    set chain_ports {ck5p ck5p ck5n ck5n ck2g5p ck2g5p ck2g5n ck2g5n ck1g25p ck1g25p ck1g25n ck1g25n
                     ck1g25 ck1g25 ck625 ck625 ck312 ck312 ck156 ck156}
    foreach part {clock_cml_op clock_reset_op retime_cmos_op} {
        dict for {node value} [stage::op $part $common] {
            if {![usable $node]} continue
            if {[dict exists $values xref.$node] || [dict exists $values $node]} continue
            if {[dict exists $chain_ports $node]} {
                dict set values [dict get $chain_ports $node] $value
                dict set values @.$node $value
            } elseif {$node in {clk5g_p clk5g_n}} {
                dict set values [expr {$node eq "clk5g_p" ? "clkpr" : "clknr"}] $value
                dict set values [expr {$node eq "clk5g_p" ? "clkp@" : "clkn@"}] $value
            } elseif {![resistive retime_reference $node]} {
                dict set values xref.$node $value
                if {![string match xcmosdiv.* $node]} { dict set values @.$node $value }
            }
        }
    }

    # 4:1 cells and converters, first word at the pins
    set params [list vbn_volts $vbn_volts]
    foreach cell {a b} {
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set params $cell$bit [lindex [dict get $words $cell] $bit]
        }
    }
    dict for {node value} [stage::op retime_cells_op $params] {
        if {![usable $node]} continue
        if {[regexp {^x(cell|conv)[ab]\.(.*)$} $node -> kind inner]} {
            set model [expr {$kind eq "cell" ? "mux4_cmos" : "cmos_to_cml"}]
            if {![resistive $model $inner]} { dict set values @.$node $value }
        } elseif {[regexp {^(q[ab]|qb[ab]|cml[ab][pn]|d[ab][0-3])$} $node]} {
            dict set values @.$node $value
        }
    }

    # CML stages, every held latch at the zero its inputs carry
    set tree [stage::firm [stage::op cml_tree_op [list vbn_volts $vbn_volts]]]
    foreach {part instance} {xser84_0 x84 xser42_0 x42} {
        set model ser2
        dict for {node value} $tree {
            if {![usable $node] || ![string match $part.* $node]} continue
            set inner [string range $node [string length $part.] end]
            if {![resistive $model $inner]} { dict set values @.$instance.$inner $value }
        }
    }
    foreach {from to} {half0p halfp half0n halfn half1p restp half1n restn quarter0p quarterp quarter0n quartern} {
        if {[dict exists $tree $from]} { dict set values @.$to [dict get $tree $from] }
    }
    # the 8:4 clock behind the serializer's delay rppd, in the reference
    # and in each copy
    foreach net {d1g25p d1g25n} {
        if {![dict exists $tree $net]} { fail "no $net in cml_tree_op" }
        dict set values $net [dict get $tree $net]
        dict set values @.$net [dict get $tree $net]
    }

    # base to emitter drop of the CML stages' clock followers, by units
    global pin_drops
    set pin_drops [dict create]
    foreach {units stage ckp ckn} {2 xser84_0 d1g25n d1g25p  3 xser42_0 ck2g5p ck2g5n  4 xfinal ck5p ck5n} {
        foreach net [list $ckp $ckn $stage.cbp $stage.cbn] {
            if {![dict exists $tree $net]} { fail "no $net in cml_tree_op" }
        }
        dict set pin_drops $units [expr {([dict get $tree $ckp] - [dict get $tree $stage.cbp]
                                          + [dict get $tree $ckn] - [dict get $tree $stage.cbn]) / 2}]
    }
    return $values
}

# Emitters of the clock pin stand-ins of a deck with COUNT copies, one
# follower drop below their bases. Left at 0 V under bases near vcc, they
# kept the deck at ff_hot_low from any operating point.
proc pin_values {count} {
    global start_values pin_drops
    set pins {}
    for {set index $count} {$index < 4} {incr index} { lappend pins xpin84$index d1g25 2 }
    lappend pins xpin42a ck2g5 3  xpin42b ck2g5 3  xpin21 ck5 4
    for {set index 0} {$index < 4} {incr index} { lappend pins @.xpin84$index @.d1g25 2 }
    lappend pins @.xpin42 @.ck2g5 3  @.xpin21 @.ck5 4
    set values [dict create]
    foreach {pin base units} $pins {
        foreach side {p n} {
            if {![dict exists $start_values $base$side]} { fail "no nodeset for $base$side" }
            dict set values $pin.cb$side [expr {[dict get $start_values $base$side] - [dict get $pin_drops $units]}]
        }
    }
    names $values $count
}

# The flip-flops that hold while the clocks stand, at the state they have
# just before the first edge: the divider's synchronizer let go and its
# count at 2, and in each cell the zero word before in the d2, d3 and
# retiming flip-flops, the ck312 select low and the ck625 select high.
proc held_states {} {
    global vdd_volts
    set high $vdd_volts
    set states {}
    foreach {flop q} {xsy1 1 xsy2 1 xb0 0 xb1 1 xb2 0} {
        lappend states xref.xcmosdiv.$flop $q
    }
    foreach cell {xcella xcellb} {
        foreach {flop q} {xr2 0 xr3 0 xrt 0 xp312 1 xp625 0} {
            lappend states @.$cell.$flop $q
        }
    }
    set values [dict create]
    foreach {flop q} $states {
        set s [expr {$q ? 0 : $high}]
        dict set values $flop.s $s
        dict set values $flop.sb [expr {$high - $s}]
        dict set values $flop.fs $s
    }
    return $values
}

# VALUES with every @ name given once for each of COUNT copies, and the
# names that no net of the deck carries left out
proc names {values count} {
    set named [dict create]
    dict for {node value} $values {
        if {[string match xref.* $node]} {
            set inner [string range $node 5 end]
            if {$inner in [stage::ports retime_reference] || [resistive retime_reference $inner]} continue
        } elseif {[string match @.* $node]} {
            set inner [string range $node 2 end]
            if {$inner in [stage::ports retime_copy] || [resistive retime_copy $inner]} continue
        }
        if {[string first @ $node] < 0} {
            dict set named $node $value
            continue
        }
        for {set index 1} {$index <= $count} {incr index} {
            set name [string map [list @. xc$index. @ $index] $node]
            dict set named $name $value
        }
    }
    return $named
}

# ==================================================================
# measurement of one run
# ==================================================================

# Bits of each copy of the run in folder NAME, as a dict of copy index and
# figure dicts.
proc check {name shifts} {
    global folder root vdd_volts words bit
    lassign [timing $shifts] start stop
    set command [list python3 [file join $root bench retime_bits.py] \
        --waves [file join $folder $name waves.dat] --shifts=[join $shifts ,] --vdd $vdd_volts \
        --words-a [join [dict get $words a] {}] --words-b [join [dict get $words b] {}] \
        --word-change [expr {$start + $::first_edge + $::word_change}]]
    if {[catch {exec {*}$command 2>@1} result]} { fail "bit check of $name failed: $result" }
    set found [dict create]
    foreach line [split $result \n] {
        if {[regexp {^copy(\d+)_(\w+) = ([-+0-9.eE]+)$} $line -> index key value]} {
            dict set found $index $key $value
        }
    }
    for {set index 1} {$index <= [llength $shifts]} {incr index} {
        foreach point {cell capture handover} {
            if {![dict exists $found $index ${point}_errors]} { fail "no $point errors for copy $index of $name" }
        }
    }
    return $found
}

# ==================================================================
# main
# ==================================================================

set started [clock milliseconds]
stage::setup $corner $folder
if {$signoff} {
    set vdd_volts $::env(SIGNOFF_VDD)
} elseif {![regexp {vdd=([0-9.]+)} [stage::read_text [file join $root bench corners $corner.spi]] -> vdd_volts]} {
    fail "no vdd in the corner file of $corner"
}
set vbn_volts [stage::tail_gate]
set out [open [file join $folder retime_copy.sp] w]
puts $out [join [concat [reference_subckt] [copy_subckt] [pin_subckt]] \n]
close $out
stage::parse [file join $folder retime_copy.sp]
set start_values [part_values]
set held [held_states]

if {[llength $probe]} {
    run_all [dict create probe [deck_text $probe]]
    set found [check probe $probe]
    dict for {index figures} $found {
        dict for {key value} $figures { puts "copy${index}_$key = $value" }
    }
    exit 0
}

# ==================================================================
# search
# ==================================================================

# Each crossing has a setup and a hold edge, each known by the largest
# shift that passed and the smallest that failed. A positive shift is the
# hold side of the cell crossing and the hand-over and the setup side of the
# 8:4 capture. The nominal run measures the slack of every crossing, which
# places the first guesses. Each later round divides every open bracket,
# or steps past a guess that has not yet failed, with up to $copies_max
# shifts in each of $jobs runs.

set points {select capture handover}

proc sign_of {point side} {
    if {$point eq "capture"} { return [expr {$side eq "setup" ? 1 : -1}] }
    return [expr {$side eq "hold" ? 1 : -1}]
}

proc side_of {point shift} {
    if {[sign_of $point setup] * $shift > 0} { return setup }
    return hold
}

proc edge_open {point side} {
    global edges resolution
    set fail [dict get $edges $point $side fail]
    expr {$fail eq "" || $fail - [dict get $edges $point $side pass] > $resolution}
}

proc record {point shift passed} {
    global edges
    if {$shift == 0} {
        if {!$passed} { fail "the $point crossing fails without a shift" }
        return
    }
    set side [side_of $point $shift]
    set size [expr {abs($shift)}]
    set pass [dict get $edges $point $side pass]
    set fail [dict get $edges $point $side fail]
    if {$passed} {
        if {$fail ne "" && $size >= $fail} { fail "the $point $side window is not one interval: passes at $size ps beyond a failure at $fail ps" }
        if {$size > $pass} { dict set edges $point $side pass $size }
    } else {
        if {$size <= $pass} { fail "the $point $side window is not one interval: fails at $size ps inside a pass at $pass ps" }
        if {$fail eq "" || $size < $fail} { dict set edges $point $side fail $size }
    }
}

# Shifts of the next round, in ps.
proc next_shifts {} {
    global edges points reach resolution jobs copies_max
    set open {}
    foreach point $points {
        foreach side {setup hold} {
            if {[edge_open $point $side]} { lappend open [list $point $side] }
        }
    }
    set slots [expr {$jobs * $copies_max}]
    set wanted {}
    foreach item $open {
        lassign $item point side
        set sign [sign_of $point $side]
        set pass [dict get $edges $point $side pass]
        set fail [dict get $edges $point $side fail]
        set guess [dict get $edges $point $side guess]
        if {$fail eq ""} {
            if {$pass >= $reach} { fail "the $point $side edge is not bracketed within $reach ps" }
            # two shifts just inside one resolution about the slack, so
            # that they close the edge when it lies between them; then one
            # and three resolutions past the last pass
            set half [expr {$resolution / 2 - 1}]
            if {$guess ne "" && $guess > $pass + $resolution} {
                set targets [list [expr {max($pass + $resolution, $guess - $half)}] [expr {$guess + $half}]]
            } else {
                set targets [list [expr {$pass + $resolution}] [expr {$pass + 3 * $resolution}]]
            }
            set targets [lmap target $targets {expr {min($reach, $target)}}]
        } elseif {$fail - $pass > 80} {
            # a wide bracket: about the guess when it lies inside, else on
            # the side of the bracket nearer the guess
            if {$guess ne "" && $guess > $pass + 10 && $guess < $fail - 10} {
                set targets [list [expr {$guess - 10}] [expr {$guess + 10}]]
            } elseif {$guess ne "" && $guess <= $pass + 10} {
                set targets [list [expr {$pass + 20}] [expr {$pass + 40}] [expr {($pass + $fail) / 2.0}]]
            } else {
                set targets [list [expr {$fail - 20}] [expr {$fail - 40}] [expr {($pass + $fail) / 2.0}]]
            }
        } else {
            # middle first, then the quarters
            set width [expr {$fail - $pass}]
            set targets [list [expr {$pass + $width / 2.0}] [expr {$pass + $width / 4.0}] [expr {$pass + $width * 3 / 4.0}]]
        }
        # only shifts that are not known yet
        set inside {}
        foreach target $targets {
            set target [expr {round($target)}]
            if {$target > $pass + 2 && ($fail eq "" || $target < $fail - 2)} { lappend inside [expr {$sign * $target}] }
        }
        if {![llength $inside]} {
            set inside [list [expr {$sign * round($fail eq "" ? $pass + 20 : ($pass + $fail) / 2.0)}]]
        }
        lappend wanted [list $inside [expr {$fail eq "" ? 1e9 : $fail - $pass}]]
    }

    # one shift for every edge before a second for any, the widest brackets
    # first, shifts closer than 2 ps merged
    set wanted [lsort -real -decreasing -index 1 $wanted]
    set chosen {}
    for {set rank 0} {[llength $chosen] < $slots} {incr rank} {
        set more 0
        foreach item $wanted {
            set shift [lindex $item 0 $rank]
            if {$shift eq ""} continue
            set more 1
            set near 0
            foreach taken $chosen { if {abs($taken - $shift) <= 2} { set near 1 } }
            if {!$near && [llength $chosen] < $slots} { lappend chosen $shift }
        }
        if {!$more} break
    }
    return [lsort -integer $chosen]
}

# SHIFTS in runs of neighbouring shifts, as few copies a run as the jobs allow
proc pack {shifts} {
    global jobs copies_max
    set count [llength $shifts]
    set runs [expr {min($jobs, $count)}]
    set size [expr {max(int(ceil(double($count) / $runs)), 1)}]
    if {$size > $copies_max} { fail "more shifts than one round can run" }
    set packed {}
    for {set index 0} {$index < $count} {incr index $size} {
        lappend packed [lrange $shifts $index [expr {$index + $size - 1}]]
    }
    return $packed
}

set edges [dict create]
foreach point $points {
    foreach side {setup hold} { dict set edges $point $side [dict create pass 0 fail "" guess ""] }
}

set shifts {0}
set count 0
set copies 0
set nominal ""
while {1} {
    set decks [dict create]
    set names {}
    foreach group [pack $shifts] {
        set name run[incr count]
        dict set decks $name [deck_text $group]
        lappend names $name $group
        incr copies [llength $group]
    }
    run_all $decks
    foreach {name group} $names {
        set found [check $name $group]
        set index 0
        foreach shift $group {
            set figures [dict get $found [incr index]]
            if {$shift == 0} {
                set nominal $figures
                foreach {point side key} {select setup cell_setup_slack_ps  select hold cell_hold_slack_ps
                                          capture setup capture_setup_slack_ps  capture hold capture_hold_slack_ps
                                          handover setup handover_setup_slack_ps  handover hold handover_hold_slack_ps} {
                    dict set edges $point $side guess [dict get $figures $key]
                }
            }
            record select $shift [expr {[dict get $figures cell_errors] == 0}]
            if {[dict get $figures capture_void] == 0} {
                record capture $shift [expr {[dict get $figures capture_errors] == 0}]
            }
            record handover $shift [expr {[dict get $figures handover_errors] == 0}]
            puts stderr [format "retime.tcl: %s at %s ps: errors select %s, capture %s (%s void), handover %s" \
                $name $shift [dict get $figures cell_errors] [dict get $figures capture_errors] \
                [dict get $figures capture_void] [dict get $figures handover_errors]]
        }
    }
    if {$nominal eq ""} { fail "no nominal run" }
    set open 0
    foreach point $points { foreach side {setup hold} { if {[edge_open $point $side]} { incr open } } }
    if {!$open || $count >= $runs_max} break
    set shifts [lrange [next_shifts] 0 [expr {$runs_max - $count - 1}]]
}

set unfound {}
foreach point $points {
    foreach side {setup hold} {
        puts stderr [format "retime.tcl: %s %s passes at %s ps, fails at %s ps" $point $side \
            [dict get $edges $point $side pass] [dict get $edges $point $side fail]]
        if {[edge_open $point $side]} { lappend unfound "$point $side" }
    }
}
if {[llength $unfound]} { fail "edges not found to $resolution ps in $runs_max runs: [join $unfound {, }]" }

# ==================================================================
# figures
# ==================================================================

proc child_cpu {} {
    set text [stage::read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    expr {double($ticks) / [exec getconf CLK_TCK]}
}

foreach point $points {
    foreach side {setup hold} {
        set margin($point,$side) [dict get $edges $point $side pass]
        puts [format "%s_%s_margin_ps = %d" $point $side $margin($point,$side)]
        puts [format "%s_%s_fail_ps = %d" $point $side [dict get $edges $point $side fail]]
    }
}
puts [format "setup_margin_ps = %d" [expr {min($margin(select,setup), $margin(capture,setup))}]]
puts [format "hold_margin_ps = %d" [expr {min($margin(select,hold), $margin(capture,hold))}]]
puts [format "retiming_slack_ps = %s" [dict get $nominal retiming_setup_slack_ps]]
puts "runs = $count"
puts "copies = $copies"
puts [format "cpu_seconds = %.0f" [child_cpu]]
puts [format "wall_seconds = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]

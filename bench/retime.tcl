#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# retime.tcl  capture windows of the serializer's CMOS crossings
# ------------------------------------------------------------------
# usage: tclsh bench/retime.tcl [--corner CORNER] [--folder DIR] [--rounds N]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench op stage.tcl]

# ==================================================================
# settings
# ==================================================================

# timing, seconds
set release     0.3e-9
set stop        13.6e-9
set max_step    10e-12
set jobs        3


# search, picoseconds
# A shift of a whole 1.25 GHz bit brings the neighbouring bit, so every
# edge lies inside one bit on either side.
set reach       780
set resolution  8
set rounds      8

# clock pin capacitance of one 4:1 cell (mux4_cmos_pins_tb, tt)
set pins {ck312 3.0f ck625 3.0f ck1g25 11.0f}

set leaves {clock_receiver cml_latch cml_divider cml_to_cmos cmos_divider
            mux4_cmos cmos_to_cml ser2 mux2_halfrate}
set cell_library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# ==================================================================
# options
# ==================================================================

set corner tt
set folder ""
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --folder { set folder $value }
        --rounds { set rounds $value }
        default {
            puts stderr "usage: retime.tcl \[--corner CORNER\] \[--folder DIR\] \[--rounds N\]"
            exit 2
        }
    }
}

if {![string is integer -strict $rounds] || $rounds < 1} {
    puts stderr "retime.tcl: --rounds must be a positive count"
    exit 2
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
lappend includes [file join $root ip clock_chain.sp] $cell_library
foreach path $includes {
    if {![file exists $path]} { fail "no $path" }
}

# ==================================================================
# deck
# ==================================================================

# Two copies of the slice's clock chain take the same 5 GHz feed and reset.
# Chain a clocks the 4:1 cells' ck1g25 and an 8:4 stage, chain r the cells'
# ck312, ck625 and launch and the CML stages that take their bits. A
# positive shift delays chain a's feed and reset, a negative one chain r's,
# and nothing inside the slice is changed. Every chain output carries the
# lane's load, the blocks that the bench leaves out standing as their clock
# pins. A positive shift is therefore the hold side of the first crossing
# below and the setup side of the other two.
#
#   cell      4:1 cells r0 and r1, ck1g25 of chain a against ck312 and ck625
#             of chain r
#   capture   8:4 stage on ck1g25p and ck1g25n of chain r, taking the
#             converted bits of r0 and r1
#   handover  4:2 stage on ck2g5p and ck2g5n of chain r, input b taking the
#             output of an 8:4 stage on chain a

proc deck_text {shift vbn} {
    global includes release stop max_step
    set delays [dict create a [expr {max(0, $shift)}] r [expr {max(0, -$shift)}]]

    set deck {}
    lappend deck "retime  serializer crossings, chain a later by $shift ps"
    foreach path $includes { lappend deck ".include $path" }
    lappend deck "" ".option warn=1 klu" ""
    lappend deck "* clock pin capacitance of one 4:1 cell (mux4_cmos_pins_tb, tt)"
    lappend deck ".param cpin_ck312=[dict get $::pins ck312] cpin_ck625=[dict get $::pins ck625] cpin_ck1g25=[dict get $::pins ck1g25]"
    lappend deck ""

    lappend deck "* supplies and tail gate"
    lappend deck "vvcc   vcc   0  {vcc}"
    lappend deck "vvdd   vdd   0  {vdd}"
    lappend deck "vbench vddl  0  {vdd}"
    lappend deck [format "vvbn   vbn   0  %.6g" $vbn]
    lappend deck "cwvbn  vbn   0  100f"
    lappend deck "vlow   low   0  {vcc-0.3}"
    lappend deck ""

    lappend deck "* 5 GHz feeds and resets, 600 mVppd into each receiver's 100 ohm"
    dict for {side delay} $delays {
        set edge [expr {$release * 1e12 + $delay}]
        lappend deck [format "vclk%s  sn%s sp%s  pulse(0.6 -0.6 %.6gp 25p 25p 75p 200p)" $side $side $side $delay]
        lappend deck "rclkp$side sp$side clkp$side 50"
        lappend deck "rclkn$side sn$side clkn$side 50"
        lappend deck [format "vrst%s  rs%s 0  pwl(0 {vdd} %.6gp {vdd} %.6gp 0)" $side $side $edge [expr {$edge + 50}]]
        lappend deck "rrst$side  rs$side rst$side 50"
    }
    lappend deck ""

    lappend deck "* clock chains"
    foreach side {a r} {
        lappend deck "x$side  clkp$side clkn$side rst$side ck5p$side ck5n$side ck2g5p$side ck2g5n$side"
        lappend deck "+   ck1g25p$side ck1g25n$side ck1g25$side ck625$side ck312$side ck156$side vcc vdd 0 vbn  clock_chain"
        foreach {net cap} {ck5p 18f ck5n 18f ck2g5p 42f ck2g5n 42f ck1g25p 54f ck1g25n 54f
                           ck1g25 70f ck625 70f ck312 70f} {
            lappend deck [format "cw%-10s %-10s 0  %s" $net$side $net$side $cap]
        }
        lappend deck "xword$side  word$side  ck156$side vddl 0  sg13g2_buf_4"
    }
    lappend deck ""

    lappend deck "* clock pins of the lane's blocks that the bench leaves out"
    foreach {net cells} {ck312a 8 ck625a 8 ck1g25a 6 ck312r 6 ck625r 6 ck1g25r 8} {
        lappend deck [format "cp%-10s %-10s 0  {%d*cpin_%s}" $net $net $cells [string range $net 0 end-1]]
    }
    lappend deck "xroota  roota  ck312a vddl 0  sg13g2_buf_4"
    set pin 0
    foreach {side clock count units} {a ck1g25 3 2  a ck2g5 2 3  a ck5 1 4
                                      r ck1g25 3 2  r ck2g5 1 3} {
        for {set index 0} {$index < $count} {incr index} {
            lappend deck [format "xpin%-3d %sp%s %sn%s vcc 0 vbn  clock_pin units=%d" $pin $clock $side $clock $side $units]
            incr pin
        }
    }
    lappend deck ".subckt clock_pin ckp ckn vcc vss vbn units=2"
    lappend deck "xqc1  vcc ckp cbp vss  npn13G2 Nx=1"
    lappend deck "xqc2  vcc ckn cbn vss  npn13G2 Nx=1"
    lappend deck "xmc1  cbp vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units} ad=1.9p as=3.4p pd=10.8u ps=21.4u"
    lappend deck "xmc2  cbn vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units} ad=1.9p as=3.4p pd=10.8u ps=21.4u"
    lappend deck "cwc1  cbp vss  30f      \$ wire and the clock pairs it drives"
    lappend deck "cwc2  cbn vss  30f"
    lappend deck ".ends clock_pin"
    lappend deck ""

    lappend deck "* launch tree on ck312 of chain r, as in the lane"
    set previous ck312r
    for {set stage 1} {$stage <= 4} {incr stage} {
        lappend deck [format "xtree%d  tree%d  %-7s vddl 0  sg13g2_buf_4" $stage $stage $previous]
        set previous tree$stage
    }
    for {set group 0} {$group < 4} {incr group} {
        lappend deck [format "xleaf%d  leaf%d  %-7s vddl 0  sg13g2_buf_4" $group $group $previous]
        lappend deck [format "cwleaf%d leaf%d  0  36f" $group $group]
    }
    lappend deck ""

    lappend deck "* launch flip-flops"
    lappend deck "* Kit flip-flops on leaf0, each bit leaving through a kit buffer. Every bit is"
    lappend deck "* ck156 or its inverse at the launch edge, so each word is the inverse of the"
    lappend deck "* one before. Pattern 0 (s, s', s, s') of r0 changes at three slot boundaries"
    lappend deck "* of every word and pattern 1 (s, s, s', s) of r1 at the other three, in both"
    lappend deck "* senses over two words. They are held in reset with chain r, so that the"
    lappend deck "* operating point holds no undecided latch."
    lappend deck "xlrstr  lrstbr rstr   vddl 0  sg13g2_inv_1"
    foreach {cell bits} {r0 {0 1 0 1} r1 {0 0 1 0}} {
        set bit 0
        foreach inverted $bits {
            set q [expr {$inverted ? "lb$cell$bit" : "l$cell$bit"}]
            set qb [expr {$inverted ? "l$cell$bit" : "lb$cell$bit"}]
            lappend deck [format "xflop%s%d  %-6s %-6s leaf0 ck156r lrstbr vddl 0  sg13g2_dfrbp_1" $cell $bit $q $qb]
            incr bit
        }
    }
    foreach cell {r0 r1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend deck [format "xbuf%s%d  d%s%d  l%s%d  vddl 0  sg13g2_buf_1" $cell $bit $cell $bit $cell $bit]
            lappend deck [format "cwd%s%d   d%s%d  0  20f" $cell $bit $cell $bit]
        }
    }
    lappend deck ""

    lappend deck "* 4:1 cells and converters"
    foreach cell {r0 r1} {
        lappend deck [format "x%s  d%s0 d%s1 d%s2 d%s3  ck312r ck625r ck1g25a  q%s qb%s  vdd 0  mux4_cmos" \
            $cell $cell $cell $cell $cell $cell $cell]
        lappend deck [format "xconv%s  q%s qb%s  cml%sp cml%sn  vcc vdd 0 vbn  cmos_to_cml" $cell $cell $cell $cell $cell]
        lappend deck [format "cwq%s   q%s   0  4f" $cell $cell]
        lappend deck [format "cwqb%s  qb%s  0  4f" $cell $cell]
        lappend deck [format "cwcp%s  cml%sp 0  10f" $cell $cell]
        lappend deck [format "cwcn%s  cml%sn 0  10f" $cell $cell]
    }
    lappend deck ""

    lappend deck "* bits for the 8:4 stage of chain a"
    lappend deck "* Kit flip-flops on ck1g25 of chain a retime ck625 and ck312 as a 4:1 cell"
    lappend deck "* retimes its bits, and converters take them to CML. They are held in reset"
    lappend deck "* with the chain, so that the operating point holds no undecided latch."
    lappend deck "xlrst   lrstb  rsta   vddl 0  sg13g2_inv_1"
    foreach {name source} {h0 ck625a h1 ck312a} {
        lappend deck [format "xflop%s  f%s  fb%s  ck1g25a %-6s lrstb vddl 0  sg13g2_dfrbp_1" $name $name $name $source]
        lappend deck [format "xconv%s  f%s fb%s  cml%sp cml%sn  vcc vdd 0 vbn  cmos_to_cml" $name $name $name $name $name]
        lappend deck [format "cwf%s   f%s   0  4f" $name $name]
        lappend deck [format "cwfb%s  fb%s  0  4f" $name $name]
        lappend deck [format "cwcp%s  cml%sp 0  10f" $name $name]
        lappend deck [format "cwcn%s  cml%sn 0  10f" $name $name]
    }
    lappend deck ""

    lappend deck "* CML stages, clock inverted at the 8:4 stages as in the serializer"
    lappend deck "xs84c  cmlr0p cmlr0n cmlr1p cmlr1n  ck1g25nr ck1g25pr  halfcp halfcn  vcc 0 vbn  ser2"
    lappend deck "xs84h  cmlh0p cmlh0n cmlh1p cmlh1n  ck1g25na ck1g25pa  halfhp halfhn  vcc 0 vbn  ser2"
    lappend deck "xs42   halfcp halfcn halfhp halfhn  ck2g5pr ck2g5nr  quarterp quartern  vcc 0 vbn  ser2 units=3"
    lappend deck "xs21   quarterp quartern low vcc  ck5pr ck5nr  serp sern  vcc 0 vbn  mux2_halfrate"
    foreach net {halfcp halfcn halfhp halfhn} {
        lappend deck [format "cw%-8s %-8s 0  12f" $net $net]
    }
    foreach net {quarterp quartern} { lappend deck [format "cw%-8s %-8s 0  8f" $net $net] }
    foreach net {serp sern} { lappend deck [format "cw%-8s %-8s 0  20f" $net $net] }
    lappend deck ""

    lappend deck "* start"
    lappend deck "* Nodesets from the operating points of the chain's and the serializer's"
    lappend deck "* parts at this corner, every held latch at the reset state."
    eval lappend deck [stage::lines $::start nodeset]
    lappend deck ""

    set saved {ck1g25a ck1g25r ck312r ck625r ck1g25pa ck1g25na ck2g5pa ck2g5na ck1g25pr ck1g25nr ck2g5pr ck2g5nr
               qr0 qr1 cmlr0p cmlr0n cmlr1p cmlr1n halfhp halfhn
               xs84c.a1p xs84c.a1n xs84c.b1p xs84c.b1n xs42.b1p xs42.b1n}
    foreach cell {r0 r1} { for {set bit 0} {$bit < 4} {incr bit} { lappend saved d$cell$bit } }
    set vectors [join [lmap net $saved {string cat v( $net )}] { }]
    lappend deck ".control"
    lappend deck "set wr_singlescale"
    lappend deck "set wr_vecnames"
    lappend deck "option numdgt=7"
    lappend deck "save $vectors"
    lappend deck [format "tran %gp %gn 0 %gp" [expr {$max_step * 1e12}] [expr {$stop * 1e9}] [expr {$max_step * 1e12}]]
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
        set command [list sh -c "cd '$run' && exec ngspice -b deck.sp > run.log 2>&1"]
    } else {
        set command [list [info nameofexecutable] [file join $root scripts bench.tcl] [file join $run deck.sp] $corner $run]
    }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    return $channel
}

# Run the decks of NAMES (a dict of name and text), at most $jobs at a
# time, and fail on any that failed.
proc run_all {decks} {
    global jobs folder finished
    set queue [dict keys $decks]
    set running {}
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
            if {[info exists finished($name)]} {
                set running [lsearch -all -inline -not -exact $running $name]
                if {$finished($name)} { fail "ngspice failed, see [file join $folder $name run.log]" }
                set text [stage::read_text [file join $folder $name run.log]]
                if {[regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
                    fail "ngspice failed, see [file join $folder $name run.log]"
                }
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
# tail gate
# ==================================================================

# The tails hang on one hv NMOS diode at 100 uA, the unit of every tail.
# Its gate voltage at the corner then drives vbn from a source, because a
# CML pair whose tail gate hangs on a current-fed diode gets NaN on the
# first Newton step.
proc tail_gate {} {
    global folder includes
    global signoff
    set deck [list "retime_vbn  unit tail gate"]
    if {$signoff} { lappend deck ".include $::env(SIGNOFF_HEADER)" }
    lappend deck "vvcc  vcc  0  {vcc}" "ibn   vcc  vbn  100u" \
        "xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u" \
        ".control" "op" "print v(vbn)" ".endc" ".end"
    run_all [dict create vbn [join $deck \n]]
    set text [stage::read_text [file join $folder vbn run.log]]
    if {![regexp -line {^v\(vbn\)\s*=\s*([-+0-9.eE]+)} $text -> volts]} { fail "no tail gate voltage" }
    return $volts
}

# ==================================================================
# operating point
# ==================================================================

# The bench's instances of each block and the part deck names they take
# their node voltages from.
set copies {
    clock_chain {xa a xr r}
    cells       {xr0 r0 xr1 r1}
    converters  {xconvr0 r0 xconvr1 r1 xconvh0 h0 xconvh1 h1}
    tree        {xs84c {xser84_0 c} xs84h {xser84_0 h} xs42 {xser42_0 ""} xs21 {xfinal ""}}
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

proc usable {node} {
    expr {[string first # $node] < 0 && ![string match n.* $node] && ![string match *.dt $node]}
}

# Node voltages of the part decks in the names of the bench deck.
proc start_values {vbn} {
    global copies
    set common [list vbn_volts $vbn]
    set values [dict create]

    # clock chains
    set chain_ports {clk5g_p clkp clk5g_n clkn rst rst ck5p ck5p ck5n ck5n ck2g5p ck2g5p ck2g5n ck2g5n
                     ck1g25p ck1g25p ck1g25n ck1g25n ck1g25 ck1g25 ck625 ck625 ck312 ck312 ck156 ck156}
    foreach part {clock_cml_op clock_reset_op clock_cmos_op} {
        dict for {node value} [stage::op $part $common] {
            if {![usable $node]} continue
            if {$node in [stage::ports clock_chain] && ![dict exists $chain_ports $node]} continue
            foreach {instance side} [dict get $copies clock_chain] {
                if {[dict exists $chain_ports $node]} {
                    set name [dict get $chain_ports $node]$side
                } elseif {![resistive clock_chain $node]} {
                    set name $instance.$node
                } else {
                    continue
                }
                if {![dict exists $values $name]} { dict set values $name $value }
            }
        }
    }

    # 4:1 cells and converters, words at zero
    dict for {node value} [stage::op cells_op $common] {
        if {![usable $node]} continue
        if {[string match xcell0.* $node] && ![resistive mux4_cmos [string range $node 7 end]]} {
            foreach {instance cell} [dict get $copies cells] {
                dict set values $instance.[string range $node 7 end] $value
            }
        } elseif {[string match xconv0.* $node] && ![resistive cmos_to_cml [string range $node 7 end]]} {
            foreach {instance cell} [dict get $copies converters] {
                dict set values $instance.[string range $node 7 end] $value
            }
        } elseif {$node in {mux0 muxb0}} {
            foreach {instance cell} [dict get $copies cells] {
                dict set values [expr {$node eq "mux0" ? "q$cell" : "qb$cell"}] $value
            }
        } elseif {$node in {cml0p cml0n}} {
            foreach {instance cell} [dict get $copies converters] {
                dict set values cml$cell[string index $node end] $value
            }
        }
    }

    # CML stages, every held latch at the zero its inputs carry
    set tree [stage::firm [stage::op cml_tree_op $common]]
    dict for {node value} $tree {
        if {![usable $node]} continue
        foreach {instance source} [dict get $copies tree] {
            lassign $source part suffix
            if {[string match $part.* $node]} {
                set inner [string range $node [string length $part.] end]
                set model [expr {$instance eq "xs21" ? "mux2_halfrate" : "ser2"}]
                if {![resistive $model $inner]} { dict set values $instance.$inner $value }
            }
        }
        if {[regexp {^half0([pn])$} $node -> polarity]} {
            foreach side {c h} { dict set values half$side$polarity $value }
        } elseif {[regexp {^quarter0([pn])$} $node -> polarity]} {
            dict set values quarter$polarity $value
        } elseif {$node in {qp qn}} {
            dict set values ser[string index $node end] $value
        }
    }
    return $values
}

# ==================================================================
# measurement of one run
# ==================================================================

# Bits and slack of the run in folder NAME, as a dict.
proc check {name shift} {
    global folder root vdd_volts
    set command [list python3 [file join $root bench retime_bits.py] \
        --waves [file join $folder $name waves.dat] --shift-ps $shift --vdd $vdd_volts]
    if {[catch {exec {*}$command 2>@1} result]} { fail "bit check of $name failed: $result" }
    set found [dict create]
    foreach line [split $result \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> key value]} { dict set found $key $value }
    }
    foreach point {cell capture handover} {
        foreach key [list ${point}_bits ${point}_errors ${point}_setup_slack_ps ${point}_hold_slack_ps] {
            if {![dict exists $found $key]} { fail "no $key from the bit check of $name" }
        }
        if {[dict get $found ${point}_bits] < 8} { fail "too few $point bits in $name" }
    }
    return $found
}

# ==================================================================
# search
# ==================================================================

# Each crossing has a setup and a hold edge, each known by the largest
# shift that passed and the smallest that failed. A positive shift is the
# hold side of the 4:1 cells and the setup side of the CML stages. Each
# round runs up to $jobs shifts at once, taken from the open edges with the
# widest brackets: the middle of a bracket, or, while no failure is known,
# a shift past the slack that the nominal run measured.

set points {cell capture handover}

proc side_of {point shift} {
    if {$point eq "cell"} { return [expr {$shift > 0 ? "hold" : "setup"}] }
    return [expr {$shift > 0 ? "setup" : "hold"}]
}

proc sign_of {point side} {
    if {$point eq "cell"} { return [expr {$side eq "hold" ? 1 : -1}] }
    return [expr {$side eq "setup" ? 1 : -1}]
}

proc edge_open {point side} {
    global edges resolution
    set fail [dict get $edges $point $side fail]
    expr {$fail eq "" || $fail - [dict get $edges $point $side pass] > $resolution}
}

proc next_shifts {} {
    global edges points reach resolution jobs
    set wanted {}
    foreach point $points {
        foreach side {setup hold} {
            if {![edge_open $point $side]} continue
            set pass [dict get $edges $point $side pass]
            set fail [dict get $edges $point $side fail]
            if {$fail eq ""} {
                set target [expr {min($reach, max($pass + 2 * $resolution, [dict get $edges $point $side slack] + 40))}]
                if {$target <= $pass} { fail "the $point $side edge is not bracketed within $reach ps" }
                set width 1e9
            } else {
                set target [expr {($pass + $fail) / 2.0}]
                set width [expr {$fail - $pass}]
            }
            lappend wanted [list $width [expr {[sign_of $point $side] * round($target)}] $pass $fail [sign_of $point $side]]
        }
    }
    set chosen {}
    foreach item [lsort -real -decreasing -index 0 $wanted] {
        lassign $item width shift
        set near 0
        foreach taken $chosen { if {abs($taken - $shift) <= $resolution} { set near 1 } }
        if {!$near && [llength $chosen] < $jobs} { lappend chosen $shift }
    }

    # spare runs split the widest bracket further
    set item [lindex [lsort -real -decreasing -index 0 $wanted] 0]
    lassign $item width shift pass fail sign
    if {$fail ne ""} {
        set spare [expr {$jobs - [llength $chosen]}]
        for {set k 1} {$k <= $spare} {incr k} {
            set extra [expr {$sign * round($pass + ($fail - $pass) * ($k + 0.5) / ($spare + 1.5))}]
            if {$extra ni $chosen} { lappend chosen $extra }
        }
    }
    return $chosen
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
set vbn [tail_gate]
set start [start_values $vbn]

set edges [dict create]
foreach point $points {
    foreach side {setup hold} { dict set edges $point $side [dict create pass 0 fail "" slack $reach] }
}

# The nominal run gives the slack that places later shifts; two first
# guesses run beside it.
set shifts {0 -150 150}
set count 0
set nominal ""
for {set round 0} {$round < $rounds} {incr round} {
    set decks [dict create]
    set names {}
    foreach shift $shifts {
        set name run[incr count]
        dict set decks $name [deck_text $shift $vbn]
        lappend names $name $shift
    }
    run_all $decks
    foreach {name shift} $names {
        set found [check $name $shift]
        if {$shift == 0} {
            set nominal $found
            foreach point $points {
                foreach side {setup hold} {
                    dict set edges $point $side slack [dict get $found ${point}_${side}_slack_ps]
                }
            }
        }
        if {$nominal eq ""} { fail "no nominal run" }
        set cell_passed [expr {[dict get $found cell_errors] == 0}]
        record cell $shift $cell_passed
        record handover $shift [expr {[dict get $found handover_errors] == 0}]

        # The 8:4 stage takes the 4:1 cells' bits, so its result counts only
        # while their timing is the nominal one.
        set timed [expr {abs([dict get $found cell_q_early_ps] - [dict get $nominal cell_q_early_ps]) < 10
                      && abs([dict get $found cell_q_late_ps] - [dict get $nominal cell_q_late_ps]) < 10}]
        if {$cell_passed || $timed} {
            record capture $shift [expr {[dict get $found capture_errors] == 0}]
        }
        puts stderr [format "retime.tcl: %s at %s ps: errors cell %s capture %s handover %s" $name $shift \
            [dict get $found cell_errors] [dict get $found capture_errors] [dict get $found handover_errors]]
    }
    set open 0
    foreach point $points { foreach side {setup hold} { if {[edge_open $point $side]} { incr open } } }
    if {!$open} break
    set shifts [next_shifts]
}
set unfound {}
foreach point $points {
    foreach side {setup hold} {
        puts stderr [format "retime.tcl: %s %s passes at %s ps, fails at %s ps" $point $side \
            [dict get $edges $point $side pass] [dict get $edges $point $side fail]]
        if {[edge_open $point $side]} { lappend unfound "$point $side" }
    }
}
if {[llength $unfound]} { fail "edges not found to $resolution ps in $rounds rounds: [join $unfound {, }]" }

# ==================================================================
# figures
# ==================================================================

proc child_cpu {} {
    set text [stage::read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    expr {double($ticks) / [exec getconf CLK_TCK]}
}

foreach point $points {
    foreach side {setup hold} {
        set margin($point,$side) [dict get $edges $point $side pass]
        puts [format "%s_%s_margin_ps = %d" $point $side $margin($point,$side)]
        puts [format "%s_%s_fail_ps = %d" $point $side [dict get $edges $point $side fail]]
    }
}
puts [format "setup_margin_ps = %d" [expr {min($margin(cell,setup), $margin(capture,setup))}]]
puts [format "hold_margin_ps = %d" [expr {min($margin(cell,hold), $margin(capture,hold))}]]
puts "runs = $count"
puts [format "cpu_seconds = %.0f" [child_cpu]]
puts [format "wall_seconds = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# lane.tcl  PRBS7 lane through pads and channel
# ------------------------------------------------------------------
# usage: tclsh bench/lane.tcl [--corner CORNER] [--folder DIR] [--stop NS] [--settle NS] [--behavioural all|missing|BLOCK,...]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts words.tcl]

# ==================================================================
# settings
# ==================================================================

# timing, seconds
set unit_interval  100e-12
set word_period    3.2e-9
set release        2e-9
set word_start     1.0e-9
set first_sample   11e-9
set stop           28e-9
set max_step       2e-12
set print_step     1e-12

# The buffers stand for the logic's clock tree, 0.6 ns of insertion delay
# (finding R7). Seven in a row and one leaf buffer into 45 fF measured 0.58 ns
# at tt, 0.81 ns at ss and 0.43 ns at ff.
set tree_depth     7

# Driver codes stand in for the logic's calibration and the model's peaking
# table until both exist. The calibration codes are those that pullup_dc finds
# for 50 ohm, and peaking code 15 gave the best eye in driver_prbs.
set codes {
    tt  {peaking 15  calibration 14}
    ss  {peaking 15  calibration 26}
    ff  {peaking 15  calibration 5}
}

# leaf blocks, in the order their files are included
set leaves {clock_receiver cml_latch cml_divider cml_to_cmos cmos_divider
            mux4_cmos cmos_to_cml ser2 mux2_halfrate bias}
set driver_leaves {level_shifter predriver output_stage pullup esd}
set composites {clock_chain serializer lane_tx}
set channel_files {channel_6db pads}

# ==================================================================
# options
# ==================================================================

set corner tt
set settle 0
set folder ""
set behavioural ""
foreach {option value} $argv {
    switch -- $option {
        --corner      { set corner $value }
        --folder      { set folder $value }
        --behavioural { set behavioural [split $value ,] }
        --stop        { set stop [expr {$value * 1e-9}] }
        --settle      { set settle [expr {$value * 1e-9}] }
        default {
            puts stderr "usage: lane.tcl \[--corner CORNER\] \[--folder DIR\] \[--stop NS\] \[--settle NS\] \[--behavioural all|missing|BLOCK,...\]"
            exit 2
        }
    }
}

# With --settle the lane starts from zero and holds its clock and reset while
# the bias settles, so every event moves by that time. The quiet start takes
# steps of up to 50 ps, and KLU, which refuses the initial conditions of the
# other start, is used.
set solver ""
if {$settle > 0} {
    set word_start   [expr {$word_start + $settle}]
    set first_sample [expr {$first_sample + $settle}]
    set release      [expr {$release + $settle}]
    set stop         [expr {$stop + $settle}]
    set max_step     50e-12
    set print_step   10e-12
    set solver       " klu"
}

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff} {
    if {$behavioural ne ""} { puts stderr "lane.tcl: stand-ins are never used under sign-off"; exit 2 }
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
} elseif {$folder eq ""} {
    set folder [file join $root build lane $corner]
}
file mkdir $folder
set folder [file normalize $folder]
if {![dict exists $codes $corner]} { puts stderr "lane.tcl: no driver codes for corner $corner"; exit 2 }

proc fail {message} {
    puts stderr "lane.tcl: $message"
    exit 1
}

# ==================================================================
# files
# ==================================================================

proc stand_in {name {folder ip}} {
    global behavioural root
    set real [file exists [file join $root $folder $name.sp]]
    expr {[file exists [file join $root bench behavioural $name.sp]] &&
          ("all" in $behavioural || $name in $behavioural || ("missing" in $behavioural && !$real))}
}

proc leaf_file {name} {
    global root
    if {[stand_in $name]} { return [file join $root bench behavioural $name.sp] }
    set path [file join $root ip $name.sp]
    if {![file exists $path]} { fail "no $path" }
    return $path
}

proc defines {path name} {
    set source [open $path]
    set text [read $source]
    close $source
    regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text
}

set includes {}
if {$signoff} {
    lappend includes $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    if {![defines $::env(SIGNOFF_NETLIST) driver]} {
        lappend includes [file join $root ip driver.sp]
    }
} else {
    foreach name $leaves {
        lappend includes [leaf_file $name]
    }
    if {[stand_in driver]} {
        lappend includes [file join $root bench behavioural driver.sp]
    } else {
        foreach name $driver_leaves {
            lappend includes [leaf_file $name]
        }
        lappend includes [leaf_file driver]
    }
}
foreach name $composites {
    lappend includes [file join $root ip $name.sp]
}
foreach name $channel_files {
    set path [file join $root channel $name.sp]
    if {!$signoff && [stand_in $name channel]} {
        set path [file join $root bench behavioural $name.sp]
    }
    if {![file exists $path]} { fail "no $path" }
    lappend includes $path
}
if {!$signoff && ("all" in $behavioural || "sg13g2_stdcell" in $behavioural)} {
    lappend includes [file join $root bench behavioural sg13g2_stdcell.sp]
} else {
    lappend includes [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# ==================================================================
# simulation runs
# ==================================================================

# Run one deck of the run folder and return its log. Under sign-off ngspice
# runs in the folder itself; by hand scripts/bench.tcl adds the corner.
proc simulate {deck logname} {
    global signoff folder root corner
    if {$signoff} {
        set log [file join $folder $logname]
        set status [catch {exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b $deck > $logname 2>&1"} result]
    } else {
        set log [file join $folder run.log]
        set status [catch {exec tclsh [file join $root scripts bench.tcl] [file join $folder $deck] $corner $folder >/dev/null 2>@1} result]
        file rename -force $log [file join $folder $logname]
        set log [file join $folder $logname]
    }
    set source [open $log]
    set text [read $source]
    close $source
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small} $text]} {
        fail "ngspice failed, see $log"
    }
    return $log
}

# ==================================================================
# start state
# ==================================================================

# The whole lane has no DC operating point that ngspice finds, so the lane
# starts from zero as the supplies rise. The bias, which takes about 0.3 us to
# settle from zero, starts from its own operating point with the lane's code,
# and the clock source takes the receiver's common mode from the same run.
# This start still stops at the first time point; the lane notes hold the runs.
proc start_state {includes calibration} {
    global folder
    set deck {}
    lappend deck "start  bias and clock receiver operating point"
    foreach path $includes {
        lappend deck ".include $path"
    }
    lappend deck "vvcc  vcc  0  {vcc}" "vvdd  vdd  0  {vdd}" "ven   en   0  {vdd}"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($calibration >> $bit) & 1 ? "0" : "{vcc}"}]
        lappend deck "vcb$bit  cb$bit  0  $level"
    }
    lappend deck "xcopy leg cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20"
    lappend deck "xbias en leg vbn bias_ok vcc vdd 0 bias"
    lappend deck "xreceiver clk5g_p clk5g_n ck5p ck5n vcc 0 vbn clock_receiver"
    lappend deck ".control" "op" "print all" ".endc" ".end"
    set out [open [file join $folder start_op.sp] w]
    puts $out [join $deck \n]
    close $out

    set log [simulate start_op.sp start_op.log]
    set source [open $log]
    set text [read $source]
    close $source
    set state {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s#=]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> node value]} { continue }
        switch -glob -- $node {
            xbias.*       { dict set state xlane.$node $value }
            vbn - leg     { dict set state xlane.$node $value }
            clk5g_p       { dict set state $node $value }
        }
    }
    foreach node {xlane.vbn clk5g_p} {
        if {![dict exists $state $node]} { fail "no start state for $node in $log" }
    }
    return $state
}

set peaking     [dict get $codes $corner peaking]
set calibration [dict get $codes $corner calibration]
set state [start_state $includes $calibration]

# ==================================================================
# words
# ==================================================================

set count [expr {int(ceil(($stop - $word_start) / $word_period)) + 1}]
words::write [file join $folder words.sp] [file join $folder sent.txt] $word_start $count word
lappend includes [file join $folder words.sp]

# ==================================================================
# deck
# ==================================================================

set ns          [expr {1e9}]

set deck {}
lappend deck "lane  PRBS7 through pads and channel at corner $corner"
foreach path $includes {
    lappend deck ".include $path"
}
lappend deck "" ".option warn=1$solver" ""

lappend deck "* supplies, the slice's own and the bench logic's"
lappend deck "* The supplies rise in 300 ps, so that no junction starts far forward."
lappend deck "vvcc     vcc       0  pwl(0 0 300p {vcc})"
lappend deck "vvdd     vdd       0  pwl(0 0 300p {vdd})"
lappend deck "vbench   vddbench  0  pwl(0 0 300p {vdd})"
lappend deck ""

lappend deck "* 5 GHz clock, 600 mVppd into the receiver's 100 ohm"
lappend deck "* The board's coupling capacitors settle in about 60 us to the receiver's"
lappend deck "* own common mode, so the source sits at that level instead, rising with"
lappend deck "* the supply. It carries no DC current either way."
set common [dict get $state clk5g_p]
lappend deck [format "vcmp     commonp   0  pwl(0 0 300p %.6g)" $common]
lappend deck [format "vcmn     commonn   0  pwl(0 0 300p %.6g)" $common]
set delay [format %.4gn [expr {$settle * $ns}]]
lappend deck "vclkp    sourcep   commonp  pulse(-0.3 0.3 $delay 25p 25p 75p 200p)"
lappend deck "vclkn    sourcen   commonn  pulse(0.3 -0.3 $delay 25p 25p 75p 200p)"
lappend deck "rclkp    sourcep   clk5g_p  50"
lappend deck "rclkn    sourcen   clk5g_n  50"
lappend deck ""

lappend deck "* reset and enable"
set edge_start [format %.6gn [expr {$release * $ns}]]
set edge_end   [format %.6gn [expr {($release + 50e-12) * $ns}]]
lappend deck "vrst     rstsource 0  pwl(0 {vdd} $edge_start {vdd} $edge_end 0)"
lappend deck "rrst     rstsource rst      50"
lappend deck "vrstb    rstb      0  pwl(0 0 $edge_start 0 $edge_end {vdd})"
lappend deck "ren      vddbench  en       1k"
lappend deck ""

lappend deck "* driver codes"
for {set bit 0} {$bit < 4} {incr bit} {
    set level [expr {($peaking >> $bit) & 1 ? "vddbench" : "0"}]
    lappend deck [format "rpk%d     %-9s pk%d      1k" $bit $level $bit]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set level [expr {($calibration >> $bit) & 1 ? "vddbench" : "0"}]
    lappend deck [format "rcal%d    %-9s cal%d     1k" $bit $level $bit]
}
lappend deck ""

lappend deck "* launch clock tree"
set previous ck312
for {set stage 1} {$stage <= $tree_depth} {incr stage} {
    lappend deck [format "xtree%-3d tree%-5d %-9s vddbench 0  sg13g2_buf_4" $stage $stage $previous]
    set previous tree$stage
}
for {set group 0} {$group < 4} {incr group} {
    lappend deck [format "xleaf%-3d leaf%-5d %-9s vddbench 0  sg13g2_buf_4" $group $group $previous]
    lappend deck [format "cwleaf%d  leaf%d     0  20f       \$ 100 um to eight flops" $group $group]
}
lappend deck "xword    ck156load ck156    vddbench 0  sg13g2_buf_4"
lappend deck ""

lappend deck "* launch flops"
for {set bit 0} {$bit < 32} {incr bit} {
    lappend deck [format "xlaunch%-2d d%-2d qb%-2d leaf%d word%-2d rstb vddbench 0  sg13g2_dfrbp_1" \
        $bit $bit $bit [expr {$bit / 8}] $bit]
    lappend deck [format "cwd%-2d    d%-2d 0  20f" $bit $bit]
}
lappend deck ""

lappend deck "* slice"
set data {}
for {set bit 0} {$bit < 32} {incr bit} { lappend data d$bit }
lappend deck "xlane    [join $data { }]"
lappend deck "+        clk5g_p clk5g_n rst en txp txn ck312 ck156"
lappend deck "+        pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 bias_ok vcc vdd 0  lane_tx"
lappend deck ""

lappend deck "* pads, channel and far end"
lappend deck "xpads    txp txn 0          pad_tx"
lappend deck "xchannel txp txn rxp rxn 0  channel_6db"
lappend deck "xfar     rxp rxn 0          far_end"
lappend deck ""

lappend deck "* run"
lappend deck ".save v(rxp) v(rxn) v(txp) v(txn) v(vcc) v(vdd) i(vvcc) i(vvdd) v(ck312) v(leaf0) v(rst) v(bias_ok) v(xlane.vbn)"
lappend deck "* bias from its own operating point"
dict for {node value} $state {
    if {$node ne "clk5g_p" && $settle == 0} { lappend deck ".ic v($node)=$value" }
}
lappend deck [format ".tran %.4gp %.6gn 0 %.4gp uic" [expr {$print_step * 1e12}] [expr {$stop * $ns}] [expr {$max_step * 1e12}]]
lappend deck ".meas tran tree_delay trig v(ck312) val={vdd/2} rise=2 targ v(leaf0) val={vdd/2} rise=2"
lappend deck ".control"
lappend deck "set wr_singlescale"
lappend deck "set wr_vecnames"
lappend deck "option numdgt=8"
lappend deck "run"
lappend deck "let far = v(rxp) - v(rxn)"
lappend deck "let vcc_volts = v(vcc)"
lappend deck "let vcc_amps = -i(vvcc)"
lappend deck "let vdd_volts = v(vdd)"
lappend deck "let vdd_amps = -i(vvdd)"
lappend deck "let launch_clock = v(leaf0)"
lappend deck "wrdata far.dat far"
lappend deck "wrdata supply.dat vcc_volts vcc_amps vdd_volts vdd_amps"
lappend deck "wrdata clock.dat launch_clock"
lappend deck "rusage all"
lappend deck "* Batch mode would run the analysis a second time without this."
lappend deck "quit"
lappend deck ".endc"
lappend deck ".end"

set out [open [file join $folder lane.sp] w]
puts $out [join $deck \n]
close $out

# ==================================================================
# simulation
# ==================================================================

set deck_name lane.sp
foreach name {far.dat supply.dat clock.dat} {
    file delete -force [file join $folder $name]
}
set log [simulate lane.sp lane.log]

# ==================================================================
# measurement
# ==================================================================

set command [list python3 [file join $root model rovex measure.py] \
    --far [file join $folder far.dat] --supply [file join $folder supply.dat] \
    --sent [file join $folder sent.txt] --log $log \
    --first-sample $first_sample --unit-interval $unit_interval --word-period $word_period]
if {[catch {exec {*}$command 2>@1} result]} {
    fail "measurement failed: $result"
}
puts $result

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bias_off.tcl  lv MOS terminal voltages with the bias off
# ------------------------------------------------------------------
# usage: tclsh bench/op/bias_off.tcl [--corner CORNER] [--folder DIR] [--logs DIR]

source [file join [file dirname [info script]] stage.tcl]
source [file join [file dirname [info script]] stress.tcl]

set corner tt
set folder ""
set logs ""
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --folder { set folder $value }
        --logs   { set logs $value }
        default {
            puts stderr "usage: bias_off.tcl \[--corner CORNER\] \[--folder DIR\] \[--logs DIR\]"
            exit 2
        }
    }
}
# With --logs the logs of an earlier run are read again and nothing is
# simulated.
if {$logs ne ""} { set folder $logs }
if {$folder eq "" && $stage::signoff} { set folder $::env(SIGNOFF_DIR) }
if {$folder eq ""} { set folder [file join $stage::root build op bias_off $corner] }
set base [file normalize $folder]
stage::setup $corner $base

set temperatures {-20 105}

# ==================================================================
# lv devices of the slice
# ==================================================================

# nets of the lane instance in the slice deck
set top_nets {}
set text [regsub -all {\n\+} [stage::read_text [file join $stage::root bench op bias_off_op.sp]] " "]
foreach line [split [string tolower $text] \n] {
    if {[lindex $line 0] eq "xlane"} { set top_nets [lrange $line 1 end-1] }
}
if {[llength $top_nets] != [llength [stage::ports lane_tx]]} { stage::fail "no lane instance in bias_off_op.sp" }
set lv [stress::devices lane_tx xlane $top_nets]
if {![llength $lv]} { stage::fail "no sg13_lv device found in lane_tx" }

# The calibration replica and comparator sit beside the lane with their own
# enable, so they have a deck of their own, held with cal low.
set calibration_lv [concat \
    [stress::devices replica xrep {cal rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd 0} calibration ""] \
    [stress::devices comparator xcmp {cal ext rep out vcc vdd 0} calibration ""]]
if {![llength $calibration_lv]} { stage::fail "no sg13_lv device found in replica and comparator" }

# ==================================================================
# runs
# ==================================================================

set record {}
set cpu 0.0

# Run deck NAME at TEMPERATURE in the current run folder and return its
# node voltages. The decks set their temperature in the control block,
# after the corner's own.
proc run {name temperature params {extra {}}} {
    global record cpu logs
    set log [file join $stage::folder $name.log]
    if {$logs eq ""} {
        stage::prepare $name $params $extra
        set path [file join $stage::folder $name.sp]
        set text [stage::read_text $path]
        if {![regsub {(?n)^option temp=\S+$} $text "option temp=$temperature" text]} {
            stage::fail "no temperature line in $name"
        }
        set out [open $path w]
        puts -nonewline $out $text
        close $out
        stage::simulate $name.sp $name.log
    } elseif {![file exists $log]} {
        stage::fail "no log $log"
    }
    set found [stress::read_log $log $temperature]
    set seconds [dict get $found seconds]
    set cpu [expr {$cpu + $seconds}]
    lappend record [format "%-20s %5s C  %-16s %5d iterations  %8.1f s" \
        $name $temperature [dict get $found method] [dict get $found iterations] $seconds]
    return [dict get $found values]
}

# The composites are run first, each with the levels its neighbours have
# with the bias off. Their node voltages, named as in the lane, are the
# nodeset of the slice.
foreach temperature $temperatures {
    set label [string map {- m} $temperature]
    set stage::folder [file join $base $label]
    if {$logs eq ""} { file mkdir $stage::folder }

    set bias [run bias_off_bias $temperature {}]
    set vbn [dict get $bias vbn]
    set reset [run bias_off_clock_reset $temperature [list vbn_volts $vbn]]
    set clock_cml [run bias_off_clock_cml $temperature [list vbn_volts $vbn \
        resetp_volts [dict get $reset resetp] resetn_volts [dict get $reset resetn]]]
    set clock_cmos [run bias_off_clock_cmos $temperature [list vbn_volts $vbn \
        ck1g25p_volts [dict get $clock_cml ck1g25p] ck1g25n_volts [dict get $clock_cml ck1g25n]]]
    set cells [run bias_off_cells $temperature [list vbn_volts $vbn \
        ck312_volts [dict get $clock_cmos ck312] ck625_volts [dict get $clock_cmos ck625] \
        ck1g25_volts [dict get $clock_cmos ck1g25]]]
    set inputs [list vbn_volts $vbn]
    foreach net {ck1g25p ck1g25n ck2g5p ck2g5n ck5p ck5n} {
        lappend inputs ${net}_volts [dict get $clock_cml $net]
    }
    for {set cell 0} {$cell < 8} {incr cell} {
        foreach side {p n} {
            lappend inputs cml$cell${side}_volts [dict get $cells cml$cell$side]
        }
    }
    set tree [run bias_off_tree $temperature $inputs]
    set driver [run bias_off_driver $temperature [list vbn_volts $vbn \
        leg_volts [dict get $bias leg] serp_volts [dict get $tree qp] \
        sern_volts [dict get $tree qn]]]

    set nodeset [stage::merge \
        [stage::lane_names $bias lane_tx ""] \
        [stage::lane_names $reset clock_chain xclock] \
        [stage::lane_names $clock_cml clock_chain xclock] \
        [stage::lane_names $clock_cmos clock_chain xclock] \
        [stage::lane_names $cells serializer xser] \
        [stage::lane_names $tree serializer xser] \
        [stage::lane_names $driver lane_tx ""]]
    set slice [run bias_off_op $temperature {} [stage::lines $nodeset nodeset]]

    # parts alone, each against its neighbours' levels
    set covered {}
    set part_rows {}
    foreach {values prefixes} [list $bias {xlane.} $reset {xlane.xclock. xlane.} \
            $clock_cmos {xlane.xclock. xlane.} $cells {xlane.xser. xlane.}] {
        foreach row [stress::rows $values $lv $prefixes 0] {
            lappend part_rows $row
            lappend covered [lindex $row 1]
        }
    }
    if {[llength [lsort -unique $covered]] != [llength $lv]} {
        stage::fail "the parts hold [llength [lsort -unique $covered]] of [llength $lv] lv devices"
    }
    set part_worst($label) [stress::worst_by_block [lsort -real -decreasing -index 0 $part_rows]]

    set rows($label) [stress::rows $slice $lv]
    set top($label) [stress::highest_terminal $slice $lv]

    set calibration [run bias_off_calibration $temperature {}]
    set calibration_rows($label) [stress::rows $calibration $calibration_lv]
    set calibration_top($label) [stress::highest_terminal $calibration $calibration_lv]
    set soa($label) [stress::soa_events [file join $stage::folder bias_off_op.log]]
}

# ==================================================================
# report
# ==================================================================

puts [join $record \n]
foreach temperature $temperatures {
    set label [string map {- m} $temperature]
    puts ""
    puts "slice at $temperature C, worst lv device of each block"
    dict for {key row} [stress::worst_by_block $rows($label)] {
        lassign $row volts name composite block pair
        puts [format "  %-12s %-14s %-34s %-4s %7.4f V" $composite $block $name $pair $volts]
    }
    puts [format "  highest lv terminal %s at %.4f V" [lindex $top($label) 1] [lindex $top($label) 0]]
    set row [lindex $calibration_rows($label) 0]
    puts "calibration replica and comparator at $temperature C"
    puts [format "  %-12s %-14s %-34s %-4s %7.4f V" [lindex $row 2] [lindex $row 3] [lindex $row 1] [lindex $row 4] [lindex $row 0]]
    puts "parts alone at $temperature C, worst lv device of each block"
    dict for {key row} $part_worst($label) {
        lassign $row volts name composite block pair
        puts [format "  %-12s %-14s %-34s %-4s %7.4f V" $composite $block $name $pair $volts]
    }
}
puts ""
puts "lv_devices = [llength $lv]"
foreach temperature $temperatures {
    set label [string map {- m} $temperature]
    puts [format "lv_max_v_%s = %.4f" $label [lindex $rows($label) 0 0]]
    foreach composite {bias clock_chain serializer} {
        set highest ""
        foreach row $rows($label) {
            if {[lindex $row 2] eq $composite} { set highest [lindex $row 0] ; break }
        }
        if {$highest eq ""} { stage::fail "no lv device in $composite" }
        puts [format "lv_max_v_%s_%s = %.4f" $label $composite $highest]
    }
    puts [format "lv_terminal_max_v_%s = %.4f" $label [lindex $top($label) 0]]
    puts [format "lv_max_v_%s_calibration = %.4f" $label [lindex $calibration_rows($label) 0 0]]
    puts [format "lv_terminal_max_v_%s_calibration = %.4f" $label [lindex $calibration_top($label) 0]]
    puts "soa_events_$label = $soa($label)"
}
puts [format "cpu_seconds = %.1f" $cpu]

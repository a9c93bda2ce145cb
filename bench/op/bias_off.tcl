#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bias_off.tcl  lv MOS terminal voltages with the bias off
# ------------------------------------------------------------------
# usage: tclsh bench/op/bias_off.tcl [--corner CORNER] [--folder DIR]

source [file join [file dirname [info script]] stage.tcl]

set corner tt
set folder ""
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --folder { set folder $value }
        default {
            puts stderr "usage: bias_off.tcl \[--corner CORNER\] \[--folder DIR\]"
            exit 2
        }
    }
}
if {$folder eq ""} { set folder [file join $stage::root build op bias_off $corner] }
stage::setup $corner [file normalize $folder]

# ==================================================================
# lv devices of the slice
# ==================================================================

# Every sg13_lv instance below xlane with the full names of its terminals.
proc devices {model_name path nets} {
    set found {}
    dict for {instance entry} [dict get $stage::subckts $model_name instances] {
        lassign $entry model nodes
        set full {}
        foreach node $nodes {
            set index [lsearch -exact [stage::ports $model_name] $node]
            if {$index >= 0} {
                lappend full [lindex $nets $index]
            } elseif {$node in {0 gnd}} {
                lappend full 0
            } else {
                lappend full $path.$node
            }
        }
        if {[string match sg13_lv_* $model]} {
            lappend found [list $path.$instance $full]
        } elseif {[dict exists $stage::subckts $model]} {
            lappend found {*}[devices $model $path.$instance $full]
        }
    }
    return $found
}

set top_nets {}
foreach port [stage::ports lane_tx] {
    lappend top_nets [expr {$port eq "vss" ? 0 : $port}]
}
set lv [devices lane_tx xlane $top_nets]

# ==================================================================
# run
# ==================================================================

stage::prepare bias_off_op {}
set log [stage::simulate bias_off_op.sp bias_off_op.log]
set text [stage::read_text $log]
puts [stage::method $text]

foreach {temperature section} [lrange [split [regsub -all {temperature (-?\d+)} $text "\x01\\1\x01"] \x01] 1 end] {
    set volts [dict create 0 0.0]
    foreach line [split $section \n] {
        if {[regexp {^\s*([^\s#=]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> node value]} {
            dict set volts [string tolower $node] $value
        }
    }
    set worst 0.0
    set where ""
    set missing 0
    foreach device $lv {
        lassign $device name terminals
        set levels {}
        foreach terminal $terminals {
            if {![dict exists $volts $terminal]} { incr missing; continue }
            lappend levels [dict get $volts $terminal]
        }
        if {[llength $levels] < 2} continue
        set span [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
        if {$span > $worst} { set worst $span ; set where $name }
    }
    if {$missing} { stage::fail "$missing terminals without a voltage at $temperature C" }
    puts [format "lv_max_v_%s = %.3f  (%s, %d devices)" [string map {- m} $temperature] $worst $where [llength $lv]]
}

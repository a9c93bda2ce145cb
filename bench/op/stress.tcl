# ------------------------------------------------------------------
# stress.tcl  lv terminal stress from operating-point logs
# ------------------------------------------------------------------
# Needs stage.tcl, sourced first.

namespace eval stress {
    variable terminals  {d g s b}
    variable composites {clock_chain serializer driver}
}

# ==================================================================
# lv devices
# ==================================================================

# Every sg13_lv instance below PATH with the full names of its terminals
# and the composite and block it sits in.
proc stress::devices {model_name path nets {composite ""} {block ""}} {
    variable composites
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
        set owner [expr {$block eq "" ? $model_name : $block}]
        if {[string match sg13_lv_* $model]} {
            lappend found [list $path.$instance $full $composite $owner]
        } elseif {[dict exists $stage::subckts $model]} {
            if {$model_name eq "lane_tx"} {
                lappend found {*}[devices $model $path.$instance $full $model ""]
            } elseif {$model_name in $composites} {
                lappend found {*}[devices $model $path.$instance $full $composite ""]
            } else {
                lappend found {*}[devices $model $path.$instance $full $composite $owner]
            }
        }
    }
    return $found
}

# ==================================================================
# stress
# ==================================================================

# Largest voltage between two terminals of each of DEVICES, as a list of
# {volts device composite block pair}, highest first. The first of PREFIXES
# that a node name starts with is cut from it, so a part deck that names its
# instances as the lane does can be read too. With COMPLETE at 0, devices
# that the deck does not hold are skipped.
proc stress::rows {values devices {prefixes {}} {complete 1}} {
    variable terminals
    set rows {}
    set missing 0
    foreach device $devices {
        lassign $device name nodes composite block
        set levels {}
        foreach node $nodes {
            foreach prefix $prefixes {
                if {[string match $prefix* $node]} {
                    set node [string range $node [string length $prefix] end]
                    break
                }
            }
            if {![dict exists $values $node]} { incr missing ; continue }
            lappend levels [dict get $values $node]
        }
        if {[llength $levels] != [llength $nodes]} continue
        set high [tcl::mathfunc::max {*}$levels]
        set low  [tcl::mathfunc::min {*}$levels]
        set pair "[lindex $terminals [lsearch -exact $levels $high]]-[lindex $terminals [lsearch -exact $levels $low]]"
        lappend rows [list [expr {$high - $low}] $name $composite $block $pair]
    }
    if {$missing && $complete} { stage::fail "$missing lv terminals without a voltage" }
    lsort -real -decreasing -index 0 $rows
}

# highest level on any lv terminal, with its node
proc stress::highest_terminal {values devices} {
    set highest [list -1e9 ""]
    foreach device $devices {
        foreach node [lindex $device 1] {
            set level [dict get $values $node]
            if {$level > [lindex $highest 0]} { set highest [list $level $node] }
        }
    }
    return $highest
}

# highest row of each block
proc stress::worst_by_block {rows} {
    set worst [dict create]
    foreach row $rows {
        set key "[lindex $row 2] [lindex $row 3]"
        if {![dict exists $worst $key]} { dict set worst $key $row }
    }
    return $worst
}

# ==================================================================
# logs
# ==================================================================

# Node voltages, iterations, analysis seconds and method of an op log
# taken at TEMPERATURE. The last analysis time in the log is the one kept.
proc stress::read_log {log temperature} {
    set text [stage::read_text $log]
    if {[regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
        stage::fail "ngspice failed, see $log"
    }
    if {![regexp "Doing analysis at TEMP = [format %.6f $temperature]" $text]} {
        stage::fail "$log is not at $temperature C"
    }
    set values [dict create 0 0.0]
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s#=]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> node value]} {
            dict set values [string tolower $node] $value
        }
    }
    if {[dict size $values] < 2} { stage::fail "no node voltages in $log" }
    if {![regexp {Total iterations = (\d+)} $text -> iterations]} {
        stage::fail "no iteration count in $log"
    }
    set seconds 0.0
    foreach {all value} [regexp -all -inline {Total analysis time \(seconds\) = ([-+0-9.eE]+)} $text] {
        set seconds $value
    }
    dict create values $values iterations $iterations seconds $seconds method [stage::method $text]
}

# safe-operating-area warnings of the HBT model in a log
proc stress::soa_events {log} {
    regexp -all -line {has exceeded\s+\w+_max} [stage::read_text $log]
}

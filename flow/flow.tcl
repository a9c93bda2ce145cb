#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# flow.tcl  slice logic through the stock OpenROAD flow
# ------------------------------------------------------------------
# usage: tclsh flow/flow.tcl   (run folder $SIGNOFF_DIR, by hand build/flow)

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ==================================================================
# figure readers
# ==================================================================

proc read_text {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# A line that starts with a figure's name must carry exactly one number.
proc figure_value {text name} {
    set pattern "^[string map {\[ \\\[ \] \\\]} $name] ="
    set values {}
    foreach line [split $text \n] {
        if {![regexp $pattern $line]} continue
        if {![regexp {= *(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?) *$} $line -> value]} {
            error "unparsed line: $line"
        }
        lappend values $value
    }
    if {[llength $values] != 1} {
        error "[llength $values] lines of $name"
    }
    return [lindex $values 0]
}

# Slacks, the latest launch clock of word_o and the size from one corner's log.
proc corner_figures {path} {
    set text [read_text $path]
    if {[regexp -line {^(\[(WARNING|ERROR) .*|Error: .*)$} $text line]} {
        error "openroad said: $line"
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        set value [figure_value $text $name]
        if {abs($value) > 1000} {
            error "$name of $value ns: no constrained path"
        }
        dict set figures $name $value
    }
    set insertion {}
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend insertion [figure_value $text "insertion word_o\[$bit\]"]
    }
    dict set figures insertion_ns [tcl::mathfunc::max {*}$insertion]
    dict set figures cells [figure_value $text cells]
    dict set figures core_area_um2 [figure_value $text core_area_um2]
    return $figures
}

# A count from the flow's own metrics.
proc metric_count {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "garbled metrics in $path"
    }
    if {![dict exists $metrics $key] || ![string is digit -strict [dict get $metrics $key]]} {
        error "no $key in $path"
    }
    return [dict get $metrics $key]
}

proc drive_violations {path} {
    set count 0
    foreach limit {slew cap fanout} {
        incr count [metric_count $path finish__timing__drv__max_$limit]
    }
    return $count
}

# ==================================================================
# flow
# ==================================================================

proc main {root} {
    global env

    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build flow]
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set flow_home /opt/orfs/flow
    if {[info exists env(FLOW_HOME)]} { set flow_home $env(FLOW_HOME) }

    # Yosys's abc hangs where TERM is unset and TMPDIR is long.
    set env(TMPDIR) /tmp

    foreach stale {logs objects reports results} {
        file delete -force [file join $folder $stale]
    }
    set log [file join $folder flow.log]
    set started [clock milliseconds]
    if {[catch {exec make -f [file join $flow_home Makefile] \
                    DESIGN_CONFIG=[file join $root flow config.mk] \
                    FLOW_HOME=$flow_home WORK_HOME=$folder >& $log}]} {
        fail "the flow failed, see $log"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # one corner at a time on the routed database
    set results [file join $folder results ihp-sg13g2 rovex_logic base]
    set logs    [file join $folder logs ihp-sg13g2 rovex_logic base]
    set env(FIGURES_RESULTS) $results
    foreach {corner liberty} {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    } {
        set env(FIGURES_LIBERTY) [file join $flow_home platforms ihp-sg13g2 lib $liberty]
        set corner_log [file join $folder figures_$corner.log]
        if {[catch {exec openroad -exit -no_init [file join $root flow figures.tcl] \
                        >& $corner_log}]} {
            fail "timing at $corner failed, see $corner_log"
        }
        if {[catch {corner_figures $corner_log} figures($corner)]} {
            fail "$figures($corner), see $corner_log"
        }
    }
    if {[catch {metric_count [file join $logs 5_2_route.json] \
                    detailedroute__route__drc_errors} violations]} {
        fail $violations
    }
    if {[catch {drive_violations [file join $logs 6_report.json]} drive]} {
        fail $drive
    }

    # figures
    foreach corner {slow fast} {
        puts "setup_slack_${corner}_ns = [dict get $figures($corner) setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $figures($corner) hold_slack_ns]"
    }
    puts "route_violations = $violations"
    puts "drive_violations = $drive"
    foreach corner {slow fast} {
        puts "insertion_${corner}_ns = [dict get $figures($corner) insertion_ns]"
    }
    puts "cells = [dict get $figures(slow) cells]"
    puts "core_area_um2 = [dict get $figures(slow) core_area_um2]"
    puts [format "wall_seconds = %.0f" $seconds]
    puts [format "cpu_seconds = %.0f" [cpu::seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $root
}

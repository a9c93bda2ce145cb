#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# lane_cost.tcl  reference and standard lane side by side
# ------------------------------------------------------------------
# usage: tclsh scripts/lane_cost.tcl [--corner CORNER] [--out DIR] [--measure-only 0|1]

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "lane_cost.tcl: $message"
    exit 1
}

set corner tt
set out [file join $root build lane_cost]
set measure_only 0
foreach {option value} $argv {
    switch -- $option {
        --corner       { set corner $value }
        --out          { set out $value }
        --measure-only { set measure_only $value }
        default {
            puts stderr "usage: lane_cost.tcl \[--corner CORNER\] \[--out DIR\] \[--measure-only 0|1\]"
            exit 2
        }
    }
}
set out [file normalize $out]
file mkdir $out
cd $root

# ==================================================================
# runs
# ==================================================================

# Both lanes run at once, each in its own sign-off folder with the
# extracted driver, one ngspice process each.
set settings {reference standard}
set failed {}
if {!$measure_only} {
    set channels {}
    foreach name $settings {
        set ::env(ROVEX_LANE_SETTINGS) $name
        dict set channels $name [open |[list signoff sim signoff/rovex.toml lane --corner $corner \
            --out [file join $out $name] >[file join $out $name.out] 2>@1] w]
    }
    unset ::env(ROVEX_LANE_SETTINGS)

    # closing a pipeline waits for its process and raises its exit status
    dict for {name channel} $channels {
        if {[catch {close $channel}]} { lappend failed $name }
    }
}

# ==================================================================
# comparison
# ==================================================================

set ::env(PYTHONPATH) [file join $root model]
set command [list python3 [file join $root model rovex lane_cost.py]]
foreach name $settings {
    lappend command --$name [file join $out $name spec lane $corner]
}
if {[catch {exec {*}$command 2>@1} result]} {
    puts $result
    fail "the comparison failed"
}
puts $result
if {[llength $failed]} { fail "signoff sim failed for [join $failed { and }], see $out" }

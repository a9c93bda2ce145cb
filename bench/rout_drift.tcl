#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rout_drift.tcl  rout after calibrating at the other temperature end
# ------------------------------------------------------------------
# usage: tclsh bench/rout_drift.tcl [CORNER ...]

set root [file normalize [file join [file dirname [info script]] ..]]
set corners $argv
if {$corners eq ""} { set corners {ss ff} }

set cold -20
set hot  105

puts [format "%-6s %8s %8s %5s %10s %10s" corner cal_temp read_temp code rout_p rout_n]
set failed 0
foreach corner $corners {
    foreach {cal read} [list $cold $hot $hot $cold] {
        set folder [file join $root build rout_drift ${corner}_${cal}_${read}]
        if {[catch {exec tclsh [file join $root bench rout.tcl] --corner $corner --folder $folder \
                        --cal-temp $cal --read-temp $read 2>@1} output]} {
            puts [format "%-6s %8s %8s   failed: %s" $corner $cal $read [lindex [split $output \n] end]]
            set failed 1
            continue
        }
        set values [regexp -all -inline -line {^rout_ohm = (\S+)} $output]
        if {![regexp -line {^cal_code = (\d+)} $output -> code] || [llength $values] != 4} {
            puts [format "%-6s %8s %8s   no figures" $corner $cal $read]
            set failed 1
            continue
        }
        puts [format "%-6s %8s %8s %5d %10.3f %10.3f" $corner $cal $read $code [lindex $values 1] [lindex $values 3]]
    }
}
exit $failed

# ------------------------------------------------------------------
# cpu.tcl  CPU seconds of a script and its children
# ------------------------------------------------------------------

namespace eval cpu {}

# A child counts once it has been waited for.
proc cpu::seconds {} {
    set channel [open /proc/[pid]/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    expr {double($ticks) / [exec getconf CLK_TCK]}
}

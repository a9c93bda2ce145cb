#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# mismatch_summary.tcl  rout statistics over mismatch samples
# ------------------------------------------------------------------
# usage: tclsh scripts/mismatch_summary.tcl RUN_FOLDER [BENCH]

proc fail {message} {
    puts stderr "mismatch_summary.tcl: $message"
    exit 1
}

lassign $argv folder bench
if {$folder eq "" || [llength $argv] > 2} {
    puts stderr "usage: mismatch_summary.tcl RUN_FOLDER \[BENCH\]"
    exit 2
}
if {$bench eq ""} { set bench rout }
set runs [file join $folder spec $bench]
if {![file isdirectory $runs]} { fail "no runs of $bench in $folder" }

# ------------------------------------------------------------------
# samples
# ------------------------------------------------------------------
# Each sample's own output holds rout_ohm for padp, then padn, and the
# code that the search found.
set samples [dict create]
foreach path [glob -nocomplain -directory $runs -type d *_sample_*] {
    if {![regexp {^(.+)_sample_([1-9][0-9]*)$} [file tail $path] -> corner sample]} {
        fail "unexpected run folder $path"
    }
    dict set samples $corner $sample $path
}
if {![dict size $samples]} { fail "no mismatch samples in $runs" }

proc read_sample {path} {
    set log [file join $path command.log]
    if {[catch {open $log} source]} { fail "no $log" }
    set text [read $source]
    close $source
    set values {}
    set code ""
    foreach line [split [string trim $text] \n] {
        if {[regexp {^rout_ohm = (\S+)$} $line -> value]} {
            if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} { fail "bad line in $log: $line" }
            lappend values $value
        } elseif {[regexp {^cal_code = (\d+)$} $line -> code]} {
        } elseif {![regexp {^(cal_timeout|cpu_seconds) = \S+$} $line]} {
            fail "bad line in $log: $line"
        }
    }
    if {[llength $values] != 2} { fail "$log has [llength $values] rout_ohm lines, 2 expected" }
    if {$code eq ""} { fail "no cal_code in $log" }
    return [list {*}$values $code]
}

# sample standard deviation, n - 1
proc statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean $sigma
}

# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
set lines [list [format "%-8s %-5s %7s %9s %9s %9s %8s %9s" corner pad samples min_ohm max_ohm mean_ohm sigma codes]]
foreach corner [lsort [dict keys $samples]] {
    set numbers [lsort -integer [dict keys [dict get $samples $corner]]]
    set count [llength $numbers]
    if {[lindex $numbers end] != $count} { fail "samples of $corner are not 1 to [lindex $numbers end] without a gap" }
    set padp {}
    set padn {}
    set codes {}
    foreach number $numbers {
        lassign [read_sample [dict get $samples $corner $number]] p n code
        lappend padp $p
        lappend padn $n
        lappend codes $code
    }
    set range "[tcl::mathfunc::min {*}$codes]..[tcl::mathfunc::max {*}$codes]"
    foreach pad {padp padn} {
        lassign [statistics [set $pad]] low high mean sigma
        lappend lines [format "%-8s %-5s %7d %9.3f %9.3f %9.3f %8.3f %9s" $corner $pad $count $low $high $mean $sigma $range]
    }
}

set table [join $lines \n]
puts $table
set out [open [file join $folder summary.txt] w]
puts $out $table
close $out

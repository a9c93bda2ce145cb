#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# model.tcl  driver runs and statistical eye of one corner
# ------------------------------------------------------------------
# usage: tclsh bench/model.tcl [--folder DIR] [--corner CORNER] [--driver-core NETLIST]
#   writes DIR/model.txt (name = value: peaking_code_6db, peaking_code_2db,
#   pattern_eye_height_mv, eye_height_mv, eye_width_ui, rj_ps, noise_mv, ...)
#   and prints eye_height_mv, eye_width_ui, peaking_code and cpu_seconds.
#   Under sign-off the corner, header and netlist come from SIGNOFF_*, and
#   DIR defaults to SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
set usage "usage: tclsh bench/model.tcl \[--folder DIR\] \[--corner CORNER\] \[--driver-core NETLIST\]"

set driver_leaves {level_shifter predriver output_stage pullup driver_core esd}
set channel_files {pads channel_6db}

# ==================================================================
# options
# ==================================================================

set corner tt
set folder ""
set driver_core ""
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {option value} $argv {
    switch -- $option {
        --folder      { set folder $value }
        --corner      { set corner $value }
        --driver-core { set driver_core [file normalize $value] }
        default       { puts stderr $usage; exit 2 }
    }
}

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff && $driver_core ne ""} { fail "--driver-core is not taken under sign-off" }
if {$signoff} {
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { fail "$name is not set under sign-off" }
    }
    set corner $::env(SIGNOFF_CORNER)
    if {$folder eq ""} { set folder $::env(SIGNOFF_DIR) }
} elseif {$folder eq ""} {
    set folder [file join $root build model $corner]
}
file mkdir $folder
set folder [file normalize $folder]

# no result of an earlier run may stand in for this one
foreach stale [glob -nocomplain -directory $folder pulse_code_* noise_code_* model.txt] {
    file delete $stale
}

# ==================================================================
# deck
# ==================================================================

proc defines {path name} {
    set source [open $path]
    set text [read $source]
    close $source
    regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text
}

set includes {}
if {$signoff} {
    lappend includes $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    foreach name [concat $driver_leaves driver] {
        if {![defines $::env(SIGNOFF_NETLIST) $name]} {
            lappend includes [file join $root ip $name.sp]
        }
    }
} else {
    foreach name [concat $driver_leaves driver] {
        if {$name eq "driver_core" && $driver_core ne ""} {
            lappend includes $driver_core
        } else {
            lappend includes [file join $root ip $name.sp]
        }
    }
}
foreach name $channel_files {
    lappend includes [file join $root channel $name.sp]
}
foreach path $includes {
    if {![file exists $path]} { fail "no $path" }
}

set source [open [file join $root bench model pulse.sp]]
set template [split [read $source] \n]
close $source
set deck [list [lindex $template 0]]
foreach path $includes {
    lappend deck ".include $path"
}
set out [open [file join $folder model_pulse.sp] w]
puts -nonewline $out [join [concat $deck [lrange $template 1 end]] \n]
close $out

# ==================================================================
# runs
# ==================================================================

# CPU seconds of a shell command's children, the last line of the shell's times
proc child_cpu {text} {
    set pattern {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$}
    set found [lsearch -all -inline -regexp [split $text \n] $pattern]
    if {[llength $found] < 2} { fail "no CPU time in '$text'" }
    regexp $pattern [lindex $found end] -> user_minutes user system_minutes system
    return [expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}]
}

proc shell {command} {
    set status [catch {exec -ignorestderr sh -c "$command; status=\$?; times >&2; exit \$status" 2>@1} output]
    return [list $status $output]
}

set log [file join $folder model_pulse.log]
if {$signoff} {
    lassign [shell "cd '$folder' && ngspice -b model_pulse.sp > model_pulse.log 2>&1"] status output
} else {
    lassign [shell "tclsh '[file join $root scripts bench.tcl]' '[file join $folder model_pulse.sp]' $corner '$folder' > /dev/null 2>&1"] status output
    if {[file exists [file join $folder run.log]]} {
        file rename -force [file join $folder run.log] $log
    }
}
set cpu [child_cpu $output]
if {![file exists $log]} { fail "ngspice left no log in $folder" }
set source [open $log]
set text [read $source]
close $source
if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
    fail "ngspice failed, see $log"
}

set model [file join $root model rovex peaking.py]
lassign [shell "python3 '$model' --folder '$folder' > '[file join $folder model.log]'"] status output
set cpu [expr {$cpu + [child_cpu $output]}]
if {$status} {
    set message [lsearch -all -inline -not -regexp [split $output \n] {^\d+m[\d.]+s |^child process exited}]
    fail "the model failed: [string trim [join $message \n]]"
}

# ==================================================================
# figures
# ==================================================================

set source [open [file join $folder model.log]]
set figures [string trim [read $source]]
close $source
foreach name {eye_height_mv eye_width_ui peaking_code} {
    if {![regexp -line "^$name = \[-+0-9.eE\]+$" $figures]} { fail "the model printed no $name" }
}
puts $figures
puts [format "cpu_seconds = %.1f" $cpu]
set out [open [file join $folder model.txt] a]
puts $out [format "cpu_seconds = %.1f" $cpu]
close $out

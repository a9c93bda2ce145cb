#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bench.tcl  run one hand-written deck at one corner
# ------------------------------------------------------------------
# usage: tclsh scripts/bench.tcl DECK [CORNER] [RUN_FOLDER]

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv deck corner folder
if {$deck eq ""} { puts stderr "usage: bench.tcl DECK \[CORNER\] \[RUN_FOLDER\]"; exit 2 }
if {$corner eq ""} { set corner tt }
set deck [file normalize $deck]
set cornerfile [file join $root bench corners $corner.spi]
if {![file exists $deck]}       { puts stderr "bench.tcl: no deck $deck"; exit 2 }
if {![file exists $cornerfile]} { puts stderr "bench.tcl: no corner $corner"; exit 2 }
if {![info exists ::env(PDK_ROOT)]} { puts stderr "bench.tcl: PDK_ROOT is not set"; exit 2 }
if {$folder eq ""} {
    set folder [file join $root build bench [file rootname [file tail $deck]] $corner]
}
file mkdir $folder
set folder [file normalize $folder]

# start-up file
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $osdi"
}
set paths [list [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_stdcell spice] \
               [file join $root ip] [file join $root channel] [file join $root bench] $folder]
puts $init "setcs sourcepath = ( \$sourcepath [join $paths { }] )"
close $init
file copy -force $cornerfile [file join $folder corner.spi]

# deck with the corner after its title and includes made absolute
set source [open $deck]
set lines [split [read $source] \n]
close $source
set base [file dirname $deck]
set body [list [lindex $lines 0] ".include corner.spi"]
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> head path] && [file pathtype $path] eq "relative"} {
        set line "$head[file normalize [file join $base $path]]"
    }
    lappend body $line
}
set run [open [file join $folder run.sp] w]
puts -nonewline $run [join $body \n]
close $run

# run
set ::env(PDK) ihp-sg13g2
set ::env(SPICE_USERINIT_DIR) $folder
set ::env(ROVEX_ROOT) $root
cd $folder
set status [catch {exec ngspice -b run.sp > run.log 2>@1} result]
set log [open run.log]
set text [read $log]
close $log
puts -nonewline $text
if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
    puts stderr "bench.tcl: ngspice failed, see $folder/run.log"
    exit 1
}

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# part_op.tcl  one part deck's operating point at one corner
# ------------------------------------------------------------------
# usage: tclsh scripts/part_op.tcl PART CORNER [NAME=VALUE ...] [--folder DIR] [--out FILE]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench op stage.tcl]

lassign $argv part corner
if {$part eq "" || $corner eq ""} {
    puts stderr "usage: part_op.tcl PART CORNER \[NAME=VALUE ...\] \[--folder DIR\] \[--out FILE\]"
    exit 2
}
set params [dict create]
set folder [file join $root build op_part $part $corner]
set out ""
set rest [lrange $argv 2 end]
for {set index 0} {$index < [llength $rest]} {incr index} {
    set word [lindex $rest $index]
    switch -- $word {
        --folder { set folder [lindex $rest [incr index]] }
        --out    { set out [lindex $rest [incr index]] }
        default {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { stage::fail "bad argument $word" }
            dict set params $key $value
        }
    }
}
stage::setup $corner [file normalize $folder]

# unit tail gate
if {![dict exists $params vbn_volts]} { dict set params vbn_volts [stage::tail_gate] }

# operating point
set values [stage::op $part $params]
puts "params: $params"
puts [join $stage::record \n]
if {$out ne ""} {
    set handle [open $out w]
    dict for {node value} $values { puts $handle "$node $value" }
    close $handle
}

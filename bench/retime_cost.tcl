#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# retime_cost.tcl  reference and present retime bench side by side
# ------------------------------------------------------------------
# usage: tclsh bench/retime_cost.tcl [--corner CORNER] [--folder DIR] [--jobs N] [--commit COMMIT] [--keep-reference 0|1]
#        tclsh bench/retime_cost.tcl --compare REFERENCE_FIGURES PRESENT_FIGURES

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "retime_cost.tcl: $message"
    exit 1
}

# ==================================================================
# comparison
# ==================================================================

set resolution 20

# name = number lines of one bench's standard output
proc figures {path} {
    if {[catch {open $path} source]} { fail "no figures in $path" }
    set found [dict create]
    foreach line [split [read $source] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} { dict set found $name $value }
    }
    close $source
    foreach name {setup_margin_ps hold_margin_ps runs cpu_seconds} {
        if {![dict exists $found $name]} { fail "no $name in $path" }
    }
    return $found
}

# Table of both benches and the verdict: the rows' margins must agree
# within the resolution. An edge that the present bench does not bracket
# is shown as its bound.
proc compare {reference present} {
    global resolution
    set lines {}
    set differ {}
    lappend lines [format "%-22s %10s %10s %10s  %s" figure reference present difference note]
    set items {setup_margin_ps setup_margin_ps row  hold_margin_ps hold_margin_ps row}
    foreach point {select capture handover} {
        foreach side {setup hold} {
            lappend items ${point}_${side}_margin_ps ${point}_${side}_pass_ps edge
        }
    }
    foreach {old new kind} $items {
        if {![dict exists $reference $old]} { fail "no $old in the reference figures" }
        if {![dict exists $present $new]} { fail "no $new in the present figures" }
        set a [dict get $reference $old]
        set b [dict get $present $new]
        set difference [expr {$b - $a}]
        set note ""
        if {$kind eq "edge"} {
            set edge [string map {_margin_ps ""} $old]
            set fail ${edge}_fail_ps
            if {![dict exists $present $fail]} {
                set note "bound only, passes at $b ps"
            } elseif {[dict get $present $fail] - $b > $resolution} {
                set note "bound only, passes at $b ps and fails at [dict get $present $fail] ps"
            }
        }
        if {$note eq ""} {
            if {abs($difference) <= $resolution} {
                set note "within $resolution ps"
            } else {
                set note "differs by more than $resolution ps"
                lappend differ $old
            }
        }
        lappend lines [format "%-22s %10s %10s %+10d  %s" [string map {_margin_ps "" _ " "} $old] $a $b $difference $note]
    }
    foreach name {runs cpu_seconds wall_seconds} {
        if {[dict exists $reference $name] && [dict exists $present $name]} {
            set a [dict get $reference $name]
            set b [dict get $present $name]
            lappend lines [format "%-22s %10s %10s %+10d" [string map {_ " "} $name] $a $b [expr {round($b - $a)}]]
        }
    }
    list [join $lines \n] $differ
}

if {[lindex $argv 0] eq "--compare"} {
    if {[llength $argv] != 3} { fail "--compare takes the reference's and the present bench's figures" }
    lassign [compare [figures [lindex $argv 1]] [figures [lindex $argv 2]]] table differ
    puts $table
    if {[llength $differ]} { fail "margins differ: [join $differ {, }]" }
    exit 0
}

# ==================================================================
# options
# ==================================================================

set corner tt
set folder ""
set jobs 2
set commit 49eb7b4
set keep 0
foreach {option value} $argv {
    switch -- $option {
        --corner         { set corner $value }
        --folder         { set folder $value }
        --jobs           { set jobs $value }
        --commit         { set commit $value }
        --keep-reference { set keep $value }
        default {
            puts stderr "usage: retime_cost.tcl \[--corner CORNER\] \[--folder DIR\] \[--jobs N\] \[--commit COMMIT\] \[--keep-reference 0|1\]"
            exit 2
        }
    }
}
if {$folder eq ""} { set folder [file join $root build retime_cost $corner] }
file mkdir $folder
set folder [file normalize $folder]

# ==================================================================
# runs
# ==================================================================

# The reference bench is taken from git into a folder of its own, so that
# it runs its own decks, part decks and bit check.
set tree [file join $folder reference tree]
if {![file exists [file join $tree bench retime.tcl]]} {
    file mkdir $tree
    if {[catch {exec sh -c "cd '$root' && git archive $commit bench ip scripts | tar -x -C '$tree'"} message]} {
        fail "cannot take commit $commit from git: $message"
    }
}

# Both benches run at once, each with up to --jobs runs at a time. With
# --keep-reference 1 a finished reference run of the same folder is read
# again instead.
set benches [list reference [file join $tree bench retime.tcl] present [file join $root bench retime.tcl]]
set channels {}
foreach {name script} $benches {
    set out [file join $folder $name]
    file mkdir $out
    if {$name eq "reference" && $keep && ![catch {figures [file join $out figures.txt]}]} {
        puts stderr "retime_cost.tcl: reference figures kept from [file join $out figures.txt]"
        continue
    }
    dict set channels $name [open |[list tclsh $script --corner $corner --jobs $jobs --folder [file join $out run] \
        >[file join $out figures.txt] 2>[file join $out search.log]] w]
}
set failed {}
dict for {name channel} $channels {
    if {[catch {close $channel}]} { lappend failed $name }
}
if {[llength $failed]} { fail "[join $failed { and }] bench failed, see $folder" }

lassign [compare [figures [file join $folder reference figures.txt]] [figures [file join $folder present figures.txt]]] table differ
puts "corner $corner, reference commit $commit"
puts $table
if {[llength $differ]} { fail "margins differ: [join $differ {, }]" }

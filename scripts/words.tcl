#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# words.tcl  PRBS7 launch words standing in for the logic
# ------------------------------------------------------------------
# This writer stands in for the logic until the logic exists.
# usage: tclsh scripts/words.tcl DECK_FILE BITS_FILE START WORDS [PREFIX]

namespace eval words {
    variable period 3.2e-9
    variable edge   50e-12
    variable width  32
    variable seed   0x7f
}

# PRBS7, x^7 + x^6 + 1
proc words::prbs7 {count} {
    variable seed
    set state $seed
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Word w holds stream bits 32 w to 32 w + 31, and bit k is sent k-th.
proc words::split_words {bits} {
    variable width
    set list {}
    for {set first 0} {$first + $width <= [llength $bits]} {incr first $width} {
        lappend list [lrange $bits $first [expr {$first + $width - 1}]]
    }
    return $list
}

# one PWL source a bit, levels 0 and {vdd}
proc words::sources {list start prefix} {
    variable period
    variable edge
    variable width
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        set level [lindex $list 0 $k]
        set points [list "0 [words::volts $level]"]
        for {set w 1} {$w < [llength $list]} {incr w} {
            set next [lindex $list $w $k]
            if {$next == $level} continue
            set time [expr {$start + $w * $period}]
            lappend points [format "%.6gn %s" [expr {($time - $edge / 2) * 1e9}] [words::volts $level]]
            lappend points [format "%.6gn %s" [expr {($time + $edge / 2) * 1e9}] [words::volts $next]]
            set level $next
        }
        lappend lines "v${prefix}$k ${prefix}$k 0 pwl([join $points { }])"
    }
    return $lines
}

proc words::volts {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

proc words::write {deckfile bitsfile start count {prefix word}} {
    variable width
    set list [words::split_words [words::prbs7 [expr {$count * $width}]]]

    set out [open $deckfile w]
    puts $out "* ------------------------------------------------------------------"
    puts $out "* [file tail $deckfile]  PRBS7 words from the logic stand-in"
    puts $out "* ------------------------------------------------------------------"
    puts $out [join [words::sources $list $start $prefix] \n]
    close $out

    set out [open $bitsfile w]
    foreach word $list {
        puts $out [join $word ""]
    }
    close $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv deckfile bitsfile start count prefix
    if {$count eq "" || ![string is double $start] || ![string is integer $count]} {
        puts stderr "usage: words.tcl DECK_FILE BITS_FILE START WORDS \[PREFIX\]"
        exit 2
    }
    if {$prefix eq ""} { set prefix word }
    words::write $deckfile $bitsfile $start $count $prefix
}

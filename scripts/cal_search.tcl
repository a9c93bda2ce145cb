#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# cal_search.tcl  sequencer calibration search on a decision table
# ------------------------------------------------------------------
# usage: tclsh scripts/cal_search.tcl TABLE

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "cal_search: $message"
    exit 1
}

# ==================================================================
# decision table
# ==================================================================

# 32 lines "code decision", every code 0 to 31 once, decision 1 while the
# replica leg is above rext. Nothing else is accepted.
proc read_table {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] != 32} {
        fail "$path: [llength $lines] lines, 32 expected"
    }

    array set decision {}
    foreach line $lines {
        if {![regexp {^\s*(\d+)\s+([01])\s*$} $line -> code value]} {
            fail "$path: not a line 'code decision': '$line'"
        }
        set code [scan $code %d]
        if {$code > 31} {
            fail "$path: code $code out of range"
        }
        if {[info exists decision($code)]} {
            fail "$path: code $code given twice"
        }
        set decision($code) $value
    }

    set mask 0
    for {set code 0} {$code < 32} {incr code} {
        set mask [expr {$mask | ($decision($code) << $code)}]
    }
    return $mask
}

# ==================================================================
# simulation
# ==================================================================

proc simulate {root mask} {
    set folder [file join $root build logic cal_search.[pid]]
    file mkdir $folder
    set program [file join $folder cal_search.vvp]
    set sources [list [file join $root bench logic cal_search_tb.sv] \
                      [file join $root rtl rovex_sequencer.sv]]

    if {[catch {exec iverilog -g2012 -o $program -s cal_search_tb {*}$sources 2>@1} message]} {
        file delete -force $folder
        fail "iverilog failed: $message"
    }
    set status [catch {exec vvp -n $program +decisions=[format %08x $mask] 2>@1} output]
    file delete -force $folder
    if {$status} {
        fail "vvp failed: $output"
    }
    return $output
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/cal_search.tcl TABLE"
    exit 2
}

set output [simulate $root [read_table [lindex $argv 0]]]

set figures {}
foreach name {cal_code cal_timeout cal_cycles} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        fail "no $name in the simulation output: $output"
    }
    lappend figures "$name = $value"
}
puts [join $figures \n]

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rtl_words.tcl  PRBS7 launch words from the logic in Icarus
# ------------------------------------------------------------------
# usage: tclsh scripts/rtl_words.tcl --words N --out FILE
#
# FILE gets one line a 312.5 MHz gearbox word, 32 characters 0 or 1, character
# k being d[k], the bit sent k-th, from the first word of RUN. The top runs
# from reset with PRBS7 written before ALIGN.
#
# logic_latency_ns is the time from the clk_word rising edge that captures a
# word at data_i to the clk_fast rising edge that launches the lower half of
# that word at the gearbox output, measured in transparent mode on a marker
# word after the PRBS7 words. The RTL has no delays, so it counts whole
# clock periods.

set root [file normalize [file join [file dirname [info script]] ..]]

proc usage {} {
    puts stderr "usage: tclsh scripts/rtl_words.tcl --words N --out FILE"
    exit 2
}

proc fail {message} {
    puts stderr "rtl_words: $message"
    exit 1
}

set count ""
set out ""
if {$argc != 4} usage
foreach {option value} $argv {
    switch -- $option {
        --words { set count $value }
        --out   { set out $value }
        default usage
    }
}
if {![string is integer -strict $count] || $count < 1 || $out eq ""} usage
set out [file normalize $out]

# ==================================================================
# simulation
# ==================================================================

set folder [file join $root build logic rtl_words.[pid]]
file mkdir $folder
set program [file join $folder words.vvp]
set sources [list [file join $root bench logic words_tb.sv] \
                  [file join $root bench logic slice_clocks.sv] \
                  {*}[lsort [glob [file join $root rtl *.sv]]]]

if {[catch {exec iverilog -g2012 -o $program -s words_tb {*}$sources 2>@1} message]} {
    file delete -force $folder
    fail "iverilog failed: $message"
}
file delete -force $out
set status [catch {exec vvp -n $program +words=$count +out=$out 2>@1} output]
file delete -force $folder
if {$status} {
    fail "vvp failed: $output"
}

# ==================================================================
# checks
# ==================================================================

if {![file exists $out]} {
    fail "no word file $out"
}
set channel [open $out r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
if {[llength $lines] != $count} {
    fail "$out holds [llength $lines] words, $count expected"
}
foreach line $lines {
    if {![regexp {^[01]{32}$} $line]} {
        fail "$out: not a 32-bit word: '$line'"
    }
}
if {![regexp -line {^logic_latency_ns = ([0-9.]+)$} $output -> latency]} {
    fail "no latency in the simulation output: $output"
}
puts "logic_latency_ns = $latency"

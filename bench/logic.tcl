#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# logic.tcl  self-checking logic bench in Icarus
# ------------------------------------------------------------------
# usage: tclsh bench/logic.tcl [--folder DIR]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set folder ""
foreach {option value} $argv {
    switch -- $option {
        --folder { set folder $value }
        default {
            puts stderr "usage: tclsh bench/logic.tcl \[--folder DIR\]"
            exit 2
        }
    }
}
if {$folder eq ""} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
}
file mkdir $folder
set folder [file normalize $folder]

set python python3
if {[info exists env(PYTHON)]} { set python $env(PYTHON) }

# ==================================================================
# power-up list
# ==================================================================

# Every flop declared in rtl/ must be set to X or a random state before reset,
# so a flop missing from the bench's list is an error.
set listed [read [set channel [open [file join $root bench logic flops.svh]]]]
close $channel
set instances {rovex_sequencer u_sequencer rovex_registers u_registers
               rovex_frame u_frame rovex_gearbox u_gearbox}
foreach path [lsort [glob [file join $root rtl *.sv]]] {
    set module [file rootname [file tail $path]]
    set text [read [set channel [open $path]]]
    close $channel
    foreach {match names} [regexp -all -inline -line {^\s*(?:logic|state_e)\y[^;]*?\s([a-z_0-9, ]+_q\y[a-z_0-9, ]*);} $text] {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {![string match *_q $name]} continue
            if {![dict exists $instances $module]} {
                fail "flop $name in $module, which the bench does not instantiate"
            }
            set flop "dut.[dict get $instances $module].$name"
            if {[string first "($flop)" $listed] < 0} {
                fail "flop $flop is not in bench/logic/flops.svh"
            }
        }
    }
}

# ==================================================================
# replica tables from the model
# ==================================================================

foreach rext {50 25 100} {
    if {[catch {exec $python [file join $root model rovex replica.py] --corner tt --rext $rext \
                    --out [file join $folder table_$rext.txt] \
                    --leg-out [file join $folder leg_tt.txt] 2>@1} message]} {
        fail "replica model failed: $message"
    }
}

# ==================================================================
# simulation
# ==================================================================

set program [file join $folder logic.vvp]
set sources [list [file join $root bench logic logic_tb.sv] \
                  [file join $root bench logic slice_clocks.sv] \
                  {*}[lsort [glob [file join $root rtl *.sv]]]]
set log [file join $folder logic.log]
file delete -force $program

set started [clock milliseconds]
if {[catch {exec iverilog -g2012 -I [file join $root bench logic] -o $program -s logic_tb \
                {*}$sources >& [file join $folder iverilog.log]} message]} {
    fail "iverilog failed, see [file join $folder iverilog.log]"
}
set status [catch {exec vvp -n $program \
                       +table50=[file join $folder table_50.txt] \
                       +table25=[file join $folder table_25.txt] \
                       +table100=[file join $folder table_100.txt] \
                       +leg50=[file join $folder leg_tt.txt] >& $log} message]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    fail "vvp failed, see $log"
}

# ==================================================================
# figures
# ==================================================================

set text [read [set channel [open $log]]]
close $channel
if {![regexp -line {\$finish called} $text]} {
    fail "the simulation did not finish, see $log"
}

foreach line [split $text \n] {
    if {[string match "miss *" $line]} {
        puts $line
    }
}

set figures {failures unknown_outputs latency_spread_ui checks latency_ui latency_seeds
             cal_code_50 cal_cycles_50 zero_payload_longest_run}
foreach name $figures {
    if {![regexp -line "^result $name (-?\\d+)\$" $text -> figure($name)]} {
        fail "no $name in $log"
    }
}
if {$figure(checks) < 1000} {
    fail "only $figure(checks) checks ran"
}

# A seed whose marker never left the gearbox has no latency, so the spread
# cannot be computed; the other figures are still printed.
foreach name {failures unknown_outputs checks cal_code_50 cal_cycles_50 zero_payload_longest_run} {
    puts "$name = $figure($name)"
}
if {$figure(latency_seeds) != 16} {
    fail "latency measured on $figure(latency_seeds) of 16 seeds"
}
foreach name {latency_spread_ui latency_ui} {
    puts "$name = $figure($name)"
}
puts [format "latency_ns = %.3f" [expr {$figure(latency_ui) * 0.1}]]
puts [format "simulation_seconds = %.1f" $seconds]
puts [format "cpu_seconds = %.1f" [cpu::seconds]]

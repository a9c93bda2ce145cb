#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# retime.tcl  setup and hold margins of the serializer's crossings
# ------------------------------------------------------------------
# usage: tclsh bench/retime.tcl [--corner CORNER] [--folder DIR] [--jobs N] [--shifts PS,PS,..] [--step PS]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench op stage.tcl]
source [file join $root scripts cpu.tcl]
source [file join $root bench retime_start.tcl]
source [file join $root bench retime_search.tcl]

# ==================================================================
# settings
# ==================================================================

# Maximum time step, ps. At 9 and 10 ps runs stopped on an HBT thermal NaN
# (xc1.x42.xqs6); such a run is repeated with 0.9 and then 0.6 of the step.
set step      7
set jobs      3
set runs_max  24

# run timing, seconds, as in bench/retime.sp
set lead        350e-12
set first_edge  1.2e-9
set word_change 3.2e-9

# first and second word of each cell, d0 first
set words {a {0 1 0 0  1 1 0 0}  b {1 0 0 1  0 0 1 0}}

# Edge less the slack of the run without a shift, ps, by corner and edge
# (schematic, fitted on the margins of the reference bench of commit
# 49eb7b4 plus half the resolution), their mean at the other corners
set offsets {
    tt      {select,setup 41  select,hold 1   capture,setup -36  capture,hold 0    handover,setup 0  handover,hold 0}
    ss      {select,setup 61  select,hold 21  capture,setup -35  capture,hold -39  handover,setup 0  handover,hold 0}
    ff      {select,setup 1   select,hold 1   capture,setup -18  capture,hold -1   handover,setup 0  handover,hold 0}
    default {select,setup 34  select,hold 8   capture,setup -30  capture,hold -13  handover,setup 0  handover,hold 0}
}

# ==================================================================
# options
# ==================================================================

set corner tt
set folder ""
set probe  {}
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --folder { set folder $value }
        --jobs   { set jobs $value }
        --shifts { set probe [split $value ,] }
        --step   { set step $value }
        default {
            puts stderr "usage: retime.tcl \[--corner CORNER\] \[--folder DIR\] \[--jobs N\] \[--shifts PS,PS,..\] \[--step PS\]"
            exit 2
        }
    }
}

proc fail {message} {
    puts stderr "retime.tcl: $message"
    exit 1
}

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff} {
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
} elseif {$folder eq ""} {
    set folder [file join $root build retime $corner]
}
file mkdir $folder
set folder [file normalize $folder]

if {![string is integer -strict $jobs] || $jobs < 1} { fail "--jobs must be a whole number of at least 1" }
if {![string is double -strict $step] || $step <= 0} { fail "--step must be a positive number of ps" }
foreach shift $probe {
    if {![string is integer -strict $shift] || abs($shift) > $search::reach} { fail "shift $shift is not a whole number of ps within $search::reach" }
}

# ==================================================================
# deck
# ==================================================================

# bench/retime.sp with its includes made absolute, the corner after its
# title and, under sign-off, the blocks of the sign-off netlist instead of
# their files
proc deck_text {} {
    global root signoff folder
    set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice]
    set lines [split [stage::read_text [file join $root bench retime.sp]] \n]
    set body [list [lindex $lines 0]]
    if {$signoff} {
        lappend body ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    } else {
        lappend body ".include [file join $folder corner.spi]"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && ![string match retime_*.spi $path]} {
            if {[file exists [file join $root bench $path]]} {
                set path [file normalize [file join $root bench $path]]
                if {$signoff && [stage::defined [file rootname [file tail $path]]]} continue
            } elseif {[file exists [file join $kit_cells $path]]} {
                set path [file join $kit_cells $path]
            } else {
                fail "no $path for bench/retime.sp"
            }
            set line ".include $path"
        }
        lappend body $line
    }
    join $body \n
}

# ==================================================================
# runs
# ==================================================================

# ngspice runs of every user, and of this bench
proc ngspice_count {} {
    set count 0
    foreach path [glob -nocomplain /proc/\[0-9\]*/comm] {
        if {[catch {stage::read_text $path} name]} continue
        if {[string trim $name] eq "ngspice"} { incr count }
    }
    return $count
}

# Runs at a time: the cores that no other ngspice holds, at least one and
# at most --jobs.
proc slots {running} {
    global jobs
    set cores [exec nproc]
    set others [expr {max(0, [ngspice_count] - $running)}]
    expr {max(1, min($jobs, $cores - $others))}
}

# Start one run in its own folder: MODE op finds the operating point from
# START, MODE tran runs the transient at SHIFT ps.
proc start_run {name shift mode start step} {
    global folder deck
    set run [file join $folder $name]
    file mkdir $run
    foreach {file text} [list deck.sp $deck retime_start.spi $start \
                              retime_shift.spi ".param shift=${shift}p\n.param step=${step}p"] {
        set out [open [file join $run $file] w]
        puts $out $text
        close $out
    }
    set init ""
    if {[file exists [file join $folder .spiceinit]]} {
        file copy -force [file join $folder .spiceinit] $run
        set init "SPICE_USERINIT_DIR='$run' "
    }
    set define [expr {$mode eq "op" ? "-D retime_op" : ""}]
    set command [list sh -c "cd '$run' && ${init}PDK=ihp-sg13g2 exec ngspice -b $define deck.sp > run.log 2>&1"]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    return $channel
}

proc drain {channel name} {
    global finished
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set finished($name) [catch {close $channel}]
    set finished(any) 1
}

# Run RUNS, a list of name, shift and mode, as many at a time as slots
# allows. A run that stops on an HBT thermal NaN is repeated with a
# shorter step, which moves every time point. A run whose operating point
# comes only from the transient fallback is repeated once with ngspice's
# gmin stepping, and the later runs keep it.
proc run_all {runs} {
    global folder finished step start deck
    set queue $runs
    set running {}
    set steps [dict create]
    array unset finished
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < [slots [llength $running]]} {
            set queue [lassign $queue name shift mode]
            if {![dict exists $steps $name]} { dict set steps $name [list $step 0] }
            set channel [start_run $name $shift $mode $start($mode) [lindex [dict get $steps $name] 0]]
            fileevent $channel readable [list drain $channel $name]
            lappend running [list $name $shift $mode]
        }
        vwait finished(any)
        foreach item $running {
            lassign $item name shift mode
            if {![info exists finished($name)]} continue
            set running [lsearch -all -inline -not -exact $running $item]
            set log [file join $folder $name run.log]
            set text [stage::read_text $log]
            lassign [dict get $steps $name] run_step repeats
            if {[regexp {Transient op started} $text] && [regexp {gminsteps=0} $deck]} {
                puts stderr "retime.tcl: $name found no operating point without gmin stepping, repeated with it as every later run"
                file rename -force $log [file join $folder $name no_gmin.log]
                set deck [regsub { gminsteps=0} $deck ""]
                lappend queue $name $shift $mode
            } elseif {[regexp {Transient op started} $text]} {
                fail "operating point only from the transient fallback, see $log"
            } elseif {[regexp {Timestep too small} $text] && [regexp {temperature limiting function received NaN} $text]
                      && $repeats < 2} {
                set run_step [format %.3g [expr {[lindex {0.9 0.6} $repeats] * $step}]]
                puts stderr "retime.tcl: $name stopped on a NaN of an HBT thermal node, repeated with a $run_step ps step"
                file rename -force $log [file join $folder $name stopped[incr repeats].log]
                dict set steps $name [list $run_step $repeats]
                lappend queue $name $shift $mode
            } elseif {$finished($name) || [regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
                fail "ngspice failed, see $log"
            }
            unset finished($name)
        }
    }
}

# node voltages that the op run saved
proc op_values {name} {
    global folder
    set path [file join $folder $name retime_found.spi]
    if {![file exists $path]} { fail "no operating point saved in $path" }
    set values [dict create]
    foreach line [split [stage::read_text $path] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = ([-+0-9.eE]+)$} $line -> node value]} {
            dict set values [string tolower $node] $value
        }
    }
    return $values
}

# figures of the run NAME at SHIFT ps
proc check {name shift} {
    global folder root vdd_volts words lead first_edge word_change
    set change [expr {$lead + max(0, -$shift) * 1e-12 + $first_edge + $word_change}]
    set command [list python3 [file join $root bench retime_bits.py] \
        --waves [file join $folder $name waves.dat] --shifts=$shift --vdd $vdd_volts \
        --words-a [join [dict get $words a] {}] --words-b [join [dict get $words b] {}] --word-change $change]
    if {[catch {exec {*}$command 2>@1} result]} { fail "bit check of $name failed: $result" }
    set found [dict create]
    foreach line [split $result \n] {
        if {[regexp {^copy1_(\w+) = ([-+0-9.eE]+)$} $line -> key value]} { dict set found $key $value }
    }
    foreach key {cell_errors capture_errors capture_void handover_errors} {
        if {![dict exists $found $key]} { fail "no $key in the bit check of $name" }
    }
    return $found
}

# ==================================================================
# operating point
# ==================================================================

set started [clock milliseconds]
stage::setup $corner $folder
if {$signoff} {
    set vdd_volts $::env(SIGNOFF_VDD)
} elseif {![regexp {vdd=([0-9.]+)} [stage::read_text [file join $root bench corners $corner.spi]] -> vdd_volts]} {
    fail "no vdd in the corner file of $corner"
}
set vbn_volts [stage::tail_gate]
stage::parse [file join $root bench retime.sp]
if {!$signoff && ![file exists [file join $folder .spiceinit]]} { fail "no .spiceinit in $folder" }
set deck [deck_text]

# The operating point is found once from the part decks' node voltages and
# every shifted run starts from it, since every reset stands released and
# every feed at its first level at the start whatever the shift.
set tail_gate [format ".param vbn_volts=%.6g" $vbn_volts]
set start(op) [join [concat [list $tail_gate] [first_start]] \n]
run_all {op 0 op}
set start(tran) [join [concat [list $tail_gate] [found_start [op_values op]]] \n]
set out [open [file join $folder retime_start.spi] w]
puts $out $start(tran)
close $out
puts stderr "retime.tcl: operating point by [stage::method [stage::read_text [file join $folder op run.log]]]"

if {[llength $probe]} {
    run_all [concat {*}[lmap shift $probe {list shift$shift $shift tran}]]
    foreach shift $probe {
        dict for {key value} [check shift$shift $shift] { puts "shift${shift}_$key = $value" }
    }
    exit 0
}

# ==================================================================
# search
# ==================================================================

# The run without a shift gives every crossing's slack, which with the
# corner's offset places the first guess of its edge. Each round then
# runs the shifts that the plan asks for, at most $runs_max in all.
set table [expr {[dict exists $offsets $corner] ? [dict get $offsets $corner] : [dict get $offsets default]}]
search::reset
set shifts {0}
set count 0
set nominal ""
set seen [dict create]
while {1} {
    set runs {}
    foreach shift $shifts {
        if {[dict exists $seen $shift]} { fail "shift $shift ps planned twice" }
        dict set seen $shift 1
        lappend runs run[incr count] $shift tran
    }
    run_all $runs
    foreach {name shift mode} $runs {
        set figures [check $name $shift]
        if {$shift == 0} {
            set nominal $figures
            foreach point $search::points {
                foreach side {setup hold} {
                    set slack [dict get $figures [string map {select cell} $point]_${side}_slack_ps]
                    search::guess $point $side [expr {$slack + [dict get $table $point,$side]}]
                }
            }
        }
        if {[catch {
            search::record select $shift [expr {[dict get $figures cell_errors] == 0}]
            if {[dict get $figures capture_void] == 0} {
                search::record capture $shift [expr {[dict get $figures capture_errors] == 0}]
            }
            search::record handover $shift [expr {[dict get $figures handover_errors] == 0}]
        } message]} { fail $message }
        puts stderr [format "retime.tcl: %s at %s ps: errors select %s, capture %s (%s void), handover %s" \
            $name $shift [dict get $figures cell_errors] [dict get $figures capture_errors] \
            [dict get $figures capture_void] [dict get $figures handover_errors]]
    }
    if {[search::done]} break
    if {$count >= $runs_max} { fail "rows not found to $search::resolution ps in $runs_max runs" }
    if {[catch {search::plan} shifts]} { fail $shifts }
    set shifts [lrange $shifts 0 [expr {$runs_max - $count - 1}]]
    puts stderr "retime.tcl: next shifts [join $shifts {, }] ps"
}

# ==================================================================
# figures
# ==================================================================

foreach point $search::points {
    foreach side {setup hold} {
        puts [format "%s_%s_pass_ps = %d" $point $side [search::get $point $side pass]]
        set fail [search::get $point $side fail]
        if {$fail ne ""} { puts [format "%s_%s_fail_ps = %d" $point $side $fail] }
    }
}
puts [format "setup_margin_ps = %d" [lindex [search::bounds setup] 0]]
puts [format "hold_margin_ps = %d" [lindex [search::bounds hold] 0]]
puts [format "retiming_slack_ps = %s" [dict get $nominal retiming_setup_slack_ps]]
puts "runs = $count"
puts [format "cpu_seconds = %.0f" [cpu::seconds]]
puts [format "wall_seconds = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]

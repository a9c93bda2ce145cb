#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# corners.tcl  block benches at the crossed corners
# ------------------------------------------------------------------
# usage: tclsh scripts/corners.tcl [-corners LIST] [-blocks LIST] [-jobs N] [-out FOLDER] [-commit HASH]
#                                  [-netlist FILE]

set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------
# blocks, corners and criteria
# ------------------------------------------------------------------
# The shortest decks in bench/blocks that judge each block alone. The
# replica also runs its enable transient, which carries the HBT stress.
set decks {
    clock_receiver  clock_receiver_tb
    cml_to_cmos     cml_to_cmos_tb
    cmos_divider    cmos_divider_tb
    mux4_cmos       mux4_cmos_tb
    cmos_to_cml     cmos_to_cml_tb
    cml_latch       cml_latch_tb
    cml_divider     cml_divider_tb
    ser2            ser2_2g5_tb
    mux2_halfrate   mux2_halfrate_tb
    bias            bias_kick
    bias_headroom   bias_headroom
    predriver       driver_tran
    output_stage    output_stage_dc
    pullup          pullup_dc
    level_shifter   level_shifter_dc
    esd             channel_esd_cap
    comparator      comparator_tb
    replica         {replica_dc replica_enable}
    drawn_rl        rl
    drawn_peaking   peaking
    drawn_rout      rout
    lane            lane
}

# The drawn driver runs the benches of its rows and the lane, all with the
# extracted core in place of ip/driver_core.sp. The decks get a copy with
# the core swapped, and the command benches get the core as an option.
set drawn {
    rl       {deck bench/rl.sp}
    peaking  {deck bench/peaking.sp}
    rout     {command bench/rout.tcl}
    lane     {command bench/lane.tcl}
}

set crossed {ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold}

# deck  figure  lowest  highest
set criteria {
    clock_receiver_tb  swing_mv                      200     400
    cml_to_cmos_tb     duty                          0.40    0.60
    cmos_divider_tb    shift625                      12.75   12.85
    cmos_divider_tb    shift312                      12.75   12.85
    cmos_divider_tb    shift156                      12.75   12.85
    mux4_cmos_tb       bit_errors                    0       0
    cmos_to_cml_tb     settled_mv                    200     400
    cmos_to_cml_tb     latch_min_mv                  100     {}
    cmos_to_cml_tb     stress_dg                     {}      1.32
    cmos_to_cml_tb     stress_ds                     {}      1.32
    cmos_to_cml_tb     off_dg                        {}      1.32
    cmos_to_cml_tb     off_db                        {}      1.32
    cml_divider_tb     spread1                       {}      1e-12
    cml_divider_tb     spread2                       {}      1e-12
    cml_divider_tb     swing1                        0.4     0.8
    cml_divider_tb     swing2                        0.4     0.8
    ser2_2g5_tb        bits_checked                  1       {}
    ser2_2g5_tb        errors                        0       0
    mux2_halfrate_tb   bits_checked                  1       {}
    mux2_halfrate_tb   errors                        0       0
    pullup_dc          cal_code                      1       30
    bias_headroom      bias_ok_falls_v               {}      2.30
    bias_headroom      tail_fall_pct                 -2      {}
    driver_tran        min_load_share_stage3_code15  0.2     {}
    comparator_tb      decision_rise_ns              {}      75
    comparator_tb      decision_fall_ns              {}      75
    replica_dc         trip_code                     1       30
    replica_enable     soa_points                    0       0
    replica_enable     soa_points_low                0       0
    replica_enable     soa_points_high               0       0
    replica_enable     bandgap_settled_ns            {}      500
    replica_enable     current_95pct_after_cal_ns    {}      500
    replica_enable     current_95pct_after_cal_ns_low  {}    500
    replica_enable     current_95pct_after_cal_ns_high {}    500
    replica_enable     decision_after_cal_ns         {}      500
    replica_enable     core_ripple_mv                {}      1
    replica_enable     core_ripple_mv_low            {}      1
    replica_enable     core_ripple_mv_high           {}      1
    rl                 rl_db                         10      {}
    peaking            range_db                      3       {}
    rout               rout_ohm                      45      55
    rout               rout_ohm_2                    45      55
    lane               bits                          127     {}
    lane               errors                        0       0
    lane               eye_height_mv                 200     {}
    lane               eye_width_ui                  0.65    {}
    lane               latency_ns                    {}      20
    lane               model_error_pct               {}      20
    lane               soa_events                    0       0
}

# figures shown beside the criteria
set shown {
    cml_to_cmos_tb     {delay_ps}
    cmos_divider_tb    {delay625}
    mux4_cmos_tb       {setup_margin_ps hold_margin_ps}
    cml_latch_tb       {track_vds track_ratio track_swing}
    ser2_2g5_tb        {eye_height_mv eye_width_ps}
    mux2_halfrate_tb   {eye_height_mv eye_width_ps}
    bias_kick          {vbn_v settle_after_kick_s}
    bias_headroom      {leg_ok_falls_v mirror_ok_falls_v tail_2375_ma tail_fall_ma}
    pullup_dc          {rcal_ohm}
    driver_tran        {tran_ratio_code15_db}
    level_shifter_dc   {out_high_v out_low_v delay_ps}
    channel_esd_cap    {esd_cap_ff}
    comparator_tb      {offset_mv}
    replica_dc         {replica_ma}
    replica_enable     {bandgap_v vce_q1 vce_q2 vce_qx}
    rl                 {cal_code rl_found_db rl_high_db}
    peaking            {cal_code peaking_code0_db peaking_code15_db}
    rout               {cal_code}
    lane               {worst_eye_height_mv energy_pj_per_bit cosim_reversals cpu_seconds}
}

# Benches that record how ngspice found their operating point, by the name
# of their run in operating_points.txt. ngspice's transient fallback
# misses, since every block must reach its operating point with .op.
set methods {
    lane               lane
}

# ------------------------------------------------------------------
# reading a run
# ------------------------------------------------------------------
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Every line name = number, except the memory report at the end of a run.
# A deck that repeats a measurement at other conditions keeps the first,
# which is taken at the corner, under its name, and the repeats as NAME_2
# and so on (the second pad of rout).
proc figures {text} {
    global number
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number)(\\s|$)" $line -> name value]
            && $name ni {Stack}} {
            set key $name
            for {set n 2} {[dict exists $found $key]} {incr n} { set key ${name}_$n }
            dict set found $key $value
        }
    }
    return $found
}

proc first_error {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|bench.tcl:} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Safe-operating-area warnings of the kit models.
proc soa_events {text} {
    return [regexp -all -line {has exceeded\s+\w+_max} $text]
}

# How the run in FOLDER found its operating point, empty for a bench that
# records none, and missing when the record cannot be read.
proc method {deck folder} {
    global methods
    if {![dict exists $methods $deck]} { return "" }
    if {[catch {open [file join $folder operating_points.txt]} source]} { return missing }
    set text [read $source]
    close $source
    set name [dict get $methods $deck]
    if {![regexp -line "^$name\\s+(direct|gmin_stepping|source_stepping|transient)\\s*\$" $text -> found]} {
        return missing
    }
    return $found
}

# Returns the verdict and the figures it was drawn from. Every block must
# keep its HBTs inside their safe operating area.
proc judge {deck status found soa method} {
    global criteria
    if {$status ne "ran"} { return [list failed {}] }
    set verdict ran
    set shown {}
    if {$soa > 0} {
        set verdict miss
        lappend shown "$soa SOA warnings"
    }
    if {$method ne ""} {
        if {$method in {missing transient}} { set verdict miss }
        lappend shown "operating point $method"
    }
    foreach {name figure lowest highest} $criteria {
        if {$name ne $deck} continue
        if {$verdict eq "ran"} { set verdict pass }
        if {![dict exists $found $figure]} {
            set verdict miss
            lappend shown "$figure missing"
            continue
        }
        set value [dict get $found $figure]
        lappend shown "$figure [format %.4g $value]"
        if {($lowest ne "" && $value < $lowest) || ($highest ne "" && $value > $highest)} {
            set verdict miss
        }
    }
    if {[dict exists $::shown $deck]} {
        foreach figure [dict get $::shown $deck] {
            if {[dict exists $found $figure]} {
                lappend shown "$figure [format %.4g [dict get $found $figure]]"
            }
        }
    }
    return [list $verdict $shown]
}

# Sourced by the tests, the script stops after its procs.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} return

# ------------------------------------------------------------------
# options
# ------------------------------------------------------------------
set corners $crossed
set blocks  [dict keys $decks]
set jobs    2
set out     [file join $root build corners run]
set netlist [file join $root build extracted driver_core_reduced.spice]
foreach {option value} $argv {
    switch -- $option {
        -corners { set corners $value }
        -blocks  { set blocks $value }
        -jobs    { set jobs $value }
        -out     { set out [file normalize $value] }
        -commit  { set commit $value }
        -netlist { set netlist [file normalize $value] }
        default  { puts stderr "corners.tcl: unknown option $option"; exit 2 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    puts stderr "corners.tcl: -jobs must be 1 or 2"; exit 2
}
foreach block $blocks {
    if {![dict exists $decks $block]} { puts stderr "corners.tcl: no deck listed for $block"; exit 2 }
}
foreach block $blocks {
    if {[dict exists $drawn [dict get $decks $block]] && ![file exists $netlist]} {
        puts stderr "corners.tcl: no extracted driver $netlist, run make extract first"; exit 2
    }
}
foreach corner $corners {
    if {![file exists [file join $root bench corners $corner.spi]]} {
        puts stderr "corners.tcl: no corner file $corner.spi"; exit 2
    }
}
file mkdir $out

# ------------------------------------------------------------------
# runs, at most $jobs ngspice at a time
# ------------------------------------------------------------------
set queue {}
foreach corner $corners {
    foreach block $blocks {
        foreach deck [dict get $decks $block] {
            lappend queue [list $block $deck $corner]
        }
    }
}
set running 0
set results {}

# Deck of the drawn driver in FOLDER, with every include absolute and the
# extracted core in place of the schematic one.
proc drawn_deck {path folder} {
    global netlist
    set source [open $path]
    set lines [split [read $source] \n]
    close $source
    set body {}
    set swapped 0
    foreach line $lines {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> head include]} {
            set include [file normalize [file join [file dirname $path] $include]]
            if {[file tail $include] eq "driver_core.sp"} {
                set include $netlist
                incr swapped
            }
            set line $head$include
        }
        lappend body $line
    }
    if {$swapped != 1} { error "$path does not include ip/driver_core.sp once" }
    set deck [file join $folder deck.sp]
    set file [open $deck w]
    puts -nonewline $file [join $body \n]
    close $file
    return $deck
}

proc start {} {
    global queue running jobs root decks drawn out netlist
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job block deck corner
        set folder [file join $out ${deck}_$corner]
        file mkdir $folder
        set tclsh [info nameofexecutable]
        if {![dict exists $drawn $deck]} {
            set command [list $tclsh [file join $root scripts bench.tcl] \
                             [file join $root bench blocks $deck.sp] $corner $folder]
        } elseif {[lindex [dict get $drawn $deck] 0] eq "deck"} {
            if {[catch {drawn_deck [file join $root [lindex [dict get $drawn $deck] 1]] $folder} path]} {
                lappend ::results [dict create block $block deck $deck corner $corner verdict failed \
                                       figures {} shown {} error $path soa 0 seconds 0 method {}]
                continue
            }
            set command [list $tclsh [file join $root scripts bench.tcl] $path $corner $folder]
        } else {
            set command [list $tclsh [file join $root [lindex [dict get $drawn $deck] 1]] \
                             --corner $corner --folder $folder --driver-core $netlist]
        }
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $block $deck $corner [clock milliseconds] ""]
        incr running
        puts stderr "corners.tcl: $deck at $corner"
    }
}

proc collect {channel block deck corner started text} {
    global running results done out
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list collect $channel $block $deck $corner $started $text]
        return
    }
    set seconds [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]]
    fconfigure $channel -blocking 1
    set status ran
    if {[catch {close $channel}]} { set status failed }
    set found [figures $text]
    set error [first_error $text]

    # An ngspice error that the runner let through still fails the run.
    if {$error ne ""} { set status failed }
    if {$status eq "failed" && $error eq ""} { set error [lindex [split [string trim $text] \n] end] }
    set folder [file join $out ${deck}_$corner]
    set soa 0
    foreach log [glob -nocomplain -directory $folder *.log] {
        set source [open $log]
        incr soa [soa_events [read $source]]
        close $source
    }
    set method [method $deck $folder]
    lassign [judge $deck $status $found $soa $method] verdict shown
    lappend results [dict create block $block deck $deck corner $corner verdict $verdict \
                         figures $found shown $shown error $error soa $soa seconds $seconds method $method]
    incr running -1
    start
    if {$running == 0} { set done 1 }
}

start
if {$running} { vwait done }

# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------
if {![info exists commit]} {
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
}

set table [open [file join $out results.txt] w]
puts $table "crossed corners at commit $commit"
puts $table [format "%-15s %-18s %-12s %-7s %4s %7s  %s" block deck corner verdict soa wall_s figures]
set failed 0
foreach corner $corners {
    foreach block $blocks {
        foreach result $results {
            if {[dict get $result block] ne $block || [dict get $result corner] ne $corner} continue
            set verdict [dict get $result verdict]
            if {$verdict eq "failed"} { incr failed }
            set note [join [dict get $result shown] ", "]
            if {[dict get $result error] ne ""} { set note [dict get $result error] }
            puts $table [format "%-15s %-18s %-12s %-7s %4d %7s  %s" $block [dict get $result deck] \
                             $corner $verdict [dict get $result soa] [dict get $result seconds] $note]
        }
    }
}
close $table

set list [open [file join $out figures.txt] w]
foreach result $results {
    set rows [dict get $result figures]
    if {[dict get $result method] ne ""} { dict set rows operating_point [dict get $result method] }
    dict for {name value} $rows {
        puts $list [format "%-12s %-18s %-24s %s" [dict get $result corner] [dict get $result deck] $name $value]
    }
}
close $list

set source [open [file join $out results.txt]]
puts -nonewline [read $source]
close $source
if {$failed} {
    puts stderr "corners.tcl: $failed deck runs failed, see $out"
    exit 1
}

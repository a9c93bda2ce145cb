#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rout.tcl  pad output resistance after calibration on transistors
# ------------------------------------------------------------------
# usage: tclsh bench/rout.tcl [--corner CORNER] [--folder DIR] [--cal-temp C] [--read-temp C] [--search SCRIPT]
#                             [--driver-core NETLIST]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench op stage.tcl]
source [file join $root bench calibration.tcl]
source [file join $root scripts cpu.tcl]

# ==================================================================
# options
# ==================================================================

set corner    tt
set folder    ""
set cal_temp  ""
set read_temp ""
set search    [file join $root scripts cal_search.tcl]
set driver_core ""
foreach {option value} $argv {
    switch -- $option {
        --corner      { set corner $value }
        --folder      { set folder $value }
        --cal-temp    { set cal_temp $value }
        --read-temp   { set read_temp $value }
        --search      { set search [file normalize $value] }
        --driver-core { set driver_core [file normalize $value] }
        default {
            puts stderr "usage: rout.tcl \[--corner CORNER\] \[--folder DIR\] \[--cal-temp C\] \[--read-temp C\] \[--search SCRIPT\]\
                         \[--driver-core NETLIST\]"
            exit 2
        }
    }
}

# A mismatch sample takes its code from the decision table of its own
# sample. Every other run takes it from the start-up transient, in which the
# RTL sequencer drives the replica, the comparator and the bias.
set signoff [info exists ::env(SIGNOFF_DIR)]
set sample [expr {$signoff && [info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
if {$signoff} {
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
} elseif {$folder eq ""} {
    set folder [file join $root build rout $corner]
}
file mkdir $folder
set folder [file normalize $folder]

proc fail {message} {
    puts stderr "rout.tcl: $message"
    exit 1
}

foreach temp [list $cal_temp $read_temp] {
    if {$temp ne "" && ![string is double -strict $temp]} { fail "not a temperature: $temp" }
}
if {![file exists $search]} { fail "no search script $search" }
if {$driver_core ne ""} {
    if {$signoff} { fail "--driver-core is not taken under sign-off" }
    if {![file exists $driver_core]} { fail "no driver core $driver_core" }
    set stage::driver $driver_core
}

# ==================================================================
# files
# ==================================================================

set leaves {predriver output_stage pullup driver_core bias esd replica comparator level_shifter}
set includes {}
if {$signoff} {
    lappend includes $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    set netlist [stage::read_text $::env(SIGNOFF_NETLIST)]
}
foreach name $leaves {
    if {$signoff && [regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $netlist]} continue
    set path [stage::swap [file join $root ip $name.sp]]
    if {![file exists $path]} { fail "no $path" }
    lappend includes $path
}

# ==================================================================
# simulation runs
# ==================================================================

# Run one deck of the run folder and return its log text, through the
# lane's runner, which also fails on ngspice's error lines. A table sweep
# must also converge at every code.
proc simulate {deck logname} {
    global folder corner
    set stage::folder $folder
    set stage::corner $corner
    set text [stage::read_text [stage::simulate $deck $logname]]
    if {[regexp -line {no convergence} $text]} {
        fail "ngspice did not converge, see [file join $folder $logname]"
    }
    return $text
}

proc write_deck {name lines} {
    global folder
    set out [open [file join $folder $name] w]
    puts $out [join $lines \n]
    close $out
}

proc temperature {temp} {
    if {$temp eq ""} { return {} }
    return [list ".temp $temp"]
}

# main feed of the slice and the reference pad
# The main feed carries the whole slice (about 50 mA) through 0.2 ohm and
# 1 nH. vcc_ref and the rext pin each have their own 0.2 ohm and 1 nH, which
# carry only the 4 mA of their side.
set supplies {
    "vboard board  0       {vcc}"
    "rfeed  board  vfeed   0.2"
    "lfeed  vfeed  vcc     1n"
    "rslice vcc    vss     47"
    "vdd    vdd    0       {vdd}"
    "vss    vss    0       0"
}

# ==================================================================
# decision table
# ==================================================================

# The comparator's settled output at every code, in one DC sweep. The bits
# come from vcode as the level shifters would give them, 0 V selecting a unit.
proc table_deck {includes temp} {
    global supplies
    set deck [list "rout decision table of the calibration comparator"]
    foreach path $includes { lappend deck ".include $path" }
    lappend deck {*}[temperature $temp] ".option warn=1" {*}$supplies
    lappend deck \
        "rref   board  vrefp   0.2" \
        "lref   vrefp  vcc_ref 1n" \
        "rext   board  extp    50" \
        "rpin   extp   extq    0.2" \
        "lpin   extq   ext     1n" \
        "vcal   cal    0       {vdd}" \
        "vcode  code   0       0" \
        ".func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend deck "bg$bit    cb$bit    0       v = v(vcc)*off(v(code),[expr {1 << $bit}])"
    }
    lappend deck \
        "xrep   cal rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd vss replica" \
        "xcmp   cal ext rep out vcc vdd vss comparator" \
        "cload  out    0       10f" \
        ".nodeset v(xrep.vbg)=1.05 v(xrep.p)=2.02 v(xrep.c1)=1.36 v(xrep.e1)=0.30 v(xrep.e2)=0.36" \
        ".nodeset v(xrep.dref)={vcc-1.1} v(xrep.nd)=1.55 v(xrep.sd)=0.40 v(xrep.vsw)={vcc-0.05}" \
        ".nodeset v(xcmp.nb)=0.74 v(xcmp.vsw)={vcc-0.06} v(xcmp.s1)=1.32 v(xcmp.s2)=1.12" \
        ".control" \
        "set noaskquit" \
        "dc vcode 0 31 1" \
        "let decision = v(out) gt v(vdd)/2" \
        "let margin = abs(v(out) - v(vdd)/2)/v(vdd)" \
        "wrdata decisions.dat decision margin" \
        ".endc" ".end"
    return $deck
}

# Read the sweep into the table the search expects. A decision whose output
# sits within 40 % of VDD of the threshold is an unresolved comparator.
proc read_decisions {path} {
    if {[catch {open $path} source]} { fail "no decisions in $path" }
    set rows [split [string trim [read $source]] \n]
    close $source
    if {[llength $rows] != 32} { fail "$path has [llength $rows] rows, 32 expected" }
    set table {}
    set unresolved 0
    set expected 0
    foreach row $rows {
        if {[llength $row] != 4} { fail "bad row in $path: $row" }
        foreach field $row {
            if {![string is double -strict $field]} { fail "bad row in $path: $row" }
        }
        lassign $row code decision - margin
        if {abs($code - $expected) > 1e-6 || ($decision != 0 && $decision != 1)} { fail "bad row in $path: $row" }
        lappend table "$expected [expr {$decision == 1 ? 1 : 0}]"
        if {$margin < 0.4} { incr unresolved }
        incr expected
    }
    if {$unresolved} { puts stderr "rout.tcl: $unresolved codes with the comparator output within 40 % of VDD of its threshold" }
    return $table
}

# ==================================================================
# output resistance
# ==================================================================

# One pad after the other is probed at 1 MHz, with the driver's inputs
# balanced so that each side of the output stage carries its DC current, and
# the bias copy at the same code.
proc rout_deck {includes code temp} {
    global supplies
    set deck [list "rout output resistance of both pads at the found code"]
    foreach path $includes { lappend deck ".include $path" }
    lappend deck {*}[temperature $temp] ".option warn=1" {*}$supplies "ven    en     0       {vdd}"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "0" : "{vcc}"}]
        lappend deck "vcb$bit   cb$bit    0       $level"
    }
    lappend deck \
        "xcopy  leg    cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20" \
        "xbias  en leg vbn bias_ok vcc vdd vss bias" \
        "xcore  ip in padp padn vcc vcc vcc vcc cb0 cb1 cb2 cb3 cb4 vcc vss vbn driver_core" \
        "xesdp  padp   vcc vss esd" \
        "xesdn  padn   vcc vss esd" \
        "vin    vin    0       {vcc-0.3}" \
        "rinp   vin    ip      50" \
        "rinn   vin    in      50" \
        "iprobp 0      padp    dc 0 ac 1" \
        "iprobn 0      padn    dc 0 ac 0" \
        ".control" \
        "set noaskquit" \
        "ac lin 1 1e6 1e6" \
        "let routp = real(v(padp))" \
        "echo \"pad_rout padp = \$&routp\"" \
        "alter @iprobp\[acmag\] = 0" \
        "alter @iprobn\[acmag\] = 1" \
        "ac lin 1 1e6 1e6" \
        "let routn = real(v(padn))" \
        "echo \"pad_rout padn = \$&routn\"" \
        ".endc" ".end"
    return $deck
}

# ==================================================================
# run
# ==================================================================

if {$sample} {
    write_deck table.sp [table_deck $includes $cal_temp]
    simulate table.sp table.log
    set table [read_decisions [file join $folder decisions.dat]]
    set table_path [file join $folder decisions.txt]
    set out [open $table_path w]
    puts $out [join $table \n]
    close $out

    if {[catch {exec tclsh $search $table_path 2>@1} found]} { fail "search failed: $found" }
    set figures {}
    foreach name {cal_code cal_timeout} {
        if {![regexp -line "^$name = (\\d+)\\s*\$" $found -> value]} { fail "no $name from the search: $found" }
        dict set figures $name $value
    }
} else {
    set stage::folder $folder
    set stage::corner $corner
    set figures [calibration::run $includes $cal_temp $supplies]
    dict set figures cal_cpu_seconds [format %.2f [cpu::seconds]]
}
set code [dict get $figures cal_code]
if {$code < 0 || $code > 31} { fail "code $code out of range" }

write_deck pads.sp [rout_deck $includes $code $read_temp]
set text [simulate pads.sp pads.log]
set values {}
foreach pad {padp padn} {
    if {![regexp -line "^pad_rout $pad = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        fail "no output resistance for $pad in pads.log"
    }
    lappend values $value
}

foreach value $values {
    puts [format "rout_ohm = %.4f" $value]
}
puts "cal_code = $code"
puts "cal_timeout = [dict get $figures cal_timeout]"
if {!$sample} {
    foreach name {first_decision_ns replica_settle_ns cal_hbt_warnings cal_cpu_seconds} {
        puts "$name = [dict get $figures $name]"
    }
}
puts [format "cpu_seconds = %.2f" [cpu::seconds]]
if {!$sample && [dict get $figures cal_hbt_warnings] > 0} {
    fail "[dict get $figures cal_hbt_warnings] HBT safe-operating-area warnings in the calibration transient"
}

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# ladder.tcl  RLGC ladders of the channel from rlgc.param
# ------------------------------------------------------------------
# usage: tclsh channel/ladder.tcl [PARAM_FILE] [OUTPUT_FOLDER]

set here [file dirname [file normalize [info script]]]
lassign $argv paramfile folder
if {$paramfile eq ""} { set paramfile [file join $here rlgc.param] }
if {$folder eq ""}    { set folder $here }

# ==================================================================
# parameter file
# ==================================================================

array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

proc fail {message} {
    puts stderr "ladder.tcl: $message"
    exit 1
}

# numbers with SPICE suffixes become doubles, names become their values
proc evaluate {text known} {
    global scale
    set text [string trim [string trim [string trim $text] "{}'"]]
    set expression ""
    set rest $text
    while {$rest ne ""} {
        if {[regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*(.*)$} $rest -> number suffix rest]} {
            set value [expr {double($number)}]
            if {$suffix ne ""} { set value [expr {$value * $scale([string tolower $suffix])}] }
            append expression "double($value)"
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)$} $rest -> name rest]} {
            set name [string tolower $name]
            if {![dict exists $known $name]} { error "unknown name $name in '$text'" }
            append expression "double([dict get $known $name])"
        } elseif {[regexp {^([-+*/() \t])(.*)$} $rest -> symbol rest]} {
            append expression $symbol
        } else {
            error "cannot evaluate '$text'"
        }
    }
    if {[catch {expr $expression} value]} { error "cannot evaluate '$text'" }
    return $value
}

proc read_params {path} {
    if {![file isfile $path]} { fail "no RLGC file $path" }
    set source [open $path]
    set lines [split [read $source] \n]
    close $source
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            fail "[file tail $path]:$number: not a .param line"
        }
        set pairs [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body]
        set leftover [regsub -all {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body ""]
        if {$pairs eq "" || [string trim $leftover] ne ""} {
            fail "[file tail $path]:$number: garbled .param line"
        }
        foreach {match name text} $pairs {
            if {[catch {evaluate $text $params} value]} { fail "[file tail $path]:$number: $value" }
            dict set params [string tolower $name] $value
        }
    }
    return $params
}

proc branches {params resistance reactive} {
    set pairs {}
    for {set index 1} {[dict exists $params $resistance$index] || [dict exists $params $reactive$index]} {incr index} {
        foreach key [list $resistance$index $reactive$index] {
            if {![dict exists $params $key]} { fail "branch $index lacks $key" }
        }
        lappend pairs [list [dict get $params $resistance$index] [dict get $params $reactive$index]]
    }
    return $pairs
}

# ==================================================================
# ladder
# ==================================================================

proc value {number} {
    return [format %.6g $number]
}

# section nodes, with the ports at both ends
proc node_name {line node} {
    global sections
    if {$node == 0} { return tx$line }
    if {$node == $sections} { return rx$line }
    return $line$node
}

# shunt group at one node, weight 0.5 at the two ends
proc shunt {out params dielectric line node step weight} {
    set c [expr {[dict get $params c_line] * $step * $weight}]
    set here [node_name $line $node]
    puts $out [format "%-14s %-10s %-10s %s" cline_$line$node $here vss [value $c]]
    set index 0
    foreach branch $dielectric {
        lassign $branch g c
        incr index
        set inner $line${node}_d$index
        puts $out [format "%-14s %-10s %-10s %s" rdiel${index}_$line$node $here $inner [value [expr {1.0 / ($g * $step * $weight)}]]]
        puts $out [format "%-14s %-10s %-10s %s" cdiel${index}_$line$node $inner vss [value [expr {$c * $step * $weight}]]]
    }
}

# series group between two section nodes
proc series {out params skin line node step} {
    set from [node_name $line [expr {$node - 1}]]
    puts $out [format "%-14s %-10s %-10s %s" rdc_$line$node $from ${line}${node}_r [value [expr {[dict get $params r_dc] * $step}]]]
    puts $out [format "%-14s %-10s %-10s %s" lline_$line$node ${line}${node}_r ${line}${node}_s0 [value [expr {[dict get $params l_line] * $step}]]]
    set index 0
    foreach branch $skin {
        lassign $branch r l
        set start ${line}${node}_s$index
        incr index
        set end [expr {$index == [llength $skin] ? [node_name $line $node] : "${line}${node}_s$index"}]
        puts $out [format "%-14s %-10s %-10s %s" rskin${index}_$line$node $start $end [value [expr {$r * $step}]]]
        puts $out [format "%-14s %-10s %-10s %s" lskin${index}_$line$node $start $end [value [expr {$l * $step}]]]
    }
}

proc write_ladder {path name params} {
    global sections
    foreach key [list length_$name sections_$name r_dc l_line c_line] {
        if {![dict exists $params $key]} { fail "RLGC file has no $key" }
    }
    set length [dict get $params length_$name]
    set sections [expr {int(round([dict get $params sections_$name]))}]
    if {$length <= 0 || $sections < 1} { fail "length_$name and sections_$name must be positive" }
    set skin [branches $params r_skin l_skin]
    set dielectric [branches $params g_diel c_diel]
    if {$skin eq "" || $dielectric eq ""} { fail "RLGC file needs skin and dielectric branches" }
    foreach number [concat [dict get $params r_dc] [dict get $params l_line] [dict get $params c_line] {*}$skin {*}$dielectric] {
        if {$number <= 0} { fail "RLGC values must be positive" }
    }
    set step [expr {$length / $sections}]
    set delay [expr {$step * sqrt([dict get $params l_line] * [dict get $params c_line]) * 1e12}]
    set label [string map {db " dB"} $name]

    set out [open $path w]
    puts $out "* ------------------------------------------------------------------"
    puts $out "* [file tail $path]  $label channel ladder, generated by channel/ladder.tcl"
    puts $out "* ------------------------------------------------------------------"
    puts $out "* [format %.2f [expr {$length * 1e3}]] mm of line in $sections sections of [format %.2f $delay] ps"
    puts $out ".subckt channel_$name txp txn rxp rxn vss"
    foreach line {p n} {
        puts $out ""
        puts $out "* line $line"
        for {set node 0} {$node <= $sections} {incr node} {
            if {$node > 0} { series $out $params $skin $line $node $step }
            shunt $out $params $dielectric $line $node $step [expr {$node == 0 || $node == $sections ? 0.5 : 1.0}]
        }
    }
    puts $out ".ends"
    close $out
}

set params [read_params $paramfile]
file mkdir $folder
foreach name {6db 2db} {
    write_ladder [file join $folder channel_$name.sp] $name $params
}

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# stage.tcl  operating points of lane parts and their nodesets
# ------------------------------------------------------------------
# usage: tclsh bench/op/stage.tcl clock_chain|serializer|lane_tx [--corner CORNER] [--folder DIR]

namespace eval stage {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable signoff [info exists ::env(SIGNOFF_DIR)]
    variable corner tt
    variable folder ""
    variable cells {}
    variable subckts [dict create]
    variable record {}
    variable reversals 0
    variable driver ""
    variable raise 0
}

# A caller that retries a failed run sets raise, so that a failure comes
# back as an error instead of ending the script.
proc stage::fail {message} {
    variable raise
    if {$raise} { return -code error $message }
    puts stderr "stage: $message"
    exit 1
}

proc stage::read_text {path} {
    set source [open $path]
    set text [read $source]
    close $source
    return $text
}

# ==================================================================
# netlists
# ==================================================================

# Each subcircuit keeps its ports, its instances and, for every net, the
# kinds of element on it, so that the nodes KLU refuses can be left out.
proc stage::parse {path} {
    variable subckts
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {[$;].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set stack {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} { lappend ports $word }
            }
            dict set subckts $name [dict create ports $ports instances {} nets {}]
            lappend stack $name
            continue
        }
        if {$first eq ".ends"} {
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {![llength $stack] || [string index $first 0] eq "."} continue
        set owner [lindex $stack end]
        set plain {}
        foreach word $words {
            if {[string first = $word] >= 0} break
            lappend plain $word
        }
        switch -- [string index $first 0] {
            x {
                set model [lindex $plain end]
                set nodes [lrange $plain 1 end-1]
                dict set subckts $owner instances $first [list $model $nodes]
                if {$model eq "rppd"} { set nodes [lrange $nodes 0 1] }
            }
            c { set model capacitor ; set nodes [lrange $plain 1 2] }
            r { set model resistor  ; set nodes [lrange $plain 1 2] }
            default { set model other ; set nodes [lrange $plain 1 2] }
        }
        foreach node $nodes {
            dict update subckts $owner entry {
                dict update entry nets nets {
                    dict lappend nets $node $model
                }
            }
        }
    }
}

proc stage::ports {name} {
    variable subckts
    dict get $subckts $name ports
}

# net of the parent that port PORT of instance INSTANCE (in PARENT) sits on
proc stage::connection {parent instance port} {
    variable subckts
    lassign [dict get $subckts $parent instances $instance] model nodes
    set index [lsearch -exact [ports $model] $port]
    if {$index < 0} { return "" }
    lindex $nodes $index
}

# subcircuit and net that a hierarchical name below lane_tx ends in
proc stage::resolve {path} {
    variable subckts
    set owner lane_tx
    set parts [split $path .]
    foreach instance [lrange $parts 0 end-1] {
        if {![dict exists $subckts $owner instances $instance]} { return {} }
        set owner [lindex [dict get $subckts $owner instances $instance] 0]
        if {![dict exists $subckts $owner]} { return {} }
    }
    list $owner [lindex $parts end]
}

# A net that only kit resistors and capacitors reach takes no nodeset
# under KLU ("doAnalyses: out of memory").
proc stage::resistive {path} {
    variable subckts
    if {[regexp {\.(t|s1)$} $path]} { return 0 }
    set found [resolve $path]
    if {![llength $found]} { return 1 }
    lassign $found owner net
    if {![dict exists $subckts $owner nets $net]} { return 0 }
    foreach kind [dict get $subckts $owner nets $net] {
        if {$kind ni {rppd capacitor cap_cmim}} { return 0 }
    }
    return 1
}

# Collector, base and emitter nets of the kit's HBTs below instance PATH of
# SUBCKT, keyed by their ngspice device names. NETS maps the ports of SUBCKT
# to the nets of the deck.
proc stage::hbts {subckt path nets} {
    variable subckts
    if {![dict exists $subckts $subckt]} { return {} }
    set own [ports $subckt]
    set found [dict create]
    dict for {instance entry} [dict get $subckts $subckt instances] {
        lassign $entry model nodes
        set mapped {}
        foreach node $nodes {
            lappend mapped [expr {$node in $own && [dict exists $nets $node] ? [dict get $nets $node] : "$path.$node"}]
        }
        if {$model eq "npn13g2"} {
            dict set found q.$path.$instance.qnpn13g2 [lrange $mapped 0 2]
        } elseif {[dict exists $subckts $model]} {
            set child [dict create]
            foreach port [ports $model] net $mapped { dict set child $port $net }
            set found [dict merge $found [hbts $model $path.$instance $child]]
        }
    }
    return $found
}

# Every HBT whose V_BE in the nodesets VALUES is below 0.5 V starts the
# operating point off. On the first Newton iteration ngspice puts each
# junction that is not off at its critical voltage (V_BE = V_crit,
# V_BC = -V_crit) whatever the nodesets, and at 105 C with bcs HBTs the
# self-heating of the off pairs runs away to NaN from there. The conducting
# devices keep that start, because with every HBT off Newton from the firmed
# latch nodesets ran away at -20 C.
proc stage::off_lines {values subckt path nets} {
    set lines {}
    dict set values 0 0
    dict for {name terminals} [hbts $subckt $path $nets] {
        lassign $terminals collector base emitter
        if {![dict exists $values $base] || ![dict exists $values $emitter]} continue
        if {[dict get $values $base] - [dict get $values $emitter] < 0.5} {
            lappend lines "alter @$name\[off\]=1"
        }
    }
    return $lines
}

# ==================================================================
# runs
# ==================================================================

# Write deck NAME into the run folder from bench/op/NAME.sp with its
# parameters replaced and its includes made absolute or, under sign-off,
# taken from the sign-off netlist. EXTRA goes ahead of .control and
# CONTROL just after it.
proc stage::prepare {name params {extra {}} {control {}}} {
    variable root
    variable signoff
    variable folder
    set template [file join $root bench op $name.sp]
    set lines [split [read_text $template] \n]
    set body [list [lindex $lines 0]]
    if {$signoff} {
        lappend body ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set path [file normalize [file join [file dirname $template] $path]]
            set cell [file rootname [file tail $path]]
            if {$signoff && [defined $cell]} continue
            set line ".include [swap $path]"
        }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {key value} $params {
                regsub -nocase "(\\s$key)=\\S+" $line "\\1=$value" line
            }
        }
        if {[regexp -nocase {^\s*\.control} $line]} {
            foreach added $extra { lappend body $added }
            lappend body $line
            foreach added $control { lappend body $added }
            continue
        }
        lappend body $line
    }
    set out [open [file join $folder $name.sp] w]
    puts $out [join $body \n]
    close $out
}

proc stage::defined {cell} {
    variable cells
    expr {$cell in $cells}
}

# By hand a driver core netlist given to the bench (the extracted one)
# stands in for ip/driver_core.sp.
proc stage::swap {path} {
    variable driver
    if {$driver ne "" && [file tail $path] eq "driver_core.sp"} { return $driver }
    return $path
}

# ==================================================================
# co-simulation reversals
# ==================================================================

# The Icarus shim of d_cosim cannot step back. When ngspice rejects a time
# step after the shim has passed it, the shim reports a time reversal and
# goes on from its own time, so its events may sit up to that step late.
# Reversals within LIMIT (the deck's maximum step) are counted and left out
# of TEXT, which is returned with the count. A longer one fails the run, as
# does any other line of the shim, a garbled reversal line among them. Most
# reversal lines follow a progress report of ngspice that ends in a carriage
# return, which read_text turns into a newline.
proc stage::cosim_reversals {text limit log} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^Error: time reversal \\(($number)->($number)\\) in Icarus Shim VPI!$"
    set count 0
    set kept {}
    foreach line [split $text \n] {
        if {![regexp -nocase {time reversal|Icarus Shim} $line]} {
            lappend kept $line
            continue
        }
        if {![regexp $pattern $line -> from to]} {
            fail "co-simulation reported '[string trim $line]', see $log"
        }
        set back [expr {$from - $to}]
        if {$back <= 0} {
            fail "co-simulation reversal from $from to $to does not step back, see $log"
        }
        # The shim prints ten digits, so a step-back equal to the limit may
        # read a few parts in 1e9 above it.
        if {$back > $limit * (1 + 1e-6)} {
            fail "co-simulation stepped back [format %.4g [expr {$back * 1e12}]] ps,\
                  beyond the [format %.4g [expr {$limit * 1e12}]] ps limit, see $log"
        }
        incr count
    }
    return [list $count [join $kept \n]]
}

# Run one deck of the run folder and return its log. By hand
# scripts/bench.tcl adds the corner.
proc stage::simulate {deck logname {reversal_limit 0}} {
    variable signoff
    variable folder
    variable root
    variable corner
    variable reversals
    set log [file join $folder $logname]
    if {$signoff} {
        set status [catch {exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b $deck > $logname 2>&1"} result]
    } else {
        set status [catch {exec tclsh [file join $root scripts bench.tcl] [file join $folder $deck] $corner $folder >/dev/null 2>@1} result]
        file rename -force [file join $folder run.log] $log
    }
    set text [read_text $log]

    lassign [cosim_reversals $text $reversal_limit $log] reversals text

    # By hand scripts/bench.tcl fails the run on the reversal lines too, so
    # its status is set aside when reversals were removed and ngspice reached
    # its own end.
    if {!$signoff && $status && $reversals && [regexp -line {^ngspice-\S+ done$} $text]} {
        set status 0
    }
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
        fail "ngspice failed, see $log"
    }
    return $log
}

# Gate voltage of the unit tail (100 uA into an hv NMOS diode) at the corner.
# Benches drive vbn from a source at this voltage, because a CML pair whose
# tail gate hangs on a current-fed diode gets NaN on the first Newton step.
proc stage::tail_gate {} {
    variable signoff
    variable folder
    set deck [list "vbn  unit tail gate"]
    if {$signoff} { lappend deck ".include $::env(SIGNOFF_HEADER)" }
    lappend deck "vvcc  vcc  0  {vcc}" "ibn   vcc  vbn  100u" \
        "xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u" \
        ".control" "op" "print v(vbn)" ".endc" ".end"
    set out [open [file join $folder vbn.sp] w]
    puts $out [join $deck \n]
    close $out
    set text [read_text [simulate vbn.sp vbn.log]]
    if {![regexp -line {^v\(vbn\)\s*=\s*([-+0-9.eE]+)} $text -> volts]} { fail "no tail gate voltage" }
    return $volts
}

# how ngspice found the operating point in a log
proc stage::method {text} {
    if {[regexp {Transient op started} $text]} { return transient }
    if {[regexp {source stepping} $text]}     { return source_stepping }
    if {[regexp {gmin stepping} $text]}       { return gmin_stepping }
    return direct
}

# Run op deck NAME and return the node voltages it printed.
proc stage::op {name {params {}} {extra {}} {control {}}} {
    variable record
    prepare $name $params $extra $control
    set start [clock milliseconds]
    set log [simulate $name.sp $name.log]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [read_text $log]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s#=]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> node value]} {
            dict set values [string tolower $node] $value
        }
    }
    if {![dict size $values]} { fail "no node voltages in $log" }
    lappend record [format "%-14s %-16s %6.1f s" $name [method $text] $seconds]
    return $values
}

# ==================================================================
# names
# ==================================================================

# Names of a part deck run on COMPOSITE, placed at INSTANCE in lane_tx
# (empty for lane_tx itself), as names of the lane deck, whose lane_tx
# instance is xlane. Device-internal nodes, resistor thermal nodes and nets
# the composite does not hold are left out.
proc stage::lane_names {values composite instance} {
    variable subckts
    set lane_ports [ports lane_tx]
    set mapped [dict create]
    dict for {node value} $values {
        if {[string first # $node] >= 0 || [string match n.* $node] || [string match *.dt $node]} continue
        set parts [split $node .]
        if {[llength $parts] > 1} {
            if {![dict exists $subckts $composite instances [lindex $parts 0]]} continue
            set net [expr {$instance eq "" ? $node : "$instance.$node"}]
        } elseif {$node in [ports $composite]} {
            set net [expr {$instance eq "" ? $node : [connection lane_tx $instance $node]}]
        } elseif {[dict exists $subckts $composite nets $node]} {
            set net [expr {$instance eq "" ? $node : "$instance.$node"}]
        } else {
            continue
        }
        if {$net in $lane_ports} {
            if {$net in {vcc vdd vss}} continue
            set name $net
        } else {
            if {[resistive $net]} continue
            set name xlane.$net
        }
        if {![dict exists $mapped $name]} { dict set mapped $name $value }
    }
    return $mapped
}

proc stage::merge {args} {
    set merged [dict create]
    foreach values $args {
        dict for {node value} $values {
            if {![dict exists $merged $node]} { dict set merged $node $value }
        }
    }
    return $merged
}

proc stage::lines {values keyword} {
    set lines {}
    dict for {node value} $values {
        lappend lines [format ".%s v(%s)=%.6g" $keyword $node $value]
    }
    return $lines
}

# ==================================================================
# setup
# ==================================================================

proc stage::setup {corner_name run_folder} {
    variable root
    variable signoff
    variable corner
    variable folder
    variable cells
    set corner $corner_name
    set folder $run_folder
    file mkdir $folder
    if {$signoff} {
        set netlist $::env(SIGNOFF_NETLIST)
        foreach {all cell} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read_text $netlist]] {
            lappend cells [string tolower $cell]
        }
        parse $netlist
    } else {
        foreach path [glob [file join $root ip *.sp]] {
            parse [swap $path]
        }
    }
    foreach name {clock_chain serializer driver lane_tx} {
        parse [file join $root ip $name.sp]
    }
}

# ==================================================================
# parts of the lane
# ==================================================================

# deck parameters cal0 to cal4 or pk0 to pk3 of the codes
proc stage::code_params {codes kind} {
    set params {}
    if {$kind eq "cal"} {
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set params cal$bit [expr {([dict get $codes calibration] >> $bit) & 1}]
        }
    } else {
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set params pk$bit [expr {([dict get $codes peaking] >> $bit) & 1}]
        }
    }
    return $params
}

# At ss the CML tree converges only by gmin stepping, which leaves every
# held latch metastable (qp = qn). Such a pair is put back 0.15 V either side
# of its middle, low on the p side as the zero words have it, so that the
# lane's transient operating point starts from a valid state.
proc stage::firm {values} {
    dict for {node value} $values {
        if {![string match *p $node]} continue
        set twin [string range $node 0 end-1]n
        if {![dict exists $values $twin]} continue
        set middle [expr {($value + [dict get $values $twin]) / 2}]
        if {abs($value - [dict get $values $twin]) < 0.1} {
            dict set values $node [expr {$middle - 0.15}]
            dict set values $twin [expr {$middle + 0.15}]
        }
    }
    return $values
}

# ==================================================================
# operating points of the parts
# ==================================================================

# Operating points of the lane's parts at the corner, in the names of the
# lane deck. CODES holds peaking and calibration.
proc stage::parts {codes} {
    set cal [code_params $codes cal]
    set pk  [code_params $codes pk]

    set bias [op bias_op $cal]
    set vbn [dict get $bias vbn]
    set leg [dict get $bias leg]
    set common [list vbn_volts $vbn]

    set clock_cml   [op clock_cml_op $common]
    set clock_reset [op clock_reset_op $common]
    set clock_cmos  [op clock_cmos_op $common]
    set cells       [op cells_op $common]
    set tree        [firm [op cml_tree_op $common]]
    set driver [op driver_op [dict merge $common $cal $pk \
        [list leg_volts $leg serp_volts [dict get $tree qp] sern_volts [dict get $tree qn]]]]

    merge \
        [lane_names $bias lane_tx ""] \
        [lane_names $clock_cml clock_chain xclock] \
        [lane_names $clock_reset clock_chain xclock] \
        [lane_names $clock_cmos clock_chain xclock] \
        [lane_names $cells serializer xser] \
        [lane_names $tree serializer xser] \
        [lane_names $driver lane_tx ""]
}

# ==================================================================
# composites by hand
# ==================================================================

proc stage::composite {name} {
    variable record
    set codes {peaking 15 calibration 14}
    set merged [parts $codes]
    set vbn [dict get $merged xlane.vbn]
    switch -- $name {
        clock_chain {
            set local [local_names $merged clock_chain xclock]
            op clock_chain_op [list vbn_volts $vbn] [lines $local nodeset] \
                [off_lines $local clock_chain xclock [port_nets clock_chain xclock]]
        }
        serializer {
            set local [local_names $merged serializer xser]
            op serializer_op [list vbn_volts $vbn] [lines $local nodeset] \
                [off_lines $local serializer xser [port_nets serializer xser]]
        }
        lane_tx {
            op lane_tx_op [dict merge [code_params $codes cal] [code_params $codes pk]] [lines $merged nodeset] \
                [off_lines $merged lane_tx xlane [lane_nets]]
        }
        default { fail "no composite $name" }
    }
    puts [join $record \n]
}

# lane_tx nets that the ports of COMPOSITE at INSTANCE sit on
proc stage::port_nets {composite instance} {
    set nets [dict create]
    foreach port [ports $composite] {
        dict set nets $port [connection lane_tx $instance $port]
    }
    return $nets
}

# ports of lane_tx under their names in the lane deck
proc stage::lane_nets {} {
    set nets [dict create]
    foreach port [ports lane_tx] {
        dict set nets $port [expr {$port eq "vss" ? 0 : $port}]
    }
    return $nets
}

# Lane names of one composite's nodes as named in its own op deck, where
# the composite keeps its lane_tx instance name and its ports the lane_tx
# nets they sit on.
proc stage::local_names {values composite instance} {
    set nets {}
    foreach port [ports $composite] {
        lappend nets [connection lane_tx $instance $port]
    }
    set local [dict create]
    dict for {node value} $values {
        if {[string match xlane.* $node]} { set node [string range $node 6 end] }
        if {[string match $instance.* $node] || $node in $nets} {
            dict set local $node $value
        }
    }
    return $local
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    set corner tt
    set folder ""
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            --corner { set corner $value }
            --folder { set folder $value }
            default  { set name "" }
        }
    }
    if {$name eq ""} {
        puts stderr "usage: stage.tcl clock_chain|serializer|lane_tx \[--corner CORNER\] \[--folder DIR\]"
        exit 2
    }
    if {$folder eq ""} { set folder [file join $stage::root build op $name $corner] }
    stage::setup $corner [file normalize $folder]
    stage::composite $name
}

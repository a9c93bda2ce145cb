# ------------------------------------------------------------------
# retime_start.tcl  start of the retime deck from the part decks
# ------------------------------------------------------------------

# ==================================================================
# node voltages of the parts
# ==================================================================

# Node voltages of the part decks (bench/op), named as in the copy xc1 or
# in the reference chain xref. A name that starts with @. stands for the
# copy: @.xcella.m becomes xc1.xcella.m.
proc usable {node} {
    expr {[string first # $node] < 0 && ![string match n.* $node] && ![string match *.dt $node]}
}

# A net that only kit resistors and capacitors reach takes no nodeset
# under KLU ("doAnalyses: out of memory"), nor does a device's own node,
# except the HBTs' thermal and substrate nodes.
proc resistive {subckt node} {
    if {[regexp {\.(t|s1)$} $node]} { return 0 }
    set parts [split $node .]
    foreach instance [lrange $parts 0 end-1] {
        if {![dict exists $stage::subckts $subckt instances $instance]} { return 1 }
        set subckt [lindex [dict get $stage::subckts $subckt instances $instance] 0]
        if {![dict exists $stage::subckts $subckt]} { return 1 }
    }
    set net [lindex $parts end]
    if {![dict exists $stage::subckts $subckt nets $net]} { return 1 }
    foreach kind [dict get $stage::subckts $subckt nets $net] {
        if {$kind ni {rppd capacitor cap_cmim}} { return 0 }
    }
    return 1
}

proc part_values {} {
    global vbn_volts words pin_drops
    set common [list vbn_volts $vbn_volts reset 0]
    set values [dict create]

    # clock chains, the copies without their CMOS divider
    set chain_ports {ck5p ck5p ck5n ck5n ck2g5p ck2g5p ck2g5n ck2g5n ck1g25p ck1g25p ck1g25n ck1g25n
                     ck1g25 ck1g25 ck625 ck625 ck312 ck312 ck156 ck156}
    foreach part {clock_cml_op clock_reset_op retime_cmos_op} {
        dict for {node value} [stage::op $part $common] {
            if {![usable $node]} continue
            if {[dict exists $values xref.$node] || [dict exists $values $node]} continue
            if {[dict exists $chain_ports $node]} {
                dict set values [dict get $chain_ports $node] $value
                dict set values @.$node $value
            } elseif {$node in {clk5g_p clk5g_n}} {
                dict set values [expr {$node eq "clk5g_p" ? "clkpr" : "clknr"}] $value
                dict set values [expr {$node eq "clk5g_p" ? "clkp@" : "clkn@"}] $value
            } elseif {![resistive retime_reference $node]} {
                dict set values xref.$node $value
                if {![string match xcmosdiv.* $node]} { dict set values @.$node $value }
            }
        }
    }

    # 4:1 cells and converters, first word at the pins
    set params [list vbn_volts $vbn_volts]
    foreach cell {a b} {
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set params $cell$bit [lindex [dict get $words $cell] $bit]
        }
    }
    dict for {node value} [stage::op retime_cells_op $params] {
        if {![usable $node]} continue
        if {[regexp {^x(cell|conv)[ab]\.(.*)$} $node -> kind inner]} {
            set model [expr {$kind eq "cell" ? "mux4_cmos" : "cmos_to_cml"}]
            if {![resistive $model $inner]} { dict set values @.$node $value }
        } elseif {[regexp {^(q[ab]|qb[ab]|cml[ab][pn]|d[ab][0-3])$} $node]} {
            dict set values @.$node $value
        }
    }

    # CML stages, every held latch at the zero its inputs carry
    set tree [stage::firm [stage::op cml_tree_op [list vbn_volts $vbn_volts]]]
    foreach {part instance} {xser84_0 x84 xser42_0 x42} {
        set model ser2
        dict for {node value} $tree {
            if {![usable $node] || ![string match $part.* $node]} continue
            set inner [string range $node [string length $part.] end]
            if {![resistive $model $inner]} { dict set values @.$instance.$inner $value }
        }
    }
    foreach {from to} {half0p halfp half0n halfn half1p restp half1n restn quarter0p quarterp quarter0n quartern} {
        if {[dict exists $tree $from]} { dict set values @.$to [dict get $tree $from] }
    }
    # the 8:4 clock behind the serializer's delay rppd, in the reference
    # and in each copy
    foreach net {d1g25p d1g25n} {
        if {![dict exists $tree $net]} { fail "no $net in cml_tree_op" }
        dict set values $net [dict get $tree $net]
        dict set values @.$net [dict get $tree $net]
    }

    # base to emitter drop of the CML stages' clock followers, by units
    set pin_drops [dict create]
    foreach {units stage ckp ckn} {2 xser84_0 d1g25n d1g25p  3 xser42_0 ck2g5p ck2g5n  4 xfinal ck5p ck5n} {
        foreach net [list $ckp $ckn $stage.cbp $stage.cbn] {
            if {![dict exists $tree $net]} { fail "no $net in cml_tree_op" }
        }
        dict set pin_drops $units [expr {([dict get $tree $ckp] - [dict get $tree $stage.cbp]
                                          + [dict get $tree $ckn] - [dict get $tree $stage.cbn]) / 2}]
    }
    return $values
}

# Emitters of the clock pin stand-ins, one follower drop below their
# bases. Left at 0 V under bases near vcc, they kept the deck at
# ff_hot_low from any operating point.
proc pin_values {} {
    global start_values pin_drops
    set pins {}
    for {set index 1} {$index < 4} {incr index} { lappend pins xpin84$index d1g25 2 }
    lappend pins xpin42a ck2g5 3  xpin42b ck2g5 3  xpin21 ck5 4
    for {set index 0} {$index < 4} {incr index} { lappend pins @.xpin84$index @.d1g25 2 }
    lappend pins @.xpin42 @.ck2g5 3  @.xpin21 @.ck5 4
    set values [dict create]
    foreach {pin base units} $pins {
        foreach side {p n} {
            if {![dict exists $start_values $base$side]} { fail "no nodeset for $base$side" }
            dict set values $pin.cb$side [expr {[dict get $start_values $base$side] - [dict get $pin_drops $units]}]
        }
    }
    names $values
}

# The flip-flops that hold while the clocks stand, at the state they have
# just before the first edge: the divider's synchronizer let go and its
# count at 2, and in each cell the zero word before in the d2, d3 and
# retiming flip-flops, the ck312 select low and the ck625 select high.
proc held_states {} {
    global vdd_volts
    set high $vdd_volts
    set states {}
    foreach {flop q} {xsy1 1 xsy2 1 xb0 0 xb1 1 xb2 0} {
        lappend states xref.xcmosdiv.$flop $q
    }
    foreach cell {xcella xcellb} {
        foreach {flop q} {xr2 0 xr3 0 xrt 0 xp312 1 xp625 0} {
            lappend states @.$cell.$flop $q
        }
    }
    set values [dict create]
    foreach {flop q} $states {
        set s [expr {$q ? 0 : $high}]
        dict set values $flop.s $s
        dict set values $flop.sb [expr {$high - $s}]
        dict set values $flop.fs $s
    }
    return $values
}

# VALUES with the @ names given to the copy xc1, and the names that no net
# of the deck carries left out
proc names {values} {
    set named [dict create]
    dict for {node value} $values {
        if {[string match xref.* $node]} {
            set inner [string range $node 5 end]
            if {$inner in [stage::ports retime_reference] || [resistive retime_reference $inner]} continue
        } elseif {[string match @.* $node]} {
            set inner [string range $node 2 end]
            if {$inner in [stage::ports retime_copy] || [resistive retime_copy $inner]} continue
        }
        if {[string first @ $node] < 0} {
            dict set named $node $value
            continue
        }
        dict set named [string map {@. xc1. @ 1} $node] $value
    }
    return $named
}


# ==================================================================
# start file
# ==================================================================

# The first start of the corner: node voltages of the parts as nodesets and
# every held flip-flop set by .ic.
proc first_start {} {
    global start_values held
    set start_values [part_values]
    set held [held_states]
    concat [stage::lines [names $start_values] nodeset] [stage::lines [pin_values] nodeset] \
        [stage::lines [names $held] ic]
}

# The start of every shifted run: the same nodes at the operating point
# that the op run found (VALUES), and the same held states.
proc found_start {values} {
    global start_values held
    set lines {}
    dict for {node value} [dict merge [names $start_values] [pin_values]] {
        if {![dict exists $values $node]} { fail "no $node in the operating point" }
        lappend lines [format ".nodeset v(%s)=%s" $node [dict get $values $node]]
    }
    concat $lines [stage::lines [names $held] ic]
}

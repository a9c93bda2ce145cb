#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# lane.tcl  PRBS7 lane through pads and channel
# ------------------------------------------------------------------
# usage: tclsh bench/lane.tcl [--corner CORNER] [--folder DIR] [--stop NS] [--settings reference|standard]
#                             [--driver-core NETLIST]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench op stage.tcl]

# ==================================================================
# settings
# ==================================================================

# timing, seconds
set unit_interval  100e-12
set word_period    3.2e-9

# Two sets of simulator settings. The reference holds those of the last CI
# run before the standard set, so that scripts/lane_cost.tcl can run both
# side by side. Sign-off runs the standard set. The first compared bit sits
# 10 ns after the reset release in both, the time the logic needs to fill
# its pipeline.
set settings_table {
    reference {release 2e-9   first_sample 12e-9   stop 25.3e-9  max_step 3e-12
               reltol 1e-3    vntol 1e-6   abstol 1e-12  chgtol 1e-14  trtol 7
               clock pulse}
    standard  {release 0.4e-9 first_sample 10.4e-9 stop 36.1e-9  max_step 4e-12
               reltol 5e-3    vntol 1e-4   abstol 1e-9   chgtol 1e-14  trtol 7
               clock smooth}
}

# The buffers stand for the logic's clock tree, whose insertion delay the
# stock flow gives as 0.452 ns at the slow library and 0.213 ns at the fast
# one (finding R7). Four in a row and one leaf buffer into 36 fF, driven from
# 50 ohm, measured 0.52, 0.28 and 0.38 ns at ss, ff and tt (launch_tree_tb),
# the shortest chain that is not faster than the flow's slow figure at ss.
set tree_depth     4

# leaf blocks, in the order their files are included by hand
set leaves {clock_receiver cml_latch cml_divider cml_to_cmos cmos_divider
            mux4_cmos cmos_to_cml ser2 mux2_halfrate bias
            level_shifter predriver output_stage pullup driver_core esd}
set composites {clock_chain serializer driver lane_tx}
set channel_files {channel_6db pads}
set cell_library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# ==================================================================
# options
# ==================================================================

set corner tt
set folder ""
set stop_ns ""
set settings standard
set driver_core ""
if {[info exists ::env(ROVEX_LANE_SETTINGS)] && $::env(ROVEX_LANE_SETTINGS) ne ""} {
    set settings $::env(ROVEX_LANE_SETTINGS)
}
foreach {option value} $argv {
    switch -- $option {
        --corner      { set corner $value }
        --folder      { set folder $value }
        --stop        { set stop_ns $value }
        --settings    { set settings $value }
        --driver-core { set driver_core [file normalize $value] }
        default {
            puts stderr "usage: lane.tcl \[--corner CORNER\] \[--folder DIR\] \[--stop NS\] \[--settings reference|standard\]\
                         \[--driver-core NETLIST\]"
            exit 2
        }
    }
}
if {![dict exists $settings_table $settings]} {
    puts stderr "lane.tcl: no settings $settings, only [join [dict keys $settings_table] {, }]"
    exit 2
}
dict with settings_table $settings {}
if {$stop_ns ne ""} { set stop [expr {$stop_ns * 1e-9}] }

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff} {
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
} elseif {$folder eq ""} {
    set folder [file join $root build lane $corner]
}
file mkdir $folder
set folder [file normalize $folder]

proc fail {message} {
    puts stderr "lane.tcl: $message"
    exit 1
}

# By hand the driver core can be another netlist, the extracted one, in the
# lane and in every run it starts. Sign-off gives its own.
if {$driver_core ne ""} {
    if {$signoff} { fail "--driver-core is not taken under sign-off, whose netlist holds the driver core" }
    if {![file exists $driver_core]} { fail "no driver core $driver_core" }
    set stage::driver $driver_core
}
set driver_option [expr {$driver_core eq "" ? {} : [list --driver-core $driver_core]}]

stage::setup $corner $folder

# ==================================================================
# model
# ==================================================================

# The model runs first, in a folder of its own, for the peaking code and
# the eye it expects of this pattern.
set model_folder [file join $folder model]
set command [list tclsh [file join $root bench model.tcl] --folder $model_folder]
if {!$signoff} { lappend command --corner $corner {*}$driver_option }
if {[catch {exec {*}$command >[file join $folder model.out] 2>@1} result]} {
    fail "the model failed, see [file join $folder model.out]"
}
set model {}
foreach line [split [stage::read_text [file join $model_folder model.txt]] \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { dict set model $name $value }
}
foreach name {peaking_code_6db pattern_eye_height_mv} {
    if {![dict exists $model $name] || ![string is double -strict [dict get $model $name]]} {
        fail "no $name in [file join $model_folder model.txt]"
    }
}
set peaking [dict get $model peaking_code_6db]
if {![string is integer -strict $peaking] || $peaking < 0 || $peaking > 15} { fail "peaking code $peaking out of range" }

# ==================================================================
# calibration
# ==================================================================

# The calibration code is the one the RTL sequencer finds on the replica's
# comparator decisions at this corner, from the rout bench in a folder of
# its own.
set calibration_folder [file join $folder calibration]
set command [list tclsh [file join $root bench rout.tcl]]
if {$signoff} {
    set lane_dir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $calibration_folder
    set status [catch {exec {*}$command >[file join $folder calibration.out] 2>@1} result]
    set ::env(SIGNOFF_DIR) $lane_dir
} else {
    lappend command --corner $corner --folder $calibration_folder {*}$driver_option
    set status [catch {exec {*}$command >[file join $folder calibration.out] 2>@1} result]
}
if {$status} { fail "the calibration failed, see [file join $folder calibration.out]" }
set text [stage::read_text [file join $folder calibration.out]]
if {![regexp -line {^cal_code = (\d+)$} $text -> calibration] || ![regexp -line {^cal_timeout = 0$} $text]} {
    fail "no calibration code, see [file join $folder calibration.out]"
}

set includes {}
if {$signoff} {
    lappend includes $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    foreach name [concat $leaves $composites] {
        if {![stage::defined $name]} { lappend includes [file join $root ip $name.sp] }
    }
} else {
    foreach name [concat $leaves $composites] {
        lappend includes [stage::swap [file join $root ip $name.sp]]
    }
}
foreach name $channel_files {
    lappend includes [file join $root channel $name.sp]
}
lappend includes $cell_library
foreach path $includes {
    if {![file exists $path]} { fail "no $path" }
}

# ==================================================================
# launch delay of the kit flip-flop
# ==================================================================

# The launch flip-flops are digital, each driving one kit buffer, so their
# delay is the kit flip-flop's clock to output less the buffer's, both at
# this corner and into the same load.
proc launch_delay {includes} {
    global folder
    set deck {}
    lappend deck "launch_delay  kit flip-flop and buffer delays"
    foreach path $includes { lappend deck ".include $path" }
    lappend deck "vvdd  vdd  0  {vdd}"
    lappend deck "vclk  clock 0  pulse(0 {vdd} 1n 50p 50p 1.55n 3.2n)"
    lappend deck "vd    data  0  pulse(0 {vdd} 2.2n 50p 50p 3.15n 6.4n)"
    lappend deck "xtree tree  clock vdd 0  sg13g2_buf_4"
    lappend deck "xflop q qb  tree data vdd vdd 0  sg13g2_dfrbp_1"
    lappend deck "xbuf  b     data vdd 0  sg13g2_buf_1"
    lappend deck "cq    q     0  20f"
    lappend deck "cb    b     0  20f"
    lappend deck ".tran 1p 9n 0 2p"
    lappend deck ".meas tran flop_rise trig v(tree) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1"
    lappend deck ".meas tran flop_fall trig v(tree) val={vdd/2} rise=3 targ v(q) val={vdd/2} fall=1 td=7n"
    lappend deck ".meas tran buffer_rise trig v(data) val={vdd/2} rise=1 targ v(b) val={vdd/2} rise=1"
    lappend deck ".meas tran buffer_fall trig v(data) val={vdd/2} fall=1 targ v(b) val={vdd/2} fall=1"
    lappend deck ".end"
    set out [open [file join $folder launch_delay.sp] w]
    puts $out [join $deck \n]
    close $out
    set text [stage::read_text [stage::simulate launch_delay.sp launch_delay.log]]
    foreach name {flop_rise flop_fall buffer_rise buffer_fall} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "no $name in launch_delay.log"
        }
        set delay($name) $value
    }
    set flop   [expr {($delay(flop_rise) + $delay(flop_fall)) / 2}]
    set buffer [expr {($delay(buffer_rise) + $delay(buffer_fall)) / 2}]
    # the bridge's 50 ps edge reaches half swing after 25 ps
    set launch [expr {$flop - $buffer - 25e-12}]
    if {$launch <= 0 || $flop > 2e-9} { fail "launch delay [format %.3g $launch] s out of range" }
    return $launch
}

if {$signoff} {
    set launch [launch_delay [list $::env(SIGNOFF_HEADER) $cell_library]]
} else {
    set launch [launch_delay [list $cell_library]]
}

# ==================================================================
# words
# ==================================================================

# The logic's RTL in Icarus writes the words, one line a word with
# character k sent k-th, and its share of the latency. The launch module
# reads them as Verilog binary, most significant bit first.
set count [expr {int(ceil($stop / $word_period)) + 1}]
set sent [file join $folder sent.txt]
if {[catch {exec tclsh [file join $root scripts rtl_words.tcl] --words $count --out $sent 2>@1} result]
    || ![regexp -line {^logic_latency_ns = ([0-9.eE+-]+)$} $result -> logic_latency]} {
    fail "no words from the logic: $result"
}
set out [open [file join $folder launch_words.txt] w]
foreach word [split [string trim [stage::read_text $sent]] \n] {
    puts $out [string reverse $word]
}
close $out

if {[catch {exec iverilog -g2012 -o [file join $folder launch] \
        -P lane_launch.Delay=[expr {round($launch * 1e12)}] -P lane_launch.Words=$count \
        [file join $root bench lane_launch.v] 2>@1} result]} {
    fail "iverilog failed: $result"
}

# ==================================================================
# operating point
# ==================================================================

# Every node of the lane takes its value from the operating points of the
# lane's parts at this corner. At reset the launch logic holds zero and the
# launch clock is low, so its nodes start at zero.
set start [stage::parts [list peaking $peaking calibration $calibration]]
for {set bit 0} {$bit < 32} {incr bit} {
    dict set start d$bit 0
}
for {set stage 1} {$stage <= $tree_depth} {incr stage} {
    dict set start tree$stage 0
}
for {set group 0} {$group < 4} {incr group} {
    dict set start leaf$group 0
}

# The transient's own operating point is found from the nodesets. At tt and
# ff Newton converges directly. At ss (105 C) it alternates on every emitter
# follower whose collector is on vcc, and ngspice's gmin stepping finds the
# operating point. A separate op command would leave the Icarus launch module
# without ports.

# ==================================================================
# deck
# ==================================================================

set ns [expr {1e9}]

set header [expr {$signoff ? $::env(SIGNOFF_HEADER) : [file join $root bench corners $corner.spi]}]
if {![regexp -line -nocase {^\s*\.(?:temp\s+|option.*\ytemp\s*=\s*)([-+0-9.eE]+)} [stage::read_text $header] -> temperature]} {
    fail "no temperature in $header"
}
set options "warn=1 klu reltol=$reltol vntol=$vntol abstol=$abstol chgtol=$chgtol trtol=$trtol"

set deck {}
lappend deck "lane  PRBS7 through pads and channel at corner $corner"
foreach path $includes {
    lappend deck ".include $path"
}
lappend deck "" ".option $options" ""

lappend deck "* supplies, the slice's own and the bench logic's"
lappend deck "vvcc     vcc       0  {vcc}"
lappend deck "vvdd     vdd       0  {vdd}"
lappend deck "vbench   vddbench  0  {vdd}"
lappend deck ""

lappend deck "* 5 GHz clock, 600 mVppd into the receiver's 100 ohm"
lappend deck "* The source floats between its two 50 ohm resistors, so the receiver sets"
lappend deck "* its own common mode as it does behind the board's coupling capacitors."
if {$clock eq "pulse"} {
    lappend deck "vclk     sourcen   sourcep  pulse(0.6 -0.6 0 25p 25p 75p 200p)"
} else {
    lappend deck "* The same trapezoid as a function of time, which sets none of the 20"
    lappend deck "* breakpoints a nanosecond that the pulse source sets at its corners."
    set phase "(time - 200p * floor(time / 200p))"
    lappend deck "bclk     sourcen   sourcep  v = 0.6 - 1.2 * max(0, min(1, min($phase / 25p, (125p - $phase) / 25p)))"
}
lappend deck "rclkp    sourcep   clk5g_p  50"
lappend deck "rclkn    sourcen   clk5g_n  50"
lappend deck ""

lappend deck "* reset and enable"
set edge_start [format %.6gn [expr {$release * $ns}]]
set edge_end   [format %.6gn [expr {($release + 50e-12) * $ns}]]
lappend deck "vrst     rstsource 0  pwl(0 {vdd} $edge_start {vdd} $edge_end 0)"
lappend deck "rrst     rstsource rst      50"
lappend deck "ren      vddbench  en       1k"
lappend deck ""

lappend deck "* driver codes"
for {set bit 0} {$bit < 4} {incr bit} {
    set level [expr {($peaking >> $bit) & 1 ? "vddbench" : "0"}]
    lappend deck [format "rpk%d     %-9s pk%d      1k" $bit $level $bit]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set level [expr {($calibration >> $bit) & 1 ? "vddbench" : "0"}]
    lappend deck [format "rcal%d    %-9s cal%d     1k" $bit $level $bit]
}
lappend deck ""

lappend deck "* launch clock tree"
set previous ck312
for {set stage 1} {$stage <= $tree_depth} {incr stage} {
    lappend deck [format "xtree%-3d tree%-5d %-9s vddbench 0  sg13g2_buf_4" $stage $stage $previous]
    set previous tree$stage
}
for {set group 0} {$group < 4} {incr group} {
    lappend deck [format "xleaf%-3d leaf%-5d %-9s vddbench 0  sg13g2_buf_4" $group $group $previous]
    lappend deck [format "cwleaf%d  leaf%d     0  36f       \$ 100 um and eight flip-flop clock pins" $group $group]
}
lappend deck "xword    ck156load ck156    vddbench 0  sg13g2_buf_4"
lappend deck ""

lappend deck "* launch flip-flops"
lappend deck "* The 32 flip-flops are one Icarus module on leaf0, each bit leaving through"
lappend deck "* a kit buffer, so that edges and source impedance stay those of a cell."
set launched {}
set bridged {}
for {set bit 0} {$bit < 32} {incr bit} { lappend launched word$bit }
for {set bit 31} {$bit >= 0} {incr bit -1} { lappend bridged word$bit }
lappend deck "aclock   \[leaf0\] \[launch_clock\] clock_bridge"
lappend deck "alaunch  \[launch_clock\] \[[join $bridged { }]\] null launch_flops"
lappend deck "abits    \[[join $launched { }]\] \[[join [lmap name $launched {string map {word level} $name}] { }]\] bit_bridge"
lappend deck ".model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)"
lappend deck ".model launch_flops d_cosim simulation=\"ivlng\" sim_args=\[\"launch\"\] delay=1e-13"
lappend deck ".model bit_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"
for {set bit 0} {$bit < 32} {incr bit} {
    lappend deck [format "xbit%-3d  d%-3d level%-3d vddbench 0  sg13g2_buf_1" $bit $bit $bit]
    lappend deck [format "cwd%-2d    d%-3d 0  20f" $bit $bit]
}
lappend deck ""

lappend deck "* slice"
set data {}
for {set bit 0} {$bit < 32} {incr bit} { lappend data d$bit }
lappend deck "xlane    [join $data { }]"
lappend deck "+        clk5g_p clk5g_n rst en txp txn ck312 ck156"
lappend deck "+        pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 bias_ok vcc vdd 0  lane_tx"
lappend deck ""

lappend deck "* pads, channel and far end"
lappend deck "xpads    txp txn 0          pad_tx"
lappend deck "xchannel txp txn rxp rxn 0  channel_6db"
lappend deck "xfar     rxp rxn 0          far_end"
lappend deck ""

lappend deck "* start"
lappend deck "* Nodesets from the operating points of the lane's parts at this corner."
lappend deck "* Newton converges from them at tt and ff. At ss it alternates on the emitter"
lappend deck "* followers and gmin stepping finds the operating point, since the transient"
lappend deck "* operating point after a complete .ic stopped at its first step."
eval lappend deck [stage::lines $start nodeset]
lappend deck ""

lappend deck "* run"
lappend deck ".save v(rxp) v(rxn) v(txp) v(txn) v(vcc) v(vdd) i(vvcc) i(vvdd) v(ck312) v(leaf0) v(rst)"
lappend deck ".meas tran tree_delay trig v(ck312) val={vdd/2} rise=2 targ v(leaf0) val={vdd/2} rise=2"
lappend deck ".control"
lappend deck "* Every HBT that the nodesets hold off starts the operating point off, so"
lappend deck "* that Newton does not start it at its critical voltage (bench/op/stage.tcl)."
eval lappend deck [stage::off_lines $start lane_tx xlane [stage::lane_nets]]
lappend deck "set wr_singlescale"
lappend deck "set wr_vecnames"
lappend deck "option numdgt=8"
lappend deck [format "tran %.4gp %.6gn 0 %.4gp" [expr {$max_step * 1e12}] [expr {$stop * $ns}] [expr {$max_step * 1e12}]]
lappend deck "let far = v(rxp) - v(rxn)"
lappend deck "let vcc_volts = v(vcc)"
lappend deck "let vcc_amps = -i(vvcc)"
lappend deck "let vdd_volts = v(vdd)"
lappend deck "let vdd_amps = -i(vvdd)"
lappend deck "let pad = v(txp) - v(txn)"
lappend deck "let ck312 = v(ck312)"
lappend deck "wrdata far.dat far"
lappend deck "wrdata pad.dat pad"
lappend deck "wrdata supply.dat vcc_volts vcc_amps vdd_volts vdd_amps"
lappend deck "wrdata clock.dat ck312"
lappend deck "rusage all"
lappend deck "* Batch mode would run the analysis a second time without this."
lappend deck "quit"
lappend deck ".endc"
lappend deck ".end"

set out [open [file join $folder lane.sp] w]
puts $out [join $deck \n]
close $out

set out [open [file join $folder settings.txt] w]
puts $out "settings = $settings"
foreach name {release first_sample stop max_step reltol vntol abstol chgtol trtol clock temperature logic_latency} {
    puts $out [format "%-14s = %s" $name [set $name]]
}
puts $out [format "%-14s = %s" driver_core [expr {$signoff ? "signoff" : $driver_core eq "" ? "schematic" : $driver_core}]]
close $out
puts stderr "lane.tcl: settings $settings, $options"

# ==================================================================
# simulation
# ==================================================================

foreach name {far.dat pad.dat supply.dat clock.dat} {
    file delete -force [file join $folder $name]
}
set log [stage::simulate lane.sp lane.log $max_step]
set text [stage::read_text $log]
set method [stage::method $text]
lappend stage::record [format "%-14s %-16s" lane $method]
set out [open [file join $folder operating_points.txt] w]
puts $out [join $stage::record \n]
close $out
puts stderr "lane.tcl: operating points\n[join $stage::record \n]"

# ==================================================================
# measurement
# ==================================================================

# CPU time of every simulation the bench ran, the model's included
proc child_cpu {} {
    set text [stage::read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    expr {double($ticks) / [exec getconf CLK_TCK]}
}

# The latency's analog share runs from the rising ck312 edge at the slice,
# the root of the launch clock tree, that launches a word to the zero
# crossing of the pad voltage where that word's first bit starts. The tree
# and the launch flip-flop are therefore part of it.
set command [list python3 [file join $root model rovex measure.py] \
    --far [file join $folder far.dat] --supply [file join $folder supply.dat] \
    --sent $sent --log $log \
    --first-sample $first_sample --unit-interval $unit_interval --word-period $word_period \
    --pad [file join $folder pad.dat] --launch [file join $folder clock.dat] \
    --logic-latency $logic_latency --cpu-seconds [child_cpu]]
if {[catch {exec {*}$command 2>@1} result]} {
    fail "measurement failed: $result"
}
puts $result
puts "cosim_reversals = $stage::reversals"

if {![regexp -line {^eye_height_mv = (\S+)$} $result -> height] || $height <= 0} {
    fail "no open eye to compare with the model"
}
puts [format "model_error_pct = %.2f" [expr {100.0 * abs([dict get $model pattern_eye_height_mv] - $height) / $height}]]

# eye diagram
set title "schematic, $corner"
set netlist [expr {$signoff ? $::env(SIGNOFF_NETLIST) : $driver_core}]
if {$netlist ne "" && [regexp -line {^\*.*extracted by} [stage::read_text $netlist]]} {
    set title "extracted driver, $corner"
}
set command [list python3 [file join $root model rovex eye_plot.py] \
    --far [file join $folder far.dat] --sent $sent --out [file join $folder eye.png] \
    --title $title --first-sample $first_sample --unit-interval $unit_interval]
if {[catch {exec {*}$command 2>@1} result]} {
    fail "eye plot failed: $result"
}

# ------------------------------------------------------------------
# calibration.tcl  start-up transient of the calibration loop
# ------------------------------------------------------------------

namespace eval calibration {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # clk_cfg and start, seconds
    # The supplies rise in 100 ns with reset held. An operating point with
    # the supplies up and the bias disabled failed on its first time step at
    # ff (-20 C), where the disabled regulator holds xqa deep in saturation.
    variable period      25e-9
    variable edge        1e-9
    variable ramp        100e-9
    variable release     150e-9

    # Maximum time step and integration method of each attempt, tried in
    # turn while a run fails with a time step too small, which the start-up
    # of the replica and the bias gives at some corners.
    variable attempts    {1e-9 trap  1e-9 gear  0.2e-9 trap  0.2e-9 gear}

    # The run stops one cycle after the sequencer leaves CAL, or after this
    # many clk_cfg cycles, which cover the bias start-up and CAL's time-out.
    variable cycle_limit 1400

    # The mirror current counts as settled once it stays within this share
    # of its value at the last decision.
    variable settle_band 0.02
}

proc calibration::fail {message} {
    puts stderr "calibration: $message"
    exit 1
}

# ==================================================================
# deck
# ==================================================================

# The RTL sequencer runs in Icarus on a 40 MHz clk_cfg with 1 ns edges. Its
# bias_en drives the bias block, replica_en the replica and the comparator,
# and the code reaches the replica leg and the bias copy leg through the
# slice's level shifters. SUPPLIES holds the package of the rout bench.
proc calibration::deck {includes temperature supplies step method} {
    variable period
    variable edge
    variable ramp
    variable release
    variable cycle_limit
    set ns 1e9
    set high [format %.6gn [expr {($period / 2 - $edge) * $ns}]]
    set stop [format %.6gn [expr {$cycle_limit * $period * $ns}]]

    set deck [list "calibration start-up from the bias enable through CAL"]
    foreach path $includes { lappend deck ".include $path" }
    if {$temperature ne ""} { lappend deck ".temp $temperature" }
    lappend deck ".option warn=1 maxwarns=100000 klu method=$method" ""

    lappend deck "* supplies, vcc_ref and rext on the board node"
    set rise [format %gn [expr {$ramp * $ns}]]
    foreach line $supplies {
        if {[regexp {^(v\w+\s+\w+\s+0\s+)(\{v(?:cc|dd)\})$} $line -> head level]} {
            set line "${head}pwl(0 0 $rise $level)"
        }
        lappend deck $line
    }
    if {[llength [lsearch -all $deck *pwl(0*]] != 2} { fail "no ramp for the board and vdd supplies" }
    lappend deck \
        "rref   board  vrefp   0.2" \
        "lref   vrefp  vcc_ref 1n" \
        "rext   board  extp    50" \
        "rpin   extp   extq    0.2" \
        "lpin   extq   ext     1n" ""

    lappend deck "* clk_cfg and reset"
    lappend deck [format "vclk   clk    0       pulse(0 {vdd} %gn %gn %gn %s %gn)" \
        [expr {$period / 2 * $ns}] [expr {$edge * $ns}] [expr {$edge * $ns}] $high [expr {$period * $ns}]]
    lappend deck [format "vrst   rst    0       pwl(0 0 %gn 0 %gn {vdd})" \
        [expr {$release * $ns}] [expr {($release + $edge) * $ns}]] ""

    lappend deck "* sequencer"
    lappend deck \
        "ain    \[clk rst bias_ok out\] \[dclk drst dok dabove\] to_logic" \
        "aseq   \[dclk drst dok dabove\] \[den drep dc4 dc3 dc2 dc1 dc0 ddone\] null sequencer" \
        "aout   \[den drep dc4 dc3 dc2 dc1 dc0\] \[en rep_en cal4 cal3 cal2 cal1 cal0\] to_cmos" \
        "aflag  \[ddone\] \[done\] to_flag" \
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)" \
        ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"calibration\"\] delay=1e-12" \
        ".model to_cmos dac_bridge(out_low=0 out_high={vdd} t_rise=$edge t_fall=$edge)" \
        ".model to_flag dac_bridge(out_low=0 out_high=1 t_rise=$edge t_fall=$edge)" ""

    lappend deck "* code level shifters, 0 V on a leg's gate selects a unit"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend deck "xls$bit   cal$bit   cbh$bit   cb$bit   vdd vcc vss level_shifter"
    }
    lappend deck ""

    lappend deck "* replica, comparator, bias and its copy leg"
    lappend deck \
        "xrep   rep_en rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd vss replica" \
        "xcmp   rep_en ext rep out vcc vdd vss comparator" \
        "cload  out    0       10f" \
        "xcopy  leg    cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20" \
        "xbias  en leg vbn bias_ok vcc vdd vss bias" ""

    lappend deck \
        ".save v(board) v(extp) v(rep_en) v(done)" \
        ".control" \
        "set noaskquit" \
        "stop when v(done) > 0.5" \
        [format "tran %gn %s 0 %gn" [expr {$step * $ns}] $stop [expr {$step * $ns}]] \
        "let mirror = (v(board) - v(extp))/50" \
        "let enable = v(rep_en)" \
        "set wr_singlescale" \
        "option numdgt=8" \
        "wrdata mirror.dat mirror enable" \
        "rusage all" \
        "quit" \
        ".endc" ".end"
    return $deck
}

# ==================================================================
# run
# ==================================================================

# Compile the sequencer for the shim, named as the deck's d_cosim model
# expects, in the run folder.
proc calibration::compile {folder} {
    variable root
    set sources [list [file join $root bench calibration_sequencer.sv] [file join $root rtl rovex_sequencer.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $folder calibration] -s calibration_sequencer {*}$sources 2>@1} result]} {
        fail "iverilog failed: $result"
    }
}

# The sequencer's events: its replica enable, every decision with the edge
# at which the synchroniser took the comparator, and the code it kept.
proc calibration::events {path} {
    if {[catch {open $path} source]} { fail "no $path" }
    set text [read $source]
    close $source
    set enable ""
    set decisions {}
    set kept {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^enable ([0-9.]+)$} $line -> time]} {
            if {$enable eq ""} { set enable $time }
        } elseif {[regexp {^decision ([0-9.]+) ([0-9.]+) (\d+) ([01])$} $line -> taken edge code above]} {
            lappend decisions [list $taken $edge $code $above]
        } elseif {[regexp {^kept ([0-9.]+) (\d+) ([01])$} $line -> time code timeout]} {
            set kept [list $time $code $timeout]
        } else {
            fail "bad line in $path: $line"
        }
    }
    if {$enable eq ""} { fail "the replica was never enabled, see $path" }
    if {![llength $decisions]} { fail "no decision in $path" }
    if {![llength $kept]} { fail "the sequencer did not leave CAL in the run, see $path" }
    return [list $enable $decisions $kept]
}

# Time from ENABLE to the last sample of the mirror current outside the
# settled band, in ns. The settled value is the current at END, the edge at
# which the last decision was taken, while the replica is still on.
proc calibration::settle {path enable end} {
    variable settle_band
    if {[catch {open $path} source]} { fail "no $path" }
    set rows [split [string trim [read $source]] \n]
    close $source
    set samples {}
    foreach row $rows {
        if {[llength $row] != 3} { fail "bad row in $path: $row" }
        foreach field $row {
            if {![string is double -strict $field]} { fail "bad row in $path: $row" }
        }
        lappend samples [lrange $row 0 1]
    }
    if {[llength $samples] < 10} { fail "$path has [llength $samples] samples" }
    set start [expr {$enable * 1e-9}]
    set stop  [expr {$end * 1e-9}]
    if {[lindex $samples end 0] < $stop} { fail "$path ends before the last decision" }
    set final ""
    foreach sample $samples {
        lassign $sample time current
        if {$time <= $stop} { set final $current }
    }
    if {$final eq "" || $final < 1e-3} { fail "no mirror current at the last decision in $path" }
    set last $start
    foreach sample $samples {
        lassign $sample time current
        if {$time > $stop} break
        if {$time >= $start && abs($current - $final) > $settle_band * $final} { set last $time }
    }
    expr {($last - $start) * 1e9}
}

# HBT safe-operating-area warnings of the kit's VBIC model in a log
proc calibration::hbt_warnings {text} {
    regexp -all -line {Model: \S*vbic\s.*has exceeded\s+\w+_max} $text
}

# Run the deck with each attempt's settings in turn until one reaches its
# end, and return its log. Only a time step too small lets the next attempt
# run. The shim can sit up to one time step ahead when ngspice rejects a
# step.
proc calibration::attempts {includes temperature supplies} {
    variable attempts
    set folder $stage::folder
    set tried {}
    foreach {step method} $attempts {
        set name "[format %g $step] s $method"
        set out [open [file join $folder calibration.sp] w]
        puts $out [join [deck $includes $temperature $supplies $step $method] \n]
        close $out
        set stage::raise 1
        set status [catch {stage::simulate calibration.sp calibration.log $step} result]
        set stage::raise 0
        if {!$status} {
            puts stderr "calibration: $name, failed before: [expr {[llength $tried] ? [join $tried {, }] : {none}}]"
            return $result
        }
        set log [file join $folder calibration.log]
        if {![file exists $log] || ![regexp {Timestep too small} [stage::read_text $log]]} { fail $result }
        file rename -force $log [file join $folder calibration_[format %g $step]_$method.log]
        lappend tried $name
    }
    fail "every attempt failed ([join $tried {, }]), see [file join $folder calibration_*.log]"
}

# Run the transient in stage's run folder and return its figures.
proc calibration::run {includes temperature supplies} {
    set folder $stage::folder
    foreach name {calibration_events.txt mirror.dat} { file delete -force [file join $folder $name] }
    compile $folder

    set log [attempts $includes $temperature $supplies]
    set text [stage::read_text $log]

    lassign [events [file join $folder calibration_events.txt]] enable decisions kept
    lassign $kept - code timeout

    set first [lindex $decisions 0 0]
    dict set figures cal_code $code
    dict set figures cal_timeout $timeout
    dict set figures first_decision_ns [format %.1f [expr {$first - $enable}]]
    set end [lindex $decisions end 0]
    dict set figures replica_settle_ns [format %.1f [settle [file join $folder mirror.dat] $enable $end]]
    dict set figures cal_hbt_warnings [hbt_warnings $text]
    return $figures
}

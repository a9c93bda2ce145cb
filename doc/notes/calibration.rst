Calibration loop
================

1. Loop
-------

The pull-up code is found against an off-chip 50 ohm resistor (rext). The
``replica`` block holds one pull-up leg on its own pad, ``vcc_ref``, which is
bonded to the board node of rext and carries only the leg's own current. A
bandgap across a fixed rppd sets a reference current, and one mirror passes
equal currents of about 4 mA into the replica leg and into rext. The
``comparator`` compares the two nodes continuously and gives the sequencer a
CMOS level, high while the replica leg is above rext. The sequencer steps the
code up or down until the decision changes sign between adjacent codes. The
currents do not depend on the code, so the comparison settles where the leg
equals rext whatever the code does to the output-stage tails meanwhile.

The replica and the comparator are enabled with the bias, in BIAS and CAL.
The sequencer takes its first decision 48 cycles of the 40 MHz ``clk_cfg``
after CAL starts, counted from the start of CAL, so a quick ``bias_ok``
cannot shorten the wait and a restart begins it again. Its two-flop
synchroniser takes the comparator two cycles before the decision, 1.15 us
into CAL. Each later decision follows a code step by 16 cycles. The
logic with this sequencer still routes with no violation, with worst slacks
of 0.582 ns (setup) and 0.277 ns (hold) at the slow corner and 1.096 ns and
0.116 ns at the fast one (``tclsh flow/flow.tcl``, commit c4db2bf, 2039
cells, 410 CPU s).

The ports of the two blocks are in the following table.

==========  ===========  =====================================================
Block       Port         Level and load
==========  ===========  =====================================================
replica     cal          CMOS, high enables the mirror and the bandgap
replica     rep          replica leg end, about 0.2 V under ``vcc_ref``
replica     ext          rext pin, about 0.2 V under the board supply
replica     cb0..cb4     code, 0 V on and VCC off, as on the pad legs
replica     vcc_ref      leg supply pad, 4 mA in CAL
replica     vcc, vdd     0.14 to 0.18 mA at VCC in CAL, leakage otherwise
comparator  cal          CMOS, high enables
comparator  inp, inn     0.2 V under VCC, gates only
comparator  out          CMOS at VDD, high when inp is above inn, low outside CAL
comparator  vcc, vdd     0.10 to 0.13 mA at VCC in CAL, leakage otherwise
==========  ===========  =====================================================

In the slice ``inp`` is ``ext`` and ``inn`` is ``rep``. Outside CAL every
current of both blocks is leakage, below 1 nA at tt, ss and ff (schematic,
``replica_dc`` and ``comparator_tb``).

2. Replica
----------

The leg is the ``pullup`` cell itself, instantiated with the code bits, so it
matches the pad legs by construction. The bandgap is the Brokaw core of the
bias block on a supply switched by an hv PMOS. Its follower is an hv NMOS
that drives the bandgap across a 20 kohm rppd (52 uA at tt). The follower
current is mirrored once by hv PMOS into a diode of half a unit tail and
then into two outputs of 40 unit tails each, a ratio of 80. Every output and
the diode stand on rppd dropping 0.41 V, so a threshold offset counts against
0.41 V rather than against the overdrive. The two outputs meet at the same
drain voltage when the comparison trips, so their output conductance drops
out.

The replica figures against code are in the following table (schematic,
``replica_dc``, with 0.2 ohm and 1 nH in both ``vcc_ref`` and the rext pin).

======  =========  ==========  ====================  =====================
Corner  Bandgap    Current     Mirror mismatch       First code below rext
======  =========  ==========  ====================  =====================
tt      1.041 V    4.11 mA     0.045 %               15
ss      0.992 V    3.51 mA     0.068 %               27
ff      1.044 V    4.61 mA     0.070 %               5
======  =========  ==========  ====================  =====================

The current follows the rppd corner (plus or minus 12 %), which moves the
leg's working drop but not the comparison. After CAL rises the currents reach
95 % of their final value in 470 ns at tt, 610 ns at ss and 290 ns at ff,
limited by the bandgap start-up (schematic, ``replica_enable``). At code 0
the comparator output rises 5 to 33 ns after CAL. Near the trip code a
decision taken during the ramp does not have its final sign: at ss the
comparator reads 0 at code 16 350 ns after the enable, where the settled
decision is 1 (section 4). The mirror mismatch is the worst
difference between the two outputs over the 32 codes. With the kit's
mismatch it reaches 0.05 to 0.48 % over 30 samples at tt (mean 0.22 %).

3. Comparator
-------------

The inputs sit 0.2 V under VCC, above any hv PMOS source, so the first two
stages are hv NMOS pairs with rppd loads dropping 0.3 V. The input pair is
100 um by 4 um a side. The kit gives every npn13G2 10 % of emitter-area
mismatch whatever its size (2.6 mV of V_BE), so an HBT pair would need about
40 devices a side to reach the 0.5 mV of the NMOS pair. Followers then move
the second stage down one V_GS into a pair with a PMOS mirror, a PMOS stage
swings from 0 V to VCC, and an hv inverter at VDD and an lv inverter give the
output. The stages draw 20, 20, 10 + 10, 20 and 20 uA from a 10 uA reference
set by a 170 kohm rppd.

The offset and decision time at each corner are in the following table
(schematic, ``comparator_tb``). The decision time runs from an input step of
10 mV one way to 3 mV the other way (about one code step) to the output
crossing VDD/2 into 10 fF.

======  ===========  ==============  ==============  ============
Corner  Offset       Rising output   Falling output  VCC current
======  ===========  ==============  ==============  ============
tt      0.01 mV      51 ns           32 ns           0.105 mA
ss      0.01 mV      62 ns           42 ns           0.087 mA
ff      0.01 mV      44 ns           26 ns           0.129 mA
======  ===========  ==============  ==============  ============

The offset is the sweep step, so no systematic offset was resolved. With the
kit's mismatch, 30 samples at tt give a standard deviation of 0.60 mV and a
range of -1.93 to +1.09 mV. The decision time is under three periods of the
40 MHz ``clk_cfg``.

4. Output resistance
--------------------

The ``rout`` testbench (``bench/rout.tcl``) takes the code from a calibration
transient and then measures both pads at that code at 1 MHz, with the output
stage at its DC current and the bias copy at the same code.

The transient (``bench/calibration.tcl``) runs the RTL sequencer in Icarus
through ``d_cosim``, on a 40 MHz ``clk_cfg`` with 1 ns edges. Its
``bias_en`` drives the bias block, ``bias_ok`` returns to it, ``replica_en``
drives the replica and the comparator, and the five code bits reach the
replica leg and the bias copy leg (``pullup`` at scale 20) through the
slice's level shifters. The supplies carry 0.2 ohm and 1 nH in the main VCC
feed, which also carries 50 mA for the rest of the slice, in ``vcc_ref`` and
in the rext pin. The supplies rise in 100 ns with reset held, reset is
released at 150 ns, and the run stops one cycle after the sequencer leaves
CAL. The transient prints the figures in the following table.

=====================  ========================================================
Figure                 Definition
=====================  ========================================================
``cal_code``           code the sequencer keeps on leaving CAL
``cal_timeout``        1 if CAL ended on its time-out
``first_decision_ns``  from the replica's enable to the clock edge at which
                       the synchroniser takes the comparator for the first
                       decision
``replica_settle_ns``  from the replica's enable to the last time the rext
                       current lies outside 2 % of its value at the last
                       decision
``cal_hbt_warnings``   HBT safe-operating-area warnings in the transient's log
``cal_cpu_seconds``    CPU time of the transient, failed attempts included
=====================  ========================================================

Any HBT warning fails the run, after the figures are printed. A run that
stops on a time step too small is repeated with the next settings of the
list 1 ns trapezoidal, 1 ns Gear, 0.2 ns trapezoidal and 0.2 ns Gear
(maximum step and integration method). The start-up of the replica and the
bias needs that at ff, ss_cold and ss_bcs_hot. A mismatch sample keeps the
earlier method, a DC sweep of the code on the replica, rext and the
comparator of its own sample, searched by the sequencer RTL
(``scripts/cal_search.tcl``), because a transient costs 5 to 30 times a
table sample.

The figures at every corner are in the following table (schematic, commit
cd5173f, ``tclsh bench/rout.tcl --corner C`` for tt, ss and ff and
``tclsh scripts/corners.tcl -blocks drawn_rout -jobs 1`` for the crossed
corners, run ``build/caltran/corners``). The CPU time covers the whole
bench, failed attempts included. The crossed corners ran beside another
helper's lane runs.

===========  =====  ==========  ==========  ========  =========  ======  ====================
Corner       Code   First       Settling    HBT       rout_ohm   CPU     Settings that ran
                    decision                warnings
===========  =====  ==========  ==========  ========  =========  ======  ====================
tt           14     1800.0 ns   491.0 ns    746       50.32      10.2 s  1 ns trapezoidal
ss           26     1875.0 ns   636.8 ns    864       50.30      21.6 s  1 ns trapezoidal
ff           4      1725.0 ns   311.4 ns    1511      50.55      67.1 s  0.2 ns trapezoidal
ss_cold      23     1950.0 ns   844.0 ns    1508      50.24      34.1 s  1 ns Gear
ff_hot_low   6      1750.0 ns   338.4 ns    421       50.27      27.6 s  1 ns trapezoidal
ss_bcs_hot   6      1800.0 ns   695.0 ns    996       50.53      30.5 s  1 ns Gear
ff_wcs_cold  21     1850.0 ns   356.5 ns    528       50.56      17.0 s  1 ns trapezoidal
===========  =====  ==========  ==========  ========  =========  ======  ====================

On commit e39db3a, with the machine more loaded, the same runs at tt, ss and
ff gave the same figures, and the transient took 15.1, 23.8 and 77.3 CPU s
of the bench's 16.0, 26.0 and 80.8 CPU s. At ff two failed attempts and a
0.2 ns maximum step make it the costliest corner.

Both pads gave the same figure to four decimals at every corner. The codes
at tt, ss and ff are those of the settled table, and the code at ss_cold is
the one of the cold calibration in section 6. The longest settling, 844 ns
at ss_cold, is 306 ns shorter than the wait from the start of CAL alone, and
the logic testbench's replica model takes it as its settling time. Every run
fails on the HBT warnings until the replica's start-up is repaired.

All the warnings are V_CE of ``xq2`` and ``xq1`` in the replica's bandgap.
They start about 6 ns after the enable and last until the bandgap is up,
from 169 to 427 ns of the run at ff, 172 to 576 ns at tt, 175 to 693 ns at
ss and 173 to 952 ns at ss_cold (enable at 163 ns), with up to 2.55 V at ff.
A further 11 to 26 come when the sequencer leaves CAL and the replica is
disabled. The replica's own ``replica_enable`` bench stops at ngspice's
default of five warnings a kind, which is why it showed five at each
corner; the transient lifts that limit (``maxwarns``).

The lane takes its code from ``bench/rout.tcl`` and so from the transient,
and stops with it on the HBT warnings. On a copy of commit 421f48f in which
``bench/rout.tcl`` printed the warnings but did not fail on them, the lane
at tt (schematic, ``tclsh bench/lane.tcl --corner tt``) took code 14 from the
transient and gave 0 errors in 256 bits, a 216.2 mV eye and 0.903 UI in
652 CPU s.

The sign-off run at ss, ``signoff sim signoff/rovex.toml rout --corner ss``
on commit 2f2d388 with the extracted driver core, kept code 26 with the
first decision at 1875.0 ns and the replica settled at 636.8 ns, and gave
50.299 ohm at both pads, 863 HBT warnings and 37.4 CPU s. Its ``rout`` row
failed on the warnings. The ten mismatch samples at ss (seeds 1 to 10) found
codes 25 to 28 and 49.58 to 51.02 ohm, in 4.8 to 7.3 CPU s a sample.

The ten mismatch samples at tt are in the following table (schematic, seeds
1 to 10). They ran before the sequencer's change, which moves no code found
on a settled table.

======  =====  ===========  ===========
Sample  Code   padp         padn
======  =====  ===========  ===========
1       13     50.83 ohm    50.90 ohm
2       14     50.31 ohm    50.36 ohm
3       14     50.47 ohm    50.46 ohm
4       13     50.91 ohm    50.99 ohm
5       13     50.87 ohm    50.88 ohm
6       14     50.33 ohm    50.37 ohm
7       14     50.33 ohm    50.30 ohm
8       15     49.92 ohm    49.97 ohm
9       14     50.39 ohm    50.23 ohm
10      14     50.40 ohm    50.27 ohm
======  =====  ===========  ===========

Every sample took 1.6 to 2.3 CPU s. An earlier run, before a change to the
bias start-up, found the same codes and gave 49.86 to 50.97 ohm at tt.

5. Error budget
---------------

The architecture (section 5) allows plus or minus 5 % of the 10 % for
calibration. Its parts against what was measured are in the following table.

=======================  ========  =================================================
Part                     Budget    Measured (schematic)
=======================  ========  =================================================
code step                1.5 %     one step is 1.0 % at tt; the search stops on the
                                   last code above rext, so 0 to +1.0 %
comparator offset, 3 s   1.5 %     0.9 % (1.8 mV from 0.60 mV over 30 samples)
replica against pad leg  1 %       not separated; pads and replica both in the row
current mirrors          1 %       0.48 % worst of 30 samples
whole loop, 10 samples   5 %       -0.2 to +2.0 % at tt, -0.9 to +1.7 % at ss
=======================  ========  =================================================

The replica on the shared on-chip VCC instead of ``vcc_ref`` found code 19 at
tt instead of 14 (a trial on the tt table deck, not kept), a leg of 47.65 ohm
or -4.7 %, from the 10 mV that the slice's 50 mA leaves across 0.2 ohm.

6. Temperature drift
--------------------

A code found at one end of the temperature range is read at the other end by
``tclsh bench/rout_drift.tcl ss ff`` (schematic, corner models and supplies,
no mismatch). The results are in the following table.

======  ===============  ============  =====  ============
Corner  Calibrated at    Read at       Code   rout_ohm
======  ===============  ============  =====  ============
ss      -20 C            105 C         23     51.65
ss      105 C            -20 C         26     48.88
ff      -20 C            105 C         4      51.36
ff      105 C            -20 C         6      49.36
======  ===============  ============  =====  ============

The drift stays within +3.3 and -2.2 %, inside the 45 to 55 ohm of the
specification, and includes the rppd temperature coefficient, which no
calibration against rext can remove.

7. Planted fault
----------------

``tests/faults/comparator_offset.patch`` draws the inn device of the input
pair with a 6 um gate instead of 4 um. That gives -27 mV of offset at tt,
-29 mV at ss and -27 mV at ff (schematic, ``comparator_tb`` on a patched
copy). On a patched copy of the tree the ``rout`` testbench found codes 28 to
30 at tt and 43.32 to 44.12 ohm over the ten samples, so ``rout_mismatch``
fails, while the clean tree gives 49.92 to 50.99 ohm.

The slip of the first sequencer, with the replica enabled only in CAL and
the first decision 350 ns after CAL starts, is the planted case
``tests/cases/calibration_slip.patch``. ``tests/test_calibration_slip.py``
applies it to a copy of the tree and runs the calibration transient at ss
(schematic), which must keep a code other than 26. On commit cd5173f the
patched copy took the first decision 350.0 ns after the replica's enable,
with the replica settled at 635.5 ns, kept code 15 and gave 55.62 ohm at both
pads, outside the 45 to 55 ohm of ``rout``, in 9.7 CPU s. The test takes
13 s. The logic testbench of commit c4db2bf fails 11 of its checks on the
patched copy, because its replica model answers wrongly for the first 844 ns
after the enable: the bring-up keeps code 17 (48.61 ohm on the model's leg),
the 25 and 100 ohm cases stop on a code instead of the time-out, and the
three interrupted-calibration cases see the first sample 350 ns after the
enable. With the replica started in BIAS but the first decision still 16
cycles into CAL, the case P2 describes, the same testbench fails 9 checks,
all in the interrupted-calibration cases, where ``bias_ok`` comes one cycle
after the enable and the first sample comes 750 to 800 ns after it.

8. Design notes
---------------

The bandgap follower was first planned as an HBT with its collector into the
hv PMOS mirror diode. The diode holds the collector one V_SG (about 1.2 V)
under the supply while the base sits near 2 V, which saturates the HBT at ff.
An hv NMOS follower takes the same place, since it only needs its V_DS above
its small overdrive.

An hv NMOS third stage straight on the second stage outputs had about 0.2 V of
V_DS under the PMOS mirror. Followers between the two stages give it about
0.8 V.

Both blocks reach their operating point by direct Newton at tt and ff with
the nodesets in their testbenches. The replica at ss (105 C) does not, even
with a nodeset of every node, and ngspice falls back to gmin stepping. A
single npn13G2 diode fed from 2.3 V through an ideal 200 kohm resistor does
the same with the ss models above about 65 C, with or without self-heating,
so the cause is the kit's HBT model at high temperature rather than the
circuit. The comparator has no HBT and converges directly at all three
corners.

``scripts/bench.tcl`` and ``bench/lane.tcl`` test ngspice logs for error
lines with the pattern ``\b``, which in a Tcl expression is a backspace, not
a word boundary, so an ``Error:`` line does not fail their runs. The first
``rout`` deck showed it when an ``echo`` of a vector from an earlier plot
printed an error and an empty value. ``bench/rout.tcl`` uses ``\y``.

The calibration transient was first written with the supplies up and the
bias disabled at its operating point. At ff the regulator's input device
``xqa`` sits deep in saturation there, and ngspice stopped on its first time
step with a time step too small. The supplies now rise in 100 ns with reset
held, which converges at every corner. The replica's start-up then stopped
some runs a few ns after the enable (``xq1`` and ``xqx`` of the replica at
ff, ``xqf`` of the bias at ss_cold), at the time its ``xq2`` exceeds
vce_max. No single setting ran at every corner: 1 ns trapezoidal failed at
ff, ss_cold and ss_bcs_hot, 1 ns and 0.5 ns Gear at ff, and a 0.2 ns maximum
step from 150 to 400 ns alone at ff. Hence the list of settings in section
4.

9. Not run
----------

The replica against a pad leg under mismatch was not separated from the
rest of the loop. The drift run has no mismatch, and the drift bench now
takes its cold and hot codes from the transient at the calibration
temperature but was not run again. The comparator now runs against the
sequencer's own timing in the transient at every corner, but the mismatch
samples still search a settled table, so the wait after a code step rests
on the decision times of section 3 there. The transient was not run on the
replica with a repaired start-up, so every run of section 4 fails on its
HBT warnings.

10. Temperature drift on the extracted core
-------------------------------------------

``make rout-drift`` now runs the drift through ``signoff sim``, so the
driver core is the extracted netlist of the drawn layout, as in sign-off.
``bench/rout_drift.tcl`` writes a configuration into its run folder that
includes ``signoff/rovex.toml`` and adds two command testbenches on
``bench/rout.tcl``, one calibrated at -20 C and read at 105 C and one the
other way round, and runs both at ss and ff. Each deck sets its own
temperature after the corner's, which ngspice takes in place of the
corner's, so the models and supplies stay those of the corner.
``--schematic`` runs the schematics instead. The results are in the
following table (extracted, run ``build/sweeps/rout_drift_90445dc`` at
commit 90445dc, 28 CPU s for the four runs).

======  =============  =======  =====  =========  =========  =========
Corner  Calibrated at  Read at  Code   padp       padn       To 50 ohm
======  =============  =======  =====  =========  =========  =========
ss      -20 C          105 C    23     51.65 ohm  51.65 ohm  +3.3 %
ss      105 C          -20 C    26     48.87 ohm  48.87 ohm  -2.3 %
ff      -20 C          105 C    4      51.36 ohm  51.36 ohm  +2.7 %
ff      105 C          -20 C    6      49.36 ohm  49.36 ohm  -1.3 %
======  =============  =======  =====  =========  =========  =========

The same script with ``--schematic`` gave the same codes and figures within
1 mohm (run ``build/sweeps/rout_drift_062ff79_schematic``, script of
commit e1837f1 on the tree of commit 062ff79), as expected at
1 MHz from an extraction of capacitance only, and both agree with the
schematic table of section 6. Every case stays inside the 45 to 55 ohm of
the specification, the largest drift being +3.3 % at ss after a cold
calibration.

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
replica     vcc, vdd     0.15 to 0.19 mA at VCC in CAL, leakage otherwise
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

Unlike the bias block, the core meets a supply step: ``vsw`` reaches VCC
about 2 ns after ``cal`` rises. A start-up node, high until the bandgap is
up, sinks both HBT collectors through 50 kohm and pushes the dominant node of
the core up through an hv PMOS, so no collector follows ``vsw`` while its HBT
is off and the core leaves its zero-current state within about 15 ns. Both
collectors hang 0.7 V under the mirror, and the follower that drives the
mirror gates has 50 kohm in its collector, to keep every V_CE under 1.6 V
at 2.625 V as well. The start-up draws 4.7 to 6.4 uA from VCC while the
replica runs.

The replica figures against code are in the following table (schematic,
``replica_dc`` run by ``scripts/bench.tcl`` at commit 75304ca, with 0.2 ohm
and 1 nH in both ``vcc_ref`` and the rext pin). They agree with those of
the former start-up within 1 mV and 0.01 mA.

======  =========  ==========  ====================  =====================
Corner  Bandgap    Current     Mirror mismatch       First code below rext
======  =========  ==========  ====================  =====================
tt      1.042 V    4.11 mA     0.045 %               15
ss      0.991 V    3.51 mA     0.068 %               27
ff      1.044 V    4.61 mA     0.070 %               5
======  =========  ==========  ====================  =====================

The current follows the rppd corner (plus or minus 12 %), which moves the
leg's working drop but not the comparison. The mirror mismatch is the worst
difference between the two outputs over the 32 codes. With the kit's
mismatch it reached 0.05 to 0.48 % over 30 samples at tt (mean 0.22 %),
before the start-up was changed. The output mirror was not changed, and the
samples were not run again.

The replica is meant to start with the bias block at the start of BIAS, and
the sequencer's first decision comes at least about 1 us later. The settling
after ``cal`` rises, with the supplies already up, is in the following table
(schematic, ``replica_enable`` at the corner's supplies, run
``build/sweeps/replica_corners_1635a74`` of ``tclsh scripts/corners.tcl
-corners "tt ss ff ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold" -blocks
replica`` at commit 1635a74, 1 ns print step, 0.2 ns largest step, 62 s
wall for the 14 runs on two cores). The
bandgap is timed to 98 % of its final value and to 0.98 V, the currents to
95 % of their final value in rext, and the decision to the comparator output
crossing VDD/2 at code 0. The last column is the largest V_CE of any of the
three HBTs of the replica during the run. ss_cold is ss at -20 C.

===========  =======  =========  ==========  ==========  =========  =======
Corner       VCC      Bandgap    Bandgap to  Bandgap to  Currents   Largest
                                 98 %        0.98 V      to 95 %    V_CE
===========  =======  =========  ==========  ==========  =========  =======
tt           2.5 V    1.042 V    14 ns       14 ns       112 ns     1.29 V
ss           2.375 V  0.991 V    21 ns       21 ns       137 ns     1.41 V
ff           2.625 V  1.044 V    10 ns       10 ns       95 ns      1.33 V
ss_cold      2.375 V  1.027 V    19 ns       18 ns       121 ns     1.36 V
ff_hot_low   2.375 V  1.011 V    14 ns       14 ns       114 ns     1.33 V
ss_bcs_hot   2.375 V  0.962 V    18 ns       never       121 ns     1.47 V
ff_wcs_cold  2.375 V  1.052 V    14 ns       13 ns       114 ns     1.20 V
===========  =======  =========  ==========  ==========  =========  =======

The comparator output rises 4.9 ns (ff) to 34.6 ns (ss_cold) after
``cal``. Both sides ramp together, so a decision taken during the ramp
already has its final sign. At ss_bcs_hot the bandgap settles at 0.962 V,
under 0.98 V, as it did before the change. The same runs enable the replica
again at 2.375 V and at 2.625 V at every corner. The currents then settle in
95 to 137 ns and the bandgap in 10 to 21 ns, and the largest V_CE is 1.53 V
(the follower at ss_bcs_hot and 2.625 V, section 8). No HBT warning appears in any of the 21
enables, and the deck's own count of points past 1.6 V is 0 in each. Over
the last 500 ns of every run ``c2`` moves by less than 3 uV, so the core
does not ring. ``scripts/corners.tcl`` runs the deck for the replica block
and fails it on any warning in its log, on any point past 1.6 V, on a
settling or decision time over 500 ns or on a swing of ``c2`` over 1 mV. The
core before the change took 430 to 790 ns to bring the bandgap to 0.98 V and
290 to 820 ns to bring the currents to 95 % (section 8).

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

The figures at every corner are in the following table (commit 0d99dff,
with the replica's start-up repair of section 8 and the bias detector of
the pull-up and bias notes). tt, ss and ff ran by hand (``tclsh
bench/rout.tcl --corner C``, schematic), the crossed corners through
``tclsh scripts/corners.tcl -blocks drawn_rout -jobs 2`` (run
``/work/runs/final/xrout``, extracted driver core in the pads deck; the
transient itself holds no driver). Every run took the first settings of the
list. The CPU time is that of the transient, and the crossed corners ran
beside four lanes.

===========  =====  ==========  ==========  ========  =========  ======
Corner       Code   First       Settling    HBT       rout_ohm   CPU
                    decision                warnings
===========  =====  ==========  ==========  ========  =========  ======
tt           14     1900.0 ns   132.5 ns    0         50.32      11.5 s
ss           26     2025.0 ns   162.5 ns    0         50.30      21.4 s
ff           4      1800.0 ns   113.4 ns    0         50.55      23.2 s
ss_cold      23     2125.0 ns   142.0 ns    0         50.24      22.4 s
ff_hot_low   6      1850.0 ns   135.5 ns    0         50.27      23.2 s
ss_bcs_hot   6      1950.0 ns   143.0 ns    0         50.53      25.8 s
ff_wcs_cold  21     2000.0 ns   134.5 ns    0         50.56      22.6 s
===========  =====  ==========  ==========  ========  =========  ======

Both pads gave the same figure to four decimals at every corner. The codes
at tt, ss and ff are those of the settled table, and the code at ss_cold is
the one of the cold calibration in section 6. The first decision comes at
least 1.68 us after the replica has settled, and the wait from the start of
CAL alone (1.15 us) is seven times the longest settling, 162.5 ns at ss,
which the logic testbench's replica model takes as its settling time. The
first decision moved 75 to 175 ns later against the runs before the bias
detector's change, because bias_ok now rises with the tail within 1 %, 0.34,
0.52 and 0.23 us after the enable at tt, ss and ff.

Before the replica's repair the same transients gave 421 to 1511 HBT
warnings a corner (commit cd5173f). Most were V_CE of ``xq2`` and ``xq1`` in
the replica's bandgap from about 6 ns after the enable until the bandgap
was up, with up to 2.55 V at ff, and the replica settled in 311 to 844 ns.
A further 11 to 26 came when the sequencer left CAL and the replica was
disabled: ``p`` holds its 0.6 pF while the emitters collapse, and ``c1``
followed it to 1.85 V of V_CE (section 8). The replica's own
``replica_enable`` bench stopped at ngspice's default of five warnings a
kind, which is why it showed five at each corner. The transient lifts that
limit (``maxwarns``).

The lane takes its code from ``bench/rout.tcl`` and so from the transient.
On a copy of commit 421f48f in which ``bench/rout.tcl`` printed the warnings
but did not fail on them, the lane at tt (schematic, ``tclsh bench/lane.tcl
--corner tt``) took code 14 from the transient and gave 0 errors in 256
bits, a 216.2 mV eye and 0.903 UI in 652 CPU s. The lanes of the CI run and
of the crossed corners take it from the repaired transient.

The sign-off run at ss, ``signoff sim signoff/rovex.toml rout --corner ss``
on commit 2f2d388 with the extracted driver core, kept code 26 with the
first decision at 1875.0 ns and the replica settled at 636.8 ns, and gave
50.299 ohm at both pads, 863 HBT warnings and 37.4 CPU s. Its ``rout`` row
failed on the warnings, which the replica's repair removed. The ten mismatch samples at ss (seeds 1 to 10) found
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

After the change to the replica's start-up (section 8) the same command at
commit 75304ca found codes 14, 26 and 4 and the same rout within 1 mohm at
tt, ss and ff (``signoff sim signoff/rovex.toml rout --corner C
--schematic``, 10 to 15 s wall each). Its ten mismatch samples found codes 13
to 14 and 50.24 to 50.95 ohm at tt, 25 to 26 and 50.22 to 50.91 ohm at ss,
and 4 and 50.44 to 50.77 ohm at ff. The same command on the tree before the
change (commit 13f2808) gave 13 to 15 and 49.76 to 50.95 ohm at tt and 25 to
28 and 49.39 to 50.84 ohm at ss. The added devices take their own mismatch
draws, so the samples of the two trees are not the same circuits, and the
table above was not rerun.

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
(schematic), which must keep a code other than 26. On commit cd5173f, with
the replica before its start-up repair, the patched copy took the first
decision 350.0 ns after the replica's enable, with the replica settled at
635.5 ns, kept code 15 and gave 55.62 ohm at both pads, outside the 45 to
55 ohm of ``rout``.

The repaired replica settles in 162.5 ns at ss, before the slip's first
decision, so the slip now keeps code 26 and gives 50.30 ohm (patched copy of
commit 8428d06, ``tclsh bench/rout.tcl --corner ss``, 19 CPU s). The case
therefore no longer catches the slip. It stays in the test suite as a
listed miss (``xfail``), which does not fail CI, and the design was not
slowed to make it catch again. The logic testbench's replica model now
settles in 162.5 ns too, so the logic testbench no longer catches the slip
either. With the model's earlier 844 ns it failed 11 checks on the patched
copy (commit c4db2bf).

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

When ``cal`` rose, the replica's Nx=8 HBT (``xq2``) went past vce_max at
every corner (design review, finding V11). ``vsw`` reaches VCC about 2 ns
after ``cal`` while the bandgap is still at 0 V. The former start-up pulled
the mirror gate low as soon as its own node rose, so the mirror pulled
``c2`` and ``c2x`` up to ``vsw`` with no collector current. It charged the
0.6 pF of the dominant node with only a few uA, so the core stayed near its
zero-current state for 250 to 800 ns. At ss_cold ``xq1`` went past vce_max
too, because the dominant node rises one V_GS of the follower above the
bandgap before ``xq1`` conducts. The runs of the former replica are in the
following table (schematic, ``replica_enable`` of commit 13f2808 with
``maxwarns`` lifted, run by hand through ``scripts/bench.tcl``, 1 ns largest
step). The overstress lasted 230 to 780 ns (400 ns at tt). The default
limit of five warnings a kind had kept all but the first 2 to 5 ns of it out
of the log.

===========  =========  =========  ==========  ==========
Corner       Warnings   Largest    Bandgap to  Currents
                        V_CE       0.98 V      to 95 %
===========  =========  =========  ==========  ==========
tt           433        2.43 V     430 ns      467 ns
ss           531        2.29 V     579 ns      609 ns
ff           307        2.56 V     258 ns      292 ns
ss_cold      896        2.29 V     789 ns      818 ns
ff_hot_low   253        2.32 V     274 ns      316 ns
ss_bcs_hot   599        2.31 V     never       671 ns
ff_wcs_cold  306        2.30 V     293 ns      332 ns
===========  =========  =========  ==========  ==========

At ss_cold 87 of the warnings are on ``xq1`` (up to 1.70 V), the others on
``xq2``. The start-up node now stays high until the bandgap turns on
``xmsd``. Meanwhile it sinks ``c1`` and ``c2x`` through 50 kohm each and
pushes the dominant node up through an hv PMOS. The push carries the core past its zero-current state in about
15 ns, from above its operating point. Both collector resistors grew from
22 to 33 kohm and the follower got 50 kohm in its collector, so the settled
V_CE stays under 1.4 V at 2.625 V. Over the 21 enables of section 2 the
largest V_CE is 1.36 V on ``xq1`` (ss_cold), 1.38 V on ``xq2``
(ff_wcs_cold at 2.625 V) and 1.53 V on the follower ``xqx`` (ss_bcs_hot at
2.625 V). The follower's margin is the smallest. It turns off for a few ns
while the mirror catches up with the overshoot of the core, and its V_CE is
then the whole V_SG of the mirror, which is largest at ss_bcs_hot.

The levers tried on the way are in the following table (schematic, hand
runs of variants of the enable bench, none kept).

==============================================  ==================================================
Lever                                           Result
==============================================  ==================================================
Miller cap of 0.5 pF across the supply switch,  vsw pulled to -0.6 V at the edge, xq1 at 1.78 V
50 kohm in its gate pull-down (70 ns ramp)      at ss_cold
start-up of the bias block on vsw (push on      bandgap in 10 to 20 ns and xq2 inside, but xq1
the dominant node, c2 sunk through 50 kohm)     at 1.68 V at ss_cold from the overshoot
the same with 33 kohm under xq1                 xq1 at 1.62 V at ss_cold, 1.65 V there at 2.625 V
push through 50 or 100 kohm                     c2 stays near vsw at a few uA, xq2 at 1.89 V at
                                                ff_wcs_cold and 2.625 V
sink on c2 instead of c2x                       timestep too small at ss_bcs_hot
hv PMOS in place of the stb pull-up resistor    xq2 at 1.73 V at ff_wcs_cold and 2.625 V
mirror twice as wide, 40 kohm under xq2         every V_CE under 1.39 V and 1.019 V at ss, but the
                                                core rang in a growing 8 ns oscillation at tt and
                                                2.625 V, which a 1 ns step had hidden
==============================================  ==================================================

The wide mirror also lifted the ss bandgap, whose mirror runs short of
headroom at 2.375 V, but it needs compensation that was not designed here.
The enable bench takes a largest step of 0.2 ns since then.

With the new nodes the disabled replica (``bias_off_calibration``) found
its 27 C operating point only by gmin stepping until nodesets of 0 V were
added for them. At -20 and 105 C it uses gmin stepping before and after the
change, and so does the ``rout`` table deck at ff. The enabled replica
(``replica_dc``) converges directly at tt and ff and by gmin stepping at
ss, as before.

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

When ``cal`` fell at the end of CAL, ``xq1`` went past vce_max again, to
1.85 V at tt and 1.83 V at ff, 10 to 15 ns after the edge (11 to 26
warnings in each calibration transient, hand run of a copy of
``replica_enable`` with ``cal`` falling at 700 ns, 0.2 ns largest step).
``vsw`` falls in about 15 ns, but ``p`` holds its 0.6 pF, so ``c1`` stayed
near 1.8 V while the bandgap and the emitters collapsed. An hv NMOS that
pulled ``p`` down on ``calb`` turned the core off while ``vsw`` was still
high, and then ``xq2`` reached 2.15 V at ff (not kept). Two hv NMOS on
``calb`` now sink both collectors through the start-up's 50 kohm
(``xmdj``, ``xmdk``), so they fall with the core. In the same hand runs
the largest V_CE after the fall is then 1.10, 1.08 and 1.15 V on ``xq1``,
0.90, 0.48 and 1.33 V on ``xq2`` and 1.43, 1.42 and 1.41 V on ``xqx`` at
tt, ss and ff, with no warning. The calibration transients of section 4
cover the disable at every corner.

9. Not run
----------

The replica against a pad leg under mismatch was not separated from the
rest of the loop. The enable was not run under mismatch, and no test covers the
deck's own count of points past 1.6 V. The replica relies on ``cal``
staying low until the supplies are up, which the sequencer gives: the
replica's enable is gated by the bias enable, which is low in reset. In
hand runs with ``cal`` held high
while the supplies ramp to 2.625 V (not kept), a 100 ns ramp gave no
warning at tt, ss_cold, ff_wcs_cold, ss_bcs_hot and ff, but a 10 us ramp
took ``xq1`` to 1.62 V at tt, 1.75 V at ss_cold, 1.65 V at ff_wcs_cold and
1.67 V at ff, and ``xq2`` to 1.61 V at ff. There ``vsw`` follows VCC from
about 1.6 V, and the core crosses its low-current state slowly. The former
start-up gave 1.63 V at tt and 1.68 V at ff with the 10 us ramp, and 2.54 V
on ``xq2`` with the 100 ns ramp at tt. The drift run has no mismatch. The
comparator runs against the sequencer's own timing in the transient at
every corner, but the mismatch samples still search a settled table, so the
wait after a code step rests on the decision times of section 3 there.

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

Crossed-corner notes
====================

1. Crossings
------------

The locked corners tt, ss and ff move process, supplies and temperature
together. The specification allows each supply 5 % either way and a junction
temperature from -20 to 105 C at any process corner, so four crossings of
these ranges are run once, outside CI. Each has a file in ``bench/corners``
in the form of the locked ones, and ``scripts/bench.tcl`` takes its name as
the corner. The crossings are in the following table.

===========  ===  =============================  ===========  ======  =======
Corner       MOS  Resistors, capacitors, HBTs    Temperature  VDD     VCC
===========  ===  =============================  ===========  ======  =======
ss_cold      ss   wcs                            -20 C        1.14 V  2.375 V
ff_hot_low   ff   bcs                            105 C        1.14 V  2.375 V
ss_bcs_hot   ss   bcs                            105 C        1.14 V  2.375 V
ff_wcs_cold  ff   wcs                            -20 C        1.14 V  2.375 V
===========  ===  =============================  ===========  ======  =======

The locked ss corner is hot. MOS thresholds and HBT V_BE are highest at
-20 C, so ss_cold has the slowest CMOS gates at 1.14 V and the least headroom
in every stack of V_GS and V_BE.

The locked ff corner is cold and at the high supplies. In ff_hot_low the fast
MOS have their lowest drive, the HBTs their lowest V_BE, and the bcs
resistors give the smallest CML swings, because the block benches fix the
tail currents with a reference current.

The two crossings of MOS against passives and HBTs test the stages where both
meet. In ss_bcs_hot a MOS tail under a MOS pair, as in ``cmos_to_cml``, loses
headroom to the slow MOS while the low resistance takes swing, and slow CMOS
timing meets fast HBT timing at the hand-over from the 4:1 cells to the
serializer. In ff_wcs_cold the wcs resistors give the largest swings and the
cold wcs HBTs the largest V_BE, so the series-gated HBT stacks have the least
headroom, while fast CMOS sits on the other side of the hand-over. Both keep
the low supplies, because they test headroom and swing.

2. Benches and criteria
-----------------------

Every block runs the shortest deck in ``bench/blocks`` that judges it alone.
``ser2_2g5_tb`` is used for ``ser2`` because it simulates 14.4 ns against
24 ns, and ``bias_kick`` for ``bias`` because it simulates 3 us against
40 us. A run fails when ngspice stops or prints an error line. It misses when
a figure falls outside its criterion or when the kit models print a
safe-operating-area warning. A block without a criterion is judged by a clean
run and by its figures against the locked corners. The decks and criteria are
in the following table.

==============  =================  ===================================================
Block           Deck               Criterion
==============  =================  ===================================================
clock_receiver  clock_receiver_tb  output swing 200 to 400 mV single-ended
cml_to_cmos     cml_to_cmos_tb     ``ck`` duty cycle 40 to 60 %
cmos_divider    cmos_divider_tb    every output starts 12.80 ns later after the second
                                   release than after the first, within 50 ps
mux4_cmos       mux4_cmos_tb       no bit error in 32
cmos_to_cml     cmos_to_cml_tb     swing 200 to 400 mV, latch margin at least 100 mV,
                                   no lv terminal pair above 1.32 V
cml_latch       cml_latch_tb       clean run
cml_divider     cml_divider_tb     first-edge spread over three releases at most 1 ps,
                                   output 0.4 to 0.8 Vppd
ser2            ser2_2g5_tb        no bit error, bits checked
mux2_halfrate   mux2_halfrate_tb   no bit error, bits checked
bias            bias_kick          clean run
predriver       driver_tran        last-stage load share at code 15 at least 20 %
output_stage    output_stage_dc    clean run
pullup          pullup_dc          calibration code inside 1 to 30
level_shifter   level_shifter_dc   clean run
esd             channel_esd_cap    clean run
comparator      comparator_tb      decision in at most 75 ns either way
replica         replica_dc         trip code inside 1 to 30
replica         replica_enable     no point past 1.6 V of V_CE at the corner's VCC,
                                   2.375 and 2.625 V, settling within 500 ns,
                                   ``c2`` ripple at most 1 mV
bias_headroom   bias_headroom      bias_ok falls at 2.30 V or lower, tail at most 2 %
                                   below its 2.375 V value there
==============  =================  ===================================================

The duty-cycle window of ``cml_to_cmos`` catches a lost or an extra edge, the
code windows of ``pullup`` and ``replica`` a calibration that ran into an end
of its range, and the 75 ns of ``comparator`` are three periods of
``clk_cfg``.

3. Results
----------

Every block ran at every crossing, and none missed its criterion or printed
a safe-operating-area warning. The verdicts are in the following table (run
``corners/final_0fd5832`` of ``scripts/corners.tcl`` on an export of commit
0fd5832, schematic, 2945 s of wall time in all). A pass meets every
criterion, and a clean run of a block without one is marked ran.

==============  =======  ==========  ==========  ===========
Block           ss_cold  ff_hot_low  ss_bcs_hot  ff_wcs_cold
==============  =======  ==========  ==========  ===========
clock_receiver  pass     pass        pass        pass
cml_to_cmos     pass     pass        pass        pass
cmos_divider    pass     pass        pass        pass
mux4_cmos       pass     pass        pass        pass
cmos_to_cml     pass     pass        pass        pass
cml_latch       ran      ran         ran         ran
cml_divider     pass     pass        pass        pass
ser2            pass     pass        pass        pass
mux2_halfrate   pass     pass        pass        pass
bias            ran      ran         ran         ran
predriver       pass     pass        pass        pass
output_stage    ran      ran         ran         ran
pullup          pass     pass        pass        pass
level_shifter   ran      ran         ran         ran
esd             ran      ran         ran         ran
comparator      pass     pass        pass        pass
replica         pass     pass        pass        pass
==============  =======  ==========  ==========  ===========

The figures of each block at the crossings are in the following table (same
run). Spread and swing of ``cml_divider`` are the larger spread and the
smaller swing of its two outputs, and the stress of ``cmos_to_cml`` is the
largest lv terminal-pair voltage, biased or not.

===============================  =======  ==========  ==========  ===========
Figure                           ss_cold  ff_hot_low  ss_bcs_hot  ff_wcs_cold
===============================  =======  ==========  ==========  ===========
clock_receiver swing, mV         378      318         316         381
cml_to_cmos duty cycle, %        49.5     51.0        49.9        50.4
cml_to_cmos delay, ps            474      382         534         344
cmos_divider shift, ns           12.80    12.80       12.80       12.80
cmos_divider ck625 delay, ps     451      339         462         334
mux4_cmos bit errors of 32       0        0           0           0
mux4_cmos setup, ps              354      511         351         513
mux4_cmos hold, ps               352      239         360         233
cmos_to_cml swing, mV            310      264         239         327
cmos_to_cml latch margin, mV     320      276         274         321
cmos_to_cml lv stress, V         0.83     0.98        0.84        0.98
cml_latch tail V_DS, V           0.426    0.704       0.705       0.424
cml_latch tail current, %        98.5     103.3       103.4       98.6
cml_divider spread, fs           49       9           9           51
cml_divider swing, mVppd         612      542         540         616
ser2 bits, errors                62, 0    62, 0       62, 0       62, 0
ser2 eye height, mV              622      541         538         626
ser2 eye width, ps               180      182         182         180
mux2_halfrate bits, errors       70, 0    70, 0       70, 0       70, 0
mux2_halfrate eye height, mV     615      536         532         619
mux2_halfrate eye width, ps      78       80          80          78
bias vbn, V                      1.116    1.008       1.122       1.006
bias settling after kick, ns     186      107         201         126
predriver last load share, %     23.3     25.3        24.8        24.2
predriver code 15 ratio, dB      1.86     2.20        2.10        1.95
pullup code                      23       6           7           22
pullup leg at code, ohm          50.06    50.08       49.83       49.87
level_shifter delay, ps          920      1036        1262        740
esd capacitance, fF              47.7     51.4        51.4        47.7
comparator rising decision, ns   56       52          58          52
comparator falling decision, ns  34       35          38          32
replica trip code                24       7           7           22
===============================  =======  ==========  ==========  ===========

The smallest margins sit where the crossings were aimed. The ``cmos_to_cml``
swing is lowest at ss_bcs_hot (239 mV), and the ``cml_latch`` tail has its
least V_DS at the cold crossings (0.424 V), near the 0.422 V that the latch
notes give for ss models at 2.375 V and -20 C. The ``mux4_cmos`` hold margin
is lowest at ff_wcs_cold (233 ps), above the 190 ps of the locked ff corner.
The ``pullup`` and ``replica`` codes come to 6 and 7 at the bcs corners,
inside the low end of the range by that many codes.

4. Failures
-----------

No block failed at a crossing in the final run, so nothing is listed for
the owners.

One run before the final one failed. With ``ser2`` as it stood at commit
70a2b66, with reset paths, ``cmos_to_cml_tb`` found no operating point at
ff_hot_low and ss_bcs_hot (time step too small at a clock follower of
``ser2``). ``ser2`` without reset paths (commit 232f886) converges at both.

Before the converter repair described in the clocking notes, section 4.5,
``cmos_to_cml`` gave 210 mV of swing at ss_bcs_hot. That is inside the
200 to 400 mV of the CML inputs, but with 10 mV to spare. The wider pair and
larger loads raised it to 239 mV.

5. Running
----------

``make corners`` runs ``scripts/corners.tcl``, which runs each deck through
``scripts/bench.tcl`` at each crossing, two ngspice processes at a time. It
writes ``results.txt`` (verdicts and the judged figures) and ``figures.txt``
(every printed figure) in ``build/corners/run`` and exits non-zero when a
deck fails to run. ``-blocks``, ``-corners`` and ``-out`` select a part of
the run, and ``-commit`` names the commit when the tree is an export without
its repository. The drawn driver's testbenches (section 7) need the
extracted core from ``make extract``, and ``-netlist`` names another copy.

The lane (``bench/lane.tcl``) runs at each crossing on the drawn driver's
extracted core, which the script passes to it with ``--driver-core``. The
lane takes that core in its own deck, in the part decks of its operating
point, in the model run and in the calibration, as it takes the sign-off
netlist in CI. It is judged on the rows that sign-off holds at every
corner, which are at least 127 compared bits, no bit error, an eye of at
least 200 mV and 0.65 UI, at most 20 ns of latency, at most 20 % of model
error and no HBT warning. Its operating point must come from an ``.op``
method, so a run whose ``operating_points.txt`` names the transient
fallback, or names none, misses. ``tests/test_corners.py`` holds these
verdicts. ``tclsh scripts/corners.tcl -corners "ss_cold ff_hot_low"
-blocks lane -jobs 2 -out DIR`` runs the lane alone.
Its operating point at the hot crossings is the subject of section 10, and
its results with the extracted core are in section 10.2.2.

Not run at the crossings: the composites, mismatch, the other
decks of each block and the high supplies. The largest
HBT V_CE comes at 2.625 V and -20 C, which the locked ff corner covers with
bcs HBTs. ``output_stage_dc`` sweeps 2.375 and 2.625 V at -20 and 105 C on
the models of each corner, so only that block saw 2.625 V with wcs HBTs.
``cml_latch_tb`` repeats its run at 2.375 V and -20 C, and the table keeps
the run at the corner.

6. Results at commit 062ff79
----------------------------

The block testbenches were run again after the driver core was drawn and
extracted (run ``build/sweeps/corners_062ff79`` of ``scripts/corners.tcl``
on an export of commit 062ff79, one process, schematic, 3320 CPU s and
56 minutes of wall time). The verdicts are in the following table, with the
same meaning as in section 3. No run printed a safe-operating-area warning.

==============  =======  ==========  ==========  ===========
Block           ss_cold  ff_hot_low  ss_bcs_hot  ff_wcs_cold
==============  =======  ==========  ==========  ===========
clock_receiver  pass     pass        pass        pass
cml_to_cmos     pass     pass        pass        pass
cmos_divider    pass     pass        pass        pass
mux4_cmos       pass     pass        pass        pass
cmos_to_cml     pass     pass        pass        pass
cml_latch       ran      ran         ran         ran
cml_divider     pass     pass        pass        pass
ser2            pass     pass        pass        pass
mux2_halfrate   pass     pass        pass        pass
bias            ran      ran         ran         ran
predriver       failed   failed      failed      failed
output_stage    ran      ran         ran         ran
pullup          pass     pass        pass        pass
level_shifter   ran      ran         ran         ran
esd             ran      ran         ran         ran
comparator      pass     pass        pass        pass
replica         pass     pass        pass        pass
==============  =======  ==========  ==========  ===========

Every figure of the blocks that ran is the one given in the table of
section 3, to the digits shown there, so those blocks did not change
between the two commits.

``driver_tran`` failed at every crossing. Its control section probes the
predriver as ``xdrv.xpre`` and the output-stage inputs as ``xdrv.op`` and
``xdrv.on``, but the driver composite now holds them inside the drawn core
instance (``xdrv.xcore.xpre``, ``xdrv.xcore.op``, ``xdrv.xcore.on``). The
vectors do not exist, ngspice prints an error for each load share, and the
load shares come out empty. The transition figures before them are still
printed (``tran_ratio_code15_db`` 1.70 dB at ss_cold). A copy of the deck
with the probes renamed, kept outside the tree, ran at every corner
without an error line or a safe-operating-area warning (schematic,
``scripts/bench.tcl``). Its figures are in the following table.

=====================================  =======  ==========  ==========  ===========  ======  ======  ======
Figure                                 ss_cold  ff_hot_low  ss_bcs_hot  ff_wcs_cold  tt      ss      ff
=====================================  =======  ==========  ==========  ===========  ======  ======  ======
last-stage load share, code 15, %      19.5     21.2        20.6        20.2         22.9    29.8    15.8
last-stage load share, code 0, %       16.9     24.8        23.4        18.7         26.0    31.5    21.2
code 15 transition ratio, dB           1.70     1.88        1.76        1.75         1.85    2.95    1.44
=====================================  =======  ==========  ==========  ===========  ======  ======  ======

With the probes repaired, ``predriver`` would miss its criterion of 20 % at
ss_cold (19.5 %), and the locked ff corner gives 15.8 %, against the 23.1 %
that the driver notes give for the schematic before the core was drawn.

7. Drawn driver at the crossings
--------------------------------

The drawn driver runs the testbenches of its own rows: ``rl`` (return loss
at least 10 dB), ``peaking`` (range at least 3 dB) and ``rout`` (each pad
45 to 55 ohm). For the two decks the script writes a copy with every
include made absolute and the extracted core
(``build/extracted/driver_core_reduced.spice``) in place of
``ip/driver_core.sp``. At tt the copy of ``rl`` gave 10.99 dB, the figure
that ``signoff sim`` gives with the extracted core, against 12.39 dB with
the schematic. The ``rout`` command testbench includes the schematics when
run by hand, so its figures are schematic. The extraction adds capacitance
only, so the 1 MHz resistance does not change: ``signoff sim`` with the
extracted core at ss and -20 C (the ss_cold crossing) gave 50.24 ohm at
code 23, and at ff, 105 C, 1.14 V and 2.375 V (ff_hot_low) 50.27 ohm at
code 6, both as in the table below (runs
``build/sweeps/rout_ss_at_cold_062ff79`` and
``build/sweeps/rout_ff_at_hot_low_062ff79``). The other two crossings mix
MOS and passive corners, which only the corner files hold. From commit
dd0d432 the script passes the extracted core to the ``rout`` command
testbench as well (``--driver-core``), and with it ``rout`` gave the
resistance and code of the table below at all four crossings, to the
digits shown (``tclsh scripts/corners.tcl -blocks drawn_rout -jobs 1``,
commit dd0d432, extracted, 14 s of wall time).

The figures are in the following table (run ``build/sweeps/drawn_90445dc``
of ``scripts/corners.tcl`` on an export of commit 90445dc with the core
extracted from the layout of commit 062ff79, one process, 105 s of wall
time). The locked corners are given beside the crossings for comparison. Every run
passed, and none printed a safe-operating-area warning.

===============================  =======  ==========  ==========  ===========  ======  ======  ======
Figure                           ss_cold  ff_hot_low  ss_bcs_hot  ff_wcs_cold  tt      ss      ff
===============================  =======  ==========  ==========  ===========  ======  ======  ======
return loss, worst, dB           11.64    10.33       10.37       11.65        10.99   11.64   10.36
return loss at found code, dB    11.72    10.41       10.44       11.73        11.07   11.72   10.44
code of the rl deck              23       6           7           22           14      26      5
peaking range, dB                5.27     5.65        5.12        5.77         5.48    4.12    5.54
peaking at code 15, dB           5.45     4.98        4.83        5.56         4.91    3.75    4.97
rout, padp and padn, ohm         50.24    50.27       50.53       50.56        50.32   50.30   50.54
calibration code of rout         23       6           6           21           14      26      4
===============================  =======  ==========  ==========  ===========  ======  ======  ======

The return loss is lowest where the resistors are bcs: 10.33 dB at
ff_hot_low and 10.37 dB at ss_bcs_hot, against 10.36 dB at the locked ff
corner. The margin to the 10 dB of the specification is therefore about
0.3 dB at three corners, and it is set by the bcs resistance rather than by
temperature or MOS corner. The ``rl`` deck finds its own code nearest
50 ohm, which is one above the loop's code at ss_bcs_hot, ff_wcs_cold
and ff.

8. Failures at commit 062ff79
-----------------------------

``driver_tran`` fails at all four crossings on the stale probe names
described in section 6. The deck belongs to the driver, and the failure
stays in the results until the deck is repaired. The load share at code 15
of the repaired copy is below the 20 % criterion at ss_cold and at the
locked ff corner. Nothing else failed or missed.

Not run: mismatch at the crossings, the lane and the driver's composite
benches other than ``rl``, ``peaking`` and ``rout``, the drawn driver's
``rout`` on the extracted core at ss_bcs_hot and ff_wcs_cold (the
schematic stands in, equal at DC), and the high supplies.

9. Serializer crossings
-----------------------

``make retime-corners`` runs the retime bench (clock receiver, converters,
CMOS divider and 4:1 notes, section 6) at the four crossed corners at once,
one simulation at a time for each, and writes each corner's figures to
``build/retime/CORNER.txt`` and its progress to ``build/retime/CORNER.log``.
It ran once on the bench of commit 09981e8 before its change to the search's
first shifts, with a 10 ps step, for the serializer of commit 714888f. Its
figures and failures are in the clocking notes, section 6.2: ss_bcs_hot
gave 97 ps of setup at the 8:4 capture, below the 100 ps that the locked
rows ask at tt, ss and ff, and ff_wcs_cold 275 ps of hold at the same
capture; at ss_cold the bench stopped when the copy's divider started in
the other phase, and at ff_hot_low the part deck ``clock_cml_op`` found no
operating point. A delay of the 8:4 clock that was tried for the first of
these is in section 6.3 of the clocking notes.

10. Lane at the hot crossings
-----------------------------

The lane takes its operating point inside its transient, from nodesets
merged out of the operating points of its parts (``bench/op``, built by
``bench/op/stage.tcl``). Up to commit a932780, no method found it at
ff_hot_low and ss_bcs_hot (design review, finding X1). The smallest deck
that failed is the serializer composite, ``serializer_op``. Its method at
each corner before the fix of section 10.2 is in the following
table (``tclsh bench/op/stage.tcl serializer --corner CORNER``, schematic,
commit 49eb7b4, seconds of the one-thread ngspice run).

==========  ============================================  =========
Corner      Method of ``serializer_op``                   Seconds
==========  ============================================  =========
tt          direct Newton                                 5.6
ss          true gmin stepping                            141
ss_bcs_hot  none (gmin and source stepping fail)          stopped
ff_hot_low  none (gmin and source stepping fail)          stopped
==========  ============================================  =========

The two failing runs were stopped in ngspice's transient operating point,
which the review saw end on a time step too small after 601 s.

10.1 Cause
~~~~~~~~~~

On the first Newton iteration of an operating point (ngspice's junction
initialisation) every VBIC device that is not marked ``off`` is put at
V_BE = V_crit and V_BC = -V_crit, whatever the nodesets, which hold the node
voltages only. ngspice takes V_crit from the nominal saturation current and
the thermal voltage at the simulation temperature, so for an Nx=1 device
with bcs HBTs it rises from 0.90 V at 27 C to 1.14 V at 105 C, while the
device's own saturation current rises about 6600 times. By a hand estimate
from the model card, the ideal transfer current of that start grows from
about 10 mA at 27 C to tens of amperes at 105 C, before high injection and
series resistance. With about 11 kK/W of thermal resistance the next
iterates heat the device by up to 100 K a step (ngspice limits the thermal
node to that), and the thermal node runs away until the temperature
limiting receives NaN. This matches the follower of section 10.4, which
fails direct Newton from about 80 C up. In the serializer it is the off
device of each pair (V_BE below 0.5 V at the solution) whose start does the
harm, as the runs of section 10.2 show. The pieces of the serializer with
``selft=0`` (section 10.3) still failed, so the thermal node is where the
NaN shows, and the start far above the solution is the cause.

An HBT marked ``off`` carries no current in the first two iterations, while
the nodesets still hold, and Newton then starts it from the node voltages.
This is a choice of the simulator's starting point. The circuit has no
defect here, and no ``ip`` block was changed.

The first evidence is a single ``npn13G2`` follower (300 uA, base 0.3 V under
vcc, ss_bcs_hot models, no nodesets). Direct Newton fails with NaN in the
temperature limiting and dynamic gmin stepping finds the operating point.
With the device marked ``off`` (``alter @q.xq.qnpn13g2[off]=1``) direct
Newton converges without a warning, to the same node voltages.

10.2 Off pairs started off
~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/op/stage.tcl`` marks every HBT whose V_BE in the composite's
nodesets is below 0.5 V ``off`` with an ``alter`` line ahead of the
analysis, and ``bench/lane.tcl`` does the same in the lane deck. The
conducting devices keep the usual start, because marking all of them off
breaks ff. The runs behind that choice were made on ``serializer_op``
(schematic, stage-built nodesets) and are in the following table.

=========================================  ===========  ======================================
Start of the HBTs (commit)                 Corner       Method of ``serializer_op``, seconds
=========================================  ===========  ======================================
all 266 HBTs off (d3c5741)                 tt           direct Newton, 5.3
all 266 HBTs off (d3c5741)                 ss           direct Newton, 7.1
all 266 HBTs off (d3c5741)                 ff           true gmin stepping, 40.3, serp = sern
all 266 HBTs off (d3c5741)                 ff_hot_low   direct Newton, 5.6
all 266 HBTs off (d3c5741)                 ss_bcs_hot   direct Newton, 4.9
no HBT off, same nodesets (a932780)        ff           direct Newton, 7.7
V_BE below 0.5 V off, 32 HBTs (hand deck)  ff           direct Newton, 6.9
V_BE below 0.5 V off, 94 HBTs (hand deck)  ss_bcs_hot   direct Newton, 9.2
=========================================  ===========  ======================================

With every HBT off, ff loses its direct Newton, reports the NaN itself and
leaves the output latch metastable (serp and sern both 2.467 V). The hand
decks are the stage-built decks of d3c5741 with the ``alter`` lines of
a21dabd. With all devices off, ``lane_tx_op`` converged by direct Newton at
ss_bcs_hot (17.6 s) and ff_hot_low (23.9 s). A limit of 0.7 V in place of
0.5 V (168 HBTs off at ss, 118 at ff, hand decks of a21dabd) changed
nothing: ss took true gmin stepping in 137 s with the output latch
metastable, as before the fix, and ff direct Newton in 6.8 s. The hand
decks give wall seconds of ``scripts/bench.tcl``. At the hot ss corner the
conducting devices too suffer from the start at V_crit, since only the deck
with every HBT off reached direct Newton there. Marking every HBT off above
about 80 C and the off pairs alone below it would therefore serve ss as
well, but it was not tried on the lane.

With the rule of a21dabd the composites reach their operating points as in
the following table (``tclsh bench/op/stage.tcl NAME --corner CORNER``,
schematic, commit a21dabd, seconds of the one-thread ngspice run). The
earlier figures are those of sections 10 and 10.7.

===========  =======================  =====================  =======================
Corner       ``serializer_op``        ``lane_tx_op``         ``lane_tx_op`` before
===========  =======================  =====================  =======================
tt           direct Newton, 5.1       direct Newton, 14.2    direct Newton, 16.0
ss           true gmin, 138.6         true gmin, 321.2       true gmin, 357
ff           direct Newton, 5.7       direct Newton, 16.3    direct Newton, 15.3
ss_cold      direct Newton, 5.8       direct Newton, 14.7    direct Newton, 15.4
ff_wcs_cold  direct Newton, 5.5       direct Newton, 13.8    direct Newton, 14.6
ff_hot_low   direct Newton, 6.5       direct Newton, 16.9    none
ss_bcs_hot   direct Newton, 7.3       direct Newton, 16.2    none
===========  =======================  =====================  =======================

At ss the output latch of ``serializer_op`` still comes out metastable from
gmin stepping, and the stage firms it as before. Every latch at the hot
crossings comes out firm (serp 2.077 V against sern 2.375 V at ss_bcs_hot).

10.2.1 Lane
^^^^^^^^^^^

The lane's standard settings go straight to gmin stepping above 90 C
(``noopiter``), which the fix does not help. With them the lane at both hot
crossings (schematic, commit a21dabd, ``build/lane_ss_bcs_hot`` and
``build/lane_ff_hot_low``) failed as before: dynamic gmin stepping with NaN
in the temperature limiting, true gmin and source stepping, then the
transient operating point on a time step too small, in about 4 minutes of
wall time. The reference settings try direct Newton first, and with them the
lane reached its operating point by direct Newton in 20 iterations at both
hot crossings and carried PRBS7 without an error. The figures are in the
following table (``tclsh bench/lane.tcl --corner CORNER --settings
reference``, schematic driver, commit a21dabd, one run a corner).

===============================  ==========  ==========
Figure                           ff_hot_low  ss_bcs_hot
===============================  ==========  ==========
operating point of the lane      direct      direct
seconds of the operating point   5.6         5.5
compared bits, errors            132, 0      132, 0
eye height, mV                   209.8       205.6
worst eye height, mV             200.6       198.3
eye width, UI                    0.914       0.917
latency, ns                      15.326      15.003
energy, pJ/bit                   11.45       11.11
model error, %                   8.31        6.22
CPU seconds of the bench         689.6       672.1
===============================  ==========  ==========

The reference settings stop at 25.3 ns with a 3 ps step, so these runs are
not the sign-off lane. From commit 73f623b the standard set also tries
direct Newton first at every temperature. With it the lane found its
operating point by direct Newton at every crossing and carried 256 bits of
PRBS7 without an error. The figures are in the following table (standard
settings, schematic driver, one run a corner). The hot crossings ran by
``tclsh bench/lane.tcl --corner CORNER`` on the code of commit 73f623b, and
the cold ones by ``tclsh scripts/corners.tcl -blocks lane`` at commit
58d806d, which has the same code.

===============================  ==========  ==========  =======  ===========
Figure                           ff_hot_low  ss_bcs_hot  ss_cold  ff_wcs_cold
===============================  ==========  ==========  =======  ===========
operating point of the lane      direct      direct      direct   direct
compared bits, errors            256, 0      256, 0      256, 0   256, 0
eye height, mV                   209.0       204.6       211.8    214.7
worst eye height, mV             201.2       196.6       201.4    204.7
eye width, UI                    0.913       0.915       0.876    0.870
latency, ns                      15.326      15.002      15.069   15.366
energy, pJ/bit                   11.44       11.10       11.08    11.28
model error, %                   7.96        5.77        1.87     2.95
HBT SOA warnings                 0           0           0        0
CPU seconds of the bench         518.2       510.7       784.7    786.8
===============================  ==========  ==========  =======  ===========

The lane's ``off`` lines apply at every corner, so the lane was run again
with the standard settings at the locked corners (schematic driver, commit
a21dabd, one run a corner). Its figures are in the following table.

===============================  ==========  ==========  ==========
Figure                           tt          ss          ff
===============================  ==========  ==========  ==========
operating point of the lane      direct      true gmin   direct
seconds of the operating point   5.9         131.9       5.4
compared bits, errors            256, 0      256, 0      256, 0
eye height, mV                   216.2       219.6       204.9
worst eye height, mV             205.5       206.7       199.3
eye width, UI                    0.903       0.873       0.929
model error, %                   10.39       14.80       0.91
CPU seconds of the bench         552.9       681.5       792.0
===============================  ==========  ==========  ==========

The ss lane took the same operating-point method as before, and the tt and
ff lanes kept direct Newton. No file in ``ip`` was changed, so the block
benches were not rerun. Not run after the fix: the lane at ss_cold and
ff_wcs_cold, the lane with the extracted driver at any corner, the lane at
the hot crossings with the standard settings after a change of
``hot_newton``, and sign-off.


10.2.2 Lane with the extracted driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The design review saw the lane at ss_cold give 0 errors, 207.8 mV and
0.894 UI and still exit 1 on the co-simulation's time-reversal lines
(finding V9). The lane now passes its maximum step as the limit of those
step-backs at every corner and with both settings, sets aside reversals
within it and fails on a longer or unreadable one (lane notes, section
5.10). ``make corners`` runs it on the extracted driver core (section 5).

The lane ran at the four crossings with the standard settings on the
extracted core, which ``make extract`` rebuilt identically from the layout
of the tree after the runs. ss_cold and ff_hot_low ran together
(``tclsh scripts/corners.tcl -corners "ss_cold ff_hot_low" -blocks lane
-jobs 2``), and ss_bcs_hot and ff_wcs_cold each by the same command with
``-jobs 1``, never more than two at a time (commit dd0d432, extracted, one
run a corner). The figures are
in the following table, with the eye of the schematic driver from
section 10.2.1 for comparison.

===============================  ==========  ==========  =======  ===========
Figure                           ff_hot_low  ss_bcs_hot  ss_cold  ff_wcs_cold
===============================  ==========  ==========  =======  ===========
verdict of the script            pass        miss        pass     pass
operating point of the lane      direct      direct      direct   direct
compared bits, errors            256, 0      256, 0      256, 0   256, 0
eye height, mV                   204.0       199.6       214.5    216.8
eye height, schematic, mV        209.0       204.6       211.8    214.7
worst eye height, mV             191.3       186.7       202.6    205.1
eye width, UI                    0.883       0.885       0.841    0.837
latency, ns                      15.335      15.011      15.078   15.375
energy, pJ/bit                   11.43       11.09       11.04    11.24
model error, %                   8.26        6.42        6.90     7.89
HBT SOA warnings                 0           0           0        0
co-simulation reversals          2           0           17       3
largest step-back, ps            1.19        --          2.55     2.00
calibration and peaking codes    6, 15       6, 15       23, 15   21, 15
CPU seconds of the bench         607.5       590.9       777.6    737.9
wall seconds                     619         594         789      741
===============================  ==========  ==========  =======  ===========

Every part deck of the operating point converged by ``.op`` (gmin stepping,
the reset clock part directly), and the lane itself by direct Newton. The
reversals stayed below 2.6 ps, inside the 4 ps step, and no run failed.

With the reference settings (3 ps step, 132 compared bits) the lane at
ss_cold, the corner of the finding, also passed
(``ROVEX_LANE_SETTINGS=reference tclsh scripts/corners.tcl -corners ss_cold
-blocks lane -jobs 1``, code of commit 0a6cfad, extracted). It gave 0 errors, 214.9 mV, 0.842 UI, a
worst-pattern eye of 203.0 mV, 15.078 ns, 11.05 pJ/bit and 7.08 % of model
error, by direct Newton, with 2 reversals of at most 1.26 ps and 878.4 CPU
seconds.

At ss_bcs_hot the eye is 199.6 mV, 0.4 mV below the 200 mV of the
``eye_height`` row, so the script gives a miss there. The schematic
driver gave 204.6 mV at the same corner with the same calibration and
peaking codes, so the extracted core costs 5.0 mV at ss_bcs_hot and 5.0 mV
at ff_hot_low, while the cold crossings gain 2.7 and 2.1 mV and lose about
0.035 UI of width. The worst-pattern eye at the hot crossings (186.7 and
191.3 mV) is below 200 mV as well, which no row judges. The bias detector,
the replica's start-up repair and the calibration transient were being
changed at the same time, so the lane was run again on the merged design
(code of commit 3eb26f8, extracted, two scripts of ``-jobs 2`` side by
side, four lanes at once). Each lane took its calibration code from the
transient (23, 6, 6 and 21 at ss_cold, ff_hot_low, ss_bcs_hot and
ff_wcs_cold) and gave the figures in the following table.

===============================  ==========  ==========  =======  ===========
Figure                           ff_hot_low  ss_bcs_hot  ss_cold  ff_wcs_cold
===============================  ==========  ==========  =======  ===========
verdict of the script            pass        miss        pass     pass
operating point of the lane      direct      direct      direct   direct
compared bits, errors            256, 0      256, 0      256, 0   256, 0
eye height, mV                   204.0       199.6       214.5    216.7
worst eye height, mV             191.3       186.7       202.6    205.1
eye width, UI                    0.883       0.885       0.841    0.837
latency, ns                      15.34       15.01       15.08    15.38
energy, pJ/bit                   11.43       11.10       11.04    11.24
model error, %                   8.26        6.42        6.90     7.85
HBT SOA warnings                 0           0           0        0
co-simulation reversals          2           0           19       1
CPU seconds of the bench         611.9       608.8       772.5    780.6
===============================  ==========  ==========  =======  ===========

The figures are those of commit dd0d432 within 0.1 mV, so the new bias
detector and the calibration transient moved no lane figure, and the miss
at ss_bcs_hot stands. No fix has been made for it. The script's exit status
follows only the runs that failed, so ``make corners`` exits 0 with this
miss in ``results.txt``.

The sections from 10.3 on hold the earlier attempt of the same day on the
deck without ``off`` devices.

10.3 What decides it
~~~~~~~~~~~~~~~~~~~~

The HBT corner decides it, not the resistors. The same deck at ss with the
HBTs alone set to bcs fails every method, and at ss with the resistors
alone set to bcs it converges by true gmin stepping. Without nodesets the
deck fails every method at tt as well, so the serializer's operating point
rests on its nodesets at every corner.

The serializer has no node held by junction leakage alone. A 1 Tohm shunt
from every node to ground (``rshunt``) did not change the outcome, and every
emitter node of an off pair already has its bleed. Self-heating is not the
cause either. Copies of ``cml_latch``, ``ser2`` and ``mux2_halfrate`` with
``selft=0`` on every HBT failed in the same way.

Splitting the deck shows no single faulty part. The 4:1 cells, converters
and 8:4 stages converge by dynamic gmin stepping, and the CML tree fed from
ideal sources converges by true gmin stepping with either polarity at its
inputs. The 4:1 cells, converters, 8:4 and 4:2 stages together fail. Every
held latch of these runs comes out metastable (p and n within 1 mV), as
gmin stepping leaves them.

10.4 Newton at 105 C
~~~~~~~~~~~~~~~~~~~~

Direct Newton from nodesets, which serves tt and ff, has a small basin with
the kit's ``npn13G2`` at 105 C. The single-device decks behind this are in
the following table. The follower ran on typical models at the temperature
given, the others on the ss_bcs_hot models.

==============================================  ===========================================
Deck                                            Direct Newton
==============================================  ===========================================
follower, 300 uA, no nodeset, 27 to 60 C        converges
follower, 300 uA, no nodeset, 80 to 105 C       fails (NaN in the temperature limiting)
same at 105 C, ``selft=0``                      converges
same at 105 C, emitter and thermal nodeset      converges
HBT at V_BE = 0, own substrate and thermal      fails, on typical models at 27 C too
nodes nodeset
same at V_BE = 0.4 to 0.7 V                     converges
cross-coupled pair, ideal tail, nodesets of     converges from one set, fails from
outputs, emitters and thermal nodes             a set nearer the solution
piece of ``mux2_halfrate``, every node          fails
nodeset to its own solution
==============================================  ===========================================

A complete set of nodesets therefore does not bring direct Newton at the
hot crossings, and the lane depends on the stepping methods there as at ss.

10.5 Levers that did not work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each lever in the following table was tried on ``serializer_op`` at
ss_bcs_hot, and none found an operating point by a DC method. The last row
is the stage-built deck with the nodesets of the held latches as the part
decks give them, the others the deck without nodesets or with the nodesets
named.

============================================  ======================================
Lever                                         Outcome
============================================  ======================================
100 steps of true gmin stepping               fails, source stepping fails
source stepping alone, 100 steps              fails
KLU                                           fails
``rshunt`` of 1 Tohm                          fails
``selft=0`` on every HBT                      fails
every node nodeset to the ss solution         fails
held latches left metastable (no firming)     fails
============================================  ======================================

A ``cml_tree_op`` with its inputs high on the p side, as the converters give
them with zero words, together with a firmer hold of the latches, was
reported by an earlier attempt not to fix ff_hot_low. Its runs were not
kept, and it was not repeated here.

10.6 Temperature continuation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One DC method reached the operating point. The stage-built ``serializer_op``
at ss_bcs_hot with ``dc temp 27 105 2`` in place of ``op`` converged at
every one of its 40 points in 212 s. The first point, at 27 C, came by
dynamic gmin stepping, and the latches stayed metastable to 105 C
(``serp`` and ``sern`` within 0.7 mV). It is not used, because it is no
``.op`` and because the lane finds its operating point inside a transient,
where the temperature cannot be swept.

10.7 Operating point of the slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slice alone (``lane_tx_op``, with the nodesets the lane uses) gives the
same picture as the lane. Its method at each corner is in the following
table (``tclsh bench/op/stage.tcl lane_tx --corner CORNER``, schematic,
commit f9fca4d, seconds of the one-thread ngspice run of ``lane_tx_op``).

===========  ============================  =========
Corner       Method                        Seconds
===========  ============================  =========
tt           direct Newton                 16.0
ss           true gmin stepping            357
ff           direct Newton                 15.3
ss_cold      direct Newton                 15.4
ff_wcs_cold  direct Newton                 14.6
ff_hot_low   none, stopped after 12 min    --
ss_bcs_hot   none, stopped after 8 min     --
===========  ============================  =========

At ff_hot_low gmin and source stepping had failed and the run was in the
transient operating point when it was stopped. At ss_bcs_hot gmin stepping
had failed and source stepping was running.

10.8 Lane results
~~~~~~~~~~~~~~~~~

This section holds the runs before the fix of section 10.2, kept as the
record of the failure. The lane ran at every crossing through
``scripts/corners.tcl -blocks lane``
(schematic driver, PRBS7, one run a corner, code of commit f9fca4d, or
3f0df6d for ff_wcs_cold, whose lane and part decks are the same). Its
figures are in the following table.

===============================  =======  ==========  ==========  ===========
Figure                           ss_cold  ff_hot_low  ss_bcs_hot  ff_wcs_cold
===============================  =======  ==========  ==========  ===========
operating point of the lane      direct   none        none        direct
compared bits, errors            132, 0   --          --          132, 0
eye height, mV                   213.8    --          --          216.8
worst eye height, mV             202.9    --          --          206.2
eye width, UI                    0.879    --          --          0.873
latency, ns                      15.070   --          --          15.366
energy, pJ/bit                   11.09    --          --          11.29
model error, %                   2.78     --          --          3.89
CPU seconds of the bench         1307     294 (wall)  289 (wall)  1368
===============================  =======  ==========  ==========  ===========

At the cold crossings the lane converged by direct Newton from its nodesets
and carried PRBS7 without an error. The design review gave 214.9 and
217.6 mV there with the extracted driver. At the hot crossings every part
deck converged (by gmin stepping, whose metastable latches the stage
firms), and the lane's own operating point
failed after 249 s of analysis. Dynamic and true gmin stepping reported
singular matrices at internal nodes of bleed and 4:1 cell devices and at
``xser.xconv0.t``, source stepping failed, and the transient operating
point stopped on a time step too small with every node at NaN.
``make corners`` therefore exited non-zero at ff_hot_low and ss_bcs_hot
until commit 73f623b (section 10.2.1).

The first ss_cold run failed after 1261 s. The Icarus shim reported four
time reversals within the lane's 3 ps limit, which ``bench/op/stage.tcl``
accepts, but ``scripts/bench.tcl`` fails any run with an error line, so the
lane stopped when run by hand. Sign-off runs ngspice directly and was not
affected. ``stage.tcl`` now sets that status aside when the reversals were
removed and ngspice reached its own end, and the second run passed.

Not run: the lane with the extracted driver at the crossings, and the lane
at tt, ss and ff on this branch. No file in ``ip`` was changed, so the block
benches and the ``bench/op`` decks at tt, ss and ff were not rerun.

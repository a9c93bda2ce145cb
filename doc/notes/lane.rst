Lane notes
==========

1. Bench
--------

The lane bench (``bench/lane.tcl``) builds one deck per corner from the
composites ``lane_tx``, ``clock_chain``, ``serializer`` and ``driver``, the
6 dB channel with its pads and far-end termination, and the launch logic. It
runs as ``tclsh bench/lane.tcl`` under sign-off and as
``tclsh bench/lane.tcl --corner CORNER`` by hand, with the run folder in
``build/lane/CORNER``.

The run has these steps, all at the corner of the run:

1. ``bench/model.tcl`` runs in the subfolder ``model`` and gives the peaking
   code (the model's best for the 6 dB channel) and the eye it expects for the
   lane's PRBS7 pattern with jitter and noise off.
2. ``bench/rout.tcl`` runs in the subfolder ``calibration``, where the RTL
   sequencer searches on the replica's comparator decisions, and gives the
   calibration code.
3. ``scripts/rtl_words.tcl`` runs the RTL in Icarus in PRBS7 mode and writes
   the launch words and the logic's share of the latency.
4. A short deck measures the kit flip-flop (``sg13g2_dfrbp_1``) and buffer
   (``sg13g2_buf_1``) delays into 20 fF.
5. The operating points of the lane's parts are computed (section 2).
6. The lane deck runs 36.1 ns with KLU and a 4 ps maximum step under the
   standard settings (section 4.1).
7. ``model/rovex/measure.py`` compares the bits and prints the figures.

The 32 launch flip-flops are one Icarus module (``bench/lane_launch.v``,
``d_cosim``) clocked through an ``adc_bridge`` from the last buffer of the
clock-tree stand-in. Each bit leaves through a ``dac_bridge`` with 50 ps
edges and one ``sg13g2_buf_1``, so the slice sees a kit cell's edges and
source impedance. The module's delay is the kit flip-flop's clock to output
less the buffer's and half the bridge edge, 97 ps at tt. The clock-tree
stand-in is kept as it was (seven ``sg13g2_buf_4`` in a row on the slice's
own ``ck312`` and four leaf buffers, each loaded with 36 fF for 100 um of wire
and eight clock pins).

The calibration code comes from the rout bench at the corner (14 at tt,
26 at ss and 4 at ff in the CI run). The runs of section 3 still used the
codes that ``pullup_dc`` finds for 50 ohm (14, 26 and 5), which differ at ff.

The printed figures are in the following table.

===================  ======================================================
Figure               Definition
===================  ======================================================
errors, bits         far-end bits at the best sampling phase against PRBS7,
                     from 10.4 ns to the end of the run
eye_height_mv        lowest sampled 1 less highest sampled 0 at that phase
eye_width_ui         phases with every bit on its side of zero
worst_eye_height_mv  eye of the worst pattern from the fitted single-bit
                     response (section 1.1)
pulse_fit_rms_mv     RMS error of that fit
pre_cursor_mv        fitted cursor at -1 UI
main_cursor_mv       fitted main cursor
largest_post_cursor  post-cursor of largest magnitude (``_mv``) and its
                     position (``_ui``)
energy_pj_per_bit    power of the slice's VCC and VDD over whole word cycles
                     from 10.4 ns, clocks included, bench logic excluded
soa_events           HBT SOA warnings in the lane log (``.option warn=1``)
latency_ns           logic share from the RTL plus the analog share
model_error_pct      model pattern eye against the lane eye height
cpu_seconds          CPU time of every simulation of the run, the model's
                     included
===================  ======================================================

The analog share of the latency runs from the rising ``ck312`` crossing at
the slice that launches a word to the zero crossing of the pad voltage
(``txp - txn``) where that word's first bit starts. ``ck312`` is the root of
the launch clock tree, so the tree and the launch flip-flop are inside it.
Every transition of the pad record gives the start of bit 0 of the stream,
and their median is taken.

1.1 Worst-pattern eye
~~~~~~~~~~~~~~~~~~~~~

The compared bits of PRBS7 need not hold the pattern that closes the
eye most, so the lane also gives the eye of the worst pattern, from a
single-bit response fitted to its own far-end record. At the sampling phase
of ``eye_height_mv``, the far-end sample :math:`y_k` of compared bit k is
fitted by linear least squares against the sent bits as

.. math::

   y_k = d + \sum_{j=-2}^{14} h_j\, s_{k-j}

where :math:`s = +1` for a sent 1 and -1 for a sent 0, d is an offset and
:math:`h_j` are the cursors, half the far-end response to a single 1 bit.
The 14 post-cursors reach 1.4 ns, well past the reflection between the
transmit pads and the far end. The worst-pattern eye is

.. math::

   H_{worst} = 2 \left( h_0 - \sum_{j \ne 0} |h_j| \right)

which is the lowest 1 less the highest 0 when every other cursor takes the
sign that closes the eye, the definition of ``eye_height_mv`` applied to
every 17-bit pattern. The fit error is not included in it.

The fit fails the run (``measure.py`` exits 1) in the cases of the following
table.

======================  =====================================================
Case                    Rule
======================  =====================================================
too few bits            fewer than 72 compared bits, four for each of the
                        18 unknowns, whose 16 neighbours are all in the sent
                        words
undetermined cursors    fit matrix of less than full rank
main cursor             :math:`h_0` not positive
fit error               RMS residual above 5 % of :math:`h_0`
record                  far-end record or sent words missing or unreadable
======================  =====================================================

The figure was checked at ss on the lane with the extracted driver core and
every other block from its schematic with estimated wire loads, at commit
1482b0d. ``make lane CORNER=ss`` ran the model, the calibration and the
parts' operating points and wrote the lane deck, but ``signoff sim`` stopped
the bench at its 45-minute limit in the transient, after about 21 minutes of
gmin stepping for the operating point. The deck it wrote was then run alone
by ngspice in a copy of its run folder, with the start-up file of
``scripts/bench.tcl``, and ``measure.py`` was run on its records with the
bench's arguments. That deck took 2609 CPU s, about 1250 s for the operating
point and 1354 s of transient, against 947 s in the schematic runs of
section 3. The figures are in the following table.

==========================  ==============
Figure                      ss
==========================  ==============
bit errors                  0 in 132
PRBS7 eye height            206.5 mV
worst-pattern eye height    195.0 mV
fit error                   2.21 mV RMS
offset                      -0.50 mV
pre-cursor (-1 UI)          2.73 mV     5.15 mV     3.03 mV
main cursor                 120.49 mV   122.45 mV   116.26 mV
largest post-cursor         7.31 mV     7.19 mV     6.53 mV
==========================  ==============

The cursor at -2 UI is 0.04 mV and the one at +2 UI the only negative one
(-0.95 mV). From +3 to +14 UI every post-cursor is positive and together they
come to 10.4 mV, with the reflection between the two ends of the channel at
+4 UI (2.46 mV). The PRBS7 pattern therefore hides 11.5 mV of the eye.

The design review (Review of the built slice, finding V8) gave 196.2 mV from
its own 17-tap fit with 2.1 mV RMS error, on an ss record whose PRBS7 eye was
also 206.5 mV. The 1.2 mV between the two is of the size that the split of
the taps moves the figure: one to four pre-cursors with 12 to 16
post-cursors give 194.5 to 195.6 mV on the same samples. Each cursor carries
about 0.2 mV of fit uncertainty (the RMS error over the square root of the
132 bits), which the sum of magnitudes counts against the eye. The lane was
not run at tt or ff for this figure.

The lane at every corner, with the 4:1 cell's select flip-flops, is in the
following table (CI run of commit b7bf0cf,
extracted driver at code 15).

==========================  ==========  ==========  ==========
Figure                      tt          ss          ff
==========================  ==========  ==========  ==========
bit errors                  0 in 132    0 in 132    0 in 132
PRBS7 eye height            213.0 mV    208.2 mV    201.6 mV
worst-pattern eye height    198.7 mV    196.0 mV    192.0 mV
fit error, RMS              5.04 mV     3.88 mV     4.58 mV
pre-cursor (-1 UI)          2.73 mV     5.15 mV     3.03 mV
main cursor                 120.49 mV   122.45 mV   116.26 mV
largest post-cursor         7.31 mV     7.19 mV     6.53 mV
at                          +1 UI       +1 UI       +1 UI
==========================  ==========  ==========  ==========

The worst pattern costs 9.6 to 14.3 mV of the PRBS7 eye; at ff it leaves
192.0 mV against the PRBS7 eye's 201.6 mV.

2. Operating point
------------------

The lane starts from its DC operating point at every corner, with no
``uic``, quiet start or supply ramp. Newton from zero fails for the lane and
for every composite, although each part converges alone, so the lane's
nodeset is merged from the operating points of its parts. The parts are
decks in ``bench/op``, run in the run folder at the corner with the bias's
``vbn`` and leg voltage, the codes of the run and the serializer's output
levels. They are listed in the following table.

==================  ==========================================================
Deck                Part
==================  ==========================================================
``bias_op``         bias with the 1:20 leg copy at the calibration code
``clock_cml_op``    clock receiver and both CML dividers, reset from sources
``clock_reset_op``  reset inverter and its ``cmos_to_cml``
``clock_cmos_op``   ``cml_to_cmos`` and ``cmos_divider``
``cells_op``        eight ``mux4_cmos`` cells and eight ``cmos_to_cml``
``cml_tree_op``     four 8:4 and two 4:2 ``ser2`` and ``mux2_halfrate``
``driver_op``       driver into pads, channel and far end
==================  ==========================================================

The lane deck holds the reset, so every divider and counter takes its reset
state. The clock is held with ``ckp`` low and the words are zero, so the
latches that hold are set to the zero their inputs carry. ``bench/op/stage.tcl``
maps each part's node names onto the lane's and leaves out the nodes that KLU
refuses a nodeset on: nodes on voltage sources alone, resistor thermal
nodes, nodes inside the kit's compiled devices, and nets that only kit
resistors and capacitors reach. The HBTs' thermal and substrate nodes are
kept. It also runs the composites alone with the same nodesets
(``tclsh bench/op/stage.tcl clock_chain|serializer|lane_tx --corner CORNER``).

At tt and ff the transient's own operating point is found by Newton from
the merged nodeset. At ss (105 C) Newton under the nodesets alternates on
every emitter follower whose collector is on VCC, a numerical effect of the
HBT model above about 90 C, and ngspice's gmin stepping finds the operating
point. No corner needs the transient operating point (section 5.7).

Every HBT that the merged nodeset holds off (V_BE below 0.5 V) is marked
``off`` ahead of the analysis. ngspice otherwise starts each junction at its
critical voltage on the first Newton iteration whatever the nodesets, and
at 105 C with bcs HBTs that start runs the self-heating of the off devices
away to NaN. With the mark the lane finds its operating point by direct
Newton at the hot crossed corners too (crossed-corner notes, sections 10.1
and 10.2).

At ss and ff the CML tree alone converges only by gmin stepping, which leaves
every held latch with ``qp`` equal to ``qn``. Such pairs are put back 0.15 V
either side of their middle, low on the ``p`` side as the zero words have
it, before they go into the nodeset.

The parts' operating points took 18 s together at tt and 40 s at ss, most
of it ``cml_tree_op`` and ``cells_op``. The lane's own operating point took
7 s by Newton at tt (19 iterations), 6 s at ff (22 iterations) and 232 s by true gmin
stepping at ss, from the analysis and transient times in the run logs.

The composites alone, each from the merged nodeset of its parts, reach their
operating points as in the following table (``bench/op/stage.tcl``, Sparse).

=====================================  ==============  ==============  ==============
Composite                              tt              ss              ff
=====================================  ==============  ==============  ==============
``clock_chain``, both reset states     gmin, 4.6 s     gmin, 25.0 s    gmin, 7.5 s
``serializer``                         Newton, 6.8 s   gmin, 114 s     Newton, 7.5 s
``lane_tx`` with pads and channel      Newton, 15.9 s  gmin, 335 s     Newton, 20.7 s
=====================================  ==============  ==============  ==============

3. Runs
-------

Every figure below comes from the schematic with its estimated wire loads,
each run by ``signoff sim`` on a copy of the sign-off configuration whose
lane command is ``tclsh bench/lane.tcl`` (run folders
``build/signoff/lane_CORNER.sim.lane``). The runs are in the following table.

===========================  ============  ============  ============
Figure                       tt            ss            ff
===========================  ============  ============  ============
operating point              Newton        gmin          Newton
bit errors                   0             0             0
bits compared                132           132           132
eye height                   210.2 mV      205.4 mV      199.1 mV
eye width                    0.938 UI      0.909 UI      0.947 UI
energy                       12.00 pJ/bit  11.27 pJ/bit  12.85 pJ/bit
HBT SOA warnings             0             0             0
latency                      15.311 ns     15.071 ns     15.468 ns
peaking code (model)         15            14            15
model pattern eye height     214.4 mV      199.1 mV      214.0 mV
model error                  2.00 %        3.06 %        7.48 %
CPU, whole run               897 s         1074 s        1114 s
CPU, lane deck               771 s         947 s         1020 s
CPU per simulated bit        3.55 s        4.25 s        4.40 s
===========================  ============  ============  ============

The logic's share of the latency is 11.2 ns at every corner, so the analog
share is 4.11 ns at tt, 3.87 ns at ss and 4.27 ns at ff. It is shortest at
ss because the launch runs from ``ck312``, which leaves the CMOS divider
later there, while the bits at the pad are retimed by the faster CML
clocks. A simulated bit is
100 ps of the 25.3 ns run, and the whole run counts the model's driver runs
(79 to 104 s) and the parts' operating points. The launch tree's
insertion delay was 0.588 ns at tt.

An earlier ff run of the same bench before the held CML latches were set
firm in the nodeset gave 0 errors in 132 bits, 200.2 mV, 0.951 UI and
12.85 pJ/bit, with the model at 208.4 mV (model and bench changed between
the two runs). Every run printed "XSPICE time is behind vtime" one to a
few times, when ngspice stepped back over a time point that the launch
module had already passed. No bit error followed from it.

With the calibration code from the rout bench, the ff lane takes code 4
instead of 5 and gives 0 errors in 132 bits, 197.8 mV, 0.947 UI,
12.70 pJ/bit, a latency of 15.465 ns and a model error of 8.19 %, in
1136.5 CPU s (``signoff sim``, run folder ``build/signoff/rovex.sim.lane``).
The codes at tt and ss are unchanged.

4. Cost
-------

The schematic lane of section 3 ran at 30 CPU s per simulated ns at tt and
37 and 40 s/ns at ss and ff. Against the first lane (about 80 s/ns under
Sparse with 2 ps steps), the gain came from KLU with an explicit 3 ps
maximum step (about 47 s/ns) and from the launch logic. The 32 kit
flip-flops and their clock buffers held about 1,140 of the 2,456 lv MOS,
and the PSP model takes about 90 % of the device evaluation. The Icarus
module and 32 ``sg13g2_buf_1`` leave 128 lv MOS there, with the eleven tree
buffers kept for the insertion delay. With the model and the parts, a whole
run cost 3.55 CPU s per simulated bit at tt and 4.25 and 4.40 s at ss and
ff. The sections below take that lane further with the extracted driver.

4.1 Settings
~~~~~~~~~~~~

The lane has two sets of simulator settings, chosen by
``--settings reference|standard`` or the environment variable
``ROVEX_LANE_SETTINGS``. Sign-off runs the standard set. The reference set
is that of the last CI run before it (commit b7bf0cf), kept so that every
gain can be measured against it. Both are given in the following table.

============================  ====================  ==========================
Setting                       reference             standard
============================  ====================  ==========================
reset release                 2 ns                  0.4 ns
first compared bit            12 ns                 10.4 ns
stop                          25.3 ns               36.1 ns
simulated bits                253                   361
compared bits                 132                   256
maximum step                  3 ps                  4 ps
reltol                        1e-3                  5e-3
vntol                         1 uV                  100 uV
abstol                        1 pA                  1 nA
chgtol, trtol                 1e-14, 7              1e-14, 7
5 GHz clock                   pulse source          B source, same trapezoid
operating point               direct Newton first   direct Newton first
============================  ====================  ==========================

The 256 compared bits hold every seven-bit pattern of PRBS7 twice, and the
stop lies 10.8 ns beyond the reference's. The first compared bit stays 10 ns
after the release. Stream bit 0 reaches the far end about 8.4 ns after the
release, and the first compared bit is stream bit 16, so that the 14
post-cursors of the fitted response (section 1.1) see PRBS7 and not the
zeros of the reset. Starting two bits earlier would save 0.2 ns of 36.1 and
was not done.

The clock as a ``pulse`` source sets four breakpoints in every 200 ps
period, and ngspice cuts a step at each. The B source gives the same
trapezoid as a function of ``time`` and sets none.

ngspice reduces trtol to 1 in a deck with XSPICE devices ("Reducing trtol
to 1 for xspice 'A' devices"), so trtol has no effect on the lane.

4.2 Benchmark
~~~~~~~~~~~~~

``make lane-cost`` (``scripts/lane_cost.tcl``) runs the lane at tt with
both sets side by side, each through ``signoff sim`` with the extracted
driver in its own folder under ``build/lane_cost``, one ngspice process
each. ``model/rovex/lane_cost.py`` then measures both records. The two runs
compare different windows, so the figures are measured twice: over the
bits both runs share (from 10 ns to 23.3 ns after the release, the same 132
stream bits in both) and over each run's own bits. A faster setting counts
only where the shared bits keep zero errors and every figure within 1 mV,
0.01 UI, 0.1 pJ/bit and 1 ps of the reference. The script prints
``within_limits`` and exits non-zero otherwise.

The run at commit 50162d1 gave the following table (run folders
``build/lane_cost/final``, extracted driver, tt).

==========================  ===========  ===========  ===========  ========
Figure                      reference    standard     difference   limit
==========================  ===========  ===========  ===========  ========
CPU, whole run              688.5 s      587.4 s
simulated bits              253          361
compared bits               132          256
CPU per compared bit        5.22 s       2.29 s       ratio 2.27
errors, shared bits         0 in 132     0 in 132     0            0
eye height, shared bits     213.0 mV     213.1 mV     +0.1 mV      1 mV
eye width, shared bits      0.875 UI     0.874 UI     -0.001 UI    0.01 UI
worst-pattern eye, shared   198.7 mV     198.4 mV     -0.3 mV      1 mV
energy, shared bits         12.01 pJ     12.01 pJ     0.00 pJ      0.1 pJ
latency, shared bits        15.2976 ns   15.2974 ns   -0.2 ps      1 ps
errors, own bits            0 in 132     0 in 256     0
eye height, own bits        213.0 mV     212.8 mV     -0.2 mV
eye width, own bits         0.875 UI     0.874 UI     -0.001 UI
worst-pattern eye, own      198.7 mV     198.4 mV     -0.3 mV
energy, own bits            12.01 pJ     12.00 pJ     -0.01 pJ
latency, own bits           15.2976 ns   15.2970 ns   -0.6 ps
==========================  ===========  ===========  ===========  ========

The shared bits are stream bits 16 to 147 in both runs. Energy is per bit.
The run was started as ``tclsh scripts/lane_cost.tcl --corner tt --out
build/lane_cost/final``, the command of ``make lane-cost`` without its
extraction step, on the extracted netlist already built. Both runs are
deterministic: the first reference run (``build/lane_cost/round1``) gave the
same figures to the last digit in 662.3 CPU s against 688.5 s here, which is
the spread of CPU time on the shared cores. ``make lane-cost`` itself, run
at commit 24c59fb with its extraction step (run folders
``build/lane_cost``), gave the same figures again in 658.7 and 565.9 CPU s,
4.99 and 2.21 s a compared bit, a ratio of 2.26.

4.3 Where the time goes
~~~~~~~~~~~~~~~~~~~~~~~

The figures of ngspice's statistics (``rusage all`` at the end of every
lane deck) for the final runs are in the following table. CPU seconds are
the analysis times of the lane deck, and the whole run adds the model, the
calibration, the parts' operating points and the launch delay deck.

==========================  ============  ============  ============  ============
Figure                      tt reference  tt            ss            ff
==========================  ============  ============  ============  ============
operating point             Newton        Newton        true gmin     Newton
operating point iterations  16            14            2,535         19
operating point CPU         5.6 s         5.0 s         164.9 s       5.6 s
transient iterations        39,248        33,717        31,813        42,083
time points                 10,980        9,117         9,118         9,111
rejected time points        602           10            6             9
iterations a time point     3.57          3.70          3.49          4.62
device load an iteration    14.0 ms       13.7 ms       14.1 ms       15.3 ms
device load, of transient   84 %          84 %          84 %          85 %
factor and solve            9 %           9 %           9 %           9 %
transient CPU               651.2 s       550.0 s       534.9 s       760.9 s
lane deck CPU               656.8 s       555.0 s       699.7 s       766.5 s
whole run CPU               688.5 s       587.4 s       755.9 s       809.9 s
compared bits               132           256           256           256
CPU per compared bit        5.22 s        2.29 s        2.95 s        3.16 s
==========================  ============  ============  ============  ============

The deck holds 2,233 PSP instances (lv and hv MOS), 390 VBIC HBTs, 393
``r3_cmc`` resistors, 1,606 resistors, 2,224 capacitors and 400 inductors
(``inventory`` on the standard deck at tt). Device load is 84 to 85 % of
the transient, matrix factor and solve 9 %. The maximum step sets the step
almost everywhere: at tt the 36.1 ns took 9,117 time points, 3.9 ps on
average, with 10 rejected. Each time point takes 3.7 Newton iterations at
tt. No node was found that forces a smaller step, since the step
seldom falls below the maximum, and ngspice does not name the node that
limits a step in batch mode.

4.4 Levers
~~~~~~~~~~

Each lever was first tried on the standard deck of the first standard run
at tt (``build/lane_cost/round1/standard``, extracted driver, reltol 2e-3,
vntol 10 uV, abstol 10 pA), run alone by ngspice from its operating point
to 5 ns with one setting changed. Newton iterations and time points do not
depend on the load of the machine, while CPU seconds of identical decks
differed by up to 20 % between runs on the shared cores (the trtol run
below has the same iterations as the baseline and took 96 s against 80 s).
The results are in the following table.

=======================================  ==========  ================  ==========
Setting against the baseline             Iterations  Time points       Analysis
                                                     (rejected)
=======================================  ==========  ================  ==========
baseline                                 5,063       1,278 (3)         80.2 s
reference tolerances                     6,537       1,661 (256)       103.1 s
clock as a pulse source                  5,772       1,570 (3)         89.8 s
Sparse in place of KLU                   5,063       1,278 (3)         105.6 s
gear in place of trap                    5,881       1,539 (179)       92.4 s
reltol 5e-3                              4,874       1,271 (1)         74.8 s
vntol 100 uV, abstol 1 nA                4,778       1,278 (3)         78.7 s
trtol 20                                 5,063       1,278 (3)         96.3 s
bypass                                   5,063       1,278 (3)         72.9 s
maximum step 6 ps                        4,841       1,167 (170)       73.2 s
maximum step 8 ps                        4,938       1,195 (217)       74.8 s
maximum step 20 ps                       4,937       1,196 (217)       71.6 s
6 ps, reltol 5e-3, vntol 100 uV,         3,572       855 (1)           50.4 s
abstol 1 nA
=======================================  ==========  ================  ==========

KLU against Sparse, trap against gear, the B-source clock and the looser
tolerances each save iterations or factor time, and all are in the
standard set. trtol and bypass change nothing: trtol is held at 1 (section
4.1) and the PSP, VBIC and ``r3_cmc`` models are compiled OSDI devices,
which ngspice does not bypass. Above about 5 ps the truncation error limits
the step under reltol 2e-3, so the maximum step buys little there.

The promising levers were then run as whole lanes at tt through
``signoff sim`` with the extracted driver, each measured by
``lane_cost.py`` against the reference run of ``build/lane_cost/round1``
(run folders ``build/trial``). The shared-bit differences are in the
following table.

=================================  ==========  ========  =======  =========  =========  ============
Standard set with                  Iterations  CPU, run  Eye, mV  Width, UI  Worst, mV  Result
=================================  ==========  ========  =======  =========  =========  ============
reltol 2e-3, vntol 10 uV,          37,841      621.0 s   +0.2     -0.002     -0.2       passes
abstol 10 pA (first standard)
maximum step 5 ps                  36,077      592.4 s   -0.6     -0.001     -0.9       at the limit
maximum step 5 ps, reltol 5e-3     31,050      504.4 s   -0.7     -0.003     -1.2       fails
reltol 5e-3                        35,445      609.0 s   +0.1     -0.001     -0.3       passes
reltol 5e-3, vntol 100 uV,         33,717      576.5 s   +0.1     -0.001     -0.3       taken
abstol 1 nA
maximum step 4.5 ps                31,299      535.5 s   -0.4     -0.002     -0.7       not taken
=================================  ==========  ========  =======  =========  =========  ============

The last row has the tolerances of the standard set. Every trial kept zero
errors and its energy and latency within 0.01 pJ/bit and 0.3 ps. The
maximum step is the lever with the largest effect on the eye: 5 ps costs
0.9 mV of the worst-pattern eye and, with reltol 5e-3, 1.2 mV, beyond the
limit. At 4.5 ps the lane cost 2.09 CPU s a compared bit at tt, but the step
alone used 0.7 mV of the 1 mV allowed at the one corner that
``make lane-cost`` checks, so the step stays at 4 ps.

The launch stand-in (32 ``sg13g2_buf_1`` and nine ``sg13g2_buf_4``) holds
164 of the 2,233 PSP instances. The 5 ns probe with the 32 buffers replaced
by 100 ohm took 5,062 iterations against 5,063, and its CPU time (80.9 s of
load) was within the spread of the baseline run beside it (73.8 s), so the
buffers stay and keep the kit cell's edges and source impedance.

The operating point at ss takes true gmin stepping after dynamic gmin
stepping fails. On the ss deck of the first standard run at ss
(``build/trial/ss_v1``, reltol 2e-3), direct Newton first, as in the
reference set, took 2,526 iterations and 248 s to the operating point, and
skipping it (``noopiter``) 2,386 iterations and 171 s. The standard set
skipped it above 90 C until the off pairs were started off, and was then
given direct Newton first again, because the hot crossed corners find
their operating point only by Newton. Classical gmin
stepping in ten steps (``gminsteps=10``) in place of the dynamic one failed,
and so did the source stepping and the transient operating point after it
("timestep too small", 261 s in all). Source stepping without gmin stepping
(``gminsteps=0``) failed in the same way (129 s). The lane therefore keeps
ngspice's default gmin stepping.

4.5 Corners
~~~~~~~~~~~

With the standard set, the lane gave the figures of the following table
(commit 50162d1, extracted driver; tt from the ``make lane-cost`` run
of section 4.2, ss and ff from ``signoff sim`` in ``build/final``).

==========================  ============  ============  ============
Figure                      tt            ss            ff
==========================  ============  ============  ============
bit errors                  0 in 256      0 in 256      0 in 256
PRBS7 eye height            212.8 mV      207.3 mV      201.3 mV
worst-pattern eye height    198.4 mV      196.0 mV      191.6 mV
eye width                   0.874 UI      0.829 UI      0.912 UI
energy                      12.00 pJ/bit  11.28 pJ/bit  12.69 pJ/bit
latency                     15.297 ns     15.051 ns     15.454 ns
HBT SOA warnings            0             0             0
model error                 11.67 %       16.65 %       1.55 %
co-simulation reversals     9             0             3
CPU, whole run              587.4 s       755.9 s       809.9 s
CPU per compared bit        2.29 s        2.95 s        3.16 s
==========================  ============  ============  ============

Only tt was run with both sets. At ss and ff the eyes lie within 0.9 mV,
0.001 UI and 0.4 mV (worst pattern) of the CI run of commit b7bf0cf over
its 132 bits, with the energy within 0.01 pJ/bit and the latency equal to
the README's two decimals.

The goal of 2 CPU s a compared bit is not reached at any corner. Against
the reference set the cost a compared bit fell by a factor of 2.27 at tt,
most of it from the 124 more compared bits for 10.8 ns more of simulation,
and the rest from the settings: 14 % fewer iterations than the reference
over 1.4 times the simulated time. What is left is device load at 13.7 to
15.3 ms a Newton iteration, 84 % of the transient, at 3.5 to 4.6 iterations
a time point, with the step held at 4 ps by the eye. No setting tried here
lowers the PSP evaluation, and the slice keeps every block on transistors.
At ss the operating point adds 165 s (0.64 s a compared bit), and at ff
the cold corner needs 25 % more iterations a time point than tt.

CI was not run with the standard set, so its time is not known from a
run.

5. Design failures
------------------

5.1 Instance name clash
~~~~~~~~~~~~~~~~~~~~~~~

The first serializer named its 4:1 cells ``xmux0`` to ``xmux7`` and its final
2:1 stage ``xmux2``, so ngspice stopped with "device already exists". The
cells are now ``xcell0`` to ``xcell7`` and the final stage is ``xfinal``.

5.2 Kit flip-flops dominate the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every slice block as a behavioural stand-in, 3 ns of lane took 159 s of
analysis with the 32 kit flip-flops and 1.3 s with the flip-flops left out,
at the same number of time points. In the transistor lane they were about
half the lv MOS. They are now the Icarus module with one kit buffer a bit
(section 1), and the behavioural stand-ins are no longer used by the lane.

5.3 Reset retiming
~~~~~~~~~~~~~~~~~~

The first clock chain retimed the CML reset with two ``cml_latch`` stages on
the 5 GHz clock. ``cml_divider`` samples its own reset on its own clock and
``cmos_divider`` synchronises its reset to ``ck1g25``, so the retiming stages
were removed.

5.4 No operating point for the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of the whole lane failed at tt after gmin stepping,
source stepping and the transient operating point, with every node at NaN
after the HBT temperature limiting function received NaN. One ``ser2`` with
its clock held low failed alike. The cause was the unused reset path of
``cml_latch``: the reset device, its HBT cascode with the base on VCC and a
1 uA bleed left node ``er`` on the bleed and two off junctions, where Newton
swung it by about 1.6 kV and the self-heating turned that into NaN. The
latch of ``ser2`` and ``mux2_halfrate`` now has no reset, the divider's own
latch has an hv NMOS cascode with its gate on VCC, so ``er`` always has a
channel to ``qp``, and the select pairs got emitter bleeds (CML notes).

With that fixed, the clock chain still failed as a whole at tt while each of
its parts converged, and nodesets on the chain's own clock levels did not
help. A nodeset merged from the parts' operating points made it converge, so
the lane's start was built that way (section 2). A pair whose tail gate
hangs on a current-fed diode got NaN on the first step, so the part decks
take ``vbn`` from a source at the bias's value.

The first lane without a converged operating point started from zero with
the supplies rising in 300 ps and the clock held for 400 ns while the bias
settled (``--settle 400``). It ran at ff only (0 errors in 169 bits, 183.3 mV,
1869 s of analysis) and stopped in the bias at tt and ss. That start is gone.

5.5 Launch module without ports after an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run at tt (``build/lane/tt1``) computed the operating point with a
separate ``op`` command before ``tran``. ngspice then reported
"mismatched XSPICE/co-simulator input counts: 1/0", the launch words stayed
at zero, and 64 of 132 bits were wrong with the eye closed (-3.1 mV). A small
deck showed the same with ``op`` or ``op`` and ``reset`` before ``tran``, and
none without. The lane now takes the transient's own operating point. The
warning is still printed once in every run and does no harm there, since the
words arrive (0 errors).

5.6 Output order of the co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``d_cosim`` with Icarus lists a vector port most significant bit first, and
its own ``delay`` defaults to 1 ns. A small deck with one bit set in each
word showed both, so the lane lists the module's outputs from ``d[31]`` down
and sets the delay to 0.1 ps.

5.7 Transient operating point at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ss runs set every node of the lane by ``.ic`` from the parts'
operating points and took the operating point from a 500 ns transient in
1 ns steps (``optran 0 0 0 1n 500n 0``). The transient stopped at its first
step with "timestep too small" after the HBT temperature limiting function
received NaN, under KLU and under Sparse, and again with the HBT thermal and
substrate nodes added to the ``.ic``. The devices' own internal nodes cannot
be reached by ``.ic`` ("IC on non-existent node"), and they start at zero
while the terminals sit near VCC. Newton with every node held by ``.ic``
also failed. ``lane_tx_op`` converged at ss by true gmin stepping from the
merged nodeset (334 s under Sparse), so the ss lane takes its operating
point the same way.

5.8 Reset converter and dividers at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``clock_reset_op`` held the reset converter together with both CML
dividers. At ss it found no operating point by any method, and the lane run
stopped there. The dividers' reset inputs are hv NMOS gates, so the
converter now runs alone and the dividers come from ``clock_cml_op``.

5.9 Operating point with the bias off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/op/bias_off.tcl`` holds the slice in reset with ``en`` low at
2.625 V and 1.26 V (``bias_off_op``), takes its DC operating point with
``op`` at -20 C and 105 C, and prints the highest voltage between any two
terminals of each of the 1316 sg13_lv devices of ``lane_tx``. It runs as
``tclsh bench/op/bias_off.tcl --corner CORNER`` by hand, with the run folder
in ``build/op/bias_off/CORNER``, and in ``$SIGNOFF_DIR`` under sign-off.
``--logs DIR`` reads the logs of an earlier run again without simulating.

With the bias off every tail is off, so the emitter and tail nodes of the
CML blocks hang on junction and channel leakage. The first version of the
check ran the slice alone, and ngspice found no operating point at -20 C by
Newton, gmin stepping, source stepping or the transient operating point,
while the 105 C run was still in the transient operating point when its
25-minute limit ended it. The biased parts of section 2 give no nodeset for
that state. The slice's nodeset is now merged, in the same way, from
bias-off operating points of its parts. Each part deck takes ``vbn`` from
the disabled bias and its inputs from the bias-off operating point of the
part that drives it, in the order of the following table.

=========================  ===============================================  ================================
Deck                       Part                                             Inputs from
=========================  ===============================================  ================================
``bias_off_bias``          bias with the 1:20 leg copy, ``en`` low          (none)
``bias_off_clock_reset``   reset inverter and its ``cmos_to_cml``           ``vbn``
``bias_off_clock_cml``     clock receiver and both CML dividers             ``vbn``, reset converter
``bias_off_clock_cmos``    ``cml_to_cmos`` and ``cmos_divider``             ``vbn``, ``ck1g25p/n``
``bias_off_cells``         eight ``mux4_cmos`` and eight ``cmos_to_cml``    ``vbn``, CMOS clocks
``bias_off_tree``          four 8:4, two 4:2 and the 2:1 stage              ``vbn``, CML clocks, converters
``bias_off_driver``        driver into pads, channel and far end            ``vbn``, leg, serializer output
=========================  ===============================================  ================================

The calibration replica and comparator sit beside the lane with their own
enable, so ``bias_off_calibration`` holds them with ``cal`` low, connected
as in the rout bench, at the same supplies and temperatures.

No deck uses ``uic``, a transient or added elements, and no node of the IP
was found without a DC path. The runs below are from the schematic with
estimated wire loads and the extracted driver core, run by ``signoff sim``
on a copy of the sign-off configuration with a bench ``bias_off`` whose
command is ``tclsh bench/op/bias_off.tcl`` (run folders
``build/biasoff/signoff/spec/bias_off/CORNER``). CPU seconds are the
analysis times in the logs, and the parts are summed over both
temperatures.

=========================  ==================  ==================  ==================
Run                        tt                  ss                  ff
=========================  ==================  ==================  ==================
parts, both temperatures   6800 it., 7.5 s     8274 it., 12.9 s    7488 it., 14.6 s
slice at -20 C             Newton, 13 it.,     Newton, 14 it.,     Newton, 14 it.,
                           9.3 s               10.4 s              14.8 s
slice at 105 C             true gmin, 3276     true gmin, 3328     true gmin, 2441
                           it., 429.3 s        it., 370.8 s        it., 400.2 s
whole run                  446.3 s             394.1 s             429.6 s
=========================  ==================  ==================  ==================

At 105 C Newton under the nodesets does not converge and dynamic gmin
stepping fails, as for the biased lane at ss (section 2), and true gmin
stepping finds the operating point. Runs by hand through
``scripts/bench.tcl`` before the calibration deck was added gave the same
methods and figures.

The worst lv stress of each block is in the following table. It is the
same at every corner and temperature, and it is VDD itself, between a
terminal on VDD and one on ground, so every device is within the 1.32 V
limit. Many devices of a block share that value, and the table names the
one printed at tt and 105 C. No lv terminal is above VDD, and no HBT SOA
warning was printed.

===============================  ======================================  ==========  =========
Block                            Device                                  Terminals   Voltage
===============================  ======================================  ==========  =========
bias enable and ``bias_ok``      ``xlane.xbias.xmp5``                    b-g         1.260 V
clock chain reset inverter       ``xlane.xclock.xrstn``                  g-s         1.260 V
reset ``cmos_to_cml``            ``xlane.xclock.xrstcml.xm1``            g-b         1.260 V
``cml_to_cmos``                  ``xlane.xclock.xtocmos.xb4n``           d-s         1.260 V
``cmos_divider``                 ``xlane.xclock.xcmosdiv.xsy1.xt1n``     d-b         1.260 V
``mux4_cmos``                    ``xlane.xser.xcell0.xr0.xt1p``          b-d         1.260 V
data ``cmos_to_cml``             ``xlane.xser.xconv0.xm1``               g-b         1.260 V
replica and comparator enable    ``xrep.xmip``                           s-g         1.260 V
===============================  ======================================  ==========  =========

The nodes that float with the tails off stay below VDD. The cascode sources
of ``cmos_to_cml`` (``cp``, ``cn``) sit at 0.85 to 0.99 V and the comparator
tails of ``cml_to_cmos`` (``t1``, ``t2``) at 0.93 to 1.14 V over the three
corners and both temperatures. The emitter and tail nodes of the CML
receiver, dividers and serializer float to 2.13 to 2.62 V, where only HBTs
and hv NMOS reach them.

The same decks give a weaker check for each part alone, with its inputs at
its neighbour's bias-off levels, and the script prints it beside the slice's.
It gives the same 1.260 V for every block.

Two part decks of the first version failed and were split. The whole
serializer as one deck found no operating point at tt and 105 C by gmin or
source stepping and went into the transient operating point, so it is now
the cells and the CML tree, as in section 2. The whole clock chain as one
deck failed at ff and 105 C by every method, the transient operating point
included (38293 iterations, 111 s, "timestep too small" at the receiver's
input HBT), so it is now the reset converter, the CML part and the CMOS part.
The receiver and dividers alone converge there by true gmin stepping.

5.10 Error lines that never failed a run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The scripts that run ngspice looked for error lines with ``\b``, which in a
Tcl regular expression is a backspace, not a word boundary, so an
``Error:`` line never failed a run. The pattern is now ``\y``. With it, the
ff lane of section 3 would have failed on six lines of the form
"Error: time reversal (12.785 ns -> 12.7835 ns) in Icarus Shim VPI!". The
Icarus shim of ``d_cosim`` cannot step back, so when ngspice rejects a time
step that the shim has already passed, the shim goes on from its own time
and its events can sit up to that step late. The six reversals were 1.3 to
1.6 ps, inside the lane's 3 ps maximum step, at three ``ck312`` edges, and
tt and ss had none. The lane now counts reversals up to its maximum step,
prints their number as ``cosim_reversals``, and fails on any longer one.

The limit is the maximum step of the settings in use (4 ps for the standard
set, 3 ps for the reference set) at every corner, and every other deck of
the lane has none, so a reversal there fails the run. A line of the shim that
does not read as a whole reversal, with a time that steps back, also fails
the run, as does any other message of the shim. Most reversal lines follow a
progress report of ngspice on the same line of the log, behind a carriage
return, which the bench reads as the end of a line. Run by hand,
``scripts/bench.tcl`` fails every run with an error line, so the lane sets
that status aside when the only error lines were reversals within the limit
and ngspice reached its own end. ``tests/test_cosim_reversals.py`` holds the
rule on log text.

5.11 Levers that failed
~~~~~~~~~~~~~~~~~~~~~~~

The levers of section 4.4 that did not make the lane cheaper within the
limits are kept here with their figures. A 5 ps maximum step with reltol
5e-3 took 31,050 iterations against 33,717 for the standard set but cost
1.2 mV of the worst-pattern eye, since the integration error of every step
on the far-end edges grows with the step. Gear took 16 % more iterations
than trap, and Sparse 3.2 times the factor time of KLU (17.9 s against
5.6 s in the 5 ns probe). trtol and bypass left the iterations
unchanged, since ngspice holds trtol at 1 with XSPICE devices and does not
bypass OSDI models. Classical gmin stepping and source stepping alone at ss
failed where the dynamic and true gmin stepping succeed. None of these is in the standard set.

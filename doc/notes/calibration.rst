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
limited by the bandgap start-up (schematic, ``replica_enable``). Both sides
ramp together, so a decision taken during the ramp already has its final
sign, and at code 0 the comparator output rises 5 to 33 ns after CAL. The mirror mismatch is the worst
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

The ``rout`` testbench (``bench/rout.tcl``) runs two decks. The first sweeps
the code from 0 to 31 on the replica, rext and the comparator, with 0.2 ohm
and 1 nH in ``vcc_ref``, in the rext pin and in the main VCC feed, which also
carries 50 mA for the rest of the slice. A decision is 1 where the comparator
output is above VDD/2. The sequencer search (``scripts/cal_search.tcl``) runs
on that table, and the second deck measures both pads at the found code at
1 MHz, with the output stage at its DC current and the bias copy at the same
code. Under mismatch both decks belong to one sample, so the comparator and
the replica of the table are those of that sample.

The figures at the three corners are in the following table (schematic,
``signoff sim`` on the ``rout`` command testbench).

======  =====  ===========  ===========  ===========
Corner  Code   padp         padn         CPU
======  =====  ===========  ===========  ===========
tt      14     50.32 ohm    50.32 ohm    2.0 s
ss      26     50.30 ohm    50.30 ohm    3.8 s
ff      4      50.55 ohm    50.55 ohm    2.9 s
======  =====  ===========  ===========  ===========

The ten mismatch samples at tt are in the following table (schematic, seeds
1 to 10).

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

Every sample took 1.6 to 2.3 CPU s. The same ten samples at ss found codes 25
to 28 and gave 49.56 to 50.87 ohm in 2.5 to 3.9 CPU s. An earlier run, before
a change to the bias start-up, found the same codes and gave 49.86 to
50.97 ohm at tt.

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

9. Not run
----------

The replica against a pad leg under mismatch was not separated from the
rest of the loop. The drift run has no mismatch. The comparator was not run against the sequencer's own timing,
so the wait between a code change and the sampled decision rests on the
decision times above.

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

Pull-up leg and bias
====================

1. Pull-up leg
--------------

Each pad is pulled to VCC by one ``pullup`` leg. Most of the leg is a fixed
rppd part that is never switched, and a 5-bit code adds up to 31 equal units
in parallel with it. A unit is an hv PMOS on the VCC side in series with one
rppd stripe, and bit ``cbN`` switches 2^N units. A gate at 0 V turns its units
on and a gate at VCC turns them off. The fixed part carries no switch, so it
adds no drain capacitance at the pad and does not drift with the PMOS.

The parts of the leg at scale 1 are in the following table.

=============  =================================================  ==================
Part           Devices                                            Value at tt
=============  =================================================  ==================
fixed          20 rppd stripes, w 1 um, l 4.29 um, in parallel    58.6 ohm
unit           hv PMOS w 6 um, l 0.4 um, 20 fingers, and one      4.84 kohm, of which
               rppd stripe w 0.5 um, l 7.75 um                    the PMOS is 16 %
step           one unit                                           1 % of the leg
=============  =================================================  ==================

The parameter ``scale`` divides the fixed stripe count and every switch width
and lengthens every unit stripe, so ``scale=20`` is the copy that the bias
block uses. Each switch finger is 0.3 um wide at scale 1, which is the whole
width of a copy switch, because narrow fingers conduct about 15 % more per
width than wide ones. The rppd end contacts do not follow the sheet corner, so
a lengthened stripe is given back the length of its two ends at the typical
sheet. The copy then reads within 0.25 % of 20 times the leg at every code and
corner (schematic, ``pullup_dc``, tt, ss and ff).

2. Calibration range
--------------------

The code spans the rppd spread, its temperature drift and the PMOS
on-resistance with about five codes to spare at each end. The leg resistance
at 4 mA and the code nearest 50 ohm are in the following table (schematic,
``pullup_dc``).

======  ==========  ===============  ==============  ===============  ==============
Corner  Code        Leg at code      Copy at code    Code 0           Code 31
======  ==========  ===============  ==============  ===============  ==============
tt      14          50.12 ohm        1002.8 ohm      58.61 ohm        42.62 ohm
ss      26          50.10 ohm        1004.2 ohm      64.81 ohm        48.00 ohm
ff      5           49.75 ohm        994.9 ohm       52.90 ohm        38.00 ohm
======  ==========  ===============  ==============  ===============  ==============

At its calibrated code the PMOS is 2.3 % of the leg at tt, 4.8 % at ss and
0.7 % at ff, from the switch on-resistance in the kit models (763, 1204 and
517 ohm a unit). The ss figure is above the 4 % that the architecture
(section 5) allows. The switches were sized for the total drift instead,
because the hv PMOS on-resistance rises only 1.31 to 1.38 times from -20 to
105 C in these models, not 1.8 times. The drift of a leg calibrated at one
end of the temperature range and read at the other is in the following table
(schematic, ``pullup_drift``, with the supply and process of each corner).

======  ==============  ==============  ============  ============
Corner  Code at -20 C   Code at 105 C   -20 to 105 C  105 to -20 C
======  ==============  ==============  ============  ============
tt      14              16              +2.26 %       -2.30 %
ss      23              26              +2.78 %       -2.82 %
ff      5               6               +1.68 %       -1.71 %
======  ==============  ==============  ============  ============

The drift includes the rppd temperature coefficient, which no calibration
against an off-chip reference can remove.

3. Loading at 5 GHz
-------------------

An off unit still loads the pad through its drain capacitance, which the unit
stripe isolates only in part. The leg admittance at 5 GHz against its DC value
is in the following table (schematic, ``pullup_ac``, pad at VCC - 0.2 V). The
leg as first planned has every segment switched, an always-on base of
62.5 ohm and five binary bits for 50 ohm -20 to +33 % in conductance, with
every switch 4 % of its own segment. The bench keeps that leg as the
reference (plan in the table).

======  ======  =====  ==============  =================  ==============
Corner  Leg     Code   abs Y / Y DC    Re Y / Y DC        C at 5 GHz
======  ======  =====  ==============  =================  ==============
tt      plan    13     1.236           1.223              111 fF
tt      built   14     1.035           1.030              69 fF
tt      plan    0      1.532           1.490              175 fF
tt      built   0      1.077           1.060              101 fF
tt      plan    31     1.002           1.002              23 fF
tt      built   31     1.003           1.002              29 fF
ss      plan    21     1.127           1.122              67 fF
ss      built   26     1.016           1.013              44 fF
ss      plan    0      1.576           1.537              152 fF
ss      built   0      1.096           1.077              100 fF
ss      plan    31     1.004           1.004              26 fF
ss      built   31     1.006           1.005              33 fF
ff      plan    7      1.324           1.300              159 fF
ff      built   5      1.048           1.038              90 fF
ff      plan    0      1.490           1.446              199 fF
ff      built   0      1.062           1.048              102 fF
ff      plan    31     1.001           1.001              21 fF
ff      built   31     1.001           1.001              27 fF
======  ======  =====  ==============  =================  ==============

At the calibrated code the off units now add 1.3 to 3.8 % to the real part of
the admittance at 5 GHz, against 12 to 30 % for the planned leg. The
capacitance at code 31 (27 to 33 fF) is the leg itself, mostly the rppd bodies
and the pad wire. The rest at each code comes from the off units, so the pad
capacitance that the leg takes from the driver budget is largest at ff, where
most units are off (90 fF at the calibrated code).

4. Bias
-------

The bias block forces a fixed fraction of a bandgap across the 1:20 copy of
the leg and mirrors the copy current into ``vbn``. A Brokaw core of two HBTs
(Nx 1 and 8) gives 1.046 V at tt. A follower from the core drives
the bandgap across 25 rppd unit stripes, and its collector current returns
through 12 equal stripes from VCC, so ``vrefhi`` sits 12/25 of the bandgap
(0.50 V) under VCC. A two-stage amplifier compares the copy end (``leg``) with
``vrefhi``, both moved down one V_BE by followers, and drives a wide hv NMOS
that passes the copy current into the reference. The reference is five unit
tails with 900 ohm between gate and drain. That drop holds their V_DS near
0.6 V, and every unit on ``vbn`` carries one fifth of the copy current.

The copy current is 0.5 V over 20 times the calibrated leg, so a tail of N
units carries N times 100 uA whatever the rppd corner. Opened at the pass
gate with 160 units on ``vbn``, the loop has 50 to 59 dB of gain, crosses at
2.1 to 5.6 MHz with 81 to 88 degrees of phase margin and has at least 10 dB of
gain margin (schematic, tt, ss and ff, on an open-loop copy of the netlist
that is not kept). A 3.8 pF cmim holds ``vbn``. A 50 uA, 200 ns kick into
``vbn`` moves it by 19 to 24 mV, and it is back within 1 mV 70 to 280 ns after
the kick ends without ringing (schematic, ``bias_kick``, tt, ss and ff).

``en`` low pulls ``vbn`` and the pass gate to 0 V and cuts the second stage
at its source. The bandgap runs whenever VCC is up. A start-up node ``st``
is pulled up by 400 kohm and held low by an NMOS on ``vbg``, so it is high
only while the bandgap is dead. While it is high, a PMOS pulls the core
mirror output (``p``) towards VCC and a 50 kohm path draws the mirror input
(``c2``) down. Once the bandgap runs, the pull-up carries 6 uA. ``bias_ok`` is
``en`` and two conditions: the leg drop is past 11/12 of its target, and the
core mirror output is more than 11/24 V under VCC. The second holds
``bias_ok`` low until the bandgap has headroom. A dead bandgap meets both
conditions, so ``st`` holds the first one false as well.

The results with 160 unit tails on ``vbn`` (two of 80 units) at the code
that calibrates the leg are in the following table (schematic, ``bias_tail``).

==============================  ===========  ===========  ===========
Figure                          tt           ss           ff
==============================  ===========  ===========  ===========
code                            14           26           5
tail at V_DS 0.4 V              7.69 mA      7.59 mA      7.80 mA
tail at V_DS 0.6 V              8.02 mA      8.04 mA      8.07 mA
tail at V_DS 0.76 V             8.14 mA      8.19 mA      8.19 mA
tail at V_DS 1.0 V              8.27 mA      8.33 mA      8.32 mA
vbn                             1.062 V      1.127 V      1.003 V
VCC current with the copy       0.71 mA      0.71 mA      0.73 mA
bias_ok rises at VCC            2.25 V       2.15 V       2.30 V
tail within 1 % after ramp      10.04 us     10.25 us     10.02 us
bias_ok after en rises          0.24 us      0.34 us      0.16 us
tail within 1 % after en        0.33 us      0.56 us      0.22 us
vbn with en low                 0 V          0 V          0 V
==============================  ===========  ===========  ===========

VCC ramps from 0 to its corner value in 10 us. No HBT warning was printed in
these runs. The tail at V_DS 0.6 V read 8.015, 8.039 and 8.069 mA after the
start-up change of section 5, against 8.02, 8.04 and 8.07 mA before it.
``bias_kick`` gave 21.9, 24.1 and 19.0 mV and was back within 1 mV 108, 283
and 71 ns after the kick.

The tail at V_DS 0.6 V at the crossed corners, all at 2.375 V, is in the
following table (schematic, ``bias_tail``). No HBT warning was printed.

=============  ==========================================  =====  ==========  =======
Corner         MOS, passives and HBTs, temperature         Code   Tail        Error
=============  ==========================================  =====  ==========  =======
ss_cold        ss, wcs, wcs, -20 C                         23     8.028 mA    +0.4 %
ff_hot_low     ff, bcs, bcs, 105 C                         6      7.983 mA    -0.2 %
ff_wcs_cold    ff, wcs, wcs, -20 C                         22     8.205 mA    +2.6 %
ss_bcs_hot     ss, bcs, bcs, 105 C                         7      7.886 mA    -1.4 %
=============  ==========================================  =====  ==========  =======

The tail holds 8 mA within 3 % from V_DS 0.46 to 0.83 V at every corner
(0.43 to 0.93 V at tt), which covers the output-stage tail at the three
locked corners (0.59 to 0.76 V in the architecture, section 5). It misses at
0.4 V (-3.8 % at tt, -5.2 % at ss) and at 1.0 V (+3.4 to +4.1 %). The
spread comes from the output conductance of the unit tail itself, about 7 %
from 0.4 to 1.0 V at tt and 9 % at ss, so no choice of reference V_DS can
bring both ends within 3 %. A cascode or a longer unit would.

5. Start-up
-----------

``bench/blocks/bias_startup.sp`` holds the bias, its leg copy and the real
output stage on ``vbn``, its pads on two pull-up legs and its inputs at VCC
less 0.95 V through 50 ohm. VCC and VDD rise from 0 in 10 us and again in
100 ns, with ``en`` rising with VDD. The deck runs at 2.625 V and -20 C at
every corner, since its control block overrides the corner's supplies and
temperature. It counts every time point at which an HBT of the bias or the
output stage is past vce_max or vbe_max (1.6 V), which is the number of SOA
warnings that ngspice prints with its warning limit lifted. The figures are
in the following table (schematic, ``bias_startup``, code found at 2.625 V
and -20 C, about 45 CPU s a corner).

===================================  ==========  ==========  ==========
Figure                               tt          ss          ff
===================================  ==========  ==========  ==========
code                                 13          23          5
SOA warnings, 10 us ramp             0           0           0
SOA warnings, 100 ns ramp            0           0           0
V_CE xqbl1, 10 us / 100 ns           1.06/1.23   0.87/1.06   1.22/1.31 V
V_CE xqf, 10 us / 100 ns             1.22/1.13   0.99/0.92   1.40/1.41 V
V_CE xqb, 10 us / 100 ns             1.01/1.05   0.67/0.84   1.17/1.30 V
highest V_CE, 10 us / 100 ns         1.40/1.43   1.37/1.52   1.55/1.55 V
bias_ok rises, 10 us ramp            8.57 us     8.17 us     8.77 us
VCC when bias_ok rises, 10 us ramp   2.25 V      2.14 V      2.30 V
bias_ok rises, 100 ns ramp           164 ns      200 ns      124 ns
rises of bias_ok in each run         1           1           1
tail at the end                      8.09 mA     8.08 mA     8.19 mA
===================================  ==========  ==========  ==========

The highest V_CE at ff (1.55 V) is ``xq2`` of the core at its operating
point, not a start-up peak.

6. Operating point
------------------

``bench/blocks/bias_op.sp`` holds the bias, its copy at code 14 and the output
stage with its pads, and runs ``.op`` enabled and disabled. Enabled, ngspice
finds the operating point by dynamic gmin stepping at tt, ss and ff in 0.3 to
1.4 s. Disabled, it does the same at ss and ff, and at tt the dynamic stepping
fails and the true gmin stepping finds it (0.75 s). No run needs the
transient operating point.

Direct Newton from zero fails at every corner on its first step. ngspice starts every HBT junction at its
critical voltage, about 18 mA, and the input pair of the leg regulator and
the first pair of the settled detector put that current into PMOS mirror
nodes that have no other DC path. The first solution is then kilovolts away
and the HBT temperature turns it into NaN. The bandgap core with its
followers alone converges directly. Shunts of 1 Mohm on every node did not
help, and a resistive path low enough to hold those nodes would take the
gain out of both stages, so the pairs keep their mirror loads.

With every node set to its own operating point (``.nodeset``), as the lane
does, Newton converges directly at tt (0.13 s) and ff (0.09 s). At ss
(105 C) it does not, and the transient operating point takes over. With the
same nodesets on the ss models it converges directly at 80 C and fails at
95 C. Self-heating off in every HBT and 20 kohm in the collectors of the
followers on VCC changed nothing, which fits the effect above about 90 C
that the lane found on every emitter follower with its collector on VCC.

7. Output resistance
--------------------

The first output-resistance bench, since replaced by the calibration loop
of ``bench/rout.tcl``, held one pad as the pull-up leg, the output stage at its
DC current (inputs static and balanced), the kit ESD diodes and the bias with
its copy, all at the code in parameter ``code`` (default 14, the tt code).
Its main VCC feed had 0.2 ohm and 1 nH and carried 50 mA for the slice. It
printed ``rout_ohm`` at 1 MHz, without the predriver. Its figures
at the code of each corner are in the following table (schematic).

======  =====  ===========
Corner  Code   rout_ohm
======  =====  ===========
tt      14     50.32
ss      26     50.30
ff      5      49.95
======  =====  ===========

8. Design notes
---------------

A copy built by narrowing the switches read 0.6 % low at code 31. Fingers
0.5 um wide conduct about 15 % more per width than 5 um fingers, so every
switch finger is now the width of the copy switch.

Lengthening the copy stripes left a corner error of 0.6 % because the rppd
end contacts keep their value at ss and ff. The copy adds back the length of
the two ends at the typical sheet.

The first regulator had its input pair right at the copy end, 0.5 V under
VCC. The hv PMOS loads need 1.2 to 1.5 V of V_SG, so the pair saturated and
the leg drop stopped at 0.32 V. Followers now move both inputs down one V_BE.

An hv NMOS pass device sits at V_SB of 1.1 V and needed a gate of 2.2 V at
ss, which the amplifier could not give. An HBT pass device fixed that but had
2.5 V across it while disabled, over vce_max. The pass device is now a 300 um
hv NMOS and its gate sits 0.25 to 0.3 V under VCC at ss.

With one stage the amplifier output sat 0.7 V above its mirror diode and had
to supply the pass HBT base current, which offset the leg by up to 10 mV at
ss (2 % of the tail). A second stage now takes that current.

The loop oscillated once it had two stages. The second stage had a long PMOS
with about 1.4 pF of gate, which put its pole close to the crossover, and the
``vbn`` decoupling turned the pass device into a common-source stage above a
few MHz, which raised the loop gain there by about 9 dB. A shorter
second-stage PMOS, a nulling resistor in the Miller path and 50 ohm between
the pass device and ``vbn`` fixed it.

A plain diode load in the Brokaw core put the Q2 collector 0.1 V below the
bandgap at ss. The mirror gate is now driven by a follower from that
collector.

A DC sweep started after a transient converged to a state in which every HBT
had a beta near 1 and the tail read 12 mA. The same deck without the
transient, and every transient, gave the normal state. The bias bench runs
its DC sweeps before the transient.

``bias_ok`` first rose at VCC of 2.0 V, while the bandgap still sagged for
lack of headroom and the leg loop regulated to the low reference. The second
condition on the core mirror output now holds it until VCC is 2.15 to 2.3 V.

Several HBTs went past vce_max in these runs: a comparator input with its
collector on VCC, an idle comparator input at ff, one amplifier input during
the ff ramp, a bleed transistor while disabled and a follower sink while the
leg was idle at ff. A collector diode, a diode-connected input, matched 2 uA
bleeds on the amplifier mirror, a switch in the second-stage source in place
of a pull-up on its gate, and 0.2 V collector resistors on the sinks fixed
them. Q1 and Q2 of the core and the follower on the core output got their
collector resistors from a hand check of ff before any run.

At ss the transient stopped with a time step too small at the ``en`` edges
with the default step. A 1 ns maximum step runs through, with the same
results elsewhere.

With a 100 ns supply ramp at 2.625 V and -20 C the first start-up let the
regulator run ahead of a dead bandgap. The start-up PMOS (0.3/20 um) only
conducted once VCC passed about 1.8 V, and its pull-down on the mirror gate
fought the follower that drives that gate, so the core stayed off until
about 200 ns. Meanwhile ``xq2``, ``xq3``, ``xqfp``, the sinks and the
mirror bleeds sat with their collectors near VCC and their emitters at 0 V
(1462 SOA warnings on 8 devices, up to 2.62 V, at ff), and ``bias_ok`` rose
at 68 ns with VCC at 1.79 V and fell again, because a dead bandgap leaves
both of its conditions true. The 10 us ramp was clean. The start-up now
pulls ``p`` up and draws ``c2`` down while ``st`` is high, ``st`` comes from
a resistor so that it follows VCC from 0 V, and ``st`` holds ``bias_ok``
low. Moving the pull-down to ``c2`` alone left 114 warnings on 7 devices,
and a resistor on ``st`` without the pull-up on ``p`` left 18 on 3. Without
the 50 kohm path on ``c2``, ``c2`` was coupled up to VCC as ``p`` rose and
``xq2`` reached 1.63 V at tt and 1.70 V at ss. Every corner is now clean at
both ramps (section 5).

The first runs of the start-up deck read a tail of 6.3 to 7.7 mA because
``reset`` before each ramp put the code back to 0. The deck now sets the
code after each ``reset``.

With the supplies rising in 300 ps, the start of the lane run, the bias
still exceeds vce_max (143 warnings on 11 devices, up to 2.59 V, at ff) and
``bias_ok`` rises three times, because nothing in the core can follow such a
step. No supply of the specification rises that fast.

9. Interface
------------

The ports as built follow the block interface contract and are in the
following table.

=========  =========  =========================================================
Block      Port       Level and load
=========  =========  =========================================================
pullup     pad        leg to VCC, 69 fF at 5 GHz at the tt code, 90 fF at ff
pullup     cb0..cb4   0 V on, VCC off, 13 fF a unit on and 6 fF off (cb4 has
                      16 units a leg)
bias       en         CMOS, high enables
bias       leg        end of the 1:20 copy, 0.5 V under VCC, 0.5 mA
bias       vbn        1.00 to 1.13 V, 100 uA a unit at V_DS 0.6 V, 0 V with
                      ``en`` low
bias       bias_ok    CMOS, high when enabled and settled
bias       vcc, vdd   0.71 mA at VCC with the copy, leakage at VDD
=========  =========  =========================================================

The unit current is set at V_DS near 0.6 V instead of the 0.5 V of the
contract, to center the output-stage tail. A unit at 0.5 V carries 1.5 to 2 %
less. ``bias_ok`` leads the tail's 1 % settling after ``en`` by up to 0.22 us
(ss), which the sequencer's 16 cycles of ``clk_cfg`` cover.

10. Not run
-----------

The crossed corners were run on ``bias_tail`` only. The start-up deck was run
at 2.625 V and -20 C only, so a ramp at 2.375 V or at 105 C was not run.
No mismatch sample was run, so the copy against the leg and the 12/25 ratio
are covered only by the unit stripe matching. The rout deck has no predriver,
takes its code as a parameter rather than from the sequencer on the replica,
and was not run with mismatch.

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
``en`` and two conditions, the leg loop in regulation and the core mirror in
saturation (section 4.1). A dead bandgap meets both conditions, so ``st``
holds the first one false as well.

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
VCC current with the copy       0.72 mA      0.72 mA      0.74 mA
bias_ok rises at VCC            2.27 V       2.31 V       2.25 V
tail within 1 % after ramp      10.04 us     10.25 us     10.02 us
bias_ok after en rises          0.34 us      0.52 us      0.23 us
tail within 1 % after en        0.33 us      0.56 us      0.22 us
vbn with en low                 0 V          0 V          0 V
==============================  ===========  ===========  ===========

VCC ramps from 0 to its corner value in 10 us, and ``bias_ok`` rises on the
ramp some 40 mV above its DC trip of section 4.1. No HBT warning was printed
in these runs. The table holds the detector of section 4.1 (commit 84ce950,
``tclsh scripts/bench.tcl bench/blocks/bias_tail.sp CORNER``). Against the
first detector, run the same way at commit 13f2808, the tail at every V_DS
and ``vbn`` agree to five digits, the VCC current rose by 7.4, 6.5 and
9.1 uA, and ``bias_ok`` rises with the tail's 1 % settling, where it rose
0.24, 0.34 and 0.16 us after ``en`` before. ``bias_kick`` gave 21.9,
24.1 and 19.0 mV and was back within 1 mV 108, 283 and 71 ns after the kick,
as before.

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

4.1 Settled detector
~~~~~~~~~~~~~~~~~~~~

``bias_ok`` needs two conditions besides ``en``, and each judges a part of
the bias by its own margin rather than by a fraction of VCC. The first holds
while the leg loop regulates. Its error stays small until the first
stage's output ``s1``, the gate of the second stage, reaches its floor, and
the tail then falls by 0.3 % a mV of VCC, so the drop itself gives no
warning. ``xmls``, an hv NMOS on ``s1`` against a copy of the comparator
load current, turns off as ``s1`` falls towards its floor and then holds the
condition false. This happens 10 to 30 mV of VCC before the loop lets go,
and only the ss corners get there above 2.2 V. A comparator
of the leg against ``tap``, 11/12 of the drop as before, keeps the condition
false while the leg is far off, as at start-up.

The second holds while the core mirror output (``xmp1``) is in saturation.
``xmq``, on the mirror gate at 1/14 of the mirror's W/L, feeds ``xmt``, a
follower on the same gate at half the mirror's W/L. ``xmt`` runs at about
1/7 of the mirror's current density, so ``q`` sits one of its V_SG above
``gm``, near the drain level at which ``xmp1`` leaves saturation. That edge
follows the mirror's own process and temperature, from a V_DSsat of 0.32 V
at -20 C to 0.53 V at 105 C in the kit's PSP model. The comparator has a
double emitter on the ``p`` side and trips with ``p`` about 20 mV below
``q``. A follower with the collector resistor of the ``p`` follower moves
``q`` down one V_BE. Its load is a resistor, because a sink with its base on
``vbg`` draws through the 12/25 divider and moves the leg drop. The start-up
pulls ``q`` up with ``p`` while ``st`` is high.

Both comparators are HBT pairs on followed nodes with hv PMOS diode loads.
The current of each side is mirrored to the output, one as a PMOS copy and
the other as an NMOS copy, so each comparator trips where its two sides carry
equal current and not at a fraction of its tail. A 100 kohm resistor between
the two loads carries no current at the trip and keeps the load of a cut-off
side on. Each output carries 0.2 pF against a glitch during a 100 ns supply
ramp (section 8).

The detector has no hysteresis, and the sweeps down and back up give the
same VCC to 1 mV. ``bias_ok`` only counts in BIAS, where a supply resting at
the trip would restart the count of 16 cycles and end in the time-out of
4096 cycles, which reports it.

The VCC at which ``bias_ok`` falls is in the following table (schematic,
``bench/blocks/bias_headroom.sp``, commit 84ce950). A DC sweep runs down
from the corner's VCC in 1 mV steps and back up, with the code found at the
corner's VCC and 160 units on ``vbn``. The tail is one 80-unit tail at V_DS
0.6 V, and its change is taken against the same sweep at 2.375 V. The
margin is V_SD of ``xmp1`` over its V_DSsat where ``bias_ok`` falls, and
the condition is the one that fell first. tt, ss and ff ran by hand
(``tclsh scripts/bench.tcl bench/blocks/bias_headroom.sp CORNER``), and the
deck runs each at its own temperature and again at -20 and 105 C. The
crossed corners ran in ``tclsh scripts/corners.tcl -blocks bias_headroom``,
which fails a fall above 2.30 V or a tail more than 2 % below its value at
2.375 V. The last two columns hold the first detector in the same deck, on
the ``ip/bias.sp`` of commit 13f2808.

===========  =====  =======  =========  ======  ========  =======  ========  ========
Corner       Temp.  Falls    Condition  Margin  Tail at   Tail at  First     Its tail
                                                2.375 V   fall     detector  at fall
===========  =====  =======  =========  ======  ========  =======  ========  ========
tt           27 C   2.228 V  mirror     26 mV   7.994 mA  -0.72 %  2.244 V   -0.59 %
tt           -20 C  2.209 V  mirror     21 mV   8.048 mA  -0.68 %  2.305 V   -0.18 %
tt           105 C  2.256 V  mirror     35 mV   8.021 mA  -0.75 %  2.107 V   -3.22 %
ss           105 C  2.261 V  mirror     40 mV   8.038 mA  -0.80 %  2.147 V   -17.38 %
ss           -20 C  2.253 V  leg loop   62 mV   8.028 mA  -0.45 %  2.316 V   -0.17 %
ff           -20 C  2.213 V  mirror     19 mV   8.047 mA  -0.59 %  2.299 V   -0.17 %
ff           105 C  2.260 V  mirror     31 mV   7.982 mA  -0.66 %  2.089 V   -3.45 %
ss_cold      -20 C  2.253 V  leg loop   62 mV   8.028 mA  -0.45 %  2.316 V   -0.17 %
ff_hot_low   105 C  2.260 V  mirror     30 mV   7.982 mA  -0.67 %  2.082 V   -3.60 %
ss_bcs_hot   105 C  2.281 V  mirror     40 mV   7.885 mA  -0.58 %  2.159 V   -17.82 %
ff_wcs_cold  -20 C  2.205 V  mirror     19 mV   8.204 mA  -0.76 %  2.320 V   -0.15 %
===========  =====  =======  =========  ======  ========  =======  ========  ========

The specification's minimum of 2.375 V is 94 to 170 mV above the fall, and
the tail has moved 0.45 to 0.80 % from 2.375 V where ``bias_ok`` falls. Most
of that is the bandgap and the rest the copy's PMOS switches, which move the
pad legs alike. ss at -20 C is the corner ss_cold, and ff at 105 C differs
from ff_hot_low only in VDD. At ss with -20 C the leg loop sets the fall at
2.253 V, 30 mV before its gate drive runs out at 2.22 V. The first detector
fell up to 2.320 V when cold, as the design review found (finding V5), and
at 105 C it held ``bias_ok`` high down to 2.08 to 2.16 V, where the tail was
3 to 18 % low.

With mismatch the detector still follows the mirror, but the mirror itself
moves. In 21 fixed-seed samples at tt (schematic, kit mismatch models for
MOS, HBT and rppd, seeds 1 to 21, the same deck run by hand, commit
84ce950), ``bias_ok`` rose in every sample, and its fall was 2.225 V mean
with 35 mV standard deviation at 27 C (2.138 to 2.289 V), 2.208 V with
29 mV at -20 C and 2.254 V with 46 mV at 105 C (2.140 to 2.338 V), with the
tail 0.53 to 1.07 % under its value at 2.375 V. Four samples fell above
2.30 V at 105 C, where the core mirror itself leaves saturation. The tail at
2.375 V spread by 0.21 mA (2.7 %) standard deviation in the same samples,
which is the bias's own mismatch and not the detector's.

The detector draws about 61 uA of the block's 0.72 mA at tt and 2.5 V,
7.4 uA more than the first one (``bias_tail``). Without the ``s1`` sensor,
whose copy of the load current takes about 3.4 uA, it drew 58 uA (schematic,
``.op`` at tt of a hand deck with the copy at code 14 and 160 units on
``vbn``, not kept, commit 87a176d). The comparators take 13 and 12 uA with
their output copies, the ``q`` follower 14 uA (10 uA near the trip), the
replica 1.5 uA and the ``tap`` and ``p`` followers 8.5 uA each, as before. The 200 kohm output loads of the first detector, which drew 11 uA
each while a condition held, are gone.

5. Start-up
-----------

``bench/blocks/bias_startup.sp`` holds the bias, its leg copy and the real
output stage on ``vbn``, its pads on two pull-up legs and its inputs at VCC
less 0.95 V through 50 ohm. VCC and VDD rise from 0 in 10 us and again in
100 ns, with ``en`` rising with VDD. The deck runs at -20 C with both ends of
the supply range, 2.625 V with 1.26 V and 2.375 V with 1.14 V, at every
corner, since its control block sets the supplies and the temperature after
every ``reset``. It counts every time point at which an HBT of the bias or
the output stage is past vce_max or vbe_max (1.6 V), which is the number of
SOA warnings that ngspice prints with its warning limit lifted. The figures
are in the following table (schematic, ``tclsh scripts/bench.tcl
bench/blocks/bias_startup.sp CORNER``, commit 84ce950, code found at each
supply and -20 C, about 90 CPU s a corner). The log of every run holds no
SOA warning either.

==============================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                          tt          tt          ss          ss          ff          ff
                                2.625 V     2.375 V     2.625 V     2.375 V     2.625 V     2.375 V
==============================  ==========  ==========  ==========  ==========  ==========  ==========
code                            13          14          23          23          5           5
SOA warnings, 10 us / 100 ns    0/0         0/0         0/0         0/0         0/0         0/0
V_CE xqbl1, 10 us / 100 ns      1.21/1.34   1.21/1.28   1.20/1.34   1.20/1.21   1.22/1.31   1.21/1.32
V_CE xqf, 10 us / 100 ns        0.99/1.22   0.99/1.21   1.00/1.22   1.00/1.22   0.99/1.19   0.99/1.18
V_CE xqb, 10 us / 100 ns        1.16/1.21   1.16/1.24   1.16/1.17   1.16/1.16   1.17/1.30   1.17/1.31
highest V_CE, 10 us / 100 ns    1.52/1.52   1.52/1.52   1.53/1.56   1.53/1.53   1.55/1.55   1.51/1.51
bias_ok rises, 10 us ramp       8.61 us     9.50 us     9.03 us     9.95 us     8.59 us     9.48 us
VCC when bias_ok rises          2.26 V      2.25 V      2.37 V      2.36 V      2.25 V      2.25 V
bias_ok rises, 100 ns ramp      266 ns      384 ns      351 ns      528 ns      189 ns      286 ns
rises of bias_ok in each run    1/1         1/1         1/1         1/1         1/1         1/1
tail at the end                 8.11 mA     7.95 mA     8.17 mA     7.91 mA     8.19 mA     7.97 mA
==============================  ==========  ==========  ==========  ==========  ==========  ==========

The highest V_CE at ff (1.55 V) is ``xq2`` of the core at its operating
point, not a start-up peak. ``bias_ok`` rises on the 10 us ramp about 40 mV
above its DC trip at tt and ff (section 4.1), and about 110 mV above it at
ss, where ``s1`` lags the ramp. The tail at the end is
0.15 to 0.25 mA lower at 2.375 V, mostly because the output stage's inputs,
and with them its tail's V_DS, sit 0.25 V lower.

6. Operating point
------------------

``bench/blocks/bias_op.sp`` holds the bias, its copy at code 14 and the output
stage with its pads, and runs ``.op`` enabled and disabled. Enabled, ngspice
finds the operating point by dynamic gmin stepping at tt, ss and ff in 0.3 to
1.4 s. Disabled, it does the same at ss and ff, and at tt the dynamic stepping
fails and the true gmin stepping finds it (0.75 s). No run needs the
transient operating point. With the detector of section 4.1 the methods are
the same at every corner (commit 84ce950).

The lane's composite takes the bias nodesets from the ``.op`` of
``bench/op/bias_op.sp``, so the detector's new nodes are covered without
edits. With it, ``tclsh bench/op/stage.tcl lane_tx --corner CORNER`` (commit
84ce950) converges by direct Newton at tt (16.9 s) and ff (17.7 s) and by
gmin stepping at ss (348 s), as before. The bias-off slice (``make bias-off
CORNER=CORNER``) converges by Newton at -20 C and by gmin stepping at 105 C
at tt, ss and ff, with no lv terminal above 1.26 V and no SOA event (390,
383 and 368 CPU s).
``signoff sim signoff/rovex.toml rout --corner tt --schematic`` gives
50.316 ohm at code 14, as before.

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

The first ``bias_ok`` detector held ``bias_ok`` low while ``p`` was less
than 11/24 V under VCC, a fixed fraction of the supply rather than the
mirror's own margin. Cold, where V_BE is large, it fell at 2.30 to 2.32 V
while the tail held within 0.6 % at 2.25 V (design review, finding V5).
Hot, its leg condition at 11/12 of the drop let ``bias_ok`` stay high with
the tail 3 to 18 % low. Section 4.1 replaces it.

The start-up deck set -20 C before the code search only, and its ``reset``
before each ramp put the corner's temperature back. The transients of the
first start-up table therefore ran at 27 C at tt and 105 C at ss. The deck
now sets the supplies and the temperature after every ``reset``.

In the new comparators a side that was cut off let its diode load float up,
and ``xqd`` reached 1.76 to 1.84 V of V_CE in the start-up deck at every
corner (up to 1068 points a run). Matched 2 uA HBT bleeds from ``vbg``, as
in the regulator, fixed that, but their bases and a ``q`` follower sink on
``vbg`` drew through the 12/25 divider and raised the tail by 0.05, 0.17 and
0.02 % at tt, ss and ff. A resistor between the two loads of each comparator
and a resistor load on the ``q`` follower leave the tail unchanged to five
digits.

Without the bleeds ``y`` rose to 0.53 V for about 10 ns during the 100 ns
ramp at ff while the leg was still 0.3 V off, and ``bias_ok`` rose twice.
0.2 pF on each comparator output removed the glitch.

The ``q`` follower first had its collector on VCC and reached 1.62 V of V_CE
during the 100 ns ramp at ss, because the start-up holds ``gm``, and with it
``q``, low. It now has the collector resistor of the ``p`` follower, and the
start-up pulls ``q`` up with ``p``.

The first leg condition of the new detector held while the leg drop was
within 1/96 of its target, from a ``tap`` 5.2 mV above ``vrefhi`` on a last
unit split into 2, 4, 8 and 8 stripes. In the mismatch samples of section
4.1 the regulator's own offset reached 12 mV, and two of 21 samples at tt
never raised ``bias_ok``. A check of the loop's error cannot tell an offset
from a loop that lets go, so the condition now watches the drive left in
``s1`` and keeps the 11/12 ``tap``.

The mirror trip is steep in the replica's current ratio. With ``xmq`` 1 um
wide the detector fell at 2.303 V at ss_bcs_hot, and 1.5 um wide put the
mirror's trip below the leg's at every ss corner. 1.15 um is used.

The headroom deck first swept down from 2.625 V at every corner. At
ff_wcs_cold, which the corner set holds at 2.375 V, ``xq2`` of the core then
reached 1.603 V of V_CE at 2.62 V (12 warnings). The deck now starts at the
corner's own VCC. The core itself was not changed.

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
bias       vcc, vdd   0.72 mA at VCC with the copy, leakage at VDD
=========  =========  =========================================================

The unit current is set at V_DS near 0.6 V instead of the 0.5 V of the
contract, to center the output-stage tail. A unit at 0.5 V carries 1.5 to 2 %
less. ``bias_ok`` rises 0.34, 0.52 and 0.23 us after ``en`` at tt, ss and
ff, with the tail's 1 % settling (0.33, 0.56 and 0.22 us), far inside the
4096 cycles of ``clk_cfg`` that BIAS waits. It falls when VCC drops below
2.20 to 2.29 V (section 4.1).

10. Not run
-----------

The crossed corners were run on ``bias_tail`` and ``bias_headroom`` only.
The start-up deck was run at -20 C only, so a ramp at 105 C was not run.
Mismatch was run by hand at tt only, on the headroom deck (section 4.1).
Its 2.7 % spread of the tail at 2.375 V and the four samples whose mirror
leaves saturation above 2.30 V at 105 C are the bias core's, not the
detector's, and were not followed up. The copy against the leg and the
12/25 ratio are otherwise covered only by the unit stripe matching. The
detector was not run extracted, and the bias is not drawn. The rout deck has no predriver,
takes its code as a parameter rather than from the sequencer on the replica,
and was not run with mismatch.

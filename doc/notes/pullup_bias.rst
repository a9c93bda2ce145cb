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
at its source. The bandgap runs whenever VCC is up. ``bias_ok`` is ``en`` and
two conditions: the leg drop is past 11/12 of its target, and the core mirror
output is more than 11/24 V under VCC. The second holds ``bias_ok`` low until
the bandgap has headroom.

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
VCC current with the copy       0.71 mA      0.71 mA      0.72 mA
bias_ok rises at VCC            2.25 V       2.15 V       2.30 V
tail within 1 % after ramp      10.04 us     10.25 us     10.02 us
bias_ok after en rises          0.24 us      0.34 us      0.16 us
tail within 1 % after en        0.33 us      0.56 us      0.22 us
vbn with en low                 0 V          0 V          0 V
==============================  ===========  ===========  ===========

VCC ramps from 0 to its corner value in 10 us. No HBT warning was printed in
these runs.

The tail holds 8 mA within 3 % from V_DS 0.46 to 0.83 V at every corner
(0.43 to 0.93 V at tt), which covers the output-stage tail at the three
locked corners (0.59 to 0.76 V in the architecture, section 5). It misses at
0.4 V (-3.8 % at tt, -5.2 % at ss) and at 1.0 V (+3.4 to +4.1 %). The
spread comes from the output conductance of the unit tail itself, about 7 %
from 0.4 to 1.0 V at tt and 9 % at ss, so no choice of reference V_DS can
bring both ends within 3 %. A cascode or a longer unit would.

5. Output resistance
--------------------

``bench/rout.sp`` holds one pad as the pull-up leg, the output stage at its
DC current (inputs static and balanced), the kit ESD diodes and the bias with
its copy, all at the code in parameter ``code`` (default 14, the tt code).
The main VCC feed has 0.2 ohm and 1 nH and carries 50 mA for the slice. It
prints ``rout_ohm`` at 1 MHz. The predriver is not in the deck. The figures
at the code of each corner are in the following table (schematic).

======  =====  ===========
Corner  Code   rout_ohm
======  =====  ===========
tt      14     50.32
ss      26     50.30
ff      5      49.95
======  =====  ===========

6. Design notes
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

7. Interface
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

8. Not run
----------

The crossed corners (slow and cold, fast and hot at low supply) were not run.
No mismatch sample was run, so the copy against the leg and the 12/25 ratio
are covered only by the unit stripe matching. The rout deck has no predriver,
takes its code as a parameter rather than from the sequencer on the replica,
and was not run with mismatch.

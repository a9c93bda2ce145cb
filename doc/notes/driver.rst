Driver notes
============

1. Too much peaking in the first cut
------------------------------------

The first predriver had 32, 63 and 96 fF across the base and emitter of the
load HBTs. An AC run of predriver and output stage into 25 ohm per side at tt
showed 8.4 dB of peaking at code 0 and 16.7 dB at code 15, far more than the
output pair can pass without full steering. The capacitors are now 5, 18 and
100 fF, and the range comes from an eight to one span of base resistance.

2. Peaking from the first tail
------------------------------

With split tails, the drain capacitance of the unit tails sits across the
1.7 kohm degeneration of the first stage and puts a zero near 3 GHz. That
stage alone peaked by 3 dB at code 0. A 30 fF cmim between the first-stage
outputs adds a pole at about the same frequency, and code 0 was within
0.3 dB of flat at every corner (``peaking.sp``, tt, ss and ff). With the
changes of section 10 it is 0.28, 0.32 and 0.39 dB above flat at tt, ss and
ff.

3. Output pair gain below the estimate
--------------------------------------

The output stage gave 0.65 of the gain expected from a 42 ohm degeneration.
The npn13G2 model carries an emitter resistance of 7.1 ohm at Nx=4 (28.5 ohm
at Nx=1), which adds to the degeneration of every pair. The output pair then
had 10 ohm of rppd between its emitters, which with the two emitter
resistances kept it about as linear as the 42 ohm design was meant to be. It
now has 25 ohm (section 9).

4. Range lost to base current at ss
-----------------------------------

At ss the HBT current gain falls to about 120, and the base current through a
high base resistance raised the DC gain at code 15 by 1.4 dB, which cut the
range at ss to 3.3 dB. The base resistances were halved and the capacitors
doubled, which keeps the same time constant with half the DC error.

5. Weak code switches
---------------------

An hv PMOS with its gate at 0 V has about 6 kohm um of on-resistance at tt
(8.3 kohm um at ss), so a switch that bypasses a few hundred ohm would be tens
of micrometres wide. The code therefore adds parallel branches from
the base to VCC, each an rppd in series with a PMOS at its VCC end, and every
PMOS is half of its branch at tt. The code steps drift with the PMOS over
temperature, which matters little because the code is chosen at each corner.

6. rppd contact resistance
--------------------------

A sizing script took the two rppd contacts as 35 ohm um in all, but the kit
model gives 70 ohm um (327 ohm for w=1u l=1u at tt). The load resistors came
out 12 % high until the lengths were recomputed.

7. ngspice control traps
------------------------

In ``let`` the characters ``>`` and ``<`` redirect output to a file, so
comparisons are written ``gt`` and ``lt``. An ``option temp`` given before
``reset`` is lost when the netlist is reloaded, so ``output_stage_dc`` sets it
after the reset. A measure from one AC run is gone once the next analysis
opens a new plot, so ``peaking.sp`` keeps the code 0 results in ``set``
variables. With a 2 ps maximum step, ``driver_tran`` ended some codes with a
time step too small at the stop time, at every stop time tried, so it keeps a
1 ps step.

8. Last load below 20 % at ff
-----------------------------

With most of the boost in the first two stages, the current step into the
last stage grew with the code, and at ff and code 15 its off load fell to
17 % of the stage current (``driver_tran``, ff). The last stage now carries
most of the boost in its own load, which raises the output voltage on a
transition without more current. Its capacitors are 100 fF, against 18 and
5 fF in the stages before, and the lowest share is now 22 % (``driver_tran``,
ff, code 15).

The change to single-emitter kit HBT cells for the drawing undid part of
this. ``driver_tran`` on the schematic core as drawn gives 15.8 % at ff and
code 15 (``make bench DECK=bench/blocks/driver_tran.sp CORNER=ff`` at commit
ec211c8 with its probes moved into ``xcore``), 22.9 % at tt and 29.8 % at ss,
and 19.5 % at the crossed corner ss_cold (crossed-corner notes, section 6).
The last stage therefore fell below the 20 % floor at ff and ss_cold. The
lowest share is now 23.5 % at ff and code 15 (``driver_tran`` with the sizes of section 9
and the lane's input swing, every code), and 24.9 % with the 160 fF
last-stage capacitors of section 13. The two changes were not separated,
and the crossed corners were not rerun.

9. Settled steering of the output pair
--------------------------------------

The predriver's peaking reaches the pads only while the output pair is short
of full steering at the settled level, because a transition can steer no more
than the whole tail. The settled steering is the difference of the pair's
collector currents over their sum at the end of a run of sixteen equal bits,
so 1 is the whole tail on one side. It must lie between 0.60 and 0.75 at tt,
ss and ff for every code that the model searches, which was every code from
0 to 15 for the design of this section and is codes 14 and 15 since
section 13. The sizes and figures of this section are those of commit
2308f93, and section 13 lowers the first stage's gain again.

With 7 ohm of degeneration the steering at code 15 was 0.76 at tt, 0.71 at ss
and 0.85 at ff (design review of the built slice, finding V2), and the pair
reached full steering on every transition at tt and ff. The pair's
transconductance came mostly from its own emitter resistance and 1/gm, about
27 ohm across the pair against 7 ohm of rppd, and both fall from ss (105 C,
wcs) to ff (-20 C, bcs). The predriver's DC gain does not follow them, since
every stage divides an rppd load by an rppd degeneration (0.40, 0.99 and 0.96
to 0.99 at code 0 over tt, ss and ff).

The fix is a gain set by resistor ratios. The input swing is the 250 ohm rppd
load of ``mux2_halfrate`` times its 1.2 mA tail, the predriver multiplies it by
rppd ratios, and the output pair now has 25 ohm of rppd between its emitters,
about half of its linear range. Both ends are then an rppd times a calibrated
tail current, and only the HBT half of the pair's range still moves with the
corner. The alternatives were weighed and dropped. A predriver swing that
tracks the pair would need loads whose DC impedance is mostly the HBT, which
gives up the level shift that keeps the pair's V_BC down and raises the code
error below. A DC gain that falls with the code needs switched elements and
code lines that the drawn core does not have.

The code still moves the DC gain. The load HBTs' base current flows through
the base resistance, which code 15 raises most, and at ss, where the current
gain is lowest, the steering at code 15 is about 15 % above code 0. That sets
most of the spread, and the window holds it with a few percent to spare at each
end. The other sizes follow from the window and from V_BC:

* first-stage degeneration 1.72 to 1.51 kohm (``xre1``, gain 0.40 to 0.45), which
  centres the steering;
* last-stage series rppd 93 to 112 ohm (``xrs3p``, ``xrs3n``), which lowers the
  pair's base by about 30 mV;
* cascode base resistor 660 to 395 ohm (``xrcb``), which puts the cascode base
  0.20 V (ff) to 0.25 V (ss) below VCC.

The larger degeneration needs a larger drive on a transition, and the two
level changes keep the pair's base-collector junction under 0.4 V forward.

``driver_tran`` feeds the predriver through a copy of the select stage of
``mux2_halfrate`` (its rppd loads, its 1.2 mA tail, the clock pair held on from
a follower, 30 fF of mux and wire load), with the bias stand-in of section 11,
so the input swing follows the corner as in the lane. The earlier benches fed
300 mV through 50 ohm at every corner, while the mux gives 306, 333 and 282 mV
a side at tt, ss and ff, which is why the lane steered harder than the bench at
ss (0.83 against 0.71 with the first drawing). Its figures are in the
following table, from ``make bench DECK=bench/blocks/driver_tran.sp
CORNER=X`` on the schematic at commit 2308f93. The steering rises
monotonically with the code at every corner, and the worst V_BC is at code 15.

=========================================  ==============  ==============  ==============
Figure                                     tt              ss              ff
=========================================  ==============  ==============  ==============
input swing from the select stage, mVppd   612             665             563
settled steering, code 15                  0.713           0.728           0.733
settled steering over codes 0 to 15        0.679 to 0.713  0.635 to 0.728  0.720 to 0.733
worst pair V_BC on transitions, code 15    0.342 V         0.362 V         0.317 V
transition at the pads, code 15, mVppd     415             406             394
settled level at the pads, code 15, mVppd  285             285             295
AC peaking at 5 GHz, code 15               5.01 dB         4.14 dB         4.95 dB
transition less AC peaking, code 15        -1.73 dB        -1.09 dB        -2.42 dB
lowest load share, any stage and code      24.3 %          25.7 %          23.5 %
=========================================  ==============  ==============  ==============

The lowest load share is now above the 20 % floor at every corner and code,
and the transition falls 1.1 to 2.4 dB short of the AC peaking at code 15,
against 0.7 to 4.0 dB before. Each corner's run took 686 to 792 s of analysis
time for the sixteen codes (``rusage`` in the log).

10. Far-end eye height at 8 mA
------------------------------

The specification asks for 200 mV of far-end eye at ss. The figures here come
from ``driver_prbs`` on the schematic (127 bits of PRBS7 through pads, the
6 dB channel and the 100 ohm far end) at the best peaking code. Every run
sets the tail for the specification's 8 mA, and section 11 covers the first
bias stand-in, which fell short of it.

Each change was first weighed by one ``driver_prbs`` run at ss and code 15,
on the first design and the first bias stand-in, against 191.9 mV for the
unchanged design. The results are in the following table.

=====================================================  ==========
Change                                                 Eye at ss
=====================================================  ==========
pad strap 40 fF to 20 fF                               192.5 mV
pad strap 40 fF to 1 fF                                193.1 mV
predriver-to-pair wire 10 fF to 1 fF                   192.8 mV
source edges 25 ps to 15 ps                            192.7 mV
stage 3 base resistance at code 15, 1.0 to 1.5 kohm    196.5 mV
stage 3 base resistance at code 15, 1.0 to 2.0 kohm    198.8 mV
stage 3 base resistance at code 15, 1.0 to 2.7 kohm    201.0 mV
stage 3 base resistance at code 15, 1.0 to 4.5 kohm    200.1 mV
stage 3 at 2.7 kohm, stage 2 at 2.2 kohm               202.1 mV
as above, output degeneration 10 to 7 ohm              205.0 mV
as above, output degeneration 10 to 5 ohm              205.9 mV
=====================================================  ==========

A femtofarad at the pad is worth about 0.03 mV, because the pad pole (25 ohm
and 316 fF, 8 ps) costs only 0.26 dB at 5 GHz. A femtofarad at the pair's
base is worth about 0.1 mV, and a picosecond of edge at the predriver input
about 0.09 mV. The eye was still rising by 10 mV a code at code 15, so the
peaking range, not the capacitance, held it back.

The three attempts at 8 mA are in the following table, at code 15, which was
the best code of every sweep. The figures in brackets come from the first
bias stand-in, which ran the output tail at 7.66 mA at ss and 7.76 mA at tt
(section 11), and the others from the present one.

=======  ===============================================  ==================  ==================
Attempt  Change                                           ss                  tt
=======  ===============================================  ==================  ==================
1        code sweep of the first design                   197.9 mV (191.9)    203.0 mV (197)
2        pad strap 40 fF to 20 fF                         198.2 mV (192.5)    203.7 mV
3        code-15 base resistance 2.7 kohm in stage 3 and  212.4 mV (205.0)    213.0 mV (206.1)
         2.2 kohm in stage 2, output degeneration 7 ohm
=======  ===============================================  ==================  ==================

Attempt 2 gave 0.3 mV and rests on a floorplan that is not drawn, so the
strap stays at 40 fF. Attempt 3 is the design. The longer fixed base resistor
raises the inductance of the load at code 15 most, since the switched
branches still set codes 0 to 14. Over the whole code sweep the eye rises
with the code, to 212.4 mV at ss, 213.0 mV at tt and 204.9 mV at ff
(``driver_prbs``, 626 s of CPU at ss). At 5 ohm of degeneration the
transition at ss fell 0.99 dB short of the AC peaking with the first
stand-in (0.79 dB at 7 ohm), at the edge of the 1 dB that the ROVEX design
review allows (finding R3), so the design keeps 7 ohm (0.71 dB short,
``driver_tran``, ss).

At ss the HBT current gain is about 120, and the base current through
2.7 kohm adds about 20 ohm to each last-stage load at DC. The DC gain at
code 15 therefore rises, and the peaking range at ss falls from 3.88 dB to
3.42 dB (``peaking.sp``, both with the present bias stand-in), while the eye
still gains.

The driver's figures after attempt 3 are in the following table, all from
the schematic with the present bias stand-in.

==================================  ========  ========  ========  ====================
Figure                              tt        ss        ff        Run
==================================  ========  ========  ========  ====================
far-end eye, code 15                213.0 mV  212.4 mV  204.9 mV  ``driver_prbs``
peaking range, code 15 less code 0  4.78 dB   3.42 dB   4.89 dB   ``peaking.sp``
return loss, found code and one up  12.28 dB  12.80 dB  11.88 dB  ``rl.sp``
transition less AC peaking, 15      -2.83 dB  -0.71 dB  -3.99 dB  ``driver_tran``
lowest load share, code 15          27.5 %    30.7 %    23.1 %    ``driver_tran``
worst HBT V_CE, four extremes       1.20 V    1.25 V    1.17 V    ``output_stage_dc``
output tail at the operating point  8.02 mA   7.96 mA   8.09 mA   section 11
==================================  ========  ========  ========  ====================

The drawn and extracted driver changes these figures. The lane's far-end eye
with the extracted core is 205.4, 206.5 and 188.1 mV at tt, ss and ff (CI
run), against 210.2, 205.4 and 197.8 mV with the schematic, and the row stays
pending at ff. The drawing, its capacitance and the slow corner before and
after extraction are in the drawn driver notes.

With the steering of section 9 the eye was weighed first on the schematic by
``driver_prbs`` with its code list cut to 15 and the select-stage copy as its
source, at ff, where the row is missed. The results are in the following
table (scratch copies of the deck at commit 4f59dd8 with the sizes as
parameters).

=====================================================  ==========
Change at ff, code 15                                  Eye at ff
=====================================================  ==========
design of section 9                                    206.2 mV
as above, last-stage capacitors 100 to 150 fF          208.6 mV
as above instead, second-stage capacitors 18 to 30 fF  206.3 mV
=====================================================  ==========

Before the clock pair was added to the copy, its tail sat at a V_DS of 1.65 V
and gave 5 % more swing than the mux. With that source a code-15 base
resistance of 3.5 kohm in the last stage gave +0.5 mV at ff and -0.9 mV at ss,
and a first-stage degeneration 0.25 um longer (lower steering everywhere)
gave +0.3 mV at ff, so neither was kept.

The lane results with the extracted core of section 9 are in the following
table (``signoff sim signoff/rovex.toml lane --corner tt,ss,ff -j 3``, core of
commit b35fdeb). The run at ss was stopped by the bench's 45-minute limit,
and so was a second run at ss alone, while other runs shared the machine
(tt and ff needed 1833 and 2184 CPU s against 891 to 1176 s in the CI run of
the first drawing). The ss lane of this design has therefore not been
measured.

===========================  ==========  ==========  ==========
Lane figure                  tt          ss          ff
===========================  ==========  ==========  ==========
far-end eye height, PRBS7    207.8 mV    timed out   193.9 mV
far-end eye width            0.914 UI    timed out   0.934 UI
bit errors in compared bits  0 of 132    timed out   0 of 132
energy per bit               11.97 pJ    timed out   12.64 pJ
latency                      15.315 ns   timed out   15.468 ns
HBT operating-area warnings  0           timed out   0
model against lane           4.2 %       timed out   5.97 %
CPU seconds of the lane      1832.8      timed out   2184.4
===========================  ==========  ==========  ==========

The lane takes its code from the model, whose peaking table was rerun on the
extracted core of section 9 (``signoff sim signoff/rovex.toml model --corner
X``, core of commit b35fdeb). Its choices and estimates are in the following
table.

===========================================  ========  ========  ========
Model figure                                 tt        ss        ff
===========================================  ========  ========  ========
peaking code, 6 dB channel                   15        14        15
peaking code, 2 dB channel                   13        15        15
PRBS7 pattern eye, 6 dB channel              199.1 mV  186.3 mV  205.5 mV
statistical eye at BER 1e-12                 182.1 mV  167.6 mV  185.3 mV
statistical eye width                        0.791 UI  0.783 UI  0.828 UI
===========================================  ========  ========  ========

The eye at ff is 5.8 mV above the lane of the first drawing and still
6.1 mV short of the specification's limit, so the row stays pending at ff.
Note that ``driver_prbs`` gives 206.2 mV there on the schematic, 12.3 mV more
than the lane. The extracted core and the real mux with its 5 GHz clock both
enter that difference, and they were not separated. The larger capacitors of
the last stage were not drawn and not run in the lane.

11. Bias stand-in of the driver benches
---------------------------------------

The first benches fed an ideal 100 uA into a diode-connected unit, which put
that unit at V_DS = V_GS (about 1.05 V). The tails at their own 0.6 V carried
3 to 4 % less, and the output tail was 7.76 mA at tt and 7.66 mA at ss
(operating point with sense sources in a copy of ``output_stage``). The
benches now take vbn through 50 ohm from a source set to the gate voltage for
which one unit carries 100 uA at V_DS = 0.6 V, as the bias block does. The
output tail is then 8.02, 7.96 and 8.09 mA at tt, ss and ff, against 8.02,
8.04 and 8.07 mA from ``bias_tail`` with the bias block itself.

12. Operating point
-------------------

The ``rl`` bench at ff reached its first operating point only through
ngspice's transient fallback. The node was vbn: an ideal current into a
diode-connected unit gives it no conductance from a zero start, and that
unit alone needs gmin stepping at ff. The inputs of ``rl`` were also held by
ideal sources without the 50 ohm of ``mux2_halfrate``. With vbn from a source
through 50 ohm and the inputs through 50 ohm, the driver composite reaches
its operating point at tt, ss and ff by dynamic gmin stepping
(``driver_op``), and no bench of the driver needs the transient fallback.

Direct Newton still fails. At ss (105 C) a single npn13G2 follower, its base
on a source and 2 kohm to ground, fails direct Newton too, and converges
directly with ``selft=0``, so self-heating at that temperature decides it,
not the circuit. At tt and ff the first Newton iterate is NaN at every node.
The smallest deck that shows it at tt is the output stage alone, its bases on
sources, each pad on 50 ohm to VCC with both kit ESD diodes. It converges
directly at tt with either diode alone, with ``off`` on both diodes (which
starts them at 0 V instead of their critical voltage), or with the output
stage's self-heating off. At ff the output pair alone, two Nx=4 HBTs with
their collectors on VCC, their bases 150 mV apart on sources and their split
tails joined by 10 ohm, already fails direct Newton, while the same pair with
equal bases converges. The whole composite also converges directly at tt
from a complete nodeset taken from its tt operating point. No node without a DC path was found behind it, and the
kit's ESD cells take no ``off``.

13. Far-end eye at ff with the drawn core
-----------------------------------------

With the design of section 9 the lane gave 193.9 mV at ff on the extracted
core, 12.3 mV under ``driver_prbs`` on the schematic. The gap was split with
``driver_prbs`` at ff and code 15 on the extracted core, in a copy of the
deck that includes ``build/extracted/driver_core_reduced.spice`` in place of
the schematic core, as ``scripts/corners.tcl`` does for the drawn benches
(``scripts/bench.tcl`` on scratch copies, core of commit b35fdeb). The
results are in the following table.

=====================================  ========
Run at ff, code 15                     Eye
=====================================  ========
``driver_prbs``, schematic core        206.2 mV
``driver_prbs``, extracted core        201.1 mV
lane, extracted core (section 9)       193.9 mV
=====================================  ========

The extraction therefore costs 5.1 mV and the lane's own parts (the real
``mux2_halfrate`` with its 5 GHz clock, the slice's supply, bias and
calibration) 7.2 mV. The extraction's share was split further by removing
the wiring capacitors of chosen nets from copies of the extracted netlist,
with the results in the following table.

==================================================  ========  ======
Wiring capacitance removed                          Eye       Change
==================================================  ========  ======
none                                                201.1 mV
every net                                           207.9 mV  +6.8
pads (``padp``, ``padn``)                           202.7 mV  +1.6
every net of both pull-up legs                      211.9 mV  +10.8
group nodes 3 and 4 of both legs                    210.8 mV  +9.7
pads and both legs                                  213.4 mV  +12.3
output stage (emitters, cascode nodes, ``vcb``)
and ``op``, ``on``                                  200.1 mV  -1.0
every internal net of the predriver                 197.2 mV  -3.9
==================================================  ========  ======

The legs' group nodes cost the most. Groups 3 and 4 carry 38.9 and 68.7 fF
of wiring in each leg, which the leg's schematic does not hold (drawn driver
notes, section 3). At ff the calibration code is 4, so both groups are off
and their stripes (605 and 302 ohm) hang that capacitance on the pad, where
group 4 alone is about 550 ohm at 5 GHz against the pad's 25 ohm. At ss
(code 26) both groups are on and their nodes sit on vcc through the
switches, which is why ff loses most. The predriver's own wiring adds to the
capacitance of its active-inductor loads and raises the eye by 3.9 mV.

The changes were weighed by ``driver_prbs`` at ff and code 15 on the
schematic and on the extracted core (a copy of the extracted netlist with the
device changed, and the extraction itself for the final design), with the
worst V_BC of the output pair at ss from ``driver_tran`` at codes 14 and 15,
since ss gives the largest V_BC. The results are in the following table.

========================================  ===========  ===========  ============
Change from the design of section 9       Schematic    Extracted    V_BC at ss,
                                                                    code 15
========================================  ===========  ===========  ============
none                                      206.2 mV     201.1 mV     0.362 V
last-stage capacitors 100 to 150 fF       208.6 mV     206.0 mV     0.406 V
first-stage degeneration 5.55 to 6.25 um  206.3 mV     201.5 mV
first-stage degeneration 5.55 to 6.6 um   206.0 mV
150 fF and 6.25 um                        209.4 mV     206.5 mV     0.385 V
200 fF                                    211.1 mV     210.8 mV     0.445 V
200 fF and 6.25 um                                     210.9 mV     0.422 V
leg vcc straps over the switch rows out                201.7 mV
========================================  ===========  ===========  ============

A lower settled steering alone gains nothing, because at ff the transition
already steers the whole tail (394 of 400 mVppd at the pads) and falls with
the gain. More boost in the last stage gains most on the extracted core,
where it also makes up for the legs' shunt, but at ss it lifts the pair's
base on every transition, and 150 fF with the gain of section 9 already
crossed 0.4 V. A lower first-stage gain buys that margin back.

The three recorded attempts of this round are in the following table, each
at ff and code 15 on ``driver_prbs``.

=======  ===================================================  ===========  ===========
Attempt  Change                                               Schematic    Extracted
=======  ===================================================  ===========  ===========
1        last-stage capacitors 150 fF                         208.6 mV     206.0 mV
2        first-stage degeneration 6.25 um, model searching    206.3 mV     201.5 mV
         codes 14 and 15
3        last-stage capacitors 160 fF, first-stage            209.8 mV     208.0 mV
         degeneration 6.25 um, leg straps out, model
         searching codes 14 and 15, then code 15 alone
=======  ===================================================  ===========  ===========

Attempt 1 puts V_BC over 0.4 V at ss and attempt 2 gains 0.4 mV, so neither
was run in the lane. Attempt 3 is the design (commit c77e3e7), drawn and
extracted, clean in DRC and LVS (drawn driver notes, section 2). The first
stage's degeneration is about 1.7 kohm (gain 0.40), and the last stage's
capacitors are 10.3 um square (160 fF).

The output pair's figures with the design of attempt 3 are in the following
table, from ``make bench DECK=bench/blocks/driver_tran.sp CORNER=X`` on the
schematic at commit c77e3e7, with the input from the select-stage copy.

=========================================  ==============  ==============  ==============
Figure                                     tt              ss              ff
=========================================  ==============  ==============  ==============
input swing from the select stage, mVppd   612             665             563
settled steering, code 15                  0.655           0.672           0.673
settled steering, code 14                  0.639           0.630           0.667
settled steering over codes 0 to 15        0.622 to 0.655  0.584 to 0.672  0.661 to 0.673
worst pair V_BC on transitions, code 15    0.369 V         0.392 V         0.343 V
transition at the pads, code 15, mVppd     422             418             396
settled level at the pads, code 15, mVppd  261             263             270
AC peaking at 5 GHz, code 15               6.60 dB         5.64 dB         6.48 dB
lowest load share, any stage and code      25.8 %          27.2 %          24.9 %
=========================================  ==============  ==============  ==============

The steering stays inside 0.60 to 0.75 at every corner from code 12 up (0.605
at ss and code 12) and falls to 0.584 at ss and code 0, so the model searches
code 15 alone (model notes, section 1). The worst V_BC is at code 15 at
every corner. The three corners took 475, 845 and 585 s of analysis time.

The driver's rows with this design are in the following table, from
``signoff sim signoff/rovex.toml BENCH --corner tt,ss,ff`` on the extracted
core of commit c77e3e7.

=============================  =========  =========  =========  ===========
Row                            tt         ss         ff         Bench
=============================  =========  =========  =========  ===========
peaking range, 15 less 0       6.13 dB    4.57 dB    6.32 dB    ``peaking``
return loss                    11.00 dB   11.64 dB   10.38 dB   ``rl``
rout at the calibration code   50.32 ohm  50.30 ohm  50.55 ohm  ``rout``
calibration code               14         26         4          ``rout``
=============================  =========  =========  =========  ===========

The same ``rout`` run drew 20 mismatch samples at each corner, which gave
49.58 to 51.07 ohm.

The lane with the extracted core of attempt 3 is in the following tables,
first with the model searching codes 14 and 15
(``signoff sim signoff/rovex.toml lane --corner tt,ss,ff -j 3`` at commit
d5578d7), then with code 15 alone at tt and ss (the same command with
``--corner tt,ss -j 2`` at commit 10e941c). The ff lane of the first run
already ran at code 15 and was not repeated.

===========================  ==========  ==========  ==========
Lane, codes 14 and 15        tt          ss          ff
===========================  ==========  ==========  ==========
peaking code from the model  14          14          15
far-end eye height, PRBS7    198.7 mV    196.2 mV    201.4 mV
worst-pattern eye height     189.7 mV    185.1 mV    191.8 mV
far-end eye width            0.901 UI    0.858 UI    0.912 UI
bit errors in compared bits  0 of 132    0 of 132    0 of 132
energy per bit               11.97 pJ    11.26 pJ    12.64 pJ
latency                      15.311 ns   15.074 ns   15.469 ns
HBT operating-area warnings  0           0           0
model against lane           2.07 %      5.14 %      1.60 %
CPU seconds of the lane      1335.2      2185.0      1640.9
===========================  ==========  ==========  ==========

At code 14 the lane fell short at tt and ss, where ``driver_prbs`` on the
extracted core gives 200.1 and 198.8 mV at code 14 against 216.7 and
209.6 mV at code 15 (ff: 191.4 and 208.0 mV). The model's superposition put
code 14 first at tt and ss (model notes, section 1), so its search now holds
code 15 alone. The lane at code 15 is in the following table. The ss lane
passed the bench's 45-minute limit under load in ``signoff sim``, so the
deck it wrote was run by hand in a copy of its run folder, with the start-up
file of ``scripts/bench.tcl``, and ``model/rovex/measure.py`` was run on its
records with the bench's arguments (lane notes, section 1.1). Its CPU figure
is that of the hand run alone, whose analysis spent about 1190 s on the
operating point (true gmin stepping, after dynamic gmin stepping failed) and
851 s on the transient, and it had no co-simulation reversal.
The model's figure for ss is its pattern eye of 172.8 mV from the timed-out
run's own model step, at commit 10e941c.

The eye height is met at tt, ss and ff with the extracted driver, by 1.4 mV
at ff, and the worst-pattern eye is 191.8 to 200.0 mV. The ff column comes
from the lane at commit d5578d7, which chose code 15 from codes 14 and 15;
the driver, its extraction and the model's figures at ff are the same with
code 15 alone.

===========================  ==========  ==========  ==========
Lane, code 15                tt          ss          ff
===========================  ==========  ==========  ==========
far-end eye height, PRBS7    214.0 mV    207.8 mV    201.4 mV
worst-pattern eye height     200.0 mV    195.5 mV    191.8 mV
far-end eye width            0.879 UI    0.830 UI    0.912 UI
bit errors in compared bits  0 of 132    0 of 132    0 of 132
energy per bit               11.97 pJ    11.26 pJ    12.64 pJ
latency                      15.316 ns   15.077 ns   15.469 ns
HBT operating-area warnings  0           0           0
model against lane           12.17 %     16.85 %     1.60 %
CPU seconds of the lane      1327.8      2010.7      1640.9
===========================  ==========  ==========  ==========

The model's figures at code 15 are in the following table
(``signoff sim signoff/rovex.toml model --corner tt,ss,ff`` at commit
10e941c, extracted core). The 6 dB and the 2 dB channel both take code 15.

===========================================  ========  ========  ========
Model figure                                 tt        ss        ff
===========================================  ========  ========  ========
peaking code, 6 dB and 2 dB channels         15        15        15
PRBS7 pattern eye, 6 dB channel              188.0 mV  172.8 mV  198.2 mV
statistical eye at BER 1e-12, 6 dB           170.5 mV  157.0 mV  179.1 mV
statistical eye width, 6 dB                  0.741 UI  0.700 UI  0.783 UI
statistical eye at BER 1e-12, 2 dB           195.3 mV  200.6 mV  212.5 mV
===========================================  ========  ========  ========

The statistical eye at ss fell from 167.6 to 157.0 mV against the first
round. The select-stage source and the larger boost raise the far-end noise
(1.09 mV at ss and code 15, against 0.84 mV at code 14 in the first round),
and code 15 carries more ringing than the code 14 that the model chose there
before, which the superposition counts in full.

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
at Nx=1), which adds to the degeneration of every pair. The output pair now
has 10 ohm of rppd between its emitters, which with the two emitter
resistances keeps it about as linear as the 42 ohm design was meant to be.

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
variables.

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
The last stage therefore falls below the 20 % floor at ff and ss_cold. It is
not mended: the lane carries PRBS7 at ff without error, and a change of the
last stage's load would mean drawing and extracting the core again.

9. Open: compression at the top codes
-------------------------------------

The DC gain of the driver is about 3 dB higher at ff than at ss
(``peaking.sp``), mostly in the output pair, whose 1/gm and emitter resistance
both grow from ff to ss. The gain is set so that code 15 still agrees with the
AC peaking at ss, where the transition over the steady level is 0.71 dB short
of it (``driver_tran``, ss). At tt and ff the output pair reaches full
steering on a transition, and at code 15 the ratio falls 2.83 dB short of the
AC peaking at tt and 3.99 dB short at ff (``driver_tran``). Every figure in
this section comes from the schematic with the bias stand-in of section 11.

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

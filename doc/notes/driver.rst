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
outputs adds a pole at about the same frequency, and code 0 is now within
0.3 dB of flat at every corner (``peaking.sp``, tt, ss and ff).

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

9. Open: compression at the top codes
-------------------------------------

The DC gain of the driver is 3.1 dB higher at ff than at ss (``peaking.sp``),
mostly in the output pair, whose 1/gm and emitter resistance both grow from ff
to ss. The gain is set so that code 15 still agrees with the AC peaking at ss,
where the transition over the steady level is 0.7 dB short of it
(``driver_tran``, ss). At tt and ff the output pair then reaches full steering
on a transition, and at code 15 the ratio falls 2.4 dB short of the AC peaking
at tt and 3.2 dB short at ff (``driver_tran``).

10. Open: far-end eye height
----------------------------

With a 0.3 V source swing the driver launches 272 to 280 mVppd at its steady
level at tt and up to 366 mVppd on a transition at code 15 (``driver_tran``,
tt). Through the 6 dB channel the far-end eye rises with the code and is best
at code 15, with 197 mV at tt and 192 mV at ss (``driver_prbs``, 127 bits),
short of the specification's 200 mV. A 16.5 ohm output degeneration gave 179 mV
at ss. Less degeneration raises the eye further only by giving up the
agreement with AC peaking at ss, which was 0.85 dB short at 8 ohm.

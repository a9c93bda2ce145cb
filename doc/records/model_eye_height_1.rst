Model eye height, attempt 1: code sweep of the first driver
===========================================================

The first driver was run over its whole peaking code range to find the code
that opens the far-end eye most at the specification's 8 mA tail. Nothing in
the circuit changed. Every code was run by ``driver_prbs`` (127 bits of
PRBS7 through the pads, the 6 dB channel and the 100 ohm far end) on the
schematic, and the eye rose with the code at every corner.

The best code and its eye are in the following table (schematic,
``driver_prbs``, commit 89deeec, driver notes section 10). The figures in
brackets come from the first bias stand-in, which ran the output tail at
7.66 mA at ss and 7.76 mA at tt.

==================  ==================  ==================
Figure              ss                  tt
==================  ==================  ==================
best peaking code   15                  15
far-end eye         197.9 mV (191.9)    203.0 mV (197)
==================  ==================  ==================

The model's statistical eye was not built at that commit, so this attempt
has no figure of its own at BER 1e-12. The eye was still rising by about
10 mV a code at code 15, which showed that the peaking range and not the
code choice held the eye back. The statistical eye at BER 1e-12 needs more
than the pattern eye, since jitter and noise are added to it, so a pattern
eye below 200 mV leaves the model's row unmet.

Model eye height, attempt 2: pad strap capacitance
==================================================

The transmit pad's strap in the driver composite was cut from 40 fF to
20 fF, to test whether the capacitance at the pad holds the eye back. The
run was ``driver_prbs`` at code 15 on the schematic (commit 89deeec, driver
notes section 10), with the results in the following table. The figures in
brackets come from the first bias stand-in.

==================  ==================  ==================
Figure              ss                  tt
==================  ==================  ==================
far-end eye, 40 fF  197.9 mV (191.9)    203.0 mV (197)
far-end eye, 20 fF  198.2 mV (192.5)    203.7 mV
==================  ==================  ==================

A femtofarad at the pad is worth about 0.03 mV, because the pad pole
(25 ohm and 316 fF, 8 ps) costs only 0.26 dB at 5 GHz. Cutting the strap to
1 fF gave 193.1 mV with the first stand-in. Pad capacitance therefore does
not hold the eye back, and the strap stayed at 40 fF, since the smaller one
rests on a floorplan that is not drawn. The model's statistical eye was not
built at that commit.

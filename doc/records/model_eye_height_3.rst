Model eye height, attempt 3: more peaking at the top code
=========================================================

The fixed base resistance of the active-inductor loads at code 15 was raised
to 2.7 kohm in the third predriver stage and 2.2 kohm in the second, and the
output pair's degeneration was cut from 10 to 7 ohm. This raises the load
inductance at the top code most and gives the pair more gain, so more of the
peaking reaches the pads. It is the design that the later driver work
started from (driver notes, sections 9 and 13).

The figures are in the following table. The far-end eye comes from
``driver_prbs`` at code 15 on the schematic (commit 89deeec), the
statistical eye at BER 1e-12 from the model bench (``bench/model.tcl``) with
its stated 1 ps RMS random jitter and the noise of its ``.noise`` runs, on
the schematic (commit 0f5e807) and on the extracted driver (CI run of
commit 230f79b).

===================================  ========  ========  ========
Figure                               tt        ss        ff
===================================  ========  ========  ========
far-end eye, ``driver_prbs``         213.0 mV  212.4 mV  204.9 mV
statistical eye, schematic           195.3 mV  178.4 mV  189.8 mV
statistical eye, extracted driver    186.2 mV  175.5 mV  180.3 mV
===================================  ========  ========  ========

The pattern eye met 200 mV at every corner, but the statistical eye did not
at any. A bound computed on the project's ladder explains it (design review
of the built slice, finding V7). With the 364 fF transmit pad, 1 ps RMS of
jitter and 1 mV RMS of noise, the best driver whose transitions are bounded
by the 8 mA tail reaches 190.0 mV at BER 1e-12 with ideal edges and
182.4 mV with 20 ps edges, for two or three UI-spaced taps alike. Half-UI
pulse shaping reaches 203.3 mV with ideal edges and 191.0 mV with 20 ps
edges, and the best two-tap driver's worst-case eye without noise is
197.2 mV. No driver on this tail and channel therefore meets the row, which
stays printed as unmet with its best figure. The present design gives
170.5, 156.9 and 179.1 mV at tt, ss and ff (model estimate on the extracted
driver, CI run of commit b7bf0cf).

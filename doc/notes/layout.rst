Drawn driver notes
==================

1. Floorplan
------------

The drawn leaf ``driver_core`` holds the predriver, the output stage and both
pull-up legs, 240.5 by 105.0 um (25,252 um2, the area that sign-off reports).
``layout/driver_core.py`` places the kit's PCells (library SG13_dev) and the
kit's fixed npn13G2 cell, and draws every wire as a rectangle at computed
coordinates. ``make layout`` writes ``build/layout/driver_core.gds`` and
``make layout-png`` also writes ``doc/layout.png``.

The p and n halves mirror about the horizontal axis. vss runs along the axis
on Metal3 with vbn over it on Metal4, the tails sit next to the axis, and the
loads and base-resistor banks sit toward the vcc rails at the outer edges.
From left to right the predriver's followers and three stages stand in a row,
then the output stage, whose pair and cascode mirror about the axis inside a
substrate-tap guard ring, with the 1 pF cascode-base capacitor at its left end
and the split tails at its right. The output stage is placed mirrored, so the
predriver's op meets the pair's ip in the lower half without a crossing. Each
pull-up leg sits beside its TopMetal1 pad strap, above and below the output
stage's tails, with its switches toward the outer vcc rail, so the PMOS drains
load the group nodes and not the pad. The five calibration lines run down the
right edge from one leg to the other.

Every HBT is a set of single-emitter npn13G2 cells in parallel (four for
each device of the output stage, two in the predriver's last stage), because
the kit's npn generator gives GDS that the kit's DRC deck refuses. The
schematic states them the same way (``npn13G2 Nx=1 m=4``).

The output pair's degeneration is an rppd 8 um wide and 0.5 um long (25 ohm)
centred under the pair. Its Metal2 bar keeps the full 28 um width of the first
drawing, so every emitter strip of the four cells lands on it and the guard
ring and tails keep their places. The cascode base resistor is 1.25 um long,
and the series resistors of the last predriver stage are 2.5 um wide and
0.81 um long, which leaves the pSD of each clear of the load HBT above it
(a 1.0 um length at 3 um width broke pSD.b by 0.1 um).

2. Checks
---------

``signoff run signoff/driver.toml`` checks the layout with the kit's KLayout
DRC deck, matches it against the schematic of ``driver_core`` with its three
children in Magic and Netgen, and extracts capacitance only. The extracted
netlist replaces the schematic in every bench of both configurations. The
first complete run gave no DRC violation, an LVS match of 124 merged devices
and 16 ports, and 1847 fF of wiring capacitance. Antenna and density rules are
not run on the leaf. After the steering change of the driver notes (section 9)
the whole configuration passed again (``signoff run signoff/driver.toml`` at
commit b35fdeb): no DRC violation, 124 devices and 16 ports matched, 1838 fF
of wiring, the return loss met at tt, ss and ff (10.36 dB at ff) and the planted
via fault caught by LVS. The area is unchanged at 25,252 um2.

The far-end eye change of the driver notes (section 13) drew the last-stage
capacitors 10.3 um square (160 fF), the first-stage degeneration 6.25 um long,
and left out the two vcc straps on Metal3 over each leg's switch rows. The
rows' ntap bars still reach the vcc rail through the five straps over the
fixed stripes, and the switches carry at most about 1 mA a leg, so the bars
drop about 1 mV. ``signoff run signoff/driver.toml`` at commit c77e3e7
passed whole: no DRC violation, LVS matched, 1823 fF of wiring, the return
loss met at tt, ss and ff (10.38 dB at the worst corner) and the planted via
fault caught by LVS. The area is unchanged.

The planted layout fault (``tests/faults/layout_pad_via.patch``) draws the via
array between the lower pad strap and its leg's pad bus in the wrong half. DRC
still passes and LVS fails with the lower leg's stripes open from padn.

3. Extracted capacitance
------------------------

The following table compares the wiring capacitance of the extracted layout
with the estimates that the schematic carried before the driver was drawn.
Each figure is the sum of the extracted capacitors on the net, to every other
net, from the netlist of ``signoff run signoff/driver.toml --only drc,lvs,pex``
on the first complete layout.

=====================================  ===============  =========
Net                                    Schematic (fF)   Layout (fF)
=====================================  ===============  =========
padp, padn (drawn part)                4                48.1
op, on (last stage to output pair)     20               14.6
ap, an (first stage outputs)           5                6.8, 7.8
bp, bn (second stage outputs)          5                5.6
fp, fn (follower outputs)              none             6.6
ca, cb (pair to cascode)               3                15.4
ep, en (output pair emitters)          none             96.2
e3p, e3n (last stage emitters)         none             16.6
s3, s4 of each leg                     1, 2             38.9, 68.7
=====================================  ===============  =========

The pad figure covers the TopMetal1 strap from the cascode to the core's edge
and the leg's pad bus. The 40 fF estimate of the strap beyond the core, to the
pad, stays in ``ip/driver.sp``. The output emitters carry a Metal4 bar over the
tails, which costs little because the degeneration between them (7 ohm when
this table was made, 25 ohm now) is small against the bar's impedance.

The group nodes of the legs cost the most eye. Each switch group's drains
run along its rows on a Metal2 bus beside the ntap bar and under the gate
strap, so the nodes of groups 3 and 4 carry 38.9 and 68.7 fF of wiring in
each leg (42.7 fF of the group 4 node to vcc and 18.7 fF to its gate line),
where the schematic of the leg has only the switches' own drain junctions.
A group that the calibration code turns off hangs its node on the pad
through its stripes. At ff the lane's code is 4, so groups 3 and 4 are both
off, and removing the wiring capacitance of those two nodes alone from the
extracted netlist raised the far-end eye of ``driver_prbs`` at ff by 9.7 mV
(driver notes, section 13). Leaving out the vcc straps over the rows took
3.6 and 2.3 fF off the two nodes and gave 0.6 mV. A larger cut needs the
switch rows redrawn, with the drain bus clear of the ntap bar and the gate
strap, and the leg's schematic should carry an estimate of these nodes.

4. Traps met
------------

- Each rppd PCell draws its own pSD and EXTBlock, which left gaps under the
  minimum between closely pitched stripes (pSD.b, EXTB.b). One pSD and one
  EXTBlock now cover each stripe array.
- An rppd's pSD 0.21 um from an npn13G2 cell's pSD violates pSD.b (0.31 um).
  The series resistors of the predriver loads were moved up.
- The deck grows nBuLay under an NWell wider than 3 um, 1 um inside its edge.
  An ntap1 near the well edge then left nBuLay slivers under 1 um (NBL.a), so
  the wells now extend 1.3 um beyond their ties.
- The cmim PCell's TopMetal1 on the small predriver capacitors is 1.26 um
  wide, under TM1.a. Each top plate leaves on a 1.64 um strip over it.
- Via arrays centred in a box whose side is not a whole 10 nm land off the
  5 nm grid. The via boxes are trimmed to whole 10 nm.
- Neighbouring hv NMOS rows put their own ThickGateOx closer than TGO.e
  (0.86 um). One ThickGateOx covers each group of rows.
- The PCells' Metal1 on source and drain is 0.16 um, too narrow for Via1, and
  a one-cut landing of 0.29 by 0.30 um is under M1.d. Landings are widened to
  0.29 by 0.32 um.
- Magic extracts each rppd body of a cell without substrate ties as a floating
  net. In the core every body lands on vss through the blocks' substrate ties.

5. Wire resistance
------------------

Sign-off extracts capacitance only. A hand check of one leg with Magic's
resistance extraction (ngspice at tt, 27 C) gave 43.98 ohm with every switch
on against 42.64 ohm in the schematic (+3.2 %), and 60.12 ohm against
58.61 ohm for the fixed part alone (+2.6 %). The calibration copy and the
replica are not drawn, so the calibrated pad resistance would sit about 3 %
above the figure of the extracted benches, within the specification's 10 %.

6. Extracted netlist in the benches
-----------------------------------

Magic extracts every MOS finger as a device of its own, 1568 in the core
against about 40 multi-finger devices in the schematic, and the model bench
at ss took 504 CPU s instead of about 90 s. ``make extract`` runs
``signoff extract`` and then ``layout/reduce_netlist.py``, which writes each
set of fingers on the same nets with the same sizes as one device with m set
to their count (83 MOS devices). Both configurations sign off on that netlist
(the ``extracted`` key), and sign-off matches it against the schematic. The
return loss at ss was 11.6425 dB from both netlists. Under mismatch a merged
device takes one draw for all its fingers, which is no smaller a spread than
the separate fingers give (ten rout samples at ss spanned 49.50 to 51.11 ohm
merged, 49.61 to 51.06 ohm separate).

The extraction also leaves each of the 143 rppd bodies as a net of its own,
coupled only by capacitance and held by 1e15 ohm to ground. Newton then works
on a nearly singular matrix: every operating point took about four times as
long, and the driver's operating point at ff failed by every method in the
first CI run with the drawn driver (``driver_op`` of the lane). A 1 Tohm shunt
on every node (``rshunt``) made tt and ss faster, but with it even the old
schematic driver, which converges at ff without it, failed there. The reduction now lowers
each of those resistors to 1 Gohm, which at 10 MHz is still 60 times the
impedance of a body's 1 fF. The driver's operating point at ff then converged
by true gmin stepping, as the schematic's does, and the return loss at ss was
the same 11.6425 dB in 5.1 s instead of 23.5 s.

7. Slow corner before and after extraction
------------------------------------------

The following table compares the last CI run on the schematic driver, with
its estimated wire loads and Nx=4 HBTs, with the CI run on the extracted
driver, at ss. The change covers the single-emitter cells as well as the
drawn wiring. At ff the lane's eye fell from 197.8 to 188.1 mV and at tt
from 210.2 to 205.4 mV.

==========================================  ================  =================
Row at ss                                   Schematic driver  Extracted driver
==========================================  ================  =================
Far-end eye height, lane                    205.4 mV          206.5 mV
Far-end eye width, lane                     0.909 UI          0.892 UI
Return loss, 10 MHz to 5 GHz                12.80 dB          11.64 dB
Peaking range at 5 GHz                      3.42 dB           4.12 dB
Statistical eye height at BER 1e-12, model  178.4 mV          175.5 mV
==========================================  ================  =================

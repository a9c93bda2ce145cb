CML latch, divider and serializer notes
=======================================

1. Design
---------

Every block is built from one series-gated npn13G2 latch. Its track and
hold pairs take top-level CML, and its clock pair sits one V_BE lower, so
each block that uses the latch shifts its own clock with emitter followers.
The tail is the unit hv NMOS with ``m=units``, and the loads are rppd sized
for 0.3 V of swing at ``units`` x 100 uA. ``ser2`` and ``mux2_halfrate`` use
``cml_latch``, which has no reset. ``cml_divider`` holds its own copy,
``divider_latch``, with a third device beside the clock pair, ``xq7``, that
takes the whole tail when its base ``rst`` rises 0.15 V above the clock high
level and pulls ``qp`` low through an hv NMOS cascode whose gate is on VCC.

``cml_divider`` is a master and slave pair of latches at 0.6 mA. Its
followers drop the clock 0.15 V further through 375 ohm, so the reset device
can outvote the clock pair. The raw reset is turned into a 0.6 V swing by an
hv NMOS pair and a follower, which sets a two-latch sampler at once. The
sampler lets the reset go on a rising input clock edge, and a second hv NMOS
pair and follower carry the sampled reset to the divider latches. The first
rising output edge follows the next rising input edge after the sampling
edge. A release that is not retimed to the input clock can move the sampling
edge by one input period, which moves every clock derived from the divider
by the same amount.

``ser2`` and ``mux2_halfrate`` retime ``a`` through a master and slave and
``b`` through a master, slave and master, then select ``a`` while ``ckp`` is
low and ``b`` while it is high. Both inputs are captured on the rising edge of
``ckp``. Bit ``a`` leaves half a clock period after that edge and ``b`` one
full period after it, so ``a`` is sent first. The emitter nodes of the two
select pairs have 1 uA bleeds, as the latches have.

2. Ports and levels
-------------------

The ports as built are in the following table. Only ``cml_latch`` departs
from the block interface contract.

==============  =========================================  ===========================================
Block           Ports                                      Levels and parameters
==============  =========================================  ===========================================
cml_latch       dp dn ckp ckn qp qn vcc vss vbn            ``dp dn qp qn`` top level. ``ckp ckn`` one
                                                           V_BE below top level, or V_BE + 0.15 V
                                                           below under the divider's clock
                                                           buffer. ``units`` = tail in unit tails
                                                           (default 8).
divider_latch   dp dn ckp ckn rst qp qn vcc vss vbn        inside ``cml_divider``. ``rst`` is
                                                           single-ended at the clock level, active
                                                           0.15 V above clock high, idle at least
                                                           0.3 V below it. ``units`` default 6.
cml_divider     ckp ckn rstp rstn qp qn vcc vss vbn        all top level, ``rstp`` high is reset,
                                                           ``qp`` is held low in reset
ser2            ap an bp bn ckp ckn qp qn vcc vss vbn      all top level, ``units`` = 2 for 8:4 and 3
                                                           for 4:2 (default 2)
mux2_halfrate   ap an bp bn ckp ckn qp qn vcc vss vbn      all top level
==============  =========================================  ===========================================

The divider latch has one reset input instead of ``rstp rstn``, because the
reset device is single-ended and a complement would have nothing to drive.

The currents in units of the ``vbn`` unit tail (100 uA) are in the following
table.

==============  =====  ==================================================
Block           Units  Split
==============  =====  ==================================================
cml_divider     33     latches 2 x 6, sampler 2 x 3, clock followers
                       2 x 4, reset shifts 3 and 4
ser2, units=2   18     latches 5 x 2, select 4, clock followers 2 x 2
ser2, units=3   27     latches 5 x 3, select 6, clock followers 2 x 3
mux2_halfrate   40     latches 5 x 4, select 12, clock followers 2 x 4
==============  =====  ==================================================

3. Timing and loading
---------------------

The timing figures come from the schematic runs in section 4. Delays run
from the crossing of ``ckp`` and ``ckn`` at the 50 ohm source to the output
crossing. The window is the span around the rising ``ckp`` crossing in which
a data crossing at the source may cause an error. Its ends are bounds on a
grid of 5 ps for the mux, 10 ps for ``ser2`` at 2.5 GHz and 15 ps at
1.25 GHz. The timing at each corner is in the following table.

===============================  ============  ============  ============
Figure                           tt            ss            ff
===============================  ============  ============  ============
divider, 5 to 2.5 GHz, ps        36.7          45.0          30.2
divider, 2.5 to 1.25 GHz, ps     44.9          54.8          37.3
ser2 at 1.25 GHz, ps             26.6 to 27.0  34.3 to 34.9  21.1 to 21.5
ser2 at 2.5 GHz, ps              19.8 to 20.1  25.3 to 25.8  15.9 to 16.2
mux2_halfrate, ps                18.3 to 18.8  23.4 to 24.0  14.7 to 15.0
ser2 window at 1.25 GHz, ps      -15 to 0      -30 to 0      -15 to 0
ser2 window at 2.5 GHz, ps       -10 to 0      -10 to 0      -10 to 0
mux2_halfrate window, ps         -5 to 0       -5 to 5       -5 to 0
===============================  ============  ============  ============

The input capacitance at 5 GHz (``cml_input_tb``) is in the following table.
It leaves out the wiring to the block.

==========================  =======  =======  =======
Input, fF                   tt       ss       ff
==========================  =======  =======  =======
divider clock               2.2      2.7      1.9
divider reset               23.2     24.9     21.8
ser2 or mux clock           1.9      2.3      1.7
ser2 or mux data            3.6      4.1      3.2
==========================  =======  =======  =======

Note that the serializer must pass ``units=3`` to the two 4:2 ``ser2``
instances. With the default they run at 2 units.

4. Results
----------

Each bench runs with ``tclsh scripts/bench.tcl bench/blocks/DECK.sp CORNER
build/bench/DECK/CORNER`` from the top of the tree. All figures are from the
schematic with its wire-load estimates. The HBT SOA warnings are counted in
each ``run.log``, and none was printed in any run of this section.

The divider bench chains two dividers on a 5 GHz clock with 25 ps edges,
loads them with the clock inputs of the ``ser2`` stages and the converter,
and releases the reset 60 ps after rising clock edges 10, 39 and 73. The
first rising edge of each output comes at the same delay after every release,
so the phase after release is the same. The results of ``cml_divider_tb`` are
in the following table.

===========================================  =======  =======  =======
Figure                                       tt       ss       ff
===========================================  =======  =======  =======
2.5 GHz first edge after release edge, ps    437.6    446.7    430.8
1.25 GHz first edge after release edge, ps   882.9    901.2    868.8
spread over three releases, fs               26       19       33
output during reset, mV                      -299     -323     -276
output swing, mVppd                          589      615      556
current of two dividers, mA                  6.40     6.34     6.47
===========================================  =======  =======  =======

The serializer benches drive ``a`` with the even and ``b`` with the odd bits
of PRBS7, through 50 ohm with 40 ps (1.25 GHz) or 30 ps edges, and load each
block with the input of its next stage. The eye height is the differential
opening at the best sampling phase over every checked bit, the eye width is
the range of phases with an open eye, and every bit is compared with the
PRBS7 order. The results of ``ser2_1g25_tb``, ``ser2_2g5_tb`` and
``mux2_halfrate_tb`` are in the following table.

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
ser2 1.25 GHz eye height, mV      590         641         541
ser2 1.25 GHz eye width, ps       374 of 400  366 of 400  380 of 400
ser2 1.25 GHz bits, errors        50, 0       50, 0       50, 0
ser2 1.25 GHz current, mA         1.80        1.80        1.82
ser2 2.5 GHz eye height, mV       588         630         544
ser2 2.5 GHz eye width, ps        180 of 200  176 of 200  184 of 200
ser2 2.5 GHz bits, errors         62, 0       62, 0       62, 0
ser2 2.5 GHz current, mA          2.69        2.68        2.72
mux eye height, mV                581         618         541
mux eye width, ps                 80 of 100   74 of 100   84 of 100
mux bits, errors                  70, 0       70, 0       70, 0
mux current, mA                   3.98        3.96        4.01
================================  ==========  ==========  ==========

The latch bench ``cml_latch_tb`` runs one divider latch under the divider
clock buffer at the corner and again at 2.375 V and -20 C. There the tail
V_DS is 0.455 V with tt models, 0.422 V with ss models and 0.485 V with ff
models, and the tail current stays within 1.3 % of a unit tail at 0.5 V. The
reset base sits 0.17 to 0.20 V above clock high when asserted and 0.26 to
0.29 V below the clock crossing when idle. The series-gated stack therefore
fits with the hv NMOS tail and the extra 0.15 V of clock shift. The latches
of ``ser2`` and the mux have 0.15 V more.

Not run: the crossed corners other than the latch headroom check, mismatch,
a sweep of the reset launch time, and the serializer fed from its own
upstream stages. The bit counts are short and prove no error rate.

5. Design notes
---------------

5.1 Reset shift with V_CE above the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first divider shifted the reset with an HBT pair whose inputs came
through followers. Its emitters sat two V_BE below VCC, so the off device
had its collector at VCC and V_CE of 1.60 V already at tt
(``cml_divider_tb``). The reset is now shifted by an hv NMOS pair driven
straight from the top-level reset, which has no V_CE limit and needs no input
followers.

5.2 Floating emitter nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~

Right after the first reset release, the clock devices of the sampler
latches reached V_CE of 1.61 V (``cml_divider_tb``, tt). The emitter node of
a pair whose clock device is off has no DC path and drifts up toward VCC.
Each latch now has 1 uA bleeds from ``vbn`` on the track, hold and reset
emitter nodes, and no run since has printed a warning.

5.3 Operating point of the serializer benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of ``ser2_1g25_tb`` failed at tt through gmin and source
stepping, and the first version of its checks still reported no errors
because it counted failed reads as passes. A 1 Tohm ``rshunt`` fixed tt but
not ss, and a larger gmin fixed ss but not tt. The serializer benches now
ramp the supplies in 200 ps and start from zero (``uic``), with a stiff bench
reference for ``vbn`` so the tails settle within 1 ns. Their checks count a
bit as right only when it is read, so a run without data reports every bit
as an error.

5.4 Latch hold state in DC
~~~~~~~~~~~~~~~~~~~~~~~~~~

A DC operating point of the latch in hold failed at ss, since the state is
bistable and the search does not know which one to take. ``cml_latch_tb``
walks through track, hold and track again in one transient instead. The
operating-point decks of the lane (``bench/op``) set every held latch to a
valid state with ``.nodeset``, because gmin stepping follows the symmetric
branch and leaves a held latch with ``qp`` equal to ``qn``.

5.5 Unused reset path without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One ``ser2`` with its clock held low and static data had no operating point
at tt: every ngspice step failed with every node at NaN. In the latch the
reset device ``xq7``, its HBT cascode ``xq8`` (base on VCC) and the 1 uA
bleed ``xm2`` left node ``er`` on the bleed and two off junctions, where
Newton swung it by about 1.6 kV and the HBT self-heating turned that into
NaN. ``ser2`` and ``mux2_halfrate`` never use the reset, so ``cml_latch`` no
longer has one. The divider's latch (``divider_latch``, inside
``cml_divider``) keeps it with an hv NMOS cascode whose gate is on VCC, so
``er`` always has a channel to ``qp``. A reset device straight on ``qp``
would have needed no cascode but reaches V_CE of 1.82 V after release. The
emitter nodes of the select pairs of ``ser2`` and ``mux2_halfrate`` sat on
off junctions in the same way and got 1 uA bleeds.

The highest V_CE of a reset device after a release in ``cml_divider_tb`` is
in the following table (schematic, same runs as section 4). No run printed
an SOA warning.

================================  =======  =======  =======
V_CE after release, V             tt       ss       ff
================================  =======  =======  =======
2.5 GHz divider, ``xlm.xq7``      1.137    1.026    1.222
1.25 GHz divider, ``xlm.xq7``     1.147    1.049    1.215
sampler, ``xls2.xq7``             1.122    1.010    1.202
================================  =======  =======  =======

The tables of section 4 are from the runs with these changes. Against the
HBT cascode and the latch with its unused reset, the first edges after
release moved by 0.6 to 1.7 ps, the serializer eye heights by at most 1 mV
and the mux eye width at ss from 76 to 74 ps, on a 2 ps grid.

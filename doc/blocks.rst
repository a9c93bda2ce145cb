ROVEX block interfaces
======================

1. Conventions
--------------

Every block is one subcircuit in ``ip/``, named as its file. A leaf file holds
its own subcircuit and nothing else, so it includes no other file. Composite
levels (``serializer``, ``clock_chain``, ``driver``, ``lane_tx``) instantiate
leaves by name and are included by the deck that uses them.

Ports are listed as inputs, outputs, controls, supplies (``vcc vdd vss``) and
bias (``vbn``), leaving out what a block does not use. The signal levels are
in the following table.

============  ===================================================================
Kind          Level
============  ===================================================================
CML           differential pair ``Xp``/``Xn``, high at VCC, low about 0.3 V below,
              every input works from 0.2 to 0.4 V single-ended swing
CMOS          0 to VDD (1.2 V)
code          0 to VCC (2.5 V), from ``level_shifter``
vbn           gate of the unit tail, see below
============  ===================================================================

Every CML input and output, clocks included, sits at this top level. A block
whose clock pair sits one V_BE lower shifts its own clock with emitter
followers. The one exception is the link from ``predriver`` to
``output_stage``, whose common mode is VCC − V_BE − 0.15 V so that it feeds
the output pair's bases directly.

Reset is asserted asynchronously in every divider, so a divider whose input
clock has stopped still takes it, and is released synchronously to the
divider's own input clock.

The unit tail is ``sg13_hv_nmos w=10u l=1u ng=2``. The bias block sets
``vbn`` so that one unit carries 100 uA at V_DS = 0.6 V, and a tail of N times
100 uA is the unit with ``m=N``. Tails are hv devices because with the bias off
the emitters above them float up to about 1.8 V at 2.625 V and 105 C, which no
sg13_lv device may see.

The following limits hold in steady state at every supply and temperature
of the specification, biased or not.

- No npn13G2 exceeds vce_max or vbe_max (1.6 V).
- No sg13_lv device sees more than 1.32 V between any two terminals.
- Resistors are rppd and capacitors cmim. Plain capacitors are allowed only as
  wire-load estimates, named ``cw...``.

The HBT limit also holds while the supplies rise in 100 ns and in 10 us, as
run at -20 C on the bias and the output stage with the bias enable rising
with VDD (pull-up and bias notes, section 5). Supplies that rise in 300 ps
take bias HBTs past vce_max (same notes, section 8). The replica stays off
while ``rst_n`` is low, and with its enable held high a 10 us ramp takes it
past vce_max (calibration notes, section 9). The other blocks were not run
on a supply ramp. After power-up with the clock AC-coupled, the pins of
``clock_receiver`` start near 0 V from a source referred to ground, so its
input pair starts off with V_CE near VCC and comes within vce_max only as
the pins settle to their common mode (datasheet, section 6).

2. Bit order
------------

A 32-bit word ``d[31:0]`` leaves the pad with ``d[0]`` first. Every 2:1 stage
sends its ``a`` input first. ``mux4_cmos`` cell ``c`` (0 to 7) sends its inputs
``d0`` to ``d3`` in that order, and input ``j`` of cell ``c`` carries word bit
``8 j + r(c)``, where ``r`` reverses the three bits of ``c``
(0, 4, 2, 6, 1, 5, 3, 7).

3. Ports
--------

The ports of the leaf blocks are in the following table.

===============  ==============================================================  =================
Block            Ports                                                           Owner file
===============  ==============================================================  =================
clock_receiver   inp inn ckp ckn vcc vss vbn                                     ip/clock_receiver.sp
cml_latch        dp dn ckp ckn qp qn vcc vss vbn                                 ip/cml_latch.sp
cml_divider      ckp ckn rstp rstn qp qn vcc vss vbn                             ip/cml_divider.sp
cml_to_cmos      ckp ckn ck ckb vcc vdd vss vbn                                  ip/cml_to_cmos.sp
cmos_divider     ck rst ck625 ck312 ck156 vdd vss                                ip/cmos_divider.sp
mux4_cmos        d0 d1 d2 d3 ck312 ck625 ck1g25 q qb vdd vss                     ip/mux4_cmos.sp
cmos_to_cml      d db qp qn vcc vdd vss vbn                                      ip/cmos_to_cml.sp
ser2             ap an bp bn ckp ckn qp qn vcc vss vbn                           ip/ser2.sp
mux2_halfrate    ap an bp bn ckp ckn qp qn vcc vss vbn                           ip/mux2_halfrate.sp
predriver        ip in op on pk0 pk1 pk2 pk3 vcc vss vbn                         ip/predriver.sp
output_stage     ip in padp padn vcc vss vbn                                     ip/output_stage.sp
pullup           pad cb0 cb1 cb2 cb3 cb4 vcc                                     ip/pullup.sp
driver_core      ip in padp padn pk0 ... pk3 cb0 ... cb4 vcc vss vbn             ip/driver_core.sp
esd              pad vcc vss                                                     ip/esd.sp
bias             en leg vbn bias_ok vcc vdd vss                                  ip/bias.sp
level_shifter    in out outb vdd vcc vss                                         ip/level_shifter.sp
===============  ==============================================================  =================

``cml_latch`` is used only inside ``ser2`` and ``mux2_halfrate``. Its clock
pair sits one V_BE below the top level, and its parameter ``units`` sets the
tail. It has no reset. The divider's latches need one, so ``cml_divider``
holds its own latch with a reset input (``divider_latch``) as a subcircuit
inside its file.

``driver_core`` is the drawn part of the driver: ``predriver``,
``output_stage`` and the two pull-up legs, whose code inputs are already at
VCC levels. It is the one leaf that instantiates other blocks, because it is
drawn as one layout. Sign-off takes it as one cell, whose schematic is its
own file with those three, and every bench simulates its extracted layout.

The ``pullup`` subcircuit takes a parameter ``scale`` (default 1) that
multiplies every resistance of the leg and divides every switch width, so
that ``scale=20`` is the 1:20 copy of the leg that ``bias`` forces its
reference across.

The composite levels and their ports are in the following table. Code inputs
of the composites are CMOS and pass through ``level_shifter`` inside.

===========  =====================================================================  =================
Level        Ports                                                                  File
===========  =====================================================================  =================
driver       ip in padp padn leg pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4           ip/driver.sp
             vcc vdd vss vbn
serializer   d0 ... d31 ck312 ck625 ck1g25 ck1g25p ck1g25n ck2g5p ck2g5n            ip/serializer.sp
             ck5p ck5n qp qn vcc vdd vss vbn
clock_chain  clk5g_p clk5g_n rst ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25      ip/clock_chain.sp
             ck625 ck312 ck156 vcc vdd vss vbn
lane_tx      d0 ... d31 clk5g_p clk5g_n rst en txp txn ck312 ck156 pk0 ... pk3       ip/lane_tx.sp
             cal0 ... cal4 bias_ok vcc vdd vss
===========  =====================================================================  =================

In ``driver`` the copy of the pull-up leg sits between VCC and ``leg`` and
shares the calibration code with both pads.

ROVEX 10 Gb/s NRZ transmitter slice
===================================

1. Description
--------------

ROVEX is a 10 Gb/s NRZ transmitter slice for a detector-readout ASIC on IHP
SG13G2. It takes a 64-bit word at 156.25 MHz and drives CML through pad,
package and a short trace into an optical module's laser-driver input. The
fast path is npn13G2 HBT CML on VCC (2.5 V), and the slow stages are sg13_lv
CMOS on VDD (1.2 V).

The logic builds a 64-bit frame in one word cycle and hands it to the
transistors as two 32-bit words at 312.5 MHz. Eight static CMOS 4:1 cells
make 8 streams at 1.25 Gb/s, and HBT CML latches serialize them 8:4 and 4:2.
A half-rate 2:1 mux clocked at 5 GHz makes the 10 Gb/s stream. Every slower
clock comes from the board's 5 GHz clock through one resettable CML and CMOS
divider chain, so the latency is the same after every reset.

The predriver is three CML stages with HBT active-inductor loads. Their base
resistance is set by a 4-bit peaking code, so the peaking at 5 GHz is tuned
to the channel. This tunable shunt peaking is the technique of the design.
The output stage is an HBT pair with an 8 mA tail behind two 50 ohm pull-up
legs of rppd switched by hv PMOS. A sequencer in the logic calibrates the
legs against an off-chip 50 ohm resistor through a replica leg and a
comparator.

The driver's core (predriver, output stage and both pull-up legs) is drawn
from the kit's cells and measures 240.5 by 105.0 um. Every figure marked
extracted in this datasheet simulates its extracted capacitance, with every
other block a schematic with estimated wire loads.

2. Block diagram
----------------

The data path, clock chain and calibration loop are shown below.

::

   data[63:0] ──► logic: frame, gearbox, sequencer, registers
        │ 32 bits at 312.5 MHz
        ▼
   mux4_cmos × 8 (4:1, retimed at 1.25 GHz) ──► cmos_to_cml × 8
        ──► ser2 × 4 (8:4) ──► ser2 × 2 (4:2) ──► mux2_halfrate (5 GHz)
        ──► predriver (3 stages, peaking code) ──► output_stage (8 mA)
        ──► pullup × 2 (calibration code), esd ──► txp, txn

   clk5g ──► clock_receiver ──► cml_divider ÷2 ÷2 ──► cml_to_cmos
        ──► cmos_divider ÷2 ÷2 ÷2 ──► 625, 312.5 and 156.25 MHz (clk_word)

   bias: bandgap across a 1:20 copy of the pull-up leg ──► vbn to every tail
   vcc_ref, rext ──► replica (4 mA in CAL) ──► comparator ──► sequencer

3. Pins
-------

The pins of the slice are in the following table.

================  =========  ============================  ================================================
Pin               Direction  Domain and level              Description
================  =========  ============================  ================================================
clk5g_p, clk5g_n  input      CML, AC-coupled on the board  5 GHz half-rate clock, 100 ohm on chip to the
                                                           receiver's own common mode, 100 nF a pin on the
                                                           board, valid only once the pins have settled
                                                           after power-up (section 6)
txp, txn          output     CML at VCC                    10 Gb/s serial data, about 400 mVppd into the
                                                           100 ohm double termination
rext              analog     about 0.2 V under VCC in CAL  off-chip 50 ohm reference to the board node of
                                                           vcc_ref
vcc_ref           supply     2.5 V                         supply of the replica leg alone, loaded in CAL only
data[63:0]        input      CMOS, clk_word                word, captured on the rising edge of clk_word,
                                                           of which framed mode sends data[47:0]
clk_word          output     CMOS                          156.25 MHz word clock from the divider chain
clk_cfg           input      CMOS                          40 MHz free-running sequencer and register clock
rst_n             input      CMOS, clk_cfg                 asynchronous reset, released synchronously to
                                                           clk_cfg
reg_addr[3:0]     input      CMOS, clk_cfg                 register address
reg_wdata[7:0]    input      CMOS, clk_cfg                 register write data
reg_write         input      CMOS, clk_cfg                 high writes at the rising edge of clk_cfg
reg_rdata[7:0]    output     CMOS                          read data of the addressed register
ready             output     CMOS, clk_cfg                 high in RUN
fault             output     CMOS, clk_cfg                 any time-out flag set
VCC               supply     2.5 V                         HBT fast path, bias, pull-ups and converters
VDD               supply     1.2 V                         CMOS stages and logic
VSS               supply     0 V                           ground
================  =========  ============================  ================================================

4. Registers
------------

The register map is in the following table. Registers sit on the register
bus in the clk_cfg domain, and bits not listed read 0.

=======  ========  ======  ======  =====  =========================================================
Address  Register  Bits    Access  Reset  Description
=======  ========  ======  ======  =====  =========================================================
0        CONTROL   1:0     RW      0      mode: 0 framed, 1 PRBS7, 2 transparent, 3 sent as framed
0        CONTROL   2       W       0      start, restarts the sequence from BIAS and clears the
                                          time-out flags, self-clearing and read as 0
0        CONTROL   3       RW      0      cal_override, the CAL_CODE write value is used outside CAL
1        PEAKING   3:0     RW      0      peaking code, higher codes peak more
2        CAL_CODE  4:0     RW      16     reads the code found by the sequencer, and a write sets
                                          the code used while cal_override is set
3        STATUS    1:0     R       0      state: 0 BIAS, 1 CAL, 2 ALIGN, 3 RUN
3        STATUS    2       R       0      ready
3        STATUS    3       R       0      bias_timeout
3        STATUS    4       R       0      cal_timeout
3        STATUS    5       R       0      align_timeout
4        FRAME_ID  3:0     RW      0      identification count value, loaded as described below
=======  ========  ======  ======  =====  =========================================================

A write of CONTROL.mode or FRAME_ID reaches the word domain at a frame
boundary, so no frame leaves in a mode that was not selected. Writes made
before ALIGN take effect at the first frame, whatever their number.

The identification count (frame bits 60 to 63, most significant bit first)
advances by one, modulo 16, on every framed frame and holds through PRBS7
and transparent frames, so a return to framed mode continues the count. It
is loaded from FRAME_ID at the first frame boundary after ALIGN releases the
word-domain clear and at the boundary that loads a FRAME_ID write, and at no
other time. A CONTROL write never moves it. In RUN a FRAME_ID write is handed
to the word domain on the clk_cfg edge after the one that takes it, or once
an earlier write has been acknowledged, and is loaded on the third clk_word
edge after that. The frame registered on the fourth clk_word edge carries the
written value if it is framed, and otherwise the next framed frame carries
it.

5. Operating conditions
-----------------------

The slice is specified over the conditions in the following table.

==============================  ========  ========  ========  =====
Parameter                       Min       Typ       Max       Unit
==============================  ========  ========  ========  =====
VCC and vcc_ref                 2.375     2.5       2.625     V
VDD                             1.14      1.2       1.26      V
junction temperature            -20       27        105       C
clk5g frequency                           5                   GHz
clk5g amplitude, differential             300                 mVpp
clk_cfg frequency                         40                  MHz
rext                            49.95     50        50.05     ohm
==============================  ========  ========  ========  =====

The clock receiver was simulated at 300 mVppd, and at 800 mVppd it still
gives no HBT operating-area warning at any corner (schematic,
``clock_receiver_max_tb``). The sign-off corners are in the following
table. Four crossed corners were run on every block
alone and are described in the crossed-corner notes, section 1.

======  ===  =============================  ======  =======  ===========
Corner  MOS  Resistors, capacitors, HBTs    VDD     VCC      Temperature
======  ===  =============================  ======  =======  ===========
tt      tt   typical                        1.2 V   2.5 V    27 C
ss      ss   wcs                            1.14 V  2.375 V  105 C
ff      ff   bcs                            1.26 V  2.625 V  -20 C
======  ===  =============================  ======  =======  ===========

The channel is the project's own model, an RLGC ladder with skin and
dielectric loss of 6.03 dB at 5 GHz for the line alone (schematic,
``channel_loss``), 200 fF of pad and ESD at each end and a 100 ohm
differential termination at the far end. A 2 dB line
serves the model's peaking table. No compliance with any standard is
claimed.

With the bias off at 2.625 V and 1.26 V, the whole slice reaches its DC
operating point at -20 C and 105 C at tt, ss and ff, and no lv device sees
more than VDD (1.260 V), within the 1.32 V limit (schematic with the
extracted driver core, ``bench/op/bias_off.tcl``, lane notes, section 5.9).
No row of the specification judges it, so it runs outside CI.

6. Bring-up and calibration
---------------------------

Once rst_n is released with clk5g valid, the sequencer brings the slice up
on clk_cfg without a command. It enables the bias, the calibration replica
and the comparator together and waits for 16 cycles of bias_ok. CAL then
takes its first comparator decision 48 cycles after it starts, counted from
the start of CAL alone, so that neither a quick bias_ok nor a restart can
bring it before the replica has settled. From code 16 it steps the
calibration code by one code every 16 cycles until the comparator changes
sign. Of the two codes around the change it keeps the one whose replica leg
is still above rext. ALIGN then clears the word domain, holds the divider
chain in reset for 8 cycles and releases it, and the sequencer enters RUN
once clk_word has run for 16 cycles. A time-out in BIAS (4096 cycles) or
ALIGN (256 cycles) stops the sequence with its flag set. A time-out in CAL
(1024 cycles) sets the code to 16, sets its flag and goes on.

The clock is AC-coupled on the board, and the slice is designed for 100 nF on
each pin, as in the clock receiver's testbench. At power-up both capacitors
are empty, so with a source referred to ground the pins start near 0 V and
charge to the receiver's common mode, 0.6 V under VCC, through its 6 kohm
common-mode resistor. The time constant is about 1.2 ms (hand figure from
those two values, both capacitors in parallel). While the pins are low the
receiver's input pair is off and no clock reaches the divider chain.
Because BIAS and CAL end a few microseconds after the release (trace below),
rst_n must be released only once the clock is valid. A release before then
ends in an ALIGN time-out with align_timeout and fault set, which a
CONTROL.start write clears by restarting the sequence from BIAS.

The training trace below comes from the RTL in Icarus on the replica model
at ss with rext at 50 ohm, where bias_ok follows the enable after 0.3 us
(``make training``). The code rises from 16 to 27, where the comparator
falls, and 26 is kept. CAL takes 224 cycles (5.6 us), and RUN is reached
6.73 us after the reset release. On the tt and ff tables the same bench
finds code 14 with CAL in 80 cycles and code 4 in 240 cycles. The trace's
model answers at once, while the logic testbench's model gives the wrong
decision for the first 162.5 ns after the replica's enable, the longest
settling of the calibration transient.

The calibration that sign-off judges is a transient from the bias enable
through CAL, in which the RTL sequencer drives the transistor bias, replica,
comparator and level shifters at each corner. Its code is the one that the
output-resistance bench and the lane use. The replica settles within
162.5 ns of its enable at tt, ss, ff and the four crossed corners, and the
first decision comes 1.80 to 2.13 us after the enable (schematic, commit
0d99dff, calibration notes, section 4). With the bias detector of this
revision bias_ok rises 0.34, 0.52 and 0.23 us after the enable at tt, ss
and ff, once the tail is within 1 %.

.. image:: training.png
   :alt: calibration code and comparator decision against time, RTL on the replica model at ss

The codes that the loop finds with the transistor replica and comparator,
and the pad resistance they give, are in section 7.

The calibration error budget is in the following table. The specification
allows 45 to 55 ohm, and the budget holds half of that for the loop itself.
The last three lines are not cancelled by the loop. The wire resistance of
the legs is a hand figure, because sign-off extracts capacitance only and
the replica leg is not drawn. It stays in the budget until the replica is
drawn as the pad leg is, so that the same wire resistance sits in both.

=============================  ==========  ===============  ===============================================
Part                           Budget      Figure           Source
=============================  ==========  ===============  ===============================================
code step                      1.5 %       0 to +1.0 %      schematic, calibration notes, section 5
comparator offset, 3 sigma     1.5 %       0.9 %            schematic, 30 samples, calibration notes, section 3
current mirrors                1 %         0.48 %           schematic, 30 samples, calibration notes, section 2
replica against pad leg        1 %         not separated    in the mismatch samples below
whole loop, 10 samples at tt   5 %         +0.6 to +2.4 %   extracted, ``rout_mismatch``, CI run of ca7b943
drift after calibration        none        -2.3 to +3.3 %   extracted, ``make rout-drift``, calibration
                                                            notes, section 10
leg wire resistance            none        +2.6 to +3.2 %   hand extraction of one leg at tt, layout
                                                            notes, section 5
worst sum, high side           10 %        +8.9 %           the three lines above added, 54.5 ohm
=============================  ==========  ===============  ===============================================

The worst sum is the arithmetic sum of the loop's worst sample, the drift of
a cold calibration read hot at ss and the wire resistance of a whole leg. It
is a hand stack, not a run.

7. Results
----------

The results at the three corners are in the following table. They come from
the CI run of commit ca7b943 unless the source says otherwise. In every
figure marked extracted, the driver's core is the extracted layout and every
other block is a schematic with estimated wire loads. Model figures are
estimates of the model under the jitter and noise stated below.

======================================  ===========  =========  =========  =========  =========  ===============================
Figure                                  Limit        tt         ss         ff         Source     Run
======================================  ===========  =========  =========  =========  =========  ===============================
PRBS7 bit errors                        0            0          0          0          extracted  ``bench/lane.tcl``
bits compared on transistors            127 min      256        256        256        extracted  ``bench/lane.tcl``, 361 bits
                                                                                                 simulated a corner
far-end eye height, PRBS7               200 mV min   212.8 mV   207.3 mV   201.3 mV   extracted  ``bench/lane.tcl``
far-end eye height, worst pattern       none         198.4 mV   196.0 mV   191.6 mV   extracted  ``bench/lane.tcl``, fitted
                                                                                                 single-bit response
far-end eye width                       0.65 UI min  0.874 UI   0.829 UI   0.912 UI   extracted  ``bench/lane.tcl``
energy, both supplies, clocks           24 pJ/bit    12.00      11.29      12.69      extracted  ``bench/lane.tcl``
                                        max at tt    pJ/bit     pJ/bit     pJ/bit
latency, clk_word edge to pad           20 ns max    15.30 ns   15.05 ns   15.45 ns   extracted  ``bench/lane.tcl``, logic share
                                                                                                 ``bench/logic.tcl``
HBT operating-area warnings             0            0          0          0          extracted  ``bench/lane.tcl``
model pattern eye against lane eye      20 % max     11.67 %    16.65 %    1.55 %     model and  ``bench/lane.tcl``
                                                                                      extracted
serializer setup margin                 100 ps min   365 ps     189 ps     457 ps     schematic  ``bench/retime.tcl``
serializer hold margin                  100 ps min   292 ps     513 ps     148 ps     schematic  ``bench/retime.tcl``
output pair settled steering, code 15   0.60 to      0.655      0.672      0.673      schematic  ``driver_tran``, commit c77e3e7
                                        0.75
output pair V_BC on transitions         0.4 V max    0.369 V    0.392 V    0.343 V    schematic  ``driver_tran``, commit c77e3e7
statistical eye height, BER 1e-12       200 mV min   170.5 mV   156.9 mV   179.1 mV   model      ``bench/model.tcl``, 6 dB
                                                                                                 channel
statistical eye width, BER 1e-12        0.65 UI min  0.741 UI   0.700 UI   0.783 UI   model      ``bench/model.tcl``, 6 dB
                                                                                                 channel
output resistance after calibration     45 to        50.32 ohm  50.30 ohm  50.55 ohm  extracted  ``bench/rout.tcl``, code found
                                        55 ohm       (14)       (26)       (4)                   in brackets
output resistance, 10 mismatch samples  45 to        50.29 to                         extracted  ``bench/rout.tcl``, both pads
                                        55 ohm       51.21 ohm
return loss, worst 10 MHz to 5 GHz      10 dB min    10.99 dB   11.64 dB   10.38 dB   extracted  ``bench/rl.sp``
peaking range at 5 GHz, code 15 less 0  3 dB min     6.13 dB    4.57 dB    6.32 dB    extracted  ``bench/peaking.sp``
driver core DRC violations, LVS         0, match     0, match                         layout     ``signoff/driver.toml``
logic bench failures                    0            0                                RTL        ``bench/logic.tcl``
outputs unknown after reset             0            0                                RTL        ``bench/logic.tcl``
latency spread over 16 resets           0 UI         0 UI                             RTL        ``bench/logic.tcl``
======================================  ===========  =========  =========  =========  =========  ===============================

The steering and V_BC limits are the design's own (design review of the
built slice, finding V2), not rows of the specification. The worst-pattern
eye is the eye of the worst bit sequence under a single-bit response (2
pre-cursors, 14 post-cursors and an offset) fitted to the lane's own record
at its best phase; the lane notes, section 1.1, give its method and the
fit's error at each corner. The serializer margins are the shifts of a
copy of the clock chain against the reference at which the first bit goes
wrong, at the 4:1 cells' select flip-flops and at the 8:4 stage's capture
of the converted bits (clocking notes, section 6).

The lane simulates 361 bit periods at each corner on transistors and compares
256 of them with the PRBS7 sent, 768 bits in all, with no error. Every
seven-bit pattern of PRBS7 appears twice in each corner's compared bits. A run of
that length proves no low error rate. The statistical eye is an estimate of
the model, built from the driver's single-bit response at the corner, with
1 ps RMS of random jitter (stated, not simulated) and the voltage noise of
the driver's ``.noise`` run at the 6 dB far end (model notes, sections 1
and 2).

8. Peaking code
---------------

The model's driver deck runs code 15 alone, which the driver's transistor
PRBS runs put ahead of code 14 at every corner by 10.8 to 16.6 mV (driver
notes, section 13). Linear superposition, which the model uses, overstates
the ringing of code 15 that the output pair clips, and ranked code 14 first
at some corners before. The lane therefore takes code 15 at every corner,
on both channels. PEAKING resets to code 0, so the code for the channel must
be written after every reset.

9. Latency
----------

Latency runs from the clk_word edge that captures a word to the zero
crossing at the pad where that word's first bit starts. Its parts are in the
following table (CI run). The logic share is 112 UI from the RTL in Icarus
(``bench/logic.tcl``), and the analog share is the rest of the lane's figure
(extracted driver, ``bench/lane.tcl``).

===============================  ==========  ==========  ==========
Part                             tt          ss          ff
===============================  ==========  ==========  ==========
logic, word cycle and gearbox    11.20 ns    11.20 ns    11.20 ns
launch, 4:1, serializer, driver  4.10 ns     3.86 ns     4.26 ns
total                            15.30 ns    15.06 ns    15.46 ns
===============================  ==========  ==========  ==========

The latency is the same after every reset. Over 16 resets from random
divider, retiming and flop states, the logic bench finds a spread of 0 UI.
The CML divider's first edge after a reset release moves by 26, 19 and 33 fs
over three releases at tt, ss and ff (schematic, ``cml_divider_tb``), and the
CMOS divider starts on the same edge after both releases of its bench at
every corner (schematic, ``cmos_divider_tb``).

10. Energy by block
-------------------

The supply current and power of each block group at tt are in the following
table. Each figure comes from the block's own bench, and the run is named.
CML blocks draw the constant current of their tails, so an operating point
or a transient average gives their figure. CMOS blocks draw charge on every
edge, so their figures are transient averages. Every block figure is from
the schematic at tt. The output stage, predriver and 4:1 cell figures were
run again on the present design (commit ddb5dbc).

===============================  ======  ========  =========  =======  ====================================
Group                            Supply  Current   Power      Kind     Run
===============================  ======  ========  =========  =======  ====================================
output stage and pull-ups        VCC     8.54 mA   21.34 mW   static   ``driver_split``, .op
predriver                        VCC     6.89 mA   17.22 mW   static   ``driver_split``, .op
CML serializer tree              VCC     16.56 mA  41.40 mW   static   ``ser2_1g25_tb`` 1.80 mA x 4,
                                                                       ``ser2_2g5_tb`` 2.69 mA x 2,
                                                                       ``mux2_halfrate_tb`` 3.98 mA
clock chain, CML part            VCC     9.15 mA   22.88 mW   static   ``clock_receiver_tb`` 2.63 mA,
                                                                       ``cml_divider_tb`` 6.40 mA for two,
                                                                       ``cml_to_cmos_tb`` 0.12 mA
cmos_to_cml, 8 data and 1 reset  VCC     3.78 mA   9.45 mW    static   ``cmos_to_cml_tb`` 0.42 mA x 9
CMOS 4:1 cells and dividers      VDD     2.39 mA   2.87 mW    dynamic  ``mux4_cmos_tb`` 0.179 mA x 8,
                                                                       ``cmos_divider_tb`` 0.29 mA,
                                                                       ``cml_to_cmos_tb`` 0.67 mA
bias with the 1:20 leg copy      VCC     0.71 mA   1.78 mW    static   ``bias_tail``
level shifters                   VDD     < 1 nA    0          static   ``driver_op`` of the CI run
sum                                                116.94 mW           11.69 pJ/bit
lane, CI run                     both              120.10 mW  dynamic  ``bench/lane.tcl``, extracted driver,
                                                                       12.01 pJ/bit
===============================  ======  ========  =========  =======  ====================================

The predriver and output-stage figures were measured for this table with
``driver_split``, an operating point of the schematic core with the
predriver on one VCC source and the output stage with both pull-up legs on
another. It holds vbn at the bias's 1.062 V of the CI run, the input at the
serializer's held levels, peaking code 15 and calibration code 14, and
drives the pads, the 6 dB channel and the far end
(``make bench DECK=bench/blocks/driver_split.sp CORNER=tt``). The mux4_cmos figure was
measured for this table with ``mux4_cmos_tb`` at tt (``make bench``),
averaged from 12 to 35.6 ns over its eight known words with 0 bit errors.
The other figures are those of the CML latch, divider and serializer notes,
section 4, the clock receiver, converters, CMOS divider and 4:1 notes,
section 3, and the pull-up leg and bias notes, section 4. The lane's split
between the supplies comes from its supply record in the CI run, averaged
over whole word cycles from 12 ns as the lane's own energy figure of that
run is.

The sum is 11.66 pJ/bit, 0.31 pJ/bit (2.6 %) below the lane's 11.97 pJ/bit.
Nearly all of the difference is at VCC, where the sum is 1.23 mA short. The
block benches set their tails with 100 uA into a diode-connected unit, which
holds that unit at V_DS = V_GS, while the bias sets 100 uA at V_DS = 0.6 V.
Tails at a lower V_DS therefore carry 3 to 4 % less in the benches (driver
notes, section 11). The lane's own operating-point decks in the CI run, on
the bias's vbn, give the static VCC currents in the following table.

=================================================  =========  ==========
Lane part at its operating point (CI run, tt)      VCC        Block sum
=================================================  =========  ==========
driver, without the leg copy                       15.35 mA   15.46 mA
CML serializer tree                                17.21 mA   16.56 mA
clock receiver and both CML dividers               9.61 mA    9.03 mA
cmos_to_cml, 8 data and 1 reset                    4.00 mA    3.78 mA
cml_to_cmos                                        0.12 mA    0.12 mA
bias with the leg copy                             0.71 mA    0.71 mA
total                                              47.00 mA   45.66 mA
=================================================  =========  ==========

Their total equals the lane's own VCC current at its operating point
(47.00 mA), against 46.88 mA averaged while it runs. The CML serializer tree
and the clock chain draw 0.65 and 0.58 mA more in the lane than in their
benches, which accounts for most of the difference. At VDD the block sum is
0.05 mA below the lane. The launch buffers and the bench logic of the lane
are on a separate supply and are not counted.

The calibration replica draws current only in BIAS and CAL, which last about
3 us at tt from the bias enable, and is not in the lane. Its figures at tt are in the following table.

=====================================  =========  ========  ========  ==================================
Part                                   Supply     Current   Power     Run
=====================================  =========  ========  ========  ==================================
replica leg                            vcc_ref    4.11 mA   10.27 mW  ``replica_dc``, .op
rext, from the board node of vcc_ref   board      4.11 mA   10.27 mW  ``replica_dc``, .op
replica mirror and bandgap             VCC        0.17 mA   0.42 mW   ``replica_dc``, .op
comparator                             VCC        0.11 mA   0.26 mW   ``comparator_tb``, 0.105 mA
=====================================  =========  ========  ========  ==================================

The replica figures are the operating point of ``replica_dc`` at code 14
(``make bench DECK=bench/blocks/replica_dc.sp CORNER=tt``), whose ``ifeed``
is the VCC current. Outside CAL both blocks draw less than 1 nA.

11. Logic timing
----------------

The logic goes through the kit's stock OpenROAD flow on ihp-sg13g2 by one
short script (``flow/flow.tcl``), timed at the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) libraries with a 5 % derate and the flow's
extracted parasitics. The 32 outputs are held to the 4:1 cells' capture
window on the falling edge of the 312.5 MHz clock, measured on transistors.
The results of the routed layout are in the following table (CI run).

====================================  ==========  ==========  =========
Figure                                Slow        Fast        Limit
====================================  ==========  ==========  =========
worst setup slack                     0.578 ns    1.090 ns    0 min
worst hold slack                      0.270 ns    0.111 ns    0 min
clock insertion at word_o             0.451 ns    0.212 ns
detailed-route violations             0                       0
cells                                 1998
core area                             83,150 um2
====================================  ==========  ==========  =========

The output delay on the word is the 4:1 cells' setup from ``d0`` rising at
ss, 101 ps before the ``ck312`` fall, plus 3.3 ps of clock delay from the
divider to the cells, rounded to 110 ps, and the hold is 250 ps
(``mux4_cmos_setup_tb``, clocking notes, section 5). The flow took 179 s
of wall time and 311 CPU s in the CI run. The budget of the output word and the flow's
settings are in the flow notes, sections 2 to 4.

12. Not met
-----------

The model's statistical eye height at BER 1e-12 on the 6 dB channel is
170.5, 156.9 and 179.1 mV at tt, ss and ff, below the specification's 200 mV at every corner (model
estimate on the extracted driver, CI run). No driver with this 8 mA tail
meets it: on the project's channel with 1 ps RMS of jitter and 1 mV RMS of
noise the best tail-bounded two- or three-tap driver reaches 190.0 mV with
ideal edges and 182.4 mV with 20 ps edges (design review of the built slice,
finding V7). The lock marks the row out of reach from the records of its
three attempts (``doc/records``), and it stays printed as unmet with its
best figure.

The stretch eye height of 280 mV is missed at every corner (201.6 mV at ff
is the worst). The stretch energy of 14 pJ/bit is met with 12.01 pJ/bit.

The 8:4 to 4:2 hand-over in the serializer, which no row covers, has at
least 104 ps of hold and 232 ps of setup margin at tt, ss, ff and the four
crossed corners, and the 8:4 capture has at least 144 ps of setup and of
hold margin there (schematic, ``bench/retime.tcl``, clocking notes,
section 6.2). The return loss at the
crossed corners with bcs resistors was 10.33 to 10.37 dB, met with 0.3 dB to
spare, with the driver before the output pair's redesign (extracted driver,
crossed-corner notes), and was not run again.

The lane at the four crossed corners on the extracted driver carries 256
bits without an error at each, but its eye at ss_bcs_hot is 199.6 mV, 0.4 mV
under 200 mV (``make corners``, code of commit 3eb26f8, crossed-corner notes,
section 10.2.2). No locked corner judges it, and it is not fixed. In 21
mismatch samples of the bias at tt (schematic, by hand), bias_ok falls above
2.30 V in 4 at 105 C and the tail spreads 2.7 % (one sigma) at 2.375 V
(pull-up and bias notes). The following were not run: the lane with
mismatch, and wire resistance in the extraction. The retime bench at the
crossed corners ran by hand outside CI, with every margin above 100 ps
(clocking notes, section 6.2). A hand extraction of one
pull-up leg with resistance put it 3.2 % above the schematic, so the
calibrated pad resistance would sit about 3 % above the extracted figures
(drawn driver notes, section 5). The replica and the calibration copy are
not drawn.

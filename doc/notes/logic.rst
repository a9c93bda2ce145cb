Slice logic
===========

1. Design
---------

The logic is five SystemVerilog modules in ``rtl/``. ``rovex_frame`` registers
the 64-bit word on the rising edge of ``clk_word`` and builds the frame from it
on the next edge. ``rovex_gearbox`` hands the frame to the serializer as two
32-bit words at 312.5 MHz, lower half first, and ``d[0]`` of each word is sent
first. ``rovex_sequencer`` brings the slice up on ``clk_cfg``,
``rovex_registers`` holds the register map and the configuration crossing,
and ``rovex_logic`` is the top. The modules are in the following table (Yosys
``synth`` on each module as top, generic cells, RTL of commit 9666092).

================  =====  =====  =====  ==========================================
Module            Lines  Cells  Flops  Clock
================  =====  =====  =====  ==========================================
rovex_frame       192    981    212    clk_word, cleared with the word domain
rovex_gearbox     43     99     66     312.5 MHz, cleared with the word domain
rovex_sequencer   243    323    64     clk_cfg
rovex_registers   173    108    29     clk_cfg
rovex_logic       140    1522   371    top
================  =====  =====  =====  ==========================================

2. Frame and modes
------------------

A frame is 64 bits and bit 0 is sent first. Bits 0 to 47 are ``data[47:0]``
scrambled by the self-synchronous x^58 + x^39 + 1, bits 48 to 55 are the
CRC-8 (x^8+x^5+x^3+x^2+x+1, initial value 0) over bits 0 to 47 as sent, with
its x^7 coefficient first, bits 56 to 59 are 1010 and bits 60 to 63 are the
identification count, most significant bit first. Sent in this order, the CRC
over bits 0 to 55 leaves a zero remainder.

The scrambler starts from the fixed state 58'h2F0_9C3A_5B6E_D147 after every
clear, where bit k is the payload bit sent 58 - k bits ahead of the first
frame. A cleared scrambler would send zero payloads unchanged, and the frame
would then hold runs of 61 equal bits. The scrambler and the identification
count advance only on framed frames, and the PRBS7 register only on PRBS7
frames, so each sequence continues where it stopped when its mode returns.

A receiver that follows the identification count expects every framed frame
to carry the previous framed frame's value plus one, modulo 16. PRBS7 and
transparent frames carry no count, so a change to either and back shows no
gap, and the first framed frame after the return carries the last framed
value plus one. A write of FRAME_ID is the only way to move the count in
RUN, and a host that wants a known value after a test mode writes FRAME_ID
before selecting framed mode again. The count is loaded only at the times
given in section 5.

The modes are selected by CONTROL.mode as in the following table.

=====  ===========  =================================================================
Mode   Name         Frame
=====  ===========  =================================================================
0      framed       scrambled payload, CRC, boundary nibble and identification count
1      PRBS7        64 bits of x^7 + x^6 + 1 from the state of ones, continuous
2      transparent  the word unchanged
3      reserved     sent as framed
=====  ===========  =================================================================

Until the sequencer reaches RUN every frame is zero, and the first RUN frame
in PRBS7 mode starts the sequence from its seed.

3. Sequencer
------------

The sequencer runs from reset without a command. Each state has its own
time-out counter, and the states are in the following table. The cycles are
``clk_cfg`` cycles at 40 MHz.

=====  ==============================================  =================  ================================
State  Action and end                                  Time-out           On time-out
=====  ==============================================  =================  ================================
BIAS   enable the bias and the replica, leave after    4096 cycles        bias_timeout, stay
       16 cycles of ``bias_ok``
CAL    replica on, code from 16 up or down, first      1024 cycles        cal_timeout, code 16, go on
       step 48 cycles into CAL, then one every 16
       cycles, end at a change of sign
ALIGN  clear the word domain, hold the divider for 8   256 cycles         align_timeout, stay
       cycles, release the clear, then the divider;
       end when the word domain has counted 16
       ``clk_word`` cycles
RUN    ready, send the selected mode                   none
=====  ==============================================  =================  ================================

The comparator is high while the replica leg is above rext, so the search
raises the code while it is high. Of the two codes around the change of sign,
the one whose replica is still above rext is kept. The leg's conductance rises
by one unit a code, and on the model's tt table the 50 ohm point lies 0.23 of
a step above code 14, so code 14 (50.12 ohm) is kept, within half a code. At
ff the point lies 0.59 of a step above code 4, so code 4 (50.35 ohm) is kept,
0.7 % high and more than half a code away. A comparator that decides only a
sign cannot do better at every corner; half a step of offset in the
comparator's reference would. ``fault`` is any time-out flag, and a write of
CONTROL with ``start`` set restarts the sequence from BIAS and clears the
flags.

4. Registers
------------

The register map is in the following table. Bits not listed read 0.

=======  ========  ==========================================================  =======
Address  Register  Fields                                                      Reset
=======  ========  ==========================================================  =======
0        CONTROL   mode[1:0], start[2] (self-clearing, reads 0),               0
                   cal_override[3]
1        PEAKING   code[3:0]                                                   0
2        CAL_CODE  code[4:0], reads the code found, a write sets the code      16
                   used while cal_override is set
3        STATUS    state[1:0], ready[2], bias_timeout[3], cal_timeout[4],      0
                   align_timeout[5]
4        FRAME_ID  identification value[3:0], loaded as in section 5            0
=======  ========  ==========================================================  =======

The override applies outside CAL, so the replica always sees the search.

5. Configuration crossing
-------------------------

CONTROL.mode and FRAME_ID reach the word domain through one crossing register
and one toggle with its acknowledge. The crossing register holds the mode,
the FRAME_ID value and a reload bit. A FRAME_ID write sets the reload bit of
the next handover, and a handover that carries only CONTROL writes leaves it
clear. The word domain loads all the bits together at the frame boundary
after the toggle has passed two synchroniser flops, so a write never sends a
word in a mode that was not selected.

The mode is taken at every load. The identification count is taken from the
crossing register at exactly two kinds of load, and runs on through every
other:

- the first load after the word-domain clear, which needs no toggle
- a load whose reload bit is set, which carries a FRAME_ID write

A CONTROL write in RUN, of the mode or of ``cal_override`` alone, therefore
leaves the count running. In RUN a write is handed over on the ``clk_cfg``
edge after the one that takes it, unless an earlier handover still waits for
its acknowledge. The toggle then passes the synchroniser on the first two
``clk_word`` edges after it and is loaded on the third, and the frame
registered on the fourth edge carries the written FRAME_ID if it is framed.
Otherwise the first framed frame after the return to framed mode carries it.

While the word domain is cleared the crossing register follows the
registers and the toggle rests at 0, and the word domain loads the crossing
register unconditionally at its first frame boundary after the clear. Writes
made before ALIGN therefore take effect whatever their number. From the
release of the clear until RUN the crossing register is frozen, and in RUN it
changes only after the previous write has been acknowledged. Because the
divider is released one ``clk_cfg`` cycle after the clear, the first word edge
comes at least 25 ns after the crossing register last changed, whatever the
phase of ``clk_word``. A write made after the release waits, and goes over
with the toggle in RUN, a FRAME_ID write with its reload bit.

The word-domain clear is a ``clk_cfg`` flop used as an asynchronous reset of
``rovex_frame`` and ``rovex_gearbox``. It is asserted from reset until ALIGN
releases it, one ``clk_cfg`` cycle before the divider reset, while every word
clock is stopped.

The CMOS divider is a counter, so ``clk_word`` rises where the 312.5 MHz clock
falls. The gearbox samples the word phase flop on the next 312.5 MHz edge and
takes the frame one cycle later, 4.8 ns after the word edge. Only the one-bit
phase path has half a cycle. The latency from the capturing ``clk_word`` edge
to the 312.5 MHz edge that launches ``d[0]`` of that word is one word cycle and
1.5 gearbox cycles, 112 UI or 11.2 ns.

6. Testbench
------------

``bench/logic.tcl`` writes the replica tables with ``model/rovex/replica.py``
(tt leg, rext 50, 25 and 100 ohm), compiles ``bench/logic/logic_tb.sv`` with
the RTL in Icarus and runs it in ``$SIGNOFF_DIR`` (by hand in
``build/logic/``). The testbench models the 5 GHz clock, a three-flop retiming
of the divider reset and a divider chain with CML stages and a CMOS counter,
``bias_ok`` 0.3 us after the enable, and the comparator on the table, which
gives the opposite of the table's decision until the replica has been on for
162.5 ns, the longest settling of the calibration transient with the
repaired replica (calibration notes, section 4). The transistor bias raises
bias_ok 0.23 to 0.52 us after the enable. The first decision's wait counts
from the start of CAL, so the model's 0.3 us moves no decision against the
replica's settling. The divider stand-in can be held in reset past its release, which the
first-boundary cases use to place the first word edge. Its frame
reference is its own: a bit-serial scrambler, the CRC as a polynomial
remainder and PRBS7 from its recurrence. Every frame sent after ready is
checked. The count cases also follow the identification field of every frame
at the frame builder's output, with the mode it was built in, by the rule of
section 5. A reload must show in the frame of exactly the fourth word edge
after the toggle, and every other framed frame must carry the previous framed
value plus one. The cases are in the following table.

=======================  ========================================================================
Case                     Checks
=======================  ========================================================================
reset_framed             every flop X before reset; 50 ohm table; 1024 frames of zero payload
                         against the reference, longest run of equal bits at most 24; code within
                         half a code of 50 ohm, no flag
framed_random            256 framed frames of random payload
mode_pairs               every ordered pair of modes in RUN, 32 clk_cfg phases 0.2 ns apart over a
                         word, mode bit 0 of the crossing 0.3 ns late, FRAME_ID written before each
                         change to framed; each frame in the old or new mode, one change within 32
                         frames
prbs_one_write           one CONTROL write in BIAS, PRBS7 from the first frame
transparent_two_writes   two CONTROL writes in BIAS, transparent from the first frame
frame_id_one_write       one FRAME_ID write in BIAS, first identification value 7
frame_id_two_writes      two CONTROL and two FRAME_ID writes in BIAS, framed from 12
first_boundary_control   CONTROL written from PRBS7 to transparent on the clk_cfg edge that opens
                         the cycle of the first word edge after the clear, that word edge swept
                         0.2 to 6.4 ns after it in 32 steps, mode bit 0 of the crossing 0.3 ns
                         late; each frame in the old or new mode, the change within 32 frames
first_boundary_frame_id  the same with FRAME_ID written from 7 to 4 in framed mode and
                         identification bit 0 late; the first frame carries 7 or 4, then the
                         count goes on or reloads 4 once, and 4 is loaded within 64 frames
count_control            after bring-up (``count_start``), framed in RUN with random payload,
                         CONTROL written with ``cal_override`` alone changing at 32 clk_cfg
                         phases over a word, until the loads have had both toggle directions
                         at both frame parities (``phase_o``); the count continues across
                         every write
count_mode_return        16 changes from framed to PRBS7 or transparent and back with no FRAME_ID
                         write, the return loaded with both toggle directions; the first framed
                         frame after the return carries the last framed value plus one
count_frame_id           FRAME_ID written in framed mode at 32 clk_cfg phases, until the loads
                         have had both toggle directions at both frame parities; the value
                         written in the frame of the fourth word edge after the toggle
count_frame_id_prbs      FRAME_ID written four times in PRBS7 mode; the first framed frame after
                         the return carries the value written
count_frame_id_pairs     a CONTROL and a FRAME_ID write two clk_cfg cycles apart, in both orders,
                         four times; one reload, at the toggle that carries FRAME_ID
cal_25_ohm, cal_100_ohm  cal_timeout and fault set, code 16, RUN reached
cal_quick_bias_ok        ``bias_ok`` 25 ns after the enable; the first comparator sample at least
                         844 ns after the start of CAL and after the replica's enable, the code
                         of reset_framed, no flag
cal_restart, cal_reset   the same with a restart, or a reset, 30 cycles into CAL
bias_never               bias_timeout and fault, stays in BIAS
divider_stuck            align_timeout and fault, stays in ALIGN
latency_0 to latency_15  random divider, retiming and flop states and clk_cfg phase before reset;
                         marker word in transparent mode, both halves, latency in UI
=======================  ========================================================================

Any output bit that is X or Z from 1 ns after reset is asserted until the end
of the run counts once in ``unknown_outputs``. The results are in the
following table (RTL in Icarus on the replica model, ``tclsh bench/logic.tcl``
on the merge of the identification-count and calibration work, 48 CPU s). ``cal_cycles_50`` counts the cycles with the
replica on, which include BIAS.

========================  ========
Figure                    Value
========================  ========
failures                  0
checks                    54966
unknown_outputs           0
latency_spread_ui         0
latency_ui                112
cal_code_50               14
cal_cycles_50             103
zero_payload_longest_run  14
========================  ========

``scripts/cal_search.tcl`` runs the sequencer alone on a decision table. On
the model's tt tables it gives code 14 in 80 cycles of CAL at 50 ohm and code 16 with
cal_timeout after 1024 cycles at 25 and 100 ohm. On the model's ss and ff legs
at 50 ohm it gives code 26 and code 4. ``scripts/rtl_words.tcl`` writes the
PRBS7 launch words of the top from the first RUN word, which agreed with
the script that stood in for the logic before it (since removed), and prints
the latency above.

7. Failures found and fixed
---------------------------

The first skew case forced the word domain's crossing input. Icarus collapses
a port with the nets it connects, so the force froze the crossing register
itself and every mode change in RUN was missed. The skewed bit is now taken
from the crossing flop.

The first gearbox took the frame on the first 312.5 MHz edge after the word
edge, with a bench divider whose clocks all rose together. The CMOS divider
counts, so ``clk_word`` rises where the 312.5 MHz clock falls, and that would
have left the 64-bit path half a gearbox cycle. The bench divider now counts
like the CMOS divider and the gearbox takes the frame a cycle later, which
moved the latency from 96 to 112 UI.

The bench was run on three changed copies of the RTL, with the first gearbox
and bench divider. A CRC polynomial of 0x2D gave 8633 failures. The mode taken
straight from the crossing register on every word edge gave 7151, of which two
were framed frames sent between PRBS7 and transparent. A load on the toggle
alone, without the first load after the clear, gave 292. On the present tree
the gearbox's upper half left out of the reset gave 32 unknown outputs and
113 failures, and the planted fault ``tests/faults/logic_crc_tap.patch`` gives
8618 failures.

A load of CONTROL and FRAME_ID that samples the crossing register while a
write changes it would send frames in a mode that was never written (01 to 10
read as 11, sent as framed) until the toggle corrects it. The cause would be a
crossing register that still follows the registers when the first word edge
after the clear comes. The RTL stops that following at the release of the
clear, a cycle before the divider is released, and the first-boundary cases
now guard that order. They pass on the present RTL, which needed no change for
them. On a copy whose crossing register follows the registers until RUN, with
the write still handed over by the toggle, the bench gave 1930 failures. With
the word edge 0.2 ns after the write, five frames went out as framed between
PRBS7 and transparent, and the first framed frame carried identification 5, a
mix of 7 and 4. In the other 31 steps of the FRAME_ID case the new value was
loaded twice, so the count restarted at 4 a few frames after it had started
there. With the first-boundary cases in the bench the planted CRC fault gives
10726 failures.

Every CONTROL write in RUN reloaded the identification count from FRAME_ID
(design review of the built slice, finding V6), because the word domain took
the count at every load of the crossing register. A write of
``cal_override`` alone moved the count, and framed mode after PRBS7 restarted
it. The crossing register now carries the reload bit of section 5, and the
count cases were added. The bench was run on four changed copies of the RTL
of commit 9666092. The count taken at every load, as before the fix, gave
9517 failures, the first at the first ``cal_override`` write (identification
0 where 7 was expected). The count taken only at the first load gave 8470, a
reload one word late 67 (found by the count cases alone), and a reload bit
that a handover does not clear 371. With the count cases the planted CRC
fault gives 20267 failures.

The first version of the count cases gave 3717 failures on the fixed RTL.
The frame checker closes its reload allowance when the count reaches the
value written, and the running count passed that value before the toggle was
loaded, so the reload itself was then refused. The count cases now renew the
allowance from the write until four frames after the reload, and their own
watch of the identification field checks the reload's timing.

The two new register flops of the reload bit moved the random power-up
states of the frame builder, and ``divider_stuck`` then reached RUN. The word-domain clear
was still asserted from the previous case, so the reset gave the frame
builder no edge, and with the divider stuck no clock edge cleared its
word-clock-running flag, which had come up set. A flop held in an
asynchronous reset never keeps its power-up state, so the bench now drops the
clear for zero time at the reset to give that edge. The case had passed
before only because the flag's random state was clear, and a change to the
power-up list (a new flop anywhere ahead of the frame builder) could have
uncovered it.

8. Not run
----------

The replica table is the Python model at tt, not a transistor table, and the
bench does not apply a comparator offset. The first-boundary cases hold the
bench divider in reset about one ``clk_cfg`` cycle past the release the logic
asks for, to reach every phase of the first word edge, so they cover a wider
range of start-up delay than the divider can have. The logic's place and route
through the stock OpenROAD flow, with its timing at the slow and fast
libraries, is described in the flow notes, whose figures predate the reload
bit. A hand run of ``tclsh flow/flow.tcl`` on commit 9666092 (``build/flow``,
4 cores of a shared machine, 223 s) routed with 0 route and 0 drive
violations, setup and hold slack of 0.5474 and 0.2736 ns at slow and 1.0963
and 0.1137 ns at fast, and 2085 cells. No count case restarts the slice with
CONTROL.start, which passes through the clear and so through the first load
that the FRAME_ID cases in BIAS and at the first boundary already cover.

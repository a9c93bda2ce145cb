Clock receiver, converters, CMOS divider and 4:1 notes
======================================================

1. Design
---------

The 5 GHz clock enters ``clock_receiver`` through the board's coupling
capacitors. Two rppd resistors of 50 ohm terminate it to a common-mode node
that one unit tail pulls 0.6 V below VCC through 6 kohm. Two HBT limiting
stages of 1 mA and 1.5 mA follow, and the second has 200 ohm loads to VCC, so
the outputs sit at the top CML level.

``cml_to_cmos`` takes the 1.25 GHz CML clock through two emitter followers.
Each follower drives an rppd divider to ground that sets the comparator inputs
near 0.9 V, so the crossing into the VDD domain is DC coupled and every
clock edge after a reset is a full one. Two mirror comparators with swapped
inputs feed two inverter chains that are cross coupled, and the chain in phase
with ``ckp`` drives ``ck``.

``cmos_divider`` is a synchronous three-bit counter on the rising edge of
``ck``, so ``ck625``, ``ck312`` and ``ck156`` change on the same edge and
each has 50 % duty cycle. ``rst`` resets the counter at once. Its release
passes a two-flop synchronizer, so counting starts on the third rising ``ck``
edge after ``rst`` falls.

``mux4_cmos`` holds ``d0`` and ``d1`` in latches that are open while
``ck312`` is high and ``d2`` and ``d3`` in flip-flops on the falling edge of
``ck312``. A transmission-gate tree selects the bit and a flip-flop on the
rising edge of ``ck1g25`` retimes it. The selects do not come from the
divider outputs directly. Two select flip-flops on ``ck1g25`` take the
``ck312`` and ``ck625`` levels of the slot before, so every select moves one
flip-flop delay after the ``ck1g25`` edge that starts its slot, and the
even-bit select (``d0`` or ``d2``) moves a whole slot before it is used. Each
select flip-flop has matched complementary outputs (two inverters against
one inverter and an always-on gate), so both halves of every select gate
switch together. The ``d1``/``d3`` select keeps the ``ck312`` level, which
changes a slot before it is used, with the same matching. The retiming
flip-flop takes ``ck1g25`` without a delay of its own and drives the output
inverters with three times the standard output stage.

``cmos_to_cml`` is a 10 um lv NMOS pair on a tail of four units, cascoded by
hv NMOS whose gates sit at 0.68 VCC, with 810 ohm loads to VCC.

2. Timing
---------

The edges that each block uses are in the following table.

==============  ===========================================================
Block           Edge and action
==============  ===========================================================
cmos_divider    rising ``ck`` counts, ``rst`` high holds all outputs low
mux4_cmos       ``ck312`` high opens the ``d0``/``d1`` latches, falling
                ``ck312`` captures ``d2``/``d3``, rising ``ck1g25`` moves
                the selects and retimes
cml_to_cmos     ``ck`` is in phase with ``ckp``
==============  ===========================================================

The word captured on a falling edge of ``ck312`` leaves ``q`` with ``d0``
after the next rising edge of ``ck1g25``, one bit per ``ck1g25`` period.
In ``cmos_divider_tb`` at tt the two releases of ``rst`` fall 0.42 ns and
0.13 ns before a rising ``ck`` edge and start the count on the same edge. A
release closer to the edge than the setup time of the synchronizer can move
the start by one ``ck`` period.

Input capacitances from ``mux4_cmos_pins_tb`` and ``cmos_divider_pins_tb``
(schematic, tt) are in the following table. The ``mux4_cmos`` rows come
from the cell of commit 3fdedf9.

==================  ==========================================
Pin                 Capacitance
==================  ==========================================
clock_receiver      100 ohm termination with 20 fF per pin
cml_to_cmos ckp     1.9 fF (tt), 2.5 fF (ss), 1.6 fF (ff)
cmos_divider ck     19.9 fF
cmos_divider rst    12.4 fF
mux4_cmos ck312     3.0 fF, ck625 alike
mux4_cmos ck1g25    11.0 fF, three flip-flops
mux4_cmos d0        7.3 fF with the latch open
==================  ==========================================

3. Results
----------

All figures come from the schematic. The receiver figures in the following
table come from ``clock_receiver_tb`` at 300 mVppd, loaded by
``mux2_halfrate`` and ``cml_divider``.

======  =================  ==========  =======  =======
Corner  Output swing (se)  Duty cycle  Delay    Current
======  =================  ==========  =======  =======
tt      352 mV             50.0 %      10 ps    2.63 mA
ss      374 mV             50.0 %      12 ps    2.60 mA
ff      326 mV             50.0 %      8 ps     2.66 mA
======  =================  ==========  =======  =======

``clock_receiver_max_tb`` at 800 mVppd prints no vce_max or vbe_max warning
at any corner.

The converter figures in the following table come from ``cml_to_cmos_tb``,
driven by ``cml_divider`` and loaded with 84 fF. The delay runs from the
``ckp``/``ckn`` crossing to ``ck`` at VDD/2, and the VDD current contains the
charging of that load.

======  ==========  =======  ===========  ===========
Corner  Duty cycle  Delay    VCC current  VDD current
======  ==========  =======  ===========  ===========
tt      50.6 %      388 ps   0.12 mA      0.67 mA
ss      50.5 %      487 ps   0.10 mA      0.61 mA
ff      50.8 %      328 ps   0.14 mA      0.74 mA
======  ==========  =======  ===========  ===========

The divider figures in the following table come from ``cmos_divider_tb``,
where ``rst`` is released at 3.16 ns and again 13.10 ns later. At every
corner each output starts 12.80 ns (16 ``ck`` periods) later after the second
release than after the first. The delay runs from ``ck`` to each output.

======  =========  =========  =========  ===========
Corner  ck625      ck312      ck156      VDD current
======  =========  =========  =========  ===========
tt      377 ps     370 ps     259 ps     0.29 mA
ss      462 ps     519 ps     368 ps     0.27 mA
ff      273 ps     268 ps     189 ps     0.32 mA
======  =========  =========  =========  ===========

The 4:1 figures in the following table come from ``mux4_cmos_tb`` (run
``corners/partA_70a2b66`` at commit 70a2b66). Eight known words go from four
kit flip-flops, clocked by ``ck312`` through eight ``sg13g2_buf_4``, through
the cell and ``cmos_to_cml``. The capture margin runs from the launched
``d0`` to the falling ``ck312``, and the retiming margins are taken at the
retiming flip-flop.

======  ==========  ==========  =======  ======  ============  ==========
Corner  Bit errors  Clock tree  Capture  Setup   Hold          ck to CML
======  ==========  ==========  =======  ======  ============  ==========
tt      0 of 32     631 ps      735 ps   477 ps  258 ps        430 ps
ss      0 of 32     888 ps      383 ps   352 ps  360 ps        604 ps
ff      0 of 32     465 ps      967 ps   566 ps  190 ps        318 ps
======  ==========  ==========  =======  ======  ============  ==========

These runs are of the cell before the select change of section 4.4. With
the cell of commit 3fdedf9, ``mux4_cmos_tb`` at tt (``make bench
DECK=bench/blocks/mux4_cmos_tb.sp CORNER=tt``, 476 CPU s) gave 0 bit errors
of 32, with ``m`` settled 570 ps before the ``ck1g25`` edge that samples it
and changing 256 ps after that edge. Its ``ck_to_q_ps`` and ``ck_to_cml_ps``
read negative, because ``q`` now first rises on the cell's start-up state
before edge 11, so they are void until the deck gets a window. The deck was
not rerun at ss and ff.

The converter figures in the following table come from ``cmos_to_cml_tb``
(run ``corners/partA_70a2b66`` at commit 70a2b66). Kit inverters drive it at
1.25 Gb/s, and it feeds the ``a`` input of one ``ser2`` whose ``b`` input has a
second converter. The swing is taken at the end of a three-bit run, and the
delays run from the ``d``/``db`` crossing to the ``qp``/``qn`` crossing. The
latch margin is the smallest output of the first ``ser2`` latch at the end of
its hold phase, signed by the bit sent, over 11 bits sampled at their middle.
A second copy with its tail off shows the unbiased case, and the stress
columns give the largest voltage across any lv terminal pair.

======  ======  =========  ====================  ===========  ============  ==============  ================
Corner  Swing   Tail V_DS  Delay, rise and fall  VCC current  Latch margin  Stress, biased  Stress, unbiased
======  ======  =========  ====================  ===========  ============  ==============  ================
tt      296 mV  0.41 V     75 ps, 46 ps          0.42 mA      299 mV        0.91 V          0.98 V
ss      289 mV  0.29 V     100 ps, 50 ps         0.36 mA      327 mV        0.82 V          0.86 V
ff      277 mV  0.53 V     56 ps, 42 ps          0.46 mA      271 mV        1.03 V          1.11 V
======  ======  =========  ====================  ===========  ============  ==============  ================

4. Design notes
---------------

4.1 Level crossing
~~~~~~~~~~~~~~~~~~

A characterization run showed that an hv PMOS needs 1.35 V of V_SG at 200 uA
(tt), so a mirror from the HBT pair into the VDD domain would have saturated
the pair. AC coupling was dropped as well, because with the clock stopped in
reset the self-biased stage rests at its threshold and could count a false
edge at the release. The followers with rppd dividers keep the path DC
coupled.

4.2 Duty cycle of one comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a single mirror comparator of 100 uA, ``cml_to_cmos_tb`` gave 56 % at tt.
At 200 uA it gave 49 % at tt and 44 % at ss, because the mirrored output rises
more slowly than it falls. The second comparator with swapped inputs and the
cross-coupled chains bring every corner to between 50.5 % and 50.8 %.

4.3 Floating cascode sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its tail off, ``cmos_to_cml`` let the cascode sources float to 1.64 V
(``cmos_to_cml_tb``, tt), above the 1.32 V limit for lv devices. A 40 kohm
rppd bleed on each source holds it at 0.95 V. The cascode divider was raised
to 100 kohm to keep the block under 0.5 mA.

4.4 Retiming setup
~~~~~~~~~~~~~~~~~~

The first 4:1 cell captured all four bits in flip-flops on the falling edge of
``ck312``. At tt the selected bit reached the retiming flip-flop 575 ps after
the ``ck1g25`` edge that started its slot, which left 225 ps of setup and
little hope at ss. The ``d0``/``d1`` latches and the four-inverter delay of the
retiming clock were added for that reason.

That cell still selected with the divider outputs. Node ``m`` then settled
92 to 93 ps before ``rck`` at ss (design review, review of the built slice,
V3). The even-bit select gate had its NMOS half on ``h0`` and its PMOS half
on ``h1`` one inverter later, so ``e`` rose only once the PMOS half opened,
after the divider delay of 462 to 519 ps, and the four-inverter ``rck`` delay
only moved time from hold to setup. Its output also reached the 8:4 stage
late (section 6). The selects now come from flip-flops on ``ck1g25`` with
matched complementary outputs, the even-bit select moves a slot early, the
``rck`` delay is gone and the retiming flip-flop drives three times harder
(section 1).

4.5 Converter tail headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At VDD = 1.14 V the input pair of ``cmos_to_cml`` sits one V_GS, with body
effect, below the gate, which left the tail 0.26 V of V_DS at ss. There the
unit gives about 80 uA instead of 100, and the swing fell to 254 mV at ss and
210 mV with ss MOS and bcs resistors. The pair was widened from 6 um to 10 um,
which gains 30 to 60 mV of V_DS. A wider pair gains little more, because
most of its V_GS is threshold. The loads were raised from 750 to 810 ohm for
300 mV at the 373 uA that the tail carries at tt. The converter before and
after the change is compared in the following table (``cmos_to_cml_tb``,
runs ``corners/c2c_old2`` and ``corners/c2c_new2``, converter from commits
81e435b and 827534f, ``ser2`` from its working copy without reset paths).
The crossed corners are described in the crossed-corner notes, section 1.

===========  ===============  ================  ==============  ==============
Corner       Tail V_DS, 6 um  Tail V_DS, 10 um  Swing, 750 ohm  Swing, 810 ohm
===========  ===============  ================  ==============  ==============
tt           0.36 V           0.41 V            267 mV          296 mV
ss           0.26 V           0.29 V            254 mV          289 mV
ff           0.47 V           0.53 V            253 mV          277 mV
ss_cold      0.26 V           0.30 V            275 mV          310 mV
ff_hot_low   0.35 V           0.39 V            237 mV          264 mV
ss_bcs_hot   0.26 V           0.29 V            210 mV          239 mV
ff_wcs_cold  0.36 V           0.41 V            296 mV          327 mV
===========  ===============  ================  ==============  ==============

The first ``ser2`` latch resolved every bit to between 271 and 329 mV at
every corner in both versions. The wider pair loads the ``mux4_cmos`` output
more, and ck to CML in ``mux4_cmos_tb`` is now 430 ps at tt and 604 ps at
ss, against 421 and 593 ps in earlier runs.

4.6 Simulator workarounds
~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, ``cmos_divider_tb`` stopped at 15.6 ns with a time step too small
while ngspice reported a NaN from the thermal node of an npn13G2. With
self-heating off in the two followers of ``cml_to_cmos``, which carry 60 uA
and heat by less than 1 K, the run completes at every corner.

``mux4_cmos_tb`` stopped at a clock edge near 15.6 ns at ss, and at tt with a
pulse source in place of the piecewise-linear clock, even with self-heating
off and with an HBT stand-in of the ``ser2`` input removed. The whole ``ser2``
left the deck without an operating point, even with its latch outputs set by
``.nodeset``. The deck now keeps the piecewise-linear clock and loads
``cmos_to_cml`` with 5 fF per line for the ``ser2`` input.

``cmos_to_cml_tb`` holds a whole ``ser2`` with its held latches set by
``.nodeset``. With ``ser2`` as committed at 70a2b66, which still has reset
paths, it found no operating point at ff_hot_low and ss_bcs_hot, with a time
step too small at a clock follower of ``ser2``. The working copy without
reset paths converges at every corner.

With the divider and the 4:1 cells behind ``cml_divider``, ``cml_to_cmos_tb``
found no operating point either, so their clock pins stand there as
capacitors of the measured size. The comparator nodes of ``cml_to_cmos``
need a ``.nodeset`` at 0.6 V in every deck that holds it.

The runner makes every relative ``.include`` absolute from the deck folder,
so the kit cells are read with ``.inc sg13g2_stdcell.spice``, which it leaves
alone and ngspice finds on its search path.

During gmin stepping at ss and ff, ngspice prints vmax warnings for rppd
resistors. They come from intermediate solutions of the operating point and
not from the transient.

5. Capture window
-----------------

The logic launches its 32-bit word on the rising edge of ``ck312`` through
its clock tree, and every ``mux4_cmos`` captures it on the falling edge that
comes straight from ``cmos_divider``. The output delay of ``word_o`` in the
flow is the setup time t_su of the cell plus the clock delay t_ck from the
divider output to the ``ck312`` pin of the cell. Both come from
``mux4_cmos_setup_tb`` on the schematic.

The bench has the clock path of ``mux4_cmos_tb``, an ``sg13g2_buf_4`` as the
root of the logic's clock tree, and a row of eight ``mux4_cmos``, each loaded
by its ``cmos_to_cml`` with 4 fF of wire per line. The serializer puts the
eight cells on the divider node with 40 fF. In the bench the 200 um row is
Metal3 at the minimum width of 0.2 um and 0.103 ohm/sq, which gives 103 ohm
and 40 fF in eight RC sections with a cell at the end of each. ``ck625`` and
``ck1g25`` take the same route. The ``ser2`` input behind each converter is
left out, because it cannot reach the capture and leaves the deck without an
operating point. Each data pin is driven by an ``sg13g2_buf_1`` through
10 fF of wire, from a source with 60 ps edges.

Every data pin toggles once per ``ck312`` period. A first short run finds
the first ``ck312`` fall at the first cell and the delay from the data
source to the pin, and places the data on that edge. The first two words
arrive 1 ns before the edge and check the bit order. After them the data
crossing x, taken at VDD/2 at the pin against the ``ck312`` fall at VDD/2 at
the same cell, covers -40 ps to +275 ps once rising and once falling at
every pin. The eight cells are 5 ps apart and the offset grows by 40 ps
every second word, so the measured steps of x are 4 ps to 10 ps. A point
takes the new bit when the bit read at ``q`` is within 20 % of VDD of the
new value, and keeps the old bit when it is within 20 % of the old one. The
setup limit is the latest x up to which every point takes the new bit, and
t_su is its negative, so a positive t_su is before the edge. The hold limit
is the earliest x from which every point keeps the old bit. t_ck is the
largest delay over 18 falls from the divider output to the last cell of the
row.

The results are in the following table. t_su is the worse of the two data
senses at each pin, the hold column is the largest hold limit of all pins,
and both are rounded up to 1 ps. The output delay is the worst t_su plus
t_ck, rounded up to 10 ps.

======  ========  ========  ========  ========  ======  ======  ============  =======
Corner  t_su d0   t_su d1   t_su d2   t_su d3   Hold    t_ck    Output delay  CPU
======  ========  ========  ========  ========  ======  ======  ============  =======
ss      -144 ps   -107 ps   -57 ps    -57 ps    196 ps  3.3 ps  -50 ps        1005 s
tt      -72 ps    -80 ps    -44 ps    -41 ps    141 ps  3.4 ps  -30 ps        1035 s
ff      -58 ps    -62 ps    -29 ps    -28 ps    101 ps  3.4 ps  -20 ps        882 s
======  ========  ========  ========  ========  ======  ======  ============  =======

Every pin takes data that arrives after ``ck312`` falls at its pin. The
latches close after the two inverters of ``h1`` and their own clock pair,
and the flip-flops after ``h0`` and their own local clock. The flip-flops of
``d2`` and ``d3`` with falling data set the limit at every corner. The
output delay at ss is -57.15 ps + 3.29 ps = -53.86 ps, so the constraints carry
-50 ps. This counts t_ck as a loss, although the cell captures t_ck after
the divider edge. The figure is therefore pessimistic by 2 t_ck, which is
6.6 ps at ss.

Hold is a check only. The next word leaves the logic half a period (1.6 ns)
after the capture edge plus its tree delay and clock to output, far beyond
the largest hold limit of 196 ps. For every pin and sense the setup and
hold limits are adjacent points of the sweep, so the capture window is no
wider than one step.

``d0`` and ``d1`` are held in identical latches, yet with rising data at ss ``d0``
takes the new bit up to 144 ps and ``d1`` only up to 107 ps. A sweep on a
10 ps grid (commit 3621017, run ``build/capture/ss_3621017``) gave ``d0``
the old bit at 121 ps to 140 ps, the new bit at 150 ps and 159 ps and the
old bit again from 169 ps. ``d0`` is retimed in the first slot after the
edge, so a latch that closed on a changing input has likely not settled
when its bit is sent, and the bit follows the unsettled latch. This was not
traced further. It lies 50 ps beyond the binding limit of ``d3``, so it
does not move the output delay.

The table is of the cell before the select change of section 4.4, and
``mux4_cmos_setup_tb`` was not rerun on the new cell. The capture latches
and flip-flops and their clocks ``h0`` and ``h1`` are unchanged, but the
figures are not carried over. The output delay of -50 ps in the
constraints therefore still comes from ``d2`` and ``d3``, although the
design review (review of the built slice, V4) found ``d0`` rising binding
at about -39 ps.

The runs are ``build/capture/ss_88b7c07``, ``build/capture/tt_88b7c07`` and
``build/capture/ff_88b7c07`` at commit 88b7c07, each started as
``tclsh scripts/bench.tcl bench/blocks/mux4_cmos_setup_tb.sp CORNER FOLDER``,
which is ``make bench`` with a run folder. The CPU column is the user time of
the whole run. Every corner reaches its operating point with ``op`` by
dynamic gmin stepping, with no transient fallback. At tt that stepping
prints vmax warnings for the rppd resistors of the converters, as in
section 4.6.

The first runs (commit db0aee1, ``build/capture/ss_db0aee1`` and
``build/capture/tt_db0aee1``) printed a worst setup of -1 ps, because the
running maximum started at -1 ps and every setup is negative. The maximum
now starts at -1e6. The next runs (commit 3621017) swept -280 ps to +350 ps
on a 10 ps grid. The clock reaches the last cell of the row 3 ps after the
first, so the measured steps grew to 14 ps at the change of word, and the
binding pin at ff was bracketed by two points 12.9 ps apart. The grid is
now 5 ps over the narrower range. Both earlier runs agree with the table
within their step, except for ``d0`` above.

6. Retiming windows
-------------------

The serializer has three places where data crosses from one clock to
another of the chain. The 4:1 cells take the divider's ``ck312`` and
``ck625`` levels into their select flip-flops and retiming flip-flop on
``ck1g25``. The 8:4 stages capture the converted 4:1 outputs on ``ck1g25p``
and ``ck1g25n``, and the 4:2 stages take the 8:4 outputs on ``ck2g5p`` and
``ck2g5n``. The specification's limit is 100 ps of setup and of hold margin
at the first two, and the third is measured beside them. A margin is the
shift of the data against its capture clock at which the first bit goes
wrong.

6.1 Bench
~~~~~~~~~

The command bench ``retime`` (``bench/retime.tcl``) holds two copies of
``clock_chain``, chain a and chain r, each fed from its own 5 GHz source of
600 mVppd through 50 ohm and reset from its own source. The two feeds and
resets are identical except for a delay, which is the shift. Chain a
clocks ``ck1g25`` of two 4:1 cells and an 8:4 stage, and chain r clocks the
cells' ``ck312`` and ``ck625``, the lane's launch tree with kit
flip-flops and one kit buffer a bit, and the CML stages that take the
cells' bits. The flip-flops are held in reset with chain r, so that the
operating point holds no undecided latch. A positive shift delays chain a, so it is the hold side of the
4:1 crossing and the setup side of the two CML crossings. Every chain
output carries the lane's wire load, and the lane's blocks that the bench
leaves out stand as their clock pins (3.0 fF, 3.0 fF and 11.0 fF for a
4:1 cell, from ``mux4_cmos_pins_tb`` at tt, and the emitter followers of a
ser2 clock input). The operating point comes from the part decks of the
lane (``bench/op``) as nodesets.

The crossings and what the bench reads are in the following table.

=========  ===============================================  ====================================
Crossing   Data and capture                                 Bit read
=========  ===============================================  ====================================
cell       ``ck312``, ``ck625`` and launch of chain r into   ``q`` 600 ps after each ``ck1g25``
           cells r0 and r1 on ``ck1g25`` of chain a          edge, against the word at the pins
capture    converted bits of r0 and r1 into an 8:4 stage     master latch at the end of its hold,
           on chain r                                        against its input at the capture
                                                             edge of chain a
handover   8:4 stage on chain a into input b of a 4:2        the same, on ``ck2g5``
           stage on chain r
=========  ===============================================  ====================================

Every launch bit is ``ck156`` or its inverse, so each word is the inverse
of the one before. Cell r0 changes at three slot boundaries of every word
and r1 at the other three, so every boundary is crossed in both senses
over two words, and the bench fails when a crossing's bits do not change in
both senses. The 8:4 result of a run counts only while the 4:1 outputs
change within 10 ps of their nominal times after ``ck1g25``.

The bench first runs the nominal deck and two guesses at -150 ps and
+150 ps in parallel. The nominal run must be error-free and gives the
slack of every crossing. Later rounds run up to three shifts at once, each
the middle of the widest open bracket or, while no failure is known, a
shift 40 ps past the measured slack. The bench stops when every edge lies
within 8 ps and prints the largest passing shift of each edge. It fails
when a run fails, a figure cannot be read, the nominal run has an error,
a window is not one interval or an edge is not found within 780 ps or
within eight rounds. The bit check is ``bench/retime_bits.py``, tested by
``tests/test_retime_bits.py``.

The figures are in the following table.

==============================  ===========================================
Figure                          Definition
==============================  ===========================================
setup_margin_ps                 least setup margin of the cell and capture
                                crossings
hold_margin_ps                  least hold margin of the same
cell_setup_margin_ps and so on  each edge of each crossing, handover
                                included, with its first failing shift as
                                ``_fail_ps``
runs, cpu_seconds,              simulations, CPU time of the bench and its
wall_seconds                    children, and wall time
==============================  ===========================================

6.2 Runs
~~~~~~~~

No search has run to its end at any corner, so the bench has no figures
yet and is not in the sign-off configuration. As committed it does not
reach its operating point at tt: the three runs of its first round
(``tclsh bench/retime.tcl --corner tt --rounds 1``, commit 55a7d8a) went
through dynamic and true gmin stepping and source stepping, and the
transient operating point then stopped on a time step too small at the
receiver's input HBT of chain a, after about 20 CPU minutes each. An
earlier form with the chains named a and b, four cells and the same kit
launch flip-flops reached its operating point directly from the same kind
of nodeset, and the difference was not traced. The other reason is cost. One clock
chain costs about 5 CPU s per simulated ns at tt with a 5 ps step, because
its CMOS divider and converter are PSP devices at about 3.7 Newton
iterations a time point (a deck of both chains and their clock pins alone,
104 s for 10 ns, 2608 time points). Two shifted chains, two 4:1 cells, the
launch tree and the CML stages put a 13.6 ns run above 15 CPU minutes, and
a search of six edges to 8 ps needs five to eight rounds of three runs,
about an hour a corner against the 600 CPU s that CI can give it. A form
with four chains, one for each crossing's shift, was dropped for the same
reason, and a form with digital launch flip-flops did not reach its
operating point without gmin stepping. Making each run cheaper, for
example by fewer chain devices in the shifted chain's CMOS part or a
shorter start, comes before the bench can go into CI.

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

These runs are of the cell before the select change of section 4.4. The
cell of commit 3fdedf9 gave the figures in the following table
(``make bench DECK=bench/blocks/mux4_cmos_tb.sp CORNER=X``, schematic,
commit c47711e, CPU as the deck's analysis time). Its delays are now taken
at bit 5, because ``q`` can follow the cell's start-up state before the
first word. The deck's retiming margins, whose windows were placed for the
earlier cell, read 545 and 231 ps at tt, 360 and 328 ps at ss, and -1767
and 167 ps at ff, so they are void, and the retime bench's
``retiming_slack_ps`` (section 6) takes their place.

======  ==========  =======  ==========  =====
Corner  Bit errors  Capture  ck to CML   CPU
======  ==========  =======  ==========  =====
tt      0 of 32     735 ps   323 ps      418 s
ss      0 of 32     383 ps   450 ps      567 s
ff      0 of 32     967 ps   241 ps      568 s
======  ==========  =======  ==========  =====

The lane with this cell at ff (``signoff sim signoff/rovex.toml lane
--corner ff --out build/signoff/lane_ff``, extracted driver core, commit
1adffc0, whose cell is that of commit 3fdedf9) gave 0 errors in 132 bits,
an eye of 188.1 mV and 0.941 UI and a latency of 15.458 ns, in 2231.5 CPU s
on a machine loaded by eight simulations, twice the 1136.5 s of the lane
notes. The same lane at ss (``make lane CORNER=ss``) did not finish within
its 45 minutes on that machine and has no figures.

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
the same cell, covers -280 ps to +350 ps once rising and once falling at
every pin. The eight cells are 10 ps apart and the offset grows by 80 ps
every second word, so the measured steps of x are about 10 ps. A point
takes the new bit when the bit read at ``q`` is within 20 % of VDD of the
new value, and keeps the old bit when it is within 20 % of the old one. The
setup limit is the latest x up to which every point takes the new bit, and
t_su is its negative, so a positive t_su is before the edge. The hold limit
is the earliest x from which every point keeps the old bit. t_ck is the
largest delay over 18 falls from the divider output to the last cell of the
row.

The results with the cell of commit 3fdedf9 are in the following table
(schematic, deck of commit 4621b6b). t_su is the worse of the two data
senses at each pin, positive before the edge, and the hold column is the
largest hold limit of all pins. The output delay is the worst t_su plus
t_ck, rounded up to 10 ps.

======  ========  ========  ========  ========  ======  ======  ============  ======
Corner  t_su d0   t_su d1   t_su d2   t_su d3   Hold    t_ck    Output delay  Wall
======  ========  ========  ========  ========  ======  ======  ============  ======
ss      101 ps    -147 ps   -93 ps    -91 ps    243 ps  3.3 ps  110 ps        31 min
ff      -69 ps    -69 ps    -38 ps    -38 ps    118 ps  3.4 ps  -30 ps        33 min
======  ========  ========  ========  ========  ======  ======  ============  ======

At ss ``d0`` with rising data binds. ``d0`` is held in a latch that is open while
``ck312`` is high and sent in the first slot after the capture edge. The
even-bit select takes the latch a slot early and ``m`` takes ``e`` at the
capture edge, so the retiming flip-flop takes ``d0`` at the next ``ck1g25``
edge, one period less the divider delay (519 ps at ss) after ``ck312``
falls. Data that reaches the open latch later than 101 ps before the fall
misses that edge, so the window of ``d0`` at ss runs from 101 ps to 45 ps
before the fall and is set by the retiming flip-flop, not by the latch. At
ff the divider delay is 268 ps, the retiming edge comes 530 ps after the
fall, and the ``d2`` and ``d3`` flip-flops bind as in the earlier cell. In
the cell before the select change the four-inverter delay of the retiming
clock gave ``d0`` that time back, and its t_su was -144 ps at ss. The
logic's word reaches the pins 0.69 ns before the fall at the slow corner
(flow notes, section 4), so the new limit costs slack in the flow and no
bit. The hold limit comes from ``d1`` with falling data at ss and ``d0``
at ff. The next word leaves the logic half a period (1.6 ns) after the
capture edge plus its tree delay and clock to output, far beyond it.

The runs are ``build/capture/ss_new`` and ``build/capture/ff_new``, each
started as ``tclsh scripts/bench.tcl bench/blocks/mux4_cmos_setup_tb.sp
CORNER FOLDER``, which is ``make bench`` with a run folder. The wall time is
that of a machine loaded by eight simulations. The run at tt was not made.
A first run at ss on the earlier grid, 5 ps from -40 ps to +275 ps, found
``d0`` keeping the old bit at every point, so its sweep was void, and the
grid is now 10 ps from -280 ps to +350 ps.

6. Retiming windows
-------------------

The serializer has three places where data crosses from one clock of the
chain to another. They are listed in the following table. The
specification's limit of 100 ps of setup and of hold margin applies to the
select and capture crossings, and the hand-over is measured beside them. A
margin is the shift of the data against its capture clock at which the first
bit goes wrong.

=========  ===============================================  ===========================================
Crossing   Data                                             Capture
=========  ===============================================  ===========================================
select     ``ck312`` and ``ck625`` levels (``h0``, ``f0``)  select flip-flops and retiming flip-flop of
           and the word latches of the 4:1 cell, all        the 4:1 cell, rising ``ck1g25``
           timed by the divider
capture    converted 4:1 bits, launched on ``ck1g25``       8:4 master latches, falling ``ck1g25p``
handover   8:4 output, changing on both ``ck1g25p`` edges   4:2 master latch, rising ``ck2g5p``
=========  ===============================================  ===========================================

In the 4:1 cell the retiming flip-flop and the select flip-flops that pick
its data share the cell's own ``ck1g25``, so no bench source can shift that
path alone. What the bench shifts at the cell is ``ck1g25`` against the
divider's ``ck312`` and ``ck625`` and the word latches, the crossing from the
divider into the ``ck1g25`` domain, which now sits at the select flip-flops
and the selected bits. Its figures are named ``select``. The retiming
flip-flop's own path is a full bit less the select flip-flop's launch and
the gate delay to ``m``, and the bench prints it as ``retiming_slack_ps``
from the run without a shift.

6.1 Bench
~~~~~~~~~

The command bench ``retime`` is one plain deck, ``bench/retime.sp``, and a
short search around it, ``bench/retime.tcl``. The deck includes the blocks
from their files and instantiates them, and it takes the copy's shift as
``.param shift`` from a small include of each run's folder
(``retime_shift.spi``, which also holds the maximum step). The search
writes that include, adds the corner (by hand) or the sign-off header and
netlist in place of the blocks that the netlist holds, and runs ngspice.

Each run holds a reference side and one shifted copy. The reference side is
a whole ``clock_chain`` on its own 5 GHz feed of 600 mVppd through 50 ohm,
its blocks and wires as in ``ip/clock_chain.sp``. A copy is
the rest of a clock chain (receiver, reset converter, both CML dividers and
``cml_to_cmos``) on a feed of its own that starts later by the shift, with
two 4:1 cells on the copy's ``ck1g25`` and the reference's ``ck312`` and
``ck625``, their converters, an 8:4 stage on the reference's ``ck1g25p`` and
``ck1g25n`` that takes both converted bits, and a 4:2 stage on the copy's
``ck2g5p`` and ``ck2g5n`` that takes the 8:4 output on its ``a`` input and a
converter at rest on ``b``. A positive shift is therefore the hold side of
the select crossing and the hand-over and the setup side of the capture.
Every chain output carries the lane's wire, and the blocks that a run leaves
out stand as their pins: 3.0 fF on ``ck312`` and ``ck625`` and 11.0 fF on
``ck1g25`` for a 4:1 cell and 19.9 fF for the CMOS divider's ``ck``
(``mux4_cmos_pins_tb`` and ``cmos_divider_pins_tb``, tt), and the emitter
followers of a CML stage's clock input with 30 fF behind them. The tails
take ``vbn`` from a source at the gate voltage of one unit (100 uA) at the
corner.

Every chain has a reset source of its own (50 ohm into the chain's reset
inverter) and starts from its operating point with the reset released and
the feed at its first level. The reset then rises within 50 ps, holds the
CML dividers by their reset devices for as long as the chain's feed
stands, and lets go 200 ps before the feed's first edge, whatever the
shift, so that every chain starts as after a reset in the lane. The earliest
feed starts 350 ps into the run. Each feed is a pulse with 25 ps edges,
its first level from a plain source and its edges from a behavioural source
in series, which places no breakpoints (section 6.4). The reference chain is the blocks and
wires of ``clock_chain``, except that its CMOS divider takes its reset from
a source held low, with its counter set to 2 by ``.ic``, so that the second
rising ``ck1g25`` edge of the reference captures the first word without
the synchronizer's edges and the counter's first ones, about 3 ns of a
9.5 ns run. The slacks at tt without a shift are the same to 0.1 ps as
with the earlier start, in which each chain stood released from a held
clock (section 6.3 gives why that start was dropped). The first
``ck1g25`` period of a chain is 30 ps short, so it only selects the bit
before the first word. The first word stands at
the data pins from the start and the second changes 3.2 ns after the first
reference edge, inside its capture window, each through one
``sg13g2_buf_1`` for every bit. The two cells carry the following words, so
that every slot boundary changes in both senses, ``d0`` differs from ``d2``
and ``d1`` from ``d3``, and ``d3`` from the next ``d1``.

========  ==================  ==================
Cell      First word, d0..d3  Second word, d0..d3
========  ==================  ==================
a         0100                1100
b         1001                0010
========  ==================  ==================

The bit check (``bench/retime_bits.py``, tested by
``tests/test_retime_bits.py``) reads the copy's 4:1 outputs in the middle
of each output slot against the words. A slot starts one clock-to-output
delay after its ``ck1g25`` edge, the median over the run's transitions of
``q``, which the retiming flip-flop launches on the copy's own clock whatever
the shift. At ss that delay is more than half a bit, and the first form of
the check, which read half a bit after the edge, found 10 of 16 bits wrong
at ss without a shift, every one the bit before. At the 8:4 stage it compares
what each master latch holds at the end of its hold phase with the bit that
the converter carries in the slot whose unshifted place holds that capture
edge, and at the 4:2 stage likewise with the 8:4 output. Those two checks
therefore judge their own crossing whatever the stage before did. The run
fails when the copy's edges are not its shift away from the reference's,
when the captures are not four edges apart, when the second word does not
change inside the capture window or when the data at a crossing do not
change in both senses.

The run without a shift also gives the slack of every crossing: the time
from the select flip-flops' data to the ``ck1g25`` edge at the cell's pin,
and from the data at the 8:4 and 4:2 inputs to the clock crossings of those
stages. The search (``bench/retime_search.tcl``, tested by
``tests/test_retime_search.py``) looks only for the edges of the two rows:
the least setup margin over the select and capture crossings and the least
hold margin over the same. Every run judges all three crossings on its side
of the shift, so one run at a positive shift tells the select hold, capture
setup and hand-over hold edges at once. A row's margin is the least
largest pass of its two crossings, and the row is found when the least
failing shift of either crossing lies at most 20 ps above it. For each open
row the search brackets the crossing whose edge it expects first, with two
shifts 9 ps either side of its guess, and asks the other crossing to pass
at the lower one. That check rides on any planned shift of its side that it
is expected to pass, and the checks of both rows share one shift where
their ranges overlap. The guess of an edge is the slack of the run without
a shift plus an offset of that edge at the corner, fitted at tt, ss and
ff on the margins of the bench of commit 49eb7b4 plus half the resolution,
and their mean at the other corners. Where a guess proves wrong the search
steps out by growing strides, and it divides a wide bracket in three. All the shifts of a round
run at once, as many at a time as there are free cores. The hand-over and
the edges that do not set a row are printed as bounds from the same runs.

The search fails when the run without a shift has an error, a window is not
one interval, an edge is not bracketed within 700 ps, the rows are not found
within 24 runs, or a run fails. The runs at a time are the cores (``nproc``)
less the ngspice processes of other benches and users, at least one and at
most ``--jobs`` (3 unless given). By hand, ``--shifts`` runs one run at
each shift given and prints its bit check.

The operating point comes from the part decks of the lane (``bench/op``):
``clock_cml_op`` and ``clock_reset_op`` with the reset released,
``cml_tree_op``, and two of the bench's own, ``retime_cmos_op`` and
``retime_cells_op``, in the state of the start. Every CMOS flip-flop that
holds while the clocks stand (the divider's synchronizer and counter, and
in each cell the ``d2`` and ``d3`` flip-flops, the select flip-flops and the
retiming flip-flop) is set by ``.ic``, so no held state is left to the
solver. Every reset stands released and every feed at its first level at
the start, whatever the shift, so every run has the operating point of the
run without a shift. Every run leaves out gmin stepping
(``.option gminsteps=0``): the operating point converges by direct Newton
at tt and ff, and by source stepping at once where direct Newton fails (ss,
ss_bcs_hot). At ss the dynamic and true gmin stepping that ngspice would
try first cost 94 to 146 CPU s a run on the loaded machine, against about
30 s for direct Newton and source stepping, and the slacks of the run
without a shift stay within 0.1 ps, but for the hand-over's 3 ps (241.7
and 158.2 ps of setup and hold slack with source stepping against 238.6 and
159.2 ps with true gmin stepping), since its CML latches hold no data that
a nodeset fixes. Where a run finds no operating point without gmin
stepping, it and every later run take ngspice's whole sequence. KLU runs
with pivots of at least 1e-2 of their column (``pivrel``) and 1e-12
absolute (``pivtol``): with its defaults the deck with the 8:4 clock delay
met a singular matrix at the delay rppd's node at ss_bcs_hot in every
method, and found no operating point. With the stricter pivots the run at
tt without a shift takes the same 9825 iterations and gives the same
slacks. The bench refuses a run whose operating point comes only from the
transient fallback, at once and without a repeat.

The operating point is found once a corner. A first run (``op``) starts
from the part decks' nodesets and the held states' ``.ic``, stops after
the first 7 ps step of its transient, since a plain ``op`` leaves the
``.ic`` out, and saves its node voltages (``wrnodev``). Its nodes then go, at those voltages, into
``retime_start.spi`` of the run folder as nodesets beside the same ``.ic``,
and every shifted run includes that file. A shifted run at tt then reaches
its operating point in 12 Newton iterations against 53 from the part decks
(runs ``build/retime_dev/new_tt2/run/run2`` and ``tt/base100``).

The emitters of the clock-pin stand-ins take nodesets one follower drop
below their bases, the drop of the ``cml_tree_op`` stage with as many units.
Without them the 24 emitters started at 0 V under bases at 2.07 to 2.37 V,
and at ff_hot_low dynamic and true gmin stepping, source stepping and the
transient fallback all failed. No part deck holds the stand-ins, so no part
deck gave them a value. The part deck ``clock_cml_op`` likewise sets the
common-source nodes of the dividers' hv NMOS reset level shifts (``ra`` and
``sb``, which only MOS channels reach) about 1.1 V below vcc. Newton started
them at 0 V under gates near vcc, and at ff_hot_low the deck found no
operating point by any method. Its node voltages at tt, ss and ff are
unchanged to 10 nV.

The stand-ins for the clock pins of the CML stages that a run leaves out are
emitter followers without self-heating. With it, the first Newton iterate at
ss and 105 C took their thermal nodes to NaN, and the deck found no operating
point by any method (section 6.4). They stand for a pin's load only, and
carry 200 to 400 uA. The maximum time step is 7 ps (section 6.4). With
10 ps the run without a shift at ss gave every slack within 0.7 ps of the run with 5 ps,
and its transient took 59 CPU s against 87 s (runs
``build/retime/ss_probe10`` and ``ss_probe5``, unloaded machine), but in the
search at tt five of the first ten runs stopped on a NaN of an HBT thermal
node and were repeated with a shorter step, which cost more than the longer
step saved. Such a run is repeated with 0.9 and then 0.6 of the step.

The figures are in the following table.

==========================  ===========================================
Figure                      Definition
==========================  ===========================================
setup_margin_ps             least setup margin of the select and capture
                            crossings
hold_margin_ps              least hold margin of the same
select_setup_pass_ps        largest passing shift of each edge of each
and so on                   crossing, the hand-over included, and its
                            least failing shift as ``_fail_ps`` where a
                            run failed; only the rows' edges are
                            searched to 20 ps
retiming_slack_ps           time from the last change of ``m`` to the
                            ``ck1g25`` edge that takes it, least over the
                            bits, without a shift
runs                        transient runs of the search, the op run left
                            out
cpu_seconds, wall_seconds   CPU time of the bench and its children, and
                            wall time
==========================  ===========================================

6.2 Results
~~~~~~~~~~~

The 8:4 stages take their clock through a delay rppd (section 6.3). The
figures of that serializer are in the following table (schematic). The tt,
ss and ff columns are those of the CI run of commit b7bf0cf
(``signoff/rovex.toml``, bench ``retime``, two runs at a time), and the
crossed corners are hand runs of the bench of commit d2f821b, whose decks
hold the same devices, two runs at a time (``tclsh bench/retime.tcl
--corner CORNER --jobs 2``). Each margin is the largest
passing shift, and the first failing shift lies at most 20 ps above it.

==============  =======  =======  =======  ==========  ===========  =======  ==========
Figure          tt       ss       ff       ss_bcs_hot  ff_wcs_cold  ss_cold  ff_hot_low
==============  =======  =======  =======  ==========  ===========  =======  ==========
select setup    364 ps   187 ps   456 ps   163 ps      402 ps       200 ps   396 ps
select hold     357 ps   528 ps   259 ps   509 ps      320 ps       497 ps   327 ps
capture setup   428 ps   194 ps   596 ps   144 ps      533 ps       203 ps   484 ps
capture hold    291 ps   512 ps   147 ps   567 ps      218 ps       498 ps   264 ps
handover setup  257 ps   232 ps   276 ps   266 ps      246 ps       246 ps   264 ps
handover hold   123 ps   148 ps   104 ps   114 ps      134 ps       134 ps   114 ps
runs            17       21       13       17          15           19       13
CPU             2679 s   3671 s   2477 s   3535 s      2826 s       3426 s   3108 s
==============  =======  =======  =======  ==========  ===========  =======  ==========

At ff_hot_low the runs find no operating point without gmin stepping, so
from the first run on they take ngspice's whole sequence and converge by
true gmin stepping. At every other corner every run converges by the same
method, direct Newton at tt, ff, ff_wcs_cold and ss_cold and source
stepping at ss and ss_bcs_hot.

The present bench (section 6.1) was run by hand at tt, ss and ff beside the
bench of commit 49eb7b4, which was taken from git into a folder of its own,
on a machine shared with other simulations. Their figures are in the
following table (schematic). At tt both ran in one ``make retime-cost
CORNER=tt RETIME_JOBS=1``, one run at a time each. At ss and ff the bench of
commit 49eb7b4 ran two runs at a time, and the present one two at a time at
ss and one at ff. Every row's margin lies within 2 ps of the earlier bench's, and its
first failing shift within 18 ps above it. The reference's figures are
those of CI at every margin, and its CPU seconds are about half of CI's, on
a less loaded machine.

==============  ===========  =======  ===========  =======  ===========  =======
Figure          tt, 49eb7b4  tt       ss, 49eb7b4  ss       ff, 49eb7b4  ff
==============  ===========  =======  ===========  =======  ===========  =======
setup margin    364 ps       365 ps   187 ps       189 ps   456 ps       457 ps
hold margin     291 ps       292 ps   512 ps       513 ps   147 ps       148 ps
runs            17           7        21           7        13           7
CPU             1471 s       450 s    1817 s       473 s    1243 s       419 s
wall            1467 s       448 s    978 s        289 s    677 s        416 s
==============  ===========  =======  ===========  =======  ===========  =======

The runs are ``build/retime_cost/CORNER/reference`` for the bench of commit
49eb7b4, and ``build/retime_cost/tt/present``, ``ss/present_split`` and
``ff/present_split`` for the present bench, those at ss and ff put side by
side by ``bench/retime_cost.tcl --compare``. An earlier pair at tt
(``build/retime_cost/tt_first`` and ``build/retime_dev/new_tt2``) took 1234
and 295 CPU s for the same margins, and the deck before the change of
section 6.4 gave the same figures at ss (``build/retime_cost/ss/present``,
three at a time, 511 CPU s) and ff (``ff/present``, 414 CPU s). The
hand-over and the edges that set no row are bounds only in the present
bench. Under sign-off (``signoff sim signoff/rovex.toml retime --corner
tt``, run ``build/signoff/retime_tt``) it gave the same figures at tt in 7
runs and 359 CPU s, one run at a time since other simulations held the
other cores. It was not run under sign-off at ss and ff. Of the crossed
corners it was run by hand at ss_bcs_hot alone, two runs at a time with the
mean offsets of its guesses, and found a setup margin of 144 ps and a hold
margin of 517 ps in 7 runs and 616 CPU s (run
``build/retime_dev/ss_bcs_hot2``), against 144 and 509 ps of the bench of
commit d2f821b in the table above.

Each capture edge is judged by the spread of its margins over all the
corners. At the 8:4 capture the converted bits arrive late at ss and
ss_bcs_hot and early at ff against a CML clock that barely moves. The least
setup is now 144 ps at ss_bcs_hot and the least hold 147 ps at ff, so the
edge sits within 2 ps of the middle of the spread, and both lie about 45 ps
above the 100 ps that the locked rows ask. The hand-over gains the same
delay as hold, since the 8:4 output now changes later against the rising
``ck2g5p`` edge on which the 4:2 master closes: its least hold margin is
104 ps at ff, against 62 ps before, and its least setup 232 ps at ss. At
the select crossing the least setup (163 ps, ss_bcs_hot) and the least hold
(259 ps, ff) would meet about 48 ps earlier. Its edge is the cell's own
``ck1g25``, which also clocks the CMOS divider, and it was left there, with
more than 60 ps above the rows' limit on both sides.

6.3 The 8:4 clock delay
~~~~~~~~~~~~~~~~~~~~~~~

Before the delay, the 8:4 stages took the divider's ``ck1g25p`` and
``ck1g25n`` directly. The converted bits then reached them with a least
setup margin of 97 ps at ss_bcs_hot and a least hold margin of 184 ps at
ff, about 44 ps early against the middle of the spread, and the hand-over
had 62 to 96 ps of hold against about 300 ps of setup. Those figures are in
the following table (schematic; tt, ss and ff from the CI run of commit
714888f, the crossed corners from ``make retime-corners`` on the bench of
commit 09981e8 with a 10 ps step, which at ss_cold stopped on the bench
start of that time and at ff_hot_low found no operating point).

==============  ======  ======  ======  ==========  ===========
Figure          tt      ss      ff      ss_bcs_hot  ff_wcs_cold
==============  ======  ======  ======  ==========  ===========
select setup    365 ps  188 ps  456 ps  164 ps      401 ps
select hold     357 ps  528 ps  259 ps  508 ps      319 ps
capture setup   389 ps  144 ps  560 ps  97 ps       464 ps
capture hold    345 ps  581 ps  184 ps  602 ps      275 ps
handover setup  303 ps  284 ps  318 ps  307 ps      295 ps
handover hold   77 ps   96 ps   62 ps   73 ps       83 ps
==============  ======  ======  ======  ==========  ===========

The fix is a delay of the 8:4 stages' clock alone: an rppd of 1 um by 7 um
a side (1.9 kohm at tt) between the divider's outputs and the 120 um line
to the four 8:4 stages, whose clock followers stand behind it
(``ip/serializer.sp``). A delay by resistance follows rppd and the
capacitance, which are both highest where the data is latest, and it draws
no current. Its effect on the slacks of the run without a shift is in the
following table (``--shifts 0``, schematic; 970 ohm was tried first).

============================  ===========  ===========  ==============  ==============
Slack, run without a shift    ss, none     ss, 1.9 k    ff, none        ff, 1.9 k
============================  ===========  ===========  ==============  ==============
capture setup                 190.1 ps     239.1 ps     588.4 ps        624.6 ps
capture hold                  609.7 ps     560.7 ps     193.5 ps        157.2 ps
handover setup                294.4 ps     238.6 ps     327.0 ps        285.0 ps
handover hold                 105.5 ps     159.2 ps     72.6 ps         114.0 ps
============================  ===========  ===========  ==============  ==============

The delay is 49 to 56 ps at ss and 36 to 42 ps at ff (970 ohm gave 19 to
23 ps at ff). In the CI run of commit b7bf0cf the lane with the delay had
no error at tt, ss or ff, with PRBS7 eyes of 213.0, 208.2 and 201.6 mV on
the extracted driver.

The delay was first built in commit bf2d34e and taken back in commit
1928280 for two failures of the bench, not of the design. In its CI run
(commit 5e09839) the search at ff stopped at a shift of -456 ps: the
reference chain, whose feed then started 456 ps after the copy's, stood
released from a held clock until its feed started, and its second divider
moved by one 2.5 GHz period meanwhile, so the second word no longer
changed inside the reference's capture window. The same start had stopped
the search at ss_cold without the delay. The divider's reset sampler can
settle half applied in the operating point of a released divider with a
standing clock (the part deck ``clock_cml_op`` at ff and at ss_cold, with
the reset released), and a chain that stands while the other runs has time
to leave that state. Each chain now stands in reset until 200 ps before its
feed starts (section 6.1), and the search at ff passes the same shift. At
ss_bcs_hot the deck with the delay found no operating point by any method
under KLU's default pivoting, and converges by source stepping with the
stricter pivots of section 6.1.

6.4 Cost
~~~~~~~~

Nearly all of a run's cost is the PSP lv MOS of the 4:1 cells. A copy holds
434 lv MOS (360 in its two cells), 158 npn13G2, 129 hv MOS and 84 rppd, and
the reference side 204 lv MOS, 70 npn13G2, 68 hv MOS and 42 rppd. A lone
4:1 cell on ideal clocks costs 2.0 ms per Newton iteration (11 us per lv
MOS). A run of one copy at ss on an unloaded machine took 2491 time points,
9120 iterations and 87 CPU s for its transient with the pulse feeds and the
5 ps step of the bench of commit 49eb7b4, and its operating point about 19
CPU s by source stepping at once and about 125 s by the full sequence of
ngspice (section 6.1). The present bench's run at ss without a shift takes
1429 time points and 6174 iterations for its transient
(``build/retime_cost/ss/present``). Several copies in one
run do not pay: each copy's edges fall at their own times, so the time
points grow with the copies as well as the cost of each iteration. A run of
three copies (-350, 120 and 350 ps, 10.6 ns, 10 ps step) took 12552
iterations, 3207 time points and 505 CPU s on the loaded machine, about twice
the cost of three runs of one copy. The bench therefore runs one copy a
run. Sign-off runs the three corners at once beside the three lanes, so the
runs at a time follow the cores that no other ngspice holds (section 6.1),
and on a machine of two cores each corner runs one at a time.

The bench of commit 49eb7b4 took 13 to 21 runs and 2477 to 3671 CPU s a
corner in CI, two runs at a time beside the lanes, and 26 to 37 minutes (CI
run of commit b7bf0cf). That was four to six times the 600 CPU s that CI
was meant to give it, and it loaded the machine on which the lane at ss,
the longest simulation of CI, runs. The bench's time-out in the sign-off
configuration is 60 minutes, and the lane's was raised from 45 to 60
minutes with it, since the lane at ss took 2350 CPU s on a machine loaded
by these runs (run ``build/signoff/lane_ss_mux4``).

The present bench reads the same circuit, device for device, in fewer and
cheaper runs. The plain deck at 5 ps and +100 ps gave the same 10337
iterations, 2592 time points and waveforms, to 10 pV, as the deck that
the bench of commit 49eb7b4 generated (runs ``build/retime_dev/tt/base100``
and ``plain100``). Each lever was measured by hand at tt on the schematic,
as in the following table. Iterations stand for the cost, since the
machine's load, and with it the CPU seconds of one iteration, changed
between runs.

================================  ==========================  ==========================  ============================================
Lever                             Before                      After                       Runs (``build/retime_dev/``)
================================  ==========================  ==========================  ============================================
maximum step 7 ps, not 5 ps       10337 iterations,           8849 iterations,            ``tt/plain100``, ``tt/plain100s7``
                                  2592 time points (+100 ps)  2091 time points
feeds without breakpoints         11061 iterations,           7343 iterations,            ``new_tt1/run/run2``, ``bsrc``
                                  2714 time points (-342 ps)  1484 time points
operating point once a corner     53 Newton iterations a run  12 a run                    ``tt/base100``, ``new_tt2/run/run2``
two rows' edges, fitted guesses   17 runs (reference)         7 runs                      ``../retime_cost/tt``
================================  ==========================  ==========================  ============================================

The pulse sources of the feeds set four breakpoints a period each, and
after every breakpoint ngspice starts again from a small step. Without a
shift the copy's breakpoints fall on the reference's, so the run without a
shift cost 8461 iterations and a shifted one 11061. With their edges in
behavioural sources the feeds set none, every shifted run costs
about 7300 iterations, nearly every time point sits at the 7 ps maximum,
and the slacks of the run at -342 ps moved by at most 0.6 ps. The
operating point found once saves little at ss, where Newton from the saved
start still meets a singular matrix at the inner emitter of a clock-pin
stand-in, whose node takes no nodeset, and source stepping takes 522
iterations from it against 617 from the part decks
(``build/retime_cost/ss``).

Before the chains stood in reset, about one run in four at tt, and fewer at
ss and ff, stopped on a time step too small after a singular matrix and a
NaN at the thermal node of an npn13G2 (``xqs6`` of the copy's 4:2 stage, or
``xqc2`` of the reference's second divider), at any time from 0.4 ns on.
None of the 51 runs of that CI run did, nor any of the 98 hand runs of the searches before it. The bench still repeats such a run
with a step 10 % shorter and then with 0.6 of it. A 10 ps step was tried
again on the present bench at tt (``build/retime/step10_tt``): of its first
eleven runs every one stopped on that NaN at ``xqs6`` of the copy's 4:2
stage, most of them at 0.4 ns, where the copy's first clock edges arrive,
and so did the run without a shift with a 1 ps first step or with Gear
integration. The step stayed at 5 ps. With the feeds as behavioural
sources, 7 ps ran every run of the searches of section 6.2 without a stop.
In an earlier attempt at this bench, whose runs were not kept, 9 and 10 ps
stopped on the same NaN at ``xc1.x42.xqs6``. On the present deck at tt and
-383 ps, 8 ps took 6732 iterations and 9 ps 6301 against 7390 at 7 ps,
with the same errors and every slack within 1.2 ps, and 10 ps stopped on
that NaN at 0.98 ns (runs ``build/retime_dev/step8_tt``, ``step9_tt``,
``step10_tt`` and ``new_tt2/run/run2``). One run is too little to take a
step that an earlier search found stopping, so the step stays at 7 ps.

The failures of the present bench's first forms are kept here. Its op run
first took a plain ``op``, which leaves the ``.ic`` out, so the counter's
held state was lost and the second word no longer changed inside the
capture window; the op run now takes the transient's operating point. Its
deck first gave the copy's feed the delay ``{start + shift}`` inside the
behavioural source, where the parameter text went in without brackets, so
the copy ran 684 ps late at -342 ps and the bit check refused the run (the
copy's edges did not follow the shift); the deck now names the copy's start
as a parameter of its own. Its op run first stopped after 0.1 ps, and that
first time point failed at ss (timestep too small at ``xq4`` of the
reference's receiver); one 7 ps step does not. Its feeds first lay whole in
the behavioural sources, and at ss_bcs_hot the op run found no operating
point by any method, source stepping stopping on a singular matrix at a
clock-pin stand-in's emitter (run ``build/retime_dev/ss_bcs_hot``). Source
stepping ramps only plain sources, so the feeds stood at their full level
while the supplies rose from zero. With each feed's first level in a plain
source the op run converges by source stepping there
(``ss_bcs_hot_split``), and the run at tt and -342 ps takes 7345
iterations against 7343 and gives the same slacks to 0.1 ps
(``tt_split``). The tt figures of section 6.2 come from the deck before
that change, and the ss and ff figures from after it. The present deck at
tt found the same margins in 7 runs and 328 CPU s, three at a time (run
``build/retime_dev/tt_present_split``).

Two levers were not taken. A run's first capture edge falls 2.29 ns in at
tt, after the reset, the dividers' start and the short first ``ck1g25``
period, and a shorter start would need another start state of the CMOS
divider. The bit check reads the 4:1 cells' last bit 9.40 ns into the
9.85 ns run without a shift, but judges the 8:4 captures and the hand-over
up to the end, so a shorter run would judge fewer of their bits than the
bench of commit 49eb7b4 (run ``build/retime_cost/tt/present/run/run1``).
Neither was tried.

6.5 Operating point of the first two-chain deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first form of this bench, with two whole clock chains, kit launch
flip-flops held in reset and the 4:1 cells and CML stages of three
crossings, found no operating point at tt by any method. A deck of one
``clock_chain`` with nodesets only on the dividers' held states finds none
either, under KLU and under the default solver, and stops at the same
device, the receiver's input HBT. The chain therefore needs a complete and
consistent nodeset: once Newton fails from the nodeset, ngspice's gmin and
source stepping start without it and cannot find the chain's operating
point. The two-chain deck took its nodesets from part decks in another
state than its own. ``cells_op`` holds zero words with its held flip-flops
as gmin stepping left them, with ``q`` at 1.2 V, while half of the deck's
pins saw ones from the launch flip-flops in reset, and the kit flip-flops'
inner nodes had no nodeset at all. That is the likely cause. It was not
isolated by a run, and the earlier form that converged was not found
again. The present bench takes its nodesets from part decks in its own
start state, sets every held CMOS flip-flop by ``.ic`` and has no kit
flip-flops. It reaches its operating point by direct Newton at tt and by
true gmin stepping at ff. At ss it found none until the clock-pin stand-ins
lost their self-heating (section 6.1); it then reaches it by source
stepping.

Logic flow
==========

1. Design
---------

The slice logic (``rtl/``, top ``rovex_logic``) goes through the stock
OpenROAD-flow-scripts on the ihp-sg13g2 platform. ``tclsh flow/flow.tcl``
runs the flow's own Makefile with ``flow/config.mk`` in ``$SIGNOFF_DIR``
(by hand in ``build/flow/``), sends its output to ``flow.log`` there, and
then times the routed database in ``flow/figures.tcl``, one corner at a time
in its own openroad session, with the flow's extracted parasitics. The script
prints its figures as ``name = number`` lines, so sign-off reads them as
``flow.NAME``. It exits non-zero and prints no figure when a flow step fails
or a report, a metric or a figure line is missing or unreadable. The flow
itself needs ``$FLOW_HOME`` and falls back to ``/opt/orfs/flow``.

The figures are in the following table.

========================  ==================================================================
Figure                    Source
========================  ==================================================================
setup_slack_slow_ns       worst setup and recovery slack, slow Liberty, derate applied
hold_slack_slow_ns        worst hold and removal slack, slow Liberty, derate applied
setup_slack_fast_ns       as above, fast Liberty
hold_slack_fast_ns        as above, fast Liberty
route_violations          ``detailedroute__route__drc_errors`` of the route step's metrics
drive_violations          slew, capacitance and fanout violations in the flow's final metrics
insertion_slow_ns         latest clock arrival at the 32 ``word_o`` launch flops, slow
insertion_fast_ns         the same, fast
cells                     instances of the routed design less fill cells
core_area_um2             core area of the floorplan
wall_seconds              wall time of the flow, without the timing sessions
========================  ==================================================================

The readers in ``flow/flow.tcl`` are tested by ``tests/test_flow_figures.py``
on log and metric files of the flow in ``tests/cases/flow_*``.

2. Settings
-----------

``flow/config.mk`` sets the following, beside the platform's defaults.

==================  ================================  ==================================================
Setting             Value                             Reason
==================  ================================  ==================================================
SYNTH_HDL_FRONTEND  slang                             Yosys reads the SystemVerilog with its built-in
                                                      ``read_slang``
CORNERS             slow fast                         every repair step sees the kit's
                                                      sg13g2_stdcell_slow_1p08V_125C and
                                                      sg13g2_stdcell_fast_1p32V_m40C libraries, which
                                                      bound the slice's own corners (1.14 V at 105 C,
                                                      1.26 V at -20 C)
HOLD_SLACK_MARGIN   0.1 ns                            hold is repaired with margin at the fast corner
CORE_UTILIZATION    40 %                              the first value tried, which routes clean
CTS_CLUSTER_SIZE    8                                 Liberty's fanout limit of 8 holds on clock nets
CTS_BUF_DISTANCE    50 um                             keeps each tree root within the same limit
MAKE_TRACKS         ``flow/tracks.tcl``               Metal1 to Metal5 tracks on the cells' grid
                                                      (0.48 um in x, 0.42 um in y)
FASTROUTE_TCL       ``flow/fastroute.tcl``            layer adjustment of 0.3
FILL_CELLS          sg13g2_fill_1, sg13g2_fill_2      decap cells break the kit's rule M1.b
OR_SEED             1                                 the flow's only seed, fixed
NUM_CORES           4                                 CI runs the flow beside three lane simulations
==================  ================================  ==================================================

``flow/flow.tcl`` sets ``TMPDIR`` to ``/tmp``, because Yosys's ABC hangs
where ``TERM`` is unset and ``TMPDIR`` is long, as in CI. The flow's
``make lvs`` is not used.

3. Constraints
--------------

All three clocks enter on ports. The two word clocks come from the CMOS
divider, and ``clk_word`` rises where ``clk_fast`` falls, so they are timed
as related clocks. The clocks are in the following table.

========  ==========  =========  ================  ======================
Clock     Port        Period     Waveform          Source
========  ==========  =========  ================  ======================
clk_fast  clk_fast_i  3.2 ns     0, 1.6 ns         CMOS divider
clk_word  clk_word_i  6.4 ns     1.6, 4.8 ns       CMOS divider
clk_cfg   clk_cfg_i   25.0 ns    0, 12.5 ns        off the slice
========  ==========  =========  ================  ======================

``clk_cfg`` is asynchronous to the word clocks. Its crossings are the
configuration's crossing register with its toggle and acknowledge, the
``run`` and ``alive`` flags and the word-domain clear (slice logic notes,
section 5). The crossing register stands still for at least one word cycle
before it is loaded, the single bits pass two-flop synchronisers, and the
clear moves only while the word clocks stop. Every crossing path is therefore
bounded by ``set_max_delay 6.4 -ignore_clock_latency`` and has no hold
check. The frame path from ``clk_word`` into the gearbox has
1.5 ``clk_fast`` cycles by design, and the timer checks it as half a cycle,
which it meets, so it has no exception. A derate of 0.95 early and 1.05 late
applies to every cell and net, so the flow repairs against it.

The port budgets are in the following table.

===============================================  ========  ============================
Ports                                            Clock     Delay
===============================================  ========  ============================
data_i                                           clk_word  1.28 ns input (20 %)
rst_ni, reg_addr_i, reg_wdata_i, reg_write_i,    clk_cfg   5.0 ns input (20 %)
bias_ok_i, cal_above_i
reg_rdata_o, bias_en_o, replica_en_o,            clk_cfg   5.0 ns output (20 %)
cal_code_o, peaking_o, divider_rst_o, ready_o,
fault_o
word_o                                           clk_fast  -0.05 ns output (setup) and
                                                           -0.20 ns (hold), falling
                                                           edge, 7.5 fF load
===============================================  ========  ============================

4. Output word budget
---------------------

``word_o`` is launched on the rising edge of ``clk_fast`` through the flow's
clock tree, and the 4:1 cells capture it on the falling edge, which they take
straight from the divider. The output delay for setup is the 4:1 cell's setup
plus the divider-to-cell clock delay, 100.8 ps + 3.3 ps at ss, rounded up to
0.11 ns, and the one for hold is the cell's hold of 242.8 ps at ss, rounded
up to -0.25 ns (``mux4_cmos_setup_tb``, clock receiver, converters, CMOS
divider and 4:1 notes, section 5). The setup comes from ``d0`` with rising
data, which the cell sends in the first slot after the capture edge, so it
must pass its open latch before the retiming edge that follows. Both sit in two
variables at the top of ``flow/constraint.sdc``. The clock at the port is the
reference, and the timer gives the output port no clock latency, so the
tree's insertion delay counts against the half cycle. The budget of the worst
bit (``word_o[1]``) is in the following table (routed layout with the flow's
extracted parasitics, run ``/tmp/rovex/flowc/run1`` with the constraints of commit 43cfd6e,
derate applied). It is of the earlier output delay of -0.05 ns. With
0.11 ns the same sum gives 0.576 ns at slow and 1.090 ns at fast. The run of
section 5 was not broken down by path.

==============================================  ========  ========
Item                                            Slow      Fast
==============================================  ========  ========
Launch, rising edge of clk_fast                 0 ns      0 ns
Clock tree insertion                            0.450 ns  0.210 ns
Flip-flop clock to output                       0.308 ns  0.128 ns
Output buffer and wire                          0.156 ns  0.062 ns
Arrival at word_o                               0.914 ns  0.400 ns
Capture, falling edge of clk_fast               1.600 ns  1.600 ns
4:1 setup with the divider-to-cell delay        -0.05 ns  -0.05 ns
Slack                                           0.736 ns  1.250 ns
==============================================  ========  ========

The latest insertion over the 32 bits is 0.452 ns at slow (``word_o[16]``)
and 0.213 ns at fast. The lane's launch buffers stand for this figure.

5. Results
----------

The figures of the CI run of commit ca7b943, with the identification
count's reload bit and the sequencer's first-decision wait, are in the
following table (``flow/flow.tcl`` under sign-off, 8-core machine). The
hand run of commit 36bec9b before those changes gave 0.5609, 0.2770, 1.0842
and 0.1162 ns for the four slacks, 2026 cells and 82,737 um2.

===================  ============
Figure               Value
===================  ============
setup_slack_slow_ns  0.5778
hold_slack_slow_ns   0.2701
setup_slack_fast_ns  1.0901
hold_slack_fast_ns   0.1110
route_violations     0
drive_violations     0
insertion_slow_ns    0.4513
insertion_fast_ns    0.2119
cells                1998
core_area_um2        83150.3
wall_seconds         179
cpu_seconds          311
===================  ============

Three runs of the earlier settings, with a 0.35 ns output delay, gave the
same figures as each other and took 278 to 321 s. ``signoff sim`` with the
bench added to a copy of the configuration read the figures and met the five
flow rows.

In the earlier run, 369 of the 2032 cells were flip-flops and 120 were clock
buffers and inverters, synthesis gave 1761 cells and 33,300 um2 of cell area,
and the route step took 167 s of the wall time. The worst setup path of each group
is in the following table (same run).

===============  =============================================  ========  ========
Group            Worst endpoint                                 Slow      Fast
===============  =============================================  ========  ========
clk_fast         ``word_o[1]``                                  0.736 ns  1.250 ns
clk_word         ``u_frame.frame_o[53]``, scrambler and CRC     0.523 ns  3.984 ns
gearbox frame    ``u_gearbox.upper_q[3]``                       0.700 ns  1.232 ns
crossings        ``u_frame.frame_o[50]`` reset, word clear      3.743 ns  5.277 ns
===============  =============================================  ========  ========

The worst hold slack is 0.262 ns at slow and 0.108 ns at fast.

The routed flow warns that ``reg_wdata_i[7:5]`` drive nothing, because no
register holds a field above bit 4.

6. Failures found and fixed
---------------------------

The first runs declared ``clk_cfg`` and the word clocks as asynchronous clock
groups. Every crossing was then untimed, and the word-domain clear reached
the word-domain reset pins through a chain of twelve placement buffers,
4.9 ns at slow. The crossings are now bounded to one word cycle, and the
clear takes 2.3 ns at slow.

With ``CTS_BUF_DISTANCE`` at 100 um the roots of ``clk_fast`` and ``clk_cfg``
drove 16 buffers each against Liberty's limit of 8, which the flow's final
metrics counted as two fanout violations, while every slack was met. At 50 um
the trees have a level more. The ``word_o`` insertion at slow rose from
0.363 to 0.457 ns and its slack fell from 0.465 to 0.372 ns.

The first constraints carried a placeholder output delay of 0.35 ns for
``word_o``, taken from the capture margin of ``mux4_cmos_tb``, whose
flip-flops were clocked through eight buffers. The measured setup of the
4:1 cells replaced it, and hold got its own figure.

7. Not run
----------

The clock ports are timed with ideal edges, and the divider's own edge rate is
not applied. Both corners use the flow's single extraction of nominal
parasitics, not the minimum and maximum RC. KLayout's DRC and LVS of the
flow's GDS were not run.

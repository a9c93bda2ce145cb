Lane notes
==========

1. Bench
--------

The lane bench (``bench/lane.tcl``) builds one deck per corner from the
composites ``lane_tx``, ``clock_chain`` and ``serializer``, the channel and
pads, 32 kit flip-flops (``sg13g2_dfrbp_1``) and a chain of ``sg13g2_buf_4``
standing for the logic's clock tree. The flip-flops take their words from
``scripts/words.tcl``, which stands in for the logic until the logic exists.
``model/rovex/measure.py`` reads the far-end voltage, the supply record, the
sent bits and the ngspice log.

The wire loads in the composites assume 0.2 fF/um over the distances given
beside each capacitor.

2. Stand-in runs
----------------

The following table holds the runs with behavioural stand-ins at tt. They
check the bench, the comparison and the measurement, and say nothing about
the transistors.

==========================  =================  ======  ====  ==========  =========
Run                         Channel            Errors  Bits  Eye height  Eye width
==========================  =================  ======  ====  ==========  =========
``--behavioural all``       stand-in line      0       169   47.3 mV     0.172 UI
every block a stand-in      ``channel_6db``    2       169   -27.1 mV    0 UI
==========================  =================  ======  ====  ==========  =========

The stand-in driver has no peaking, so the 6 dB channel closes its eye. A
lone 1 after three 0s reached -27 mV at the best phase.

3. Design failures
------------------

3.1 Instance name clash
~~~~~~~~~~~~~~~~~~~~~~~

The first serializer named its 4:1 cells ``xmux0`` to ``xmux7`` and its final
2:1 stage ``xmux2``, so ngspice stopped with "device already exists". The
cells are now ``xcell0`` to ``xcell7`` and the final stage is ``xfinal``.

3.2 Kit flip-flops dominate a lane on stand-ins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every slice block as a behavioural stand-in, 3 ns of lane took 159 s of
analysis with the 32 kit flip-flops and 1.3 s with the flip-flops left out,
at the same number of time points. The stand-in closure therefore uses
behavioural flip-flops and buffers (``--behavioural all`` or
``sg13g2_stdcell``). Runs with transistor blocks keep the kit cells, and the
sign-off run always does.

3.3 Reset retiming
~~~~~~~~~~~~~~~~~~

The first clock chain retimed the CML reset with two ``cml_latch`` stages on
the 5 GHz clock. ``cml_divider`` samples its own reset on its own clock and
``cmos_divider`` synchronises its reset to ``ck1g25``, so the retiming stages
were removed.

3.4 Operating point of the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of the whole transistor lane at tt fails after gmin
stepping, source stepping and the transient operating point, with every node
at NaN and the message that the HBT temperature limiting function received
NaN. Each leaf converges in its own bench. The lane converged with
``cml_divider``, ``mux4_cmos``, ``cmos_to_cml``, ``ser2`` and
``mux2_halfrate`` as stand-ins, and failed with only the driver, bias and
divider as stand-ins. The serializer alone, with ideal clocks, a 100 uA unit
tail and static data, fails in the same way, and it fails again with
``mux4_cmos`` and ``cmos_to_cml`` as stand-ins, which leaves the chain of
``ser2`` and ``mux2_halfrate`` latches. With those two as stand-ins the
serializer converges. A clock-chain deck also failed while a pull-up copy
hung on a floating ``leg``, and converged without it.
KLU, ``gmin=1e-9``, ``rshunt``, a longer transient operating point and a
``.nodeset`` on every latch output did not help. This is open, and no
transistor lane has run.

3.5 Start from initial conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane now skips the operating point and starts its transient from initial
conditions (``uic``). The runs at tt, each a short transient of the whole
transistor lane, are in the following table. "First point" means that ngspice
stopped at its initial time point with "timestep too small", naming the input
pair of ``clock_receiver``, after the HBT temperature limiting function
received NaN.

=======================================================  ===========================
Start                                                    Result
=======================================================  ===========================
supplies at full value, bias nodes and ``vbn`` from a    first point
bias operating point, board capacitors charged to the
receiver's common mode
supplies rising in 300 ps, bias nodes from the bias      first point
operating point, board capacitors charged
supplies rising in 300 ps, bias nodes from the bias      first point
operating point, DC source at the receiver's common
mode rising with the supplies
the same with only ``vbn`` and ``leg`` set               first point
the same with nothing set                                runs, more than 3 CPU
                                                         minutes a simulated ns
the same with ``itl4=300``                               first point
supplies at full value, bias nodes set, source rising    first point, or out of
                                                         memory under KLU
supplies at full value, only ``vbn`` and ``leg`` set     first point
supplies at full value, nothing set                      timestep too small at
                                                         17 fs, in the bias
self-heating off in every npn13G2, supplies rising,      first point, without the
bias nodes set                                           NaN
=======================================================  ===========================

An operating point of the lane with the bias disabled (``en`` low, 2.625 V,
105 C, case C1 of the design review) failed in the same way
after gmin and source stepping, and its transient operating point had not
finished after 10 minutes.

Every start that sets ``vbn`` fails at the first point, with or without
self-heating, and the one start that passes leaves the bias to settle from
zero, which takes about 0.3 us
(``bias_kick`` and ``bias_tail`` in the bias notes), far longer than the
28 ns lane. The cause is not found. It is not the self-heating alone, since the
start fails without it too. The lane bench keeps the start that sets the
bias, so that it fails in minutes rather than running for an hour with the
tails off.

Two costs were measured on the way. KLU ran 0.5 ns of the lane started from
zero in 35 s, about five times faster than the default solver, but refuses
``.ic`` on some of the nodes that the bias start sets. Batch mode ran the
analysis a second time after the ``.control`` block, so the deck now ends
that block with ``quit``.

3.6 A quiet start while the bias settles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/lane.tcl --settle 400`` starts the lane from zero as the supplies rise
in 300 ps, holds the 5 GHz clock and the reset for 400 ns while the bias
settles from zero, and moves every later event by the same time. It uses KLU
and steps of up to 50 ps, so the quiet part is cheap. The sign-off run uses it. The runs by hand are
in the following table.

======  ========================================  ==========================================
Corner  Start                                     Result
======  ========================================  ==========================================
ff      ``--settle 400``                          runs, 1869 s of analysis
tt      ``--settle 400``                          timestep too small at 0.24 ns, in the bias
ss      ``--settle 400``                          timestep too small at 0.22 ns, in the bias
tt      the same with the supplies rising in      timestep too small at 414.6 ns, in the
        3 ns                                      bias, 20 minutes into the run
tt      the same with the supplies rising in      timestep too small at 0.73 ns, in the bias
        1 ns
tt      ``--settle 400`` with steps of up to      timestep too small at 0.26 ns, in the bias
        20 ps
tt      ``--settle 400`` with steps of up to      passed the supply rise, then ended by its
        10 ps                                     60-minute limit before the end of the run
======  ========================================  ==========================================

Every stop names the same bias device, ``xqf``, which also exceeds vce_max at
ff while the supplies rise.

The ff run is the first transistor lane that carried PRBS7 through pads and
the 6 dB channel. Its figures (schematic, ``model/rovex/measure.py`` with
the first sample 411 ns into the run) are in the following table.

=====================  ===========
Figure                 ff
=====================  ===========
bit errors             0
bits compared          169
eye height             183.3 mV
eye width              0.938 UI
energy                 12.78 pJ/bit
HBT SOA warnings       5
=====================  ===========

The five SOA warnings all come from the bias (``xqbl1``, ``xqf``, ``xqb``)
between 0.23 and 0.28 ns, while the supplies rise in 300 ps, with V_CE up to
1.84 V. A real supply rises far slower, but the bias start must be checked
against vce_max before the warnings are put down to the bench.

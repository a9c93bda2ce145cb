ROVEX design review
===================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding is a failing case that was worked
through by hand calculation against the plan and the kit's model cards. The
findings and their state are in the following table. A run named in the last
column is one that exists in this tree; where none exists yet the table says
so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A tail made from the bandgap across a plain rppd falls to 7.2 mA at ss
       (rppd +11 %), so the launch drops to 358 mVppd and the best peaked eye to
       about 187 mV.
     - blocks eye height
     - Every tail is the bandgap across a 1:20 copy of the calibrated pull-up
       leg, so the launch holds within 2 %.
     - PENDING
   * - R2
     - The output pair's base two V_BE below VCC put its emitter below ground
       and gave the follower V_CE of 1.76 to 1.94 V.
     - blocks the lane
     - The pair's base comes straight from the last predriver stage at
       VCC − V_BE − 0.15 V, and a cascode with its base 0.35 V below VCC
       holds the pair's V_CE.
     - PENDING
   * - R3
     - An active-inductor load turns into a diode at large signal, so the
       small-signal peaking of 3 dB shrinks to 0.9 dB in the eye.
     - blocks eye height
     - rppd in series with every active-inductor load, degenerated pairs,
       and no load below 20 % of its stage current.
     - PENDING
   * - R4
     - The kit diodes were counted on top of the 200 fF of pad and ESD, so the
       pad carried 400 fF and the return loss fell to 10.0 dB at 55 Ω.
     - return-loss margin
     - The bench's pad capacitor is 200 fF less the diodes' capacitance at
       the pad's bias.
     - PENDING
   * - R5
     - Mismatch samples of the output resistance all used one code found
       without mismatch, so a 25 mV comparator offset would pass.
     - row measures too little
     - Replica table and comparator decisions come from the same mismatch
       sample, and the logic searches on that table.
     - not covered yet: replica, comparator and logic are not built
   * - R6
     - Planted faults on lane rows rerun nine lanes, 52 CPU minutes of lanes.
     - CI time
     - Short lane deck, circuit faults aimed at short benches, CPU seconds
       printed by every bench.
     - PENDING
   * - R7
     - The logic's launch at the slow corner plus its clock tree uses up the
       half-cycle window at ``mux4_cmos``.
     - risk at ss
     - Output delay in the flow's constraints, and the lane launches through
       buffers standing for the clock tree.
     - PENDING
   * - R8
     - rext returned to board VCC while the replica returned to on-chip VCC, so
       0.2 Ω of package and grid moves Rout to 44.8 Ω.
     - Rout in silicon
     - The replica leg has its own pad, vcc_ref.
     - not covered yet: the replica is not built
   * - R9
     - The hv PMOS on-resistance rises 1.8 times from −20 to 105 °C, so a leg
       with 10 % in the PMOS drifts 9 % after calibration.
     - risk after warm-up
     - PMOS at most 4 % of each leg.
     - PENDING
   * - R10
     - Mode bits crossing bit by bit could send one word in an unselected
       mode, and a clear through a stopped clock never acts.
     - risk, no row
     - CONTROL and FRAME_ID cross as one toggle and load at a frame
       boundary; word-domain state clears asynchronously at ALIGN.
     - not covered yet: the logic is not built

ROVEX design review
===================

1. Findings on the first plan
-----------------------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding is a failing case worked through by
hand against the plan and the kit's model cards. The findings, their fixes
and the runs that now cover them are in the following table. Every run named
is a schematic run in this tree. Where no run covers a finding yet, the table
says so.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A tail made from the bandgap across a plain rppd falls to 7.2 mA at ss
       (rppd +11 %), so the launch drops to 358 mVppd and the best peaked eye
       to about 187 mV.
     - blocks eye height
     - The bias forces 0.50 V of its bandgap across a 1:20 copy of the
       calibrated pull-up leg, so the reference follows the calibrated
       50 Ω.
     - ``bench/blocks/bias_tail.sp`` at tt, ss and ff: an m=80 tail gives
       8.02, 8.04 and 8.07 mA at V_DS = 0.6 V. Between V_DS = 0.4 and 1.0 V
       the unit tail itself moves it from −5.2 to +4.1 %, outside ±3 %
       (finding S1). The lane eye at ss is not yet measured.
   * - R2
     - The output pair's base two V_BE below VCC put its emitter below ground
       and gave the follower V_CE of 1.76 to 1.94 V.
     - blocks the lane
     - The pair's base comes straight from the last predriver stage at about
       VCC − 1.0 V, and a cascode with its base 0.355 V below VCC holds the
       pair's V_CE.
     - ``bench/blocks/output_stage_dc.sp`` at 2.375 and 2.625 V, −20 and
       105 °C, tt, ss and ff: worst V_CE 1.23 V, worst V_BE 0.97 V, lowest
       tail V_DS 0.32 V, no safe-operating-area warning. The lane at ff
       (``bench/lane.tcl --settle 400``) gives five warnings, all in the
       bias while the supplies rise in 300 ps.
   * - R3
     - An active-inductor load turns into a diode at large signal, so the
       small-signal peaking of 3 dB shrinks to 0.9 dB in the eye.
     - blocks eye height
     - rppd in series with every active-inductor load, degenerated pairs
       and no load below 20 % of its stage current (lowest 22 % at ff).
     - ``bench/blocks/driver_tran.sp`` at ss, both code limits: transition
       over steady level agrees with the AC peaking within +0.12 dB
       (code 0) and −0.69 dB (code 15). At tt and ff the output pair
       steers fully on transitions and code 15 falls 2.4 and 3.2 dB short.
   * - R4
     - The kit diodes were counted on top of the 200 fF of pad and ESD, so
       the pad carried 400 fF and the return loss fell to 10.0 dB at 55 Ω.
     - return-loss margin
     - The bench's pad capacitor is 151 fF, 200 fF less the kit diodes'
       49 fF at the pad's bias.
     - ``bench/blocks/channel_esd_cap.sp`` (49.0 fF at tt) and
       ``bench/rl.sp`` at tt, ss and ff with the found code and one step
       toward higher resistance: worst 12.3, 12.8 and 11.9 dB.
   * - R5
     - Mismatch samples of the output resistance all used one code found
       without mismatch, so a 25 mV comparator offset would pass.
     - row measures too little
     - Replica table and comparator decisions come from the same mismatch
       sample, and the logic searches on that table.
     - Not covered: the replica, comparator and logic are not built.
   * - R6
     - Planted faults on lane rows rerun nine lanes, 52 CPU minutes of lanes.
     - CI time
     - Short lane deck, circuit faults aimed at short benches, CPU seconds
       printed by the lane.
     - The lane prints ``cpu_seconds``. No fault is planted yet.
   * - R7
     - The logic's launch at the slow corner plus its clock tree uses up the
       half-cycle window at ``mux4_cmos``.
     - risk at ss
     - Output delay in the flow's constraints, and the lane launches through
       buffers standing for the clock tree.
     - The lane launches through eight ``sg13g2_buf_4`` (0.58 ns at tt,
       0.81 ns at ss). The flow is not built.
   * - R8
     - rext returned to board VCC while the replica returned to on-chip VCC,
       so 0.2 Ω of package and grid moves Rout to 44.8 Ω.
     - Rout in silicon
     - The replica leg has its own pad, vcc_ref.
     - ``bench/rout.sp`` carries 0.2 Ω and 1 nH in the main VCC feed. The
       replica is not built, so the finding itself is not covered.
   * - R9
     - The hv PMOS on-resistance rises 1.8 times from −20 to 105 °C, so a
       leg with 10 % in the PMOS drifts 9 % after calibration.
     - risk after warm-up
     - Switches sized for the total drift. In the kit models the on-resistance
       rises 1.31 to 1.38 times, and the PMOS is 2.3 % of the leg at tt and
       4.8 % at ss, above the plan's 4 %.
     - ``bench/blocks/pullup_drift.sp``: calibrated at one end of the
       temperature range and read at the other, the leg moves at most
       2.8 % (ss).
   * - R10
     - Mode bits crossing bit by bit could send one word in an unselected
       mode, and a clear through a stopped clock never acts.
     - risk, no row
     - CONTROL and FRAME_ID cross as one toggle and load at a frame
       boundary; word-domain state clears asynchronously at ALIGN.
     - Not covered: the logic is not built.

2. Cases from the second reading of the plan
--------------------------------------------

A second reading of the plan and the specification found four more cases,
without simulation. They are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With the bias off at 2.625 V and 105 °C, leakage lets the output
       pair's emitters float to about 1.8 V, across an lv NMOS tail rated
       for 1.32 V.
     - device stress
     - Every tail under an HBT stack is an sg13_hv_nmos. The few lv devices
       on VCC nets (``cmos_to_cml``) have hv cascodes and bleeds.
     - ``bench/blocks/cmos_to_cml_tb.sp``: worst lv stress 0.95, 0.84 and
       1.08 V unbiased at tt, ss and ff. An operating point of the whole
       lane with the bias off at 2.625 V and 105 °C was tried, and ngspice
       found none, so the lane-wide check stays on the pending list.
   * - C2
     - A scrambler cleared to zero sends an all-zero payload unscrambled, so
       an idle detector puts 61 zeros in a row on the line.
     - line balance
     - The scrambler resets to a fixed non-zero seed, and a logic check
       sends zero payloads from reset and bounds the run length.
     - Not covered: the logic is not built. The rule stands in the pending
       list.
   * - C3
     - After an even number of register writes the toggle and its copy are
       both 0 after ALIGN, so the cleared mode and identification value go
       out while CONTROL reads back the selected mode.
     - wrong mode after reset
     - The word domain loads CONTROL and FRAME_ID unconditionally at the
       first frame boundary after its clear, and uses the toggle only for
       later writes.
     - Not covered: the logic is not built. The rule and a test of both
       write parities stand in the pending list.
   * - C4
     - Off pull-up segments still conduct through their drain capacitance,
       so at 5 GHz a fully switched leg takes about 13 % of the launch.
     - eye height
     - The leg is a fixed 58.6 Ω rppd part and 31 equal switched units.
     - ``bench/blocks/pullup_ac.sp``: at the found code |Y(5 GHz)| / Y(DC)
       is 1.035, 1.016 and 1.048 at tt, ss and ff, against 1.236, 1.127 and
       1.324 for the fully switched leg.

3. Review of the changed plan
-----------------------------

The changes made while the blocks were designed (hv tails, top-level CML
between blocks, the split pull-up leg, the divider reset, the bias copy, the
lane bench and the channel as built) were reviewed against the specification
by a reviewer who had only the specification and the changed plan. Its
findings are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At 2.375 V and −20 °C the predriver and output tails run at
       V_DS = 0.34 V, where the hv unit gives 8.5 % less than at its
       reference, so the 8 mA tail gives about 7.3 mA and the best eye about
       188 mV.
     - blocks eye height
     - Not fixed yet. The reference is now taken at V_DS = 0.6 V, which
       centres the output tail at 0.46 to 0.83 V. A longer or cascoded unit,
       or a reference at the tail's own V_DS, would remove the rest.
     - ``bench/blocks/bias_tail.sp`` shows the spread. The crossed corner is
       not run.
   * - S2
     - A divider that samples its reset only on its own input clock misses it
       once the divider before it has stopped, so the derived clocks can
       restart in another phase.
     - blocks latency
     - Reset is asserted asynchronously in every divider and released on
       the divider's own clock.
     - ``bench/blocks/cml_divider_tb.sp`` (first-edge spread 37 to 51 fs
       over three releases) and ``bench/blocks/cmos_divider_tb.sp``
       (same start after two releases at every corner).
   * - S3
     - The board's AC-coupling capacitors charge to the clock source's first
       value, so the receiver input stays offset for microseconds and never
       crosses zero.
     - blocks the lane
     - The lane bench drives the receiver from a source at the receiver's
       own common mode, the level the capacitors settle to.
     - ``bench/lane.tcl`` takes that level from an operating point of the
       receiver. The lane at ff carries PRBS7 with it.
   * - S4
     - ``vbn`` carries about 450 unit gates (about 17 pF), not 130, and 1 mV
       of ground offset between the bias and a tail moves the tail 0.5 %.
     - margin
     - The bias was checked with 160 units and a 3.8 pF cmim. A local
       reference beside the output stage is not built.
     - ``bench/blocks/bias_kick.sp``: a 50 µA kick moves ``vbn`` 19 to
       24 mV. The full load is not simulated on the bias alone.
   * - S5
     - Taken literally, top-level CML at every block boundary would put the
       output pair's base at VCC and saturate it.
     - risk
     - The predriver to output-stage link is the stated exception.
     - ``bench/blocks/output_stage_dc.sp``.
   * - S6
     - The clock followers of the top-level convention add about 5 mA, which
       puts the stretch energy near 14.75 pJ/bit.
     - stretch margin
     - None needed so far.
     - The lane at ff gives 12.78 pJ/bit. The typical corner is not yet
       measured.

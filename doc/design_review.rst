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
       (finding S1). After the bias start-up change 8.015, 8.039 and
       8.069 mA. At the crossed corners (2.375 V) from −1.4 to +2.6 %.
       The lane from its operating point gives 205.4 mV at ss.
   * - R2
     - The output pair's base two V_BE below VCC put its emitter below ground
       and gave the follower V_CE of 1.76 to 1.94 V.
     - blocks the lane
     - The pair's base comes straight from the last predriver stage at about
       VCC − 1.0 V, and a cascode with its base 0.355 V below VCC holds the
       pair's V_CE.
     - ``bench/blocks/output_stage_dc.sp`` at 2.375 and 2.625 V, −20 and
       105 °C, tt, ss and ff: worst V_CE 1.23 V, worst V_BE 0.97 V, lowest
       tail V_DS 0.32 V, no safe-operating-area warning (0.31 V and
       1.25 V after the driver's eye-height change). The lane from its
       operating point gives no warning at tt, ss or ff.
   * - R3
     - An active-inductor load turns into a diode at large signal, so the
       small-signal peaking of 3 dB shrinks to 0.9 dB in the eye.
     - blocks eye height
     - rppd in series with every active-inductor load, degenerated pairs
       and no load below 20 % of its stage current (lowest 22 % at ff).
     - ``bench/blocks/driver_tran.sp`` at ss, both code limits: transition
       over steady level agrees with the AC peaking within +0.05 dB
       (code 0) and −0.71 dB (code 15), lowest load share 23.1 % (ff).
       At tt and ff the output pair still steers fully on transitions and
       code 15 falls 2.8 and 4.0 dB short (finding T2).
   * - R4
     - The kit diodes were counted on top of the 200 fF of pad and ESD, so
       the pad carried 400 fF and the return loss fell to 10.0 dB at 55 Ω.
     - return-loss margin
     - The bench's pad capacitor is 151 fF, 200 fF less the kit diodes'
       49 fF at the pad's bias.
     - ``bench/blocks/channel_esd_cap.sp`` (49.0 fF at tt) and
       ``bench/rl.sp`` at tt, ss and ff with the found code and one step
       toward higher resistance: worst 12.28, 12.80 and 11.88 dB after
       the driver's eye-height change.
   * - R5
     - Mismatch samples of the output resistance all used one code found
       without mismatch, so a 25 mV comparator offset would pass.
     - row measures too little
     - Replica table and comparator decisions come from the same mismatch
       sample, and the logic searches on that table.
     - ``bench/rout.tcl``: the comparator's decisions for every code come
       from the transistors in the same mismatch sample, and the RTL
       sequencer searches on them. Ten samples at tt give 49.84 to
       51.18 Ω (CI run with the extracted driver). The planted fault ``comparator_offset`` (27 mV of offset)
       gives 43.3 to 44.1 Ω and fails ``rout_mismatch``.
   * - R6
     - Planted faults on lane rows rerun nine lanes, 52 CPU minutes of lanes.
     - CI time
     - Short lane deck, circuit faults aimed at short benches, CPU seconds
       printed by the lane.
     - The lane prints ``cpu_seconds``: 891, 1176 and 1119 s at tt, ss
       and ff in the final CI run (commit 230f79b), which took 25.5
       minutes on 8 cores with the logic's stock flow beside the lanes.
       The three circuit and logic faults rerun the logic, model and rout
       benches, never the lane (255 s together), and the layout fault
       reruns LVS of the drawn driver.
   * - R7
     - The logic's launch at the slow corner plus its clock tree uses up the
       half-cycle window at ``mux4_cmos``.
     - risk at ss
     - Output delay in the flow's constraints, and the lane launches through
       buffers standing for the clock tree.
     - The flow's constraints hold ``word_o`` to the 4:1 cells' setup
       plus the divider-to-cell delay, -0.05 ns, and their hold, measured
       on transistors (``mux4_cmos_setup_tb``). The stock flow meets it
       with 0.736 ns of slack at the slow library, and ``flow_setup_slow``
       holds the whole logic to no negative slack. The lane launches
       through four ``sg13g2_buf_4`` and a leaf buffer standing for the
       flow's 0.452 ns insertion delay (0.52 ns at ss,
       ``launch_tree_tb``), and the launch cells take the kit flip-flop's
       delay at the corner. The lane carries PRBS7 at ss with 0 errors.
   * - R8
     - rext returned to board VCC while the replica returned to on-chip VCC,
       so 0.2 Ω of package and grid moves Rout to 44.8 Ω.
     - Rout in silicon
     - The replica leg has its own pad, vcc_ref.
     - ``bench/rout.tcl`` puts 0.2 Ω and 1 nH in ``vcc_ref``, in the rext
       pin and in the main feed, which carries the slice's 50 mA. With the
       replica on the shared on-chip VCC a trial found code 19 instead of
       14 (47.65 Ω); on ``vcc_ref`` it gives 50.32 Ω.
   * - R9
     - The hv PMOS on-resistance rises 1.8 times from −20 to 105 °C, so a
       leg with 10 % in the PMOS drifts 9 % after calibration.
     - risk after warm-up
     - Switches sized for the total drift. In the kit models the on-resistance
       rises 1.31 to 1.38 times, and the PMOS is 2.3 % of the leg at tt and
       4.8 % at ss, above the plan's 4 %.
     - ``bench/blocks/pullup_drift.sp``: calibrated at one end of the
       temperature range and read at the other, the leg moves at most
       2.8 % (ss). ``make rout-drift`` runs the whole loop the same way on
       the extracted core: +3.3 and −2.3 % at ss, +2.7 and −1.3 % at ff
       (run ``build/sweeps/rout_drift_90445dc``, calibration notes,
       section 10).
   * - R10
     - Mode bits crossing bit by bit could send one word in an unselected
       mode, and a clear through a stopped clock never acts.
     - risk, no row
     - CONTROL and FRAME_ID cross as one toggle and load at a frame
       boundary; word-domain state clears asynchronously at ALIGN.
     - ``bench/logic.tcl``, case ``mode_pairs``: every ordered pair of
       modes written during RUN, 32 clk_cfg phases 0.2 ns apart over a
       word, mode bit 0 late by 0.3 ns. No word leaves in an unselected
       mode (``logic_bench``).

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
     - ``bench/blocks/cmos_to_cml_tb.sp``: worst lv stress 0.98, 0.86 and
       1.11 V unbiased at tt, ss and ff (run ``corners/partA_70a2b66``). ``bench/op/bias_off.tcl``
       (``make bias-off``) takes the operating point of the whole slice
       with the bias off at 2.625 V and 1.26 V, at −20 and 105 °C, from
       nodesets merged from bias-off operating points of its parts: the
       worst lv stress is 1.260 V (VDD) at tt, ss and ff and both
       temperatures, with no SOA warning (lane notes, section 5.9).
   * - C2
     - A scrambler cleared to zero sends an all-zero payload unscrambled, so
       an idle detector puts 61 zeros in a row on the line.
     - line balance
     - The scrambler resets to a fixed non-zero seed, and a logic check
       sends zero payloads from reset and bounds the run length.
     - ``bench/logic.tcl``, case ``reset_framed``: 1024 zero-payload
       frames from reset against the bench's own frame reference, longest
       run of equal bits 14 against a bound of 24.
   * - C3
     - After an even number of register writes the toggle and its copy are
       both 0 after ALIGN, so the cleared mode and identification value go
       out while CONTROL reads back the selected mode.
     - wrong mode after reset
     - The word domain loads CONTROL and FRAME_ID unconditionally at the
       first frame boundary after its clear, and uses the toggle only for
       later writes.
     - ``bench/logic.tcl``, one- and two-write cases for CONTROL and
       FRAME_ID before ALIGN.
   * - C4
     - Off pull-up segments still conduct through their drain capacitance,
       so at 5 GHz a fully switched leg takes about 13 % of the launch.
     - eye height
     - The leg is a fixed 58.6 Ω rppd part and 31 equal switched units.
     - ``bench/blocks/pullup_ac.sp``: at the found code \|Y(5 GHz)\| / Y(DC)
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
     - ``bench/blocks/cml_divider_tb.sp`` (first-edge spread 26, 19 and 33 fs
       over three releases at tt, ss and ff) and ``bench/blocks/cmos_divider_tb.sp``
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
     - The lane with the extracted driver gives 11.97, 11.27 and
       12.65 pJ/bit at tt, ss and ff (CI run), under the 14 pJ/bit stretch
       row at every corner.

4. Review of the first lane
---------------------------

The first transistor lane was read as a design review, and its operating
point failure was traced by trial decks. The findings are in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - One ``ser2`` with its clock held low had no operating point. Node
       ``er`` of the unused reset path hung on a 1 µA bleed and two off
       junctions, Newton swung it by kilovolts and the HBT self-heating
       turned that into NaN. The whole lane had no operating point either.
     - blocks every lane row
     - ``cml_latch`` has no reset path. The divider's own latch keeps its
       reset with an hv NMOS cascode (V_CE at most 1.22 V after release).
       The lane's nodeset is merged from its parts' operating points at the
       corner, with held latches set to a valid state.
     - ``bench/op/stage.tcl`` for each composite at tt, ss and ff. The lane
       (``bench/lane.tcl``) takes its operating point by Newton at tt
       (7 s) and ff (6 s) and by gmin stepping at ss (232 s), with no
       transient fallback, and prints its CPU seconds.
   * - R12
     - With the supplies rising in 300 ps at ff, ``xqbl1``, ``xqf`` and
       ``xqb`` in the bias reached V_CE 1.84 V. A 100 ns ramp at 2.625 V
       and −20 °C left the core off until about 200 ns, with 1462 SOA
       warnings up to 2.62 V and ``bias_ok`` high while the bandgap was
       dead.
     - hbt_soa
     - While the bandgap is dead, a start-up node pulls the core mirror
       output up, draws the mirror input down through 50 kΩ and holds
       ``bias_ok`` low.
     - ``bench/blocks/bias_startup.sp`` at tt, ss and ff with 10 µs and
       100 ns ramps at 2.625 V and −20 °C: no SOA warning, highest V_CE
       1.55 V, ``bias_ok`` rises once. A 300 ps ramp still exceeds
       vce_max, and no lane uses one. The lane from its operating point
       gives no SOA warning at any corner.
   * - R13
     - At 8 mA the 6 dB line with 200 fF at each end leaves about 187 mV
       for an ideal-edge launch, and the first driver gave 192 mV at ss.
     - eye_height
     - Three recorded attempts at 8 mA in the driver notes: the code
       sweep, a shorter pad strap, and more base resistance at the top
       code with 7 Ω of output degeneration (212.4 mV at ss, driver
       alone).
     - Lane from its operating point with the extracted driver: 205.4,
       206.5 and 188.1 mV at tt, ss and ff (CI runs at commits 4444255
       and 230f79b; 210.2, 205.4 and 197.8 mV on the schematic). The row stays pending at ff with that
       figure.

5. Review of the plan as built
------------------------------

The plan with the changes made while building (CML latches without reset,
the divider latch, the bias start-up, the driver's peaking, the replica and
comparator, the gearbox timing and the lane bench) was reviewed again by a
reviewer who had only the specification and the changed plan. Its findings
are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At 2.375 V and −20 °C the output tail sits at V_DS 0.34 V, where a
       unit gives 94.5 µA, so the 8 mA tail falls 5.5 % and the eye scales
       to about 194 mV. The divider latch's tail has about 0.18 V, where a
       unit gives 78 µA.
     - eye height and divider margin at slow and cold
     - Not fixed yet. Wider units or a reference held at the output
       tail's own V_DS would remove it (with finding S1).
     - ``make corners`` runs the block benches at slow and cold; the
       corner notes hold the result.
   * - T2
     - The peaking row is met in AC, but the boost that transitions get is
       the AC range less the transition shortfall: 2.71 dB at ss,
       1.98 dB at tt and 0.89 dB at ff, because the 7 Ω pair steers fully
       at 156 to 206 mV of overshoot.
     - the technique's real range at tt and ff
     - Not changed. The lower degeneration is what lifted the eye at ss
       over 200 mV, and the lane eye, which the boost serves, is measured
       at every corner.
     - ``bench/blocks/driver_tran.sp`` prints the shortfall at each
       corner. The lane eye covers the effect on the data.
   * - T3
     - At the first lane's 80 CPU s per simulated ns, three lanes would
       take 88 CPU minutes, about 59 minutes on 2 cores.
     - CI time
     - Launch flip-flops in Icarus behind kit output cells, KLU with a
       3 ps step.
     - The lane prints its CPU seconds: 3.5 to 4.6 s per simulated bit
       (253 bits a corner) in the final CI run, which took 25.5 minutes
       on 8 cores.
   * - T4
     - If the crossing register followed the registers until RUN, a
       CONTROL write in the clk_cfg cycle of the first frame boundary after
       the clear could be captured half old and half new (mode 11).
     - a word in a mode never selected
     - None needed. The crossing register is frozen when the word-domain
       clear is released, one clk_cfg cycle before the divider, and later
       changes go only through the toggle handshake.
     - ``bench/logic.tcl``, cases ``first_boundary_control`` and
       ``first_boundary_frame_id``. They pass on the RTL, and gave 1930
       failures on a copy whose crossing register follows the registers
       until RUN.

6. Review of the built slice
----------------------------

The built slice, with its drawn driver, was reviewed again where sign-off
does not look: margins judged by the shift, supply or time at which the
first bit or decision fails. The findings of that review that concern the
eye, the worst pattern and the serializer's capture points, and the one on
the placing of the capture edge from the review of the changed plan, are in
the following table, with the crossed-corner finding V9. The calibration,
bias and identification-count findings of the same review are in section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V2
     - With 7 Ω of degeneration the output pair steered 0.85 of its tail at
       ff and code 15 (0.76 tt, 0.71 ss), so it reached full steering on
       every transition, the peaking did not reach the pads and the lane's
       eye was 188.1 mV at ff. V_BC reached +0.54 V on transitions.
     - blocks ``eye_height`` at ff and a release
     - A gain set by resistor ratios: 25 Ω of rppd between the pair's
       emitters, first-stage degeneration 1.7 kΩ, 112 Ω in series with the
       pair's bases and 395 Ω on the cascode base. The model searches code
       15 alone, which the transistor PRBS puts ahead of code 14 at every
       corner (driver notes, sections 9 and 13).
     - ``bench/blocks/driver_tran.sp`` prints the settled steering and the
       worst V_BC: at code 15 0.655, 0.672 and 0.673 at tt, ss and ff (0.584
       to 0.673 over codes 0 to 15), V_BC at most 0.369, 0.392 and 0.343 V,
       on the schematic of commit c77e3e7. ``signoff/driver.toml`` passes on
       the redrawn core. The lane on the extracted driver gives 213.0,
       208.2 and 201.6 mV (``bench/lane.tcl``, CI run of commit b7bf0cf).
   * - V3
     - At ss the 4:1 cell's node ``m`` settled 92 to 93 ps before the
       retiming clock, because the select node rose only once the PMOS half
       of its gate opened, and the 8:4 master saw the converted bits 82 to
       86 ps before its edge. The retiming clock's four-inverter delay moved
       time from one margin to the other.
     - risk of bit errors at ss
     - The 4:1 cell selects from two flip-flops on its own ``ck1g25``, with
       matched complementary outputs and no delay on the retiming clock, and
       the retiming flip-flop has three times the output drive (clocking
       notes, section 6).
     - ``bench/retime.tcl`` shifts a copy of the clock chain against the
       reference chain until the first wrong bit, at tt, ss and ff, in
       sign-off (rows ``retime_setup`` and ``retime_hold``): setup 364,
       187 and 456 ps and hold 291, 512 and 147 ps at tt, ss and ff (CI
       run of commit b7bf0cf, with the 8:4 clock delay of finding P1).
       ``mux4_cmos_tb``: 0 of 32 bits wrong at tt, ss and ff.
   * - V4
     - The flow's output delay on the word (−50 ps) came from ``d2`` and
       ``d3``, while ``d0`` rising bound at about −39 ps.
     - optimistic constraint, no error in the lane
     - The output delay comes from ``d0`` rising at ss, the binding pin and
       edge in ``mux4_cmos_setup_tb`` on the new cell: a setup of 101 ps
       before the ``ck312`` fall plus 3.3 ps of clock delay, rounded to
       110 ps (clocking notes, section 5).
     - ``mux4_cmos_setup_tb`` at ss and ff (runs ``build/capture/ss_new``
       and ``ff_new``); the flow with the new output delay keeps 0.561 and
       0.277 ns of setup and hold slack at the slow library and 1.084 and
       0.116 ns at the fast one (CI run of commit 714888f).
   * - V7
     - The model's statistical eye at BER 1e-12 is below 200 mV at every
       corner, and no tail-bounded driver at 8 mA reaches it on the
       project's channel with its jitter and noise: the best two- or
       three-tap driver gives 190.0 mV with ideal edges and 182.4 mV with
       20 ps edges.
     - ``model_eye_height``
     - None at 8 mA. The lock marks the row out of reach; it stays printed
       as unmet with its best figure.
     - ``bench/model.tcl`` at every corner: 170.5, 157.0 and 179.1 mV at
       tt, ss and ff on the extracted driver at code 15.
   * - V8
     - The lane's eye is the PRBS7 eye; a single-bit response fitted to the
       record gave a worst-pattern eye about 10 mV lower at ss.
     - margin hidden by the pattern
     - The lane fits a single-bit response (2 pre-cursors, 14
       post-cursors and an offset) to its own record at the best phase and
       prints the worst-pattern eye beside the PRBS7 eye, with the fit's
       RMS error and the largest cursors. It fails when the fit is rank
       deficient or its error exceeds 5 % of the main cursor.
     - ``bench/lane.tcl`` at every corner, ``tests/test_measure.py``:
       198.7, 196.0 and 192.0 mV at tt, ss and ff on the extracted driver
       (PRBS7 213.0, 208.2 and 201.6 mV; CI run of commit b7bf0cf).
   * - V9
     - At ss with −20 °C (ss_cold) the lane gave 0 errors, 207.8 mV and
       0.894 UI, but the bench exited 1 on the co-simulation's
       time-reversal message.
     - the lane cannot run at a crossed corner
     - The lane passes its maximum step (4 ps standard, 3 ps reference) as
       the limit of the Icarus shim's step-backs at every corner, counts
       the reversals within it as ``cosim_reversals`` and sets them aside,
       also where ``scripts/bench.tcl`` failed the hand run on them. A
       longer step-back, a reversal that does not step back and any other
       line of the shim fail the run (lane notes, section 5.10).
       ``make corners`` runs the lane on the extracted driver core at the
       four crossed corners and judges it on the rows that sign-off holds
       at every corner.
     - ``tests/test_cosim_reversals.py``. The lane on the extracted driver,
       standard settings, commit dd0d432: 256 bits without an error by
       direct Newton at ff_hot_low, ss_bcs_hot, ss_cold and ff_wcs_cold,
       204.0, 199.6, 214.5 and 216.8 mV, 0 to 17 reversals of at most
       2.55 ps. ss_bcs_hot misses the 200 mV row by 0.4 mV. With the
       reference settings at ss_cold: 214.9 mV, 2 reversals of at most
       1.26 ps. Again on the merged design of commit 3eb26f8, with the
       calibration code from the transient: the same figures within
       0.1 mV, 199.6 mV at ss_bcs_hot still 0.4 mV short, with no fix yet
       (crossed-corner notes, section 10.2.2).
   * - P1
     - The converted bits reach the 8:4 stage about 445 ps earlier at ff
       than at ss against a clock that barely moves, so an edge centred at
       ss would leave ff with no hold margin.
     - ``retime_hold`` at ff
     - The 8:4 stages take their clock through a 1.9 kΩ rppd a side, 36 to
       56 ps later, which places the capture edge from the spread of
       arrivals: before it the least setup was 97 ps at ss_bcs_hot and the
       least hold 184 ps at ff, about 44 ps early. The retime bench holds
       each clock chain in reset until its own feed starts, so that a chain
       that stands while the other runs keeps its dividers' phase (clocking
       notes, sections 6.1 and 6.3).
     - ``bench/retime.tcl`` at tt, ss and ff in sign-off: capture setup
       428, 194 and 596 ps and hold 291, 512 and 147 ps (CI run of commit
       b7bf0cf). By hand at the crossed corners (bench of commit d2f821b):
       capture setup and hold 144 and 567 ps at ss_bcs_hot, 533 and 218 ps
       at ff_wcs_cold, 203 and 498 ps at ss_cold and 484 and 264 ps at
       ff_hot_low (clocking notes, section 6.2).
   * - W1
     - The 8:4 output changes one CML divider delay and one select delay
       after the rising ``ck2g5p`` edge on which the 4:2 master closes, so
       the hand-over's hold margin is 62 ps at ff, 77 ps at tt and 96 ps
       at ss, against 284 to 318 ps of setup.
     - margin of a crossing without a row
     - The same 8:4 clock delay moves the 8:4 output later against the
       4:2 clock.
     - ``bench/retime.tcl`` prints the hand-over's margins at every
       corner: hold 123, 148 and 104 ps and setup 257, 232 and 276 ps at
       tt, ss and ff (CI run of commit b7bf0cf); hold 114, 134, 134 and
       114 ps at ss_bcs_hot, ff_wcs_cold, ss_cold and ff_hot_low by hand.

7. Review after the eye and retiming work
-----------------------------------------

The slice was reviewed again after the eye and retiming repairs: CI in a
clean clone, the lane at the four crossed corners, the driver's transient
bench at ss and ff and the lane's pad records read as waveforms. Its
findings are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ff_hot_low and ss_bcs_hot (105 C, bcs passives and HBTs, 2.375 V
       and 1.14 V) the lane finds no operating point. VBIC's temperature
       limiting receives NaN, gmin and source stepping fail and the
       transient operating point ends on a time step too small. At ss_cold
       and ff_wcs_cold the lane carries PRBS7 with no error.
     - the lane cannot be judged at two crossed corners
     - On the first Newton iteration ngspice starts every HBT that is not
       marked ``off`` at its critical voltage, whatever the nodesets. At
       105 C with bcs HBTs that start would carry, by a hand estimate from
       the model card, tens of amperes in the off device of
       each pair, and its self-heating runs away to NaN. Every HBT that the
       nodesets hold off (V_BE below 0.5 V) is now marked ``off`` in the
       composite decks and the lane, so Newton starts it from the nodesets,
       and the lane tries direct Newton first at every temperature. No
       node lacked a DC path, and no block changed (crossed-corner notes,
       sections 10.1 and 10.2).
     - ``tclsh bench/op/stage.tcl serializer|lane_tx`` reach their operating
       points by direct Newton at the four crossed corners and keep their
       methods at tt, ss and ff (commit a21dabd). The lane with the
       standard settings, schematic driver, code of commit 73f623b: 256
       bits without an error at ff_hot_low and ss_bcs_hot, 209.0 and
       204.6 mV, and by ``make corners``'s script at ss_cold and
       ff_wcs_cold, 211.8 and 214.7 mV, each by direct Newton
       (crossed-corner notes, section 10.2.1).
   * - X2
     - One CI run cost about 4.4 CPU hours, two thirds of it the retime
       bench, and 48.3 minutes on 8 cores, so a 2-core machine would not
       finish inside CI's 120 minutes.
     - CI on a smaller machine
     - The retime bench is a plain deck with the shift as a parameter and
       a search of the two rows' edges from one operating point a corner,
       with feeds that set no breakpoints (clocking notes, section 6). The
       lane releases its reset at 0.4 ns, compares 256 bits and runs with
       a 4 ps step, a clock without breakpoints and tolerances checked
       against the reference run (lane notes, section 4).
     - ``.ci/run`` prints its wall and CPU time. CI run of commit 73f623b
       on 8 cores: 830 s and 3489 CPU s, the retime bench 275, 399 and
       332 CPU s and the lane 513, 715 and 629 CPU s at tt, ss and ff, with
       the same rows met. The runs on two cores are in the README,
       section 3.
   * - X3
     - The lock's ``out_of_reach`` on ``model_eye_height`` listed
       sentences where the sign-off command reads the records of three
       attempts, so the row could not stand as out of reach.
     - the release
     - The lock names three record files, and each holds one attempt: what
       changed, its run and its figures.
     - ``signoff run signoff/rovex.toml`` notes the row as unmet and
       recorded as out of reach (CI run of commit 73f623b).

8. Calibration, bias and identification count
---------------------------------------------

The remaining findings of the review of the built slice and of the changed
plan, with what the repairs and their runs turned up (R1 to R4), are in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 11 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The sequencer took its first comparator decision 350 ns after CAL
       started, with the replica enabled only in CAL, while the replica's
       bandgap needed 579 ns at ss and 788 ns at ss_cold. At ss the search
       stepped down from 16 and kept code 15, a 55.4 Ω leg, and the bias
       copy under that code left the output tail 9.8 % low. The rout bench
       searched a settled table and the logic bench looked decisions up at
       once, so sign-off never saw it.
     - ``rout`` and every eye row in silicon at ss
     - The replica and the comparator are enabled with the bias in BIAS,
       and the first decision comes 48 clk_cfg cycles into CAL, counted
       from the start of CAL alone. The rout bench takes its code from a
       transient from the bias enable through CAL, in which the RTL
       sequencer in Icarus drives the transistor bias, replica, comparator
       and level shifters through ``d_cosim``. The lane takes its code
       from the same bench, and the mismatch samples search their own
       settled table. The logic bench's replica model answers wrongly for
       the replica's settling time (calibration notes, section 4).
     - ``bench/rout.tcl`` at tt, ss and ff in sign-off, and at the crossed
       corners through ``make corners``: codes 14, 26, 4, 23, 6, 6 and 21,
       50.24 to 50.56 Ω, the replica settled within 113 to 163 ns of its
       enable and the first decision 1.80 to 2.13 µs after it, 0 HBT
       warnings (commit 0d99dff). Logic bench cases ``cal_quick_bias_ok``,
       ``cal_restart`` and ``cal_reset``.
   * - P2
     - With the replica started in BIAS, a planted first decision at 350
       ns into CAL comes after the replica has settled, so it cannot fail
       rout, and a fifth ``[[fault]]`` would pass the specification's
       four.
     - a planted case that cannot be caught
     - The planted case is the slip V1 found, a patch to a copy applied by
       the project's own test, and the four ``[[fault]]`` entries stay.
       The wait counts from the start of CAL.
     - ``tests/test_calibration_slip.py``: on commit cd5173f the slip kept
       code 15 at ss, 55.62 Ω. Since the replica's start-up repair (V11)
       the replica settles in 162.5 ns at ss, before the slip's decision
       at 350 ns, so the slip keeps code 26 (50.30 Ω) and the case is a
       listed miss (``xfail``), not a catch (calibration notes, section
       7).
   * - V5
     - bias_ok fell at 2.318 V at ss and −20 °C and at 2.323 V at
       ff_wcs_cold, above the tail's own limit, and the start-up bench ran
       only at 2.625 V.
     - the link does not come up on a drooping VCC when cold
     - bias_ok judges the core mirror's own saturation edge, from a
       replica follower on the mirror gate, and the regulator's drive
       margin beside the 11/12 tap on the leg. The old detector also held
       bias_ok high at 105 °C with the tail 3 to 18 % low, which the new
       one does not (pull-up and bias notes, section 8).
     - ``bench/blocks/bias_headroom.sp``: bias_ok falls at 2.205 to 2.281
       V at tt, ss, ff at both temperature ends and the four crossed
       corners, with the tail within 0.8 % of its 2.375 V value there
       (schematic, commit 84ce950, ``make corners`` judges at most 2.30
       V). ``bias_startup.sp`` at 2.375 and 2.625 V and −20 °C at tt, ss
       and ff: bias_ok rises once, tail 7.91 to 8.19 mA, no HBT warning.
   * - V6
     - Every CONTROL write in RUN reloaded the identification count from
       FRAME_ID, so a write of ``cal_override`` alone moved the field from
       0 to 13 mid-stream.
     - a receiver sees gaps in the frame count
     - A reload bit crosses with the CONTROL and FRAME_ID toggle. The
       count reloads at the first load after the word-domain clear and
       when FRAME_ID was written, and nowhere else. It advances on framed
       frames only (logic notes).
     - ``bench/logic.tcl`` cases ``count_control`` (32 phase steps, both
       toggle directions and frame parities), ``count_mode_return``,
       ``count_frame_id``, ``count_frame_id_prbs`` and
       ``count_frame_id_pairs``: 0 failures in 54966 checks (merge commit
       0e4c3cf). The RTL with the old reload fails 9517 checks.
   * - V10
     - Extraction is capacitance only, so the legs' wire resistance (+2.6
       to +3.2 % by hand) is in no figure, and with the drift and mismatch
       a pad could sit near 54.5 Ω. The replica is not drawn, so nothing
       cancels it.
     - ``rout`` margin in silicon
     - The hand figure stays in the calibration budget until the replica
       is drawn as the pad leg.
     - Datasheet, section 6: the budget carries the wire resistance, and
       the worst high-side stack is +8.6 % (54.3 Ω), a hand sum. The drawn
       replica is not built.
   * - V11
     - When the replica was enabled, its bandgap's Nx=8 HBT passed vce_max
       at every corner. With ngspice's warning limit lifted this was 253
       to 896 warnings a corner over 230 to 780 ns, up to 2.56 V, and
       ``xq1`` also passed it at ss_cold.
     - HBT operating area at every calibration
     - A start-up node sinks both collectors through 50 kΩ and pushes the
       dominant node up until the bandgap is on, the collector resistors
       grew to 33 kΩ and the follower got 50 kΩ in its collector
       (calibration notes, section 8).
     - ``replica_enable`` at seven corners and at 2.375 and 2.625 V: no
       warning, largest V_CE 1.53 V, currents settled in 95 to 137 ns
       (commit 1635a74). The calibration transient counts its HBT warnings
       and fails on any: 0 at seven corners (commit 0d99dff).
   * - R1
     - Found by the calibration transient: when CAL fell, ``p`` held its
       0.6 pF while the bandgap collapsed and ``c1`` followed it, 1.85 V
       of V_CE on ``xq1`` at tt, 11 to 26 warnings a transient.
     - HBT operating area after every calibration
     - ``calb`` sinks both collectors through the start-up's 50 kΩ
       (``xmdj``, ``xmdk``).
     - Calibration transient at seven corners, 0 warnings (commit
       0d99dff). Hand runs of the disable at tt, ss and ff: largest V_CE
       1.43 V.
   * - R2
     - Found by a 21-sample mismatch run of ``bias_headroom`` at tt: at
       105 °C the core mirror itself leaves saturation above 2.30 V in 4
       samples (mean 2.254 V, σ 46 mV, highest 2.338 V), and bias_ok
       follows it.
     - bring-up on a drooping VCC, hot, in some parts
     - None yet. It needs more headroom in the bias core's mirror.
     - Hand run, schematic, seeds 1 to 21 (pull-up and bias notes, section
       8). Not run at ss, ff or the crossed corners.
   * - R3
     - The same mismatch run gives a tail spread of 2.7 % (one σ) at 2.375
       V, beyond the plan's ±2 % for the tail.
     - launch amplitude, and so the eye, in some parts
     - None yet. The lane's rows are judged at the corners without
       mismatch.
     - Hand run, schematic, seeds 1 to 21 at tt (pull-up and bias notes,
       section 8).
   * - R4
     - Found by ``make corners`` on the extracted driver: at ss_bcs_hot
       (105 °C, best-case passives and HBTs, 2.375 V) the lane's PRBS7 eye
       is 199.6 mV, 0.4 mV under the eye row's 200 mV, and its
       worst-pattern eye 186.7 mV. The schematic driver gives 204.6 mV
       there, so the extracted core costs 5.0 mV at the hot crossings.
     - margin of the eye at a crossed corner, which no locked corner judges
     - None yet.
     - ``tclsh scripts/corners.tcl -blocks lane`` at the four crossed
       corners, code of commits dd0d432 and 3eb26f8 (crossed-corner notes,
       section 10.2.2).
   * - P3
     - 254 compared bits at the lane's cost then, with the retime bench
       and the calibration transient, put CI over 30 minutes.
     - CI over 30 minutes
     - The lane's and the retime bench's cost work (section 7, X2); the
       calibration transient at tt, ss and ff, mismatch samples from the
       same-sample table.
     - CI run of commit ca7b943 on 8 cores, clean clone: 950 s (15.8 min)
       and 4160 CPU s, with the calibration transient in the rout bench
       at tt, ss and ff and in each lane (README, section 3).
   * - P4
     - A 4 to 12 mA swing code in one pair cannot hold the settled
       steering window.
     - the swing mode
     - Identical slices of whole cells, each with its own degeneration and
       tail.
     - None yet. The swing mode is not built, and its rows stand in
       ``signoff/pending``.
   * - P5
     - A tap pair fed straight from a mux one unit interval behind lands
       on the main bit at the pads, and its V_BC and the return loss have
       little room.
     - the tap mode
     - The tap drives a copy of the predriver on the same peaking code,
       its delay defined at the pads, its slices in the pad capacitance
       budget.
     - None yet. The tap is not built, and its rows stand in
       ``signoff/pending``.
   * - B1
     - With the clock AC-coupled the receiver pair's V_CE starts near VCC,
       and an early ``rst_n`` release ends in ``align_timeout``.
     - documents
     - Block interfaces, section 1, and datasheet, sections 3 and 6, say
       so.
     - None, documents only.

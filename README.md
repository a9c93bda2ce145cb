# ROVEX 10 Gb/s NRZ transmitter slice

ROVEX is a 10 Gb/s NRZ transmitter slice for a detector-readout ASIC on IHP SG13G2, designed at transistor level. It takes a 64-bit word at 156.25 MHz and drives CML through pad, package and a short trace into an optical module's laser-driver input. npn13G2 HBTs on VCC = 2.5 V carry the fast path, and sg13_lv CMOS on VDD = 1.2 V carries the slow stages. Both supplies are ±5 %, and the junction range is −20 to 105 °C.

The serializer is a binary tree with deterministic latency. The 5 GHz half-rate clock from the board is divided by a resettable CML and CMOS divider chain into every slower clock. The pre-driver peaks the signal with HBT active-inductor loads whose base resistance is set by a 4-bit code, which is the technique this design is built around. The output stage is an HBT pair with an 8 mA tail behind 50 Ω pull-ups, which a replica leg, a comparator and the sequencer calibrate against an off-chip 50 Ω reference. The logic is SystemVerilog and goes through the kit's stock OpenROAD flow.

```
 data[63:0] ─► logic (SystemVerilog, stock flow): frame builder, gearbox, sequencer, registers
   │ 32 bits at 312.5 MHz
   ├─► 8 × mux4_cmos (4:1, retimed at 1.25 GHz) ─► 8 × cmos_to_cml
   │        ─► 4 × ser2 (8:4) ─► 2 × ser2 (4:2) ─► mux2_halfrate (5 GHz)
   │        ─► predriver (3 stages, peaking code) ─► output_stage (8 mA)
   │        ─► pullup × 2 (rppd, hv PMOS, calibration code), esd ─► txp, txn
   │
 clk5g ─► clock_receiver ─► cml_divider ÷2 ÷2 ─► cml_to_cmos ─► cmos_divider ÷2 ÷2 ÷2
 bias: bandgap forced across a 1:20 copy of the pull-up leg, mirrored into every tail
 rext, vcc_ref ─► replica (pull-up leg, 4 mA in CAL) ─► comparator ─► sequencer
```

The driver's core (predriver, output stage and both pull-up legs) is drawn from the kit's parameterised cells and fixed npn13G2 cells by `layout/driver_core.py`, 240.5 × 105.0 µm, clean in the kit's DRC deck and in LVS. Its extracted capacitance is simulated in every sign-off bench that uses the driver, the lane included, while the other blocks stay schematics with estimated wire loads.

## 1. Results

The results are in the following table. In every figure marked "extracted driver" the driver's core is the extracted layout and every other block is a schematic with estimated wire loads. Figures marked "schematic" come from the schematic alone, and the model's figures are estimates of the model. Each figure names its run. Figures without another run come from the CI run of commit ca7b943 (section 3).

| Figure | tt | ss | ff | Source and run |
|---|---|---|---|---|
| PRBS7 lane, bit errors in 256 bits compared | 0 | 0 | 0 | extracted driver, `bench/lane.tcl` |
| Lane far-end eye height, PRBS7 (specification: 200 mV) | 212.8 mV | 207.3 mV | 201.3 mV | extracted driver, `bench/lane.tcl` |
| Lane far-end eye height, worst pattern of the fitted single-bit response | 198.4 mV | 196.0 mV | 191.6 mV | extracted driver, `bench/lane.tcl` |
| Lane far-end eye width | 0.874 UI | 0.829 UI | 0.912 UI | extracted driver, `bench/lane.tcl` |
| Lane energy, both supplies, clocks included | 12.00 pJ/bit | 11.29 pJ/bit | 12.69 pJ/bit | extracted driver, `bench/lane.tcl` |
| Lane HBT SOA warnings | 0 | 0 | 0 | extracted driver, `bench/lane.tcl` |
| Lane CPU seconds, whole bench | 606 s | 807 s | 738 s | `bench/lane.tcl`, 361 simulated bits, calibration transient included |
| Lane CPU seconds a compared bit | 2.37 s | 3.15 s | 2.88 s | `bench/lane.tcl`, 256 compared bits |
| Latency, word clock edge to first bit at the pad | 15.30 ns | 15.05 ns | 15.45 ns | RTL share 11.2 ns (`bench/logic.tcl`), extracted driver share `bench/lane.tcl` |
| Model pattern eye against the lane eye | 11.67 % | 16.65 % | 1.55 % | model and extracted driver, `bench/lane.tcl` |
| Serializer setup margin, least of the 4:1 select and 8:4 capture (specification: 100 ps) | 365 ps | 189 ps | 457 ps | schematic, `bench/retime.tcl` |
| Serializer hold margin, the same crossings (specification: 100 ps) | 292 ps | 513 ps | 148 ps | schematic, `bench/retime.tcl` |
| 8:4 to 4:2 hand-over, setup and hold margin (no row) | 257, 123 ps | 232, 148 ps | 276, 104 ps | schematic, `bench/retime.tcl` of the CI run of commit b7bf0cf, which searched it; the present bench prints it as bounds |
| Output pair's settled steering at code 15, and over codes 0 to 15 | 0.655 (0.622 to 0.655) | 0.672 (0.584 to 0.672) | 0.673 (0.661 to 0.673) | schematic, `bench/blocks/driver_tran.sp` at commit c77e3e7 |
| Output pair's worst V_BC on transitions | 0.369 V | 0.392 V | 0.343 V | schematic, `bench/blocks/driver_tran.sp` at commit c77e3e7 |
| Statistical eye height at BER 1e-12, 6 dB channel | 170.5 mV | 156.9 mV | 179.1 mV | model estimate on the extracted driver, `bench/model.tcl` |
| Statistical eye width at BER 1e-12, 6 dB channel | 0.741 UI | 0.700 UI | 0.783 UI | model estimate on the extracted driver, `bench/model.tcl` |
| Output resistance after calibration (code from the calibration transient) | 50.32 Ω (14) | 50.30 Ω (26) | 50.55 Ω (4) | extracted driver, `bench/rout.tcl` |
| Calibration transient: first decision and replica settling after the enable, HBT warnings | 1900, 132.5 ns, 0 | 2025, 162.5 ns, 0 | 1800, 113.4 ns, 0 | schematic bias, replica, comparator and level shifters under the RTL sequencer, `bench/rout.tcl` |
| VCC at which bias_ok falls (at most 2.30 V), corner and −20 / 105 °C | 2.228 V (2.209, 2.256) | 2.261 V (2.253 at −20 °C) | 2.213 V (2.260 at 105 °C) | schematic, `bench/blocks/bias_headroom.sp` at commit 84ce950; crossed corners 2.205 to 2.281 V |
| Output resistance, ten mismatch samples, both pads | 50.29 to 51.21 Ω (codes 13, 14) | | | extracted driver, `bench/rout.tcl`, each sample on its own settled table |
| Output resistance, 100 mismatch samples, both pads | 49.84 to 51.21 Ω | 49.50 to 51.11 Ω | 49.96 to 51.42 Ω | extracted driver before the output pair's redesign, `make mismatch` (run `build/sweeps/mismatch_062ff79`), not rerun |
| Calibration at one temperature end, read at the other | | +3.3, −2.3 % | +2.7, −1.3 % | extracted driver before the output pair's redesign, `make rout-drift` (run `build/sweeps/rout_drift_90445dc`), not rerun |
| Peaking range at 5 GHz, code 15 less code 0 | 6.13 dB | 4.57 dB | 6.32 dB | extracted driver, `bench/peaking.sp` |
| Return loss, worst 10 MHz to 5 GHz | 10.99 dB | 11.64 dB | 10.38 dB | extracted driver, `bench/rl.sp` (both configurations) |
| Driver core area, DRC violations, LVS | 25,252 µm², 0, match | | | layout, `signoff run signoff/driver.toml` |
| Wiring capacitance of the core, all nets | 1823 fF | | | extracted layout, `signoff/driver.toml` pex |
| Logic bench failures, unknown outputs after reset | 0, 0 (54966 checks) | | | RTL in Icarus, `bench/logic.tcl` |
| Latency spread over 16 resets | 0 UI | | | RTL in Icarus, `bench/logic.tcl` |
| Logic worst setup and hold slack, slow and fast libraries, 5 % derate | | 0.578, 0.270 ns (slow) | 1.090, 0.111 ns (fast) | routed logic, `flow/flow.tcl` |
| Logic route violations, cells, core area | 0, 1998, 83,150 µm² | | | routed logic, `flow/flow.tcl` |
| Channel loss at 5 GHz, line alone | 6.03 dB | | | `bench/blocks/channel_loss.sp` |

The model states its jitter and noise in the model notes. A rate from the model is an estimate under those assumptions, and a lane of 256 compared bits a corner proves no low error rate. The plots are the channel loss (`doc/channel_loss.png`), the far-end eye at ss with the extracted driver (`doc/eye_ss.png`, lane at ss), the model's bathtub at ss on the extracted driver (`doc/bathtub.png`, `make bathtub` at commit 714888f, whose driver the later commits keep), the calibration training trace of the RTL on the replica model at ss (`doc/training.png`, `make training` at commit 3eb26f8) and the driver's layout (`doc/layout.png`).

The model's driver deck runs the peaking code 15 alone, which the transistor PRBS runs of the driver put ahead of code 14 at every corner (driver notes, section 13), so the lane takes code 15 at every corner and on both channels. PEAKING resets to code 0, so the code must be written after every reset.

The datasheet (`doc/datasheet.rst`) gives the pins, registers, operating conditions, latency, energy by block and every result with its source. The block interfaces are in `doc/blocks.rst`, the review findings and the runs that cover them in `doc/design_review.rst`, and the design notes of each block, the logic, its flow, the model, the lane, the layout and the long sweeps in `doc/notes/`.

## 2. Status

The transistor lane starts from its own DC operating point at every corner and carries PRBS7 through pads and the 6 dB channel with no error, with the driver's core extracted from its layout. The lane runs the model first and takes its peaking code, takes the calibration code from a transient in which the RTL sequencer brings up the transistor bias, replica and comparator, takes its words and the logic's share of the latency from the RTL, and launches them through kit output cells behind a buffer chain that stands for the routed logic's clock-tree insertion delay.

The open items stand in `signoff/pending` with their reasons: the rows of the swing code and the post-cursor tap, which are not built yet, and the following row.

- The model's statistical eye height at BER 1e-12 is below 200 mV at every corner (170.5, 156.9 and 179.1 mV at tt, ss and ff). The lock marks the row out of reach from the records of its three attempts (`doc/records/`), so it stays in `signoff/pending` without a 'tool:' reason and may stand at a release. At 8 mA on the project's channel, with 1 ps RMS of jitter and 1 mV RMS of noise, the best tail-bounded two- or three-tap driver reaches 190.0 mV with ideal edges and 182.4 mV with 20 ps edges (design review of the built slice, finding V7), so no driver of this tail meets it. It stays printed as unmet with its best figure.

The far-end eye height is met at every corner on the extracted driver since the output pair's gain is set by resistor ratios (driver notes, sections 9 and 13). The serializer's setup and hold margins are met at tt, ss and ff. At the four crossed corners the retime bench ran by hand outside CI, and every margin there is above 100 ps, the least being 144 ps of 8:4 capture setup at ss_bcs_hot (clocking notes, section 6.2). The lane at the four crossed corners (`make corners`, standard settings, extracted driver, commit dd0d432) finds its operating point by direct Newton and carries 256 bits of PRBS7 without an error, with eyes of 204.0 mV at ff_hot_low, 214.5 mV at ss_cold and 216.8 mV at ff_wcs_cold, but 199.6 mV at ss_bcs_hot, 0.4 mV below the 200 mV row, where the schematic driver gave 204.6 mV (crossed-corner notes, sections 10.2.1 and 10.2.2). The same run on the merged design of commit 3eb26f8, with the calibration code from the transient, gave the same figures within 0.1 mV, so the miss at ss_bcs_hot stands, with no fix yet (design review, finding R4). Up to commit a932780 it found no operating point at ff_hot_low and ss_bcs_hot (design review, finding X1), because ngspice started the off HBTs of each pair at their critical voltage, where their self-heating ran away at 105 °C. Those HBTs now start off, which is a choice of the simulator's starting point and changes no block.

The calibration starts from the bias enable. The replica and the comparator come on with the bias in BIAS, and the first decision waits 48 clk_cfg cycles from the start of CAL. The rout bench and the lane take their code from one transient in which the RTL sequencer, in Icarus through `d_cosim`, drives the transistor bias, replica, comparator and level shifters, and which fails on any HBT warning. At tt, ss, ff and the four crossed corners the replica settles within 162.5 ns of its enable and the first decision comes 1.80 to 2.13 µs after it, with the codes of the settled tables and no HBT warning (calibration notes, section 4). The replica's start-up and shut-down used to take its bandgap HBTs past vce_max at every enable and disable, and now keep them under 1.53 V. The planted slip of the first sequencer (`tests/test_calibration_slip.py`) no longer gives a wrong code, because the repaired replica settles before the slip's decision at 350 ns. It is kept as a listed miss (`xfail`), which does not fail CI (calibration notes, section 7).

bias_ok now judges the bias core mirror's own saturation edge and the leg regulator's drive, and falls at 2.205 to 2.281 V at every corner, crossed corner and temperature end, with the tail within 0.8 % there (pull-up and bias notes). In 21 mismatch samples at tt, 4 fall above 2.30 V at 105 °C because the mirror itself leaves saturation, and the tail spreads 2.7 % (one sigma) at 2.375 V. Neither is fixed yet (design review, findings R2 and R3). The identification count reloads from FRAME_ID only at the first load after the word-domain clear and after a FRAME_ID write, so a CONTROL write in RUN leaves it counting (logic notes).

With the bias off at 2.625 V, the whole slice reaches its DC operating point at −20 and 105 °C at tt, ss and ff, and no lv device sees more than VDD (1.260 V), with no HBT SOA warning (`bench/op/bias_off.tcl` on the schematic with the extracted driver core, through a copy of the sign-off configuration, lane notes, section 5.9). `make bias-off` runs the same check by hand on the schematic core, which differs from the extracted one in capacitance only. No locked row judges it, so it runs outside CI.

Design margins without a row: the 8:4 stages take their clock through a delay rppd, which places the 8:4 capture from the spread of arrivals over the corners (least setup 144 ps at ss_bcs_hot, least hold 147 ps at ff) and gives the 8:4 to 4:2 hand-over 104 ps or more of hold at tt, ss, ff and the four crossed corners (clocking notes, sections 6.2 and 6.3). The return loss at the crossed corners with bcs resistors was 10.33 to 10.37 dB, 0.3 dB above the specification's 10 dB, with the driver before the output pair's redesign, and was not rerun (crossed-corner notes). The last predriver stage's load now carries at least 24.9 % of its current at every corner and code, above the plan's 20 % floor (driver notes, section 9).

The four planted faults were run once more against the finished design in the CI run of commit ca7b943, and each is caught by the check in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| `comparator_offset` | 27 mV of offset in the calibration comparator | `rout_mismatch`: 43.69 to 44.26 Ω over the samples |
| `logic_crc_tap` | a wrong tap of the CRC-8 | `logic_bench`: 20266 failed checks |
| `pad_strap_cap` | 40 pF for 40 fF in the pad strap of the driver composite | `model_eye_width`: 0.30 to 0.38 UI |
| `layout_pad_via` | the lower leg's pad via array drawn in the wrong half | LVS of the drawn driver (`signoff/driver.toml`): `padn` lacks six rppd ends |

Release state: `signoff run --release` ran on both configurations at commit 3eb26f8 in a clean clone. On `signoff/driver.toml` it ended in `SIGNOFF PASS`, with DRC, LVS, extraction, its two rows and its planted fault passed. On `signoff/rovex.toml` it ended in `SIGNOFF FAIL`, because a release takes no open row: it refused the 17 rows of the swing code and the tap, which have no bench yet, and printed `model_eye_height` as unmet (156.9 mV at ss, the least of 170.5, 156.9 and 179.1 mV) and recorded as out of reach, the one mark under which a row may stand at a release. Every other row stands met, with its least figure over tt, ss and ff: no bit error in 256 compared bits at each corner, eye height 201.3 mV, eye width 0.829 UI, latency 15.454 ns at most, 12.00 pJ/bit at tt, no HBT warning, model agreement 16.65 % at most, statistical eye width 0.700 UI, setup margin 189 ps, hold margin 148 ps, rout 50.30 to 50.55 Ω, rout over ten samples 50.29 to 51.21 Ω, return loss 10.38 dB, peaking range 4.57 dB, no logic bench failure, no unknown output after reset, no latency spread, flow slack 0.578 and 0.270 ns (slow) and 1.090 and 0.111 ns (fast), no routing violation. No release is cut while the rows of the modes stay open.

## 3. Use

The project needs ngspice, Icarus Verilog, Tcl, KLayout, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`, `/opt/orfs/flow` by default) and Yosys with its built-in `read_slang`, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff` command, which judges the design against the locked rows in `signoff/rovex.limits.toml` and `signoff/driver.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. Every package named in the specification (numpy, scipy, scikit-rf, pytest) is served and used, and none is replaced.

The two commands are in the following table.

| Command | What it does |
|---|---|
| `make lane` | the lane at one corner (CORNER=tt by default) with the extracted driver, through `signoff sim`, printing errors and the eye, with the eye diagram in `doc/eye_CORNER.png` |
| `make check` | draws and extracts the driver, regenerates the channel ladders, runs pytest, then `signoff run` on `signoff/driver.toml` and `signoff/rovex.toml` |

The other targets are in the following table. The long sweeps run outside CI, and their results, failures too, are recorded in the notes.

| Command | What it does |
|---|---|
| `make layout`, `make extract` | the driver's GDS in `build/layout/`, and its extracted netlist with parallel fingers merged in `build/extracted/` |
| `make layout-png` | the layout plot `doc/layout.png` (generated by `layout/driver_core.py`) |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow/`, printing slack, violations and insertion delay |
| `make retime-cost CORNER=ss` | the retime bench beside the bench of commit 49eb7b4 at one corner, printing the CPU seconds, runs and margins of each and their differences (clocking notes, section 6.4) |
| `make lane-cost` | the lane at tt with the reference and the standard simulator settings side by side, printing the CPU seconds a compared bit of each, their ratio and the difference in every lane figure (lane notes, section 4.2) |
| `make bathtub`, `make training` | the model's bathtub at ss (`doc/bathtub.png`) and the calibration trace of the RTL at ss (`doc/training.png`) |
| `make bench DECK=bench/blocks/ser2_2g5_tb.sp CORNER=ss` | one block bench at one corner |
| `make corners` | each block's shortest bench, and the drawn driver's return loss, peaking and rout and the lane on the extracted driver core, at the crossed corners |
| `make rout-drift` | calibration at one end of the temperature range and the output resistance at the other |
| `make mismatch` | rout of both pads over 100 fixed-seed mismatch samples at tt, ss and ff |
| `make bias-off CORNER=ss` | the whole slice's operating point with the bias off at −20 and 105 °C, and the worst voltage across any lv device |

CI runs `bash .ci/run`, which installs what it uses, calls `make check` and ends by printing its wall time and its CPU time, children included. The runs in the following table were made from a clean clone with an empty HOME, and each ended with the same verdict: every pytest test passed (282 then, 321 and one listed miss at commits ca7b943 and 6740935), `signoff/driver.toml` ended in `SIGNOFF PASS`, and `signoff/rovex.toml` in `SIGNOFF OPEN` with every row met but `model_eye_height` and the rows of the modes not built yet, as listed in section 2, and its three planted faults caught.

| Run | Cores | Wall time | CPU time, children included |
|---|---|---|---|
| commit 6740935 | 8 | 979 s (16.3 min) | 4264 s |
| commit ca7b943 | 8 | 950 s (15.8 min) | 4160 s |
| commit 73f623b | 8 | 830 s (13.8 min) | 3489 s |
| commit 73f623b, `taskset -c 0,1 bash .ci/run` | 2 | 1858 s (31.0 min) | 3548 s |
| commit ffa6b62, `taskset -c 0,1 bash .ci/run` | 2 | 2125 s (35.4 min) | 4104 s |
| commit c84d971 | 8 | 959 s (16.0 min) | 3998 s |

Commit 73f623b starts the off HBTs of the lane's operating point off and lets the lane try direct Newton first at every temperature (crossed-corner notes, section 10), which gives the same lane figures. The 8-core runs of commits 6740935, ca7b943 and 73f623b had the machine to itself. Commit 6740935 adds three small mends to ca7b943 (the calibration transient's retry, a shared task of the logic bench and a named state in the logic top) and gave the same sign-off figures. Beside each of the other runs, other simulations ran for part of the time, on the other six cores for the two-core runs. Commit ca7b943 adds the calibration transient to the rout bench at each corner and to each lane, and the longer logic bench. It was not run on two cores. At the two-core run's ratio of commit 73f623b it would take about 35 minutes there. The CPU seconds that each bench printed in the 8-core run of commit ca7b943 are in the following table, with those of commit 73f623b in brackets. The sign-off command runs the peaking and return-loss decks itself and prints no CPU time for them.

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| lane, 256 compared bits | 606 s (513) | 807 s (715) | 738 s (629) | 2.37, 3.15 and 2.88 CPU s a compared bit, calibration transient included |
| retime, 7 runs a corner | 337 s (275) | 469 s (399) | 412 s (332) | |
| model | 7.1 s (6.4) | 10.9 s (10.0) | 8.6 s (7.9) | |
| rout, and ten mismatch samples at tt | 15.5 s (1.6), 38.7 s (21.5) | 36.0 s (4.0) | 39.1 s (3.4) | the calibration transient takes 11.9, 29.7 and 32.6 s |
| logic | 46.9 s (27.6) | | | RTL in Icarus, no corner, 54966 checks |
| flow | 311 s (314) | | | 179 s wall, both libraries |

The benches above took 3883 of the 4160 CPU s in the run of commit ca7b943 (3260 of 3489 in that of commit 73f623b). The rest went to pytest, the extraction, the driver's sign-off, the peaking and return-loss decks, the planted faults and the installs. The lane at ss is the longest single bench, so the 8-core run cannot end much sooner than it. The lane and retime benches have a time-out of 60 minutes.

The retime bench is a plain deck, `bench/retime.sp`, that takes the shift as a parameter, and a search in `bench/retime.tcl` of the least setup and the least hold over the 4:1 select and 8:4 capture crossings, from one operating point a corner and with feeds that set no breakpoints (clocking notes, section 6). The other edges and the 8:4 to 4:2 hand-over are printed as bounds from the same runs. `make retime-cost` ran it beside the bench of commit 49eb7b4 at tt in one run: 450 against 1471 CPU s and 7 against 17 runs, with both margins 1 ps from the earlier bench's. At ss and ff the two benches were compared by `bench/retime_cost.tcl --compare`: 473 against 1817 and 419 against 1243 CPU s, with every margin within 2 ps (schematic, clocking notes, section 6.4).

The lane's standard simulator settings (lane notes, section 4) release the reset at 0.4 ns and compare 256 bits from 10.4 to 36.1 ns, so every seven-bit pattern of PRBS7 appears twice, with a 4 ps maximum step, tolerances loosened only as far as the reference run allows, and the 5 GHz clock as a B source without breakpoints. Sign-off runs them. In the 8-core CI run of commit 73f623b they cost 2.00, 2.79 and 2.46 CPU s a compared bit at tt, ss and ff (513.2 s for 256 bits at tt, just above 2). In that of commit ca7b943 they cost 2.37, 3.15 and 2.88 CPU s a compared bit. That lane runs the calibration transient first, 12 to 33 CPU s, and the retime and model benches, whose decks did not change, also took 9 to 24 % more than in the earlier run, so part of the rise is the machine's. The lane's own deck did not change.

`make lane-cost` ran the settings of the CI run of commit b7bf0cf beside the standard ones at tt (commit 50162d1, lane notes, section 4.2): 5.22 against 2.29 CPU s a compared bit, a ratio of 2.27, with no error and every figure over the bits both runs share within 0.3 mV, 0.001 UI, 0.01 pJ/bit and 0.2 ps. The goal of 2 CPU s a compared bit is not met at ss and ff, and only just missed at tt. Device load, mostly the PSP models, is 84 % of the transient at 3.5 to 4.6 Newton iterations a time point, and the eye holds the step at 4 ps (lane notes, sections 4.3 and 4.4).

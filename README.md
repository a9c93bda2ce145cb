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

The results are in the following table. In every figure marked "extracted driver" the driver's core is the extracted layout and every other block is a schematic with estimated wire loads. Figures marked "schematic" come from the schematic alone, and the model's figures are estimates of the model. Each figure names its run. Figures without another run come from the final CI run at commit 230f79b (section 3), whose lane, model, rout, return-loss and peaking figures equal those of the CI run at commit 4444255.

| Figure | tt | ss | ff | Source and run |
|---|---|---|---|---|
| PRBS7 lane, bit errors in 132 bits compared | 0 | 0 | 0 | extracted driver, `bench/lane.tcl` |
| Lane far-end eye height (specification: 200 mV) | 205.4 mV | 206.5 mV | 188.1 mV | extracted driver, `bench/lane.tcl` |
| Lane far-end eye width | 0.922 UI | 0.892 UI | 0.941 UI | extracted driver, `bench/lane.tcl` |
| Lane energy, both supplies, clocks included | 11.97 pJ/bit | 11.27 pJ/bit | 12.65 pJ/bit | extracted driver, `bench/lane.tcl` |
| Lane HBT SOA warnings | 0 | 0 | 0 | extracted driver, `bench/lane.tcl` |
| Lane CPU seconds, whole bench | 891 s | 1176 s | 1119 s | `bench/lane.tcl`, 253 simulated bits |
| Launch buffers standing for the logic's clock tree | 0.392 ns | 0.550 ns | 0.289 ns | kit cells in the lane, `bench/lane.tcl` (flow: 0.452 ns slow, 0.213 ns fast) |
| Latency, word clock edge to first bit at the pad | 15.32 ns | 15.07 ns | 15.47 ns | RTL share 11.2 ns (`bench/logic.tcl`), extracted driver share `bench/lane.tcl` |
| Model pattern eye against the lane eye | 0.49 % | 4.91 % | 8.16 % | model and extracted driver, `bench/lane.tcl` |
| Statistical eye height at BER 1e-12, 6 dB channel | 186.2 mV | 175.5 mV | 180.3 mV | model estimate on the extracted driver, `bench/model.tcl` |
| Statistical eye width at BER 1e-12, 6 dB channel | 0.819 UI | 0.789 UI | 0.805 UI | model estimate on the extracted driver, `bench/model.tcl` |
| Output resistance after calibration (found code) | 50.32 Ω (14) | 50.30 Ω (26) | 50.54 Ω (4) | extracted driver, `bench/rout.tcl` |
| Output resistance, ten mismatch samples, both pads | 49.84 to 51.18 Ω | | | extracted driver, `bench/rout.tcl` |
| Output resistance, 100 mismatch samples, both pads | 49.84 to 51.21 Ω | 49.50 to 51.11 Ω | 49.96 to 51.42 Ω | extracted driver, `make mismatch` (run `build/sweeps/mismatch_062ff79`) |
| Calibration at one temperature end, read at the other | | +3.3, −2.3 % | +2.7, −1.3 % | extracted driver, `make rout-drift` (run `build/sweeps/rout_drift_90445dc`) |
| Peaking range at 5 GHz, code 15 less code 0 | 5.48 dB | 4.12 dB | 5.54 dB | extracted driver, `bench/peaking.sp` |
| Return loss, worst 10 MHz to 5 GHz | 10.99 dB | 11.64 dB | 10.36 dB | extracted driver, `bench/rl.sp` (both configurations) |
| Driver core area, DRC violations, LVS | 25,252 µm², 0, match | | | layout, `signoff run signoff/driver.toml` |
| Wiring capacitance at each pad, in the core | 48.1 fF | | | extracted layout, `signoff/driver.toml` pex |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | RTL in Icarus, `bench/logic.tcl` |
| Latency spread over 16 resets | 0 UI | | | RTL in Icarus, `bench/logic.tcl` |
| Logic worst setup and hold slack, slow and fast libraries, 5 % derate | | 0.523, 0.262 ns (slow) | 1.232, 0.108 ns (fast) | routed logic, `flow/flow.tcl` |
| Logic route violations, cells, core area | 0, 2036, 82,737 µm² | | | routed logic, `flow/flow.tcl` |
| Channel loss at 5 GHz, line alone | 6.03 dB | | | `bench/blocks/channel_loss.sp` |

The model states its jitter and noise in the model notes. A rate from the model is an estimate under those assumptions, and a lane of 132 compared bits a corner proves no low error rate. The plots are the channel loss (`doc/channel_loss.png`), the far-end eye at ss with the extracted driver (`doc/eye_ss.png`, lane at ss), the model's bathtub at ss on the extracted driver (`doc/bathtub.png`, model run of the CI run of commit 4444255), the calibration training trace of the RTL on the replica model at ss (`doc/training.png`) and the driver's layout (`doc/layout.png`).

The peaking code that the model finds best is in the following table (model on the extracted driver, `bench/model.tcl`).

| Channel | tt | ss | ff |
|---|---|---|---|
| 6 dB | 15 | 14 | 15 |
| 2 dB | 15 | 15 | 15 |

The datasheet (`doc/datasheet.rst`) gives the pins, registers, operating conditions, latency, energy by block and every result with its source. The block interfaces are in `doc/blocks.rst`, the review findings and the runs that cover them in `doc/design_review.rst`, and the design notes of each block, the logic, its flow, the model, the lane, the layout and the long sweeps in `doc/notes/`.

## 2. Status

The transistor lane starts from its own DC operating point at every corner and carries PRBS7 through pads and the 6 dB channel with no error, with the driver's core extracted from its layout. The lane runs the model first and takes its peaking code, takes the calibration code that the RTL sequencer finds on the replica's comparator decisions, takes its words and the logic's share of the latency from the RTL, and launches them through kit output cells behind a buffer chain that stands for the routed logic's clock-tree insertion delay.

The open items stand in `signoff/pending`, each with its reason:

- The far-end eye height misses the specification's 200 mV at ff with the extracted driver (188.1 mV; 205.4 mV at tt and 206.5 mV at ss meet it), after three recorded attempts at 8 mA (driver notes, section 10).
- The model's statistical eye height at BER 1e-12 is below 200 mV at every corner (186.2, 175.5 and 180.3 mV).

With the bias off at 2.625 V, the whole slice reaches its DC operating point at −20 and 105 °C at tt, ss and ff, and no lv device sees more than VDD (1.260 V), with no HBT SOA warning (`bench/op/bias_off.tcl` on the schematic with the extracted driver core, through a copy of the sign-off configuration, lane notes, section 5.9). `make bias-off` runs the same check by hand on the schematic core, which differs from the extracted one in capacitance only. No locked row judges it, so it runs outside CI.

Design criteria of the plan that are missed without a row: the last predriver stage's load carries 15.8 % of its current at ff and code 15, below the plan's 20 % floor, since the change to single-emitter HBT cells for the drawing (driver notes, section 8). The return loss at the crossed corners with bcs resistors is 10.33 to 10.37 dB, 0.3 dB above the specification's 10 dB (crossed-corner notes).

The four planted faults were run once more against the finished design in the final CI run, and each is caught by the check in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| `comparator_offset` | 27 mV of offset in the calibration comparator | `rout_mismatch`: 43.27 to 44.28 Ω over the samples |
| `logic_crc_tap` | a wrong tap of the CRC-8 | `logic_bench`: 10726 failed checks |
| `pad_strap_cap` | 40 pF for 40 fF in the pad strap of the driver composite | `model_eye_width`: 0 to 0.18 UI |
| `layout_pad_via` | the lower leg's pad via array drawn in the wrong half | LVS of the drawn driver (`signoff/driver.toml`): `padn` lacks six rppd ends |

Release state: `signoff run --release` was tried on both configurations. On `signoff/driver.toml` it ends in `SIGNOFF PASS`. On `signoff/rovex.toml` (commit 230f79b, from the clean clone of the final CI run) it ends in `SIGNOFF FAIL`, because a release takes no pending row: it refuses `eye_height` (best figure 188.1 mV at ff, 205.4 and 206.5 mV at tt and ss) and `model_eye_height` (175.5 mV at ss, the worst corner; 186.2 and 180.3 mV at tt and ff), while the other 21 rows are met and the three faults caught. Only a row that the lock marks out of reach may stand at a release. `eye_height` has its three recorded attempts at 8 mA and the analysis of its limit (driver notes, section 10, and the review's finding T2), and `model_eye_height` has the same cause, but neither carries that mark, so no release is cut.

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
| `make bathtub`, `make training` | the model's bathtub at ss (`doc/bathtub.png`) and the calibration trace of the RTL at ss (`doc/training.png`) |
| `make bench DECK=bench/blocks/ser2_2g5_tb.sp CORNER=ss` | one block bench at one corner |
| `make corners` | each block's shortest bench and the drawn driver's return loss, peaking and rout at the crossed corners |
| `make rout-drift` | calibration at one end of the temperature range and the output resistance at the other |
| `make mismatch` | rout of both pads over 100 fixed-seed mismatch samples at tt, ss and ff |
| `make bias-off CORNER=ss` | the whole slice's operating point with the bias off at −20 and 105 °C, and the worst voltage across any lv device |

CI runs `bash .ci/run`, which installs what it uses and calls `make check`. The final run, of commit 230f79b from a clean clone with an empty HOME on 8 cores, took 25.5 minutes (1529 s): 202 pytest tests passed, `signoff/driver.toml` ended in `SIGNOFF PASS`, and `signoff/rovex.toml` in `SIGNOFF OPEN` with 21 of 23 rows met, the two open rows as listed in section 2, and its three planted faults caught (255 s). The stock flow of the logic took 220 s on 4 cores inside that run, beside the three lane simulations.

# ROVEX 10 Gb/s NRZ transmitter slice

## 1. Design

ROVEX is a 10 Gb/s NRZ transmitter slice for a detector-readout ASIC on IHP SG13G2, designed at transistor level. It takes a 64-bit word at 156.25 MHz and drives CML through pad, package and a short trace into an optical module's laser-driver input. npn13G2 HBTs on VCC = 2.5 V carry the fast path, and sg13_lv CMOS on VDD = 1.2 V carries the slow stages. Both supplies are ±5 %, and the junction range is −20 to 105 °C.

The serializer is a binary tree with deterministic latency. The 5 GHz half-rate clock from the board is divided by a resettable CML and CMOS divider chain into every slower clock. The pre-driver peaks the signal with HBT active-inductor loads whose base resistance is set by a 4-bit code, which is the technique this design is built around. The output stage is an HBT pair with an 8 mA tail behind calibrated 50 Ω pull-ups.

```
 words from the logic (32 bits at 312.5 MHz)
   │
   ├─► 8 × mux4_cmos (4:1, retimed at 1.25 GHz) ─► 8 × cmos_to_cml
   │        ─► 4 × ser2 (8:4) ─► 2 × ser2 (4:2) ─► mux2_halfrate (5 GHz)
   │        ─► predriver (3 stages, peaking code) ─► output_stage (8 mA)
   │        ─► pullup × 2 (rppd, hv PMOS, calibration code), esd ─► txp, txn
   │
 clk5g ─► clock_receiver ─► cml_divider ÷2 ÷2 ─► cml_to_cmos ─► cmos_divider ÷2 ÷2 ÷2
 bias: bandgap forced across a 1:20 copy of the pull-up leg, mirrored into every tail
```

The block interfaces are in `doc/blocks.rst`, the review findings and the runs that cover them in `doc/design_review.rst`, and the design notes of each block in `doc/notes/`.

## 2. Results

Every figure below comes from the schematic with estimated wire loads. Nothing is drawn or extracted yet. Each figure names the run that made it, and the benches are in `bench/` (sign-off benches) and `bench/blocks/` (block benches, run by `make bench`).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| PRBS7 lane on transistors, bit errors in 169 bits | stops | stops | 0 | `bench/lane.tcl --settle 400` (section 3) |
| Lane far-end eye height | | | 183.3 mV | `bench/lane.tcl --settle 400` |
| Lane far-end eye width | | | 0.938 UI | `bench/lane.tcl --settle 400` |
| Lane energy, both supplies, clocks included | | | 12.78 pJ/bit | `bench/lane.tcl --settle 400` |
| Lane HBT SOA warnings | | | 5, all in the bias while the supplies rise | `bench/lane.tcl --settle 400` |
| Peaking range at 5 GHz, code 15 less code 0 | 4.55 dB | 3.93 dB | 4.24 dB | `bench/peaking.sp` |
| Return loss, worst 10 MHz to 5 GHz | 12.3 dB | 12.8 dB | 11.9 dB | `bench/rl.sp` |
| Output resistance at the tt calibration code 14 | 50.3 Ω | uncalibrated | uncalibrated | `bench/rout.sp` |
| Output resistance, ten mismatch samples at tt | 50.28 to 50.49 Ω | | | `bench/rout.sp` |
| Far-end eye, driver alone, PRBS7, best code 15 | 197 mV | 192 mV | | `bench/blocks/driver_prbs.sp` |
| Output-stage tail, m=80 at V_DS = 0.6 V | 8.02 mA | 8.04 mA | 8.07 mA | `bench/blocks/bias_tail.sp` |
| Channel loss at 5 GHz, line alone | 6.03 dB | | | `bench/blocks/channel_loss.sp` |

The far-end eye of the driver alone is below the specification's 200 mV at the best peaking code. A 400 mVppd launch through the 6 dB line leaves a main cursor of 0.70 and residual ISI of 0.254 of the launch, so the unpeaked eye is about 179 mV and peaking recovers only part of the rest.

## 3. Status

The transistor lane has carried PRBS7 through pads and the 6 dB channel at ff only, in a hand run. Every block passes its own bench at tt, ss and ff, but ngspice finds no DC operating point for the whole lane. Every start that sets the bias from its own operating point stops at the first time point, with or without HBT self-heating. The hand run `bench/lane.tcl --settle 400` starts from zero instead and holds the clock and reset for 400 ns while the bias settles. It ran at ff in 1869 s of analysis, and at tt and ss it stopped in the bias within the first nanosecond. The sign-off run uses the same start. `doc/notes/lane.rst` records the runs. Every row that the lane makes stands in `signoff/pending` with its reason, and so does every part that is not built yet (replica, comparator, logic, model, flow, layout and the planted faults).

## 4. Use

The project needs ngspice, Tcl, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff` command, which judges the design against the locked rows in `signoff/rovex.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | the lane at one corner (CORNER=tt by default) with the start that sign-off uses, printing errors and the eye; no eye plot yet |
| `make check` | regenerates the channel ladders, runs pytest, then `signoff run signoff/rovex.toml` |
| `make bench DECK=bench/blocks/ser2_2g5_tb.sp CORNER=ss` | one block bench at one corner |

CI runs `bash .ci/run`, which installs what it uses and calls `make check`. The last run, from a clean clone with an empty HOME on 8 cores, took 31 minutes and ended in `SIGNOFF OPEN`. Its lane ran through at ff (0 errors in 169 bits, 1816 s of analysis) and stopped in the bias at tt and ss.

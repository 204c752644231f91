# Rajolo

Rajolo is a 12 Gb/s NRZ receiver slice for accelerator-to-accelerator links across a board or a short cable, from the pad to a 16-bit word at 750 MHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V (±5 %, 0 to 100 °C). The data path runs at half rate with 6 GHz clocks: a 100 Ω termination, two source-degenerated CTLE stages, a current-summing half-rate DFE with one direct tap, StrongARM data, error and edge slicers with offset trim, two CMOS phase interpolators fed by bench quadrature clocks, clock buffers with a gated slicer pair, and a deserialiser to 8-bit words at 1.5 GHz. Every analog block is a hand-written SPICE subcircuit run in ngspice 45.

`rx_logic` (SystemVerilog, `rtl/`) trains the slice from reset: offset calibration of the six slicers with the input isolated, timing lock with the tap at zero, sign-sign LMS of the tap and of the error slicers' level while the timing loop tracks, eye centring of the data clock, and a PRBS check, then mission. The timing loop is a bang-bang detector linearised by a ±13-step triangular dither on the edge interpolator, with a proportional-integral filter whose gains come from `scripts/loop_budget.py`. A real-number model of every block (`model/`, Verilator) closes the loops around the real `rx_logic`, with parameters characterised from the transistors at the bench's own corner. Registers, ports, the training sequence and the model are in `doc/datasheet.rst`.

```
 bench TX ── channel ── AC caps ─┬─ rx_term ── ctle_stage ── ctle_stage ──┬── dfe_summer (even) ──┬── strongarm D0 (data)
 500 mVppd    RLGC pair          │  100 Ω      (stage 1,     (stage 2)    │         ▲ tap from D1   └── strongarm E0 (error)
 50 Ω         15 dB at 6 GHz     │  150 fF     series cal                  ├── dfe_summer (odd) ───┬── strongarm D1 (data)
 20 ps edges  incl. both pads    │  pads       gates)                      │         ▲ tap from D0   └── strongarm E1 (error)
                                 │                                         └── strongarm X0, X1 (edge)
 bench I, Q 6 GHz ── phase_interp (data) ── clk_buf ── D0 D1 E0 E1, deser
                 └── phase_interp (edge) ── clk_buf ── X0 X1
 slicers ── deser ── 8-bit data, edge and error words ── rx_logic (750 MHz) ── codes, trims, tap, cal
```

## Results

Two kinds of figure are given below. Schematic figures come from the transistor netlists in `spice/` simulated in ngspice 45 with the ASAP7 BSIM-CMG cards; model figures come from the real-number model with the real `rx_logic`, on parameters characterised from the same netlists at the same corner. Nothing is drawn yet, so no figure comes from a layout.

The lane bench (`benches/lane.py`) characterises the blocks at its corner, trains `rx_logic` from reset on the model, runs the transistor lane on the codes reached (two segments side by side, 32 settling bits each, the dither triangle split between them, the model's eye on the same codes and bits beside them), and compares the summer eye with the model's. Every eye is read at the sampling instant, the crossing of the slicer's clock pins plus its characterised aperture, where the model samples and the error words are checked. The figures below are from the CI run of commit 3877e0a (`bash .ci/run` on a clean clone, `signoff run signoff/rajolo.toml`, run folders under `build/signoff/rajolo/spec/lane/`). Every lane figure was the same as in the CI run of ef059de, before the logic's retrain and idle repairs, on an earlier machine.

| Figure | tt | ss | ff | ss, doubled DFE wires |
|---|---|---|---|---|
| PRBS7 bit errors (`sch_prbs_errors`), schematic | 0 | 0 | 0 | 0 |
| Bits compared (`sch_prbs_bits`) | 572 | 572 | 572 | 572 |
| Summer eye at the sampling instant (`sch_eye_mv`, mVppd), schematic | 202.9 | 146.1 | 197.4 | 145.8 |
| Same eye from the model, same codes and bits (`model_eye_mv`) | 207.0 | 153.0 | 208.6 | 154.2 |
| Model against schematic (`eye_error_pct`, %) | 2.0 | 4.7 | 5.7 | 5.8 |
| Slicers' kick gain at the instant, characterised (`char_kick_gain`) | 0.828 | 0.871 | 0.828 | 0.882 |
| Summer eye at the slicer clock pins' crossing (`sch_eye_pin_mv`), schematic, gates nothing | 244.9 | 166.4 | 244.5 | 164.1 |
| Eye at the CTLE output, same instants (`sch_eye_input_mv`) | 123.4 | 97.4 | 103.0 | 96.0 |
| Energy per bit with clock buffers (`sch_energy_pj`, pJ) | 0.208 | 0.157 | 0.279 | 0.157 |
| DFE loop (`sch_dfe_loop_ps`, ps) | 29.1 | 37.4 | 23.5 | 46.2 |
| Sampling instant from the eye centre, worse of even and odd (`sch_phase_offset_steps`) | 1.81 | 0.23 | 0.90 | 0.87 |
| Same on the model's own eye, same codes (`model_phase_offset_steps`) | 1.61 | 1.17 | 1.18 | 2.19 |
| Data clock spacing, ckdp to ckdn (ps) | 83.42 to 83.53 | 83.75 to 83.81 | 82.96 to 83.02 | 83.62 to 83.70 |
| Edge clock spacing, ckxp to ckxn (ps) | 83.01 to 83.88 | 83.04 to 84.64 | 82.95 to 83.46 | 83.06 to 84.62 |
| Error-word bits against the fitted band (`sch_err_mismatches`) | 0 | 0 | 0 | 0 |
| Trained codes on the model: pi_d, separation, tap, dlev (e0, e1) | 20, 31, 8, 43/43 | 7, 34, 9, 38/38 | 27, 31, 8, 39/39 | 5, 35, 10, 39/39 |

572 bits carry no low error rate: they show that the lane carries data on the trained codes, not its bit error ratio. The lane is handed the data code nearest the mean of `pi_d` over two dither periods, because the proportional path swings it a step either way (`doc/failures.rst` 3.20 to 3.25). The slicers' common-mode kick at their clock edge pulls the summer output in by the same factor for every bit by the sampling instant. The characterisation measures that factor at the corner (`benches/char/kick.cir`), and the model scales the levels it reports at the instant by it, while its slicers decide on the level ahead of the kick, as the trim tables were found. The summer's dummy tap pair keeps the kick from following the previous bit (`make review-kick`: −0.18, −0.17 and −0.34 mV at tt, ss and ff in the same CI run, against 2 mV).

The model bench (`benches/model.py`) characterises the blocks at its corner and closes every loop through `rx_logic`. The figures below are from the same CI run. The tolerance margin is found by bisection to 0.01 UI from the 0.2 UI run, each run with the same settle, length, seed and noise, and a run with a decision error or slip fails (8 runs and about 38 CPU s a corner). The tolerance BER is an estimate from the run's timing error with 1 ps rms random jitter, 2 mV rms pad noise and 1 mV rms slicer noise, after section III.A of "Effects of Transmitter Symbol Clock Jitter Upon Ground Receiver Performance", floored at 1e-99.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Jitter transfer against H, worst tone (`model_jtran_error_db`, dB) | 0.12 | 0.40 | 0.22 | 1.5 |
| Jitter peaking (`model_jtran_peaking_db`, dB) | 0.08 | -0.31 | -0.11 | 0.25 |
| Tolerance at 0.2 UI, 473 kHz, BER estimate (`model_jtol_ber_log10`) | -99 | -86.1 | -99 | -12 |
| Worst bit's Q at 0.2 UI (`model_jtol_q_worst`) | 23.0 | 19.1 | 21.5 | |
| Largest SJ at 473 kHz with the estimate at or below 1e-12 (`model_jtol_margin_ui`, UI) | 0.425 | 0.413 | 0.400 | 0.2 |
| Peak tracking error at the tolerance tone (UI) | 0.166 | 0.169 | 0.158 | 0.142 linear |
| Errors at ±300 ppm (`model_ppm_errors`) | 0 | 0 | 0 | 0 |
| S-curve slope against A·K, worst of ±1 to ±8 steps (%) | 3.2 | 0.6 | 1.1 | 10 |
| Residual h1 at the data threshold after training (mV) | 0.5 | 5.0 | 0.9 | |
| Trained tap (codes) | 8 | 9 | 8 | at least 6 |

The logic bench (`benches/logic.py`) runs 47 cases of training, calibration, retraining after mission, after a calibration failure and after a time-out, every status code, idle at +300 ppm on held slicers, the trim lag, PRBS31 and register access on the parameter sets in `tests/cases/model/`, characterised from the present blocks by `scripts/model_case.py` with a digest that `tests/test_model_case.py` holds to the netlists and decks. Its reset test runs in Icarus, which reports unknown outputs, and again in Verilator with `--assert`, because Icarus drops the logic's concurrent assertions. In the same CI run it reported 0 failures and one listed miss (`v3_one_word_dwell`, which does not count in `failures`, `doc/failures.rst` 5.10), 0 unknown outputs after reset and 0 assertion reports.

The offset bench (`benches/offset.py`) builds the calibrated chain with every differential pair and the CTLE tail pairs mismatched (102 slicers a corner from seed 20251, each device's threshold drawn with σ = vt_sigma/√2 so that each pair's difference has σ = 10 mV) and runs the trim search of `offset_cal` on their transistor thresholds. In the same CI run (schematic, run folders under `build/signoff/rajolo/spec/offset/`) the worst residual after trim, the worse of each slicer's two thresholds, was 4.49, 3.34 and 5.69 mV at tt, ss and ff against 10 mV, and the worst offset before trim 95.5, 104.3 and 107.8 mV. The summer's gain at the ones level falls below 70 % of its gain at zero in 8, 2 and 6 of the 17 chains (`doc/datasheet.rst` section 7, `signoff/pending`). The wire-load study of the summer and slicers at ss is in section 8 of the datasheet, and the block benches at four crossed corners outside CI are in `doc/corners.rst`: the summer leaves its linear range at two of them and the front end's gain halves at a third (`signoff/pending`).

The plots in `doc/` are the eye of the tt lane with its margin scan (`eye_tt.png`, CI run of ef059de), the jitter transfer against H and the training trace on the model at tt (`jitter_transfer_tt.png` and `training_tt.png`, from an earlier model bench by hand, `model2_tt`), the margin scans at ss with 1x and 2x DFE wires (`wire_study.png`, drawn by `scripts/wire_study.py` from the lane folders of the CI run of 3877e0a, the same file as from those of ef059de), and the channel's loss (`channel_loss.png`).

## Cost

Every bench prints its CPU seconds (user and system time of its simulator runs). The table below holds the CPU seconds of each bench in the CI run of commit e6845ea against the budget of the architecture (section 6). That run took 1,570 s (26 minutes) of wall time on this machine's 8 cores, from `make venv` to the sign-off verdict, with the unit tests and the review benches at a lower priority (`nice -n 10`) beside the sign-off benches. The benches printed 11,477 CPU s in all; the unit tests print no CPU figure (72 s of wall time alone on this machine, by hand). The ff lane ended last, 1,569 s into the run. The CI run of commit 3877e0a, whose lane, model and offset figures the sections above give, took 1,511 s, and its benches printed 11,065 CPU s, 4 % less, each bench within 10 % of its figure here.

| Bench | Runs | CPU s (tt / ss / ff / ss wires ×2) | Total | Budget (architecture section 6) |
|---|---|---|---|---|
| lane, with its characterisation and training | 4 | 1,703 / 1,509 / 2,150 / 1,506 | 6,868 | 4 × 2,500 = 10,000 |
| model, with its characterisation and the tolerance margin | 3 | 332 / 315 / 298 | 944 | 3 × 1,200 = 3,600 |
| offset, 102 slicers a corner on one worker | 3 | 834 / 766 / 872 | 2,472 | 3 × 1,200 = 3,600 |
| logic, with the reset test in both simulators | 1 | 38 | 38 | 120 |
| review: short R4 | 3 | 255 / 254 / 268 | 777 | |
| review: R5, R8, kickback, summer, clk_buf gate | 16 | 60 (R5), 15 (R8), 129 (kickback), 153 (summer), 21 (gate) | 378 | |
| review benches together | | | 1,155 | 1,500 |
| unit tests | 1 | not printed; 1,002 s of wall time at the lower priority | | |
| flow, faults | | not built | | 900, 4,500 |

The earlier CI runs were made on a slower machine: there the same lane decks took 16,332 CPU s (CI run of the logic repair, whose commit did not land; its changes are e7475a3 to f291bec here) and the run 59 minutes, with every lane and model figure the same as in the CI run of 3877e0a here. CPU figures are compared only within one machine, so every budget above is judged on this run. The full R4 sweep left CI: it is the make target `make review-r4-full`, recorded in `doc/design_review.rst` section 1.1 with the digest of the files it swept, and a unit test fails when the record is stale. CI runs the short R4 instead, which crosses the quadrant boundaries, the wrap and the twelve coarse carries both ways (254 to 268 CPU s a corner in this run, 400 aimed, `doc/failures.rst` 4.21). The offset bench took 1,230 to 1,680 CPU s a corner on the earlier machine after four attempts to cut it, and 838 CPU s at tt here before a fifth, which cut its cycles by 14 % (`doc/failures.rst` 10.19 to 10.25).

Measured side by side at tt (`make lanecost`, run folder `build/work/lane/cost`, an earlier run by hand on the blocks before the present ones), the transistor lane took 3.28 CPU s a compared bit against 5.13 for the landed lane, a ratio of 0.64 against the aim of 0.4 (`doc/failures.rst` 3.18, `signoff/pending`, `lane_cost`). It was not rerun on the present blocks.

## Commands

Two commands do all the set-up on a fresh machine (they build a Python environment under `build/` and the model under `build/model/`):

| Command | What it does |
|---|---|
| `make lane` | The main job: characterisation, training on the model and the transistor lane at the typical corner (`CORNER=ss` or `ff` for the others). It tells its progress on stderr (each stage, and each segment's simulated time about once a minute), then prints the bit errors, the bits compared, the eye heights, the model's eye beside the schematic's, the energy per bit and the other lane figures, and writes the eye plot to `build/lane/eye_tt.png`. |
| `make test` | Everything CI runs: the model build and the logic lint, then the project's own tests (`make unit`), the design-review benches (`make review`) and `signoff run signoff/rajolo.toml` side by side. |

The project needs `signoff`, the sign-off tool installed on this machine. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Until every part of the specification is built the run ends `SIGNOFF OPEN`, and every row or part that is not met is listed with its reason in `signoff/pending`, which CI prints.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make model-bench-tt` (`-ss`, `-ff`) | Model bench at one corner, with the jitter-transfer and training plots in its run folder |
| `make logic` | Lint with Verilator `-Wall`, Yosys synthesis, the reset test in Icarus and in Verilator with the assertions, the loop budget and the logic's own tests |
| `make logic-bench` | Logic bench on the stated parameter sets |
| `make review` | Short R4 (interpolator and clk_buf across the quadrant boundaries, the wrap and the coarse carries with the logic's code launch), R5, R8 (and at ss with doubled DFE wires), the kickback bench, the summer bench and the clk_buf gate at their corners |
| `make review-r4-full` | The full R4 sweep at tt, ss and ff, outside CI; run it after every change to `phase_interp` or `clk_buf` and record it in `doc/design_review.rst` section 1.1 |
| `make review-kick` | The summer's previous-bit step at the slicers' sampling instant at tt, ss and ff (at most 2 mV) |
| `make lanecost` | Landed and present lanes at tt side by side, CPU seconds a compared bit |
| `make offset-tt` (`-ss`, `-ff`, `offset-wire2x`) | Offset bench at one corner by hand: every pair mismatched, raw and trimmed offsets, trim reach, the error slicers' margin and the summer's gain at the ones for each chain (`make offset-short` runs a few chains on one worker) |
| `make corners-crossed` (`corners-locked`, `corners-table`) | Block benches at the four crossed corners outside CI, and their table (`doc/corners.rst`) |
| `make channel` | Regenerates `spice/channel.sp` and its loss plot |
| `make clock-tt`, `make deser-tt` (or `-ss`, `-ff`) | Block benches of the clock path and the deserialiser |

## Layout of the repository

The folders are listed below.

| Path | Contents |
|---|---|
| `spice/` | One block a file, `rx_lane.sp` (the lane, included by the benches), `channel.sp` (generated) and `standin/` (behavioural stand-ins, never part of a signed-off run) |
| `rtl/` | `rx_logic` and its modules, SystemVerilog with assertions |
| `model/` | Real-number model, one module a block |
| `benches/` | Lane, model, logic and review benches, the characterisation decks (`char/`) and the block benches |
| `rajolo/` | Measurements, characterisation, bench sources, ngspice runs, loop design, the channel model |
| `scripts/` | Generators: channel, loop budget, model parameter sets, deserialiser stand-in |
| `tests/` | The project's own tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |
| `doc/` | Datasheet, design review table, design failures, plots |
| `signoff/` | The sign-off configuration, the locked limits (a copy, never edited) and the pending list |

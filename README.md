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

The lane bench (`benches/lane.py`) characterises the blocks at its corner, trains `rx_logic` from reset on the model, runs the transistor lane on the codes reached (two segments side by side, 32 settling bits each, the dither triangle split between them), and compares the summer eye with the model's on the same codes and bits. The figures below are from the CI run of commit 075a804 (`bash .ci/run` on a clean clone, `signoff run signoff/rajolo.toml`), and equal those of the CI run of commit 11773d4. On the same codes the bench run by hand gave the same figures (`benches/lane.py --corner C`, run folders `build/work/lane/final_tt` and `final_ss_w2`, `build/work/centre/lane_ss` and `build/work/coord/lane27_ff`).

| Figure | tt | ss | ff | ss, doubled DFE wires |
|---|---|---|---|---|
| PRBS7 bit errors (`sch_prbs_errors`), schematic | 0 | 0 | 0 | 0 |
| Bits compared (`sch_prbs_bits`) | 572 | 572 | 572 | 572 |
| Summer eye at the slicer clock crossing (`sch_eye_mv`, mVppd), schematic | 251.8 | 166.0 | 245.2 | 166.2 |
| Same eye from the model, same codes and bits (`model_eye_mv`) | 253.8 | 178.0 | 250.7 | 178.3 |
| Model against schematic (`eye_error_pct`, %) | 0.8 | 7.2 | 2.3 | 7.3 |
| Summer eye at the slicers' instant, inside their kickback (`sch_eye_instant_mv`) | 205.7 | 142.5 | 195.1 | 145.6 |
| Eye at the CTLE output, same instants (`sch_eye_input_mv`) | 122.0 | 91.2 | 102.4 | 91.2 |
| Energy per bit with clock buffers (`sch_energy_pj`, pJ) | 0.208 | 0.156 | 0.279 | 0.157 |
| DFE loop (`sch_dfe_loop_ps`, ps) | 30.8 | 39.3 | 25.2 | 48.8 |
| Sampling instant from the eye centre, worse of even and odd (`sch_phase_offset_steps`) | 1.68 | 0.53 | 1.72 | 0.16 |
| Same on the model's own eye, same codes (`model_phase_offset_steps`) | 1.42 | 1.11 | 1.85 | 0.77 |
| Data clock spacing, ckdp to ckdn (ps) | 83.41 to 83.53 | 83.75 to 83.83 | 82.95 to 83.02 | 83.75 to 83.83 |
| Edge clock spacing, ckxp to ckxn (ps) | 82.92 to 83.85 | 83.08 to 84.64 | 82.92 to 83.46 | 83.08 to 84.65 |
| Error-word bits against the fitted band (`sch_err_mismatches`) | 0 | 0 | 0 | 0 |
| Trained codes on the model: pi_d, separation, tap, dlev (e0, e1) | 20, 32, 7, 42/42 | 7, 35, 9, 37/37 | 27, 31, 8, 38/38 | 7, 35, 9, 38/38 |

572 bits carry no low error rate: they show that the lane carries data on the trained codes, not its bit error ratio. The lane is handed the data code nearest the mean of `pi_d` over two dither periods, because the proportional path swings it a step either way (`doc/failures.rst` 3.20 to 3.25). The model's own eye, placed in time through the characterised tables, centres within about 0.6 steps of the schematic's. The rest of the offset is where the training lands: it centres the data clock in codes, and the data interpolator's INL (2.2 to 3.9 steps peak to peak) moves the instant in time away from the centre in codes (3.23). The eye is read where the slicers decide, at the crossing of their clock pins, because the kickback that follows their decision pulls the summer output in by about a fifth over the next 3 ps (`doc/failures.rst` 3.15).

The model bench (`benches/model.py`) characterises the blocks at its corner and closes every loop through `rx_logic`. The figures below are from the same CI run (and equal those of 11773d4), and equal those of `benches/model.py --corner C` run by hand (run folders `build/work/coord/model2_tt`, `model2_ss` and `model3_ff`). The tolerance BER is an estimate from the run's timing error with 1 ps rms random jitter, 2 mV rms pad noise and 1 mV rms slicer noise, after section III.A of "Effects of Transmitter Symbol Clock Jitter Upon Ground Receiver Performance", floored at 1e-99.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Jitter transfer against H, worst tone (`model_jtran_error_db`, dB) | 0.10 | 0.54 | 0.03 | 1.5 |
| Jitter peaking (`model_jtran_peaking_db`, dB) | 0.11 | -0.46 | 0.07 | 0.25 |
| Tolerance at 0.2 UI, 473 kHz, BER estimate (`model_jtol_ber_log10`) | -99 | -93.5 | -99 | -12 |
| Peak tracking error at the tolerance tone (UI) | 0.166 | 0.169 | 0.158 | 0.142 linear |
| Errors at ±300 ppm (`model_ppm_errors`) | 0 | 0 | 0 | 0 |
| S-curve slope against A·K, worst of ±1 to ±8 steps (%) | 2.0 | 1.1 | 1.7 | 10 |
| Residual h1 at the data threshold after training (mV) | -1.3 | 4.2 | 0.4 | |
| Trained tap (codes) | 8 | 9 | 8 | at least 6 |

The logic bench (`benches/logic.py`) runs 40 cases of training, calibration, time-outs, PRBS31 and register access on the stated parameter sets in `tests/cases/model/`, with 0 failures, and the Icarus reset test reports 0 unknown outputs.

The offset bench (`benches/offset.py`, `make offset-tt`) builds the calibrated chain with every differential pair mismatched (102 slicers from seed 20251) and runs the trim search of `offset_cal` on their transistor thresholds. It runs at tt by hand and is not yet in CI, because it stops in one chain at ss and at ff; at tt its worst residual after trim misses the 10 mV limit, because each data and error slicer's threshold follows the opposite data slicer's decision through the summer's tap load (`doc/datasheet.rst` section 7, `doc/failures.rst` 10). The wire-load study of the summer and slicers at ss is in section 8 of the datasheet, and the block benches at four crossed corners outside CI are in `doc/corners.rst`: the summer leaves its linear range at two of them and the front end's gain halves at a third (`signoff/pending`).

The plots in `doc/` are the eye of the tt lane with its margin scan (`eye_tt.png`, `final_tt`), the jitter transfer against H and the training trace on the model at tt (`jitter_transfer_tt.png` and `training_tt.png`, `model2_tt`), the margin scans at ss with 1x and 2x DFE wires (`wire_study.png`, from the lane folders of the CI run of 075a804 by `scripts/wire_study.py`), and the channel's loss (`channel_loss.png`).

## Cost

Every bench prints its CPU seconds (user and system time of its simulator runs). The table below holds the CPU seconds of each bench in the CI run of commit 075a804 against the budget of the architecture (section 6). That run took 3,194 s (53 minutes) of wall time on this machine's 8 cores, from `make venv` to the sign-off verdict, with the unit tests, the review benches and the sign-off benches side by side. The ff lane ended last: its two segments shared the cores with every other bench for most of the run, and it took 3,006 s of wall time for 3,513 CPU s. The same lane and model decks took 5 to 14 % more CPU than in the CI run of commit 11773d4 (3,043 s of wall time).

| Bench | Runs | CPU s (tt / ss / ff / ss wires ×2) | Total | Budget (architecture section 6) |
|---|---|---|---|---|
| lane, with its characterisation and training | 4 | 2,911 / 2,514 / 3,513 / 2,462 | 11,400 | 4 × 2,500 = 10,000 |
| model, with its characterisation | 3 | 520 / 494 / 490 | 1,504 | 3 × 1,200 = 3,600 |
| logic | 1 | 24 | 24 | 120 |
| review: R4, two decks side by side | 3 | 3,044 / 2,940 / 3,136 | 9,120 | |
| review: R5, R8, summer, clk_buf gate | 11 | 118 (R5), 20 (R8), 290 (summer), 39 (gate) | 467 | |
| review benches together | | | 9,587 | 1,500 |
| offset | | 1,163 at tt by hand (`build/work/offset/tt`), not in CI | | 3 × 1,200 = 3,600 |
| flow, faults | | not built | | 900, 4,500 |

R4 holds every code for a whole 750 MHz word, as L4 asks, and puts the review benches far over their budget (`signoff/pending`, `review_budget`). Its deck now runs at a 2 ps step with saved vectors only, 13 % less CPU than before on the same 52-word prefix run side by side (`doc/failures.rst` 4.14 to 4.20); under the load of this CI run the three corners still took 9,120 CPU s. The four lanes came to 11,400 CPU s in this run, 14 % over their budget (`lane_budget` in `signoff/pending`), on the same decks as in the run of 11773d4 (10,631).

Measured side by side at tt (`make lanecost`, run folder `build/work/lane/cost`), the present transistor lane took 3.28 CPU s a compared bit against 5.13 for the landed lane, a ratio of 0.64 against the aim of 0.4 (`doc/failures.rst` 3.18, `signoff/pending`, `lane_cost`).

## Commands

Two commands do all the set-up on a fresh machine (they build a Python environment under `build/` and the model under `build/model/`):

| Command | What it does |
|---|---|
| `make lane` | The main job: characterisation, training on the model and the transistor lane at the typical corner (`CORNER=ss` or `ff` for the others). It prints the bit errors, the bits compared, the eye heights, the model's eye beside the schematic's, the energy per bit and the other lane figures, and writes the eye plot to `build/lane/eye_tt.png`. |
| `make test` | Everything CI runs: the model build and the logic lint, then the project's own tests (`make unit`), the design-review benches (`make review`) and `signoff run signoff/rajolo.toml` side by side. |

The project needs `signoff`, the sign-off tool installed on this machine. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Until every part of the specification is built the run ends `SIGNOFF OPEN`, and every row or part that is not met is listed with its reason in `signoff/pending`, which CI prints.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make model-bench-tt` (`-ss`, `-ff`) | Model bench at one corner, with the jitter-transfer and training plots in its run folder |
| `make logic` | Lint with Verilator `-Wall`, Yosys synthesis, the Icarus reset test, the loop budget and the logic's own tests |
| `make logic-bench` | Logic bench on the stated parameter sets |
| `make review` | R4 (interpolator sweep with the logic's code launch), R5, R8, the summer bench and the clk_buf gate at their corners |
| `make lanecost` | Landed and present lanes at tt side by side, CPU seconds a compared bit |
| `make offset-tt` (`-ss`, `-ff`, `offset-wire2x`) | Offset bench at one corner by hand: every pair mismatched, raw and trimmed offsets, trim reach and the error slicers' margin |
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

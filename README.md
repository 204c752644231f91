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


## Summary

The table below is the datasheet's summary (`doc/datasheet.rst`). Each row is a row of the specification or of the sign-off configuration, judged at the corners that the configuration gives it, or a figure reported beside them. Schematic figures come from the transistor netlists in `spice/` simulated in ngspice 45 with the ASAP7 BSIM-CMG cards, model figures from the real-number model with the real `rx_logic` on parameters characterised from the same netlists at the same corner, and layout figures from the logic routed by the kit's stock OpenROAD flow. Nothing analog is drawn. Every figure in it comes from the CI run of commit b3c5b56 on a clean clone (`bash .ci/run`, `signoff run signoff/rajolo.toml`, SIGNOFF PASS).

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors over the channel, bits compared | 0 in 572 | 0 in 572 | 0 in 572 | 0 | schematic |
| Eye height at the DFE summer output (mVppd) | 202.9 | 146.1 | 197.4 | at least 50 | schematic |
| Eye height with doubled DFE wire loads (mVppd, stretch) | | 145.8 | | at least 35 | schematic |
| Slicer offset after trim, worst of 102 (mV) | 4.49 | 3.34 | 5.69 | at most 10 | schematic, mismatch |
| Slicer offset before trim, worst of 102 (mV) | 95.5 | 104.3 | 107.8 | reported | schematic, mismatch |
| Energy per bit, analog and clock buffers (pJ) | 0.208 | 0.157 | 0.279 | at most 1.4 at tt | schematic |
| Energy per bit of the logic alone, default activity (pJ) | | 1.73 (slow library) | 2.68 (fast library) | reported | layout |
| Model against transistors, eye height (%) | 2.0 | 4.7 | 5.7 | at most 20 | model and schematic |
| Jitter transfer against H, 4.7 to 473 kHz (dB) | 0.12 | 0.40 | 0.22 | at most 1.5 | model |
| Jitter peaking (dB) | 0.08 | -0.31 | -0.11 | at most 0.25 | model |
| Tolerance of 0.2 UI at 473 kHz, BER estimate | 1e-99 (floor) | 8e-87 | 1e-99 (floor) | at most 1e-12 | model |
| Largest SJ at 473 kHz with the estimate at 1e-12 (UI) | 0.425 | 0.413 | 0.400 | | model |
| Word clocks to error-free after idle, supply step and 40 °C ramp | 8 | 8 | 8 | at most 512 | model |
| Errors at ±300 ppm (stretch) | 0 | 0 | 0 | 0 | model |
| Idle power against mission (%) | 19.3 | 21.4 | 18.7 | at most 34 (own row) | schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL on the model |
| Worst setup slack, 5 % derate (ns) | | 0.047 (slow library) | 0.265 (fast library) | at least 0 | layout |
| Worst hold slack, 5 % derate (ns) | | 0.048 (slow library) | 0.019 (fast library) | at least 0 | layout |
| Detailed-route violations | 0 | | | 0 | layout |

The BER is an estimate from the model's noise and timing error, with 1 ps rms random jitter, 2 mV rms pad noise and 1 mV rms slicer noise, floored at 1e-99; 572 transistor bits prove no low error rate. `signoff/pending` lists every figure that is not met, with its reason.

## Results

Two kinds of figure are given below. Schematic figures come from the transistor netlists in `spice/` simulated in ngspice 45 with the ASAP7 BSIM-CMG cards; model figures come from the real-number model with the real `rx_logic`, on parameters characterised from the same netlists at the same corner. Nothing is drawn yet, so no figure comes from a layout.

The slice must be AC-coupled at its pads: the lane and idle benches and the front-end characterisation place 100 nF in series with each pad and start from the settled operating point (R10). On a board, the centre tap of `rx_term` charges the coupling capacitors through about 8.6 kΩ, so after power-up set `train` only once the input common mode has settled, five time constants of 8.6 kΩ times twice the capacitance of one side (8.6 ms with 100 nF a side at tt, 9.9 ms at ss; calculated, datasheet section 1).

The lane bench (`benches/lane.py`) characterises the blocks at its corner, trains `rx_logic` from reset on the model, runs the transistor lane on the codes reached (two segments side by side, 32 settling bits each, the dither triangle split between them, the model's eye on the same codes and bits beside them), and compares the summer eye with the model's. Every eye is read at the sampling instant, the crossing of the slicer's clock pins plus its characterised aperture, where the model samples and the error words are checked. The figures below are from the CI run of commit b3c5b56 (`bash .ci/run` on a clean clone, `signoff run signoff/rajolo.toml`, run folders under `build/signoff/rajolo/spec/lane/`), with the slicer clock enable taken from `pd` (`doc/failures.rst` 15.1); against the CI run of df87570, before the enable, only the tt eyes at the CTLE output and at the clock pins moved, by 0.1 mVppd.

| Figure | tt | ss | ff | ss, doubled DFE wires |
|---|---|---|---|---|
| PRBS7 bit errors (`sch_prbs_errors`), schematic | 0 | 0 | 0 | 0 |
| Bits compared (`sch_prbs_bits`) | 572 | 572 | 572 | 572 |
| Summer eye at the sampling instant (`sch_eye_mv`, mVppd), schematic | 202.9 | 146.1 | 197.4 | 145.8 |
| Same eye from the model, same codes and bits (`model_eye_mv`) | 207.0 | 153.0 | 208.6 | 154.2 |
| Model against schematic (`eye_error_pct`, %) | 2.0 | 4.7 | 5.7 | 5.8 |
| Slicers' kick gain at the instant, characterised (`char_kick_gain`) | 0.828 | 0.871 | 0.828 | 0.882 |
| Summer eye at the slicer clock pins' crossing (`sch_eye_pin_mv`), schematic, gates nothing | 245.0 | 166.4 | 244.5 | 164.1 |
| Eye at the CTLE output, same instants (`sch_eye_input_mv`) | 123.5 | 97.4 | 103.0 | 96.0 |
| Energy per bit with clock buffers (`sch_energy_pj`, pJ) | 0.208 | 0.157 | 0.279 | 0.157 |
| DFE loop (`sch_dfe_loop_ps`, ps) | 29.1 | 37.4 | 23.5 | 46.2 |
| Sampling instant from the eye centre, worse of even and odd (`sch_phase_offset_steps`) | 1.81 | 0.23 | 0.90 | 0.87 |
| Same on the model's own eye, same codes (`model_phase_offset_steps`) | 1.61 | 1.17 | 1.18 | 2.19 |
| Data clock spacing, ckdp to ckdn (ps) | 83.42 to 83.53 | 83.75 to 83.81 | 82.96 to 83.02 | 83.62 to 83.70 |
| Edge clock spacing, ckxp to ckxn (ps) | 83.01 to 83.88 | 83.04 to 84.64 | 82.95 to 83.46 | 83.06 to 84.62 |
| Error-word bits against the fitted band (`sch_err_mismatches`) | 0 | 0 | 0 | 0 |
| Trained codes on the model: pi_d, separation, tap, dlev (e0, e1) | 20, 31, 8, 43/43 | 7, 34, 9, 38/38 | 27, 31, 8, 39/39 | 5, 35, 10, 39/39 |

572 bits carry no low error rate: they show that the lane carries data on the trained codes, not its bit error ratio. The lane is handed the data code nearest the mean of `pi_d` over two dither periods, because the proportional path swings it a step either way (`doc/failures.rst` 3.20 to 3.25). The slicers' common-mode kick at their clock edge pulls the summer output in by the same factor for every bit by the sampling instant. The characterisation measures that factor at the corner (`benches/char/kick.cir`), and the model scales the levels it reports at the instant by it, while its slicers decide on the level ahead of the kick, as the trim tables were found. The summer's dummy tap pair keeps the kick from following the previous bit (`make review-kick`: −0.18, −0.17 and −0.34 mV at tt, ss and ff in the same CI run, against 2 mV).

The model bench (`benches/model.py`) characterises the blocks at its corner and closes every loop through `rx_logic`. The figures below are from the same CI run, with the wake run in the bench. The tolerance margin is found by bisection to 0.01 UI from the 0.2 UI run, each run with the same settle, length, seed and noise, and a run with a decision error or slip fails (8 runs and about 38 CPU s a corner). The tolerance BER is an estimate from the run's timing error with 1 ps rms random jitter, 2 mV rms pad noise and 1 mV rms slicer noise, after section III.A of "Effects of Transmitter Symbol Clock Jitter Upon Ground Receiver Performance", floored at 1e-99.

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

The offset bench (`benches/offset.py`) builds the calibrated chain with every differential pair and the CTLE tail pairs mismatched (102 slicers a corner from seed 20251, each device's threshold drawn with σ = vt_sigma/√2 so that each pair's difference has σ = 10 mV) and runs the trim search of `offset_cal` on their transistor thresholds. In the same CI run (schematic, run folders under `build/signoff/rajolo/spec/offset/`) the worst residual after trim, the worse of each slicer's two thresholds, was 4.49, 3.34 and 5.69 mV at tt, ss and ff against 10 mV, and the worst offset before trim 95.5, 104.3 and 107.8 mV. The summer's gain at the ones level falls below 70 % of its gain at zero in 8, 2 and 6 of the 17 chains (`doc/datasheet.rst` section 9, `signoff/pending`). The wire-load study of the summer and slicers at ss is in section 10 of the datasheet, and the block benches at four crossed corners outside CI are in `doc/corners.rst`: the summer leaves its linear range at two of them and the front end's gain halves at a third (`signoff/pending`).

The plots in `doc/` are the eyes with their margin scans at tt, ss and ff (`eye_tt.png`, `eye_ss.png`, `eye_ff.png`), the jitter transfer against H and the training trace on the model at tt (`jitter_transfer_tt.png`, `training_tt.png`), all from the lane and model benches of the CI run of df87570 (the figures of the CI run of b3c5b56 are the same but for 0.1 mVppd on two tt eyes, above); the jitter tolerance curve at tt (`jitter_tolerance_tt.png`, `make jtol-curve` by hand on that run's tt parameters, model); the margin scans at ss with 1x and 2x DFE wires (`wire_study.png`, drawn by `scripts/wire_study.py` from the lane folders of the CI run of 3877e0a); the channel's loss (`channel_loss.png`); and the routed logic (`flow_routed.png`, layout).

The idle bench (`benches/idle.py`) runs the whole `rx_lane` subcircuit on a quiet line with held codes through 2.2 ns of mission, 3.2 ns of idle and 1.8 ns of wake at each corner (schematic). In the CI run of commit b3c5b56 (run folders under `build/signoff/rajolo/spec/idle/`) idle drew 19.3, 21.4 and 18.7 % of mission power at tt, ss and ff, no slicer clock edged in idle, no `clk_logic` or deserialiser cycle was missing, no code or decision changed, and the slicers' trim levels came back after wake with a time constant of 4.8, 5.9 and 3.5 ns. The trim levels follow the summers' output common mode while idle, by about 1 mV in the bench's idle and up to about 3 mV in a 20 ns idle at tt (`doc/failures.rst` 15.3). The model bench's wake run characterises the clock paths, the front-end pulse and the trim tables at both ends of the idle's trajectory (0.700 V to 0.665 V with a 40 °C ramp), trains at the start, blends to the end through 753 word clocks of idle and wakes on held codes; in the same CI run it was error-free 8 word clocks after the wake request at tt, ss and ff, over 4,096 clean word clocks (65,536 bits), and, by hand on commit 7ba76aa, also 8 at +300 ppm (datasheet section 11).

The logic goes through the kit's stock OpenROAD flow on asap7 (`flow/run.sh`, bench `flow`), with the slow and fast library corners in one session, a 5 % derate, `clk_logic` at 750 MHz and the interpolator codes constrained to half a period after its rising edge. In the CI run of commit b3c5b56 (`build/signoff/rajolo/spec/flow/`, layout, eight threads) it routed 23,166 cells (2,880 µm² at 54 % utilisation) with 0 violations, with a worst setup slack of 0.047 ns at the slow and 0.265 ns at the fast library corner and a worst hold slack of 0.048 and 0.019 ns. The logic's power at 750 MHz with OpenSTA's default activity (0.1 toggles a period at every input, carried through the logic) is 20.7 and 32.2 mW, 1.7 to 2.7 pJ/bit on its own, larger than the whole analog slice; it is a vectorless estimate, and the slice with the logic counted would miss 1.4 pJ/bit (`signoff/pending`, `logic_power`). The flow took 4,909 CPU s and 23 minutes of wall time there (5,783 CPU s and 31 minutes on four threads by hand on commit 7ba76aa), against the architecture's 900 CPU s (`doc/failures.rst` 16, `flow_cost`).

## Planted faults

Four faults, each a patch in `tests/faults/` that `signoff run` applies to a copy of the project, check that the benches catch a slip a designer could make. The table below lists them with what each did in the CI run of commit b3c5b56, where all four were caught (`faults 4 of 4`).

| Fault | Slip | Row it fails | Caught in CI |
|---|---|---|---|
| `pi_coarse_unit_double` | the even mixer's third coarse unit drawn with 16 fins a side in place of 8, so the interpolator's table jumps 5 to 6 steps at its carries | `jitter_transfer` (model) | 2.36, 3.55 and 3.55 dB at tt, ss and ff against 1.5 (clean 0.12, 0.40, 0.22), model bench on the characterised faulty interpolator |
| `summer_switch_gate` | the gate of the summer's supply switch tied to vss in place of pd | `idle_summer_power` (schematic) | 322, 218 and 470 µW in idle at tt, ss and ff against 14 µW (clean 0.02 to 0.3 µW), mission power the same as clean (2.416, 1.827 and 3.354 mW) |
| `loop_runs_in_idle` | the timing loop's run enable no longer excludes the idle state, so frozen words keep voting | `logic_bench` | 2 failures (the idle and wake time-out cases stop on the loop's assertion `coast_on_integral`, which the bench counts as failed cases, `doc/failures.rst` 12.4) |
| `flow_code_edge` | the interpolator codes' output delays taken from the falling edge of `clk_logic` | `flow_setup_slack` (layout) | -0.291 ns at the slow and -0.174 ns at the fast library corner (clean 0.047 and 0.265) |

Each fault reruns its row's bench at every corner that the row has, so the interpolator and summer faults rerun the model and idle benches at three corners and the layout fault reruns the whole flow. The S-curve row cannot catch an interpolator slip, because the dither fixes the detector's slope for any table that rises with the code; jitter transfer does.

## Cost

Every bench prints its CPU seconds (user and system time of its simulator and tool runs). The table below holds the CPU seconds of each bench in the CI run of commit b3c5b56 (`bash .ci/run` on a clean clone with an empty HOME, on this machine's 8 cores) against the budget of the architecture (section 6). That run took 3,287 s (55 minutes) of wall time from `make venv` to the sign-off verdict: 2,107 s for the specification's benches, 1,145 s for the four faults, with the unit tests and the review benches at a lower priority (`nice -n 10`) beside the sign-off benches. Its benches and faults printed about 22,500 CPU s.

| Bench | Runs | CPU s (tt / ss / ff / ss wires ×2) | Total | Budget (architecture section 6) |
|---|---|---|---|---|
| lane, with its characterisation and training | 4 | 1,496 / 1,260 / 1,806 / 1,297 | 5,859 | 4 × 2,500 = 10,000 |
| model, with its characterisation, the tolerance margin and the wake run | 3 | 344 / 333 / 413 | 1,090 | 3 × 1,200 = 3,600 |
| offset, 102 slicers a corner on one worker | 3 | 721 / 660 / 765 | 2,147 | 3 × 1,200 = 3,600 |
| logic, with the reset test in both simulators | 1 | 28 | 28 | 120 |
| idle | 3 | 223 / 205 / 216 | 644 | |
| flow, eight threads | 1 | 4,909 (1,383 s of wall time) | 4,909 | 900 |
| review: short R4, R5, R8, kickback, summer, clk_buf gate | 18 | 658 (R4), 52 (R5), 12 (R8), 106 (kickback), 130 (summer), 18 (gate) | 976 | 1,500 |
| faults | 8 | model 3 × about 354, idle 3 × about 194, logic 27 and the model build (not printed), flow 5,162 (1,144 s of wall time) | 6,832 | 4,500 |
| unit tests | 1 | not printed; 904 s of wall time at the lower priority beside the benches | | |

The flow is over its budget by a factor of five, almost all of it detailed routing of 23,166 cells (`doc/failures.rst` 16.4, `signoff/pending`, `flow_cost`), and its fault reruns it; with it the benches and faults come to about 22,500 CPU s against the architecture's 25,000. The full R4 sweep left CI: it is the make target `make review-r4-full`, recorded in `doc/design_review.rst` section 1.1 with the digest of the files it swept, and a unit test fails when the record is stale. CI runs the short R4 instead, which crosses the quadrant boundaries, the wrap and the twelve coarse carries both ways. The offset bench's five attempts to cut its CPU are in `doc/failures.rst` 10.19 to 10.25.

Measured side by side at tt (`make lanecost` by hand on commit 7ba76aa, run folder `build/work/lanecost/cost`), the transistor lane took 2.021 CPU s a compared bit against 3.276 for the first landed lane, a ratio of 0.62 against the aim of 0.4 (`doc/failures.rst` 3.18, `signoff/pending`, `lane_cost`).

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
| `make idle-tt` (`-ss`, `-ff`) | Idle bench at one corner: mission and idle power by group, held codes and trims, clocks through idle and wake |
| `make flow` | The logic through the stock OpenROAD flow into `build/work/flow` (`make flow-plot` draws `doc/flow_routed.png` from it) |
| `make jtol-curve` | Jitter tolerance against tone frequency on the model, from a model bench run's parameters (`JTOL_PARAMS`) |
| `make channel` | Regenerates `spice/channel.sp` and its loss plot |
| `make clock-tt`, `make deser-tt` (or `-ss`, `-ff`) | Block benches of the clock path and the deserialiser |

## Layout of the repository

The folders are listed below.

| Path | Contents |
|---|---|
| `spice/` | One block a file, `rx_lane.sp` (the lane, included by the benches), `channel.sp` (generated) and `standin/` (behavioural stand-ins, never part of a signed-off run) |
| `rtl/` | `rx_logic` and its modules, SystemVerilog with assertions |
| `flow/` | The logic's stock OpenROAD flow: script, settings and constraints |
| `model/` | Real-number model, one module a block |
| `benches/` | Lane, model, offset, idle, logic, flow and review benches, the characterisation decks (`char/`) and the block benches |
| `rajolo/` | Measurements, characterisation, bench sources, ngspice runs, loop design, the channel model |
| `scripts/` | Generators: channel, loop budget, model parameter sets, deserialiser stand-in; the wire-load study, the crossed corners, the tolerance curve and the routed plot |
| `tests/` | The project's own tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere, `tests/faults/` for the planted faults |
| `doc/` | Datasheet, design review table, design failures, plots |
| `signoff/` | The sign-off configuration, the locked limits (a copy, never edited) and the pending list |

# Rajolo

Rajolo is a 12 Gb/s NRZ receiver slice for accelerator-to-accelerator links across a board or a short cable, from the pad to a 16-bit word at 750 MHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V (±5 %, 0 to 100 °C). The data path runs at half rate with 6 GHz clocks: a 100 Ω termination, two source-degenerated CTLE stages, a current-summing half-rate DFE with one direct tap, StrongARM data, error and edge slicers with offset trim, two CMOS phase interpolators fed by bench quadrature clocks, and a deserialiser to 8-bit words at 1.5 GHz. The edge interpolator carries a triangular dither of ±13 steps that moves one step a word, which makes the bang-bang phase detector linear over the dither range. Every analog block is a hand-written SPICE subcircuit run in ngspice 45.

```
 bench TX ── channel ── AC caps ─┬─ rx_term ── ctle_stage ── ctle_stage ──┬── dfe_summer (even) ──┬── strongarm D0 (data)
 500 mVppd    RLGC pair          │  100 Ω      (stage 1,     (stage 2)    │         ▲ tap from D1   └── strongarm E0 (error)
 50 Ω         15 dB at 6 GHz     │  150 fF     series cal                  ├── dfe_summer (odd) ───┬── strongarm D1 (data)
 20 ps edges  incl. both pads    │  pads       gates)                      │         ▲ tap from D0   └── strongarm E1 (error)
                                 │                                         └── strongarm X0, X1 (edge)
 bench I, Q 6 GHz ── phase_interp (data) ── clk_buf ── D0 D1 E0 E1, deser
                 └── phase_interp (edge) ── clk_buf ── X0 X1
 slicers ── deser ── 8-bit data, edge and error words at 1.5 GHz, clk_word, clk_logic (750 MHz)
```

## Results

The figures below come from the schematic, that is the transistor netlists in `spice/` simulated in ngspice 45 with the ASAP7 BSIM-CMG cards. None comes from a model or a layout yet. Each names the run that made it.

The lane figures are from the lane bench as `signoff run signoff/rajolo.toml` runs it in CI (`bash .ci/run` on a clean clone), with the codes in `codes/tt.toml` at every corner. Each corner runs two segments side by side, each with 32 settling bits and its half of the dither triangle.

| Figure | tt | ss | ff | ss, doubled DFE wires |
|---|---|---|---|---|
| PRBS7 bit errors (`sch_prbs_errors`) | 0 | 0 | 0 | 0 |
| Bits compared (`sch_prbs_bits`) | 572 | 572 | 572 | 572 |
| Eye height at the summer outputs (`sch_eye_mv`, mVppd) | 599.9 | 385.4 | 433.6 | 376.6 |
| Energy per bit with clock buffers (`sch_energy_pj`, pJ) | 0.169 | 0.126 | 0.231 | 0.127 |
| DFE loop (`sch_dfe_loop_ps`, ps) | 32.1 | 41.4 | 26.8 | 52.3 |
| Eye centre from the sampling instant, interpolator steps (`sch_phase_offset_signed_steps`) | -2.9 | -9.5 | +15.6 | -9.9 |
| Edge votes, early / late | 137 / 181 | 21 / 297 | 240 / 79 | 18 / 302 |
| Summer drift, bit 32 to the last (mV) | 0.13 | 0.17 | 0.14 | 0.18 |

572 bits carry no low error rate: they show that the lane carries data, not its bit error ratio. The phase offsets show what the codes searched at tt leave at the other corners; codes per corner wait for the logic and the model. The energy row of the specification is held at tt alone.

The design-review benches ran in the same CI run (`make review`):

| Bench | tt | ss | ff | Limit |
|---|---|---|---|---|
| R4: shortest and longest `sp` period over the code sweep (ps) | 165.00 to 168.54 | 164.37 to 168.61 | 164.99 to 168.78 | 164.1 to 169.3 |
| R5: summer residual with `cal` asserted and a live far end (mV) | not run | 0.263 | 0.601 | under 1 |
| R8: DFE loop, summer and slicer (ps) | 32.1 | 41.4 | 26.8 | at most 70 |

A lane run is costly. The lane holds 1,283 BSIM-CMG devices and needs a 1 ps step, so a segment of 318 bits takes about 35 CPU minutes, and a whole lane run at one corner took 4,142 CPU seconds at tt, 7.2 CPU seconds a compared bit (6.7 to 7.5 over the corners), against an aim of one (see `doc/failures.rst`, 3.6). CI runs the four lane corners side by side on eight cores, and the whole CI run that made these figures took 2,621 s (44 minutes) of wall time on this machine.


## Commands

Two commands do all the set-up on a fresh machine (they build a Python environment under `build/`):

| Command | What it does |
|---|---|
| `make lane` | The main job: PRBS7 through the channel into the transistor lane at the typical corner (`CORNER=ss` or `ff` for the others). It prints the bit errors, the bits compared, the eye height at the summer outputs, the energy per bit and the other lane figures, and writes the eye plot and margin scan to `build/lane/eye_tt.png`. |
| `make test` | Everything CI runs: the project's own tests (`make unit`), then the design-review benches R4, R5 and R8 at their corners (`make review`) side by side with `signoff run signoff/rajolo.toml`. |

The project needs `signoff`, the sign-off tool installed on this machine. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Until every part of the specification is built, the run ends `SIGNOFF OPEN`, and every row or part that is not met is listed with its reason in `signoff/pending`, which CI prints.

Other targets: `make channel` regenerates `spice/channel.sp` and its loss plot, `make codes` searches the lane's codes at tt (long: pulse responses, clock-path phases and full lane runs), `make standin` regenerates the event-driven deserialiser stand-in, and `make clock-tt` and `make deser-tt` (or `-ss`, `-ff`) run the block benches of the clock path and the deserialiser.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One block a file, `rx_lane.sp` (the lane, included by the bench), `channel.sp` (generated) and `standin/` (behavioural stand-ins used to close the lane before the transistor blocks; never part of a signed-off run) |
| `benches/` | The lane bench `lane.py`, the review benches `review.py`, deck bodies (`*.cir`) and each block's characterisation benches |
| `rajolo/` | Measurements, bench sources, ngspice runs, the channel model |
| `scripts/` | Generators: channel, codes search, deserialiser stand-in |
| `codes/` | Lane codes at tt, generated by `scripts/search_codes.py` |
| `tests/` | The project's own tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |
| `doc/` | Datasheet (stub), design review table, design failures, plots |
| `signoff/` | The sign-off configuration, the locked limits (a copy, never edited) and the pending list |

====================================
Rajolo design review: findings table
====================================

The plan was reviewed before design work by reading it against the
specification and working concrete cases through it. The table below keeps
each finding with its failing case, its severity, the fix, and the test or
run that covers it. A finding whose part is not built yet says so and stands
in ``signoff/pending`` under the key given.

1. First review (R1 to R10)
===========================

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a dither spread evenly over the 2D+1 steps, the mean vote per
       transition is 2e/(2D+1), not e/(2D). At D = 6 the loop gain came out
       1.85 times the design and jitter transfer sat 1.9 dB above H.
     - serious
     - A·K = 2·N_t/(2D+1) votes per step from the dither sequence used;
       Kp = 6.62e-3, Ki = 2.62e-7 steps per vote at D = 13.
     - ``scripts/loop_budget.py`` computes A·K from the RTL's own dither
       sequence and the gains (``make logic-budget``), and
       ``tests/test_loop_budget.py`` holds the RTL's reset values to it. The
       model bench measures the open-loop S-curve at ±1, ±2, ±4 and ±8 steps
       and prints ``model_scurve_error_pct``, held to 10 % at every corner by
       the row ``scurve_slope`` of ``signoff/rajolo.toml``.
   * - R2
     - The 473 kHz tolerance tone leaves a tracking error of 0.142 UI, past
       the 0.094 UI linear range of D = 6, so the detector saturates.
     - serious
     - D = 13 (about 0.20 UI), triangular dither moving one step a word.
     - The model bench's tolerance run (0.2 UI at 473 kHz) prints
       ``model_jtol_track_peak_ui`` beside the linear 0.142 UI
       (``model_jtol_track_linear_ui``). The S-curve of R1 is taken at up
       to ±8 steps; its linearity over ±0.15 UI on the ss channel is not
       printed separately.
   * - R3
     - With dlev updated on every bit, the error level climbs to the top of
       the +1 cloud and h1 stalls short; the ss eye falls to about 10 mVppd.
     - serious
     - Sign-sign LMS on d_k = +1 bits only.
     - Logic bench (``benches/logic.py``): the tap and both error levels
       started from zero and from both rails on the stated ss and ff sets
       (cases ``r3_ss_*`` and ``r3_ff_*``) must settle within one code of
       the model's optimum before the equalisation time-out.
   * - R4
     - A binary code stepping 31 to 32 with bus skew can show 63 or 0 for a
       moment; the clock edge jumps up to half a cycle and a runt pulse can
       slip a word.
     - serious
     - Whole code captured on the word clock, retimed on the interpolator's
       own AND(X, Y) edge where both mixed inputs are high, zig-zag code map
       so the quadrant input switches at zero weight, thermometer-weighted
       segments.
     - ``make review-r4`` in CI: interpolator and clk_buf with the lane's
       clock pins and wires, ld at 750 MHz and codes launched 40 ps after
       each ld rise with ±20 ps bit skew. The four quadrant boundaries, the
       127 to 0 wrap and the twelve coarse carries are each crossed both
       ways in single steps at tt, ss and ff. Every period must lie within
       166.7 ± 2.6 ps and every spacing within 83.3 ± 2.5 ps, with no lost
       or doubled edge. ``make review-r4-full`` runs every code both ways
       outside CI (section 1.1), and ``tests/test_r4_record.py`` fails when
       the recorded sweep is not of the present files.
   * - R5
     - A shunt across the termination leaves about 70 mVppd of a live far
       end at the stage-1 gates, so calibration stops on the data.
     - serious
     - ``cal`` opens series gates from the termination and ties the stage-1
       gates to the centre tap.
     - ``make review-r5``: termination, both CTLE stages at boost 7, a summer
       and a slicer with 500 mVppd PRBS7 at the pads and ``cal`` asserted, at
       ss and ff; summer residual at the sampling instants under 1 mV. The
       logic bench calibrates with the transmitter sending (case
       ``r5_tx_on``), every slicer within half a code.
   * - R6
     - Every model parameter came from one point, so the supply step and
       temperature ramp of the wake row could change nothing.
     - serious
     - Characterise what moves at both ends of the trajectory (front-end
       pulse, both clock paths at code 0 with the slicer apertures, the data
       and edge trim tables) and blend from the start set to the end set
       while idle, on the codes trained at the start.
     - ``tests/test_wake.py``: with both ends equal the wake takes the
       pipeline's 8 or 10 word clocks (deserialiser latency 0.5 or 2), a
       step of the data clock against the edge clock of ±0.7 UI never
       wakes, and the model prints the clock-path and threshold shifts
       between the ends. The model bench prints ``model_wake_words`` at
       every corner in CI (datasheet section 11).
   * - R7
     - The model placed samples at the interpolator's table phase; at ss the
       buffers and the slicer's sampling delay move the real instant by
       about 0.3 UI.
     - serious
     - Code to phase characterised from the bench clock to the slicer's
       sampling instant, found with a step at the slicer input, with clk_buf
       at its real loads.
     - The characterisation takes every code's sampling instant as the
       slicer clock pin's crossing plus the slicer's aperture found with a
       step at its input, with clk_buf at its real loads, on the pulse
       responses' time origin. The lane bench prints
       ``sch_phase_offset_steps`` on the codes trained on the model, held
       to 2 steps at every corner by the row ``phase_offset``, and prints the
       model's own eye centre on the same codes beside it. In the CI run of
       commit 11773d4 (schematic lane) it gave 1.68, 0.53, 1.72 and 0.16 steps at tt, ss, ff
       and ss with doubled wires (``doc/failures.rst`` 3.20 to 3.25).
   * - R8
     - Two NAND stages of SR latch take 37 to 43 ps at ss, so the DFE loop
       reaches 100 ps against one UI of 83.3 ps.
     - serious
     - Single-stage symmetric feedback latch for the tap, buffered copy for
       the deserialiser, tap settling in 20 ps or less.
     - ``make review-r8``: summer and slicer loop with an isolated one at
       25 mV, at tt, ss and ff; at most 70 ps. The lane prints
       ``sch_dfe_loop_ps`` from the same bench.
   * - R9
     - Offsets referred through four pairs need 173 mV of trim on the error
       slicer, beyond a 157 mV range; a clamped dlev blinds the h1 update.
     - serious
     - Sign plus 7-bit trim, LSB 2.5 mV or less, range ±250 mV or more.
     - The characterisation prints the trim range and its largest step at
       each corner (``char_trim_range_*``, ``char_trim_max_step_mv``); the
       logic bench adapts at ff with the error slicers' offsets at ±126 mV,
       three times the chain's estimated σ (case ``r9_ff_offset``). The
       offset bench prints the trim reach and the error slicers' margin
       over the ones level plus the worst offset before trim
       (``sch_error_margin_mv``): in the CI run of commit 3877e0a the reach
       was ±502.5, ±436.7 and ±563.9 mV and the margin 66.9, 52.2 and
       68.8 mV at tt, ss and ff (schematic, 102 slicers a corner).
   * - R10
     - A transmitter starting on a data level leaves the AC coupling
       uncharged; settling takes about 1,900 bits.
     - minor
     - The transmitter starts at zero differential for the operating point.
     - The lane bench fails when the summers' differential mean moves by
       more than 2 mV between the first and the last compared bit.
   * - R10a
     - ``train`` set at power-up, before the centre tap charges the
       coupling capacitors: trims go wrong as vct settles.
     - serious
     - Datasheet section 1: wait five time constants, 8.6 ms at tt.
     - Calculation only; no bench starts unsettled.

1.1 Full interpolator sweep (R4)
--------------------------------

The full R4 sweep takes every code from 0 to 127 and back down to 0. Each
quadrant boundary and the wrap are crossed both ways at nine ld offsets
about the retime pulse, and every other step is taken at one of 16 ld
phases spread over the cycle, 332 words in all. ``make review-r4-full``
runs it through ``benches/review.py r4full`` at tt, ss and ff, one corner
after another, each as two decks of 167 words side by side, and judges it
with the limits of the short R4 in CI. It must be run again, and this
record replaced, after every change to phase_interp or clk_buf.

The record holds for the files whose digest is given below, the sha256 of
``spice/phase_interp.sp``, ``spice/clk_buf.sp``, ``benches/pi_sweep.cir``
and ``benches/pi_sweep.py`` read one after another (``cat`` of the four
files into ``sha256sum``). ``pi_sweep.py`` prints the digest of the files
it ran, and ``tests/test_r4_record.py`` fails when the present files give
another.

Sweep digest (sha256): ``3b9a07721f2fb7ba65b3e1def60d523cea69e1123e9712f3afca628decc7e1e4``

The table below gives the schematic figures of ``make review-r4-full`` on
the files of commit cea9f5e (run folders ``build/work/r4/full_tt``,
``full_ss`` and ``full_ff``). Every part ran at the 2 ps step. The CPU
seconds are those of the corner's two decks, on a machine shared with
other runs.

======  ========  ========  ========  ========  ========  ========  =====  =======  ======
Corner  sp min    sp max    sn min    sn max    spacing   spacing   Irr.   Verdict  CPU s
        (ps)      (ps)      (ps)      (ps)      min (ps)  max (ps)
======  ========  ========  ========  ========  ========  ========  =====  =======  ======
tt      164.813   168.535   164.996   168.231   82.811    84.007    0      pass     4,687
ss      164.230   168.599   164.583   168.421   82.900    84.665    0      pass     3,753
ff      164.987   168.808   164.938   168.467   82.664    83.518    0      pass     3,748
======  ========  ========  ========  ========  ========  ========  =====  =======  ======

The limits are 164.1 to 169.3 ps on every period and 80.8 to 85.8 ps on
every spacing. The closest figure is the shortest sp period at ss, 0.16 ps
inside its limit.

2. Second review
================

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The interpolator captures a binary code at 6 GHz with no defined
       arrival time; if bit 6 misses a capture edge at 63 to 64, code 0 is
       used for a cycle and the divider can miscount.
     - serious
     - The whole code is captured in latches on the word clock (``ld``,
       transparent while it is low, half a word after the logic launches on
       its rising edge), then retimed at 6 GHz. The logic's code outputs are
       to be constrained to that edge.
     - ``make review-r4`` launches each code bit at ``ld`` rising ±20 ps.
       The lane bench launches the dithered edge code the same way and fails
       when a launch lands outside the high half of ``clk_logic``.
       ``flow/constraint.sdc`` gives ``pi_d`` and ``pi_x`` an output delay
       of half a ``clk_logic`` period from the rising edge and a hold of 0
       at that edge, and bench ``flow`` holds them in the routed logic at
       the slow and fast corners (layout). In the run of
       ``build/work/flow`` the codes arrived 388 ps after the edge at slow
       (259 ps of slack) and 209 ps at fast, read in a separate OpenROAD
       session on the final database. The fault ``flow_code_edge`` takes
       the delays from the falling edge and fails ``flow_setup_slack``.
   * - S2
     - After reset the sampling phase is arbitrary; LMS run before timing
       lock can settle on a tap 40 mV too large, leaving 40 mVppd.
     - serious
     - Lock timing with the tap at zero, then run LMS while the timing loop
       tracks, then check; train from starting phases spread over all 128
       codes.
     - Logic bench, case ``s2_phase_*``: training from 16 starting phases
       spread over the 128 codes reaches mission with no PRBS error, and the
       sequencer's trace shows calibration, lock, equalisation, centring and
       check in that order.
   * - S3
     - No bench checked the edge and error bits of the transistor lane; a
       swap of X0 and X1 or E0 and E1 kept the data error-free.
     - serious
     - The lane compares every edge and error word bit with the sign of the
       slicer's input less its threshold at its sampling instant, over a
       dither run that reaches both extremes, at every corner.
     - Lane bench: ``sch_edge_mismatches`` and ``sch_err_mismatches`` fail
       the run when non-zero, at every corner that signoff runs; one segment
       or the segments together reach -13 and +13 of the triangle, and the
       bench fails when they do not. Edge bits are judged 5 mV or more from
       zero. The error slicers' thresholds are fitted in the lane itself
       (V6).

3. Review of the first lane (L1 to L9)
======================================

The landed lane was read as a design review reads it: the block netlists,
the lane and review benches, the measurements and the CI log. The table
below keeps each finding with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Fully steered, the summer gave about 690 mVppd and its 32-fin lvt
       pair was linear to only 70 mV of input. With boosts 3/3 the ones
       reached 147 mV at the summer input at tt, where the incremental gain
       was 28 % of its value at zero, so the eye height reported the clip.
     - serious
     - Summer pair of 16 rvt fins on plain 1.9 kohm loads (linear to about
       125 mV of input), CTLE load 420 ohm, boosts 0/5. The model carries
       the summer's DC curve at the corner, and the lane reports the eye at
       the summer's input as well.
     - ``make summer-tt``, ``summer-ss``, ``summer-ff``
       (``benches/summer.py``): incremental gain at the highest ones level,
       the trained tap steered both ways, at least 70 % of the gain at
       zero. The lane prints ``sch_eye_input_mv`` beside ``sch_eye_mv`` and
       the model's ``model_eye_mv`` (row ``model_agreement``).
   * - L2
     - The trim step averages 2.65 mV up to code 64 but codes 64 to 84 are
       worth 6 to 9 mV each, so a model or logic that adds codes gives code
       124 where 84 is right.
     - serious
     - The threshold against trim code is characterised at the corner for
       both signs and the model uses that table; dlev is the error slicer's
       own trim code, stepped one code at a time from its calibrated value.
     - The characterisation prints the table's end points and largest step
       (``char_trim_range_*``, ``char_trim_max_step_mv``). Logic bench case
       ``l2_tt``: dlev adapted on the tt table lands on the optimum code.
   * - L3
     - The eye centre was the middle of the range within 10 % of the peak
       opening; the kickback dip after the instant ended the range, and even
       and odd were averaged.
     - serious
     - The centre is the midpoint of the eye width at half the peak
       opening, with 0.25 to 12 ps after the instant bridged, even and odd
       apart; the worse is gated. The eye height is read at the sampling
       instant itself, never bridged (``sch_eye_mv``, T1), and the eye at
       the slicer clock's crossing is printed beside it
       (``sch_eye_pin_mv``).
     - ``tests/test_measure.py``: known answers with a dip 5 mV shallower
       (the result moves by less than 0.1 ps) and with unequal even and
       odd eyes in both orders. The lane prints
       ``sch_phase_offset_even_steps``, ``sch_phase_offset_odd_steps`` and
       the worse as ``sch_phase_offset_steps``.
   * - L4
     - The interpolator's dynamic code latches must hold for a whole
       750 MHz word at 100 °C; R4 clocks ld at 3 GHz. In the first tt lane
       on trained codes the edge code stepped 64 to 63 and ckxp lost an
       edge (one 329.3 ps period): ld fell at the end of the retime pulse
       of the quadrant in force, so the two quadrant bits were caught half
       changed and the mixer sat on a far quadrant for one cycle.
     - serious
     - ld is sampled at the end of every retime pulse by a master-slave
       latch; the code latches open only after a pulse has seen ld low and
       close as soon as ld rises, so the held code changes just after a
       pulse (``doc/failures.rst`` 4.9).
     - ``make review-r4-full`` (section 1.1, outside CI): ld at 750 MHz,
       codes launched 40 ps after each ld rise with the ±20 ps bus skew,
       every quadrant boundary crossed both ways at nine ld phases about
       the retime pulse and the code sweep at 16 phases, at tt, ss and ff;
       fails on any missed or doubled edge (``pi_irregular_cycles``) as
       well as on periods and spacing. The lane fails on any irregular
       clock cycle (``sch_clock_irregular_*``). In the CI run of commit 075a804 the
       codes held through every word at every corner: periods 164.88 to
       168.54 ps at tt, 164.22 to 168.57 ps at ss and 164.94 to 168.81 ps
       at ff against 164.1 to 169.3 ps, no irregular cycle, spacing 82.63
       to 84.63 ps (schematic), so the code latches needed no change.
   * - L5
     - Only the slicer's input and latch pairs carried mismatch, so an
       offset bench would report both offsets low.
     - serious
     - Every differential pair of the chain carries a threshold parameter:
       both CTLE pairs, the summers' main and tap pairs, and the slicers'
       input, latch and trim pairs.
     - Bench ``offset`` of the sign-off configuration (``make offset-tt``
       by hand): rx_term, both CTLE stages with cal asserted, both summers
       and the six slicers, every pair and the CTLE tail pairs mismatched
       (102 slicers a corner, seed 20251), thresholds on the transistors
       and the search of ``offset_cal``. In the CI run of commit 3877e0a
       the worst offset before trim was 95.5, 104.3 and 107.8 mV (sigma
       34.2, 30.0 and 39.4 mV) and the worst residual after trim 4.49, 3.34
       and 5.69 mV at tt, ss and ff against 10 mV (schematic); rows
       ``offset_trimmed`` and ``offset_samples`` are judged by sign-off
       (``doc/datasheet.rst`` section 9, ``doc/failures.rst`` 10).
   * - L6
     - The follower tap legs lost headroom on the low output when the main
       pair was steered (h1 at 74 % of balanced at tt and 70 % at ff), and
       the landed codes carried tap 1, so the lane never used the tap.
     - serious
     - Mirror tap legs with their switches at the bottom; plain loads and an
       rvt main pair. Boosts 0/5 leave 9 to 11 codes of h1 at every corner.
       Where h1 turns negative (boosts 3/3 and up) the tap parks at code 0
       and the negative h1 stays in the eye as ISI, because the tap has no
       sign.
     - ``make summer-*``: h1 with the main pair at ±0.3 V within 10 % of
       balanced over codes 6 to 31; h1 of the pulse at least 6 codes. The
       lane prints the trained tap (``model_train_tap``), held to at least 6
       at tt, ss and ff by the row ``trained_tap``.
   * - L7
     - clk_buf had no enable and its slicer outputs shared a stage with the
       deserialiser clock, so idle could not stop the slicer clocks.
     - minor
     - clk_buf has an ``en`` pin; the slicer pair stops low through a NAND,
       the deserialiser pair runs from its own stage. In ``rx_lane.sp`` both
       buffers take ``slicer_en``, a kit-device inverter of pd on vdd_ck, so
       idle parks all four slicer clocks low. The trim levels still follow
       the summers' output common mode in idle (``doc/failures.rst`` 15.3).
     - ``make clock-gate`` as before, and bench ``idle`` in CI at tt, ss and
       ff (rows ``idle_*`` and ``wake_*``): no slicer clock edge in idle, no
       missing clk_logic or deserialiser cycle, no changed code or
       decision, slicer clocks within half a step of mission after wake,
       idle power against mission and the trim gates' recovery after wake
       (datasheet section 11).
   * - L8
     - A lane run cost 4,142 CPU s at tt, 7.2 s a compared bit, which left
       no room in CI for the rest of the specification.
     - serious
     - One segment walking the whole dither triangle, bench sources without
       breakpoints, KLU and a per-corner step ladder; every bench prints its
       CPU seconds and the README keeps the budget table.
     - ``benches/lane_cost.py`` (``make lanecost``) runs the landed lane and
       the present one side by side. On the landed blocks the present lane
       took 0.44 of the landed lane's CPU a compared bit against the aim of
       0.4 (``doc/failures.rst`` 3.9), and on the present blocks, with the
       two-mixer interpolator, 0.64 (3.18); pending key ``lane_cost``.
   * - L9
     - The half-rate clocks put the even and odd eyes 17.4 ps apart at ss,
       because one mix node made both outputs and its duty cycle set the
       spacing.
     - serious
     - A second mixer fed from the complementary inputs on its own retime
       pulse; each output rises on a falling edge of its own mix node.
     - ``make review-r4`` prints ``pi_spacing_min_ps`` and
       ``pi_spacing_max_ps`` over the sweep and fails outside
       83.3 ± 2.5 ps. The lane prints the data and edge clocks' spacing
       (``sch_clock_spacing_*``), held by the rows ``spacing_*``.

4. Review of the revised plan (V1 to V9)
========================================

The revised plan was read by working cases by hand from the plan, the
netlists and the landed run's figures. The table below keeps each finding
with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The edge slicers sample the CTLE output and the data slicers the
       summer output, so a fixed half-UI separation leaves the trained data
       clock off its own eye.
     - serious
     - Training scans the separation while the timing loop tracks, with the
       error slicers at a fraction of their level above their calibrated
       zero, and centres the data clock on the phases where no one falls
       below it. The model carries the summer's delay.
     - The lane prints ``sch_phase_offset_steps`` on the trained separation
       (row ``phase_offset``, 2 steps).
   * - V2
     - The CPU budget was about half of what the plan's benches cost.
     - serious
     - The budget of architecture section 6 is held from measured figures;
       the characterisation stays near 600 CPU s a corner, and the wake
       ends characterise only what moves (83, 80 and 152 CPU s at tt, ss
       and ff by hand, one end taken from the corner's own runs at tt and
       ss).
     - Every bench prints its CPU seconds; the README keeps the table
       against the budget and the CI wall time.
   * - V3
     - A trim ladder of 5 to 7 ns stepped every word overshoots by 4 to 5
       codes.
     - serious
     - A dwell register (reset 32 words) after every trim or tap change;
       the model gives the trim a first-order lag.
     - Logic bench case ``v3_dwell``: with a one-word dwell the search
       overshoots by 3 codes with the lag, 2 without it and 1 at the reset
       dwell.
   * - V4
     - With the ones near the summer's clip, sign-sign LMS balances at the
       slope near the ones, leaving 12 to 50 mV of h1 at the data
       threshold (est.).
     - serious
     - The summer stays linear at the ones level (L1), and the model
       carries the DC curve.
     - The model prints ``model_h1_residual_mv`` after training at every
       corner; the logic bench's R3 cases hold the tap within one code of
       the optimum.
   * - V5
     - The sequencer ran equalisation before timing lock.
     - minor
     - The order of S2 in rx_seq.
     - Logic bench case ``s2_phase_*`` reads the order from the trace.
   * - V6
     - A static error threshold lay 1 to 14 mV above the level the error
       slicers showed in the lane.
     - minor
     - The threshold is fitted from the lane's own error words on half the
       bits and the other half is judged outside the band between the
       highest level decided 0 and the lowest decided 1, with the edge
       words' 5 mV guard.
     - Lane bench: ``sch_err_mismatches`` with the fitted thresholds
       (``sch_err_threshold_*``) and bands (``sch_err_band_*``), held to 0
       at every corner by the row ``error_words``; tests with E0 and E1
       swapped and an error word one bit late. In the CI run of commit
       11773d4 it was 0 at every corner.
   * - V7
     - At ±300 ppm the proportional path slews 0.053 steps a word against
       0.31.
     - minor
     - Acquisition with the gain shifted up by 4 for 3,072 words a shift,
       stepping down to the design gains.
     - The model bench prints ``model_ppm_errors`` at +300 and -300 ppm
       (stretch row ``frequency_offset``).
   * - V8
     - A synchronous reset never acts while the deserialiser holds
       clk_logic still.
     - minor
     - Asynchronous assertion with a synchronised release.
     - Icarus reset test (``benches/logic_reset.py``, run by the logic
       bench) with clk_logic stopped during reset: ``reset_unknown_outputs``
       (row ``logic_reset``).
   * - V9
     - The gated clk_buf pair came after the work that characterises the
       clock path.
     - minor
     - The clk_buf of L7 and L9 landed with the model.
     - R4 and the lane run on the new buffer; the characterisation sweeps
       the clock path with it.

5. Review of the trained lane (T1 to T9)
========================================

The lane trained by ``rx_logic`` on the model was read against its netlists,
benches, logic and the CI run of a clean clone. The table below keeps each
finding with its test or run. The runs named "by hand on d6f4de3" are
``benches/logic.py --folder build/work/logic_hand/logic`` on the model built from
that commit, 0 failures and the listed miss ``v3_one_word_dwell``. The CI
run of commit 3877e0a on a clean clone gave the same figures for every case
named below (``build/signoff/rajolo/spec/logic/tt``), with 0 assertion
reports in the reset test, as had the CI run of the logic repair on an
earlier machine, whose commit did not land (its changes are e7475a3 to
f291bec here).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - ``sch_eye_mv`` and ``eye_error_pct`` were read at the slicer clock
       pins' crossing, while the model and the error words sample at the
       crossing plus the characterised aperture. At that instant the
       agreement was 23.4, 24.9 and 28.5 % at tt, ss and ff.
     - serious
     - Every eye of the lane (``sch_eye_mv``, ``sch_eye_input_mv``) and
       the agreement are read at the sampling instant, the model's own;
       the figure at the clock pins is printed as ``sch_eye_pin_mv`` and
       gates nothing. The model carries the slicers' kick (U1).
     - Rows ``eye_height`` and ``model_agreement`` at tt, ss and ff in CI
       (CI run of commit ef059de, schematic and model: eye 202.9, 146.1
       and 197.4 mVppd, agreement 2.0, 4.7 and 5.7 % at tt, ss and ff, and
       145.8 mVppd and 5.8 % at ss with doubled wires). At ss by hand (``build/work/lane/ss``, commit 42c1687,
       schematic and model, 572 bits): 146.1 mVppd against the model's
       153.0, 4.7 % (``doc/failures.rst`` 3.27).
   * - T2
     - The conducting device of the tap pair hung the tap DAC's node on
       one summer output, so the slicers' kick became a step that followed
       the previous bit (19.4, 13.7 and 27.9 mV at tt, ss and ff in the
       old run-folder deck).
     - serious
     - A dummy tap pair on a zero-current node loaded by a 16-fin device
       held off, so each output always carries one conducting tap device
       (``spice/dfe_summer.sp``, ``doc/failures.rst`` 6.18).
     - ``make review-kick`` (``benches/kickback.py``, in CI): the
       previous-bit step at the instant, at most 2 mV. By hand on commit
       ab4317a (``build/work/summer/review/kick_*``, schematic): −0.18,
       −0.17 and −0.34 mV at tt, ss and ff, against 10.10, 7.48 and
       14.74 mV on the old summer with the same deck. R8 at 29.10, 37.42
       and 23.52 ps, 46.23 ps at ss with doubled wires (``make review-r8``,
       ``review-r8w2-ss``); R5 residual 0.024 mV at ss and 0.004 mV at ff.
       The offset bench at tt (``build/work/offset/tt``, commit d8ea571):
       worse-state residual 4.52 mV, a slicer's two thresholds at most
       2.18 mV apart against 16.3 mV before.
   * - T3
     - A retrain skips offset calibration and eye centring, because each
       block clears its flags one word after the sequencer judges them.
     - serious
     - Each block starts on the edge that enters its state and steps only
       while the state stays its own, so it stops with its codes held on
       leaving. Trims move only in calibrate, the separation only in
       centre, the tap and dlev only in adapt (and mission with
       ``adapt_mission``), and nothing moves in failed
       (``doc/failures.rst`` 11.1 and 11.2).
     - Logic-bench cases ``retrain_after_mission``,
       ``retrain_after_cal_range`` and ``retrain_after_timeout`` (in CI as
       part of ``logic_bench``), which failed on the logic of ae2af58
       (calibrate and centre one word each, trims up to 18 codes off, the
       separation moving 47 steps outside centre, ``doc/failures.rst`` 12.1).
       By hand on d6f4de3: calibrate 770 words, centre 1,235 to 1,244, the
       trims within 0 codes of a fresh calibration, no stray move. Cases
       ``adapt_range`` and ``no_eye`` reach the two status codes no case
       reached before. The ownership assertions of ``rx_logic``
       (``trim_only_in_calibration``, ``separation_only_in_centring``,
       ``tap_only_in_adaptation``, ``dlev_only_in_adaptation``,
       ``pi_d_only_in_timing``) run in the reset test (T7) and the model.
   * - T4
     - The logic bench ran on parameter sets of blocks that no longer
       exist, without the digest line their generator writes.
     - serious
     - The sets are characterised from the present blocks by
       ``scripts/model_case.py`` (commit c4e4407), with a digest of the
       netlists, the characterisation decks and the corner table. On them
       ``v3_one_word_dwell`` fails and stays in the bench as a listed miss
       that does not count in ``failures``.
     - ``tests/test_model_case.py`` fails when a set's digest differs from
       the present files. ``make logic-bench`` on the new sets
       (``build/work/cases/logic``): 0 failures, one listed miss. The lag
       case ``v3_lag_dwell`` runs at DWELL 6, past the pipeline of about 4
       words, with 8 offsets across one trim step: by hand on d6f4de3 the
       lagged arm overshot 0.33 codes on average against 0 for the
       lag-free arm, and the worst residual at the reset dwell was
       0.89 LSB (``doc/failures.rst`` 12.3).
   * - T5
     - 31 nets between blocks of ``rx_lane.sp`` carried no wire load, and
       ``wscale_dfe`` never reached the summer outputs and tap lines.
     - serious
     - ``{cwire*cscale}`` on every net between blocks, times
       ``wscale_dfe`` on the summer outputs and tap lines; the
       characterisation, R4, R5 and offset decks load each block the same
       way.
     - ``tests/test_wire_loads.py`` reads the lane deck's nets. The lane at
       tt, ss, ff and ss with doubled wires in CI (CI run of commit ef059de:
       0 errors in 572 bits at each, DFE loop 46.2 ps at ss with doubled
       wires).
   * - T6
     - In idle the timing loop's step is zero, so the held frequency is
       lost and a 1 µs idle at +300 ppm moves the phase 230 steps.
     - serious
     - In idle the accumulator advances by the held integral every word,
       the votes are dropped and the integral held (``rtl/cdr_loop.sv``,
       ``doc/failures.rst`` 11.3).
     - Logic-bench case ``idle_300ppm`` (in CI): 2,000 idle words at
       +300 ppm on held slicers; by hand on d6f4de3 ``pi_d`` drifted
       −620 steps against −620 from the integral, the integral and codes
       held, and the wake relocked in 449 words with 0 errors in 31,984
       bits. On the logic of ae2af58 ``pi_d`` stayed frozen and the wake
       took 881 words. The wake row of the model bench (R6) waits for the
       idle and wake work (pending key ``idle_wake``).
   * - T7
     - Icarus drops concurrent assertions, so the reset test checks none.
     - minor
     - The reset test also builds its bench in Verilator with
       ``--assert`` and fails on every assertion report; assertions on
       what the logic must not move were added (T3, U4).
     - ``tests/test_logic_reset.py`` plants an assertion that never holds
       (``tests/logic/planted_false_assertion.patch``) and the reset test
       must fail and name it. The reset case of the logic bench in CI
       prints ``assertion_failures``; by hand on d6f4de3 0 failures, 0
       assertion reports.
   * - T8
     - The CTLE tail pairs carried no mismatch, and slicer trim does not
       undo the shift of the summer's transfer curve.
     - minor
     - The offset bench mismatches the CTLE tail pairs and prints the
       summer's gain at the ones level for each chain.
     - Bench ``offset`` in CI (CI run of commit 3877e0a, schematic): 8, 2
       and 6 of 17 chains below 70 % of the gain at zero at tt, ss and ff,
       the lowest at 58.3, 65.2 and 59.5 % (``doc/failures.rst`` 10.17,
       pending key ``offset_summer_ones_gain``).
   * - T9
     - The tail references follow R and temperature, so the crossed
       corners push the summer past its linear range and halve the main
       cursor.
     - serious at crossed corners
     - A constant-gm reference with start-up, not built.
     - Pending keys ``crossed_summer_linearity``,
       ``crossed_front_end_gain`` and ``crossed_pi_operating_point``
       (``doc/corners.rst``).

6. Review of the repairs (U1 to U5)
===================================

The repairs planned for T1 to T9 were read once more. The table below keeps
each finding with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The eye at the instant is the eye at the clock crossing times the
       kick's level factor (about 0.81), so a balanced tap alone leaves the
       agreement near 23 to 28 %.
     - serious
     - The characterisation measures the kick as a gain at the data
       slicers' instant (``benches/char/kick.cir``, ``slicer_kick_gain``:
       0.828, 0.871 and 0.828 at tt, ss and ff) and the model scales the
       summer levels it reports at the instant by it; its slicers decide
       on the level ahead of the kick, as the trim tables were found.
     - ``tests/test_model_run.py`` (known answers at gains of 0.7, 0.8 and
       1.0; a missing or out-of-range record fails; a gain applied to the
       decisions as well fails). Row ``model_agreement`` at every corner
       in CI (CI run of commit ef059de).
   * - U2
     - A short R4 on the quadrant boundaries alone changes no thermometer
       bit, so the recorded coarse-carry failure at ss would pass it.
     - serious
     - The short R4 in CI crosses the quadrant boundaries, the wrap and
       the twelve coarse carries both ways; the full sweep is a recorded
       make target.
     - ``make review-r4`` at every corner in CI, and
       ``tests/test_r4_record.py`` for the recorded full sweep (R4 above).
   * - U3
     - Clearing flags on entry from the registered start pulse lands one
       word late.
     - serious
     - The starts come from the next-state value and act on the entering
       edge. The trims return to 0 in calibration's first word, not on the
       entering edge, because an edge whose earlier state is reset may not
       move them (``doc/failures.rst`` 11.2).
     - Assertions ``flags_clear_on_entry`` and ``started_on_entry`` in the
       reset test; a copy with the old starts fails them
       (``build/work/rtl/mutants``). The retrain cases of T3.
   * - U4
     - An assertion that nothing moves outside its state would stop the
       held-frequency drift of pi_d in idle.
     - serious
     - ``pi_d`` belongs to the timing loop from lock to wake, idle
       included, where it moves only in the integral's direction.
     - Assertions ``pi_d_only_in_timing`` and ``pi_d_on_held_frequency``;
       logic-bench case ``idle_300ppm`` (T6).
   * - U5
     - The model's idle words carry no votes, while the transistors' gated
       slicers hold their last decisions.
     - serious
     - While ``pd`` is high each model slicer holds its last decision and
       the edge and error words keep their last value
       (``model/model_top.sv``); the loop drops idle votes and holds its
       integral (T6).
     - Logic-bench case ``idle_300ppm`` on the held slicers, and assertion
       ``integral_held_in_idle``. The model bench at tt on
       ``tests/cases/model/params_tt.txt`` gave the same figures with and
       without the change (by hand at commit 4a4be6b against a build of
       the model of ae2af58, model). The wake
       run waits for idle and wake (``idle_wake``).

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
     - Not built yet (budget script, model S-curve, RTL gain test). Pending
       key ``review_r1``.
   * - R2
     - The 473 kHz tolerance tone leaves a tracking error of 0.142 UI, past
       the 0.094 UI linear range of D = 6, so the detector saturates.
     - serious
     - D = 13 (about 0.20 UI), triangular dither moving one step a word.
     - The lane bench steps the edge code through the whole ±13 triangle and
       prints the early and late votes; the model's tolerance run is not built
       yet. Pending key ``review_r2``.
   * - R3
     - With dlev updated on every bit, the error level climbs to the top of
       the +1 cloud and h1 stalls short; the ss eye falls to about 10 mVppd.
     - serious
     - Sign-sign LMS on d_k = +1 bits only.
     - Not built yet (logic bench cases from both rails). Pending key
       ``review_r3``.
   * - R4
     - A binary code stepping 31 to 32 with bus skew can show 63 or 0 for a
       moment; the clock edge jumps up to half a cycle and a runt pulse can
       slip a word.
     - serious
     - Whole code captured on the word clock, retimed on the interpolator's
       own AND(X, Y) edge where both mixed inputs are high, zig-zag code map
       so the quadrant input switches at zero weight, thermometer-weighted
       segments.
     - ``make review-r4``: interpolator and clk_buf with codes launched on
       ``ld`` with ±20 ps bit skew, 0 to 127 and back and across the wrap, at
       tt, ss and ff; every period within 166.7 ± 2.6 ps.
   * - R5
     - A shunt across the termination leaves about 70 mVppd of a live far
       end at the stage-1 gates, so calibration stops on the data.
     - serious
     - ``cal`` opens series gates from the termination and ties the stage-1
       gates to the centre tap.
     - ``make review-r5``: termination, both CTLE stages at boost 7, a summer
       and a slicer with 500 mVppd PRBS7 at the pads and ``cal`` asserted, at
       ss and ff; summer residual at the sampling instants under 1 mV.
       The logic case that calibrates with the transmitter on is not built
       yet (pending key ``review_r5_logic``).
   * - R6
     - Every model parameter came from one point, so the supply step and
       temperature ramp of the wake row could change nothing.
     - serious
     - Characterise both ends of the trajectory and move between the two
       sets while idle.
     - Not built yet (model). Pending key ``review_r6``.
   * - R7
     - The model placed samples at the interpolator's table phase; at ss the
       buffers and the slicer's sampling delay move the real instant by
       about 0.3 UI.
     - serious
     - Code to phase characterised from the bench clock to the slicer's
       sampling instant, found with a step at the slicer input, with clk_buf
       at its real loads.
     - The lane bench finds the aperture with a step at the slicer input
       behind a loaded clk_buf and prints ``sch_phase_offset_steps``. The
       gate of 2 steps at every corner waits for codes from the model
       (pending key ``review_r7``).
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
     - The slicer's trim range and step are characterised per corner by its
       block bench; the offset bench and the model case at ff are not built
       yet (pending key ``review_r9``).
   * - R10
     - A transmitter starting on a data level leaves the AC coupling
       uncharged; settling takes about 1,900 bits.
     - minor
     - The transmitter starts at zero differential for the operating point.
     - The lane bench fails when the summers' differential mean moves by
       more than 2 mV between the first and the last compared bit.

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
       when a launch lands outside the high half of ``clk_logic``. The
       timing constraint waits for the logic's flow (pending key
       ``review_s1_constraint``).
   * - S2
     - After reset the sampling phase is arbitrary; LMS run before timing
       lock can settle on a tap 40 mV too large, leaving 40 mVppd.
     - serious
     - Lock timing with the tap at zero, then run LMS while the timing loop
       tracks, then check; train from starting phases spread over all 128
       codes.
     - Not built yet (sequencer and logic bench). Pending key
       ``review_s2``.
   * - S3
     - No bench checked the edge and error bits of the transistor lane; a
       swap of X0 and X1 or E0 and E1 kept the data error-free.
     - serious
     - The lane compares every edge and error word bit with the sign of the
       slicer's input less its threshold at its sampling instant, over a
       dither run that reaches both extremes, at every corner.
     - Lane bench: ``sch_edge_mismatches`` and ``sch_err_mismatches`` fail
       the run when non-zero, at every corner that signoff runs. The run is
       cut into segments that each step through their own part of the
       triangle, so together they reach -13 and +13, and the bench fails
       when they do not. Error bits are judged where the summer lies 20 mV
       or more from the error threshold, edge bits 5 mV or more from zero;
       the error threshold's probe is static (pending key
       ``error_threshold_probe``).

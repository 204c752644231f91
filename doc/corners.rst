=======================================
Rajolo block benches at crossed corners
=======================================

The three locked corners pair slow transistors with slow passives at the
low supply and 100 C (ss), and fast transistors with fast passives at the
high supply and 0 C (ff). The specification's ranges (0.7 V ± 5 %, 0 to
100 C, R and C ± 15 %) also allow corners that no locked corner holds. Four
of them were run on each block's shortest bench, outside CI. Every figure
in this document is from the schematic (ngspice 45, ASAP7 cards), from
``scripts/crossed_corners.py`` on the blocks of commit ea61cb8, which carry
the summer's dummy tap pair and the lane's wire loads. The R4 prefix of
section 3 and the 70 % points of 4.1 and 4.2 are from an earlier run on
the blocks of commit 1cb74f5. No figure comes from the model or a layout.

1. Crossings
============

Each crossing is the header of a locked corner with some of its values
replaced, as listed in the table below. The nearest locked corner is the
one the crossing is built on, and its figures are given beside the
crossing's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models
     - Supply (V)
     - Temperature (C)
     - R and C
     - Nearest locked corner
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.15
     - ss
   * - ss_rc_low
     - ss
     - 0.665
     - 100
     - 0.85
     - ss
   * - ff_hot_low
     - ff
     - 0.665
     - 100
     - 0.85
     - ff
   * - ff_rc_high
     - ff
     - 0.735
     - 0
     - 1.15
     - ff

No bench file was changed to take a crossing. The script adds the four
crossings to the corner table of ``rajolo.spice`` inside each bench's own
process, so ``spice.header`` writes the locked corner's header with the
overrides and every supply look-up of the bench (sources, thresholds,
power) sees the crossing's supply. The deserialiser bench keeps its own
supply table, and the script adds the crossing to it. The locked file is
not touched, and the locked corners are unchanged. Each bench runs in its
own child process, at most two at a time, each with one ngspice thread.

2. Benches
==========

The bench run for each block and the limits it was judged against are
listed in the table below. A limit is the bench's own gate where it has
one, otherwise a design-review limit or a budget of the architecture. The
main-cursor and ISI budgets are set at the slow corner, so they are judged
only at ss and the crossings built on it.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Judged against
   * - rx_term, ctle_stage
     - ``benches/frontend/run_frontend.py`` (AC response for the eight
       boost codes, cal isolation, supply current)
     - cal residual under 1 mV (R5); peaking, gain and power reported
   * - rx_term to strongarm
     - ``benches/review.py r5`` (cal with a live far end)
     - summer residual under 1 mV (R5)
   * - dfe_summer
     - ``benches/summer.py`` (pulse, h1 against tap code, linearity at the
       ones level)
     - gain at the ones level at least 70 % of the gain at zero (L1, V4),
       h1 steered within 10 % of balanced (L6), h1 of 6 to 31 codes (L6),
       main cursor at least 100 mV and ISI beyond h1 at most 30 mV (budget,
       slow corner), one-tap DFE eye estimate at least 50 mVppd
   * - dfe_summer, strongarm
     - ``benches/review.py r8`` (DFE loop)
     - at most 70 ps (R8)
   * - strongarm
     - ``benches/dfe/dfe_char.py --only slicer --only trim``
     - clock to feedback at most 45 ps (budget of the slicer and its latch),
       trim LSB at most 2.5 mV and range ±250 mV at 0.5 V input common mode
       (R9), monotonic trim (L2)
   * - phase_interp, clk_buf
     - ``benches/clock/clock_bench.py`` (static codes, the gated buffer,
       power-down, hold, operating point)
     - even-to-odd spacing 83.3 ± 2.5 ps at the slicer and deserialiser
       pairs (L9), the buffer's own gate checks, every operating point
       clean
   * - phase_interp, clk_buf
     - the first 53 words of the R4 plan, at ss_rc_low only
     - periods 166.7 ± 2.6 ps, no irregular cycle (R4), spacing (L9)
   * - deser
     - ``benches/deser/deser_tb.py check`` (five input timing cases)
     - no word error, at least 4 words judged a case

A bench that cannot run, or a judged figure that is missing, ends the
script with status 1. A missed limit ends it with status 3 after the whole
table is printed.

3. Results
==========

The figures at each crossing are given in the table below beside those of
the nearest locked corner. They come from one run of the seven benches
at the four crossings and at ss and ff (``scripts/crossed_corners.py
--corners ss_cold ss_rc_low ff_hot_low ff_rc_high ss ff --jobs 2``, run
folder ``build/work/corners``). The targets ``corners-crossed``,
``corners-locked`` and ``corners-r4-prefix`` make the same runs in three
parts, and ``corners-table`` prints them together. A figure marked with an
asterisk misses its limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ss_rc_low
     - ss
     - ff_hot_low
     - ff_rc_high
     - ff
   * - Cal residual, front-end bench (mV)
     - < 1
     - 0.0007
     - 0.0092
     - 0.046
     - 0.016
     - 0.00052
     - 0.00007
   * - Cal residual, R5 (mV)
     - < 1
     - 0.027
     - 0.023
     - 0.024
     - 0.092
     - 0.017
     - 0.004
   * - CTLE stage 1 peaking, code 7 (dB)
     -
     - 9.08
     - 6.60
     - 8.11
     - 7.99
     - 11.25
     - 9.16
   * - CTLE power, both stages (mW)
     -
     - 0.81
     - 0.91
     - 0.81
     - 1.22
     - 1.38
     - 1.65
   * - Summer gain at zero
     -
     - 1.769
     - 1.186
     - 1.491
     - 1.650
     - 2.727
     - 2.207
   * - Ones level at the summer input (mV)
     -
     - 125.0
     - 67.7
     - 105.9
     - 84.8
     - 154.4
     - 101.6
   * - Gain at the ones level (% of the gain at zero)
     - ≥ 70
     - 56.1 *
     - 92.3
     - 75.0
     - 83.2
     - 43.0 *
     - 76.8
   * - h1 steered against balanced (%)
     - ≤ 10
     - 1.6
     - 0.9
     - 2.1
     - 4.4
     - 10.7 *
     - 5.7
   * - h1 of the pulse (tap codes)
     - 6 to 31
     - 12.97
     - 5.91 *
     - 12.04
     - 8.03
     - 12.46
     - 8.96
   * - Main cursor h0 at the summer output (mV)
     - ≥ 100 at ss
     - 145.3
     - 50.7 *
     - 102.5
     - 91.1
     - 284.4
     - 151.7
   * - ISI beyond h1 (mV)
     - ≤ 30 at ss
     - 34.1 *
     - 14.8
     - 21.2
     - 25.4
     - 65.8
     - 41.0
   * - One-tap DFE eye estimate from the pulse (mVppd)
     - ≥ 50
     - 222.4
     - 71.3
     - 162.5
     - 131.4
     - 434.4
     - 221.1
   * - DFE loop, R8 (ps)
     - ≤ 70
     - 35.8
     - 33.6
     - 37.4
     - 26.9
     - 26.3
     - 23.5
   * - Slicer clock to feedback, 0.5 V CM (ps)
     - ≤ 45
     - 25.9
     - 26.5
     - 28.4
     - 20.5
     - 17.9
     - 16.9
   * - Trim LSB at code 0 (mV)
     - ≤ 2.5
     - 1.50
     - 1.60
     - 1.63
     - 1.52
     - 1.76
     - 1.72
   * - Trim range (mV)
     - ≥ ±250
     - ±307
     - ±321
     - ±326
     - ±312
     - ±345
     - ±341
   * - Slicer pair spacing, three held codes (ps)
     - 80.83 to 85.83
     - 83.43 to 83.79
     - 83.22 to 83.64
     - 83.39 to 83.58
     - 83.71 to 84.00
     - 83.03 to 83.10
     - 83.12 to 83.21
   * - Deserialiser pair spacing, three held codes (ps)
     - 80.83 to 85.83
     - 83.46 to 83.85
     - 83.33 to 83.67
     - 83.47 to 83.63
     - 83.63 to 83.97
     - 83.09 to 83.22
     - 83.05 to 83.16
   * - ci to sp delay at code 0 (ps)
     -
     - 108.7
     - 95.8
     - 113.1
     - 78.8
     - 81.6
     - 70.4
   * - Hold drift over 2.5 ns with ld high (ps)
     -
     - -3.10
     - 9.43
     - -3.61
     - 0.06
     - -3.19
     - 0.00
   * - Interpolator operating points clean (of 12)
     - 12
     - 11 *
     - 12
     - 12
     - 12
     - 12
     - 12
   * - Deserialiser word errors (5 cases, 4 words each)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Latest word bit change after clk_word falls (ps)
     -
     - 37.9
     - 40.6
     - 42.2
     - 28.6
     - 23.1
     - 22.3
   * - CPU of the seven benches (s)
     -
     - 1,188
     - 1,024
     - 874
     - 897
     - 896
     - 922

The gated buffer passed its own checks at every corner (slicer clocks
below 0.7 mV with ``en`` low, the deserialiser pair running). The R4
prefix at ss_rc_low, run on the blocks of commit 1cb74f5 with the same
interpolator and clock buffer netlists as now, gave ``sp`` periods of
164.8 to 168.2 ps and ``sn`` periods of 165.4 to 168.3 ps against
166.7 ± 2.6 ps, a spacing of 83.02 to 84.00 ps and no irregular cycle, for
541 CPU s. It was not run again. The crossed and locked runs on commit
ea61cb8 took 5,802 CPU s together, besides a few operating-point decks of
a few seconds each for 4.4.

4. Misses
=========

4.1 Summer past its linear range at ss_cold
-------------------------------------------
The gain at the ones level is 56.1 % of the gain at zero against 70 %.
Two effects add. At 0 C the summer's tail current is the same as at ss
(124 against 126 µA of supply current), but the main pair's overdrive is
lower, so the summer's gain at zero rises from 1.491 to 1.769 and the input
at which its gain falls to 70 % drops from 130 to 112 mV (run on
1cb74f5). The CTLE pairs gain in the same way, so the ones level rises
from 105.9 to 125.0 mV. With the ss ones level the cold summer gave
67.1 % in the run on 1cb74f5, so the summer alone misses. The ISI beyond
h1 grows with the main cursor, to 34.1 mV against the 30 mV allocation.

4.2 Summer past its linear range at ff_rc_high
----------------------------------------------
The gain at the ones level is 43.0 % and h1 steered moves 10.7 % from
balanced at code 7 (limit 10 %). Every stage of the front end and the
summer is loaded by a resistor, and its bias current follows the resistor
only in part: with R 35 % above ff, the CTLE current falls by 15 % (1.114
to 0.945 mA), so the load drop, and with it each stage's gain, rises. The
larger boost capacitors move the CTLE zero down as well. The main cursor
nearly doubles (151.7 to 284.4 mV), the ones level reaches 154.4 mV, and
the summer's 70 % point was 114 mV in the run on 1cb74f5. The summer's
larger load drop put its output common mode at 0.531 V against 0.568 V at
ff in that run, so the main device
that holds an output low when fully steered sits nearer triode and loads
the tap's output more, which sets the h1 miss. The pulse eye
estimate is 434 mVppd, so the eye itself is wide. The cost of the miss is
the bias of sign-sign LMS near the clip that V4 describes.

4.3 Main cursor halved and h1 below the tap's floor at ss_rc_low
-----------------------------------------------------------------
The main cursor at the summer output is 50.7 mV against the 100 mV
allocation at the slow corner (102.5 mV at ss), and the one-tap DFE eye
estimate is 71.3 mVppd against 162.5 at ss. This is the same mechanism as
4.2 run the other way: with R 26 % below ss, the CTLE current rises by only
12 % (0.598 to 0.669 mA) and the summer's by 8 %, so each of the three
stages loses about a fifth of its gain (stage 2 at 6 GHz, code 5: 1.505 to
1.130, summer 1.491 to 1.186). h1 falls to 5.91 tap codes against L6's
floor of 6 (6.03 on the summer of 1cb74f5), so the trained tap would sit
below the trained_tap row's 6 codes at this crossing. The estimate is noise-free and offset-free, and the budget's
offset and noise allocation of 10 mV a side would leave about 52 mVppd
against the specification's 50 mVppd at the summer output. The lane was
not run at this crossing.

4.4 Interpolator operating point at ss_cold
-------------------------------------------
The operating point of ``phase_interp`` with ``clk_buf`` at code 127 and
``ld`` low fails at ss_cold. Newton, both gmin steppings, source stepping
and the transient operating point all end in NaN node voltages (sparse
solver). Codes 125 and 126 and the other eleven cases
are clean, and the same deck converges with ``.options rshunt=1e12`` or a
nodeset on ``outp``, so a DC solution exists and the failure is one of
convergence. A lane or bench that starts from an operating point at that
code and corner would not start.

5. Figures that move toward a limit
===================================

The figures below met their limits at every crossing but moved toward
them beyond the spread of the locked corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Locked corners
     - Limit
   * - Cal residual, R5
     - ff_hot_low
     - 0.092 mV
     - 0.024 (ss), 0.004 (ff)
     - 1 mV
   * - h1 of the pulse
     - ff_hot_low
     - 8.03 codes
     - 8.96 (ff) to 12.04 (ss)
     - at least 6
   * - Main cursor at the summer output
     - ff_hot_low
     - 91.1 mV
     - 102.5 (ss)
     - 100 mV at ss (budget)
   * - Held code
     - ss_rc_low
     - moves 7.4 steps 2.3 to 2.5 ns after ``ld`` rises
     - no move within 2.5 ns
     - held for 667 ps

At ss_rc_low the held code stays within 0.2 ps until 2.80 ns and the last
edge of the hold bench, at 2.98 ns, comes 9.6 ps late. The 10 MΩ bleeders
(times rscale) tie each dynamic code latch's held node to its input, which
carries the new code while ``ld`` is high, so the held node drifts toward
the new code. The jump is read as the first held node reaching its
inverter's threshold about 2.3 ns after ``ld`` rises, 3.4 times the 667 ps
that the logic needs. The node voltages were not saved, so that reading is
not checked. The first 53 words of the R4 plan at the same crossing held
every period and the spacing. The negative drifts at the other corners are
the settling of the first two edges after start-up, with no later move.

6. Mends
========

The misses of 4.1 to 4.3 share one cause: the gain of a resistor-loaded
stage follows R and the transconductance of its pair, and the diode-and-
resistor references of the CTLE and the summer let both move. The locked
corners pair the two spreads so that they partly cancel. The smallest mend
that reaches the cause is a constant-gm reference (a beta multiplier on
the kit's resistor) for the CTLE and summer tails, so that gm·R of each
stage is set by a resistor ratio and no longer moves with R or
temperature. It would change every locked figure, needs the front-end and
summer benches at every corner and the lane, and was not tried. A summer
with a wider linear range alone (degenerated pair) cannot mend all three,
because ss_rc_low needs more gain and ff_rc_high less.

For 4.4, ``.options rshunt=1e12`` in the operating-point deck, as the
summer's linearity deck already carries, or a nodeset on the
interpolator's outputs let the case converge. This was run on the failing
case only (code 127, ``ld`` low, ss_cold). Whether the lane deck starts at
that code and corner was not run.

7. Not run
==========

The following were not run at any crossing, for the reasons given.

* The full R4 sweep costs about 3,000 CPU s a corner. The clock path's
  delays at the crossings (ci to sp 78.8 to 108.7 ps) lie inside those of
  ss and ff (70.4 to 113.1 ps), so the retime pulse is expected to sit in
  its quiet window as at a locked corner. Only the prefix at ss_rc_low,
  where the held code moved, was run. It covers codes 0 to 32 and the 31 to
  32 boundary at nine offsets, not the other boundaries or the wrap.
* The lane, the model and the characterisation behind them cost 2,300 to
  3,300 CPU s a corner and need the logic trained on the model at the
  crossing, so no eye height, PRBS count or phase offset is given at a
  crossing. The eye figures above are estimates from the pulse response.
* The offset bench with mismatch is not built yet.
* The deserialiser's setup and hold sweep, power-down and reset cases, the
  summer and loop groups of ``dfe_char.py`` (covered by ``summer.py`` and
  R8) and the lane's clock spacing were left out as longer or repeated.
* Locked tt was not run, because no crossing is built on it.

======================================
Rajolo 12 Gb/s NRZ receiver slice
======================================

Rajolo is a 12 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET kit
at 0.7 V. Its data path runs at half rate: a 100 ohm termination, two CTLE
stages, a half-rate DFE with one tap, StrongARM data, error and edge
slicers, two CMOS phase interpolators and a deserialiser to 8-bit words.
``rx_logic`` at 750 MHz trains the slice from reset (offset calibration,
timing lock, LMS, eye centring and a PRBS check) and runs the timing loop
in mission. Every figure in this datasheet comes from the schematic
(transistor netlists in ngspice 45), from the real-number model or, for
the logic alone, from its layout by the kit's stock OpenROAD flow, and
names its run. Nothing analog is drawn.

1. Operating conditions
=======================

The slice is a pre-layout design on the ASAP7 predictive FinFET kit. The
corners below are the ones every figure is judged at.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C spread
   * - tt
     - typical
     - 0.700
     - 25
     - 1.00
   * - ss
     - slow
     - 0.665
     - 100
     - 1.15
   * - ff
     - fast
     - 0.735
     - 0
     - 0.85

The pads must be AC-coupled; the benches place 100 nF in series with each
pad (``AC_CAP`` in ``rajolo/bench.py``). The only DC path that charges the
coupling capacitors is the centre tap of ``rx_term`` (12 kohm to vdd and
30 kohm to vss, 0.714·vdd), which charges both in parallel through about
8.6 kohm, so after power-up, or after the far end's common mode changes,
set CONTROL ``train`` only once the input common mode has settled: five
time constants of 8.6 kohm times twice the capacitance of one side, 8.6 ms
with 100 nF a side at tt and 9.9 ms at ss, where R is 1.15 times larger
(calculated from the resistors of ``rx_term`` and the termination, not
simulated). Calibration ties the first CTLE stage's gates to the centre
tap, so trims found while it still moves are wrong once it settles.

2. Block diagram
================

The signal enters at the pads, is terminated and equalised by two CTLE
stages, and is summed with the DFE tap in two half-rate summers, one for
each data phase. Each summer feeds a data slicer and an error slicer, and
the CTLE output feeds the two edge slicers. Two phase interpolators make
the data and edge clocks from the bench's 6 GHz quadrature clocks, and the
deserialiser turns the six slicer outputs into 8-bit words at 1.5 GHz and
``clk_logic`` at 750 MHz, on which ``rx_logic`` runs.

.. code-block:: text

   pad ── rx_term ── ctle_stage ── ctle_stage ──┬── dfe_summer (even) ──┬── strongarm d0 (data)
          100 ohm    stage 1, cal  stage 2      │     tap from d1        └── strongarm e0 (error)
                                                ├── dfe_summer (odd) ───┬── strongarm d1 (data)
                                                │     tap from d0        └── strongarm e1 (error)
                                                └── strongarm x0, x1 (edge)

   ci, cq (6 GHz) ── phase_interp (data) ── clk_buf ── d0 d1 e0 e1 (sp, sn, gated in idle)
                 │                                 └── deser (dp, dn)
                 └── phase_interp (edge) ── clk_buf ── x0 x1, deser

   d0 d1 e0 e1 x0 x1 ── deser ── data, edge, err words (8 bits, 1.5 GHz), clk_word, clk_logic
   clk_logic (750 MHz) ── rx_logic: gearbox, timing loop, LMS, offset calibration,
                          eye centring, PRBS checker, sequencer, registers
   rx_logic ── pi_d, pi_x, tap, trims, boost, cal, pd ── analog blocks

3. Blocks and ports
===================

The leaf blocks are hand-written SPICE subcircuits under ``spice/``. Every
block also has ``vdd`` and ``vss``. Codes are static CMOS levels.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - rx_term
     - rxp rxn vct
     - 2 x 50 ohm to a centre tap at 0.714 vdd (12 k / 30 k and 2 pF),
       150 fF pad and ESD per side
   * - ctle_stage
     - inp inn outp outn boost[2:0] cal pd vct
     - source-degenerated pair, switched degeneration capacitors; ``cal``
       opens series gates and ties the pair's gates to ``vct``
   * - dfe_summer
     - inp inn tapp tapn outp outn tap[4:0] pd
     - main pair and current-steered tap pair on shared loads
   * - strongarm
     - inp inn clk fbp fbn q qb trim[7:0]
     - StrongARM latch, single-stage symmetric feedback latch (fbp, fbn),
       buffered copy (q, qb), sign-magnitude trim
   * - phase_interp
     - ci cib cq cqb code[6:0] ld outp outn pd
     - code captured while ``ld`` is low, retimed on AND(X, Y), zig-zag
       quadrant map, segmented thermometer mixer
   * - clk_buf
     - inp inn sp sn dp dn en
     - complementary buffers to the slicers (sp, sn) and the deserialiser
       (dp, dn); with ``en`` low the slicer pair stops low and the
       deserialiser pair runs on
   * - deser
     - d0 d1 e0 e1 x0 x1 clkd clkdb clkx clkxb data[7:0] edge[7:0]
       err[7:0] clk_word clk_logic rst pd
     - six 1:4 demultiplexers, divide by 4 and by 2; words change on the
       falling edge of ``clk_word``

4. Operating modes
==================

The slice has three operating modes, set by the sequencer of ``rx_logic``
(section 6.3) through the ``cal`` and ``pd`` outputs. The table below
lists what runs in each.

.. list-table::
   :header-rows: 1

   * - Mode
     - States
     - Analog blocks
     - Logic
   * - Calibration
     - calibrate
     - ``cal`` asserted: stage 1 of the CTLE is isolated from the
       termination and its gates tied to the centre tap; every block runs
     - offset search of the six slicers
   * - Mission
     - lock, adapt, centre, check, mission, wake
     - every block runs
     - timing loop; LMS in adapt (and in mission with ``adapt_mission``);
       eye scan in centre; PRBS checker
   * - Idle
     - idle
     - ``pd`` asserted: both CTLE stages, both summers, the edge
       interpolator and every slicer clock are stopped; the termination,
       the data interpolator with the deserialiser pair of its clock
       buffer, the deserialiser and the trim ladders run
     - ``clk_logic`` runs; every code is held; the phase advances by the
       held integral alone

Training runs calibration and then mission's states from reset. Idle is
entered from mission by CONTROL ``idle`` and left through wake, in which
the timing loop relocks from its held phase at the design gains and no
other code moves. Section 11 gives the power in each mode and the wake
time.

5. Timing of the codes
======================

The logic launches interpolator codes on the rising edge of ``clk_logic``.
Each interpolator captures the whole code while ``ld`` (``clk_logic``) is
low and retimes it at 6 GHz, so the logic's code outputs must settle within
half a ``clk_logic`` period (667 ps) of its rising edge. The logic's flow
constrains them so (section 12).

6. Logic
========

``rx_logic`` is synthesisable SystemVerilog clocked by ``clk_logic``, the
recovered 750 MHz word clock. The gearbox joins the two 8-bit deserialiser
words of each cycle into 16 data, 16 edge and 16 error bits, bit 0 earliest.
The timing loop, the offset calibration, the sign-sign LMS, the eye centring
and the PRBS checker work on these 16-bit words under the training
sequencer, and every code, setting and counter is reached through the
register port. Concurrent assertions sit beside the logic and are left out
when ``SYNTHESIS`` is defined. They run in the model's Verilator build and
in the reset test, which simulates the logic in Icarus and then again in
Verilator with ``--assert``, because Icarus drops concurrent assertions.
Among them, each trim, the separation, the tap, dlev and ``pi_d`` may change
only on an edge whose state before and after is one that owns the code
(forced values excepted), and the integral is constant in idle.

6.1 Ports
---------

The ports of ``rx_logic`` are listed in the table below. Every output is
driven from a flip-flop except ``reg_rdata``, which follows ``reg_addr``
combinationally.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk_logic``
     - in
     - 1
     - 750 MHz word clock from the deserialiser
   * - ``rst``
     - in
     - 1
     - Reset, active high, asserted asynchronously, released on the second
       rising edge of ``clk_logic`` after it falls
   * - ``data_word``, ``edge_word``, ``err_word``
     - in
     - 8 each
     - Deserialiser words, captured on both edges of ``clk_logic``
   * - ``pi_d``, ``pi_x``
     - out
     - 7 each
     - Data and edge interpolator codes
   * - ``tap``
     - out
     - 5
     - DFE tap code of both summers
   * - ``boost1``, ``boost2``
     - out
     - 3 each
     - CTLE stage codes
   * - ``trim_d0`` ... ``trim_x1``
     - out
     - 8 each
     - Slicer trims, sign and magnitude (bit 7 set for a lower threshold)
   * - ``cal``
     - out
     - 1
     - Stage-1 isolation during offset calibration
   * - ``pd``
     - out
     - 1
     - Analog power-down (idle)
   * - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 6, 16
     - Register write, sampled on the rising edge of ``clk_logic``
   * - ``reg_rdata``
     - out
     - 16
     - Register read data at ``reg_addr``
   * - ``state``
     - out
     - 4
     - Sequencer state (section 6.3)
   * - ``status``
     - out
     - 4
     - Training status (section 6.4)

6.2 Register map
----------------

The registers are 16 bits wide. Writes take effect on the rising edge of
``clk_logic`` that samples ``reg_write``. Unused addresses and unused bits
read 0. Trim fields use the slicer's sign-and-magnitude format. Time-outs
count in units of 16 words. Counters are 32 bits, saturate, and are read
from a snapshot that a write of ``capture`` to COMMAND takes of all of them
at once.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - rw
     - 0x0001
     - bit 0 ``train`` (training runs while set; clearing it returns to
       reset with the codes held), bit 1 ``hold`` (the sequencer and its
       time-out stop, the blocks of the state keep running), bit 2
       ``idle``, bit 3 ``skip_check``, bit 4 ``adapt_mission`` (LMS keeps
       running in mission), bit 5 ``cdr_freeze``, bit 6 ``lms_freeze``
   * - 0x01
     - COMMAND
     - w
     - 0x0000
     - bit 0 clears every counter, bit 1 captures every counter, the phase
       and the integral; reads 0
   * - 0x02
     - OVERRIDE
     - rw
     - 0x0000
     - One bit a code: 0 ``pi_d``, 1 ``pi_x``, 2 ``tap``, 3 ``trim_d0``,
       4 ``trim_d1``, 5 ``trim_e0``, 6 ``trim_e1``, 7 ``trim_x0``,
       8 ``trim_x1``, 9 ``cal``, 10 ``pd``. A set bit drives the output from
       the FORCE registers and loads the forced value into the block that
       owns the code, so adaptation continues from it when the bit is
       cleared. A forced ``pi_d`` also stops the loop filter.
   * - 0x03
     - FORCE_PI
     - rw
     - 0x0000
     - [6:0] ``pi_d``, [14:8] ``pi_x``
   * - 0x04
     - FORCE_TAP
     - rw
     - 0x0000
     - [4:0] ``tap``, bit 8 ``cal``, bit 9 ``pd``
   * - 0x05
     - FORCE_D
     - rw
     - 0x0000
     - [7:0] ``trim_d0``, [15:8] ``trim_d1``
   * - 0x06
     - FORCE_E
     - rw
     - 0x0000
     - [7:0] ``trim_e0``, [15:8] ``trim_e1``
   * - 0x07
     - FORCE_X
     - rw
     - 0x0000
     - [7:0] ``trim_x0``, [15:8] ``trim_x1``
   * - 0x08
     - BOOST
     - rw
     - 0x0050
     - [2:0] ``boost1`` (``BOOST1_RESET``), [6:4] ``boost2``
       (``BOOST2_RESET``)
   * - 0x09
     - KP
     - rw
     - 6939
     - Proportional gain in 2^-20 steps a vote
   * - 0x0A
     - KI
     - rw
     - 1126
     - Integral gain in 2^-32 steps a vote
   * - 0x0B
     - ACQ_SHIFT
     - rw
     - 4
     - [2:0] gain shift at the start of timing lock
   * - 0x0C
     - ACQ_LENGTH
     - rw
     - 3072
     - Words spent at each gain shift
   * - 0x0D
     - DITHER
     - rw
     - 13
     - [4:0] dither depth D in steps
   * - 0x0E
     - SEPARATION
     - rw
     - 32
     - [6:0] separation of ``pi_x`` from ``pi_d``. A write moves ``pi_x``;
       eye centring moves ``pi_d``. Reads the live value.
   * - 0x0F
     - DWELL
     - rw
     - 32
     - Words discarded after every trim, tap or separation change
   * - 0x10
     - CAL_WINDOW
     - rw
     - 64
     - Words counted in each offset-search window
   * - 0x11
     - LMS_WINDOW
     - rw
     - 64
     - Words accumulated in each LMS window
   * - 0x12
     - LMS_SETTLE
     - rw
     - 0x0210
     - [7:0] windows in a settling block (16), [15:8] largest net movement
       of each code in a quiet block (2)
   * - 0x13
     - LOCK_WINDOW
     - rw
     - 4
     - [7:0] dither periods in a lock window
   * - 0x14
     - SCAN_LEVEL
     - rw
     - 8
     - [3:0] scan level in sixteenths of the way from each error slicer's
       calibrated code to its dlev
   * - 0x15
     - SCAN_SPAN
     - rw
     - 24
     - [5:0] steps scanned on each side of the separation
   * - 0x16
     - SCAN_WINDOW
     - rw
     - 64
     - Words counted at each scan phase
   * - 0x17
     - SCAN_LIMIT
     - rw
     - 0
     - Largest count of d = 1 bits below the scan level at an open phase
   * - 0x18
     - CHECK_LENGTH
     - rw
     - 1024
     - Error-free words the check needs
   * - 0x19
     - PRBS_MODE
     - rw
     - 0x0000
     - bit 0 PRBS31 (PRBS7 when clear), bit 1 inverted pattern
   * - 0x1A
     - TIMEOUT_CAL
     - rw
     - 1024
     - Time-out of offset calibration
   * - 0x1B
     - TIMEOUT_LOCK
     - rw
     - 4096
     - Time-out of timing lock
   * - 0x1C
     - TIMEOUT_ADAPT
     - rw
     - 2048
     - Time-out of equalisation
   * - 0x1D
     - TIMEOUT_CENTRE
     - rw
     - 1024
     - Time-out of eye centring
   * - 0x1E
     - TIMEOUT_CHECK
     - rw
     - 256
     - Time-out of the check
   * - 0x1F
     - TIMEOUT_WAKE
     - rw
     - 64
     - Time-out of wake
   * - 0x20
     - STATUS
     - r
     - 0x0000
     - [3:0] status, [7:4] state, bit 8 PRBS lock, [15:10] end-of-range
       flags of the offset search (d0, d1, e0, e1, x0, x1 from bit 10)
   * - 0x21
     - FLAGS
     - r
     - 0x0000
     - bit 0 calibration done, bit 1 equalisation settled, [3:2] dlev
       end-of-range flags (e0, e1), bit 4 no open eye phase, [10:8] live
       gain shift
   * - 0x22
     - CODE_PI
     - r
     - 0x1300
     - [6:0] ``pi_d``, [14:8] ``pi_x`` as driven
   * - 0x23
     - CODE_TAP
     - r
     - 0x0000
     - [4:0] ``tap``, bit 8 ``cal``, bit 9 ``pd`` as driven
   * - 0x24
     - CODE_D
     - r
     - 0x0000
     - [7:0] ``trim_d0``, [15:8] ``trim_d1`` as driven
   * - 0x25
     - CODE_E
     - r
     - 0x0000
     - [7:0] ``trim_e0``, [15:8] ``trim_e1`` as driven
   * - 0x26
     - CODE_X
     - r
     - 0x0000
     - [7:0] ``trim_x0``, [15:8] ``trim_x1`` as driven
   * - 0x27
     - DLEV
     - r
     - 0x0000
     - [7:0] dlev of e0, [15:8] dlev of e1, the adapted levels (they differ
       from CODE_E while the eye is scanned)
   * - 0x28
     - EYE
     - r
     - 0x0000
     - [6:0] separation at the first open phase of the longest open run,
       [14:8] separation at its last
   * - 0x2A, 0x2B
     - WORDS
     - r
     - 0
     - Words since the counters were cleared (low, high half)
   * - 0x2C, 0x2D
     - BITS
     - r
     - 0
     - Bits compared by the locked PRBS checker
   * - 0x2E, 0x2F
     - ERRORS
     - r
     - 0
     - Bit errors found by the locked PRBS checker
   * - 0x30, 0x31
     - EARLY
     - r
     - 0
     - Early votes of the timing loop
   * - 0x32, 0x33
     - LATE
     - r
     - 0
     - Late votes of the timing loop
   * - 0x34
     - PHASE
     - r
     - 0x0000
     - Phase accumulator, 7 integer and 9 fraction bits
   * - 0x35 to 0x37
     - INTEGRAL
     - r
     - 0
     - Integral path in 2^-32 steps a word, bits [15:0], [31:16] and
       [33:32] sign-extended

6.3 Training sequence
---------------------

Training runs while CONTROL ``train`` is set, in the order of the table
below. Set ``train`` only once the AC-coupled input has settled (section 1). Each training state has a time-out of 16 times its TIMEOUT register
in words; a time-out or a failure of the state moves the sequencer to
``failed`` (state 9) with the status code of section 6.4, where the codes are
held, ``cal`` is released and the timing loop is stopped. Clearing
``train`` returns the sequencer to reset from any state, and setting it
again restarts training from calibration.

Each block starts on the clock edge that enters its state, so its done and
range flags are clear in the state's first word, and it steps only on edges
that leave the sequencer in its own state, so it stops with its codes held
when the state is left. A retrain after mission, after a failure or after a
time-out therefore runs every state in full. The trims move only in
calibrate, the separation only in centre, the tap and dlev only in adapt
(and in mission with ``adapt_mission``), and ``pi_d`` only from lock to
wake. In reset and failed no code moves, apart from the dither offset of
``pi_x``.

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - What runs
     - Leaves when
   * - 0
     - reset
     - nothing; codes hold
     - ``train`` is set
   * - 1
     - calibrate
     - ``cal`` asserted, offset search of all six slicers (section 6.5);
       the tap is cleared to 0
     - every slicer has stopped; a range flag fails with status 2
   * - 2
     - lock
     - timing loop with the acquisition gains (section 6.7), tap at 0,
       error slicers at their calibrated codes
     - the gain shift has reached 0 and a lock window passes the lock rule
   * - 3
     - adapt
     - timing loop and LMS (section 6.6), dlev starting from the calibrated
       codes
     - LMS has settled; a dlev range flag fails with status 6
   * - 4
     - centre
     - timing loop and the eye scan (section 6.8)
     - the separation is centred; no open phase fails with status 8
   * - 5
     - check
     - timing loop and PRBS checker
     - CHECK_LENGTH consecutive words without an error while locked
       (skipped when ``skip_check`` is set)
   * - 6
     - mission
     - timing loop; LMS when ``adapt_mission`` is set
     - ``idle`` is set
   * - 7
     - idle
     - ``pd`` asserted; every trained code holds, and the timing loop
       advances its phase by the held integral alone (section 6.7)
     - ``idle`` is cleared
   * - 8
     - wake
     - timing loop at the design gains from its held phase
     - after DWELL words, a lock window passes the lock rule
   * - 9
     - failed
     - nothing; codes hold
     - ``train`` is cleared

The lock rule counts the early and late votes over LOCK_WINDOW whole
dither periods. The window passes when the votes number at least one a word
and \|early − late\| is at most a quarter of their sum, which holds for an
edge-clock error within about 3.4 steps at D = 13.

Note that equalisation runs before eye centring, so the trained dlev
belongs to the eye opening at the data clock's place before centring.
Setting ``adapt_mission`` lets both levels and the tap follow the centred
eye in mission.

6.4 Status codes
----------------

The status output and STATUS[3:0] take the values below.

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - training running, or not started
   * - 1
     - trained: mission, idle or wake
   * - 2
     - a slicer reached the end of its trim range in offset calibration
   * - 3
     - offset calibration timed out
   * - 4
     - timing lock timed out
   * - 5
     - equalisation timed out
   * - 6
     - an error slicer's dlev reached the end of its trim range
   * - 7
     - eye centring timed out
   * - 8
     - eye centring found no open phase
   * - 9
     - the check timed out
   * - 10
     - wake timed out

6.5 Offset search
-----------------

The search runs with ``cal`` asserted and starts every trim code at 0. Each
slicer is counted from its own bits of the 16-bit words: d0 from the even
data bits, d1 from the odd data bits, e0 and e1 from the even and odd error
bits, x0 and x1 from the even and odd edge bits, 8 bits a slicer a word. All
six slicers share one schedule of rounds. A round discards DWELL words and
then counts each slicer's ones over the next CAL_WINDOW words, so a window
holds 8 × CAL_WINDOW decisions a slicer. The first round starts when
calibration starts.

At the end of each round, every slicer that has not stopped is decided as
follows, with N its ones, H = 4 × CAL_WINDOW and the deviation \|N − H\|:

1. A deviation of at most CAL_WINDOW/2 (rounded down) is balanced. The
   slicer stops at its code.
2. Otherwise the wanted step is +1 code when N > H (too many ones, so the
   threshold rises) and −1 code when N < H.
3. If the slicer has stepped before and the wanted step is opposite to its
   last step, its threshold has crossed its offset. The slicer stops. It
   steps back one code to the code of the previous window when that
   window's deviation was strictly smaller, and otherwise keeps its code.
4. Otherwise, a slicer at +127 wanting +1 or at −127 wanting −1 stops and
   sets its range flag.
5. Otherwise the code moves one step as wanted, and the step and the
   deviation are kept for the next round.

A new round follows every decision, and calibration ends after the dwell of
the round in which the last slicer stopped. A trim code changes on the clock
edge that ends the decision and reaches the trim output one word later. A
slicer whose OVERRIDE bit is set takes its forced code and counts as
stopped. Every trim returns to 0 in calibration's first word, so a retrain
searches from code 0 as the first training does.

6.6 Equalisation
----------------

Equalisation is sign-sign LMS on the bits with d_k = +1 only, because the
error slicer's threshold is +dlev. With s_k = +1 when the error bit of data
bit k is 1 and −1 when it is 0, and d_(k−1) = ±1 the data bit before (bit 15
of the previous word for k = 0), each window accumulates over LMS_WINDOW
words:

* S_e0 = Σ s_k over the even bits with d_k = 1, for dlev of e0,
* S_e1 = Σ s_k over the odd bits with d_k = 1, for dlev of e1,
* S_h = Σ s_k · d_(k−1) over all bits with d_k = 1, for the tap.

At the end of a window each code moves one step by the sign of its sum and
does not move when the sum is 0. A positive S_e raises dlev by one code, and
a positive S_h raises the tap by one code, which is taken to cancel one more
step of a positive first post-cursor. The tap stops at 0 and 31. A dlev that
would pass +127 or −127 stays and sets its range flag. After a window in
which any code moved, the next window starts after DWELL words, otherwise
at once. dlev is each error slicer's own trim code, loaded from its
calibrated code when calibration ends.

The windows are grouped in blocks of N = LMS_SETTLE[7:0] windows (one window
when the field is 0). A block is quiet when the net movement of each of the
three codes over its N windows is at most LMS_SETTLE[15:8] codes. The last
window of a quiet block does not step. Each code is set instead to its mean
over the block, taken at the codes with which the N windows were counted and
rounded to the nearest code, halves up, and equalisation has settled.
Sign-sign LMS never stops, and near its fixed point each code dithers over
two or three neighbouring codes. The mean puts the settled code at the
middle of that dither rather than wherever the dither stood when the block
ended, and a code that alternates between two neighbours settles on the
upper one. The mean is loaded 17 words after the block's last window, and
the next window follows after DWELL words when a code moved. With
``adapt_mission`` set, every quiet block in mission ends the same way.

The settled tap is the fixed point of the rule at the ones level. Where the
summer compresses the ones, that point can lie below the tap that leaves the
least h1 at the data threshold, a bias that belongs to the summer and the
front-end gain.

6.7 Timing loop
---------------

Each of the 16 edges of a word votes when the data bits on either side
differ (edge bit k lies between data bits k and k+1, and edge 15 of the
previous word closes the word). An edge sample equal to the earlier data bit
is an early vote, which moves the phase later (a higher code); one equal to
the later bit is a late vote. With v the early votes less the late votes of
a word, the filter is

* integral ← integral + KI · 4^shift · v,
* phase ← phase + KP · 2^shift · v + integral of the word before,

in which the integral and each word's phase step are held within ±1 step.
The phase accumulator has 7 integer and 32 fraction bits and wraps at 128
steps. ``pi_d`` moves at most one step a word toward the accumulator's
integer part, the short way round. ``pi_x`` is ``pi_d`` plus the separation
plus the dither offset. The dither is a triangle from −D to +D that moves
one step a word and holds one extra word at each end, so its period is
2(2D + 1) words and every offset is visited equally often. The detector
slope is then 2/(2D + 1) votes a step for each transition, and A·K is
2·N_t/(2D + 1) = 0.597 votes a step with N_t = 8.06 transitions a word of
PRBS7.

KP and KI come from the exponential design equations of "Effects of
Transmitter Symbol Clock Jitter Upon Ground Receiver Performance",
section II.B, with ζ = 5 and B_L·T = 0.001, printed by
``scripts/loop_budget.py``. Timing lock starts at the gain shift ACQ_SHIFT
and lowers it by one every ACQ_LENGTH words to 0, the design gains, which
keeps ζ while the bandwidth is raised by 2^shift.

In idle the phase accumulator still advances by the held integral every
word, so ``pi_d`` keeps following the frequency offset the loop has learnt
(0.307 steps a word at 300 ppm). The votes of idle words are dropped and
the integral is held, because the gated slicers hold their last decisions
while the deserialiser keeps loading data words against a frozen edge word.
``pi_d`` moves in idle only in the direction of the integral. On wake the
loop runs at the design gains from the phase and integral it held.

6.8 Eye centring
----------------

Eye centring moves the data clock across its own eye while the timing loop
keeps the edge clock on the transitions. A step of the separation moves
``pi_d`` and the phase accumulator one step the other way in the same
word, so ``pi_x`` does not move. The scan runs as follows:

1. Each error slicer is set to its scan code, c + (d − c) · SCAN_LEVEL/16
   with c its calibrated code and d its dlev, the product rounded toward c.
   The level is taken from c rather than from code 0 because d also carries
   the slicer's own offset. c is the code held when timing lock begins, so a
   trim forced later does not move it. The fraction is exact in code, and in
   threshold it follows the curvature of the trim table between c and d.
   The scan waits DWELL words.
2. The separation steps down SCAN_SPAN steps, one a word.
3. At each of the 2·SCAN_SPAN + 1 phases, from the lowest separation up,
   the scan waits DWELL words and counts over SCAN_WINDOW words the d = 1
   bits whose error bit is 0 (below the scan level), even and odd together.
   A phase with at most SCAN_LIMIT such bits is open. The separation then
   steps up by one.
4. The centre is the midpoint of the longest run of consecutive open
   phases, the first and last open phase of the run averaged and rounded
   down; of equal runs the first found is taken. With no open phase,
   training fails with status 8.
5. The separation steps down to the centre, one step a word, the error
   slicers return to dlev, and the scan ends after DWELL words.

The aim is the midpoint of the eye width at half the peak opening. Where
the rule lands against that centre is measured on the model and the lane.

6.9 PRBS checker
----------------

The checker runs PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), optionally
inverted, on 16 bits a word. Unlocked, every bit is predicted from the
received bits before it. Four words in a row without a mismatch, on a
history that is not all zero, lock the checker, which then runs the pattern
on from its own predictions so that a single bit error counts once. Four
words in a row with four or more errors unlock it. The bit and error
counters count only while locked and outside calibration and idle.

6.10 Reset
----------

``rst`` sets a two-flop synchroniser at once, and its output resets every
flip-flop of the logic asynchronously, because the deserialiser holds
``clk_logic`` still while ``rst`` is high. The reset is released on the
second rising edge of ``clk_logic`` after ``rst`` falls. At reset every
code takes the value of the register map, ``pi_d`` is 0 and ``pi_x`` is
19 (the separation less D, the first dither offset).

7. Real-number model
====================

The model (``model/``) is SystemVerilog real-number code, one module a
block, run in Verilator with ``rx_logic`` closing every loop. Its parameters
are characterised from the transistor blocks at the bench's own corner by
``rajolo/characterise.py`` and written into the run folder as
``params.txt``. The parts and their characterisation are listed below.

.. list-table::
   :header-rows: 1

   * - Module
     - Equation
     - Characterised from
   * - ``channel_model``
     - summer input = sum of pulse responses of the bits sent, at the
       transmitter's jittered launch instants, plus pad noise
     - pulse response at the summer inputs through channel, pads, AC
       coupling, rx_term and both CTLE stages at the boost reset values
   * - ``dfe_summer_model``
     - output = DC curve(input) + tap shift (balanced and steered h1, by
       the previous data decision), delayed by the summer delay; the level
       at the sampling instant is that output times the kick gain
     - DC transfer curve over the whole input range, delay, h1 against tap
       code with the main pair balanced and fully steered, and the kick
       gain (``slicer_kick_gain``): the summer's differential output at the
       data slicers' sampling instant against its level at the clock
       crossing, with both slicers of the summer clocked
       (``benches/char/kick.cir``)
   * - ``strongarm_model``
     - decides 1 when the input at its instant exceeds the trim table's
       threshold plus offset and noise; the threshold follows a code change
       as a first-order lag
     - threshold against trim code for both signs, clocked by clk_buf at
       its lane loads, ladder settling time constant, aperture
   * - ``phase_interp_model``
     - sampling instant = table(code), for each phase
     - code to sampling instant for all 128 codes and both phases, through
       clk_buf at its lane loads, on the time origin of the pulse responses
   * - ``deser_model``
     - words of 8 decisions, a fixed latency in words
     - word latency and the launch window of the codes

The slicers' common-mode kick at their clock edge pulls the summer output
in by the same factor for every bit by the sampling instant (0.83 at tt,
0.87 at ss and 0.83 at ff in the case sets of ``tests/cases/model``). The
trim tables were found by moving the level ahead of the kick, so the model's
slicers decide on that level, and the kick gain scales only the levels that
the model reports at the instant (``model_eye_mv`` and its even and odd
parts). The eye ahead of the kick is printed as ``model_eye_ahead_mv``.

The transmitter carries sinusoidal jitter with seeded 1 ps rms random
jitter and 2 mV rms noise at the pad. The slicer noise is a stated figure
(1 mV rms). While ``pd`` is high each model slicer holds its last decision,
the data words keep loading those held bits, and the edge and error words
keep their last value, as the gated transistor slicers and the stopped edge
interpolator do. The BER of the tolerance run is an estimate after section III.A
of "Effects of Transmitter Symbol Clock Jitter Upon Ground Receiver
Performance", from the noise and the timing error over the run, and is
floored at 1e-99.

8. Performance
==============

The figures below come from the lane bench (schematic, with the model's eye
beside it) and the model bench at each corner, in the CI run of commit
b3c5b56 on a clean clone (every figure of the table the same as in the CI
run of 3877e0a). Every eye is read at the sampling
instant, the crossing of the slicer's clock pins plus its characterised aperture, where
the model samples. 572 PRBS7 bits a corner show that the lane carries data
on the codes that ``rx_logic`` trained on the model; they prove no low
error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - PRBS7 bit errors in 572 bits, schematic
     - 0
     - 0
     - 0
     - 0
   * - Summer eye height at the sampling instant, schematic (mVppd)
     - 202.9
     - 146.1
     - 197.4
     - at least 50
   * - Summer eye height at the sampling instant, model (mVppd)
     - 207.0
     - 153.0
     - 208.6
     - within 20 % of the schematic
   * - Sampling instant from the eye centre, schematic (steps)
     - 1.81
     - 0.23
     - 0.90
     - at most 2
   * - Energy per bit, schematic (pJ)
     - 0.208
     - 0.157
     - 0.279
     - at most 1.4 at tt
   * - Jitter transfer against H, model (dB)
     - 0.12
     - 0.40
     - 0.22
     - at most 1.5
   * - Jitter peaking, model (dB)
     - 0.08
     - -0.31
     - -0.11
     - at most 0.25
   * - Tolerance at 0.2 UI and 473 kHz, BER estimate, model
     - 1e-99
     - 8e-87
     - 1e-99
     - at most 1e-12
   * - Largest SJ at 473 kHz with the estimate at or below 1e-12, model (UI)
     - 0.425
     - 0.413
     - 0.400
     - at least 0.2
   * - Trained DFE tap, model (codes)
     - 8
     - 9
     - 8
     - at least 6

The tolerance estimate assumes 1 ps rms random jitter, 2 mV rms pad noise
and 1 mV rms slicer noise. Its floor is 1e-99. The largest tolerated
amplitude is found by bisection to 0.01 UI with the same assumptions and run
length, and a run with a decision error or slip counts as failing. The worst
bit at 0.2 UI sits 23.0, 19.1 and 21.5 noise sigmas from its threshold at
tt, ss and ff.

8.1 Channel, training, eyes, jitter transfer and tolerance
----------------------------------------------------------

The bench channel is the project's own coupled RLGC model of a board
trace with skin and dielectric loss, 15 dB at 6 GHz including both pads
(``make channel``, ``scripts/channel_gen.py``). Its loss is plotted below.

.. image:: channel_loss.png

The training trace below is the model bench's at tt in the CI run of
commit df87570: ``pi_d``, the separation, the tap and the sequencer's
state above, and the six slicer trims below, from reset to mission.

.. image:: training_tt.png

The eyes below are the lane bench's own plots of segment 0 at tt, ss and
ff in the CI run of commit df87570 (schematic, the summer output at the
sampling instant, with the margin scan beside each eye). The lane figures
of that run are the same as those of the table above.

.. image:: eye_tt.png

.. image:: eye_ss.png

.. image:: eye_ff.png

The jitter transfer below is the model bench's plot at tt in the same run,
against the analog second-order H(j2πF) of the loop.

.. image:: jitter_transfer_tt.png

The tolerance curve below gives the largest sinusoidal jitter with the BER
estimate at or below 1e-12 at seven tones, found by bisection to 0.02 UI
(``make jtol-curve``, ``scripts/jtol_curve.py``, by hand on the tt
parameters and model binary of the CI run of df87570, 101 CPU s). Each
run has the tolerance run's length, seed and noise (1 ps rms random
jitter, 2 mV rms pad noise, 1 mV rms slicer noise). At 473 kHz it gives
0.425 UI, the bench's own margin. Below the loop's bandwidth the tolerance
rises as the loop tracks, and above it the curve flattens at 0.34 UI, the
eye's own timing margin.

.. image:: jitter_tolerance_tt.png

The table below lists the tolerance curve at tt (model).

.. list-table::
   :header-rows: 1

   * - Tone (kHz)
     - 47.3
     - 102
     - 220
     - 473
     - 1,020
     - 2,200
     - 4,730
   * - Tolerated amplitude (UI peak)
     - 2.31
     - 1.16
     - 0.63
     - 0.43
     - 0.36
     - 0.34
     - 0.34

8.2 Energy per bit by block
---------------------------

The lane bench splits the supply current by block group, each group on its
own supply pin of ``rx_lane.sp``, averaged over the compared bits. The
table below gives the energy per bit at 12 Gb/s in the CI run of commit
df87570 (schematic), with the architecture's budget at typical beside it
and the logic's share from the flow's power report (layout, section 12).

.. list-table::
   :header-rows: 1

   * - Group
     - Blocks
     - tt (pJ/bit)
     - ss (pJ/bit)
     - ff (pJ/bit)
     - Budget at typical (pJ/bit)
   * - fe
     - rx_term, both CTLE stages
     - 0.098
     - 0.068
     - 0.138
     - 0.138
   * - dfe
     - both summers
     - 0.021
     - 0.015
     - 0.031
     - 0.117
   * - sl
     - six slicers
     - 0.010
     - 0.009
     - 0.012
     - 0.042
   * - pi
     - both interpolators
     - 0.067
     - 0.055
     - 0.084
     - 0.250 (with ck)
   * - ck
     - both clock buffers
     - 0.006
     - 0.006
     - 0.008
     -
   * - ds
     - deserialiser
     - 0.004
     - 0.004
     - 0.005
     - 0.083
   * - clock input
     - bench I/Q clocks into the interpolators
     - 0.001
     - 0.001
     - 0.001
     -
   * - analog total
     - the locked energy row's figure
     - 0.208
     - 0.157
     - 0.279
     - 0.633, limit 1.4 at tt
   * - logic
     - ``rx_logic`` at 750 MHz, default activity, layout
     - 
     - 1.73 (slow library)
     - 2.68 (fast library)
     -

The analog blocks take a third of their budget. The logic's figure is a
vectorless estimate at the library corners, with no typical corner in the
flow, and it is larger than the whole analog slice: with it counted the
slice would exceed 1.4 pJ/bit (``signoff/pending``, ``logic_power``).

9. Offset calibration
=====================

Each slicer's offset is trimmed by ``offset_cal`` with ``cal`` asserted, so
the front end's input is isolated and the slicers see the offset of the
whole chain in front of them. The offset bench (``benches/offset.py``)
builds that chain with every differential pair mismatched: rx_term, both
CTLE stages, the even and odd summers, and the six slicers (data, error
and edge) on the clocks of ``clk_buf`` at their lane loads, with the lane's
wire capacitors on the nets between blocks. Each device of the CTLE input
and tail pairs, the summers' main and tap pairs and the slicers' input,
latch and trim pairs takes a threshold shift from a normal draw of
vt_sigma/√2 (7.07 mV at vt_sigma = 10 mV), so each pair's difference has a
sigma of 10 mV. The draws come from seed 20251 and are the same at every
corner; the CTLE tail pairs draw after every other device, so the earlier
draws keep their values. 17 chains give 102 slicers.

Each slicer's threshold is found by bisection on its own decisions, with a
test voltage in series with its two inputs, in one transient of ngspice's
shared library that stops at every read. A data or error slicer has two
thresholds, one for each decision of the opposite data slicer, and its
residual is the worse of the two, because every decision sees the
threshold of the opposite slicer's last decision. The trim search is
``offset_cal`` itself (Icarus), run on each slicer's decisions against trim
code, which come from thresholds measured at code 0 and at the codes the
search reaches, with the characterised trim table between them. The
thresholds at the final codes are measured again on the transistors, and
the residual that is judged comes from them. The search sees no noise, and
the trim ladder's settling within the dwell is not simulated: the ladder is
taken to its settled levels at each code change.

For each chain the bench also reads the CTLE output offset with ``cal``
asserted and sweeps both of the chain's mismatched summers at tap code 0,
to find the summer's incremental gain at the ones level (the main cursor
plus every other cursor of the characterised pulse at the summer input,
above and below the chain's CTLE offset) against its gain at zero.

The bench runs in the sign-off configuration at tt, ss and ff, one worker a
corner (``make offset-tt``, ``-ss`` and ``-ff`` run it by hand). The figures
below come from the CI run of commit 3877e0a (schematic, 102 slicers a
corner, run folders ``build/signoff/rajolo/spec/offset/<corner>``).

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss
     - ff
     - Limit
   * - Slicers judged (``sch_samples``)
     - 102
     - 102
     - 102
     - at least 100
   * - Worst offset before trim (``sch_raw_mv``, mV)
     - 95.5
     - 104.3
     - 107.8
     - reported only
   * - Sigma of the offsets before trim (mV)
     - 34.2
     - 30.0
     - 39.4
     -
   * - Worst residual after trim, worse of the two thresholds (``sch_trimmed_mv``, mV)
     - 4.49
     - 3.34
     - 5.69
     - at most 10
   * - Worst residual, data / error / edge slicers (mV)
     - 4.49 / 4.24 / 3.09
     - 3.34 / 3.20 / 2.45
     - 4.55 / 5.69 / 3.04
     -
   * - Largest split between a slicer's two thresholds (``sch_tap_kick_mv``, mV)
     - 1.77
     - 1.53
     - 1.91
     -
   * - Trim reach (mV)
     - ±502.5
     - ±436.7
     - ±563.9
     - ±250 (architecture budget)
   * - First trim step and largest step (mV)
     - 2.66, 4.69
     - 2.32, 3.93
     - 3.10, 5.34
     - at most 2.5 (architecture budget)
   * - Ones level at the slicer (mV)
     - 337.0
     - 279.5
     - 386.8
     -
   * - Error slicers' margin: trim reach against the ones level plus the worst offset (``sch_error_margin_mv``, mV)
     - 66.9
     - 52.2
     - 68.8
     - positive (R9)
   * - Largest trim code reached, slicers at the range end
     - 46, 0
     - 56, 0
     - 41, 0
     -
   * - CTLE output offset with ``cal`` asserted, largest (mV)
     - 27.8
     - 22.3
     - 31.5
     -
   * - Summer gain at the ones against its gain at zero, lowest chain (%)
     - 58.3
     - 65.2
     - 59.5
     - at least 70 (L1)
   * - Chains with the summer's gain at the ones below 70 %
     - 8 of 17
     - 2 of 17
     - 6 of 17
     -
   * - Chains still moving after their third round (judged where measured)
     - 0
     - 1
     - 2
     -
   * - CPU seconds
     - 815
     - 750
     - 856
     - 1,200 (architecture budget)

The residual meets the 10 mV limit at every corner, with the worst at ff,
where the trim step is largest. Before the summer's dummy tap pair, a data
or error slicer's two thresholds lay up to 16.3 mV apart and the worst
residual was 10.3 mV at tt (mean of the two thresholds, bench of commit
6b85be2); with it they lie at most 1.91 mV apart. A chain still moving
after its third round is judged at the codes it reached, measured on the
transistors (``doc/failures.rst`` 10.11); its residual is within the limit
above. The summer's gain at the ones falls below 70 % of its gain at zero
in 8, 2 and 6 of the 17 chains at tt, ss and ff: slicer trim cancels the
offset at the slicer, not the shift of the summer's transfer curve, and
the linear range leaves only about 18 mV beyond the ones at tt
(``doc/failures.rst`` 10.17, ``signoff/pending``). The first trim step is
above the architecture's first-cut target of 2.5 mV at tt and ff, and the
largest step at every corner. The error slicers keep 52.2 mV or more of
trim beyond the ones level plus the worst offset before trim.

10. Wire-load study
===================

Nothing analog is drawn on ASAP7, so the wire loads of the DFE summer and
its slicers stand in for layout. Every internal net of ``dfe_summer`` and
``strongarm`` carries a wire capacitor of 0.15 fF times ``wscale_dfe``, and
the lane deck puts the same capacitor on every net between blocks, times
``wscale_dfe`` on the summer outputs and the tap lines. The DFE loop deck
(``benches/dfe_loop.cir``) also puts 1 fF times ``wscale_dfe`` on the
summer outputs and the tap lines. The study doubles all of them
(``wscale_dfe = 2``) at ss.

The table below sets the figures side by side. The lane figures come from
the lane bench at ss and at ss with ``wscale_dfe = 2`` in the CI run of
commit 3877e0a (schematic, 572 PRBS7 bits each, every eye at the sampling
instant; the same figures as in the CI run of ef059de); the DFE loop is the
lane's own loop deck. ``scripts/wire_study.py`` prints these figures and
draws the plot from the two run folders. The offsets come from the offset
bench of commit cec7051 run by hand at ss and at ss with ``wscale_dfe = 2``
(``make offset-ss`` and ``make offset-wire2x``, run folders
``build/work/offset/ss`` and ``ss_w2``, schematic, 102 slicers each, seed
20251, ``doc/failures.rst`` 10.24), the same bench at both loads; the CI
run's ss figures, from the bench with its fifth CPU attempt, are in
section 7.

.. list-table::
   :header-rows: 1

   * - Figure (ss, schematic)
     - 1x wires
     - 2x wires
     - Limit
   * - PRBS7 bit errors in 572 bits
     - 0
     - 0
     - 0
   * - Summer eye height at the sampling instant (mVppd)
     - 146.1
     - 145.8
     - at least 50 (35 with 2x wires)
   * - Summer eye at the slicer clock pins' crossing (mVppd)
     - 166.4
     - 164.1
     -
   * - Eye at the CTLE output, same instants (mVppd)
     - 97.4
     - 96.0
     -
   * - DFE loop (ps)
     - 37.4
     - 46.2
     - at most 70
   * - Sampling instant from the eye centre (steps)
     - 0.23
     - 0.87
     - at most 2
   * - Worst slicer offset before trim (mV)
     - 104.3
     - 101.9
     - reported only
   * - Worst residual after trim (mV)
     - 3.75
     - 3.31
     - at most 10
   * - Error slicers' margin over the ones level plus the worst offset (mV)
     - 52.2
     - 51.5
     - positive
   * - Summer gain at the ones against its gain at zero, lowest chain (%)
     - 65.2
     - 65.2
     - at least 70 (L1)
   * - Largest trim step (mV)
     - 3.93
     - 3.96
     -

The DFE loop is the figure that moves, by 8.8 ps, because the tap lines and
the summer outputs carry twice the wire while the latch and the tap legs
drive them with the same current. The eye height moves by 0.3 mVppd,
within the run's resolution, because the summer output still settles well
within a UI. The two runs trained slightly different codes (data code 7
against 5, tap 9 against 10), so the eye centres are not compared on the
same phase. The offsets hardly move: the worst offset before trim falls
by 2.4 mV and the worst residual by 0.44 mV, within a trim step, because
the wire capacitors load both sides of each pair alike and mismatch, not
load, sets a static offset; the doubled load slows the latch's
regeneration rather than moving its balance point. The lowest summer gain
at the ones is 65.2 % at both loads.
No row fails with doubled wires, so no circuit was changed for them.

The figure below shows the margin scans of both lane runs (segment 0 of
each, eye height at the summer output against the sampling offset), drawn
from the CI run of commit 3877e0a; drawn from the CI run of ef059de the
file is the same.

.. image:: wire_study.png

11. Idle and wake
=================

Asserting ``pd`` stops the CTLE stages, the summers, the edge interpolator
and every slicer clock. The data interpolator, its buffer's deserialiser
pair, the deserialiser, the termination, the slicers' trim ladders and the
logic keep running, so every code is held and ``clk_logic`` never stops.
On wake only the timing loop relocks, from its held phase.

11.1 Idle on the transistors
----------------------------

The idle bench (``benches/idle.py``, bench ``idle`` of the sign-off
configuration at tt, ss and ff) runs the whole ``rx_lane`` subcircuit on a
quiet line with held codes: 2.2 ns of mission, 3.2 ns of idle and 1.8 ns
of wake at a 1 ps step. The figures below come from the CI run of commit
b3c5b56 (schematic, run folders under ``build/signoff/rajolo/spec/idle/``),
the same as by hand on commit df87570. Power is averaged over 6 whole 6 GHz cycles before
``pd`` rises and the last 12 cycles of idle. The logic is not in the
transistor netlist, so its power is not included here (section 12 gives
it).

The table below gives the power by supply group.

.. list-table::
   :header-rows: 1

   * - Group
     - Blocks
     - Mission tt, ss, ff (mW)
     - Idle tt, ss, ff (µW)
   * - fe
     - rx_term, both CTLE stages
     - 1.173, 0.818, 1.662
     - 31.6, 26.5, 39.1
   * - dfe
     - both summers
     - 0.258, 0.180, 0.372
     - 0.021, 0.289, 0.011
   * - sl
     - six slicers
     - 0.094, 0.085, 0.116
     - 3.1, 3.7, 4.0
   * - pi
     - both interpolators
     - 0.789, 0.654, 1.081
     - 393, 327, 539
   * - ck
     - both clock buffers, slicer enable
     - 0.076, 0.069, 0.093
     - 18.8, 17.5, 23.2
   * - ds
     - deserialiser
     - 0.025, 0.022, 0.031
     - 18.8, 17.2, 22.2
   * - total
     -
     - 2.416, 1.827, 3.354
     - 465, 392, 627

Idle draws 19.3, 21.4 and 18.7 % of mission at tt, ss and ff, against the
34 % that the blocks left on take of the energy budget. The bench clocks
deliver a further 10.8, 10.3 and 12.1 µW into the interpolators in mission
and 7.5, 7.5 and 8.2 µW in idle.

The table below gives what holds through idle (schematic, same runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Slicer clock edges in idle
     - 0
     - 0
     - 0
     - 0
   * - clk_logic cycles in idle, seen and least expected
     - 2, 2
     - 2, 2
     - 2, 2
     - none missing
   * - Codes or decisions changed
     - 0
     - 0
     - 0
     - 0
   * - Edge slicer clock after wake against mission (steps)
     - 0.001
     - 0.008
     - -0.0004
     - within 0.5
   * - Deserialiser clock shift in idle (ps)
     - -1.10
     - -1.19
     - -1.09
     -
   * - Trim level shift at the end of idle (mV)
     - 0.89
     - 0.89
     - 0.93
     -
   * - Trim level recovery after wake, time constant (ns)
     - 4.8
     - 5.9
     - 3.5
     - at most 8
   * - CPU seconds
     - 241
     - 214
     - 244
     -

The trim ladders take their level from the summers' output common mode,
which falls in idle, so the slicers' trim levels move by about 1 mV in the
bench's idle and by up to about 3 mV in a 20 ns idle at tt, and come back
with the ladder's own time constant after wake (``doc/failures.rst``
15.3). The model's wake run does not carry this lag.

11.2 Wake on the model
----------------------

The wake row is judged on the model, with the parameters that move
characterised from the schematic at both ends of the idle's trajectory.
Each corner keeps its process models and its R and C scales, and the
supply and temperature move as listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start
     - End
   * - tt
     - 0.700 V, 25 °C
     - 0.665 V, 65 °C
   * - ss
     - 0.700 V, 60 °C
     - 0.665 V, 100 °C
   * - ff
     - 0.700 V, 0 °C
     - 0.665 V, 40 °C

At each end the bench runs the front end's pulse response on the corner's
time grid, both clock paths at code 0 with the data and edge slicers'
apertures, and the data and edge trim tables, and writes them into
``wake.txt``. An end at the corner's own supply and temperature takes the
corner's runs. The summer's curve, delay and tap, the clock pins, the trim
lag and the kick stay at the corner.

The model trains at the start of the trajectory and runs 1,024 word clocks
in mission. CONTROL is then written with ``idle`` set, and once ``pd`` has
reached the slicers the moving parameters are blended from the start to
the end set in 750 equal steps, one a word clock. The sequencer is in idle
for 753 word clocks (1.0 µs). No code is retrained on wake.

The wake figure counts word clocks from the wake request to the first of
4,096 clean word clocks in a row (65,536 bits). A word clock is clean when
the PRBS checker is locked and counts no error, the model's own check finds
no decision error or slip, and the sequencer is in wake or mission with
the trained status. A wake that never gives such a run counts 4,608. With
no move the count is the pipeline alone, 8 word clocks: one to leave idle,
ceil((2L + 1)/2) for ``pd`` and a deserialiser latency of L = 0.5 word
clocks, two for the gearbox and four for the checker's lock rule.

The figures below are from the model bench by hand on the working tree
before the idle bench's slicer enable landed (run folders
``build/work/wake``). In the CI run of commit b3c5b56 the word clocks at
0 ppm, the clock-path shifts and the ratio of the front-end cursors were the
same, and its CPU seconds are given in the last row; the +300 ppm row and
the threshold shifts were not printed there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Word clocks to error-free after idle, 0 ppm, model
     - 8
     - 8
     - 8
     - at most 512
   * - Word clocks to mission after idle, 0 ppm, model
     - 253
     - 255
     - 252
     -
   * - Word clocks to error-free and to mission at +300 ppm, model
     - 8, 254
     - 8, 253
     - 8, 253
     -
   * - Clock-path shift start to end, data even and edge even (ps), schematic
     - 5.11, 5.18
     - 6.15, 6.37
     - 4.14, 4.24
     -
   * - Front-end main cursor, start and end (mV), schematic
     - 80.1, 71.8
     - 83.6, 74.0
     - 70.4, 63.9
     -
   * - Threshold shift at the trained codes, error slicers e0 and e1 (mV), schematic
     - -9.8, -13.8
     - -6.7, -10.4
     - -13.9, -19.2
     -
   * - Threshold shift at the trained codes, data and edge slicers (mV), schematic
     - 0.6 to 0.9, 0.11
     - 0.9, 0.09
     - 0.9 to 1.2, 0.14
     -
   * - Model bench CPU seconds, of them both ends (CI run of b3c5b56)
     - 344, 73
     - 333, 74
     - 413, 155
     - 1,200

The clock paths move by 4 to 6 ps together, and the edge against the data
clock by 0.07 to 0.22 ps, so the held separation stays at the eye centre
and the loop has almost nothing to relock. The error slicers' thresholds
move most, but they judge only dlev. At +300 ppm the held integral carried
``pi_d`` 234 steps through idle, against 231 for the drift, and the data
were error-free 8 word clocks after wake for idles of up to 6,000 word
clocks (``doc/failures.rst`` 14.2).

12. Logic layout
================

``rx_logic`` goes through the kit's stock OpenROAD flow on asap7 by one
short script (``flow/run.sh`` with ``flow/config.mk`` and
``flow/constraint.sdc``), with the slow and fast library corners in one
session, a 5 % derate on early and late paths and ``clk_logic`` at
750 MHz. The interpolator codes ``pi_d`` and ``pi_x`` must arrive within
half a ``clk_logic`` period of its rising edge and hold until that edge,
because the interpolators latch them while ``ld`` (``clk_logic``) is low
(section 5). The deserialiser's words are timed from the falling edge of
``clk_word``, a quarter period before the ``clk_logic`` edge that captures
them. The register port and the static codes have 30 % of the period on
each side, and ``rst`` asserts asynchronously with no hold check. The flow
maps to LVT cells without the platform's adder map (``doc/failures.rst``
16.1 and 16.2).

The bench ``flow`` runs the flow and reads the routed design's reports.
The table below gives the figures of the bench in the CI run of commit
b3c5b56 (``build/signoff/rajolo/spec/flow/``, layout, with the routed
design's parasitics, eight threads, 4,909 CPU s and 23 minutes of wall
time), the same as by hand on the working tree of commit 7ba76aa on four
threads (5,783 CPU s and 31 minutes).

.. list-table::
   :header-rows: 1

   * - Figure (layout)
     - slow
     - fast
     - Limit
   * - Worst setup slack, 5 % derate (ns)
     - 0.047
     - 0.265
     - at least 0
   * - Worst hold slack, 5 % derate (ns)
     - 0.048
     - 0.019
     - at least 0
   * - Detailed-route violations
     - 0
     -
     - 0
   * - Power at 750 MHz, OpenSTA's default activity (mW)
     - 20.7
     - 32.2
     -

The block holds 23,166 cells, 1,992 of them flip-flops and 1,993 tie
cells for the flip-flops' unused set pins, with 2,880 µm² of cell area
at 54 % utilisation. The power assumes OpenSTA's default activity,
0.1 toggles a ``clk_logic`` period at every input carried through the
logic, and no activity from a simulation of the logic, so it is a
vectorless estimate (``signoff/pending``, ``logic_power``). The figure
below shows the routed block (``make flow-plot``, ``scripts/flow_plot.py``,
from the same run).

.. image:: flow_routed.png

13. Crossed corners
===================

Besides the three locked corners, each block's shortest bench was run
outside CI at four crossings that the specification's ranges allow: ss
models at 0 C, ff models at 100 C and 0.665 V, ss with R and C at 0.85 and
ff with R and C at 1.15 (``doc/corners.rst``, ``make corners-crossed``).
Every bench ran to its end (schematic, blocks of commit ea61cb8, run
folder ``build/work/corners``). The summer left its linear range at the
ones level (56.1 % of its gain at zero with ss models at 0 C and 43.0 % at
ff with R and C at 1.15, against 70 %), the main cursor at the summer
output halved with ss models and R and C at 0.85 (50.7 mV against the
100 mV budget, h1 5.91 tap codes against the floor of 6), and the
interpolator's operating point at code 127 with ld low did not converge
with ss models at 0 C. Nothing failed with ff models at 100 C and
0.665 V. The front end's gain follows R and
temperature through its tail references, and a constant-gm reference is
the mend seen. These cases are listed in ``signoff/pending`` and are not
mended yet.

14. Verification cost
=====================

Every bench prints its CPU seconds, and CI runs them side by side on the
machine's cores. The table below gives each bench's CPU seconds in the CI
run of commit b3c5b56 on a clean clone against the budget of the
architecture. That run took 3,287 s of wall time on 8 cores, 2,107 s of
it for the specification's benches and 1,145 s for the four faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU s
     - Budget (CPU s)
   * - lane
     - 4
     - 5,859
     - 10,000
   * - model, with the wake run
     - 3
     - 1,090
     - 3,600
   * - offset
     - 3
     - 2,147
     - 3,600
   * - logic
     - 1
     - 28
     - 120
   * - idle
     - 3
     - 644
     -
   * - review benches
     - 18
     - 976
     - 1,500
   * - flow
     - 1
     - 4,909 (eight threads)
     - 900
   * - planted faults
     - 8
     - 6,832
     - 4,500

The flow is over its budget by a factor of five (``doc/failures.rst``
16.4), and its fault reruns it, so the faults are over theirs too; the
benches and faults together come to about 22,500 CPU s against the
architecture's 25,000.

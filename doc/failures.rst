======================
Rajolo design failures
======================

Each entry gives what failed, its cause and the fix. Entries are grouped by
block and kept in the order they were met. Every figure is from the
schematic or the model, as each section says. Those of section 1 come
from ``scripts/channel_gen.py`` and the channel tests, those of section 2
from ``benches/frontend/run_frontend.py``, those of section 3 from the lane
bench ``benches/lane.py`` and those of section 4 from ``make review-r4`` and
the short sweeps behind it. Sections 5 to 10 name their own runs.

1. Channel
==========

1.1 Ladder fit
--------------
A ladder with shrunken L and C fitted by non-linear least squares missed the
trace by 0.3 to 5 dB and drove the DC resistance to zero. The fit was made
linear (non-negative least squares) with the series and shunt loss terms
scaled together, so the ladder's impedance stays at Zodd.

Twelve lumped sections were 1 to 2 dB off at 20 GHz. The fit target is now
pre-corrected for the error of lumped sections, which leaves 0.19 dB.

With the DC resistance split between the series and shunt sides the DC loss
was 0.1 dB off. The DC resistance is now in series only and solved exactly.

1.2 Delay lines stall long transients
-------------------------------------
The first stand-in lane run stalled at every multiple of the line delay
(2.97 ns), each stall longer than the last, and a 40 ns run of the channel
alone had not finished after four minutes. ngspice cut the time step at each
breakpoint the ideal lines keep. ``rel=10`` on the three lines removed the
stall: the same 40 ns run takes 7.9 s.

2. Front end
============

2.1 No DC path at boost code 7
------------------------------
The operating point failed to converge with all boost switches on, because
the nodes between the split degeneration capacitors had no DC path. A
100 kohm bleed resistor on each node fixed it.

2.2 Low gain at 6 GHz
---------------------
The first stage gave 1.32 at 6 GHz and tt (4.2 dB against 1.6). The pair ran
at too high a current density and the boost switches were too small. A
100-fin pair at about 4 uA per fin and switches of 16, 32 and 64 fins (from
4, 8 and 16) gave 2.24.

2.3 Bandwidth lost in the cal gates
-----------------------------------
At boost code 0 the bandwidth was 16 GHz, set by 4-fin series gates and the
pair's gate capacitance. Gates of 12 fins and more moved it to 31 GHz.

2.4 Cal residual from leakage at 100 C
--------------------------------------
With ``cal`` asserted the residual at the stage-2 output was 1.4 mV peak at
ss: leakage through the open low-threshold gates, modulated by the pad
signal, reached the pair. A 16-fin regular-threshold PMOS in each series
gate and a 16-fin switch across the two gates cut it to 0.06 mV.

2.5 Bias current
----------------
A 100 uA bias leg was 12 % of the stage current. A 20:1 mirror at 30 uA
replaced it.

2.6 Output capacitor dropped
----------------------------
An 8 fF capacitor per output, meant to pull the peaking down toward 6 GHz,
moved it little and made code 0 droop by up to 1.2 dB at ss. It was removed.

3. Lane bench
=============

3.1 Stand-in clocks
-------------------
In the first closed stand-in run every code launch landed while
``clk_logic`` was low, because ``clk_logic`` never toggled: the stand-in's
toggle flip-flop took its data from ``clk_word`` itself and raced its clock.
It now toggles from its own output. Words were then read while changing,
because the stand-in loaded them on the rising edge of ``clk_word``; it now
loads them on the falling edge, as the deserialiser's interface says.

3.2 Edge check guard
--------------------
Two of 481 edge-word bits disagreed with the CTLE output where it slewed at
20 mV/ps, inside the 2 to 4 ps timing uncertainty of the behavioural
slicer. The guard around each edge instant was set to 5 ps.

3.3 Decks run from a control section
------------------------------------
The project's run check looked for an analysis line that a deck run from a
``.control`` section does not print, so good runs failed. Such decks end with
``rusage time``.

3.4 Code launches timed from a stand-in
---------------------------------------
The first lane run with every block in transistors at tt carried the data
without error, but its launch check failed: the bench timed the edge code's
launches from a first ``clk_logic`` rise that the codes file held, found
with the stand-in deserialiser. The transistor divider starts on another
edge. The bench now finds the first ``clk_logic`` rise at the corner before
the lane run, from the data interpolator at its lane code, its clk_buf and
the deserialiser (``benches/logic_start.cir``), and launches each code a
quarter of a word after it.

3.5 Error level out of the slicer's range
-----------------------------------------
The first code search set the error slicers' level as the pulse response's
main cursor over the trim step, 124 steps. The error threshold seen at the
summer output did not cross the sampled level anywhere in range, so the
probe found nothing and the error words were all one sign. The search now
bisects the trim on the threshold that the probe measures at the summer
output, and the bench fails when that threshold lies outside the range.

3.6 Cost of a lane run
----------------------
The lane has 1,283 BSIM-CMG devices. A 1.5 ns run at tt
(``build/work/cost``, ``rusage all``) took 1,787 time points, 3.4 Newton
iterations a point and 13 ms of device evaluation an iteration: about 4.4 s
a bit on one thread, against an aim of one second a bit. A maximum step of
2.5 ps stopped with 'timestep too small' at the channel output at 3.24 ns,
after 8.5 iterations a point (slower per picosecond than at 1 ps); 4 ps
stopped at the transmitter's first edge. The step stayed at 1 ps and the run was
cut into segments that ran side by side, each with its own settling bits
and its own part of the dither triangle. Section 3.9 records what
replaced this.

3.7 Code search stopped short of the eye centre
-----------------------------------------------
The code search moves the data interpolator code by the eye-centre offset
the lane reports and runs the lane again, up to three passes. At tt the
first pass ran at code 10 (0 errors, eye 566 mVppd, centre 8.8 steps
early) and the second at code 1 (0 errors in the compared bits, eye
600 mVppd, centre 2.9 steps early). A lane pass takes about 40 minutes on
this machine, so the third pass was stopped, and ``codes/tt.toml`` holds
the codes of the second pass. The margin scan (``doc/eye_tt.png``) shows
why the centre keeps moving early: just past the sampling instant the
summer output carries the slicer's own kickback, and later the tap of the
bit just decided, so the scan's right-hand side is lower than the eye the
slicer sees and pulls the centre early. The
eye-centre measure still has this bias; the 2-step gate on
``sch_phase_offset_steps`` stays pending (``review_r7``) until the codes
come from the logic on the model.

3.8 Error words against a static threshold
------------------------------------------
The first whole CI run failed the lane at tt, ss and ss with doubled wire
loads on the error-word check (9 of 425, 3 of 541 and 9 of 548 bits),
while the data carried no error at any corner. Every miss was an error
slicer deciding 1 where the summer output at the sampling instant lay 1
to 14 mV under the threshold that the static probe finds. The error
slicers decide at the top of the eye, where the kickback of the four
slicers on each summer output rides on the waveform, and their threshold
in the lane sits lower than the probe's. Moving the reference instant by
-6 to +10 ps did not clear the misses. The guard on the error words was
set to 20 mV, and the edge words keep 5 mV. On the same runs this leaves
317 to 527 decidable error bits a corner and no miss. A swapped or
mistimed error bit still shows on bits far from the threshold. The cause,
a probe that measures the threshold statically, is not fixed and stays on
the pending list (``error_threshold_probe``).

3.9 Solver settings of the lane
-------------------------------
Every attempt below ran on the tt lane deck of the landed commit (segment 0
of the landed plan, landed blocks, codes of ``codes/tt.toml``) over its first
6 ns or 12 ns, one ngspice thread each, in
``build/work/lanecost/exp/<name>``. CPU seconds are ngspice's user and system
time. Runs that were not side by side met different loads on the machine,
so their CPU figures can differ by 10 % for the same work; iteration and
point counts do not depend on the load and are given beside them.

The 1 ps deck took 7,106 points and 24,941 Newton iterations over 6 ns
(356 CPU s, ``s1p``) and 14,226 points and 50,439 iterations over 12 ns
(618 CPU s, ``r1p``). About 80 % of the time is spent evaluating the 1,283
BSIM-CMG instances (9 to 10 ms an iteration) and 13 % in the sparse
solver.

Maximum step of 2 ps (``s2p``). 4,039 points and 15,590 iterations over
6 ns, 223 CPU s against 356 for ``s1p`` in the same batch. Clock crossings
moved by at most 0.21 ps. Whether 2 ps is safe is taken up below.

Maximum step of 3 ps with the PWL and PULSE sources (``s3p``). Stopped with
'timestep too small' at 52.5 ps, 44 CPU s. The name chp in the message is
not the cause: chp is the first node after the linear channel in ngspice's
node order, and the 100 nF coupling capacitor ties it to padp, so it is the
first node to show any Newton solve in the receiver that diverges. Without
the channel (1 ohm in its place, ``s4p_noch``) the report moved to txp; with
a 1 nF coupling capacitor (diagnostic only, ``s4p_1n``) it moved to 221 ps;
a 10 mohm series resistor in the coupling (``ffd``) changed nothing. Once
one Newton solve fails, every retry down to a step of 1e-24 s fails too. The
likely cause is that a retry starts from the failed iterate: ngspice keeps
it as the last solution, and the OSDI devices take their terminal voltages
from it instead of predicting them from the accepted points. A single
failed solve therefore ends the run, whatever the step.

Gear integration. On the landed deck at 2 ps it changed nothing in cost
(an earlier measurement on this machine, not rerun here). With the
B-source tables at 2 ps it stopped at 4.56 ns after 8.5 iterations a point
(``x4_gear``, 154 CPU s), and backward Euler (``maxord=1``) at 4.00 ns
(``x5_be``, 192 CPU s). Trapezoidal integration stays.

KLU solver (``s2p_klu``). Same points and iterations as ``s2p``; factor
and solve time fell from 13 % of the run to 4 %. Kept for the lane decks
only, because KLU can fail an operating point or a noise analysis.

Breakpoints of the sources. After every corner of a PWL or PULSE source
ngspice takes a first step of a tenth of the last one at first order,
about three extra points a corner, and the four bench clocks alone place a
corner every 21 ps. Logistic edges in B sources (20 ps from 10 % to 90 %)
cut the points from 4,039 to 3,202 with smooth clocks (``s2p_c``) and to
3,018 with a smooth transmitter as well (``s2p_ct``), but moved the data
clock crossings by 0.22 ps on average and cost 4 % more time an iteration
for the transmitter's 150 tanh terms. They were replaced by B sources that
read the same PWL and trapezoid tables as the landed sources through
pwl() of time (the clocks at the time modulo one cycle): the waveform at
every time point is the landed one (within 1 uV in the unit test), and no
breakpoint is set. On the channel alone the output stayed within 0.09 mV
of the PWL source's. With the tables and KLU at 2 ps, 12 ns took 6,012
points and 25,946 iterations (``r2p_bk``, ``x0_2p``, 293 and 297 CPU s),
against 14,226 and 50,439 at 1 ps: 0.51 of the iterations. Kept.

Steps between 2 and 3 ps with the tables. 3 ps (``s3p_ctk``) stopped at
3.81 ns after 10 iterations a point; 2.5 ps (``r2p5_bk``) at 4.82 ns and
2.2 ps (``x1_2p2``) at 4.81 ns, both after 8.5 to 10 iterations a point.
``itl4=100`` changed nothing (``x6_2p2_itl``, the same 18,798 iterations).
1.8 ps (``x3_1p8``) ran with 4.2 iterations a point, 7 % more iterations
than 2 ps. A first suspect was the slicers' regeneration: trapezoidal
integration of a latch with time constant tau gives a singular Newton
matrix at a step of 2 tau (backward Euler at tau, second-order Gear at
1.5 tau), which would fit trapezoidal integration running at 2 ps where
Gear and backward Euler stop, and ff stopping at a smaller step than tt.
Breakpoints at the slicer decisions did not help (below), so the cause is
not known.

The 2 ps step is not safe at tt. The first whole lane run with the tables
at 2 ps (``build/work/lanecost/cost_landed/current``, landed blocks) stopped
at 9.34 ns with 'timestep too small', on a deck that differs from the one
that ran 12 ns (``x0_2p``) only by a 0.3 ps shift of the code launches,
which moves the time grid. The same deck ran 16 ns at 1.75 ps
(``y3_new_1p75``, 37,687 iterations, 390 CPU s). At 1.5 ps, 12 ns took
31,797 iterations (``y2_1p5``, 399 CPU s), 0.63 of the 1 ps deck's. The
lane now starts tt at 1.75 ps, ss at 2 ps and ff at 1.25 ps, and steps down
2, 1.75, 1.5, 1.25 ps and the landed 1 ps when a segment stops.

LTE control of the step. With the default ``chgtol`` (1e-14 C) the charge
tolerance exceeds the whole charge of most nodes, so the step is always the
maximum step. With ``chgtol=1e-17`` and a 3 ps maximum (``y1_3p_chg``) the
step followed the truncation error and ran 12 ns, but with 13,701 points,
3,662 rejected and 49,912 iterations, as many as the 1 ps deck (442 CPU s).
Not taken.

Breakpoints at the slicer clocks. A dummy PWL source with a corner 3 ps
before every rising crossing of ckdp, ckdn, ckxp and ckxn (taken from a
finished run) forces a small first step at each slicer decision. With it
2.5 ps stopped at 4.31 ns (``z1_brk_2p5``, 90 CPU s) and 2.2 ps at
5.31 ns (``z2_brk_2p2``, 100 CPU s), both at about 9 iterations a point as
without it. The slicers' decisions alone do not set the limit; the
Newton count rises everywhere in the run above 2 ps.

Tolerances. ``reltol=2e-3`` saved 2.4 % of the iterations
(``r2p_ctk_rt2``), ``vntol=1e-4`` 2.1 % (``r2p_bk_vn``) and with
``abstol=1e-9`` 2.9 % (``r2p_bk_vnab``). Within the spread of the CPU
figures and not worth the looser solution, so the project's tolerances
stay.

Other corners with the tables at 2 ps. ss ran 12 ns (``c_ss``, 23,961
iterations, 326 CPU s). ff stopped at the transmitter's first corner,
207 ps, with KLU or with the sparse solver (``c_ff``, ``ffa``); with the
transmitter's breakpoints back it passed that point (``ffc``) but stopped
at 3.38 ns (``fff``). The landed sources at 2 ps (with KLU) stopped at ff
at 175 ps (``ffg``), and the tables at 1.8 ps at 3.82 ns (``ffe``), after 8
to 10 iterations a point. The tables ran 6 ns at ff at 1.5 ps (``ffh``,
16,172 iterations, 238 CPU s) and at 1 ps (``ffi``, 22,306 iterations,
306 CPU s). Whole lane runs with the current bench on the landed blocks
and ``codes/tt.toml`` (``build/work/lanecost/corner_ss`` and
``corner_ff``, run side by side) finished without a rerun: ss at 2 ps in
1,047 CPU s over 472 bits (2.22 s a bit, 0 errors, eye 382.7 mVppd, 20
minutes) and ff at 1.25 ps in 1,756 CPU s over 472 bits (3.72 s a bit, 0
errors, eye 434.4 mVppd, 32 minutes), with no edge or error word mismatch
and a drift under 0.5 mV at both.

Segments. One segment walks the whole dither triangle in 448 compared bits
(504 sent, 46.4 ns), which also holds the drift check's two PRBS periods,
so the check stays in the lane deck and no drift deck was made. Channel
flight, settling bits and tail are paid once: 0.098 ns simulated a
compared bit, against 0.108 for the landed plan's two segments of 318 sent
bits and 0.110 for two segments of 296 sent bits without the drift periods.
The single segment takes about two thirds of the wall time of a landed
segment.

Devices that hold static codes. ngspice evaluates every OSDI instance at
every Newton iteration (there is no bypass), about 7.5 us an instance an
iteration in ``r2p_bk``, and none of the devices behind the static codes
(trim switches, boost and tap switches, the data interpolator's code
latches and decoder) has all its terminals still: each sits on a node that
the clocks or the data move. No deck was run without them, because the
lane keeps every block as it is.

Saved vectors. The landed deck kept every node of every point (454 MB of
ngspice at 12 ns, about 1.1 GB for a landed segment); the lane deck now
saves the 58 vectors it reads (217 MB at 12 ns, most of it the circuit).
No measurable CPU change.

Whole lane runs side by side. ``benches/lane_cost.py`` runs the landed
lane bench (from a plain copy of the landed commit) and the current one at
the same time on the same block netlists, both at tt with the landed blocks
and ``codes/tt.toml``.

In ``build/work/lanecost/cost_landed`` the current lane ran its single
segment with the tables at 2 ps and stopped at 9.34 ns (258 CPU s lost);
the landed lane took 3,318 CPU s over 572 bits (5.80 s a bit). The ladder
did not step down because ngspice's non-zero exit was reported before the
log was read; the bench now reads the reason from the log.

In ``build/work/lanecost/cost_final`` the current lane ran at 1.75 ps
without a rerun: 1,145 CPU s over 472 compared bits (2.43 s a bit, 0
errors, eye 598.3 mVppd, drift 0.51 mV, 0 edge and error word mismatches,
21 minutes). The landed lane took 3,074 CPU s over 572 bits (5.37 s a bit,
28 minutes). The ratio is 0.45 against the aim of 0.4, which is not met.
The landed lane ran its last 7 minutes alone, after the current lane had
finished, so it met less load than during the overlap. A second pair
(``build/work/lanecost/cost_final2``) gave 1,202 CPU s over 472 bits
(2.55 s a bit, 22 minutes) against 3,277 CPU s over 572 bits (5.73 s a
bit, 30 minutes), a ratio of 0.44. From the iteration counts, 2 ps would
give about 0.41 and the looser tolerances a further 3 %, but 2 ps stopped
in a whole run, so neither was taken.

On the 254 bits both runs share (the first segment of each, up to the
landed segment's last sent bit) the clock crossings of ckdp, ckdn, ckxp,
ckxn, clk_word and clk_logic moved by at most 0.29 ps, the summer outputs at
the sampling instants by at most 2.0 mV, the eye at the summer outputs was
600.0 mVppd at 1 ps and 598.3 mVppd at 1.75 ps, and none of the 256 data,
edge or error word bits read in that window differed.

3.10 Eye centre stopped by the kickback dip
-------------------------------------------
The eye-centre measure took the middle of the range within 10 % of the
peak opening. On the landed tt run (``build/work/lanecost/cost_final``,
landed blocks, codes of the first search) the summer eye was flat at its
clip from -9 to 0 ps and fell into the slicers' kickback dip from +1 to
+8 ps (600 to 533 mVppd), so the range ended at the dip and the measure
gave -2.88 steps, the mean of even and odd. Read from the same waveforms,
the midpoint of the eye width at half the peak opening, with 0.25 to 12 ps
after the instant bridged by a straight line, gives +3.06 steps for the
even eye and +5.23 for the odd one: the eye centre lies after the sampling
instant, on the other side. The lane now prints both offsets signed
(``sch_phase_offset_even_steps``, ``sch_phase_offset_odd_steps``) and the
larger magnitude as ``sch_phase_offset_steps``. In the unit test a dip 5 mV
shallower leaves the result within 0.1 ps, and the same dip without the
bridge moves it by more than 10 ps.

3.11 Error slicers against one threshold
----------------------------------------
The static probe's threshold was replaced by one fitted from the lane's
own error words against the summer output at their instants, on every
other bit of each error slicer, and the remaining bits were judged with the
edge words' 5 mV guard. On the landed tt run the fit gave 331.2 mV (e0) and
326.3 mV (e1), and the judged half still held one mismatch on e1, a bit
7 mV from the threshold. e1's decisions overlapped over 12.9 mV: six of its
118 fitted bits fell on the wrong side of any single threshold. The
overlap follows the bit pattern. A one after a zero was decided high down
to about 5 mV under the threshold and a one after a one was decided low up
to about 3 mV over it, and after the slicer's own decision of 1 its
threshold sat 9 mV lower (e0: 331.9 mV after a 0, 322.9 mV after a 1).
Moving the instants later by 8 to 12 ps removed every overlap, but that
window already carries the slicer's own kickback, which follows its
decision, so it was not used. The check now judges only bits lying 5 mV or
more outside the band between the highest level decided 0 and the lowest
decided 1 on the fitted half, and prints the band
(``sch_err_band_e0_mv``, ``sch_err_band_e1_mv``). A slicer whose decisions
leave fewer than half of its judged bits outside the band fails the lane,
which is how a swap of E0 and E1 or an error word one bit late shows: on
the landed run both left 0 of 118 bits outside a band of about 700 mV.

3.12 Error slicers idle on the trained level
--------------------------------------------
The first whole lane runs on trained codes (tt and ss, new blocks, two
segments each, ``build/work/lane/tt_first`` and ``ss``) carried the data
with no error, but the error slicers decided 0 on every bit. The trained
dlev (code 54 at tt, 44 at ss) puts the error threshold at 143.1 mV at tt
on the characterised table, and the highest summer level at an error
slicer's instant was 141.2 mV at tt and 105.0 mV at ss. The slicers'
kickback lowers the summer output between the clock crossing and the
instant (the tt eye falls from 253 to 204 mVppd over those 3 ps), and the
model, trained without it, places the ones about 18 % higher than the
lane sees them at the instant. Read ahead of the kickback the highest one
reached 156.7 mV at tt and still the slicers never fired. The threshold
fit then had nothing to fit and the bench stopped with an exception. The
bench now reports that case as a failure after printing every figure, with
the highest summer level beside the slicer's name, and prints the eye at
the clock crossing (``sch_eye_at_clock_mv``) beside the eye at the instant.
The cause lay in the characterisation: its trim tables were taken with a
bench clock in place of clk_buf (7.15).

3.13 Edge clock drops a cycle on the quadrant step
--------------------------------------------------
In the second tt segment the spacing measure failed with two ckxn edges
after one ckxp edge. The edge code stepped 64 to 63 (through 106 for
40 ps, the bus skew) at 24.06 ns; ckxp rose at 24.364 ns, then stayed high
until 24.624 ns and rose next at 24.693 ns, a period of 329.3 ps. The
spacing is now measured over the regular cycles and the irregular ones are
counted (``sch_clock_irregular_data``, ``sch_clock_irregular_edge``); any
irregular cycle fails the lane. The interpolator's fault and its fix are
in 4.9.

3.14 Cost of the lane on the present blocks
-------------------------------------------
On the present blocks a tt segment of 30.9 ns at 1.75 ps took 1,293 s of
ngspice analysis (41.9 CPU s a simulated ns), against 24.7 to 25.9 s a ns
for the one-segment lane on the landed blocks at the same step. The
interpolator grew from 260 to 414 devices and the lane from 1,283 to 1,607,
and the R4 deck of the clock path doubled in cost on the same change, so
the present phase_interp takes most of the rise. The drift check's two
PRBS periods set the shortest segment (318 bits sent, 30.9 ns), so more
segments side by side cut no wall time below that of one such segment.

3.15 Summer eye read inside the kickback
----------------------------------------
The lane read ``sch_eye_mv`` at the slicer clock crossing plus the
characterised aperture, the instant the model samples at. From the
crossing to that instant the data and error slicers on each summer output
kick it back, and the eye fell by about a fifth (tt, ``tt_first``: 249.3
to 202.9 mVppd, against the model's 251.7). The kickback follows the
slicer's decision and carries no signal, and the eye-centre measure
already bridges it (3.10). ``sch_eye_mv`` is now read at the rising
crossings of the slicer clock pins (``ckdp``, ``ckdn``), where the slicers
decide, and ``sch_eye_input_mv`` at the same crossings. The eye at the
crossing plus the aperture stays printed as ``sch_eye_instant_mv``, and
``eye_error_pct`` compares ``model_eye_mv`` with ``sch_eye_mv``. The
data-decision and error-word checks still read the summer at the instant.
Read again from the old ff waveforms (``build/work/lane/ff``, segment 0)
the two eyes are 245.6 and 194.0 mVppd against the model's 256.4.

3.16 Figures lost when a step failed
------------------------------------
An exception in one step (a training status other than 1, a closed eye in
the eye-centre scan, a late code launch, a segment that stopped) ended the
bench before it printed anything, so a failed corner gave no figures to
find the cause from. Each measuring step now keeps its reason and lets the
others run, a failed segment leaves the other's figures, the training
figures are kept before its status is judged, and the bench prints every
figure it made, its CPU seconds included, before it lists the reasons it
fails. A figure of the lane's list that could not be made fails the bench
by name.

3.17 One error-word bit against the band at ff
----------------------------------------------
The ff lane on the blocks with the clk_buf trim tables
(``build/work/lane/final_ff``) carried 572 bits with no error, and the
error slicers now fire on the trained dlev (code 38, 92 and 91 ones), but
one e1 bit failed the error-word check. In segment 1 at 8.890 ns e1
decided 0 on a summer level of 127.5 mV at its instant, 6.1 mV above the
top of the band fitted on the other half of its bits (116.8 to 121.4 mV)
and so 1.1 mV past the 5 mV guard. Its previous decision was 1. The level
at the clock crossing was 147.1 mV. Over all 143 bits of that slicer the
decisions overlap from 115.3 to 127.5 mV at the instant (11 misfits) but
only from 142.4 to 147.1 mV at the crossing (3 misfits): between the
crossing and the instant the kickback of d1 and e1, which follows their
decisions, spreads the levels. Judged at the crossing, ff shows no
mismatch, but at tt segment 1 only 35 of 71 e1 bits then lie outside the
band (the trained dlev sits in the ones' cloud), so moving the reference
would fail tt instead. The check was left as it is, and ff fails on it.
The count is held by the row ``error_words`` of the sign-off configuration
rather than by the bench's own exit, so the corner's other figures are
still judged, and the ff miss stands in ``signoff/pending``.

3.18 Lane cost against the landed lane at tt
--------------------------------------------
``benches/lane_cost.py --reference`` (a git archive of aa44e90)
``--corner tt --reuse build/work/lane/final_tt``, run folder
``build/work/lane/cost``, ran the landed lane (two segments at 1 ps, its
own blocks and codes) and the present lane (two segments at 1.75 ps, the
characterisation of ``final_tt``, training and short decks run again)
side by side, four ngspice runs at once, beside the ``ss_w2`` lane for
its first 13 minutes. The landed lane took 2,932 CPU s for 572 bits
(5.13 s a bit), the present one 1,874 CPU s for 572 bits (3.28 s a bit),
a ratio of 0.64 against the aim of 0.4. Both carried the data with no
error, and the present lane gave the figures of ``final_tt`` again (eye
251.8 mVppd). The whole cost run took 5,060 CPU s. As in 3.14, the
present interpolator takes most of the rise from the 0.44 met on the
landed blocks, so the aim stays open.

3.19 Trained data phase late against the lane's eye centre
-----------------------------------------------------------
On the trained codes the lane's eye centre lies before the sampling instant
at every default corner: 1.55 and 1.68 steps (even, odd) at tt, 0.83 and
0.95 at ss, 2.51 and 2.22 at ff, so ff misses the 2-step row
(``phase_offset``). To split the cause, the model's own eye was scanned on
the same parameters and codes (``build/model/Vmodel_top +mode=eye
+codes=given``, noise-free, 508 bits, the params of ``final_tt`` and
``final_ff``, pi_d stepped about the trained code, tap as trained). The
midpoint of the model's eye width at half its peak opening lies 0.25 steps
before the trained pi_d at tt (peak 254.4 mVppd, half-height edges at -19.7
and +19.2 steps) and 1.75 steps before it at ff (peak 257.5 mVppd, edges at
-19.7 and +16.2 steps). At ff most of the offset is therefore already in
the model, where the eye-centring scan of the training (run with 1 ps rms
jitter and 2 mV rms pad noise) lands late of the half-height centre, and
about 0.5 to 0.8 steps lie between the model's timing and the schematic's.
At tt the model lands within 0.25 steps of its own centre and about 1.3 to
1.4 steps lie between model and schematic. The causes and the changes
that followed are in 3.20 to 3.24.

3.20 Trained data phase late: where the steps came from
-------------------------------------------------------
The figures of this entry come from the model (``build/model/Vmodel_top``,
``+mode=train`` with 1 ps rms jitter and 2 mV rms
pad noise as the lane trains, seed 1, the params of
``build/work/lane/final_{tt,ss,ff}``) and from a private copy of the
model and RTL with a print at the end of every scan window
(``build/work/centre/probe``, not committed). Per scan position it gave
the count of ones below the level, the mean ``pi_d`` over the window and
the lowest one less the error slicer's threshold.

Three causes add up at ff, where the trained ``pi_d`` sat 1.75 steps late
of the model's own half-height centre:

* The trained code was read at one word. In check and mission ``pi_d``
  follows the dither triangle through the proportional path and swings
  about one step either way over a period: at ff it sat at 26, 27 and 28
  (mean 27.1), at tt at 19 and 20 (mean 19.6), at ss at 6, 7 and 8
  (mean 7.1). Mission begins at nearly the same place in the triangle at
  every corner, on the late swing, so the codes handed to the lane were
  28, 20 and 8, 0.4 to 0.9 steps late of the mean.
* At ff the longest open run was 32 positions long (8 to 39, one and three
  ones below the level at its closed neighbours), so its midpoint fell
  between two positions and the rule rounded to the lower separation, the
  later data phase: 0.5 steps.
* The remaining 0.35 steps lie in the scan. Noise and jitter in the window
  pulled the early end of the run in by 2.1 steps against 1.4 at the late
  end, where the summer eye closes faster (the ones' margin fell 8.8 mV a
  step there against 7.5 on the early side).

The scan level itself is not at fault. At level 8 the scan threshold was
66.7 mV (ff), 64.1 mV (tt) and 46.5 mV (ss) above zero, 0.52, 0.50 and
0.52 of the lowest one at the model's noise-free eye peak, so the scan's
contour already sits at half the peak opening. SCAN_LEVEL stays 8.

3.21 Even run rounded to the earlier phase
------------------------------------------
The first change took the larger separation (the earlier data phase)
whenever an even run's midpoint fell between two positions. On the model
it moved ff to ``pi_d`` 26. The logic case ``error_offset``
(``tests/logic/logic_functions.sv``) then failed: separation 27 against
24 ± 2. Its behavioural eye is symmetric, its open run was 30 positions
long with one and 34 ones below at its closed neighbours, and the true
centre, read from the bench's own eye, sat at separation 25.8. A fixed
rounding moves a symmetric eye by half a step the wrong way half the time,
so the rule was replaced (3.22).

3.22 Even run rounded toward its more open end, code read over the dither
-------------------------------------------------------------------------
Two changes were made:

* ``rtl/eye_centre.sv``: the scan keeps the counts of the closed positions
  on either side of the longest run (zero where the run reaches the end of
  the scan). An even run takes the middle position on the side whose
  neighbour counted fewer ones below the level, since the eye's edge lies
  further out where it closes more slowly, and the upper position (the
  earlier data phase) on equal counts. An odd run is unchanged. A new
  assertion holds the centre inside its run. ``tests/test_eye_centre.py``
  drives the block alone on scripted counts (nine cases, worked by hand
  and by a Python copy of the rule); the old rule fails five of them.
* ``model/model_top.sv``: the trained ``pi_d`` is the code nearest the mean
  ``pi_d`` over the two dither periods the separation is already averaged
  over, printed beside it as ``model_train_pi_d_mean``.

On the model (same runs as 3.20), trained ``pi_d`` against the midpoint
of the model's noise-free eye width at half its peak opening, in codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Open run (separation)
     - ``pi_d`` (mean)
     - Centre even, odd (codes after ``pi_d``)
     - Before
   * - tt
     - 15 to 49
     - 20 (19.59)
     - −0.08, −0.24
     - 20, same
   * - ss
     - 20 to 50
     - 7 (7.11)
     - −0.30, −0.35
     - 8, −1.30 / −1.35
   * - ff
     - 16 to 47
     - 26 (26.18)
     - +0.22, +0.30
     - 28, −1.78 / −1.70

The behavioural logic cases gave separations of 26, 26, 25, 25, 25 and 25
(``error_offset``, ``train``, ``expansive_trim``, ``frequency_offset``,
``lms_from_rails``, ``prbs31``) against 26, 25, 25, 25, 25 and 25 with the
old rule, all inside 24 ± 2. ``make logic`` passes (lint, synthesis at
17,239 cells against 16,946 before, reset test, budget, 48 tests) and so
does ``make logic-bench`` (40 of 40). The OpenROAD flow was not run on the
three added 21-bit counts.

3.23 Model against schematic: the interpolator's INL
----------------------------------------------------
The training centres the data clock in codes and the lane measures the
eye centre in time. The characterised code-to-instant tables are far from
uniform: one code moves the data instant by 0.56 to 1.59 nominal steps at
ff (0.63 to 1.44 at tt, 0.26 to 1.53 at ss, even clock), an INL of 2.5
(tt), 2.2 (ss) and 3.9 (ff) steps peak to peak. The model's own eye,
scanned over the codes about the trained one and placed in time through
the same tables, has its half-height centre at −1.40 / −1.42 steps from
the trained instant at tt (even, odd), where in codes it sits at −0.08 /
−0.24. The lane's schematic eye at the same code gave −1.55 / −1.68, so
model and schematic timing differ by 0.15 to 0.26 steps and the rest of
the 1.45-step gap at tt is the INL between code and time. The lane now
prints the model's centre both ways on its own codes
(``model_phase_offset_even_steps``, ``model_phase_offset_odd_steps``,
``model_centre_even_codes``, ``model_centre_odd_codes``) and the schematic
less the model (``phase_gap_even_steps``, ``phase_gap_odd_steps``).

The logic cannot see the INL, so no fix in the training or the model
follows from it.

The same scan on the codes of the ``final_*`` runs and on the new codes
gives the schematic less the model in time (``phase_gap``, even / odd):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes of ``final_*``
     - New codes
   * - tt
     - −0.15 / −0.26 (``pi_d`` 20)
     - same codes, not rerun
   * - ss
     - −0.59 / −0.52 (``pi_d`` 8)
     - −0.58 / −0.56 (``pi_d`` 7)
   * - ff
     - +0.20 / +0.19 (``pi_d`` 28)
     - +0.13 / +0.14 (``pi_d`` 26)

What is left between model and schematic is within 0.6 steps at every
corner and was not traced further. ``rajolo/characterise.py`` and the
model's timing are unchanged.

3.24 Lane on the new codes
--------------------------
``benches/lane.py`` was run at ff and ss with the characterisation of
``final_ff`` and ``final_ss`` reused (schematic lane, two segments, 572
compared bits each). tt trained to the same codes as ``final_tt``
(``pi_d`` 20, separation 32, tap 7, e0 and e1 42), so its deck is the same
and it was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff before
     - ff now
     - ss before
     - ss now
   * - ``pi_d`` / separation / tap
     - 28 / 31 / 8
     - 26 / 32 / 8
     - 8 / 35 / 9
     - 7 / 35 / 9
   * - ``sch_phase_offset`` even, odd (steps)
     - −2.51, −2.22
     - −0.89, −0.59
     - −0.83, −0.95
     - +0.53, +0.20
   * - ``model_phase_offset`` even, odd (steps)
     - −2.72, −2.41
     - −1.02, −0.73
     - −0.24, −0.43
     - +1.11, +0.76
   * - ``sch_eye_mv``
     - 242.1
     - 246.1
     - 168.0
     - 166.0
   * - ``model_eye_mv`` / ``eye_error_pct``
     - 247.6 / 2.26
     - 253.5 / 3.01
     - 177.7 / 5.76
     - 178.0 / 7.19
   * - ``sch_prbs_errors`` / ``sch_err_mismatches``
     - 0 / 1
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``sch_bench_cpu_s``
     - 3358
     - 2814
     - 2309
     - 1941

The "before" columns of the model's phase offset come from the scan of
3.23 on the ``final_*`` codes. The rest are the runs' own figures.

3.25 Even-run rule moves the model's jitter transfer at ff, not taken
---------------------------------------------------------------------
In the CI run of commit 31cc0dd on a clean clone (both changes of 3.22)
the lane met ``phase_offset`` and ``error_words`` at every corner, but the
model bench at ff trained to ``pi_d`` 25 and separation 33 and its jitter
transfer rose by 0.30 dB at every tone below the loop's corner:
``model_jtran_peaking_db`` 0.375 against the 0.25 dB limit (0.07 before),
``model_jtran_error_db`` 0.31 (0.03 before), and at ss the low tones fell
from -0.46 to -0.68 dB. The transfer is taken from the data clock's
instant through the characterised data table, while the loop holds the
edge clock on the edges. Below the corner the data clock's swing therefore
follows the ratio of the data table's local gain at ``pi_d`` to the edge
table's at ``pi_x``, over the 0.1 UI tone (6.4 codes peak). With the INL
of 3.23 (3.9 steps peak to peak at ff) one code of separation moves that
ratio by several per cent. The same swing in codes (``model_jtran_code_*``)
did not move (1.73 dB either way).

The even-run rule in ``rtl/eye_centre.sv`` was withdrawn with its own
test (``tests/test_eye_centre.py``), because it breaks a row that was
met, and the mean ``pi_d`` of 3.22 was kept (the
model prints it, and it does not enter the loop runs). The model bench at
ff on the restored rule (``build/work/coord/model3_ff``) gave 0.03 dB and
0.07 dB again. With the mean reading the lane is handed ``pi_d`` 20, 7, 27
and 7 at tt, ss, ff and ss with doubled wires (separations 32, 35, 31 and
35), so tt and ss_w2 keep the codes of ``final_tt`` and ``final_ss_w2``
and ss takes the codes of the ss run of 3.24. The fix that would let the
eye-centring rule land is a data interpolator whose gain does not move
with the code (INL), or a training that centres in time through the
characterised tables.

3.26 Wire on the slicer inputs stops the trim settling deck
-----------------------------------------------------------
With the lane's wire capacitor on the data slicer's inputs, behind the
summer's 1.9 kΩ, ``benches/char/trim_settle.cir`` stopped with 'timestep
too small' at node ``inp`` at 0.40 ns, ahead of the trim step, at its
50 ps maximum step with gear integration. That ended the first ss lane run
in its characterisation (``build/work/lane/ss_try1``, 726 CPU s spent).
The deck stopped the same way at tt and ff. At a 10 ps maximum step it
runs at every corner (6.4 and 6.5 CPU s at tt and ff, 8.0 s of analysis
at ss against 2.0 s for the deck without the input wires at 50 ps), and at
ss both give a time constant of 5.835 ns (``build/work/lane/settle_try``). The wires were kept and the
step lowered, so the deck loads the slicer as the lane does.

3.27 Eye read at the clock pin, withdrawn
-----------------------------------------
The reading of 3.15 took ``sch_eye_mv`` and ``sch_eye_input_mv`` at the
slicer clock pin's crossing, ahead of the kick, while the model sampled
and the error words were checked at the crossing plus the aperture. At
that instant the schematic eye was 205.7, 142.5 and 195.1 mVppd at tt, ss
and ff against the model's 253.8, 178.0 and 250.7, so the 20 % row of
``model_agreement`` was met only because of where the schematic was read
(design review T1). Every eye of the lane is now read at the instant, and
the model's eye is taken on the bits that the segment's plan sends, which
the bench checks against the schematic's count. The summer's tap is
balanced by a dummy pair, so the kick no longer follows the previous bit,
and the model carries the kick as a gain at its instant
(``slicer_kick_gain``). The eye at the pin stays printed as
``sch_eye_pin_mv`` and gates nothing.

The table below compares the ss lane of the CI run of commit 075a804 with
the ss lane on the present blocks and wire loads (``benches/lane.py
--corner ss``, run folder ``build/work/lane/ss``), both schematic against
model. Only ss was run at the instant.

.. list-table::
   :header-rows: 1

   * - Figure
     - 075a804, at the pin
     - Present, at the instant
   * - ``sch_eye_mv`` (mVppd)
     - 166.0
     - 146.1
   * - ``sch_eye_input_mv`` (mVppd)
     - 91.2
     - 97.4
   * - ``model_eye_mv`` (mVppd)
     - 178.0
     - 153.0
   * - ``eye_error_pct`` (%)
     - 7.2
     - 4.7
   * - ``sch_eye_pin_mv`` (mVppd)
     - not printed
     - 166.4
   * - ``char_kick_gain``
     - not printed
     - 0.871

3.28 Lane cost and CI time on the present blocks
------------------------------------------------
In the CI run of commit ef059de (clean clone, 8 cores) the four lanes took
4,078, 3,562, 4,960 and 3,543 CPU s at tt, ss, ff and ss with doubled
wires, against 2,911, 2,514, 3,513 and 2,462 in the run of 075a804. Each
characterisation took 660 to 705 CPU s against about 450, and the
transistor segments 2,703 to 4,123 CPU s. The decks carry a wire load on
every net between blocks (3.26) and the summer's dummy tap pair (6.18),
and the characterisation a kick job of about 40 CPU s. The two were not
run apart, so the cause is not split. The run took 3,424 s of wall time
against the 50 minutes aimed at. Its 21,100 CPU s are 44 minutes of the 8
cores at perfect packing. The ff lane ended last, 3,216 s after it
started, because its characterisation shared the cores with the review and
model benches for about its first 17 minutes, and its two segments at the
1.25 ps step then took about 2,060 CPU s each. No lever was tried in this
run.

3.29 Lower priority for the unit tests and review benches
----------------------------------------------------------
The CI run of the logic repair (commit 12a5659 on an earlier machine,
which did not land; its changes are e7475a3 to f291bec here) ran the unit
tests and the review benches
under ``nice -n 10`` beside sign-off, so that the lanes would keep their
cores. It took 3,547 s of wall time against 3,424 s for the run of
ef059de. The lanes took 4,164, 3,610, 4,977 and 3,581 CPU s at tt, ss, ff
and ss with doubled wires, within 2 % of before, and the ff lane still
ended last, 3,546 s into the run. The ff lane's characterisation (740 CPU s)
and one of its segments (about 2,020 CPU s) are a chain of about 46
minutes of one core, so giving the lanes priority cannot bring the run much
below that. The review benches ran the same decks and took 3,090 CPU s
against 2,632, and the unit tests took 35 minutes of wall time at the lower
priority. The run also carried about 115 CPU s of tolerance-margin search
and 56 CPU s more of logic bench. The priority was kept; whether it or the
load caused the review benches' rise was not isolated. Shortening the lanes' chain needs shorter segments (the drift check
in a deck of its own) or a shorter characterisation, neither tried yet.

3.30 CI on a faster machine
---------------------------
The CI run of commit 3877e0a, on a new machine of the same kind with 8
cores, took 1,511 s of wall time against 3,547 s for the run of 3.29 on an
earlier machine, with the offset bench added. The lane and model benches
gave every figure the same as in that run, and their decks did not change,
yet the lanes took 1,677, 1,456, 2,038 and 1,430 CPU s against 4,164,
3,610, 4,977 and 3,581, a characterisation 263 to 279 CPU s against 740 to
782, and the review benches 1,081 CPU s against 3,090. The offset bench of
commit e43527d took 838.2 CPU s at tt on this machine against 1,323.5 for
the same cycles on the earlier one (10.25). So the fall is the machine's,
not the design's: none of the levers of 3.28 and 3.29 was tried. The lane,
review and offset budgets and the CI time are judged on this run, and the
figures of the two machines are not set against each other. The ff lane
still ended last, 1,510 s into the run.

3.31 Progress-line test shorter than ngspice's report interval
---------------------------------------------------------------
The unit test of the lane's ngspice runner simulated 120 ns of an RC deck,
0.2 CPU s on this machine, and read the simulated time from ngspice's
progress lines, which ngspice writes about every 0.25 CPU s; run alone it
failed 4 times in 5 with no progress line in the log (by hand on commit
0da642d's working tree). The deck now simulates 400 ns, about 0.7 CPU s,
and passed 5 times in 5; the assertions are unchanged.

4. Clock path
=============

4.1 Interpolator carries at ss
------------------------------
R4 failed at ss with a shortest ``sp`` period of 163.41 ps. The short
periods sat at the fine-to-coarse carries, in the edge just after the step:
code 8 to 7 stepped 3.31 ps and 7 to 6 stepped -0.27 ps. The coarse select
``ctherm1`` came from a 1-fin ``coarse0`` inverter and a 1-fin PMOS series
pair, and at ss it settled 23 ps after ``xclk`` had fallen. Coarse unit 1,
which weighs eight fine units, followed ``yclk`` for 20 ps after the quiet
window closed, and its input filter carried the extra charge into the next
edge. The coarse series pairs of ``ctherm1`` and ``ctherm3`` and the
``coarse0`` inverter were taken to 2 fins. R4 now gives 164.37 to 168.61 ps
at ss, set by the quadrant boundary at 32 to 31, with 0.3 ps to spare. The
fine decode still settles about 12 ps late at ss, which leaves up to 1.4 ps
of hysteresis at codes 47 and 111, spread over two edges.

The figures of these entries come from the interpolator sweep
(``benches/review.py r4``, which runs ``benches/pi_sweep.py``), from
single-code and short-step runs of the same deck in ``build/work/clock``
and from ``benches/clock/clock_bench.py``. All are schematic figures.

4.2 Half-rate spacing set by the mix node's duty cycle
------------------------------------------------------
The landed interpolator made both outputs from one mix node: ``outp`` rose
on a falling edge of the mix and ``outn`` on a rising one. The spacing of
the two slicer clocks was therefore the mix node's high time, and the
unit inverters' trip point, which moves with the corner and with the slope
of the mixed edges, set it. Over the sweep at ss the held spacing ran from
73.5 to 81.7 ps (8.2 ps with the code alone), so no single duty-cycle trim
could hold 83.3 ± 2.5 ps. The interpolator now has a second mixer fed from
the complementary input of each pair, and each output rises on a falling
edge of its own mix node. With the code held, the spacing at ``sp`` and
``sn`` is 82.8 to 83.8 ps at tt, ss and ff.

4.3 Odd mixer switched on the even mixer's pulse
------------------------------------------------
With both mixers on the selects of the even retime pulse, R4 at ss gave
``sp`` periods of 164.22 to 168.63 ps but ``sn`` periods of 162.43 to
170.83 ps and a spacing of 79.8 to 86.5 ps. The even pulse falls where the
even inputs are both high and the odd ones both low, 0 to 40 ps before the
odd mixer's rising edge forms, so a unit that changed input still carried
the old input's charge on its filter. The odd mixer now takes copies of the
selects on a pulse of its own, in its own quiet window. The landed
interpolator had the same fault on its falling edges, which drove ``sn``:
its ``sn`` periods at ss ran from 162.53 to 170.66 ps, and R4 checked only
``sp``. R4 now checks both.

4.4 Odd quadrant bit held on a node the swap gate draws on
----------------------------------------------------------
The first odd select copies were dynamic nodes driving the pass gates
directly. ``quad0_o`` also feeds the pass-transistor XOR that makes
``swap_o``, and at the 31 to 32 boundary it rose, fell 24 ps later when the
pulse closed, and rose again on the next pulse. R4 at ss gave ``sn``
periods of 162.62 to 171.96 ps. The quadrant bits are now buffered by two
inverters after their copy, as on the even side.

4.5 Odd selects settling after their quiet window
-------------------------------------------------
With one polarity of each select copied and the other made by an inverter,
the odd mixer's shortest period at ss was 164.08 ps at the 31 to 30 step,
0.02 ps inside the limit, against 164.26 ps for ``sp``. Both polarities are
now copied on the same pulse and the pulse driver is doubled for the 30 fins
of gates it carries; the same step gives 164.62 ps.

4.6 Dummy load on the odd input buffers
---------------------------------------
Before the odd mixer had its own pulse logic, a 0.35 fF capacitor stood for
the retime gate on ``x_b_o`` and ``y_b_o``. It made the odd side 0.65 ps
late at ss (84.0 ps spacing), and 0.1 fF brought it to 83.1 ps. The odd
pulse gate now loads both sides alike.

4.7 Power-down left both interpolator outputs low
-------------------------------------------------
With two mixers, ``pd`` held both mix nodes high and both outputs low. The
cross-coupled deserialiser pair in clk_buf would then have fought with
both inputs low. ``outn`` is now a NAND with ``pd_b`` that goes high in
``pd``, as the landed outputs did, and ``outp`` carries the same gate tied
to run so that both mix nodes see the same load (a gate on ``outn`` alone
moved the spacing by 1.4 ps).

4.8 Cost of the second mixer
----------------------------
phase_interp went from 260 to 414 devices and clk_buf from 16 to 24. The
R4 sweep at ss (``benches/pi_sweep.py``, one thread) took 600 CPU s on the
landed blocks, 818 CPU s with the second mixer on the even selects and
1,173 CPU s in its final form (tt 616 and 1,227 CPU s, ff 631 and 1,193).
Putting back the landed three-stage output in place of one gate changed
R4's shortest period at ss by less than 0.01 ps and was not kept.

4.9 Quadrant step caught half done by the retime latches
--------------------------------------------------------
The figures below are schematic. The short decks were run from
``build/work/interp/t1/repro.py``: phase_interp and clk_buf with the lane's
clock loads (two slicer clock pins, 1.8 fF, on sp and sn and 0.6 fF on dp
and dn, each with its wire), ld at 750 MHz from a 50 ohm source with 15 ps
edges, the code launched a quarter word after each ld rise with the bus
skew of ``bench.launched_code``, breakpoint-free sources, KLU and a 1.75 ps
step.

In the tt lane (``build/work/lane/tt_first/segment1``) the edge code stepped
64 to 63 and ckxp lost an edge (one period of 329.3 ps). The code had
settled long before ld fell at 24.3596 ns, but ld fell 35 ps after the rise
of cqb, which opens the quiet window of quadrant 2, so the code latches
opened at the end of the retime pulse. The held bits changed while the
retime latches were closing: the two quadrant bits, which change together
at this boundary and at 127 to 0, were caught at different or middle
levels, the swap and y selects put the mixer on a far quadrant for one
cycle, and the fine bits that change at a fold carry are exposed in the
same way. R4 missed it because its ld ran at 3 GHz at one fixed phase that
kept the held code clear of the pulse.

The short deck reproduced it at once. With ld falling at the lane's phase
against the quadrant in force, tt gave sp periods of 69.9 to 329.3 ps on
the 63 to 64 and 64 to 63 crossings, the second exactly the lane's 329.3 ps
(100.7 CPU s for 9 words). At ±6 ps from that phase, and at the other
boundaries at offsets from -12 to +12 ps, nothing was lost at tt. At ss,
offsets of +6 and +12 ps lost or added edges on 63 to 64, 64 to 63 and 127
to 0 (205.6 CPU s). The window is a few picoseconds wide and sits at a
different phase for each quadrant and corner.

Fix: ld is sampled at the end of every pulse by a master-slave latch with a
keeper, and the code latches open only while ld is low and the last pulse
saw it low; they still close at once when ld rises. The held code then
changes just after a pulse and has a whole cycle to settle before the next.
20 devices were added (434 in all). On the same decks the fixed
interpolator keeps every period within 164.5 to 167.9 ps at tt, ss and ff,
the cycles after the deck's own jumps between boundaries left out (78.8 CPU s
at tt for the 9-word deck, 446 CPU s for all four boundaries at five
offsets, 228 and 240 CPU s for the 63/64 and 127/0 deck at ss and ff).
ld must now stay low for at least two interpolator cycles, which the
750 MHz word clock gives with 500 ps to spare.

4.10 R4 at 3 GHz never held a code for a word
---------------------------------------------
R4 clocked ld at 3 GHz at one phase of ci, so it held no code for a whole
word clock (L4) and never let ld fall near a retime pulse. It now runs ld
at 750 MHz and launches each code 40 ps after an ld rise with the bus skew.
Every ld fall is placed at a phase counted from the source edge that opens
the quiet window of the quadrant in force: the sweep cycles through 16
phases over the cycle, and each quadrant boundary is crossed up and down at
offsets of 20 to 60 ps in 5 ps steps. The run is 332 words (443 ns), which
costs 2,988, 2,961 and 3,148 CPU s at tt, ss and ff against 1,227, 1,173 and
1,193 CPU s for the 3 GHz sweep; breakpoint-free sources, KLU and a 1.75 ps
step keep it near 6.9 CPU s a simulated ns. R4's boundary crossings alone
on the interpolator of commit 5b7119e (80 words,
``build/work/interp/t1/r4_dance.py``) lose or add edges on 63 to 64 and
64 to 63 at the 50 ps offset at tt (676 CPU s), at 55 and 60 ps at ss
(675 CPU s) and at 45 ps at ff (723 CPU s), and nowhere else, so the fault's
window is a few picoseconds wide and moves with the corner, and the 5 ps
grid of R4 falls in it at every corner.

4.11 Start-up edges read as a short period
------------------------------------------
The first ss run of the new R4 gave an sn period of 164.10 ps, 0.04 ps
inside the limit, at 0.40 ns: an edge of the power-up transient, before the
unit filters had settled and before the first ld fall. The measurement now
starts at the first ld fall. Read from the same waveforms the shortest ss
periods are 164.23 ps (sp) and 164.60 ps (sn), both on a 32 to 31 step.

4.12 Integrating mixer for a linear step
----------------------------------------
To even out the 13-code mean step, the unit inputs were made fast (1 kohm,
no coarse capacitor) and the mix nodes loaded heavily, so that the mix
would integrate the two inputs' currents. On the characterisation sweep of
quadrant 0 at tt (``build/work/interp/qsweep.py``, ld low) the 13-code mean
step ran 0.784 to 1.194 of the mean with 250 fF and lvt units (71 CPU s)
and 0.805 to 1.180 with 150 fF and rvt units (75 CPU s), against 0.858 to
1.144 for the present mixer. The steps rose steadily across the quadrant
(0.2 to 1.3 steps) and the coarse carry at code 7 doubled, so the mix still
crossed before the later input had switched. With 400 fF (rvt) and 600 fF
(lvt) the mix no longer switched the output on every cycle. Not kept.

A mix capacitor of 30 fF in place of 10 fF on the present mixer, the best
value of an earlier tt scan, gave 0.887 to 1.107 at tt and 0.836 to 1.161
at ff (against 0.858 to 1.144 and 0.760 to 1.256) but 0.768 to 1.250 at ss
(54, 55 and 62 CPU s), so no mix capacitor serves every corner. The 13-code
target of ±5 % was not reached and phase_interp carries no change for it.

4.13 R4 in one deck of 50 minutes
---------------------------------
The R4 sweep of 4.10 ran as one ngspice deck of 443 ns, about 50 minutes of
wall time at each corner, longer than the whole CI run may take. The plan
is now cut into two decks of 167 words each, run side by side; the second
settles for two words on the code that the first ends on, so every step is
run once from the same held code and ld phase. At tt the two decks gave
the same periods (164.87 to 168.58 ps for sp, 165.01 to 168.24 ps for sn),
spacing (82.85 to 84.02 ps) and no irregular cycle, for 2,878 CPU s against
2,988, in 1,458 s of wall time.

4.14 Where the R4 sweep spends its time
---------------------------------------
The figures of 4.14 to 4.19 are schematic. They come from the first 52 words
of the R4 plan at tt (the two settling words, codes 1 to 31, the 31/32
crossings at all nine ld offsets and code 32, 70 ns), run as one deck of
``benches/pi_sweep.py`` with ``rusage all`` in place of ``rusage time``, one
ngspice thread each, two runs side by side, in ``build/work/r4/<name>``.
CPU seconds are ngspice's user and system time. The machine was shared
with other runs, and the load time of one Newton iteration ranged from 2.50
to 3.10 ms for the same deck, so the iteration and point counts, which do
not depend on the load, are given beside every CPU figure.

The deck as it stood (``base52``) took 40,037 points and 145,772 Newton
iterations (3.64 a point) with no rejected point, so the step is always the
1.75 ps maximum and the cost is set by the stop time over the step. Device
loading took 91 % of the analysis time, factoring 3.4 %, truncation error
1.7 % and the solve 0.8 %. The circuit has 1,162 unknowns, and ngspice held
380 MB for the 70 ns, a copy of every unknown at every point. Two runs of the
same deck gave identical figures and 495 and 475 CPU s.

4.15 Code and ld tables of the B sources
----------------------------------------
With phase_interp and clk_buf taken out and every bench node loaded with
1 fF and 1 Mohm, the whole 332-word plan ran 253,382 points in 3.8 CPU s
(``src_full``). With the ld and code tables replaced by a ramp of time it
took 4.6 CPU s (``src_notab``, 506,762 iterations). The tables of up to
1,400 points therefore cost well under 0.1 % of a 3,300 CPU s corner, and no
other form of the code and ld sources was tried.

4.16 Every unknown kept at every point
--------------------------------------
The deck wrote eight vectors but, with no ``.save``, ngspice kept all 1,162
unknowns at every point, about 1.2 GB for each part of the whole plan. With
``.save`` of the written vectors (``save52``) the raw file is identical bit
for bit, the program size is 27 MB instead of 380 MB and the run took
458 CPU s against 475 for ``base52b`` side by side (3.6 % less: the
non-load time fell from 41 to 36 s and the load time by 2.5 %). Kept.

4.17 Maximum step
-----------------
The table below gives the prefix at four maximum steps against the 1.75 ps
deck (shifts in ps).

=====  =======  ========  ==========  ==========  ==========  ==========  ==========  ==========
Step   Points   Newton    sp min      sp max      sn min      sn max      spacing     spacing
(ps)            iter.                                                     min         max
=====  =======  ========  ==========  ==========  ==========  ==========  ==========  ==========
1.5    46,709   164,707   +0.020      -0.015      +0.012      +0.028      +0.004      -0.051
1.75   40,037   145,772   164.975     168.558     165.011     168.236     83.023      83.943
2.0    35,034   131,381   -0.017      -0.027      -0.025      -0.007      +0.003      +0.013
2.5    28,029   109,926   -0.027      -0.051      -0.088      +0.033      -0.021      +0.056
=====  =======  ========  ==========  ==========  ==========  ==========  ==========  ==========

The iterations a point rise from 3.53 at 1.5 ps to 3.92 at 2.5 ps, so 2 ps
saves 10 % of the iterations and 2.5 ps 25 %. The shifts do not follow the
step smoothly: the 1.75 ps deck itself moves by up to 0.051 ps when its step
is cut to 1.5 ps, and by up to 0.033 ps (sn max) when its whole time grid is
shifted by one word (4.19). The figures of the present deck are therefore
not defined more finely than about 0.05 ps. The agreement asked of a cheaper
deck is 0.05 ps on every period and spacing figure and the same count of
irregular cycles. That is 2 % of R4's ±2.6 ps and ±2.5 ps windows and a
third of the smallest margin on record (ss, shortest sp period 164.23 ps
against 164.07 ps). 2 ps is inside it, with the largest shift, 0.027 ps,
on the longest sp period, away from its limit, and 0.025 ps on the shortest
sn period, toward it. 2.5 ps moves the shortest sn period by 0.088 ps toward
its limit and was not kept.

The lane stopped with 'timestep too small' at 2 ps at tt (failures 3.9), so
a part that stops on it is run again at 1.75 ps, and the bench prints the
step each part finished at (``pi_part0_step_ps``, ``pi_part1_step_ps``).
Kept at 2 ps.

4.18 Relative tolerance
-----------------------
``reltol=2e-3`` in the sweep deck (``rt2_52``, 1.75 ps) took 142,864
iterations against 145,772 (2.0 % fewer) and moved no figure by more than
0.0023 ps. Together with 2 ps (``cand52``) it took 129,010 iterations, 11.5 %
fewer than the 1.75 ps deck, and moved the figures by -0.016, -0.027, -0.029,
-0.008, +0.002 and +0.014 ps (sp min and max, sn min and max, spacing min and
max). Kept.

4.19 One settling word a part
-----------------------------
With one settling word instead of two (``settle1_51``, the same 50 steps),
the prefix took 143,040 iterations against 145,772 (one word of 52), which
is 0.6 % of a whole part of 167 words. The figures moved by up to 0.033 ps
(sn max), although the steps and their ld phases were the same, because the
time grid moved by one word against the circuit. The saving, about 20 CPU s
a corner, is well inside the machine's spread from run to run, and the first
step of each part would come 1.3 ns after the first ld fall instead of 2.7 ns,
closer to the power-up transient of 4.11, with no run to show that every
held node has settled by then. Not kept.

4.20 R4 at 2 ps with saved vectors
----------------------------------
The kept deck runs at a 2 ps maximum step (1.75 ps for a part that stops on
'timestep too small'), with ``reltol=2e-3`` and ``.save`` of the eight
written vectors. The plan, the checks, the limits and the circuits are those
of 4.13. Whole R4 runs, two parts side by side
(``build/work/r4/full_new_CORNER``, the old deck in ``full_old_CORNER``),
gave the figures below. No part stopped, so every part ran at 2 ps.

======  ============  ========  ========  ========  ========  ========  ========  =====  ======
Corner  Deck          sp min    sp max    sn min    sn max    spacing   spacing   Irr.   CPU s
                                                              min       max
======  ============  ========  ========  ========  ========  ========  ========  =====  ======
tt      1.75 ps (a)   164.87    168.58    165.01    168.24    82.85     84.02     0      3,293
tt      2 ps          164.875   168.543   164.982   168.232   82.869    84.003    0      2,810
ss      1.75 ps (b)   164.227   168.551   164.603   168.391   82.902    84.625    0      2,908
ss      2 ps          164.218   168.568   164.588   168.424   82.869    84.633    0      2,704
ff      1.75 ps (c)   164.98    168.81    164.96    168.49    82.66     83.51     0      3,368
ff      2 ps          164.967   168.808   164.938   168.464   82.633    83.507    0      2,175
======  ============  ========  ========  ========  ========  ========  ========  =====  ======

(a) Figures of the two-deck run of 4.13, CPU of the CI run of commit 11773d4.

(b) The deck of 4.13 rerun just after the 2 ps run.

(c) Figures of the one-deck run behind 4.10 and 4.11 on the same blocks (the
two-deck figures at ff are not on record), CPU of the CI run of 11773d4.

At ss, where both decks ran here, every sp and sn edge of the 2 ps deck lies
within 0.087 ps of the 1.75 ps deck's, every period within 0.092 ps and every
spacing within 0.102 ps (rms 0.038 ps), and the six figures within 0.033 ps.
The shortest sp and sn periods moved 0.009 and 0.015 ps toward their limit,
against a margin of 0.15 ps; on the tt prefix, cutting the old deck's step to
1.5 ps moved single periods by up to 0.066 ps and single spacings by up to
0.092 ps, so these shifts are of the size of the old deck's own step error.
At tt and ff the figures agree with the records within 0.037 ps (sp max at
tt, away from its limit).

The CPU figures come from runs under different loads from other work on the
machine: the ss pair ran 20 minutes apart, and the ff run met a lighter load
than the others. The load-free measure is the prefix of 4.18: 11.5 % fewer
Newton iterations, and 3.6 % less time an iteration from the saved vectors.
Run side by side on the 52-word prefix at tt, the
old deck (``ab_old52``) took 348 CPU s and the kept deck (``ab_new52``) 302,
13 % less, with the iteration counts of 4.14 and 4.18. At that ratio the
three corners of the last CI run, 9,833 CPU s, would take about 8,550, still
far over the 1,500 CPU s that architecture section 6 gives all the review
benches together. Nothing else measured here comes near the remaining
factor: the device loading of the unchanged circuits is 91 % of the run, the
point count is set by the step, and the figures move by 0.088 ps at 2.5 ps.

4.21 Short R4 over its CPU budget
---------------------------------
The review benches have 1,500 CPU s in all, and R4's full sweep took 9,120
CPU s over three corners in the CI run of commit 075a804, so CI now runs a
short R4 and the full sweep is a recorded make target. The short plan
crosses the sixteen steps that change a quadrant or a coarse thermometer
bit of the zig-zag fold, each once up and once down in single steps: the
quadrant boundaries 31/32, 63/64 and 95/96, the wrap 127/0 and the coarse
carries 7/8, 15/16, 23/24, 39/40, 47/48, 55/56, 71/72, 79/80, 87/88,
103/104, 111/112 and 119/120. It starts on code 7, so the carry from 8 to 7
of 4.1 is the second step. Each crossing takes the next of the nine ld
offsets of the boundary crossings, and between sites the code jumps eight
codes in one word, over the site just crossed. The jump words are judged
for lost and extra edges only, because an eight-code jump moves the clock
by 10.4 ps. The plan is 49 words (2 settling words, 32 crossings and 15
jumps) in one deck of 65.9 ns.

The first run at ss (``build/work/r4/short_ss``, schematic, 2 ps step)
passed with sp periods of 164.257 to 168.728 ps, sn periods of 164.584 to
168.386 ps, spacing of 83.072 to 84.782 ps and no irregular cycle, but took
604 CPU s against the 400 CPU s allowed. It ran every point at the 2 ps
maximum step (32,976 points), at 18.3 ms a point, against 12.1 ms a point
in the ss run of 4.20. The first 14 words of the short and the full plans,
run side by side at ss (``build/work/r4/ab14_ss``, ``rusage all``), took
33,560 and 33,794 Newton iterations over 9,638 and 9,680 points, and 5.0
and 5.1 ms of device loading an iteration, so a word of the short plan
costs what a word of the full plan costs, and the excess over 4.20 lies in
the cost of an iteration on the shared machine. At the rate of 4.20 the
same deck would take about 400 CPU s, and on a nearly idle machine it took
452 CPU s (4.23). No plan with fewer words was found that keeps every
crossing: each site needs a word each way and a word to reach it, and a
second deck would add its own settling words. A 2.5 ps step would save
about 25 % of the iterations but moved a figure by 0.088 ps in 4.17, so it
was not taken. The short R4 is kept at 49 words, and its budget is open.

4.22 Sweep deck loaded heavier than the lane
--------------------------------------------
The sweep deck loaded each slicer clock with 5 fF and each deserialiser
clock with 6 fF, both scaled by ``cscale``, and carried no wire between the
blocks. The clock pins of the lane were measured with the characterisation's
``clock_pins`` deck (``build/work/r4/pins_CORNER``, schematic), and are
given in the table below.

======  ===============  ==========  ==========
Corner  One slicer (fF)  clkd (fF)   clkdb (fF)
======  ===============  ==========  ==========
tt      0.875            0.458       0.621
ss      0.777            0.414       0.547
ff      1.031            0.524       0.732
======  ===============  ==========  ==========

At ss the deck therefore loaded ``sp`` and ``sn`` with 5.75 fF where the
lane has 1.73 fF with its wire, and ``dp`` and ``dn`` with 6.9 fF where the
lane has 0.59 and 0.72 fF. The deck now carries the measured pins of its
process corner (two slicers on ``sp`` and on ``sn``, clkd on ``dp`` and
clkdb on ``dn``) and ``{cwire*cscale}`` on ``ld``, ``pi_p``, ``pi_n``,
``sp``, ``sn``, ``dp`` and ``dn``, as the lane now has. On the new deck the
short R4 at ss (``build/work/r4/short2_ss``) gave sp periods of 164.270 to
168.720 ps, sn periods of 164.588 to 168.358 ps, spacing of 83.075 to
84.747 ps and no irregular cycle for 620 CPU s, so no figure moved by more
than 0.035 ps. The quadrature sources still drive one interpolator here and
two in the lane, through the same 50 ohm.

4.23 Full sweep and short R4 on the lane's loads
------------------------------------------------
``make review-r4-full`` on the files of commit cea9f5e (run folders
``build/work/r4/full_CORNER``, two decks side by side, schematic) passed at
every corner, and its figures are kept in section 1.1 of
``doc/design_review.rst``. Against the 2 ps deck of 4.20 on the old loads
no figure moved by more than 0.062 ps (the shortest sp period at tt, to
164.813 ps). The three corners took 4,687, 3,753 and 3,748 CPU s (12,188
in all, 110 minutes of wall time), against 2,810, 2,704 and 2,175 in 4.20.
Both ran 223,384 points a corner at the 2 ps step, so a point cost 17 to
21 ms here against 10 to 13 ms in 4.20. The tt corner ran at a load average
of about 8 on the 8 cores, ss and ff on a nearly idle machine.

The short R4 was then run at each corner alone on the nearly idle machine
(``build/work/r4/short3_CORNER``), with the figures below.

======  ========  ========  ========  ========  ========  ========  =====  ========
Corner  sp min    sp max    sn min    sn max    spacing   spacing   Irr.   r4_cpu_s
                                                min       max
======  ========  ========  ========  ========  ========  ========  =====  ========
tt      164.882   168.650   165.059   168.275   82.910    84.091    0      464
ss      164.270   168.720   164.588   168.358   83.075    84.747    0      452
ff      165.046   168.815   165.137   168.479   82.678    83.535    0      507
======  ========  ========  ========  ========  ========  ========  =====  ========

Every corner passed, and every corner took more than the 400 CPU s allowed
(1,423 CPU s for the three, against 9,120 for the full sweep in the CI run
of 075a804). At the quadrant boundaries and the wrap every period of the
short plan lies within 0.09 ps of the full sweep's on the same step at the
same ld offset, which is the size of the step error of 4.17. At the coarse
carries, which the full sweep takes at other ld phases, the short plan at
ss found sp periods up to 0.34 ps longer than the full sweep's (71 to 72,
168.105 ps against 167.768 ps). The carry from 7 to 8 follows the settling
words and no jump and is 0.27 ps longer as well, so the ld phase sets these
periods, not the jump words before them.
The longest sp period of the short R4 at ss (168.720 ps, carry 39 to 40)
therefore lies beyond the longest of the full sweep (168.599 ps), 0.55 ps
inside its limit.

5. Logic
========

The figures of 5.1 to 5.3 come from ``tests/logic/logic_functions.sv``
(rx_logic in Verilator on a behavioural lane, case ``frequency_offset``,
+300 ppm) and from the word-level loop of ``rajolo/loop.py``
(``simulate``). Neither is the real-number model.

5.1 Accumulator wind-up slips the loop at 300 ppm
-------------------------------------------------
With an acquisition gain shift of 5 and no limit on the phase step, the
proportional path moved the accumulator up to 1.7 steps a word while
``pi_d`` follows at one step a word. The accumulator ran ahead of ``pi_d``,
and once it led by half a cycle ``pi_d`` turned the short way round. The
loop slipped cycles through the whole acquisition, the integral wound to
−0.89 steps a word against a drift of +0.31, and training ended in a check
time-out. The integral and each word's phase step are now held within one
step a word, as fast as ``pi_d`` can follow.

5.2 Acquisition at shift 5 follows the dither
---------------------------------------------
With the limits of 5.1, shift 5 limit-cycled by about ±12 steps with a
period of about 160 words in the word-level loop, at 0 ppm as well as
300 ppm. At that gain the loop responds within one dither period (54 words)
and tracks the dither itself, so the detector is no longer averaged into its
linear characteristic. Shift 4 with 1024 words a shift slipped at 300 ppm,
and 2048 words left the frequency short by enough for 3 to 4 steps of error
after acquisition. The reset values are now shift 4 and 3072 words a shift
(12,288 words of acquisition), which leave at most 1.4 steps of error after
acquisition at ±300 ppm in the word-level loop, and the behavioural lane
trains at +300 ppm with an integral of 0.311 steps a word against 0.307.

5.3 Long adder chains in generic synthesis
------------------------------------------
The first netlist from Yosys (generic gates) had a longest path of 133
gates, from the proportional product through the integral saturation and a
three-input 39-bit sum into the accumulator. The integral and the limited
step now have their own registers, the products are kept as magnitudes with
the vote's sign beside them, so no negation sits in the path, and the
popcounts of the LMS, the offset search and the eye scan are registered
before they are accumulated. The longest path is now 79 gates (the integral
sum and its limit). This is a gate count of generic synthesis, not a timing
figure; the flow at the ASAP7 corners decides whether it closes.

The entries 5.4 to 5.8 come from ``benches/logic.py`` (rx_logic in the
real-number model ``build/model/Vmodel_top`` on the stated parameter sets
``tests/cases/model/params_tt.txt``, ``params_ss.txt`` and ``params_ff.txt``,
characterised from the schematic) and from ``tests/logic/logic_functions.sv``
(rx_logic in Verilator on a behavioural lane). No transistor lane was run
for them. After 5.6 and 5.7 the whole logic bench ends with failures = 0
and reset_unknown_outputs = 0 in 23.2 CPU s.

5.4 Rebuilt summer levels 0.6 mV off the model
----------------------------------------------
The model prints no median of the ones, so the bench rebuilds the summer
output at the sampling phase from the parameter set. A first rebuild summed
pulses directly and missed the model's eye by up to 0.58 mV, because the
model sums linearly interpolated steps. The rebuild now sums steps the same
way and meets the model's eye and ones mean within 0.001 mV; the bench
refuses a rebuild that misses by more than 0.05 mV.

5.5 One-word dwell hidden by the search's step-back rule
--------------------------------------------------------
With DWELL 1 and CAL_WINDOW 4 at tt the search overshot by 1 code with the
trim's lag and by 1 code without it, so the lag did not show. The offset
search stops when its wanted step reverses and steps back to the better of
the last two windows, which absorbs a lag of less than a round, and the
round (about 6 words) is longer than the lag (4.35 ns, 3.3 words). With
CAL_WINDOW 3 the overshoot is 3 codes with the lag, 2 without it and 1 at
the reset dwell, and the case now runs there.

5.6 Eye-centring scan level taken from code 0
---------------------------------------------
Case ``r9_ff_offset`` (offset of e0 −126 mV, of e1 +126 mV) ended in status 8,
no open eye phase, and so did a training at the reset register values with
+126 mV on e1 alone. The scan level was SCAN_LEVEL/16 of the trained dlev
code, and that code carries the slicer's own offset. With +126 mV on e1 the
trained code was 12, so the scan code of 6 put the threshold near the median
of the ones and every phase counted ones below it.

The scan code is now c + (d − c) · SCAN_LEVEL/16, with c the calibrated code
and d the dlev of the slicer, the product rounded toward c. The calibrated
codes are latched as timing lock begins, because a trim forced through
OVERRIDE later also loads the offset search's codes (the R3 cases force
dlev to ±127 as equalisation starts, which would have moved c to the rail).
The case now trains with status 1 (dlev 89 and 13, both on the optimum
code, tap 7 against an optimum of 7), and the reset-value training with
+126 mV on e1 ends in status 1 after 61,437 model words.

The scan level is an exact fraction in code only. The characterised trim
tables are expansive overall but not convex everywhere, and c is negative
for a positive offset, so in threshold the level is not held to at most the
fraction. On the three stated tables, with SCAN_LEVEL 8 and d at least 16
codes above c, it lies between 0.40 and 0.60 of the error level above the
slicer's zero (0.51 for e0 and 0.58 for e1 in ``r9_ff_offset``), against
about 0.9 for e1 with the old rule. The logic holds no table, so a closer
fraction would need the table in the logic.

5.7 Settled tap one code off the rule's fixed point at ff
---------------------------------------------------------
Cases ``r3_ff_low``, ``r3_ff_high`` and ``r3_ff_cross`` settled at tap 6
against a threshold optimum of 8 (5.2 mV of h1 left), while the sign-sign
rule's own noise-free fixed point on the same levels is tap 7. The settle
rule accepted a block of 16 windows whose net movement stayed within ±2
codes and kept the codes where they stood. The trace shows the tap dithering
over 6, 7 and 8 and the levels over two neighbouring codes (42 and 43, 52
and 53) in every window, so the settled code was whichever code the dither
held when the block ended.

A quiet block now ends with every code set to its mean over the block's
windows, rounded to the nearest code with halves up, by a 16-step restoring
division of sums kept in offset binary. The three ff cases settle at tap 7
(h1 residual 2.3, 1.8 and 2.3 mV) and pass. Across the stated sets the fixed
point lies at most one code from the threshold optimum: tap 8 against 9 at
ss, 7 against 8 at ff from the rails (7 against 7 from reset), 7 against 7
at tt. That remaining code is the bias of the rule at the ones level, which
belongs to the summer's compression and the front-end gain. Every dlev is
within one code of its optimum.

Generic synthesis grew from 15,680 to 16,946 cells (1,903 to 1,992
flip-flops, the three block sums, the division remainders and the two
latched calibrated codes). The longest generic path stays at 79 gates.

5.8 Mission level check of the behavioural lane sampled the dither
------------------------------------------------------------------
After the settle change, case ``expansive_trim`` of the logic's own tests
failed with a mission dlev of e1 at 188.6 mV against 197 ± 7.5 mV. With
adaptation left on in mission the levels keep dithering, and the check reads
one word of that dither. On the old logic e1 dithered over codes 59, 60 and
61 (188.6, 193.2 and 197.9 mV) in the last 120 windows and was read at 61.
The check took the centred eye's opening as 1, while the trained separation
of 25 steps leaves a mission opening of 0.981, about 3.8 mV lower. The check
now takes its expected level from the opening measured in mission, as the
training check already did with the opening in equalisation, and keeps its
margin of 3 LSB.

5.9 Dwell case on the present blocks' parameter sets
----------------------------------------------------
The logic bench runs on parameter sets characterised from the blocks of
commit 8d84239 (``tests/cases/model``). Sets characterised from the present
blocks by ``scripts/model_case.py`` (trim tables clocked by clk_buf, first
trim step 2.77 mV at tt against 1.92 mV) passed every case but
``v3_one_word_dwell``: with a one-word dwell the search overshot by 2 codes
with the trim lag and by 2 without it (1 at the reset dwell), so the case
no longer separates the lag's overshoot. A larger step leaves less of the
lag's residue in codes. The stated sets were kept and the case stays as it
is; the finding stands in ``signoff/pending`` (``model_case_sets``).

5.10 Dwell case on sets of the present blocks
---------------------------------------------
The sets in ``tests/cases/model`` were characterised again from the blocks
of commit 0a5740b (balanced tap, lane wires, kick gain) by
``scripts/model_case.py --corner tt``, ``ss`` and ``ff``, one worker each,
756, 732 and 720 CPU s. On them the logic bench (run folder
``build/work/cases/logic``, 35.9 CPU s) passed every case but
``v3_one_word_dwell``: the search overshot by 2 codes with the trim lag and
by 2 without it (1 at the reset dwell), as in 5.9. From a code change to a
counted word takes about 4 words, so with a one-word dwell both arms decide
on the previous code, and the case measures that pipeline, not the ladder's
lag. It stays in the bench as a listed miss, printed by name and not
counted in ``failures``. A lag case at a dwell longer than the pipeline is
not written yet.

6. DFE summer and front-end gain
================================

Every figure below is from the schematic (ngspice 45, ASAP7 cards), from
``benches/summer.py``, ``benches/dfe/dfe_char.py`` or short DC and pulse decks
of the same blocks run in ``build/work/summer/``, in 6.9 to 6.17 from the
short kickback deck and the lane runs each entry names, and from 6.18 on
from the committed kickback bench and the review benches each entry names.

6.1 Summer limits at the ones
-----------------------------
The landed summer (32-fin lvt pair, 3.4 kohm loads with a triode PMOS across
each) had a gain of 3.3 at tt and fell to 70 % of it at 70 mV of input. With
boosts 3/3 the ones reached 147 mV at the summer input at tt (main cursor
129 mV plus 18 mV of other cursors over 22 UI), where the incremental gain
was 28 % of the gain at zero. The pair was made 16 fins of rvt (linear to
about 125 mV at tt, gain 1.9) and the CTLE load was lowered from 500 to
420 ohm, which brings the ones to 102 to 106 mV with boosts 0/5. The
incremental gain at the ones is now 73.6 % (tt), 75.2 % (ss) and 76.8 % (ff).

6.2 Lower CTLE current does not lower the gain
----------------------------------------------
Raising the CTLE bias resistor from 10 to 15 kohm (tail current down by a
third) cut the main cursor at the summer input by only 10 % at tt, boosts
0/5, because the pair runs near weak inversion and its gain follows the load
drop. The load resistor was changed instead. Halving it cut the main cursor by
a factor of 3.8 (boosts 2/2), and 330 ohm by 2.2 (boosts 0/5). 420 ohm was kept, with the summer pair
change above.

6.3 Tap legs starve on the low output
-------------------------------------
The follower legs (rvt, gate on the code bit, source near 0.355 V) need about
0.42 V at the tap node. With the main pair fully steered the low output sat
at 0.29 to 0.36 V, the legs went into triode and h1 fell to 74 % of its
balanced value at tt and 70 % at ff (code 6, half the output change between
the two tap sides, 0.4 V of input). The legs were replaced by rvt mirror legs
with 0.14 V of source degeneration and their code switches at the bottom, fed
from one reference that follows (vtop - Vgs)/R. The tap node then stayed
within 3 mV of the low output with the legs saturated.

6.4 Load and main pair still move h1
------------------------------------
With the mirror legs in place h1 steered was still 77 to 88 % on the low side
at tt. Two causes were found with a small-signal current injected into each
output. The triode PMOS across each load conducts hardest near vtop, so the
tap moved the high output only 89 to 93 % as far as at balance. The lvt pair
device that held the low output was in triode when fully steered (its gate
0.15 V above the common mode), which lowered the output impedance to about
80 % of the load. The triode PMOS was removed (plain 1.9 kohm loads) and the
pair became rvt (16 fins), which left the low side at 87 % (tt), 89 % (ss)
and 80 % (ff) and the high side at 106 to 108 % at code 6. A 10-fin rvt pair
did better (low side 91 to 94 %) but starved its tail at ss and left only
160 mV of linear output range there. The half-difference that the DFE
cancels is now within 3.1 % (tt), 2.1 % (ss) and 5.7 % (ff) of its balanced
value over codes 6 to 31 at 0.3 V of input.

A stacked pair (two 20-fin lvt devices in series per side) was tried first to
raise the output impedance. It changed nothing (9.9 % at ff), because the
device was in triode rather than short of output resistance.

6.5 Summer tail near triode, output CM moves with the tap code
--------------------------------------------------------------
With the rvt pair at a 0.53 V input common mode the tail's drain sits at about
0.13 V (tt), so the 12:1 mirror runs near triode and the summer draws 162 uA
at tt (202 uA landed). The MSB common-mode hold, set for a saturated tail, now
takes out too little: at the CTLE's output common mode the summer's output
CM falls by 22 mV (ss) to 28 mV (ff) from code 0 to code 31 (landed 4 to
6 mV). Doubling the hold conductance
over-corrected (+13 mV) and made the code 7 to 8 step 3.6 mV against an
average of 2.7 mV, so the hold was left as it was.

6.6 Boosts 3/3 leave the DFE idle
---------------------------------
A scan of every boost pair at tt (landed blocks) showed h1 at the summer input
within -2.5 to +0.4 mV for every pair from 2/3 up, so a trained tap has
nothing to cancel, and the long channel tail then makes 17 to 31 % of the
main cursor in ISI. One stage at boost 0 and the other at 4 to 6 gave the
lowest ISI with a positive h1 (0/5 at tt: h1 19 %, ISI beyond h1 18 % of the
main cursor). 0/5 was chosen.

6.7 Measurement fault caught by its test
----------------------------------------
The first ``h1_deviation_pct`` compared a fraction with a percentage when it
chose the worse of the two steered tables, so it always kept the first. The
known-answer test with tables of -7 % and +4 % in both orders failed on it,
and the comparison was fixed before the figures above were taken.

6.8 CPU
-------
``benches/summer.py`` takes 64 to 80 CPU s a corner (pulse run 20 to 25 s,
h1 sweep and DC curves the rest).

6.9 Slicer kickback onto the summer output
-------------------------------------------
Every figure below is from the schematic. The short deck (a run folder deck,
``build/work/kick/kick.py``, not committed) drives both summers from a
bench source behind the CTLE stage's 420 ohm at the lane's CTLE common mode,
with their real d and e slicers, the lane's cross-wired tap gates and one
clk_buf clocked from a 50 ohm bench source with 25 ps edges and the
deserialiser pins of the corner's characterisation as its load. The input
ramps slowly (60 to 80 clock cycles, 0.5 ps maximum step) through the data
threshold or through the error threshold at the trained dlev (codes 42, 37
and 38 at tt, ss and ff). For each odd cycle the deck reads the odd summer's
differential output at the rising crossing of ckn, at the crossing plus the
characterised aperture (the instant: 3.07, 4.06 and 2.40 ps) and 10 ps
after the instant, and the decisions of d1 and e1. Each run took 45 to
120 CPU s.

6.10 The step follows the previous bit, not the decision
--------------------------------------------------------
Near the data threshold at tt the step from the crossing to the instant
jumped from -3.5 to +8.8 mV one cycle after d1's decision turned from 0 to
1, and the jump stayed with every later cycle. Near dlev, e1's decision
moved the step by less than 0.01 mV (step -18.1 mV at a level of
142 mV, both decisions). A ramp with the odd summer's tap gates held static
(fb0p high, or fb0n high) instead of driven by d0 showed no dependence on
either slicer's own decision (below 0.01 mV), and the two gate states gave
steps at the instant of +13.5 and -5.9 mV at the data threshold (19.4 mV
apart), with tap code 0 and with the trained code 7 alike (19.0 mV apart).
The data threshold, read at the clock crossing, sat at -11.4 and +6.2 mV,
17.6 mV apart. The conducting tap device hangs the tap DAC's node (ntc) on
one summer output, so the two outputs carry unequal capacitance that
follows the previous data bit, and the slicers' common-mode kickback (the
drains and the tail falling at the clock edge) becomes a differential step
of either sign. This is what the lane's error-word check sees as levels
spread by the previous decision (3.11 and 3.17). The same
deck gives a step that falls with the level (slope -0.19 at tt, -0.20 at
ff, -0.15 at ss), the linear part that takes the summer eye from the
crossing to the instant down by about a fifth.

6.11 Textbook neutralisation alone
----------------------------------
Cnp and Cnn of 80 aF (inp to dn, inn to dp, the input device's Cgd of
77.8 aF in saturation from its operating point at tt, 67.7 aF of it
extrinsic) cut the level slope at tt from -0.19 to -0.13 and took the data
threshold shift from the error slicer at code 42 beside it from -3.05 mV to
0.00 mV (tap gates static, code 42 against code 0). The previous-bit step
at the instant grew from 19.4 to 23.1 mV and the threshold spread from
17.6 to 25.9 mV, because the neutralising capacitors add their own
common-mode kick, which the unequal summer load turns into a differential
step like the rest. Cost at tt: summer bandwidth 43.65 to 40.42 GHz,
slicer input capacitance in reset 0.135 to 0.215 fF, DFE loop (deck
``benches/dfe_loop.cir``) 30.78 to 31.50 ps. Not taken alone.

6.12 Common-mode kick returned from the clock
---------------------------------------------
Capacitors from each input to the slicer's own clock return charge of the
opposite sign at the clock edge. At tt the previous-bit step at the instant
(static tap gates) was 7.2 mV with 200 aF, 4.5 mV with 300 aF, and 2.9 mV
with 400 aF beside 80 aF of neutralisation (threshold spreads 8.0, 5.5 and
4.5 mV; level slope -0.08). With 400 aF and 80 aF the step was 7.6 mV at
ff (27.9 without) and 3.8 mV at ss (13.7). The later part of the kick is
not cancelled: 10 ps after the instant the previous-bit difference was
about 17 mV at tt against 23 mV without, and it decays with the summer's
own time constant.

The ff and tt lanes on 400 aF and 80 aF stopped in the characterisation
(``build/work/kick/lane_ff_n80c400`` and ``lane_tt_n80c400``): the paths run's
edge-minus-data offset moved by 0.065 ps (ff) and 0.094 ps (tt) between its
last two edges, against the 0.05 ps that it must settle to. Rerun on the
same paths deck at tt, 400 aF to the clock alone gave offsets of -0.611,
-0.646 and -0.556 ps, and 80 aF of neutralisation alone 0.361, 0.361 and
0.355 ps, as the present slicer (0.362, 0.363 and 0.357 ps). The clock-coupled capacitors
make the slicer's clock pin load depend on its input node, so a data line
(two slicers behind the summer's 1.9 kohm) no longer matches an edge line
(one slicer behind 420 ohm and the fixed dummy of rx_lane.sp), and the
offset shifts by about 1 ps and wanders by up to 0.09 ps from edge to
edge. Cost at tt of 400 aF and 80 aF: summer bandwidth 43.65 to 29.46 GHz,
slicer input capacitance in reset 0.135 to 0.615 fF, DFE loop 30.78 to
33.73 ps (tap settling 10.49 to 13.33 ps), 39.31 to 43.15 ps at ss.

6.13 Neutralisation with 200 aF to the clock
--------------------------------------------
With 200 aF the paths deck's offsets were -0.224, -0.243 and -0.207 ps at
tt and -0.502, -0.491 and -0.499 ps at ff, within the 0.05 ps settling
check by 0.014 ps at tt. Against the present slicer, with static tap gates:

========  ===================  ===================  ============  ============
corner    step at instant      threshold spread     level slope   DFE loop
          (mV, before/after)   (mV, before/after)   before/after  (ps)
========  ===================  ===================  ============  ============
tt        19.4 / 7.2           17.6 / 10.9          -0.19/-0.12   30.78/32.61
ss        13.7 / 7.1           11.6 / 10.7          -0.15/-0.07   39.31/41.69
ff        27.9 / 17.4          24.4 / 21.0          -0.20/-0.18   25.15/26.54
========  ===================  ===================  ============  ============

The error slicer at code 42 beside the data slicer moves the data threshold
by -0.04 mV (-3.05 mV before). Summer bandwidth 43.65 to 34.06 GHz at tt
(35.61 to 27.25 at ss, 51.08 to 41.29 at ff), gain at 6 GHz 1.800 to
1.790, slicer input capacitance in reset 0.135 to 0.415 fF. The deck's
supply energy per clock cycle (two summers, four slicers, clk_buf) rose from
59.3 to 60.3 fJ at tt.

6.14 Lanes on neutralisation with 200 aF to the clock
-----------------------------------------------------
``benches/lane.py`` at ff and tt (run folders ``build/work/kick/lane_ff``
and ``lane_tt``, two segments each, characterised at the corner, trained
on the model, 572 bits compared) against ``build/work/lane/final_ff`` and
``final_tt`` of the main tree:

==============================  ===============  ===============
figure                          ff before/after  tt before/after
==============================  ===============  ===============
sch_prbs_errors                 0 / 0            0 / 0
sch_err_mismatches              1 / 0            0 / 0
sch_err_fit_misfits             21 / 4           19 / 11
sch_err_band_e0_mv              7.27 / 3.80      7.11 / 2.54
sch_err_band_e1_mv              6.37 / 4.71      9.44 / 5.03
sch_err_checked                 186 / 211        162 / 198
sch_err_threshold_e1_mv         119.0 / 128.8    127.7 / 124.6
sch_err_table_e1_mv             152.9 / 154.7    145.2 / 146.9
sch_eye_mv                      242.1 / 243.8    251.8 / 245.7
sch_eye_instant_mv              195.4 / 222.0    205.7 / 227.2
model_eye_mv                    247.6 / 252.3    253.8 / 251.2
eye_error_pct                   2.26 / 3.47      0.77 / 2.23
sch_phase_offset_steps          2.51 / 1.13      1.68 / 1.87
sch_dfe_loop_ps                 25.15 / 26.54    30.78 / 32.61
sch_energy_pj                   0.2772 / 0.2805  0.2075 / 0.2085
model_train_tap                 8 / 8            7 / 8
trained dlev (e0, e1)           38 / 52          42 / 58
char_trim_lsb_mv                3.17 / 2.26      2.77 / 1.88
char_trim_range_pos_mv          584.7 / 446.9    516.8 / 388.8
char_aperture_data_ps           2.40 / 2.72      3.07 / 3.74
sch_bench_cpu_s                 3358 / 3471      2679 / 2736
==============================  ===============  ===============

The clock spacings stayed within 0.2 ps of the earlier runs (data 82.96 to
83.05 ps at ff, 83.42 to 83.54 ps at tt). The ff miss of ``error_words`` is
gone and ff now meets the 2-step ``phase_offset`` row. The trim gain fell
by about 30 % at both corners. Part of the old gain was the trim pair's own
kick. The auxiliary pair's drain imbalance reached the inputs through the
input pair's Cgd, which the neutralisation now cancels, so the table moved
and the model trained dlev to higher codes. The first trim step now meets
the 2.5 mV first-cut target at tt and ff.

6.15 ss lane stopped on the summer delay
----------------------------------------
The ss lane (``build/work/kick/lane_ss``, 332.7 CPU s) stopped in the model:
``summer_delay 1.24607e-10 s out of range``. The characterisation's step
delay pairs every zero crossing of the summer input with the next output
crossing, and the input starts at exactly zero, so a crossing at 0 ps is
counted. The present slicer leaves an output crossing at 0.65 ps, which
pairs with it, so the landed figures already average in a false 0.65 ps
(final_ss: 2.59, 2.30 and 0.65 ps, mean 1.85 ps). With the new slicer the
output has no crossing there, and the input crossing at 0 ps pairs with
the output's crossing at 366.46 ps (true delays 3.85 and 3.51 ps), giving
124.6 ps. The characterisation now takes the delay from whole swings of the input
and output only (``rajolo/characterise.py``, ``swing_crossings``). On the
present blocks it reads 2.20, 2.44 and 2.22 ps at tt, ss and ff (runs
``final_*``, against 1.64, 1.85 and 1.62 before). The figure only feeds
the model's check of its pulses' time origin, so no trained code moved.

6.16 Data threshold moved by the error slicer beside it
-------------------------------------------------------
With the tap gates static and the deck's ramp, the data slicer's threshold
at tt moves by -3.05 mV when its error slicer goes from trim code 0 to 42
(present slicer), by 0.00 mV with 80 aF of neutralisation alone, and by
-0.04 mV with neutralisation and 200 aF to the clock. The figure of
``model_data_offset_kickback`` was -4.0 mV at code 42 on the
characterisation's own threshold deck. That deck was not rerun.

6.17 Clock-coupled cancellation fails R5, not taken
---------------------------------------------------
With the delay measure mended, the slicer of 6.13 was run in the lane at
every corner beside the eye-centring change of 3.22 (run folders
``build/work/comb/lane_{tt,ss,ff,ss_w2}``, schematic, 572 bits each) and
in the review benches R5, R8, the summer bench and the clk_buf gate bench.

=======================  ======  ======  ======  ======
figure                   tt      ss      ff      ss_w2
=======================  ======  ======  ======  ======
sch_prbs_errors          0       0       0       0
sch_err_mismatches       0       0       0       0
sch_err_fit_misfits      11      22      4       20
sch_eye_mv               245.7   169.4   243.8   170.4
sch_eye_instant_mv       227.2   163.9   222.0   164.3
eye_error_pct            2.23    2.47    3.47    3.58
phase offset even, odd   -1.72,  1.76,   -1.13,  0.42,
(steps)                  -1.87   1.58    -0.83   0.23
sch_dfe_loop_ps          32.61   41.69   26.54   51.10
char_trim_lsb_mv         1.88    1.66    2.26    1.77
=======================  ======  ======  ======  ======

Every lane row held, and R8, the summer bench and the gate bench passed at
their corners, but R5 failed: the differential residual at the summer
with ``cal`` asserted and PRBS7 at the pads rose to 4.43 mV at ss and
6.87 mV at ff against 1 mV. The clock-coupled capacitors put the clock on
both summer outputs, and the outputs' unequal load turns it into a
differential step even with the inputs isolated. The slicer was therefore
not changed. The cause of the previous-bit step is the summer's tap load,
which follows the previous bit (6.10), so the fix belongs in the summer:
a load that stays balanced whichever tap device conducts. That stands in
``signoff/pending`` (``summer_tap_kickback``).

6.18 Dummy tap pair and the load on its node
--------------------------------------------
The fix named in 6.17 was made in the summer. A second tap pair (Nbp and
Nbn, 24 fins of slvt each, as Ntp and Ntn) hangs a node that carries no
current (ntd) on the output that the conducting tap device leaves free, so
each output always carries one conducting device and one node behind it.
ntd then needs the load that ntc presents to the kick, and ntc is not a
plain capacitor. An AC deck of the tap DAC alone at tt
(``build/work/summer/ntc``, ntc held at its operating point through 1 H)
gave the admittances in the table below at 20 GHz, because the legs'
common gate (vbt) follows ntc through their Cgd and the leg current follows
vbt. Replica legs gated from vbt would couple ntd into ntc through that
node.

=========  ================  ================
Tap code   Capacitance (fF)  Conductance (uS)
=========  ================  ================
0          0.23              12
8          0.40              33
31         1.03              100
=========  ================  ================

The loads were therefore compared in transient, in a run-folder deck
(``build/work/summer/kick``, an early form of ``benches/char/kick.cir``
with the input ramped over +-60 mV in 12 cycles a state, tap code 8 and a
1 ps maximum step). The figure is the difference between the two states'
steps at a level of zero (previous bit one minus zero), and each run took
36 to 46 CPU s.

=======================================  ===============
Load on ntd                              Step at tt (mV)
=======================================  ===============
wire capacitor only                      +0.59
rvt device of 31 fins, held off          -0.57
five replica legs, switches held off     -0.22
rvt device of 16 fins, held off          -0.09
=======================================  ===============

The 16-fin device was taken (Nbl). In the same deck it gave -0.14 mV at ss
and -0.15 mV at ff, and at tt +0.09 mV at code 0 and +0.14 mV at code 31.
The summer without the dummy pair gave 9.49 mV at tt and 7.19 mV at ss
there.

6.19 Tap gates held by sources
------------------------------
The committed bench of 6.20 drives the odd summer's tap gates from the even
data slicer's latch, as the lane does. With the gates driven from ideal
sources instead (run folders ``build/work/summer/static/*_tt``, tt, tap
code 8) it gave the previous-bit steps below, against -0.18 mV with the
16-fin load and the latch.

=======================================  ===============
Load on ntd, gates from sources          Step at tt (mV)
=======================================  ===============
wire capacitor only                      -1.18
five replica legs, switches held off     -1.74
rvt device of 16 fins, held off          -1.61
=======================================  ===============

Every load moves by -1.5 to -1.8 mV against its figure in 6.18, where the
latch drove the gates (over a wider ramp, with the steps compared at a
level of zero). This part follows the gate drive, not the load on ntd, so
no load removes it with ideal sources, and the load was sized with the
latch in place. The summer without the dummy pair gave 11.90 mV with
ideal sources and 10.10 mV with the latch.

6.20 Committed kickback bench
-----------------------------
``benches/kickback.py`` (``make review-kick``) replaces the run-folder deck
of 6.9. Its deck (``benches/char/kick.cir``) drives each summer from its
own source behind the CTLE stage's 420 ohm at the lane's CTLE common mode,
with its real data and error slicers (error trim code 40, tap code 8), the
lane's cross-wired tap lines and wire capacitors, and one clk_buf clocked
from 50 ohm sources with 25 ps edges and loaded with the deserialiser's
clock pins from the characterisation. The even summer's input (+-0.1 V)
holds the even data slicer's decision, which sets the odd summer's tap
gates through the latch, and flips once, so the previous bit is one for
24 clock cycles and then zero for 24. In each state the odd summer's input
ramps over +-15 mV of output about that state's DC threshold. For each odd
clock the bench reads the odd summer's differential output at the rising
crossing of ckdn and at the crossing plus the aperture of the
characterisation's aperture job, and the odd data slicer's decision 80 ps
later, at a 1 ps maximum step. A line through each state's steps (instant
minus crossing) gives both steps at the mean of the two thresholds, and the
bench fails when their difference exceeds 2 mV. The thresholds come from
the decisions, at a resolution of 1.25 mV.

The table below holds the bench's figures on the summer of commit 07cec71
(``--cells``, run folders ``build/work/summer/review/old_kick_CORNER``) and
on the summer with the dummy pair (``kick_CORNER``), schematic.

========  ==================  ==================  ===============  =======
Corner    Previous-bit step   Threshold, one      Level slope      CPU s
          (mV)                minus zero (mV)                      (after)
========  ==================  ==================  ===============  =======
tt        10.10 / -0.18       -11.21 / 0.15       -0.178 / -0.183  105.4
ss        7.48 / -0.17        -8.42 / 1.35        -0.132 / -0.133  113.5
ff        14.74 / -0.34       -16.45 / 0.10       -0.178 / -0.174  106.0
========  ==================  ==================  ===============  =======

The before runs took 90 to 145 CPU s. On the old summer this deck reads a
smaller step than the deck of 6.9 (19.4, 13.7 and 27.9 mV). With the gates
from sources (6.19) it reads 11.90 mV at tt. The old deck is gone, so the
rest of the difference was not traced.

6.21 DFE loop and R5 with the dummy pair
----------------------------------------
Each tap line now drives two gates. R8 was run with ``review.py r8`` and
``r8w2`` (doubled wires) in ``build/work/summer/review/r8_CORNER`` and
``r8w2_ss``, 9 to 10 CPU s each. The earlier figures are those of 6.13 at
tt and ff, which the same deck on a copy of commit 07cec71 repeats
(``build/work/summer/before_r8_tt`` and ``before_r8_ff``), and of that copy
at ss (``build/work/summer/before_tree``).

==========  ==============  ===============  ===============
Corner      DFE loop (ps)   Feedback (ps)    Tap settling
            before/after    before/after     (ps) before/after
==========  ==============  ===============  ===============
tt          30.78 / 29.10   20.30 / 20.93    10.49 / 8.17
ss          39.31 / 37.42   26.93 / 27.73    12.38 / 9.69
ss, 2x      48.79 / 46.23   32.11 / 32.87    16.68 / 13.36
ff          25.15 / 23.52   16.40 / 16.93    8.75 / 6.59
==========  ==============  ===============  ===============

The feedback arrives 0.5 to 0.8 ps later under the doubled gate load and
the tap settles 2.2 to 3.3 ps sooner, so the loop is shorter at every
corner. R5 with the dummy pair (``review.py r5``, run folders
``build/work/summer/review/r5_ss`` and ``r5_ff``) left a residual of
0.024 mV at ss (534.9 mVppd at the pads, 86.6 CPU s) and 0.004 mV at ff
(459.5 mVppd, 81.8 CPU s), against 1 mV.

6.22 Summer bench with the dummy pair
-------------------------------------
``benches/summer.py`` was run on a copy of commit 07cec71
(``build/work/summer/before_CORNER``) and on the summer with the dummy pair
(``build/work/summer/after_CORNER``). The table below gives both.

===============================  ===============  ===============  ===============
Figure                           tt               ss               ff
===============================  ===============  ===============  ===============
pulse_h0_mv                      144.9 / 143.3    104.1 / 102.5    151.6 / 151.7
pulse_h1_mv                      24.15 / 27.71    27.89 / 30.70    26.89 / 26.40
pulse_h1_codes                   8.89 / 10.21     10.92 / 12.04    9.13 / 8.96
pulse_isi_mv                     27.24 / 26.15    22.01 / 21.17    40.48 / 41.01
pulse_dfe_eye_mv                 234.7 / 233.2    163.9 / 162.5    221.6 / 221.1
summer_gain_ones_pct             73.61 / 73.52    75.15 / 75.05    76.81 / 76.81
summer_h1_lsb_mv                 2.731 / 2.730    2.624 / 2.620    2.956 / 2.955
summer_h1_full_mv                83.57 / 83.57    78.41 / 78.40    90.65 / 90.65
summer_h1_steered_dev_pct        3.099 / 3.098    2.092 / 2.091    5.723 / 5.720
summer_cpu_s                     121.2 / 131.9    131.3 / 140.1    106.9 / 130.4
===============================  ===============  ===============  ===============

The tap tables and the DC curve moved by less than 0.2 %. The pulse at the
summer output moved by less than 2 mV (its peak by -0.6 to -0.7 mV, the
sample one UI after the peak by +0.45 to +1.94 mV), but the bench takes its
cursors where a one-tap DFE eye is largest, and that instant moved by one
1 ps step at tt and ff and by two at ss, which moves h0 and h1 further.

6.23 The kick as a characterised gain
-------------------------------------
The characterisation's kick job runs the deck of 6.20 with the input ramped
over +-60 mV in 12 cycles a state, and fits one slope to both states with
an offset for each. ``slicer_kick_gain`` is 1 plus that slope. Run alone on
the corner's operating point, clock pins and data aperture
(``build/work/summer/charkick/new_CORNER``, schematic), it gave the figures
below. The slope is steeper over the narrow ramp of the review bench, whose
gain is given beside them. U1's ratio of the lane's eye heights at the
instant and at the clock pin (CI run of commit 075a804, summer without the
dummy pair) is given for reference.

========  ===========  =============  ========  ===========  ==========
Corner    Gain         Fit residual   CPU s     Review       U1 ratio
                       (mV rms)                 bench gain
========  ===========  =============  ========  ===========  ==========
tt        0.828        0.30           40.5      0.817        0.817
ss        0.871        0.10           41.7      0.867        0.858
ff        0.828        0.16           37.6      0.826        0.796
========  ===========  =============  ========  ===========  ==========

In a whole characterisation at tt (``rajolo/characterise.py --corner tt``,
``build/work/summer/char_tt``) the job wrote ``slicer_kick_gain 1
0.827569091`` and ``char_kick_fit_mv`` 0.30, and its run took 43.4 of the
characterisation's 772 CPU s.

7. Characterisation
===================

Every figure below is from the schematic, from ``rajolo/characterise.py`` and
its decks in ``benches/char`` or from short runs of the same decks, at tt
unless a line says otherwise. CPU figures were taken on this machine with
other runs beside them, so they vary by about 20 % from run to run.

7.1 Operating points in a loop
------------------------------
The summer's h1 against tap code was first taken as 130 operating points in a
control loop: 28 CPU s, each point starting from nothing and stepping gmin
through the slicers' feedback latches. The trim ladder took 13 s the same
way. Both became DC sweeps, the tap and trim codes following a swept source
through bit-decoding sources, so each point starts from the last: 8 s for the
whole summer deck and 0.4 s for a ladder. The tap tables later went back to
operating points (7.14).

7.2 Trim ladder settling stopped
--------------------------------
The settling run stopped with 'timestep too small' at the slicer inputs
before the code step: with nothing switching, trapezoidal integration rang on
the long steps. The deck runs with Gear integration.

7.3 First decision after an operating point
-------------------------------------------
A slicer's first decision after the operating point is not that of a running
slicer: the aperture came out 4.15 ps against 3.33 ps on the second and third
edges, and the threshold at trim code 63 10 % high (150.8 mV against 138.2 and
138.5 mV). The operating point leaves the slicer fully reset, which the lane's
83 ps reset phase does not. Aperture and threshold tries now decide on the
second clock edge, the first priming the slicer.

7.4 Threshold against time step
-------------------------------
A 3 ps maximum step moved the threshold at code 21 by 4 % (38.1 against
36.5 mV). At 1 ps it agrees with 0.5 ps and 0.25 ps within 0.1 %, so the
threshold decks stay at 1 ps.

7.5 Trim gain set by the slicer beside it
-----------------------------------------
Driven through a resistor alone, the data slicer's threshold at code 21 was
47.3 mV; with the error slicer clocked beside it on the same node, as in the
lane, 58.0 mV, and behind the real summer 56.0 mV. The real summer cannot
reach the thresholds of codes above about 100, which lie beyond its clip. The
data table is measured behind a resistor equal to the summer's measured
output resistance (1760 to 1960 ohm at tt) with the error slicer clocked
beside it; the real summer gives 4 % lower thresholds at codes 21 and 63. The
edge table, behind the CTLE stage's 500 ohm, is within 1 % of one measured
behind a real CTLE stage with both summers on its output.

7.6 Seeded brackets missed
--------------------------
Brackets set from the threshold-to-ladder ratio of the knot below, +-20 %,
missed five of ten codes: the ratio was taken from the slicer pin, which sits
7 % under the driver's level the bisection steps, and the ratio grows up to
16 % from knot to knot. The ratio is now taken on the driver's level, the
bracket is -8 % to +25 % about the prediction, and a missed code runs again
over the whole range.

7.7 One code a cycle in the interpolator sweep
----------------------------------------------
On the single-mixer interpolator the first odd edge after a code step came
0.6 cycle after the retime and carried 0.2 to 0.4 ps of the previous code
(even 0.06 to 0.1 ps); a cycle later both were within 0.02 ps. On the
two-mixer interpolator a held code moves by at most 0.16 ps in its second
cycle. The sweep keeps one code a cycle and fails when a held code moves by
half a step.

7.8 Carries and quadrant steps in the sweep
-------------------------------------------
On a later revision of the interpolator, held codes 32 and 96 moved their
odd edges by 0.46 and 0.50 ps in their second cycle at tt, against 0.16 ps
or less elsewhere. At ss the coarse carry at code 8 moved 0.55 ps (even) and
the fine codes 47 and 111 0.32 to 0.34 ps (odd). Every coarse carry and
quadrant step (the multiples of 8) is now held and taken in its second
cycle, which adds 16 cycles; fine codes 20, 47, 84 and 111 are held to bound
the first-cycle error of the others, printed as char_settle_even_ps and
char_settle_odd_ps. The next ss run stopped on held code 16, which moved
0.69 ps, more than the half step that the check allowed any hold. The check
now applies to the fine codes, whose first cycle the table uses; the carries
print their move as char_settle_carry_even_ps and char_settle_carry_odd_ps.

7.9 Start-up edges taken for the first step
-------------------------------------------
With one settling cycle the odd line's start-up edges were still moving
earlier by 1.06 ps when the first code step was launched, and the sweep took
that move for the step: every odd code was read one cycle early, and the holds
moved by 1.2 to 1.5 ps. The first step is now found as the first edge that
moves later than the edge before it.

7.10 Sweep cost
---------------
Over 24 codes at tt, against a 1 ps run with the lane's slicers (144 s):
2 ps with the slicers 92 s, +0.16 ps; one slicer a line and one clock pin as
its measured capacitance 74 s, +0.46 ps; both pins as capacitance 63 s,
+0.75 ps; at 3 ps 59 s, +0.89 ps, and 4 ps 53 s, +1.21 ps, spread over
+-0.17 and +-0.4 ps. reltol 2e-3 and trtol 14 changed neither time nor
result. The spread across codes at 2 ps is +-0.04 ps, so the sweep runs at
2 ps with both pins as capacitance and is referred to a 1 ps run of both
paths with the lane's slicers. Whole characterisations then took 358, 333
and 498 CPU s at tt, ss and ff; the sweep was 194, 184 and 277 s of that.

7.11 Sweep codes from the odd mixer
-----------------------------------
Taking codes 64 to 127 from the odd line at codes 0 to 63 would halve the
sweep. At tt the two differ by -0.6 to +0.6 ps, a spread of 1 ps, so the
whole sweep stays.

7.12 Paths run settles slowly
-----------------------------
From its operating point the interpolator's edges settle by a factor of about
15 a cycle (11 ps, 0.8 ps, 0.06 ps late), and a four-cycle paths run failed
its settling check by 0.057 ps. The paths run and the sweep start from the same
operating point and clocks, so the paths run is now compared with the sweep
edge for edge before the sweep's first step, three cycles in, and the
edge-minus-data offset, which settles at once, is taken over its last two
edges.

7.13 Summer not steered at 0.4 V
--------------------------------
The summer of the working tree still has 5.6 % of its gain at 0.4 V
differential input, so the first run stopped on a check that asked for 5 %.
The input cannot go further in the lane, so the check became the figure
char_summer_end_gain.

7.14 Steered h1 read two ways
-----------------------------
The characterisation first took h1 with the main pair steered as the shift
of the summer output from tap code 0, on the side that the tap pulls low,
at 0.4 V of input. The summer bench (``benches/summer.py``) takes half the
output change between the two tap gates, which is what the tap cancels
between a bit after a zero and a bit after a one, at 0.3 V. On the same
summer the first gave -1.2 to -3.1 mV at codes 8, 16 and 24 and 13 mV at
code 31 (ratio 0.16), because the common-mode hold on tap3 and tap4 takes
main-tail current that a fully steered pair passes to one output; the second
gave 3.1 % at most over codes 6 to 31. The model's table follows the second
definition. A DC sweep of every code with the main pair steered and either
tap gate stopped at code 17 or 24 with 'timestep too small' in the slicers'
held nodes, also with ``itl2=200``, so the characterisation runs the summer
bench's own deck (``benches/dfe/summer_h1.cir``, one operating point a code,
side and input), read by ``rajolo/taps.py``. It costs 68 CPU s at tt against
about 8 s for the sweeps, and the whole characterisation took 567 CPU s at
tt.

7.15 Trim table taken with a bench clock
----------------------------------------
The trim tables were measured with the slicer clocked from a 50 ohm pulse
source, while every slicer in the lane is clocked by clk_buf. With the bench
clock the data table put trim code 54 at 143.1 mV. With clk_buf loaded as in
the lane it is at 199.5 mV, and the data range grew from +-388.7 to
+-516.8 mV. The model trained the error slicers to code 54 at tt, and in the
transistor lane (run ``build/work/lane/tt_first``) they never decided 1,
because the summer's ones reached at most 156.7 mV at the clock crossing in
segment 0 and 159.2 mV in segment 1. Both threshold decks now clock the slicer
through clk_buf with its lane loads (the deserialiser pins as measured, two
clock pins on the other line, the edge line's dummy). On the new parameters
the model trains dlev to code 42 (145.2 mV on the table) at tt with status 1.

The first clocked version cost 94.0 CPU s (data) and 86.7 CPU s (edge)
against 43.0 and 22.4 CPU s for the bench clock in ``tt_first``, 9 codes of
9 tries each, with the odd edge slicer clocked beside the edge slicer.

7.16 Trim ladder and settling under a clock
-------------------------------------------
Both run with the slicer in reset. Clocked through clk_buf at code 54, the
ladder voltage at the clock crossings was 59.17 to 59.25 mV against 59.14 mV
from the DC sweep, and the settling time constant read at the crossings after
a step to code 64 was 4.31 ns against 4.35 ns unclocked. Neither moves, so
both decks stay unclocked.

7.17 Operating points of the clock paths
----------------------------------------
Gmin stepping fails on the two interpolators of the paths run (dynamic and
true gmin stepping both fail) and spends 36.1 CPU s before source stepping
finds the operating point. Source stepping from the start takes 2.6 CPU s.
The paths run fell from 62.5 (``tt_first``) to 18.7 CPU s, with its four
results within 0.001 ps. The sweep's operating point took 9.1 CPU s of gmin
stepping. With source stepping its table is within 1e-5 ps of the table of
``tt_first``, and the paths run and the sweep still start from one solution.

7.18 Threshold tries
--------------------
Each threshold try's operating point steps gmin through about 500 Newton
iterations. Skipping the direct attempt (noopiter) leaves the solution
unchanged and saves about 100 of them. Source stepping alone was faster but
left the feedback latch at 0.41 V, a metastable point, and is not used there.
Check code -127 is a mirrored bisection of knot 127 on a symmetric slicer, so
its error was exactly 0 in every run; codes -36 and -86 still check that the
table is odd. Eight tries resolve 0.7 mV at code 127, against a half step of
2.4 mV there. With these three changes the data deck fell from 94.0 to
53.7 CPU s, and the table moved by 0.05 mV or less at codes 1, 54 and 127.

The odd edge slicer, clocked on the other phase beside the edge slicer,
raised the edge thresholds by 0.4 mV at code 24 and 2.3 mV (0.6 %) at code
127, and left code 1 unchanged, at a cost of 86.7 against 48.6 CPU s. It is
left out, as it was before, and the edge deck now takes 35.0 CPU s.

7.19 Pulse run time step
------------------------
At a 2 ps maximum step the pulse responses stay within 0.034 mV (input) and
0.062 mV (output) of the 1 ps run, once aligned on time. The record's onset
moved by one 1 ps sample. The run fell from 19.8 to 11.9 CPU s.

7.20 Tried and not taken
------------------------
The sweep at a 2.5 ps maximum step took 147.3 against 177.5 CPU s, but its
table moved by up to 0.15 ps against the 2 ps run after their common offset
was removed, so the sweep stays at 2 ps.

Five knots (1, 40, 72, 104 and 127) fit a dense data table (every eighth
code, 176.4 CPU s) within 0.53 mV, against 0.42 mV for the six knots. The
step from code 1 to code 40 raises the threshold-to-ladder ratio by 23 %,
close to the +25 % end of the seeded bracket, so a missed bracket and a wide
rerun would be likely at another corner. The six knots stay.

7.21 Whole characterisation
---------------------------
With every change above, ``rajolo/characterise.py`` took 444.0, 422.7 and
434.6 CPU s at tt, ss and ff, with other members' runs on the machine (the
sweep alone 228, 220 and 257 s). The data tables reach +-516.8, +-451.5 and
+-584.7 mV and the edge tables +-368.7, +-339.1 and +-408.0 mV. No bracket
missed. On these parameters the model trains dlev to codes 42, 37 and 38,
with status 1 at every corner.

8. Model
========

Every figure below is from the model (``build/model/Vmodel_top``) on the
synthetic parameter set ``tests/cases/model/params_synthetic.txt``.

8.1 Reset never reached rx_logic
--------------------------------
The first run stopped at the first clk_logic edge: rx_logic drove boost 0/0
against the characterised 3/3. rst was high from time zero, so the logic's
asynchronous reset saw no rising edge and its release synchroniser came up
released. The harness now starts rst low and raises it once before the first
clock edge, as the deserialiser does.

8.2 Table index rounded instead of truncated
--------------------------------------------
The word latency came out one word long (``int'(x + 0.5)`` rounds in
SystemVerilog, so 4.5 became 5), and the step-response lookup took the next
sample for fractions above one half. Both use ``$floor`` or the plain
rounded value now. The known-answer eye tests of ``tests/test_model_run.py``
hold the lookup to 0.05 mV.

8.3 Jitter transfer 0.3 dB under H at every tone
------------------------------------------------
With 0.1 UI tones the measured transfer sat 0.30 to 0.35 dB below
H(j2*pi*F) from 4.73 kHz to 473 kHz, 0.31 dB even at 4.73 kHz where H is
0.04 dB. The loop tracks the edges exactly (a +100 ppm offset gives a phase
slope of 1.19998e6 UI/s against 1.2e6), but the trace reads the data clock's
own sampling instant, and the synthetic interpolator's INL ripple (0.3 ps,
period 32 codes) gives the data interpolator a local gain 3 % lower at its
code than the edge interpolator at pi_d + separation. This is the model
working as intended: the figure counts the data clock's own jitter, so a real
interpolator's INL shows up the same way. No change.

8.4 Model binary took 157 s to build
------------------------------------
A clean ``make model`` wrote 17.6 MB of C++ and took 157 s of wall time on
two threads, almost all of it one function of 210,000 lines. Verilator had
copied the timed word task, with every block function under it, into each
call site of ``run_words`` in the main process. The words now run in one
process of their own, which the main process starts and waits for by event:
the C++ fell to 2.4 MB and the build to 35 s, with the same training (58,547
words) and the same 0.6 s a training run.

8.5 Jitter peaking 0.265 dB at tt
---------------------------------
On a tt characterisation of the working tree at boost 0/5, the model bench
measured 0.265 dB of jitter transfer peaking (at 10.2 kHz) against the
0.25 dB limit, and 0.236 dB at 4.73 kHz where H(j2*pi*F) is 0.043 dB. The
loop itself follows H: the trained pi_d, read in nominal steps, gives -0.12 dB
at most. The interpolator's steps run from 0.58 to 1.52 LSB, and at the
trained pi_d = 19 the data clock moves 1.066 LSB a code against the 1.039 that
the dithered edge clock averages at pi_x = 51, which adds 0.22 dB at every
tone. The fix lies in the interpolator's linearity; the model reports both
figures (model_jtran_peaking_db and model_jtran_code_peaking_db).

9. Crossed corners
==================

The figures of these entries come from ``scripts/crossed_corners.py`` on
the blocks of commit 1cb74f5: the seven short benches at the four
crossings (run ``crossed``, 3,717 CPU s) and at ss and ff (run ``locked``,
1,982 CPU s), the first 53 words of R4 at ss_rc_low (run ``r4``, 541 CPU s)
and single operating-point decks of the interpolator. All are schematic
figures. ``doc/corners.rst`` holds the whole table.

9.1 Summer past its linear range at ss_cold
-------------------------------------------
At ss models, 0.665 V, 0 C and R and C × 1.15, ``benches/summer.py`` gave
a gain at the ones level of 56.0 % of the gain at zero against 70 % (75.2 %
at ss). The summer's supply current is the same as at ss (124 against
126 µA), but its pair's overdrive is lower at 0 C: the gain at zero rises
from 1.491 to 1.769 and the input at 70 % of it falls from 130 to 112 mV.
The CTLE gains in the same way, so the ones level rises from 105.8 to
125.2 mV. With the ss ones level the cold summer would still give 67.1 %.
The ISI beyond h1 is 34.1 mV against the 30 mV allocation (22.0 at ss).
Not mended. See 9.4.

9.2 Summer past its linear range at ff_rc_high
----------------------------------------------
At ff models, 0.735 V, 0 C and R and C × 1.15, the gain at the ones level
is 43.1 % (76.8 % at ff) and h1 steered is -10.7 % from balanced at code 7
(limit 10 %, 5.7 % at ff). The CTLE current follows its bias resistor only
in part (1.114 to 0.945 mA for R × 1.35), so each stage's load drop and
gain rise, and the main cursor at the summer output goes from 151.6 to
285.4 mV and the ones level to 154.4 mV, against a 70 % point of 114 mV.
The summer's output common mode falls from 0.568 to 0.531 V, so the
steered main device sits nearer triode. Not mended. See 9.4.

9.3 Main cursor halved at ss_rc_low
-----------------------------------
At ss models, 0.665 V, 100 C and R and C × 0.85, the main cursor at the
summer output is 50.6 mV against the 100 mV allocation (104.1 at ss), the
one-tap eye estimate 72.0 mVppd (163.9 at ss) and h1 6.03 tap codes
against L6's 6. For R × 0.74 the CTLE current rises 12 % and the summer's
8 %, so each of the three stages loses about a fifth of its gain. Not
mended. See 9.4.

9.4 Mend for 9.1 to 9.3, not tried
----------------------------------
The three share one cause: the gain of each resistor-loaded stage follows
R and the pair's transconductance, and the diode-and-resistor references
let both move. The smallest mend seen is a constant-gm reference (beta
multiplier on the kit's resistor) for the CTLE and summer tails, so that
gm·R is a resistor ratio. It was not tried: it is a new bias circuit in
two cells, changes every locked figure and needs the front-end and summer
benches at every corner and the lane. A degenerated summer pair alone
cannot mend the three, since ss_rc_low needs more gain and ff_rc_high less.

9.5 Interpolator operating point at ss_cold
-------------------------------------------
``clock_bench.py op`` at ss_cold: code 127 with ``ld`` low failed, 11 of 12
cases clean (12 of 12 at ss and ff). Newton, both gmin steppings, source
stepping and the transient operating point all ended in NaN node voltages
(sparse solver). Codes 125 and 126 with ``ld`` low are clean. The same deck
converges with ``.options rshunt=1e12`` or with ``.nodeset v(outp)=0``, run
on that case only, so a DC solution exists. Not mended in the bench or the
circuit. The lane deck at that code and corner was not run.

10. Offset bench
================

Every figure below is from the schematic (ngspice 45, ASAP7 cards) at tt,
from ``benches/offset.py`` or short decks of the same chain run in
``build/work/offset/``. CPU figures are children's
user plus system seconds on this machine, which other runs shared; the same
deck took 39 to 70 CPU s for the same 27 cycles under different load.

10.1 Simultaneous bisection of both data slicers
------------------------------------------------
Bisecting every slicer of a chain at once gave thresholds that landed on the
bisection's own earlier levels (d0 at 9.9 to 10.0 mV, d1 and e1 at 19.8 to
20.0 mV, e0 and x0 at -5.2 to -5.0 mV). The cause is the summer's tap pair:
with tap code 0 the conducting tap device still hangs the tap DAC's node on
one summer output, so the opposite data slicer's held decision shifts the
summer output at the sampling instant. With d1 held at one and at zero, d0's
threshold is 8.98 and 21.17 mV and e0's -17.42 and -5.39 mV; d0 moves d1 by
11.6 mV the same way. The edge slicers move the data and error thresholds by
about 1 mV each through the CTLE output; the error slicers move nothing. Fix:
a data or error slicer keeps one threshold for each decision of the opposite
data slicer, and the scheduler steers the opposite slicer's decision when a
condition is still wanted.

10.2 Two events at one pause
----------------------------
The first control-script bisection gave d0 and e0 each its own stop at the
same instant, and ngspice skipped one of them, so reads landed 250 ps apart
instead of 167 ps. Fix: one pause for each slicer phase.

10.3 Time step
--------------
Against 0.25 ps (within 0.25 mV of 0.5 ps), a 1 ps maximum step leaves up to
0.4 mV of threshold error, 2 ps and 1.5 ps with trtol = 1 up to 1.75 mV. A
20 ps maximum with truncation-error control alone stopped with 'timestep too
small' at the pad node. 1 ps is kept; it costs about 200 time points and 3.2
Newton iterations a 6 GHz cycle, 1.1 to 1.5 CPU s a cycle for one chain.

10.4 Operating point
--------------------
Every operating point of a chain needs gmin stepping (a single input device
over its tail already does), about 750 iterations for one chain and 2,400 to
3,500 for two (true gmin stepping after dynamic stepping fails). Nodesets from
an earlier solution on all 491 outer nodes, itl1 = 400 or 2,000, rshunt and
noopiter did not let plain Newton converge. In the shared library a repeated
op or tran also steps again from scratch (14 CPU s for two chains each time).
Fix: one operating point a deck, one continuous transient through all codes,
with the trim network taken to its settled levels at a code change.

10.5 AC coupling to an idle transmitter
---------------------------------------
100 nF from each pad to a 50 ohm idle source gave 'timestep too small' at the
transmitter pad. With cal asserted the pads see the far end through open
gates only, so the pads are left on the termination.

10.6 Trim network settling
--------------------------
The trim network reaches ap and an through PMOS passes into 50 fF, a time
constant of about 5 ns. Scaling every strongarm resistor by 1/1000 for a
cycle settled lad and vzero but not ap and an: the scaled input resistors
pulled the input common mode to 0.31 V and the passes nearly off. Tying every
node of the network to its DC level (a linear solve of the resistors with
the inputs' mean over the last cycle) matches the clocked steady state: after
100 cycles from a fresh operating point ap - an came to within 0.005 mV and
its common mode within 0.1 mV of the solve, while the fresh operating point
itself sat 5.9 mV low in common mode and moved thresholds by up to 3 mV.
Releasing a hard tie left the mean of ap and an off by the kickback ripple at
the release instant (2 to 5 mV common, 0.1 to 0.6 mV apart), decaying over
5 ns. Fix: the tie aims off by that ripple, estimated from the cycle before
and then measured; each slicer is released in its own reset half-cycle, where
the ripple does not follow the last decision. A first code change still takes
two passes (first-pass ap - an error 0.08 to 0.32 mV against 0.1 mV), later
ones mostly one.

10.7 Thresholds at code 0 without settling
------------------------------------------
At code 0 ap and an are equal whatever their level. Measured from the
operating point, with the network left unsettled, the thresholds at code 0
moved by at most 1.0 mV against a settled run (12 steps, one chain), so the
raw phase starts from the operating point.

10.8 Deadlock of the scheduler
------------------------------
With a finished data slicer set to a decision by a 0.45 V test level, its
error slicer's steps were not counted (the large input changed the kick on
the shared summer output). Both data slicers could then be held for the
other side's error slicer forever (made-up chain, no end in 400 cycles).
Fix: a finished data slicer is set 10 mV past its own threshold and the
error slicer beside it counts.

10.9 One condition a round
--------------------------
Measuring one condition of each data and error slicer in rounds whose codes
still moved, with the other taken from the raw shift between the two, misled
the search: e1's shift fell from 14.4 mV at code 0 to 11.1 mV at code 16, so
the derived condition was 3.3 mV off and one chain took 102 cycles in four
rounds (e1's mean residual 11.3 mV). Reverted; every round measures both.

10.10 Model of threshold against code
-------------------------------------
The gain fitted between code 0 (4 mV resolution) and a round two codes away
was off by tens of percent; the next search sent d1 from code 2 to 61 and its
bracket missed after three widenings. Fix: the gain past the outer anchors is
the table's own until two anchors span 30 mV of table voltage, then held to
0.8 to 1.25, and a missed bracket widens by doubling.

10.11 Search that never settles
-------------------------------
The search on the measured thresholds jumps between end states of the
coupled data slicers (one chain: d1 at codes 2, 16, 5, 5; another still
moving after four rounds). Fix: at most two rounds are checked, a third is
measured at the codes the last search reached and judged there, and the
bench prints the chains whose search would still move.

10.12 CPU attempts (17 chains unless stated)
--------------------------------------------
- Control-script bisection of a whole deck with an op each run: 1.9 CPU s a
  cycle for one chain with the op; about 2,600 CPU s projected.
- Shared library, 2 chains: 457 CPU s (scaled-resistor settling, one deck).
- 2 chains, one op a deck, forced settling, full-cycle passes: 422 CPU s.
- 2 chains, quarter-cycle ties, release at one phase: 348 CPU s.
- 2 chains, release in each slicer's reset: 278 CPU s.
- 17 chains, one chain a deck, rounds to consistency: 1,464 CPU s, chain 16
  failed (search still moving after four rounds).
- 17 chains, bounded rounds, partial rounds, raw at 4 mV: 1,240 CPU s, chain
  2 failed (bracket missed after the gain blow-up above).

10.13 Residual after trim at tt
-------------------------------
The bench of commit 6b85be2 at tt (run folder ``build/work/offset/tt``, 17
chains, 102 slicers, 1,163 CPU s) gave a worst offset of 94.1 mV before
trim (sigma 32.1 mV) and a worst residual of 10.3 mV after trim against the
10 mV limit (data slicers 10.3, error slicers 9.2, edge slicers 2.7 mV).
The residual is the mean of the two thresholds that each data and error
slicer has, one for each decision of the opposite data slicer. They lie up
to 16.3 mV apart because of the summer's tap load (the entry of 10.1).
offset_cal balances the count of ones, which does not centre the mean of
two thresholds. That the spread sets the residual is read from the figures
(half of 16.3 mV plus a trim step of up to 4.8 mV covers 10.3 mV), not
traced slicer by slicer. The edge slicers, which sit on the CTLE output,
are within 2.7 mV. The mend is the summer's balanced tap load
(``summer_tap_kickback`` in ``signoff/pending``), not yet built. Runs of
the bench while it was being built gave 10.4 and 13.0 mV (10.12).

10.14 Stops at ss and ff
------------------------
The same bench, run by hand at ss and at ff on the same cells and code
(run folders ``build/work/offset/ss`` and ``ff``), stopped in one chain at
each corner: at ss a latch of chain 7's d0 was still unresolved at its read
(op 0.353 V, on 0.336 V), after 1,391 CPU s, and at ff chain 15's d1 had its
two conditions further apart than the bound that their bisections share,
after 1,554 CPU s. The read instant and the coupling bound were both set
from the tt runs, and the cause at each corner has not been traced. The
bench stays out of the sign-off configuration until it runs at every
corner, and its rows stay on the pending list.

10.15 Ones level for the summer's gain
--------------------------------------
The error slicers' margin takes as its ones level the summer's output at
the end of its DC sweep (337.0 mV at tt), the highest level an error slicer
may have to reach. The summer's slope at that level is its end slope, so a
gain read there would fail every chain whatever its offset. The gain is
read on the input side instead, as the summer bench reads it for L1. The
ones level at the summer input is the main cursor at the peak of the
characterisation's own front-end pulse plus the magnitude of every other
cursor that the record holds (105.6 mV at tt, 24 CPU s for the pulse run).
Both summers of each chain, with their own draws, are swept at tap code 0
about the chain's CTLE common mode, and each is judged at that level above
and below the chain's CTLE output offset, which the bench reads with cal
asserted in its own transient. A chain's figure is the lowest of the four
incremental gains, each against its own summer's gain at zero input. The
trained tap is not applied.

10.16 Residual with the summer's dummy tap pair
-----------------------------------------------
The residual of a data or error slicer is now the worse of its two
thresholds rather than their mean, because every decision sees the
threshold that belongs to the opposite data slicer's last decision. On two
chains with the summer of commit 6b85be2 and the CTLE tails mismatched
(run folder ``build/work/offset/dev2``, schematic), the worse threshold
gave 16.5 mV where the mean gave 9.8 mV. With the dummy tap pair of commit
ab4317a, the bench of commit d8ea571 at tt (run folder
``build/work/offset/tt``, 17 chains, 102 slicers, schematic) gave a worst
residual of 4.52 mV (an error slicer, 3.83 mV as the mean), and the two
thresholds of a slicer lie at most 2.18 mV apart against 16.3 mV before.
One chain (13) still moved after its third round and was judged at the
codes last measured (10.11).

10.17 Summer gain at the ones with the front end's offset
---------------------------------------------------------
With every pair and the CTLE tails mismatched, the CTLE output offset with
cal asserted has a sigma of 15.3 mV over the 17 chains of the tt run above
(largest 27.8 mV), and the summers' own input offsets reach 13 mV. The
summer without mismatch keeps 70 % of its gain at zero out to 124 mV at its
input, 18 mV beyond the ones at 105.6 mV, and gives 77.9 % at the ones.
Slicer trim cancels the offset at the slicer but not the shift of the
summer's transfer curve, so a chain whose offset ahead of that curve
exceeds about 18 mV puts its ones outside the linear range. In the tt run,
8 of the 17 chains fall below 70 %, the lowest at 58.3 %. The chains are
listed in the table below (schematic, ``build/work/offset/tt``).

=====  ==================  ==================
Chain  CTLE offset (mV)    Gain at ones (%)
=====  ==================  ==================
0      -20.2               65.8
1      27.8                58.3
2      0.7                 73.6
3      -10.4               64.3
4      14.1                68.7
5      17.7                70.8
6      -4.1                68.0
7      -7.7                72.5
8      25.0                67.0
9      -12.1               68.4
10     18.5                65.6
11     14.4                71.4
12     -12.4               72.8
13     -5.8                74.4
14     -12.2               72.4
15     -19.9               70.0
16     -5.9                71.0
=====  ==================  ==================

Chains 5 and 6 show that the summer's own offset counts as much as the
CTLE's. A mend needs either an offset trim ahead of the summer, calibrated
with cal asserted, or a summer with a wider linear range at the same ones
level. Neither was tried here.

10.18 CPU at tt
---------------
The tt run above took 3,007 CPU s (25.4 minutes of wall time on three
workers), against 1,163 CPU s for the bench of commit 6b85be2 and the 1,200
CPU s of the architecture's budget. The decks took 2,776 CPU s for 921
cycles, 3.0 CPU s a cycle, and the trim tables, clip and pulse took 210
CPU s. The bench of commit 6b85be2 on chain 0 with the present blocks, on
one worker on the same machine (``build/work/offset/head1``), took 2.9
CPU s a cycle against the 1.1 to 1.5 of 10.3, so most of the rise a cycle
lies outside this bench's changes, and its cause was not traced. The rest
is cycles: with the CTLE tails mismatched chain 0 took 44.25 cycles against
30.25, and chain 13 took 105.25. No cost attempt was made.

10.19 Where the CPU goes
------------------------
A chain holds 344 BSIM-CMG devices: two CTLE stages of 19, two summers of
24, six slicers of 35 and two clock buffers of 24. The chain-0 deck of
commit ea61cb8 at tt, run in batch on this machine for 20 cycles at the
bench's 1 ps step (``build/work/offset/prof/base``), took 168 time points a
cycle, 3.2 Newton iterations a point, 2.6 ms of device load an iteration
(90 % of the analysis) and 1.54 CPU s a cycle. In the bench's stream the
same deck took 1.62 CPU s a cycle, and the four pauses a cycle add 13 time
points (181 a cycle in 10.24). The gear method, reltol = 2e-3, vntol = 1e-4
and abstol = 1e-9 with chgtol = 1e-15 each changed the iteration count by
less than 2 %, so a cycle cannot be made much cheaper at this step. The
3.0 CPU s a cycle of 10.18 was not met on this machine, where the same deck
took 1.4 to 1.9 CPU s a cycle as one to six runs shared it.

The cycles are where the bench differs from chain to chain. Over seven
chains at tt (0, 1, 2, 3, 5, 13 and 16, one folder each in
``build/work/offset/prof``) a chain took 37 to 105 cycles, about 12 in the
raw phase and the rest in two or three measuring rounds, the first of them
16 to 46 cycles. A round is as long as the slicer whose two conditions need
the most decisions, and most of the long ones were bisections whose
threshold lay outside their prior bracket. A data or error slicer's trim
gain in the chain came to 0.60 to 1.04 of the characterised table's, with a
median of 0.83, over the 40 thresholds whose code moved the table by more
than 30 mV, each taken against its raw threshold at 8 mV resolution. The
first round's prior, anchored at code 0 with the table's gain, therefore
missed by up to 61.6 mV (chain 13, d0 at code -45). The cause of the lower
gain was not traced. The operating point took 1,725 to 2,658 Newton
iterations (4.5 to 5.9 CPU s) by gmin stepping.

10.20 Stops at ss and ff
------------------------
The bench of commit ea61cb8 ran to the end at ss and ff on the present
blocks (``build/work/offset/base_ss`` and ``base_ff``, two runs side by side
on three workers each), so neither stop of 10.14 came back. It took
1,566.8 CPU s at ss and 2,215.8 at ff, with worst residuals of 3.34 and
5.76 mV over 102 slicers. Its results show a cause for the ss stop. A
bisection that had finished kept taking a step at the midpoint of its
bracket in every cycle while the other slicers of its chain were still
measuring, so its test level closed in on its own threshold. In the two runs
16 of the 340 final thresholds had brackets narrower than 10 uV, the
narrowest 5e-14 V, and one was chain 7's d1 at ss (6e-8 V). A test level
that close leaves the latch metastable at its read, the stop that chain 7's
d0 met in 10.14. That run is not on this machine, so the link is read from
these runs and was not traced in it. A finished condition is now parked at
0 V, or 10 mV past its threshold on the side of 0 V where 0 V lies nearer,
and takes no more steps. A latch that is still unresolved at its read is
read again up to three times 5 ps apart. The slicer clock falls 110 ps after
its bench edge at ff and 116 ps at ss (chain 7, batch decks in
``build/work/offset/prof/wave_ff`` and ``wave_ss``), so the last read at
100 ps stays inside the clock's high time. The steps of the slicers that
decided beside a late latch and of those it conditions are dropped, and a
latch still unresolved after the last read fails its chain. The bench prints
the count of late reads.

The ff stop, two conditions of chain 15's d1 further apart than their shared
bound, was met before the dummy tap pair, when the two conditions of a
slicer lay up to 16.3 mV apart at tt (10.13). With the pair they lie at most
2.70 mV apart in every run of 10.24 (``sch_tap_kick_mv``, ss with doubled
wires) against the 25 mV that the bound allows, and the bound is kept. The
raw phase's prior for the second condition, which still assumed a 13 mV
shift from before the pair, now centres on the first condition with a sigma
of 4 mV. A data slicer that is set 10 mV past its threshold and decides the
other way now fails its chain at once, where a wrong bracket used to hold
the other side's bisection until the cycle limit.

10.21 CPU attempts 1 to 3 on six chains
---------------------------------------
The first three attempts changed the measurement and were run on the decks
of chains 1, 2, 3, 5, 13 and 16 at tt, six at a time, against the bench of
commit ea61cb8 on the same decks in the same conditions (one folder a chain
in ``build/work/offset/prof``, ``c*`` before). Each attempt kept the one
before it. Their CPU and cycles are listed in the table below.

=======  ====================================  ==========  ============
Attempt  Change                                CPU s       Cycles
=======  ====================================  ==========  ============
1        open bound tested, far prior widened  433 to 330  229 to 199
2        parking, late reads, source stepping  735 to 603  380 to 394
3        contradicted prior dropped            603 to 522  394 to 348
=======  ====================================  ==========  ============

Attempt 1 (``prof/n1_c*``, chains 3, 13 and 16 only, three at a time) tested
an open bound once decisions kept pushing toward it, widened a missed
bracket and tested its new bound at once, grew the prior's sigma far from a
measured code to 0.15 of the curve's move from that code (the spread of
10.19), and centred the raw phase's second condition on the first. Attempt 2
(``prof/n2_c*``), compared with the bench of commit ea61cb8 because attempt
1 ran on three chains only, parked finished conditions and read late latches
again (10.20), which removed steps that had been counted but served nothing,
and reached the operating point by source stepping alone, in 66 to 192
iterations (0.1 to 0.6 CPU s) for every chain at tt, ss and ff. Source
stepping leaves the tap latches and the clock buffer's cross-couple
balanced, and after the priming cycle the summer outputs of chain 13 lie
within 3.5 uV of those from the gmin-stepped point. In attempt 3
(``prof/n4_c*``) the prior is dropped once three decisions in a row have
moved a bracket the same way, because a prior centred outside what the
decisions allowed kept its probes crawling at the bracket's edge, up to ten
steps for one condition (chain 5, e1). A threshold 40 prior sigmas from its
centre then takes 14 decisions against 31. The raw phase keeps its prior and
tests no open bound, because when d1 of chain 5 was tested at +256 mV, e1,
which decided beside it, came out with its two raw conditions 13 mV apart.
After attempt 3 the final codes agreed with the bench of commit ea61cb8 but
for three slicers one code apart at the balance point, and the worst
residual of each chain moved by at most 0.7 mV.

10.22 The whole bench after attempt 3
-------------------------------------
The bench of commit 4005cf1 (attempt 3) took 1,512.9 CPU s at tt and
1,352.3 CPU s at ss on three workers, the two corners side by side
(``build/work/offset/tt_4005cf1`` and ``ss_4005cf1``), against 1,566.8 CPU s
at ss for the bench of commit ea61cb8 in the same conditions (10.20). The ss
decks took 799.25 cycles against 809.75, so the gain is not in the cycles.
About 75 CPU s of it is the operating point, and the rest a lower cost a
cycle, 1.55 against 1.67 CPU s without the operating point, which was not
traced further. At tt the 17 chains took 893.25 cycles, 207.75 of them raw,
and 12 of them three rounds. The trim tables, clip and pulse took
113.9 CPU s.

10.23 CPU attempt 4: trim tables by source stepping
---------------------------------------------------
Every try of the trim-threshold decks starts from its own operating point,
which took gmin stepping and, at tt, fell back to source stepping in 23 of
the data table's 64 tries. The bench now puts the same source-stepping
options ahead of these decks (an optional argument of
``characterise.Runner.trim``, which the lane and model benches do not pass).
The data and edge decks gave rows identical to the printed digit at tt and
ff, and the data deck at tt took 31.8 CPU s against 91.7. In the whole bench
at tt (commit cec7051, 10.24, against 4005cf1 in 10.22) the trim tables,
clip and pulse took 64.1 CPU s against 113.9, with the same tables, and the
bench took 1,323.5 CPU s against 1,512.9. At ff it took 1,679.7 CPU s
against 2,215.8 for the bench of commit ea61cb8 (10.20).

10.24 Results at every corner
-----------------------------
The bench of commit cec7051 ran to the end at tt, ss and ff and at ss with
doubled DFE wires, by hand on three workers (two at ss), two runs side by
side (run folders ``build/work/offset/tt``, ``ss``, ``ff`` and ``ss_w2``,
schematic, 17 chains and 102 slicers each). Its figures are listed in the
table below.

==============================  ========  ========  ========  ============
Figure                          tt        ss        ff        ss, 2x wires
==============================  ========  ========  ========  ============
sch_raw_mv                      95.5      104.3     107.8     101.9
sch_trimmed_mv                  4.34      3.75      6.01      3.31
sch_samples                     102       102       102       102
sch_trim_range_pos_mv           502.5     436.7     563.9     434.6
sch_trim_range_neg_mv           -502.5    -436.7    -563.9    -434.6
sch_trim_step_max_mv            4.69      3.93      5.34      3.96
sch_error_margin_mv             66.9      52.2      68.8      51.5
sch_summer_ones_gain_pct_min    58.3      65.2      59.5      65.2
sch_offset_cpu_s                1,323.5   1,229.1   1,679.7   1,320.0
offset_trim_cpu_s               64.1      75.5      78.1      82.8
offset_cycles_total             893.25    799.25    976.25    810.5
offset_deck_cpu_a_cycle_s       1.39      1.43      1.63      1.51
offset_late_reads               0         0         0         2
==============================  ========  ========  ========  ============

Every corner stays above the 1,200 CPU s of the architecture's budget after
the four attempts, ss by 2 % and ff by 40 %. The tt decks of this run took
1,245.5 CPU s for the same 893.25 cycles that took 1,388.6 CPU s in 10.22,
so a figure on this machine moves by about 10 % with the load that other
runs put on it. Three rounds were needed in 12, 8, 11 and 9 of the 17
chains, and 2, 2, 1 and 2 chains were still moving after their third round
and were judged where it was measured (10.11). With about five decisions for
each of a slicer's two conditions in a round and two or three rounds, the
present measurement needs about 45 cycles a chain, or 1,150 CPU s at
1.5 CPU s a cycle before the trim tables. Two levers were seen and not
tried: two pauses a cycle instead of four, which would save part of the 13
time points that the pauses add to the 168 of a cycle, and a first estimate
of the ripple at a first code change that passes the settling check, which
failed 13 to 19 times a run at two cycles each.

Under ``signoff sim signoff/rajolo.toml offset --corner ss`` on one worker
(``build/work/offset/signoff_ss``, commit cec7051) the bench took the corner
header, the block netlists and its folder from signoff, printed the same
figures as the ss run above (3.75 mV after trim, 104.3 mV before, 102
slicers) and took 1,220.7 CPU s, and signoff judged offset_trimmed and
offset_samples met.

10.25 CPU attempt 5: first gain from the chains' own
-----------------------------------------------------
Until two anchors of a slicer span enough of the table to fix a gain, its
threshold curve took the table's own gain, while a data or error slicer's
trim moves its threshold by 0.78 to 0.85 of the table in the chain and an
edge slicer's by 0.91 to 0.96 (medians over the chains of each run of
10.24). The first round's priors therefore missed far from code 0 (10.19).
The curve now takes 0.8 of the table for data and error slicers and 0.9 for
edge slicers until two anchors fix a gain. The bench before and after the
change ran at tt on three workers on a new machine of the same kind, one
after the other, each beside the unit tests for part of its run (run
folders ``build/work/offset/tt_base``, commit e43527d, and
``build/work/offset/tt_a5``). The cycles fell from 893.25 to 770.75 and the
bench's CPU from 838.2 to 737.5 s, 12 % less. The raw figures were
unchanged (95.5 mV worst before trim), the worst residual after trim came
out 4.49 mV against 4.34 (three slicers ended one code apart at a balance
point), and 8 of the 17 chains had the summer's gain at the ones below
70 %, the lowest 58.3 %, as before.

On this machine a cycle of the decks took 0.88 CPU s against the 1.39 to
1.63 of 10.24, so the bench of commit e43527d took 838.2 CPU s at tt
against 1,323.5 there for the same 893.25 cycles. CPU figures of the two
machines are not compared with each other; the CI run judges the bench
against its budget of 1,200 CPU s a corner on the machine it runs on.

11. Logic retraining and idle
=============================

The figures below come from ``tests/logic/logic_functions.sv`` (rx_logic in
Verilator on the behavioural lane, built with ``--assert``), from the reset
test ``benches/logic_reset.py`` and from Yosys generic synthesis, with run
folders under ``build/work/rtl``. The logic before these changes is that of
commit ae2af58. Only 11.6 names a run on the model.

11.1 Retrain skipped calibration and centring
---------------------------------------------
On the logic of ae2af58 the case ``retrain_after_mission`` (a training, then
CONTROL written 0 and 1) spent one word in calibration and one in centring,
left every data and edge trim at code 0, and moved the separation in 63 of
the 4,000 mission words that followed, with status 1. Case
``retrain_after_cal_range`` failed with status 2 in its first word again
after the offset was brought within reach. After time-outs in calibration and in the eye scan
(``timeout_holds``) the codes moved in 4 and in 53 words of the failed
state. The start pulses were registered, so each block cleared its flags one
word after the sequencer had judged them, and no block stopped when its
state was left.

The starts now come from the next-state value and act on the edge that
enters the state. Each block steps only on an edge that leaves it in its own
state, so it stops on leaving and keeps its codes. The three cases pass.

11.2 Trims zeroed on the entering edge
--------------------------------------
A copy of the new logic that zeroes the trims together with the start moves
them on an edge whose earlier state is reset, and it fails
``trim_only_in_calibration`` for all six slicers in the reset test
(``build/work/rtl/mutants``). The trims now return to 0 in calibration's
first word. The first version of the extended reset test passed that copy,
because the forced codes written before its retrain were all 0, so the trims
were 0 already when calibration restarted. The bench now forces nonzero
codes before the retrain.

11.3 Idle froze the frequency
-----------------------------
On the logic of ae2af58 the case ``idle_frequency`` (+300 ppm, 750 idle
words, held slicers whose frozen edge word votes early on all 16 edges)
moved pi_d by 0 steps in idle against 233 from the held integral, and the
wake had not passed the lock rule after 511 words. In idle the loop's step
was zero. The loop now advances its accumulator by the held integral in
every idle word, drops the votes of idle words and holds the integral, and
pi_d follows the accumulator only in the integral's direction. pi_d then
moved 233 steps up and none down, the integral did not change, and the wake
took 443 words.

11.4 Long idle against the integral's own error
-----------------------------------------------
The first version of ``idle_frequency`` idled 3,000 words. pi_d moved 933
steps against 921.6 for the drift, because the trained integral is 0.311
steps a word against 0.307, and the wake did not pass the lock rule within
512 words. About 12 steps of phase error are left after 4 µs of idle and
about 3 after the 1 µs of review finding T6. The case now idles 750 words.
On this lane an idle longer than about 2 µs at 300 ppm may need more than
512 words to wake. No fix was tried.

11.5 Assertions in the reset test
---------------------------------
Icarus 13 drops concurrent assertions, so the reset test now also builds
its bench in Verilator with ``--assert``. A Verilator run stops at the
first ``$error`` with exit code 1. With ``+verilator+error+limit`` raised it
reports every failure and exits 0, so the test raises the limit and counts
each ``Assertion failed in`` report, and any other error, fatal or warning
report fails it. A planted assertion that never holds fails the test with
4,274 reports, one a word.

11.6 Cost
---------
The Verilator build takes 27 to 30 CPU s without optimisation against
0.2 CPU s for its run, so the reset test rose from 4.5 to about 34 CPU s
(``build/work/rtl/reset``). The logic bench on the model (``benches/logic.py``,
model built from this logic in ``build/work/rtl/model``, run folder
``build/work/rtl/logic``) took 65.1 CPU s against 35 in the CI run of
ef059de, with 0 failures and the listed miss ``v3_one_word_dwell``. The
behavioural-lane tests are now built without optimisation as well, 51 CPU s
for the build and every case against 78 with Verilator's default. Generic
synthesis grew from 16,946 to 17,119 cells with the same 1,992 flip-flops,
and the longest generic path stays at 79 gates.

12. Logic bench
===============

Every figure below is from the model with ``rx_logic`` closing its loops,
run by ``benches/logic.py`` on the stated sets in ``tests/cases/model``, or
by short scripts on the same bench functions, in the run folders each entry
names.

12.1 Retrain and idle cases on the logic before its repair
----------------------------------------------------------
On the logic of commit ae2af58 with the model's idle change (run folder
``build/work/bench/logic``, 46.8 CPU s), the new cases failed as design
review T3 and T6 describe. After a complete training, CONTROL written to 0
and back to 1 gave a CALIBRATE and a CENTRE of one word each. x0 and x1
went on searching on live data in LOCK, the trims ended up to 18 codes from
those of a fresh calibration, and the separation moved 47 steps outside
CENTRE with the status TRAINED (``retrain_after_mission``). After a
CAL_RANGE failure the retrain failed CAL_RANGE again in its first word
(``retrain_after_cal_range``). After a CENTRE time-out the scan went on in
FAILED, where pi_d moved 70 times, and the retrain skipped calibration and
centring as above (``retrain_after_timeout``). At +300 ppm pi_d stayed
frozen through 2,000 words of idle against a drift of -619.8 steps from
the held integral of -0.310 steps a word, and the wake took 881 words to
relock against the 1,024 allowed (``idle_300ppm``). The fix belongs to the
logic (section 11). Each block starts on the edge that enters its state,
nothing moves outside the state that owns it, and idle advances the phase
by the held integral.

On the logic of commit d5d86e3 (run folder ``build/work/bench/logic_after``,
72.6 CPU s) the bench
reported 0 failures and the listed miss ``v3_one_word_dwell``. Each retrain
spent 770 words in CALIBRATE and 1,235 to 1,244 in CENTRE, scanned 72 steps
of pi_x - pi_d, ended its calibration on the codes of a fresh one and moved
no code outside its own state. Through idle pi_d drifted -619.99 steps
against -619.99 from the held integral, and the wake relocked in 449 words.
The new cases take 11.5 CPU s of the bench's run (``--only retrain status
idle v3_lag``, run folder ``build/work/bench/logic_new_only``), and the reset
test alone 32.5 (``build/work/bench/logic_reset_only``).

12.2 Quick acquisition at +300 ppm trained on a slipping loop
-------------------------------------------------------------
The idle case first trained on the quick settings, whose acquisition steps
its gains down every 512 words against 3,072 at reset. At +300 ppm it
reached TRAINED at model word 16,115 with the integral at -0.145 steps a
word against the -0.307 of the offset, so the data clock fell one UI behind
about every 420 words. The run counted 10,559 decision errors and slips in
469,545 bits (run folder ``build/work/bench/scratch/ppm/quick``). The quick
check of 256 error-free words passed between two slips. The idle case now
keeps the reset ACQ_LENGTH, with which the integral holds -0.310 steps a
word and mission starts at model word 34,521. Neither the lock detector nor
a check shorter than the slip period can tell such a loop from a locked
one. The reset CHECK_LENGTH of 1,024 words is longer than the slip period
of this run, and no change to the logic was tried.

12.3 Lag case with slicer noise
-------------------------------
The lag case compares searches with and without the trim ladder's lag at a
dwell past the pipeline of about 4 words from a code change to a counted
word, over 8 offsets spread across one trim step (6 slicers each, CAL_WINDOW
3). With slicer noise on, the lag-free arm overshot by one code in one of
48 searches at DWELL 5 and at DWELL 6, and in 4 of 48 at DWELL 4, where a
balance point lay close to a code's threshold (run folder
``build/work/bench/scratch/lag``). At a one-word dwell it overshot in 44 of
48, the pipeline that ``v3_one_word_dwell`` measures. Noise-free
(``+noise=0``, run folder ``build/work/bench/scratch/lag0``) the lag-free
arm did not overshoot at DWELL 5, 6, 8 and 32, while the lagged arm
overshot by 0.46, 0.33, 0.17 and 0 codes on average. The case
``v3_lag_dwell`` therefore runs noise-free at DWELL 6, two words past the
pipeline.

12.4 A run stopped by the logic's own assertion read as no verdict
------------------------------------------------------------------
In the CI run of commit 0af422e the planted fault ``loop_runs_in_idle``
stopped two of the bench's model runs on the logic's assertion
``coast_on_integral``, the idle case among them. The bench took every
non-zero exit of the model as a run that could not give a verdict, marked
the cases as errors and exited 2, so signoff read ``logic_bench`` as no
value, which is no catch. A run that stops on one of the logic's own
assertions is a verdict on the logic. Such a run now fails its case
(``LogicStopped``, counted in ``failures``), a crash, hang or garbled output
is still an error with exit 2, and the bench exits 0 whenever every case
gave a verdict; ``make logic-bench`` fails on a counted failure from the
report. Run by hand on commit ee6b9d7 with this change, on a copy with
the fault applied, the bench printed ``failures = 2`` (``idle`` and
``timeout_wake``, each stopped on ``coast_on_integral``) and exited 0; on
the clean tree it printed ``failures = 0`` and exited 0 (26 CPU s each,
model). In the CI run of commit f250c06 signoff read ``failures = 2``
under the fault and counted it caught.

13. Jitter tolerance margin
===========================

Every figure below is from the model bench ``benches/model.py`` on the
stated tt set (``--params tests/cases/model/params_tt.txt``, run folder
``build/work/jtol/tt``, model binary of commit ae2af58), with the tolerance
run's seed, 100,000 settle words and 40,000 measured words at 473 kHz.

13.1 Floored estimate carries no margin
---------------------------------------
At 0.2 UI the tolerance figure prints -99 at tt, the floor, while the
unfloored estimate is -122.3 and the worst bit's Q is 23.0. The floor hides
how far the tone can grow, so a search on the printed figure would see no
change between 0.2 and 0.4 UI. The margin search judges every run on the
unfloored estimate (``ber_log10``) instead, and the worst Q is printed
beside the floored figure.

13.2 Estimate flattens once the loop slips
------------------------------------------
From 0.5 UI upwards the runs slip, with 4,359 to 8,282 errors, and the
estimate stays near -2 (-1.86, -2.00 and -2.13 at 0.5, 0.6 and 0.8 UI), so
it no longer rises with the amplitude. Those runs fail on the estimate
alone, but an estimate averaged over bits counted against the wrong
transmitted bit is not a safe verdict. A run with any decision error or
slip fails as well (``tolerance_met``). Near the crossing the estimate rises
steadily (-19.1, -12.7, -11.5, -10.3 and -8.1 at 0.4, 0.425, 0.431, 0.4375
and 0.45 UI, no errors), and the margin came out 0.425 UI.

13.3 Cost of the search
-----------------------
A full-length run without a trace takes 4.2 to 4.9 CPU s, so the search
keeps the tolerance run's lengths rather than shorter probes. Eight added
runs took 37.6 CPU s, and the bench on the stated set rose from 60.9 to
98.7 CPU s (``build/work/jtol/before_tt`` and ``build/work/jtol/tt``). The
runs go one after another, because signoff runs the three corners side by
side.

14. Wake run
============

The figures below come from the model bench by hand on the working tree
before the idle state landed (run folders under ``build/work/wake``) and
from ``tests/test_wake.py`` on the synthetic set, all from the model.

14.1 A common phase step does not fail the wake
-----------------------------------------------
The first phase-step case moved both clocks by half a UI through idle. The
timing loop tracks a step of both clocks, and the model's eye at the trained
point is almost a UI wide, so the wake became error-free after 49 word
clocks on the tt set and 68 on the synthetic set. The return to mission
took 901. Near the bit boundary the model's own check counted up to 22
errors and slips a word clock while the PRBS checker was clean, because it
compares each decision with the bit whose peak lies nearest the instant.
The known-answer case is now a step of the data clock against the edge
clock. The loop does not track it and the held separation does not absorb
it. At ±0.5 and ±0.7 UI the wake ends in STATUS_WAKE_TIMEOUT and no window
is clean, and at ±0.3 UI it wakes in the bare 8 word clocks. The
characterised edge-minus-data shift over the trajectory is 0.07, 0.22 and
0.10 ps at tt, ss and ff.

14.2 Lock rule and error-free data at long idles
------------------------------------------------
At +300 ppm the held integral moved pi_d 234 steps in 753 idle word clocks
against 231 for the drift (tt set, both ends at the corner). The data were
error-free 8 word clocks after the wake request for idles of 750, 1,500,
3,000 and 6,000 word clocks, and the return to mission took 254, 476, 488
and 728. The phase error that the integral's own error leaves stays inside
the eye, so the warning of 11.4 holds for the lock rule and not for the
data. A wake whose lock rule does not pass within the wake time-out of
1,024 word clocks fails, and the wake measure counts it as never
error-free. No fix was tried.

15. Idle bench
==============

The figures below come from ``benches/idle.py`` (schematic) by hand at tt,
ss and ff, run folders ``build/work/idle``.

15.1 Data slicer clocks ran in idle
-----------------------------------
rx_lane.sp tied ``en`` of both clock buffers to vdd_ck, so pd stopped the
edge slicer clocks through the edge interpolator but not the data and error
slicers' clocks, and the edge interpolator's pd held ckxn high. Both buffers
now take ``slicer_en``, an inverter of pd on vdd_ck, and every slicer clock
stops low in idle. The idle deck's 2.2 ns of mission at tt on the former and
the new rx_lane.sp gave slicer and deserialiser clock edges within 11 fs and
every group's power within 0.02 %.

15.2 Deserialiser clock moves in idle
-------------------------------------
The data deserialiser clock moves by -1.10, -1.19 and -1.09 ps at tt, ss and
ff while the slicer stage of its buffer is stopped, and the slicer clocks
come back within 0.008 steps of their mission phase. The first version of
the bench judged the data code on that clock and counted an error at
-0.88 steps (8.6 ns plan, tt). The cause was not isolated. The deserialiser
retimes held decisions in idle, so the bench prints the shift and judges the
codes on the slicer clocks after wake.

15.3 Trim levels follow the summers in idle
-------------------------------------------
In idle the summers' outputs fall from 0.53 to about 0.29 V within 0.2 ns
and to 0.24 V after 20 ns at tt, and the trim ladders, which take 0.7 of the
input common mode, fall below the 0.35 V for which the sign passes were
sized (L7). The auxiliary gates follow through the passes, and their
difference moves by 0.89 to 0.93 mV in the bench's 3.2 ns idle, and by about
3 mV at most, 1.91 mV at its end and 2.66 mV 1.8 ns after wake in a 20 ns
idle at tt (644 CPU s, ``build/work/idle/long_tt``). After wake they return
with a time constant of 4.8, 5.9 and 3.5 ns at tt, ss and ff. The shifts
depend on the length of idle, so the bench prints them and its row holds the
time constant. The model's wake run does not carry this lag. A threshold
error of 3 mV decaying with 6 ns is small against the model's worst-bit
margin at ss (the trained eye is 146 mVppd on the schematic), so it is not
expected to move the wake figure, but no run shows it. Holding the summers'
output common mode in idle was seen as a mend and not tried. An operating
point with pd high did not converge at tt (gmin stepping, source stepping
and the transient operating point failed), so the bench starts in mission.

15.4 Cost
---------
The first deck, with PWL and PULSE sources and the sparse solver, took
375.9 CPU s of ngspice for an 8.6 ns plan at tt. Bench sources without
breakpoints and KLU at the same 1 ps step took 254.2 CPU s, and the 7.2 ns
plan 195.7 to 244.1 CPU s a corner.

15.5 Summer supply switch on in idle
------------------------------------
With the gate of the summer's supply switch on vss in place of pd
(``tests/faults/summer_switch_gate.patch``), the summers drew 322.2, 218.2
and 470.4 µW in idle at tt, ss and ff against 0.021, 0.289 and 0.011 µW,
and idle power rose from 19.3 to 32.6 % at tt. Mission figures did not
change. The row ``idle_summer_power`` catches it and the whole-lane
``idle_power`` row does not.

16. Logic flow
==============

The figures below come from the flow bench by hand (``benches/flow.py``,
run folders under ``build/work``, layout).

16.1 Ripple adders from the platform's map
------------------------------------------
The platform's adder map turned every sum and counter into a ripple chain
of full and half adders, which ABC cannot restructure. The worst setup
slack at the slow corner was -1.27 ns before placement (``timing.pi_x[6]``),
and the repair after clock tree synthesis stayed at -1.25 ns after 1,000
iterations. The flow now sets no adder map, so Yosys's prefix adders reach
ABC as gates, which left -0.32 ns with regular-threshold cells.

16.2 Regular-threshold cells at the slow corner
-----------------------------------------------
With RVT cells the offset search (20-bit sum, compare, difference and
compare in one word) missed by 0.32 ns before placement, with 949 endpoints
failing. A mix of LVT and RVT cells passed before placement, but the repair
after the clock tree took 270 s and swapped 550 cells. With LVT cells alone
the design had 0.105 ns before placement, and the repair after the clock
tree touched 26 endpoints.

16.3 Output delay dropped by its own -min
-----------------------------------------
A ``-clock_fall -max`` output delay followed by a ``-min`` without
``-clock_fall`` on the same ports left the ports without a setup check in
OpenROAD 26Q2, with no message. Both delays of a port must name the same
edge.

16.4 Cost
---------
The routed run on one thread took 4,267 CPU s and 71 minutes of wall time:
3,346 in detailed routing (17.6, 18.4, 10.4 and 4.2 minutes for its first
four passes, 5,447 violations after the first and 0 after the fifth) and
385 in global routing, 242 of which were pin access, which detailed routing
repeats. The block has 23,030 cells, 1,993 of them tie cells for the
flip-flops' unused set pins. Two runs at 30 and 40 % utilisation (placement
density 0.40 and 0.50) took as long for the first routing pass as the run
at 54 % (60 % of it done in 10 minutes in all three), so density is not
the lever, and they were stopped there. More threads shorten the wall
time, not the CPU time: on four threads the run of
``build/work/flow4`` took 5,783 CPU s and 31 minutes of wall time, 1,085 s
of wall time and 62 CPU minutes of it in detailed routing. The 900 CPU s
of architecture section 6 is not met, and the layout fault reruns the
whole flow. Fewer cells in the logic (its sums are
wider than the codes need, and each asynchronous reset flip-flop takes a
tie cell) is the lever seen, not tried.

16.5 Setup margin after routing
-------------------------------
With a repair margin of 20 ps the worst setup slack after routing was
3.3 ps at the slow corner (``reg_rdata[4]``, the register read path from
``reg_addr``), so routing took about 17 ps of it. With a repair margin of
50 ps the run of ``build/work/flow4`` ended at 47 ps (``reg_rdata[8]``).

16.6 Flow under a parent make
-----------------------------
In the first CI run with the flow (commit 149686c) ``flow/run.sh`` stopped
within two seconds with no rule for the floorplan's SDC, because the flow's
make inherited the flags of ``make -j8 --output-sync=target`` above it. Run
by hand it had worked. The script now clears MAKEFLAGS, MFLAGS, MAKELEVEL
and MAKEOVERRIDES before it starts the flow, and under the same parent make
the flow then ran into synthesis. The same CI run started the flow only
when a lane or offset bench had left its slot, about 19 minutes in, and a
fault's bench starts only once its clean row is known, so the flow and its
fault run one after the other at the end of CI. The flow now runs on eight
threads, to shorten both.

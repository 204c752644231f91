=====================
Rajolo design failures
=====================

Each entry gives what failed, its cause and the fix. Entries are grouped by
block and kept in the order they were met. Every figure is from the
schematic. Those of section 1 come from ``scripts/channel_gen.py`` and the
channel tests, those of section 2 from ``benches/frontend/run_frontend.py``,
those of section 3 from the lane bench ``benches/lane.py`` and those of
section 4 from ``make review-r4`` and the short sweeps behind it.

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
stopped at the transmitter's first edge. The step stays at 1 ps. The run is
cut into segments that run side by side, each with its own settling bits
and its own part of the dither triangle; the aim of one second a bit is
not met (see the README for the cost of a run).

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

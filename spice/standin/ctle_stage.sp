* ==============================================================================
* ctle_stage.sp -- behavioural stand-in: linear CTLE with code boost
* ==============================================================================
* Output = gain * (vd + k * high-pass(vd)), k set by the boost code, one
* output pole at 15 GHz. cal zeroes the input and pd parks the outputs at vdd.
.subckt ctle_stage inp inn outp outn boost0 boost1 boost2 cal pd vct vdd vss
bvd vd vss v = (v(cal) < v(vdd)/2) ? v(inp) - v(inn) : 0
rlp vd lp 1k
clp lp vss 80f
bmix mix vss v = 0.9 * (v(vd) + 0.45 * (v(boost0) + 2*v(boost1) + 4*v(boost2)) / v(vdd) * (v(vd) - v(lp)))
rpole mix mixf 1k
cpole mixf vss 10.6f
bp outp vss v = (v(pd) > v(vdd)/2) ? v(vdd) : 0.5 + v(mixf)/2
bn outn vss v = (v(pd) > v(vdd)/2) ? v(vdd) : 0.5 - v(mixf)/2
.ends ctle_stage

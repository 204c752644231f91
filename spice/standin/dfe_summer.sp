* ==============================================================================
* dfe_summer.sp -- behavioural stand-in: linear summer with tap
* ==============================================================================
* The tap step follows fbp/fbn through a 6 ps pole; h1 is 3 mV per code step.
.subckt dfe_summer inp inn tapp tapn outp outn tap0 tap1 tap2 tap3 tap4 pd vdd vss
btap tq vss v = 0.003 * (v(tap0) + 2*v(tap1) + 4*v(tap2) + 8*v(tap3) + 16*v(tap4)) / v(vdd) * (v(tapp) - v(tapn)) / v(vdd)
rtap tq tqf 1k
ctap tqf vss 6f
bsum sm vss v = 1.2 * (v(inp) - v(inn)) - v(tqf)
rpole sm smf 1k
cpole smf vss 8f
bp outp vss v = (v(pd) > v(vdd)/2) ? v(vdd) : 0.5 + v(smf)/2
bn outn vss v = (v(pd) > v(vdd)/2) ? v(vdd) : 0.5 - v(smf)/2
.ends dfe_summer

* ==============================================================================
* summer_ac.cir -- main-path gain, bandwidth and input capacitance
* ==============================================================================
* Deck body: the driver puts the title, corner header, options, the
* dfe_summer and strongarm subcircuits and ".param in_cm=... code=..." in front.

Vdd   vdd   0     {vdd}
Vdds  vdds  0     {vdd}
Vpd   pd    0     0

* A 1 Tohm shunt on every node lets the operating point through the moments
* when a latch node is held by channels that are all off.
.options rshunt=1e12

* ------------------------------------------------------------------------------
* Inputs, tap code and tap gates
* ------------------------------------------------------------------------------
Vip   inp   0     dc {in_cm} ac 0.5
Vin   inn   0     dc {in_cm} ac -0.5
Vtp   tapp  0     {vdd}
Vtn   tapn  0     0
Vc0   tc0   0     {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1   tc1   0     {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2   tc2   0     {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3   tc3   0     {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4   tc4   0     {vdd*(floor(code/16) - 2*floor(code/32))}

* ------------------------------------------------------------------------------
* Summer with its data and error slicers and 1 fF of wire per output
* ------------------------------------------------------------------------------
XS    inp   inn   tapp  tapn  outp  outn  tc0 tc1 tc2 tc3 tc4 pd vdd 0 dfe_summer
XD    outp  outn  0     fdp   fdn   qd    qdb   0 0 0 0 0 0 0 0  vdds 0 strongarm
XE    outp  outn  0     fep   fen   qe    qeb   0 0 0 0 0 0 0 0  vdds 0 strongarm

* Start the slicer latches on a definite side, away from their metastable point.
.nodeset v(fdp)=0.1 v(fdn)=0.6 v(fep)=0.1 v(fen)=0.6
Cwp   outp  0     {1f*cscale*wscale_dfe}
Cwn   outn  0     {1f*cscale*wscale_dfe}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* The input capacitance is per side, from the current drawn by inp at 6 GHz.
.control
ac dec 40 100meg 200g
let gain = abs(v(outp) - v(outn))
let cin = abs(imag(i(Vip))) / (2 * pi * frequency * 0.5)
meas ac sum_gain_dc find gain at=100meg
meas ac sum_gain_6g find gain at=6g
meas ac cin6 find cin at=6g
let g3 = sum_gain_dc / sqrt(2)
meas ac f3 when gain=$&g3 fall=1
let sum_f3db_ghz = f3 / 1e9
let sum_cin_ff = cin6 * 1e15
print sum_gain_dc sum_gain_6g sum_f3db_ghz sum_cin_ff
* op and ac runs print no analysis-time line of their own, and the runner
* looks for one.
rusage time
.endc

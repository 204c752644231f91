* ==============================================================================
* pulse.cir -- single-bit pulse through channel and front end
* ==============================================================================
* Deck body: the runner puts the title, corner header, block subcircuits and
* the channel in front and fills the @...@ fields. The transmitter sends one
* bit of +SWING/2 (matched) on a zero baseline; the summer runs with tap code 0.

vsup vdd 0 {vdd}
@TRANSMITTER@
xch txp txn chp chn channel
cacp chp padp 100n
cacn chn padn 100n

xterm  padp padn vct vdd 0 rx_term
xctle1 padp padn c1p c1n @BA@ 0 0 vct vdd 0 ctle_stage
xctle2 c1p c1n c2p c2n @BB@ 0 0 vct vdd 0 ctle_stage
xsum0  c2p c2n tp tn s0p s0n 0 0 0 0 0 0 vdd 0 dfe_summer
xsum1  c2p c2n tp tn s1p s1n 0 0 0 0 0 0 vdd 0 dfe_summer
vtp tp 0 0
vtn tn 0 {vdd}

* slicer inputs as loads, the slicers held in reset
xd0 s0p s0n 0 f0p f0n q0 q0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe0 s0p s0n 0 g0p g0n r0 r0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xd1 s1p s1n 0 f1p f1n q1 q1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe1 s1p s1n 0 g1p g1n r1 r1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xx0 c2p c2n 0 h0p h0n x0 x0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xx1 c2p c2n 0 h1p h1n x1 x1b 0 0 0 0 0 0 0 0 vdd 0 strongarm

.tran 1p @STOP@
.control
run
write pulse.raw v(s0p) v(s0n) v(c2p) v(c2n)
rusage time
.endc

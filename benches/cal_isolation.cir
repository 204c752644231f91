* ==============================================================================
* cal_isolation.cir -- live far end during offset calibration
* ==============================================================================
* Deck body: the runner puts the title, corner header and block subcircuits
* in front and adds the transmitter lines. Stage 1 is held in
* cal while 500 mVppd PRBS7 reaches the pads; the summer runs with tap code 0
* and its tap inputs on the slicer's own feedback, as in calibration.

vsup vdd 0 {vdd}
@TRANSMITTER@
cacp txp padp 100n
cacn txn padn 100n

xterm  padp padn vct vdd 0 rx_term
xctle1 padp padn c1p c1n vdd vdd vdd vdd 0 vct vdd 0 ctle_stage
xctle2 c1p c1n c2p c2n vdd vdd vdd 0 0 vct vdd 0 ctle_stage
xsum   c2p c2n fbp fbn sp sn 0 0 0 0 0 0 vdd 0 dfe_summer
xsl    sp sn ck fbp fbn q qb 0 0 0 0 0 0 0 0 vdd 0 strongarm
xload  sp sn ck fep fen qe qeb 0 0 0 0 0 0 0 0 vdd 0 strongarm
cq  q  0 1f
cqb qb 0 1f
cqe qe 0 1f
cqeb qeb 0 1f
cfep fep 0 1f
cfen fen 0 1f

* slicer clock through a clock buffer
vcp cps 0 pulse(0 {vdd} 20p 25p 25p 58.3p 166.67p)
vcn cns 0 pulse({vdd} 0 20p 25p 25p 58.3p 166.67p)
rcp cps cp 50
rcn cns cn 50
xbuf cp cn ck ckn ckd ckdb vdd vdd 0 clk_buf
cckn ckn 0 {2*cslicer_clk*cscale}
cckd ckd 0 {6f*cscale}
cckdb ckdb 0 {6f*cscale}

* wire loads of the lane's nets
cwpadp padp 0 {cwire*cscale}
cwpadn padn 0 {cwire*cscale}
cwvct  vct  0 {cwire*cscale}
cwc1p  c1p  0 {cwire*cscale}
cwc1n  c1n  0 {cwire*cscale}
cwc2p  c2p  0 {cwire*cscale}
cwc2n  c2n  0 {cwire*cscale}
cwsp   sp   0 {cwire*cscale*wscale_dfe}
cwsn   sn   0 {cwire*cscale*wscale_dfe}
cwfbp  fbp  0 {cwire*cscale*wscale_dfe}
cwfbn  fbn  0 {cwire*cscale*wscale_dfe}
cwcp   cp   0 {cwire*cscale}
cwcn   cn   0 {cwire*cscale}
cwck   ck   0 {cwire*cscale}
cwckn  ckn  0 {cwire*cscale}
cwckd  ckd  0 {cwire*cscale}
cwckdb ckdb 0 {cwire*cscale}

.tran 1p @STOP@
.control
run
write cal.raw v(sp) v(sn) v(ck) v(padp) v(padn)
rusage time
.endc

* ==============================================================================
* clk_buf.cir -- clock buffer with slicer loads, en dropped and raised
* ==============================================================================
* Deck body: clock_bench.py puts the title, corner header and block
* subcircuits in front and fills the @...@ fields. The two inputs rise half a
* cycle apart, each with the duty cycle of one interpolator mixer.

vbuf    vdd_buf 0 {vdd}
vsl     vdd_sl  0 {vdd}
@DRIVE@

xbuf    inp inn sp sn dp dn en vdd_buf 0 clk_buf

* Two slicers on each slicer clock, as the data and error slicers in the lane
vip     sip     0 {0.5 + 0.01}
vin     sin     0 {0.5 - 0.01}
rip     sip     ip 400
rin     sin     in 400
cip     ip      0 {4f*cscale}
cin     in      0 {4f*cscale}
xs0     ip in sp f0p f0n q0 q0b 0 0 0 0 0 0 0 0 vdd_sl 0 strongarm
xs1     ip in sp f1p f1n q1 q1b 0 0 0 0 0 0 0 0 vdd_sl 0 strongarm
xs2     ip in sn f2p f2n q2 q2b 0 0 0 0 0 0 0 0 vdd_sl 0 strongarm
xs3     ip in sn f3p f3n q3 q3b 0 0 0 0 0 0 0 0 vdd_sl 0 strongarm
cf0p    f0p 0 {1e-15*cscale}
cf0n    f0n 0 {1e-15*cscale}
cf1p    f1p 0 {1e-15*cscale}
cf1n    f1n 0 {1e-15*cscale}
cf2p    f2p 0 {1e-15*cscale}
cf2n    f2n 0 {1e-15*cscale}
cf3p    f3p 0 {1e-15*cscale}
cf3n    f3n 0 {1e-15*cscale}
cq0     q0  0 {1e-15*cscale}
cq0b    q0b 0 {1e-15*cscale}
cq1     q1  0 {1e-15*cscale}
cq1b    q1b 0 {1e-15*cscale}
cq2     q2  0 {1e-15*cscale}
cq2b    q2b 0 {1e-15*cscale}
cq3     q3  0 {1e-15*cscale}
cq3b    q3b 0 {1e-15*cscale}

* Deserialiser clock pins and wire
cdp     dp      0 {6e-15*cscale}
cdn     dn      0 {6e-15*cscale}

.tran 1p @STOP@
.control
run
write clk_buf.raw v(inp) v(inn) v(en) v(sp) v(sn) v(dp) v(dn) i(vbuf) i(vsl)
rusage time
.endc

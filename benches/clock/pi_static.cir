* ==============================================================================
* pi_static.cir -- interpolator and clock buffer at one held code
* ==============================================================================
* Deck body: clock_bench.py puts the title, corner header and block
* subcircuits in front and fills the @...@ fields.

vpi     vdd_pi  0 {vdd}
vbuf    vdd_buf 0 {vdd}
vld     ld      0 0
vpd     pd      0 0

@CLOCKS@
@CODE@

xpi     ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pi_p pi_n pd vdd_pi 0 phase_interp
xbuf    pi_p pi_n sp sn dp dn vdd_buf vdd_buf 0 clk_buf

csp     sp      0 {5e-15*cscale}
csn     sn      0 {5e-15*cscale}
cdp     dp      0 {6e-15*cscale}
cdn     dn      0 {6e-15*cscale}

.tran 1p @STOP@
.control
run
write pi_static.raw v(ci) v(pi_p) v(pi_n) v(sp) v(sn) v(dp) v(dn) i(vpi) i(vbuf)
.endc

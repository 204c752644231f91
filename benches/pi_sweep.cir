* ==============================================================================
* pi_sweep.cir -- interpolator and clock buffer through every code step
* ==============================================================================
* Deck body: pi_sweep.py puts the title, corner header and block subcircuits in
* front and fills the @...@ fields.

vpi     vdd_pi  0 {vdd}
vbuf    vdd_buf 0 {vdd}
vpd     pd      0 0

@CLOCKS@
@LD@
@CODE@

xpi     ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pi_p pi_n pd vdd_pi 0 phase_interp
xbuf    pi_p pi_n sp sn dp dn vdd_buf vdd_buf 0 clk_buf

* Two slicer clock pins and wire on each slicer clock, deserialiser clocks
csp     sp      0 {5e-15*cscale}
csn     sn      0 {5e-15*cscale}
cdp     dp      0 {6e-15*cscale}
cdn     dn      0 {6e-15*cscale}

.tran 1p @STOP@
.control
run
write pi_sweep.raw v(ci) v(pi_p) v(pi_n) v(sp) v(sn) i(vpi) i(vbuf)
.endc

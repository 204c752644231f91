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
rc0     cs0     c0 @CODE_OHMS@
rc1     cs1     c1 @CODE_OHMS@
rc2     cs2     c2 @CODE_OHMS@
rc3     cs3     c3 @CODE_OHMS@
rc4     cs4     c4 @CODE_OHMS@
rc5     cs5     c5 @CODE_OHMS@
rc6     cs6     c6 @CODE_OHMS@

xpi     ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pi_p pi_n pd vdd_pi 0 phase_interp
xbuf    pi_p pi_n sp sn dp dn vdd_buf vdd_buf 0 clk_buf

* Clock pins of the lane: two slicers on sp and on sn, clkd and clkdb of the
* deserialiser on dp and dn
csp     sp      0 @C_SLICERS@
csn     sn      0 @C_SLICERS@
cdp     dp      0 @C_CLKD@
cdn     dn      0 @C_CLKDB@

* Wire on the nets between blocks, as in the lane
cwld    ld      0 {cwire*cscale}
cwpip   pi_p    0 {cwire*cscale}
cwpin   pi_n    0 {cwire*cscale}
cwsp    sp      0 {cwire*cscale}
cwsn    sn      0 {cwire*cscale}
cwdp    dp      0 {cwire*cscale}
cwdn    dn      0 {cwire*cscale}

* Kept vectors, those written below. Without this line ngspice holds every
* node at every point, about 1.2 GB a deck.
.save   v(ci) v(ld) v(pi_p) v(pi_n) v(sp) v(sn) i(vpi) i(vbuf)

* A relative tolerance of 2e-3 saves 2 % of the Newton iterations and moves
* no period or spacing by more than 0.003 ps.
.options klu reltol=2e-3
.tran @MAX_STEP@ @STOP@
.control
run
write pi_sweep.raw v(ci) v(ld) v(pi_p) v(pi_n) v(sp) v(sn) i(vpi) i(vbuf)
rusage time
.endc

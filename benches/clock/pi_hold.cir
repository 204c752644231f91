* ==============================================================================
* pi_hold.cir -- code held by the latches while ld stays high
* ==============================================================================
* Deck body: clock_bench.py puts the title, corner header and block
* subcircuits in front and fills the @...@ fields. ld rises at 0.5 ns and
* stays high; the code inputs change at 0.6 ns.

vpi     vdd_pi  0 {vdd}
vld     ld      0 pwl(0 0 0.5n 0 0.51n {vdd})
vpd     pd      0 0

@CLOCKS@
@CODE@

xpi     ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pi_p pi_n pd vdd_pi 0 phase_interp
cpp     pi_p    0 {1e-15*cscale}
cpn     pi_n    0 {1e-15*cscale}

.tran 1p @STOP@
.control
run
write pi_hold.raw v(ci) v(pi_p)
.endc

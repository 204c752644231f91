* ==============================================================================
* pi_powerdown.cir -- interpolator output and supply with pd raised
* ==============================================================================
* Deck body: clock_bench.py puts the title, corner header and block
* subcircuits in front and fills the @...@ fields. pd rises at 1 ns.

vpi     vdd_pi  0 {vdd}
vld     ld      0 0
vpd     pd      0 pwl(0 0 1n 0 1.02n {vdd})

@CLOCKS@
@CODE@

xpi     ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pi_p pi_n pd vdd_pi 0 phase_interp
cpp     pi_p    0 {1e-15*cscale}
cpn     pi_n    0 {1e-15*cscale}

.tran 1p @STOP@
.control
run
write pi_powerdown.raw v(pi_p) v(pi_n) i(vpi)
.endc

* ==============================================================================
* phase_interp.sp -- behavioural stand-in: sine-weighted phase mixer
* ==============================================================================
* The inputs are smoothed into near-triangles and mixed with cos and sin of
* the code angle. The code passes event-driven latches that are transparent
* while ld is low, as in the block, and is smoothed over 5 ps to keep the
* solver's step finite.
.subckt phase_interp ci cib cq cqb code0 code1 code2 code3 code4 code5 code6 ld outp outn pd vdd vss
bdi di vss v = v(ci) - v(cib)
bdq dq vss v = v(cq) - v(cqb)
rfi di fi 1k
cfi fi vss 40f
rfq dq fq 1k
cfq fq vss 40f
aadc [code0 code1 code2 code3 code4 code5 code6 ld] [g0 g1 g2 g3 g4 g5 g6 gld] pi_adc
aldb gld gen pi_inv
al0 g0 gen zero zero h0 h0b pi_latch
al1 g1 gen zero zero h1 h1b pi_latch
al2 g2 gen zero zero h2 h2b pi_latch
al3 g3 gen zero zero h3 h3b pi_latch
al4 g4 gen zero zero h4 h4b pi_latch
al5 g5 gen zero zero h5 h5b pi_latch
al6 g6 gen zero zero h6 h6b pi_latch
azero zero pi_zero
adac [h0 h1 h2 h3 h4 h5 h6] [k0 k1 k2 k3 k4 k5 k6] pi_dac
bcode code vss v = v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3) + 16*v(k4) + 32*v(k5) + 64*v(k6)
rcode code codef 1k
ccode codef vss 5f
bmix mix vss v = cos(6.2831853 * v(codef) / 128) * v(fi) + sin(6.2831853 * v(codef) / 128) * v(fq)
bo o vss v = (v(pd) > v(vdd)/2) ? 0 : v(vdd) * 0.5 * (1 + tanh(60 * v(mix)))
ro o outp 1k
co outp vss 4f
bob ob vss v = (v(pd) > v(vdd)/2) ? v(vdd) : v(vdd) * 0.5 * (1 - tanh(60 * v(mix)))
rob ob outn 1k
cob outn vss 4f
.model pi_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model pi_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pi_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model pi_zero d_pulldown(load=0)
.model pi_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p)
.ends phase_interp

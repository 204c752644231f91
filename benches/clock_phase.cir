* ==============================================================================
* clock_phase.cir -- data clock path at one static code, lane loads
* ==============================================================================
* Deck body: the runner puts the title, corner header, block subcircuits and
* the quadrature clock sources in front and fills the @...@ fields. Prints
* the times of the fourth and fifth rising edges of the slicer clock pin.

vsup vdd 0 {vdd}
@CLOCKS@
@CODE@
vld ld 0 0
xpi ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld po pob 0 vdd 0 phase_interp
xbuf po pob ckp ckn ckd ckdb vdd vdd 0 clk_buf
cckp ckp 0 {2*cslicer_clk*cscale}
cckn ckn 0 {2*cslicer_clk*cscale}
cckd ckd 0 {6f*cscale}
cckdb ckdb 0 {6f*cscale}

.tran 1p 1.0n
.param vmid = {vdd/2}
.meas tran tedge4 when v(ckp)=vmid rise=4
.meas tran tedge5 when v(ckp)=vmid rise=5
.meas tran tedge4_ps param = 'tedge4 * 1e12'
.meas tran tedge5_ps param = 'tedge5 * 1e12'

* ==============================================================================
* logic_start.cir -- first clk_logic edge after reset, clock path only
* ==============================================================================
* Deck body for benches/lane.py: the runner puts the title, corner header,
* block subcircuits and rx_lane.sp in front and fills the fields between at
* signs. The data interpolator runs at the lane's code with its clk_buf and
* the deserialiser, which has no data, so the lane can launch its codes on
* clk_logic as the logic would.

vsup vdd 0 {vdd}
@CLOCKS@
@CODE@
vrst rst 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
xpi ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 clk_logic po pob 0 vdd 0 phase_interp
xbuf po pob ckp ckn ckd ckdb vdd vdd 0 clk_buf
cckp ckp 0 {2*cslicer_clk*cscale}
cckn ckn 0 {2*cslicer_clk*cscale}
vz z 0 0
xdes z z z z z z ckd ckdb ckd ckdb
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 r0 r1 r2 r3 r4 r5 r6 r7
+ clk_word clk_logic rst 0 vdd 0 deser

.tran 1p @STOP@
.param vmid = {vdd/2}
.meas tran tlogic when v(clk_logic)=vmid rise=1
.meas tran tlogic_ps param = 'tlogic * 1e12'

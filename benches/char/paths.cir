* ==============================================================================
* paths.cir -- data and edge clock paths at one code, lane loads
* ==============================================================================
* Deck body: characterise.py puts the title, corner header, block subcircuits
* and rx_lane.sp in front and fills the fields between at signs. Both
* interpolators hold one code. The data lines carry two slicers each, the
* edge lines one slicer and the lane's dummy each, and every clk_buf its
* deserialiser pins as their measured capacitance.

vsup    vdd     0       {vdd}
vld     ld      0       0
vpd     pd      0       0
@CLOCKS@
@CODE@

xpid    ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pdo pdob pd vdd 0 phase_interp
xpix    ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pxo pxob pd vdd 0 phase_interp
xckd    pdo pdob ckdp ckdn clkd clkdb vdd vdd 0 clk_buf
xckx    pxo pxob ckxp ckxn clkx clkxb vdd vdd 0 clk_buf

* ------------------------------------------------------------------------------
* Data lines
* ------------------------------------------------------------------------------
@SLICER_INPUTS@
xd0     s0p s0n ckdp fd0p fd0n qd0 qd0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe0     s0p s0n ckdp fe0p fe0n qe0 qe0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xd1     s1p s1n ckdn fd1p fd1n qd1 qd1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe1     s1p s1n ckdn fe1p fe1n qe1 qe1b 0 0 0 0 0 0 0 0 vdd 0 strongarm

* ------------------------------------------------------------------------------
* Edge lines
* ------------------------------------------------------------------------------
xx0     c2p c2n ckxp fx0p fx0n qx0 qx0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xx1     c2p c2n ckxn fx1p fx1n qx1 qx1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
cdumxp  ckxp    0       {cslicer_clk*cscale}
cdumxn  ckxn    0       {cslicer_clk*cscale}
@SLICER_OUTPUTS@

cclkd   clkd    0       @C_CLKD@
cclkdb  clkdb   0       @C_CLKDB@
cclkx   clkx    0       @C_CLKX@
cclkxb  clkxb   0       @C_CLKXB@

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwpdo   pdo     0       {cwire*cscale}
cwpdob  pdob    0       {cwire*cscale}
cwpxo   pxo     0       {cwire*cscale}
cwpxob  pxob    0       {cwire*cscale}
cwckdp  ckdp    0       {cwire*cscale}
cwckdn  ckdn    0       {cwire*cscale}
cwckxp  ckxp    0       {cwire*cscale}
cwckxn  ckxn    0       {cwire*cscale}
cwclkd  clkd    0       {cwire*cscale}
cwclkdb clkdb   0       {cwire*cscale}
cwclkx  clkx    0       {cwire*cscale}
cwclkxb clkxb   0       {cwire*cscale}

* Start the operating point with source stepping. Gmin stepping fails on the
* two interpolators' latches and spends about 35 s before source stepping
* takes over.
.options noopiter gminsteps=0

.tran 1p @STOP@
.control
run
write paths.raw v(ckdp) v(ckdn) v(ckxp) v(ckxn)
rusage time
.endc

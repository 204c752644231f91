* ==============================================================================
* slicer_probe.cir -- one slicer decision behind a loaded clock buffer
* ==============================================================================
* Deck body for benches/lane.py: the runner puts the title, corner header and
* block subcircuits in front and replaces the @...@ fields. The slicer sees
* @V_BEFORE@ until @STEP_AT@ after the third clock source edge, then
* @V_AFTER@, and decides on the fourth rising edge of its clock pin; q is
* read before the fifth decision lands.

vsup vdd 0 {vdd}

* clock pair into a clock buffer loaded as in the lane
vcp cps 0 pulse(0 {vdd} 20p 25p 25p 58.3p 166.67p)
vcn cns 0 pulse({vdd} 0 20p 25p 25p 58.3p 166.67p)
rcp cps cp 50
rcn cns cn 50
xbuf cp cn ckp ckn ckd ckdb vdd vdd 0 clk_buf
cdum1 ckp 0 {cslicer_clk*cscale}
cdum2 ckn 0 {2*cslicer_clk*cscale}
cdes1 ckd 0 {6f*cscale}
cdes2 ckdb 0 {6f*cscale}

* input step at common mode @VCM@ from a summer-like source impedance
.param tstep = {520.0p + @STEP_AT@}
vin ind 0 pwl(0 @V_BEFORE@ {tstep} @V_BEFORE@ {tstep + 4p} @V_AFTER@)
bip ip0 0 v = @VCM@ + v(ind) / 2
bin in0 0 v = @VCM@ - v(ind) / 2
rip ip0 inp 400
rin in0 inn 400
cip inp 0 4f
cin inn 0 4f

* slicer under test, its tap load and its deserialiser load
xdut inp inn ckp fbp fbn q qb t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 strongarm
cfbp fbp 0 1f
cfbn fbn 0 1f
cq q 0 1f
cqb qb 0 1f
vt0 t0 0 {@T0@ * vdd}
vt1 t1 0 {@T1@ * vdd}
vt2 t2 0 {@T2@ * vdd}
vt3 t3 0 {@T3@ * vdd}
vt4 t4 0 {@T4@ * vdd}
vt5 t5 0 {@T5@ * vdd}
vt6 t6 0 {@T6@ * vdd}
vt7 t7 0 {@T7@ * vdd}

.tran 1p 690p
.param vmid = {vdd/2}
.meas tran tclk when v(ckp)=vmid rise=4
.meas tran qlevel find v(q) at=680p
.meas tran decision param = 'qlevel > vdd/2 ? 1 : 0'
.meas tran tclk_ps param = 'tclk * 1e12'

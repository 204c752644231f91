* ==============================================================================
* trim_settle.cir -- trim ladder settling after a code step
* ==============================================================================
* Deck body: characterise.py puts the title, corner header and block
* subcircuits in front and fills the fields between at signs. The slicer sits
* in reset with its inputs at the lane common mode while the trim word steps
* from 0 to +64 (trim6) at @T_STEP@.

vsup    vdd     0       {vdd}
vcm     cm      0       @VCM@
rip     cm      inp     @R_SOURCE@
rin     cm      inn     @R_SOURCE@
xdut    inp inn 0 fbp fbn q qb 0 0 0 0 0 0 t6 0 vdd 0 strongarm
cwinp   inp     0       {cwire*cscale*wscale_dfe}
cwinn   inn     0       {cwire*cscale*wscale_dfe}
cfbp    fbp     0       {2.6f*cscale}
cfbn    fbn     0       {2.6f*cscale}
cwfbp   fbp     0       {cwire*cscale*wscale_dfe}
cwfbn   fbn     0       {cwire*cscale*wscale_dfe}
cq      q       0       {1f*cscale}
cwq     q       0       {cwire*cscale}
cwqb    qb      0       {cwire*cscale}
vt6     t6      0       pwl(0 0 @T_STEP@ 0 @T_STEP_END@ {vdd})

.nodeset v(fbp)=0 v(fbn)={vdd}

* Nothing switches after the step, so the steps grow long; trapezoidal
* integration rings at the input nodes there and stops the run.
.options method=gear
.tran 10p @STOP@ 0 @MAX_STEP@
.control
run
write settle.raw v(xdut.an) v(xdut.ap)
rusage time
.endc

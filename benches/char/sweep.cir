* ==============================================================================
* sweep.cir -- data interpolator through every code, slicer loads
* ==============================================================================
* Deck body: characterise.py puts the title, corner header, block subcircuits
* and rx_lane.sp in front and fills the fields between at signs. ld is held
* low, so the code latches are open and each code is taken at the first
* retime pulse after it arrives; the codes are launched half a cycle ahead of
* that pulse. The slicer clock lines carry their slicers, real or as the
* measured capacitance of a clock pin, and the deserialiser pins carry
* theirs; the paths run refers the result to the lane's real slicers.

vsup    vdd     0       {vdd}
vld     ld      0       0
vpd     pd      0       0
@CLOCKS@
@CODE@

xpi     ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld pio pion pd vdd 0 phase_interp
xbuf    pio pion ckp ckn ckd ckdb vdd vdd 0 clk_buf

* ------------------------------------------------------------------------------
* Loads: slicers on each line, deserialiser pins
* ------------------------------------------------------------------------------
@SLICER_INPUTS@
@LOADS@
cckd    ckd     0       @C_CLKD@
cckdb   ckdb    0       @C_CLKDB@
cwpio   pio     0       {cwire*cscale}
cwpion  pion    0       {cwire*cscale}
cwckp   ckp     0       {cwire*cscale}
cwckn   ckn     0       {cwire*cscale}
cwckd   ckd     0       {cwire*cscale}
cwckdb  ckdb    0       {cwire*cscale}

* Start the operating point with source stepping, which the paths run needs
* too, so both runs start from one solution. Gmin stepping spends about 9 s.
.options noopiter gminsteps=0

.tran 1p @STOP@ 0 @MAX_STEP@
.control
run
write sweep.raw v(ckp) v(ckn)
rusage time
.endc

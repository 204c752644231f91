* ==============================================================================
* aperture.cir -- slicer sampling instant against its clock pin
* ==============================================================================
* Deck body: characterise.py puts the title, corner header, block subcircuits
* and rx_lane.sp in front and fills the fields between at signs. A clock
* buffer loaded as in the lane clocks the slicer under test (xdut). The
* slicer's driver (a summer, or the CTLE stage's load resistance) steps from
* +@SWING@ to -@SWING@ at its lane common mode; the step time is bisected
* until the decision on clock edge @EDGE_NO@ flips. Each try prints the step
* time, the zero crossing at the slicer input and the clock pin's mid-swing
* crossing at that edge, and the decision (1 when the level before the step
* was seen).

vsup    vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Clock buffer and its loads
* ------------------------------------------------------------------------------
vcp     cps     0       pulse(0 {vdd} @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
vcn     cns     0       pulse({vdd} 0 @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rcp     cps     cp      50
rcn     cns     cn      50
xbuf    cp cn ckp ckn ckd ckdb vdd vdd 0 clk_buf
cckn    ckn     0       @C_LINE_N@
cckd    ckd     0       @C_CLKD@
cckdb   ckdb    0       @C_CLKDB@
cwcp    cp      0       {cwire*cscale}
cwcn    cn      0       {cwire*cscale}
cwckp   ckp      0       {cwire*cscale}
cwckn   ckn     0       {cwire*cscale}
cwckd   ckd     0       {cwire*cscale}
cwckdb  ckdb    0       {cwire*cscale}

* ------------------------------------------------------------------------------
* Input step and the slicers on it
* ------------------------------------------------------------------------------
vstep   vs      0       pulse(@SWING@ -@SWING@ 300p @EDGE@ @EDGE@ 1n 2n)
@DRIVER@
xdut    inp inn ckp fdp fdn qd qdb 0 0 0 0 0 0 0 0 vdd 0 strongarm
@DUT_OUTPUTS@
@COMPANION@

.csparam vmid = {vdd/2}
.control
let lo = @LOW@
let hi = @HIGH_T@
let n = 0
while n < @STEPS@
  let mid = (lo + hi) / 2
  alter @vstep[pulse] = [ @SWING@ -@SWING@ $&mid @EDGE@ @EDGE@ 1n 2n ]
  tran 1p @STOP@
  let vin = v(inp) - v(inn)
  meas tran tclk when v(ckp)=$&vmid rise=@EDGE_NO@
  meas tran tin when vin=0 fall=1
  let tdec = tclk + @READ_AFTER@
  meas tran vop find v(xdut.op) at=$&tdec
  meas tran von find v(xdut.on) at=$&tdec
  let seen = vop lt von
  set tclk_s = $&tclk
  set tin_s = $&tin
  set seen_s = $&seen
  set mid_s = $&mid
  destroy all
  echo "aperture_try $mid_s $tin_s $tclk_s $seen_s"
  if $seen_s
    let hi = $mid_s
  else
    let lo = $mid_s
  end
  let n = n + 1
end
rusage time
.endc

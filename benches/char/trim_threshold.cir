* ==============================================================================
* trim_threshold.cir -- slicer threshold at a set of trim codes
* ==============================================================================
* Deck body: characterise.py puts the title, corner header, block subcircuits
* and rx_lane.sp in front and fills the fields between at signs. The slicer
* under test (xdut) takes its input from the block that drives it in the
* lane, beside its lane companion, and its clock from a clock buffer loaded
* as in the lane. For each code the driver's input vx is bisected within a
* bracket: given, or set about the threshold that an earlier code's
* threshold-to-ladder ratio predicts. Each try is one decision on clock edge
* @EDGE_NO@, the first edge having primed the slicer. Each row gives the
* code, the last driver levels decided 0 and 1, the slicer's input at the
* clock crossing in those two tries, and how many ends of the bracket were
* never left.

vsup    vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Clock buffer and its loads
* ------------------------------------------------------------------------------
vcp     cps     0       pulse(0 {vdd} @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
vcn     cns     0       pulse({vdd} 0 @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rcp     cps     cp      50
rcn     cns     cn      50
xbuf    cp cn clk ckn ckd ckdb vdd vdd 0 clk_buf
cckn    ckn     0       @C_LINE_N@
cckd    ckd     0       @C_CLKD@
cckdb   ckdb    0       @C_CLKDB@
cwcp    cp      0       {cwire*cscale}
cwcn    cn      0       {cwire*cscale}
cwckp   clk      0       {cwire*cscale}
cwckn   ckn     0       {cwire*cscale}
cwckd   ckd     0       {cwire*cscale}
cwckdb  ckdb    0       {cwire*cscale}

* ------------------------------------------------------------------------------
* Driver, slicer under test and its companion
* ------------------------------------------------------------------------------
vcm     cm      0       @VCM@
vx      vx      0       0
edp     dps     cm      vx      0       0.5
edn     dns     cm      vx      0       -0.5
@DRIVER@
xdut    inp inn clk fdp fdn qd qdb t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 strongarm
@DUT_OUTPUTS@
@COMPANION@
vt0     t0      0       0
vt1     t1      0       0
vt2     t2      0       0
vt3     t3      0       0
vt4     t4      0       0
vt5     t5      0       0
vt6     t6      0       0
vt7     t7      0       0

.nodeset v(fdp)=0 v(fdn)={vdd}

* Every try's operating point needs gmin stepping, so the direct attempt that
* always fails is skipped.
.options noopiter

.csparam vdd_c = {vdd}
.csparam vmid = {vdd/2}
.control
compose codes values @CODES@
compose volts values @VOLTS@
compose refs values @REFS@
compose lows values @LOWS@
compose highs values @HIGHS@
let ratios = vector(length(codes))
let k = 0
while k < length(codes)
  let code = codes[k]
  let level = vdd_c * (code lt 0)
  alter vt7 dc = $&level
  let rest = abs(code)
  let bit = 0
  while bit < 7
    let level = vdd_c * (rest - 2 * floor(rest / 2))
    alter vt$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  if refs[k] lt 0
    let lo = lows[k]
    let hi = highs[k]
  else
    let j = refs[k]
    let guess = ratios[j] * volts[k]
    let lo = guess - @BELOW@ * abs(guess) - @FLOOR@
    let hi = guess + @ABOVE@ * abs(guess) + @FLOOR@
    if code lt 0
      let lo = guess - @ABOVE@ * abs(guess) - @FLOOR@
      let hi = guess + @BELOW@ * abs(guess) + @FLOOR@
    end
  end
  let first_lo = lo
  let first_hi = hi
  let seen_lo = 0
  let seen_hi = 0
  let n = 0
  while n < @STEPS@
    let mid = (lo + hi) / 2
    alter vx dc = $&mid
    tran 1p @STOP@
    meas tran tclk when v(clk)=$&vmid rise=@EDGE_NO@
    let vin = v(inp) - v(inn)
    meas tran vnow find vin at=$&tclk
    let tdec = tclk + @READ_AFTER@
    meas tran vop find v(xdut.op) at=$&tdec
    meas tran von find v(xdut.on) at=$&tdec
    let one = vop lt von
    set one_s = $&one
    set mid_s = $&mid
    set vnow_s = $&vnow
    destroy all
    if $one_s
      let hi = $mid_s
      let seen_hi = $vnow_s
    else
      let lo = $mid_s
      let seen_lo = $vnow_s
    end
    let n = n + 1
  end
  let missed = (lo eq first_lo) + (hi eq first_hi)
  let ratios[k] = (lo + hi) / 2 / volts[k]
  echo "threshold_row $&code $&lo $&hi $&seen_lo $&seen_hi $&missed"
  let k = k + 1
end
rusage time
.endc

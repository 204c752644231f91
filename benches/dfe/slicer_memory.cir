* ==============================================================================
* slicer_memory.cir -- threshold after a forced one and after a forced zero
* ==============================================================================
* Deck body: the driver puts the title, corner header, options, the strongarm
* subcircuit and ".param in_cm=... span=... steps=..." in front. Two
* bisections find the threshold of the third decision, once after two
* decisions forced to one and once after two forced to zero.

Vdd   vdd   0     {vdd}

* ------------------------------------------------------------------------------
* Clock and input
* ------------------------------------------------------------------------------
* The +-200 mV preset ends in the reset phase before the third rising edge.
Vck   cks   0     pulse(0 {vdd} 100p 18p 18p 64.67p 166.67p)
Rck   cks   clk   50
Vcm   cm    0     {in_cm}
Vx    vx    0     0
Vpre  pre   vx    pwl(0 0.2 350p 0.2 355p 0)
Edp   dps   cm    pre   0     0.5
Edn   dns   cm    pre   0     -0.5
Rdp   dps   inp   2k
Rdn   dns   inn   2k
Cdp   inp   0     {3f*cscale}
Cdn   inn   0     {3f*cscale}

* ------------------------------------------------------------------------------
* Slicer and its loads
* ------------------------------------------------------------------------------
XS    inp   inn   clk   fbp   fbn   q     qb    0 0 0 0 0 0 0 0  vdd 0 strongarm
Cfbp  fbp   0     {2.3f*cscale}
Cfbn  fbn   0     {2.3f*cscale}
Cq    q     0     {1.5f*cscale}
Cqb   qb    0     {1.5f*cscale}

* ------------------------------------------------------------------------------
* Bisections
* ------------------------------------------------------------------------------
.csparam span_c = {span}
.csparam steps_c = {steps}
.control
let pre_level = 0.2
let after = vector(2)
let k = 0
while k < 2
  alter @Vpre[pwl] = [ 0 $&pre_level 350p $&pre_level 355p 0 ]
  let lo = -span_c
  let hi = span_c
  let n = 0
  while n < steps_c
    let mid = (lo + hi) / 2
    alter Vx dc = $&mid
    tran 1p 550p
    meas tran qv find v(q) at=540p
    meas tran qbv find v(qb) at=540p
    if qv > qbv
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  let after[k] = 1e3 * (lo + hi) / 2
  let pre_level = -0.2
  let k = k + 1
end
let sa_thr_after_one_mv = after[0]
let sa_thr_after_zero_mv = after[1]
let sa_memory_mv = after[0] - after[1]
print sa_thr_after_one_mv sa_thr_after_zero_mv sa_memory_mv
.endc

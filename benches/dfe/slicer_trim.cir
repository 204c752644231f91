* ==============================================================================
* slicer_trim.cir -- decision threshold at one trim code, by bisection
* ==============================================================================
* Deck body: the driver puts the title, corner header, options, the strongarm
* subcircuit and ".param trim_code=... in_cm=... span=... steps=..." in front.
* trim_code runs from -127 to 127 (sign-magnitude, trim7 set below zero).

Vdd   vdd   0     {vdd}

* ------------------------------------------------------------------------------
* Clock and DC input
* ------------------------------------------------------------------------------
Vck   cks   0     pulse(0 {vdd} 100p 18p 18p 64.67p 166.67p)
Rck   cks   clk   50
Vcm   cm    0     {in_cm}
Vx    vx    0     0
Edp   inp   cm    vx    0     0.5
Edn   inn   cm    vx    0     -0.5

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
.param mag = {abs(trim_code)}
Vt0   trim0 0     {vdd*(floor(mag/1)  - 2*floor(mag/2))}
Vt1   trim1 0     {vdd*(floor(mag/2)  - 2*floor(mag/4))}
Vt2   trim2 0     {vdd*(floor(mag/4)  - 2*floor(mag/8))}
Vt3   trim3 0     {vdd*(floor(mag/8)  - 2*floor(mag/16))}
Vt4   trim4 0     {vdd*(floor(mag/16) - 2*floor(mag/32))}
Vt5   trim5 0     {vdd*(floor(mag/32) - 2*floor(mag/64))}
Vt6   trim6 0     {vdd*(floor(mag/64) - 2*floor(mag/128))}
Vt7   trim7 0     {trim_code < 0 ? vdd : 0}

* ------------------------------------------------------------------------------
* Slicer and its loads
* ------------------------------------------------------------------------------
XS    inp   inn   clk   fbp   fbn   q     qb    trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd 0 strongarm
Cfbp  fbp   0     {2.3f*cscale}
Cfbn  fbn   0     {2.3f*cscale}
Cq    q     0     {1.5f*cscale}
Cqb   qb    0     {1.5f*cscale}

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Each run holds vx for three decisions and reads q late in the third cycle.
.csparam span_c = {span}
.csparam steps_c = {steps}
.control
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
let trim_thr_mv = 1e3 * (lo + hi) / 2
let trim_res_mv = 1e3 * (hi - lo)
print trim_thr_mv trim_res_mv
.endc

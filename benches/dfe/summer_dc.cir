* ==============================================================================
* summer_dc.cir -- tap step, output CM and current over all 32 tap codes
* ==============================================================================
* Deck body: the driver puts the title, corner header, options, the
* dfe_summer and strongarm subcircuits and ".param in_cm=..." in front.

Vdd   vdd   0     {vdd}
Vdds  vdds  0     {vdd}
Vpd   pd    0     0

* A 1 Tohm shunt on every node lets the operating point through the moments
* when a latch node is held by channels that are all off.
.options rshunt=1e12

* ------------------------------------------------------------------------------
* Inputs, tap code and tap gates
* ------------------------------------------------------------------------------
Vip   inp   0     {in_cm}
Vin   inn   0     {in_cm}
Vtp   tapp  0     {vdd}
Vtn   tapn  0     0
Vc0   tc0   0     0
Vc1   tc1   0     0
Vc2   tc2   0     0
Vc3   tc3   0     0
Vc4   tc4   0     0

* ------------------------------------------------------------------------------
* Summer with its data and error slicers
* ------------------------------------------------------------------------------
XS    inp   inn   tapp  tapn  outp  outn  tc0 tc1 tc2 tc3 tc4 pd vdd 0 dfe_summer
XD    outp  outn  0     fdp   fdn   qd    qdb   0 0 0 0 0 0 0 0  vdds 0 strongarm
XE    outp  outn  0     fep   fen   qe    qeb   0 0 0 0 0 0 0 0  vdds 0 strongarm

* Start the slicer latches on a definite side, away from their metastable point.
.nodeset v(fdp)=0.1 v(fdn)=0.6 v(fep)=0.1 v(fen)=0.6

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* h1 is half the change of outp - outn between tapn = 1 and tapp = 1. The
* slicers sit on their own supply, so idd is the summer's alone.
.csparam vdd_c = {vdd}
.control
let h1 = vector(32)
let cm = vector(32)
let idd = vector(32)
alter Vpd dc = $&vdd_c
op
let ipd_t = -i(Vdd)
set ipd = $&ipd_t
destroy all
alter Vpd dc = 0
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = vdd_c * (rest - 2 * floor(rest / 2))
    alter Vc$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  alter Vtp dc = $&vdd_c
  alter Vtn dc = 0
  op
  let dpos_t = v(outp) - v(outn)
  let cm_t = (v(outp) + v(outn)) / 2
  let idd_t = -i(Vdd)
  set dpos = $&dpos_t
  set cmv = $&cm_t
  set iddv = $&idd_t
  destroy all
  alter Vtp dc = 0
  alter Vtn dc = $&vdd_c
  op
  let dneg_t = v(outp) - v(outn)
  set dneg = $&dneg_t
  destroy all
  let h1[code] = ($dneg - $dpos) / 2
  let cm[code] = $cmv
  let idd[code] = $iddv
  let code = code + 1
end
let step = h1[1,31] - h1[0,30]
let h1_full_mv = 1e3 * h1[31]
let h1_lsb0_mv = 1e3 * h1[1]
let h1_lsb_avg_mv = 1e3 * h1[31] / 31
let h1_step_min_mv = 1e3 * vecmin(step)
let h1_step_max_mv = 1e3 * vecmax(step)
let cm_code0 = cm[0]
let cm_code31 = cm[31]
let cm_min = vecmin(cm)
let cm_max = vecmax(cm)
let idd_code0_ua = 1e6 * idd[0]
let idd_code31_ua = 1e6 * idd[31]
let idd_pd_ua = 1e6 * $ipd
let h1_mv = 1e3 * h1
print h1_full_mv h1_lsb0_mv h1_lsb_avg_mv h1_step_min_mv h1_step_max_mv
print cm_code0 cm_code31 cm_min cm_max idd_code0_ua idd_code31_ua idd_pd_ua
print h1_mv
* op and ac runs print no analysis-time line of their own, and the runner
* looks for one.
rusage time
.endc

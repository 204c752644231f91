* ==============================================================================
* summer_h1.cir -- h1 per tap code, main pair balanced and steered
* ==============================================================================
* Deck body: benches/summer.py puts the title, corner header, options, the
* dfe_summer and strongarm subcircuits and ".param in_cm=... full=..." in
* front.

Vdd   vdd   0     {vdd}
Vdds  vdds  0     {vdd}
Vpd   pd    0     0

* A 1 Tohm shunt on every node lets the operating point through the moments
* when a latch node is held by channels that are all off.
.options rshunt=1e12

* ------------------------------------------------------------------------------
* Input from a CTLE-like source
* ------------------------------------------------------------------------------
Vd    vd    0     0
Bip   sip   0     v = {in_cm} + v(vd) / 2
Bin   sin   0     v = {in_cm} - v(vd) / 2
Rsp   sip   inp   420
Rsn   sin   inn   420

* ------------------------------------------------------------------------------
* Tap code and tap gates
* ------------------------------------------------------------------------------
Vtp   tapp  0     0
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
.nodeset v(fdp)=0.1 v(fdn)=0.6 v(fep)=0.1 v(fen)=0.6

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* For each code and each main input (0, +full, -full) the differential
* output is found with tapn high and with tapp high. Each row is printed as
* "tap_row code v0n v0p vpn vpp vmn vmp".
.csparam vdd_c = {vdd}
.csparam full_c = {full}
.control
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
  set row = ""
  foreach sign 0 1 -1
    let vin = $sign * full_c
    alter Vd dc = $&vin
    foreach side 1 0
      let high_n = $side * vdd_c
      let high_p = (1 - $side) * vdd_c
      alter Vtn dc = $&high_n
      alter Vtp dc = $&high_p
      op
      let d_t = v(outp) - v(outn)
      set d = $&d_t
      destroy all
      set row = "$row $d"
    end
  end
  echo tap_row $&code $row
  let code = code + 1
end
rusage time
.endc

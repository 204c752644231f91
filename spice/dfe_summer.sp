* ==============================================================================
* dfe_summer.sp -- half-rate summer with one current-steered DFE tap
* ==============================================================================

.subckt dfe_summer inp inn tapp tapn outp outn tap0 tap1 tap2 tap3 tap4 pd vdd vss
+ dvt_mp=0 dvt_mn=0 dvt_tp=0 dvt_tn=0

* ------------------------------------------------------------------------------
* Supply switch and loads
* ------------------------------------------------------------------------------
* Plain resistor loads: a triode PMOS across them lowered the load near vtop,
* so the tap moved the high output less than the low one.
Nsw   vtop  pd    vdd   vdd  pmos_lvt  l=20n nfin=96   $ about 15 mV drop at full current
Rlp   vtop  outp  {1.9k*rscale}                        $ 76 uA a side, output CM 0.54 V at tt
Rln   vtop  outn  {1.9k*rscale}                        $ matches Rlp

* ------------------------------------------------------------------------------
* Main pair and tail
* ------------------------------------------------------------------------------
* An rvt pair at about 5 uA a fin keeps its source low, so the device that
* holds an output low stays near saturation when fully steered and loads the
* tap's output little. The tail then runs with about 0.13 V across it. The
* cards lower Vt for a positive delvtrand, so each dvt enters negated and a
* positive value raises the threshold of its device.
Nmp   outn  inp   ncs   vss  nmos_rvt  l=20n nfin=16 delvtrand={-dvt_mp} $ linear to about 125 mV in at tt
Nmn   outp  inn   ncs   vss  nmos_rvt  l=20n nfin=16 delvtrand={-dvt_mn} $ matches Nmp
Ntail ncs   nbias vss   vss  nmos_rvt  l=20n nfin=12   $ 12:1 mirror, about 150 uA at tt

* The bias diode runs hard, so its rise at the slow corner offsets the lower
* supply and the output CM moves little from ss to ff.
Rref  vtop  nbias {7.75k*rscale}
Nbias nbias nbias vss   vss  nmos_rvt  l=20n nfin=1    $ one fin for a high Vgs

* ------------------------------------------------------------------------------
* Tap pair and 5-bit tap DAC
* ------------------------------------------------------------------------------
Ntp   outp  tapp  ntc   vss  nmos_slvt l=20n nfin=24 delvtrand={-dvt_tp} $ 1.3 fF gate, low drop at 40 uA
Ntn   outn  tapn  ntc   vss  nmos_slvt l=20n nfin=24 delvtrand={-dvt_tn} $ matches Ntp

* Mirror legs with their switches at the bottom keep their current down to
* about 0.2 V at ntc, below the output that the main pair holds low. The
* reference current follows (vtop - Vgs)/R, as the legs' current did when
* they were followers.
Rtt   vtop  vbt   {31k*rscale}                         $ 6 uA reference at tt
Ntr   vbt   vbt   sr    vss  nmos_rvt  l=20n nfin=4    $ four unit legs
Rts   sr    er    {23.5k*rscale}                       $ 0.14 V of degeneration
Nts   er    vdd   vss   vss  nmos_lvt  l=20n nfin=4    $ replica of the leg switches

Nd0   ntc   vbt   m0    vss  nmos_rvt  l=20n nfin=1    $ unit leg
Nd1   ntc   vbt   m1    vss  nmos_rvt  l=20n nfin=2    $ binary weight
Nd2   ntc   vbt   m2    vss  nmos_rvt  l=20n nfin=4    $ binary weight
Nd3   ntc   vbt   m3    vss  nmos_rvt  l=20n nfin=8    $ binary weight
Nd4   ntc   vbt   m4    vss  nmos_rvt  l=20n nfin=16   $ binary weight
Rd0   m0    e0    {94k*rscale}                         $ same degeneration as Rts
Rd1   m1    e1    {47k*rscale}
Rd2   m2    e2    {23.5k*rscale}
Rd3   m3    e3    {11.75k*rscale}
Rd4   m4    e4    {5.875k*rscale}
Ns0   e0    tap0  vss   vss  nmos_lvt  l=20n nfin=1    $ switch, full vdd of drive
Ns1   e1    tap1  vss   vss  nmos_lvt  l=20n nfin=2    $ binary weight, as Ns0
Ns2   e2    tap2  vss   vss  nmos_lvt  l=20n nfin=4    $ binary weight, as Ns0
Ns3   e3    tap3  vss   vss  nmos_lvt  l=20n nfin=8    $ binary weight, as Ns0
Ns4   e4    tap4  vss   vss  nmos_lvt  l=20n nfin=16   $ binary weight, as Ns0

* ------------------------------------------------------------------------------
* Dummy tap pair
* ------------------------------------------------------------------------------
* The conducting tap device hangs ntc on one output. The dummy pair hangs ntd,
* which carries no current, on the other output, so both outputs load the
* slicers' common-mode kick alike whichever way the tap points.
Nbp   outn  tapp  ntd   vss  nmos_slvt l=20n nfin=24   $ as Ntp, on outn
Nbn   outp  tapn  ntd   vss  nmos_slvt l=20n nfin=24   $ as Ntn, on outp
Nbl   ntd   vss   vss   vss  nmos_rvt  l=20n nfin=16   $ off, matches the legs' drain load seen by the kick

* ------------------------------------------------------------------------------
* Common-mode hold for the two MSBs
* ------------------------------------------------------------------------------
* tap3 and tap4 each pull current out of the bias diode, so the main tail gives
* up about as much current as those legs add and the output CM stays put.
Nc3   x3    tap3  vss   vss  nmos_lvt  l=20n nfin=1    $ switch only, Rc3 sets the current
Nc4   x4    tap4  vss   vss  nmos_lvt  l=20n nfin=1    $ switch only, Rc4 sets the current
Rc3   nbias x3    {140k*rscale}
Rc4   nbias x4    {70k*rscale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1   vtop  vss   {cwire*cscale*wscale_dfe}
Cw2   ncs   vss   {cwire*cscale*wscale_dfe}
Cw3   nbias vss   {cwire*cscale*wscale_dfe}
Cw4   ntc   vss   {cwire*cscale*wscale_dfe}
Cw5   vbt   vss   {cwire*cscale*wscale_dfe}
Cw6   sr    vss   {cwire*cscale*wscale_dfe}
Cw7   er    vss   {cwire*cscale*wscale_dfe}
Cw8   m0    vss   {cwire*cscale*wscale_dfe}
Cw9   m1    vss   {cwire*cscale*wscale_dfe}
Cw10  m2    vss   {cwire*cscale*wscale_dfe}
Cw11  m3    vss   {cwire*cscale*wscale_dfe}
Cw12  m4    vss   {cwire*cscale*wscale_dfe}
Cw13  e0    vss   {cwire*cscale*wscale_dfe}
Cw14  e1    vss   {cwire*cscale*wscale_dfe}
Cw15  e2    vss   {cwire*cscale*wscale_dfe}
Cw16  e3    vss   {cwire*cscale*wscale_dfe}
Cw17  e4    vss   {cwire*cscale*wscale_dfe}
Cw18  x3    vss   {cwire*cscale*wscale_dfe}
Cw19  x4    vss   {cwire*cscale*wscale_dfe}
Cw20  ntd   vss   {cwire*cscale*wscale_dfe}

.ends dfe_summer

* ==============================================================================
* dfe_summer.sp -- half-rate summer with one current-steered DFE tap
* ==============================================================================

.subckt dfe_summer inp inn tapp tapn outp outn tap0 tap1 tap2 tap3 tap4 pd vdd vss

* ------------------------------------------------------------------------------
* Supply switch and loads
* ------------------------------------------------------------------------------
Nsw   vtop  pd    vdd   vdd  pmos_lvt  l=20n nfin=96   $ about 15 mV drop at full current
Rlp   vtop  outp  {3.4k*rscale}                        $ 90 uA per side, CM near 0.51 V
Rln   vtop  outn  {3.4k*rscale}

* A triode PMOS across each load lowers the load at the fast corner, where the
* tap legs run harder, so h1 holds within about 2 % over tt, ss and ff.
Nlp   outp  pd    vtop  vdd  pmos_lvt  l=20n nfin=2    $ about 1.3x the load resistor
Nln   outn  pd    vtop  vdd  pmos_lvt  l=20n nfin=2    $ matches Nlp

* ------------------------------------------------------------------------------
* Main pair and tail
* ------------------------------------------------------------------------------
Nmp   outn  inp   ncs   vss  nmos_lvt  l=20n nfin=32   $ lvt stays saturated at 0.58 V input CM
Nmn   outp  inn   ncs   vss  nmos_lvt  l=20n nfin=32   $ matches Nmp
Ntail ncs   nbias vss   vss  nmos_rvt  l=20n nfin=12   $ 12:1 mirror, about 180 uA at tt

* The bias diode runs hard, so its rise at the slow corner offsets the lower
* supply and the output CM moves only about 45 mV from ss to ff.
Rref  vtop  nbias {7.75k*rscale}
Nbias nbias nbias vss   vss  nmos_rvt  l=20n nfin=1    $ one fin for a high Vgs

* ------------------------------------------------------------------------------
* Tap pair and 5-bit tap DAC
* ------------------------------------------------------------------------------
Ntp   outp  tapp  ntc   vss  nmos_slvt l=20n nfin=24   $ 1.3 fF gate, low drop at 40 uA
Ntn   outn  tapn  ntc   vss  nmos_slvt l=20n nfin=24   $ matches Ntp

* Each leg is a source follower from its own code bit, so its current is set by
* vdd - Vgs over its resistor and not by the tap node voltage.
Nd0   ntc   tap0  s0    vss  nmos_rvt  l=20n nfin=1    $ unit leg, rvt for the most headroom
Nd1   ntc   tap1  s1    vss  nmos_rvt  l=20n nfin=2    $ equal current density in every leg
Nd2   ntc   tap2  s2    vss  nmos_rvt  l=20n nfin=4    $ binary weight, as Nd1
Nd3   ntc   tap3  s3    vss  nmos_rvt  l=20n nfin=8    $ binary weight, as Nd1
Nd4   ntc   tap4  s4    vss  nmos_rvt  l=20n nfin=16   $ binary weight, as Nd1
Rd0   s0    vss   {277k*rscale}                        $ 2.6 mV of h1 per code step
Rd1   s1    vss   {138k*rscale}
Rd2   s2    vss   {69.3k*rscale}
Rd3   s3    vss   {34.2k*rscale}                       $ 1.5 % low to level the code 7-8 step
Rd4   s4    vss   {17.0k*rscale}                       $ 1.5 % low to level the code 15-16 step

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
Cw5   s0    vss   {cwire*cscale*wscale_dfe}
Cw6   s1    vss   {cwire*cscale*wscale_dfe}
Cw7   s2    vss   {cwire*cscale*wscale_dfe}
Cw8   s3    vss   {cwire*cscale*wscale_dfe}
Cw9   s4    vss   {cwire*cscale*wscale_dfe}
Cw10  x3    vss   {cwire*cscale*wscale_dfe}
Cw11  x4    vss   {cwire*cscale*wscale_dfe}

.ends dfe_summer

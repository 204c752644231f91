* ==============================================================================
* ctle_stage.sp -- source-degenerated CTLE stage with switched boost
* ==============================================================================

.subckt ctle_stage inp inn outp outn boost0 boost1 boost2 cal pd vct vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_tailp=0 dvt_tailn=0

* ------------------------------------------------------------------------------
* Calibration isolation
* ------------------------------------------------------------------------------
Ncalbp  calb  cal    vdd   vdd  pmos_lvt  l=20n nfin=1    $ static control, minimum size
Ncalbn  calb  cal    vss   vss  nmos_lvt  l=20n nfin=1    $ static control, minimum size

* The gates sit at vct (about 0.5 V), where the NMOS half of each gate has
* only 0.2 V of drive, so the PMOS half carries most of the signal. In
* calibration the subthreshold leakage of the open gates, modulated by the pad
* signal, is the main route to the outputs at 100 C. The PMOS is rvt and the
* gate-to-gate short is wide to keep it small.
Ntgpn   inp   calb   gp    vss  nmos_lvt  l=20n nfin=12   $ carries the low half of a large swing
Ntgpp   inp   cal    gp    vdd  pmos_rvt  l=20n nfin=16   $ with Ntgpn 0.8 kohm at tt, pole near 40 GHz at the pair gate
Ntgnn   inn   calb   gn    vss  nmos_lvt  l=20n nfin=12   $ as Ntgpn
Ntgnp   inn   cal    gn    vdd  pmos_rvt  l=20n nfin=16   $ as Ntgpp

Ntiep   gp    calb   vct   vdd  pmos_lvt  l=20n nfin=2    $ sets the gate DC level only
Ntien   gn    calb   vct   vdd  pmos_lvt  l=20n nfin=2    $ as Ntiep
Nshort  gp    calb   gn    vdd  pmos_lvt  l=20n nfin=16   $ differential shunt for the open-gate leakage

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* The load sets the front end's gain, so that the ones stay inside the
* summer's linear range at every corner with the boost register's reset value.
* The cards lower Vt for a positive delvtrand, so each dvt enters negated and a
* positive value raises the threshold of its device.
Rloadp  vdd   outp   {420*rscale}                       $ 0.17 V drop at 0.4 mA, output CM 0.53 V
Rloadn  vdd   outn   {420*rscale}                       $ as Rloadp

Ninp    outn  gp     srcp  vss  nmos_slvt l=20n nfin=100 delvtrand={-dvt_inp}  $ 4 uA per fin, gm/Id near 15, source near 0.24 V
Ninn    outp  gn     srcn  vss  nmos_slvt l=20n nfin=100 delvtrand={-dvt_inn}  $ as Ninp

Ntailp  srcp  bias   vss   vss  nmos_lvt  l=20n nfin=40 delvtrand={-dvt_tailp} $ 20x the diode, 0.4 mA at tt
Ntailn  srcn  bias   vss   vss  nmos_lvt  l=20n nfin=40 delvtrand={-dvt_tailn} $ as Ntailp

Rdeg    srcp  srcn   {1000*rscale}                      $ DC gain 0.67, about 9 dB of boost at code 7

* ------------------------------------------------------------------------------
* Switched degeneration capacitors
* ------------------------------------------------------------------------------
* Each bit is a series capacitor pair with its switch in the middle (25, 50
* and 100 fF between the sources). The 100 kohm bleeders give the floating
* switch nodes a DC level of 0 V, so an on switch sees the full vdd of drive.
C0p     srcp  x0     {50f*cscale}
N0sw    x0    boost0 y0    vss  nmos_lvt  l=20n nfin=16   $ 0.33 kohm at tt, a third of the 25 fF reactance at 6 GHz
C0n     y0    srcn   {50f*cscale}
R0x     x0    vss    {100k*rscale}
R0y     y0    vss    {100k*rscale}

C1p     srcp  x1     {100f*cscale}
N1sw    x1    boost1 y1    vss  nmos_lvt  l=20n nfin=32   $ binary weight, same RC corner
C1n     y1    srcn   {100f*cscale}
R1x     x1    vss    {100k*rscale}
R1y     y1    vss    {100k*rscale}

C2p     srcp  x2     {200f*cscale}
N2sw    x2    boost2 y2    vss  nmos_lvt  l=20n nfin=64   $ binary weight, same RC corner
C2n     y2    srcn   {200f*cscale}
R2x     x2    vss    {100k*rscale}
R2y     y2    vss    {100k*rscale}

* ------------------------------------------------------------------------------
* Tail bias and power-down
* ------------------------------------------------------------------------------
* The bias current follows (vdd - vgs)/R, so the load drop and the output
* common mode track the supply and the resistor spread.
Npden   top   pd     vdd   vdd  pmos_lvt  l=20n nfin=2    $ opens the 30 uA bias leg in power-down
Rbias   top   bias   {10k*rscale}                       $ 30 uA reference at tt
Ndiode  bias  bias   vss   vss  nmos_lvt  l=20n nfin=2    $ mirror reference, 30 uA
Npdoff  bias  pd     vss   vss  nmos_lvt  l=20n nfin=1    $ pulls the tail gates to vss in power-down

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cwcalb  calb  vss    {cwire*cscale}
Cwgp    gp    vss    {cwire*cscale}
Cwgn    gn    vss    {cwire*cscale}
Cwsrcp  srcp  vss    {cwire*cscale}
Cwsrcn  srcn  vss    {cwire*cscale}
Cwx0    x0    vss    {cwire*cscale}
Cwy0    y0    vss    {cwire*cscale}
Cwx1    x1    vss    {cwire*cscale}
Cwy1    y1    vss    {cwire*cscale}
Cwx2    x2    vss    {cwire*cscale}
Cwy2    y2    vss    {cwire*cscale}
Cwtop   top   vss    {cwire*cscale}
Cwbias  bias  vss    {cwire*cscale}

.ends ctle_stage

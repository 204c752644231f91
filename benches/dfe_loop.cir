* ==============================================================================
* dfe_loop.cir -- one-UI DFE loop from odd slicer to even summer
* ==============================================================================
* Deck body: the runner puts the title, corner header, options and the
* dfe_summer and strongarm subcircuits in front.

Vdd   vdd   0     {vdd}
Vpd   pd    0     0

* ------------------------------------------------------------------------------
* Clocks, 6 GHz with 18 ps edges
* ------------------------------------------------------------------------------
* clk rises at 100 ps + k * 166.67 ps. The odd slicer decides on clk and the
* even summer's slicers on clkb, one UI later.
Vck   cks   0     pulse(0 {vdd} 100p 18p 18p 64.67p 166.67p)
Vckb  ckbs  0     pulse({vdd} 0 100p 18p 18p 64.67p 166.67p)
Rck   cks   clk   50
Rckb  ckbs  clkb  50

* ------------------------------------------------------------------------------
* Odd slicer input: an isolated one
* ------------------------------------------------------------------------------
* -25 mV differential, except +25 mV for the UI around the fifth clk rising
* edge (775.7 ps at mid-swing), from a source close to a summer output.
Vdat  dat   0     pwl(0 -25m 733.3p -25m 738.3p 25m 816.7p 25m 821.7p -25m 2n -25m)
Edp   dps   cm    dat   0     0.5
Edn   dns   cm    dat   0     -0.5
Vcm   cm    0     0.5
Rdp   dps   dinp  2k
Rdn   dns   dinn  2k
Cdp   dinp  0     {3f*cscale}
Cdn   dinn  0     {3f*cscale}

* ------------------------------------------------------------------------------
* Odd data slicer
* ------------------------------------------------------------------------------
XD1   dinp  dinn  clk   fbp   fbn   q1    qb1   0 0 0 0 0 0 0 0  vdd 0 strongarm
Cfbp  fbp   0     {1f*cscale*wscale_dfe}
Cfbn  fbn   0     {1f*cscale*wscale_dfe}
Cq1   q1    0     {1.5f*cscale}
Cqb1  qb1   0     {1.5f*cscale}

* ------------------------------------------------------------------------------
* Even summer with its data and error slicers
* ------------------------------------------------------------------------------
* Main input held at 0.5 V through a CTLE-like source. Code 19 gives h1 of
* about 50 mV.
Rmp   cm    mainp 1k
Rmn   cm    mainn 1k
Cmp   mainp 0     {3f*cscale}
Cmn   mainn 0     {3f*cscale}
Vt4   tc4   0     {vdd}
Vt3   tc3   0     0
Vt2   tc2   0     0
Vt1   tc1   0     {vdd}
Vt0   tc0   0     {vdd}
XS0   mainp mainn fbp   fbn   sump  sumn  tc0 tc1 tc2 tc3 tc4 pd  vdd 0 dfe_summer
Csp   sump  0     {1f*cscale*wscale_dfe}
Csn   sumn  0     {1f*cscale*wscale_dfe}
XD0   sump  sumn  clkb  fd0p  fd0n  qd0   qd0b  0 0 0 0 0 0 0 0  vdd 0 strongarm
XE0   sump  sumn  clkb  fe0p  fe0n  qe0   qe0b  0 0 0 0 0 0 0 0  vdd 0 strongarm
Cd0p  fd0p  0     {1f*cscale*wscale_dfe}
Cd0n  fd0n  0     {1f*cscale*wscale_dfe}
Ce0p  fe0p  0     {1f*cscale*wscale_dfe}
Ce0n  fe0n  0     {1f*cscale*wscale_dfe}
Cqd0  qd0   0     {1.5f*cscale}
Cqd0b qd0b  0     {1.5f*cscale}
Cqe0  qe0   0     {1.5f*cscale}
Cqe0b qe0b  0     {1.5f*cscale}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* The tap step is taken between 10 ps before the deciding edge and 150 ps
* after it, where the kickback of the even slicers has died away.
.control
tran 0.5p 1.05n
let vhalf = v(vdd)[0] / 2
let fbdiff = v(fbp) - v(fbn)
let sumdiff = v(sump) - v(sumn)
meas tran tclk when v(clk)=$&vhalf rise=5
let tbefore = tclk - 10p
let tafter = tclk + 150p
meas tran vbefore find sumdiff at=$&tbefore
meas tran vafter find sumdiff at=$&tafter
let v90 = vbefore + 0.9 * (vafter - vbefore)
meas tran tfb when fbdiff=0 rise=1 from=$&tclk
meas tran t90 when sumdiff=$&v90 fall=1 from=$&tclk
let dfe_loop_ps = (t90 - tclk) * 1e12
let fb_delay_ps = (tfb - tclk) * 1e12
let tap_settle_ps = (t90 - tfb) * 1e12
let tap_step_mv = (vbefore - vafter) * 1e3
print dfe_loop_ps fb_delay_ps tap_settle_ps tap_step_mv
.endc

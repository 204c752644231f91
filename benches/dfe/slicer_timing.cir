* ==============================================================================
* slicer_timing.cir -- StrongARM delays, power and clock load at 25 mV overdrive
* ==============================================================================
* Deck body: the driver puts the title, corner header, options, the strongarm
* subcircuit and a line ".param in_cm=..." in front.

Vdd   vdd   0     {vdd}

* ------------------------------------------------------------------------------
* Clock and input
* ------------------------------------------------------------------------------
* clk rises at 100 ps + k * 166.67 ps with 18 ps edges. The input flips sign
* in every reset phase, so the decisions alternate 0, 1, 0, 1 from the first.
Vck   cks   0     pulse(0 {vdd} 100p 18p 18p 64.67p 166.67p)
Rck   cks   clk   50
Vdat  dat   0     pulse(-25m 25m 183.3p 5p 5p 161.67p 333.33p)
Vcm   cm    0     {in_cm}
Edp   dps   cm    dat   0     0.5
Edn   dns   cm    dat   0     -0.5
Rdp   dps   inp   2k
Rdn   dns   inn   2k
Cdp   inp   0     {3f*cscale}
Cdn   inn   0     {3f*cscale}

* ------------------------------------------------------------------------------
* Slicer with a tap-pair load and a flip-flop load
* ------------------------------------------------------------------------------
XS    inp   inn   clk   fbp   fbn   q     qb    0 0 0 0 0 0 0 0  vdd 0 strongarm
Cfbp  fbp   0     {2.3f*cscale}
Cfbn  fbn   0     {2.3f*cscale}
Cq    q     0     {1.5f*cscale}
Cqb   qb    0     {1.5f*cscale}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Rises 4 and 5 decide a one and a zero. Supply power is the energy over the
* two cycles that follow rise 4. The ramped clock source takes back at each
* fall what it gave at each rise, so the clock pin is reported as the charge
* of one rising edge, and its cost as that charge times vdd at 6 GHz.
.control
tran 0.5p 1.0n
let vhalf = v(vdd)[0] / 2
let fbdiff = v(fbp) - v(fbn)
meas tran tck1 when v(clk)=$&vhalf rise=4
meas tran tck0 when v(clk)=$&vhalf rise=5
meas tran tfb1 when fbdiff=0 rise=1 from=$&tck1
meas tran tfb0 when fbdiff=0 fall=1 from=$&tck0
meas tran tq1 when v(q)=$&vhalf rise=1 from=$&tck1
meas tran tq0 when v(q)=$&vhalf fall=1 from=$&tck0
let tck2 = tck1 + 333.33p
meas tran fall1 when v(clk)=$&vhalf fall=4
meas tran trst when v(xs.op)=$&vhalf rise=1 from=$&fall1
let supply = -v(vdd)[0] * i(Vdd)
let clkin = -i(Vck)
let tedge0 = tck1 - 20p
let tedge1 = tck1 + 60p
meas tran esup integ supply from=$&tck1 to=$&tck2
meas tran qclk integ clkin from=$&tedge0 to=$&tedge1
let sa_fb_rise_ps = (tfb1 - tck1) * 1e12
let sa_fb_fall_ps = (tfb0 - tck0) * 1e12
let sa_q_rise_ps = (tq1 - tck1) * 1e12
let sa_q_fall_ps = (tq0 - tck0) * 1e12
let sa_reset_ps = (trst - fall1) * 1e12
let sa_power_uw = esup / 333.33p * 1e6
let sa_clk_cap_ff = qclk / v(vdd)[0] * 1e15
let sa_clk_power_uw = qclk * v(vdd)[0] * 6e9 * 1e6
print sa_fb_rise_ps sa_fb_fall_ps sa_q_rise_ps sa_q_fall_ps sa_reset_ps sa_power_uw sa_clk_cap_ff sa_clk_power_uw
.endc

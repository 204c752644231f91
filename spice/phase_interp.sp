* ==============================================================================
* phase_interp.sp -- 7-bit CMOS quadrature phase interpolator
* ==============================================================================

.subckt phase_interp ci cib cq cqb code0 code1 code2 code3 code4 code5 code6
+ ld outp outn pd vdd vss

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
Npdbn   pd_b     pd       vss      vss nmos_lvt l=20n nfin=1  $ static level
Npdbp   pd_b     pd       vdd      vdd pmos_lvt l=20n nfin=1  $ static level
Nldbn   ld_b     ld       vss      vss nmos_lvt l=20n nfin=2  $ seven latch gates
Nldbp   ld_b     ld       vdd      vdd pmos_lvt l=20n nfin=2  $ seven latch gates
Nc5bn   code5_b  code5    vss      vss nmos_lvt l=20n nfin=2  $ low rail of five fold gates
Nc5bp   code5_b  code5    vdd      vdd pmos_lvt l=20n nfin=2  $ low rail of five fold gates

* ------------------------------------------------------------------------------
* Zig-zag fold, fold = code XOR code5
* ------------------------------------------------------------------------------
* The fold sits ahead of the latches, so its glitches die while ld is high,
* and a quadrant step leaves the thermometer bits unchanged after retiming.
Nf0tn   fold0    code5_b  code0    vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf0tp   fold0    code5    code0    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf0ip   fold0    code0    code5    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf0in   fold0    code0    code5_b  vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf1tn   fold1    code5_b  code1    vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf1tp   fold1    code5    code1    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf1ip   fold1    code1    code5    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf1in   fold1    code1    code5_b  vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf2tn   fold2    code5_b  code2    vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf2tp   fold2    code5    code2    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf2ip   fold2    code2    code5    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf2in   fold2    code2    code5_b  vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf3tn   fold3    code5_b  code3    vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf3tp   fold3    code5    code3    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf3ip   fold3    code3    code5    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf3in   fold3    code3    code5_b  vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf4tn   fold4    code5_b  code4    vss nmos_lvt l=20n nfin=1  $ settles while ld is high
Nf4tp   fold4    code5    code4    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf4ip   fold4    code4    code5    vdd pmos_lvt l=20n nfin=1  $ settles while ld is high
Nf4in   fold4    code4    code5_b  vss nmos_lvt l=20n nfin=1  $ settles while ld is high

* ------------------------------------------------------------------------------
* Code latches, transparent while ld is low
* ------------------------------------------------------------------------------
* Dynamic storage: the hold phase is 667 ps at 750 MHz. The 10M resistors give
* each storage node a DC path for the operating point; at 3.5 ns they are far
* slower than any clock.
Nl0tn   hold0    ld_b     fold0    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl0tp   hold0    ld       fold0    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl0n    held0_b  hold0    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl0p    held0_b  hold0    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl1tn   hold1    ld_b     fold1    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl1tp   hold1    ld       fold1    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl1n    held1_b  hold1    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl1p    held1_b  hold1    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl2tn   hold2    ld_b     fold2    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl2tp   hold2    ld       fold2    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl2n    held2_b  hold2    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl2p    held2_b  hold2    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl3tn   hold3    ld_b     fold3    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl3tp   hold3    ld       fold3    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl3n    held3_b  hold3    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl3p    held3_b  hold3    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl4tn   hold4    ld_b     fold4    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl4tp   hold4    ld       fold4    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl4n    held4_b  hold4    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl4p    held4_b  hold4    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl5tn   hold5    ld_b     code5    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl5tp   hold5    ld       code5    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl5n    held5_b  hold5    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl5p    held5_b  hold5    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl6tn   hold6    ld_b     code6    vss nmos_lvt l=20n nfin=1  $ one inverter load
Nl6tp   hold6    ld       code6    vdd pmos_lvt l=20n nfin=1  $ one inverter load
Nl6n    held6_b  hold6    vss      vss nmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Nl6p    held6_b  hold6    vdd      vdd pmos_lvt l=20n nfin=2  $ charges the retime node in the pulse
Rh0     fold0    hold0    {10e6*rscale}
Rh1     fold1    hold1    {10e6*rscale}
Rh2     fold2    hold2    {10e6*rscale}
Rh3     fold3    hold3    {10e6*rscale}
Rh4     fold4    hold4    {10e6*rscale}
Rh5     code5    hold5    {10e6*rscale}
Rh6     code6    hold6    {10e6*rscale}

* ------------------------------------------------------------------------------
* Input selection and clock buffers
* ------------------------------------------------------------------------------
* xclk is ci in quadrants 0 and 3 and cib in 1 and 2; yclk is cq in quadrants
* 0 and 1 and cqb in 2 and 3. swap = quad1 XOR quad0 selects cib.
Nxman   xraw     swap_b   ci       vss nmos_lvt l=20n nfin=2  $ light load on the clock source
Nxmap   xraw     swap     ci       vdd pmos_lvt l=20n nfin=2  $ light load on the clock source
Nxmbn   xraw     swap     cib      vss nmos_lvt l=20n nfin=2  $ light load on the clock source
Nxmbp   xraw     swap_b   cib      vdd pmos_lvt l=20n nfin=2  $ light load on the clock source
Nyman   yraw     quad1_b  cq       vss nmos_lvt l=20n nfin=2  $ light load on the clock source
Nymap   yraw     quad1    cq       vdd pmos_lvt l=20n nfin=2  $ light load on the clock source
Nymbn   yraw     quad1    cqb      vss nmos_lvt l=20n nfin=2  $ light load on the clock source
Nymbp   yraw     quad1_b  cqb      vdd pmos_lvt l=20n nfin=2  $ light load on the clock source

Nxnan   x_b      xraw     xstack   vss nmos_lvt l=20n nfin=8  $ stacked pair, drives the 40-fin buffer
Nxnsn   xstack   pd_b     vss      vss nmos_lvt l=20n nfin=8  $ stacked pair, drives the 40-fin buffer
Nxnap   x_b      xraw     vdd      vdd pmos_lvt l=20n nfin=7  $ drives the 40-fin buffer
Nxnsp   x_b      pd_b     vdd      vdd pmos_lvt l=20n nfin=1  $ pd holds xclk low
Nxbn    xclk     x_b      vss      vss nmos_lvt l=20n nfin=40 $ unit loads move with the code
Nxbp    xclk     x_b      vdd      vdd pmos_lvt l=20n nfin=40 $ unit loads move with the code
Nynan   y_b      yraw     ystack   vss nmos_lvt l=20n nfin=8  $ stacked pair, drives the 40-fin buffer
Nynsn   ystack   pd_b     vss      vss nmos_lvt l=20n nfin=8  $ stacked pair, drives the 40-fin buffer
Nynap   y_b      yraw     vdd      vdd pmos_lvt l=20n nfin=7  $ drives the 40-fin buffer
Nynsp   y_b      pd_b     vdd      vdd pmos_lvt l=20n nfin=1  $ pd holds yclk low
Nybn    yclk     y_b      vss      vss nmos_lvt l=20n nfin=40 $ unit loads move with the code
Nybp    yclk     y_b      vdd      vdd pmos_lvt l=20n nfin=40 $ unit loads move with the code

* ------------------------------------------------------------------------------
* Retime pulse on the rising edge of xclk AND yclk
* ------------------------------------------------------------------------------
Nrtan   retime   x_b      vss      vss nmos_lvt l=20n nfin=2  $ pulse NAND and inverter
Nrtbn   retime   y_b      vss      vss nmos_lvt l=20n nfin=2  $ pulse NAND and inverter
Nrtap   retime   x_b      rtstack  vdd pmos_lvt l=20n nfin=4  $ stacked pair
Nrtbp   rtstack  y_b      vdd      vdd pmos_lvt l=20n nfin=4  $ stacked pair
Nrd1n   retime1  retime   vss      vss nmos_lvt l=20n nfin=1  $ sets the pulse width
Nrd1p   retime1  retime   vdd      vdd pmos_lvt l=20n nfin=1  $ sets the pulse width
Npgan   pulse_b  retime   pgstack  vss nmos_lvt l=20n nfin=10 $ stacked pair, seven 2-fin PMOS gates
Npgbn   pgstack  retime1  vss      vss nmos_lvt l=20n nfin=10 $ stacked pair, seven 2-fin PMOS gates
Npgap   pulse_b  retime   vdd      vdd pmos_lvt l=20n nfin=5  $ seven 2-fin PMOS gates
Npgbp   pulse_b  retime1  vdd      vdd pmos_lvt l=20n nfin=5  $ seven 2-fin PMOS gates
Npin    pulse    pulse_b  vss      vss nmos_lvt l=20n nfin=6  $ seven 2-fin NMOS gates
Npip    pulse    pulse_b  vdd      vdd pmos_lvt l=20n nfin=6  $ seven 2-fin NMOS gates

* ------------------------------------------------------------------------------
* Retime latches, open for the pulse only
* ------------------------------------------------------------------------------
Ns0tn   snap0    pulse    held0_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns0tp   snap0    pulse_b  held0_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns0n    fine0    snap0    vss      vss nmos_lvt l=20n nfin=2  $ four decode gates
Ns0p    fine0    snap0    vdd      vdd pmos_lvt l=20n nfin=2  $ four decode gates
Ns1tn   snap1    pulse    held1_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns1tp   snap1    pulse_b  held1_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns1n    fine1    snap1    vss      vss nmos_lvt l=20n nfin=2  $ six decode gates
Ns1p    fine1    snap1    vdd      vdd pmos_lvt l=20n nfin=2  $ six decode gates
Ns2tn   snap2    pulse    held2_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns2tp   snap2    pulse_b  held2_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns2n    fine2    snap2    vss      vss nmos_lvt l=20n nfin=3  $ six decode gates and a mux
Ns2p    fine2    snap2    vdd      vdd pmos_lvt l=20n nfin=3  $ six decode gates and a mux
Ns3tn   snap3    pulse    held3_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns3tp   snap3    pulse_b  held3_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns3n    coarse0  snap3    vss      vss nmos_lvt l=20n nfin=2  $ two decode gates, 2-fin stacks
Ns3p    coarse0  snap3    vdd      vdd pmos_lvt l=20n nfin=2  $ two decode gates, 2-fin stacks
Ns4tn   snap4    pulse    held4_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns4tp   snap4    pulse_b  held4_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns4n    coarse1  snap4    vss      vss nmos_lvt l=20n nfin=2  $ two decode gates and a mux
Ns4p    coarse1  snap4    vdd      vdd pmos_lvt l=20n nfin=2  $ two decode gates and a mux
Ns5tn   snap5    pulse    held5_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns5tp   snap5    pulse_b  held5_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns5n    quad0    snap5    vss      vss nmos_lvt l=20n nfin=2  $ mux and swap gate rails
Ns5p    quad0    snap5    vdd      vdd pmos_lvt l=20n nfin=2  $ mux and swap gate rails
Ns6tn   snap6    pulse    held6_b  vss nmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns6tp   snap6    pulse_b  held6_b  vdd pmos_lvt l=20n nfin=2  $ settles inside the pulse
Ns6n    quad1    snap6    vss      vss nmos_lvt l=20n nfin=2  $ yclk mux and swap gate
Ns6p    quad1    snap6    vdd      vdd pmos_lvt l=20n nfin=2  $ yclk mux and swap gate
Rs0     held0_b snap0    {10e6*rscale}
Rs1     held1_b snap1    {10e6*rscale}
Rs2     held2_b snap2    {10e6*rscale}
Rs3     held3_b snap3    {10e6*rscale}
Rs4     held4_b snap4    {10e6*rscale}
Rs5     held5_b snap5    {10e6*rscale}
Rs6     held6_b snap6    {10e6*rscale}

Nb2n    fine2_b  fine2    vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nb2p    fine2_b  fine2    vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nb4n    coarse1_b coarse1  vss      vss nmos_lvt l=20n nfin=2  $ one 3-fin mux
Nb4p    coarse1_b coarse1  vdd      vdd pmos_lvt l=20n nfin=2  $ one 3-fin mux
Nb5n    quad0_b  quad0    vss      vss nmos_lvt l=20n nfin=2  $ mux and swap gate rails
Nb5p    quad0_b  quad0    vdd      vdd pmos_lvt l=20n nfin=2  $ mux and swap gate rails
Nb6n    quad1_b  quad1    vss      vss nmos_lvt l=20n nfin=2  $ yclk mux
Nb6p    quad1_b  quad1    vdd      vdd pmos_lvt l=20n nfin=2  $ yclk mux

* swap follows the quad bits by one gate, so in a step up the unit leaves xclk
* before xclk changes source.
Nswtn   swap     quad0_b  quad1    vss nmos_lvt l=20n nfin=1  $ static between steps
Nswtp   swap     quad0    quad1    vdd pmos_lvt l=20n nfin=1  $ static between steps
Nswip   swap     quad1    quad0    vdd pmos_lvt l=20n nfin=1  $ static between steps
Nswin   swap     quad1    quad0_b  vss nmos_lvt l=20n nfin=1  $ static between steps
Nswbn   swap_b   swap     vss      vss nmos_lvt l=20n nfin=1  $ two mux gates
Nswbp   swap_b   swap     vdd      vdd pmos_lvt l=20n nfin=1  $ two mux gates

* ------------------------------------------------------------------------------
* Thermometer decode
* ------------------------------------------------------------------------------
* therm<k> is high when the fine fold value is k or more, ctherm<k> when the
* coarse one is; therm4 is fine2 and ctherm2 is coarse1.
* A coarse unit weighs eight fine ones, so a coarse select that lands after
* xclk falls costs eight times the phase. The coarse series pairs and coarse0
* are 2 fins: with 1 fin, cdrive1 stayed on yclk 20 ps after xclk fell at ss
* and the next edge after a carry moved by a full step.
Nt1an   therm1_b fine2    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt1bn   therm1_b fine1    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt1cn   therm1_b fine0    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt1ap   therm1_b_s1 fine2    vdd      vdd pmos_lvt l=20n nfin=2  $ three-high stack
Nt1bp   therm1_b_s2 fine1    therm1_b_s1 vdd pmos_lvt l=20n nfin=2  $ three-high stack
Nt1cp   therm1_b fine0    therm1_b_s2 vdd pmos_lvt l=20n nfin=2  $ three-high stack
Nt2an   therm2_b fine2    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt2bn   therm2_b fine1    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt2ap   therm2_b_s1 fine2    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt2bp   therm2_b fine1    therm2_b_s1 vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt3an   therm3_b fine2    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt3bn   therm3_b fine1    therm3_b_s1 vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt3cn   therm3_b_s1 fine0    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt3bp   therm3_b_s2 fine1    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt3cp   therm3_b_s2 fine0    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt3ap   therm3_b fine2    therm3_b_s2 vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt5ap   therm5_b fine2    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt5bp   therm5_b_s2 fine1    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt5cp   therm5_b fine0    therm5_b_s2 vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt5an   therm5_b fine2    therm5_b_s1 vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt5bn   therm5_b_s1 fine1    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt5cn   therm5_b_s1 fine0    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt6ap   therm6_b fine2    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt6bp   therm6_b fine1    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt6an   therm6_b_s1 fine2    vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt6bn   therm6_b fine1    therm6_b_s1 vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt7ap   therm7_b fine2    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt7bp   therm7_b fine1    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt7cp   therm7_b fine0    vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nt7an   therm7_b_s1 fine2    vss      vss nmos_lvt l=20n nfin=2  $ three-high stack
Nt7bn   therm7_b_s2 fine1    therm7_b_s1 vss nmos_lvt l=20n nfin=2  $ three-high stack
Nt7cn   therm7_b fine0    therm7_b_s2 vss nmos_lvt l=20n nfin=2  $ three-high stack
Nc1an   ctherm1_b coarse1  vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nc1bn   ctherm1_b coarse0  vss      vss nmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nc1ap   ctherm1_b_s1 coarse1  vdd      vdd pmos_lvt l=20n nfin=2  $ coarse select, 1 fin was 20 ps late at ss
Nc1bp   ctherm1_b coarse0  ctherm1_b_s1 vdd pmos_lvt l=20n nfin=2  $ coarse select, 1 fin was 20 ps late at ss
Nc3ap   ctherm3_b coarse1  vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nc3bp   ctherm3_b coarse0  vdd      vdd pmos_lvt l=20n nfin=1  $ settles inside the quiet window
Nc3an   ctherm3_b_s1 coarse1  vss      vss nmos_lvt l=20n nfin=2  $ coarse select, sized as ctherm1
Nc3bn   ctherm3_b coarse0  ctherm3_b_s1 vss nmos_lvt l=20n nfin=2  $ coarse select, sized as ctherm1

Nt1in   therm1   therm1_b vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nt1ip   therm1   therm1_b vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nt2in   therm2   therm2_b vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nt2ip   therm2   therm2_b vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nt3in   therm3   therm3_b vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nt3ip   therm3   therm3_b vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nt5in   therm5   therm5_b vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nt5ip   therm5   therm5_b vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nt6in   therm6   therm6_b vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nt6ip   therm6   therm6_b vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nt7in   therm7   therm7_b vss      vss nmos_lvt l=20n nfin=1  $ one mux
Nt7ip   therm7   therm7_b vdd      vdd pmos_lvt l=20n nfin=1  $ one mux
Nc1in   ctherm1  ctherm1_b vss      vss nmos_lvt l=20n nfin=2  $ one 3-fin mux
Nc1ip   ctherm1  ctherm1_b vdd      vdd pmos_lvt l=20n nfin=2  $ one 3-fin mux
Nc3in   ctherm3  ctherm3_b vss      vss nmos_lvt l=20n nfin=2  $ one 3-fin mux
Nc3ip   ctherm3  ctherm3_b vdd      vdd pmos_lvt l=20n nfin=2  $ one 3-fin mux

* ------------------------------------------------------------------------------
* Unit selection, one gate from xclk or yclk to every unit
* ------------------------------------------------------------------------------
* A single pass gate in every unit path keeps all unit delays equal. A deeper
* select tree gives code-dependent delays and a DNL near one step at the
* coarse carries.
Nqxn    qdrive   quad0_b  xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nqxp    qdrive   quad0    xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nqyn    qdrive   quad0    yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nqyp    qdrive   quad0_b  yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd1xn   drive1   therm1_b xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd1xp   drive1   therm1   xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd1yn   drive1   therm1   yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd1yp   drive1   therm1_b yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd2xn   drive2   therm2_b xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd2xp   drive2   therm2   xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd2yn   drive2   therm2   yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd2yp   drive2   therm2_b yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd3xn   drive3   therm3_b xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd3xp   drive3   therm3   xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd3yn   drive3   therm3   yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd3yp   drive3   therm3_b yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd4xn   drive4   fine2_b  xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd4xp   drive4   fine2    xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd4yn   drive4   fine2    yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd4yp   drive4   fine2_b  yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd5xn   drive5   therm5_b xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd5xp   drive5   therm5   xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd5yn   drive5   therm5   yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd5yp   drive5   therm5_b yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd6xn   drive6   therm6_b xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd6xp   drive6   therm6   xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd6yn   drive6   therm6   yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd6yp   drive6   therm6_b yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd7xn   drive7   therm7_b xclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd7xp   drive7   therm7   xclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nd7yn   drive7   therm7   yclk     vss nmos_lvt l=20n nfin=1  $ in series with 200k
Nd7yp   drive7   therm7_b yclk     vdd pmos_lvt l=20n nfin=1  $ in series with 200k
Nk1xn   cdrive1  ctherm1_b xclk     vss nmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk1xp   cdrive1  ctherm1  xclk     vdd pmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk1yn   cdrive1  ctherm1  yclk     vss nmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk1yp   cdrive1  ctherm1_b yclk     vdd pmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk2xn   cdrive2  coarse1_b xclk     vss nmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk2xp   cdrive2  coarse1  xclk     vdd pmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk2yn   cdrive2  coarse1  yclk     vss nmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk2yp   cdrive2  coarse1_b yclk     vdd pmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk3xn   cdrive3  ctherm3_b xclk     vss nmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk3xp   cdrive3  ctherm3  xclk     vdd pmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk3yn   cdrive3  ctherm3  yclk     vss nmos_lvt l=20n nfin=3  $ small, in series with 24k
Nk3yp   cdrive3  ctherm3_b yclk     vdd pmos_lvt l=20n nfin=3  $ small, in series with 24k

* ------------------------------------------------------------------------------
* Unit input filters
* ------------------------------------------------------------------------------
* Each unit gate sits behind its own resistor, about 50 ps with the gate and
* wire capacitance. The slow unit edges overlap across the 41.7 ps quadrature
* spacing, which keeps the mix close to linear, and the high resistance keeps
* the current drawn from xclk and yclk small. A coarse unit has about 1/8 the
* resistance, its pass gate included, and 8x the capacitance of a fine one; its
* capacitor stands for the seven wire capacitors it lacks.
Rq      qdrive  qgate   {200e3*rscale}
R1      drive1  gate1   {200e3*rscale}
R2      drive2  gate2   {200e3*rscale}
R3      drive3  gate3   {200e3*rscale}
R4      drive4  gate4   {200e3*rscale}
R5      drive5  gate5   {200e3*rscale}
R6      drive6  gate6   {200e3*rscale}
R7      drive7  gate7   {200e3*rscale}
Rc1     cdrive1 cgate1  {24e3*rscale}
Cc1     cgate1  vss     {1.05e-15*cscale}
Rc2     cdrive2 cgate2  {24e3*rscale}
Cc2     cgate2  vss     {1.05e-15*cscale}
Rc3     cdrive3 cgate3  {24e3*rscale}
Cc3     cgate3  vss     {1.05e-15*cscale}

* ------------------------------------------------------------------------------
* Mixing units, 32 fins a side
* ------------------------------------------------------------------------------
Nuqn    mix      qgate    vss      vss nmos_lvt l=20n nfin=1  $ weight 1, lvt: rvt doubles the ss INL
Nuqp    mix      qgate    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1, lvt: rvt doubles the ss INL
Nu1n    mix      gate1    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu1p    mix      gate1    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nu2n    mix      gate2    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu2p    mix      gate2    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nu3n    mix      gate3    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu3p    mix      gate3    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nu4n    mix      gate4    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu4p    mix      gate4    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nu5n    mix      gate5    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu5p    mix      gate5    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nu6n    mix      gate6    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu6p    mix      gate6    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nu7n    mix      gate7    vss      vss nmos_lvt l=20n nfin=1  $ weight 1
Nu7p    mix      gate7    vdd      vdd pmos_lvt l=20n nfin=1  $ weight 1
Nuc1n   mix      cgate1   vss      vss nmos_lvt l=20n nfin=8  $ weight 8
Nuc1p   mix      cgate1   vdd      vdd pmos_lvt l=20n nfin=8  $ weight 8
Nuc2n   mix      cgate2   vss      vss nmos_lvt l=20n nfin=8  $ weight 8
Nuc2p   mix      cgate2   vdd      vdd pmos_lvt l=20n nfin=8  $ weight 8
Nuc3n   mix      cgate3   vss      vss nmos_lvt l=20n nfin=8  $ weight 8
Nuc3p   mix      cgate3   vdd      vdd pmos_lvt l=20n nfin=8  $ weight 8

* Slew of the mix node
Cmix    mix     vss     {10e-15*cscale}

* ------------------------------------------------------------------------------
* Output, single-ended to complementary
* ------------------------------------------------------------------------------
Nsen    sense    mix      vss      vss nmos_lvt l=20n nfin=2  $ drives both output paths
Nsep    sense    mix      vdd      vdd pmos_lvt l=20n nfin=2  $ drives both output paths
Npan    path_p   sense    vss      vss nmos_lvt l=20n nfin=2  $ matches the pass gate below
Npap    path_p   sense    vdd      vdd pmos_lvt l=20n nfin=2  $ matches the pass gate below
Npcn    path_n   vdd      sense    vss nmos_lvt l=20n nfin=2  $ always on, matches one inverter
Npcp    path_n   vss      sense    vdd pmos_lvt l=20n nfin=2  $ always on, matches one inverter
Nopn    outp     path_p   vss      vss nmos_lvt l=20n nfin=4  $ clk_buf input
Nopp    outp     path_p   vdd      vdd pmos_lvt l=20n nfin=4  $ clk_buf input
Nonn    outn     path_n   vss      vss nmos_lvt l=20n nfin=4  $ clk_buf input
Nonp    outn     path_n   vdd      vdd pmos_lvt l=20n nfin=4  $ clk_buf input

* ------------------------------------------------------------------------------
* Wire capacitance of internal nets
* ------------------------------------------------------------------------------
Cw_pd_b         pd_b         vss {cwire*cscale}
Cw_ld_b         ld_b         vss {cwire*cscale}
Cw_code5_b      code5_b      vss {cwire*cscale}
Cw_fold0        fold0        vss {cwire*cscale}
Cw_fold1        fold1        vss {cwire*cscale}
Cw_fold2        fold2        vss {cwire*cscale}
Cw_fold3        fold3        vss {cwire*cscale}
Cw_fold4        fold4        vss {cwire*cscale}
Cw_hold0        hold0        vss {cwire*cscale}
Cw_held0_b      held0_b      vss {cwire*cscale}
Cw_hold1        hold1        vss {cwire*cscale}
Cw_held1_b      held1_b      vss {cwire*cscale}
Cw_hold2        hold2        vss {cwire*cscale}
Cw_held2_b      held2_b      vss {cwire*cscale}
Cw_hold3        hold3        vss {cwire*cscale}
Cw_held3_b      held3_b      vss {cwire*cscale}
Cw_hold4        hold4        vss {cwire*cscale}
Cw_held4_b      held4_b      vss {cwire*cscale}
Cw_hold5        hold5        vss {cwire*cscale}
Cw_held5_b      held5_b      vss {cwire*cscale}
Cw_hold6        hold6        vss {cwire*cscale}
Cw_held6_b      held6_b      vss {cwire*cscale}
Cw_xraw         xraw         vss {cwire*cscale}
Cw_swap_b       swap_b       vss {cwire*cscale}
Cw_swap         swap         vss {cwire*cscale}
Cw_yraw         yraw         vss {cwire*cscale}
Cw_quad1_b      quad1_b      vss {cwire*cscale}
Cw_quad1        quad1        vss {cwire*cscale}
Cw_x_b          x_b          vss {cwire*cscale}
Cw_xstack       xstack       vss {cwire*cscale}
Cw_xclk         xclk         vss {cwire*cscale}
Cw_y_b          y_b          vss {cwire*cscale}
Cw_ystack       ystack       vss {cwire*cscale}
Cw_yclk         yclk         vss {cwire*cscale}
Cw_retime       retime       vss {cwire*cscale}
Cw_rtstack      rtstack      vss {cwire*cscale}
Cw_retime1      retime1      vss {cwire*cscale}
Cw_pulse_b      pulse_b      vss {cwire*cscale}
Cw_pgstack      pgstack      vss {cwire*cscale}
Cw_pulse        pulse        vss {cwire*cscale}
Cw_snap0        snap0        vss {cwire*cscale}
Cw_fine0        fine0        vss {cwire*cscale}
Cw_snap1        snap1        vss {cwire*cscale}
Cw_fine1        fine1        vss {cwire*cscale}
Cw_snap2        snap2        vss {cwire*cscale}
Cw_fine2        fine2        vss {cwire*cscale}
Cw_snap3        snap3        vss {cwire*cscale}
Cw_coarse0      coarse0      vss {cwire*cscale}
Cw_snap4        snap4        vss {cwire*cscale}
Cw_coarse1      coarse1      vss {cwire*cscale}
Cw_snap5        snap5        vss {cwire*cscale}
Cw_quad0        quad0        vss {cwire*cscale}
Cw_snap6        snap6        vss {cwire*cscale}
Cw_fine2_b      fine2_b      vss {cwire*cscale}
Cw_coarse1_b    coarse1_b    vss {cwire*cscale}
Cw_quad0_b      quad0_b      vss {cwire*cscale}
Cw_therm1_b     therm1_b     vss {cwire*cscale}
Cw_therm1_b_s1  therm1_b_s1  vss {cwire*cscale}
Cw_therm1_b_s2  therm1_b_s2  vss {cwire*cscale}
Cw_therm2_b     therm2_b     vss {cwire*cscale}
Cw_therm2_b_s1  therm2_b_s1  vss {cwire*cscale}
Cw_therm3_b     therm3_b     vss {cwire*cscale}
Cw_therm3_b_s1  therm3_b_s1  vss {cwire*cscale}
Cw_therm3_b_s2  therm3_b_s2  vss {cwire*cscale}
Cw_therm5_b     therm5_b     vss {cwire*cscale}
Cw_therm5_b_s2  therm5_b_s2  vss {cwire*cscale}
Cw_therm5_b_s1  therm5_b_s1  vss {cwire*cscale}
Cw_therm6_b     therm6_b     vss {cwire*cscale}
Cw_therm6_b_s1  therm6_b_s1  vss {cwire*cscale}
Cw_therm7_b     therm7_b     vss {cwire*cscale}
Cw_therm7_b_s1  therm7_b_s1  vss {cwire*cscale}
Cw_therm7_b_s2  therm7_b_s2  vss {cwire*cscale}
Cw_ctherm1_b    ctherm1_b    vss {cwire*cscale}
Cw_ctherm1_b_s1 ctherm1_b_s1 vss {cwire*cscale}
Cw_ctherm3_b    ctherm3_b    vss {cwire*cscale}
Cw_ctherm3_b_s1 ctherm3_b_s1 vss {cwire*cscale}
Cw_therm1       therm1       vss {cwire*cscale}
Cw_therm2       therm2       vss {cwire*cscale}
Cw_therm3       therm3       vss {cwire*cscale}
Cw_therm5       therm5       vss {cwire*cscale}
Cw_therm6       therm6       vss {cwire*cscale}
Cw_therm7       therm7       vss {cwire*cscale}
Cw_ctherm1      ctherm1      vss {cwire*cscale}
Cw_ctherm3      ctherm3      vss {cwire*cscale}
Cw_qdrive       qdrive       vss {cwire*cscale}
Cw_drive1       drive1       vss {cwire*cscale}
Cw_drive2       drive2       vss {cwire*cscale}
Cw_drive3       drive3       vss {cwire*cscale}
Cw_drive4       drive4       vss {cwire*cscale}
Cw_drive5       drive5       vss {cwire*cscale}
Cw_drive6       drive6       vss {cwire*cscale}
Cw_drive7       drive7       vss {cwire*cscale}
Cw_cdrive1      cdrive1      vss {cwire*cscale}
Cw_cdrive2      cdrive2      vss {cwire*cscale}
Cw_cdrive3      cdrive3      vss {cwire*cscale}
Cw_qgate        qgate        vss {cwire*cscale}
Cw_gate1        gate1        vss {cwire*cscale}
Cw_gate2        gate2        vss {cwire*cscale}
Cw_gate3        gate3        vss {cwire*cscale}
Cw_gate4        gate4        vss {cwire*cscale}
Cw_gate5        gate5        vss {cwire*cscale}
Cw_gate6        gate6        vss {cwire*cscale}
Cw_gate7        gate7        vss {cwire*cscale}
Cw_cgate1       cgate1       vss {cwire*cscale}
Cw_cgate2       cgate2       vss {cwire*cscale}
Cw_cgate3       cgate3       vss {cwire*cscale}
Cw_mix          mix          vss {cwire*cscale}
Cw_sense        sense        vss {cwire*cscale}
Cw_path_p       path_p       vss {cwire*cscale}
Cw_path_n       path_n       vss {cwire*cscale}

.ends phase_interp

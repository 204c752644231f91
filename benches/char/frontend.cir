* ==============================================================================
* frontend.cir -- channel, front end and summers for one pulse
* ==============================================================================
* Deck body: characterise.py puts the title, corner header, block subcircuits
* and the channel in front and fills the fields between at signs. The summers
* run with tap code 0 and carry their four slicers, held in reset, as loads;
* the edge slicers load stage 2. The same body gives the operating point and
* the pulse response.

vsup    vdd     0       {vdd}

@TRANSMITTER@
xch     txp     txn     chp     chn     channel
cacp    chp     padp    @AC_CAP@
cacn    chn     padn    @AC_CAP@

* ------------------------------------------------------------------------------
* Termination, CTLE stages and summers
* ------------------------------------------------------------------------------
xterm   padp padn vct vdd 0 rx_term
xctle1  padp padn c1p c1n @BOOST1@ 0 0 vct vdd 0 ctle_stage
xctle2  c1p c1n c2p c2n @BOOST2@ 0 0 vct vdd 0 ctle_stage
xsum0   c2p c2n tp tn s0p s0n 0 0 0 0 0 0 vdd 0 dfe_summer
xsum1   c2p c2n tp tn s1p s1n 0 0 0 0 0 0 vdd 0 dfe_summer
vtp     tp      0       0
vtn     tn      0       {vdd}

* ------------------------------------------------------------------------------
* Slicers in reset
* ------------------------------------------------------------------------------
xd0     s0p s0n 0 fd0p fd0n qd0 qd0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe0     s0p s0n 0 fe0p fe0n qe0 qe0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xd1     s1p s1n 0 fd1p fd1n qd1 qd1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe1     s1p s1n 0 fe1p fe1n qe1 qe1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xx0     c2p c2n 0 fx0p fx0n qx0 qx0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xx1     c2p c2n 0 fx1p fx1n qx1 qx1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
@SLICER_OUTPUTS@

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwpadp  padp    0       {cwire*cscale}
cwpadn  padn    0       {cwire*cscale}
cwvct   vct     0       {cwire*cscale}
cwc1p   c1p     0       {cwire*cscale}
cwc1n   c1n     0       {cwire*cscale}
cwc2p   c2p     0       {cwire*cscale}
cwc2n   c2n     0       {cwire*cscale}
cws0p   s0p     0       {cwire*cscale*wscale_dfe}
cws0n   s0n     0       {cwire*cscale*wscale_dfe}
cws1p   s1p     0       {cwire*cscale*wscale_dfe}
cws1n   s1n     0       {cwire*cscale*wscale_dfe}

@ANALYSIS@

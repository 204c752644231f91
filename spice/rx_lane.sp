* ==============================================================================
* rx_lane.sp -- receive lane, pad to deserialised words
* ==============================================================================
* Each block group has its own supply pin so that the bench can split the
* energy per bit by group; the bench ties them all to one vdd.

* Clock-pin capacitance of one slicer, for the dummy on the edge clock lines
.param cslicer_clk = 0.9f

.subckt rx_lane padp padn ci cib cq cqb
+ pid0 pid1 pid2 pid3 pid4 pid5 pid6
+ pix0 pix1 pix2 pix3 pix4 pix5 pix6
+ ba0 ba1 ba2 bb0 bb1 bb2
+ tap0 tap1 tap2 tap3 tap4
+ td00 td01 td02 td03 td04 td05 td06 td07
+ td10 td11 td12 td13 td14 td15 td16 td17
+ te00 te01 te02 te03 te04 te05 te06 te07
+ te10 te11 te12 te13 te14 te15 te16 te17
+ tx00 tx01 tx02 tx03 tx04 tx05 tx06 tx07
+ tx10 tx11 tx12 tx13 tx14 tx15 tx16 tx17
+ cal pd rst
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ clk_word clk_logic
+ vdd_fe vdd_dfe vdd_sl vdd_pi vdd_ck vdd_ds vss

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xterm  padp padn vct vdd_fe vss rx_term
xctle1 padp padn c1p c1n ba0 ba1 ba2 cal pd vct vdd_fe vss ctle_stage
xctle2 c1p c1n c2p c2n bb0 bb1 bb2 vss pd vct vdd_fe vss ctle_stage

* ------------------------------------------------------------------------------
* Half-rate DFE: even summer takes its tap from the odd data slicer
* ------------------------------------------------------------------------------
xsum0 c2p c2n fb1p fb1n s0p s0n tap0 tap1 tap2 tap3 tap4 pd vdd_dfe vss dfe_summer
xsum1 c2p c2n fb0p fb0n s1p s1n tap0 tap1 tap2 tap3 tap4 pd vdd_dfe vss dfe_summer

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------
xd0 s0p s0n ckdp fb0p fb0n qd0 qd0b td00 td01 td02 td03 td04 td05 td06 td07 vdd_sl vss strongarm
xd1 s1p s1n ckdn fb1p fb1n qd1 qd1b td10 td11 td12 td13 td14 td15 td16 td17 vdd_sl vss strongarm
xe0 s0p s0n ckdp fe0p fe0n qe0 qe0b te00 te01 te02 te03 te04 te05 te06 te07 vdd_sl vss strongarm
xe1 s1p s1n ckdn fe1p fe1n qe1 qe1b te10 te11 te12 te13 te14 te15 te16 te17 vdd_sl vss strongarm
xx0 c2p c2n ckxp fx0p fx0n qx0 qx0b tx00 tx01 tx02 tx03 tx04 tx05 tx06 tx07 vdd_sl vss strongarm
xx1 c2p c2n ckxn fx1p fx1n qx1 qx1b tx10 tx11 tx12 tx13 tx14 tx15 tx16 tx17 vdd_sl vss strongarm

* The edge clock lines carry one slicer each, so a dummy equal to one
* slicer's clock pin keeps the edge path's delay equal to the data path's.
cdumxp ckxp vss {cslicer_clk*cscale}
cdumxn ckxn vss {cslicer_clk*cscale}

* ------------------------------------------------------------------------------
* Clock path: data and edge interpolators, one buffer each
* ------------------------------------------------------------------------------
xpid ci cib cq cqb pid0 pid1 pid2 pid3 pid4 pid5 pid6 clk_logic pdo pdob vss vdd_pi vss phase_interp
xpix ci cib cq cqb pix0 pix1 pix2 pix3 pix4 pix5 pix6 clk_logic pxo pxob pd vdd_pi vss phase_interp
xckd pdo pdob ckdp ckdn clkd clkdb slicer_en vdd_ck vss clk_buf
xckx pxo pxob ckxp ckxn clkx clkxb slicer_en vdd_ck vss clk_buf

* Slicer clock enable, low in idle, so that both buffers park every slicer
* clock low while the deserialiser pairs run
Nenn slicer_en pd vss    vss    nmos_lvt l=20n nfin=2   $ static level into two NAND gates
Nenp slicer_en pd vdd_ck vdd_ck pmos_lvt l=20n nfin=2   $ as Nenn

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------
xdes qd0 qd1 qe0 qe1 qx0 qx1 clkd clkdb clkx clkxb
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ clk_word clk_logic rst pd vdd_ds vss deser

* ------------------------------------------------------------------------------
* Wire loads on the nets between blocks
* ------------------------------------------------------------------------------
* Nets held by the bench's code, trim and control sources carry none, because
* a source holds them whatever their load.

* pads and front end
cwpadp  padp  vss {cwire*cscale}
cwpadn  padn  vss {cwire*cscale}
cwvct   vct   vss {cwire*cscale}
cwc1p   c1p   vss {cwire*cscale}
cwc1n   c1n   vss {cwire*cscale}
cwc2p   c2p   vss {cwire*cscale}
cwc2n   c2n   vss {cwire*cscale}

* summer outputs and tap lines, doubled by the wire-load study
cws0p   s0p   vss {cwire*cscale*wscale_dfe}
cws0n   s0n   vss {cwire*cscale*wscale_dfe}
cws1p   s1p   vss {cwire*cscale*wscale_dfe}
cws1n   s1n   vss {cwire*cscale*wscale_dfe}
cwfb0p  fb0p  vss {cwire*cscale*wscale_dfe}
cwfb0n  fb0n  vss {cwire*cscale*wscale_dfe}
cwfb1p  fb1p  vss {cwire*cscale*wscale_dfe}
cwfb1n  fb1n  vss {cwire*cscale*wscale_dfe}

* feedback outputs that the error and edge slicers leave unused
cwfe0p  fe0p  vss {cwire*cscale}
cwfe0n  fe0n  vss {cwire*cscale}
cwfe1p  fe1p  vss {cwire*cscale}
cwfe1n  fe1n  vss {cwire*cscale}
cwfx0p  fx0p  vss {cwire*cscale}
cwfx0n  fx0n  vss {cwire*cscale}
cwfx1p  fx1p  vss {cwire*cscale}
cwfx1n  fx1n  vss {cwire*cscale}

* slicer outputs to the deserialiser
cwqd0   qd0   vss {cwire*cscale}
cwqd0b  qd0b  vss {cwire*cscale}
cwqd1   qd1   vss {cwire*cscale}
cwqd1b  qd1b  vss {cwire*cscale}
cwqe0   qe0   vss {cwire*cscale}
cwqe0b  qe0b  vss {cwire*cscale}
cwqe1   qe1   vss {cwire*cscale}
cwqe1b  qe1b  vss {cwire*cscale}
cwqx0   qx0   vss {cwire*cscale}
cwqx0b  qx0b  vss {cwire*cscale}
cwqx1   qx1   vss {cwire*cscale}
cwqx1b  qx1b  vss {cwire*cscale}

* clock path
cwpdo   pdo   vss {cwire*cscale}
cwpdob  pdob  vss {cwire*cscale}
cwpxo   pxo   vss {cwire*cscale}
cwpxob  pxob  vss {cwire*cscale}
cwckdp  ckdp  vss {cwire*cscale}
cwckdn  ckdn  vss {cwire*cscale}
cwckxp  ckxp  vss {cwire*cscale}
cwckxn  ckxn  vss {cwire*cscale}
cwclkd  clkd  vss {cwire*cscale}
cwclkdb clkdb vss {cwire*cscale}
cwclkx  clkx  vss {cwire*cscale}
cwclkxb clkxb vss {cwire*cscale}
cwlogic clk_logic vss {cwire*cscale}
cwen    slicer_en vss {cwire*cscale}

.ends rx_lane

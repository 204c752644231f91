* ==============================================================================
* lane_clocks.cir -- slicer clocks as loaded in the lane, quiet line
* ==============================================================================
* Deck body: clock_bench.py puts the title, corner header, block subcircuits
* and rx_lane.sp in front and fills the @...@ fields. The transmitter sits at
* zero differential behind its AC coupling, so every slicer decides the same
* way each cycle and loads its clock pin as in the lane. With the supply
* node named vdd, ngspice left every block of the lane unpowered (no current
* in vsup); the cause was not found, so the node has its own name.

vsup    vdd_lane 0 {vdd}
vtxp    txsp    0 0.35
vtxn    txsn    0 0.35
rtxp    txsp    txp 50
rtxn    txsn    txn 50
ctxp    txp     0 {150f*cscale}
ctxn    txn     0 {150f*cscale}
cacp    txp     padp {100n*cscale}
cacn    txn     padn {100n*cscale}

@CLOCKS@
@CODES@
vcal    cal     0 0
vpd     pd      0 0
vrst    rst     0 {vdd}

xlane padp padn ci cib cq cqb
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
+ vdd_lane vdd_lane vdd_lane vdd_lane vdd_lane vdd_lane 0
+ rx_lane

.tran 1p @STOP@
.control
run
write lane_clocks.raw v(xlane.ckdp) v(xlane.ckdn) v(xlane.ckxp) v(xlane.ckxn)
rusage time
.endc

* ==============================================================================
* clock_pins.cir -- charge drawn by deserialiser and slicer clock pins
* ==============================================================================
* Deck body: characterise.py puts the title, corner header and block
* subcircuits in front and fills the fields between at signs. Each clock pin
* is driven from its own 50 ohm source with the bench's edges; the
* deserialiser's reset is released before the first edge, and the slicer
* decides on an input at its lane common mode. Each pin's capacitance is the
* charge its source delivers over rising edge @EDGE_NO@, over vdd.

vsup    vdd     0       {vdd}
vckd    ckds    0       pulse(0 {vdd} @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
vckdb   ckdbs   0       pulse({vdd} 0 @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
vckx    ckxs    0       pulse(0 {vdd} @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
vckxb   ckxbs   0       pulse({vdd} 0 @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rckd    ckds    clkd    50
rckdb   ckdbs   clkdb   50
rckx    ckxs    clkx    50
rckxb   ckxbs   clkxb   50
vcks    ckss    0       pulse(0 {vdd} @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rcks    ckss    clks    50
vrst    rst     0       pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vin     din     0       0

xdes    din din din din din din clkd clkdb clkx clkxb
+       data0 data1 data2 data3 data4 data5 data6 data7
+       edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+       err0 err1 err2 err3 err4 err5 err6 err7
+       clk_word clk_logic rst 0 vdd 0 deser
@WORD_LOADS@

@SLICER_INPUTS@
xsl     s0p s0n clks fsp fsn qs qsb 0 0 0 0 0 0 0 0 vdd 0 strongarm
@SLICER_OUTPUTS@

.csparam vdd_c = {vdd}
.control
tran 1p @STOP@
let qd = -i(vckd)
let qdb = -i(vckdb)
let qx = -i(vckx)
let qxb = -i(vckxb)
let qs = -i(vcks)
meas tran chd integ qd from=@WINDOW_P_FROM@ to=@WINDOW_P_TO@
meas tran chdb integ qdb from=@WINDOW_N_FROM@ to=@WINDOW_N_TO@
meas tran chx integ qx from=@WINDOW_P_FROM@ to=@WINDOW_P_TO@
meas tran chxb integ qxb from=@WINDOW_N_FROM@ to=@WINDOW_N_TO@
meas tran chs integ qs from=@WINDOW_P_FROM@ to=@WINDOW_P_TO@
let c_clkd = chd / vdd_c
let c_clkdb = chdb / vdd_c
let c_clkx = chx / vdd_c
let c_clkxb = chxb / vdd_c
let c_slicer = chs / vdd_c
print c_clkd c_clkdb c_clkx c_clkxb c_slicer
rusage time
.endc

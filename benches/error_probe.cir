* ==============================================================================
* error_probe.cir -- error slicer decision on a summer output
* ==============================================================================
* Deck body for benches/lane.py: the runner puts the title, corner header and
* block subcircuits in front and fills the fields between at signs. A summer
* with a DC input drives a data slicer and an error slicer as in the lane, so
* the error threshold is seen through the summer's own output impedance and
* the data slicer's kickback. Prints the summer output at the fourth clock
* edge and the error slicer's decision on it.

vsup vdd 0 {vdd}

* clock pair into a clock buffer loaded as in the lane
vcp cps 0 pulse(0 {vdd} 20p 25p 25p 58.3p 166.67p)
vcn cns 0 pulse({vdd} 0 20p 25p 25p 58.3p 166.67p)
rcp cps cp 50
rcn cns cn 50
xbuf cp cn ckp ckn ckd ckdb vdd vdd 0 clk_buf
cdum2 ckn 0 {2*cslicer_clk*cscale}
cdes1 ckd 0 {6f*cscale}
cdes2 ckdb 0 {6f*cscale}

* summer at the lane's common mode and tap code, tap held
vip ip 0 {@VCM@ + @VIN@ / 2}
vin in 0 {@VCM@ - @VIN@ / 2}
vtp tp 0 0
vtn tn 0 {vdd}
xsum ip in tp tn sp sn @TAP@ 0 vdd 0 dfe_summer

* data and error slicers
xd sp sn ckp fdp fdn qd qdb @TD@ vdd 0 strongarm
xe sp sn ckp fep fen qe qeb @TE@ vdd 0 strongarm
cfdp fdp 0 1f
cfdn fdn 0 1f
cqd qd 0 1f
cqdb qdb 0 1f
cfep fep 0 {cwire*cscale}
cfen fen 0 {cwire*cscale}
cqe qe 0 1f
cqeb qeb 0 1f

.tran 1p 690p
.param vmid = {vdd/2}
.meas tran tclk when v(ckp)=vmid rise=4
.meas tran vsp find v(sp) when v(ckp)=vmid rise=4
.meas tran vsn find v(sn) when v(ckp)=vmid rise=4
.meas tran qlevel find v(qe) at=680p
.meas tran decision param = 'qlevel > vdd/2 ? 1 : 0'
.meas tran summer_mv param = '(vsp - vsn) * 1e3'

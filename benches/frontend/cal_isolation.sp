* ==============================================================================
* cal_isolation.sp -- stage-1 calibration isolation, 500 mVppd at the pads
* ==============================================================================
* Two identical lanes see the same 6 GHz square wave. Lane c has cal = 1 on
* stage 1, lane p has cal = 0 and gives the normal output for comparison. Both
* stages run at boost code 7, the highest gain at 6 GHz.

Vdd     vdd    0      {vdd}
Vhi     hi     0      {vdd}
Vlo     lo     0      0

* 6 GHz square wave, 0.25 V per side open circuit into 50 ohm
Vsp     sp     0      pulse(-0.25 0.25 0 20p 20p 63.33p 166.67p)
Vsn     sn     0      pulse( 0.25 -0.25 0 20p 20p 63.33p 166.67p)

* Lane c, stage 1 in calibration
Rspc    sp     apc    50
Rsnc    sn     anc    50
Cacpc   apc    rxpc   100n
Cacnc   anc    rxnc   100n
Xtermc  rxpc rxnc vctc vdd 0 rx_term
Xonec   rxpc rxnc o1pc o1nc hi hi hi hi lo vctc vdd 0 ctle_stage
Xtwoc   o1pc o1nc o2pc o2nc hi hi hi lo lo vctc vdd 0 ctle_stage
Cldpc   o2pc   0      6f
Cldnc   o2nc   0      6f

* Lane p, normal operation
Rspp    sp     app    50
Rsnp    sn     anp    50
Cacpp   app    rxpp   100n
Cacnp   anp    rxnp   100n
Xtermp  rxpp rxnp vctp vdd 0 rx_term
Xonep   rxpp rxnp o1pp o1np hi hi hi lo lo vctp vdd 0 ctle_stage
Xtwop   o1pp o1np o2pp o2np hi hi hi lo lo vctp vdd 0 ctle_stage
Cldpp   o2pp   0      6f
Cldnp   o2np   0      6f

.control
tran 1p 3n
let pad    = v(rxpc)-v(rxnc)
let resid  = v(o2pc)-v(o2nc)
let aresid = abs(resid)
let normal = v(o2pp)-v(o2np)

* Skip the first 1 ns, which holds the start-up of the square wave.
meas tran pad_max    max pad    from=1n to=3n
meas tran pad_min    min pad    from=1n to=3n
meas tran resid_peak max aresid from=1n to=3n
meas tran resid_mean avg aresid from=1n to=3n
meas tran resid_dc   avg resid  from=1n to=3n
meas tran normal_max max normal from=1n to=3n
meas tran normal_min min normal from=1n to=3n
write cal_isolation.raw pad resid normal
rusage time
.endc

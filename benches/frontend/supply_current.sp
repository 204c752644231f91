* ==============================================================================
* supply_current.sp -- stage current, power and power-down leakage
* ==============================================================================
* Lane a runs normally and lane b is powered down. Each stage has its own
* supply source, and Vdd feeds only the lane a termination. The pads are idle,
* held at vct by the termination.

Vdd     vdd    0      {vdd}
Vdda1   vdda1  0      {vdd}
Vdda2   vdda2  0      {vdd}
Vddb1   vddb1  0      {vdd}
Vddb2   vddb2  0      {vdd}
Vhi     hi     0      {vdd}
Vlo     lo     0      0

* Lane a, active at boost code 7
Xterma  rxpa rxna vcta vdd 0 rx_term
Xonea   rxpa rxna o1pa o1na hi hi hi lo lo vcta vdda1 0 ctle_stage
Xtwoa   o1pa o1na o2pa o2na hi hi hi lo lo vcta vdda2 0 ctle_stage
Cldpa   o2pa   0      6f
Cldna   o2na   0      6f

* Lane b, powered down
Xtermb  rxpb rxnb vctb hi 0 rx_term
Xoneb   rxpb rxnb o1pb o1nb hi hi hi lo hi vctb vddb1 0 ctle_stage
Xtwob   o1pb o1nb o2pb o2nb hi hi hi lo hi vctb vddb2 0 ctle_stage
Cldpb   o2pb   0      6f
Cldnb   o2nb   0      6f

.control
tran 1p 200p
let ia1 = -i(vdda1)
let ia2 = -i(vdda2)
let ib1 = -i(vddb1)
let ib2 = -i(vddb2)
let iterm = -i(vdd)

meas tran i_stage1   avg ia1     from=100p to=200p
meas tran i_stage2   avg ia2     from=100p to=200p
meas tran i_pd1      avg ib1     from=100p to=200p
meas tran i_pd2      avg ib2     from=100p to=200p
meas tran i_term     avg iterm   from=100p to=200p
meas tran vct_dc     avg v(vcta) from=100p to=200p
meas tran cm_out1    avg v(o1pa) from=100p to=200p
meas tran cm_out2    avg v(o2pa) from=100p to=200p
meas tran pd_out1    avg v(o1pb) from=100p to=200p
meas tran pd_out2    avg v(o2pb) from=100p to=200p
rusage time
.endc

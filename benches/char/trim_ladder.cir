* ==============================================================================
* trim_ladder.cir -- trim ladder output for every trim word
* ==============================================================================
* Deck body: characterise.py puts the title, corner header and block
* subcircuits in front and fills the fields between at signs. The slicer sits
* in reset with its inputs at the lane common mode; the result is the static
* difference of the auxiliary pair's gates, an - ap, against the signed code.

vsup    vdd     0       {vdd}
vcm     cm      0       @VCM@
rip     cm      inp     @R_SOURCE@
rin     cm      inn     @R_SOURCE@
xdut    inp inn 0 fbp fbn q qb t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 strongarm
cfbp    fbp     0       {cwire*cscale}
cfbn    fbn     0       {cwire*cscale}
cq      q       0       {cwire*cscale}
cqb     qb      0       {cwire*cscale}
* The signed trim code follows vcode, so one DC sweep steps through every
* code from the last point's solution.
vcode   code    0       0
bt7     t7      0       v = {vdd} * u(-0.5 - v(code))
bt0     t0      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 1) - 2 * floor((abs(v(code)) + 0.5) / 2))
bt1     t1      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 2) - 2 * floor((abs(v(code)) + 0.5) / 4))
bt2     t2      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 4) - 2 * floor((abs(v(code)) + 0.5) / 8))
bt3     t3      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 8) - 2 * floor((abs(v(code)) + 0.5) / 16))
bt4     t4      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 16) - 2 * floor((abs(v(code)) + 0.5) / 32))
bt5     t5      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 32) - 2 * floor((abs(v(code)) + 0.5) / 64))
bt6     t6      0       v = {vdd} * (floor((abs(v(code)) + 0.5) / 64) - 2 * floor((abs(v(code)) + 0.5) / 128))

.nodeset v(fbp)=0 v(fbn)={vdd}

* A 1 Tohm shunt on every node carries the operating points through the
* instants when a latch node is held only by channels that are off.
.options rshunt=1e12

.control
dc vcode -127 127 1
write ladder.raw v(code) v(xdut.an) v(xdut.ap)
rusage time
.endc

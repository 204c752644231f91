* ==============================================================================
* summer.cir -- summer DC curve, tap steps, small-signal gain and delay
* ==============================================================================
* Deck body: characterise.py puts the title, corner header and block
* subcircuits in front and fills the fields between at signs. The summer
* carries its data and error slicers, held in reset, and takes its input at
* the CTLE output common mode through the CTLE stage's load resistance.

vsup    vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Input: DC and AC from vx, the delay step from vstep
* ------------------------------------------------------------------------------
* vstep sits at 0 V at time zero, so the DC and AC analyses see vx alone.
vcm     cm      0       @VCM@
vx      vxa     0       dc 0 ac 1
vstep   vxb     vxa     pwl(0 0 25p @STEP_LOW@ 150p @STEP_LOW@ 175p @STEP_HIGH@ 350p @STEP_HIGH@ 375p @STEP_LOW@)
edp     sip     cm      vxb     0       0.5
edn     sin     cm      vxb     0       -0.5
rsp     sip     inp     {500*rscale}
rsn     sin     inn     {500*rscale}

* ------------------------------------------------------------------------------
* Summer, tap code and slicers
* ------------------------------------------------------------------------------
* The tap code follows vcode and the tap gates follow vgate (tapn at its
* level, tapp at the other), so DC sweeps step them from point to point.
vcode   code    0       0
vgate   gate    0       0
btn     tapn    0       v = v(gate)
btp     tapp    0       v = {vdd} - v(gate)
bc0     tc0     0       v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bc1     tc1     0       v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2     tc2     0       v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3     tc3     0       v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4     tc4     0       v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
xsum    inp inn tapp tapn outp outn tc0 tc1 tc2 tc3 tc4 0 vdd 0 dfe_summer
iout    outp    outn    dc 0 ac 0
xd      outp outn 0 fdp fdn qd qdb 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe      outp outn 0 fep fen qe qeb 0 0 0 0 0 0 0 0 vdd 0 strongarm
@SLICER_OUTPUTS@
cwinp   inp     0       {cwire*cscale}
cwinn   inn     0       {cwire*cscale}
cwoutp  outp    0       {cwire*cscale*wscale_dfe}
cwoutn  outn    0       {cwire*cscale*wscale_dfe}

* Start the slicers' feedback latches on a definite side.
.nodeset v(fdp)=0 v(fdn)={vdd} v(fep)=0 v(fen)={vdd}

* A 1 Tohm shunt on every node carries the operating points through the
* instants when a latch node is held only by channels that are off.
.options rshunt=1e12

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Tap code 0 for the DC curve. The tap tables come from the summer bench's
* own deck (benches/dfe/summer_h1.cir).
.csparam vdd_c = {vdd}
.control
dc vx @DC_LOW@ @DC_HIGH@ @DC_STEP@
write summer_dc.raw v(outp) v(outn) v(inp) v(inn)
destroy all

alter vx dc = 0
ac lin @AC_POINTS@ @AC_START@ @AC_STOP@
write summer_ac.raw v(outp) v(outn) v(inp) v(inn)
destroy all

* output resistance: 1 A from outp to outn with the input at rest
alter vx ac = 0
alter iout ac = 1
ac lin 1 1e6 1e6
let rout_t = real(v(outn) - v(outp)) / 2
set rout_s = $&rout_t
destroy all
echo "summer_rout $rout_s"
alter iout ac = 0

tran 1p 500p
write summer_step.raw v(outp) v(outn) v(inp) v(inn)
rusage time
.endc

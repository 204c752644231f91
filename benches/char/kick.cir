* ==============================================================================
* kick.cir -- slicer kickback at the summer output
* ==============================================================================
* Deck body: characterise.py puts the title, corner header and block
* subcircuits in front and fills the fields between at signs.

vsup    vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Data clock buffer and its loads
* ------------------------------------------------------------------------------
vcp     cps     0       pulse(0 {vdd} @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
vcn     cns     0       pulse({vdd} 0 @CLOCK_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rcp     cps     cp      50
rcn     cns     cn      50
xbuf    cp cn ckdp ckdn ckd ckdb vdd vdd 0 clk_buf
cckd    ckd     0       @C_CLKD@
cckdb   ckdb    0       @C_CLKDB@
cwcp    cp      0       {cwire*cscale}
cwcn    cn      0       {cwire*cscale}
cwckp   ckdp    0       {cwire*cscale}
cwckn   ckdn    0       {cwire*cscale}
cwckd   ckd     0       {cwire*cscale}
cwckdb  ckdb    0       {cwire*cscale}

* ------------------------------------------------------------------------------
* Summer inputs, each behind the CTLE stage's load
* ------------------------------------------------------------------------------
* The odd summer's input ramps through the levels under test. The even
* summer's input holds its data slicer's decision, which sets the odd
* summer's tap gates through the real latch, and flips once to change the
* previous bit.
vcm     cm      0       @VCM@
vramp   ramp    0       @RAMP@
vstate  state   0       @STATE@
e1p     r1p     cm      ramp    0       0.5
e1n     r1n     cm      ramp    0       -0.5
e0p     r0p     cm      state   0       0.5
e0n     r0n     cm      state   0       -0.5
r1p     r1p     c1p     {420*rscale}
r1n     r1n     c1n     {420*rscale}
r0p     r0p     c0p     {420*rscale}
r0n     r0n     c0n     {420*rscale}
cwi1p   c1p     0       {cwire*cscale}
cwi1n   c1n     0       {cwire*cscale}
cwi0p   c0p     0       {cwire*cscale}
cwi0n   c0n     0       {cwire*cscale}

* ------------------------------------------------------------------------------
* Summers with cross-wired tap gates
* ------------------------------------------------------------------------------
xsum0   c0p c0n fb1p fb1n s0p s0n @TAP@ 0 vdd 0 dfe_summer
xsum1   c1p c1n fb0p fb0n s1p s1n @TAP@ 0 vdd 0 dfe_summer

* ------------------------------------------------------------------------------
* Data and error slicers
* ------------------------------------------------------------------------------
xd0     s0p s0n ckdp fb0p fb0n qd0 qd0b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe0     s0p s0n ckdp fe0p fe0n qe0 qe0b @TRIM@ vdd 0 strongarm
xd1     s1p s1n ckdn fb1p fb1n qd1 qd1b 0 0 0 0 0 0 0 0 vdd 0 strongarm
xe1     s1p s1n ckdn fe1p fe1n qe1 qe1b @TRIM@ vdd 0 strongarm
.nodeset v(fb0p)=@FB0P@ v(fb0n)=@FB0N@

* ------------------------------------------------------------------------------
* Deserialiser inputs and wire loads
* ------------------------------------------------------------------------------
cqd0    qd0     0       {1f*cscale}
cqe0    qe0     0       {1f*cscale}
cqd1    qd1     0       {1f*cscale}
cqe1    qe1     0       {1f*cscale}
cwqd0   qd0     0       {cwire*cscale}
cwqd0b  qd0b    0       {cwire*cscale}
cwqe0   qe0     0       {cwire*cscale}
cwqe0b  qe0b    0       {cwire*cscale}
cwqd1   qd1     0       {cwire*cscale}
cwqd1b  qd1b    0       {cwire*cscale}
cwqe1   qe1     0       {cwire*cscale}
cwqe1b  qe1b    0       {cwire*cscale}
cws0p   s0p     0       {cwire*cscale*wscale_dfe}
cws0n   s0n     0       {cwire*cscale*wscale_dfe}
cws1p   s1p     0       {cwire*cscale*wscale_dfe}
cws1n   s1n     0       {cwire*cscale*wscale_dfe}
cwf0p   fb0p    0       {cwire*cscale*wscale_dfe}
cwf0n   fb0n    0       {cwire*cscale*wscale_dfe}
cwf1p   fb1p    0       {cwire*cscale*wscale_dfe}
cwf1n   fb1n    0       {cwire*cscale*wscale_dfe}
cwe0p   fe0p    0       {cwire*cscale}
cwe0n   fe0n    0       {cwire*cscale}
cwe1p   fe1p    0       {cwire*cscale}
cwe1n   fe1n    0       {cwire*cscale}

@ANALYSIS@

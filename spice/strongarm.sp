* ==============================================================================
* strongarm.sp -- StrongARM slicer with tap latch and offset trim
* ==============================================================================

.subckt strongarm inp inn clk fbp fbn q qb trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 trim7 vdd vss dvt_inp=0 dvt_inn=0 dvt_nxp=0 dvt_nxn=0 dvt_pxp=0 dvt_pxn=0
+ dvt_auxp=0 dvt_auxn=0

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* op falls when inp - inn is above the threshold, on falls otherwise. The
* stack is slvt throughout so that it regenerates quickly at 0.665 V. The
* cards lower |Vt| for a positive delvtrand, so every dvt enters negated and a
* positive value raises the threshold of its device.
Ntail ntail clk   vss   vss  nmos_lvt  l=20n nfin=8                      $ 0.5 fF of clock load
Ninp  dp    inp   ntail vss  nmos_slvt l=20n nfin=6 delvtrand={-dvt_inp} $ 28 ps to fbp/fbn at ss
Ninn  dn    inn   ntail vss  nmos_slvt l=20n nfin=6 delvtrand={-dvt_inn} $ matches Ninp
Nnxp  op    on    dp    vss  nmos_slvt l=20n nfin=4 delvtrand={-dvt_nxp} $ 2/3 of the input pair
Nnxn  on    op    dn    vss  nmos_slvt l=20n nfin=4 delvtrand={-dvt_nxn} $ matches Nnxp
Npxp  op    on    vdd   vdd  pmos_slvt l=20n nfin=4 delvtrand={-dvt_pxp} $ equal to the NMOS pair
Npxn  on    op    vdd   vdd  pmos_slvt l=20n nfin=4 delvtrand={-dvt_pxn} $ matches Npxp
Nrop  op    clk   vdd   vdd  pmos_lvt  l=20n nfin=2    $ resets op within 15 ps at ss
Nron  on    clk   vdd   vdd  pmos_lvt  l=20n nfin=2    $ matches Nrop
Nrdp  dp    clk   vdd   vdd  pmos_lvt  l=20n nfin=2    $ clears dp so no decision is remembered
Nrdn  dn    clk   vdd   vdd  pmos_lvt  l=20n nfin=2    $ matches Nrdp

* ------------------------------------------------------------------------------
* Tap latch
* ------------------------------------------------------------------------------
* The decision reaches fbp and fbn through the same inverter and one device
* each (a follower pulls up, a common source pulls down), so both outputs move
* together. op and on see only the inverter gates, never the held decision,
* which keeps the slicer free of decision memory.
Npap  pp    op    vdd   vdd  pmos_slvt l=20n nfin=6    $ pp rises on a one
Npan  pp    op    vss   vss  nmos_slvt l=20n nfin=4    $ holds pp low through reset
Nnap  pn    on    vdd   vdd  pmos_slvt l=20n nfin=6    $ pn rises on a zero
Nnan  pn    on    vss   vss  nmos_slvt l=20n nfin=4    $ matches Npan
Nup   vdd   pp    fbp   vss  nmos_slvt l=20n nfin=12   $ follower pull-up, 1.5x the pull-down
Ndp   fbp   pn    vss   vss  nmos_slvt l=20n nfin=8    $ pulls fbp down on a zero
Nun   vdd   pn    fbn   vss  nmos_slvt l=20n nfin=12   $ matches Nup
Ndn   fbn   pp    vss   vss  nmos_slvt l=20n nfin=8    $ matches Ndp

* Keeper: holds fbp/fbn through reset and completes the follower swing.
Nkpp  fbp   fbn   vdd   vdd  pmos_lvt  l=20n nfin=3    $ lifts fbp past the follower, loses to Ndp
Nknp  fbp   fbn   vss   vss  nmos_rvt  l=20n nfin=1    $ minimum rvt, loses to Nup
Nkpn  fbn   fbp   vdd   vdd  pmos_lvt  l=20n nfin=3    $ matches Nkpp
Nknn  fbn   fbp   vss   vss  nmos_rvt  l=20n nfin=1    $ matches Nknp

* ------------------------------------------------------------------------------
* Deserialiser buffers
* ------------------------------------------------------------------------------
Nqp   q     fbn   vdd   vdd  pmos_lvt  l=20n nfin=3    $ 1 fF flip-flop input plus wire
Nqn   q     fbn   vss   vss  nmos_lvt  l=20n nfin=3    $ matches Nqp
Nqbp  qb    fbp   vdd   vdd  pmos_lvt  l=20n nfin=3    $ matches Nqp
Nqbn  qb    fbp   vss   vss  nmos_lvt  l=20n nfin=3    $ matches Nqp

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* The auxiliary pair shares the tail. One gate sits at vzero, the other at lad,
* which is vzero plus 0.2 of the R-2R output. Both levels take 0.7 of their
* weight from the input common mode, so the auxiliary and input pairs keep
* about the same bias and the trim gain holds over input CM and corner.
Nauxp dp    ap    ntail vss  nmos_slvt l=20n nfin=22 delvtrand={-dvt_auxp} $ 1.3-2.0 mV LSB, 290 mV full scale
Nauxn dn    an    ntail vss  nmos_slvt l=20n nfin=22 delvtrand={-dvt_auxn} $ matches Nauxp

* Sign select: trim7 = 0 gives an = lad (threshold above zero), trim7 = 1
* gives ap = lad. PMOS passes alone suffice because both levels stay above
* 0.35 V and draw no current.
Nsgp  t7b   trim7 vdd   vdd  pmos_lvt  l=20n nfin=1    $ static inverter, minimum size
Nsgn  t7b   trim7 vss   vss  nmos_lvt  l=20n nfin=1    $ static inverter, minimum size
Npa1  an    trim7 lad   vdd  pmos_lvt  l=20n nfin=2    $ carries no DC current, 2 fins ample
Npa2  ap    trim7 vzero vdd  pmos_lvt  l=20n nfin=2    $ matches Npa1
Npb1  ap    t7b   lad   vdd  pmos_lvt  l=20n nfin=2    $ matches Npa1
Npb2  an    t7b   vzero vdd  pmos_lvt  l=20n nfin=2    $ matches Npa1

* With these capacitors the kickback through the auxiliary drains moves ap and
* an by 10 mV together but only 1.4 mV apart. A code change settles to 1 %
* in about 20 ns.
Cap   ap    vss   {50f*cscale}
Can   an    vss   {50f*cscale}

* R-2R ladder driven by trim6 (MSB) down to trim0
Rb0   l0    trim0 {800k*rscale}
Rb1   l1    trim1 {800k*rscale}
Rb2   l2    trim2 {800k*rscale}
Rb3   l3    trim3 {800k*rscale}
Rb4   l4    trim4 {800k*rscale}
Rb5   l5    trim5 {800k*rscale}
Rb6   lad   trim6 {800k*rscale}
Rs0   l0    l1    {400k*rscale}
Rs1   l1    l2    {400k*rscale}
Rs2   l2    l3    {400k*rscale}
Rs3   l3    l4    {400k*rscale}
Rs4   l4    l5    {400k*rscale}
Rs5   l5    lad   {400k*rscale}
Rt    l0    vss   {800k*rscale}

* lad: ladder 0.2, input CM 0.7, vdd 0.1
Rlp   lad   inp   {229k*rscale}
Rln   lad   inn   {229k*rscale}
Rlu   lad   vdd   {800k*rscale}

* vzero: the same network with the ladder replaced by its code-0 resistance,
* so lad and vzero are equal at code 0 at every corner
Rzr   vzero vss   {400k*rscale}
Rzp   vzero inp   {229k*rscale}
Rzn   vzero inn   {229k*rscale}
Rzu   vzero vdd   {800k*rscale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1   ntail vss   {cwire*cscale*wscale_dfe}
Cw2   dp    vss   {cwire*cscale*wscale_dfe}
Cw3   dn    vss   {cwire*cscale*wscale_dfe}
Cw4   op    vss   {cwire*cscale*wscale_dfe}
Cw5   on    vss   {cwire*cscale*wscale_dfe}
Cw6   pp    vss   {cwire*cscale*wscale_dfe}
Cw7   pn    vss   {cwire*cscale*wscale_dfe}
Cw8   ap    vss   {cwire*cscale*wscale_dfe}
Cw9   an    vss   {cwire*cscale*wscale_dfe}
Cw10  t7b   vss   {cwire*cscale*wscale_dfe}
Cw11  lad   vss   {cwire*cscale*wscale_dfe}
Cw12  vzero vss   {cwire*cscale*wscale_dfe}
Cw13  l0    vss   {cwire*cscale*wscale_dfe}
Cw14  l1    vss   {cwire*cscale*wscale_dfe}
Cw15  l2    vss   {cwire*cscale*wscale_dfe}
Cw16  l3    vss   {cwire*cscale*wscale_dfe}
Cw17  l4    vss   {cwire*cscale*wscale_dfe}
Cw18  l5    vss   {cwire*cscale*wscale_dfe}

.ends strongarm

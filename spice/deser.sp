* ==============================================================================
* deser.sp -- six 1:4 demultiplexers with word and logic clocks
* ==============================================================================

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* Each cell puts the wire capacitor on the nets it drives, so every net of the
* block carries exactly one.

.subckt deser_inv a y vdd vss nf=1
Nn      y     a      vss   vss  nmos_lvt  l=20n nfin={nf}   $ set per instance by its load
Np      y     a      vdd   vdd  pmos_lvt  l=20n nfin={nf}   $ as Nn
Cy      y     vss    {cwire*cscale}
.ends deser_inv

.subckt deser_nor2 a b y vdd vss nn=1 np=2
Nna     y     a      vss   vss  nmos_lvt  l=20n nfin={nn}   $ set per instance by its load
Nnb     y     b      vss   vss  nmos_lvt  l=20n nfin={nn}   $ as Nna
Npa     mid   a      vdd   vdd  pmos_lvt  l=20n nfin={np}   $ twice nn for the series pair
Npb     y     b      mid   vdd  pmos_lvt  l=20n nfin={np}   $ as Npa
Cmid    mid   vss    {cwire*cscale}
Cy      y     vss    {cwire*cscale}
.ends deser_nor2

* y = not((a or b) and en)
.subckt deser_oai21 a b en y vdd vss nn=1 np=2
Nna     mid   a      vss   vss  nmos_lvt  l=20n nfin={nn}   $ set per instance by its load
Nnb     mid   b      vss   vss  nmos_lvt  l=20n nfin={nn}   $ as Nna
Nne     y     en     mid   vss  nmos_lvt  l=20n nfin={nn}   $ as Nna
Npa     pm    a      vdd   vdd  pmos_lvt  l=20n nfin={np}   $ twice nn for the series pair
Npb     y     b      pm    vdd  pmos_lvt  l=20n nfin={np}   $ as Npa
Npe     y     en     vdd   vdd  pmos_lvt  l=20n nfin=2      $ holds y high in reset against the gmin start
Cmid    mid   vss    {cwire*cscale}
Cpm     pm    vss    {cwire*cscale}
Cy      y     vss    {cwire*cscale}
.ends deser_oai21

* y = not((a or b or c) and en)
.subckt deser_oai31 a b c en y vdd vss nn=1 np=3
Nna     mid   a      vss   vss  nmos_lvt  l=20n nfin={nn}   $ set per instance by its load
Nnb     mid   b      vss   vss  nmos_lvt  l=20n nfin={nn}   $ as Nna
Nnc     mid   c      vss   vss  nmos_lvt  l=20n nfin={nn}   $ as Nna
Nne     y     en     mid   vss  nmos_lvt  l=20n nfin={nn}   $ as Nna
Npa     pm1   a      vdd   vdd  pmos_lvt  l=20n nfin={np}   $ three times nn for the series stack
Npb     pm2   b      pm1   vdd  pmos_lvt  l=20n nfin={np}   $ as Npa
Npc     y     c      pm2   vdd  pmos_lvt  l=20n nfin={np}   $ as Npa
Npe     y     en     vdd   vdd  pmos_lvt  l=20n nfin=2      $ as Npe of deser_oai21
Cmid    mid   vss    {cwire*cscale}
Cpm1    pm1   vss    {cwire*cscale}
Cpm2    pm2   vss    {cwire*cscale}
Cy      y     vss    {cwire*cscale}
.ends deser_oai31

* Static latch, transparent while en is high. The keeper is the weakest
* inverter of the kit and is overpowered through the gate, so d must come
* from a gate output, never from a node held only by a keeper.
.subckt deser_latch d en enb s q vdd vss nq=3
Ntn     d     en     s     vss  nmos_slvt l=20n nfin=2      $ low-Vt gate, 0.45 V written against the keeper at ss
Ntp     d     enb    s     vdd  pmos_slvt l=20n nfin=2      $ as Ntn
Nqn     q     s      vss   vss  nmos_lvt  l=20n nfin={nq}   $ 3 to write the next latch, 1 when q drives the keeper only
Nqp     q     s      vdd   vdd  pmos_lvt  l=20n nfin={nq}   $ as Nqn
Nkn     s     q      vss   vss  nmos_rvt  l=20n nfin=1      $ weakest keeper, holds for a whole word at 100 C
Nkp     s     q      vdd   vdd  pmos_rvt  l=20n nfin=1      $ as Nkn
Cs      s     vss    {cwire*cscale}
Cq      q     vss    {cwire*cscale}
.ends deser_latch

* Dynamic latch for the counter, transparent while en is high. It holds for
* half a cycle only.
.subckt deser_dlatch d en enb s q vdd vss nq=1
Ntn     d     en     s     vss  nmos_rvt  l=20n nfin=2      $ rvt, an lvt gate leaks the held node away in 80 ps at 100 C
Ntp     d     enb    s     vdd  pmos_rvt  l=20n nfin=2      $ as Ntn
Nqn     q     s      vss   vss  nmos_lvt  l=20n nfin={nq}   $ 1 for the decode, 3 where q also drives clk_word
Nqp     q     s      vdd   vdd  pmos_lvt  l=20n nfin={nq}   $ as Nqn
Cs      s     vss    {cwire*cscale}
Cq      q     vss    {cwire*cscale}
.ends deser_dlatch

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------
.subckt deser d0 d1 e0 e1 x0 x1 clkd clkdb clkx clkxb
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ clk_word clk_logic rst pd vdd vss

* The edge samples are taken on the data clock, so clkx and clkxb carry only
* a dummy load equal to that of clkd and clkdb (0.5 fF each at tt).
Cdumx   clkx  vss    {0.5f*cscale}
Cdumxb  clkxb vss    {0.5f*cscale}

* Reset
Xrsi    rst   rstb                     vdd vss deser_inv nf=4    $ nine window gates and two pull-ups

* Divide by 4
* Two-bit Johnson counter of four latches. Each latch toggles once per word
* at its own half-cycle boundary, so each half-cycle is decoded from two
* latch nodes without glitches. rst holds the state of half-cycle 3 with the
* feedback forced low, which every latch passes on unchanged. The count
* moves on at the first rising edge of clkd after rst falls, or at once if
* rst falls while clkd is high, so the first word load always comes one and
* a half cycles after the first falling edge of clkd that follows rst.
Xca     cfb   clkd   clkdb ca_s ca_q   vdd vss deser_dlatch nq=3
Xcb     ca_q  clkdb  clkd  cb_s cb_q   vdd vss deser_dlatch
Xcc     cb_q  clkd   clkdb cc_s cc_q   vdd vss deser_dlatch
Xcd     cc_q  clkdb  clkd  cd_s cd_q   vdd vss deser_dlatch
Xcfb    cd_q  rst    cfb               vdd vss deser_nor2
Nra     ca_s  rst    vss   vss  nmos_lvt  l=20n nfin=1      $ reset level only
Nrb     cb_s  rstb   vdd   vdd  pmos_lvt  l=20n nfin=1      $ reset level only
Nrc     cc_s  rst    vss   vss  nmos_lvt  l=20n nfin=1      $ reset level only
Nrd     cd_s  rstb   vdd   vdd  pmos_lvt  l=20n nfin=1      $ reset level only

* Half-cycle windows
* g<h> is high during half-cycle h of the word (even h: clkd high in cycle
* h/2), two gate delays after the clock edge. The decode nodes are chosen so
* that g0 closes one gate delay before g1 opens. All windows are held open
* while rst is high so that every storage loop is driven in the operating
* point. Each gate and its inverter are sized for the latches they drive.
Xw0     ca_s  cb_s   rstb  g0          vdd vss deser_oai21 nn=2 np=4   $ ten latches
Xw0b    g0    g0b                      vdd vss deser_inv nf=3
Xw1     cb_q  cc_q   rstb  g1          vdd vss deser_oai21             $ three latches
Xw1b    g1    g1b                      vdd vss deser_inv nf=1
Xw2     cc_s  cd_s   rstb  g2          vdd vss deser_oai21             $ three latches
Xw2b    g2    g2b                      vdd vss deser_inv nf=1
Xw3     cd_q  ca_s   rstb  g3          vdd vss deser_oai21             $ five latches
Xw3b    g3    g3b                      vdd vss deser_inv nf=2
Xw4     ca_q  cb_q   rstb  g4          vdd vss deser_oai21             $ three latches
Xw4b    g4    g4b                      vdd vss deser_inv nf=1
Xw5     cb_s  cc_s   rstb  g5          vdd vss deser_oai21             $ three latches
Xw5b    g5    g5b                      vdd vss deser_inv nf=1
Xw6     cc_q  cd_q   rstb  g6          vdd vss deser_oai21             $ three latches
Xw6b    g6    g6b                      vdd vss deser_inv nf=1
Xw7     cd_s  ca_q   rstb  g7          vdd vss deser_oai21             $ three latches
Xw7b    g7    g7b                      vdd vss deser_inv nf=1

* Edge and error word load, shut while pd is high
Xwe     ca_s  cb_s   pd    rstb  we    vdd vss deser_oai31 nn=2 np=6   $ sixteen latches
Xweb    we    web                      vdd vss deser_inv nf=4

* Word and logic clocks
* clk_logic toggles on the rising edges of clk_word. rst clears the second
* latch only; the first is transparent while clk_word is low and already
* holds what it passes on at the first rising edge, so that edge is never
* racing the release of rst.
Xcw     ca_q  clk_word                 vdd vss deser_inv nf=3    $ logic load of a few fF
Xlm     clk_logic ca_q clk_word lm_s lm_q vdd vss deser_latch
Xls     lm_q  clk_word ca_q  ls_s ls_q vdd vss deser_latch nq=1
Nlrst   ls_s  rst    vss   vss  nmos_lvt  l=20n nfin=2      $ outweighs the rvt keeper of ls_s
Xlo     ls_q  clk_logic                vdd vss deser_inv nf=3    $ two ld inputs and logic

* ------------------------------------------------------------------------------
* Even data and error, sampled at the end of g0, g2, g4 and g6
* ------------------------------------------------------------------------------
* The input gates hold the first latch of every path at 0 while rst is high.
* The reset operating point then no longer depends on the inputs, and the
* solver reaches it from its all-zero start without a latch having to flip.
Xd0i    d0    rst    d0n               vdd vss deser_nor2 nn=3 np=6   $ as strong as an nfin=3 inverter
Xd0a0   d0n   g0     g0b   d0a0s d0a0  vdd vss deser_latch
Xd0a1   d0n   g2     g2b   d0a1s d0a1  vdd vss deser_latch
Xd0a2   d0n   g4     g4b   d0a2s d0a2  vdd vss deser_latch
Xd0a3   d0n   g6     g6b   d0a3s d0a3  vdd vss deser_latch
Xd0b0   d0a0  g3     g3b   d0b0s d0b0  vdd vss deser_latch
Xdat0   d0b0  g0     g0b   dat0s data0 vdd vss deser_latch nq=2   $ 1 fF load on q
Xdat2   d0a1  g0     g0b   data2 dat2q vdd vss deser_latch nq=1
Xdat4   d0a2  g0     g0b   data4 dat4q vdd vss deser_latch nq=1
Xdat6   d0a3  g0     g0b   data6 dat6q vdd vss deser_latch nq=1

Xe0i    e0    rst    e0n               vdd vss deser_nor2 nn=3 np=6   $ as Xd0i
Xe0a0   e0n   g0     g0b   e0a0s e0a0  vdd vss deser_latch
Xe0a1   e0n   g2     g2b   e0a1s e0a1  vdd vss deser_latch
Xe0a2   e0n   g4     g4b   e0a2s e0a2  vdd vss deser_latch
Xe0a3   e0n   g6     g6b   e0a3s e0a3  vdd vss deser_latch
Xe0b0   e0a0  g3     g3b   e0b0s e0b0  vdd vss deser_latch
Xerr0   e0b0  we     web   err0s err0  vdd vss deser_latch nq=2   $ 1 fF load on q
Xerr2   e0a1  we     web   err2  err2q vdd vss deser_latch nq=1
Xerr4   e0a2  we     web   err4  err4q vdd vss deser_latch nq=1
Xerr6   e0a3  we     web   err6  err6q vdd vss deser_latch nq=1

* ------------------------------------------------------------------------------
* Odd data and error, sampled at the end of g1, g3, g5 and g7
* ------------------------------------------------------------------------------
Xd1i    d1    rst    d1n               vdd vss deser_nor2 nn=3 np=6   $ as Xd0i
Xd1a0   d1n   g1     g1b   d1a0s d1a0  vdd vss deser_latch
Xd1a1   d1n   g3     g3b   d1a1s d1a1  vdd vss deser_latch
Xd1a2   d1n   g5     g5b   d1a2s d1a2  vdd vss deser_latch
Xd1a3   d1n   g7     g7b   d1a3s d1a3  vdd vss deser_latch
Xdat1   d1a0  g0     g0b   data1 dat1q vdd vss deser_latch nq=1
Xdat3   d1a1  g0     g0b   data3 dat3q vdd vss deser_latch nq=1
Xdat5   d1a2  g0     g0b   data5 dat5q vdd vss deser_latch nq=1
Xdat7   d1a3  g0     g0b   data7 dat7q vdd vss deser_latch nq=1

Xe1i    e1    rst    e1n               vdd vss deser_nor2 nn=3 np=6   $ as Xd0i
Xe1a0   e1n   g1     g1b   e1a0s e1a0  vdd vss deser_latch
Xe1a1   e1n   g3     g3b   e1a1s e1a1  vdd vss deser_latch
Xe1a2   e1n   g5     g5b   e1a2s e1a2  vdd vss deser_latch
Xe1a3   e1n   g7     g7b   e1a3s e1a3  vdd vss deser_latch
Xerr1   e1a0  we     web   err1  err1q vdd vss deser_latch nq=1
Xerr3   e1a1  we     web   err3  err3q vdd vss deser_latch nq=1
Xerr5   e1a2  we     web   err5  err5q vdd vss deser_latch nq=1
Xerr7   e1a3  we     web   err7  err7q vdd vss deser_latch nq=1

* ------------------------------------------------------------------------------
* Edge samples, retimed to the data clock
* ------------------------------------------------------------------------------
* x0 is caught by a latch that closes on the rising edge of clkd and x1 by one
* that closes on the falling edge, half a UI after their nominal change. The
* window latches behind them close two gate delays later and take the held
* value. Both latches are clocked one inverter late to offset the delay of
* the input gate, which would otherwise put the sampling point 20 ps ahead
* of the middle of the edge eye at ss.
Xkd     clkdb kd                       vdd vss deser_inv nf=2
Xkdb    clkd  kdb                      vdd vss deser_inv nf=2
Xx0i    x0    rst    x0n               vdd vss deser_nor2 nn=4 np=8   $ fast, its delay sets the sampling point early
Xx0m    x0n   kdb    kd    x0ms  x0m   vdd vss deser_latch nq=8   $ writes four latches at once in reset
Xx0a0   x0m   g1     g1b   x0a0s x0a0  vdd vss deser_latch
Xx0a1   x0m   g3     g3b   x0a1s x0a1  vdd vss deser_latch
Xx0a2   x0m   g5     g5b   x0a2s x0a2  vdd vss deser_latch
Xx0a3   x0m   g7     g7b   x0a3s x0a3  vdd vss deser_latch
Xedg0   x0a0  we     web   edg0s edge0 vdd vss deser_latch nq=2   $ 1 fF load on q
Xedg2   x0a1  we     web   edg2s edge2 vdd vss deser_latch nq=2   $ 1 fF load on q
Xedg4   x0a2  we     web   edg4s edge4 vdd vss deser_latch nq=2   $ 1 fF load on q
Xedg6   x0a3  we     web   edg6s edge6 vdd vss deser_latch nq=2   $ 1 fF load on q

* The last x1 of a word is still held by its first latch when the word loads,
* so it goes straight to the output.
Xx1i    x1    rst    x1n               vdd vss deser_nor2 nn=4 np=8   $ as Xx0i
Xx1m    x1n   kd     kdb   x1ms  x1m   vdd vss deser_latch nq=8   $ writes four latches at once in reset
Xx1a0   x1m   g2     g2b   x1a0s x1a0  vdd vss deser_latch
Xx1a1   x1m   g4     g4b   x1a1s x1a1  vdd vss deser_latch
Xx1a2   x1m   g6     g6b   x1a2s x1a2  vdd vss deser_latch
Xedg1   x1a0  we     web   edg1s edge1 vdd vss deser_latch nq=2   $ 1 fF load on q
Xedg3   x1a1  we     web   edg3s edge3 vdd vss deser_latch nq=2   $ 1 fF load on q
Xedg5   x1a2  we     web   edg5s edge5 vdd vss deser_latch nq=2   $ 1 fF load on q
Xedg7   x1m   we     web   edge7 edg7q vdd vss deser_latch nq=1

.ends deser

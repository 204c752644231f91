* ==============================================================================
* ac_response.sp -- CTLE stage and two-stage cascade, boost codes 0 to 7
* ==============================================================================
* Copy k runs both stages at boost code k. Stage 1 is loaded by stage 2, and
* stage 2 by 6 fF per side. Gains are taken from the rx_term pads.

Vdd     vdd    0      {vdd}
Vhi     hi     0      {vdd}
Vlo     lo     0      0

* Differential source, 50 ohm per side, AC-coupled like the channel
Vsp     sp     0      dc 0 ac 0.5
Vsn     sn     0      dc 0 ac 0.5 180

* Boost code 0
Rsp0    sp     ap0    50
Rsn0    sn     an0    50
Cacp0   ap0    rxp0   100n
Cacn0   an0    rxn0   100n
Xterm0  rxp0 rxn0 vct0 vdd 0 rx_term
Xone0   rxp0 rxn0 o1p0 o1n0 lo lo lo lo lo vct0 vdd 0 ctle_stage
Xtwo0   o1p0 o1n0 o2p0 o2n0 lo lo lo lo lo vct0 vdd 0 ctle_stage
Cldp0   o2p0   0      6f
Cldn0   o2n0   0      6f

* Boost code 1
Rsp1    sp     ap1    50
Rsn1    sn     an1    50
Cacp1   ap1    rxp1   100n
Cacn1   an1    rxn1   100n
Xterm1  rxp1 rxn1 vct1 vdd 0 rx_term
Xone1   rxp1 rxn1 o1p1 o1n1 hi lo lo lo lo vct1 vdd 0 ctle_stage
Xtwo1   o1p1 o1n1 o2p1 o2n1 hi lo lo lo lo vct1 vdd 0 ctle_stage
Cldp1   o2p1   0      6f
Cldn1   o2n1   0      6f

* Boost code 2
Rsp2    sp     ap2    50
Rsn2    sn     an2    50
Cacp2   ap2    rxp2   100n
Cacn2   an2    rxn2   100n
Xterm2  rxp2 rxn2 vct2 vdd 0 rx_term
Xone2   rxp2 rxn2 o1p2 o1n2 lo hi lo lo lo vct2 vdd 0 ctle_stage
Xtwo2   o1p2 o1n2 o2p2 o2n2 lo hi lo lo lo vct2 vdd 0 ctle_stage
Cldp2   o2p2   0      6f
Cldn2   o2n2   0      6f

* Boost code 3
Rsp3    sp     ap3    50
Rsn3    sn     an3    50
Cacp3   ap3    rxp3   100n
Cacn3   an3    rxn3   100n
Xterm3  rxp3 rxn3 vct3 vdd 0 rx_term
Xone3   rxp3 rxn3 o1p3 o1n3 hi hi lo lo lo vct3 vdd 0 ctle_stage
Xtwo3   o1p3 o1n3 o2p3 o2n3 hi hi lo lo lo vct3 vdd 0 ctle_stage
Cldp3   o2p3   0      6f
Cldn3   o2n3   0      6f

* Boost code 4
Rsp4    sp     ap4    50
Rsn4    sn     an4    50
Cacp4   ap4    rxp4   100n
Cacn4   an4    rxn4   100n
Xterm4  rxp4 rxn4 vct4 vdd 0 rx_term
Xone4   rxp4 rxn4 o1p4 o1n4 lo lo hi lo lo vct4 vdd 0 ctle_stage
Xtwo4   o1p4 o1n4 o2p4 o2n4 lo lo hi lo lo vct4 vdd 0 ctle_stage
Cldp4   o2p4   0      6f
Cldn4   o2n4   0      6f

* Boost code 5
Rsp5    sp     ap5    50
Rsn5    sn     an5    50
Cacp5   ap5    rxp5   100n
Cacn5   an5    rxn5   100n
Xterm5  rxp5 rxn5 vct5 vdd 0 rx_term
Xone5   rxp5 rxn5 o1p5 o1n5 hi lo hi lo lo vct5 vdd 0 ctle_stage
Xtwo5   o1p5 o1n5 o2p5 o2n5 hi lo hi lo lo vct5 vdd 0 ctle_stage
Cldp5   o2p5   0      6f
Cldn5   o2n5   0      6f

* Boost code 6
Rsp6    sp     ap6    50
Rsn6    sn     an6    50
Cacp6   ap6    rxp6   100n
Cacn6   an6    rxn6   100n
Xterm6  rxp6 rxn6 vct6 vdd 0 rx_term
Xone6   rxp6 rxn6 o1p6 o1n6 lo hi hi lo lo vct6 vdd 0 ctle_stage
Xtwo6   o1p6 o1n6 o2p6 o2n6 lo hi hi lo lo vct6 vdd 0 ctle_stage
Cldp6   o2p6   0      6f
Cldn6   o2n6   0      6f

* Boost code 7
Rsp7    sp     ap7    50
Rsn7    sn     an7    50
Cacp7   ap7    rxp7   100n
Cacn7   an7    rxn7   100n
Xterm7  rxp7 rxn7 vct7 vdd 0 rx_term
Xone7   rxp7 rxn7 o1p7 o1n7 hi hi hi lo lo vct7 vdd 0 ctle_stage
Xtwo7   o1p7 o1n7 o2p7 o2n7 hi hi hi lo lo vct7 vdd 0 ctle_stage
Cldp7   o2p7   0      6f
Cldn7   o2n7   0      6f

.control
op
let cm_out1 = v(o1p7)
let cm_out2 = v(o2p7)
let cm_vct  = v(vct7)
print cm_out1 cm_out2 cm_vct

ac dec 40 10meg 300g
let h1_0 = (v(o1p0)-v(o1n0))/(v(rxp0)-v(rxn0))
let h1_1 = (v(o1p1)-v(o1n1))/(v(rxp1)-v(rxn1))
let h1_2 = (v(o1p2)-v(o1n2))/(v(rxp2)-v(rxn2))
let h1_3 = (v(o1p3)-v(o1n3))/(v(rxp3)-v(rxn3))
let h1_4 = (v(o1p4)-v(o1n4))/(v(rxp4)-v(rxn4))
let h1_5 = (v(o1p5)-v(o1n5))/(v(rxp5)-v(rxn5))
let h1_6 = (v(o1p6)-v(o1n6))/(v(rxp6)-v(rxn6))
let h1_7 = (v(o1p7)-v(o1n7))/(v(rxp7)-v(rxn7))
let h2_0 = (v(o2p0)-v(o2n0))/(v(rxp0)-v(rxn0))
let h2_1 = (v(o2p1)-v(o2n1))/(v(rxp1)-v(rxn1))
let h2_2 = (v(o2p2)-v(o2n2))/(v(rxp2)-v(rxn2))
let h2_3 = (v(o2p3)-v(o2n3))/(v(rxp3)-v(rxn3))
let h2_4 = (v(o2p4)-v(o2n4))/(v(rxp4)-v(rxn4))
let h2_5 = (v(o2p5)-v(o2n5))/(v(rxp5)-v(rxn5))
let h2_6 = (v(o2p6)-v(o2n6))/(v(rxp6)-v(rxn6))
let h2_7 = (v(o2p7)-v(o2n7))/(v(rxp7)-v(rxn7))
write ac_response.raw h1_0 h2_0 h1_1 h2_1 h1_2 h2_2 h1_3 h2_3 h1_4 h2_4 h1_5 h2_5 h1_6 h2_6 h1_7 h2_7
rusage time
.endc

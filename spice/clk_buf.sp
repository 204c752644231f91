* ==============================================================================
* clk_buf.sp -- complementary clock buffer for slicers and deserialiser
* ==============================================================================

.subckt clk_buf inp inn sp sn dp dn vdd vss

* ------------------------------------------------------------------------------
* Input stage with cross-coupled alignment
* ------------------------------------------------------------------------------
Nipn    pre_p   inp     vss     vss nmos_lvt l=20n nfin=3   $ drives two 6-fin output stages
Nipp    pre_p   inp     vdd     vdd pmos_lvt l=20n nfin=3   $ drives two 6-fin output stages
Ninn    pre_n   inn     vss     vss nmos_lvt l=20n nfin=3   $ drives two 6-fin output stages
Ninp    pre_n   inn     vdd     vdd pmos_lvt l=20n nfin=3   $ drives two 6-fin output stages

* Weak pair, a third of the input stage: pulls the two crossings together
* without slowing the edges.
Nxan    pre_n   pre_p   vss     vss nmos_lvt l=20n nfin=1   $ weak cross-couple
Nxap    pre_n   pre_p   vdd     vdd pmos_lvt l=20n nfin=1   $ weak cross-couple
Nxbn    pre_p   pre_n   vss     vss nmos_lvt l=20n nfin=1   $ weak cross-couple
Nxbp    pre_p   pre_n   vdd     vdd pmos_lvt l=20n nfin=1   $ weak cross-couple

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
Nspn    sp      pre_p   vss     vss nmos_lvt l=20n nfin=6   $ two slicer clock pins, 18 ps at ss
Nspp    sp      pre_p   vdd     vdd pmos_lvt l=20n nfin=6   $ two slicer clock pins, 18 ps at ss
Nsnn    sn      pre_n   vss     vss nmos_lvt l=20n nfin=6   $ two slicer clock pins, 18 ps at ss
Nsnp    sn      pre_n   vdd     vdd pmos_lvt l=20n nfin=6   $ two slicer clock pins, 18 ps at ss
Ndpn    dp      pre_p   vss     vss nmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock
Ndpp    dp      pre_p   vdd     vdd pmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock
Ndnn    dn      pre_n   vss     vss nmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock
Ndnp    dn      pre_n   vdd     vdd pmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock

* ------------------------------------------------------------------------------
* Wire capacitance of internal nets
* ------------------------------------------------------------------------------
Cw_pre_p    pre_p    vss {cwire*cscale}
Cw_pre_n    pre_n    vss {cwire*cscale}

.ends clk_buf

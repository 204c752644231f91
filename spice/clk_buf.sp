* ==============================================================================
* clk_buf.sp -- clock buffer, gated slicer pair and deserialiser pair
* ==============================================================================

.subckt clk_buf inp inn sp sn dp dn en vdd vss

* ------------------------------------------------------------------------------
* Slicer pair, stopped low while en is low
* ------------------------------------------------------------------------------
* No cross-couple here: sp follows inp and sn follows inn through identical
* gates, so their rising edges stay as far apart as the interpolator's.
Nglpn   gl_p    inp     gs_p    vss nmos_lvt l=20n nfin=6   $ series pair, as fast as a 3-fin inverter
Nglpe   gs_p    en      vss     vss nmos_lvt l=20n nfin=6   $ static, at the rail
Nglpp   gl_p    inp     vdd     vdd pmos_lvt l=20n nfin=2   $ drives one 6-fin output stage
Nglpk   gl_p    en      vdd     vdd pmos_lvt l=20n nfin=1   $ holds gl_p high while en is low
Nglnn   gl_n    inn     gs_n    vss nmos_lvt l=20n nfin=6   $ as Nglpn
Nglne   gs_n    en      vss     vss nmos_lvt l=20n nfin=6   $ as Nglpe
Nglnp   gl_n    inn     vdd     vdd pmos_lvt l=20n nfin=2   $ as Nglpp
Nglnk   gl_n    en      vdd     vdd pmos_lvt l=20n nfin=1   $ as Nglpk

Nspn    sp      gl_p    vss     vss nmos_lvt l=20n nfin=6   $ two slicer clock pins, 18 ps at ss
Nspp    sp      gl_p    vdd     vdd pmos_lvt l=20n nfin=6   $ two slicer clock pins, 18 ps at ss
Nsnn    sn      gl_n    vss     vss nmos_lvt l=20n nfin=6   $ as Nspn
Nsnp    sn      gl_n    vdd     vdd pmos_lvt l=20n nfin=6   $ as Nspp

* ------------------------------------------------------------------------------
* Deserialiser pair with cross-coupled alignment
* ------------------------------------------------------------------------------
Nipn    pre_p   inp     vss     vss nmos_lvt l=20n nfin=3   $ drives one 6-fin output stage
Nipp    pre_p   inp     vdd     vdd pmos_lvt l=20n nfin=3   $ drives one 6-fin output stage
Ninn    pre_n   inn     vss     vss nmos_lvt l=20n nfin=3   $ as Nipn
Ninp    pre_n   inn     vdd     vdd pmos_lvt l=20n nfin=3   $ as Nipp

* inp and inn are not complementary, each carries the duty cycle of its own
* mixer. The cross-couple, as strong as the input stage, pulls the crossings
* of pre_p and pre_n together and keeps the time with both deserialiser
* clocks low near 3 ps at ss, as with the single-mixer interpolator. A 1-fin
* cross-couple left 5.4 ps.
Nxan    pre_n   pre_p   vss     vss nmos_lvt l=20n nfin=3   $ equal to the input stage
Nxap    pre_n   pre_p   vdd     vdd pmos_lvt l=20n nfin=3   $ equal to the input stage
Nxbn    pre_p   pre_n   vss     vss nmos_lvt l=20n nfin=3   $ equal to the input stage
Nxbp    pre_p   pre_n   vdd     vdd pmos_lvt l=20n nfin=3   $ equal to the input stage

Ndpn    dp      pre_p   vss     vss nmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock
Ndpp    dp      pre_p   vdd     vdd pmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock
Ndnn    dn      pre_n   vss     vss nmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock
Ndnp    dn      pre_n   vdd     vdd pmos_lvt l=20n nfin=6   $ 6 fF deserialiser clock

* ------------------------------------------------------------------------------
* Wire capacitance of internal nets
* ------------------------------------------------------------------------------
Cw_gl_p     gl_p     vss {cwire*cscale}
Cw_gs_p     gs_p     vss {cwire*cscale}
Cw_gl_n     gl_n     vss {cwire*cscale}
Cw_gs_n     gs_n     vss {cwire*cscale}
Cw_pre_p    pre_p    vss {cwire*cscale}
Cw_pre_n    pre_n    vss {cwire*cscale}

.ends clk_buf

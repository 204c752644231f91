* ==============================================================================
* strongarm.sp -- behavioural stand-in: clocked comparator with trim
* ==============================================================================
* Decides on clk rising, holds through reset; threshold 2 mV per trim step.
.subckt strongarm inp inn clk fbp fbn q qb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_nxp=0 dvt_nxn=0 dvt_pxp=0 dvt_pxn=0
bthr thr vss v = 0.002 * (1 - 2 * (v(trim7) > v(vdd)/2)) * ((v(trim0) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + 4*(v(trim2) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2) + 32*(v(trim5) > v(vdd)/2) + 64*(v(trim6) > v(vdd)/2))
bcmp cmp vss v = (v(inp) - v(inn) - v(thr) > 0) ? 1 : 0
aadc [cmp clk] [dcmp dclk] sa_adc
aff dcmp dclk zero zero dq dqb sa_ff
azero zero sa_zero
adac [dq dqb dq dqb] [fbp fbn q qb] sa_dac
.model sa_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model sa_ff d_dff(clk_delay=30p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model sa_zero d_pulldown(load=0)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.ends strongarm

* ==============================================================================
* clk_buf.sp -- behavioural stand-in: clock buffer with 10 ps delay
* ==============================================================================
.subckt clk_buf inp inn sp sn dp dn en vdd vss
bp p vss v = v(vdd) * 0.5 * (1 + tanh(40 * (v(inp) - v(inn))))
bn n vss v = v(vdd) * 0.5 * (1 - tanh(40 * (v(inp) - v(inn))))
* slicer pair held low while en is low
bgp pg vss v = v(p) * 0.5 * (1 + tanh(40 * (v(en) - v(vdd) / 2)))
bgn ng vss v = v(n) * 0.5 * (1 + tanh(40 * (v(en) - v(vdd) / 2)))
rsp pg sp 1k
csp sp vss 6f
rsn ng sn 1k
csn sn vss 6f
rdp p dp 1k
cdp dp vss 6f
rdn n dn 1k
cdn dn vss 6f
.ends clk_buf

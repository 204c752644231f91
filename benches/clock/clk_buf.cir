* ==============================================================================
* clk_buf.cir -- clock buffer alone, ideal complementary 6 GHz input
* ==============================================================================
* Deck body: clock_bench.py puts the title, corner header and block
* subcircuits in front and fills the @...@ fields.

vbuf    vdd_buf 0 {vdd}
@DRIVE@

xbuf    inp inn sp sn dp dn vdd_buf 0 clk_buf

csp     sp      0 {5e-15*cscale}
csn     sn      0 {5e-15*cscale}
cdp     dp      0 {6e-15*cscale}
cdn     dn      0 {6e-15*cscale}

.tran 1p @STOP@
.control
run
write clk_buf.raw v(inp) v(inn) v(sp) v(sn) v(dp) v(dn) i(vbuf)
.endc

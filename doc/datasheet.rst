=================================================
Rajolo 12 Gb/s NRZ receiver slice: datasheet (stub)
=================================================

This datasheet is a stub. It holds the ports and the operating conditions;
the measured tables are filled in as the logic, the model and the corner
runs land.

1. Operating conditions
=======================

The slice is a pre-layout design on the ASAP7 predictive FinFET kit. The
corners below are the ones every figure is judged at.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C spread
   * - tt
     - typical
     - 0.700
     - 25
     - 1.00
   * - ss
     - slow
     - 0.665
     - 100
     - 1.15
   * - ff
     - fast
     - 0.735
     - 0
     - 0.85

2. Blocks and ports
===================

The leaf blocks are hand-written SPICE subcircuits under ``spice/``. Every
block also has ``vdd`` and ``vss``. Codes are static CMOS levels.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - rx_term
     - rxp rxn vct
     - 2 x 50 ohm to a centre tap at 0.714 vdd (12 k / 30 k and 2 pF),
       150 fF pad and ESD per side
   * - ctle_stage
     - inp inn outp outn boost[2:0] cal pd vct
     - source-degenerated pair, switched degeneration capacitors; ``cal``
       opens series gates and ties the pair's gates to ``vct``
   * - dfe_summer
     - inp inn tapp tapn outp outn tap[4:0] pd
     - main pair and current-steered tap pair on shared loads
   * - strongarm
     - inp inn clk fbp fbn q qb trim[7:0]
     - StrongARM latch, single-stage symmetric feedback latch (fbp, fbn),
       buffered copy (q, qb), sign-magnitude trim
   * - phase_interp
     - ci cib cq cqb code[6:0] ld outp outn pd
     - code captured while ``ld`` is low, retimed on AND(X, Y), zig-zag
       quadrant map, segmented thermometer mixer
   * - clk_buf
     - inp inn sp sn dp dn
     - complementary buffers to the slicers (sp, sn) and the deserialiser
       (dp, dn)
   * - deser
     - d0 d1 e0 e1 x0 x1 clkd clkdb clkx clkxb data[7:0] edge[7:0]
       err[7:0] clk_word clk_logic rst pd
     - six 1:4 demultiplexers, divide by 4 and by 2; words change on the
       falling edge of ``clk_word``

3. Timing of the codes
======================

The logic launches interpolator codes on the rising edge of ``clk_logic``.
Each interpolator captures the whole code while ``ld`` (``clk_logic``) is
low and retimes it at 6 GHz, so the logic's code outputs must settle within
half a ``clk_logic`` period (667 ps) of its rising edge.

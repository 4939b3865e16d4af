* fortiq_analog: the analog top of Fortiq (a parent: instances of the leaf cells only; it
* includes nothing, since a deck includes the leaf cells and then this file).
* Fortiq architecture, Block diagram. The logic (fortiq_ctrl) drives the codes and enables; a deck
* without the logic ties them to rails.
*
*   refin      200 MHz reference, from a 50 ohm source, into ref_buf
*   bias_en osc_en pre fll_en ss_en   enables (CMOS); cmp_inv chops the phase comparator
*   band0..2   coarse band; ti0..3 and tq0..3 the I and Q buffers' trim codes (I is held at a
*              fixed code by the logic, 13 in the benches, so both buffers carry a trim load)
*   ip in qp qn  quadrature outputs (each loaded by the lanes' 100 fF a side outside this cell)
*   clk        100 MHz logic clock (ref / 2 on its falling edge); ckcnt the oscillator / 64
*   rail_hi rail_lo pe   flags to the logic; vctl is brought out for benches and test only
*
* The sampler holds on ref's rising edge (clk = refb, clkb = ref); its dummy, the same cell with
* the clocks exchanged, keeps d4's load constant between track and hold (design-review R5).
* The sampler's pump is enabled while the sampler holds and ss_en is high: en = ref AND ss_en.
.subckt fortiq_analog refin bias_en osc_en pre fll_en ss_en band0 band1 band2
+ ti0 ti1 ti2 ti3 tq0 tq1 tq2 tq3 cmp_inv ip in qp qn clk ckcnt rail_hi rail_lo pe vctl vdd vss
xbias bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd vss bias_gen
xrbuf refin ref refb vdd vss ref_buf
xrdiv ref clk vdd vss ref_div2
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss dvco
xsmp d4p d4n refb ref hp hn vdd vss ss_sampler
xsmd d4p d4n ref refb dmp dmn vdd vss ss_sampler
xssen ssq ref ss_en vdd vss sg13g2_and2_1
xpump hp hn ssq ib_ss vctl vdd vss ss_pump
xlf vctl vref pre ib_lf rail_hi rail_lo vdd vss loop_filter
xdiv2 d4p d4n ib_div c2p c2n vdd vss div2_cml
xc2c c2p c2n ib_c2c ckd vdd vss cml2cmos
xtspc ckd osc_en div32 ckcnt vdd vss div_tspc
xpfd ref div32 up dn vdd vss pfd_dz
xfll up dn fll_en ib_fll vctl vdd vss fll_pump
xqi g1p g1n ib_qi ti0 ti1 ti2 ti3 ip in vdd vss quad_buf
xqq g3p g3n ib_qq tq0 tq1 tq2 tq3 qp qn vdd vss quad_buf
xcmp ip in qp qn cmp_inv clk ib_cmp pe vdd vss phase_cmp
.ends fortiq_analog

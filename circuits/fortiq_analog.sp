* the pump runs while the sampler holds and ss_en is high
.subckt fortiq_analog refin bias_en osc_en pre fll_en ss_en band0 band1 band2
+ ti0 ti1 ti2 ti3 tq0 tq1 tq2 tq3 cmp_inv dac0 dac1 dac2 dac3 dac4 ip in qp qn clk ckcnt rail_hi rail_lo inner_hi inner_lo slip pe vctl vdd vss
xbias bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd vss bias_gen
xrbuf refin ref refb vdd vss ref_buf
xrdiv ref clk vdd vss ref_div2
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss dvco
xsmp d4p d4n refb ref hp hn vdd vss ss_sampler
xsmd d4p d4n ref refb dmp dmn vdd vss ss_sampler
xssen ssq ref ss_en vdd vss sg13g2_and2_1
xpump hp hn ssq ib_ss vctl vdd vss ss_pump
xlf vctl vref pre ib_lf rail_hi rail_lo inner_hi inner_lo vdd vss loop_filter
xdiv2 d4p d4n ib_div c2p c2n vdd vss div2_cml
xc2c c2p c2n ib_c2c ckd vdd vss cml2cmos
xtspc ckd osc_en div32 ckcnt vdd vss div_tspc
xpfd ref div32 up dn slip vdd vss pfd_dz
xfll up dn fll_en ib_fll vctl vdd vss fll_pump
xqi g1p g1n ib_qi vdd ti0 ti1 ti2 ti3 ip in vdd vss quad_buf
xqq g3p g3n ib_qq vss tq0 tq1 tq2 tq3 qp qn vdd vss quad_buf
xcmp ip in qp qn cmp_inv clk ib_cmp dac0 dac1 dac2 dac3 dac4 pe vdd vss phase_cmp
.ends fortiq_analog

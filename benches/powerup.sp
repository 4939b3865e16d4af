* powerup: the always-on reference path from a dead supply (design-review R6)
* each cell on its own copy of the ramp, so their supply currents read apart

.include corner.inc
.include circuits/bias_gen.sp
.include circuits/ref_buf.sp
.include circuits/ref_div2.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: one ramp, four copies (loads, bias_gen, ref_buf, ref_div2)
vvdd vdd 0 dc 0 pwl(0 0 1u {vdd})
vdb vdb 0 dc 0 pwl(0 0 1u {vdd})
vdr vdr 0 dc 0 pwl(0 0 1u {vdd})
vdc vdc 0 dc 0 pwl(0 0 1u {vdd})
* reference from t = 0 through 50 ohm
vsin sgen 0 dc 0 sin(0 0.4 200meg)
rsin sgen refin 50
* bias_en low in reset: the logic's output through 1 kohm
ven enx 0 0
ren enx en 1k

xbias en o1 o2 o3 o4 o5 o6 o7 o8 o9 vref vdb 0 bias_gen
xref refin ref refb vdr 0 ref_buf
xdiv ref clk vdc 0 ref_div2

* loads
xl1 o1 o1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl2 o2 o2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl3 o3 o3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl4 o4 o4 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl5 o5 o5 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl6 o6 o6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl7 o7 o7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl8 o8 o8 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl9 o9 o9 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xpfd pq pqn ref 0 vdd vdd 0 sg13g2_dfrbp_1
xsa1 sl1 ref vdd 0 sg13g2_inv_4
xsa2 sl2 ref vdd 0 sg13g2_inv_4
xsb1 sl3 refb vdd 0 sg13g2_inv_4
xsb2 sl4 refb vdd 0 sg13g2_inv_4
xck ckl clk vdd 0 sg13g2_buf_4
cwr ref 0 20f
cwrb refb 0 20f
cwc clk 0 20f

.options method=trap
.control
set num_threads=1
option seed=1
tran 10p 1.5u 0 25p
let hi = v(clk) - 0.8*v(vdd)
let lo = v(clk) - 0.2*v(vdd)
meas tran t_hi when hi=0 rise=1
meas tran t_lo when lo=0 fall=1 td=$&t_hi
meas tran t_hi2 when hi=0 rise=1 td=1u
meas tran t_lo2 when lo=0 fall=1 td=$&t_hi2
meas tran vdd_at_toggle find v(vdd) at=$&t_lo
meas tran t_core_on when v(xbias.nb)=0.4 rise=1
meas tran t_c1 when v(clk)=0.6 rise=2 td=1.2u
meas tran t_c2 when v(clk)=0.6 rise=3 td=1.2u
meas tran vref_end find v(vref) at=1.5u
meas tran i_bias avg i(vdb) from=1.2u to=1.5u
meas tran i_ref avg i(vdr) from=1.2u to=1.5u
meas tran i_div avg i(vdc) from=1.2u to=1.5u
let t_clk_toggle_us = t_lo*1e6
let t_after_ramp_us = (t_lo2 - 1e-6)*1e6
let clk_period_ns = (t_c2 - t_c1)*1e9
let t_core_on_us = t_core_on*1e6
let idd_bias_ua = -i_bias*1e6
let idd_ref_buf_ua = -i_ref*1e6
let idd_ref_div2_ua = -i_div*1e6
print t_clk_toggle_us vdd_at_toggle t_after_ramp_us clk_period_ns t_core_on_us vref_end
print idd_bias_ua idd_ref_buf_ua idd_ref_div2_ua
.endc
.end

* loop_filter_unit: the four window thresholds on c1, the ladder's taps and R
* the comparators have no hysteresis, so rising and falling trips should agree

.include corner.inc
.include circuits/loop_filter.sp

vdd vdd 0 {vdd}
vh half 0 {vdd/2}
vf vctl 0 0.6
vref vref 0 {vdd/2}
vpre pre 0 0
iib vdd ib 50u
Xf vctl vref pre ib rail_hi rail_lo inner_hi inner_lo vdd 0 loop_filter
vr1 r1 0 1
XRchk r1 0 0 rppd w=2u l=36.7u

.control
set num_threads=1
op
let r_ohm = -1/i(vr1)
let tap_hi = v(xf.vth_hi)
let tap_ih = v(xf.vth_ih)
let tap_il = v(xf.vth_il)
let tap_lo = v(xf.vth_lo)
let idd_ua = -i(vdd)*1e6
print r_ohm tap_hi tap_ih tap_il tap_lo idd_ua
dc vf 0 1.26 0.001
meas dc rail_hi_v when v(rail_hi)=v(half) rise=1
meas dc inner_hi_v when v(inner_hi)=v(half) rise=1
meas dc inner_lo_v when v(inner_lo)=v(half) fall=1
meas dc rail_lo_v when v(rail_lo)=v(half) fall=1
dc vf 1.26 0 -0.001
meas dc rail_hi_down_v when v(rail_hi)=v(half) fall=1
meas dc inner_hi_down_v when v(inner_hi)=v(half) fall=1
meas dc inner_lo_down_v when v(inner_lo)=v(half) rise=1
meas dc rail_lo_down_v when v(rail_lo)=v(half) rise=1
quit
.endc
.end

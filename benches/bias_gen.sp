* bias_gen unit bench: output currents, vref, supply current, enable, start-up from 0 V
* the supply sweep starts each point from the last: a zero-current state would persist

.include corner.inc
.include circuits/bias_gen.sp

vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enx 0 dc {vdd} pwl(0 0 1.5u 0 1.5001u {vdd})
ren enx en 1k
xb en o1 o2 o3 o4 o5 o6 o7 o8 o9 vref vdd 0 bias_gen
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0
vm4 o4 d4 0
vm5 o5 d5 0
vm6 o6 d6 0
vm7 o7 d7 0
vm8 o8 d8 0
vm9 o9 d9 0
* load diodes: the receiving blocks' NMOS diodes (w=2u l=0.5u, one finger)
xl1 d1 d1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl2 d2 d2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl3 d3 d3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl4 d4 d4 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl5 d5 d5 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl6 d6 d6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl7 d7 d7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl8 d8 d8 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl9 d9 d9 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u

.control
set num_threads=1
option seed=1
* (1) enabled
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
echo "op enabled:"
print i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8)
let imin = vecmin(i(vm1))
let ib_mean = (i(vm1)+i(vm2)+i(vm3)+i(vm4)+i(vm5)+i(vm6)+i(vm7)+i(vm8))/8
let ib_spread = (vecmax(i(vm1)) - vecmin(i(vm8)))
print ib_mean v(vref) v(xb.nb) v(xb.pb) v(xb.ns) v(xb.su)
let idd_en = -i(vvdd)
print idd_en
* (2) disabled
alter ven dc = 0
op
echo "op disabled:"
let idd_dis = -i(vvdd)
print i(vm1) idd_dis v(xb.nb) v(vref)
alter ven dc = $vddv
* (3) quasi-static supply sweep from 0 V
dc vvdd 0 $vddv 0.01
let nb_end = v(xb.nb)[length(v(xb.nb))-1]
let io_end = i(vm1)[length(i(vm1))-1]
echo "dc sweep 0 -> vdd, at the top:"
print nb_end io_end
* (4) transient start-up: 1 us ramp, enable at 1.5 us
tran 1n 2.5u
meas tran t_core_on when v(xb.nb)=0.4 rise=1
meas tran ib_osc_2u4 find i(vm1) at=2.4u
meas tran vref_2u4 find v(vref) at=2.4u
meas tran ib_osc_1u4 find i(vm1) at=1.4u
.endc
.end

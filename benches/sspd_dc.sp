* sspd_dc: static checks of ss_pump and loop_filter at one corner (corner.inc from sspd_run.sh's
* block, written by sspd_dc.sh). Pump: held pair at 0.3 V common mode, dV swept with en high, vctl
* held: Gm at dV = 0, output current against vctl at dV = 0 (DC range). Filter: vctl swept slowly
* at DC (c1 follows through R): the window comparator's trip points; R measured alone.
.include corner.inc
.include ss_pump.sp
.include loop_filter.sp
Vdd vdd 0 {vdd}
Vcm cm 0 0.3
Vdp inp cm 0
Rinn inn cm 1
Ven en 0 {vdd}
Iib vdd ib 50u
Vo vctl 0 {vdd/2}
Xp inp inn en ib vctl vdd 0 ss_pump
Iib2 vdd ib2 50u
Vf vf 0 0.6
Vref vref 0 {vdd/2}
Vpre pre 0 0
Xf vf vref pre ib2 rh rl ih il vdd 0 loop_filter
Vr1 r1 0 1
XRchk r1 0 0 rppd w=2u l=36.7u
.control
set num_threads=1
op
let r_ohm = -1/i(Vr1)
print r_ohm
dc Vdp -0.4 0.4 0.005
let iout=i(Vo)    ; + into Vo from vctl = what the pump puts into vctl
let gm=deriv(iout)
meas dc i0_ua find iout at=0
meas dc gm0_us find gm at=0
dc Vo 0 1.26 0.01 Vdp 0 0 1
let io=i(Vo)
meas dc iq_0p3 find io at=0.3
meas dc iq_0p6 find io at=0.6
meas dc iq_0p9 find io at=0.9
dc Vf 0 1.26 0.001
meas dc trip_hi when v(rh)=0.6 cross=1
meas dc trip_lo when v(rl)=0.6 cross=1
.endc
.end

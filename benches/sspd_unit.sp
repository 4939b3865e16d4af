* sspd_unit: ss_sampler and its dummy on a driven d4, ss_pump into a held vctl, one sampling phase
* 32 d4 periods a reference period, so every edge samples at the same phase
.include corner.inc
.include ss_sampler.sp
.include ss_pump.sp
.include loop_filter.sp
.param theta=0 amp=0.25 fvco=6.4G tref=5n tedge=100p
* ref's rising 50% points at 1 + 5k ns; sine phase there is 360*6.4*1 = 2304 = 144 deg (mod 360)
.param phi={theta-144}

Vdd vdd 0 {vdd}
* d4 drive through 25 ohm, ammeters into the sampler pair (main + dummy)
Vsp sp 0 SIN({vdd} {amp} {fvco} 0 0 {phi})
Vsn sn 0 SIN({vdd} {-amp} {fvco} 0 0 {phi})
Rsp sp d4p 25
Rsn sn d4n 25
Vip d4p d4pi 0
Vin d4n d4ni 0
* reference: 100 ohm source, 100 ps edges
Vr rs 0 PULSE(0 {vdd} {1n-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Vrb rbs 0 PULSE({vdd} 0 {1n-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Rr rs ref 100
Rrb rbs refb 100
* main sampler (tracks while ref low, holds on ref's rising edge) and dummy (clocks exchanged)
Xs d4pi d4ni refb ref hp hn vdd 0 ss_sampler
Xd d4pi d4ni ref refb dp dn vdd 0 ss_sampler
* pump, enabled while held; vctl held at 0.6 V through an ammeter
Iib vdd ib 50u
Xp hp hn ref ib vctl vdd 0 ss_pump
Vctl vc 0 {vdd/2}
Vim vc vctl 0
* loop filter as the pump's load (precharge off)
Iib2 vdd ibf 50u
Vref vref 0 {vdd/2}
Xf vctl vref 0 ibf rh rl ih il vdd 0 loop_filter

.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 11.2n 0 3p
wrdata RUN/out.txt i(Vim) i(Vip) i(Vin) v(hp) v(hn) v(d4p) v(d4n) v(ref) v(xs.gp) v(xs.ap)
wrdata RUN/stress.txt STRESS_NODES
.endc
.end

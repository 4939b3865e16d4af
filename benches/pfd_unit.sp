* pfd_unit: pfd_dz's reset width and dead zone, loaded by fll_pump
* div's period is 50 ps short of ref's, so the lead steps from +1 ns to -1 ns in 41 comparisons

.include corner.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/pfd_dz.sp
.include circuits/fll_pump.sp

vdd vdd 0 {vdd}
vdp vdp 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
rref refs ref 100
vdiv divs 0 pulse(0 {vdd} 2n 40p 40p 2.435n 4.95n)
rdiv divs div 100
Xpfd ref div up dn slip vdp 0 pfd_dz
* load: the pump, on
ven en 0 {vdd}
iib vdd ib 50u
rib vdd ib 1meg
vvc vcs 0 {vdd/2}
rvc vcs vctl 10
Xpump up dn en ib vctl vdd 0 fll_pump

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option seed=1
tran 1p 206n 0 5p
wrdata pfd_unit.dat v(ref) v(div) v(up) v(dn) v(slip) v(xpfd.qu) v(xpfd.qd) v(xpfd.rstb)
meas tran i_pfd avg i(vdp) from=1n to=205n
let idd_pfd_ua = -i_pfd*1e6
print idd_pfd_ua
quit
.endc
.end

* pfd_unit: pfd_dz's reset width and dead zone, loaded by fll_pump.
*
* Corner from corner.inc in the run folder (benches/corner.sh); run at typ, slow and fast by
*   benches/run_corners.sh pfd_unit typ slow fast
* and reduce with python3 benches/pfd_measure.py RUN_FOLDER VDD.
* ref: 200 MHz CMOS pulse through 100 ohm (ref_buf's output), 40 ps edges. div: the same with a
* period 50 ps shorter, starting 1 ns after ref: the lead of ref over div steps from +1 ns
* (up) through zero to -1 ns (dn) in 41 comparisons, 50 ps apart.
* Load: fll_pump with en high, 50 uA into ib, vctl held at vdd/2 by a source through 10 ohm.
* Figures (from the reduction): reset width (the lagging flip-flop's pulse), dead zone (lead at
* which up or dn first crosses vdd/2, from a line fitted to width against lead), the highest
* level up or dn reaches inside the dead zone, supply current of pfd_dz.
* trap, max step 5 ps.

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

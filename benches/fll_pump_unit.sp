* fll_pump_unit: the FLL pump's currents into vctl (held by a source) at vctl 0.3 .. 0.9 V:
* up alone, dn alone, en low with up or dn high (off-state leakage). DC operating points.
* Corner lines are edited by benches/run_helper.sh; this file holds the typical corner.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param uon=1 don=0 enon=1
.include ../circuits/fll_pump.sp
vdd vdd 0 {vdd}
vup up 0 {vdd*uon}
vdn dn 0 {vdd*don}
ven en 0 {vdd*enon}
ib vdd ib 50u
rib vdd ib 1meg
vc vctl 0 0.6
Xcp up dn en ib vctl vdd 0 fll_pump
.control
set num_threads=1
* current into vctl is -i(vc); rows: vctl 0.3, 0.6, 0.9 V
echo "case up"
dc vc 0.3 0.9 0.3
print -i(vc)
echo "case dn"
alterparam uon=0
alterparam don=1
reset
dc vc 0.3 0.9 0.3
print -i(vc)
echo "case off_dn"
alterparam enon=0
reset
dc vc 0.3 0.9 0.3
print -i(vc)
echo "case off_up"
alterparam uon=1
alterparam don=0
reset
dc vc 0.3 0.9 0.3
print -i(vc)
echo "case off_idle"
alterparam uon=0
reset
dc vc 0.3 0.9 0.3
print -i(vc)
echo "case supply_idle_on"
alterparam enon=1
reset
op
print -i(vdd)
quit
.endc
.end

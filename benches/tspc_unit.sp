* tspc_unit: div_tspc alone from a 3.2 GHz CMOS source (50 ohm, 30 ps edges), loaded by pfd_dz and a kit flip-flop; typical
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/div_tspc.sp
.include ../circuits/pfd_dz.sp
vdd vdd 0 1.2
vd3 vd3 0 1.2
vc cs 0 pulse(0 1.2 0 30p 30p 126.25p 312.5p)
rc cs ck 50
Xt ck vd3 div32 ckcnt vd3 0 div_tspc
vref refs 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)
rref refs ref 100
Xpfd ref div32 up dn slip vdd 0 pfd_dz
Xcnt cq ckcnt vdd vdd vdd 0 sg13g2_dfrbpq_1
.control
set num_threads=1
tran 1p 32n 0 3p
meas tran p32 trig v(div32) val=0.6 rise=2 targ v(div32) val=0.6 rise=4
meas tran pck trig v(ckcnt) val=0.6 rise=1 targ v(ckcnt) val=0.6 rise=2
meas tran itspc avg i(vd3) from=12n to=32n
quit
.endc
.end

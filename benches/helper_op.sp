* helper_op: the helper chain's operating point with no input swing and osc_en low; it must settle
* to logic levels (no "ck32 =" line means no operating point); corner set by benches/run_helper.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 fin=6.4g
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/div2_cml.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/div_tspc.sp
.include ../circuits/pfd_dz.sp
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vdd3 vd3 0 {vdd}
vdd4 vd4 0 {vdd}
vsp sp 0 {vdd}
vsn sn 0 {vdd}
rsp sp d4p 25
rsn sn d4n 25
iba vd4 iba 50u
rba vd4 iba 1meg
ibb vd4 ibb 50u
rbb vd4 ibb 1meg
Xdiv d4p d4n iba c32p c32n vd1 0 div2_cml
Xc2c c32p c32n ibb ck32 vd2 0 cml2cmos
Xtspc ck32 0 div32 ckcnt vd3 0 div_tspc
vref refs 0 0
rref refs ref 100
Xpfd ref div32 up dn slip vd4 0 pfd_dz
Xcnt cq ckcnt vd4 vd4 vd4 0 sg13g2_dfrbpq_1 ; D tied high: a clock load only
.control
set num_threads=1
op
echo "c32p = $&v(c32p)"
echo "c32n = $&v(c32n)"
echo "ck32 = $&v(ck32)"
echo "q1 = $&v(xtspc.q1)"
echo "div32 = $&v(div32)"
echo "ckcnt = $&v(ckcnt)"
echo "up = $&v(up)"
echo "dn = $&v(dn)"
echo "i_div2_ma = $&i(vdd1)"
echo "i_c2c_ma = $&i(vdd2)"
quit
.endc
.end

* helper_unit: div2_cml, cml2cmos and div_tspc from a 6.4 GHz d4 through 25 ohm a side, loaded
* by pfd_dz and a kit flip-flop; corner and fin set by benches/run_helper.sh, reduced by helper_measure.sh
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
.include ../circuits/bias_gen.sp

* separate supplies so each cell's current is read on its own source
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vdd3 vd3 0 {vdd}
vdd4 vd4 0 {vdd}
vdd5 vd5 0 {vdd}
* d4 source: 0.25 V peak a side at the pins (0.5 V open-circuit into 25 ohm and the pin's own
* small load is about 0.25 V at the pin only if loaded; here the source is stiff: 0.25 V behind 25 ohm)
vsp sp 0 dc {vdd} sin({vdd} 0.25 {fin} 0 0 0)
vsn sn 0 dc {vdd} sin({vdd} 0.25 {fin} 0 0 180)
rsp sp d4p 25
rsn sn d4n 25
* bias from bias_gen (ib_div, ib_c2c), whose current follows the corner (45..58 uA at the locked
* corners, 30..80 uA at the crossings); its other outputs into NMOS diodes like their blocks'
xbias vd4 o1 o2 o3 ibd o5 o6 o7 o8 ibc vref vd4 0 bias_gen
vmd ibd iba 0
vmc ibc ibb 0
xl1 o1 o1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl2 o2 o2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl3 o3 o3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl5 o5 o5 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl6 o6 o6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl7 o7 o7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xl8 o8 o8 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u

Xdiv d4p d4n iba c32p c32n vd1 0 div2_cml
Xc2c c32p c32n ibb ck32 vd2 0 cml2cmos
* osc_en from the logic through 1 kohm, low for the operating point as in the product: with it
* high from the start the dynamic nodes have no DC state, and at ss, 1.14 V, -40 C there was none
vosc osx 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
rosc osx osc_en 1k
Xtspc ck32 osc_en div32 ckcnt vd3 0 div_tspc
* loads: the PFD (its ref driven by a 200 MHz CMOS source through 100 ohm), the counter flop
vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref refs ref 100
Xpfd ref div32 up dn slip vd5 0 pfd_dz
Xcnt cq ckcnt vd4 vd4 vd4 0 sg13g2_dfrbpq_1 ; D tied high: a clock load only

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 42n 0 3p
wrdata helper_unit.dat v(d4p) v(d4n) v(c32p) v(c32n) v(ck32) v(xtspc.q1) v(xtspc.q2) v(xtspc.q3) v(xtspc.q4) v(div32) v(ckcnt)
meas tran i_div2 avg i(vdd1) from=10n to=42n
meas tran i_c2c avg i(vdd2) from=10n to=42n
meas tran i_tspc avg i(vdd3) from=10n to=42n
meas tran i_pfd avg i(vdd5) from=10n to=42n
meas tran ib_div avg i(vmd) from=10n to=42n
meas tran ib_c2c avg i(vmc) from=10n to=42n
quit
.endc
.end

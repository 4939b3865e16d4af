* pfd_dz: tri-state phase-frequency detector with a dead zone, for the helper loop (FLL).
* Fortiq architecture, Helper loop. Ports as in docs/interfaces.md.
*   ref : 200 MHz from ref_buf;  div : div32 from div_tspc (both CMOS, rising edges compared)
*   up dn : to fll_pump; high for the time by which ref (up) or div (dn) leads, less the dead zone
* Core: two kit flip-flops (sg13g2_dfrbpq_1, D tied high) cleared by rstb = NAND(qu, qd). The
* NAND (MR1..MR4) is hand-made and asymmetric: a fast NMOS stack asserts the reset, long PMOS
* release it slowly, so rstb stays low until both flip-flops are cleared (the reset delay, with
* no delay cell). Both q are high for the reset width (NAND fall plus reset-to-Q) on every
* comparison: no blind spot at zero phase error; the lagging side's pulse is this width.
* Dead zone, each side: up = NOR(qub, qus), with qub = q inverted (kit inv_1) and qus = q inverted
* by a slow inverter (MU1/MU2: long NMOS discharging a cap_cmim). qus falls a delay D after qu
* rises and is restored fast by its PMOS when qu falls. D exceeds the reset width by the dead
* zone, so the lagging side never reaches the output, and the leading side only once its lead e
* exceeds the dead zone: an up pulse of about e - dead zone.
* Measured (benches/pfd_unit.sp into fll_pump; typ / slow / fast): reset width 325 / 455 / 235 ps,
* dead zone up 265 / 575 / 126 ps, dn 266 / 590 / 123 ps.
* Devices: 2 x 32 (flip-flops) + 4 (reset NAND) + 2 x (2 + 2 + 4) (inverter, slow inverter, nor2)
* = 84 MOS; 2 cap_cmim; kit cells carry their own junction areas.
.subckt pfd_dz ref div up dn vdd vss
Xfu qu ref vdd rstb vdd vss sg13g2_dfrbpq_1 ; up flip-flop, clocked by ref
Xfd qd div vdd rstb vdd vss sg13g2_dfrbpq_1 ; dn flip-flop, clocked by div
* reset NAND: rstb loads it with the two flip-flops' RESET_B pins (about 7 fF)
XMR1 rstb qu nr vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u ; fast assert: 7 fF in about 30 ps through the stack
XMR2 nr qd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u ; fast assert, second of the stack
XMR3 rstb qu vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; slow release: long L holds rstb low until both flip-flops are clear
XMR4 rstb qd vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; slow release, as XMR3
* dead-zone gate, up side
Xui qub qu vdd vss sg13g2_inv_1 ; q inverted, no delay to speak of
XMU1 qus qu vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; slow fall of qus: long L sets the delay D with the cap
XMU2 qus qu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; fast restore of qus after the reset
XCU qus vss cap_cmim w=3.55u l=3.55u ; about 19 fF: with XMU1, D of about reset width + 260 ps (margin at fast)
Xun up qub qus vdd vss sg13g2_nor2_1 ; up high only once qu has lasted longer than D
* the same for dn
Xdi qdb qd vdd vss sg13g2_inv_1 ; as Xui
XMD1 qds qd vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; as XMU1
XMD2 qds qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; as XMU2
XCD qds vss cap_cmim w=3.7u l=3.7u ; 1.6 fF more than XCU: dn drives the pump switch, a lighter load than up's inverter, and would reach it about 28 ps sooner
Xdn dn qdb qds vdd vss sg13g2_nor2_1 ; dn gate
cwu up vss 3f ; wire to fll_pump, about 30 um
cwd dn vss 3f ; wire to fll_pump, about 30 um
.ends pfd_dz

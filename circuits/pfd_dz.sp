* The reset NAND asserts fast and releases slowly: the reset delay without a delay cell.
* Dead zone from the difference pulse (C9): du = qu and not qd charges a cap_cmim through an rppd
* and passes only once that node crosses an inverter's threshold.
* slip is qu or qd, raw, for fortiq_ctrl to sample 2.5 ns after the reference edge (C14).

.subckt pfd_dz ref div up dn slip vdd vss
Xfu qu ref vdd rstb vdd vss sg13g2_dfrbpq_1 ; up flip-flop, clocked by ref
Xfd qd div vdd rstb vdd vss sg13g2_dfrbpq_1 ; dn flip-flop, clocked by div
XMR1 rstb qu nr vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u ; fast assert: 7 fF in about 30 ps
XMR2 nr qd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
XMR3 rstb qu vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; slow release: both flip-flops clear first
XMR4 rstb qd vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
Xui qub qu vdd vss sg13g2_inv_1
Xdi qdb qd vdd vss sg13g2_inv_1
Xsl slip qu qd vdd vss sg13g2_or2_1
* up side: difference pulse, RC delay, gate, buffer
Xua dub qu qdb vdd vss sg13g2_nand2_1     ; low while qu leads
XMUp un dub vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; about 1.5 kohm, a quarter of R
XRU un ur vss rppd w=0.5u l=10.6u         ; 5.5 kohm
XCU ur vss cap_cmim w=1.63u l=1.63u       ; 4 fF, as much again in the inverter and drains
XMUn ur dub vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; empties the cap when du ends
Xut u3 ur vdd vss sg13g2_inv_1            ; threshold
Xun u4 dub u3 vdd vss sg13g2_nor2_1       ; du and delayed du
Xub1 u5 u4 vdd vss sg13g2_inv_1
Xub2 up u5 vdd vss sg13g2_inv_2           ; drives the pump's up inverter
* dn side (same)
Xda ddb qd qub vdd vss sg13g2_nand2_1
XMDp dn1 ddb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XRD dn1 dr vss rppd w=0.5u l=10.6u
XCD dr vss cap_cmim w=1.63u l=1.63u
XMDn dr ddb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
Xdt d3 dr vdd vss sg13g2_inv_1
Xdn d4 ddb d3 vdd vss sg13g2_nor2_1
Xdb1 d5 d4 vdd vss sg13g2_inv_1
Xdb2 dn d5 vdd vss sg13g2_inv_2           ; drives the pump's dn switch
cwu up vss 3f ; wire to fll_pump, about 30 um
cwd dn vss 3f
cws slip vss 5f ; wire to fortiq_ctrl, about 50 um
.ends pfd_dz

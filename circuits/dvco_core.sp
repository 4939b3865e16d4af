* dvco_core: the active devices of the Fortiq DVCO's four tuning sections
* Fortiq architecture, Oscillator (dvco): gain pairs, tail mirrors, steering pair, bank.
* The loop holds exactly one inversion (Fortiq design review R1): every gain pair is
* non-inverting (the device whose gate is on g_k+ drains into d_k-) and the return d4+ -> g0-,
* d4- -> g0+ is crossed. Loop phase at the design frequency: 4 x 45 + 180 = 360 degrees, where
* a lumped section's phase is 2*asin(w*sqrt(LC)/2) (each section here is two half-coils with
* the tuning tap between them, so 2 x 2*asin(w*sqrt(LC)/4) for the whole section).
*
* Ports: ga1..ga4, g1..g4  gate-line tap and node of each section (p, n)
*        da1..da4, d1..d4  drain-line tap and node of each section (p, n)
*        vctl vref         fine tuning: steering pair, vctl against vref (0.6 V)
*        band0 band1 band2 coarse code (CMOS levels), bit 0 the smallest cap
*        ns                steering-tail gate, driven by dvco_amp (sets the total stage current)
*        osc_en            high: steering tail on, so every stage tail is on
*        ib_osc            50 uA in from bias_gen, sunk in the NMOS diode here (also the bias node)
*        vdd vss
* Sections 1 and 3 are gate-line tuning (GLT): pair A's gates on the tap ga_k, pair B's on g_k,
* l_t apart on the gate line, both drains on d_k. Sections 2 and 4 are drain-line tuning (DLT):
* gates on g_k, pair A drains on d_k, pair B on the tap da_k. In both kinds pair A is the shorter
* path g0 -> d4 (by l_t), so moving tail current into the A pairs raises the frequency; vctl up
* moves the steering current into A, so Kvco is positive. The steering pair moves the tails of
* every section at once, so gate and drain waves move together (delay-balanced).
.subckt dvco_core ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss
* ---- section 1: GLT
xma1p d1n ga1p sa1 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g+ drains into d- (non-inverting); 40u: gm near 25 mS a pair at 2.25 mA, gate C about 30 fF of the 378 fF section
xma1n d1p ga1n sa1 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g- drains into d+
xmb1p d1n g1p sb1 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g+ drains into d-
xmb1n d1p g1n sb1 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g- drains into d+
xmta1 sa1 nda vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail A, 32x the mirror diode: 2.25 mA at vctl = vref; short and wide for Vdsat near 0.15 V
xmtb1 sb1 ndb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail B, same
* ---- section 2: DLT
xma2p d2n g2p sa2 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g+ drains into d- (non-inverting); 40u: gm near 25 mS a pair at 2.25 mA, gate C about 30 fF of the 378 fF section
xma2n d2p g2n sa2 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g- drains into d+
xmb2p da2n g2p sb2 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g+ drains into d-
xmb2n da2p g2n sb2 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g- drains into d+
xmta2 sa2 nda vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail A, 32x the mirror diode: 2.25 mA at vctl = vref; short and wide for Vdsat near 0.15 V
xmtb2 sb2 ndb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail B, same
* ---- section 3: GLT
xma3p d3n ga3p sa3 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g+ drains into d- (non-inverting); 40u: gm near 25 mS a pair at 2.25 mA, gate C about 30 fF of the 378 fF section
xma3n d3p ga3n sa3 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g- drains into d+
xmb3p d3n g3p sb3 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g+ drains into d-
xmb3n d3p g3n sb3 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g- drains into d+
xmta3 sa3 nda vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail A, 32x the mirror diode: 2.25 mA at vctl = vref; short and wide for Vdsat near 0.15 V
xmtb3 sb3 ndb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail B, same
* ---- section 4: DLT
xma4p d4n g4p sa4 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g+ drains into d- (non-inverting); 40u: gm near 25 mS a pair at 2.25 mA, gate C about 30 fF of the 378 fF section
xma4n d4p g4n sa4 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair A, g- drains into d+
xmb4p da4n g4p sb4 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g+ drains into d-
xmb4n da4p g4n sb4 vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.6p pd=26u ps=28.6u  ; pair B, g- drains into d+
xmta4 sa4 nda vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail A, 32x the mirror diode: 2.25 mA at vctl = vref; short and wide for Vdsat near 0.15 V
xmtb4 sb4 ndb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=7.2p as=8.4p pd=27.6u ps=32.2u  ; tail B, same
* ---- steering: long-channel pair (2x min L) outside the RF stack, vctl against vref
xmsc pda vctl cs vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; vctl side feeds the A tails (shorter path); wide for headroom at vref = 0.6 V
xmsr pdb vref cs vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; vref side feeds the B tails
xmst cs ns sw vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; steering tail, 40 uA; long and narrow so the startup surge stays within 3x
xmsw sw osc_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.5p as=3p pd=5.6u ps=11.2u  ; osc_en gate: wide so it drops only millivolts
xmpda pda pda vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; PMOS diode turning the A current round
xmpma nda pda vdd vdd sg13_lv_pmos w=7u l=0.26u ng=2 ad=1.05p as=2.1p pd=4.1u ps=8.2u  ; mirror x3.5 into the A diode
xmpdb pdb pdb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; PMOS diode for B
xmpmb ndb pdb vdd vdd sg13_lv_pmos w=7u l=0.26u ng=2 ad=1.05p as=2.1p pd=4.1u ps=8.2u  ; mirror into the B diode
xmnda nda nda vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u  ; A tail diode, 70 uA at balance
xmndb ndb ndb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u  ; B tail diode
xcnda nda vss cap_cmim w=15u l=15u  ; 0.34 pF bypass: tail gates quiet at 2f
xcndb ndb vss cap_cmim w=15u l=15u  ; 0.34 pF bypass
xmib ib_osc ib_osc vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.5p as=1.5p pd=5.6u ps=5.6u  ; bias diode for the 50 uA from bias_gen; long for matching
xcib ib_osc vss cap_cmim w=15u l=15u  ; 0.34 pF bypass on the bias node
* ---- coarse bank: 3 binary bits on the mid-section tap of every section, both lines.
* Each bit: cap_cmim, differential NMOS switch, cap_cmim; on = the caps to a virtual ground.
* The switch nodes have no DC path through the caps: each is pulled by a 20 kohm rppd to the
* inverted bit, so an on switch has its nodes at 0 V (Vgs = vdd) and an off switch has them at
* vdd (Vgs = -vdd, junctions reverse biased). Left floating they drift up to the gate through its
* leakage and the switch never turns on (failure note "dvco: the coarse bank does not move the
* frequency"). 20 kohm: off-state loss under 50 uS a side and the nodes settle in 2 ns.
* Switch widths give an on-state Q near 21 at 6.4 GHz; a wider switch adds off-state C.
* Measured alone (bank bench, typical, tap at 1.02 and 1.2 V): 74 fF a side a tap from code 0 to 7.
xmib0 bb0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u  ; bit inverter: drives only 16 pull resistors
xmip0 bb0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; bit inverter, P side
xmib1 bb1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u  ; bit inverter
xmip1 bb1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; bit inverter, P side
xmib2 bb2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u  ; bit inverter
xmip2 bb2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; bit inverter, P side
xcbg10p ga1p bg10p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbg10n ga1n bg10n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswg10 bg10p band0 bg10n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbg10p bg10p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg10n bg10n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg11p ga1p bg11p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbg11n ga1n bg11n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswg11 bg11p band1 bg11n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbg11p bg11p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg11n bg11n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg12p ga1p bg12p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbg12n ga1n bg12n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswg12 bg12p band2 bg12n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbg12p bg12p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg12n bg12n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg20p ga2p bg20p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbg20n ga2n bg20n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswg20 bg20p band0 bg20n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbg20p bg20p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg20n bg20n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg21p ga2p bg21p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbg21n ga2n bg21n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswg21 bg21p band1 bg21n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbg21p bg21p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg21n bg21n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg22p ga2p bg22p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbg22n ga2n bg22n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswg22 bg22p band2 bg22n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbg22p bg22p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg22n bg22n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg30p ga3p bg30p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbg30n ga3n bg30n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswg30 bg30p band0 bg30n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbg30p bg30p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg30n bg30n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg31p ga3p bg31p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbg31n ga3n bg31n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswg31 bg31p band1 bg31n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbg31p bg31p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg31n bg31n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg32p ga3p bg32p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbg32n ga3n bg32n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswg32 bg32p band2 bg32n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbg32p bg32p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg32n bg32n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg40p ga4p bg40p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbg40n ga4n bg40n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswg40 bg40p band0 bg40n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbg40p bg40p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg40n bg40n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg41p ga4p bg41p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbg41n ga4n bg41n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswg41 bg41p band1 bg41n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbg41p bg41p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg41n bg41n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbg42p ga4p bg42p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbg42n ga4n bg42n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswg42 bg42p band2 bg42n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbg42p bg42p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbg42n bg42n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd10p da1p bd10p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbd10n da1n bd10n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswd10 bd10p band0 bd10n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbd10p bd10p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd10n bd10n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd11p da1p bd11p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbd11n da1n bd11n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswd11 bd11p band1 bd11n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbd11p bd11p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd11n bd11n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd12p da1p bd12p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbd12n da1n bd12n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswd12 bd12p band2 bd12n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbd12p bd12p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd12n bd12n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd20p da2p bd20p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbd20n da2n bd20n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswd20 bd20p band0 bd20n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbd20p bd20p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd20n bd20n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd21p da2p bd21p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbd21n da2n bd21n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswd21 bd21p band1 bd21n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbd21p bd21p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd21n bd21n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd22p da2p bd22p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbd22n da2n bd22n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswd22 bd22p band2 bd22n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbd22p bd22p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd22n bd22n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd30p da3p bd30p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbd30n da3n bd30n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswd30 bd30p band0 bd30n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbd30p bd30p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd30n bd30n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd31p da3p bd31p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbd31n da3n bd31n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswd31 bd31p band1 bd31n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbd31p bd31p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd31n bd31n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd32p da3p bd32p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbd32n da3n bd32n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswd32 bd32p band2 bd32n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbd32p bd32p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd32n bd32n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd40p da4p bd40p cap_cmim w=3.2u l=3.2u  ; bit 0: 15.4 fF; on about 15.8 fF a side (Q 21), off 3.5 fF: a step of 12 fF
xcbd40n da4n bd40n cap_cmim w=3.0u l=3.0u  ; same, side n
xmswd40 bd40p band0 bd40n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch
xrbd40p bd40p bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd40n bd40n bb0 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd41p da4p bd41p cap_cmim w=4.4u l=4.4u  ; bit 1: 29 fF; on-off step about 24 fF (2x bit 0)
xcbd41n da4n bd41n cap_cmim w=4.1u l=4.1u  ; same, side n
xmswd41 bd41p band1 bd41n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch
xrbd41p bd41p bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd41n bd41n bb1 vss rppd w=0.5u l=38.5u  ; 20 kohm
xcbd42p da4p bd42p cap_cmim w=6.1u l=6.1u  ; bit 2: 56 fF; on-off step about 48 fF (4x bit 0)
xcbd42n da4n bd42n cap_cmim w=5.7u l=5.7u  ; same, side n
xmswd42 bd42p band2 bd42n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch
xrbd42p bd42p bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm pull to the inverted bit
xrbd42n bd42n bb2 vss rppd w=0.5u l=38.5u  ; 20 kohm
.ends dvco_core

* dvco_core: gain pairs, stage tails, degenerated steering, start-up replica and the coarse bank
* GLT sections (1, 3): pair A's gates on the tap ga_k, pair B's on g_k, both drains on d_k. DLT
* sections (2, 4): gates on g_k, pair A drains on d_k, pair B on the tap da_k. Pair A is the
* shorter path by l_t, so vctl up moves current into the A tails and raises the frequency.
.subckt dvco_core ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss
* section 1: GLT
xma1p d1n ga1p sa1 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; 80u at 1.1 mA: more gm per mA than 40u, and its C replaces padding
xma1n d1p ga1n sa1 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmb1p d1n g1p sb1 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair B
xmb1n d1p g1n sb1 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmta1 sa1 nda vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail A, 16x its diode: 2.25 mA at balance; wide, as the A tails carry 85% at vctl 0.9 V
xmtb1 sb1 ndb vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail B
* section 2: DLT
xma2p d2n g2p sa2 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair A, g+ drains into d- (non-inverting)
xma2n d2p g2n sa2 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmb2p da2n g2p sb2 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair B
xmb2n da2p g2n sb2 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmta2 sa2 nda vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail A
xmtb2 sb2 ndb vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail B
* section 3: GLT
xma3p d3n ga3p sa3 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair A, g+ drains into d- (non-inverting)
xma3n d3p ga3n sa3 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmb3p d3n g3p sb3 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair B
xmb3n d3p g3n sb3 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmta3 sa3 nda vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail A
xmtb3 sb3 ndb vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail B
* section 4: DLT
xma4p d4n g4p sa4 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair A, g+ drains into d- (non-inverting)
xma4n d4p g4n sa4 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmb4p da4n g4p sb4 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u  ; pair B
xmb4n da4p g4n sb4 vss sg13_lv_nmos w=80u l=0.13u ng=40 ad=12p as=12.6p pd=52u ps=54.6u
xmta4 sa4 nda vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail A
xmtb4 sb4 ndb vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=19.2p as=20.4p pd=73.6u ps=78.2u  ; tail B
* steering: degenerated pair on split tails, a floor in each branch, all gated by nt
xmsc pda vctl s1 vss sg13_lv_nmos w=80u l=0.26u ng=16 ad=12p as=13.5p pd=44.8u ps=50.4u  ; weak inversion at 28 uA: 2/gm near 2.5 kohm, a third of xrdeg
xmsr pdb vref s2 vss sg13_lv_nmos w=80u l=0.26u ng=16 ad=12p as=13.5p pd=44.8u ps=50.4u
xrdeg s1 s2 vss rppd w=0.5u l=14.4u  ; 7.5 kohm sets the slope: full steer near +/-0.3 V
xmst1 s1 nt sw vss sg13_lv_nmos w=14u l=0.5u ng=2 ad=2.1p as=4.2p pd=7.6u ps=15.2u  ; split tail, 28 uA at 80 uA in the replica; L 0.5u keeps Vdsat near 0.1 V
xmst2 s2 nt sw vss sg13_lv_nmos w=14u l=0.5u ng=2 ad=2.1p as=4.2p pd=7.6u ps=15.2u
xmfa pda nt sw vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=1.8p as=1.8p pd=6.6u ps=6.6u  ; floor, 12 uA: 15% of the stage current stays in each branch
xmfb pdb nt sw vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=1.8p as=1.8p pd=6.6u ps=6.6u
xmsw sw osc_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3p as=4.5p pd=11.2u ps=16.8u  ; osc_en gate
xmpda pda pda vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; wide: pda near 0.64 V at slow keeps xmsc saturated at vctl 0.9 V; short, so the tuning path stays near 0.5 ns
xmpma nda pda vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14 ad=8.4p as=9.6p pd=32.2u ps=36.8u  ; x3.5 into the A tail diode
xmpdb pdb pdb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xmpmb ndb pdb vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14 ad=8.4p as=9.6p pd=32.2u ps=36.8u
xmnda nda nda vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u  ; A tail diode, 140 uA at balance: with no bypass cap, the tail bias follows vctl within 0.5 ns
xmndb ndb ndb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u
* start-up replica: ns takes i0 from ib_osc plus what dvco_amp adds; nt copies it into the
* steering tails and floors. With no swing the amplifier adds nearly its whole tail, so the start
* current is set by ib_osc alone; a large swing takes that share away but never i0.
xmib ib_osc ib_osc vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.5p as=1.5p pd=5.6u ps=5.6u  ; bias diode for the 50 uA from bias_gen
xcib ib_osc vss cap_cmim w=15u l=15u  ; 0.34 pF bypass
xmi0 ns ib_osc vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u  ; i0, 15 uA: the least steering current; at 20 uA d4 swung 293 mV at fast
xmpns ns ns vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u
xmpnt nt ns vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u  ; x2 into the replica
xmrep nt nt vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=6p as=7.5p pd=22.4u ps=28u  ; replica of the split tails and floors (2 x 14u + 2 x 6u)
xcnt nt vss cap_cmim w=14u l=14u  ; 0.3 pF on the replica gate
xcns ns vss cap_cmim w=36u l=36u  ; 1.9 pF: the amplitude loop's dominant pole; at 0.3 pF it rang near 160 MHz
* coarse bank: bit k is 2^k times bit 0's cap and switch on every tap, both lines and sides alike.
* Switch nodes are pulled by 10 kohm rppd to the inverted bit: left floating they drift up to the
* gate and the switch never turns on.
xmib0 bb0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; bit inverter, scaled with the bit's charge: at slow a 1u inverter left bit 2 half on 4 ns after a band change
xmip0 bb0 band0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xmib1 bb1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xmip1 bb1 band1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xmib2 bb2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xmip2 bb2 band2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xcbg10p ga1p bg10p cap_cmim w=3.27u l=3.27u  ; bit 0: 16 fF a side
xcbg10n ga1n bg10n cap_cmim w=3.27u l=3.27u
xmswbg10 bg10p band0 bg10n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; switch, scaled with its cap
xrbg10p bg10p bb0 vss rppd w=0.5u l=19.2u  ; 10 kohm
xrbg10n bg10n bb0 vss rppd w=0.5u l=19.2u
xcbg11p ga1p bg11p cap_cmim w=4.62u l=4.62u  ; bit 1: twice bit 0
xcbg11n ga1n bg11n cap_cmim w=4.62u l=4.62u
xmswbg11 bg11p band1 bg11n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u  ; switch, scaled with its cap
xrbg11p bg11p bb1 vss rppd w=0.5u l=19.2u  ; 10 kohm
xrbg11n bg11n bb1 vss rppd w=0.5u l=19.2u
xcbg12p ga1p bg12p cap_cmim w=6.53u l=6.53u  ; bit 2: four times bit 0
xcbg12n ga1n bg12n cap_cmim w=6.53u l=6.53u
xmswbg12 bg12p band2 bg12n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u  ; switch, scaled with its cap
xrbg12p bg12p bb2 vss rppd w=0.5u l=19.2u  ; 10 kohm
xrbg12n bg12n bb2 vss rppd w=0.5u l=19.2u
xcbg20p ga2p bg20p cap_cmim w=3.27u l=3.27u
xcbg20n ga2n bg20n cap_cmim w=3.27u l=3.27u
xmswbg20 bg20p band0 bg20n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbg20p bg20p bb0 vss rppd w=0.5u l=19.2u
xrbg20n bg20n bb0 vss rppd w=0.5u l=19.2u
xcbg21p ga2p bg21p cap_cmim w=4.62u l=4.62u
xcbg21n ga2n bg21n cap_cmim w=4.62u l=4.62u
xmswbg21 bg21p band1 bg21n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbg21p bg21p bb1 vss rppd w=0.5u l=19.2u
xrbg21n bg21n bb1 vss rppd w=0.5u l=19.2u
xcbg22p ga2p bg22p cap_cmim w=6.53u l=6.53u
xcbg22n ga2n bg22n cap_cmim w=6.53u l=6.53u
xmswbg22 bg22p band2 bg22n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbg22p bg22p bb2 vss rppd w=0.5u l=19.2u
xrbg22n bg22n bb2 vss rppd w=0.5u l=19.2u
xcbg30p ga3p bg30p cap_cmim w=3.27u l=3.27u
xcbg30n ga3n bg30n cap_cmim w=3.27u l=3.27u
xmswbg30 bg30p band0 bg30n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbg30p bg30p bb0 vss rppd w=0.5u l=19.2u
xrbg30n bg30n bb0 vss rppd w=0.5u l=19.2u
xcbg31p ga3p bg31p cap_cmim w=4.62u l=4.62u
xcbg31n ga3n bg31n cap_cmim w=4.62u l=4.62u
xmswbg31 bg31p band1 bg31n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbg31p bg31p bb1 vss rppd w=0.5u l=19.2u
xrbg31n bg31n bb1 vss rppd w=0.5u l=19.2u
xcbg32p ga3p bg32p cap_cmim w=6.53u l=6.53u
xcbg32n ga3n bg32n cap_cmim w=6.53u l=6.53u
xmswbg32 bg32p band2 bg32n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbg32p bg32p bb2 vss rppd w=0.5u l=19.2u
xrbg32n bg32n bb2 vss rppd w=0.5u l=19.2u
xcbg40p ga4p bg40p cap_cmim w=3.27u l=3.27u
xcbg40n ga4n bg40n cap_cmim w=3.27u l=3.27u
xmswbg40 bg40p band0 bg40n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbg40p bg40p bb0 vss rppd w=0.5u l=19.2u
xrbg40n bg40n bb0 vss rppd w=0.5u l=19.2u
xcbg41p ga4p bg41p cap_cmim w=4.62u l=4.62u
xcbg41n ga4n bg41n cap_cmim w=4.62u l=4.62u
xmswbg41 bg41p band1 bg41n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbg41p bg41p bb1 vss rppd w=0.5u l=19.2u
xrbg41n bg41n bb1 vss rppd w=0.5u l=19.2u
xcbg42p ga4p bg42p cap_cmim w=6.53u l=6.53u
xcbg42n ga4n bg42n cap_cmim w=6.53u l=6.53u
xmswbg42 bg42p band2 bg42n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbg42p bg42p bb2 vss rppd w=0.5u l=19.2u
xrbg42n bg42n bb2 vss rppd w=0.5u l=19.2u
xcbd10p da1p bd10p cap_cmim w=3.27u l=3.27u
xcbd10n da1n bd10n cap_cmim w=3.27u l=3.27u
xmswbd10 bd10p band0 bd10n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbd10p bd10p bb0 vss rppd w=0.5u l=19.2u
xrbd10n bd10n bb0 vss rppd w=0.5u l=19.2u
xcbd11p da1p bd11p cap_cmim w=4.62u l=4.62u
xcbd11n da1n bd11n cap_cmim w=4.62u l=4.62u
xmswbd11 bd11p band1 bd11n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbd11p bd11p bb1 vss rppd w=0.5u l=19.2u
xrbd11n bd11n bb1 vss rppd w=0.5u l=19.2u
xcbd12p da1p bd12p cap_cmim w=6.53u l=6.53u
xcbd12n da1n bd12n cap_cmim w=6.53u l=6.53u
xmswbd12 bd12p band2 bd12n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbd12p bd12p bb2 vss rppd w=0.5u l=19.2u
xrbd12n bd12n bb2 vss rppd w=0.5u l=19.2u
xcbd20p da2p bd20p cap_cmim w=3.27u l=3.27u
xcbd20n da2n bd20n cap_cmim w=3.27u l=3.27u
xmswbd20 bd20p band0 bd20n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbd20p bd20p bb0 vss rppd w=0.5u l=19.2u
xrbd20n bd20n bb0 vss rppd w=0.5u l=19.2u
xcbd21p da2p bd21p cap_cmim w=4.62u l=4.62u
xcbd21n da2n bd21n cap_cmim w=4.62u l=4.62u
xmswbd21 bd21p band1 bd21n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbd21p bd21p bb1 vss rppd w=0.5u l=19.2u
xrbd21n bd21n bb1 vss rppd w=0.5u l=19.2u
xcbd22p da2p bd22p cap_cmim w=6.53u l=6.53u
xcbd22n da2n bd22n cap_cmim w=6.53u l=6.53u
xmswbd22 bd22p band2 bd22n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbd22p bd22p bb2 vss rppd w=0.5u l=19.2u
xrbd22n bd22n bb2 vss rppd w=0.5u l=19.2u
xcbd30p da3p bd30p cap_cmim w=3.27u l=3.27u
xcbd30n da3n bd30n cap_cmim w=3.27u l=3.27u
xmswbd30 bd30p band0 bd30n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbd30p bd30p bb0 vss rppd w=0.5u l=19.2u
xrbd30n bd30n bb0 vss rppd w=0.5u l=19.2u
xcbd31p da3p bd31p cap_cmim w=4.62u l=4.62u
xcbd31n da3n bd31n cap_cmim w=4.62u l=4.62u
xmswbd31 bd31p band1 bd31n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbd31p bd31p bb1 vss rppd w=0.5u l=19.2u
xrbd31n bd31n bb1 vss rppd w=0.5u l=19.2u
xcbd32p da3p bd32p cap_cmim w=6.53u l=6.53u
xcbd32n da3n bd32n cap_cmim w=6.53u l=6.53u
xmswbd32 bd32p band2 bd32n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbd32p bd32p bb2 vss rppd w=0.5u l=19.2u
xrbd32n bd32n bb2 vss rppd w=0.5u l=19.2u
xcbd40p da4p bd40p cap_cmim w=3.27u l=3.27u
xcbd40n da4n bd40n cap_cmim w=3.27u l=3.27u
xmswbd40 bd40p band0 bd40n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xrbd40p bd40p bb0 vss rppd w=0.5u l=19.2u
xrbd40n bd40n bb0 vss rppd w=0.5u l=19.2u
xcbd41p da4p bd41p cap_cmim w=4.62u l=4.62u
xcbd41n da4n bd41n cap_cmim w=4.62u l=4.62u
xmswbd41 bd41p band1 bd41n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
xrbd41p bd41p bb1 vss rppd w=0.5u l=19.2u
xrbd41n bd41n bb1 vss rppd w=0.5u l=19.2u
xcbd42p da4p bd42p cap_cmim w=6.53u l=6.53u
xcbd42n da4n bd42n cap_cmim w=6.53u l=6.53u
xmswbd42 bd42p band2 bd42n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=10.4u ps=13u
xrbd42p bd42p bb2 vss rppd w=0.5u l=19.2u
xrbd42n bd42n bb2 vss rppd w=0.5u l=19.2u
.ends dvco_core

* cml2cmos: CML (3.2 GHz, from div2_cml) to a rail-to-rail CMOS clock with near 50% duty.
* Fortiq architecture, Helper loop. Ports as in docs/interfaces.md.
*   inp inn : div2_cml outputs (about 0.35 V a side, DC level near 1.0 V)
*   ib      : 50 uA sourced in by bias_gen, sunk by the diode mnb
*   out     : CMOS, in phase with inp; drives div_tspc's first stage
* Topology: a resistively loaded differential pair (isolates the divider from the inverters'
* Miller load), AC coupled into two inverters self-biased at their own threshold by a feedback
* rppd, so each side switches at its mid-swing whatever the corner; two weak cross-coupled inverters
* hold the two sides complementary, which pulls the duty cycle toward 50%; a second inverter on each
* side (the unused one is a matched load) gives the rail-to-rail output.
* Devices: 16 MOS (sg13_lv), 4 rppd, 2 cap_cmim.
.subckt cml2cmos inp inn ib out vdd vss
* preamp bias: tail 4x the diode, about 0.2 mA
Xmnb ib ib vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; diode; L = 2x min for a steadier mirror
Xmt tl ib vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; tail, 4x the diode
Xmp an inp tl vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; pair: full switching at 0.35 V input
Xmn ap inn tl vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; pair
Xrlp vdd ap vss rppd w=1u l=5u ; about 1.4 kohm: 0.28 V swing a side at 0.2 mA
Xrln vdd an vss rppd w=1u l=5u ; about 1.4 kohm
* AC coupling into the self-biased inverters
Xccp ap bp cap_cmim w=5u l=5u ; 37.5 fF; the inverter input is about 4 fF, so about 90% passes
Xccn an bn cap_cmim w=5u l=5u ; 37.5 fF
Xi1pp cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; first inverter, PMOS 2x NMOS for a mid-rail threshold
Xi1pn cp bp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; first inverter
Xrfp cp bp vss rppd w=0.5u l=20u ; about 10 kohm feedback: bias at threshold, high-pass at 0.4 GHz
Xi1np cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; first inverter, other side
Xi1nn cn bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; first inverter, other side
Xrfn cn bn vss rppd w=0.5u l=20u ; about 10 kohm feedback
* weak cross-coupled inverters between cp and cn: keep the sides complementary
Xxap cn cp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; a quarter of the main inverter: aligns, doesn't latch
Xxan cn cp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; weak
Xxbp cp cn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; weak
Xxbn cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; weak
* output inverters: inp high -> ap high -> cp low -> out high
Xo1p out cp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=2.1u ps=4.2u ; drives div_tspc's first clock (about 8 fF) with fast edges
Xo1n out cp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; output NMOS
Xo2p dm cn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=2.1u ps=4.2u ; matched load on the other side
Xo2n dm cn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; matched load
cwo out vss 3f ; wire to div_tspc, about 30 um
.ends cml2cmos

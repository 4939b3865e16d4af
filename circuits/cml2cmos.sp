* cml2cmos: CML (3.2 GHz, from div2_cml) to a rail-to-rail CMOS clock, with a defined DC state.
* Fortiq architecture, Helper loop. Ports as in docs/interfaces.md.
*   inp inn : div2_cml outputs (0.3..0.4 V a side, DC level near 1.0 V)
*   ib      : 50 uA sourced in by bias_gen (ib_c2c), sunk by the diode mnb
*   out     : CMOS, in phase with inp; drives div_tspc's first stage
* Topology: a resistively loaded differential pair (gain near 1 at ss, bcs, 125 C, where the
* divider's swing is smallest, and more elsewhere), AC coupled into two inverters self-biased
* at their own threshold by a feedback rppd; two weak cross-coupled inverters hold the two sides
* complementary; then three inverters to the output on the cp side (matched loads on cn).
* DC state: with no input swing the self-biased inverters would sit at their threshold, and so
* would every inverter after them (same P/N ratio and finger widths). A 5 uA sink (xmk) on cp
* holds the first inverter a few mV below its threshold (dp rests at 0.66..0.96 V over the corners
* and crossings); the second and third inverters amplify that, so at rest ep is low and out
* settles high, a logic level.
* Without this the whole analog deck had no operating point: out at mid rail left div_tspc's
* clock at mid rail (docs/failures.md). The sink costs well under 1% of duty (a skewed third inverter, tried first, cost 8%).
* Devices: 21 MOS (sg13_lv), 4 rppd, 2 cap_cmim.
.subckt cml2cmos inp inn ib out vdd vss
* preamp bias: tail 10x the diode, 0.5 mA
Xmnb ib ib vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; diode; L = 2x min for a steadier mirror
Xmt tl ib vss vss sg13_lv_nmos w=10u l=0.26u ng=4 ad=1.5p as=2.25p pd=6.2u ps=9.3u ; tail, 10x the diode
Xmp an inp tl vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u ; pair: 42 uA/um, Vgs about 0.72 V, so the tail keeps 0.2 V at slow (3 um left it in triode)
Xmn ap inn tl vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u ; pair
Xrlp vdd ap vss rppd w=1u l=5.25u ; about 1.5 kohm: at ss, bcs, 125 C 1 kohm gave a gain below 1 and no CMOS clock (docs/crossings.md)
Xrln vdd an vss rppd w=1u l=5.25u ; about 1.5 kohm
* AC coupling into the self-biased inverters
Xccp ap bp cap_cmim w=6u l=6u ; 54 fF; the inverter input is about 20 fF, so about 75% passes
Xccn an bn cap_cmim w=6u l=6u ; 54 fF
Xi1pp cp bp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u ; first inverter, PMOS 2x NMOS for a mid-rail threshold; 8u/4u: half that left 0.4 V at cp at 3.8 GHz, slow
Xi1pn cp bp vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=2.6u ps=3.9u ; first inverter
Xrfp cp bp vss rppd w=0.5u l=20u ; about 10 kohm feedback: bias at threshold, high-pass about 0.4 GHz
Xi1np cn bn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u ; first inverter, other side
Xi1nn cn bn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=2.6u ps=3.9u ; first inverter, other side
Xrfn cn bn vss rppd w=0.5u l=20u ; about 10 kohm feedback
Xmk cp ib vss vss sg13_lv_nmos w=0.5u l=1.3u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; DC-state sink, about 5 uA: 10 uA held the chain off against the small swing at ss, bcs, 125 C
* weak cross-coupled inverters between cp and cn: keep the sides complementary
Xxap cn cp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; a twelfth of the first inverter: aligns, does not latch
Xxan cn cp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; weak
Xxbp cp cn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; weak
Xxbn cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; weak
* second inverters: the first's P/N ratio, so the same threshold: at rest dp sits at it too
Xs2pp dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; half the first inverter, same finger widths (2 um P, 1 um N): the same threshold at every corner
Xs2pn dp cp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; second inverter NMOS
Xs2np dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; the same on cn: equal loads on the two sides
Xs2nn dn cn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; the same on cn
* third inverters (the cn one is a matched load)
Xs3pp ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; as the second inverter: fanout about 2 into the driver
Xs3pn ep dp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; third inverter NMOS
Xs3np en dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; matched load on dn
Xs3nn en dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; matched load on dn
Xo1p out ep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; drives div_tspc's first stage (about 8 fF) with fast edges
Xo1n out ep vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; output NMOS
cwo out vss 3f ; wire to div_tspc, about 30 um
.ends cml2cmos

* Tail-less latches: the clock devices are the current sources, gates at mnb's diode through
* 21 kohm with d4 coupled on by 54 fF.
* The kit's 0.13u NMOS gives gm/Id near 10 /V, so a latch regenerates only with about 0.45 V a
* side: 850 ohm loads. 1.2 kohm with 2 um pairs did not divide, and a tailed version
* self-oscillated at slow (docs/failures.md).

.subckt div2_cml inp inn ib outp outn vdd vss
* bias
Xmnb ib ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; 50 uA diode at 50 uA/um; same L as the clock devices so the 4:1 ratio holds over corners
Xrbp ckp ib vss rppd w=0.5u l=40u ; about 21 kohm: with cc a 140 MHz high-pass, far below 5.5 GHz
Xrbn ckn ib vss rppd w=0.5u l=40u ; the same for the other side
Xccp inp ckp cap_cmim w=6u l=6u ; 54 fF: passes about 85% of d4 onto the clock gates
Xccn inn ckn cap_cmim w=6u l=6u ; 54 fF, the other side
* loads: about 850 ohm, I*R about 0.45 V at the clock's peak current
Xr1p vdd m1p vss rppd w=2u l=6.2u ; master load
Xr1n vdd m1n vss rppd w=2u l=6.2u ; master load
Xr2p vdd outp vss rppd w=2u l=6.2u ; slave load (the cell's outputs)
Xr2n vdd outn vss rppd w=2u l=6.2u ; slave load
* master latch: tracks while ckp is high (data = slave output crossed: divide by 2)
Xm1c1 t1 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; clock device, track side: 4x the diode, 0.2 mA at rest, about 0.5 mA at the top of the clock
Xm1c2 h1 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; clock device, hold side
Xm1dp m1n outn t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; data pair: 8 um so the clock peak current (about 0.5 mA) leaves its source near 0.3 V or above
Xm1dn m1p outp t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; data pair
Xm1lp m1n m1p h1 vss sg13_lv_nmos w=8.16u l=0.13u ng=2 ad=1.224p as=2.448p pd=4.68u ps=9.36u ; latch pair, 2% wider than its twin: a tie-break, since a matched simulation starts on the metastable point
Xm1ln m1p m1n h1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; latch pair: gm*R about 2.5 at the hold current
* slave latch: tracks while ckn is high
Xm2c1 t2 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; clock device, track side
Xm2c2 h2 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; clock device, hold side
Xm2dp outn m1p t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; data pair (as the master's)
Xm2dn outp m1n t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; data pair
Xm2lp outn outp h2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; latch pair
Xm2ln outp outn h2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u ; latch pair
cwm1 m1p vss 2f ; master-slave wiring, about 20 um
cwm2 m1n vss 2f ; master-slave wiring, about 20 um
cwo1 outp vss 2f ; wire to cml2cmos, about 20 um
cwo2 outn vss 2f ; wire to cml2cmos, about 20 um
.ends div2_cml

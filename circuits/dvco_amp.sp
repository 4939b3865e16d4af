* xma2's share of the tail goes into ns, dvco_core's start-up replica: with no swing nearly
* all of it, so the start current comes from ib_osc alone.
* The set point moves with ib_osc x rppd: d4 reads 273 mV at slow against 253 at typical.

.subckt dvco_amp d4p d4n ns ib_osc vdd vss
xmpk1 vdd d4p pk vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u  ; peak detector: 6 fF on d4, wide so pk sits high enough for xmat
xmpk2 vdd d4n pk vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u
xcpk pk vss cap_cmim w=10u l=10u  ; 0.15 pF hold: droops 100 mV/ns at 15 uA
xroff pk pkq vss rppd w=0.5u l=10.6u  ; set point: 5.5 kohm x 15 uA, 250 mV a side at d4
xmi1 pkq ib_osc vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u  ; 15 uA detector sink
xrcm1 d4p cm vss rppd w=0.5u l=40u  ; 20 kohm: d4 common mode for the replica
xrcm2 d4n cm vss rppd w=0.5u l=40u
xccm cm vss cap_cmim w=8u l=8u  ; 0.1 pF: 2 ns, filters the 2f ripple and follows the envelope
xmrep vdd cm rp vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=1.8p as=2.7p pd=6.4u ps=9.6u  ; replica of the detector pair
xmi2 rp ib_osc vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u  ; 15 uA replica sink
xma1 vdd pkq ot vss sg13_lv_nmos w=64u l=0.26u ng=16 ad=9.6p as=10.8p pd=35.2u ps=39.6u  ; error pair, wide for gm
xma2 ns rp ot vss sg13_lv_nmos w=64u l=0.26u ng=16 ad=9.6p as=10.8p pd=35.2u ps=39.6u  ; its share goes into ns
xmat ot ib_osc vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=2.4p as=4.8p pd=8.6u ps=17.2u  ; 160 uA tail, in triode near 110 uA: the start current less i0
.ends dvco_amp

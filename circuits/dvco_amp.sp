* dvco_amp: slow peak detector on d4 and the tail-bias loop of the Fortiq DVCO
* Fortiq architecture, Oscillator (dvco), amplitude row: 250 mV a side, +/-10%.
* The loop holds exactly one inversion (Fortiq design review R1): every gain pair is
* non-inverting (the device whose gate is on g_k+ drains into d_k-) and the return d4+ -> g0-,
* d4- -> g0+ is crossed. Loop phase at the design frequency: 4 x 45 + 180 = 360 degrees, where
* a lumped section's phase is 2*asin(w*sqrt(LC)/2) (each section here is two half-coils with
* the tuning tap between them, so 2 x 2*asin(w*sqrt(LC)/4) for the whole section).
*
* Ports: d4p d4n  drain-line output; ns  steering-tail gate (output); ib_osc  the 50 uA bias
*        node (NMOS diode gate in dvco_core); vdd vss.
* The detector pair's common source pk sits near (peak of d4) - Vgs; the replica on the d4
* common mode sits at (mean of d4) - Vgs. The detector's 30 uA flows through roff, so the
* amplifier compares pk - 30 uA x roff with the replica: the loop holds the peak about
* 30 uA x roff plus the detector's own drop above the common mode. Too much swing lowers ns,
* which lowers the steering current and so every stage tail. osc_en gates the steering tail
* (in dvco_core); with it low the amplifier rails ns high, so the start is fast.
* Dynamics: the amplifier (60 uA tail) integrates on xcc through xrz, whose zero keeps the loop
* from ringing; the hold cap droops at 100 mV/ns, so the detector follows a falling amplitude
* as fast as the loop moves it. From osc_en (typical, osc bench start segment) the oscillation
* is up by 8 ns and ns settles by about 20 ns (failure note "dvco: amplitude loop rings").
.subckt dvco_amp d4p d4n ns ib_osc vdd vss
xmpk1 vdd d4p pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; peak detector, small: 2 fF on d4
xmpk2 vdd d4n pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; peak detector, other side
xcpk pk vss cap_cmim w=14u l=14u  ; 0.3 pF hold: droops 100 mV/ns at 30 uA (follows a falling amplitude), 15 mV ripple a cycle
xroff pk pkq vss rppd w=0.5u l=9.2u  ; amplitude set point: about 4.8 kohm x 30 uA (250 mV a side at d4)
xmi1 pkq ib_osc vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u  ; 30 uA detector sink (3/5 of the ib diode): the hold droops 100 mV/ns
xrcm1 d4p cm vss rppd w=0.5u l=40u  ; 20 kohm: d4 common mode for the replica
xrcm2 d4n cm vss rppd w=0.5u l=40u  ; 20 kohm
xccm cm vss cap_cmim w=18u l=18u  ; 0.5 pF: filters the 2f ripple
xmrep vdd cm rp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; replica of the detector pair (both devices' width)
xmi2 rp ib_osc vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u  ; 30 uA replica sink
xma1 ns pkq ot vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u  ; error amplifier input, wide for tail headroom
xma2 o2 rp ot vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u  ; error amplifier reference input
xmat ot ib_osc vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u  ; 60 uA amplifier tail: ns slews 120 mV/ns into xcc
xma3 o2 o2 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; mirror load diode
xma4 ns o2 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; mirror load, output side
xcc nz vss cap_cmim w=10u l=10u  ; 0.5 pF: the loop's integrator (with the amplifier's output resistance)
xrz ns nz vss rppd w=0.5u l=15.4u  ; 8 kohm: a zero at 40 MHz, so the loop settles without ringing
.ends dvco_amp

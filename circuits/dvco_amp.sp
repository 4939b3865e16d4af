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
* common mode sits at (mean of d4) - Vgs. The detector's 10 uA flows through roff, so the
* amplifier compares pk - 10 uA x roff with the replica: the loop holds the peak about
* 10 uA x roff plus the detector's own drop above the common mode. Too much swing lowers ns,
* which lowers the steering current and so every stage tail. osc_en gates the steering tail
* (in dvco_core); with it low the amplifier rails ns high, so the start is fast.
.subckt dvco_amp d4p d4n ns ib_osc vdd vss
xmpk1 vdd d4p pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; peak detector, small: 2 fF on d4
xmpk2 vdd d4n pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; peak detector, other side
xcpk pk vss cap_cmim w=26u l=26u  ; 1 pF hold: droops 10 mV/ns at 10 uA, refilled each cycle
xroff pk pkq vss rppd w=0.5u l=35u  ; amplitude set point: about 18 kohm x 10 uA
xmi1 pkq ib_osc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u  ; 10 uA detector sink (1/5 of the ib diode)
xrcm1 d4p cm vss rppd w=0.5u l=40u  ; 20 kohm: d4 common mode for the replica
xrcm2 d4n cm vss rppd w=0.5u l=40u  ; 20 kohm
xccm cm vss cap_cmim w=18u l=18u  ; 0.5 pF: filters the 2f ripple
xmrep vdd cm rp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  ; replica of the detector pair (both devices' width)
xmi2 rp ib_osc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u  ; 10 uA replica sink
xma1 ns pkq ot vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u  ; error amplifier input, wide for tail headroom
xma2 o2 rp ot vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u  ; error amplifier reference input
xmat ot ib_osc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; 20 uA amplifier tail
xma3 o2 o2 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; mirror load diode
xma4 ns o2 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u  ; mirror load, output side
xcc ns vss cap_cmim w=10u l=10u  ; 0.5 pF: the loop's dominant pole (with the amplifier's output resistance)
.ends dvco_amp

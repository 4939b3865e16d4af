* inp above inn pushes current into vctl.
* Gm = 2k/(Rd + 2/gm) with k = 0.2: set mostly by Rd, an rppd like the filter's R.
* Disabled, the outputs are steered to the opposite rail, not stopped, so the mirrors stay settled.

.subckt ss_pump inp inn en ib vctl vdd vss

* bias: ib 50 uA -> 20 uA PMOS tails
XNb ib ib vss vss sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u            ; diode for bias_gen's 50 uA
XNm pb ib vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u            ; 2/5 of ib: 20 uA into the PMOS diode
XPb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u            ; PMOS diode, long L for tail output resistance
XPt1 s1 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u           ; tail side 1, 20 uA
XPt2 s2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u           ; tail side 2, 20 uA

* degenerated input pair
XRd s1 s2 vss rppd w=0.5u l=140u                                   ; Rd ~74 kohm, well above 2/gm: Gm follows Rd, not the pair; sized with the loop filter for 3..8 MHz over the measured Kvco (C19)
XP1 d1 inp s1 s1 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u      ; small: ~1 fF on the held node (R5 load step)
XP2 d2 inn s2 s2 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XN1 d1 d1 vss vss sg13_lv_nmos w=5u l=0.5u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u          ; drain diodes: 5 fingers against 1 at the output, k = 0.2
XN2 d2 d2 vss vss sg13_lv_nmos w=5u l=0.5u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u          ; L 0.5u keeps the diode pole near 1 GHz

* 5:1 output mirrors (k = 0.2: 4 uA, so they settle early in the 2.5 ns hold)
XN1o xn d1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u         ; sinks k*i1 (4 uA): twice the old 2 uA, so the mirror nodes settle early in the hold window
XN2x pd d2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u         ; k*i2 into the PMOS diode
XPd pd pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u           ; PMOS diode for the source side, 4 uA
XPo xp pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u           ; sources k*i2

* enable: steer to vctl (en high) or to the far rail (en low)
XPi enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u    ; local inverter for enb
XNi enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XPson vctl enb xp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; minimum: 4 uA, small injection into vctl
XPsof vss en xp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XNson vctl en xn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XNsof vdd enb xn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u

Cwo vctl vss 1f    ; ~10 um to the filter's top node
.ends ss_pump

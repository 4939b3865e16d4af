* The four flags on C1 come from one rppd ladder on vdd, so they are ratiometric like vref.
* R 3.5 kohm, C1 80 pF, C2 1.5 pF: re-centred on the measured local Kvco, 0.80 to 1.58 GHz/V (C19).

.subckt loop_filter vctl vref pre ib rail_hi rail_lo inner_hi inner_lo vdd vss

* filter
XR vctl c1 vss rppd w=2u l=26.9u          ; 3.5 kohm, 2 um wide for matching to bias_gen's rppd
XC1a c1 vss cap_cmim w=81.6u l=81.6u      ; C1 = 8 x 10 pF
XC1b c1 vss cap_cmim w=81.6u l=81.6u
XC1c c1 vss cap_cmim w=81.6u l=81.6u
XC1d c1 vss cap_cmim w=81.6u l=81.6u
XC1e c1 vss cap_cmim w=81.6u l=81.6u
XC1f c1 vss cap_cmim w=81.6u l=81.6u
XC1g c1 vss cap_cmim w=81.6u l=81.6u
XC1h c1 vss cap_cmim w=81.6u l=81.6u
XC2 vctl vss cap_cmim w=31.6u l=31.6u     ; C2 = 1.5 pF

* precharge: transmission gates vref -> vctl and vref -> c1
XPpi preb pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XNpi preb pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XNt1 vctl pre vref vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u  ; vctl side: only C2, small and 2x L for low leakage
XPt1 vctl preb vref vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XNt2 c1 pre vref vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u        ; c1 side: ~1.5 kohm, 120 ns on 80 pF
XPt2 c1 preb vref vdd sg13_lv_pmos w=4u l=0.26u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u

* window thresholds: rppd ladder 34k / 22k / 40k / 22k / 32k (8 uA); inner_lo's tap sits 16 mV low for its pair's offset
XRl1 vdd vth_hi vss rppd w=0.5u l=64.7u
XRl2a vth_hi vth_ih vss rppd w=0.5u l=42.3u      ; 0.75 V tap
XRl2b vth_ih vth_il vss rppd w=0.5u l=77.0u
XRl2c vth_il vth_lo vss rppd w=0.5u l=42.5u      ; 0.45 V tap
XRl3 vth_lo vss vss rppd w=0.5u l=61.6u

* bias: ib 50 uA -> 5 uA tails
XNb ib ib vss vss sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u       ; diode for bias_gen's 50 uA
XNt th ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u   ; 5 uA tail of the high comparator
XNm pb ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u   ; 5 uA into the PMOS diode
XPb pb pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XPt tl pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u       ; 5 uA tail of the low comparator
XNti ti ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u  ; 5 uA tail of inner_hi
XPti tj pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u      ; 5 uA tail of inner_lo

* rail_hi: NMOS pair (inputs near 0.92 V), PMOS mirror load
XMh1 ah c1 th vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u       ; L 0.5u: offset a few mV
XMh2 oh vth_hi th vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMh3 ah ah vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMh4 oh ah vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u      ; oh rises when c1 > vth_hi
XIh1p ohb oh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XIh1n ohb oh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XIh2p rail_hi ohb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XIh2n rail_hi ohb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u

* rail_lo: PMOS pair (inputs near 0.28 V), NMOS mirror load
XMl1 al c1 tl vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XMl2 ol vth_lo tl vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XMl3 al al vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMl4 ol al vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u      ; ol falls when c1 < vth_lo
XIlp rail_lo ol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XIln rail_lo ol vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u

* inner_hi: as rail_hi, at 0.75 V
XMi1 ai c1 ti vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMi2 oi vth_ih ti vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMi3 ai ai vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMi4 oi ai vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XIi1p oib oi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XIi1n oib oi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XIi2p inner_hi oib vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XIi2n inner_hi oib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u

* inner_lo: as rail_lo, at 0.45 V
XMj1 aj c1 tj vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XMj2 oj vth_il tj vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XMj3 aj aj vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMj4 oj aj vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XIjp inner_lo oj vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XIjn inner_lo oj vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u

Cwc1 c1 vss 5f   ; ~50 um from the C1 array to the comparators
.ends loop_filter

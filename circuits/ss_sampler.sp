* ss_sampler: bootstrapped NMOS sub-sampler on the oscillator's d4+/d4- (Fortiq architecture,
* "Sub-sampling detector and pump").
*
* Ports: inp inn   d4+ d4- (DC near vdd, about 250 mV a side at 6.4 GHz)
*        clk clkb  tracks while clk is high, holds when clk falls. In the loop clk = refb and
*                  clkb = ref, so it holds on ref's rising edge. Only clkb drives devices (the
*                  bootstrap needs no other phase); clk is kept so the dummy is the same cell
*                  with the two clocks exchanged, and each clock line carries one cell.
*        outp outn held pair on 20 fF cap_cmim each (kT/C 0.45 mV), to ss_pump's gates.
*
* Why AC-coupled: d4 sits near vdd (drain line fed through a choke), so an NMOS switch passing it
* would need its gate bootstrapped to about 2.5 V, 2.5 V above its bulk. A 100 fF cap_cmim per side
* moves the signal to a switch-side level vb of about 0.35 V, set by an rppd divider and 20 kohm
* feeds (high-pass corner 72 MHz, 1/90 of 6.4 GHz). The held swing is Cc/(Cc+Ch+Cpar) of d4's,
* about 0.8; ss_pump's Gm is set so that Kpd (sampler and pump together) is 1.25 uA/rad.
*
* Bootstrap (per side): during hold (clkb high) Cb is charged to vdd (Mc1 pulls its bottom to vss,
* Mc2 its top to vdd) and the switch gate is pulled to vss through Mcas/Moff. During track
* (clkb low) Mon puts Cb's top on the gate and Mb puts its bottom on vb, the switch side's DC
* level, so the gate sits about 1.05 V above the input's mean: the switch's Vgs is 1.05 V at the
* input's zero crossing, where the loop samples in lock, and moves with the signal elsewhere.
* Mb goes to vb and not to the switch input because the charge that lifts the gate (about 5 fC)
* then comes from vb's 0.5 pF and not from d4 through Cc: the common-mode kick on d4 fell from
* 4.3 to 0.28 fC a side (failure note "ss_sampler: kick on d4"). The hold instant is clkb's rising edge
* through Moff. The top-plate PMOS (Mc2, Mon) sit in their own well on the top plate (tp/tn).
* A second instance with clk and clkb exchanged, its outputs on nothing but its own hold caps,
* is the dummy that keeps d4's load equal in track and hold (design review R5).
*
* Devices: 14 transistors, 4 rppd, 7 cap_cmim.
.subckt ss_sampler inp inn clk clkb outp outn vdd vss

* switch-side bias vb = 0.35 V: 70k/30k divider (12 uA), decoupled by 0.5 pF
XRt vdd vb vss rppd w=0.5u l=134u
XRb vb vss vss rppd w=0.5u l=57u
XCvb vb vss cap_cmim w=18.3u l=18.3u

* ---- side p ----
XCcp inp ap cap_cmim w=8.16u l=8.16u       ; 100 fF coupling: 0.8 of d4's swing reaches the hold cap
XRfp ap vb vss rppd w=0.5u l=38.5u          ; 20 kohm feed: DC level only, 0.6% of Cc's reactance load
XMswp ap gp outp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   ; switch: ~1.2 kohm at Vgs 1.05 V (track corner ~6.6 GHz on 20 fF: held swing 0.7 of d4, lock 40 degrees early)
XChp outp vss cap_cmim w=3.65u l=3.65u     ; 20 fF hold: kT/C 0.45 mV
XCbp tp bp cap_cmim w=5.16u l=5.16u        ; 40 fF bootstrap: 8x the gate-side parasitics
XMbp bp gp vb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u  ; Cb bottom to vb while tracking: the gate charge comes from vb, not from d4
XMc1p bp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; Cb bottom to vss while holding
XMc2p tp gp vdd tp sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u   ; Cb top to vdd while holding; off once the gate is boosted
XMonp gp clkb tp tp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u      ; Cb top onto the gate at track start: sets the track edge
XMcsp gp vdd cp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u       ; cascode: Moff sees at most vdd-Vt of the boosted gate
XMofp cp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u     ; gate discharge: sets the hold instant

* ---- side n (same) ----
XCcn inn an cap_cmim w=8.16u l=8.16u
XRfn an vb vss rppd w=0.5u l=38.5u
XMswn an gn outn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XChn outn vss cap_cmim w=3.65u l=3.65u
XCbn tn bn cap_cmim w=5.16u l=5.16u
XMbn bn gn vb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMc1n bn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMc2n tn gn vdd tn sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMonn gn clkb tn tn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMcsn gn vdd cn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMofn cn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u

* wire loads
Cwap ap vss 2f   ; ~20 um of M2 from the coupling cap to the switch
Cwan an vss 2f
.ends ss_sampler

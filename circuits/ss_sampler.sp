* AC coupled: d4 sits near vdd, so the switch side rests at vb, about 0.35 V.
* Every device sees at most the supply (C7): Mon's gate x goes to vb while tracking, and Mb and
* Mc2 are driven by clk, not by the boosted gate.
* Mk and Mj cancel the clock feedthrough onto x and the gate while both float for a few ps;
* without them Mcs and Mon went 0.1 to 0.2 V past the supply.
* Rd is the boosted node's DC path, so decks have an operating point; it drains 3 mV a track.

.subckt ss_sampler inp inn clk clkb outp outn vdd vss

* switch-side bias vb = 0.35 V: 70k/30k divider (12 uA), decoupled by 0.5 pF
XRt vdd vb vss rppd w=0.5u l=134u
XRb vb vss vss rppd w=0.5u l=57u
XCvb vb vss cap_cmim w=18.3u l=18.3u

* side p
XCcp inp ap cap_cmim w=8.16u l=8.16u       ; 100 fF coupling: 0.8 of d4's swing reaches the hold cap
XRfp ap vb vss rppd w=0.5u l=38.5u          ; 20 kohm feed: DC level only, 0.6% of Cc's reactance load
XMswp ap gp outp vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ad=0.53p as=0.53p pd=2.35u ps=2.35u ; switch: 1.75 um at 0.9 V keeps the 1 um at 1.05 V's track bandwidth
XChp outp vss cap_cmim w=3.65u l=3.65u     ; 20 fF hold: kT/C 0.45 mV
XCbp tp bp cap_cmim w=5.16u l=5.16u        ; 40 fF bootstrap: with the gate node's 7 fF, 0.9 V of boost
XRdp tp vdd vss rhigh w=0.5u l=250u         ; DC path
XMbp bp clk vb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u    ; Cb bottom to vb while tracking
XMc1p bp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; Cb bottom to vss while holding
XMc2p tp clk vdd tp sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u   ; Cb top to vdd while holding
XMonp gp xp tp tp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u        ; Cb top onto the gate while tracking
XMyp xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u   ; Mon off while holding
XMzp xp clk vb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u        ; Mon on while tracking, its gate at vb
XCyp xp vss cap_cmim w=1.63u l=1.63u       ; 4 fF: x's overshoot as clk rises
XMjp xp clkb xp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u   ; cancels clk's feedthrough into x
XMcsp gp vdd cp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u       ; cascode: Moff sees at most vdd-Vt of the boosted gate
XMofp cp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u     ; gate discharge: sets the hold instant
XMkp cp clk cp vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.23p as=0.23p pd=1.35u ps=1.35u ; cancels clkb's feedthrough into c and the gate

* side n (same)
XCcn inn an cap_cmim w=8.16u l=8.16u
XRfn an vb vss rppd w=0.5u l=38.5u
XMswn an gn outn vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ad=0.53p as=0.53p pd=2.35u ps=2.35u
XChn outn vss cap_cmim w=3.65u l=3.65u
XCbn tn bn cap_cmim w=5.16u l=5.16u
XRdn tn vdd vss rhigh w=0.5u l=250u
XMbn bn clk vb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMc1n bn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMc2n tn clk vdd tn sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMonn gn xn tn tn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMyn xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMzn xn clk vb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XCyn xn vss cap_cmim w=1.63u l=1.63u
XMjn xn clkb xn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u
XMcsn gn vdd cn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMofn cn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMkn cn clk cn vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.23p as=0.23p pd=1.35u ps=1.35u

* wire loads
Cwap ap vss 2f   ; ~20 um of M2 from the coupling cap to the switch
Cwan an vss 2f
.ends ss_sampler

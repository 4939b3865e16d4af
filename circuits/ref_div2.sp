* Toggles on ref's falling edge, so clk's edges sit 2.5 ns from ckcnt's (design-review R8).
* No reset: both power-up states divide alike. d is dynamic while ref is high (2.5 ns).

.subckt ref_div2 ref clk vdd vss
* input inverter: loads ref with about 2 fF
XMIp refn ref vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; drives the toggle's four clock gates (about 2 fF) in a few tens of ps
XMIn refn ref vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1u ps=1u ; 2:1 for equal edges
* TSPC toggle, clocked by refn (200 MHz): minimum devices as div_tspc's tspc_l
XMT1 n1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; p-latch input (data = d: toggle)
XMT2 a refn n1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; p-latch clock
XMT3 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; p-latch pull-down
XMT4 b refn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; precharge of b while refn is low
XMT5 b a n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; evaluate
XMT6 n2 refn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; evaluate clock
XMT7 d b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output pull-up
XMT8 d refn n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; output clock
XMT9 n3 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; output pull-down
* buffer: a small inverter keeps d's load near 1 fF, a 4x one drives the 30 fF root
XMB1p db d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; small: little load on the dynamic node d
XMB1n db d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; small
XMB2p clk db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; 30 fF in about 50 ps
XMB2n clk db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; 2:1 for equal edges
cwn refn vss 1f ; internal wire, about 10 um
.ends ref_div2

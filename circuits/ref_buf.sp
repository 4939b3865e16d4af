* ref_buf: 200 MHz reference receiver, always on (design-review R6): AC-coupled self-biased
* CMOS input, complementary rail-to-rail ref / refb that cross together
* The input coupling (CC with RF, 20 ns) settles within 0.1 ps of delay 116 / 146 / 91 ns after
* the reference starts (typ / slow / fast), well inside the sequencer's first 0.3 us wait (C21);
* at 2 pF with 40 kohm it took 80 ns a time constant and drifted 30 ps (docs/failures.md).
.subckt ref_buf refin ref refb vdd vss
XCC refin a cap_cmim w=25.8u l=25.8u ; 1 pF, >> the input's 5 fF, so the 0.4 V swing arrives whole
XRF n1 a vss rppd w=0.5u l=38.5u b=0 ; 20 kohm: self-bias of MI1 at its trip point; 20 ns with CC
* MI1: input inverter biased at its trip point; L = 0.2u for gain, small W for low class-A
* current (P/N 2.5 to centre the trip near vdd/2)
XMI1N n1 a vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMI1P n1 a vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1 ad=0.75p as=0.75p pd=3.1u ps=3.1u
* MI2, MI3: squaring stages, minimum L, taper x1 then x2
XMI2N n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMI2P n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMI3N n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMI3P n3 n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
* ref side: TG always on (matches MB's delay), then MA
XMT1 t vdd n3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMT2 t vss n3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
XMAN p t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMAP p t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
* refb side: MB, MC as MA
XMBN u n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMBP u n3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
XMCN q u vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMCP q u vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
* MX1, MX2: weak cross-coupled pair (a quarter of MA): aligns p and q's crossing without
* slowing their edges much
XMX1N q p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMX1P q p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMX2N p q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMX2P p q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
* drivers, equal on both sides: x3 taper into about 60 fF; P/N 2.7 (not 2) balances ref's
* rising edge against refb's falling one (benches/ref_buf.sp)
XMD1N pd p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XMD1P pd p vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.81p as=1.62p pd=3.3u ps=6.6u
XMD2N ref pd vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u
XMD2P ref pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XME1N qd q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
XME1P qd q vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.81p as=1.62p pd=3.3u ps=6.6u
XME2N refb qd vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u
XME2P refb qd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
* cwp, cwq: the split nodes' local wiring, equal by layout symmetry: about 2 fF each
cwp p vss 2f
cwq q vss 2f
.ends ref_buf

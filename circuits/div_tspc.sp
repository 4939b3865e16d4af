* div_tspc: four TSPC toggles from cml2cmos's 3.2 GHz to div32 (200 MHz), one more to ckcnt (100 MHz)
* While osc_en is low every stage is cleared to the state it passes through in each clock-high
* half (d low, a low, b high) and its buffer holds the next clock high, so the whole top has an
* operating point; without it the dynamic nodes float at DC (docs/failures.md).
.subckt div_tspc in osc_en div32 ckcnt vdd vss
Xcp clr osc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; clear driver: ten small gates
Xcn clr osc_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
X1 in q1 clr osc_en vdd vss tspc_h ; 3.2 GHz in
X2 q1 q2 clr osc_en vdd vss tspc_m ; 1.6 GHz in
X3 q2 q3 clr osc_en vdd vss tspc_l
X4 q3 q4 clr osc_en vdd vss tspc_l
X5 q4 q5 clr osc_en vdd vss tspc_l
* output buffers: the stage's own buffer is the next stage's clock, so these only add drive
Xb4p div32 q4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; PFD clock pin and wire
Xb4n div32 q4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
Xb5p ckcnt q5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; counter clock wire
Xb5n ckcnt q5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
cwd32 div32 vss 5f ; to pfd_dz, about 50 um
cwck ckcnt vss 10f ; to the logic, about 100 um
.ends div_tspc

* sized for 3.2 GHz at slow (1.14 V, 125 C)
.subckt tspc_h ck out clr clrb vdd vss
Xp1 n1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; p-latch input, 1.5x the NMOS
Xp2 a ck n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; p-latch clock
Xn1 a d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u ; p-latch pull-down
Xp3 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; precharge
Xn2 b a n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; evaluate
Xn3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; evaluate clock
Xp4 d b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; output pull-up
Xn4 d ck n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; output clock
Xn5 n3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; output pull-down
Xip out d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; buffer: next stage's four clock gates
Xin out d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u
Xka a clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; clear: minimum, off in use
Xkd d clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
Xkb b clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
.ends tspc_h

* 1.6 GHz
.subckt tspc_m ck out clr clrb vdd vss
Xp1 n1 d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; p-latch input
Xp2 a ck n1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; p-latch clock
Xn1 a d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1u ps=1u ; p-latch pull-down
Xp3 b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; precharge
Xn2 b a n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; evaluate
Xn3 n2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; evaluate clock
Xp4 d b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; output pull-up
Xn4 d ck n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output clock
Xn5 n3 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output pull-down
Xip out d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; buffer
Xin out d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1u ps=1u
Xka a clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; clear
Xkd d clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
Xkb b clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
.ends tspc_m

* 0.8 GHz and below: minimum devices
.subckt tspc_l ck out clr clrb vdd vss
Xp1 n1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; p-latch input
Xp2 a ck n1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; p-latch clock
Xn1 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; p-latch pull-down
Xp3 b ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; precharge
Xn2 b a n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; evaluate
Xn3 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; evaluate clock
Xp4 d b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output pull-up
Xn4 d ck n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; output clock
Xn5 n3 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; output pull-down
Xip out d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; buffer
Xin out d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
Xka a clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; clear
Xkd d clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
Xkb b clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
.ends tspc_l

* div_tspc: four TSPC divide-by-2 stages, 3.2 GHz -> div32 (200 MHz, the oscillator over 32),
* and one more -> ckcnt (100 MHz, the oscillator over 64). Fortiq architecture, Helper loop.
*   in    : CMOS clock from cml2cmos
*   div32 : to pfd_dz's div input;  ckcnt : to fortiq_ctrl's Gray counter
* Each stage is the nine-device true single-phase flip-flop with its inverted output fed back to
* its data (a toggle); its output node d clocks the next stage directly (no buffer inverter: the
* output stage p4 / n4-n5 drives the next stage's four clock gates and its own feedback). Every
* output changes on a rising edge of the stage before it, once every two of its clock periods.
* Start-up (no reset): a toggle flip-flop has no illegal state, so each stage divides by exactly 2
* from its first few clock edges whatever its power-up state; only the phase of div32 and ckcnt
* against the oscillator is arbitrary, which the helper loop's PFD and the counter (which
* counts edges, not phase) don't care about. The dynamic nodes are refreshed every clock cycle;
* the slowest stage (tspc_l, clocked at 200 MHz) holds its nodes for 2.5 ns.
* Devices: 9 MOS a stage, 45 MOS in all, plus 2 output-buffer inverters: 49 MOS.
.subckt div_tspc in div32 ckcnt vdd vss
X1 in q1 vdd vss tspc_h ; 3.2 GHz in, fast stage
X2 q1 q2 vdd vss tspc_m ; 1.6 GHz in
X3 q2 q3 vdd vss tspc_l ; 0.8 GHz in
X4 q3 q4 vdd vss tspc_l ; 0.4 GHz in, q4 = div32 before its buffer
X5 q4 q5 vdd vss tspc_l ; 0.2 GHz in, q5 = ckcnt before its buffer
* output buffers (two inverters each would double the count: one inverter, so div32 = not q4;
* it toggles on q4's falling edges, which is only a fixed half-period shift of the same 200 MHz)
Xb4p div32 q4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; drives the PFD flip-flop's clock and wire
Xb4n div32 q4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; output NMOS
Xb5p ckcnt q5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; drives the counter's clock wire
Xb5n ckcnt q5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; output NMOS
cwd32 div32 vss 5f ; wire to pfd_dz, about 50 um
cwck ckcnt vss 10f ; wire to the logic, about 100 um
.ends div_tspc

* TSPC toggle stage, sized for 3.2 GHz input at the slow corner (1.14 V, 125 C)
.subckt tspc_h ck d vdd vss
Xp1 n1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; p-latch input, 1.5x the NMOS for its weaker mobility
Xp2 a ck n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; p-latch clock, in series with xp1
Xn1 a d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u ; p-latch pull-down
Xp3 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; precharge of b while ck is low
Xn2 b a n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; evaluate
Xn3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; evaluate clock
Xp4 d b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u ; output pull-up: drives the next stage's clock gates (about 4 fF)
Xn4 d ck n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; output clock
Xn5 n3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; output pull-down
.ends tspc_h

* TSPC toggle stage for 1.6 GHz input
.subckt tspc_m ck d vdd vss
Xp1 n1 d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; p-latch input
Xp2 a ck n1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; p-latch clock
Xn1 a d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1u ps=1u ; p-latch pull-down
Xp3 b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; precharge
Xn2 b a n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; evaluate
Xn3 n2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; evaluate clock
Xp4 d b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.4u ps=1.4u ; output pull-up
Xn4 d ck n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output clock
Xn5 n3 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output pull-down
.ends tspc_m

* TSPC toggle stage for 0.8 GHz and below: minimum devices
.subckt tspc_l ck d vdd vss
Xp1 n1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; p-latch input
Xp2 a ck n1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; p-latch clock
Xn1 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; p-latch pull-down
Xp3 b ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; precharge
Xn2 b a n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; evaluate
Xn3 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; evaluate clock
Xp4 d b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; output pull-up
Xn4 d ck n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; output clock
Xn5 n3 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; output pull-down
.ends tspc_l

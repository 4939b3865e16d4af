* fll_pump: the helper loop's charge pump, 100 uA into the loop filter's vctl node.
* Fortiq architecture, Helper loop. Ports as in docs/interfaces.md.
*   up dn : from pfd_dz (CMOS, active high): up sources 100 uA into vctl, dn sinks 100 uA
*   en    : high while the FLL acts; low after handover: both branches open, output high impedance
*   ib    : 50 uA sourced in by bias_gen, sunk by the diode mnb
* Topology: mirrored current sources at the rails, an enable switch and a pulse switch in series
* on each side. With en low each branch holds two devices off in series (the enable switch and,
* between pulses, the pulse switch), which keeps the leakage into vctl far below 1 fC a cycle
* (bench pump_tb prints it at the slow, hot corner).
* Devices: 13 MOS (sg13_lv).
.subckt fll_pump up dn en ib vctl vdd vss
* bias: 50 uA diode, 2x mirrors. L = 0.5 um for output resistance at a Vds of 0.3 V;
* wide for a small overdrive (about 0.12 V) so the sources stay saturated at vctl 0.3..0.9 V
Xmnb ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; diode of the 50 uA input
Xmns ns ib vss vss sg13_lv_nmos w=9u l=0.5u ng=4 ad=1.35p as=2.025p pd=5.7u ps=8.55u ; 100 uA sink: 2.25x the diode, which makes up for its lower Vds
Xmnm pm ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u ; about 90 uA into the PMOS diode
Xmpd pm pm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=2.4p as=3p pd=10.4u ps=13u ; PMOS diode, 100 uA
Xmps ps pm vdd vdd sg13_lv_pmos w=18u l=0.5u ng=8 ad=2.7p as=3.375p pd=11.4u ps=14.25u ; 100 uA source: 1.125x the diode for its lower Vds
* switches: the enable switch sits next to the source, the pulse switch next to vctl
Xsen ne en ns vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; enable, L = 2x min (a 1 um L was tried: more leakage at 125 C, see failures)
Xsdn vctl dn ne vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; dn pulse switch, short: little charge, little headroom
Xspe pe enb ps vdd sg13_lv_pmos w=8u l=0.26u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u ; enable, PMOS 2x the NMOS
Xsup vctl upb pe vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; up pulse switch
* inverters for the PMOS gates
Xiup upb up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; up inverter, drives the 4 um switch
Xiun upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; up inverter
Xiep enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; en inverter (static)
Xien enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; en inverter
.ends fll_pump

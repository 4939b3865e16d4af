* Enable acts on the sources' gates, so the up side holds only two PMOS in the 0.3 V above
* vctl = 0.9 V; a series enable device gave 69 uA there (docs/failures.md).

.subckt fll_pump up dn en ib vctl vdd vss
* bias: 50 uA diode, 2x mirrors. L = 0.5 um for output resistance at a Vds of 0.3 V;
* wide for a small overdrive (about 0.12 V) so the sources stay saturated at vctl 0.3..0.9 V
Xmnb ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; diode of the 50 uA input
Xpn ib en ng vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; gate pass: ng follows the diode while en is high (no DC current through it)
Xqn ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; ties ng to vss while en is low: NMOS sources off
Xmns ns ng vss vss sg13_lv_nmos w=8.4u l=0.5u ng=4 ad=1.26p as=1.89p pd=5.4u ps=8.1u ; 100 uA sink: 2.1x the diode, which makes up for its lower Vds (95..104 uA at vctl 0.3..0.9 V, typical)
Xmnm pm ng vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u ; about 90 uA into the PMOS diode; off with en low
Xmpd pm pm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=2.4p as=3p pd=10.4u ps=13u ; PMOS diode
Xpp pg enb pm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; gate pass: pg follows the PMOS diode while en is high
Xqp pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; ties pg to vdd while en is low: PMOS source off
Xmps ps pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=2.4p as=3p pd=10.4u ps=13u ; 100 uA source: equal to the PMOS diode, whose 90 uA its higher Vsd lifts to 100 (102..94 uA at vctl 0.3..0.9 V, typical)
* pulse switches next to vctl
Xsdn vctl dn ns vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; dn pulse switch, short: little charge, little headroom
Xsup vctl upb ps vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u ; up pulse switch: 4 um, about 30 mV at vctl 0.9 V (6 um gave 1.5 uA more there and twice the off leakage at slow)
* inverters for the PMOS gates
Xiup upb up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u ; up inverter, drives the 6 um switch
Xiun upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u ; up inverter
Xiep enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u ; en inverter (static)
Xien enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u ; en inverter
.ends fll_pump

* div2_cml: CML divide-by-2 of the oscillator's d4 (6.4 GHz) to 3.2 GHz.
* Fortiq architecture, Helper loop. Ports as in docs/interfaces.md.
*   inp inn : d4+ / d4- (about 250 mV a side around a DC level near vdd); AC coupled here
*   ib      : 50 uA sourced in by bias_gen, sunk by the diode mnb
*   outp outn : 3.2 GHz CML, swing set by I*R of the loads (see the loads' comment)
* Topology: two tail-less CML latches in a master-slave loop, the slave's outputs crossed back into
* the master. The clock pair of each latch is its own current source: its gates sit at the
* diode voltage of mnb (through rb*), and d4 is coupled onto them by cc*. With no tail device the
* stack is load + data pair + clock pair, which keeps every device saturated at 1.14 V.
* Input capacitance on d4: cc (about 54 fF) in series with two clock-device gates (about 6 fF
* with Miller) plus the bias resistor: about 6 fF a side (bench helper_unit.sp prints the
* figure measured in .ac).
* Devices: 13 MOS (sg13_lv), 6 rppd, 2 cap_cmim.
.subckt div2_cml inp inn ib outp outn vdd vss
* bias: ib into a diode; clock devices are 4x its width, so about 0.2 mA a device at rest
Xmnb ib ib vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.225p as=0.225p pd=1.35u ps=1.35u ; diode, same L as the clock devices so the ratio holds over corners
Xrbp ckp ib vss rppd w=0.5u l=40u ; about 21 kohm: with cc gives a 140 MHz high-pass, far below 5.5 GHz
Xrbn ckn ib vss rppd w=0.5u l=40u ; the same for the other side
Xccp inp ckp cap_cmim w=6u l=6u ; 54 fF: passes about 90% of d4 onto the clock gates
Xccn inn ckn cap_cmim w=6u l=6u ; 54 fF, the other side
* loads: rppd about 1.2 kohm each: latch-pair gain gm*R about 3 (0.7 kohm gave about 1: no
* regeneration, see failures); at about 0.35 mA a latch the swing is about 0.4 V a side
Xr1p vdd m1p vss rppd w=1u l=4.4u ; master load
Xr1n vdd m1n vss rppd w=1u l=4.4u ; master load
Xr2p vdd outp vss rppd w=1u l=4.4u ; slave load (its outputs are the cell's outputs)
Xr2n vdd outn vss rppd w=1u l=4.4u ; slave load
* master latch: tracks while ckp is high (d = slave output crossed: divide by 2)
Xm1c1 t1 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=2.1u ps=4.2u ; clock device, track half; 4x the diode
Xm1c2 h1 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=2.1u ps=4.2u ; clock device, hold half
Xm1dp m1n outn t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; data pair: sized for about 0.2 V of overdrive margin at the slave swing
Xm1dn m1p outp t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; data pair
Xm1lp m1n m1p h1 vss sg13_lv_nmos w=2.06u l=0.13u ng=1 ad=0.618p as=0.618p pd=2.66u ps=2.66u ; latch pair: loop gain above 1 at the hold current. 3% wider than its twin on purpose: a symmetric simulation sits at the metastable point and never divides; the few-mV offset breaks that and is small against 0.35 V swing
Xm1ln m1p m1n h1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; latch pair
* slave latch: tracks while ckn is high
Xm2c1 t2 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=2.1u ps=4.2u ; clock device, track half
Xm2c2 h2 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=2.1u ps=4.2u ; clock device, hold half
Xm2dp outn m1p t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; data pair (as the master's)
Xm2dn outp m1n t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; data pair
Xm2lp outn outp h2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; latch pair
Xm2ln outp outn h2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u ; latch pair
* outputs
cwo1 outp vss 2f ; wire to cml2cmos, about 20 um
cwo2 outn vss 2f ; wire to cml2cmos, about 20 um
.ends div2_cml

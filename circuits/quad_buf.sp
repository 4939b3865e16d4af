* quad_buf: quadrature tap buffer and CML driver with a 4-bit switched-capacitance skew trim.
* Fortiq architecture, Quadrature path. One instance on the I tap (g1), one on the Q tap (g3).
*
* inp/inn : gate-line tap, about 250 mV a side at 6.4 GHz around the gate line's DC bias
*           (0.6..0.8 V, set by the oscillator); the input DC is taken from the tap.
* ib      : 50 uA sourced in by bias_gen; it flows through rbias into the diode MB0, so the pin
*           sits near 0.93 V (it also biases the driver's gates).
* trim3..0: CMOS code, binary, trim3 the MSB; the I buffer holds code 8. Each set bit adds
*           capacitance on both outputs: a higher code, a later output.
* outp/outn: CML, into 100 fF a side (interpolators) and the phase comparator.
*
* Tap buffer: the input devices XM1/XM2 are two sg13_lv_nmos w=4u l=0.13u ng=4, common-source
* with sources on vss; the oscillator's dummy tap loads copy these two devices (their drains on
* vdd differ only by Cgd Miller, about 2 fF against 378 fF a section). A tailed pair of them
* starves at a 0.6..0.8 V tap (failure note "quad_buf: tap pair starved"). Stage 1 is AC coupled
* into the driver, so its current (0.1..0.5 mA over tap bias and corner) does not bias the driver.
* Trim node: the driver's outputs (200 ohm into 100 fF of interpolator, about 15 fF of wire and
* comparator, and the trim bank): the output pole sits near 6.4 GHz, where added C moves the phase
* most for the swing it costs.
* Driver: 2.5 mA tail (about 2.2 mA measured) into 200 ohm loads, pair at l=0.26u for duty.
* Trim switch nodes: a minimum PMOS (0.15u x 0.5u, about 70 kohm) pulls each node to vdd while
* its bit is low, so no node floats (a floating node made the operating point singular at fast)
* and the off switch's junction sits reverse biased at vdd, its smallest C. An rppd of 100 kohm
* there shrank the trim from 5.0 to 3.7 ps (its own C on the node); with the PMOS it grew to 5.3.
* Measured at typical, nominal models (benches/quad_trim.sp, buffer alone from a 25 ohm source,
* tap 0.7 V): trim range 5.32 ps, 12.3 degrees, code 0 to 15; steps 1.10 degree (0 to 1), 0.79
* (8 to 9), 0.63 (14 to 15); 0.29 V pk-pk differential out at code 8 (0.34 at code 0, 0.25 at
* code 15). On the oscillator's taps (quad bench, typical) each buffer draws about 3.7 mA: the
* gate line's DC of about 0.85 vdd opens stage 1 wider than a 0.7 V tap.
* Devices: 22 MOS (14 sg13_lv_nmos, 8 sg13_lv_pmos), 7 rppd, 10 cap_cmim, 4 wire loads.

.subckt quad_buf inp inn ib trim0 trim1 trim2 trim3 outp outn vdd vss

* ---- bias: ib through rbias (7.5 kohm, 0.37 V) into a diode; v(ib) biases the driver's gates
XRBI ib nb vss rppd w=1u l=29u                                              $ 7.5 kohm: lifts the driver gates 0.37 V above the diode
XMB0 nb nb vss vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ 25 uA a finger of 1u/0.26u
XMT2 tl2 nb vss vss sg13_lv_nmos w=100u l=0.26u ng=100 ad=15p as=15.3p pd=80u ps=81.6u $ 50 fingers per 1: 2.5 mA driver tail

* ---- tap buffer: two common-source devices, sources on vss (input devices fixed by the
* ---- oscillator's dummy loads). No tail: a tailed pair of these devices starves at a 0.6 V tap.
XM1 sn inp vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u   $ fixed: copied by the dummy tap loads; 0.18 mA at a 0.7 V tap
XM2 sp inn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u   $ fixed: copied by the dummy tap loads
XR1 vdd sn vss rppd w=1u l=2.7u     $ 700 ohm: gain about 1.3 at 6.4 GHz into the coupling cap; 0.13 V DC drop at a 0.7 V tap
XR2 vdd sp vss rppd w=1u l=2.7u     $ 700 ohm
XCC1 sn gn cap_cmim w=13u l=13u     $ 250 fF coupling: 3x the trim node's C, 80 MHz high-pass with XRB; removes stage-1 offset
XCC2 sp gp cap_cmim w=13u l=13u     $ 250 fF
XRB1 gp ib vss rppd w=0.5u l=15.4u  $ 8 kohm bias feed to the driver gate: settles the coupling in 2 ns
XRB2 gn ib vss rppd w=0.5u l=15.4u  $ 8 kohm
cwa1 gp vss 4f                      $ wire estimate: 40 um of M2/M3 from the coupling cap to the driver and trim bank
cwa2 gn vss 4f                      $ wire estimate: same route, mirrored

* ---- skew trim on the driver's outputs: each bit a cap_cmim to an NMOS switch to vss, on both
* ---- sides. The output pole (200 ohm into about 130 fF) sits near 6.4 GHz, where added C moves
* ---- the phase most for the swing it costs; at the driver's input the stage-1 pole is near
* ---- 1.7 GHz and added C only attenuated (failure note "quad_buf: trim range 7 degrees").
* ---- Binary areas and switch widths, so the off-state (cap in series with the switch's junction)
* ---- keeps the same share in every bit and the steps stay binary.
XC0n outp c0n cap_cmim w=2.2u l=2.2u
XMS0n c0n trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u     $ LSB 7.3 fF: about 0.8 degree with its off C
XMU0n c0n trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC0p outn c0p cap_cmim w=2.2u l=2.2u
XMS0p c0p trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u     $ same on the other side: no duty skew
XMU0p c0p trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC1n outp c1n cap_cmim w=3.15u l=3.15u
XMS1n c1n trim1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ 2x LSB; 2x width keeps R_on C equal
XMU1n c1n trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC1p outn c1p cap_cmim w=3.15u l=3.15u
XMS1p c1p trim1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ 2x LSB
XMU1p c1p trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC2n outp c2n cap_cmim w=4.4u l=4.4u
XMS2n c2n trim2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u     $ 4x LSB
XMU2n c2n trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC2p outn c2p cap_cmim w=4.4u l=4.4u
XMS2p c2p trim2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u     $ 4x LSB
XMU2p c2p trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC3n outp c3n cap_cmim w=6.25u l=6.25u
XMS3n c3n trim3 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=2.4p as=2.7p pd=12.8u ps=14.4u       $ 8x LSB
XMU3n c3n trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node
XC3p outn c3p cap_cmim w=6.25u l=6.25u
XMS3p c3p trim3 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=2.4p as=2.7p pd=12.8u ps=14.4u       $ 8x LSB
XMU3p c3p trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ DC path while the bit is low: node to vdd (about 70 kohm), so no floating node

* ---- CML driver into 100 fF a side
XM3 outn gp tl2 vss sg13_lv_nmos w=24u l=0.26u ng=24 ad=3.6p as=3.9p pd=19.2u ps=20.4u   $ l=2x min: the kit's 2 nm length mismatch does not shrink with w, and sets duty; Vgs 0.75
XM4 outp gn tl2 vss sg13_lv_nmos w=24u l=0.26u ng=24 ad=3.6p as=3.9p pd=19.2u ps=20.4u   $ matched to XM3
XR3 vdd outn vss rppd w=8u l=6.0u   $ 200 ohm: 0.25 V a side, pole near 7 GHz with 100 fF; 48 um2 for matching
XR4 vdd outp vss rppd w=8u l=6.0u   $ 200 ohm
cwo1 outp vss 5f                    $ wire estimate: 50 um to the interpolator bus tap
cwo2 outn vss 5f                    $ wire estimate: same route

.ends quad_buf

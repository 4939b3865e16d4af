* quad_buf: gate-line tap buffer and CML driver into 100 fF a side, 4-bit switched-capacitance skew trim
* (a higher code, a later output) and an always-on duty loop. One on the I tap (g1), one on the Q tap (g3).
* The tap devices XM1/XM2 are copied by the oscillator's dummy tap loads: change them together.

.subckt quad_buf inp inn ib lag trim0 trim1 trim2 trim3 outp outn vdd vss

* ---- bias: bias_gen's 50 uA straight into the diode, so its output keeps 0.6 V of Vsd (C8)
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=0.26u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ 12.5 uA a finger of 1u/0.26u
XMT2 tl2 ib vss vss sg13_lv_nmos w=200u l=0.26u ng=200 ad=30p as=30.3p pd=160u ps=161.6u $ 50 per diode finger: 2.5 mA; 200u for a Vdsat under 0.2 V at slow

* ---- duty loop: the driver's outputs averaged and compared by a large pair whose loads set the
* ---- driver's gate bias (about vdd - 0.18 V); a high mean on outp lowers gp and raises gn
XRS1 outp sfp vss rppd w=0.5u l=38u  $ 20 kohm into 0.5 pF: 10 ns, the loop's dominant pole
XRS2 outn sfn vss rppd w=0.5u l=38u  $ 20 kohm
XCS1 sfp vss cap_cmim w=18.3u l=18.3u
XCS2 sfn vss cap_cmim w=18.3u l=18.3u
XMA0 ta ib vss vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ 100 uA
XMA1 vgp sfp ta vss sg13_lv_nmos w=40u l=2u ng=8 ad=6p as=7.5p pd=43u ps=54u      $ 80 um2: its offset is the duty residual, 3 mV a percent
XMA2 vgn sfn ta vss sg13_lv_nmos w=40u l=2u ng=8 ad=6p as=7.5p pd=43u ps=54u      $ matched
XRL1 vdd vgp vss rppd w=2u l=27.7u   $ 3.6 kohm: the driver's gates 0.18 V below vdd, its tail 0.1 V over Vdsat
XRL2 vdd vgn vss rppd w=2u l=27.7u   $ 3.6 kohm

* ---- tap buffer: two common-source devices, sources on vss (input devices fixed by the
* ---- oscillator's dummy loads). No tail: a tailed pair of these devices starves at a 0.6 V tap.
XM1 sn inp vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u   $ fixed: copied by the dummy tap loads; 0.18 mA at a 0.7 V tap
XM2 sp inn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u   $ fixed: copied by the dummy tap loads
XR1 vdd sn vss rppd w=1u l=2.7u     $ 700 ohm: gain about 1.3 at 6.4 GHz into the coupling cap; 0.13 V DC drop at a 0.7 V tap
XR2 vdd sp vss rppd w=1u l=2.7u     $ 700 ohm
XCC1 sn gn cap_cmim w=13u l=13u     $ 250 fF coupling: 3x the trim node's C, 80 MHz high-pass with XRB; removes stage-1 offset
XCC2 sp gp cap_cmim w=13u l=13u     $ 250 fF
XRB1 gp vgp vss rppd w=0.5u l=15.4u $ 8 kohm bias feed to the driver gate: settles the coupling in 2 ns
XRB2 gn vgn vss rppd w=0.5u l=15.4u $ 8 kohm
cwa1 gp vss 4f                      $ wire estimate: 40 um of M2/M3 from the coupling cap to the driver and trim bank
cwa2 gn vss 4f                      $ wire estimate: same route, mirrored

* ---- skew trim on the driver's outputs, where the pole (200 ohm into about 130 fF) sits near
* ---- 6.4 GHz: each bit a cap_cmim to an NMOS switch to vss on both sides, binary areas and switch
* ---- widths; an off bit's node is pulled to vdd by a minimum PMOS, so no node floats.
* ---- The phase is an arctangent of C: the LSB is sized for a 0.8 degree step at code 0, the
* ---- largest; steps shrink to about 0.45 degree at code 15.
XC0n outp c0n cap_cmim w=1.91u l=1.91u
XMS0n c0n trim0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.23p as=0.45p pd=1.4u ps=2.8u   $ LSB 5.5 fF
XMU0n c0n trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC0p outn c0p cap_cmim w=1.91u l=1.91u
XMS0p c0p trim0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.23p as=0.45p pd=1.4u ps=2.8u
XMU0p c0p trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC1n outp c1n cap_cmim w=2.71u l=2.71u
XMS1n c1n trim1 vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.45p as=0.6p pd=3u ps=4u          $ 2x LSB, 2x width: R_on C equal
XMU1n c1n trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC1p outn c1p cap_cmim w=2.71u l=2.71u
XMS1p c1p trim1 vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.45p as=0.6p pd=3u ps=4u
XMU1p c1p trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC2n outp c2n cap_cmim w=3.83u l=3.83u
XMS2n c2n trim2 vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=0.9p as=1.2p pd=6u ps=8u          $ 4x LSB
XMU2n c2n trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC2p outn c2p cap_cmim w=3.83u l=3.83u
XMS2p c2p trim2 vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=0.9p as=1.2p pd=6u ps=8u
XMU2p c2p trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC3n outp c3n cap_cmim w=5.42u l=5.42u
XMS3n c3n trim3 vss vss sg13_lv_nmos w=12u l=0.13u ng=12 ad=1.8p as=2.1p pd=12u ps=14u      $ 8x LSB
XMU3n c3n trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XC3p outn c3p cap_cmim w=5.42u l=5.42u
XMS3p c3p trim3 vss vss sg13_lv_nmos w=12u l=0.13u ng=12 ad=1.8p as=2.1p pd=12u ps=14u
XMU3p c3p trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
* ---- lag: tied high in the I buffer, low in the Q buffer. The oscillator's g3 tap reaches the Q
* ---- output about 5.5 degrees late at typical with both buffers at one code; this centres the
* ---- Q code's search near code 8 with I held at 8.
XCLn outp cln cap_cmim w=6u l=6u
XMSLn cln lag vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=2.4p as=2.7p pd=12.8u ps=14.4u    $ 54 fF: about 5.5 degrees at code 8
XMULn cln lag vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XCLp outn clp cap_cmim w=6u l=6u
XMSLp clp lag vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=2.4p as=2.7p pd=12.8u ps=14.4u
XMULp clp lag vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u

* ---- CML driver into 100 fF a side
XM3 outn gp tl2 vss sg13_lv_nmos w=40u l=0.26u ng=40 ad=6p as=6.3p pd=32u ps=33.6u   $ l=2x min for matching; 40u lowers Vgs so the tail keeps its headroom at slow
XM4 outp gn tl2 vss sg13_lv_nmos w=40u l=0.26u ng=40 ad=6p as=6.3p pd=32u ps=33.6u   $ matched to XM3
XR3 vdd outn vss rppd w=8u l=6.0u   $ 200 ohm: 0.25 V a side, pole near 7 GHz with 100 fF; 48 um2 for matching
XR4 vdd outp vss rppd w=8u l=6.0u   $ 200 ohm
cwo1 outp vss 5f                    $ wire estimate: 50 um to the interpolator bus tap
cwo2 outn vss 5f                    $ wire estimate: same route

.ends quad_buf

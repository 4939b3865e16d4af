* The CDS plates are reset while clk is low, so the operating point (clk low) holds them at vcm.

.subckt phase_cmp ip in qp qn inv clk ib dac0 dac1 dac2 dac3 dac4 pe vdd vss

* ---- bias: bias_gen's 50 uA straight into the diode (C8). The lower pairs' gates hang an I x R
* ---- below vdd and the upper quads' gates sit at vdd: bias_gen's current rises 16% at slow, with
* ---- rppd 10% up, so every I x R drop grows by a quarter there
XMB  ib ib vss vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ 6.25 uA a finger: wide tails with a low Vdsat
XMBL vbl ib vss vss sg13_lv_nmos w=4u l=0.26u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u    $ 25 uA
XRBL vdd vbl vss rppd w=1u l=27u     $ 7 kohm: 0.18 V at 25 uA, 0.27 V at slow's current

* ---- control
* ---- chop drive, m = inv XOR ck, taken from rst so that m and mb flip after the plates float.
* ---- A splitter makes ct (ck) and cc (its complement), a crossbar on inv swaps them, and two equal
* ---- chains drive m and mb: both values of inv use the same devices into the same loads, so the
* ---- delay and the edges do not depend on it (design review E17: a kit xor2 and inv did).
XDI0 invb inv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u        $ crossbar controls from equal inverters: with inv
XDI1 invb inv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ straight from the port, the two settings' delays
XDI2 invi invb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u       $ differed by 4..5 ps at slow
XDI3 invi invb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDR0 cr rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u          $ one small gate on rst
XDR1 cr rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDA0 cca cr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u         $ splitter, complement: inverter, then an always-on
XDA1 cca cr vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u          $ gate in place of the true path's second inverter
XDE0 cca vdd cc vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
XDE1 cca vss cc vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=18.4u ps=23u           $ wide: carries the rising edge
XDB0 cta cr vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 ad=0.69p as=0.69p pd=5.2u ps=5.2u      $ splitter, true: two inverters; these sizes set ct
XDB1 cta cr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u          $ against cc (m and mb within 3.0 ps at three corners)
XDB2 ct cta vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u
XDB3 ct cta vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
XDK0 cc ct vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u           $ weak pair: ct and cc cross together
XDK1 cc ct vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDK2 ct cc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDK3 ct cc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDT0 ct invb ma vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u          $ crossbar: inv low, ct to m's chain
XDT1 ct invi ma vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u
XDT2 cc invi ma vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u          $ inv high, cc to m's chain
XDT3 cc invb ma vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u
XDT4 cc invb mba vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u
XDT5 cc invi mba vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u
XDT6 ct invi mba vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u
XDT7 ct invb mba vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u
XDP0 mi ma vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=3.6p as=4.2p pd=27.6u ps=32.2u       $ predriver
XDP1 mi ma vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u
XDP2 mbi mba vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=3.6p as=4.2p pd=27.6u ps=32.2u
XDP3 mbi mba vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u
XDF0 m mi vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28 ad=8.4p as=9p pd=64.4u ps=69u            $ output: two 40u steering gates and 10 fF of wire
XDF1 m mi vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=3.6p as=4.2p pd=27.6u ps=32.2u        $ in 43..47 ps (10..90 %) at slow
XDF2 mb mbi vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28 ad=8.4p as=9p pd=64.4u ps=69u
XDF3 mb mbi vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=3.6p as=4.2p pd=27.6u ps=32.2u
XDM0 mi mbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u          $ weak pairs: the two chains cross together
XDM1 mi mbi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDM2 mbi mi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDM3 mbi mi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDL0 m mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XDL1 m mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDL2 mb m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XDL3 mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
cwm m vss 10f                        $ wire estimate: 60 um of metal 2 to both cells' steering gates
cwmb mb vss 10f                      $ wire estimate: same route, beside m
XICN ckn ck vdd vss sg13g2_inv_2          $ latch clock: evaluates while clk is low
XDR rst ckn vdd vss sg13g2_dlygate4sd1_1  $ reset follows ckn late: the latch decides before the plates are held
XIRS rstb rst vdd vss sg13g2_inv_1        $ PMOS reset switches, active low

* ---- the XOR takes the buffers' outputs through coupling caps: a PMOS mux there lost 2/3 of the
* ---- swing at slow. Each port line drives one cell's upper quad and the other cell's lower pairs.
* ---- With the upper quads on the buffers' CM (vdd - 0.3 V at slow) the tails had 58 mV at slow.
XCL1 ip gilp cap_cmim w=10u l=10u    $ 150 fF: about 4x the two 10u lower gates
XCL2 in giln cap_cmim w=10u l=10u    $ 150 fF
XCU1 qp gqlp cap_cmim w=10u l=10u    $ 150 fF
XCU2 qn gqln cap_cmim w=10u l=10u    $ 150 fF
XRL1 gilp vbl vss rppd w=0.5u l=38u  $ 20 kohm feed, 80 MHz high-pass
XRL2 giln vbl vss rppd w=0.5u l=38u  $ 20 kohm
XRU1 gqlp vbl vss rppd w=0.5u l=38u  $ 20 kohm
XRU2 gqln vbl vss rppd w=0.5u l=38u  $ 20 kohm
XCU3 ip giup cap_cmim w=10u l=10u    $ 150 fF: upper quads' feeds, as the lower pairs'; gates at vdd
XCU4 in giun cap_cmim w=10u l=10u    $ 150 fF
XCU5 qp gqup cap_cmim w=10u l=10u    $ 150 fF
XCU6 qn gqun cap_cmim w=10u l=10u    $ 150 fF
XRU3 giup vdd vss rppd w=0.5u l=38u  $ 20 kohm
XRU4 giun vdd vss rppd w=0.5u l=38u  $ 20 kohm
XRU5 gqup vdd vss rppd w=0.5u l=38u  $ 20 kohm
XRU6 gqun vdd vss rppd w=0.5u l=38u  $ 20 kohm

* ---- symmetric XOR: two Gilbert cells at 0.25 mA each on one pair of loads; cell A has I on its
* ---- lower pairs and Q on its upper quad, cell B the reverse, so the source nodes' lag (about 30
* ---- degrees at 6.4 GHz) enters with opposite signs and the zero stays at 90 degrees.
* ---- Each cell has a straight and a crossed lower pair; m steers the tail between them, so the
* ---- product changes sign between the halves of clk (the CDS) with only DC current switched.
* ---- m low: straight, xn low while I and Q differ.
XMTA txa ib vss vss sg13_lv_nmos w=40u l=0.26u ng=40 ad=6p as=6.3p pd=32u ps=33.6u   $ 5x the diode: 0.25 mA
XSA1 sa1 mb txa vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.3p pd=32u ps=33.6u   $ steering: 40u, at 20u it dropped 0.12 V at slow
XSA2 sa2 m txa vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.3p pd=32u ps=33.6u
XMLA1 ua gilp sa1 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u  $ straight
XMLA2 ub giln sa1 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMLA3 ub gilp sa2 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u  $ crossed
XMLA4 ua giln sa2 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUA1 xp gqup ua vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u  $ 10u for a low Vgs: ua high enough for the lower pairs
XMUA2 xn gqun ua vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUA3 xn gqup ub vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUA4 xp gqun ub vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMTB txb ib vss vss sg13_lv_nmos w=40u l=0.26u ng=40 ad=6p as=6.3p pd=32u ps=33.6u   $ cell B: Q on the lower pairs, I on the upper quad
XSB1 sb1 mb txb vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.3p pd=32u ps=33.6u
XSB2 sb2 m txb vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=6p as=6.3p pd=32u ps=33.6u
XMLB1 uc gqlp sb1 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMLB2 ud gqln sb1 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMLB3 ud gqlp sb2 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMLB4 uc gqln sb2 vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUB1 xp giup uc vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUB2 xn giun uc vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUB3 xn giup ud vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUB4 xp giun ud vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XRX1 vdd xp vss rppd w=2.6u l=12.1u  $ 1.2 kohm: 0.28 V at the balanced point, 0.33 V at slow, leaves the upper quads 0.27 V; 31 um2 (800 ohm of 3 um2 gave 2.6 mV of offset)
XRX2 vdd xn vss rppd w=2.6u l=12.1u  $ 1.2 kohm
cwx1 xp vss 4f                       $ wire estimate: 40 um joining both cells to the averager
cwx2 xn vss 4f                       $ wire estimate: same route

* ---- averagers
XRA1 xp ap vss rppd w=1u l=4.6u     $ 1.2 kohm: tau (1.2k + 1.2k) x 0.4 pF, about 1 ns: settled within the 5 ns half period
XRA2 xn an vss rppd w=1u l=4.6u     $ 1.2 kohm
XCA1 ap vss cap_cmim w=16.3u l=16.3u $ 0.4 pF
XCA2 an vss cap_cmim w=16.3u l=16.3u $ 0.4 pF

* ---- preamplifier 1: gain about 5 on the averaged difference, input CM 0.9 V, output CM 0.8 V.
* ---- (At the XOR's old 1.0 V CM its pair sat in triode with a gain of 2.) Its offset is removed
* ---- by the CDS, so it is sized for settling: phase A gives it 5 ns to charge the CDS caps.
XMP0 tp ib vss vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u   $ 50 uA tail, a copy of the bias diode
XMP1 pn ap tp vss sg13_lv_nmos w=16u l=0.52u ng=8 ad=2.4p as=3p pd=12.8u ps=16u      $ 1.6 uA/um, weak inversion; l=0.52u: the kit's 2 nm length mismatch
XMP2 pp an tp vss sg13_lv_nmos w=16u l=0.52u ng=8 ad=2.4p as=3p pd=12.8u ps=16u      $ matched
XRP1 vdd pn vss rppd w=1u l=61.5u    $ 16 kohm: 0.4 V drop at 25 uA; at 24 kohm the pair had 0.12 V of Vds at slow
XRP2 vdd pp vss rppd w=1u l=61.5u    $ 16 kohm
* ---- preamplifier 1b: a copy of preamplifier 1 after it, also ahead of the plates, so the slope
* ---- there is about 4x and the offset after the plates (preamplifier 2, latch) 4x fewer degrees
XMO0 to ib vss vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u   $ 50 uA tail
XMO1 rn pp to vss sg13_lv_nmos w=16u l=0.52u ng=8 ad=2.4p as=3p pd=12.8u ps=16u   $ gate pp: rn carries pn's sign
XMO2 rp pn to vss sg13_lv_nmos w=16u l=0.52u ng=8 ad=2.4p as=3p pd=12.8u ps=16u   $ matched
XRO1 vdd rn vss rppd w=1u l=61.5u    $ 16 kohm
XRO2 vdd rp vss rppd w=1u l=61.5u    $ 16 kohm

* ---- CDS: series caps from preamplifier 1b to preamplifier 2, far plates reset to vcm in phase A.
* ---- Crossed (rn, with pn's sign, to la) so that la - lb = (phase A) - (phase B) carries pe's old sign.
XCS1 rn la cap_cmim w=5.2u l=5.2u    $ 40 fF: 3x preamplifier 2's gate; at 80 fF preamplifier 1 did not settle in phase A
XCS2 rp lb cap_cmim w=5.2u l=5.2u    $ 40 fF
XMR1 la rstb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   $ reset, PMOS: Vgs -0.8 V at vcm; small for little injected charge
XMR2 lb rstb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   $ matched
XRC1 vdd vcm vss rppd w=0.5u l=51.3u  $ 26.7 kohm over 40 kohm: vcm = 0.6 vdd, leaves preamplifier 2's tail and pair 0.2 V each at slow
XRC2 vcm vss vss rppd w=0.5u l=77u    $ 40 kohm
XCC vcm vss cap_cmim w=14u l=14u      $ 0.3 pF: holds vcm while the plates are reset
* ---- preamplifier 2: a copy of the old preamplifier, between the floating plates and the latch:
* ---- with the latch on the plates its kickback (0.15 V) reached preamplifier 1 and decided
XMQ0 tq ib vss vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u   $ 50 uA tail, a copy of the bias diode
XMQ1 qn2 la tq vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ small gate against the 40 fF plates; its offset counts divided by stage 1's gain
XMQ2 qp2 lb tq vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ matched
XRQ1 vdd qn2 vss rppd w=1u l=61.5u    $ 16 kohm: 0.4 V drop, output CM about 0.75 V
XRQ2 vdd qp2 vss rppd w=1u l=61.5u    $ 16 kohm

* ---- offset DAC for the tracking trim, on the XOR's loads (design review E25). The XOR's slope goes
* ---- as its input swing squared, which falls at slow and rises at fast, so the units copy a device
* ---- in strong inversion on vbl, not ib: 52 / 122 / 244 nA a unit at slow / typ / fast.
* ---- The CDS removes anything static here: ct and cc swap the two sums between xp and xn each half
* ---- of clk, on ck's phase and not inv's, so both searches see the DAC with one sign.
* ---- PMOS bit switches pass the units whose bit is 0: ds carries 31 - code units against 15.5 on df.
XDRF vdr vbl vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u      $ 0.80 / 1.75 / 3.21 uA; saturated at fast's 0.64 V
XDPD vdr vdr vdd vdd sg13_lv_pmos w=5.5u l=8u ng=2 ad=0.8p as=1.7p pd=6.5u ps=13u        $ sets the unit: 6 to 8 codes a trim step
XDU0 du0 vdr vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u      $ unit; 0.25 V across it at fast, 0.28 at typ
XDU1 du1 vdr vdd vdd sg13_lv_pmos w=0.6u l=8u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XDU2 du2 vdr vdd vdd sg13_lv_pmos w=1.2u l=8u ng=1 ad=0.4p as=0.4p pd=3.1u ps=3.1u
XDU3 du3 vdr vdd vdd sg13_lv_pmos w=2.4u l=8u ng=1 ad=0.7p as=0.7p pd=5.5u ps=5.5u
XDU4 du4 vdr vdd vdd sg13_lv_pmos w=4.8u l=8u ng=2 ad=0.7p as=1.4p pd=5.5u ps=11u
XDUF df vdr vdd vdd sg13_lv_pmos w=4.65u l=8u ng=1 ad=1.4p as=1.4p pd=10u ps=10u        $ 15.5 units, fixed
XDS0 du0 dac0 ds vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDS1 du1 dac1 ds vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDS2 du2 dac2 ds vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDS3 du3 dac3 ds vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
XDS4 du4 dac4 ds vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
XDX1 ds cc xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ crossbar: xp and xn each see one ct and one cc
XDX2 ds ct xn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ gate, so the edges' charge cancels there
XDX3 df cc xn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XDX4 df ct xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ---- StrongARM latch on ckn: precharged while clk is high, decides on its falling edge
XBC ck clk vdd vss sg13g2_buf_2
XMC0 cs ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ clocked tail
XMC1 x1 qp2 cs vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u       $ input at 0.6 V CM; its offset counts divided by both preamplifiers' gain
XMC2 x2 qn2 cs vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u       $ matched
XMC3 on op x1 vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ latch NMOS, 2x the first cut: regenerates before x1/x2 collapse
XMC4 op on x2 vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ latch NMOS
XMC5 on op vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u    $ latch PMOS
XMC6 op on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u    $ latch PMOS
XMC7 on ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge
XMC8 op ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge
XMC9 x1 ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge of the inner nodes: no memory
XMC10 x2 ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   $ precharge

* ---- equal inverters on on/op (one input each), then a NOR SR latch that holds the decision
* ---- through the precharge phase: on falling (ap > an) sets q; q and qb carry equal loads
XIS s on vdd vss sg13g2_inv_1
XIR r op vdd vss sg13g2_inv_1
XN1 q  r qb vdd vss sg13g2_nor2_1
XN2 qb s q  vdd vss sg13g2_nor2_1
XIV2 pb q vdd vss sg13g2_inv_1
XIV4 pbd qb vdd vss sg13g2_inv_1
XIV3 pe pb vdd vss sg13g2_inv_1

.ends phase_cmp

* phase_cmp: I/Q phase-error comparator. Fortiq architecture, Quadrature path.
*
* ip/in, qp/qn : the I and Q buffers' CML outputs (about 0.13 V a side around 1.0 V, 6.4 GHz)
* inv          : CMOS. Low: I on the XOR's lower pair, Q on its upper quad (plain search).
*                High (chopped search): Q on the lower pair and I, inverted, on the upper quad,
*                so XOR becomes XNOR (the logic inverts pe) and I and Q exchange ports: the mean
*                of the plain and chopped codes cancels both the comparator's offset and the
*                delay difference between the XOR's two ports (design review R10).
* clk          : 100 MHz CMOS; the comparator decides on its rising edge
* ib           : 50 uA sourced in by bias_gen; flows through rbias into a diode (pin near 0.75 V)
* pe           : CMOS; high when ap > an, i.e. I-to-Q spacing above 90 degrees (inv low). The
*                logic inverts pe in the chopped search.
*
* Chain: input mux of matched PMOS switches (each buffer output sees one on and one off switch in
* either state, each XOR port likewise) -> each port line AC coupled to one lower-pair gate (biased
* at v(ib)) and one upper-quad gate pair (biased at vbu, about vdd - 0.2 V, near the buffers'
* common mode) -> symmetric XOR: two Gilbert cells at 0.25 mA, ports exchanged between them,
* summed on 800 ohm loads -> rppd/cap_cmim averagers (tau about 1.9 ns) -> resistive preamplifier
* (gain about 7, second pole about 1.8 ns, output CM 0.6 V) -> StrongARM latch -> equal inverters
* -> NOR SR latch -> pe.
* Measured, typical, nominal models, hand runs of this cell alone:
*   comparator section from DC sources through 20 kohm: decides +/-0.5 mV correctly at typ, slow
*   and fast, input CM 0.9 and 1.05 V;
*   whole cell from CML sources (0.13 V a side through 200 ohm, 100 fF): -1 uV at 90 degrees,
*   0.26 mV/degree, sign flipped by inv; with 30 fF added on one port (a test copy) the plain and
*   chopped zero crossings sit at 105.6 and 74.4 degrees, mean 90.0.
* Supply at typical: about 0.63 mA static (XOR 0.5, preamp 0.05, vbu 0.025, bias 0.05); the
* latch draws only on clk edges.
* Devices: 38 MOS (sg13_lv), 16 rppd, 13 cap_cmim, 6 wire loads, kit cells 2 nor2_1, 6 inv_1, 1 buf_2.

.subckt phase_cmp ip in qp qn inv clk ib pe vdd vss

* ---- bias
XRBI ib nb vss rppd w=1u l=15.4u                                            $ 4 kohm: v(ib) = diode + 0.2 V, the lower pair's gate bias; leaves the tail 0.15 V
XMB  nb nb vss vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u    $ 25 uA a finger
XMV  vbu nb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   $ one finger: 25 uA through XRV
XRV  vdd vbu vss rppd w=0.5u l=15.4u                                        $ 8 kohm: vbu = vdd - 0.2 V, the upper quad's gate bias, near the buffers' CM
XCV  vbu vss cap_cmim w=12u l=12u                                           $ 0.2 pF: holds vbu against the feeds' common-mode ripple

* ---- control
XIV1 invb inv vdd vss sg13g2_inv_1

* ---- input mux: PMOS at the buffers' 1.0 V common mode (Vgs -1 V when on, about 400 ohm).
* ---- lower port (lip, lin): I straight while inv low, Q straight while inv high.
* ---- upper port (uip, uin): Q straight while inv low, I crossed while inv high.
XPL1 lip inv ip vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ I to lower, on while inv low
XPL2 lin inv in vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ same size in all eight: equal loads
XPL3 lip invb qp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u  $ Q to lower, on while inv high
XPL4 lin invb qn vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XPU1 uip inv qp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ Q to upper, on while inv low
XPU2 uin inv qn vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
XPU3 uip invb in vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u  $ I crossed to upper, on while inv high: XNOR
XPU4 uin invb ip vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u

* ---- each of the four port lines feeds two coupling caps: one to a lower-pair gate (biased at
* ---- v(ib)) and one to an upper-quad gate pair (biased at vbu); all four lines load alike
XCL1 lip gilp cap_cmim w=5.8u l=5.8u $ 50 fF: 3x a 10u lower gate
XCL2 lin giln cap_cmim w=5.8u l=5.8u $ 50 fF
XCL3 lip giup cap_cmim w=5.8u l=5.8u $ 50 fF: 3x two 5u upper gates
XCL4 lin giun cap_cmim w=5.8u l=5.8u $ 50 fF
XCU1 uip gqlp cap_cmim w=5.8u l=5.8u $ 50 fF
XCU2 uin gqln cap_cmim w=5.8u l=5.8u $ 50 fF
XCU3 uip gqup cap_cmim w=5.8u l=5.8u $ 50 fF
XCU4 uin gqun cap_cmim w=5.8u l=5.8u $ 50 fF
XRL1 gilp ib vss rppd w=0.5u l=38u   $ 20 kohm feed, 120 MHz high-pass
XRL2 giln ib vss rppd w=0.5u l=38u   $ 20 kohm
XRL3 giup vbu vss rppd w=0.5u l=38u  $ 20 kohm
XRL4 giun vbu vss rppd w=0.5u l=38u  $ 20 kohm
XRU1 gqlp ib vss rppd w=0.5u l=38u   $ 20 kohm
XRU2 gqln ib vss rppd w=0.5u l=38u   $ 20 kohm
XRU3 gqup vbu vss rppd w=0.5u l=38u  $ 20 kohm
XRU4 gqun vbu vss rppd w=0.5u l=38u  $ 20 kohm
cwm1 lip vss 2f                      $ wire estimate: 20 um from the mux to each pair of coupling caps
cwm2 lin vss 2f
cwm3 uip vss 2f
cwm4 uin vss 2f

* ---- symmetric XOR: two Gilbert cells at 0.25 mA each, summed on one pair of loads; cell A has
* ---- the lower port (l) on its lower pair, cell B the upper port (u). A Gilbert cell's lower
* ---- input lags its upper by the source nodes' pole (1/gm of the upper devices into their C:
* ---- 32 degrees at 6.4 GHz measured in a single cell); the two cells see it with opposite signs,
* ---- so the sum reads cos(phi) cos(L) and its zero stays at 90 degrees. xn low while the ports differ.
XMTA txa nb vss vss sg13_lv_nmos w=10u l=0.26u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ 5x the diode: 0.25 mA
XMTB txb nb vss vss sg13_lv_nmos w=10u l=0.26u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ 0.25 mA
XMLA1 ua gilp txa vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u  $ 12.5 uA/um: Vgs about 0.57 V; 10u = the two 5u upper gates on the other cap
XMLA2 ub giln txa vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u  $ matched
XMUA1 xp gqup ua vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u  $ ports equal: pulls xp low; small for a high gm/C at ua
XMUA2 xn gqun ua vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u  $ ports differ
XMUA3 xn gqup ub vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u  $ ports differ
XMUA4 xp gqun ub vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u  $ ports equal
XMLB1 uc gqlp txb vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u  $ as cell A, ports exchanged
XMLB2 ud gqln txb vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u
XMUB1 xp giup uc vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
XMUB2 xn giun uc vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
XMUB3 xn giup ud vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
XMUB4 xp giun ud vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
XRX1 vdd xp vss rppd w=1u l=3.1u     $ 800 ohm: 0.2 V at the balanced point, 0.4 V fully switched
XRX2 vdd xn vss rppd w=1u l=3.1u     $ 800 ohm
cwx1 xp vss 4f                       $ wire estimate: 40 um joining both cells to the averager
cwx2 xn vss 4f                       $ wire estimate: same route

* ---- averagers: tau = (0.8k + 4k) x 0.4 pF, about 1.9 ns
XRA1 xp ap vss rppd w=0.5u l=7.7u    $ 4 kohm
XRA2 xn an vss rppd w=0.5u l=7.7u    $ 4 kohm
XCA1 ap vss cap_cmim w=16.3u l=16.3u $ 0.4 pF
XCA2 an vss cap_cmim w=16.3u l=16.3u $ 0.4 pF

* ---- preamplifier: static gain about 7 on the averaged difference; moves the latch's input CM
* ---- from about 1.0 V to 0.6 V (low overdrive, high integration gain) and keeps its kickback off
* ---- the averagers. Without it the latch's inner nodes collapsed before its outputs parted and
* ---- the output loads' asymmetry decided (docs/failures.md, "comparator decides one way").
XMP0 tp nb vss vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ 50 uA tail, two fingers of the bias diode
XMP1 pn ap tp vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ 3 uA/um: near weak inversion, gm/Id about 15
XMP2 pp an tp vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ matched
XRP1 vdd pn vss rppd w=1u l=92u      $ 24 kohm: 0.6 V drop at 25 uA, output CM 0.6 V
XRP2 vdd pp vss rppd w=1u l=92u      $ 24 kohm
XCP1 pn vss cap_cmim w=6.3u l=6.3u   $ 60 fF: second pole, 1.8 ns with 24 kohm; ripple at 12.8 GHz under 0.1 mV
XCP2 pp vss cap_cmim w=6.3u l=6.3u   $ 60 fF

* ---- StrongARM latch, clocked by ck (clk buffered); op/on precharged high while ck is low
XBC ck clk vdd vss sg13g2_buf_2
XMC0 cs ck vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ clocked tail
XMC1 x1 pp cs vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u       $ input at 0.6 V CM; L=2x min for offset (chopped anyway)
XMC2 x2 pn cs vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u       $ matched
XMC3 on op x1 vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ latch NMOS, 2x the first cut: regenerates before x1/x2 collapse
XMC4 op on x2 vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ latch NMOS
XMC5 on op vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u    $ latch PMOS
XMC6 op on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u    $ latch PMOS
XMC7 on ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge
XMC8 op ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge
XMC9 x1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge of the inner nodes: no memory
XMC10 x2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   $ precharge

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

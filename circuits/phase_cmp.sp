* phase_cmp: I/Q phase-error comparator. Fortiq architecture, Quadrature path.
*
* ip/in, qp/qn : the I and Q buffers' CML outputs (about 0.1 V a side around 1.0 V, 6.4 GHz)
* inv          : CMOS; high crosses Q into the XOR, so XOR becomes XNOR (the chopped search)
* clk          : 100 MHz CMOS; the comparator decides on its rising edge
* ib           : 50 uA sourced in by bias_gen; flows through rbias into a diode (pin near 0.7 V)
* pe           : CMOS; high when the XOR output's average is high, i.e. I-to-Q spacing above 90
*                degrees (inv low). The logic inverts pe in the chopped search.
*
* Chain: matched PMOS crossbars on both inputs (I fixed straight, Q straight or crossed by inv, so
* both paths see one on switch and one off switch) -> Gilbert XOR with I on the lower pair (AC
* coupled, biased at v(ib)) and Q on the upper quad (DC from the buffers) -> rppd/cap_cmim
* averagers (tau about 9 ns) on both outputs -> StrongARM latch -> NAND SR latch -> pe.
* The weak L=0.13u NMOS (18 uA/um at Vgs 0.6 V) sets low current densities in the stack:
* 10 uA/um keeps Vgs near 0.55 V so lower pair and tail both stay saturated at 1.14 V.
* Supply at typical: 0.05 + 0.2 mA static; the comparator and latch draw only on clk edges.
* Devices: 27 MOS (sg13_lv), 7 rppd, 4 cap_cmim, 2 wire loads, kit cells 2 nand2_1, 3 inv_1, 1 buf_2.
* Known open (docs/failures.md): the stacked XOR's lower (I) input lags by tens of degrees, which
* chopping keeps; the comparator decided one way in the first runs.

.subckt phase_cmp ip in qp qn inv clk ib pe vdd vss

* ---- bias
XRBI ib nb vss rppd w=1u l=11.5u                                           $ 3 kohm: v(ib) = diode + 0.15 V, the lower pair's gate bias
XMB  nb nb vss vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u    $ 25 uA a finger
XMT  tx nb vss vss sg13_lv_nmos w=8u l=0.26u ng=8 ad=1.2p as=1.5p pd=6.4u ps=8u      $ 4x: 0.2 mA XOR tail

* ---- control: invb for the Q crossbar
XIV1 invb inv vdd vss sg13g2_inv_1

* ---- crossbars: PMOS at the buffers' 1.0 V common mode (Vgs -1 V when on, about 400 ohm)
XPI1 ip vss lip vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ I straight, always on
XPI2 in vss lin vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ I straight, always on
XPI3 ip vdd lin vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ I cross, always off: matches the Q crossbar's load
XPI4 in vdd lip vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u   $ I cross, always off
XPQ1 qp inv uqp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u  $ Q straight, on while inv low
XPQ2 qn inv uqn vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u  $ Q straight
XPQ3 qp invb uqn vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u  $ Q cross, on while inv high
XPQ4 qn invb uqp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u  $ Q cross

* ---- I onto the lower pair: AC coupled, biased at v(ib) (about 0.7 V)
XCI1 lip gip cap_cmim w=6u l=6u     $ 54 fF: 4x the lower gate's C
XCI2 lin gin cap_cmim w=6u l=6u     $ 54 fF
XRI1 gip ib vss rppd w=0.5u l=38u   $ 20 kohm bias feed, 150 MHz high-pass
XRI2 gin ib vss rppd w=0.5u l=38u   $ 20 kohm

* ---- Gilbert XOR: xp high while I and Q differ
XML1 ua gip tx vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ 10 uA/um: Vgs 0.55, leaves the tail 0.15 V
XML2 ub gin tx vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ matched
XMU1 xp uqp ua vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ I high, Q high (equal): pulls xp low
XMU2 xn uqn ua vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ I high, Q low (differ): pulls xn low
XMU3 xn uqp ub vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ I low, Q high (differ): pulls xn low
XMU4 xp uqn ub vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.5p as=1.8p pd=8u ps=9.6u   $ I low, Q low (equal): pulls xp low
XRL1 vdd xp vss rppd w=1u l=7.7u    $ 2 kohm: 0.2 V swing, keeps the upper quad 0.15 V out of triode
XRL2 vdd xn vss rppd w=1u l=7.7u    $ 2 kohm
cwx1 xp vss 3f                      $ wire estimate: 30 um to the averager
cwx2 xn vss 3f                      $ wire estimate: same route

* ---- averagers: tau = (2k + 20k) x 0.4 pF, about 9 ns; ripple at 12.8 GHz well under 1 mV
XRA1 xp ap vss rppd w=0.5u l=38u    $ 20 kohm
XRA2 xn an vss rppd w=0.5u l=38u    $ 20 kohm
XCA1 ap vss cap_cmim w=16.3u l=16.3u $ 0.4 pF
XCA2 an vss cap_cmim w=16.3u l=16.3u $ 0.4 pF

* ---- StrongARM latch, clocked by ck (clk buffered); op/on precharged high while ck is low
XBC ck clk vdd vss sg13g2_buf_2
XMC0 cs ck vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ clocked tail
XMC1 x1 ap cs vss sg13_lv_nmos w=4u l=0.26u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ input, L=2x min for offset (chopped anyway)
XMC2 x2 an cs vss sg13_lv_nmos w=4u l=0.26u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u     $ input, matched
XMC3 on op x1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u     $ latch NMOS
XMC4 op on x2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u     $ latch NMOS
XMC5 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u    $ latch PMOS
XMC6 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u    $ latch PMOS
XMC7 on ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge
XMC8 op ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge
XMC9 x1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u    $ precharge of the inner nodes: no memory
XMC10 x2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u   $ precharge

* ---- SR latch holds the decision through the precharge phase: ap > an pulls on low, sets q
XN1 q  on qb vdd vss sg13g2_nand2_1
XN2 qb op q  vdd vss sg13g2_nand2_1
XIV2 pb q vdd vss sg13g2_inv_1
XIV3 pe pb vdd vss sg13g2_inv_1

.ends phase_cmp

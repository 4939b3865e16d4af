* pfd_dz: tri-state phase-frequency detector with a dead zone, for the helper loop (FLL).
* Fortiq architecture, Helper loop. Ports as in docs/interfaces.md.
*   ref : 200 MHz from ref_buf;  div : div32 from div_tspc (both CMOS, rising edges compared)
*   up dn : to fll_pump; high for the time by which ref (up) or div (dn) leads, less the dead zone
* Kit standard cells inside (SG13G2 transistors): sg13g2_dfrbpq_1 (two), sg13g2_nand2_1,
* sg13g2_dlygate4sd1_1 (reset delay), sg13g2_dlygate4sd2_1 and sg13g2_dlygate4sd3_1 (dead-zone
* delays) and sg13g2_and2_1.
* Reset: the two flip-flops (D tied high) are cleared by NAND(qu, qd) through a delay cell, so both
* are high for at least the reset delay on every comparison (no blind spot at zero phase error);
* the lagging flip-flop's pulse is this reset width.
* Dead zone: up = qu AND (qu delayed by sd3 + sd2 + sd2). The delay exceeds the reset width by the dead
* zone, so the lagging side never reaches the output and the leading side only once its lead
* exceeds the dead zone: a lead e gives an up pulse of about e - dead zone. Both delays are made
* of the same kind of cells, so the dead zone tracks the reset width over the corners.
* Devices: 2 x 32 (flip-flops) + 4 (nand) + 8 (reset delay) + 2 x (8 + 8 + 8 + 6) (dead-zone
* delays and ANDs) = 136 MOS, all inside kit cells.
.subckt pfd_dz ref div up dn vdd vss
Xfu qu ref vdd rstb vdd vss sg13g2_dfrbpq_1 ; up flip-flop, clocked by ref
Xfd qd div vdd rstb vdd vss sg13g2_dfrbpq_1 ; dn flip-flop, clocked by div
Xrn rn qu qd vdd vss sg13g2_nand2_1 ; both high: reset
Xrd rstb rn vdd vss sg13g2_dlygate4sd1_1 ; reset delay: the reset pulse must clear both flip-flops
* dead-zone gates
Xu1 qu1 qu vdd vss sg13g2_dlygate4sd3_1 ; about 0.35 ns
Xu2 qu2 qu1 vdd vss sg13g2_dlygate4sd2_1 ; about 0.17 ns
Xu3 qu3 qu2 vdd vss sg13g2_dlygate4sd2_1 ; about 0.17 ns: sets the dead zone near 250 ps
Xua up qu qu3 vdd vss sg13g2_and2_1 ; up only while qu has lasted longer than the delay
Xd1 qd1 qd vdd vss sg13g2_dlygate4sd3_1 ; the same for dn
Xd2 qd2 qd1 vdd vss sg13g2_dlygate4sd2_1 ; the same for dn
Xd3 qd3 qd2 vdd vss sg13g2_dlygate4sd2_1 ; the same for dn
Xda dn qd qd3 vdd vss sg13g2_and2_1 ; dn gate
cwu up vss 3f ; wire to fll_pump, about 30 um
cwd dn vss 3f ; wire to fll_pump, about 30 um
.ends pfd_dz

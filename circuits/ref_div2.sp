* ref_div2: divides ref (200 MHz) by 2 on its FALLING edge: clk at 100 MHz for the logic
*
* Fortiq architecture, "Bias, reference path and start-up": always on; clocking on ref's
* falling edge puts clk's edges 2.5 ns from ckcnt's (design-review R8).
* Kit cells: XI inverts ref, so the rising-edge flip-flop XF (sg13g2_dfrbp_1) takes ref's
* falling edge; D = Q_N toggles it; RESET_B is tied to vdd (the block has no reset input).
* Start: the flip-flop powers up in whichever state the supply ramp leaves it; both states
* divide alike, and clk's phase against ref's even/odd edges is of no consequence to the logic
* (ckcnt crosses into clk by a Gray counter).  XO buffers clk for the logic's clock root.
* Devices: inv_1 (2 MOS) + dfrbp_1 (30 MOS) + buf_2 (4 MOS) = 36 MOS; kit cells carry their own
* junction areas.
* Needs the kit's standard-cell netlist (sg13g2_stdcell.spice) included by the deck.

.subckt ref_div2 ref clk vdd vss
* XI: one inv_1: loads ref with about 3 fF
XI refn ref vdd vss sg13g2_inv_1
XF q qn refn qn vdd vdd vss sg13g2_dfrbp_1
* XO: buf_2 drives the clock-tree root (about 30 fF with its wire)
XO clk q vdd vss sg13g2_buf_2
.ends ref_div2

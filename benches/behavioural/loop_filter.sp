* Behavioural stand-in for loop_filter (not a product cell): R + C1, C2; no precharge or window.
.subckt loop_filter vctl vref pre ib rail_hi rail_lo vdd vss
r1 vctl c1 4.8k
c1 c1 vss 52p
c2 vctl vss 1.1p
rhi rail_hi vss 1meg
rlo rail_lo vss 1meg
.ends loop_filter

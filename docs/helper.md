# Helper loop datasheet (div2_cml, cml2cmos, div_tspc, pfd_dz, fll_pump)

Fortiq architecture, Helper loop. All figures are from schematic simulations (ngspice, kit
models, junction areas and wire-load estimates); none from a layout. Corners: typ (tt, 1.20 V,
27 C), slow (ss, wcs, 1.14 V, 125 C), fast (ff, bcs, 1.26 V, -40 C); crossings sc (ss, 1.14 V,
-40 C) and fh (ff, 1.14 V, 125 C).

## Chain at 6.4 GHz: div2_cml -> cml2cmos -> div_tspc -> pfd_dz

Bench `benches/helper_unit.sp` (d4 as a 250 mV-a-side sine around vdd through 25 ohm; 50 uA into
each ib; div32 into pfd_dz, ckcnt into a kit flip-flop), 42 ns, reduced by
`benches/helper_measure.sh` (edges) over 10..42 ns. The bench now takes div2_cml's and
cml2cmos's bias from bias_gen (30..81 uA at the crossings, docs/crossings.md); the tables here
were made with 50 uA sources and were not rerun on it.

| figure | typ | slow | fast |
|---|---|---|---|
| c32 / d4 period ratio | 2.0000 | 2.0000 | 2.0000 |
| ck32 / d4 | 2.0000 | 2.0000 | 2.0000 |
| div32 / d4 (edge interpolation reads 31.99x) | 31.995 | 31.993 | 31.996 |
| ckcnt / d4 | 64.000 | 64.000 | 64.000 |
| c32 rising after a d4 rising crossing, ps | 115.5 | 117.9 | 113.6 |
| cml2cmos, c32 -> ck32, ps | 151.7 | 209.5 | 108.9 |
| div_tspc, ck32 -> q1 -> q2, ps | 72.8 + 79.0 | 99.2 + 115.7 | 53.0 + 59.7 |
| div_tspc, q2 -> q3, then q3 -> div32, ps | 92.4 + 206.6 | 129.9 + 294.1 | 67.7 + 149.4 |
| d4 -> div32, sum of the above, ps | 718 | 836 | 485 |
| duty ck32 / div32 / ckcnt, % | 50.6 / 49.7 / 49.9 | 51.9 / 49.4 / 49.8 | 50.3 / 49.8 / 49.9 |
| supply current div2_cml, uA | 1005 | 892 | 1080 |
| cml2cmos, uA | 908 | 765 | 1083 |
| div_tspc, uA | 90.5 | 83.7 | 98.0 |
| pfd_dz (ref at 200 MHz), uA | 70.8 | 70.7 | 77.1 |

## Input range (div2_cml loaded by cml2cmos)

Hand deck (div2_cml and cml2cmos only, 6 ns); the CMOS output's rising-edge periods read 363/366
ps at 5.5 GHz and 261/264 ps at 7.6 GHz wherever it divides (3 ps steps).

| corner (duty of out at 0.57 V) | 5.5 GHz | 7.6 GHz |
|---|---|---|
| typ | divides, duty 50.6% | divides, duty 51.3% |
| slow | divides, 50.6% | divides, 62.9% |
| fast | divides, 50.6% | divides, 50.9% |
| fh | divides, 50.0% | divides, 51.1% |
| sc | divides, 51.6% | div2_cml divides; cml2cmos output stays high (open) |

## DC state

With no input swing the chain rests at logic levels: cml2cmos out = vdd (1.2 / 1.14 / 1.26 V),
div32 and ckcnt at 0 V (benches/helper_op.sp, typ, slow, fast; converges by source stepping).
The whole analog deck (the loop deck with `op` only, these cells swapped in) converges at typical by
source stepping and at slow and fast by ngspice's transient operating point; with the earlier
cml2cmos it gave nan at typical.

## fll_pump (benches/fll_pump_unit.sp, DC, vctl held at 0.3 / 0.6 / 0.9 V)

| figure | typ | slow | fast |
|---|---|---|---|
| up, uA | 101.9 / 101.1 / 93.8 | 95.9 / 94.6 / 77.0 | 109.6 / 108.8 / 104.2 |
| dn, uA | 95.2 / 103.2 / 104.5 | 90.9 / 99.1 / 100.4 | 97.2 / 107.6 / 109.6 |
| en low, no pulse, nA | 0.023 / 0.008 / 0.007 | 0.80 / 0.52 / 0.24 | 0.006 / 0.001 / 0.003 |
| en low, dn held high, nA | 1.2 / 1.7 / 2.1 | 16.6 / 23.1 / 26.9 | 0.09 / 0.18 / 0.24 |

## Not run here

pfd_dz's dead zone was not re-measured (circuit unchanged from the first round). No mismatch
run, no .ac of div2_cml's input capacitance (estimated about 7 fF a side: 54 fF in series with a
4 um clock gate), no plots yet.

## Device trim: div_tspc 59 -> 49 MOS, pfd_dz 136 -> 84 MOS

The tables above are from the first cells. div_tspc's stages now clock the next stage from their
output node d (no buffer inverter a stage); pfd_dz has a hand-made asymmetric reset NAND in place
of the delay cell and, a side, one slow inverter into a cap_cmim, an inv_1 and a nor2_1 in place
of three delay cells and an and2.

### Chain at 6.4 GHz with the trimmed cells (benches/helper_unit.sp, helper_measure.sh)

| figure | typ | slow | fast |
|---|---|---|---|
| div32 / d4 (edge interpolation) | 32.000 | 32.000 | 31.993 |
| ckcnt / d4 | 64.000 | 64.000 | 64.000 |
| div_tspc, ck32 -> q1 -> q2, ps | 76.7 + 89.2 | 106.6 + 126.0 | 56.9 + 65.9 |
| div_tspc, q2 -> q3, then q3 -> div32, ps | 97.9 + 175.8 | 134.1 + 251.2 | 70.1 + 128.4 |
| d4 -> div32, sum of the above with div2_cml and cml2cmos, ps | 707 | 945 | 544 |
| duty div32 / ckcnt, % | 50.4 / 50.1 | 50.4 / 50.2 | 50.2 / 50.1 |
| supply current div_tspc, uA | 71.4 | 66.5 | 77.5 |
| pfd_dz (ref at 200 MHz; dead-zone caps 3.7 / 3.85 um, since 3.55 / 3.7), uA | 47.7 | 37.3 | 47.5 |

### div_tspc with stage buffers and a clear (design-review C2)

Each stage's output is buffered again and clocks the next stage through its buffer; while osc_en
is low every stage is held in the state it passes through in each clock-high half (d low, a low,
b high), so the analog top has an operating point (76 MOS in all). Chain at 6.4 GHz, benches/helper_unit.sp
with benches/helper_measure.sh (schematic, one run a corner):

| figure | typ | slow | fast |
|---|---|---|---|
| div32 / d4 (edge interpolation, 42 ns run) | 31.995 | 31.993 | 31.996 |
| ckcnt / d4 | 64.000 | 64.000 | 64.000 |
| ck32 -> q1 -> q2, ps | 73.9 + 81.4 | 100.6 + 119.6 | 53.7 + 61.4 |
| q2 -> q3 -> q4, then q3 -> div32, ps | 96.6 + 132.6, 212.4 | 136.3 + 187.8, 303.1 | 70.7 + 97.0, 153.3 |
| duty div32 / ckcnt, % | 49.6 / 49.8 | 49.4 / 49.7 | 49.8 / 49.9 |
| supply current div_tspc, uA | 93.5 | 86.5 | 101.1 |

benches/helper_op.sp (osc_en low, no input swing) settles to logic levels at every corner: ck32
and q1 high, div32 and ckcnt low.

### pfd_dz, previous cell (benches/pfd_unit.sp, reduced by benches/pfd_measure.py)

ref and div as 200 MHz CMOS pulses through 100 ohm (40 ps edges); div's period 50 ps short, so
the lead of ref over div steps from +1 ns to -1 ns in 41 comparisons; loaded by fll_pump (en high,
50 uA into ib, vctl held at vdd/2). Dead zone: the lead at which up (dn) first reaches vdd/2,
interpolated between comparisons; the fit is the zero of a line through width against lead
(widths above 40 ps). Plot: docs/plots/pfd_deadzone.png.

| figure | typ | slow | fast |
|---|---|---|---|
| reset width (lagging flip-flop's pulse), ps | 325 | 455 | 235 |
| dead zone up / dn, ps | 265 / 266 | 575 / 590 | 126 / 123 |
| dead zone from the fit, up / dn, ps | 251 / 257 | 580 / 590 | 111 / 112 |
| slope of width against lead, up / dn | 1.03 / 1.02 | 1.12 / 1.07 | 1.01 / 1.00 |
| highest level of up / dn at a lead 40 ps or more inside the dead zone, V | 0.36 / 0.34 | 0.40 / 0.36 | 0.21 / 0.20 |
| supply current, uA | 43.7 | 38.6 | 48.5 |

Caps 3.55 um (up) and 3.7 um (dn): 265 ps at typical (250 sought), 123 ps at fast against the
89 ps floor. The spread (4.7x from fast to slow) is wider than the reset width's
(1.9x) because the dead zone is the difference of a slow inverter's delay and the reset width
(docs/failures.md, "pfd_dz: dead zone under 89 ps at fast"). Inside the dead zone the outputs
rise as runts near its edge (up to 0.40 V at slow, 40 ps inside), below the pump's
input inverter threshold on up; on dn they reach the switch gate directly (not quantified as
charge).

Edges of the input range, same bench (run_helper.sh with fin): slow at 7.6 GHz (3.8 GHz into
div_tspc, ck32 duty 64.9%) divides, div32 / d4 32.000, ckcnt / d4 64.000, div_tspc 77.4 uA; fh (ff,
1.14 V, 125 C, the leakiest dynamic nodes) at 5.5 GHz divides, 31.991 / 64.000, 60.1 uA.

Not run for the trimmed cells: sc at any frequency, fh at 6.4 GHz, the input range table, the DC
state (helper_op), mismatch.

### pfd_dz with the dead zone from the difference pulses (design-review C9)

The dead zone is now taken from du = qu and not qd (dd likewise), which holds the lead alone:
the lagging side's reset-width pulse is in neither. du charges 4 fF of cap_cmim through a 5.5 kohm
rppd and passes once that node crosses an inverter's threshold; the node is emptied at once when
du ends. The NOR that joins them drives an inverter and an inv_2, not the pump, so what passes is
rail to rail. A new output `slip` = qu or qd (kit or2) gives the raw pulses to fortiq_ctrl, which
samples it with clk 2.5 ns after the reference edge (C14). Ports: `ref div up dn slip vdd vss`.

Same bench and reduction as above (schematic, `benches/run_corners.sh pfd_unit typ slow fast`,
2.5 minutes of one core a corner on the loaded machine). Dead zone: the lead at which up (dn)
first reaches vdd/2; the fit is the zero of the line through width against lead. A runt is a
comparison whose peak lies between 10% and 90% of vdd. Plot: docs/plots/pfd_deadzone.png
(schematic, the three corners).

| figure | typ | slow | fast |
|---|---|---|---|
| dead zone up / dn, ps | 216 / 218 | 275 / 274 | 168 / 170 |
| dead zone from the fit, up / dn, ps | 131 / 136 | 179 / 182 | 104 / 106 |
| slope of width against lead, up / dn | 1.00 / 1.00 | 1.02 / 1.01 | 1.00 / 1.00 |
| highest level of up / dn 40 ps or more inside the dead zone, V | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 |
| runts in 41 comparisons, up / dn (peak, V) | 1 / 1 (0.30 / 0.21) | 0 / 0 | 1 / 1 (0.24 / 0.15) |
| reset width, ps | 320 | 455 | 235 |
| slip width at lead 0 / 1 ns, ps | 395 / 1355 | 555 / 1505 | 285 / 1255 |
| supply current, uA | 50.4 | 46.5 | 54.9 |

The spread from fast to slow is 1.64x (it was 4.7x): about half of the delay is the RC (the
rppd, the cap_cmim and as much again of drain and gate capacitance), the rest the gates', which
slow down 1.5x at slow. The two runts are the comparisons that land on the zone's edge (lead 200
ps at typ, 150 at fast): a pulse narrower than the buffer's edge; both stay below the pump's
input thresholds (the up inverter near vdd/2, the dn switch's Vt). Not run: the helper chain and
the model's hand-over with this cell, mismatch, the dead zone at a finer lead step.


# Bias, reference path and power-up: datasheet

Cells `bias_gen`, `ref_buf`, `ref_div2` (Fortiq architecture, "Bias, reference path and
start-up"; design-review R6). All figures are schematic simulations in ngspice 45 with the SG13G2
models, junction areas given, wire loads estimated; corners typ (tt, 1.20 V, 27 C), slow (ss, wcs,
1.14 V, 125 C), fast (ff, bcs, 1.26 V, -40 C). Runs: `benches/run_corners.sh BENCH typ slow fast`
(a run folder a bench and corner).

## Cells

| cell | devices | supply current at typ |
|---|---|---|
| bias_gen | 20 MOS, 3 rppd, 2 cap_cmim | 127 uA with bias_en = 0 (core 50, vref 75, start-up); 522 uA with bias_en = 1 and eight 50 uA loads |
| ref_buf | 26 MOS, 1 rppd, 1 cap_cmim | 101 uA (200 MHz, bench loads) |
| ref_div2 | 15 MOS (inverter, TSPC toggle, two-inverter buffer; was 40 with kit inv_1, dfrbp_1, buf_2) | 6.3 uA (200 MHz in, buf_4 + 20 fF load) |

## bias_gen (benches/bias_gen.sp)

| figure | typ | slow | fast |
|---|---|---|---|
| each ib_* output into a w=2u l=0.5u NMOS diode, bias_en = 1 (uA) | 49.4 | 58.1 (+18%) | 45.0 (-9%) |
| output with bias_en = 0 | 47 pA | 2.7 nA | 33 pA |
| vref (V), = vdd/2 (tracks the supply) | 0.600 | 0.570 | 0.630 |
| core on (nb > 0.4 V) on a 1 us ramp from 0 V (us) | 0.55 | 0.62 | 0.49 |
| output at the top of a quasi-static 0 -> vdd sweep (uA) | 49.4 | 58.1 | 45.0 |

vref: two equal rppd, about 4 kohm Thevenin with 2 pF; it tracks vdd, not process or temperature.
With the loop filter's 52 pF through its precharge switch, the time constant is about 0.2 us plus
the switch's share (estimate, not simulated).

## ref_buf (benches/ref_buf.sp)

Skew: ref rising minus refb falling, and refb rising minus ref falling, at vdd/2. Input coupling
1 pF with a 20 kohm feedback rppd (20 ns); one run a corner on the committed cell.

| figure | typ | slow | fast |
|---|---|---|---|
| skew, rising / falling, sine input (ps) | 4.1 / -0.6 | 6.3 / 0.8 | 3.8 / -0.1 |
| skew, rising / falling, square input (ps) | 3.9 / -0.4 | 6.1 / 0.9 | 3.6 / 0.0 |
| ref duty, sine / square (%) | 50.4 / 50.2 | 50.2 / 50.1 | 50.6 / 50.1 |
| refin -> ref delay, sine (ps) | 340 | 507 | 207 |
| refin -> ref delay, square, settled (ps) | 269.7 | 377.6 | 198.4 |
| square started at its mean level: delay within 0.1 ps of settled after (ns) | 116 | 146 | 91 |
| ref 20-80% rise, sine (ps) | 31 | 41 | 23 |
| supply current, sine (uA) | 109 | 97 | 124 |

The settling row is from a scratch deck (ref_buf loaded by ref_div2 and 30 fF a side, 400 ns);
with the first cut's 2 pF and 40 kohm the delay still moved 0.27 ps over ten cycles at 400 ns
(docs/failures.md).

## Power-up (benches/powerup.sp)

VDD 0 -> corner value in 1 us, reference (0.4 V sine) through 50 ohm from t = 0, bias_en = 0.
A full toggle: clk above 0.8 vdd(t), then below 0.2 vdd(t).

| figure | typ | slow | fast |
|---|---|---|---|
| first full toggle of clk after the ramp starts (us) | 0.500 (vdd 0.60 V) | 0.521 (0.59 V) | 0.459 (0.58 V) |
| first full toggle starting after the ramp ends, from 1 us (us; limit 0.3) | 0.013 | 0.014 | 0.013 |
| clk period, 1.2..1.5 us (ns) | 10.00 | 10.00 | 10.00 |
| supply current over 1.2..1.5 us: bias_gen / ref_buf / ref_div2 (uA) | 127 / 102 / 14.5 | 124 / 91 / 13.6 | 137 / 116 / 15.7 |

Run with `benches/run_corners.sh powerup typ slow fast` (about 3 minutes a corner); trap with
25 ps maximum step, enough for toggle times, not for edge timing.

## Power-up with ref_div2 as a TSPC toggle (15 MOS)

The table above is from the kit-cell ref_div2. With the TSPC toggle (same bench, same command):

| figure | typ | slow | fast |
|---|---|---|---|
| first full toggle of clk after the ramp starts (us) | 0.499 (vdd 0.60 V) | 0.515 (0.59 V) | 0.454 (0.57 V) |
| first full toggle starting after the ramp ends, from 1 us (us; limit 0.3) | 0.013 | 0.008 | 0.008 |
| clk period, 1.2..1.5 us (ns) | 10.00 | 10.00 | 10.00 |
| supply current of ref_div2 over 1.2..1.5 us (uA) | 6.3 | 5.8 | 6.7 |

With ref_buf's 1 pF / 20 kohm input coupling (`make powerup`):

| figure | typ | slow | fast |
|---|---|---|---|
| first full toggle of clk after the ramp starts (us) | 0.543 (vdd 0.65 V) | 0.578 (0.66 V) | 0.497 (0.63 V) |
| first full toggle starting after the ramp ends, from 1 us (us; limit 0.3) | 0.008 | 0.013 | 0.013 |
| supply current over 1.2..1.5 us: bias_gen / ref_buf / ref_div2 (uA) | 127 / 109 / 6.3 | 124 / 97 / 5.8 | 137 / 126 / 6.7 |

## Not done

- The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were not
  run; nor a mismatch run of the mirrors or of ref/refb skew.
- vref is vdd/2, not a 0.6 V reference independent of the supply.
- ref_buf's loads stand in for the sampler's clock inputs (two inv_4 each side) until ss_sampler
  lands; its skew at slow (6.5 ps on the rising edge) is above the few ps sought.

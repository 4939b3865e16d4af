# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges
(Fortiq specification, The acceptance check: "Before the corners count as closed"). All figures are
schematic (ngspice 45, SG13G2 models, junction areas, estimated wire loads); none is from the model
or an extracted layout. Run: `benches/crossings.py -j 2 --out build/crossings` (the script of
`make crossings`), 21 December 2026: the unit benches, then osc once its bias was mended, then
quad once its presets were (`--out build/crossings_q2`). The first `make crossings` was stopped
after quad failed at all four crossings (docs/failures.md).

| crossing | transistors | passives (res, cap, hbt) | vdd, V | temp, C |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 | -40 |
| fast_hot_low | ff | bcs | 1.14 | 125 |
| ss_bcs | ss | bcs | 1.14 | 125 |
| ff_wcs | ff | wcs | 1.26 | -40 |

Each run has its own folder with the kit's .spiceinit on one thread and a header that names the
kit's corner libraries as signoff's does (MOS and diodes with the transistors; resistors,
capacitors and bipolars with the passives). The unit decks take their own corner lines off and
include it. osc and quad, signoff's command benches, run on the same header under signoff's
environment with the crossing's name as the corner (quad with the mismatch libraries and seed 1,
one sample); `signoff sim` has no corner with bcs passives under ss transistors, and takes
`--samples 0` or 2 and more. `--corner typ,slow,fast` runs the locked corners the same way.

## Which bench stands for which block

| bench | blocks | minutes of one core a crossing (this run) |
|---|---|---|
| benches/bias_gen.sp | bias_gen | 0.02..0.04 |
| benches/powerup.sp | bias_gen, ref_buf, ref_div2 from a dead supply (R6) | 4.2..4.5 |
| benches/ref_buf.sp | ref_buf, ref_div2 | 0.8..1.2 |
| benches/pfd_unit.sp, pfd_measure.py | pfd_dz (fll_pump as its load) | 2.2..2.6 |
| benches/fll_pump_unit.sp | fll_pump | 0.01 |
| benches/helper_unit.sp, helper_measure.sh at 6.4, 5.5 and 7.6 GHz | div2_cml, cml2cmos, div_tspc | 7.2..8.0 (2.4 at slow_cold, one frequency) |
| benches/loop_filter_unit.sp | loop_filter | 0.03..0.04 |
| benches/sspd_unit.sp at twelve phases and zero amplitude (sspd_sweep.sh's runs) | ss_sampler, ss_pump | 3.6..5.1 |
| benches/osc.py | dvco_core, dvco_lines, dvco_amp | 3.9..5.2 |
| benches/quad.py, seed 1 | quad_buf, phase_cmp | 8.5..14.4 |

Minutes are wall minutes of one ngspice thread on a machine shared with other runs (load 7 to 9
on 8 cores). The loop, spur and model benches are not block benches and were not run at the
crossings.

## Misses

Every block starts and runs at every crossing except the helper chain at slow_cold. One cause
lies under most misses: bias_gen's constant-gm current spreads from 30.2 uA (slow_cold) to
80.8 uA (fast_hot_low), against 45..58 uA over the corners, and the blocks whose swing is a
current times an rppd (the oscillator's amplitude loop, cml2cmos's preamp, quad_buf) follow it.
None is mended here: the mend this points to is in the bias (for those blocks, a current whose
product with rppd holds), which is not small and was not tried. Each miss has an entry in
docs/failures.md.

| block | crossing | figure | limit or aim | state |
|---|---|---|---|---|
| div2_cml, cml2cmos | slow_cold | no CMOS clock at 6.4 and 7.6 GHz (cml2cmos out held high); divides at 5.5 GHz | divides 5.5..7.6 GHz at every corner (architecture, Helper loop) | open |
| dvco | slow_cold | d4 113 mV a side; loop gain 1.67 at 6.4 GHz | 250 mV +/-10%; 2 (datasheet aims) | open; locked rows met |
| dvco | fast_hot_low | d4 394 mV; gain pairs 236 mV into triode; fine range 5.91% | 250 mV +/-10%; 50 mV headroom; 6% | open; locked rows met |
| dvco | ss_bcs | d4 302 mV; sweep headroom 0 mV | 250 mV +/-10%; 50 mV | open; locked rows met |
| quad_buf, phase_cmp | slow_cold | iq_err_deg 2.70; trim_end_codes 1 | iq_spacing max 2; trim_end_codes max 0 (locked and project rows) | open, as at slow |
| quad_buf | fast_hot_low, ss_bcs, ff_wcs | 5.40 / 4.11 / 3.86 mA a buffer; tail headroom 9 / -6 / 289 mV | 3.5 mA budget; 50 mV (quad datasheet) | open |
| phase_cmp | fast_hot_low | 86 mV into triode | in saturation | open; its rows met there |
| ss_sampler | slow_cold | 27.9 mV over the supply on Mcs and Mon in hold | every device within the supply (design-review C7) | open, as at the corners (15..24 mV) |

## ss_sampler, ss_pump (sspd)

Twelve sampling phases at 250 mV a side and one at zero amplitude, ideal 50 uA bias, as in the
detector datasheet; typ / slow / fast from its table "Sampler with every device within the supply".

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| Kpd, fitted amplitude (uA/rad) | 1.25 | 1.07 | 1.01 | 1.23 | 1.32 / 1.09 / 1.29 |
| Kpd at the lock zero, local (uA/rad) | 1.40 | 1.18 | 0.89 | 1.31 | |
| lock zero, falling (degrees) | 133.7 | 153.8 | 136.7 | 157.7 | 145.1 / 138.7 / 154.7 |
| fit residual, largest (uA) | 0.064 | 0.045 | 0.038 | 0.048 | |
| pump charge a cycle, held pair equal (fC) | 0.52 | 1.19 | 0.68 | 1.47 | 0.99 / 0.76 / 1.49 (earlier cell) |
| kick on d4, common mode, ref rise / fall (fC; budget 2) | 0.47 / 0.50 | 0.07 / 0.10 | 0.24 / 0.23 | 0.15 / 0.06 | 0.13 / 0.08, 0.31 / 0.30, 0.12 / 0.09 |
| largest \|Vgs\| / \|Vgd\| of any device (V) | 1.163 / 1.168 | 1.151 / 1.159 | 1.158 / 1.164 | 1.270 / 1.275 | 1.214 / 1.219, 1.158 / 1.164, 1.270 / 1.275 |
| the same over the supply (mV) | 27.9 | 18.5 | 24.2 | 14.7 | 19 / 24 / 15 |

The detector works at every crossing. The excess over the supply is the known one on Mcs and Mon
in hold (detector datasheet, design-review C7, open); slow_cold's 27.9 mV (2.4%) is the largest
met anywhere so far. ss_bcs has the least gain at the lock zero, 0.89 uA/rad; the loop's bandwidth at the
crossings was not run (model).

## bias_gen, ref_buf, ref_div2 from a dead supply (powerup)

VDD from 0 to the crossing's supply in 1 us, reference from t = 0, bias_en = 0; typ / slow /
fast from the bias and reference datasheet's last power-up table (ref_buf with 1 pF / 20 kohm).

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| first full toggle of clk after the ramp starts (us; vdd then, V) | 0.682 (0.78) | 0.433 (0.49) | 0.603 (0.69) | 0.482 (0.61) | 0.543 / 0.578 / 0.497 |
| first full toggle starting after the ramp ends (ns; limit 300) | 8.4 | 8.1 | 8.4 | 8.0 | 8 / 13 / 13 |
| bias_gen core on, nb above 0.4 V (us) | 0.621 | 0.496 | 0.613 | 0.499 | |
| clk period, 1.2..1.5 us (ns) | 10.00 | 10.00 | 10.00 | 10.00 | 10.00 |
| supply current bias_gen / ref_buf / ref_div2 (uA) | 98 / 95 / 5.8 | 161 / 117 / 6.1 | 150 / 100 / 5.8 | 108 / 122 / 6.7 | 127 / 109 / 6.3, 124 / 97 / 5.8, 137 / 126 / 6.7 |

All three start at every crossing. bias_gen's own current spans 98..161 uA against 124..137 at the
corners: its core current follows 1 / (mobility x rppd^2), which the crossings pull apart (bias_gen
below).

## bias_gen

Each ib_* into a 2u x 0.5u NMOS diode, bias_en = 1 (benches/bias_gen.sp); typ / slow / fast from
the bias and reference datasheet.

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| each ib_* output (uA) | 30.2 | 80.8 | 69.9 | 33.2 | 49.4 / 58.1 / 45.0 |
| against typ | -39% | +64% | +42% | -33% | 0 / +18% / -9% |
| output with bias_en = 0 | 1.9 pA | 12.4 nA | 2.7 nA | 33 pA | 47 pA / 2.7 nA / 33 pA |
| vref (V) | 0.570 | 0.570 | 0.570 | 0.630 | 0.600 / 0.570 / 0.630 |
| supply, bias_en = 1 with eight loads / bias_en = 0 (uA) | 370 / 98 | 888 / 161 | 779 / 150 | 407 / 108 | 522 / 127 at typ |
| core on (nb above 0.4 V) on the 1 us ramp (us) | 0.62 | 0.50 | 0.61 | 0.50 | 0.55 / 0.62 / 0.49 |

The core starts everywhere, but its current spreads 2.7 to 1 over the crossings, against 1.3 to 1
over the corners. The constant-gm core gives I = 0.5 / (un Cox RS^2): the corners pair slow
transistors with hot (low mobility) and high rppd, which partly cancel; the crossings do not.
slow_cold has cold (high mobility) with high rppd, fast_hot_low hot with low rppd. Every block fed
from bias_gen sees these currents. The unit benches below run on their own ideal 50 uA, as their
datasheets do, except helper_unit (bias_gen, since this run), osc (bias_gen's current through a
PMOS copy, from this table) and quad (bias_gen itself).

## ref_buf, ref_div2

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| skew, rising / falling, sine input (ps) | 6.0 / 0.2 | 5.1 / 0.4 | 6.4 / 0.7 | 3.7 / -0.1 | 4.1 / -0.6, 6.3 / 0.8, 3.8 / -0.1 |
| skew, rising / falling, square input (ps) | 5.8 / 0.4 | 4.8 / 0.7 | 6.1 / 0.9 | 3.6 / 0.0 | 3.9 / -0.4, 6.1 / 0.9, 3.6 / 0.0 |
| ref duty, sine / square (%) | 50.0 / 50.2 | 50.8 / 50.1 | 50.4 / 50.1 | 50.3 / 50.1 | 50.4 / 50.2, 50.2 / 50.1, 50.6 / 50.1 |
| refin -> ref delay, sine (ps) | 566 | 269 | 475 | 246 | 340 / 507 / 207 |
| ref 20-80% rise, sine (ps) | 34 | 32 | 41 | 23 | 31 / 41 / 23 |
| supply current, sine (uA) | 95 | 116 | 100 | 121 | 109 / 97 / 124 |

Works at every crossing. ss_bcs's rising skew, 6.4 ps, is the largest met (slow 6.3); the
datasheet's open item (a few ps sought) stands. slow_cold's delay, 566 ps, is the longest.

## pfd_dz (fll_pump as its load)

Dead zone: the lead at which up (dn) first reaches vdd/2; the fit is the zero of the line through
width against lead. The architecture asks 100..300 ps at every corner, within 2:1, above
T_vco/2 = 78 ps (design-review C9). typ / slow / fast from the helper datasheet (pfd_dz with the
dead zone from the difference pulses).

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| dead zone up / dn (ps) | 277 / 274 | 176 / 174 | 270 / 272 | 174 / 174 | 216 / 218, 275 / 274, 168 / 170 |
| dead zone from the fit, up / dn (ps) | 190 / 192 | 119 / 121 | 161 / 162 | 121 / 121 | 131 / 136, 179 / 182, 104 / 106 |
| slope of width against lead, up / dn | 1.02 / 1.01 | 1.01 / 1.01 | 1.01 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00, 1.02 / 1.01, 1.00 / 1.00 |
| runts in 41 comparisons, up / dn | 0 / 0 | 0 / 0 | 1 (0.15 V, lead 250 ps) / 0 | 0 / 0 | 1 / 1, 0 / 0, 1 / 1 |
| reset width (ps) | 435 | 295 | 455 | 235 | 320 / 455 / 235 |
| slip width at lead 0 / 1 ns (ps) | 535 / 1490 | 365 / 1335 | 555 / 1505 | 285 / 1255 | 395 / 1355, 555 / 1505, 285 / 1255 |
| supply current (uA) | 46.2 | 50.9 | 46.4 | 54.9 | 50.4 / 46.5 / 54.9 |

Met: 168..277 ps over the three corners and four crossings, 1.65 to 1. ss_bcs's runt reaches
0.15 V, below the pump's input thresholds, as the runts at typ and fast.

## fll_pump

DC, vctl held at 0.3 / 0.6 / 0.9 V, ideal 50 uA into ib; typ / slow / fast from the helper
datasheet.

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| up (uA) | 92.2 / 91.3 / 81.6 | 106.1 / 104.6 / 88.1 | 95.9 / 94.6 / 77.0 | 109.6 / 108.8 / 104.2 | 101.9 / 101.1 / 93.8, 95.9 / 94.6 / 77.0, 109.6 / 108.8 / 104.2 |
| dn (uA) | 90.8 / 95.4 / 96.3 | 96.3 / 106.4 / 108.2 | 90.9 / 99.1 / 100.4 | 97.2 / 107.6 / 109.6 | 95.2 / 103.2 / 104.5, 90.9 / 99.1 / 100.4, 97.2 / 107.6 / 109.6 |
| en low, no pulse (nA) | 0.000 / 0.000 / 0.000 | 8.4 / 4.8 / 1.2 | 0.80 / 0.52 / 0.24 | 0.006 / 0.001 / 0.003 | 0.023 / 0.008 / 0.007, 0.80 / 0.52 / 0.24, 0.006 / 0.001 / 0.003 |
| en low, dn held high (nA) | 0.001 / 0.003 / 0.003 | 193 / 264 / 310 | 16.6 / 23.1 / 26.9 | 0.09 / 0.18 / 0.24 | 1.2 / 1.7 / 2.1, 16.6 / 23.1 / 26.9, 0.09 / 0.18 / 0.24 |
| supply, idle (uA) | 148 | 158 | 151 | 161 | |

The currents hold. The off pump leaks most at fast_hot_low: 310 nA at vctl 0.9 V with dn held
high, 11 times slow's 27 nA (ff transistors at 125 C). After handover the PFD still runs
(architecture, Helper loop); its reset pulses hold dn high about 6% of each reference period, so
the mean leak there is near 20 nA against the sampler pump's 1.1 uA/rad, about 1 degree of static
phase. Not a row; the spur and loop benches were not run at this crossing.

## loop_filter window

Flags on C1, vctl swept at DC, ideal 50 uA into ib; typ / slow / fast from the detector
datasheet's window table.

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| rail_hi, above (V) | 0.8855 | 0.8490 | 0.8798 | 0.9675 | 0.9245 / 0.8798 / 0.9675 |
| inner_hi, above (V) | 0.7174 | 0.7066 | 0.7142 | 0.7853 | 0.7500 / 0.7143 / 0.7852 |
| inner_lo, below (V) | 0.4204 | 0.4373 | 0.4294 | 0.4734 | 0.4503 / 0.4294 / 0.4734 |
| rail_lo, below (V) | 0.2529 | 0.2854 | 0.2639 | 0.2913 | 0.2758 / 0.2639 / 0.2913 |
| the same as fractions of vdd | 0.777 / 0.629 / 0.369 / 0.222 | 0.745 / 0.620 / 0.384 / 0.250 | 0.772 / 0.627 / 0.377 / 0.232 | 0.768 / 0.623 / 0.376 / 0.231 | 0.770 / 0.625 / 0.375 / 0.230 |
| ladder taps hi / ih / il / lo (V) | 0.884 / 0.716 / 0.412 / 0.244 | the same | the same | 0.977 / 0.792 / 0.456 / 0.269 | |
| filter R (ohm) | 5204 | 4388 | 4388 | 5204 | 4778 / 5356 / 4265 |
| supply current (uA) | 73 | 86 | 77 | 83 | 79.5 / 75.7 / 84.4 |

The window holds its order everywhere. At fast_hot_low the comparators move off their taps (rail_hi
35 mV under its tap, rail_lo 41 mV over): the outer window shrinks to 0.564 V (0.633 at slow) and
the inner to 0.269 V (0.285 at slow). The band search's vctl at fast (0.620 V) sits inside it.
ss_bcs equals slow: neither the window nor R depends on the passives' corner beyond R itself.

## dvco_core, dvco_lines, dvco_amp (osc)

benches/osc.py on the hand header, its bias the crossing's bias_gen current (above) through the
bench's PMOS copy; typ / slow / fast from the DVCO datasheet's Results. Rows of the locked file
are named with their limits; the other aims are the datasheet's.

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast |
|---|---|---|---|---|---|
| f_lo_ghz / f_hi_ghz (cover_low max 6.30, cover_high min 6.50) | 5.651 / 6.972 | 6.072 / 7.142 | 6.115 / 7.302 | 5.657 / 6.921 | 5.862 / 7.139, 5.797 / 7.018, 5.990 / 7.226 |
| overlap_frac (band_overlap, min 0.333) | 0.795 | 0.744 | 0.756 | 0.762 | 0.772 / 0.695 / 0.798 |
| gain_mode2 (second_mode, max 1) | 0.310 | 0.656 | 0.538 | 0.543 | 0.572 / 0.376 / 0.798 |
| gain_6g4, broken loop at 6.4 GHz, start bias (aim 2) | 1.67 | 2.53 | 2.05 | 2.87 | 2.50 / 2.05 / 2.94 |
| fine range 0.3..0.9 V, least band (%; aim 6) | 8.71 | 5.91 | 6.70 | 7.94 | 7.95 / 6.42 / 8.09 |
| local Kvco 0.5..0.7 V, least / most band (GHz/V) | 1.34 / 1.56 | 0.69 / 0.78 | 0.84 / 0.95 | 1.36 / 1.55 | 1.13 / 1.33, 0.73 / 0.87, 1.48 / 1.71 |
| Kvco 0.3..0.5 / 0.5..0.7 / 0.7..0.9 V, band 4 (GHz/V) | 0.39 / 1.42 / 0.94 | 0.64 / 0.71 / 0.62 | 0.74 / 0.87 / 0.66 | 0.01 / 1.41 / 1.07 | 0.54/1.21/0.84, 0.65/0.79/0.61, 0.04/1.58/1.05 |
| 6.4 GHz: band, vctl (V), local Kvco (GHz/V) | 2, 0.609, 1.56 | 5, 0.537, 0.69 | 6, 0.562, 0.86 | 1, 0.580, 1.52 | 4, 0.626, 1.21; 3, 0.571, 0.80; 4, 0.588, 1.58 |
| adjacent band steps, least / most (%) | 1.52 / 1.96 | 1.23 / 1.63 | 1.44 / 1.68 | 1.56 / 1.92 | 1.52 / 1.83, 1.65 / 2.00, 1.37 / 1.66 |
| bit 1 / bit 0, bit 2 / bit 1 | 2.05, 2.00 | 2.13, 2.04 | 2.05, 2.03 | 2.05, 2.05 | 2.08, 2.03; 2.06, 2.02; 2.11, 2.03 |
| amplitude a side d4 / g1 / g3 (mV; aim 250 +/-10% at d4) | 113 / 98 / 74 | 394 / 376 / 307 | 302 / 277 / 223 | 250 / 223 / 169 | 253/229/177, 273/243/186, 266/244/192 |
| least Vds - Vdsat at the start, pairs / tails (mV) | 509 / 129 | -236 / 122 | 44 / 76 | 149 / 248 | 151 / 180, 96 / 86, 121 / 245 |
| least Vds - Vdsat over the sweep (mV; band, vctl) | 40 (7, 0.9) | -267 (0, 0.9) | 0 (0, 0.9) | 127 (0, 0.9) | 78 (0, 0.9), 11 (7, 0.9), 56 (0, 0.9) |
| amplitude within 5 / 1 mV after osc_en (ns) | 13.0 / 18.7 | 13.6 / 14.8 | 14.7 / 18.1 | 17.4 / 18.7 | 14.3 / 15.5, 14.0 / 18.3, 15.9 / 17.9 |
| f at start (band 3, 0.6 V), GHz; drift over the last 5 ns, MHz | 6.310; -46.5 | 6.640; 28.8 | 6.750; -10.3 | 6.287; -51.7 | 6.515; -35.9, 6.439; -21.4, 6.588; -46.1 |
| g1 -> g3 (degrees) | 96.1 | 85.1 | 85.3 | 97.1 | 91.5 / 94.6 / 88.0 |
| oscillator / bench supply current (mA) | 12.0 / 17.4 | 32.9 / 46.0 | 23.6 / 33.5 | 22.1 / 31.1 | 21.5 / 30.0, 22.3 / 29.6, 23.2 / 32.5 |

The locked rows hold at every crossing (cover_low, cover_high, band_overlap, second_mode). The
oscillator's swing does not: its stage current comes from ib_osc through the amplitude loop, and
bias_gen's current spreads 30..81 uA over the crossings.

- slow_cold: 12.0 mA, 113 mV a side at d4 (aim 250 +/-10%), 74 mV at g3, loop gain 1.67 at
  6.4 GHz (aim 2). The helper chain and the quad buffers downstream fail here (below).
- fast_hot_low: 32.9 mA (21.5 at typ), 394 mV at d4; the gain pairs leave saturation by 236 mV at
  the start point and 267 mV over the sweep, and the fine range falls to 5.91% (aim 6).
- ss_bcs: 302 mV at d4 (above the aim), the sweep's least headroom 0 mV (band 0, 0.9 V).
- ff_wcs: as fast, within the aims (250 mV at d4).

## div2_cml, cml2cmos, div_tspc (helper_unit)

d4 as a 250 mV-a-side sine through 25 ohm at 6.4, 5.5 and 7.6 GHz; div32 into pfd_dz, ckcnt into
a kit flip-flop; reduced by helper_measure.sh over 10..42 ns. Since this run the bench biases
div2_cml and cml2cmos from bias_gen (ib_div, ib_c2c), not from 50 uA sources, so their current
follows the crossing; the helper datasheet's tables were made with 50 uA and were not rerun.

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | typ / slow / fast (50 uA) |
|---|---|---|---|---|---|
| ib_div / ib_c2c from bias_gen (uA) | 29.7 / 30.0 | 80.1 / 80.1 | 68.4 / 68.6 | 32.9 / 33.0 | |
| div32 / d4 at 6.4 GHz (edge interpolation) | no ck32 (failed) | 31.995 | 31.993 | 31.996 | 31.995 / 31.993 / 31.996 |
| ckcnt / d4 at 6.4 GHz | failed | 64.000 | 64.000 | 64.000 | 64.000 |
| the same at 5.5 GHz, div32 / ckcnt | 32.006 / 64.000 (second run) | 32.000 / 64.000 | 32.006 / 64.000 | 32.000 / 64.000 | |
| the same at 7.6 GHz, div32 / ckcnt | no ck32 (failed, second run) | 31.996 / 64.000 | 32.000 / 64.000 | 31.997 / 64.000 | |
| duty ck32 / div32 / ckcnt at 6.4 GHz (%) | failed | 49.8 / 49.7 / 49.9 | 50.9 / 49.4 / 49.7 | 49.9 / 49.8 / 49.9 | |
| duty ck32 at 5.5 / 7.6 GHz (%) | 55.4 / failed | 49.7 / 49.9 | 50.3 / 53.8 | 50.0 / 50.1 | |
| delay d4 -> c32 / c32 -> ck32 (ps) | failed | 110 / 126 | 109 / 199 | 119 / 127 | |
| div_tspc ck32 -> q1 -> q2 -> q3 -> q4 (ps) | failed | 69 + 79 + 92 + 126 | 101 + 120 + 136 + 188 | 54 + 61 + 71 + 97 | 73.9 + 81.4 + 96.6 + 132.6 (typ) |
| supply div2_cml / cml2cmos / div_tspc / pfd_dz (uA) | 681 / 438 / 0 / 3 | 1328 / 1161 / 92 / 51 | 1096 / 864 / 87 / 49 | 819 / 908 / 101 / 55 | |

The chain works at fast_hot_low, ss_bcs and ff_wcs at all three frequencies, ss_bcs at 7.6 GHz
included (open in docs/failures.md with 50 uA; bias_gen gives 68.6 uA there). At ss_bcs the
earlier helper's run found cml2cmos with 1 kohm preamp loads at a gain of 0.8 and no CMOS clock;
its mend (1.5 kohm, the DC-state sink halved; docs/failures.md) holds here.

slow_cold fails at 6.4 GHz: div2_cml divides (c32 0.30 V a side), but cml2cmos's output stays
high (ck32 1.10..1.17 V) and div_tspc never toggles. The crossings script then stopped the
crossing's other frequencies (it no longer does); the second run (`benches/crossings.py --corner
slow_cold --bench helper_unit --out build/crossings_h2`, 7.7 minutes) failed the same way at 6.4
and 7.6 GHz and divided at 5.5 GHz with ck32 at 55.4% duty. Cause, from hand runs of the same
deck over 14 ns (/tmp, schematic):

| case at slow_cold, 6.4 GHz | ap swing a side (V) | cp (V) | ep (V) | ck32 |
|---|---|---|---|---|
| bias_gen's 30.0 uA, the bench's 250 mV at d4 | 0.31 | 0.31..0.83 | -0.04..0.56 | stays high |
| an ideal 50 uA into ib_c2c, 250 mV | 0.41 | 0.22..0.92 | -0.05..1.14 | toggles |
| bias_gen's 30.0 uA, preamp tail 16x the diode (trial), 250 mV | 0.42 | 0.21..0.94 | -0.05..1.18 | toggles |
| bias_gen's 30.0 uA, 113 mV at d4 (the oscillator's swing there) | 0.11 | 0.48..0.65 | 0.00 | stays high |
| the trial tail, 113 mV at d4 | 0.13 | 0.47..0.66 | 0.00 | stays high |

The preamp's swing is its tail current times rppd loads; at 30 uA it no longer carries the
inverters at ss, -40 C, 1.14 V (where an inverter's two thresholds nearly fill the supply) past the
DC-state sink's offset. A 16x tail mends the bench's case (and holds at fast_hot_low, 1.39 mA), but
not the product's: the oscillator gives d4 113 mV a side there, div2_cml then gives c32 0.14 V
peak to peak differential, and no tail ratio in cml2cmos helps. Not mended; listed (below).

## quad_buf, phase_cmp (quad)

benches/quad.py, one sample with the mismatch libraries and seed 1, bias_gen in the deck; each
crossing starts from its own band and vctl for 6.4 GHz (the osc bench's above), and the bench's
one correction takes up the rest. Run: `benches/crossings.py -j 2 --bench quad --out
build/crossings_q2`. The slow corner for comparison (quad datasheet, 2 samples): iq_err_deg
1.71..2.25 at the held code 8, end codes 1 and 1, iq_raw_deg 2.01..2.36, taps 94.6..95.4 degrees,
duty 49.40..50.04%, slope 1.99..2.24 mV a degree, swing 207..214 / 192..199 mV, 3.45..3.61 mA a
buffer; typ and fast in CI meet iq_spacing (0.47..1.33 degrees).

| figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| iq_err_deg after trim, worse edge (iq_spacing, max 2) | 2.70 | 0.91 | 0.61 | 0.35 |
| trim_end_codes (max 0) | 1 | 0 | 0 | 0 |
| iq_raw_deg, before trim (printed) | 3.09 | 2.30 | 3.72 | 3.96 |
| raw spacing, rising / falling (degrees) | 91.61 / 93.09 | 87.70 / 88.84 | 86.28 / 87.83 | 93.00 / 93.96 |
| tap_g1g3_deg, oscillator g1 -> g3 | 96.12 | 88.39 | 89.59 | 95.22 |
| codes I / plain / chopped / final | 8 / 15 / 2 / 8 | 0 / 7 / 4 / 6 | 0 / 10 / 6 / 8 | 8 / 4 / 4 / 4 |
| duty before trim, least / most (duty_low min 48, duty_high max 52; %) | 49.02 / 49.43 | 49.66 / 49.97 | 49.54 / 49.97 | 49.54 / 49.82 |
| duty split I - Q, before / after trim (aim 0.5%) | 0.42 / 0.25 | 0.32 / 0.24 | 0.43 / 0.34 | 0.28 / 0.15 |
| comparator slope (mV a degree) | 2.47 | 15.33 | 8.93 | 70.25 |
| least Vds - Vdsat: bias outputs / buffers / comparator (mV) | 425 / 243 / 56 | 342 / 9 / -86 | 254 / -6 / 20 | 646 / 289 / 64 |
| least Vds, comparator pairs (mV, aim 200) | 192 | 122 | 229 | 220 |
| frequency (GHz); band, vctl (V) | 6.417; 2, 0.549 | 6.449; 5, 0.614 | 6.427; 6, 0.553 | 6.439; 1, 0.477 |
| swing I / Q (mV pk-pk differential) | 129 / 113 | 384 / 363 | 231 / 217 | 337 / 318 |
| supply a buffer, I / Q (mA, budget 3.5) | 2.33 / 2.19 | 5.40 / 5.23 | 4.11 / 3.95 | 3.86 / 3.71 |
| minutes of one core | 14.4 | 12.6 | 12.1 | 8.5 |

- slow_cold misses iq_spacing (2.70 degrees) and trim_end_codes (1): the slow corner's trim
  failure, on the oscillator's 113 mV swing and 96.1-degree taps.
- ss_bcs and ff_wcs meet both rows from untrimmed errors of 3.7 and 4.0 degrees, the largest met.
- fast_hot_low and ss_bcs run the buffers out of their headroom (9 and -6 mV Vds - Vdsat against
  50) and the comparator at fast_hot_low 86 mV into triode; each buffer draws 5.4 / 4.1 / 3.9 mA
  at fast_hot_low / ss_bcs / ff_wcs against a 3.5 mA budget. The first two follow bias_gen's
  current; ff_wcs draws as the fast corner does, already over the budget.
- Duty holds its rows (48..52%) everywhere: 49.02..49.97%.
- The first quad runs started each crossing from the locked corner with its transistors; the
  one correction could not reach 6.4 GHz at ss_bcs (6.500 GHz, band 4, 6.58 degrees) or ff_wcs
  (6.269 GHz, band 5, 10.23 degrees); at slow_cold it ran in band 3 and read 5.26 degrees
  (build/crossings). Those figures are not the block's at 6.4 GHz and are superseded here.

## Not run

- The unit benches other than helper_unit, osc and quad ran on their ideal 50 uA bias, not on
  bias_gen's 30..81 uA; their figures are the blocks' own, not the product's at the crossing.
- The 16x preamp tail in cml2cmos ran in two hand runs only (slow_cold and fast_hot_low, 14 ns);
  not at typ, slow or fast, nor for the DC state; not committed.
- Mismatch beyond quad's one sample (seed 1); the loop, spur and model benches; extracted layout.
- No bench's `at` was added: no block was mended at a crossing, and a row that fails there would
  stand in the pending list, which the lead keeps.

# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges
(Fortiq specification, The acceptance check: "Before the corners count as closed"). All figures are
schematic (ngspice 45, SG13G2 models, junction areas, estimated wire loads); none is from the model
or an extracted layout. Run: `benches/crossings.py -j 2 --out build/crossings` (the script of
`make crossings`), 21 December 2026, in two parts: the unit benches first, then osc and quad once
their bias and preset were mended (below). Reruns after a mend are named where they stand.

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
| benches/bias_gen.sp | bias_gen | BIAS_MIN |
| benches/powerup.sp | bias_gen, ref_buf, ref_div2 from a dead supply (R6) | POWERUP_MIN |
| benches/ref_buf.sp | ref_buf, ref_div2 | REF_MIN |
| benches/pfd_unit.sp, pfd_measure.py | pfd_dz (fll_pump as its load) | PFD_MIN |
| benches/fll_pump_unit.sp | fll_pump | FLL_MIN |
| benches/helper_unit.sp, helper_measure.sh at 6.4, 5.5 and 7.6 GHz | div2_cml, cml2cmos, div_tspc | HELPER_MIN |
| benches/loop_filter_unit.sp | loop_filter | LF_MIN |
| benches/sspd_unit.sp at twelve phases and zero amplitude (sspd_sweep.sh's runs) | ss_sampler, ss_pump | 3.6..5.1 |
| benches/osc.py | dvco_core, dvco_lines, dvco_amp | OSC_MIN |
| benches/quad.py, seed 1 | quad_buf, phase_cmp | QUAD_MIN |

The loop, spur and model benches are not block benches and were not run at the crossings.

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

# Sub-sampling detector, pump and loop filter: datasheet (schematic, first cut)

Cells: `circuits/ss_sampler.sp` (14 MOS, 4 rppd, 7 cap_cmim), `circuits/ss_pump.sp` (19 MOS, 1 rppd),
`circuits/loop_filter.sp` (25 MOS, 4 rppd, 9 cap_cmim). Benches: `benches/sspd_unit.sp` run by
`benches/sspd_sweep.sh CORNER` (12 sampling phases at 250 mV a side plus a zero-amplitude run),
`benches/sspd_dc.sh CORNER` (pump Gm and DC range, window trips). All figures: schematic, ngspice,
ideal 50 uA bias (not bias_gen), d4 driven through 25 ohm, ref/refb 100 ps edges through 100 ohm.

| figure | typ | slow | fast |
|---|---|---|---|
| Kpd, fitted amplitude (uA/rad) | 1.00 | 0.69 | 1.29 |
| Kpd, local slope at the lock zero (uA/rad) | 1.03 | 0.70 | 1.32 |
| lock zero: sampling instant vs d4's rising zero crossing at ref's 50% (ps) | -23.0 | -25.5 | -20.7 |
| pump charge a cycle, held pair equal (fC) | 0.37 | 0.27 | 0.61 |
| pump mean current, held pair equal (uA) | 0.074 | 0.054 | 0.123 |
| kick on d4, each side, common mode, ref rise / fall (fC) | 4.34 / 4.20 | 4.17 / 4.07 | 4.54 / 4.41 |
| kick on d4, differential (fC) | < 0.001 | < 0.001 | < 0.001 |
| d4p load, main tracking / holding, at theta 300 (fF) | 22.23 / 22.16 | 19.64 / 19.66 | 22.81 / 22.64 |
| hold droop near lock (theta 300), hp-hn over 2.25 ns (mV) | 0.40 | 0.57 | 0.35 |
| feedthrough ripple of hp-hn in hold (mV p-p) | 1.24 | 1.43 | 1.22 |
| pump static Gm at dV = 0 (uS), sspd_dc | 6.7 | 5.1 | 8.3 |
| pump output at dV = 0, vctl 0.3 / 0.6 / 0.9 V, en high (uA) | 0.40 / 0.14 / 0.02 | 0.27 / 0.10 / 0.01 | 0.62 / 0.26 / 0.05 |
| filter R (ohm) | 4778 | 5356 | 4265 |
| rail_hi / rail_lo trip on c1 (V) | 0.924 / 0.276 | 0.880 / 0.264 | 0.967 / 0.292 |

Sign: inp above inn (held d4+ above d4-) pushes current into vctl. The lock point with current
rising against sampling phase is 23 ps before d4's rising zero crossing (typ); which zero is
stable depends on the oscillator's Kvco sign (positive Kvco: the falling-slope zero).

Misses, open: Kpd is 1.00 uA/rad at typ against 1.25 planned, and spreads 0.69..1.29 over corners
(the pump does not reach its static Gm times the held difference within the hold window); the kick
is about 4.3 fC a side (common mode) against about 2 fC; rail_hi/rail_lo are ratiometric to vdd
(vref +/- 0.267 vdd), so at 1.14 V rail_hi trips at 0.880 V, below 0.92 V. See docs/failures.md.
Not run: the spur bench with the oscillator, mismatch, the crossings, noise.

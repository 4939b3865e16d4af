# DVCO datasheet (second round)

Schematic figures from `signoff sim signoff/fortiq.toml osc --corner C` (benches/osc.py): one
transient (start from osc_en at 0.3 ns with no initial conditions, band 3, vctl 0.6 V, then the
eight bands x vctl 0.3/0.6/0.9 V in 4 ns steps), then the loop broken at the coupler (.ac,
amplitude loop railed). Loads are the cells: ss_sampler and its dummy, div2_cml on d4; quad_buf on
g1 and g3 at trim code 8. Gate-line bias stays at 0.85 vdd: the stage tails need it (failure note
"dvco: stage tails leave saturation at the crossings"); quad_buf's tap stage runs at that bias.

| figure | typ (tt 1.20 V 27 C) | slow (ss 1.14 V 125 C) |
|---|---|---|
| f_lo_ghz / f_hi_ghz | 5.919 / 6.980 | 5.793 / 6.728 |
| overlap_frac | 0.730 | 0.551 (band 4's first point unsettled, see below) |
| largest step between adjacent bands at 0.6 V | 2.55% | 5.18% (same artefact) |
| fine range, % (bands 0..7) | 7.41 8.10 8.42 8.19 8.05 8.14 8.31 8.12 | 5.64 5.80 6.42 5.69 1.95* 5.40 5.79 5.19 |
| Kvco, GHz/V (bands 0..7) | 0.82 0.90 0.91 0.88 0.85 0.86 0.85 0.83 | 0.61 0.63 0.68 0.60 0.20* 0.55 0.58 0.52 |
| band and vctl for 6.4 GHz | band 4, 0.677 V | band 1, 0.494 V |
| f at start (band 3, 0.6 V) | 6.435 GHz | 6.269 GHz |
| amplitude a side d4 / g1 / g3 | 260 / 254 / 207 mV | 193 / 178 / 141 mV |
| g1 -> g3 | 92.9 deg | 96.1 deg |
| least Vds - Vdsat, pairs / tails | 135 / 49 mV | 248 / -13 mV |
| amplitude loop: ns within 5 mV / 1 mV (from osc_en) | 24.0 / 27.0 ns | 23.6 / 27.7 ns |
| frequency drift, 20-25 ns to 25-30 ns | -0.26 MHz | -0.59 MHz |
| settled ns | 0.746 V | 1.057 V (near the rail) |
| bench supply current (DVCO and its loads) | 33.3 mA | 28.6 mA |
| broken loop: gain at 6.4 GHz | 1.82 | 1.22 |
| broken loop: 0-degree crossing, gain | 6.50 GHz, 1.83 | 6.30 GHz, 1.22 |
| broken loop: largest gain at a 0-degree crossing 9..20 GHz | 0.64 | 0.35 |
| bench time | 199 s | 162 s |

\* band 4 follows a three-bit band step (011 -> 100); its first point (vctl 0.3 V) is measured
2.5..4 ns after the step, before the bank's switch nodes and the amplitude loop settle, so it
reads high and spoils band 4's range and the overlap and step figures at slow.

Transistors: 81 in dvco_core, dvco_lines and dvco_amp.

Not met: small-signal loop gain >= 2 at slow (1.22); tail headroom >= 50 mV at 1.14 V (-13 mV);
amplitude 250 mV +/-10% at slow (193 mV at d4) and at g3 at typical (207 mV); bank step <= 2%
(bit 0 is too weak: failure note "dvco: bit 0 of the bank moves the frequency by only 0.3%").
Kvco is 0.82..0.91 GHz/V at typical against a 0.64 GHz/V plan.

Plot: docs/plots/tuning_typ.png (benches/plot_tuning.py on the typical run's output).

# DVCO datasheet (third round)

Schematic figures from `signoff sim signoff/fortiq.toml osc --corner C` (benches/osc.py), one
corner at a time: one transient (start from osc_en at 0.3 ns with no initial conditions, band 3,
vctl 0.6 V, then the eight bands x vctl 0.3/0.6/0.9 V in 4 ns steps, 8 ns for the first step after
each band change), then the loop broken at the coupler (.ac, amplitude loop railed: the start-up
bias). Loads are the cells: ss_sampler and its dummy, div2_cml on d4; quad_buf on g1 and g3 at
trim code 8. Biases come as bias_gen gives them: PMOS outputs at bias_gen's measured current for
the corner (49.4 / 58.1 / 45.0 uA, Fortiq bias and reference datasheet) and vref = vdd/2.

The cells are the second round's: this round changed the bench. Its .ac operating point now
converges at fast (failure note "dvco: osc bench .ac operating point does not converge at fast"),
band changes get an 8 ns first step, and gain_6g4 and gain_mode2 are printed. Padding resistors
of 25 and 30 ohm brought the second mode at fast under 1 but the slow corner stopped at vctl
0.3 V; they are back at 20 ohm, and with this bench's biases the slow corner stops there at 20 ohm
too, so the osc bench fails at slow (failure notes "dvco: 720-degree mode at 1.05 at fast",
"dvco: slow stops oscillating at vctl 0.3 V with 25 or 30 ohm padding" and the one after it). The steering tail's maximum
from ib_osc and a slow-corner gain of 2 were tried and are not in the cells (failure note "dvco:
the ib_osc-set tail maximum and a slow gain of 2").

| figure | typ (tt 1.20 V 27 C) | slow (ss 1.14 V 125 C) | fast (ff 1.26 V -40 C) |
|---|---|---|---|
| f_lo_ghz / f_hi_ghz | 5.915 / 6.980 | failed (see below) | 6.080 / 7.134 |
| overlap_frac | 0.683 | failed (see below) | 0.782 |
| band_step_max_pct (adjacent bands at 0.6 V) | 2.83 | failed (see below) | 2.95 |
| fine range, % (bands 0..7) | 8.38 8.35 8.81 8.35 8.80 8.35 8.67 8.37 | failed (see below) | 7.13 8.23 8.62 8.30 8.57 8.36 8.54 8.36 |
| Kvco, GHz/V (bands 0..7) | 0.93 0.93 0.95 0.90 0.93 0.88 0.89 0.86 | failed (see below) | 0.80 0.93 0.95 0.91 0.92 0.89 0.89 0.87 |
| band and vctl for 6.4 GHz | band 4, 0.677 V | failed (see below) | band 4, 0.566 V |
| f at start (band 3, 0.6 V), GHz | 6.440 | failed (see below) | 6.524 |
| amplitude a side d4 / g1 / g3, mV | 260 / 253 / 206 | failed (see below) | 387 / 402 / 341 |
| g1 -> g3, deg | 93.0 | failed (see below) | 89.4 |
| least Vds - Vdsat over the last 2 ns of the start, pairs / tails, mV | 135 / 50 | failed (see below) | -120 / 1 |
| amplitude loop: ns within 5 mV / 1 mV (from osc_en), ns | 23.9 / 26.9 | failed (see below) | 29.7 / 29.7 |
| frequency drift, 20-25 ns to 25-30 ns, MHz | -0.48 | failed (see below) | -11.55 |
| settled ns, V | 0.745 | failed (see below) | 0.581 |
| bench supply current (DVCO and its loads), mA | 33.1 | failed (see below) | 41.5 |
| gain_6g4 (broken loop at 6.4 GHz) | 1.82 | failed (see below) | 2.44 |
| broken loop: 0-degree crossing, GHz / gain | 6.50 / 1.83 | failed (see below) | 6.70 / 2.54 |
| gain_mode2 (largest gain at a 0-degree crossing, 9..20 GHz) | 0.64 | failed (see below) | 1.08 |
| MOS in dvco_core, dvco_lines, dvco_amp | 81 | failed (see below) | 81 |

Slow: the osc bench failed at its band 2, vctl 0.3 V point (the oscillation fades; 210 s), so it
printed no slow figures. A hand run of the bench's own .ac deck at slow (same cells and biases)
gives gain_6g4 1.19 and gain_mode2 0.33 (0-degree crossings at 6.35 and 17.85 GHz).

Bench run time: 291 s (typ), 210 s to the failure (slow), 281 s (fast).

Not met: the slow corner's bench (see above) and its small-signal gain >= 2 (1.19); gain_mode2
< 1 at fast (1.08); the amplitude loop at fast does not settle within the 30 ns start segment
(d4 387 mV a side, pairs at -120 mV over the last 2 ns, frequency still moving 11.6 MHz); band
step <= 2% (2.83% at typ, 2.95% at fast: bit 0 moves 0.4..0.6% with the 8 ns settle, failure
note "dvco: bit 0 still moves the frequency by only 0.4..0.6% with an 8 ns settle"); amplitude
at g3 at typical (206 mV); Kvco 0.86..0.95 GHz/V at typical against a 0.64 GHz/V plan.

Plot: docs/plots/tuning_typ.png (benches/plot_tuning.py on the typical run's printout).

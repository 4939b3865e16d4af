# Review table

The findings of the design review of the Fortiq plan (Fortiq design review, R1 to R11), the test or
run that covers each, and where it stands. "Pending" means the covering test is not built yet; the
part it needs is listed in `signoff/pending`.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | two inversions in the oscillator loop | cell headers of dvco_core, dvco_lines, dvco_amp, dvco (4 x 45 + 180 = 360 degrees); osc bench: .ac with the loop broken at the coupler (gain_6g4, and gain_mode2 for the 720-degree mode), and the g1 -> g3 phase | open: broken-loop gain 1.82 at 6.4 GHz at typ and 2.44 at fast against the test's 2; second mode 0.640 at typ, 1.083 at fast (over 1); the slow bench stops before its .ac (this landing's CI run) |
| R2 | lumped dispersion and whole-section taps | osc bench: fine range and Kvco per band at every corner; taps split within a section | covered at typical and fast; the slow corner's bench fails (pending rows cover_low, cover_high, band_overlap) |
| R3 | amplitude and headroom at 1.14 V | osc bench at slow: amplitude a side at d4, g1, g3; least Vds - Vdsat of every stacked device | open: at slow the tails had -13 mV of headroom and the loop gain is 1.2 (docs/dvco.md); the bench fails at slow |
| R4 | bandwidth designed to crossover; spread too wide | the C++ loop model (bandwidth, peaking per gain code and corner) | pending: the model is not built |
| R5 | sampler load modulation spur | spur bench: track-versus-hold frequency (df_mhz with and without the dummy sampler) | covered: -0.09 / +0.15 / -2.70 MHz with the dummy at typ / slow / fast, +21.1 / +18.5 / +17.6 MHz without it (spur bench, signoff sim, this session's cells); within 6 MHz at every corner |
| R6 | power-up deadlock of the reference path | power-up bench (`make powerup`) at typical, slow and fast | met: clk toggles 8, 13 and 13 ns after the 1 us ramp ends (typ / slow / fast, this session's ref_buf; docs/bias_ref.md); outside CI |
| R7 | band-search resolution and lock-time sum | model cold start; a logic case on a decision boundary | pending: the model and logic are not built |
| R8 | mesochronous counter crossing | Icarus bench with ckcnt locked to clk at skews of -1..+1 ns | pending: the logic is not built |
| R9 | helper fights the sampler behind its dead zone | loop runs with the divider preset so the PFD error starts at 200..300 ps | pending: needs the logic's handover in the loop |
| R10 | I/Q swap does not cancel comparator offset | quad bench: plain and chopped search (one input inverted and I and Q exchanged between the XOR's ports), both codes printed; offsets also cancelled inside each clock period; a planted comparator offset | open: after the chopped search iq_err_deg is over 2 in 6 of 10 samples at typ (0.34..4.66), 10 of 10 at slow (2.36..12.36) and 3 of the 8 fast samples that complete (1.21..4.36) (this landing's CI run); the planted comparator fault is pending |
| R11 | false rail flags from FLL pulses | model and loop run with the target near the top of a band | pending: the model and logic are not built |

## Review of the first cut: the findings taken up so far

The rest of C1 to C21 is still open; the logic, model and corners work takes them up.

| id | finding | fix | covered by | status |
|---|---|---|---|---|
| C1 | preset search divides by a vctl that was never applied | loop and spur benches: a 100 Mohm leak on every node (rshunt), so the operating point converges and .ic holds the filter's preset; no uic; vctl read back before the first hold, a run more than 2 mV off refused | loop and spur benches | met at typ: the loop locked (loop bench, typ); the spur bench locked at typ, slow and fast |
| C2 | the whole top has no operating point (div_tspc) | div_tspc: stage buffers and a clear held while osc_en is low | helper_op and helper_unit at every corner; the loop bench's closed run | met: the closed run starts and runs to its end at typ (CI), slow and fast (loop bench outside CI) |
| C21 | reference edge drifts for microseconds | ref_buf coupling 20 ns (was 80 ns); benches start the reference at its mean level, from t = 0 | loop bench prints ref_drift_ps | met at typ: 0.002 ps over the last ten cycles |


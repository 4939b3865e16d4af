# Jitter estimate

The random jitter `model.rj_ps` is an estimate from device-noise sensitivities (architecture, Loop
model), not a noisy transient. The model bench (`benches/model.py`) measures the noise parameters
at the typical corner; `build/bin/fortiq_model` shapes them by the loop and integrates 10 kHz to
100 MHz (docs/model.md, Linear figures). Signoff judges jitter at typical only. The bench runs
the noise decks at every corner all the same, because the model takes no fit without its noise
keys; each corner's `rj_ps` is from that corner's own runs. A model that took a fit without them
(and printed no rj) would save the two-copy run, about 2 minutes a corner, at slow and fast.

## Oscillator

| step | how |
|---|---|
| operating point | the band that holds 6.4 GHz nearest mid-range, at the vctl the tuning table gives for it |
| impulse sensitivity | two equal copies of the oscillator with their loads in one transient (`lock` deck); 20 kicks of 8 fC (10 ps triangles) into one copy's nodes, one every 1.25 ns from 6.35 ns, each 0.25 ns after the sampler's clock edge plus a golden-ratio share of the period, so the kicks fall across the cycle |
| phase shift | d4's rising and falling crossings, kicked copy against the other, averaged from 0.5 ns after a kick to the next; crossings within 0.2 ns of a clock edge are skipped; h = -2 pi (shift) / T / q, rad per coulomb |
| kicked nodes | gain-pair drains (d1n, d2n, d3n, da2n, da4n; 10 kicks), tail sources (sa1..3, sb1, sb2, sb4; 6), the drain-line termination (d0n; 2), the gate-line termination (g4n; 2) |
| device noise | `.noise` of one gain device (xma1p) and one tail device (xmta1), each alone at its terminal voltages from the lock run at 8 points across a cycle; drain current noise at 10 kHz and 100 MHz |
| terminations | 4kT/R of each 50 ohm rppd, R measured at the corner |
| white region | L(f) = sum over classes N <h^2 S_w> / (2 (2 pi f)^2); S_w at 100 MHz interpolated at each kick's phase of its own stage (45 degrees a stage); N = 16 gain devices, 8 tails, 2 terminations a line |
| flicker corner | K = (S(10 kHz) - S_w) x 10 kHz; corner = sum N <h sqrt(K)>^2 / sum N <h^2 S_w> |

Left out: the coils' series resistance, the bank switches, the amplitude loop, the supply, and the
steering pair and tail mirror, whose noise reaches the tails through the mirror's gate (nda). A
kick on nda moves the frequency for several nanoseconds, longer than a slot, so its sensitivity
can't be read between kicks; it needs its own, longer run.

## In-band sources

| source | how | referred to the filter input |
|---|---|---|
| sampler kT/C | `.noise` of ss_sampler tracking, held pair's difference integrated 0.1 MHz to 100 GHz: var(dv) | 2 T_ref k^2 var(dv), k = hold_frac gm_ss / 2 |
| ss_pump | `.noise` of its output current with en high, inputs at the held common mode, at 1 MHz | hold_frac S |
| ref_buf | `.noise` of ref at its self-biased trip point, integrated 0.1 MHz to 100 GHz, over ref's edge slew (det deck): var(t) | 2 T_ref (Kpd 2 pi 6.4 GHz)^2 var(t), Kpd = k ad |
| filter R | in the model: 4kTR at the corner's temperature | model |

in_inband is the sum of the first three, white. A sampled source is taken as one independent value
a reference period, held for the period (its one-sided density 2 T_ref var at low offsets).

## Results at typical

Model bench at typ, `signoff sim signoff/fortiq.toml model --corner typ` (run fit_typ3, schematic
transistors, tt 1.20 V 27 C), band 3 at vctl 0.567 V; the fit is tests/cases/model_params_fit_typ.txt.

| figure | value |
|---|---|
| pn_osc_1m | -107.8 dBc/Hz |
| pn_osc_corner (1/f^3) | 0.66 MHz |
| h rms: gain-pair drains, tails, drain termination, gate termination | 6.4, 3.3, 6.8, 0.65 x 10^11 rad/C |
| h mean: the same | 0.25, -1.4, 0.44, -0.65 x 10^11 rad/C |
| held kT/C noise (difference) | 0.62 mV rms |
| ref_buf edge noise | 21 fs rms |
| in_inband: kT/C, ref_buf, ss_pump | 4.9 x 10^-26, 1.0 x 10^-26, 5.3 x 10^-24 A^2/Hz |
| in_inband | 5.4 x 10^-24 A^2/Hz |

The white level repeats between runs (-108.0 dBc/Hz in the run before, fit_typ2, with the same
kicks but no start kick); the flicker corner does not (4.9 MHz there). It rests on the mean of six
tail kicks, whose signs vary with the stage and the phase, so it is known to within an order of
magnitude only. More tail kicks (the method allows 50) cost 1.25 ns of a two-copy run each.

The bench printed no model figures at typ: the cells have no inner window comparator and no offset
DAC, so the fit lacks inner_hi, inner_lo and dac_step and the bench failed, as it must. A hand run
of `build/bin/fortiq_model --noise-csv` on the fit with those three keys at the architecture's
design values (0.75 V, 0.45 V, 0.75 mV; none of them enters the noise, the bandwidth or the
peaking) gave:

| figure (loop model, hand run) | value |
|---|---|
| rj, 10 kHz to 100 MHz | 0.238 ps rms |
| -3 dB bandwidth, peaking | 10.8 MHz, 0.63 dB |
| crossover, phase margin | 7.1 MHz, 68.5 degrees |
| Kpd averaged over the period | 1.20 uA/rad |
| lock time | 5.99 us |

The bandwidth is outside 3..8 MHz: kvco_lock is 1.30 GHz/V at the lock point against the
0.87 GHz/V the filter was sized for (the table's 0.3..0.9 V secant in band 3 is 1.13 GHz/V; the
steering pair peaks Kvco near vref).

With loop_filter's R at half its length (18.35 um; the filt deck alone fits r_lf 2.40 kohm, C1 and
C2 unchanged), the same hand run gives bw 5.3 MHz and peaking 1.75 dB: against the present cells
a halved filter R moves the bandwidth into 3..8 MHz and the peaking out of its 1.5 dB limit.

Plot: docs/plots/noise_typ.png, phase noise by source from that hand run's `--noise-csv`, drawn
by `benches/plot_noise.py`: loop model, not a noisy simulation. The in-band current (ss_pump's
noise at 1 MHz) sets the total up to about 5 MHz; the oscillator and the filter R follow near the
bandwidth.

## Fits by corner

| key | typ (fit_typ3) | slow (fit_slow3) | fast (fit_fast2) |
|---|---|---|---|
| f_band0 .. 7 at 0.3 / 0.6 / 0.9 V | tests/cases/model_params_fit_typ.txt | no fit: band 0 at 0.3 V, 2 mV pk-pk on d4 | no fit: band 0 at 0.3 V, d4 1.22 then 1.59 V pk-pk |
| lock band, vctl | 3, 0.567 V | | |
| kvco_lock | 1.30 GHz/V | | |
| ad, gm_ss, hold_frac | 0.338 V, 14.1 uS, 0.504 | | |
| r_lf, c1_lf, c2_lf | 4.77 kohm, 52.1 pF, 1.11 pF | | |
| i_fll_up, i_fll_dn | 99.2, 101.2 uA | | |
| dead_zone, div_delay | 264, 730 ps | | |
| v_pre, rail_hi, rail_lo | 0.599, 0.924, 0.276 V | | |
| cmp_slope, cmp_offset | 4.49 mV a degree, 0.11 mV | | |
| iq_raw, iq_dvctl, trim_step | 3.89 degrees, 13.4 degrees/V, 0.807 degrees a code | | |

The table's points are short (2 to 6 ns) and the amplitude loop settles over tens of ns: the
0.3 V column moved by 25 to 100 MHz (band 0 most) between fit_typ2, which started there from
osc_en, and fit_typ3, which steps to it from 0.6 V; the 0.6 and 0.9 V columns moved by under
7 MHz. The osc bench's table (4 and 8 ns points) is within 1.1 % of fit_typ3's.

Bench time at typ: 7.4 minutes of one core (table 2.4, two-copy lock run 3.4, the rest 1.6) on a
loaded machine; 5.8 in the run before. The budget is 6.

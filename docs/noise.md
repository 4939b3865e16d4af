# Jitter estimate

The random jitter `model.rj_ps` is an estimate from device-noise sensitivities (architecture, Loop
model), not a noisy transient. The model bench (`benches/model.py`) measures the noise parameters
at the typical corner, where the specification sets jitter, and only there; `build/bin/fortiq_model`
shapes them by the loop and integrates 10 kHz to 100 MHz (docs/model.md, Linear figures). At slow
and fast the parameter file carries no noise keys and the model prints no rj_ps.

## Oscillator

| step | how |
|---|---|
| operating point | the band that holds 6.4 GHz nearest mid-range, at the vctl the tuning table gives for it |
| impulse sensitivity | the start of the model bench's oscillator run (`osc` deck), at band 4 and 0.6 V (the bench's lock point, checked against the table's within 20 mV, else a run of its own there): the sampler's clock stops low at 3.65 ns, and 20 kicks of 8 fC (10 ps triangles) fall one every 0.8 ns from 6.35 ns, each a golden-ratio share of the period later, so the kicks fall across the cycle |
| phase shift | read against the oscillator's own phase: d4's rising and falling crossings from 1 ns before the first kick to the clock's restart, less a line, fitted by a cubic spline with knots every 2 ns (the start-up's drift) plus a step at each kick; crossings within 0.5 ns after a kick are left out; h = -2 pi (step) / T / q, rad per coulomb |
| kicked nodes | gain-pair drains (d1n, d2n, d3n, da2n, da4n; 10 kicks), tail sources (sa1..3, sb1, sb2, sb4; 6), the drain-line termination (d0n; 2), the gate-line termination (g4n; 2) |
| device noise | `.noise` of one gain device (xma1p) and one tail device (xmta1), each alone at its terminal voltages from the oscillator run's last cycle at 8 points across it; drain current noise at 10 kHz and 100 MHz |
| terminations | 4kT/R of each 50 ohm rppd, R measured at the corner |
| white region | L(f) = sum over classes N <h^2 S_w> / (2 (2 pi f)^2); S_w at 100 MHz interpolated at each kick's phase of its own stage (45 degrees a stage); N = 16 gain devices, 8 tails, 2 terminations a line |
| flicker corner | K = (S(10 kHz) - S_w) x 10 kHz; corner = sum N <h sqrt(K)>^2 / sum N <h^2 S_w> |

Left out: the coils' series resistance, the bank switches, the amplitude loop, the supply, and the
steering pair and tail mirror, whose noise reaches the tails through the mirror's gate (nda). A
kick on nda moves the frequency for several nanoseconds, longer than a slot, so its sensitivity
can't be read between kicks; it needs its own, longer run.

The kicks were read on two copies until this issue (the kicked copy against an equal one in the
same transient, the sampler clocked). Hand runs of that deck at typ, band 4, 0.6003 V, with the
same 20 kicks, checked the one-copy reading and the stopped clock (device noise from the issue's
start run in each row):

| kicks read | pn_osc_1m, dBc/Hz | corner, MHz | h rms pair / tail, 10^11 rad/C |
|---|---|---|---|
| two copies, clock running (the old bench) | -105.18 | 1.28 | 6.82 / 6.13 |
| two copies, clock stopped | -105.24 | 1.13 | 6.99 / 5.91 |
| one copy (the kicked one), clock stopped, 1.25 ns slots | -105.49 | 0.90 | 7.16 / 5.93 |
| one copy, clock stopped, 0.8 ns slots (crossings after 0.8 ns left out) | -105.66 | 1.27 | 7.04 / 5.77 |

The unkicked copy read the same way gives a floor of 0.8 x 10^11 rad/C rms a kick, against
6 x 10^11 for the kicks. With the clock running the one-copy reading is lost: each sampler edge
steps the phase by 0.2..0.9 ps and relaxes it over about 1 ns, and the floor rises to 18 x 10^11.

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

Model bench at typ, `signoff sim signoff/fortiq.toml model --corner typ` (schematic transistors,
tt 1.20 V 27 C): before, the run at this issue's start (two copies, band 4 at 0.6003 V); after,
this branch's last run (one copy, kicks at band 4, 0.6 V; lock point 0.6044 V).

| figure | before | after |
|---|---|---|
| pn_osc_1m | -105.18 dBc/Hz | -105.60 dBc/Hz |
| pn_osc_corner (1/f^3) | 1.28 MHz | 2.47 MHz |
| h rms: gain-pair drains, tails, drain termination, gate termination | 6.82, 6.13, 1.54, 2.36 x 10^11 rad/C | 6.72, 4.91, 5.18, 1.26 x 10^11 rad/C |
| spline fit's residual | | 3.1 fs rms a crossing |
| held kT/C noise (difference) | 0.61 mV rms | 0.61 mV rms |
| ref_buf edge noise | 21.5 fs rms | 20.5 fs rms |
| in_inband: kT/C, ref_buf, ss_pump | 4.38 x 10^-26, 1.02 x 10^-26, 5.21 x 10^-24 A^2/Hz | 4.38 x 10^-26, 0.92 x 10^-26, 5.21 x 10^-24 A^2/Hz |
| in_inband | 5.26 x 10^-24 A^2/Hz | 5.26 x 10^-24 A^2/Hz |
| rj, 10 kHz to 100 MHz (loop model) | 0.240 ps | 0.249 ps (kvco_lock 1.021 against 1.048 GHz/V) |

The white level moves 0.4 dB and the corner doubles; with only two kicks a class, the
terminations' h moves most (the kicks now fall at other phases of the cycle). The corner rests on
the mean of six tail kicks, whose signs vary with the stage and the phase, so it is known to
within an order of magnitude only. The in-band current sets the total up to about 5 MHz; rj
moves 4 %, with the corner and the lower bandwidth (5.51 against 5.72 MHz).

The kicks still fall while the amplitude loop settles from its start-up overshoot (d4 1.7 V
pk-pk differential at 6 ns, 1.0 V from about 17 ns), as they did on two copies: the pair kicks
before 17 ns see a larger swing and read a smaller h. Kicks after the settling would cost about
10 ns more at typ. Closer kicks, which would start the table sooner, move the estimate by more
than the loop's other terms: every 0.7 ns, rj 0.230 ps and corner 1.30 MHz; every 0.644 ns from
7.44 ns (each kick at its old phase of the cycle), 0.275 ps and 3.48 MHz; against 0.249 ps and
2.47 MHz (model bench at typ, schematic; docs/failures.md).

Plot: docs/plots/noise_typ.png, phase noise by source from that run's `--noise-csv`, drawn by
`benches/plot_noise.py`: loop model, not a noisy simulation. The in-band current sets the total
up to about 5 MHz; the oscillator takes over near 1 MHz and outside the band.

Fits at every corner, before and after: docs/model.md, "Model bench".

# Loop model (model/)

An event-driven simulator of the whole PLL around the Verilated `fortiq_ctrl` (architecture, "Loop
model"), and the linearised sampled loop that gives the bandwidth, the peaking and the jitter
estimate. C++17, built with `-std=c++17 -O2 -Wall -Wextra`. A cold start to lock takes about 0.1 s.

## Commands

| command | what it does |
|---|---|
| `make model` | builds `build/bin/fortiq_model` (verilates `rtl/fortiq_ctrl.sv` into `build/model/vobj` first) |
| `make model-test` | builds and runs `build/bin/test_model .`; fails on any miss |
| `make build/model/libfortiq_model.a` | the model as a library for the logic bench; link `$(MODEL_LDLIBS)`, compile with `$(MODEL_CXXFLAGS)` (model/model.mk) |
| `build/bin/fortiq_model PARAMS` | prints `model.bw_mhz`, `model.peaking_db`, `model.rj_ps`, `model.lock_us` and diagnostics, after a first line saying the figures are the loop model's and naming PARAMS and its source |
| `build/bin/fortiq_model --noise-csv FILE PARAMS` | the same, and writes the output phase noise by source (below) |
| `build/bin/fortiq_model --trace FILE PARAMS` | the same, and writes the cold start every 10 ns: `t_us,vctl_v,vc1_v,band,f_ghz,fll_en,ss_en,lock,trim` |
| `make model-plot` | `docs/plots/model_lock_typ.png` from the trace on the typical sample (model/plot_cold_start.py) |
| `build/bin/fortiq_model --sweep PARAMS` | design review R7: cold starts with every band moved by 0, 10, 20 MHz ... across one band step (the table's span at v_pre over 7) at 8 ckcnt phases (the cleared divider's count at 0, n_div/4, ...); prints `model.sweep_*`: runs, runs with no lock held, runs that took the band step (logic register 0x9 bit 2), the worst lock time with its offset and phase, the range of vctl at lock; exit 3 if any run held no lock |
| `build/bin/fortiq_model --step PARAMS --band B --vctl V --step-ps S --cycles N [--f-preset F]` | step mode for the loop bench: `t,phase_err_ps` at each of N reference edges; F is the oscillator's frequency at V (default n_div f_ref) |

Exit status: 0 when every figure was printed; 2 for a bad command line or parameter file (one line
on stderr naming the key, nothing on stdout); 3 when the cold start holds no lock within 60 us of
reset release (the other figures are printed, `model.lock_us` is not) or the step mode can't hold
the logic.

Printed lines (`%.4g`):

| line | meaning |
|---|---|
| `model.bw_mhz`, `model.peaking_db` | -3 dB bandwidth and peak of the closed-loop phase transfer, sampled loop with `kvco_lock` (ss_pump has no gain input, so no gain code scales it; design review E4) |
| `model.kpd_avg_ua_rad` | detector gain averaged over the reference period, `gm_ss*ad/2*hold_frac` |
| `model.crossover_mhz`, `model.phase_margin_deg` | unity gain of the open loop L = H/(1 - H) and its phase margin, same loop |
| `model.rj_ps` | random jitter estimate, 10 kHz to 100 MHz, from the noise parameters (below) |
| `model.lock_us` | reset release to the rise of lock, in a cold start whose lock then holds for 5 us (band search, FLL, handover included) |
| `model.lock_band`, `model.lock_vctl_v`, `model.cal_fail` | band, vctl and cal_fail at the end of that run |

## Event model

Time runs from event to event; nothing is stepped. Between events every pump current is constant
and the state moves in closed form.

| element | model |
|---|---|
| loop filter | R in series with C1, both across C2 at vctl. With i constant, Q = C1 v1 + C2 v2 grows as i t and u = v2 - v1 relaxes to i R C1/(C1 + C2) with tau = R C1 C2/(C1 + C2); so v2(s) = a + b s + c exp(-s/tau) |
| oscillator | f = k0 + k1 vctl + k2 vctl^2 + f_offset, the least-squares quadratic through the band's table (exact for three points); its phase is the closed-form integral of f(v2(s)); a rising stable crossing is an event, found by Newton's method on that integral to 1e-19 s |
| tuning in the cold start | the quadratic's own slope at the lock point, not kvco_lock: with three table points it is close to the 0.3..0.9 V secant, so the cold start's loop is slower than the linear figures when kvco_lock is steeper (typical sample: about 0.9 against 1.81 GHz/V). A finer table brings them together |
| tuning in step mode | the line through (V, F) with slope kvco_lock, F the oscillator's frequency at the preset (n_div f_ref unless given): the loop bench gives the block runs' frequency with the samplers clocked, over hold phases |
| reference | rising edges at k/f_ref from t = 0; falling edges half a period later |
| sampler and ss_pump | at a rising reference edge with ss_en: held dv = ad sin(2 pi x), x the oscillator's phase past its stable crossing in cycles; pump current gm_ss dv/2 plus q_ss0/(hold_frac T) for hold_frac of the period, whatever the gain code (ss_pump has no gain input). The stable crossing is where the current retards an early oscillator: the sign follows kvco_lock |
| divider | cleared while bias_en or osc_en is low; div32 rises div_delay after stable crossings n_div/2, 3 n_div/2, ...; ckcnt (osc/2 n_div) toggles div_delay after every n_div-th |
| pfd_dz and fll_pump | tri-state: ref sets up, div32 sets dn, both clear when both are set. A pulse reaches the pump dead_zone after it starts and lasts to the clear, so pulses under dead_zone never do; i_fll_up into vctl, i_fll_dn out of it, while fll_en |
| pump compliance | no current into vctl above 2 v_pre (vdd) or out of it below 0 |
| precharge, force | pre high holds v1 = v2 = v_pre; `force_vctl(v)` holds both at v, `release_vctl()` leaves them there |
| clk | ref/2 toggled at each falling reference edge, so its rising edges sit half a reference period after a hold |
| logic | stepped at each clk edge and each ckcnt edge. Before a rising clk edge the model drives rail_hi = v1 > rail_hi, rail_lo = v1 < rail_lo, inner_hi = v1 > inner_hi, inner_lo = v1 < inner_lo, slip = up or dn (the raw PFD states), pe, rst_n and the bus |
| quadrature error | e = iq_raw + iq_dvctl (vctl - v_pre) + trim_step (trim - 8), degrees: a higher code is a later Q output (quad_buf), so a wider spacing |
| phase comparator | v = cmp_slope e (-1 when cmp_inv) + cmp_offset + dac_step (dac - 16); pe = v > 0 when cmp_en and bias_en. It decides on a rising clk edge from the trim set after the edge before, and the logic sees the decision at the next edge |
| samplers' kick | at each rising reference edge while the oscillator runs, x the phase error there (s): kick_f0 + kick_fc cos(2 pi x/P) + kick_fs sin(2 pi x/P) added to f until the next edge (P = 1/(n_div f_ref)); absent keys give 0 |
| start-up | the oscillator runs at full amplitude from osc_en; charge imbalance and the pumps' leakage are not modelled |

## Linear figures

The sampled loop is linearised at the lock point with `f = kvco_lock v`. Its state at each hold
is (Q, u, theta); one reference period is the event model's own closed forms, hold_frac of it with
the pump on, so x[k+1] = A x[k] + b i[k] with i[k] = -2 pi (gm_ss g ad/2) (theta[k] - r[k]).
H(z) = c (zI - A + k b c)^-1 b k, c = (0 0 1), is the closed-loop phase transfer, evaluated on
z = exp(j 2 pi f / f_ref) up to f_ref/2 = 100 MHz: `bw` is the first offset where |H| falls below
1/sqrt(2) (4000 log-spaced points from 1 kHz, then bisection), `peaking` is max 20 log10 |H|.

Noise is an estimate from the parameters, not a noisy run. One-sided phase spectra at the output,
integrated on 4001 log-spaced points from 10 kHz to 100 MHz (trapezoid), give
rj = sqrt(integral S) / (2 pi n_div f_ref), and each source's share alone (rj_osc_ps, rj_tune_ps,
rj_kt_ps, rj_pump_ps, rj_ref_ps, rj_filt_ps; their squares sum to rj_ps's). The measured spectra
are read on their grid `noise_f`, log-log between points and flat beyond the ends.

| source | spectrum | shaping |
|---|---|---|
| oscillator | S = 2 x 10^(L/10), L = pn_osc_1m + 20 log10(1 MHz/f), times (1 + pn_osc_corner/f) | \|1 - H\|^2 |
| tuning path | vn_tune at vctl | \|2 pi kvco_lock / s (1 - H)\|^2 |
| in-band currents | in_kt + in_pump + in_ref at the filter input | \|G (1 - H)\|^2, G = Z(s) 2 pi kvco_lock / s |
| filter | vn_filt, its open-circuit noise at vctl | \|2 pi kvco_lock / s (1 - H)\|^2 |

Z(s) = (1 + s R C1)/(s (C1 + C2)(1 + s R C1 C2/(C1 + C2))). `--noise-csv` writes
`offset_hz,osc_dbc_hz,tune_dbc_hz,kt_dbc_hz,pump_dbc_hz,ref_dbc_hz,filter_dbc_hz,total_dbc_hz`
(10 log10(S/2), 161 points from 10 kHz to 100 MHz) after a first line `# generated by
fortiq_model --noise-csv from PARAMS`.

## Step mode and the comparison with the transistor loop

`--step` reads only the sampled loop's keys: source, corner, f_ref, n_div, kvco_lock, ad, gm_ss,
hold_frac, r_lf, c1_lf, c2_lf and v_pre, and q_ss0 and the kick keys when present (any other key present is checked and set aside), so the
loop bench can write them from its own runs. It builds the model, releases reset, and writes the registers 0x1 = B, 0x4 = 0x66 (bias,
osc, ss and the comparator on; pre and fll off) and 0x0 = 0x0d (band and enables overridden,
sequencer on hold); it refuses to go on if the logic's outputs are not then as asked. It then sets
the filter to V (v1 = v2 = V, as the transistor run's .ic), takes the tuning line through
(V, F) with slope kvco_lock, and places the oscillator so that at the next hold its stable
crossing is S ps from the hold instant (negative: early). The records start at that hold.

The loop bench compares the model with its settling run (below, "The loop bench's two runs"). The
model takes V as that run's vctl before its first hold; kvco_lock from the model bench's
oscillator run, which the loop bench runs as that bench does at the corner (so the bandwidth row
and the comparison use one Kvco); F on the line through the kick run's frequency with that slope;
and the kick keys from the kick run (below). Nothing comes from the record it is judged against,
nor from the transistor run's closed cycles (design review E2, E24). ad, gm_ss, hold_frac and
q_ss0 (the pump fit's charge at zero held difference) come from the model bench's det deck with d4
a sine of the transistor run's amplitude and level, and R, C1 and C2 from its filt deck, both run
by the loop bench at its corner.

`phase_err_ps` is counted as `edges phase` counts the transistor record: the mean over the
cycle's stable crossings of (t_i - t_hold) modulo 1/(n_div f_ref), unwrapped within the cycle
against its first crossing; the first cycle is put in [-P/2, P/2), later ones are unwrapped across
cycles. `t` is seconds from the first hold.

The model's lock point is where the held difference's current cancels the pump's offset:
ad sin(2 pi x) = 2 q_ss0/(gm_ss hold_frac T) (phase error 0 when q_ss0 is 0); the transistor's
sits at the sampler's lock zero, which the same offset moves. S is the transistor's first-hold
error against its own final phase, and the model starts S from its own lock point; both records
are compared as differences from their final values (the mean of the last ten edges).

The offset matters because the detector is a sine: the loop bench's pump fit reads q_ss0 0.89 fC
at typ and 1.25 fC at fast (0.18 and 0.25 uA over the period), which puts the transistor's lock
point 8 and 15 degrees of d4 from the stable crossing, on the side a negative step goes. A -30 ps
step then starts the transistor near the sine's peak (-78 degrees at fast), where the detector
gives a fifth less current than the model, centred on its zero, assumed. From the loop bench's
runs at 170 ns (build/signoff/loop_typ_1, loop_fast_1), the model with q_ss0 from the run's own
fit moved model_err_pct from 15.2 to 9.8 % at typ and from 29.4 to 24.5 % at fast, the other
parameters as the bench gave them. The bench with q_ss0 and 200 ns closed runs
(build/signoff/loop_typ_2, loop_fast_2) read 8.2 % at typ and 17.4 % at fast.

The samplers' edges move the oscillator (design review E24). The kick run (`kick_at` in
benches/model.py) measures it on the model bench's oscillator deck held at the clocked 6.4 GHz
point, its samplers clocked at 200 MHz from the start as in lock. From 28.65 ns the clock takes
five hold phases a quarter period apart (the fifth the first's again), each for three edges; a
window from a quarter period after a group's first edge to a quarter period after its third holds
one rise and one fall at that phase and the tail of an edge at the same phase. Each window's
frequency is its phase gain over T; its hold phase x is the stable crossing less ref's rise, as
the loop bench counts it. Fit: f = f_c + d (t - t_mid) + fc cos(2 pi x/P) + fs sin(2 pi x/P).
f_c, the frequency over hold phases with the samplers clocked, carries the mean kick once; the
model takes kick_f0 = 0, kick_fc = fc, kick_fs = fs, and the settling run's oscillator the same
term. A held run's frequency is not used: at these lengths a held and a clocked run of the same
deck settle apart by more than the kick (docs/failures.md, "a held run's frequency against a
clocked one's").

| kick run | typ | slow | fast |
|---|---|---|---|
| f_c - 6.4 GHz, MHz (kick_f_ghz) | 1.79 | 5.53 | 2.62 |
| at vctl, V (kvco_vctl_v, the model bench's vctl_6g4) | 0.60495 | 0.56037 | 0.61956 |
| phase part's amplitude, MHz (kick_amp_mhz) | 0.040 | 0.232 | 0.063 |
| fc, fs, MHz | -0.039, 0.009 | -0.090, 0.214 | -0.043, -0.046 |
| fit residual, MHz rms | 0.004 | 0.026 | 0.049 |
| drift d, MHz a ns | 0.003 | -0.018 | 0.008 |
| slope at the settling run's lock phase, MHz a ps | +0.0008 | +0.0093 | -0.0016 |
| slope at the transistor run's last phase, MHz a ps | +0.0005 | +0.0093 | -0.0022 |
| t_f_less_block_mhz | -1.21 | -0.95 | -2.14 |

The phase part is small: 0.04 to 0.23 MHz, its slope at the lock phase under 0.01 MHz a ps, a
twentieth of the proportional path's 0.153..0.188 (E24 reads -0.013 / -0.018 MHz a ps at typ /
fast from other runs; docs/failures.md). t_f_less_block_mhz is the transistor run's closed
frequency over its last nine cycles (t_f_lock_ghz) less the block runs' line and kick at its vctl
and last phase: the whole top runs 1 to 2 MHz below the oscillator deck (the deck's loads are not
the top's, and the transistor run's oscillator is read 23 to 68 ns from its start, the kick run's
30 to 65 ns); it is printed, and used nowhere.

Metric: the largest |model - record| over the reference edges, as a share of the step (the
record's first-cycle value less its final one). The specification's model-agreement row holds it
within 20%.

## The loop bench's two runs

The specification lets two runs stand for the closed loop of the whole top on transistors where
that would take over 30 minutes a corner; on this machine it would take at least 27, against the
bench's budget of 25 (docs/failures.md, "the whole transistor loop cannot settle within 25 minutes
of one core"). `benches/loop.py` makes the two runs by default; with `FORTIQ_LOOP=whole` (what
`make lock` sets) it runs the whole top closed for 200 ns instead. The bench prints which run each
figure comes from: power_mw and `t_*` from the transistor run, wander_ps, step_ps and `s_*` from
the settling run, model_err_pct and `model_*` from the model against the settling run.

| run | on transistors | length | figures |
|---|---|---|---|
| transistor | the whole analog top, controls as after handover | open to the first hold at 18 ns (HOLD_T, on the open runs' grid), where a phase step on the reference puts the stable crossing 4 ps early of the lock phase (LOCK_PS); ten reference cycles closed | power_mw (supply over the last 20 ns, two periods of the comparator's clock); `t_count_*`, the oscillator's cycles from the stable crossing nearest one hold to the one nearest the next (32); `t_div32_*`, div32's edges a cycle (1); t_correction_sign, +1 when C1's change over a cycle follows the phase error at its hold with Kvco's sign (slope t_c1_uv_per_ps); t_wander_ps, the phase's peak to peak at the closed cycles' holds; t_f_lock_ghz and t_vctl_lock_v, the oscillator's mean frequency and vctl over the closed cycles after the first, whose oscillator still settles from its start; d4's amplitude (from its slope at the stable crossings) and level |
| block: oscillator | the model bench's oscillator run (`osc`, with the start's kicks at typ as that bench runs it): bias_gen, the oscillator, both samplers, div2_cml, both quad_bufs | the table, then the lock plateaus at the lock point | kvco_block_ghz_per_v, kvco_vctl_v (the clocked 6.4 GHz point); the lock band must be the preset's |
| block: kick | the same deck held at kvco_vctl_v (`kick_at`) | 65 ns: five hold phases from 28.65 ns | `kick_*` (above), t_f_less_block_mhz |
| settling | both samplers, ss_pump and its AND gate, loop_filter, fll_pump (off), ref_buf, bias_gen | 6 ns, then 200 ns closed from 30 ps early of LOCK_PS | wander_ps, step_ps, `s_*` |
| fits | the model bench's det and filt decks | | model_err_pct, `model_*` |

The bench stops when a cycle of the transistor run counts other than 32 oscillator cycles or one
div32 edge, when its correction has the wrong sign, or when its start lies more than 10 ps from
where it was asked (OPEN_PS, the open phase at the first hold, then needs typing again).

The settling run's oscillator is d4 = cm +/- a sin(2 pi (6.4 GHz (t - t0) + phi)), with dphi/dt =
Kvco (vctl - v_pre), behind 50 ohm (the drain line's open end looks back into its termination)
with 70 fF at d4 (40 fF padding, 10 fF wire, 5 fF of the line's last section, 15 fF for
div2_cml's input); a and cm are the transistor run's, Kvco the block run's, and dphi/dt carries
the kick's phase part, fc cos(2 pi x/P) + fs sin(2 pi x/P) with x = x0 - phi P (continuous, where
the model holds it over each cycle). v_pre = kvco_vctl_v + (6.4 GHz - f_c)/Kvco is where the block
runs' oscillator runs 6.4 GHz over hold phases, and the settling run starts there
(s_vctl_preset_v). The dividers are that load on d4; ref carries 6 fF for ref_div2's and pfd_dz's
clock pins and vctl 50 fF for the steering gate. Not in the settling run: the PFD's pulses on the
idle FLL pump's switches, d4's harmonics.

Runs of the bench (schematic): `signoff sim signoff/fortiq.toml loop --corner C`, this bench and
the bench before it (main before issue 14's model agreement; in brackets), in the same hour, three
runs at once on 8 cores shared with other work. The transistor run is the same in both.

| figure | run | typ | slow | fast | row |
|---|---|---|---|---|---|
| wander_ps | settling | 0.144 (0.106) | 0.554 (0.702) | 0.145 (0.106) | lock_typ, lock_corners: at most 1 |
| step_ps | settling | 33.39 (33.39) | 32.50 (33.08) | 30.41 (30.27) | lock_step_typ, lock_step_corners: at least 20 |
| model_err_pct | model against settling | 8.41 (8.00) | 10.22 (9.29) | 10.62 (10.03) | model_match: at most 20 |
| power_mw | transistor | 40.09 | 38.15 | 45.10 | power: at most 50, typ |
| kvco_block_ghz_per_v | block | 1.0213 (1.0020) | 0.7172 (0.7294) | 1.3266 (1.3024) | the model bench's kvco_lock: 1.0213 / 0.7172 / 1.3266 |
| s_vctl_preset_v | settling | 0.60319 (0.60441) | 0.55265 (0.55395) | 0.61759 (0.61921) | |
| s_start_ps | settling | -26.72 (-26.75) | -22.97 (-23.19) | -28.31 (-28.29) | |
| s_phase_final_ps | settling | 7.72 (7.67) | 10.42 (10.70) | 3.56 (3.43) | |
| t_f_lock_ghz, t_vctl_lock_v | transistor | 6.40005, 0.60446 | 6.39961, 0.55342 | 6.40067, 0.61972 | |
| t_wander_ps, t_open_phase_ps | transistor | 1.32, -40.87 | 1.63, -36.85 | 5.65, 4.11 | |

The bench before took s_vctl_preset_v from the transistor run's closed cycles (t_f_lock_ghz,
t_vctl_lock_v) and Kvco from a block run at the typed preset; this one from the block runs alone,
1.2 to 1.6 mV lower, the block runs' oscillator running 1 to 2 MHz above the whole top
(t_f_less_block_mhz). model_err_pct moves by +0.41 / +0.93 / +0.59 points; the settling run's
lock phase by 0.06 to 0.28 ps.

Minutes of one core (the bench's `minutes_*`, the children's CPU time):

| part | typ | slow | fast |
|---|---|---|---|
| transistor | 5.02 (5.63) | 5.03 (5.75) | 5.31 (6.37) |
| block: oscillator run (before: `kvco_at`) | 1.50 (0.67) | 1.13 (0.66) | 1.30 (0.68) |
| block: kick run | 1.38 | 1.49 | 1.35 |
| settling | 2.63 (3.24) | 2.64 (3.08) | 2.65 (3.01) |
| fits | 0.15 (0.17) | 0.17 (0.17) | 0.17 (0.17) |
| total | 10.68 (9.70) | 10.46 (9.65) | 10.77 (10.23) |

The block runs add 2.0 to 2.2 minutes a corner (the oscillator run 0.5 to 0.8 more than
`kvco_at`, the kick run 1.35 to 1.49); the totals moved less (+0.5 to +1.0) because the same
transistor and settling decks ran 0.4 to 1.1 minutes faster in the later runs: minutes of one
deck move by 10 to 20 % with the machine's load. Three corners: 31.9 minutes, within the budget
table's 75 for the loop on the earlier machine (about 37 on this one). The bench run again after
issue 14's noise work was merged (the osc deck saves three more nodes) gave every figure above to
the printed digit in 11.70 / 11.65 / 12.08 minutes (transistor 5.71 / 5.84 / 6.26, oscillator run
1.69 / 1.44 / 1.37, kick run 1.41 / 1.40 / 1.37, settling 2.70 / 2.70 / 2.89), 35.4 for three
corners in a busier hour, with no same-hour run of the bench before it.

Against the whole run (`make lock`, typ): the bench's settling deck started from the whole run's
first-hold phase (-30.2 ps), on the line of the bench's first transistor run at typ, settles to a
lock phase 2.4 ps later (8.08 against 5.64 ps) and stays within 2.86 ps of the whole run's record,
8.0 % of its step (a hand run of the bench with the start moved).

`make lock` (FORTIQ_LOOP=whole; build/lock_typ.txt): the open run at the preset
(6.40009 GHz at 0.6055 V, open phase -41.86 ps), then the whole top closed for 200 ns from 30 ps
early of the stable crossing: wander_ps 0.305, step_ps 35.86, power_mw 39.95, model_err_pct
14.7 with Kvco from the block run (1.002 GHz/V) and F from the open run; 45.5 minutes of one
core (open 4.8, block 1.8, closed 37.9, fits 1.0). docs/plots/lock_typ.png is its record. This
mode keeps `kvco_at` at the preset and F from the clocked open run, with no kick term in the
model; it was not brought to the block runs above, nor run in issue 14.

## Parameter file

Plain text, `key = value`, SI units, several values separated by spaces, `#` starts a comment.
Every key below is required but q_ss0 (0 when absent) and the eight noise keys (pn_osc_1m,
pn_osc_corner, noise_f, in_kt, in_pump, in_ref, vn_filt, vn_tune), which come all or none; without
them the model prints no rj_ps, and the three kick keys (kick_f0, kick_fc, kick_fs), which come all
or none (0 when absent). A missing, unknown, repeated, empty or non-numeric key is refused
with its name; the white `in_inband` of older files is an unknown key. Also refused: a band row
whose length differs from `vctl_pts`, fewer than two vctl points, `hold_frac` outside (0, 1),
kvco_lock of 0, a non-positive f_ref, ad, gm_ss, R, C1, C2, cmp_slope, trim_step or dac_step, a
negative dead_zone, div_delay or pn_osc_corner, a noise_f of fewer than two points or not rising,
a spectrum whose length differs from noise_f's, and a negative density.

| key | unit | used for |
|---|---|---|
| source | text | the run it came from; echoed in the first printed line |
| corner | typ, slow or fast | recorded |
| f_ref | Hz | reference edges, clk, sampled loop |
| n_div | integer | target n_div f_ref; div32 is osc/n_div, ckcnt osc/(2 n_div) |
| vctl_pts | V | the tuning table's vctl points |
| f_band0 .. f_band7 | Hz | f at each vctl point; the band's quadratic |
| kvco_lock | Hz/V | the linear figures, step mode's tuning line, the sampler's sign |
| ad | V | detector amplitude: dv = ad sin(phase error) |
| gm_ss | S | pump current gm_ss dv/2 while held |
| hold_frac | 1 | share of the reference period the pump is on |
| q_ss0 | C | optional: ss_pump's charge into vctl a hold at zero held difference (the sampled loop's linear figures leave it out) |
| kick_f0, kick_fc, kick_fs | Hz | optional, all three or none: the samplers' kick on the oscillator over the cycle after a hold at phase x, kick_f0 + kick_fc cos(2 pi x/P) + kick_fs sin(2 pi x/P) (the linear figures leave it out) |
| i_fll_up, i_fll_dn | A | helper pump currents |
| dead_zone | s | PFD dead zone |
| div_delay | s | d4 to div32 and ckcnt |
| r_lf, c1_lf, c2_lf | ohm, F | loop filter |
| v_pre | V | precharge level; 2 v_pre is the pumps' upper limit |
| rail_hi, rail_lo, inner_hi, inner_lo | V | window comparators on C1 |
| cmp_slope | V per degree | phase comparator |
| cmp_offset | V | phase comparator offset, not chopped |
| iq_raw | degrees | untrimmed I/Q error at vctl = v_pre, trim code 8 |
| iq_dvctl | degrees per V | its slope with vctl |
| trim_step | degrees a code | a higher code widens the spacing |
| dac_step | V a code | offset DAC, code 16 is zero |
| pn_osc_1m | dBc/Hz | free-running oscillator at 1 MHz (1/f^2 region) |
| pn_osc_corner | Hz | its 1/f^3 corner |
| noise_f | Hz | the spectra's grid, rising (the model bench: 10 kHz to 100 MHz, 5 points a decade) |
| in_kt | A^2/Hz | the held pair's kT/C noise and flicker, sampled once a period, as current at the filter input |
| in_pump | A^2/Hz | ss_pump's own noise, on for hold_frac of each period |
| in_ref | A^2/Hz | ref_buf's edge noise, sampled once a period, as current at the filter input |
| vn_filt | V^2/Hz | loop_filter's open-circuit noise at vctl |
| vn_tune | V^2/Hz | the tuning path (steering pair, its mirrors, the tail diodes) referred to vctl |
| temp | C | the corner's temperature (recorded) |

`tests/cases/model_params_typ.txt` is a sample at typical made, until the model bench's fits
exist, from the first landing's schematic figures (docs/*.md, README.md, and the osc bench's
printout for the table): the tuning table from the osc bench, kvco_lock 1.81 GHz/V from the loop
bench's preset search in band 4, ad and Kpd from sspd_sweep.sh, R and the rail trips from
sspd_dc.sh, the pump currents, dead zone and divider delay from the helper and PFD unit benches,
the comparator and trim from the quad bench. Not measurements, and marked so in the file: the inner
trips and the DAC step (architecture design values), iq_dvctl (a placeholder), the oscillator's
noise, the pump's white in-band current and the tuning path's spectrum (the architecture's jitter
budget), the filter's 4kTR (a design value) and pn_osc_corner (a placeholder). The logic bench's
sets (tests/cases/logic_*.txt) are made from it by `make logic-cases`.

## Model bench (benches/model.py)

`signoff sim signoff/fortiq.toml model --corner C` fits every block at the corner, writes
`model_params.txt` and runs `build/bin/fortiq_model` on it. The loop bench imports `osc`, `kick_at`, `det` and `filt`.

| deck | circuit | fits | step, length |
|---|---|---|---|
| osc | bias_gen, dvco, sampler and dummy (logic clock), div2_cml into 5 fF, quad_buf I and Q into 110 fF | f_band0..7, kvco_lock, iq_raw, iq_dvctl, v_pre; d4 and g1 amplitude and level for the decks below; nt, ns, nda and ndb at the lock point for the tune deck; at typ the kicks (docs/noise.md) | 3 ps; 69.9 ns at typ, 58.4 ns at slow, 57.9 ns at fast |
| kick (loop bench only) | the osc deck held at its clocked 6.4 GHz point, the samplers clocked throughout | the frequency over hold phases and the kick's phase part (`kick_at`, above) | 3 ps; 65 ns |
| det | bias_gen, ref_buf, sampler, dummy, ss_pump; d4 a sine 25 MHz off 6.4 GHz | ad, gm_ss, hold_frac, q_ss0 (pump_q0_fc), ref_slew, held_cm | 10 ps; 53 ns |
| filt | loop_filter | r_lf, c1_lf, c2_lf (.ac fit), rail and inner trips (.dc) | |
| pump | fll_pump at vctl = vref | i_fll_up, i_fll_dn (.op) | |
| pfd | pfd_dz into fll_pump, leads -0.3..0.3 ns in 0.1 ns steps, 500 MHz | dead_zone | 5 ps; 15 ns |
| div | div2_cml, cml2cmos, div_tspc from a sine at d4 | div_delay | 8 ps; 9.5 ns |
| trim | two quad_buf at codes 0 and 15 from a sine at g1 | trim_step | 3 ps; 4.1 ns |
| cmp | four phase_cmp (85 and 95 degrees at DAC code 16; 90 at codes 20 and 12, where preamplifier 2 is not limited) | cmp_slope, cmp_offset, dac_step | 12.5 ps; 17.1 ns |
| devnoise, rterm (typ) | one gain and one tail device at 8 bias points; the terminations | pn_osc_1m, pn_osc_corner | .noise, .op |
| inband (typ) | sampler tracking, ss_pump on, ref_buf at its trip point, loop_filter open at vctl | in_kt, in_pump, in_ref, vn_filt | .noise, 10 kHz to 100 MHz (kT/C and ref_buf totals to 100 GHz) |
| tune (typ) | bias_gen and dvco at the lock point, nt and ns held at the osc run's values | vn_tune (v(nda) - v(ndb) referred to vctl) | .op, .noise |

### The oscillator run

One transient, stopped for decisions (`stop`, `shell python3 benches/model.py --pick`,
`source pick.ngs`, `resume`); the plateaus are `alter`s of vcl at further stops:

| segment | typ | slow, fast |
|---|---|---|
| start | band 4 at 0.6 V (KICK_AT, this bench's lock point); the sampler's clock stops low at 3.65 ns; 20 kicks from 6.35 ns, one every 0.8 ns, to 22.5 ns | band 4 at 0.9 V; the clock stops low at 3.65 ns; the first point at 11 ns at slow, 13 ns at fast |
| table | from band 4 at 0.6 V: 0.6 V on bands 4, 5, 7, 6, then 0.3 V, then 0.3 V on 0, 1, 3, 2, 0.6 V, 0.9 V, then bands 6, 7, 5, 4 at 0.9 V | the same order reversed, so the 0.6 V points, which set the lock point, come last |
| settle before a point | bank bit 0, 1, 2: 0.6, 0.8, 2.0 ns; a 0.3 V vctl step: 2.5 ns; f over the next 0.35 ns (one or two whole periods, both edges) | the same |
| first stop | the band that holds 6.4 GHz nearest 0.6 V and its vctl from the table (vx); vctl goes to vx + 50 mV and the clock runs again | the same |
| lock plateaus | f 7.65 ns later at vx + 50 mV, and 7.5 ns after that at vx - 50 mV, each over 0.35 ns ending 50 ps before a clock edge | the same; the first 5.15 ns after the table when the step to it keeps bank bit 2 and moves vctl under 0.1 V (fast: band 4 to 5, 42 mV) |
| second stop | the clocked 6.4 GHz point from the two plateaus; further than 30 mV from vx, a second pair there (not needed at any corner so far) | the same |

The table is the oscillator with the samplers held (their edges' kick on it is a term of its
own, design review E24: at fast, band 5, 0.61 V, held and clocked agree within 0.5 MHz between
edges). The two plateaus are clocked and read late in a half period, where the edges' pull on f
(1.4 MHz over a half period) is alike within 0.2 MHz. After a vctl step f settles in two parts,
the tail mirror's gate within about 2 ns and the amplitude loop over 5 to 10 ns: hand runs with
20 ns plateaus read at typ 6459.6, 6453.3, 6450.6 and 6450.3 MHz at 2.9, 5.3, 7.8 and 10.3 ns at
vx + 50 mV (then within 0.2 MHz), and 6347.0 at 5 ns against 6348.0 from 7.5 ns on at vx - 50 mV;
settled, Kvco is 1.023 GHz/V at typ and 1.329 at fast (at 0.620 V). The bench reads 1.0213 and
1.328. kvco_lock is the plateaus' secant; iq_raw and iq_dvctl come from the I/Q error on the same
plateaus (the buffers' duty loops still move the I/Q spacing 1 to 5 ns after a table point's
step), and d4 and g1's amplitude and level from their last 1.2 ns, where no clock edge falls.

Against a settled table at typ (a hand run of this issue on the osc deck's circuit, every point
held 7 ns after a 20 ns start, read between edges), the new table is within 9.6 MHz rms and 18.3
MHz at worst; the old one within 11.2 and 41.1 (its first point, read 5 ns after the start's
amplitude overshoot). At fast the table's 0.6 V column reads up to 30 MHz high after the step from
0.3 V: the amplitude loop settles over tens of ns at -40 C. The lock point read from the table
then lies 28 mV below the clocked 6.4 GHz point (0.592 against 0.620 V); Kvco is flat there (the
bench's 1.328 centred on 0.592 V, 1.329 settled on 0.620 V).

The block decks' shorter steps and runs, each checked against the old deck at typ (hand runs of
the bench's functions with the old run's d4 and g1):

| deck | change | moved |
|---|---|---|
| det | 3 ps to 8 ps | ad +0.16 %, gm_ss -0.04 %, q_ss0 -2.9 % (its fit's standard error 10 %), held_cm +0.2 %, ref_slew +4.6 % (ref_buf's noise, 0.2 % of in_inband) |
| det | first hold at 3 or 5 ns, 5 phases (not used) | offset 2.6..3.8 mV for 0.4; ad -2.4 % with 5 phases |
| pfd | 17 leads to 9 and 7 (the same grid), 200 MHz to 400 MHz | dead zone 230.99 / 233.94 ps for 231.15 / 234.19 |
| pfd | 5 ps to 20 ps (not used) | +10 ps: the partial pulse at 200 ps lead is under-resolved |
| div | 14 ns to 9.5 ns, edges from 2.5 ns; 3 ps to 8 ps | div_delay +0.25 ps, then +1.6 ps |
| trim, cmp | one deck split in two, the comparators without the buffers | trim_step equal; preamplifier 2's outputs within 4 uV |
| cmp | 3 ps to 10 ps | cmp_slope -0.5 %, cmp_offset 0.3 mV; the clock 1.5 ns earlier moves the offset 0.9 mV (not used) |

### Minutes and parameters before and after

Minutes of one core, the bench's `minutes_*` lines (before: wall time of each step of a
single-thread run; after: CPU time of ngspice and what it called). Before: typ from this issue's
start run, slow and fast from runs on this branch before the change; after: this branch's last
runs (`signoff sim signoff/fortiq.toml model --corner C`, three to four of the eight cores busy
with other runs). The CPU time of one deck moves by up to 1.6x with the machine's load: within
one quiet hour the old bench took 10.30 minutes at typ and a version of the new one with 1.5 ns
less of lock plateaus 4.01; versions of the new one took 5.0 to 5.7 with every core busy. Compare
within a row.

| deck | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| table / osc | 4.31 | 2.53 | 4.68 | 2.30 | 4.34 | 2.94 |
| lock (two copies at typ) | 5.01 | - | 2.01 | - | 2.13 | - |
| det | 1.13 | 0.26 | 1.03 | 0.35 | 1.11 | 0.33 |
| filt | 0.04 | 0.03 | 0.04 | 0.04 | 0.05 | 0.03 |
| pump | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| pfd | 1.25 | 0.19 | 1.20 | 0.29 | 1.05 | 0.21 |
| div | 0.40 | 0.08 | 0.36 | 0.10 | 0.36 | 0.12 |
| quad / trim and cmp | 1.66 | 0.05 + 0.28 | 1.54 | 0.06 + 0.44 | 1.38 | 0.07 + 0.30 |
| noise | 0.04 | 0.02 | - | - | - | - |
| total | 13.85 | 3.45 | 10.88 | 3.59 | 10.42 | 4.00 |

| key | unit | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| kvco_lock | GHz/V | 1.0475 | 1.0213 | 0.7291 | 0.7156 | 1.2863 | 1.3282 |
| vctl_lock | V | 0.6003 | 0.6044 | 0.5661 | 0.5582 | 0.6170 | 0.5919 |
| vctl_6g4 (clocked 6.4 GHz point) | V | - | 0.6049 | - | 0.5602 | - | 0.6196 |
| ad | V | 0.3394 | 0.3358 | 0.3137 | 0.3073 | 0.3685 | 0.3599 |
| gm_ss | uS | 13.679 | 13.695 | 13.644 | 13.644 | 11.638 | 11.641 |
| hold_frac |  | 0.5036 | 0.5035 | 0.5031 | 0.5031 | 0.5027 | 0.5027 |
| pump_q0_fc | fC | 0.891 | 0.862 | 0.729 | 0.703 | 1.248 | 1.209 |
| i_fll_up | uA | 99.25 | 99.23 | 106.93 | 106.87 | 98.08 | 98.07 |
| i_fll_dn | uA | 101.14 | 101.18 | 112.76 | 112.81 | 96.86 | 96.90 |
| dead_zone | ps | 232.7 | 232.5 | 249.6 | 249.5 | 147.5 | 147.5 |
| div_delay | ps | 728.4 | 730.1 | 974.0 | 975.8 | 565.0 | 567.2 |
| r_lf | kohm | 3.505 | 3.505 | 3.925 | 3.925 | 3.132 | 3.132 |
| c1_lf | pF | 80.03 | 80.03 | 88.05 | 88.05 | 72.02 | 72.02 |
| c2_lf | pF | 1.507 | 1.507 | 1.657 | 1.657 | 1.357 | 1.357 |
| v_pre | V | 0.5962 | 0.6003 | 0.5648 | 0.5699 | 0.6273 | 0.6300 |
| rail_hi | V | 0.9245 | 0.9245 | 0.8825 | 0.8825 | 0.9669 | 0.9669 |
| rail_lo | V | 0.2758 | 0.2758 | 0.2632 | 0.2632 | 0.2914 | 0.2914 |
| inner_hi | V | 0.7497 | 0.7497 | 0.7155 | 0.7155 | 0.7845 | 0.7845 |
| inner_lo | V | 0.4503 | 0.4503 | 0.4289 | 0.4289 | 0.4735 | 0.4735 |
| cmp_slope | mV/deg | 122.58 | 121.94 | 62.94 | 62.39 | 126.66 | 126.52 |
| cmp_offset | mV | -8.17 | -8.51 | -7.72 | -8.14 | -7.41 | -7.45 |
| dac_step | mV | 5.237 | 5.229 | 4.280 | 4.277 | 5.545 | 5.544 |
| iq_raw | deg | -0.79 | -0.82 | -0.51 | -0.04 | -1.13 | -1.18 |
| iq_dvctl | deg/V | 10.8 | 13.6 | 9.4 | 11.2 | 11.2 | 17.5 |
| trim_step | deg | 0.627 | 0.627 | 0.595 | 0.594 | 0.602 | 0.602 |
| pn_osc_1m | dBc/Hz | -105.17 | -105.60 | - | - | - | - |
| pn_osc_corner | MHz | 1.28 | 2.47 | - | - | - | - |
| in_inband | 1e-24 A^2/Hz | 5.261 | 5.258 | - | - | - | - |
| d4_amp | mV | 255.4 | 252.0 | 283.4 | 276.5 | 258.2 | 251.6 |
| d4_dc | V | 1.0720 | 1.0716 | 0.9929 | 0.9908 | 1.1306 | 1.1342 |
| g1_amp | mV | 227.4 | 224.8 | 252.0 | 246.5 | 229.1 | 226.2 |
| g1_dc | V | 0.9452 | 0.9461 | 0.8990 | 0.9158 | 0.9955 | 0.9928 |

| figure | unit | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| bw_mhz | MHz | 5.720 | 5.511 | 4.045 | 3.884 | 5.781 | 5.833 |
| peaking_db | dB | 0.847 | 0.870 | 0.926 | 0.954 | 0.995 | 0.989 |
| lock_us | us | 5.992 | 5.992 | 5.992 | 5.992 | 5.992 | 5.992 |
| rj_ps | ps | 0.2399 | 0.2494 | - | - | - | - |
| kpd_avg_ua_rad | uA/rad | 1.169 | 1.158 | 1.077 | 1.055 | 1.078 | 1.053 |
| crossover_mhz | MHz | 4.212 | 4.073 | 3.036 | 2.923 | 4.294 | 4.330 |
| phase_margin_deg | deg | 72.58 | 72.64 | 73.04 | 73.02 | 72.26 | 72.27 |

The f_band rows move by 10.1 / 12.0 / 14.6 MHz rms and 24 / 30 / 31 MHz at worst (typ / slow /
fast), the old and new tables' own errors added (above). Rows that move more than their fit's
accuracy, and why, are in docs/failures.md ("model bench: ..."): kvco_lock (-2.5 / -1.9 / +3.3 %)
and with it the bandwidth (-3.7 / -4.0 / +0.9 %), vctl_lock at fast, iq_raw and iq_dvctl (now
the lock point's own slope), and d4_amp with ad at slow and fast (-2.4 and -2.6 %; ad -2.0 and -2.3 %). The others stay within
theirs: q_ss0 (-3.2 %) against its fit's 10 % standard error; cmp_offset (0.3 to 0.4 mV) against
the 0.9 mV it moves when the comparator's clock starts 1.5 ns earlier; pn_osc_1m (0.4 dB) and
pn_osc_corner (x1.9) against docs/noise.md's; dead_zone and div_delay within 2 ps; v_pre (+3..5
mV), read after the table instead of at 6 to 8 ns during the start.

### Minutes, second round (CI's wall time)

Changes: det at 10 ps (was 8), cmp at 12.5 ps (was 10), pfd at 500 MHz from 1 ns (was 400 MHz
from 2 ns; each lead's window now ends 0.1 ns before the next cycle's first edge), the table's
first point at 11 ns at slow (was 13), and the first lock plateau 5.15 ns after the table (was
7.65) when the step to it keeps bank bit 2 and moves vctl under 0.1 V, which holds at fast. The
loop bench's Kvco run (`kvco_at`) keeps its deck to the byte: a 13 ns start and the plateaus as
PWL steps. It takes the det deck's new step with `det`; the loop bench was not run with it.

Same-hour pairs: the old bench (the branch's base) and the new one at once, one corner at a time,
on two of the 8 cores with other workers' runs on the rest (`signoff sim signoff/fortiq.toml
model --corner C`, schematic). Minutes of one core from the bench's `minutes_*` lines; time points
from the decks' data files.

| deck | typ old | typ new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| osc | 2.91 | 2.98 | 2.68 | 2.47 | 2.79 | 2.77 |
| det | 0.36 | 0.28 | 0.43 | 0.32 | 0.38 | 0.28 |
| pfd | 0.29 | 0.20 | 0.29 | 0.22 | 0.31 | 0.20 |
| cmp | 0.48 | 0.46 | 0.43 | 0.41 | 0.58 | 0.47 |
| div, trim, filt, pump, noise | 0.25 | 0.29 | 0.18 | 0.19 | 0.26 | 0.23 |
| total | 4.29 | 4.21 | 4.01 | 3.61 | 4.32 | 3.95 |
| osc: ns, time points | 69.9, 23782 | 69.9, 23764 | 60.4, 20378 | 58.4, 19705 | 60.4, 20398 | 57.9, 19555 |
| det, pfd: time points | 6757, 4078 | 5444, 3178 | the same | the same | the same | the same |

New against old: 0.98 / 0.90 / 0.91 at typ / slow / fast, against the aim of 0.6 / 0.5 / 0.5.
Two copies of the old bench run at once read 4.91 and 4.77 (slow) and 5.26 and 5.21 (fast): a
deck's minutes move by about 3 % between runs, so the osc rows show the 3.3 and 4.1 % fewer time
points only within that. An earlier pair in a busier hour read 5.25 / 5.16 / 5.52 old against
4.98 / 4.61 / 5.42 new (the fast run before the shorter plateau). Why the oscillator run, two
thirds of the bench, stays near 60 to 70 ns: docs/failures.md, "model bench: 0.90..0.98 of its
minutes".

Figures of the same runs: fits on the schematic; bw_mhz, peaking_db, lock_us and rj_ps from the
loop model on them.

| figure | typ old | typ new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| kvco_lock, GHz/V | 1.02134 | 1.02126 | 0.71561 | 0.71718 | 1.32816 | 1.32658 |
| f_band rows, largest move | | 0 | | 3.87 MHz (0.06 %) | | 0 |
| bw_mhz | 5.511 | 5.507 | 3.884 | 3.897 | 5.833 | 5.879 |
| peaking_db | 0.8696 | 0.8701 | 0.9541 | 0.9517 | 0.9887 | 0.9831 |
| lock_us | 5.992 | 5.992 | 5.992 | 5.992 | 5.992 | 5.992 |
| rj_ps | 0.2494 | 0.2495 | | | | |
| ad, V | 0.33585 | 0.33554 | 0.30728 | 0.30717 | 0.35989 | 0.36305 |
| pump_q0_fc | 0.862 | 0.841 | 0.703 | 0.697 | 1.209 | 1.184 |
| cmp_slope, mV/deg | 127.31 | 126.93 | 75.98 | 75.55 | 126.72 | 126.62 |
| cmp_offset, mV | -3.93 | -4.67 | -9.79 | -9.95 | -9.16 | -9.41 |
| dead_zone, ps | 232.46 | 232.37 | 249.54 | 249.54 | 147.51 | 147.51 |
| vctl_lock (table), V | 0.60439 | 0.60439 | 0.55820 | 0.55445 | 0.59194 | 0.59194 |
| iq_raw, deg | -0.820 | -0.820 | -0.039 | -0.030 | -1.182 | -1.189 |
| d4_amp, mV | 252.0 | 252.0 | 276.5 | 276.4 | 251.6 | 252.4 |

Also moved: ref_slew -3.7 / -6.4 / +6.4 % (ref_buf's noise, in_inband -0.003 % at typ), dac_step
under 0.14 %, gm_ss under 0.15 %, iq_dvctl under 0.4 %. ad at fast moves +0.58 % with det's step
and +0.3 % with d4's amplitude read 2.5 ns sooner on the plateau; with it the fast bandwidth
+0.8 %. At slow the table's first points move with the earlier start (band 5 at 0.9 V +3.87 MHz,
band 3 at 0.6 V +3.23), and vctl_lock with them; Kvco, centred there, +0.22 %.

The steering fault (tests/faults/steer_rdeg_half.patch applied to a copy of the branch, `signoff
sim signoff/fortiq.toml model --corner C`) is still caught by the bandwidth row (at most 8 MHz):
8.746 MHz at typ (kvco_lock 1.5377 GHz/V, 4.83 minutes) and 8.865 at fast (1.9314 GHz/V, the first
plateau at 5.15 ns, 4.31 minutes), against 8.747 and 8.772 in the last clean-clone CI run's fault
stage. At slow it reads 6.134 MHz, inside the row as before (the old bench with the fault, run at
the same time: 6.133 MHz, 5.41 minutes against the new bench's 5.00).

## Library (model/pll.hpp)

`fortiq::Pll`, built from a `Params` (`read_params(path)`), owns the Verilated logic. Reset is held
low until `set_rst_n(true)`.

| member | meaning |
|---|---|
| `run_until(t)` | advance to t, s |
| `t()`, `vctl()`, `vc1()`, `f_osc()` | time, vctl, the C1 node, the oscillator's frequency now |
| `f_band(b, v)` | the band's tuning curve, without the offset |
| `band()`, `lock()`, `lol()`, `cal_fail()`, `trim()`, `dac()`, `controls()` | the logic's outputs as the analog side sees them |
| `phase_err()`, `t_last_ref()` | phase error at the last hold, s (stable crossing less hold), and that hold's time |
| `iq_err_deg()`, `pe()` | the I/Q error the buffers make now; the comparator's last decision |
| `t_lock_rise()` | time of the last rise of lock |
| `set_divider_phase(k)` | the cleared divider's count (0 .. 2 n_div - 1), so div32 and ckcnt start at another phase |
| `set_f_offset(hz)`, `set_div_delay(s)` | frequency added to the oscillator; the divider's delay from now on. A drift that the loop should follow (warming) is an offset of -(f_band(b, v_new) - f_band(b, v_now)), ramped slowly enough for the loop to follow (1 MHz every 200 ns holds a phase error of about 0.2 rad at typical; 2 MHz every 50 ns slips): the loop then walks vctl to v_new and holds lock. `force_vctl` opens the loop instead |
| `force_vctl(v)`, `release_vctl()` | hold vctl and C1 at v; release from there |
| `reg_write(addr, data)` | queued, one write a clk cycle |
| `reg_read(addr)` | holds addr over two rising clk edges (about 20 ns of model time) and returns rdata |
| `on_clk(hook)` | called before every rising clk edge with the bus it drives; rdata is filled after the edge |
| `hold_controls(c)`, `release_controls()` | the analog side held at these controls whatever the logic drives (unit tests) |
| `set_linear_tuning(v0, f0)`, `preset(v, s)` | step mode's tuning line and preset |
| `on_ref` | called after each reference cycle with its hold time, the phase error there and the cycle's mean |
| `logic()` | the Verilated `Vfortiq_ctrl` |

Free functions: `cold_start(p, hold, limit, t_release)` (what `model.lock_us` runs) and
`step_response(p, band, vctl, step_s, cycles, f_preset)` (what `--step` prints).

## Tests (`make model-test`)

| test | known answer |
|---|---|
| filter: current step | v(vctl) and v(C1) after six intervals over 200 ns against I t/Ct + I R C1^2/Ct^2 (1 - e^-t/tau) and its C1 form, within 1 pV; one interval equals six |
| oscillator phase | the closed-form integral of a quadratic f over 3 ns against a 20000-point Simpson sum, 1e-10 |
| tuning fit | the quadratic passes through three table points |
| parameters | the sample reads; a missing gm_ss and f_band5, an unknown key, a short band row and a garbled value are refused by name; `fortiq_model` on a file missing r_lf exits non-zero, names it, prints no figure |
| slip rate | open loop, vctl forced, f = 6.4 GHz + 1 MHz and - 2.5 MHz: the phase error at the reference edges moves -df/f_ref cycles a cycle (-0.781 and +1.954 ps), within 1e-6 |
| sampled loop | H = 1 at DC; with Gm / 10 (crossover near 1 MHz) its bandwidth is the continuous-time loop's within 3%; the architecture's nominal loop (Kpd 1.25 uA/rad, 0.87 GHz/V, 3.5 kohm, 71 pF, 1.5 pF) gives its continuous-time estimate, crossover 3.8 MHz within 3% (3.76), -3 dB 4.9 MHz within 5% (5.09), peaking 1.0 dB within 0.1 (1.03) |
| noise | the three in-band currents' spectra, read log-log at 10 kHz, give in/Kpd^2 well inside the loop within 1%; a spectrum reads flat beyond its grid; design review E1's tuning path (41 nV/rtHz white, 6.1 MHz corner, 1.048 GHz/V) gives -81.9 dBc/Hz at 1 MHz free running (within 0.08 dB, the review's one decimal); the filter's noise at vctl takes the tuning path's transfer; rj is the root of the sources' variances |
| noise parameters | a noise set without vn_tune or in_pump is refused by name; a file with none reads; a spectrum off the grid, a noise_f that does not rise, a negative density and the old white in_inband are refused |
| step | a 1 ps step in the event model against the sampled recursion x[k+1] = A x[k] + b i[k] at each hold, within 1% of the step; settled within 30 cycles |
| step, preset frequency | from a zero step with the preset 1 MHz high, the second hold comes df T / f0 (0.781 ps) early, within 0.1% |
| step, pump offset | with q_ss0 = 0.3 gm_ss ad hold_frac T the lock point sits at -asin(0.6)/(2 pi f0) (-16 ps) within 0.1%, and a zero step from it drifts under 0.01 ps over 30 cycles |
| kick keys | kick_f0 and kick_fs without kick_fc are refused by name |
| kick, open loop | vctl forced, f = n_div f_ref, kick 0.5 + 0.4 cos - 0.3 sin MHz: the phase error moves -f_kick(x) T/f a cycle, within 0.1% of its largest move (0.78 ps), over 60 cycles |
| kick, closed | a constant 1 MHz kick from a zero step: vctl takes it up, the phase returns to its lock point within 0.01 ps after 600 cycles |
| cold start | the typical sample locks within 10 us and holds 5 us; no cal_fail through lock and trim |

Last run: 39 passed, 0 failed, with the noise and kick cases (`make model-test` on the agree-14 branch with issue 14's noise work merged).

## Results (model, typical sample parameters)

From `build/bin/fortiq_model tests/cases/model_params_typ.txt`, i.e. the first landing's schematic
figures at typical (above), not the model bench's fits; no other corner has been run.

| figure | model | row |
|---|---|---|
| bw_mhz | 17.85 | 3 to 8 MHz: missed |
| peaking_db | 0.47 | at most 1.5 dB |
| crossover_mhz, phase_margin_deg | 10.6, 62.8 | |
| lock_us | 5.99 (band 3, vctl 0.512 V) | at most 10 us |
| rj_ps | 0.49 (oscillator 0.16, tuning path 0.34, pump 0.29, filter 0.14: the architecture's budgets and the filter's 4kTR, not measured) | at most 1.5 ps |

Sweep (`--sweep`, typical sample, 2.8 s): 72 cold starts over 0..70 MHz (band step 75 MHz) and 8
ckcnt phases, all locked and held, none took the band step, lock at 5.99 us in every run (the
logic's waits are fixed), vctl at lock 0.466..0.663 V.

Cold start: `docs/plots/model_lock_typ.png` (`make model-plot`). The search tries band 4, 2, 3
and keeps 3 (6.478 GHz at 0.6 V); the FLL pulls C1 to 0.51 V within about 0.7 us, the sampler
takes over at 4.3 us, and lock rises at 6.0 us; the trim then ends at code 6 (I/Q error -0.04
degree in the model). vctl's dips at the FLL's start are single pump pulses (I R, up to 0.48 V),
caught by the 10 ns trace.

On that sample the bandwidth was over twice the plan: its local Kvco at the lock point is the
first cut's 1.81 GHz/V and its filter the first cut's (4.8 kohm, 52 pF, 1.1 pF). The repaired
oscillator (0.80..1.31 GHz/V at the lock point) and the re-sized filter and pump give 4.46..5.89
MHz on the model bench's fits (README, "Results").

Step mode against the transistor loop at typical (the loop bench's phase record from the landing's
CI run: band 4, vctl 0.6251 V, the stable crossing 30 ps early at the first hold, 12.4 ps from its
final phase, so S = -42.4 ps, 39 edges): largest difference 6.1 ps on a 35.7 ps step, a share of
0.17, at the first edge, where the transistor's first-cycle mean sits 6.7 ps above its first-hold
error and the model's 2.0 ps; 3.9 ps at the second edge, and within 1.5 ps from the fourth edge on.
Both from this sample file, not from a fit at the bench; the loop bench's comparison uses its own
fit at the corner (model_err_pct).

The loop bench in the closing CI run of the logic, model and corners issue (the model with the
pump's offset q_ss0, Kvco and the frequency at the preset from the closed run): model_err_pct 8.2
/ 13.3 / 17.4 % at typ / slow / fast, against the row's 20; Kvco from the closed run 1.03 / 0.72 /
1.07 GHz/V. The samplers' edge kick on the oscillator was not in the model. Since then the
comparison is with the settling run, and (issue 14) the settling run's oscillator and the model
take Kvco, the frequency and the kick from block runs alone: 8.41 / 10.22 / 10.62 % (above, "The
loop bench's two runs").

# Jitter estimate

The random jitter `model.rj_ps` is an estimate from device-noise sensitivities (architecture, Loop
model), not a noisy transient. The model bench (`benches/model.py`) measures the noise parameters
at the typical corner, where the specification sets jitter, and only there: the noise decks
(devnoise, rterm, inband, tune) do not run at slow or fast, whose parameter files carry no noise
keys, so the model prints no rj_ps there. `build/bin/fortiq_model` shapes each source by the loop
and integrates 10 kHz to 100 MHz (docs/model.md, "Linear figures").

| source | deck | referred to | parameter |
|---|---|---|---|
| oscillator (gain pairs, tails, terminations) | osc (kicks), devnoise, rterm | the oscillator's phase | pn_osc_1m, pn_osc_corner |
| tuning path (steering pair, its mirrors, the tail diodes) | tune | vctl | vn_tune |
| sampler kT/C | inband | the filter input | in_kt |
| ss_pump | inband | the filter input | in_pump |
| ref_buf | inband | the filter input | in_ref |
| loop_filter | inband | vctl, open circuit | vn_filt |

Every spectrum but the oscillator's is given on `noise_f`, 10 kHz to 100 MHz at 5 points a
decade, as the deck's .noise gives it. The bench prints each at 100 kHz, 1 MHz and 10 MHz
(`in_*_100k`, `_1m`, `_10m` in A^2/Hz; `vn_*_nv_100k`, ... in nV/rtHz), and the oscillator's
own L(f) there, free running with its flicker (`pn_osc_dbc_100k`, ... in dBc/Hz).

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

Left out: the coils' series resistance, the bank switches, the amplitude loop and the supply. A
kick on the tail mirror's gate (nda) moves the frequency for several nanoseconds, longer than a
slot, so the steering pair's and the mirrors' noise is not read by kicks: it is the tuning path
below, a voltage at vctl.

The kicks still fall while the amplitude loop settles from its start-up overshoot (d4 1.7 V
pk-pk differential at 6 ns, 1.0 V from about 17 ns): the pair kicks before 17 ns see a larger
swing and read a smaller h. The corner rests on the mean of six tail kicks, whose signs vary with
the stage and the phase, so it is known to within an order of magnitude only (docs/failures.md).

## Tuning path

The `tune` deck is bias_gen and the dvco at the osc run's lock point (band, vctl), osc_en high.
The oscillator's .noise point has no swing, so its amplitude loop would move the steering current:
nt (the steering tails' and floors' gate) and ns (the start-up replica) are held by sources at
their means over the lock plateaus' last 1.2 ns in the osc run (known-here, ".noise of a block
that oscillates in transient"). `.noise` of v(nda) - v(ndb) from the vctl source gives the path
referred to vctl (inoise, V^2/Hz) and each group's share of the output at 1 MHz
(`tune_share_pdiode` xmpda/xmpdb, `_pmirror` xmpma/xmpmb, `_ndiode` xmnda/xmndb, `_steer` the
steering pair, its tails, floors and gate). `tune_white_nv` and `tune_corner_mhz` fit S_w (1 +
f_c / f) to the spectrum, least squares on its relative error. `tune_nda_dc_mv` and
`tune_ndb_dc_mv` give the held point's tail-diode gates less their oscillating means.

The model refers vn_tune to the phase through the model bench's own kvco_lock: S_phi = (2 pi
Kvco)^2 vn_tune / (2 pi f)^2, shaped by 1 - H like the oscillator's own noise. No pole of the tail
bias is in the model: dvco_core has none yet (architecture, Oscillator, tuning-path noise; E23).

## In-band sources

| source | `.noise` in the inband deck | spectrum at the filter input |
|---|---|---|
| sampler kT/C | ss_sampler tracking, v(hp, hn) from d4p; total over 10 kHz to 100 GHz: var(dv) | k^2 (2 T_ref var(dv) + K/f), k = hold_frac gm_ss / 2 |
| ss_pump | output current with en high, inputs at the held common mode, into vctl held at v_pre: S(f) | d (S(f) - K/f) + d^2 K/f, d = hold_frac |
| ref_buf | v(ref) at its self-biased trip point; total over 10 kHz to 100 GHz over ref's edge slew (det deck): var(t) | (Kpd 2 pi 6.4 GHz)^2 (2 T_ref var(t) + K/(f slew^2)), Kpd = k ad |
| loop_filter | v(vctl) of loop_filter alone, its DC set at v_pre through a noiseless 1 MH (3e-6 of the filter's admittance at 10 kHz) | vn_filt at vctl, not a current |

A sampled source is one independent value a reference period, held for the period: white at 2
T_ref var below f_ref / 2. Its flicker K/f, slow against the period, passes as it is. K is read
from each spectrum's two lowest points (10 and 15.8 kHz), none when they rise. The pump is on for d
of each period: its white noise counts d, its flicker, slow against the gate, d^2 (the pump's white
plus K/f meets its spectrum within 1% at 1 MHz, 2% at 10 MHz). The sampler's tracking spectrum falls
5 dB between 10 and 100 MHz (its own output pole), which the total over 100 GHz holds; an excess
over the spectrum's top read as flicker put that fall into in_kt, 13% high, in this branch's first
run.

## Results at typical

Model bench at typ, `signoff sim signoff/fortiq.toml model --corner typ` (schematic transistors,
tt 1.20 V 27 C, band 4 at 0.6044 V, kvco_lock 1.021 GHz/V, the same fits in both runs, side by
side in the same hour): before, the bench at this issue's start, whose model took the in-band
current white at 1 MHz and the filter as 4kTR, with no tuning path; after, this branch. The
figures are the loop model's, not a noisy simulation.

| source | at | 100 kHz | 1 MHz | 10 MHz | rj alone, ps |
|---|---|---|---|---|---|
| oscillator, L(f) free running | phase | -71.5 dBc/Hz | -100.2 | -124.6 (1/f^2 line -105.6 at 1 MHz, corner 2.47 MHz) | 0.170 |
| tuning path | vctl | 321 nV/rtHz | 108.9 | 52.1 (41 white, corner 6.1 MHz) | 1.245 |
| ss_pump (d = 0.504) | filter input | 1.89e-23 A^2/Hz | 3.52e-24 | 1.99e-24 (own corner 1.9 MHz) | 0.109 |
| sampler kT/C | filter input | 4.36e-26 A^2/Hz | 4.36e-26 | 4.36e-26 | 0.012 |
| ref_buf | filter input | 9.81e-27 A^2/Hz | 9.81e-27 | 9.81e-27 | 0.006 |
| loop_filter | vctl | 7.49 nV/rtHz | 7.48 | 7.12 | 0.121 |

The tuning path's shares at 1 MHz: the PMOS diodes xmpda/xmpdb 61%, their mirrors 20%, the tail
diodes 12%, the steering pair with its tails and floors 6%, design review E1's case to its digits
(109 and 52 nV/rtHz, 41 white, corner 6.1 MHz, 60 / 19 / 12%). Held at the oscillating nt, the
tail diodes' gates sit 0.27 and 0.36 mV above their oscillating means. The pump's own spectrum is
7.1e-23 A^2/Hz at 100 kHz and 1.03e-23 at 1 MHz (E3's figures); white 3.5e-24.

| figure | before | after |
|---|---|---|
| rj, 10 kHz to 100 MHz | 0.2495 ps | 1.267 ps |
| rj with the tuning path left out (root of the other sources' squares) | | 0.236 ps |
| in-band current at 1 MHz: kT/C, ref_buf, ss_pump | 4.39e-26, 0.99e-26, 5.20e-24 A^2/Hz (white) | 4.36e-26, 0.98e-26, 3.52e-24 A^2/Hz |
| jitter (1.5 ps) | met | met |
| jitter_stretch (1.0 ps) | met | missed (printed, gates nothing) |

The tuning path sets the total: 1.245 of the 1.267 ps. At -82.1 dBc/Hz at 1 MHz free running it
stands 18 dB over the oscillator's own noise (-100.2). The loop (5.5 MHz) takes off little of it:
of its variance, 23% lies below 1 MHz, 45% below 2 MHz and 74% below 5 MHz. Issue 15 redoes dvco_core's bias network (degeneration and length: the architecture's 15
nV/rtHz white with its corner under 1 MHz, a 0.25 ps share in its budget); dvco_core is not changed
here. jitter_stretch is a stretch row, which signoff prints and gates on nothing, so it takes no
pending row (docs/failures.md, "Jitter: the tuning path").

Plot: docs/plots/noise_typ.png, phase noise by source, drawn by `make model-plot` from
tests/cases/model_params_fit_typ.txt (the model bench's model_params.txt at typ from the
clean-clone CI run of issue 14's landing, with a header; its figures equal the after run's to the
printed digit): the loop model's estimate, not a noisy simulation. The pump sets the total below 27 kHz (-101.9 dBc/Hz at
10 kHz); the tuning path sets it above, with the total's peak of -94.3 dBc/Hz at 0.7 MHz. The
pump alone is -114.0 dBc/Hz at 200 kHz, where design review E3 put the in-band floor at -111.5.

Oscillator fits before and after the last rework of the kicks: docs/failures.md and docs/model.md,
"Model bench".

## Cost

Two pairs of typ runs, the bench at this issue's start beside this branch's on two cores in the
same hour, in minutes of one core by the bench's own count (ngspice and what it called): 2.07
against 2.10, then 2.06 against 2.13 (by `time`, 2.08 against 2.11 and 2.07 against 2.14). The
noise decks take 0.015..0.021 before and 0.027..0.035 after: the tune deck and the inband deck's
spectra and filter run add about 1 s. The osc deck saves three more nodes (ndb, nt, ns); its
minutes moved +0.03 and +0.06. Slow and fast run no noise deck.

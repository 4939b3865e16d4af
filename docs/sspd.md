# Sub-sampling detector, pump and loop filter: datasheet (schematic)

Cells: `circuits/ss_sampler.sp` (22 MOS, 4 rppd, 2 rhigh, 11 cap_cmim), `circuits/ss_pump.sp` (19 MOS, 1 rppd),
`circuits/loop_filter.sp` (41 MOS, 6 rppd, 9 cap_cmim). Benches: `benches/sspd_unit.sp` run by
`benches/sspd_sweep.sh CORNER` (12 sampling phases at 250 mV a side plus a zero-amplitude run),
`benches/sspd_dc.sh CORNER` (pump Gm and DC range, window trips), and `benches/spur.py` (the
detector in the loop with the oscillator, in lock). Unit-bench figures: schematic, ngspice, ideal
50 uA bias (not bias_gen), d4 driven through 25 ohm, ref/refb 100 ps edges through 100 ohm.

## Sampler with every device within the supply (design-review C7)

The sweep now also prints the largest |Vgs| and |Vgd| of each of the sampler's and the dummy's
devices over one reference cycle (6 to 11 ns), over all 13 runs (benches/sspd_stress.py). Same
bench, 250 mV a side, schematic; one run is 10 to 60 s of one core (the machine's load), the
sweep 13 runs a corner. "Before" is the previous cell (table below, same bench); its stress was
run at typ, theta 0 only.

| figure | typ before | typ | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| largest \|Vgs\| / \|Vgd\| of any device (V) | 1.41 / 1.43 (Mon) | 1.214 / 1.219 | not run | 1.158 / 1.164 | not run | 1.270 / 1.275 |
| the same at zero amplitude (V) | | 1.204 / 1.201 | | 1.142 / 1.141 | | 1.264 / 1.262 |
| the switch's largest \|Vgs\| / \|Vgd\| (V) | 1.25 | 1.124 / 1.119 | | 1.085 / 1.089 | | 1.148 / 1.143 |
| supply (V) | 1.20 | 1.20 | 1.14 | 1.14 | 1.26 | 1.26 |
| Kpd, fitted amplitude (uA/rad) | 1.32 | 1.32 | 1.07 | 1.09 | 1.30 | 1.29 |
| held difference at theta 30, of 500 mV peak (mV) | 344 | 346 | 315 | 318 | 347 | 351 |
| lock zero, falling (degrees) | 143.3 | 145.1 | 136.6 | 138.7 | 154.2 | 154.7 |
| kick on d4, common mode, ref rise / fall (fC) | 0.28 / 0.18 | 0.13 / 0.08 | 0.20 / 0.15 | 0.31 / 0.30 | 0.36 / 0.26 | 0.12 / 0.09 |
| d4p load, main + dummy, tracking / holding, theta 150 (fF) | 19.77 / 19.87 | 23.55 / 23.41 | 17.09 / 17.21 | 21.73 / 21.68 | 20.67 / 20.62 | 23.67 / 23.41 |
| largest track/hold load step over the 12 phases (fF) | 0.42 | 0.55 | 0.63 | 0.76 | 0.34 | 0.44 |

What changed: Mon's gate x goes to vb while tracking and to vdd while holding (Mz, My on clk), so
Mon never sees the boosted top plate against vss; Mb and Mc2 are driven by clk rather than by
the boosted gate; the boost is about 0.9 V (40 fF against the gate node's 7 fF) so the switch's
Vgs stays below the supply at the signal's low excursion; the switch is 1.75 um (was 1 um at
1.05 V) for the same held amplitude, which adds about 4 fF to d4's load. Two MOS capacitors on
the opposite clock (Mk on c, Mj on x) cancel the clocks' feedthrough onto nodes that nothing holds
for a few ps around each edge (docs/failures.md).

The remaining excess, 19 / 24 / 15 mV over the supply (1.6 / 2.1 / 1.2%), is on Mcs and Mon in
hold: the 6.4 GHz signal couples through the switch onto its held-low gate, which the hold path
(Mcs and Moff) holds to about -20 mV. At zero amplitude it is 1 to 4 mV, the clocks' own
undershoot. Kpd and the held amplitude are unchanged within 2%; the kick is lower at typical and
fast and higher at slow (0.31 fC, against the 2 fC budget).

The boosted node has a DC path: an rhigh of about 0.75 Mohm from the top plate to vdd, so at the
operating point a tracking sampler's gate sits at vdd and a holding one's at vss. The unit bench
still starts from ngspice's transient operating point (before and after this change): the
dummy's held pair has no DC path, as a held sample should not; with a 1 Tohm leak on every node
(rshunt) the bench's operating point converges directly.

Not run: mismatch, the crossings, noise, sspd_dc.sh, the loop and spur benches with this cell.

## Loop filter window (benches/loop_filter_unit.sp)

Four flags on the C1 node, each CMOS and continuous-time, high when the condition holds. One run
a corner (`benches/run_corners.sh loop_filter_unit typ slow fast`, a few seconds each): vctl swept
at DC with the precharge off, c1 following through R; the trip is where the flag crosses vdd/2,
the same rising and falling within 1 uV (no hysteresis). Schematic, ideal 50 uA into ib.

| figure | typ | slow | fast |
|---|---|---|---|
| rail_hi, above (V) | 0.9245 | 0.8798 | 0.9675 |
| inner_hi, above (V) | 0.7500 | 0.7143 | 0.7852 |
| inner_lo, below (V) | 0.4503 | 0.4294 | 0.4734 |
| rail_lo, below (V) | 0.2758 | 0.2639 | 0.2913 |
| the same as fractions of vdd | 0.770 / 0.625 / 0.375 / 0.230 | 0.772 / 0.627 / 0.377 / 0.232 | 0.768 / 0.623 / 0.376 / 0.231 |
| ladder taps hi / ih / il / lo (V) | 0.931 / 0.754 / 0.434 / 0.256 | 0.884 / 0.716 / 0.412 / 0.244 | 0.977 / 0.792 / 0.456 / 0.269 |
| filter R (ohm) | 4778 | 5356 | 4265 |
| supply current with 50 uA in ib (uA) | 79.5 | 75.7 | 84.4 |

The thresholds scale with vdd, like vref and the fine range. The PMOS-input comparators trip
about 17 mV above their tap (rail_lo 19, inner_lo 16): inner_lo's tap is set 16 mV low for it.
R, C1 and C2 are unchanged. Not run: mismatch (the comparators' offsets), the flags' delay.

## Detector and pump (sspd_sweep.sh), the previous cell

| figure | typ | slow | fast |
|---|---|---|---|
| Kpd, fitted amplitude (uA/rad) | 1.32 | 1.07 | 1.30 |
| Kpd at the lock zero, from the fit: K cos (uA/rad) | 1.30 | 1.05 | 1.27 |
| Kpd at the lock zero, 30-degree secant around it (uA/rad) | 1.44 | 1.11 | 1.14 |
| lock zero (falling, stable for Kvco > 0): phase of d4p-d4n at ref's 50% (degrees) | 143.3 | 136.6 | 154.2 |
| the same as time before d4p-d4n's falling zero crossing (ps) | 16.1 | 18.9 | 11.2 |
| pump charge a cycle, held pair equal (fC) | 0.99 | 0.76 | 1.49 |
| kick on d4, each side, common mode, ref rise / fall (fC) | 0.28 / 0.18 | 0.20 / 0.15 | 0.36 / 0.26 |
| kick on d4, differential (fC) | < 0.001 | < 0.001 | < 0.001 |
| d4p load, main + dummy, tracking / holding, at theta 150 (fF) | 19.77 / 19.87 | 17.09 / 17.21 | 20.67 / 20.62 |
| the same, largest step over the 12 phases (fF) | 0.42 | 0.63 | 0.34 |
| held difference at theta 30 (near its peak), of 500 mV peak of d4p-d4n (mV) | 344 | 315 | 347 |
| filter R (ohm), sspd_dc | 4778 | 5356 | 4265 |
| rail_hi / rail_lo trip on c1 (V), sspd_dc | 0.924 / 0.276 | 0.880 / 0.264 | 0.967 / 0.292 |

Kpd is the pump's current averaged over the reference cycle per radian of d4 at the sampling
instant; the loop works at the falling zero (Kvco > 0, pump sign +1). The fitted amplitude and the
fit's slope at the zero describe the sinusoidal part; the secant includes the curve's distortion
(largest fit residual 0.05 / 0.02 / 0.03 uA). Spread over the corners: 1.24x fitted (1.07..1.32),
1.30x on the secant at the lock zero.

Sign: inp above inn (held d4+ above d4-) pushes current into vctl.

What changed against the first cut, and why (docs/failures.md has the runs):
- ss_pump: output mirrors 5:1 at 4 uA (were 10:1 at 2 uA) and Rd 60 kohm nominal (was 11): the
  pair's 2/gm no longer sets Gm, so Kpd went from 1.00/0.69/1.29 to 1.32/1.07/1.30 uA/rad.
- ss_sampler: the bootstrap capacitor's bottom plate goes to vb, the switch side's DC level, while
  tracking (was: to the switch input). The charge that lifts the gate now comes from vb's 0.5 pF,
  not from d4 through the 100 fF coupling: the kick fell from 4.3 to 0.28 fC a side at typ. The
  switch's Vgs is 1.05 V at the input's zero crossing (where the loop samples) and moves by the
  signal elsewhere (up to about 1.3 V at the signal's low peak: a little above the 1.2 V rating
  while tracking, to be checked against the kit's reliability limits).

Not rerun after these changes: `sspd_dc.sh` for the final pump (the static Gm and the DC range in
the first cut's table belong to the old pump; the filter rows above are unchanged cells), mismatch,
the crossings, noise. The pump's output current at dV = 0 depends on vctl (channel-length
modulation of the 4 uA mirrors): with the 5:1 mirrors at k = 0.25 it was 0.94 / 0.37 / 0.10 uA at
vctl 0.3 / 0.6 / 0.9 V (typ); this offset moves the lock phase by about I/Kpd, not the spur.

## In the loop (benches/spur.py)

### The bench in lock with the oscillator's gain

The specification judges the reference spur on "detector and pump bench with the oscillator's
gain". The bench runs three decks a corner; the settling closed loop is the loop bench's.

| run | deck | length | gives |
|---|---|---|---|
| open_0 | dvco, quad_buf on g1 and g3 into 100 fF a side, div2_cml with a copy of cml2cmos's input stage, the sampler and its dummy, and2 and ss_pump off, bias_gen, ref_buf; vctl held by a source at the preset, +10 mV from 44.8 ns | 52.0 ns | from four reference cycles at the preset: d4's own phase modulation (`edges spur`), R5's halves, the start's drift, d4's slope and common mode at the stable crossing, ref_buf's delay; Kvco from one cycle at +10 mV |
| open_0's tail (typ) | the same with the dummy held off from 28 ns after the preset cycle (until this issue a 32.0 ns run without the dummy) | +9.9 ns | R5's halves over hold, track, hold without the dummy's switching |
| closed | the sampler, dummy, and2, ss_pump, loop_filter, bias_gen and ref_buf on transistors; d4 a sine of open_0's slope and common mode at 6.4 GHz + Kvco (vctl - vlock) | 78.3 ns | lock wander, the held ripple on vctl, d4's edges over the last ten cycles |

The closed run starts with vctl and C1 at vlock, where the measured Kvco puts 6.4 GHz, and d4's
stable crossing at the corner's lock phase after ref's rise; it reads both back (2 mV) and refuses a
loop whose phase moves more than 5 ps over the last ten cycles. Band, preset vctl and lock phase
are typed from this bench's runs: a preset more than 10 mV from vlock costs one more open run
(`open_runs` counts the open runs), a wrong lock phase a failed wander check. Both decks'
references start a quarter period into a half, so ref_buf's coupling starts at its average charge
(docs/failures.md). The oscillator is still settling when the open run reads it (drift_mhz_per_ns):
Kvco and vlock take the drift out along a line through the four cycles, and R5's halves take four
hold and three track halves, whose mean times coincide.

At f_ref and 2 f_ref, far above the loop's bandwidth, the loop leaves the oscillator's own phase
modulation by the samplers (spur_own_dbc, spur2_own_dbc: load steps and kicks at both of ref's
edges, from the open run's edges) as it is, and adds the held ripple's through Kvco
(spur_ripple_dbc, spur2_ripple_dbc). spur_dbc adds the two amplitudes at each harmonic, as in the
worst phase, and takes the larger harmonic; the closed run's edges (spur_edges_dbc, the ripple
alone through the source's Kvco) and R5's step as a square FM at f_ref (spur_load_dbc, df / (pi
f_ref) of the carrier: R5's 41 MHz gives -24 dBc) are checks inside the same maximum.

| figure | typ | slow | fast |
|---|---|---|---|
| spur_dbc (limit -40 dBc) | -46.6 | -43.6 | -46.5 |
| own modulation at f_ref / 2 f_ref (dBc), open run | -63.8 / -46.6 | -67.1 / -43.6 | -65.1 / -46.5 |
| own modulation at f_ref / 2 f_ref (ps) | 0.032 / 0.233 | 0.022 / 0.328 | 0.028 / 0.235 |
| held ripple through Kvco, f_ref / 2 f_ref (dBc) | -95.9 / -99.7 | -84.7 / -96.6 | -76.3 / -91.3 |
| closed run's edges, f_ref / 2 f_ref (dBc) | -94.2 / -97.3 | -84.5 / -102.7 | -76.2 / -95.3 |
| R5 step as a square FM (dBc) | -71.3 | -93.4 | -71.7 |
| df_mhz, hold less track, with the dummy (R5 limit 6 MHz) | +0.17 | +0.01 | +0.16 |
| df_nodummy_mhz | +29.3 | +23.9 | +27.8 |
| Kvco at the preset (GHz/V) / drift (MHz a ns) | 1.084 / -0.035 | 0.785 / -0.056 | 1.312 / 0.051 |
| band / preset vctl (V) / f there (GHz) | 4 / 0.605 / 6.40016 | 3 / 0.5536 / 6.39955 | 4 / 0.5523 / 6.40063 |
| vlock / vctl at the end (V) | 0.6049 / 0.6049 | 0.5542 / 0.5542 | 0.5518 / 0.5519 |
| lock phase at the start / end (ps) | +5.18 / +5.21 | +7.50 / +7.98 | -1.18 / -1.18 |
| lock wander over the last ten cycles (ps) | 0.24 | 0.39 | 0.34 |
| d4 amplitude a side (by slope) / common mode (V) | 0.244 / 1.072 | 0.275 / 0.998 | 0.245 / 1.136 |
| ref_buf delay, open / closed run (ps) | 273.2 / 273.5 | 381.2 / 381.5 | 201.9 / 202.3 |
| minutes: open_0 / open_nodummy / closed / bench | 2.9 / 2.0 / 2.5 / 7.4 | 3.4 / 2.4 / 2.4 / 8.2 | 3.0 / 2.1 / 2.6 / 7.8 |

Runs: `signoff sim signoff/fortiq.toml spur --corner C` (build/signoff/spur_typ_6, spur_slow_3,
spur_fast_2), schematic; every figure is from those runs, the closed run's oscillator is the
source above, not the transistor dvco: two behavioural voltage sources with no source impedance,
so the samplers' kicks reach d4 only in the open runs. The minutes are one core's, measured while up to three other
ngspice runs shared the machine; the bench as committed before, run by hand at typ beside them,
took 15.3 (the last CI read 12.9 for it). The slow corner's margin is 3.6 dB, all of it the
oscillator's own 0.33 ps at 2 f_ref. Plot: docs/plots/spur_lock_typ.png (the closed run at typ,
made by benches/plot_spur.py from the run's phase.csv).

### Bench time (this issue)

At typ the no-dummy comparison no longer has a run of its own: open_0 goes on after its Kvco cycle,
the dummy's clocks switch (1 ohm) from ref and refb to 0 and vdd at 28 ns after the preset cycle
starts, which holds it off, and R5's halves are read over the next hold, track and hold halves from
the rise 2 ns later, vctl still at +10 mV. A held dummy loads d4 through its 100 fF coupling
capacitor into a floating node that no longer switches, so the step between the halves is the
sampler's alone. open_0 grows from 52.0 to 61.9 ns and the 32.0 ns no-dummy run goes. Slow and
fast run the decks as before (`open_runs` now counts open runs only: 1 at each corner).

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| spur_dbc (ref_spur) | -46.58 | -46.58 | -43.6 | -43.60 | -46.5 | -46.46 |
| spur2_own_dbc | -46.60 | -46.60 | -43.6 | -43.61 | -46.5 | -46.51 |
| df_mhz with the dummy | 0.1705 | 0.1704 | 0.01 | 0.013 | 0.16 | 0.163 |
| df_nodummy_mhz | 29.27 (own run) | 29.99 (dummy held) | - | - | - | - |
| Kvco at the preset, GHz/V | 1.0836 | 1.0837 | 0.785 | 0.785 | 1.312 | 1.312 |
| minutes of one core | 8.1 (CI), 6.89 | 5.03 | 5.9 (CI) | 5.41 | 6.2 (CI) | 5.54 |

Before: the CI run of the logic, model and corners issue, and at typ a rerun of the old bench this
issue (6.89 minutes: open_0 2.6, no-dummy 2.1, closed 2.2); after: `signoff sim
signoff/fortiq.toml spur --corner C` on this issue's branch, schematic, with three to five of the
machine's eight cores busy. Every row figure is unchanged to the printed digit; the held dummy
reads R5's step 0.7 MHz (2.4 %) above the run without it, with the dummy's constant load and vctl
10 mV higher, against the 6 MHz limit the dummy is there to meet.

Not run: the bench under mismatch, at the crossings, or on an extracted layout; the ripple with
the transistor oscillator in the closed loop (the committed bench's hand run at typ read -64.7 /
-105.1 dBc for it, against -95.9 / -99.7 here; that run was still settling, 2.6 ps of wander).

### Earlier decks, kept for the record

The first cut's deck: dvco (band 3) with quad_buf on g1 and g3 into 100 fF a side, div2_cml on
d4 behind which a copy of cml2cmos's input stage, the sampler and its dummy from ref_buf (0.8 V
pp square, 100 ps edges, 50 ohm), ss_pump enabled by ref AND ss_en (kit and2) into loop_filter,
bias from bias_gen; preset from two open runs (fast: before the second preset step was added), started at the lock phase, closed for 150 ns;
spur from `edges spur` over the last 11 reference cycles. R5: the preset open run (pump off, vctl
held by the filter, samplers clocked) and a copy without the dummy, `edges halves` over 4
reference cycles. Hand runs with the signoff header's model sections and the cells of the bench's
list, one corner a run, about 11 to 12 minutes of one core each.

| figure | typ | slow | fast |
|---|---|---|---|
| spur_dbc, reference spur of d4 (limit -40 dBc) | -59.8 | -59.0 | -30.8 (not locked) |
| spur2_dbc, at twice the reference | -52.3 | -49.7 | -42.8 (not locked) |
| pm_ps, phase modulation at f_ref | 0.051 | 0.056 | 1.44 |
| df_mhz, hold half less track half, with the dummy (limit 6 MHz) | -1.24 | +0.33 | +13.3 (over 6) |
| df_nodummy_mhz, the same without the dummy | +19.8 | +17.5 | +35.0 |
| Kvco at the preset (GHz/V, open runs at v0 and v0 + 30 mV) | 1.78 | 1.09 | 2.24 |
| preset vctl (V) / free-running f there (GHz) | 0.578 / 6.4018 | 0.689 / 6.3915 | 0.586 / 6.4059 |
| settled vctl (V) | 0.5796 | 0.6950 | 0.5904 |
| lock phase at the end: stable crossing after ref's rise (ps) | 13.7 | 43.6 | -123 (slipping) |
| peak-to-peak of that phase over the last ten cycles (ps) | 2.0 | 3.0 | 59 |

The last ten cycles still creep (0.2 ps a cycle at typ, 0.3 at slow): the loop's integral path
is still removing the preset's frequency error and the oscillator's own drift as its amplitude
loop settles (about 6 MHz between 25 and 45 ns in an open run at typ). The spur measurement fits
a quadratic to the edges and leaves that drift out. At slow the preset run was 8.5 MHz off (Kvco
not flat away from 0.6 V), and this run had no second preset step yet: the phase ended 25 ps from
the unit bench's lock zero and was still moving, so the slow row is from a loop still pulling in;
the bench now takes one more preset step when the preset is over 3 MHz off (not yet rerun).
The R5 figures carry the same drift: with 4 cycles of alternating halves it biases df by about
0.4 MHz.

At fast the loop did not lock: the phase alternated by about 10 ps from one reference cycle to
the next (a sampled loop near its stability limit at f_ref/2) and slipped about 1 ps a nanosecond
(d4 at 6.402 to 6.405 GHz against 6.4). Kpd x Kvco there is 1.30 uA/rad x 2.24 GHz/V, 2.9 times the
architecture's 1.25 x 0.64 that the filter was set for (typ 2.35 / 0.80; slow 1.16 / 0.80). The
fast row's R5 figure (13.3 MHz with the dummy) comes from the same open-run data; whether it is
the dummy's balance at fast or the oscillator's drift in the open run is not yet separated (the
unit bench's largest track/hold step at fast is 0.34 fF). Both are in docs/failures.md.

### Spur bench with the operating-point start (this landing's CI run)

The bench now starts every run from its operating point with a 100 Mohm leak on every node, the
filter held at the preset by .ic, the reference at its mean level from t = 0, and the pump enabled
2 ns before the first hold at 28 ns (docs/failures.md, the loop bench entries). The table above is
from the first cut's start and is kept for the record.

| figure | typ | slow | fast |
|---|---|---|---|
| spur_dbc (limit -40 dBc) | -62.2 | -73.1 | -56.9 |
| df_mhz with the dummy (limit 6 MHz) | -0.09 | +0.15 | -2.70 |
| df_nodummy_mhz | +21.1 | +18.5 | +17.6 |
| lock wander over the last ten cycles (ps) | 0.17 | 0.51 | 3.48 |
| preset vctl (V) / free-running f (GHz) / Kvco (GHz/V) | 0.5803 / 6.3998 / 1.63 | 0.6965 / 6.3996 / 0.83 | 0.5295 / 6.4005 / 1.59 |

The old plot below is from the first cut's run.

Plot: docs/plots/spur_lock_typ.png (phase of d4 against ref over the closed run, typ).

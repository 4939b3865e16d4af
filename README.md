# Fortiq

Fortiq is a 6.4 GHz quadrature (I/Q) clock generator for the receive side of a 12.8 Gb/s
half-rate SerDes PHY, on IHP SG13G2 1.2 V CMOS: one instance per quad of lanes, its I and Q clocks
feeding each lane's phase interpolators. It is a sub-sampling PLL locked to a 200 MHz reference,
with a divide-by-32 frequency-locked helper loop that sets the frequency first and hands over,
built around a distributed oscillator (four gain stages on lumped gate and drain lines, closed by a
crossed return) tuned by delay-balanced current steering between paired gate-line and drain-line
tuning taps, with a 3-bit switched cap_cmim bank for the coarse bands.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and
capacitors (`circuits/`, one block a file, the reason for each size beside the device). The
control logic (SystemVerilog), the C++ loop model and the drawn oscillator core are not built yet
(see "Pending").

## Block diagram

```
 ref 200M ─►[ref_buf]─┬──────────────────────────►[ss_sampler + dummy]◄── d4± ──────────┐
  (50 Ω source)       │  track while low, hold on the rising edge   │ held ΔV              │
  always on           │                                       [ss_pump] Gm, on while held │
                      ├──►[pfd_dz]◄── div32 ──┐                     │                     │
                      │      │ up/dn          │              ┌──────▼──────┐              │
                      │  [fll_pump]───────────┼─────────────►│ loop_filter ├─ vctl ─┐     │
                      │                       │              │ R  C1  C2   ├ rail_hi/lo   │
                      │                       │              └─────────────┘  (C1)  ▼     │
                      └►[ref_div2]─clk100─►[fortiq_ctrl]──band[2:0]──►[dvco: lines + core]
                        (falling edge)         │ ▲                       g1±     g3±
         [div2_cml]◄─ d4±                      │ │ ckcnt (osc/64)         │       │
             └►[cml2cmos]►[div_tspc ÷16 → div32, ÷2 → ckcnt]┘       [quad_buf I][quad_buf Q]◄ trim[3:0]
                                                                        └─►[phase_cmp]─► pe
  [bias_gen + startup] always on; bias_en gates only the mirrors of the loads.
```

The analog top is `circuits/fortiq_analog.sp`; the oscillator's parent is `circuits/dvco.sp`.
Ports and conventions: `docs/interfaces.md`.

## Results

All figures are from schematic simulations in ngspice 45 with the kit's SG13G2 models (junction
areas given, wire loads estimated); none is from an extracted layout or from the loop model, which
are not built yet. Corners: typ (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives), fast
(ff, 1.26 V, -40 C, bcs passives). "Pending" rows stand in `signoff/pending` with their reasons.

| row (limit) | bench | typ | slow | fast | status |
|---|---|---|---|---|---|
| cover_low (f_lo <= 6.30 GHz) | osc | 5.915 | bench fails | 6.080 | pending |
| cover_high (f_hi >= 6.50 GHz) | osc | 6.980 | bench fails | 7.134 | pending |
| band_overlap (>= 0.333 of fine) | osc | 0.683 | bench fails | 0.782 | pending |
| second_mode, project row (< 1) | osc | 0.640 | bench fails | 1.083 | pending |
| ref_spur (<= -40 dBc) | spur | no value: the preset search misses and the loop slips | -76.5 | -62.3 | pending |
| iq_spacing (<= 2 deg, 10 samples) | quad | 0.44 .. 4.91 | 2.49 .. 12.44 | 0.61 .. 4.32 (samples 7 and 10 fail: singular matrix) | pending |
| iq_untrimmed (printed) | quad | 0.70 .. 4.60 | 3.79 .. 9.95 | 0.61 .. 2.54 | stretch |
| duty_low / duty_high (48 .. 52%) | quad | 48.61 .. 51.50 | 47.08 .. 52.79 | 49.57 .. 51.90 | pending |
| lock_typ (wander <= 1 ps) | loop | no value: the top's operating point fails | - | - | pending |
| lock_step_typ (>= 20 ps) | loop | no value | - | - | pending |
| lock_corners, lock_step_corners | loop | as above | outside CI | outside CI | pending |
| power (<= 50 mW) | loop | no value (42.9 mW in the 16:22 closed run on older cells, with the dummy net shorted to the PFD) | - | - | pending |
| bandwidth, peaking, lock_time, jitter, model_match | model | - | - | - | pending: the C++ model is not built |
| logic and flow rows | logic, flow | - | - | - | pending: the logic is not built |

Sources of each figure: `signoff sim signoff/fortiq.toml BENCH --corner C` runs of the named bench
on the committed cells (quad: fixed-seed mismatch samples 1 to 10 at each corner). CI's `signoff run` repeats all of them; its report is
build/signoff/fortiq/report.json.

Other figures, schematic:
- Oscillator at typical (osc bench): fine range 8.35 .. 8.81% a band, Kvco 0.86 .. 0.95 GHz/V
  (frequency rises with vctl), largest band step 2.83% (over the 2% plan), amplitude a side
  d4 / g1 / g3 260 / 253 / 206 mV, least Vds - Vdsat 135 mV (pairs) and 50 mV (tails),
  broken-loop gain 1.82 at 6.4 GHz; 81 transistors. At slow the oscillation fades in band 2 at
  vctl 0.3 V (loop gain 1.2), so the bench fails there (docs/dvco.md, docs/failures.md).
- Track-versus-hold frequency step (design-review R5, spur bench): -1.63 / +2.52 / -0.96 MHz with
  the dummy sampler at typ / slow / fast, +20.3 / +17.8 / +19.4 MHz without it (limit 6 MHz).
- In the spur bench's closed runs (oscillator, samplers, pump, filter, bias and reference path on
  transistors, 150 ns): at slow the phase moved 0.67 ps over the last ten cycles, at fast 1.71 ps;
  at typ the preset search missed and the loop slipped.
- Power-up (design-review R6, `make powerup`): clk toggles 13 / 8 / 8 ns after the 1 us supply
  ramp ends, at typ / slow / fast, with every enable low.
- Detector (docs/sspd.md): Kpd 1.32 / 1.07 / 1.30 uA/rad, kick 0.28 fC a side at typical.
- Tuning curves at typical: `docs/plots/tuning_typ.png`. There is no lock transient yet: `make lock`
  writes `docs/plots/lock_typ.png` once the loop bench runs to the end.
- The transistor loop (loop bench, typical): the open runs find the preset (band 4, vctl
  0.6297 V for 6.4001 GHz), but the whole top's operating point now fails, so the closed run does
  not start (docs/failures.md). Earlier closed runs, with cells since changed, did not settle:
  2.0 ps of wander over the last ten cycles with a 6.1 GHz target, and a 22 MHz offset when the
  operating point lost the preset. A 15 ns probe of the whole top took 62 s of one core (3.3 s a
  ns at 3 ps steps, 4.5 to 5 with the other cores busy); a corner of the bench is planned at
  about 25 minutes: preset runs on the oscillator's surroundings, then 228 ns of the whole top.


## Commands

    make lock     # the main job: the typical-corner transistor loop (signoff's loop bench),
                  # and docs/plots/lock_typ.png, the phase error against time
    make check    # the tests: builds the C++ edge measurement, runs its tests, then
                  # `signoff run` on every configuration in signoff/

`make check` is what CI runs (`.ci/run` installs the compiler and make first). It fails unless
each configuration's verdict is SIGNOFF PASS or SIGNOFF OPEN. Other targets: `make test` (the
measurement's tests alone), `make powerup` (the power-up bench of design-review R6 at the three
corners; outside CI).

## signoff

The project needs the `signoff` tool (`signoff help`), which is installed on this machine's image
and is not part of this repository. It judges what the project has built against the locked
limits of the specification (`signoff/fortiq.limits.toml`, an equal copy of the locked file) and
runs the project's benches at the typical, slow and fast corners. Its last line is its verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`, which CI prints; it is not a sign-off.

## Pending

Everything not met or not built yet stands in `signoff/pending`, each row with its reason; a row
once met fails CI when missed. Design failures met on the way are in `docs/failures.md`; the
review findings and what covers them in `docs/review.md` and `doc/design_review.rst`.

## Layout of the repository

    circuits/   one analog block a file, and the two parents (dvco, fortiq_analog)
    benches/    signoff command benches (osc, quad, spur, loop) and unit decks; behavioural/
                holds the ideal stand-ins used to close the loop first (no signed-off run uses them)
    measure/    C++ edge extraction (build/bin/edges) and its tests
    signoff/    the configuration, the locked limits' copy, the pending list
    docs/       datasheets, failures, review table, plots
    tests/      cases/ (inputs written here), fixtures/ (inputs from elsewhere), faults/

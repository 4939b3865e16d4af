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
control logic `fortiq_ctrl` is synthesisable SystemVerilog (`rtl/`, docs/logic.md); the loop model
is an event-driven C++ simulation of the whole PLL around the Verilated logic, fitted to the
transistor blocks at each corner (`model/`, docs/model.md, docs/noise.md). The drawn oscillator
core and the logic's OpenROAD flow are not built yet (see "Pending").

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

Figures from the closing CI run of the logic, model and corners issue (`.ci/run` on a clean clone,
`signoff run signoff/fortiq.toml`; quad: fixed-seed mismatch samples 1 to 10 at each corner),
whose report is build/signoff/fortiq/report.json. Kind: "schematic" is a transistor bench in
ngspice 45 on the kit's SG13G2 models (junction areas given, wire loads estimated); "model" is the
C++ loop model fitted to this corner's transistor blocks by the model bench; "logic" is the
Verilated logic around the model. Nothing here is from an extracted layout. Corners: typ (tt,
1.20 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives).

| row (limit) | bench, kind | typ | slow | fast | status |
|---|---|---|---|---|---|
| cover_low (<= 6.30 GHz) | osc, schematic | 5.857 | 5.790 | 5.987 | met |
| cover_high (>= 6.50 GHz) | osc, schematic | 7.131 | 7.009 | 7.219 | met |
| band_overlap (>= 0.333) | osc, schematic | 0.778 | 0.711 | 0.801 | met |
| second_mode, own row (< 1) | osc, schematic | 0.578 | 0.370 | 0.809 | met |
| bandwidth (3..8 MHz) | model | 5.72 | 4.05 | 5.78 | met |
| peaking (<= 1.5 dB) | model | 0.85 | 0.93 | 1.00 | met |
| lock_time (<= 10 us) | model | 5.99 | 5.99 | 5.99 | met |
| jitter (<= 1.5 ps, typ) | model (estimate) | 0.240 | - | - | met |
| ref_spur (<= -40 dBc) | spur, schematic (oscillator by its measured gain in the closed run) | -46.6 | -43.6 | -46.5 | met |
| iq_spacing (<= 2 deg, 10 samples) | quad, schematic | 0.19..0.84 | 0.39..2.43, 3 of 10 over | 0.18..1.08 | pending (slow) |
| iq_spacing_stretch (<= 1 deg) | quad, schematic | 0.19..0.84 | 0.39..2.43 | 0.18..1.08 | stretch, printed |
| trim_end_codes, own row (0) | quad, schematic | 0 | 1 and 2 in samples 6 and 8 | 0 | pending (slow) |
| duty_low / duty_high (48..52 %) | quad, schematic | 49.57..50.37 | 49.40..50.58 | 49.74..50.19 | met |
| lock_typ (<= 1 ps, typ) | loop, schematic | 0.305 | - | - | met |
| lock_step_typ (>= 20 ps, typ) | loop, schematic | 35.9 | - | - | met |
| lock_corners (<= 1 ps) | loop, schematic | 0.305 | 0.427 | 2.27 | pending (fast) |
| lock_step_corners (>= 20 ps) | loop, schematic | 35.9 | 43.8 | 30.3 | met |
| model_match (<= 20 %) | loop, model against schematic | 8.2 | 13.3 | 17.4 | met |
| power (<= 50 mW, typ) | loop, schematic | 39.95 | (38.0) | (44.9) | met |
| logic_failures / logic_cases / logic_reset_unknown | logic (once) | 0 / 15 / 0 | | | met |
| setup_slack, hold_slack, route_violations | flow | - | | | pending: not built |

Faults (signoff's faults check, this run): the steering degeneration at half its length fails
bandwidth, the bank's switches on the inverted bit lines fail cover_low, the band search's tie rule
reversed fails logic_failures: 3 of 3 caught. The run ended SIGNOFF OPEN (spec 19 of 25 items
passed), every failing item on `signoff/pending`.

Other figures (same run unless named):
- Oscillator (osc bench, schematic): broken-loop gain at 6.4 GHz 2.51 / 2.04 / 2.96 (band 3,
  vctl 0.6 V); adjacent band steps 1.51..1.88 / 1.62..1.98 / 1.33..1.73 %; amplitude at d4 253 /
  274 / 267 mV; least Vds - Vdsat over the sweep 79 / 11 / 55 mV. Tuning curves
  `docs/plots/tuning_typ.png`, `_slow`, `_fast` are from the osc bench's runs while designing
  (docs/dvco.md).
- Loop model (model bench): lock band and vctl 4 / 0.60 V, 3 / 0.56 V, 5 / 0.62 V; local Kvco at
  the lock point 1.05 / 0.73 / 1.29 GHz/V; the cold start in `docs/plots/model_lock_typ.png`;
  phase noise by source in `docs/plots/noise_typ.png`. The jitter is an estimate from
  device-noise sensitivities (docs/noise.md), run at typ only, where the specification sets it.
- Reference spur (spur bench, schematic): the open runs on transistors give the oscillator's own
  modulation by the samplers (-46.6 / -43.6 / -46.5 dBc at 2 f_ref, the figure that sets the
  row), the track-versus-hold step of design-review R5 +0.17 / +0.01 / +0.16 MHz with the dummy
  sampler (+29.3 MHz at typ without it; limit 6 MHz) and the local Kvco 1.08 / 0.79 / 1.31 GHz/V;
  the closed run of the samplers, pump and filter around an oscillator of that gain gives the held
  ripple's sidebands (docs/sspd.md).
- The transistor loop (loop bench, schematic): presets band 4 / 3 / 5 at vctl 0.6055 / 0.554 /
  0.6206 V; Kvco read from the closed run 1.03 / 0.72 / 1.07 GHz/V; ref_buf's delay drifts
  0.002 / 0.003 / 0.002 ps over the last ten cycles. At fast the phase still moves 2.27 ps over
  the last ten cycles: the samplers' edge kicks run the closed oscillator faster than the open run
  at the preset, and C1 is still correcting it (docs/failures.md). At typ:
  `docs/plots/lock_typ.png`, from this run's loop bench at typ (`make lock` makes the same run).
- Since that run the loop bench makes the specification's two runs (docs/model.md, "The loop
  bench's two runs"; `signoff sim`, this session, not yet CI): wander 0.109 / 0.651 / 0.113 ps,
  step 32.2 / 31.9 / 29.0 ps and model_err_pct 8.05 / 8.73 / 9.30 % from the settling run
  (behavioural oscillator and dividers, the rest on transistors); power 39.95 / 38.02 / 44.95 mW,
  32 oscillator cycles and one div32 edge in every cycle and a correction of the right sign from
  ten cycles of the whole top on transistors; 22.4 / 21.5 / 24.8 minutes of one core a corner.
  `make lock` keeps the whole top's 200 ns closed run at typ: this session's run read the same
  figures as the CI run above, and model_err_pct 14.7 with Kvco from a block run and the
  frequency at the preset from the open run (design-review E2); `docs/plots/lock_typ.png` is its
  record.
- Quad bench: comparator slope at the plates 19.7..33.8 / 3.3..20.8 / 27.1..64.8 mV a degree;
  I-Q duty split 0.23..0.64 / 0.43..1.00 / 0.00..0.46 %; buffer supply 3.74..4.02 / 3.40..3.61 /
  4.32..4.60 mA (I and Q) against the budget's 3.5 (docs/quad.md).
- Logic: normal lock 5.99 us, the slow case of design-review C20 7.59 us, loss of lock 0.99 us
  after a 20 MHz offset, the divider's delay stepped 200..300 ps in lock held (logic bench,
  docs/logic.md).
- Crossings (`make crossings`, outside CI, docs/crossings.md): the helper chain gives no CMOS
  clock at 6.4 and 7.6 GHz at ss, 1.14 V, -40 C, where bias_gen gives 30 uA; the other blocks
  work at the four crossings with the misses listed there.
- Bench time in this CI run, wall minutes of one run on one core, typ / slow / fast (8 cores of
  a 2.0 GHz Xeon; the osc bench, unchanged since the previous landing, took 5.7..6.4 minutes here
  against 3.4 there): loop 45.0 / 43.9 / 45.0, model 13.4 / 9.9 / 10.7, osc 6.4 / 5.7 / 6.0, spur
  8.1 / 5.9 / 6.2, quad 7.0..9.1 a sample (243 for 30), logic 0.1. The rows took about 450
  minutes of one core and the spec check 83 minutes of wall time; the faults check (the model and
  osc benches rerun at three corners, the logic bench) 18 more; the whole `.ci/run` 103 minutes of
  wall time on 8 cores, with 17 to spare of CI's 120. This is far over the 200 minutes of one core
  that a machine of two cores gives within CI's 120: the quad bench (30 transient samples of 96
  ns on 313 transistors, 3 ps steps) and the loop bench (a 200 ns closed run of the whole analog
  top) are four fifths of it (docs/failures.md).

## Set-up

What the machine must have (`.ci/run` checks for each and installs the rest with apt-get):

| tool | used for |
|---|---|
| ngspice 45 | every bench (one thread a run) |
| the SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), `PDK=ihp-sg13g2` | device models, standard cells |
| `signoff` | the project's sign-off (below) |
| Verilator 5, Icarus Verilog, Yosys with read_slang | the logic: the loop model's build, lint, the reset and crossing tests, a synthesis check |
| g++ (C++17), make, python3 with numpy | the edge measurement, the loop model, the benches |
| matplotlib | the plots (`make lock`, `make model-plot`) |

## Commands

    make lock     # the main job: the whole analog top closed on transistors at typ for 200 ns
                  # (signoff's loop bench with FORTIQ_LOOP=whole, about 45 minutes of one
                  # core), and docs/plots/lock_typ.png, the phase error against time
    make check    # the tests: builds the edge measurement and the loop model, runs their tests
                  # and the logic's (lint, synthesis check, Icarus reset and crossing tests),
                  # then `signoff run` on every configuration in signoff/

`make check` is what CI runs (`.ci/run` installs what it uses first). It fails unless each
configuration's verdict is SIGNOFF PASS or SIGNOFF OPEN. In CI the loop bench makes the
specification's two runs in place of the whole closed loop (docs/model.md, "The loop bench's two
runs"). Other targets: `make test` (the tests alone, with the loop bench's measurement tests), `make model` and `make model-test` (the loop model), `make logic-test`, `make model-plot`,
`make powerup` (the power-up bench of design-review R6 at the three corners; outside CI),
`make crossings` (each block's shortest bench at the four crossings; outside CI, docs/crossings.md).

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
review findings and what covers them in `doc/design_review.rst`.

## Layout of the repository

    circuits/   one analog block a file, and the two parents (dvco, fortiq_analog)
    benches/    signoff command benches (loop, model, osc, quad, spur, logic) and unit decks;
                behavioural/ holds the ideal stand-ins used to close the loop first (no
                signed-off run uses them)
    rtl/        fortiq_ctrl, the control logic (SystemVerilog), and its make rules
    tb/         the logic's Icarus tests and the logic bench around the loop model
    model/      the C++ loop model around the Verilated logic, and its unit tests
    measure/    C++ edge extraction (build/bin/edges) and its tests
    signoff/    the configuration, the locked limits' copies, the pending list
    doc/        the design review table
    docs/       datasheets, model and noise notes, failures, plots
    tests/      cases/ (inputs written here), fixtures/ (inputs from elsewhere), faults/

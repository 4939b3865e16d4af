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

Figures from this landing's CI run (`signoff run signoff/fortiq.toml` on a clean clone; quad:
fixed-seed mismatch samples 1 to 10 at each corner), whose report is
build/signoff/fortiq/report.json. Kind: "schematic" is a transistor bench in ngspice 45 on the
kit's SG13G2 models (junction areas given, wire loads estimated); "model" is the C++ loop model
fitted to this corner's transistor blocks by the model bench; "logic" is the Verilated logic
around the model. Nothing here is from an extracted layout. Corners: typ (tt, 1.20 V, 27 C), slow
(ss, 1.14 V, 125 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives).

| row (limit) | bench, kind | typ | slow | fast | status |
|---|---|---|---|---|---|
| cover_low (<= 6.30 GHz) | osc, schematic | 5.857 | 5.790 | 5.987 | met |
| cover_high (>= 6.50 GHz) | osc, schematic | 7.131 | 7.009 | 7.219 | met |
| band_overlap (>= 0.333) | osc, schematic | 0.778 | 0.711 | 0.801 | met |
| second_mode, own row (< 1) | osc, schematic | 0.578 | 0.370 | 0.809 | met |
| bandwidth (3..8 MHz) | model | 5.72 | 4.46 | 5.89 | met |
| peaking (<= 1.5 dB) | model | 0.85 | 0.86 | 0.98 | met |
| lock_time (<= 10 us) | model | 5.99 | 5.99 | 5.99 | met |
| jitter (<= 1.5 ps, typ) | model (estimate) | 0.240 | (0.220) | (0.245) | met |
| ref_spur (<= -40 dBc) | spur, schematic | -46.3 | -44.4 | -47.5 | met |
| iq_spacing (<= 2 deg, 10 samples) | quad, schematic | 0.47..1.28 | 9 of 10 trim failures; sample 2 4.10 | 0.48..1.33 | pending (slow) |
| iq_untrimmed (printed) | quad, schematic | 0.27..1.90 | 4.03..5.41 | 0.80..1.96 | stretch |
| duty_low / duty_high (48..52 %) | quad, schematic | 49.79..50.33 | 49.53..50.58 (9 runs exit on trim failures) | 49.87..50.24 | pending (slow) |
| lock_typ (<= 1 ps, typ) | loop, schematic | 0.694 | - | - | met |
| lock_step_typ (>= 20 ps, typ) | loop, schematic | 35.3 | - | - | met |
| lock_corners (<= 1 ps) | loop, schematic | 0.694 | 0.449 | 3.28 | pending (fast) |
| lock_step_corners (>= 20 ps) | loop, schematic | 35.3 | 38.2 | 30.1 | met |
| model_match (<= 20 %) | loop, model against schematic | 21.8 | 6.7 | 48.6 | pending |
| power (<= 50 mW, typ) | loop, schematic | 39.9 | - | - | met |
| logic_failures / logic_cases / logic_reset_unknown | logic (once) | 0 / 14 / 0 | | | met |
| setup_slack, hold_slack, route_violations | flow | - | | | pending: not built |

The quad rows above were measured with the oscillator in the quad bench on an ideal 50 uA and
0.6 V bias; the bench now takes both from bias_gen (found in the last review), checked by two hand
runs only (typ seed 1: 0.566 degree against 0.577; slow seed 2: 3.91 against 4.10). CI has not
been rerun on that change.

Faults (signoff's faults check, this run): the steering degeneration at half its length fails
bandwidth, the bank's switches on the inverted bit lines fail cover_low, the band search's tie rule
reversed fails logic_failures: 3 of 3 caught. The run ended SIGNOFF OPEN: spec 16 of 24 items
passed, every other on `signoff/pending`.

Other figures (same run unless named):
- Oscillator (osc bench, schematic): broken-loop gain at 6.4 GHz 2.51 / 2.04 / 2.96 (band 3,
  vctl 0.6 V); fine range 7.87..8.23 / 6.32..6.69 / 8.03..8.47 %, adjacent band steps 1.51..1.88
  / 1.62..1.98 / 1.33..1.73 %; amplitude at d4 253 / 274 / 267 mV; at fast the frequency barely
  moves over vctl 0.3..0.5 V; local Kvco at the lock point 1.05 / 0.80 / 1.31 GHz/V (model
  bench's fits). Tuning curves `docs/plots/tuning_typ.png`, `_slow`, `_fast` are from the osc
  bench's runs while designing (docs/dvco.md).
- Loop model: lock band and vctl 4 / 0.60 V, 3 / 0.57 V, 5 / 0.62 V; the cold start in
  `docs/plots/model_lock_typ.png`; phase noise by source in `docs/plots/noise_typ.png`. The jitter
  is an estimate from device-noise sensitivities (docs/noise.md), judged at typ only; the slow and
  fast figures are printed for reference.
- Track-versus-hold frequency step (design-review R5, spur bench): +0.80 / -0.18 / +0.50 MHz with
  the dummy sampler, +29.4 / +24.0 / +30.0 MHz without it (limit 6 MHz).
- The transistor loop (loop bench, schematic): presets band 4 / 3 / 5 at vctl 0.605 / 0.554 /
  0.620 V, local Kvco there 1.07 / 0.74 / 1.34 GHz/V; power 39.9 / 37.8 / 45.0 mW; ref_buf's
  delay drifts 0.002 / 0.003 / 0.12 ps over the last ten cycles. At fast the loop moves about a
  third as fast as the model and is still settling at the end (docs/failures.md). At typ:
  `docs/plots/lock_typ.png`, from the loop bench at typ (the run `make lock` makes).
- The loop bench on the loop branch (signoff sim, not CI; open runs as the whole top, the model
  with the pump's offset, 200 ns closed runs): typ model_err 8.2 %, wander 0.31 ps, step 35.9 ps,
  39.95 mW; fast 17.4 %, 2.27 ps (missed: C1 still settling), 30.3 ps, 44.95 mW. About 41
  minutes of one core a corner (open run 4.6, closed run 35.5, fits and model 0.7).
- Quad bench: comparator slope 4.5..5.4 / 0.38..2.89 / 10.7..14.5 mV a degree; I-Q duty split
  0.03..0.36 / 0.13..0.82 / 0.01..0.29 % (docs/quad.md).
- Logic: normal lock 5.99 us, the slow case of design-review C20 7.59 us, loss of lock 0.99 us
  after a 20 MHz offset (logic bench, docs/logic.md).
- Bench time in this CI run, minutes of one core a corner (8 benches at a time on 8 cores):
  loop 25.1 / 25.1 / 27.0, model 8.2 / 7.9 / 8.2, osc 3.4 / 3.4 / 3.5, spur 12.9 / 12.6 / 13.1,
  quad 4.8..6.0 / 5.2..8.0 / 4.7..5.8 a sample (172 for 30), logic 0.1: 323 minutes for the
  rows, and the three faults' reruns took 15.6 minutes of wall time one after another; the whole
  `.ci/run` took 74 minutes of wall time and 356 minutes of one core. That is over the 200
  minutes that a machine of two cores can give within CI's 120; the quad bench is over half of it.

## Set-up

What the machine must have (`.ci/run` checks for each and installs the rest with apt-get and pip):

| tool | used for |
|---|---|
| ngspice 45 | every bench (one thread a run) |
| the SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), `PDK=ihp-sg13g2` | device models, standard cells |
| `signoff` | the project's sign-off (below) |
| Verilator 5, Icarus Verilog, Yosys with read_slang | the logic: the loop model's build, lint, the reset and crossing tests, a synthesis check |
| g++ (C++17), make, python3 with numpy | the edge measurement, the loop model, the benches |
| matplotlib | the plots (`make lock`, `make model-plot`) |

## Commands

    make lock     # the main job: the typical-corner transistor loop (signoff's loop bench),
                  # and docs/plots/lock_typ.png, the phase error against time
    make check    # the tests: builds the edge measurement and the loop model, runs their tests
                  # and the logic's (lint, synthesis check, Icarus reset and crossing tests),
                  # then `signoff run` on every configuration in signoff/

`make check` is what CI runs (`.ci/run` installs what it uses first). It fails unless each
configuration's verdict is SIGNOFF PASS or SIGNOFF OPEN. Other targets: `make test` (the tests
alone), `make model` and `make model-test` (the loop model), `make logic-test`, `make model-plot`,
`make powerup` (the power-up bench of design-review R6 at the three corners; outside CI).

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

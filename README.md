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

All figures are from schematic simulations in ngspice 45 with the kit's SG13G2 models (junction
areas given, wire loads estimated); none is from an extracted layout or from the loop model, which
are not built yet. Corners: typ (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives), fast
(ff, 1.26 V, -40 C, bcs passives). "Pending" rows stand in `signoff/pending` with their reasons.

| row (limit) | bench | typ | slow | fast | status |
|---|---|---|---|---|---|
| cover_low (f_lo <= 6.30 GHz) | osc | 5.913 | bench fails | 6.078 | pending |
| cover_high (f_hi >= 6.50 GHz) | osc | 6.976 | bench fails | 7.123 | pending |
| band_overlap (>= 0.333 of fine) | osc | 0.684 | bench fails | 0.743 | pending |
| second_mode, project row (< 1) | osc | 0.640 | bench fails | 1.083 | pending |
| ref_spur (<= -40 dBc) | spur | -62.2 | -73.1 | -56.9 | met |
| iq_spacing (<= 2 deg, 10 samples) | quad | 0.34 .. 4.66 | 2.36 .. 12.36 | 1.21 .. 4.36 (samples 7 and 10 fail: singular matrix) | pending |
| iq_untrimmed (printed) | quad | 0.93 .. 5.06 | 3.84 .. 9.68 | 0.88 .. 5.33 | stretch |
| duty_low / duty_high (48 .. 52%) | quad | 48.60 .. 51.54 | 47.32 .. 52.60 | 49.56 .. 53.75 | pending |
| lock_typ (wander <= 1 ps) | loop | 0.21 | - | - | met |
| lock_step_typ (>= 20 ps) | loop | 35.7 | - | - | met |
| lock_corners (wander <= 1 ps) | loop | 0.21 | 0.59 (outside CI) | 97 (slips; outside CI) | pending |
| lock_step_corners (>= 20 ps) | loop | 35.7 | 3.0 (outside CI) | no lock (outside CI) | pending |
| power (<= 50 mW) | loop | 43.8 | - | - | met |
| bandwidth, peaking, lock_time, jitter, model_match | model | - | - | - | pending: the C++ model is not built |
| logic and flow rows | logic, flow | - | - | - | pending: the logic is not built |

Sources of each figure: the final CI run of this landing (`signoff run signoff/fortiq.toml` on a
clean clone; quad: fixed-seed mismatch samples 1 to 10 at each corner), whose report is
build/signoff/fortiq/report.json; the loop at slow and fast from `FORTIQ_LOOP_CORNERS=1 signoff
sim signoff/fortiq.toml loop --corner C` (what `make loop-corners` runs), outside CI.

Other figures, schematic:
- The transistor loop at typical (loop bench): the whole analog top from its operating point with
  the filter held at the preset (band 4, vctl 0.6251 V for 6.4000 GHz, local Kvco 1.81 GHz/V)
  and the phase 30 ps early at the first hold; it settles to its lock point in about 70 ns
  (`docs/plots/lock_typ.png`); ref_buf's delay moves 0.002 ps over the last ten cycles. 15.5
  minutes of one core on an idle machine (19.3 in the final CI run, beside the other benches).
- At slow the loop locked (0.59 ps) from a start 3 ps off its lock point; at fast it slipped
  cycles (docs/failures.md).
- Oscillator at typical (osc bench): broken-loop gain 1.82 at 6.4 GHz, amplitude a side d4 / g1 /
  g3 260 / 253 / 206 mV, amplitude loop settled 25 ns after osc_en. At slow the oscillation
  fades in band 2 at vctl 0.3 V (loop gain 1.2), so the bench fails there (docs/dvco.md).
- Track-versus-hold frequency step (design-review R5, spur bench): -0.09 / +0.15 / -2.70 MHz with
  the dummy sampler at typ / slow / fast, +21.1 / +18.5 / +17.6 MHz without it (limit 6 MHz).
- Spur bench closed runs (oscillator, samplers, pump, filter, bias and reference path, 150 ns):
  0.17 / 0.51 / 3.48 ps of wander over the last ten cycles at typ / slow / fast.
- Power-up (design-review R6, `make powerup`): clk toggles 8 / 13 / 13 ns after the 1 us supply
  ramp ends, at typ / slow / fast, with every enable low.
- Detector (docs/sspd.md): Kpd 1.32 / 1.07 / 1.30 uA/rad, kick 0.28 fC a side at typical.
- Tuning curves at typical: `docs/plots/tuning_typ.png`.
- Bench time in the final CI run, minutes of one core a corner: osc 3.3 / 2.7 / 3.5, spur 12.2 /
  12.9 / 10.3, loop 19.3 at typ (the slow and fast runs refuse at once), quad 3.6..4.7 a sample
  (122 for 30); the whole run used 185 minutes of one core and 39 minutes of wall time on 8 cores.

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

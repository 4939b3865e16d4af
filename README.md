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

Figures from the closing CI run of issue 14's landing (`.ci/run` on a clean clone, `signoff run
signoff/fortiq.toml`; quad: fixed-seed mismatch samples 1 to 10 at each corner), whose report is
build/signoff/fortiq/report.json. Kind: "schematic" is a transistor bench in ngspice 45 on the
kit's SG13G2 models (junction areas given, wire loads estimated); "model" is the C++ loop model
fitted to this corner's transistor blocks by the model bench; "logic" is the Verilated logic
around the model. Nothing here is from an extracted layout. Corners: typ (tt, 1.20 V, 27 C), slow
(ss, 1.14 V, 125 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives).

| row (limit) | bench, run, kind | typ | slow | fast | status |
|---|---|---|---|---|---|
| cover_low (<= 6.30 GHz) | osc, schematic | 5.862 | 5.794 | 5.991 | met |
| cover_high (>= 6.50 GHz) | osc, schematic | 7.125 | 7.008 | 7.214 | met |
| band_overlap (>= 0.333) | osc, schematic | 0.775 | 0.707 | 0.794 | met |
| second_mode, own row (< 1) | osc, schematic | 0.578 | 0.370 | 0.809 | met |
| bandwidth (3..8 MHz) | model | 5.507 | 3.897 | 5.879 | met |
| peaking (<= 1.5 dB) | model | 0.870 | 0.952 | 0.983 | met |
| lock_time (<= 10 us) | model | 5.99 | 5.99 | 5.99 | met |
| jitter (<= 1.5 ps, typ) | model (estimate from device noise, every source) | 1.267 | - | - | met |
| jitter_stretch (<= 1.0 ps, typ) | model | 1.267 | - | - | stretch, printed: missed (tuning path, issue 15) |
| ref_spur (<= -40 dBc) | spur, schematic | -46.6 | -43.6 | -46.5 | met |
| iq_spacing (<= 2 deg, 10 samples) | quad, schematic | 0.05..0.99 | 0.08..1.18 | 0.48..0.95 | met |
| iq_spacing_stretch (<= 1 deg) | quad, schematic | 0.05..0.99 | 0.08..1.18 | 0.48..0.95 | stretch, printed: 1 of 30 over |
| iq_untrimmed (printed) | quad, schematic | 0.23..1.79 | 0.75..2.65 | 0.07..1.99 | printed |
| trim_end_codes, own row (0) | quad, schematic | 0 | 0 | 0 | met |
| iq_nominal, own row (<= 0.7 deg, typ, no mismatch) | quad, schematic | 0.149 | - | - | met |
| duty_low / duty_high (48..52 %) | quad, schematic | 49.68..50.29 | 49.56..50.39 | 49.77..50.31 | met |
| lock_typ (<= 1 ps, typ) | loop, settling run, schematic | 0.144 | - | - | met |
| lock_step_typ (>= 20 ps, typ) | loop, settling run, schematic | 33.4 | - | - | met |
| lock_corners (<= 1 ps) | loop, settling run, schematic | 0.144 | 0.554 | 0.145 | met |
| lock_step_corners (>= 20 ps) | loop, settling run, schematic | 33.4 | 32.5 | 30.4 | met |
| model_match (<= 20 %) | loop, model against the settling run, nothing from a closed transistor run | 8.41 | 10.22 | 10.62 | met |
| power (<= 50 mW, typ) | loop, transistor run, schematic | 40.08 | (38.14) | (45.09) | met |
| logic_failures / logic_cases / logic_reset_unknown | logic (once) | 0 / 29 / 0 | | | met (one listed miss, below) |
| setup_slack, hold_slack, route_violations | flow | - | | | pending: not built |

Faults (signoff's faults check, this run): the steering degeneration at half its length fails
bandwidth (8.75 / 6.13 / 8.87 MHz), one device of the comparator's upper quad at half its fingers
(design review R10) fails iq_nominal (1.62 degrees), the band search's tie rule reversed fails
logic_failures (3 failures): 3 of 3 caught. The bank fault of the previous landing (switches on
the inverted bit lines, on cover_low) was retired: it reran the osc bench at three corners. The
run ended SIGNOFF OPEN (spec 23 of 26 items passed), every failing item on `signoff/pending`.

Other figures (same run unless named):
- Oscillator (osc bench, schematic): broken-loop gain at 6.4 GHz 2.51 / 2.04 / 2.96 (band 3,
  vctl 0.6 V); adjacent band steps 1.45..1.80 / 1.59..1.94 / 1.37..1.61 %; amplitude at d4 253 /
  274 / 267 mV; least Vds - Vdsat over the sweep 73 / 11 / 53 mV. Tuning curves
  `docs/plots/tuning_typ.png`, `_slow`, `_fast` are from the osc bench's runs while designing
  (docs/dvco.md).
- Loop model (model bench): lock band and vctl 4 / 0.604 V, 3 / 0.558 V, 5 / 0.592 V; local Kvco
  at the lock point 1.02 / 0.72 / 1.33 GHz/V; the cold start in `docs/plots/model_lock_typ.png`;
  phase noise by source in `docs/plots/noise_typ.png` (`make model-plot` on this run's model
  bench fits at typ). The jitter is an estimate from device-noise sensitivities (docs/noise.md),
  run at typ only, where the specification sets it: 1.267 ps, 1.245 of it from the tuning path
  (108.9 nV/rtHz at 1 MHz referred to vctl, 41 white, flicker corner 6.1 MHz; design review E1),
  0.170 the oscillator, 0.121 the filter, 0.109 ss_pump (its flicker corner 1.9 MHz), 0.012 the
  sampler's kT/C, 0.006 ref_buf. jitter_stretch (1.0 ps) is missed until issue 15 quiets the
  tuning path.
- Reference spur (spur bench, schematic): the open runs on transistors give the oscillator's own
  modulation by the samplers, the figure that sets the row; local Kvco 1.08 / 0.79 / 1.31 GHz/V;
  the closed run of the samplers, pump and filter around an oscillator of that gain gives the held
  ripple's sidebands (docs/sspd.md).
- The loop bench (docs/model.md, "The loop bench's two runs") makes the specification's two
  runs: the transistor run, the whole analog top on transistors open to the first hold at 18 ns
  and closed for ten reference cycles (power_mw; 32 oscillator cycles and one div32 edge in
  every cycle; a correction of the right sign), and the settling run, a behavioural oscillator
  behind the samplers, pump, filter, ref_buf and bias on transistors for 200 ns (wander_ps,
  step_ps, model_err_pct). Since issue 14 the settling run's oscillator and the model take Kvco
  and the clocked 6.4 GHz point from the model bench's oscillator run (kvco_lock 1.02 / 0.72 /
  1.33 GHz/V, the bandwidth row's) and the samplers' kick as frequency against hold phase from a
  kick run at five hold phases, nothing from the transistor run's closed cycles (design review
  E2, E24); the frequency is the clocked run's mean over hold phases, not a run with the samplers
  held (docs/failures.md). The transistor run's closed frequency lies -1.21 / -0.94 / -2.14 MHz
  from the block runs' (t_f_less_block_mhz, printed only). `make lock` keeps the whole top's 200 ns closed run at typ (its last run: 0.305 ps wander,
  35.9 ps step, 39.95 mW; not rerun on these benches) and
  `docs/plots/lock_typ.png` is its record.
- Quad bench (docs/quad.md; CI run of issue 13's landing, before the offset DAC moved): comparator
  slope at the plates 20.8..31.0 / 6.6..8.7 / 37.7..51.6 mV a degree; I-Q duty split 0.00..0.44 /
  0.01..0.42 / 0.01..0.43 % in the settled window; buffer supply 3.61..4.03 / 3.36..3.65 /
  4.15..4.63 mA against the budget's 3.5; buffer tail 11..42 mV above Vdsat at slow against 50
  (design review E20, open).
- Logic (logic bench, docs/logic.md): normal lock 5.99 us, the slow case of design-review C20
  7.59 us, loss of lock 0.99 us after a 20 MHz offset; 64 of 64 restarts relock (E6); lock 0 and
  lol 1 0.11 us after clk stops (E9); tracking thresholds measured on chip at 5..13 codes (E8);
  the reset test checks every port on 7,340 clk edges and catches four unreset registers planted
  in copies (E10). One case is a listed miss (tests/cases/logic_misses.txt): at 12 DAC codes a
  trim step the tracking search ends on code 0 and sets cal_fail while I/Q holds.
- Offset DAC (quad bench with FORTIQ_QUAD_DAC=1, docs/quad.md "Offset DAC", signoff sim and hand
  runs of samples 1..10): on the XOR's loads, 4.9..9.4 codes a mean trim step at three corners
  (3.8..7.2 over the local step; three chips under 4, pending).
- Crossings (`make crossings`, outside CI, docs/crossings.md): the helper chain gives no CMOS
  clock at 6.4 and 7.6 GHz at ss, 1.14 V, -40 C, where bias_gen gives 30 uA; the other blocks
  work at the four crossings with the misses listed there. Not rerun on this landing's benches.

Bench time, minutes of one run on one core, typ / slow / fast, in this run (8 cores of an AMD EPYC;
one run a core; from the run folders' first and last file times): loop 11.5 / 11.1 / 11.5
(transistor run 5.6 / 5.4 / 5.8, block oscillator run 1.6 / 1.5 / 1.4, kick run 1.5, settling
run 2.6), model 2.4 / 1.9 / 2.1, osc 2.1 / 2.0 / 2.1, spur 2.9 / 2.5 / 2.7, quad 1.51..1.89 a
sample, 52.2 for its 31 runs, logic 0.2. The spec check took 14.4 minutes of wall time, the
faults check 4.2 (its three faults share the 8 cores, two each, so the steering fault's three
model runs go in two waves); the whole `.ci/run` took 19.4 minutes of wall time and about 116
minutes of one core, against CI's aim of 35 and the budget of 250 (architecture, "Benches and
figures"). The same benches before issue 14 took 35.1 to 47.5 minutes of wall time and 217 to 279
of one core in three clean-clone runs on the 8 cores of a 2.0 GHz Xeon (loop 19 to 24 a corner,
quad 2.8..5.6 a sample), and 20.0 minutes here: this machine runs every deck about twice as fast.
On the slower machine the quad bench's line of the budget table (100 for 30 samples) is missed
(docs/failures.md, "CI: 35 to 43 minutes").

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

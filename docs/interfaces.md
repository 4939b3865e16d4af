# Block interfaces

The ports of every analog block, as the analog top (`circuits/fortiq_analog.sp`) wires them. One
block a file in `circuits/`, named after its subcircuit; supplies come last as `vdd vss`. Parents
(`dvco`, `fortiq_analog`) hold only instances of leaf cells and wire loads; they include nothing,
since a deck includes the leaf cells (signoff's `$SIGNOFF_NETLIST`) and then the parents.

## Conventions

- Devices: `sg13_lv_nmos` / `sg13_lv_pmos` with `w l ng` and junctions given (`as ad ps pd`):
  a finger of width wf = w/ng has diffusion strips 0.30 um long; with ng fingers there are ng+1
  strips, drain ceil(ng/2) of them for even ng (the outer ones are source), one each for ng = 1.
  Area of a strip wf x 0.30u; perimeter 2 x 0.30u + wf.
- Resistors are `rppd` (260 ohm/sq typical, 3 terminals: `1 2 bn`, bn to vss), capacitors are
  `cap_cmim` (1.5 fF/um2). A coil is a pi model (ideal L, series R for Q = 11 at 6.4 GHz, shunt C
  to vss at each end), since the kit has no inductor model; coils stay out of the drawn core.
- Estimated wire loads are plain capacitors named `cw...`, with the estimate beside them.
- Bias: `bias_gen` sources 50 uA into each `ib_*` pin; the block sinks it in its own NMOS diode.
  `vref` is the 0.6 V (vdd/2) reference for `vctl_ref` and the filter's precharge.
- Logic levels are CMOS (0 / vdd). Codes that the logic would drive are tied to rails in decks.
- No m= on a subcircuit of the project's own: repeat the instance.

## Ports

| block | ports (in order) | notes |
|---|---|---|
| dvco (parent) | `g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss` | lines + core + amp; I taps g1, Q taps g3; sampler, dummy and div2 on d4 |
| dvco_core | chosen by its designer, documented in its header | four sections' active devices |
| dvco_lines | chosen by its designer | coils, taps, terminations, choke, couplers, wire loads, dummy tap loads on g0 g2 g4 |
| dvco_amp | chosen by its designer | peak detector on d4 and tail-bias loop |
| ss_sampler | `inp inn clk clkb outp outn vdd vss` | bootstrapped NMOS switches; tracks while clk high; `clk` = refb, so it holds on ref's rising edge. The dummy is a second instance clocked the other way, its outputs on its own 20 fF |
| ss_pump | `inp inn en ib vctl vdd vss` | differential Gm about 5 uS from the sampler's held pair, one current into `vctl` (the filter's top); `en` high while held (= ref) |
| loop_filter | `vctl vref pre ib rail_hi rail_lo inner_hi inner_lo vdd vss` | R 3.5 kohm + C1 80 pF, C2 1.5 pF on vctl; precharge switch vctl,C1 to vref while `pre` is high; window comparators on C1: outer `rail_hi` above 0.92 V, `rail_lo` below 0.28 V; inner `inner_hi` above 0.75 V, `inner_lo` below 0.45 V (all high when the condition holds) |
| div2_cml | `inp inn ib outp outn vdd vss` | d4 (6.4 GHz) to 3.2 GHz CML |
| cml2cmos | `inp inn ib out vdd vss` | CML 3.2 GHz to CMOS |
| div_tspc | `in osc_en div32 ckcnt vdd vss` | four TSPC /2 from 3.2 GHz to div32 at 200 MHz; one more /2 to ckcnt at 100 MHz; every stage cleared while osc_en is low |
| pfd_dz | `ref div up dn slip vdd vss` | kit flip-flops, delayed reset; up and dn are the difference pulses less an rppd/cap_cmim dead zone; `slip` is qu or qd, the raw pulses, for fortiq_ctrl to sample with clk 2.5 ns after the reference edge |
| fll_pump | `up dn en ib vctl vdd vss` | 100 uA into the filter; off while en low |
| quad_buf | `inp inn ib lag trim0 trim1 trim2 trim3 outp outn vdd vss` | tap buffer then CML driver into 100 fF a side, with an always-on duty loop; trim is switched C on the driver's outputs, a higher code a later output (used on the Q buffer; the I buffer is held at code 8); `lag` high adds about 5.5 degrees of delay: tied high in the I buffer, low in the Q buffer (docs/quad.md) |
| phase_cmp | `ip in qp qn inv clk ib dac0 dac1 dac2 dac3 dac4 pe vdd vss` | symmetric CML XOR of two Gilbert cells, RC average, CDS plates reset while clk is low, latch deciding on clk's falling edge; pe valid about 1 ns after it. inv inverts the comparison (the logic inverts pe in the chopped search). dac[4:0]: offset DAC for the tracking trim, on the XOR's loads: 0.07..0.12 degree a code at every corner (4.9..9.4 codes a trim step, docs/quad.md), code 16 half a code off zero. pe high: spacing above 90 degrees with inv low |
| bias_gen | `bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd vss` | beta multiplier on rppd with start-up; always on; bias_en gates only the load mirrors |
| ref_buf | `refin ref refb vdd vss` | AC-coupled self-biased input from a 50 ohm source; CMOS ref and its inverse |
| ref_div2 | `ref clk vdd vss` | divides ref by 2 on its falling edge: clk at 100 MHz |

The tap buffer's input pair in `quad_buf` is two `sg13_lv_nmos` of w=4u l=0.13u ng=4; the dummy
tap loads on g0, g2 and g4 in `dvco_lines` are the same devices with their drains on vdd and
source tied as in the buffer, so every gate-line tap sees the same capacitance.

## Edge measurement (`build/bin/edges`, from `measure/`)

The benches write ngspice `wrdata` files with `set wr_singlescale` and `set wr_vecnames`: a header
line of vector names (the first is `time`), then rows of numbers, time first and one column a
vector, each row ending in a newline. A signal is named as a vector (`v(x)` or `x`; either finds
the other, case ignored), or as a difference `P-N` of two vectors, which crosses at 0; a
single-ended signal crosses at `--thr` volts (default vdd/2 from `--vdd`, else 0.6). Crossings are
linearly interpolated between samples. Times (`--from`, `--to`: edges kept in that window) are in
seconds and take SPICE suffixes (`10n`). Each command prints `name = number` lines (`%.9g`); any
fault (missing file or column, a row with too few numbers or a non-number, a last row with no end
of line, time not increasing, too few edges, a bad option, a period that moves) prints one line
`edges: ...` on stderr, nothing on stdout, and exits with status 2.

Every command refuses a record whose period moves: each rising-edge interval of each signal it
reads (SIG and REF, I and Q), within the window, must lie within 5% of that signal's median
interval. A mode change, a divider that halves or a glitch is then an error naming the first
interval outside, not a mean of two periods (a record whose period halved midway read 104.6 ps,
50% duty and 90 degrees). `offset` applies it to the edges P is taken from. A single interval is
not judged. `--help` states the same.

    edges period FILE SIG [--from T] [--to T]           f_ghz, period_ps, period_min_ps, period_max_ps,
                                                        cycles (rising-edge intervals; needs 2 edges)
    edges duty   FILE SIG [--from T] [--to T]           duty_pct: time high over the whole cycles from
                                                        the first to the last rising edge
    edges phase  FILE SIG REF [--div N] [--from T] [--to T] [--out CSV]
                                                        div, ref_period_ps, ref_cycles, step_ps,
                                                        wander_ps, phase_final_ps
    edges iq     FILE IP-IN QP-QN [--from T] [--to T]   iq_rise_deg, iq_fall_deg, iq_err_deg,
                                                        duty_i_pct, duty_q_pct
    edges offset FILE SIG REF [--from T]                offset_ps, sig_period_ps, t_ref_ns
    edges spur   FILE SIG REF [--from T] [--to T]       spur_dbc, pm_ps, spur2_dbc, pm2_ps,
                                                        ref_cycles, jitter_pp_ps
    edges halves FILE SIG REF [--from T] [--to T]       f_low_ghz, f_high_ghz, df_mhz,
                                                        periods_low, periods_high

`phase`: T is REF's mean period from its rising edges, N is `--div` or else the rounded ratio of T
to SIG's mean period. For each REF rising edge t_r that has a next one, SIG's rising edges in
[t_r, t_r + T) give (t_i - t_r) modulo T/N, unwrapped within the cycle against its first edge and
averaged; the first cycle's value is put in [-T/2N, T/2N) and later ones are unwrapped across
cycles. step_ps is the first cycle's phase minus the mean of the last ten (phase_final_ps), and
wander_ps is max - min over the last ten; it needs 11 cycles, and a cycle with no SIG edge is an
error. `--out` writes `t_ref_ns,phase_ps` rows after a first line `# generated by edges phase ...`.

`iq`: for each Q rising edge, the spacing after the nearest preceding I rising edge in degrees of
that I cycle (to I's next rising edge); averaged and put in (-180, 180], so I and Q swapped read
-90. Falling edges likewise. iq_err_deg is the worse of |rise - 90| and |fall - 90|, since a
half-rate receiver samples on both edges.

`offset`: the oscillator's phase at one reference edge (needs one REF rising edge, where `phase`
needs 12). t0 is REF's first rising edge at or after `--from`, t1 SIG's first rising edge at or
after t0, and P SIG's mean period over its rising edges within [t0 - 10 P, t0 + 10 P] (P first
estimated from up to 10 edges each side of t1), taken from the whole file whatever `--from` says,
as many as it holds there but at least 3. offset_ps is t1 - t0 put in [-P/2, P/2), sig_period_ps
is P and t_ref_ns is t0. `--to` is refused.

`spur`: the reference spur of an oscillator in lock, from its edge times. REF's rising edges in the
window span K whole cycles (K >= 4) of mean period T; SIG's M rising edges t_i in [first REF edge,
first + K T) (more than 4 a cycle, so 2 f_ref does not alias) are fitted against i by least squares
with a quadratic (mean period, phase and a slow settling drift), leaving residuals d_i. Their DFT
at harmonic h of f_ref, c_h = (2/M) sum d_i exp(-j 2 pi h t_i / T), is a phase modulation of
beta = 2 pi |c_h| / P rad (P SIG's mean period over those edges), a narrow-band PM spur at
f_osc +/- h f_ref of 20 log10(beta / 2) dBc: spur_dbc and pm_ps = |c_1| for h = 1, spur2_dbc and
pm2_ps for h = 2. jitter_pp_ps is max - min of the d_i. The fit takes a part of order 1/K^2 of a
tone with it (0.003 dB at K = 40, 0.01 dB at K = 20) and leaves a tilt of order 1/K in the
residuals, so jitter_pp_ps reads a few percent above the modulation's peak to peak. An
unmodulated train is not refused: it reads the floor of the file's time resolution, -130 to -150 dBc
for ngspice's 9-digit times around 200 ns (1 fs steps) and below -250 dBc for 16 digits; residuals
of exactly zero (|c| = 0) are an error, not -inf.

`halves`: SIG's frequency while REF is low and while it is high (design-review R5). Each SIG
period, rising edge to rising edge, that lies wholly inside one REF half, between a REF crossing
and the next (both in the window), counts toward the low set after a falling crossing and toward
the high set after a rising one; periods across a REF edge are left out. f_low_ghz and f_high_ghz
are 1 / the mean period of each set, df_mhz = f_high - f_low (signed), and periods_low,
periods_high the counts; it needs 10 periods in each set.

Tests: `build/bin/test_edges [PROJECT_ROOT]`, run by `make test` (synthetic edges with known answers, written to a
temporary folder, and the ngspice file `tests/cases/edges_ngspice_tiny.dat` made by
`tests/cases/edges_ngspice_tiny.cir`); it ends with `N passed, N failed` and exits 1 on a failure.

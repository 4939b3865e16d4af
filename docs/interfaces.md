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
| loop_filter | `vctl vref pre ib rail_hi rail_lo vdd vss` | R 4.8 kohm + C1 52 pF, C2 1.1 pF on vctl; precharge switch vctl,C1 to vref while `pre` is high; window comparator on C1 |
| div2_cml | `inp inn ib outp outn vdd vss` | d4 (6.4 GHz) to 3.2 GHz CML |
| cml2cmos | `inp inn ib out vdd vss` | CML 3.2 GHz to CMOS |
| div_tspc | `in div32 ckcnt vdd vss` | four TSPC /2 from 3.2 GHz to div32 at 200 MHz; one more /2 to ckcnt at 100 MHz |
| pfd_dz | `ref div up dn vdd vss` | kit flip-flops, delayed reset, dead zone |
| fll_pump | `up dn en ib vctl vdd vss` | 100 uA into the filter; off while en low |
| quad_buf | `inp inn ib trim0 trim1 trim2 trim3 outp outn vdd vss` | tap buffer then CML driver into 100 fF a side; trim is switched C on the driver's input |
| phase_cmp | `ip in qp qn inv clk ib pe vdd vss` | CML XOR (inv: one input inverted), RC average, latched comparator on clk |
| bias_gen | `bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf vref vdd vss` | beta multiplier on rppd with start-up; always on; bias_en gates only the load mirrors |
| ref_buf | `refin ref refb vdd vss` | AC-coupled self-biased input from a 50 ohm source; CMOS ref and its inverse |
| ref_div2 | `ref clk vdd vss` | divides ref by 2 on its falling edge: clk at 100 MHz |

The tap buffer's input pair in `quad_buf` is two `sg13_lv_nmos` of w=4u l=0.13u ng=4; the dummy
tap loads on g0, g2 and g4 in `dvco_lines` are the same devices with their drains on vdd and
source tied as in the buffer, so every gate-line tap sees the same capacitance.

## Edge measurement (`build/bin/edges`, from `measure/`)

The benches write ngspice `wrdata` files with `set wr_singlescale` and `set wr_vecnames`: a header
line of vector names, then a column of time and one column a vector. A signal is named as a vector
(`v(x)` or `x`), or as a difference `P-N` of two vectors, which crosses at 0; a single-ended
signal crosses at `--thr` volts (default vdd/2 from `--vdd`, else 0.6). Each command prints
`name = number` lines; any fault in the input (missing file or column, a truncated or garbled
row, too few edges) is a clear error on stderr and exit status 2.

    edges period FILE SIG [--from T] [--to T]           f_ghz, period_ps, period_min_ps, period_max_ps, cycles
    edges phase  FILE SIG REF [--div N] [--from T] [--to T] [--out CSV]
                                                        phase of SIG against REF's rising edges, in ps:
                                                        per REF edge, the mean over the SIG rising edges
                                                        of one REF period of (t_edge - ideal grid of
                                                        REF period / N); step_ps, wander_ps (last ten), CSV rows
    edges iq     FILE IP-IN QP-QN [--from T] [--to T]   iq_rise_deg, iq_fall_deg, iq_err_deg (worse of the two
                                                        spacings' distance from 90), duty_i_pct, duty_q_pct
    edges duty   FILE SIG [--from T] [--to T]           duty_pct

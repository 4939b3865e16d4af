# Quadrature path: datasheet (schematic, fifth cut)

Cells `circuits/quad_buf.sp` and `circuits/phase_cmp.sp`; benches `benches/quad.py` (signoff bench
`quad`) and `benches/quad_trim.sp` (one buffer alone, every code). All figures are schematic
simulations in ngspice with the SG13G2 models; none is extracted.

## Ports

quad_buf: `inp inn ib lag trim0 trim1 trim2 trim3 outp outn vdd vss`

| port | dir | level | function |
|---|---|---|---|
| inp, inn | in | gate-line tap, about 250 mV a side | the oscillator's g1 (I) or g3 (Q) tap |
| ib | in | 50 uA into a diode, about 0.55 V | bias from bias_gen (ib_qi, ib_qq) |
| lag | in | CMOS, tied | vdd in the I buffer, vss in the Q buffer: delays I by about 5.5 degrees at typ (design value; not measured alone) |
| trim3..0 | in | CMOS | skew trim, binary; a higher code, a later output |
| outp, outn | out | CML, 0.19..0.39 V pk-pk differential | into 100 fF a side and phase_cmp |

phase_cmp: `ip in qp qn inv clk ib dac0 dac1 dac2 dac3 dac4 pe vdd vss`

| port | dir | level | function |
|---|---|---|---|
| ip, in, qp, qn | in | CML | the I and Q buffers' outputs |
| inv | in | CMOS | chopped search: inverts the sign of the comparison; the logic inverts pe |
| clk | in | CMOS, 100 MHz | plates reset while low; the latch decides on the falling edge |
| ib | in | 50 uA into a diode | bias from bias_gen (ib_cmp) |
| dac4..0 | in | CMOS | offset DAC for the tracking trim, on the XOR's loads: 0.07..0.12 degree a code at every corner, 4.9..9.4 codes a trim step of 0.59..0.63 degree (quad bench, samples 1..10 and the nominal chip); 16 is half a code off zero |
| pe | out | CMOS | high: I-to-Q spacing above 90 degrees with inv low; valid 1 ns after clk falls |

Timing: the decision is taken on clk's falling edge and reaches pe within 0.6 ns; the NOR latch
holds it to the next falling edge. The comparison covers one whole clk period before that edge
(reset half, then float half). The logic reads pe and changes the code on clk's rising edge, in
the middle of a float half, and holds each trial 32 periods. A code set 1 ns after a decision is
decided at the next falling edge, its reset half seeing 4 ns of it: that first decision reads
1.6..2.6 mV past the settled plates at typ, the second within 0.3 mV (docs/failures.md).

## How it works

- quad_buf: a common-source tap stage (the devices the oscillator's dummy tap loads copy), AC
  coupled into a CML driver (2.5 mA, 200 ohm loads, 40u x 0.26u pair). The duty loop averages the
  outputs (20 kohm, 0.5 pF) into a 40u x 2u pair whose 3.6 kohm loads are the driver's gate bias,
  so a high mean on outp lowers that side's gate. bias_gen's 50 uA goes straight into the diode;
  the driver's gate lift comes from the loop's loads (design review C8).
- The trim switches binary cap_cmim onto both driver outputs, where the pole sits near 6.4 GHz. The
  phase is an arctangent of the load, so the steps shrink with the code; the LSB is sized for
  0.8 degree at code 0. `lag` switches a fixed 54 fF the same way.
- phase_cmp: a symmetric Gilbert XOR fed from the buffers through 150 fF coupling caps (I on cell
  A's lower pairs and cell B's upper quad, Q the reverse), each cell with a straight and a crossed
  lower pair. The upper quads' gates are fed from vdd through 20 kohm and the lower pairs' from an
  I x R 0.18 V below vdd (0.27 V at slow), so the tails keep 0.22 V at slow (C10). The tail
  is steered between them by m = inv XOR clk (the cell's own driver, "Chop drive" below), so the
  product changes sign between clk's halves with only DC current switched. Averagers (1 ns), preamplifiers 1 and 1b, 40 fF series plates
  reset to vcm (0.6 vdd) while clk is low, preamplifier 2, a StrongARM latch on clk's falling
  edge, a NOR latch. The plates carry the float half minus the reset half: twice the signal, no
  offset of the XOR, the averagers or preamplifiers 1 and 1b (correlated double sampling); what
  remains is preamplifier 2's and the latch's offset, which preamplifier 1b divides by its gain
  in degrees. The offset DAC adds to the XOR's loads, ahead of the CDS, so ct and cc swap its
  two sums between xp and xn each half of clk: 31 - code PMOS units against a fixed 15.5, on ck's
  phase, not inv's. Its units copy a device in strong inversion on vbl (52 / 122 / 244 nA at slow /
  typ / fast), because the XOR's slope goes as its input swing squared ("Offset DAC").
- Search (the bench, as the logic does): I held at the product's code 8; plain SAR on the Q code
  (Q at 8 first), then the chopped SAR (inv high, pe inverted); the final code is the mean. A
  search that ends on 0 or 15 is a trim failure (design review C17): nothing is averaged, Q goes
  back to 8 as the logic holds it, and the bench prints `trim_end_codes` (the searches on an end
  code, row `trim_end_codes`, max 0) with every other figure. There is no retry with another I
  code: the logic (`fortiq_ctrl`) has none.
- Trial timing: the logic holds each trial code for T_CMP = 32 comparator periods and reads pe at
  the end; the bench holds each for one, or two when pe is not resolved 1 ns after the decision
  (see Quad bench).

## Quad bench

Three decks a sample, the quad path first in each. `benches/quad.py --full` runs the same sample
as one transient of the whole deck, and `--two-periods` reads every trial on clk's rising edge;
signoff uses neither.

| deck | instances, in deck order | simulated | step |
|---|---|---|---|
| draws | the whole deck's (as full), loaded and not simulated: the mismatch the oscillator and its loads draw there | - | - |
| start | bias_gen, I and Q buffers with 100 fF a side, the comparator's stand-in; the oscillator; d4's loads (sampler, its dummy, div2_cml) on a 200 MHz reference | 0..26 ns | 3 ps |
| replay | bias_gen, I and Q buffers with 100 fF a side, phase_cmp, taken over at the start's end; the start's taps and bias nodes | 26..143 ns | 7.5 ps |
| full (`--full`) | bias_gen, I and Q buffers with 100 fF a side, phase_cmp; the oscillator; d4's loads | 0..143 ns | 3 ps |

The search ends at 143 ns when every pe is resolved; each trial read on a rising edge adds 10 ns.

Mismatch draws follow deck order (each sg13_lv instance takes 24, rppd and rhigh 3, cap_cmim 2), so
with the quad path first a sample keeps its comparator and buffers when the oscillator or its loads
are edited (design review E21), and the replay's quad path draws what the whole deck's does: its
text is the same. The start has no comparator: phase_cmp is 141 of the start's transistors (with
its output inverter; 135 before the DAC of issue 14, when it cost 1.8 of the start's 4.4 ms of one
core a Newton iteration and made its operating point take 2,900 iterations, typ seed 1, 3 ns of
the start). In its place stands its
first device, the bias diode on ib_cmp (so bias_gen's output keeps its load and the diode its own
draws), then subcircuits of agauss parameters on 1 fF that take the comparator's other 3,449
draws (3,305 before the DAC of issue 14) (the bench counts them from the netlist and the kit's cells), then 40 fF on each of ip, in,
qp and qn: the comparator's input at 6.4 GHz is 39.7 fF and 113 uS a port (.ac at typ). So the
oscillator after the stand-in is the whole deck's chip. Each sample checks it: the draws deck and
the start print delvto and factuo of the oscillator's first device and the deck's last (ngspice
`show`), and the bench fails the sample unless they are equal (they were, to the printed digit,
in every run below).

Start: the oscillator starts from osc_en at its corner's preset (band 4 / 3 / 5, vctl 0.585 /
0.554 / 0.620 V at typ / slow / fast), and vctl is corrected once, on the 12..14 ns window. The
deck keeps the taps, the current into each buffer input (a 0 V source each), bias_gen's ib_osc and
ib_div and every net of the quad path, and prints the headroom of bias_gen's outputs and the
buffers where its transient stops after the operating point. Its last 32 cycles of g1, about
21..26 ns, are the replay's window. At fast the taps' amplitude settles by 20 ns; a 22.5 ns start
carried it 4.6% large and read the spacings 0.14 degree off (docs/failures.md).

Replay: the quad path goes on from the start's last point. Every net of bias_gen and the buffers,
and the nets between them and phase_cmp, that no source drives get an .ic of their value there;
without uic the operating point holds them and solves the rest, phase_cmp among it, so the duty
loops and coupling caps carry on where the start left them. The bench fails the sample when
ngspice's initial solution misses a held net by over 1 mV (an operating point that falls back to
a transient one ignores .ic); handover_mv prints the largest miss (0.005 mV in the runs below).
The comparator's clock starts at its mean level, as in the whole deck, so the comparator's
headroom, printed where the transient stops after the operating point, is the whole deck's (within
0.15 mV on the nine samples below). Each tap node is a source behind 16 ohm whose voltage is the
recorded tap voltage plus 16 ohm times the recorded current into the buffer, so the tap is the
start's under the start's load and moves through the lines' impedance when the load changes. 16
ohm is |Z| of the lines at 6.4 GHz (.ac of the oscillator at its operating point, osc_en high,
typ: 16.7 ohm at g1, 15.3 at g3). The window repeats from 26 ns: one reference period, with one
rising and one falling sampler kick. ib_osc and ib_div keep their recorded voltages (bias_gen's
outputs share one gate line). The sources are B-sources of time: a PWL source puts a breakpoint on
every point and cut the step to about 1 ps.

The handover from the stand-in to phase_cmp moves the buffers: with Q held at code 8, the spacings
swing by up to 0.2 degree from 30 to 45 ns and settle by 50 ns (below), so the raw window is
50..55 ns and the first decision 55 ns.

All decks: the comparator's clock rises through its mean level at 0, 10, 20 ns ..., so its
falling edges (decisions) fall at 5 + 10k ns. Q stays at code 8 until the first decision at 55
ns. A trial is decided on a falling edge and pe read 1 ns later. When pe is then within 10% of a
rail, the NOR latch holds it to the logic's read on the next rising edge, so the bench sets the
next code at once and the next falling edge decides it: one period a trial, its reset half seeing
4 ns of the code. A pe still between is read on the rising edge, as the logic's flops do, and the
next trial takes two periods (pe_unresolved counts them; none in the runs below). The first trial
of each search waits one period more (design review E18). The logic itself holds each trial 32
periods; a first decision after a code change reads 1.6..2.6 mV past the settled plates at typ
("One period a trial against two" below).

| event | time (ns) |
|---|---|
| clk rises, from its mean level | 0, then every 10 |
| vctl correction (start, full) | 14 |
| start ends; the replay takes over, its clock from its mean level, and repeats the start's last 32 cycles | 26 |
| raw window, Q at 8: iq_raw_deg, raw spacings, duties, swing, supply | 50..55 |
| plain search decisions (Q 8, then each lower bit); pe read and the next code set 1 ns after each | 55, 65, 75, 85 |
| inv high and Q at 8 | 86 |
| chopped search decisions | 105, 115, 125, 135 |
| final code, inv low | 136 |
| final window: iq_err_deg, final spacings, split after trim | 138..143 |

Figures: iq_raw_deg and the signed raw spacings, duties, swing and supply in the raw window;
tap_g1g3_deg and f_ghz, g1 -> g3 and the frequency of the start's window at 3 ps (`--full`: at
the buffers' inputs in the raw window); iq_err_deg (worse of the rising and falling spacing
errors) in the final window; trim_end_codes; codes; duty split before and after trim; the
comparator's slope (plate voltage against the spacing of the 5 ns before each plain decision); the
least Vds - Vdsat of bias_gen's quad outputs and the buffers' tails, pairs and loop devices at the
start's operating point, and of the comparator's pairs and tails, with the comparator pairs' least
Vds, at the replay's (oscillator off in the whole deck; the comparator is AC-coupled, so the
replay's held buffer outputs do not move it); band and vctl; pe_unresolved; handover_mv; cpu_min,
the minutes of one core of all the sample's ngspice runs (user and system time of the child
processes), with start_cpu_min and replay_cpu_min; tran_points, tran_iterations and tran_cpu_s
over the start and the replay. Windows are 5 ns, one reference period, resampled to 0.5 ps by a
quadratic through each three neighbouring points before the edge measurement, which interpolates
crossings linearly (on 7.5 ps points it read the taps 0.15 degree wide at fast: docs/failures.md).
A simulation error fails the sample; a trim failure is a figure.

What the replay carries: the replay with Q held at code 8 to 100 ns (build/exp/held_CORNERSEED),
against the full deck with Q held to 60 ns (seed 1 at each corner, build/exp/fh_CORNER1 from the
bench before this one; the whole deck is the same), and the replay's raw window (50..55 ns)
against the mean of its windows from 60 to 95 ns (design review E19). Spacings in degrees, duties
in %.

| corner, seed | 35..40 ns, against full, rising / falling | 50..55 ns, against full, rising / falling | duty I / Q | raw window against its 60..95 ns mean, rising / falling | duty I / Q |
|---|---|---|---|---|---|
| typ 1 | +0.097 / -0.056 | +0.023 / +0.025 | -0.003 / -0.001 | +0.004 / +0.006 | -0.003 / -0.003 |
| slow 1 | +0.100 / -0.031 | +0.052 / +0.018 | +0.009 / 0.000 | +0.023 / -0.013 | +0.013 / +0.003 |
| fast 1 | +0.076 / -0.080 | -0.011 / +0.013 | -0.004 / +0.001 | -0.019 / +0.037 | -0.012 / +0.003 |
| slow 2 | - | - | - | +0.043 / -0.045 | +0.012 / -0.013 |
| typ 2 | - | - | - | -0.010 / +0.014 | 0.000 / +0.005 |

Step: on one start (fast seed 1, the bench before this one), the replay at 7.5 ps against 5 ps gave
the same codes, the spacings within 0.02 degree and the plates within 0.83 mV. At 10 ps the nine
samples below end 2 of their 18 searches one code from the full deck's (slow seed 2's plain
search, fast seed 2's chopped one) and read the final spacings up to 0.112 degree off
(build/exp/s10_*), so the replay stays at 7.5 ps. The start stays at 3 ps: at 5 ps the oscillator
moved g1 -> g3 by 0.30 degree and iq_raw_deg by 0.19 (docs/failures.md).

## Sample cost

| item | start | replay | full (`--full`) |
|---|---|---|---|
| simulated, step | 0..26 ns, 3 ps | 26..143 ns, 7.5 ps | 0..143 ns, 3 ps |
| time points (typ seed 1) | 8,737 | 15,839 | 48,255 |
| minutes of one core, nine samples | 1.36..1.45 | 2.05..2.36 | 12.4..12.9 |

A sample takes 3.46..3.80 minutes of one core (the nine samples below, by hand, nine at once with
the nine full decks on the machine's 8 cores; the draws deck adds 2 s): about 113 for the 31 runs
of CI (30 samples and the nominal chip), against the budget's 100 for 30 (architecture "Benches
and figures"). The bench before this one took 3.74..4.86 with the comparator in the start (2.24..2.89
of it), the one before that 5.1..7.7.

## Cut deck against full deck

Three samples a corner (seeds 1..3), each run twice by hand: `benches/quad.py --hand CORNER SEED
--dir build/exp/c55_CORNERSEED` and the same with `--full` into build/exp/f55_CORNERSEED, nine of
each at once on the machine's 8 cores. Schematic. Each cell reads full / cut.

| corner, seed | codes, full | codes, cut | iq_err_deg | iq_raw_deg | raw rise (deg) | raw fall (deg) | final rise (deg) | final fall (deg) | duty_min_pct | duty_max_pct | split (%) | split after trim (%) | tap_g1g3_deg | minutes, full / cut (start + replay) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ 1 | 6/6/6 | 6/6/6 | 0.112 / 0.079 | 0.949 / 0.973 | 90.949 / 90.973 | 90.827 / 90.853 | 90.013 / 90.034 | 89.888 / 89.921 | 50.089 / 50.088 | 50.123 / 50.121 | 0.034 / 0.033 | 0.035 / 0.032 | 93.665 / 93.672 | 12.6 / 3.75 (1.38 + 2.35) |
| typ 2 | 8/6/7 | 8/6/7 | 0.187 / 0.222 | 0.583 / 0.597 | 90.583 / 90.597 | 90.466 / 90.501 | 90.187 / 90.222 | 90.060 / 90.047 | 50.137 / 50.143 | 50.169 / 50.170 | 0.032 / 0.027 | 0.035 / 0.049 | 93.358 / 93.363 | 12.5 / 3.75 (1.37 + 2.36) |
| typ 3 | 10/9/10 | 10/9/10 | 0.522 / 0.538 | 0.572 / 0.523 | 89.428 / 89.477 | 89.547 / 89.550 | 90.374 / 90.396 | 90.522 / 90.537 | 49.711 / 49.712 | 49.744 / 49.732 | 0.033 / 0.020 | 0.041 / 0.040 | 92.839 / 92.847 | 12.6 / 3.72 (1.38 + 2.32) |
| slow 1 | 5/2/4 | 5/2/4 | 0.242 / 0.185 | 1.820 / 1.838 | 91.632 / 91.686 | 91.820 / 91.838 | 89.758 / 89.815 | 89.957 / 89.994 | 50.107 / 50.116 | 50.159 / 50.159 | 0.052 / 0.043 | 0.055 / 0.050 | 95.152 / 95.157 | 12.4 / 3.48 (1.36 + 2.11) |
| slow 2 | 7/2/5 | 7/2/5 | 0.300 / 0.251 | 1.513 / 1.568 | 91.513 / 91.568 | 91.090 / 91.113 | 90.142 / 90.198 | 89.700 / 89.749 | 50.111 / 50.106 | 50.229 / 50.233 | 0.117 / 0.127 | 0.122 / 0.124 | 94.752 / 94.757 | 12.5 / 3.46 (1.39 + 2.05) |
| slow 3 | 8/5/7 | 8/5/7 | 0.061 / 0.035 | 0.374 / 0.442 | 90.374 / 90.442 | 90.331 / 90.341 | 89.939 / 89.965 | 89.948 / 89.993 | 49.587 / 49.578 | 49.599 / 49.606 | 0.012 / 0.028 | 0.003 / 0.008 | 94.343 / 94.347 | 12.5 / 3.62 (1.38 + 2.22) |
| fast 1 | 9/9/9 | 9/9/9 | 0.511 / 0.532 | 0.323 / 0.309 | 90.019 / 90.012 | 89.677 / 89.691 | 90.511 / 90.532 | 90.154 / 90.129 | 50.042 / 50.043 | 50.137 / 50.133 | 0.095 / 0.090 | 0.099 / 0.112 | 90.899 / 90.901 | 12.6 / 3.80 (1.44 + 2.34) |
| fast 2 | 10/10/10 | 10/10/10 | 0.271 / 0.272 | 0.765 / 0.751 | 89.328 / 89.323 | 89.235 / 89.249 | 90.271 / 90.272 | 90.207 / 90.207 | 50.134 / 50.141 | 50.159 / 50.161 | 0.026 / 0.020 | 0.018 / 0.019 | 90.667 / 90.674 | 12.5 / 3.69 (1.45 + 2.22) |
| fast 3 | 13/12/13 | 13/12/13 | 0.792 / 0.778 | 1.602 / 1.610 | 88.516 / 88.537 | 88.398 / 88.390 | 90.792 / 90.778 | 90.656 / 90.682 | 49.776 / 49.775 | 49.809 / 49.815 | 0.033 / 0.040 | 0.038 / 0.027 | 90.106 / 90.111 | 12.9 / 3.75 (1.44 + 2.29) |

Every search ends at the full deck's code. Largest difference over the nine: iq_err_deg 0.057
degree, iq_raw_deg 0.068, raw spacings 0.068 (rising) and 0.035 (falling), final spacings 0.057
and 0.049, duty min and max 0.010 and 0.012%, split 0.016%, split after trim 0.014%, tap_g1g3_deg
0.008, the comparator's headroom 0.12 mV. With the first decision at 45 ns (build/exp/nc_*) the
raw window read iq_raw_deg up to 0.152 degree off and typ seed 2's plain search ended one code
apart (docs/failures.md).

## One period a trial against two

On the bench before this one (phase_cmp in the start, first decision at 45 ns), its nine samples
(build/exp/cut26_CORNERSEED) against the same with `--two-periods` (build/exp/two26_CORNERSEED):
every code set on clk's rising edge and decided 1.5 periods later, on the same start. The raw figures are the same run to
the raw window. Each cell reads two periods / one; plates: the largest difference at a trial code
both decided (mV, and how many such trials); minutes: the replay's.

| corner, seed | codes, two | codes, one | iq_err_deg | final rise (deg) | final fall (deg) | split after trim (%) | plates (mV) | replay minutes |
|---|---|---|---|---|---|---|---|---|
| typ 1 | 6/6/6 | 6/6/6 | 0.080 / 0.074 | 90.045 / 90.033 | 89.920 / 89.926 | 0.035 / 0.029 | 3.2 (8) | 2.89 / 1.65 |
| typ 2 | 8/6/7 | 8/6/7 | 0.211 / 0.213 | 90.210 / 90.213 | 90.071 / 90.058 | 0.039 / 0.043 | 6.2 (8) | 2.67 / 1.94 |
| typ 3 | 10/9/10 | 10/9/10 | 0.540 / 0.534 | 90.386 / 90.400 | 90.540 / 90.534 | 0.042 / 0.037 | 7.6 (8) | 2.51 / 2.07 |
| slow 1 | 5/3/4 | 5/**2**/4 | 0.167 / 0.183 | 89.833 / 89.817 | 89.976 / 89.987 | 0.040 / 0.047 | 2.0 (8) | 3.02 / 1.42 |
| slow 2 | 8/2/5 | 8/2/5 | 0.246 / 0.256 | 90.173 / 90.194 | 89.754 / 89.744 | 0.116 / 0.124 | 2.1 (8) | 2.49 / 1.69 |
| slow 3 | 8/5/7 | **9**/5/7 | 0.027 / 0.026 | 89.973 / 89.974 | 89.978 / 89.983 | 0.002 / 0.003 | 2.4 (8) | 2.46 / 1.95 |
| fast 1 | 9/9/9 | 9/9/9 | 0.494 / 0.517 | 90.494 / 90.517 | 90.157 / 90.149 | 0.097 / 0.103 | 6.7 (8) | 3.17 / 1.72 |
| fast 2 | 10/10/10 | 10/10/10 | 0.271 / 0.269 | 90.272 / 90.269 | 90.182 / 90.219 | 0.031 / 0.013 | 9.0 (8) | 2.32 / 1.97 |
| fast 3 | 12/12/12 | 12/12/12 | 0.330 / 0.342 | 90.331 / 90.342 | 90.189 / 90.195 | 0.038 / 0.041 | 10.5 (8) | 2.75 / 1.86 |

Largest difference over the nine: iq_err_deg 0.024 degree, final spacings 0.024 and 0.037, split
after trim 0.018%. Sixteen of the eighteen searches end at the same code; slow 1's chopped search
(3 against 2) and slow 3's plain one (8 against 9) differ by one code, with the same final codes;
each differing decision read the plates on either side of the latch's flip point, 3.05 against
2.24 mV and 5.49 against 4.38 mV. The plates differ by up to 7.6 mV at typ, 2.4 at slow and 10.5
at fast: the first decision after a code change reads 1.6..2.6 mV past the settled plates at typ,
the second within 0.3 mV (Q held 40
ns at each code, docs/failures.md). At slow's 5..11 mV a degree that is 0.2..0.4 degree at a
decision near the flip point; the logic decides after 32 periods.

## Ten samples a corner

Runs: `signoff sim signoff/fortiq.toml quad -j 8 --out build/signoff/quad30` (schematic,
fixed-seed mismatch samples 1..10 at each corner and the nominal chip at typ, the 31 runs on the
machine's 8 cores; 110 minutes of one core in all, 14.8 of wall time). The bench before the cut
(one 96 ns transient, the oscillator first in the deck, the kit cells' chop drive) read slow
samples 2, 6 and 8 at 2.43, 2.18 and 2.23 degrees with end codes in 6 and 8; its samples are
other chips than these (deck order).

| figure | typ | slow | fast |
|---|---|---|---|
| iq_err_deg after trim, worse edge, samples 1..10 (limit 2) | 0.08, 0.22, 0.54, 0.59, 0.57, 1.27, 0.40, 0.56, 0.55, 0.18 | 0.19, 0.25, 0.04, 0.47, 0.75, 0.85, 0.08, 0.61, 0.70, 0.32 | 0.53, 0.27, 0.78, 0.60, 0.45, 1.18, 0.21, 0.74, 0.72, 0.44 |
| trim_end_codes (max 0) | 0 in all | 0 in all | 0 in all |
| iq_raw_deg, both codes at 8 | 0.15..1.34 | 0.29..2.34 | 0.31..1.76 |
| raw spacing, rising / falling edges (degrees) | 89.21..91.09 / 89.37..91.34 | 90.05..91.69 / 89.93..92.34 | 88.24..90.43 / 88.33..90.45 |
| tap_g1g3_deg, oscillator g1 -> g3 | 92.65..93.67 | 94.08..95.16 | 89.91..90.90 |
| codes plain / chopped / final | 6/6/6; 8/6/7; 10/9/10; 10/9/10; 5/5/5; 8/9/9; 9/8/9; 8/9/9; 7/8/8; 6/5/6 | 5/2/4; 7/2/5; 8/5/7; 8/6/7; 4/4/4; 5/6/6; 10/4/7; 5/6/6; 5/5/5; 6/2/4 | 9/9/9; 10/10/10; 13/12/13; 12/11/12; 8/8/8; 11/11/11; 10/10/10; 11/12/12; 10/10/10; 8/7/8 |
| duty before trim, I and Q (limit 48..52%) | 49.71..50.30 | 49.58..50.41 | 49.77..50.33 |
| duty split before / after trim (aim 0.5%) | 0.00..0.44 / 0.01..0.44 | 0.01..0.42 / 0.01..0.42 | 0.01..0.43 / 0.01..0.43 |
| comparator slope at the plates (mV a degree) | 20.8..31.0 | 6.6..8.7 | 37.7..51.6 |
| least Vds - Vdsat, bias_gen's quad outputs (mV) | 460..480 | 296..312 | 599..619 |
| least Vds - Vdsat, buffers (mV) | 192..232 | 11..42 | 293..311 |
| least Vds - Vdsat, comparator pairs and tails (mV) | -125..93 | -167..46 | 57..99 |
| least Vds, comparator pairs (mV, aim 200) | 1..259 | 1..227 | 222..243 |
| frequency of the start's window (GHz); band; vctl (V) | 6.394..6.412; 4; 0.567..0.648 | 6.408..6.420; 3; 0.531..0.611 | 6.376..6.398; 5; 0.574..0.646 |
| swing I / Q (mV pk-pk differential) | 262..309 / 240..285 | 190..215 / 174..196 | 317..374 / 293..353 |
| supply a buffer (mA, budget 3.5) | 3.61..4.03 | 3.36..3.65 | 4.15..4.63 |
| pe read on the rising edge (pe_unresolved) | 0 trials | 1 trial | 0 trials |
| minutes of one core a sample (start + replay + draws) | 3.15..3.65 | 3.44..3.80 | 3.30..3.78 |

The nominal chip (no mismatch, typ; row iq_nominal, max 0.7): iq_err_deg 0.148, codes
8/8/8, iq_raw_deg 0.160, duty 50.00..50.00%, slope 22.7 mV a degree, 3.65 minutes.

Operating-point headroom: bias_gen's outputs and the buffers at the start's operating point
(oscillator off), the comparator at the replay's with clk at its mean level, as in the whole
deck. The slope is the fit of the plate voltage before each plain decision against the spacing
measured in the 5 ns before it. At slow the comparator's slope is 6.6..8.7 mV a degree, and both
searches of every sample end inside the trim's range: the sized chop drive (design review E17)
holds at slow, and the two rows that slow missed before, iq_spacing and trim_end_codes, are met
at all three corners (0.04..1.27 degrees, no end code).

Trim curve, quad_buf alone (`RUN_DIR=... benches/run_corners.sh quad_trim`; 0.7 V tap from 25 ohm,
110 fF a side, lag low; the mean of the rising and falling crossings' shift; `docs/plots/quad_trim.png`):

| figure | typ | slow | fast |
|---|---|---|---|
| range, code 0 to 15 (degrees at 6.4 GHz) | 9.27 | 8.65 | 8.99 |
| reach below / above code 8 (degrees) | 5.41 / 3.86 | 5.19 / 3.46 | 5.12 / 3.87 |
| largest step, code 0 to 1 (degrees; limit 0.8) | 0.77 | 0.73 | 0.72 |
| smallest step (degrees) | 0.50 | 0.45 | 0.48 |
| output at code 0 / 15 (V pk-pk differential) | 0.30 / 0.24 | 0.21 / 0.16 | 0.38 / 0.32 |

The offset DAC of these runs (1.0 mV a code on preamplifier 2's output) was replaced in issue 14:
"Offset DAC" below.

## Offset DAC

The tracking search (design review C18, E25) needs one trim step to span 4..12 DAC codes at every
corner and sample. The first DAC put 1.0 mV a code on preamplifier 2's output at every corner,
after the plates, where the slope is 6.6..52.5 mV a degree: 4.0..5.2 codes a step at slow and
25.8..39.3 at fast (table below). The DAC now adds a current to the XOR's loads xp and xn, ahead of
the averagers and preamplifiers, so a code is a share of the XOR's own current and moves with it.
The CDS takes out anything static there, so a crossbar on ct and cc (the chop drive's splitter,
ahead of inv's crossbar) swaps the DAC's two sums between xp and xn each half of clk: the DAC
follows ck and not inv, so both searches see it with one sign, as the logic and the model assume.
The XOR is a soft multiplier: its slope goes as its input swing squared, which falls at slow and
rises at fast (at 0.1 V a side on every corner a copy of ib read 0.23..0.26 degree a code). The
units are therefore copies of a device in strong inversion on vbl, whose current follows that
swing over the corners (docs/failures.md, "a DAC on the XOR's loads with units copied from ib").

| part | devices | sized for |
|---|---|---|
| reference | XDRF, NMOS 0.15u x 8u, gate on vbl (0.85 / 0.97 / 1.06 V) | 0.80 / 1.75 / 3.21 uA at slow / typ / fast; saturated at fast's 0.64 V |
| diode | XDPD, PMOS 5.5u x 8u | a unit of 52 / 122 / 244 nA |
| units | XDU0..4, PMOS 0.3u..4.8u x 8u (1..16 units); XDUF, 15.5 units | 0.25..0.33 V across them |
| bit switches | XDS0..4, PMOS 0.3u x 0.13u (0.6u for bit 4) | pass a unit while its bit is 0: ds carries 31 - code units |
| crossbar | XDX1..4, PMOS 1u x 0.13u | ds on xp and df on xn while ct is high, the reverse while it is low; xp and xn each see one ct and one cc gate |

Code 16 leaves half a unit on the loads. Preamplifier 2's output rises with the code (the model's
positive dac_step). The DAC draws 3.6..7.4 uA at typ (the reference 1.75, the units 1.9..5.7).
Its 17 devices replace the first DAC's 11 in the same place in the netlist.

Mismatch draws (design review E21): every device ahead of the DAC (bias, chop drive, XOR,
averagers, preamplifiers 1, 1b and 2) keeps its draws; the latch, the NOR latch and the kit cells
after it, and the oscillator after the comparator in the deck, draw 144 values later, so CI's
samples are other chips than before. To compare on the same chips, the old product was run with
six idle devices after its DAC, so that everything after it draws as behind the new DAC ("old"
below). The old product's own samples 1..3 (CI's chips of "Ten samples a corner") read 0.08 /
0.22 / 0.54, 0.19 / 0.25 / 0.04 and 0.53 / 0.27 / 0.78 degrees at typ, slow and fast.

Runs: `FORTIQ_QUAD_DAC=1 signoff sim signoff/fortiq.toml quad --corner C --samples 3 -j 1` on the
branch and on the old product's copy, at typ, slow and fast (schematic; samples 1..3 and the
nominal chip; the two runs side by side on one core each). FORTIQ_QUAD_DAC=1 (or `--dac` by hand)
makes the replay run on after the final code: the plates and preamplifier 2's output two periods
after it at code 16, then one and two periods after the DAC steps to 24. The bench prints
dac_mv_code (the step at the plates, preamplifier 2's output divided by its gain fitted over the
search, so a DAC after the plates reads in the same millivolts), dac_deg_code (over the sample's
slope), trim_deg_code (the plain search's spacings against their codes: the local trim step,
0.41..0.49 degree near the codes where the searches end) and dac_codes_trim_step (their ratio).
Codes a step below take the trim step as 0.59..0.63 degree, the mean step of the trim curve.

| run | iq_err_deg old / new | codes old / new | slope (mV a degree) | old: mV a code; codes a step | new: mV a code; degree a code | new: codes a step | new: local step; codes | minutes of one core old / new |
|---|---|---|---|---|---|---|---|---|
| typ nominal | 0.148 / 0.149 | 8/8/8 / 8/8/8 | 22.7 | 0.96; 14.0..15.0 | 1.68; 0.074 | 8.0..8.5 | 0.45; 6.1 | 2.13 / 1.94 |
| typ 1 | 0.364 / 0.364 | 7/6/7 / 7/6/7 | 26.0 | 0.98; 15.5..16.5 | 1.96; 0.075 | 7.8..8.4 | 0.49; 6.5 | 2.20 / 2.11 |
| typ 2 | 0.284 / 0.284 | 6/5/6 / 6/5/6 | 26.0 | 1.00; 15.3..16.3 | 2.38; 0.092 | 6.4..6.9 | 0.49; 5.4 | 1.76 / 2.10 |
| typ 3 | 0.482 / 0.482 | 9/8/9 / 9/8/9 | 23.3 | 0.94; 14.7..15.6 | 1.59; 0.068 | 8.7..9.3 | 0.45; 6.6 | 2.00 / 2.04 |
| slow nominal | 0.158 / 0.157 | 6/5/6 / 6/5/6 | 7.9 | 0.97; 4.8..5.1 | 0.59; 0.075 | 7.9..8.4 | 0.44; 5.9 | 1.78 / 2.00 |
| slow 1 | 0.071 / 0.077 | 5/4/5 / 5/4/5 | 7.9 | 0.96; 4.9..5.2 | 0.53; 0.067 | 8.8..9.4 | 0.45; 6.6 | 2.23 / 2.37 |
| slow 2 | 0.170 / 0.170 | 5/2/4 / 5/2/4 | 7.2 | 0.97; 4.4..4.7 | 0.72; 0.099 | 5.9..6.3 | 0.45; 4.5 | 1.73 / 1.97 |
| slow 3 | 0.195 / 0.193 | 8/4/6 / 8/4/6 | 6.6 | 0.98; 4.0..4.2 | 0.59; 0.090 | 6.6..7.0 | 0.41; 4.5 | 1.75 / 2.03 |
| fast nominal | 0.243 / 0.734 | 10/10/10 / 11/10/11 | 44.3 | 1.00; 26.1..27.9 | 4.59; 0.103 | 5.7..6.1 | 0.46; 4.4 | 1.78 / 1.76 |
| fast 1 | 0.860 / 0.859 | 10/9/10 / 10/9/10 | 41.2 | 0.94; 25.8..27.6 | 3.69; 0.090 | 6.6..7.0 | 0.45; 5.1 | 1.83 / 2.02 |
| fast 2 | 0.495 / 0.495 | 9/8/9 / 9/8/9 | 46.3 | 1.01; 27.2..29.0 | 4.96; 0.107 | 5.5..5.9 | 0.45; 4.2 | 2.01 / 1.94 |
| fast 3 | 0.540 / 0.551 | 11/12/12 / 12/11/12 | 47.8 (old 52.5) | 0.84; 36.8..39.3 | 3.21; 0.067 | 8.8..9.4 | 0.45; 6.7 | 1.87 / 1.85 |

One trim step spans 5.5..9.4 codes over the twelve runs (4.2..6.7 for the local step); the old DAC
spanned 4.0..5.2 at slow, 14.0..16.5 at typ and 25.8..39.3 at fast. The rows hold: iq_spacing
0.08..0.86 degree (limit 2), trim_end_codes 0 in every run, iq_nominal 0.149 (limit 0.7), duty
49.55..50.23% (48..52). The untrimmed spacings are the old runs' within 0.0012 degree, the duties
within 0.0005%, the taps to the digit, the comparator's least headroom and pair Vds within 2 mV
except slow 2 and 3 (-183 / -169 mV of Vds - Vdsat old, -145 / -148 new, on pairs near 0 V of Vds
in both: "Open", comparator headroom). Ten of the twelve runs end at the same codes. Fast 3's two
searches swap a code (the same final code), and the fast nominal chip's plain search ends one code
later (11 against 10) and with it the final code, 0.73 degree against 0.24: the DAC at code 16
adds to the comparator's offset, which the mean of the two searches keeps to within its rounding.
In a hand deck without mismatch (CML sources at 85 / 70 / 50 mV a side, 90 degrees) the DAC at
code 16 moved the plates by -3.7 / -0.6 / +0.4 mV at fast / typ / slow against the old product
(whose plates read -3.4 / -0.0 / -0.3 mV there): -0.9 / -0.3 / +0.7 code, where its half unit
alone would be +0.5. Minutes of one core
a run: 23.1 old and 24.2 new over the twelve, both with the DAC's reading. As CI runs it (reading
off), `signoff sim signoff/fortiq.toml quad --corner typ --samples 2 -j 1` on the branch and on the
product before it, side by side: 1.86 / 1.77 / 1.61 minutes (nominal, samples 1 and 2) against
1.99 / 1.56 / 1.66, 5.25 against 5.22 in all; the product's runs read CI's figures (sample 1
0.079 degree, 6/6/6). The reading adds 33 ns to the replay: 1.28 / 1.43 / 1.37 minutes of replay
with it against 1.06 / 1.07 / 0.93 without, in other hours.

Samples 4..10 at each corner, new DAC only: hand runs `benches/quad.py --hand C N --dac` (the seed
is signoff's sample number: typ seed 1 by hand gave sample 1's figures to the digit), 1.71..2.28
minutes of one core each:

| figure, samples 4..10 | typ | slow | fast |
|---|---|---|---|
| iq_err_deg (limit 2) | 0.04..0.99 | 0.25..1.18 | 0.48..0.95 |
| trim_end_codes | 0 | 0 | 0 |
| duty (48..52 %) | 49.73..50.29 | 49.60..50.39 | 49.80..50.31 |
| slope (mV a degree) | 19.5..27.8 | 5.9..7.5 | 37.5..52.0 |
| DAC (mV a code at the plates; degree a code) | 1.78..2.05; 0.068..0.098 | 0.60..0.68; 0.081..0.108 | 3.32..4.66; 0.077..0.120 |
| codes a trim step of 0.59..0.63 degree | 6.0..9.3 | 5.5..7.8 | 4.9..8.2 |
| codes a local step (0.41..0.49 degree) | 4.6..7.2 | 3.8..5.5 | 3.8..5.8 |

Over the 30 samples and the three nominal chips one trim step spans 4.9..9.4 codes of the mean
step, and 3.8..7.2 of the local step near the codes where the searches end: slow 7 and fast 6 and
9 read 3.8, within the reading's accuracy at fast (below) but under 4. Scaling the diode XDPD from
5.5u to 6.2u would move every figure up by about 13 % (4.3..8.1 codes of the local step, 5.5..10.6
of the mean); not run.

Room for the comparator's offset: half the difference of the plain and chopped trim codes, taken
into DAC codes, is 0..3.3 in 25 of the 33 runs, 4.7..7.4 in typ 7 and 10, fast 10, slow 2 and 8,
and 9.1 / 10.1 / 13.3 in slow 3, 10 and 7. Slow 7 (trim codes 9 and 2) leaves 2.2 codes of the
DAC's 15.5 on one side, about half a trim step, so its tracking search would end on an end code
once the spacing drifts by about 0.2 degree. The
offset is preamplifier 2's and the latch's, after the plates, divided by slow's slope.

Model bench (`signoff sim signoff/fortiq.toml model --corner C`, no mismatch, CML sources at 0.1 V
a side; its cmp deck; branch and product before it in the same hour). Its cmp deck read the DAC at
85 degrees, where preamplifier 2's output is limited once the DAC acts ahead of it (1.5 / 4.1 /
2.6 mV a code at fast / typ / slow), so it now reads dac_step at 90 degrees between codes 12 and
20:

| key (preamplifier 2's output) | typ before / after | slow before / after | fast before / after |
|---|---|---|---|
| cmp_slope (mV a degree) | 126.9 / 132.1 | 75.6 / 80.7 | 126.6 / 128.5 |
| cmp_offset (mV) | -4.67 / -0.97 | -9.95 / -4.20 | -9.41 / -3.16 |
| dac_step (mV a code) | 5.29 / 9.39 | 4.41 / 2.84 | 5.55 / 21.4 |
| codes a trim step (trim_step x cmp_slope / dac_step) | 15.0 / 8.8 | 10.2 / 16.9 | 13.7 / 3.6 |
| minutes of one core, cmp deck; whole bench | 0.23 / 0.32; 1.96 / 2.56 | 0.17 / 0.35; 1.90 / 2.34 | 0.20 / 0.33; 2.01 / 1.98 |

dac_step agrees with the quad bench's DAC times preamplifier 2's gain (7.1..11.0 / 2.1..2.9 /
15..24 mV a code), but cmp_slope does not: its sources swing 0.1 V a side at every corner, against
the buffers' 0.04..0.05 V at slow and 0.07..0.09 V at fast, and its 85 and 95 degrees limit
preamplifier 2 (at fast the plates' own slope there is 55.8 mV a degree, times a gain of 4.8). So
the model's codes a step, 3.6..16.9, are not the chip's; before, they were 10.2..15.0 against the
quad bench's 4.0..39.3 ("Open"). The bandwidth, peaking, lock time and jitter rows read as before
(5.507 / 3.897 / 5.879 MHz, 0.870 / 0.952 / 0.983 dB, 5.992 us, 0.2495 ps).

The reading's accuracy: with the old DAC, which acts after the plates, the plates moved by -7.7..
+6.1 mV between the two readings at one code (-0.97..+0.77 mV a code over the step of 8 codes),
the most at fast; the new DAC's reading carries the same move. Taking each chip's move from its old
run out of its new one gives 0.56..0.62 / 1.61..1.91 / 3.65..4.20 mV a code at slow / typ / fast
and 6.4..10.1 codes a step. The first decision after the DAC steps reads -1.0..+6.4 mV past the
second (dac_settle_mv); the logic holds each trial 32 periods.

## Chop drive

m steers the tails onto the crossed lower pairs (XSA2, XSB2), mb onto the straight ones (XSA1,
XSB1): two 40u x 0.13u gates a line and an estimated 60 um of metal 2 (10 fF a line, in the
netlist). The driver takes its timing from rst, the reset's delay line, so m and mb flip after
the plates float and after the latch has decided, at every corner. A splitter gives ct (ck) and
cc; a crossbar of transmission gates, switched by inv through two equal inverters, takes ct to
m's chain and cc to mb's while inv is low and the reverse while it is high. Both values of inv so
use the same devices into the same loads. It replaces a kit xor2_1 and inv_1 (design review E17).

| stage | N / P width (um, L 0.13 um) | sized for |
|---|---|---|
| invb, invi | 1 / 2 each | equal drive on both crossbar controls |
| cr, from rst | 1 / 2 | one small load on the reset's delay line |
| true path: cta, ct | 1 / 2.3, then 4 / 8 | cta sets ct against cc |
| complement path: cca, then an always-on gate | 4 / 8, then 4 / 16 | the gate stands for the true path's second inverter |
| cross-coupled pair on ct, cc | 0.5 / 1 | ct and cc cross together |
| crossbar gates (8) | 6 / 12 | |
| predriver (2) | 12 / 24 | |
| output stage (2) | 24 / 56 | under 50 ps at slow into the gates and wire |
| pairs across the chains (mi, mbi; m, mb) | 0.5 / 1; 1 / 2 | the chains cross together |

Unit figures (`RUN_DIR=... benches/run_corners.sh phase_cmp_chop`; the whole cell, schematic, no
mismatch; clk from an inverter like ref_div2's output stage (2u / 1u) with 30 fF of wire, driven
by a 50 ps source; inv from a kit inv_1; the XOR's inputs at the buffers' level without signal).
Delays are from clk's 50 % to the point where m and mb cross; skew is m's 50 % less mb's.

| figure | typ | slow | fast |
|---|---|---|---|
| delay, clk rising / falling (ps) | 577 / 569 | 807 / 795 | 419 / 413 |
| the crossing after rstb's 50 %, clk rising / falling (ps) | 275 / 273 | 381 / 379 | 202 / 200 |
| delay with inv high less inv low, clk rising / falling (ps) | -0.2 / +0.2 | -0.2 / +0.2 | -0.2 / +0.1 |
| skew (ps) | -1.5..+1.5 | -0.3..+0.4 | -2.7..+2.7 |
| crossing voltage (V) | 0.571..0.577 | 0.570..0.574 | 0.699..0.701 |
| edges 10..90 %, m and mb (ps) | 30.9..33.4 | 43.0..46.8 | 23.2..25.4 |
| kit xor2 and inv in the same deck: edges (ps) | 374..1334 | 549..1804 | |
| kit xor2 and inv: skew (ps) | -744..-403 | -1068..-567 | |
| kit xor2 and inv: delay with inv high less low, rising / falling (ps) | -246 / +431 | -328 / +594 | |

The offset DAC's crossbar (issue 14) adds two 1u x 0.13u PMOS gates to each of ct and cc. The
same deck on the branch and on the product before it, in the same hour: delay +2.0 / +2.6 / +1.5
ps at typ / slow / fast (579 / 809 / 421 ps on clk's rising edge), skew -1.8..+1.9 / -0.8..+0.7 /
-3.0..+3.0 ps against -1.5..+1.5 / -0.3..+0.4 / -2.7..+2.7, crossing 0.563..0.579 / 0.565..0.580 /
0.689..0.710 V, edges 31.0..33.5 / 43.2..46.6 / 23.3..25.3 ps, inv high less low within 0.2 ps.

The same deck on the kit's mismatch libraries at slow, seeds 1..5 (by hand): skew -11.4..+8.1
ps, delay with inv high less low within 2.6 ps, edges 41.9..48.2 ps, crossing 0.50..0.71 V, delay
791..829 ps. Each corner takes 1.4..1.6 minutes of one core (two 24 ns transients). The kit cells'
run at fast is not tabulated: its m rise with inv high read 5.3 ns, not examined.

Quad bench on the same chips: hand runs of `benches/quad.py --hand CORNER SEED` (the seed is
signoff's sample number: slow seed 2 by hand gave sample 2's 2.43388 degrees to the last digit) on
a copy of phase_cmp in which XXM and XIV1 stay in place, driving nodes that go nowhere, and the
new driver sits at the end of the subcircuit, so every earlier device keeps its mismatch draws.
The product file has the driver in XXM's place, so CI's samples are other chips than these.
"Before" is the kit cells' run by hand, except slow samples 6, 8 and 10 (quad_slow10 above). Figures:
iq_err_deg; codes plain / chopped / final; slope at the plates in mV a degree.

| sample | kit xor2 and inv | sized driver | minutes of one core (driver) |
|---|---|---|---|
| slow 2 | 2.43; 2/1/2; 4.97 | 0.89; 5/5/5; 11.1 | 8.4 |
| slow 6 | 2.18; 0/2/8, one end code | 0.80; 3/5/4; 9.0 | 8.6 |
| slow 8 | 2.23; 0/0/8, two end codes | 0.32; 4/4/4; 11.3 | 8.5 |
| slow 10 | 1.61; 1/3/2 | 0.92; 4/5/5; 9.4 | 8.6 |
| typ 1 | 0.51; 6/5/6; 33.8 | 0.51; 6/5/6; 34.6 | 8.8 |
| typ 2 | 0.75; 6/6/6; 26.7 | 0.46; 7/7/7; 29.8 | 8.5 |
| typ 3 | 0.19; 6/6/6; 28.1 | 0.49; 6/7/7; 30.5 | 8.7 |
| fast 1 | 0.41; 7/7/7; 64.8 | 0.41; 7/7/7; 66.5 | 8.9 |
| fast 2 | 0.32; 7/10/9; 54.1 | 0.34; 7/10/9; 53.9 | 8.5 |
| fast 3 | 0.18; 7/9/8; 58.4 | 0.16; 7/9/8; 59.9 | 8.0 |

The slope at slow doubles (the kit cells' m crossed mb 0.8..1.5 ns after clk, with edges up to
1.8 ns). Typ sample 3 ends one code later (its chopped search reads 7), 0.49 degrees against
0.19; every sample run stays under 1 degree. The untrimmed spacings are those of the kit cells'
runs within 0.011 degree, the duties within 0.005 %, the operating-point headroom exactly.
The product file itself (the driver in XXM's place, so other chips) by `signoff sim
signoff/fortiq.toml quad --corner slow --samples 2 -j 2`: samples 1 and 2 at 1.00 and 1.34
degrees, codes 5/3/4 and 3/5/4, no end code, 8.5 and 8.8 minutes of one core.

Planted comparator fault (design review R10), `tests/faults/cmp_upper_half.patch`: XMUA1 of cell
A's upper quad drawn with 5 of its 10 fingers. Applied by hand to the kit cells' file and to the
copy above, and run on the same samples:

| run | typ 1: iq_err_deg; codes; slope; least comparator Vds - Vdsat (mV) | slow 2: the same |
|---|---|---|
| kit xor2 and inv | 0.51; 6/5/6; 33.8; 83 | 2.43; 2/1/2; 5.0; 32 |
| kit xor2 and inv, fault | 1.09; 5/4/5; 12.1; -88 | 1.05; 7/7/7; 13.6; -40 |
| sized driver | 0.51; 6/5/6; 34.6; 83 | 0.89; 5/5/5; 11.1; 32 |
| sized driver, fault | 1.63; 4/4/4; 10.7; -88 | 1.77; 3/4/4; 6.5; -40 |

With the sized driver the fault moves both searches the same way (two codes, then one), so the
mean keeps it: about 1 degree, two trim steps, not the "less than one step" R10 expects of an
offset, and still under the 2 degree row with no end code at these two samples. The slope falls
to a third at typ, and at the operating point preamplifier 1b's XMO1 sits 88 mV into triode at
typ, 40 at slow. Each fault run took 9.3..11.1 minutes of one core.

## Open

| item | state |
|---|---|
| iq_spacing and trim_end_codes at slow (C17) | met at all three corners: 0.04..1.27 degrees after trim, no end code in the 30 samples ("Ten samples a corner"); the cause at slow was the kit cells' chop drive (design review E17, "Chop drive") |
| planted comparator fault (R10) | built: tests/faults/cmp_upper_half.patch, the [[fault]] cmp_upper_half on the project's row iq_nominal (the nominal chip at typ, max 0.7 degree): 1.56 degrees with the fault on the bench before this one, 0.148 without on this one |
| trial timing | the bench decides a trial in the first comparator period after its code when pe is resolved 1 ns after the decision (every trial in the runs here); the logic holds each trial 32 periods. Against two periods a trial on the same nine starts: 2 of 18 searches end one code apart with the same final codes, final spacings within 0.037 degree; the first decision after a change reads 1.6..2.6 mV past the settled plates at typ, the second within 0.3 mV, which is 0.2..0.4 degree at slow's slope near the flip point ("One period a trial against two") |
| comparator headroom (C10) | at the replay's operating point with clk at its mean level: least Vds - Vdsat of the pairs and tails -125..93 / -167..46 / 57..99 mV and least pair Vds 1..259 / 1..227 / 222..243 mV at typ / slow / fast. At clk's mean level the chop drive's weak cross-coupled pairs may rest with m and mb apart, so a steered-off pair reads near 0 V: the figure needs a reading in each clk phase (not built) |
| trim reach (C15, C17) | untrimmed error -0.5..+1.9 degrees (Q late, edge mean) over the three corners in the product's band; the trim reaches 5.2 degrees below code 8 and 3.5..3.9 above |
| duty split (C11, C16) | 0.01..0.44% before trim over the three corners (settled window, 50..55 ns) against 0.5%; each buffer has its own loop, not a shared or chopped sense path; the planted 1% duty fault is not built |
| buffer tail at slow (C8) | 11..42 mV of Vds - Vdsat against 50; bias_gen's outputs keep 296 mV |
| buffer supply | 3.4..3.7 mA at slow, 3.6..4.0 at typ, 4.2..4.6 at fast, against the budget's 3.5 |
| tracking trim in lock (C18) | pending: the DAC on the XOR's loads spans 4.9..9.4 codes of the mean trim step and 3.8..7.2 of the local one on the quad bench (samples 1..10 and the nominal chip at three corners, "Offset DAC"); slow 7's comparator offset leaves 2.2 codes of the DAC's range; no bench runs the loop in lock with tracking |
| model bench's comparator (E25) | open: its cmp deck drives 0.1 V a side at every corner and reads cmp_slope 5 degrees off, where preamplifier 2 is limited, so the model's codes a trim step (3.6 / 8.8 / 16.9 at fast / typ / slow) are not the quad bench's (4.9..9.4); dac_step agrees with the quad bench ("Offset DAC") |
| sample cost | 3.15..3.80 minutes of one core a sample (the 31 runs of "Ten samples a corner", 8 at once on 8 cores; 110 for the 31) against 3.5 (100 for 30): the start, 26 ns of the oscillator and its loads at 3 ps, is 1.1..1.6 and the replay, 117 ns at 7.5 ps, 1.9..2.4 ("Sample cost"; docs/failures.md, "a sample costs 3.5..3.8 minutes, not 3.3") |

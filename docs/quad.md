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
| dac4..0 | in | CMOS | offset DAC for the tracking trim, 1.0 mV a code at the plates (typ); 16 is mid-scale |
| pe | out | CMOS | high: I-to-Q spacing above 90 degrees with inv low; valid 1 ns after clk falls |

Timing: the decision is taken on clk's falling edge and reaches pe within 0.6 ns. The comparison
covers one whole clk period before that edge (reset half, then float half), so a trim code that
changes more than about 1 ns after a falling edge is read one period late. The logic reads pe and
changes the code on clk's rising edge, in the middle of a float half, so the first decision after a
change is a mixture of two codes and the next one is clean: a trial takes two periods at least.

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
  in degrees. The offset DAC steers up to 31 units of about 0.4 uA onto preamplifier 2's output
  against a fixed 15.5.
- Search (the bench, as the logic does): I held at the product's code 8; plain SAR on the Q code
  (Q at 8 first), then the chopped SAR (inv high, pe inverted); the final code is the mean. A
  search that ends on 0 or 15 is a trim failure (design review C17): nothing is averaged, Q goes
  back to 8 as the logic holds it, and the bench prints `trim_end_codes` (the searches on an end
  code, row `trim_end_codes`, max 0) with every other figure. There is no retry with another I
  code: the logic (`fortiq_ctrl`) has none.
- Trial timing: the logic holds each trial code for T_CMP = 32 comparator periods and reads pe at
  the end; the bench holds each for two (see Quad bench).

## Quad bench

Two decks a sample, both with the quad path first in the deck; `benches/quad.py --full` runs the
same sample as one transient of the whole deck (not used by signoff).

| deck | instances, in deck order | simulated | step |
|---|---|---|---|
| start | bias_gen, I and Q buffers with 100 fF a side, phase_cmp; the oscillator; d4's loads (sampler, its dummy, div2_cml) on a 200 MHz reference | 0..25 ns | 3 ps |
| replay | bias_gen, I and Q buffers with 100 fF a side, phase_cmp; the start's taps and bias nodes | 0..207 ns | 5 ps |
| full (`--full`) | as the start | 0..207 ns | 3 ps |

Mismatch draws follow deck order (each sg13_lv instance takes 24, rppd and rhigh 3, cap_cmim 2), so
with the quad path first a sample keeps its comparator and buffers when the oscillator or its loads
are edited (design review E21). Checked at slow seed 2: delvto of xpc.xmla1, xpc.xmq1, xpc.xmc1,
xqq.xm3, xqi.xma1, xbias.xmo7 and xpc.xxm.xn0 (a device of the chop XOR) printed equal to the last
digit with a device added to d4's loads and a load resized, and in the replay deck; with the
oscillator first, all seven moved. Sample N of this bench is a different chip from sample N of the
previous bench.

Start: the oscillator starts from osc_en at its corner's preset (band 4 / 3 / 5, vctl 0.585 /
0.554 / 0.620 V at typ / slow / fast), and vctl is corrected once, on the 12..14 ns window. The deck
writes g1, g3, the current into each buffer input (a 0 V source each) and bias_gen's ib_osc and
ib_div. The taps have settled by 20 ns: after 20..25 ns their frequency moves by under 3 MHz,
their amplitude by 0.8%, their common mode by 6 mV and g1 -> g3 by 0.02 degree (full deck with Q
held at code 8 for 100 ns, seed 1 at each corner; fast moves most).

Replay: each tap node is a source behind 16 ohm whose voltage is the recorded tap voltage plus
16 ohm times the recorded current into the buffer, so the tap is the start's under the start's load
and moves through the lines' impedance when the load changes. 16 ohm is |Z| of the lines at 6.4 GHz
(.ac of the oscillator at its operating point, osc_en high, typ: 16.7 ohm at g1, 15.3 at g3). After
25 ns the start's last 32 cycles repeat: one reference period, with one rising and one falling
sampler kick. ib_osc and ib_div keep their recorded voltages (bias_gen's outputs share one gate
line). The sources are B-sources of time: a PWL source puts a breakpoint on every point and cut the
step to about 1 ps.

All decks: the comparator's clock runs from t = 0, starting at its mean level on a rising edge, so
its falling edges (decisions) fall at 5 + 10k ns. Q stays at code 8 until the first decision at
45 ns; by then the duty loops have settled: in 40..45 ns the spacings lie within 0.04 degree and
the duties within 0.012% of their 55..100 ns means, against 0.19 degree and 0.066% in 30..35 ns
(the same runs). A trial code changes where pe is read, on clk's rising edge, as the logic's flops
do, and is decided on the falling edge 1.5 periods later, after a whole reset and float half on it:
two periods a trial. The first trial of each search waits one period more (design review E18).

| event | time (ns) |
|---|---|
| clk rises, from its mean level | 0, then every 10 |
| vctl correction (start, full) | 14 |
| start ends; the replay repeats its last 32 cycles | 25 |
| raw window, Q at 8: iq_raw_deg, raw spacings, duties, swing, supply | 40..45 |
| plain search decisions (Q 8, then each lower bit); pe read and code changed 5 ns after each | 45, 65, 85, 105 |
| inv high and Q at 8; chopped search decisions | 110; 135, 155, 175, 195 |
| final code, inv low | 200 |
| final window: iq_err_deg, final spacings, split after trim | 202..207 |

Figures: iq_raw_deg and the signed raw spacings, duties, swing and supply in the raw window;
tap_g1g3_deg, g1 -> g3 at the buffers' inputs there; iq_err_deg (worse of the rising and falling
spacing errors) in the final window; trim_end_codes; codes; duty split before and after trim; the
comparator's slope (plate voltage against the spacing of the 5 ns before each plain decision); the
least Vds - Vdsat of bias_gen's quad outputs, the buffers' tails, pairs and loop devices, the
comparator's pairs and tails, and the comparator pairs' least Vds, at the operating point
(oscillator off); frequency, band and vctl; f_start_ghz, the repeated window's frequency; cpu_min,
the minutes of one core of all the sample's ngspice runs (user and system time of the child
processes), as start_cpu_min plus replay_cpu_min; tran_points, tran_iterations and tran_cpu_s over
both decks. Windows are 5 ns, one reference period. A simulation error fails the sample; a trim
failure is a figure.

What the replay carries was measured on the full deck with Q held at code 8 for 100 ns at 3 ps
(typ seed 1), replayed at 3 ps: the largest difference over the 5 ns windows from 25 to 100 ns, and
at the plates before the seven decisions from 35 to 95 ns.

| replay | rising / falling spacing (degree) | duty I / Q (%) | plates (mV) |
|---|---|---|---|
| the whole 100 ns record | 0.001 / 0.003 | 0.0005 / 0.0004 | 0.03 |
| 25 ns, then its last 32 cycles (the bench) | 0.037 / 0.029 | 0.012 / 0.003 | 0.81 |
| 20 ns, then its last 32 cycles | 0.026 / 0.079 | 0.025 / 0.003 | 0.44 |
| 25 ns, the window as seven harmonics (no sampler kicks) | 0.023 / 0.026 | 0.004 / 0.002 | 0.56 |
| 25 ns, the taps as ideal sources (0 ohm) | 0.067 / 0.180 | 0.040 / 0.004 | 1.66 |

The sources and their impedance reproduce the full deck (first row). A repeated window leaves out
the full deck's own drift after the start: over 25..100 ns the taps' common mode moves by 2 mV and
their duty by 0.02%, and the plates by 1.2 mV over 45..95 ns (typ); a 20 ns start adds its own
unsettled end. The sampler's kicks are worth under 0.03 degree at typ (not measured at slow or
fast); the repeated window keeps them. Without the impedance, trap rings on the buffer's gate
current (75 uA rms of error against the signal's 42) and the spacings move by up to 0.18 degree.

Step: the replay at 5 ps against 3 ps (typ seed 1, start at 3 ps in both) gave the same codes, the
spacings within 0.004 degree, the duties within 0.002% and the plates within 0.34 mV, in 4.05
against 6.80 minutes. The start stays at 3 ps: at 5 ps the oscillator moved g1 -> g3 by 0.30 degree
and iq_raw_deg by 0.19 (docs/failures.md).

## Sample cost

| item | start | replay | full (`--full`) |
|---|---|---|---|
| simulated, step | 25 ns, 3 ps | 207 ns, 5 ps | 207 ns, 3 ps |
| time points, all at the step limit | 8,442..8,450 | 41,734..41,746 | 69,807..69,823 |
| Newton iterations a point | 3.2..3.5 | 3.0..3.1 | 3.2..3.3 |
| minutes of one core, nine samples | 1.7..2.6 | 3.5..5.1 | 15.8..19.5 |

A sample of the cut takes 5.1..7.7 minutes of one core (the nine samples below, by hand) and
5.9..6.7 (slow samples 1..3 by `signoff sim`), about 190 for thirty, with 7..8 ngspice jobs on the
machine's 8 cores. That is over the budget's 3.5 a sample (100 for thirty, architecture "Benches
and figures"), under the previous bench's 5.6..9.9 for a shorter and earlier-read measurement,
and a third of the same sample in one transient. The replay's 207 ns follow from two periods a
trial, the two extra periods and the duty loops' 45 ns, at about 1.15 s of one core a nanosecond
of the quad path; the start is 25 ns of the whole deck at 3 ps (docs/failures.md, "a sample costs
six minutes, not 3.5").

## Cut deck against full deck

Three samples a corner (seeds 1..3), each run twice by hand: `benches/quad.py --hand CORNER SEED
--dir build/exp/cut_CORNERSEED` and the same with `--full` into build/exp/full_CORNERSEED. The hand
header gives signoff's figures: `signoff sim signoff/fortiq.toml quad --corner slow --samples 3 -j 2`
(build/signoff/quad_slow3) matched the hand runs of slow seeds 1..3 to five digits. Schematic; phase_cmp as in
this branch (chop drive by the kit xor2 and inv). Each cell reads full / cut; a bold code differs.

| corner, seed | codes, full | codes, cut | iq_err_deg | iq_raw_deg | raw rise (deg) | raw fall (deg) | final rise (deg) | final fall (deg) | duty_min_pct | duty_max_pct | split (%) | minutes, full / cut (start + replay) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ 1 | 6/7/7 | 6/7/7 | 0.155 / 0.166 | 0.606 / 0.634 | 90.606 / 90.634 | 90.464 / 90.464 | 90.155 / 90.166 | 90.059 / 90.064 | 50.100 / 50.101 | 50.139 / 50.148 | 0.039 / 0.048 | 16.1 / 6.23 (2.18 + 4.05) |
| typ 2 | 9/7/8 | **8/7/8** | 0.283 / 0.309 | 0.286 / 0.319 | 90.286 / 90.319 | 90.107 / 90.109 | 90.283 / 90.309 | 90.125 / 90.127 | 50.108 / 50.109 | 50.157 / 50.167 | 0.049 / 0.058 | 15.8 / 6.39 (2.26 + 4.13) |
| typ 3 | 7/8/8 | 7/8/8 | 0.213 / 0.225 | 0.168 / 0.175 | 90.080 / 90.110 | 90.168 / 90.175 | 90.011 / 90.026 | 90.213 / 90.225 | 49.699 / 49.704 | 49.724 / 49.723 | 0.025 / 0.019 | 16.5 / 7.33 (2.45 + 4.88) |
| slow 1 | 2/5/4 | 2/5/4 | 0.710 / 0.705 | 1.416 / 1.406 | 91.137 / 91.173 | 91.416 / 91.406 | 89.290 / 89.295 | 89.469 / 89.473 | 50.092 / 50.107 | 50.169 / 50.169 | 0.077 / 0.062 | 16.1 / 6.29 (2.09 + 4.19) |
| slow 2 | 10/3/7 | 10/3/7 | 0.632 / 0.641 | 1.072 / 1.115 | 91.072 / 91.115 | 90.746 / 90.735 | 90.632 / 90.641 | 90.277 / 90.281 | 50.095 / 50.094 | 50.185 / 50.199 | 0.091 / 0.105 | 15.9 (wall) / 5.11 (1.66 + 3.45) |
| slow 3 | 4/3/4 | 4/3/4 | 0.965 / 0.962 | 1.038 / 1.027 | 90.891 / 90.926 | 91.038 / 91.027 | 89.035 / 89.038 | 89.140 / 89.148 | 49.555 / 49.561 | 49.595 / 49.586 | 0.040 / 0.026 | 19.5 / 6.95 (2.45 + 4.50) |
| fast 1 | 9/10/10 | 9/10/10 | 0.583 / 0.595 | 0.708 / 0.728 | 89.650 / 89.664 | 89.292 / 89.272 | 90.582 / 90.595 | 90.270 / 90.244 | 50.053 / 50.050 | 50.152 / 50.160 | 0.099 / 0.109 | 16.1 / 6.64 (2.29 + 4.35) |
| fast 2 | 11/10/11 | 11/10/11 | 0.585 / 0.582 | 0.984 / 1.008 | 89.180 / 89.183 | 89.016 / 88.992 | 90.585 / 90.582 | 90.463 / 90.445 | 50.104 / 50.107 | 50.149 / 50.158 | 0.045 / 0.052 | 17.3 / 7.69 (2.58 + 5.10) |
| fast 3 | 11/11/11 | **10/11/11** | 0.421 / 0.450 | 1.120 / 1.128 | 89.022 / 89.041 | 88.880 / 88.872 | 90.421 / 90.451 | 90.337 / 90.321 | 49.757 / 49.753 | 49.796 / 49.800 | 0.039 / 0.046 | 18.8 / 7.39 (2.59 + 4.80) |

Largest difference over the nine: iq_err_deg 0.030 degree, iq_raw_deg 0.044, raw spacings 0.044
(rising) and 0.025 (falling), final spacings 0.030 and 0.026, duty min and max 0.015 and 0.014%,
split 0.015%. Seven of the nine end at the full deck's codes. typ 2 and fast 3 end their plain
searches one code apart (9 against 8, 11 against 10), with the same chopped and final codes: a
decision with the plates within 1..2.5 mV of the latch's flip point, where the cut and the full
deck differ by that much at typ and fast (docs/failures.md, "cut and full deck decide one trial
apart"). Both stay misses. typ 1's cut is build/exp/cut35_typ1, run with `--start-step 3e-12`
before 3 ps became the default; its decks are the same text. slow 2's full run stopped on a repeated time point in its
written data before printing (fixed since); its figures are the fixed bench's reading of its log
and data, and its minutes are its wall time.

## Ten samples a corner, previous bench

These figures are from the previous bench: one 96 ns transient with the oscillator first in the
deck, one period a trial with pe read 1 ns after the decision, and the raw figures read at
15..19 ns. Its samples are other chips than this bench's (deck order), and the thirty samples of
this bench come from the CI run. Runs (schematic, fixed-seed mismatch):
`signoff sim signoff/fortiq.toml quad --corner C --samples N` into build/signoff/quad_typ3 (typ,
samples 1..3), quad_slow10 (slow, 1..10) and quad_fast10 (fast, 1..10); typ samples 4..10 by
hand runs of the same bench under signoff's header for each seed (build/signoff/quad_typ_hand:
`benches/quad.py` with the SIGNOFF_* variables set), as `signoff sim` always starts at sample 1;
typ seed 1 by hand gave the figures of signoff's typ sample 1 to the last digit. The machine ran
5..8 other ngspice jobs beside these on its 8 cores; for about 15 minutes five of
these ran at once (typ 6..10, fast 9 and 10), so their minutes are the most loaded.

| figure | typ | slow | fast |
|---|---|---|---|
| samples | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10 |
| iq_err_deg after trim, worse edge (limit 2) | 0.19..0.84; over 2: none | 0.39..2.43; over 2: s2 2.43, s6 2.18, s8 2.23 | 0.18..1.08; over 2: none |
| trim_end_codes (max 0) | 0 in all | s6 1, s8 2; 0 in the rest | 0 in all |
| iq_raw_deg, both codes at 8 | 1.01..2.04 | 2.01..3.09 | 0.37..1.38 |
| raw spacing, rising / falling edges (degrees) | 89.71..92.01 / 89.03..92.04 | 89.49..92.66 / 89.39..93.09 | 89.48..91.38 / 88.81..91.38 |
| tap_g1g3_deg, oscillator g1 -> g3 | 92.80..94.05 | 94.27..95.38 | 90.13..91.52 |
| codes plain / chopped / final | 6/5/6; 6/6/6; 6/6/6; 4/7/6; 6/6/6; 5/6/6; 7/9/8; 5/5/5; 5/7/6; 5/6/6 | 7/2/5; 2/1/2; 3/2/3; 7/7/7; 5/7/6; 0/2/8; 4/8/6; 0/0/8; 3/7/5; 1/3/2 | 7/7/7; 7/10/9; 7/9/8; 6/8/7; 7/8/8; 7/8/8; 10/11/11; 7/8/8; 7/8/8; 7/8/8 |
| duty before trim, I and Q (limit 48..52%) | 49.57..50.37 | 49.40..50.58 | 49.74..50.33 |
| duty split before / after trim (aim 0.5%) | 0.23..0.64 / 0.04..0.46 | 0.43..1.00 / 0.09..0.72 | 0.00..0.46 / 0.00..0.35 |
| comparator slope at the plates (mV a degree) | 19.7..33.8 | 3.3..20.8 | 27.1..64.8 |
| least Vds - Vdsat, bias_gen's quad outputs (mV) | 464..476 | 300..308 | 603..614 |
| least Vds - Vdsat, buffers (mV) | 207..221 | 23..32 | 297..304 |
| least Vds - Vdsat, comparator pairs and tails (mV) | 18..93 | -28..51 | -6..80 |
| least Vds, comparator pairs (mV, aim 200) | 160..259 | 147..237 | 115..242 |
| frequency in the raw window (GHz); band; vctl (V) | 6.400..6.409; 4; 0.558..0.642 | 6.411..6.419; 3; 0.526..0.605 | 6.395..6.405; 5; 0.564..0.641 |
| swing I / Q (mV pk-pk differential) | 277..318 / 254..296 | 194..214 / 177..199 | 345..403 / 322..381 |
| supply a buffer (mA, budget 3.5) | 3.74..4.02 | 3.40..3.61 | 4.32..4.60 |
| time points; Newton iterations (thousands) | 32418..32424; 104.0..105.6 | 32414..32429; 103.0..104.8 | 32417..32444; 105.9..108.8 |
| transient CPU a sample (minutes of one core) | 6.7..9.6 | 5.6..9.9 | 7.8..9.4 |

Operating-point headroom is at DC with the oscillator off. The slope is the fit of the plate
voltage before each plain decision against the spacing measured in the 4 ns before it.

At slow the untrimmed error is +0.8..1.9 degrees (Q late, mean of the edges), against +0.2..1.3 at
typ and -0.5..+1.0 at fast, though the taps read 94.3..95.4 degrees. What fails at slow is the
comparator: in samples 2, 6, 8 and 10 both searches end low, because the plates carry the
difference between the XOR's straight
and crossed lower pairs' offsets with the signal's sign, and the chopped search (inv) flips it
with the signal, so the mean code keeps it (docs/failures.md, "the plain and chopped searches
share one error at slow"). Sample 8 reads its zero near 86.8 degrees, beyond the trim's 5.2
degrees below code 8; samples 2 and 6 near 88.6 and 88.3. The offset after the plates, which
gave the end codes before preamplifier 1b, now cancels in the mean as designed.
Design review E17 found the cause in the chop drive instead: the kit cells' slow and unequal
edges moved the tail differently in the two searches. With the sized driver samples 2 and 8 trim
to 0.89 and 0.32 degrees ("Chop drive").

Trim curve, quad_buf alone (`RUN_DIR=... benches/run_corners.sh quad_trim`; 0.7 V tap from 25 ohm,
110 fF a side, lag low; the mean of the rising and falling crossings' shift; `docs/plots/quad_trim.png`):

| figure | typ | slow | fast |
|---|---|---|---|
| range, code 0 to 15 (degrees at 6.4 GHz) | 9.27 | 8.65 | 8.99 |
| reach below / above code 8 (degrees) | 5.41 / 3.86 | 5.19 / 3.46 | 5.12 / 3.87 |
| largest step, code 0 to 1 (degrees; limit 0.8) | 0.77 | 0.73 | 0.72 |
| smallest step (degrees) | 0.50 | 0.45 | 0.48 |
| output at code 0 / 15 (V pk-pk differential) | 0.30 / 0.24 | 0.21 / 0.16 | 0.38 / 0.32 |

Offset DAC, phase_cmp alone at typ without mismatch (hand run from CML sources, 0.2 V pk-pk a side
through 200 ohm into 100 fF): preamplifier 2 gains 4.2 from the plates; codes 0 / 16 / 31 put
-77.6 / -9.0 / +53.9 mV on its output at 90 degrees, so the DAC spans -16..+15 mV at the plates,
1.0 mV a code: +/-1.7..3 degrees at typ's 5..9 mV a degree, +/-7..20 degrees at slow's 0.78..2.27.
Not run at slow or fast.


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
| iq_spacing and trim_end_codes at slow (C17) | missed in the kit cells' runs: 3 of 10 slow samples over 2 degrees (2.43, 2.18, 2.23), 2 with end codes (samples 6, 8). Cause: the chop drive (design review E17). With the sized driver, hand runs on the same chips: samples 2, 6, 8 and 10 at 0.89, 0.80, 0.32 and 0.92 degrees, no end code; the product file's samples 1 and 2 at 1.00 and 1.34 ("Chop drive"). Samples 1, 3..5, 7, 9 and the CI run not run |
| planted comparator fault (R10) | built: tests/faults/cmp_upper_half.patch. With the sized driver it moves typ sample 1 and slow sample 2 by 1.1 and 0.9 degrees (two codes), under the 2 degree row, no end code; it drops the slope to a third and puts XMO1 into triode at the operating point ("Chop drive"). No [[fault]] entry yet |
| trial timing | the bench decides in the first comparator period after a code change; the logic holds each trial 32 periods. Slow sample 8 with two periods a trial: the second period within 0.2..1.3 mV of the first, but -24.9 against -7.9 mV at the first chopped trial, just after inv changed. A bench that holds that one trial two periods costs 10 ns more; holding every trial two periods costs 80 ns |
| comparator headroom (C10) | at the operating point preamplifier 1's pair is the comparator's least at slow: -28..+51 mV of Vds - Vdsat and 147..237 mV of Vds over the ten samples (negative in samples 3, 4, 8), against the aim of 200 mV; at fast sample 4 preamplifier 1b's pair: -6 mV, 115 mV of Vds |
| trim reach (C15, C17) | untrimmed error -0.5..+1.9 degrees (Q late, edge mean) over the three corners in the product's band; the trim reaches 5.2 degrees below code 8 and 3.5..3.9 above |
| duty split (C11, C16) | 0.43..1.00% before trim at slow against 0.5% (sample 5: 1.00); each buffer has its own loop, not a shared or chopped sense path; the planted 1% duty fault is not built |
| buffer tail at slow (C8) | 23..32 mV of Vds - Vdsat against 50; bias_gen's outputs keep 300 mV |
| buffer supply | 3.4..3.6 mA at slow, 3.8..4.0 at typ, 4.4..4.6 at fast, against the budget's 3.5 |
| tracking trim in lock (C18) | pending: the DAC is in the cell (dac4..0), its range is from one hand run at typ on the fourth cut, and no bench runs the loop in lock with tracking |
| sample cost | 5.1..7.7 minutes of one core a sample (nine samples of the cut, 7..8 ngspice jobs on 8 cores) against 3.5: 207 ns of the quad path at two periods a trial, and 25 ns of the whole deck (docs/failures.md, "a sample costs six minutes, not 3.5") |

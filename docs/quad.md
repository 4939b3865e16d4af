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
  in degrees. The offset DAC steers up to 31 units of about 0.4 uA onto preamplifier 2's output
  against a fixed 15.5.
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

Two decks a sample, both with the quad path first in the deck. `benches/quad.py --full` runs the
same sample as one transient of the whole deck, and `--two-periods` reads every trial on clk's
rising edge, as the bench before this one did; signoff uses neither.

| deck | instances, in deck order | simulated | step |
|---|---|---|---|
| start | bias_gen, I and Q buffers with 100 fF a side, phase_cmp; the oscillator; d4's loads (sampler, its dummy, div2_cml) on a 200 MHz reference | 0..26 ns | 3 ps |
| replay | bias_gen, I and Q buffers with 100 fF a side, phase_cmp, taken over at the start's end; the start's taps and bias nodes | 26..133 ns | 7.5 ps |
| full (`--full`) | as the start | 0..133 ns | 3 ps |

The search ends at 133 ns when every pe is resolved; each trial read on a rising edge adds 10 ns.

Mismatch draws follow deck order (each sg13_lv instance takes 24, rppd and rhigh 3, cap_cmim 2), so
with the quad path first a sample keeps its comparator and buffers when the oscillator or its loads
are edited (design review E21), and the replay's quad path draws what the start's did: its text is
the same. Checked on the bench before this one at slow seed 2: delvto of seven quad devices
printed equal to the last digit with a device added to d4's loads and a load resized, and in the
replay deck; with the oscillator first, all seven moved. The sized chop drive adds devices to
phase_cmp, so every sample's oscillator, and the comparator's devices after the driver, are other
chips than before it.

Start: the oscillator starts from osc_en at its corner's preset (band 4 / 3 / 5, vctl 0.585 /
0.554 / 0.620 V at typ / slow / fast), and vctl is corrected once, on the 12..14 ns window. The
deck keeps the taps, the current into each buffer input (a 0 V source each), bias_gen's ib_osc and
ib_div and every net of the quad path, and prints the headroom where its transient stops after the
operating point (`op` finds none with the sized chop drive: docs/failures.md). Its last 32 cycles
of g1, about 21..26 ns, are the replay's window. At fast the taps' amplitude settles by 20 ns; a
22.5 ns start carried it 4.6% large and read the spacings 0.14 degree off (docs/failures.md).

Replay: the quad path goes on from the start's last point. Every net of bias_gen, the buffers and
phase_cmp and the nets between them that no source drives get an .ic of their value there;
without uic the operating point holds them and solves the devices' internal nodes, so the duty
loops, coupling caps, averagers and plates carry on where the start left them. The bench fails the
sample when ngspice's initial solution misses a held net by over 1 mV (an operating point that
falls back to a transient one ignores .ic); handover_mv prints the largest miss (0.005 mV in the
runs below). Each tap node is a source behind 16 ohm whose voltage is the recorded tap voltage plus
16 ohm times the recorded current into the buffer, so the tap is the start's under the start's
load and moves through the lines' impedance when the load changes. 16 ohm is |Z| of the lines at
6.4 GHz (.ac of the oscillator at its operating point, osc_en high, typ: 16.7 ohm at g1, 15.3 at
g3). The window repeats from 26 ns: one reference period, with one rising and one falling sampler
kick. ib_osc and ib_div keep their recorded voltages (bias_gen's outputs share one gate line). The
sources are B-sources of time: a PWL source puts a breakpoint on every point and cut the step to
about 1 ps. The clock is the start's, its edges given from 26 ns on.

All decks: the comparator's clock runs from t = 0, starting at its mean level on a rising edge, so
its falling edges (decisions) fall at 5 + 10k ns. Q stays at code 8 until the first decision at
45 ns, when the duty loops lie within 0.055 degree and 0.015% of their later mean (below). A trial
is decided on a falling edge and pe read
1 ns later. When pe is then within 10% of a rail, the NOR latch holds it to the logic's read on
the next rising edge, so the bench sets the next code at once and the next falling edge decides
it: one period a trial, its reset half seeing 4 ns of the code. A pe still between is read on the
rising edge, as the logic's flops do, and the next trial takes two periods (pe_unresolved counts
them; none in the runs below). The first trial of each search waits one period more (design
review E18). The logic itself holds each trial 32 periods; a first decision after a code change
reads 1.6..2.6 mV past the settled plates at typ ("One period a trial against two" below).

| event | time (ns) |
|---|---|
| clk rises, from its mean level | 0, then every 10 |
| vctl correction (start, full) | 14 |
| start ends; the replay takes over and repeats the start's last 32 cycles | 26 |
| raw window, Q at 8: iq_raw_deg, raw spacings, duties, swing, supply | 40..45 |
| plain search decisions (Q 8, then each lower bit); pe read and the next code set 1 ns after each | 45, 55, 65, 75 |
| inv high and Q at 8 | 76 |
| chopped search decisions | 95, 105, 115, 125 |
| final code, inv low | 126 |
| final window: iq_err_deg, final spacings, split after trim | 128..133 |

Figures: iq_raw_deg and the signed raw spacings, duties, swing and supply in the raw window;
tap_g1g3_deg and f_ghz, g1 -> g3 and the frequency of the start's window at 3 ps (`--full`: at
the buffers' inputs in the raw window); iq_err_deg (worse of the rising and falling spacing
errors) in the final window; trim_end_codes; codes; duty split before and after trim; the
comparator's slope (plate voltage against the spacing of the 5 ns before each plain decision); the
least Vds - Vdsat of bias_gen's quad outputs, the buffers' tails, pairs and loop devices, the
comparator's pairs and tails, and the comparator pairs' least Vds, at the operating point
(oscillator off); band and vctl; pe_unresolved; handover_mv; cpu_min, the minutes of one core of
all the sample's ngspice runs (user and system time of the child processes), as start_cpu_min
plus replay_cpu_min; tran_points, tran_iterations and tran_cpu_s over both decks. Windows are 5
ns, one reference period, resampled to 0.5 ps by a quadratic through each three neighbouring
points before the edge measurement, which interpolates crossings linearly (on 7.5 ps points it
read the taps 0.15 degree wide at fast: docs/failures.md). A simulation error fails the sample; a
trim failure is a figure.

What the replay carries: the full deck and the replay with Q held at code 8 (seed 1 at each
corner; full deck at 3 ps to 60 ns, replay taken over at 26 ns at 7.5 ps to 100 ns). Largest
difference of the replay from the full deck over the 5 ns windows from 30 to 60 ns, and the
replay's raw window (40..45 ns) against the mean of its windows from 55 to 100 ns (design review
E19). Runs: build/exp/fh_CORNER1 (full deck) and h26_CORNER1 (replay).

| corner | replay against full deck, rising / falling spacing (degree) | duty I / Q (%) | replay's raw window against its 55..100 ns mean, rising / falling (degree) | duty I / Q (%) | the same for 30..35 ns, rising / falling (degree) |
|---|---|---|---|---|---|
| typ | 0.030 / 0.042 | 0.0099 / 0.0062 | +0.017 / -0.007 | +0.0017 / -0.0062 | -0.151 / +0.159 |
| slow | 0.041 / 0.062 | 0.0071 / 0.0103 | -0.045 / +0.055 | -0.0138 / +0.0144 | -0.164 / +0.169 |
| fast | 0.017 / 0.007 | 0.0058 / 0.0057 | +0.018 / -0.009 | +0.0065 / -0.0017 | -0.077 / +0.086 |

Step: on one start (fast seed 1, 22.5 ns; build/exp/e_fast1), the replay at 7.5 ps against 5 ps
gave the same codes, the spacings within 0.02 degree and the plates within 0.83 mV; 10 ps gave
0.054 degree and 2.0 mV.
The start stays at 3 ps: at 5 ps the oscillator moved g1 -> g3 by 0.30 degree and
iq_raw_deg by 0.19 (docs/failures.md).

## Sample cost

| item | start | replay | full (`--full`) |
|---|---|---|---|
| simulated, step | 0..26 ns, 3 ps | 26..133 ns, 7.5 ps | 0..133 ns, 3 ps |
| time points | 8,767..8,780 | 14,492..14,499 | 44,876..44,892 |
| Newton iterations a point | 3.23..3.46 | 3.14..3.39 | 3.20..3.34 |
| Newton iterations of the operating point | 355..2,917 | 4 (held by .ic) | 355..2,917 |
| minutes of one core, nine samples | 2.24..2.89 | 1.42..2.07 | 10.0..12.0 |

A sample of the cut takes 3.74..4.86 minutes of one core (the nine samples below, by hand; 39.6
for the nine, about 132 for thirty), with 3 of these runs and 2..3 other ngspice jobs on the
machine's 8 cores: over the budget's 3.5 a sample (100 for thirty, architecture "Benches and
figures") and the aim of 3.3. The previous cut took 5.1..7.7 with 7..8 jobs, and 6.52 (2.37 +
4.16) at typ seed 1 rerun here on the cell before the sized chop drive. The start ran 3.3..5.6 ms
of one core a Newton iteration over these runs and the replay 1.8..2.6, as the machine's load
moved, so a sample's minutes move by a third with it. The start is now 60% of a sample and cannot
end earlier (at fast the taps settle by
20 ns); the replay is the duty loops' settling to 40 ns and the searches' 88 ns
(docs/failures.md, "a sample costs 3.7..4.9 minutes, not 3.3").

What each change took off the replay, on one start (typ seed 1, the cell before the sized chop
drive, handover at 27.5 ns), in time points and minutes of one core:

| replay | time points | minutes |
|---|---|---|
| two periods a trial from t = 0, 5 ps (the previous cut) | 41,737 | 4.16 |
| two periods a trial, taken over at the start's end, 5 ps | 36,204 | 3.46 |
| one period a trial, taken over, 5 ps | 21,315 | 1.64 |
| one period a trial, taken over, 7.5 ps (this bench) | 14,291 | 1.19 |

## Cut deck against full deck

Three samples a corner (seeds 1..3), each run twice by hand: `benches/quad.py --hand CORNER SEED
--dir build/exp/cut26_CORNERSEED` and the same with `--full` into build/exp/full1_CORNERSEED, both
one period a trial. Schematic; phase_cmp with the sized chop drive. Each cell reads full / cut; a
bold code differs. Minutes are of one core, the cut's as start + replay. The full decks' figures
are the bench's reading of their logs and data with the quadratic windows: five of the nine ran
before that change (their linear readings differ by under 0.005 degree in the spacings and 0.025
in tap_g1g3_deg).

| corner, seed | codes, full | codes, cut | iq_err_deg | iq_raw_deg | raw rise (deg) | raw fall (deg) | final rise (deg) | final fall (deg) | duty_min_pct | duty_max_pct | split (%) | minutes, full / cut (start + replay) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ 1 | 6/6/6 | 6/6/6 | 0.110 / 0.074 | 0.968 / 0.981 | 90.968 / 90.981 | 90.809 / 90.839 | 90.012 / 90.033 | 89.890 / 89.926 | 50.083 / 50.084 | 50.127 / 50.124 | 0.044 / 0.039 | 10.7 / 3.89 (2.24 + 1.65) |
| typ 2 | 8/6/7 | 8/6/7 | 0.185 / 0.213 | 0.604 / 0.615 | 90.604 / 90.615 | 90.444 / 90.482 | 90.185 / 90.213 | 90.061 / 90.058 | 50.135 / 50.145 | 50.180 / 50.183 | 0.044 / 0.038 | 11.8 / 4.72 (2.78 + 1.94) |
| typ 3 | 10/9/10 | 10/9/10 | 0.524 / 0.534 | 0.524 / 0.500 | 89.476 / 89.524 | 89.498 / 89.500 | 90.376 / 90.400 | 90.524 / 90.534 | 49.723 / 49.717 | 49.730 / 49.723 | 0.006 / 0.007 | 10.4 / 4.71 (2.64 + 2.07) |
| slow 1 | 5/2/4 | 5/2/4 | 0.234 / 0.183 | 1.861 / 1.904 | 91.592 / 91.617 | 91.861 / 91.904 | 89.766 / 89.817 | 89.950 / 89.987 | 50.095 / 50.091 | 50.170 / 50.171 | 0.075 / 0.080 | 10.8 / 3.74 (2.32 + 1.42) |
| slow 2 | 7/2/5 | **8**/2/5 | 0.305 / 0.256 | 1.473 / 1.527 | 91.473 / 91.527 | 91.120 / 91.158 | 90.147 / 90.194 | 89.695 / 89.744 | 50.106 / 50.112 | 50.204 / 50.218 | 0.098 / 0.105 | 12.0 / 4.39 (2.70 + 1.69) |
| slow 3 | 9/5/7 | 9/5/7 | 0.063 / 0.026 | 0.414 / 0.465 | 90.293 / 90.311 | 90.414 / 90.465 | 89.949 / 89.974 | 89.937 / 89.983 | 49.574 / 49.561 | 49.608 / 49.604 | 0.034 / 0.043 | 10.0 / 4.66 (2.71 + 1.95) |
| fast 1 | 9/9/9 | 9/9/9 | 0.497 / 0.517 | 0.352 / 0.354 | 90.035 / 90.043 | 89.648 / 89.646 | 90.497 / 90.517 | 90.166 / 90.149 | 50.037 / 50.039 | 50.144 / 50.150 | 0.107 / 0.111 | 11.7 / 3.96 (2.24 + 1.72) |
| fast 2 | 10/10/10 | 10/10/10 | 0.288 / 0.269 | 0.766 / 0.746 | 89.338 / 89.330 | 89.234 / 89.254 | 90.288 / 90.269 | 90.185 / 90.219 | 50.136 / 50.145 | 50.165 / 50.163 | 0.029 / 0.018 | 10.4 / 4.86 (2.89 + 1.97) |
| fast 3 | 12/12/12 | 12/12/12 | 0.349 / 0.342 | 1.638 / 1.656 | 88.538 / 88.574 | 88.362 / 88.344 | 90.349 / 90.342 | 90.191 / 90.195 | 49.770 / 49.760 | 49.819 / 49.824 | 0.049 / 0.064 | 10.0 / 4.69 (2.83 + 1.86) |

Largest difference over the nine: iq_err_deg 0.051 degree, iq_raw_deg 0.054, raw spacings 0.054
(rising) and 0.051 (falling), final spacings 0.051 and 0.049, duty min and max 0.013 and 0.014%,
split 0.015%. Eight of the nine end at the full deck's codes; slow 2 ends its plain search one code
apart (7 in the full deck, 8 in the cut) with the same chopped and final codes, and stays a miss:
its first decision, at code 8 before any code changed, read the plates at 6.83 mV in the full
deck and 6.60 in the cut, and the latch took the first as high and the second as low (at slow the
flip point lies several mV off zero: the offset after the plates). Over the nine the plates differ
by up to 3.5 mV at typ, 0.95 at slow and 13.5 at fast, the largest at the first chopped trial, far
from the
flip point (fast seed 3: 116 against 103 mV). No pe was unresolved at 1 ns.

## One period a trial against two

The same nine samples with `--two-periods` (build/exp/two26_CORNERSEED): every code set on clk's
rising edge and decided 1.5 periods later, on the same start. The raw figures are the same run to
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

## Ten samples a corner, the one-transient bench

These figures are from the bench before the cut: one 96 ns transient with the oscillator first in
the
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
| trial timing | the bench decides a trial in the first comparator period after its code when pe is resolved 1 ns after the decision (every trial in the runs here); the logic holds each trial 32 periods. Against two periods a trial on the same nine starts: 2 of 18 searches end one code apart with the same final codes, final spacings within 0.037 degree; the first decision after a change reads 1.6..2.6 mV past the settled plates at typ, the second within 0.3 mV, which is 0.2..0.4 degree at slow's slope near the flip point ("One period a trial against two") |
| comparator headroom (C10) | at the operating point preamplifier 1's pair is the comparator's least at slow: -28..+51 mV of Vds - Vdsat and 147..237 mV of Vds over the ten samples (negative in samples 3, 4, 8), against the aim of 200 mV; at fast sample 4 preamplifier 1b's pair: -6 mV, 115 mV of Vds |
| trim reach (C15, C17) | untrimmed error -0.5..+1.9 degrees (Q late, edge mean) over the three corners in the product's band; the trim reaches 5.2 degrees below code 8 and 3.5..3.9 above |
| duty split (C11, C16) | 0.43..1.00% before trim at slow against 0.5% (sample 5: 1.00); each buffer has its own loop, not a shared or chopped sense path; the planted 1% duty fault is not built |
| buffer tail at slow (C8) | 23..32 mV of Vds - Vdsat against 50; bias_gen's outputs keep 300 mV |
| buffer supply | 3.4..3.6 mA at slow, 3.8..4.0 at typ, 4.4..4.6 at fast, against the budget's 3.5 |
| tracking trim in lock (C18) | pending: the DAC is in the cell (dac4..0), its range is from one hand run at typ on the fourth cut, and no bench runs the loop in lock with tracking |
| sample cost | 3.74..4.86 minutes of one core a sample (nine samples of this bench, 3 of these runs and 2..3 other ngspice jobs on 8 cores) against 3.5 (aim 3.3), from 5.1..7.7: the start, 26 ns of the whole deck at 3 ps, is 60% and cannot end earlier at fast; the replay is 107 ns at 7.5 ps ("Sample cost"; docs/failures.md, "a sample costs 3.7..4.9 minutes, not 3.3") |

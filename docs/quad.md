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
changes more than about 1 ns after a falling edge is read one period late. The quad bench changes
the code 1 ns after each decision; a logic that updates trim on clk's rising edge takes two periods
a decision.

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
  the end; the bench decides in the first period after each code change (one period a trial).

## Quad bench

One transient a sample. The oscillator starts from osc_en at its corner's preset (band 4 / 3 / 5,
vctl 0.585 / 0.554 / 0.620 V at typ / slow / fast), and vctl is corrected once, on the 12..14 ns
window, for 6.4 GHz plus the start's remaining drift (0.5%). Both buffers run on bias_gen, the
comparator on the product's 100 MHz clock, decisions every 10 ns from 19 ns, the code changed 1 ns
after each. Figures: iq_raw_deg, the signed raw spacings and the duties with both codes at 8 in
the 4 ns before the first decision; tap_g1g3_deg, the oscillator's g1 -> g3 spacing in that
window; iq_err_deg (worse of rising and falling spacing error) in a 4 ns window of the final code;
trim_end_codes; codes; duty split; the comparator's slope (plate voltage against the measured
spacing over the last plain search); the least Vds - Vdsat of bias_gen's quad outputs, the buffers'
tails, pairs and loop devices, and the comparator's pairs and tails, and the comparator pairs'
least Vds, all at the operating point; frequency, band and vctl; each buffer's supply and swing.
Also printed: ngspice's time points, Newton iterations and transient CPU seconds
(`tran_points`, `tran_iterations`, `tran_cpu_s`). A simulation error still fails the sample; a
trim failure is a figure.

## Sample cost

Every sample is one transient of 96 ns: 19 ns of start, eight decisions of 10 ns, 7 ns of final
code. Where the time goes (ngspice `rusage all` in the runs below; the 8 ns probes by hand):

| item | figure |
|---|---|
| time points for 96 ns | about 32,420 at every corner, all at the 3 ps step limit (50 a cycle); 20..25 rejected |
| Newton iterations a point | 3.2 (typ, slow), 3.3 (fast) |
| device evaluation (matrix load) | 82% of the transient's CPU time; factor 10%, solve 3%, truncation 3% |
| devices | 313 PSP MOSFETs, 142 rppd/rhigh (r3_cmc), 149 cap_cmim; 2,293 equations |
| oscillator and its d4 loads, share of the load time | 55% (8 ns probe with and without buffers and comparator, typ seed 1) |
| operating point, control-language stops (10), measurements | a few seconds together |
| transient CPU a sample (minutes of one core, loaded machine) | 5.6..9.9, every corner |

So a sample's cost is its length in 3 ps steps times the device count: the comparator's eight
decisions at the product's 100 MHz take 80 of the 96 ns, and the start cannot begin them before
the oscillator's amplitude loop has settled (the taps' amplitude falls from 2.6 to 0.97 V
peak to peak differential over the first 18 ns, and its frequency settles by then). This cut
drops the I-code retry (the product holds I at 8): no sample runs the earlier 176 ns. The figure
of about 2 minutes a sample is not reached, nor can it be with the whole quad path on transistors
at 50 steps a cycle: 80 ns of decisions alone cost 4.7..8.3 minutes of one core on this machine
(5..8 other ngspice jobs on its 8 cores). A 200 MHz comparator clock (5 ns a decision) was tried
earlier: the slope fell to 0.07 mV a degree at slow (docs/failures.md), so the bench
keeps the product's clock.

Tried and not kept: the taps replayed into the buffers and comparator alone (a Fourier fit of
g1 and g3 over 15..19 ns of the full run, seven harmonics, at exactly 6.4 GHz). Its 91 ns took
3.0..4.4 minutes of transient CPU against 10, but it is not the same measurement: at typ seed 1
it ended at the same final code with the duties 0.35% higher and the rising and falling spacings
0.6 and 0.2 degree off the full run; at slow seed 2 (each trial held two periods) its latch
flipped near +8 mV on the plates against about +1 mV in the full run and the search ended at codes
10 / 3 against 2 / 1 (docs/failures.md).

Runs of this cut, with a kit xor2 and inv as the chop drive (schematic, fixed-seed mismatch, the
bench as committed with this table):
`signoff sim signoff/fortiq.toml quad --corner C --samples N` into build/signoff/quad_typ3 (typ,
samples 1..3), quad_slow10 (slow, 1..10) and quad_fast10 (fast, 1..10); typ samples 4..10 by
hand runs of the same bench under signoff's header for each seed (build/signoff/quad_typ_hand:
`benches/quad.py` with the SIGNOFF_* variables set), as `signoff sim` always starts at sample 1;
typ seed 1 by hand gave the figures of signoff's typ sample 1 to the last digit. The machine ran
5..8 ngspice jobs of other sessions beside these on its 8 cores; for about 15 minutes five of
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
| sample cost | 96 ns of transient a sample (no retry), 5.6..9.9 minutes of transient CPU on a loaded machine against the aim of about 2; 80 of the 96 ns are the eight decisions at 100 MHz. Not reachable without a shorter simulated path (see Sample cost) |

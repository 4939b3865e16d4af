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
  is steered between them by m = inv XOR clk, so the product changes sign between clk's halves
  with only DC current switched. Averagers (1 ns), preamplifiers 1 and 1b, 40 fF series plates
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

@@BENCH@@

Runs of this cut (schematic, fixed-seed mismatch, the bench as committed with this table):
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


## Open

| item | state |
|---|---|
| iq_spacing and trim_end_codes at slow (C17) | missed: 3 of 10 slow samples over 2 degrees (2.43, 2.18, 2.23), 2 with end codes (samples 6, 8). Cause: the straight and crossed lower pairs' offset difference reaches the plates with the signal's sign and flips with inv, so the mean code keeps it (1.5..3 degrees at slow). Next: a chop that inverts the signal without moving the tail between devices (I and Q exchanged between the two Gilbert cells), then slow rerun |
| trial timing | the bench decides in the first comparator period after a code change; the logic holds each trial 32 periods. Slow sample 8 with two periods a trial: the second period within 0.2..1.3 mV of the first, but -24.9 against -7.9 mV at the first chopped trial, just after inv changed. A bench that holds that one trial two periods costs 10 ns more; holding every trial two periods costs 80 ns |
| comparator headroom (C10) | at the operating point preamplifier 1's pair is the comparator's least at slow: -28..+51 mV of Vds - Vdsat and 147..237 mV of Vds over the ten samples (negative in samples 3, 4, 8), against the aim of 200 mV; at fast sample 4 preamplifier 1b's pair: -6 mV, 115 mV of Vds |
| trim reach (C15, C17) | untrimmed error -0.5..+1.9 degrees (Q late, edge mean) over the three corners in the product's band; the trim reaches 5.2 degrees below code 8 and 3.5..3.9 above |
| duty split (C11, C16) | 0.43..1.00% before trim at slow against 0.5% (sample 5: 1.00); each buffer has its own loop, not a shared or chopped sense path; the planted 1% duty fault is not built |
| buffer tail at slow (C8) | 23..32 mV of Vds - Vdsat against 50; bias_gen's outputs keep 300 mV |
| buffer supply | 3.4..3.6 mA at slow, 3.8..4.0 at typ, 4.4..4.6 at fast, against the budget's 3.5 |
| tracking trim in lock (C18) | pending: the DAC is in the cell (dac4..0), its range is from one hand run at typ on the fourth cut, and no bench runs the loop in lock with tracking |
| sample cost | 96 ns of transient a sample (no retry), 5.6..9.9 minutes of transient CPU on a loaded machine against the aim of about 2; 80 of the 96 ns are the eight decisions at 100 MHz. Not reachable without a shorter simulated path (see Sample cost) |

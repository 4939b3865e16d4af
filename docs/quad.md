# Quadrature path: datasheet (schematic, fourth cut)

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
- phase_cmp: a symmetric Gilbert XOR fed straight from the buffers (I on cell A's lower pairs and
  cell B's upper quad, Q the reverse), each cell with a straight and a crossed lower pair. The tail
  is steered between them by m = inv XOR clk, so the product changes sign between clk's halves
  with only DC current switched. Averagers (2.2 ns), preamplifier 1, 40 fF series plates reset to
  vcm (0.6 vdd) while clk is low, preamplifier 2, a StrongARM latch on clk's falling edge, a NOR
  latch. The plates carry the float half minus the reset half: twice the signal, no offset of the
  XOR, the averagers or preamplifier 1 (correlated double sampling). The offset DAC steers up to
  31 units of about 0.4 uA onto preamplifier 2's output against a fixed 15.5.
- Search (the bench, as the logic should): plain SAR on the Q code (I at 8, Q at 8 first); if it
  ends on code 0 or 15, I moves to 15 or 0 and the plain search runs again; then the chopped SAR
  (inv high, pe inverted); the final code is the mean. A search that ends on 0 or 15 after that is
  a trim failure: the sample fails and nothing is averaged (design review C17).

## Quad bench

One transient a sample: the oscillator from osc_en, band and vctl moved in the run to 6.4 GHz
(five corrections between 9 and 22 ns), both buffers on bias_gen, the comparator at 100 MHz,
decisions every 10 ns from 26 ns. Figures: iq_raw_deg and the duties with both codes at 8 before
the first decision; iq_err_deg (worse of rising and falling spacing error) after the final code;
codes; duty split; the comparator's slope (plate voltage against the measured spacing over the
plain search); the least Vds - Vdsat of bias_gen's quad outputs, the buffers' tails, pairs and
loop devices, and the comparator's pairs and tails, and the comparator pairs' least Vds, all at the
operating point; frequency, band and vctl; each buffer's supply and swing.

Signoff runs of this cut (`signoff sim signoff/fortiq.toml quad --corner C --samples N -j 2`,
fixed-seed mismatch, schematic; runs build/signoff/final2_typ (after the Kvco fix), final_slow,
final_fast):

| figure | typ, 10 samples | slow, 4 samples | fast, 4 samples |
|---|---|---|---|
| iq_err_deg after trim, worse edge (limit 2) | 0.32..1.42, 10 of 10 met (8 within 1) | 2.49 (sample 2); samples 1, 3, 4 trim failures | 0.44..0.69 (samples 1..3); sample 4 a trim failure |
| iq_raw_deg, I and Q at code 8 | 0.76..3.23 | 4.57..5.51, Q late | 3.09..4.36, Q early |
| codes I / plain / chopped / final | 8 / 4..7 / 2..8 / 4..7 | 8 / 1 / 3 / 2 (s2); 15 / 0 / 0..8 (s1, s3, s4) | 0 / 8..11 / 9..15 / 9..11; 8 / 14 / 13 / 14 (s3) |
| duty before trim, I and Q (limit 48..52%) | 49.74..50.25 | 49.46..50.16 | 49.84..50.06 |
| duty split, I - Q (aim 0.5%) | 0.00..0.51 (sample 9 over) | 0.01..0.70 (sample 3 over) | 0.08..0.22 |
| comparator slope at the plates (mV a degree, aim 1.5 at slow) | 5.9..8.9 | 0.78..2.27 | 9.5..11.6 |
| least Vds - Vdsat, bias_gen's ib_qi/ib_qq/ib_cmp outputs (mV) | 454..478 | 299..311 | 604..617 |
| least Vds - Vdsat, buffers' tails, pairs, loop devices (mV) | 176..235 | 16..46 (driver tail) | 292..298 |
| least Vds - Vdsat, comparator pairs and tails (mV) | -5..47 | -125..-116 (XOR tails) | 10..56 |
| least Vds, comparator pairs (mV, aim 200) | 201..255 | 138..155 | 171..215 |
| frequency in the raw window (GHz) | 6.397..6.399 | 6.322 (s1); 6.396..6.398 | 6.358..6.493 |
| swing I / Q (mV pk-pk differential) | 314..363 / 306..329 | 189..210 / 182..192 | 384..416 / 352..429 |
| supply a buffer (mA, budget 3.5) | 4.0..4.4 | 3.6..3.8 | 4.5..4.8 |
| one core a sample (min) | 4.5 | 6.2 | 5.2 |

Operating-point headroom is at DC with the oscillator off. The slope is the fit of the plate
voltage before each plain decision against the spacing measured in the 4 ns before it.
A trim failure fails the sample (the bench exits 1 after printing its figures). Every sample's
operating point converged by dynamic gmin stepping, with no singular-matrix warning in any of the 18
samples (C12: the plates are held at vcm while clk is low, as it is at the operating point).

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
| iq_spacing at slow (C10, C17) | missed: with I moved to 15 the plates still read "Q late" at Q code 0 where the edges read 87.1..88.6 degrees; the plates' zero sits 2..4 degrees from the edges' 90 at slow and moves with I's load. The XOR reads the fundamentals' phase, the row the crossings; not isolated further |
| iq_spacing at fast, sample 4 | missed: chopped search on code 15 after I moved to 0 (plain 11) |
| trim reach (C15) | the oscillator's g1 -> g3 spread over corners (Q late 4.6..5.5 degrees at slow, early 3.1..4.4 at fast, with I at 8 and its lag) exceeds the 8.7..9.3 degrees that sixteen codes of at most 0.8 degree reach; the I code as a coarse retry is in the bench and must be in the logic |
| duty split (C11, C16) | 0.70% at slow sample 3 and 0.51% at typ sample 9 against 0.5%; each buffer has its own loop, not a shared or chopped sense path; the planted 1% duty fault is not built |
| comparator headroom (C10) | pairs at 138..155 mV of Vds at slow (aim 200); the XOR tails in triode at slow (-116..-125 mV) |
| buffer supply | 4.0..4.4 mA at typ against the budget's 3.5 (duty loop 0.1 mA, the tap stage the rest) |
| buffer tail at slow (C8) | 16..46 mV of Vds - Vdsat against 50; bias_gen's outputs keep 299 mV |
| frequency search | fast sample 3 ran at 6.493 GHz (and typ sample 5 of the first typ run at 6.838): a negative secant Kvco was taken; only a positive one is now taken (typ rerun: 6.397..6.399 GHz; slow and fast not rerun) |
| tracking trim in lock (C18) | pending: the DAC is in the cell (dac4..0), its range is from one hand run at typ only, and no bench runs the loop in lock with tracking |
| sample cost | 4.5 (typ), 5.2 (fast), 6.2 (slow) minutes of one core a sample against 2; 30 samples about 160 minutes |
| samples | 10 at typ, 4 at slow and fast, not the row's 10 |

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
  is steered between them by m = inv XOR clk, so the product changes sign between clk's halves
  with only DC current switched. Averagers (1 ns), preamplifiers 1 and 1b, 40 fF series plates
  reset to vcm (0.6 vdd) while clk is low, preamplifier 2, a StrongARM latch on clk's falling
  edge, a NOR latch. The plates carry the float half minus the reset half: twice the signal, no
  offset of the XOR, the averagers or preamplifiers 1 and 1b (correlated double sampling); what
  remains is preamplifier 2's and the latch's offset, which preamplifier 1b divides by its gain
  in degrees. The offset DAC steers up to
  31 units of about 0.4 uA onto preamplifier 2's output against a fixed 15.5.
- Search (the bench, as the logic should): plain SAR on the Q code (I at 8, Q at 8 first), then
  the chopped SAR (inv high, pe inverted); the final code is the mean. If either search ends on
  code 0 or 15, I moves once to 15 (the search wanted Q earlier) or 0 and both searches run again.
  A search that ends on 0 or 15 after that is a trim failure (design review C17): nothing is
  averaged, both codes go back to 8 as the logic holds them, and the bench prints
  `trim_end_codes` (the searches on an end code, row `trim_end_codes`, max 0) with every other
  figure. The logic (`fortiq_ctrl`) has no I code and does not retry.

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
A simulation error still fails the sample; a trim failure is a figure.

A sample costs 96 ns of transient with no retry and 176 ns with one. A 200 MHz comparator clock
(5 ns a decision) was tried: typ and fast trimmed, but the slope fell to 0.07 mV a degree at slow
(docs/failures.md), so the bench keeps the product's clock.

Runs of this cut (`signoff sim signoff/fortiq.toml quad --corner C --samples N`, fixed-seed
mismatch, schematic): build/signoff/quad_slowtry (slow, samples 1..2), quad_typ, quad_fast
(samples 1..3). The machine ran 5..7 other ngspice jobs meanwhile, so the minutes are high.

| figure | typ, 3 samples | slow, 2 samples | fast, 3 samples |
|---|---|---|---|
| iq_err_deg after trim, worse edge (limit 2) | TYP_ERR | 1.71..2.25 at the held code 8 (both samples trim failures) | FAST_ERR |
| trim_end_codes (max 0) | TYP_END | 1, 1 | FAST_END |
| iq_raw_deg, I and Q at code 8 | TYP_RAW | 2.01..2.36 | FAST_RAW |
| raw spacing, rising / falling edges (degrees) | TYP_RF | 90.33..90.78 / 92.01..92.36 | FAST_RF |
| tap_g1g3_deg, oscillator g1 -> g3 | TYP_TAP | 94.58..95.38 | FAST_TAP |
| codes I / plain / chopped / final | TYP_CODES | s1: 8 / 13 / 0, retry 15 / 15 / 3; s2: 8 / 0, retry 15 / 3 / 15 | FAST_CODES |
| duty before trim, I and Q (limit 48..52%) | TYP_DUTY | 49.40..50.04 | FAST_DUTY |
| duty split, I - Q (aim 0.5%) | TYP_SPLIT | 0.44..0.47 | FAST_SPLIT |
| comparator slope at the plates (mV a degree, aim 1.5 at slow) | TYP_SLOPE | 1.99..2.24 | FAST_SLOPE |
| comparator offset at the plates (mV, where the plain decision flips) | TYP_OFF | +6.0, -5.6 | FAST_OFF |
| least Vds - Vdsat, bias_gen's ib_qi/ib_qq/ib_cmp outputs (mV) | TYP_HRB | 300..305 | FAST_HRB |
| least Vds - Vdsat, buffers' tails, pairs, loop devices (mV) | TYP_HRBUF | 23..25 (driver tail) | FAST_HRBUF |
| least Vds - Vdsat, comparator pairs and tails (mV) | TYP_HRC | 32..37 | FAST_HRC |
| least Vds, comparator pairs (mV, aim 200) | TYP_VDS | 202..214 | FAST_VDS |
| frequency in the raw window (GHz); band, vctl (V) | TYP_F | 6.417; 3, 0.544..0.555 | FAST_F |
| swing I / Q (mV pk-pk differential) | TYP_SW | 207..214 / 192..199 | FAST_SW |
| supply a buffer (mA, budget 3.5) | TYP_I | 3.45..3.61 | FAST_I |
| wall minutes a sample (one core, loaded machine) | TYP_MIN | 13.9 (16 decisions), 10.5 (12) | FAST_MIN |

Operating-point headroom is at DC with the oscillator off. The slope is the fit of the plate
voltage before each plain decision against the spacing measured in the 4 ns before it; the offset
is the plate voltage at which the latch's decision flips. Every sample's operating point converged
by dynamic gmin stepping (C12: the plates are held at vcm while clk is low).

At slow the untrimmed error is now about +1.2 degrees (Q late, mean of the edges) as at typ and
fast, though the taps read 94.6..95.4 degrees: the first cut's 4.0..5.4 degrees at slow ran the
oscillator in band 4 at vctl 0.70 V, where the start-at-band-4 search left it, not in the
product's band 3. What fails at slow is the comparator's offset after the plates, +6.0 and -5.6 mV
in the two samples, 3 degrees at 2 mV a degree: the plain and chopped flip points lie about 6
degrees apart, more than the 3.5 degrees the trim reaches above code 8, and the I step (about 4
degrees) moves the other search onto its end.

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
| iq_spacing and trim_end_codes at slow (C17) | missed in both slow samples: the comparator's offset after the plates (+6.0, -5.6 mV, 3 degrees at slow's 2 mV a degree) puts one of the two searches on an end code, before and after the I retry. Next: more gain ahead of the plates (preamplifier 1, whose offset the CDS removes) or a larger preamplifier 2 pair behind larger plates, so the offset falls to about 1 degree |
| trim reach (C15, C17) | untrimmed error +1.0..1.2 degrees (Q late, edge mean) at each corner in the product's band; the trim reaches 5.2 degrees below code 8 and 3.5..3.9 above, which leaves about 2.5 degrees for the offset on the short side. The I retry is in the bench only: the logic holds I at 8 |
| duty split (C11, C16) | 0.44..0.47% at slow against 0.5%; each buffer has its own loop, not a shared or chopped sense path; the planted 1% duty fault is not built |
| buffer tail at slow (C8) | 23..25 mV of Vds - Vdsat against 50; bias_gen's outputs keep 300 mV |
| buffer supply | 3.5..3.6 mA at slow, more at typ and fast, against the budget's 3.5 |
| tracking trim in lock (C18) | pending: the DAC is in the cell (dac4..0), its range is from one hand run at typ on the fourth cut, and no bench runs the loop in lock with tracking |
| sample cost | 96 ns of transient a sample without a retry, 136..176 ns with one; 10.5..13.9 wall minutes a slow sample on a loaded machine. The first cut's 144 ns took 4.8..8.0 minutes in CI. Not 2 minutes |
| samples | 3 at typ and fast, 2 at slow, not the rows' 10 |

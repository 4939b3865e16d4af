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
| lag | in | CMOS, tied | vdd in the I buffer, vss in the Q buffer: adds about 5.5 degrees of delay to I |
| trim3..0 | in | CMOS | skew trim, binary; a higher code, a later output |
| outp, outn | out | CML, 0.19..0.39 V pk-pk differential | into 100 fF a side and phase_cmp |

phase_cmp: `ip in qp qn inv clk ib dac0 dac1 dac2 dac3 dac4 pe vdd vss`

| port | dir | level | function |
|---|---|---|---|
| ip, in, qp, qn | in | CML | the I and Q buffers' outputs |
| inv | in | CMOS | chopped search: inverts the sign of the comparison; the logic inverts pe |
| clk | in | CMOS, 100 MHz | plates reset while low; the latch decides on the falling edge |
| ib | in | 50 uA into a diode | bias from bias_gen (ib_cmp) |
| dac4..0 | in | CMOS | offset DAC for the tracking trim; 16 is mid-scale |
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

RESULTS

## Open

OPEN

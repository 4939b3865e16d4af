# Quadrature path: datasheet (schematic, third cut)

Cells: `circuits/quad_buf.sp` (22 MOS, 7 rppd, 10 cap_cmim, 4 wire loads) and
`circuits/phase_cmp.sp` (42 MOS, 15 rppd, 9 cap_cmim, 6 wire loads, 12 kit cells). Benches:
`benches/quad.py` (signoff bench `quad`: the oscillator, loaded on d4 as in the loop, both buffers
into 100 fF a side and the comparator; plain, then chopped trim search, then the mean code; I
buffer held at code 13; first decision at 30 ns) and `benches/quad_trim.sp` (one buffer alone from
a 25 ohm tap source, every code; `benches/corner.sh CORNER DIR` makes its corner). All figures
below are schematic, ngspice, ideal 50 uA bias currents (not bias_gen), 100 MHz comparator clock
through 100 ohm with 50 ps edges.

## How it works

- quad_buf: common-source tap stage (the devices that the oscillator's dummy tap loads copy),
  AC coupled into a CML driver (2.5 mA tail, 200 ohm loads, l = 0.26u pair for duty). The 4-bit
  binary trim switches cap_cmim onto both driver outputs, where the pole (200 ohm into about
  130 fF) sits near 6.4 GHz: a higher code, a later output.
- quad_buf's trim switch nodes are pulled to vdd by a minimum PMOS while their bit is low: no
  floating node (fast sample 2 of the last round was rejected for a singular operating point).
- phase_cmp: a mux of eight matched PMOS switches driven by m = inv XNOR clk. In clk's high half
  (phase A) the mux is in inv's state: inv low puts I on the XOR's lower port and Q on its upper
  port, inv high puts Q on the lower port and I, inverted, on the upper (XOR becomes XNOR, design
  review R10). In clk's low half (phase B) the mux takes the other state, so the XOR's averaged
  output changes sign while its offset does not. A symmetric XOR (two Gilbert cells with their
  ports exchanged, 0.25 mA each, 1.6 kohm loads; upper quads DC coupled to the port lines),
  rppd/cap_cmim averagers (about 2 ns), preamplifier 1 (gain about 5), 40 fF series caps whose far
  plates are held at vcm (0.8 V) in phase A and float in phase B (correlated double sampling: they
  carry phase B minus phase A, twice the signal and none of the XOR's or preamplifier 1's offset),
  preamplifier 2 (isolates the plates from the latch's kickback), a StrongARM latch deciding on
  clk's rising edge, a NOR latch, pe. pe is high when I-to-Q spacing is above 90 degrees with
  `inv` low. The search-level chop (inv, mean code) is kept and cancels what the CDS leaves
  (preamplifier 2 and latch offsets, the trim's quantisation apart).

## Figures

Quad bench through `signoff sim signoff/fortiq.toml quad --corner C --samples 2 -j 1`, run on a
clone of commit 067d305 (oscillator as committed there) with this round's cells.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| oscillator frequency, band 3, vctl 0.6 V (GHz) | 6.447..6.459 | 6.282..6.285 | 6.610..6.629 | quad, 2 samples |
| I/Q error before trim, Q at code 8, I at 13 (deg) | 1.56..2.07 | 4.60..5.25 | 0.61..1.93 | quad |
| codes plain / chopped / final, sample 1; sample 2 | 5 / 6 / 6; 6 / 4 / 5 | 0 / 15 / 8; 15 / 0 / 8 (both railed: pe never changed) | 9 / 10 / 10; 10 / 8 / 9 | quad |
| I/Q error after trim, worse of rise and fall (deg) | 0.44 (s1), 2.03 (s2) | 4.71..5.28 | 1.17 (s1), 1.33 (s2) | quad |
| rising / falling spacing after trim (deg) | 90.42 / 90.43 (s1), 90.43 / 87.98 (s2) | 94.71..95.28 / 92.24..94.18 | 90.50..91.19 / 88.67..91.17 | quad |
| duty, I and Q before trim (%) | 50.22..50.86 | 50.47..51.53 | 50.07..50.70 | quad |
| buffer supply, each (mA) | 3.62..3.76 | 3.08..3.19 | 4.20..4.42 | quad |
| run time a sample (min) | 4.5 | 5.0 | 6.3 | quad, -j 1 |
| trim range, code 0 to 15 (ps / deg at 6.4 GHz) | 5.32 / 12.3 | not run | not run | quad_trim, nominal |
| trim step, code 0-1 / 8-9 / 14-15 (deg) | 1.10 / 0.79 / 0.63 | not run | not run | quad_trim |
| buffer output at code 0 / 8 / 15 (V pk-pk differential) | 0.34 / 0.29 / 0.25 | not run | not run | quad_trim |

Rows judged by the quad bench: I/Q spacing 90 +/-2 degrees after trim at every corner under
mismatch: met at typ sample 1 and both fast samples, missed at typ sample 2 by 0.03 degree (the buffers' duty split, not
the comparator: both searches stayed inside the trim and two codes apart), missed at slow (the
comparator's signal is below preamplifier 2's offset there, see Open). Duty 50 +/-2%: met wherever
run.

phase_cmp alone (hand runs, /tmp/run/quad3/x, CML sources 0.1 V a side through 200 ohm into
100 fF, typical): 2.7 mV a degree at the CDS plates (la - lb); at 90 degrees, settled, nominal
-0.2 mV; seed 3 -2 mV (0.7 degree), seed 2 +1.8 mV; before the CDS the averaged XOR offsets of
the same seeds were 9 and 12 mV against 0.75 mV a degree. Supply 0.47..0.55 mA at typical. At slow
(seed 2, 0.065 V a side) the plates moved only about 0.4 mV a degree.

## Open

- Slow: both searches railed at opposite ends with pe fixed (high in sample 1, low in sample 2)
  whatever the code and inv. At slow the buffers swing 0.19 V pk-pk at code 8 and the XOR works in
  its linear region at 125 C, so the signal at the CDS plates is about 0.4 mV a degree, under the
  offset of preamplifier 2 (8u x 0.26u, a few mV) which the CDS does not remove. Next: put
  preamplifier 2 inside the CDS too (plates after it, with a third small stage before the latch),
  or raise the gain before the plates (preamplifier 1's load), then rerun slow.
- Typ sample 2 missed by 0.03 degree on the split between rising and falling spacing (the I and Q
  duties differ by 0.6%); the comparator sees only their mean. The buffer driver's duty (its
  pair's offset) is the lever.
- The trim's steps still shrink (1.10 to 0.63 degree over the codes): the output pole's phase
  against C is an arctangent; not changed this round. With the plain and chopped codes now two
  codes apart at typ the mean code's error from it is small.
- The I buffer's code (13) is the bench's; the analog top and the logic hold I at code 8. With
  the CDS the offsets no longer push the searches apart, but the oscillator's g1 -> g3 taps still
  read 1.5..2 degrees over 90 at typical and 5 at slow before trim, which at I code 8 puts the Q
  optimum near code 3 (last round's nominal): a change of the top's I code to 13 is asked for.
- The comparator draws about 0.55 mA (budget 1.0).
- Fast samples 1 and 2 both ran without the singular-matrix warning (trim nodes pulled up).
- A sample takes 4.5 (typ), 5.0 (slow) and 6.3 (fast) minutes of one core, over the 4 minute aim:
  the first decision moved from 20 to 30 ns and the comparator has 42 MOS.
- Not run: more than two samples a corner, the nominal at slow and fast, trim curves at slow and
  fast with the PMOS pull-ups, noise.

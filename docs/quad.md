# Quadrature path: datasheet (schematic, second cut)

Cells: `circuits/quad_buf.sp` (14 MOS, 7 rppd, 10 cap_cmim, 4 wire loads; one on g1 for I, one
on g3 for Q) and `circuits/phase_cmp.sp` (38 MOS, 16 rppd, 13 cap_cmim, 6 wire loads, 9 kit
cells). Benches: `benches/quad.py` (signoff bench `quad`: the oscillator, loaded on d4 as in
the loop, both buffers into 100 fF a side and the comparator; plain, then chopped trim search,
then the mean code; I buffer held at code 13) and `benches/quad_trim.sp` (one buffer alone from
a 25 ohm tap source, every code; `benches/corner.sh CORNER DIR` makes its corner). All figures
below are schematic, ngspice, ideal 50 uA bias currents (not bias_gen), 100 MHz comparator
clock through 100 ohm with 50 ps edges.

## How it works

- quad_buf: common-source tap stage (the devices that the oscillator's dummy tap loads copy),
  AC coupled into a CML driver (2.5 mA tail, 200 ohm loads, l = 0.26u pair for duty). The 4-bit
  binary trim switches cap_cmim onto both driver outputs, where the pole (200 ohm into about
  130 fF) sits near 6.4 GHz: a higher code, a later output.
- phase_cmp: a mux of eight matched PMOS switches; `inv` low puts I on the XOR's lower port and
  Q on its upper port, `inv` high puts Q on the lower port and I, inverted, on the upper port
  (XOR becomes XNOR and the ports exchange, Fortiq design review R10). A symmetric XOR (two
  Gilbert cells with their ports exchanged, 0.25 mA each, summed) removes a single cell's
  32-degree lower-port lag; rppd/cap_cmim averagers (1.9 ns); a resistive preamplifier (gain
  about 7, 0.6 V output common mode); a StrongARM latch; equal inverters; a NOR latch; pe.
  pe is high when I-to-Q spacing is above 90 degrees with `inv` low.

## Figures

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| oscillator frequency, band 3, vctl 0.6 V (GHz) | 6.443..6.455 | 6.283..6.286 | 6.613 | quad, 2 samples (fast: 1) |
| I/Q error before trim, Q at code 8, I at 13 (deg) | 1.12..1.57 | 4.63..5.59 | 2.13 | quad, 2 samples (fast: 1) |
| I/Q error after trim, worse of rise and fall (deg) | 1.26..2.10 | 4.77..5.65 | 1.70 | quad, 2 samples (fast: 1) |
| rising / falling spacing after trim (deg) | 89.93..91.48 / 91.26..92.10 | 92.65..93.02 / 94.77..95.65 | 91.25 / 91.70 | quad |
| codes plain / chopped / final | 10..14 / 3..4 / 7..9 | 15 / 0 / 8 (both railed) | 11, 12 / 12, 9 / 12, 11 | quad |
| duty, I and Q before trim (%) | 49.57..50.20 | 49.17..50.36 | 49.30..49.59 | quad |
| buffer supply, each (mA) | 3.61..3.73 | 3.10..3.21 | 4.19..4.28 | quad |
| run time a sample (min) | 3.7..4.1 | 3.1 | 3.7 | quad, -j 1 |
| nominal (no mismatch): error before / after trim (deg), codes | 3.61 / 0.06, 3 / 3 / 3 (I at 8) | not run | not run | quad --samples 0 |
| trim range, code 0 to 15 (ps / deg at 6.4 GHz) | 5.02 / 11.6 | 4.69 / 10.8 | 4.90 / 11.3 | quad_trim, nominal |
| trim about code 8 (deg) | -7.05 / +4.50 | -6.74 / +4.06 | -6.72 / +4.56 | quad_trim |
| trim step, code 0-1 / 8-9 / 14-15 (deg) | 1.02 / 0.72 / 0.57 | 1.00 / 0.66 / 0.50 | 0.96 / 0.72 / 0.58 | quad_trim |
| buffer output at code 0 / 8 / 15 (V pk-pk differential) | 0.34 / 0.29 / 0.25 | 0.24 / 0.19 / 0.16 | 0.43 / 0.37 / 0.33 | quad_trim |

Rows judged by the quad bench: I/Q spacing 90 +/-2 degrees after trim at every corner under
mismatch (met at typ sample 2 and fast sample 1, missed at typ sample 1 by 0.1 degree and at
slow), duty 50 +/-2% (met wherever run).

Comparator alone (comparator section, DC inputs through 20 kohm into 0.4 pF, nominal models):
decides +/-0.5 mV correctly at typ, slow and fast, input common mode 0.9 and 1.05 V. Whole
phase_cmp from CML sources (0.13 V a side through 200 ohm, 100 fF), typical, nominal: -1 uV at
90 degrees, 0.26 mV/degree, the sign flipped by `inv`; with 30 fF added on one port (a test
copy) the plain and chopped zero crossings fall at 105.6 and 74.4 degrees, mean 90.0.

## Open

- The XOR's slope, 0.26 mV/degree at typical, is small against the offsets of the XOR's upper
  quads and of the preamplifier under mismatch (a few mV, that is 5..30 degrees): the mean code
  cancels them only while both searches stay inside the trim, which they did at typ (I at code
  13) and fast but not at slow, where pe stayed low through both searches (sample 1: +7 mV at
  the averager, -3.4 mV after the preamplifier's offset). Next: chop the XOR and preamplifier
  inside the averaging window, or drive the XOR into full switching; see docs/failures.md.
- The trim's steps shrink from 1.0 to 0.55 degree over the codes, so the mean of two distant
  codes misses the mean of their phases by up to about 1 degree.
- Fast sample 2 finished its search (codes 12 / 9 / 11) but the bench rejected the run: ngspice
  warned of a singular matrix at node ib_qq in the operating point (gmin stepping then
  converged). Not isolated.
- Each buffer draws 3.6..3.7 mA at typical on the oscillator's taps (2.65 mA at a 0.7 V tap):
  the gate line's DC of about 0.85 vdd opens the tap stage wider.
- The I buffer's code (13) is the bench's; the analog top and the logic hold I at code 8 until
  that changes.
- The bench runs on whatever oscillator the tree holds. The figures above ran on the oscillator
  of commit "dvco: coarse bank switch nodes biased..." and the edits to it in progress at the time
  (15:40-16:06). A further typ run (--seed 2, 16:09) met an oscillator whose amplitude burst on
  and off about every 16 ns; its figures (raw 29..57 degrees, duty 37..46%) are void and not
  listed.
- Not run: the nominal at slow and fast, more than two samples a corner, the crossings, noise.

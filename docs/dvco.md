# DVCO datasheet (fourth round: design review C4, C5, C6, C13, C19)

Schematic figures from `signoff sim signoff/fortiq.toml osc --corner C` (benches/osc.py), one
corner at a time. The bench runs one transient: the start from osc_en at 0.3 ns with no initial
conditions (band 3, vctl 0.6 V, 20 ns), then the eight bands with vctl rising 0.3, 0.5, 0.7,
0.9 V in each (4 ns for the first point of a band, 2.2 ns for the others, frequency over the last
1 ns). Then the loop broken at the coupler in .ac at band 3, vctl 0.6 V and the start bias (no
swing, so the amplitude loop adds its whole share). Loads are the cells: ss_sampler and its dummy,
div2_cml on d4, quad_buf on g1 and g3 at trim code 8. Biases are bias_gen's measured currents for
the corner (49.4 / 58.1 / 45.0 uA) through PMOS copies, vref = vdd/2.

## Ports

The parent's ports are unchanged: `g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en
ib_osc vdd vss`. The cells keep their port lists; one net changed its meaning.

| cell | ports | notes |
|---|---|---|
| dvco_core | `ga1p ga1n g1p g1n .. ga4p ga4n g4p g4n da1p da1n d1p d1n .. da4p da4n d4p d4n vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss` | `ns` is now the start-up replica's PMOS diode: dvco_amp sinks its share of the steering current from it (it was the steering tail's gate) |
| dvco_lines | `g0p g0n ga1p .. g4n d0p d0n da1p .. d4n cg0p cg0n vdd vss` | taps at 0.15 of a section; vbg 0.79 vdd |
| dvco_amp | `d4p d4n ns ib_osc vdd vss` | `ns`: current out of dvco_core's replica |

## Design

| item | value |
|---|---|
| gain pairs | 80u / 0.13u, 1.1 mA a device at balance (typical) |
| stage tails | 96u / 0.13u, 16x a 6u tail diode; 2.25 mA a tail at balance |
| tuning tap | 0.15 of a section from its start (l_t = 0.85 of a section), both lines |
| steering | NMOS pair 80u / 0.26u at vctl and vref; split tails 14u / 0.5u; 7.5 kohm rppd between the sources; a floor of 15% of the branch current in each branch; PMOS diodes 16u / 0.13u, x3.5 mirrors into the tail diodes |
| start-up | ns = i0 (15 uA from ib_osc) + the amplitude amplifier's share of its 140 uA tail (in triode, about 100 uA); x2 into the replica of the split tails and floors. No gate is railed |
| amplitude loop | peak detector and replica at 15 uA, set point 6.5 kohm, error pair 64u / 0.26u; dominant pole 1.9 pF on ns |
| coarse bank | bit k: 2^k x (16 fF a side, 4u switch) on every tap of both lines, both sides equal; pulls 10 kohm; bit inverters 2u/4u, 4u/8u, 8u/16u |
| gate bias | vbg = 0.79 vdd (0.97 k / 3.64 k rppd) |
| padding | gate taps none; gate nodes 110 fF and drain nodes 130 fF through 25 ohm; drain taps 30 fF; line ends 40 fF |

## Results

Runs osc_typ_11, osc_slow_12, osc_fast_11 (build/signoff, this session), schematic.

| figure | typ (tt 1.20 V 27 C) | slow (ss 1.14 V 125 C) | fast (ff 1.26 V -40 C) |
|---|---|---|---|
| f_lo_ghz / f_hi_ghz (cover_low, cover_high) | 5.856 / 7.141 | 5.793 / 7.020 | 5.983 / 7.228 |
| overlap_frac (band_overlap) | 0.771 | 0.697 | 0.798 |
| gain_mode2 (second_mode) | 0.570 | 0.375 | 0.793 |
| gain_6g4, broken loop at 6.4 GHz, start bias | 2.48 | 2.04 | 2.90 |
| fine range over 0.3..0.9 V, %, least / most band | 8.00 / 8.28 | 6.42 / 6.57 | 8.15 / 8.49 |
| local Kvco 0.5..0.7 V, GHz/V, least / most band | 1.11 / 1.30 | 0.71 / 0.85 | 1.48 / 1.71 |
| Kvco 0.3..0.5 / 0.5..0.7 / 0.7..0.9 V, band 4, GHz/V | 0.57/1.19/0.84 | 0.69/0.75/0.62 | 0.10/1.57/1.02 |
| 6.4 GHz: band, vctl (V), local Kvco (GHz/V) | 4, 0.625, 1.19 | 3, 0.571, 0.79 | 4, 0.584, 1.57 |
| adjacent band steps at 0.6 V, %, least / most | 1.51 / 1.86 | 1.65 / 1.99 | 1.35 / 1.65 |
| bit 1 / bit 0, bit 2 / bit 1 | 2.08, 2.02 | 2.06, 2.02 | 2.08, 2.03 |
| amplitude a side d4 / g1 / g3, mV | 255/232/180 | 278/248/191 | 265/245/193 |
| least Vds - Vdsat, pairs / tails, mV | 146 / 161 | 86 / 66 | 121 / 226 |
| ns within 5 mV / 1 mV after osc_en, ns | 14.0 / 17.3 | 13.8 / 18.1 | 15.6 / 17.7 |
| f at start (band 3, 0.6 V), GHz; drift over the last 5 ns, MHz | 6.512; -28.4 | 6.436; -15.8 | 6.580; -38.8 |
| g1 -> g3, degrees | 91.2 | 94.4 | 87.5 |
| oscillator supply current, mA (ib_osc not included) | 22.0 | 22.8 | 23.5 |
| bench supply current with the loads, mA | 30.5 | 30.1 | 32.9 |
| bench time, minutes of one core | 3.0 | 3.2 | 3.4 |

The 0.3..0.5 V slope reads low by up to about 0.15 GHz/V: the 0.3 V point still drifts at the end
of its 4 ns and the 0.5 V point carries the tuning path's lag (about 1 ns at the low end of the
range, where the branch currents are smallest). The 0.5..0.7 and 0.7..0.9 V slopes carry equal lags
and are unbiased. Fine range and overlap take the 0.3 and 0.9 V points.

## For the loop

| corner | band for 6.4 GHz | vctl (V) | local Kvco there (GHz/V) | oscillator current (mA) |
|---|---|---|---|---|
| typ | 4 | 0.625 | 1.19 | 22.0 |
| slow | 3 | 0.571 | 0.79 | 22.8 |
| fast | 4 | 0.584 | 1.57 | 23.5 |

Local Kvco is the slope of the bench's 0.2 V segment that holds 6.4 GHz. The loop bench measured
1.81 GHz/V at typical in band 4 at 0.625 V on the previous cells.

## Not met

| item | target | result | cause |
|---|---|---|---|
| local Kvco, bands and corners | 0.71..1.07 GHz/V | 0.71..0.85 slow, 1.11..1.30 typ, 1.48..1.71 fast | the amplitude loop sets the steering current, and the slope goes as 1 / (I x rdeg); the loop runs the steering at a lower current at fast than at slow |
| Kvco flat over 0.35..0.85 V | +/-20% | slow within +/-10%; typ 0.57 / 1.19 / 0.84; fast 0.10 / 1.57 / 1.02 | at fast the frequency hardly moves from 0.3 to 0.5 V (tuning_fast.png); the split tail on the vctl side runs out of headroom there at -40 C, and the steering current is lowest. Not isolated |
| oscillator current at typical | about 18.7 mA | 22.0 mA | the stage current that holds 250 mV at d4 |
| amplitude at g3 | 250 mV +/-10% | 180..193 mV | the gate line's loss from g1 to g3 (not addressed here) |
| amplitude at d4, slow | 250 mV +/-10% | 278 mV | the set point is 15 uA from ib_osc across an rppd: +30% at slow |
| band span at typical | 5.80..7.05 GHz | 5.86..7.14 GHz | about 1% high |
| loop gain at 6.4 GHz, other bands and vctl | >= 2 | hand .ac, slow, an earlier sizing: 2.01 at band 7, 1.94 at band 3 and vctl 0.3 V | the bench measures band 3 at 0.6 V only |

Met at every corner: cover_low, cover_high, band_overlap, second_mode; gain >= 2 at 6.4 GHz (band 3,
0.6 V); fine range >= 6%; adjacent band steps 1..2%; each bit twice the bit below within 20%; top
band at least 6.70 GHz at slow (7.02); Vds - Vdsat >= 50 mV on every RF device over the last 2 ns of
the start at slow (66 mV). The headroom figure covers the start segment only (band 3, 0.6 V), not
the sweep.

Not run: the osc bench under a fault; the loop, spur and quad benches on these cells.

Plots: docs/plots/tuning_typ.png, tuning_slow.png, tuning_fast.png (benches/plot_tuning.py on each
run's printout; schematic, osc bench).

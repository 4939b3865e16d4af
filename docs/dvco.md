# DVCO datasheet (fourth round: design review C4, C5, C6, C13, C19)

Schematic figures from `signoff sim signoff/fortiq.toml osc --corner C` (benches/osc.py), one
corner at a time. The bench runs one transient: the start from osc_en at 0.3 ns with no initial
conditions (band 3, vctl 0.6 V, 20 ns), then the eight bands with vctl rising 0.3, 0.5, 0.7,
0.9 V in each (3.8 ns for the first point of a band, 2.0 ns for the others, frequency over the
last 1 ns; 4 and 2.2 ns until this issue, see "Bench time"). Then the loop broken at the coupler in .ac at band 3, vctl 0.6 V and the start bias (no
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
| stage tails | 128u / 0.13u, 16x an 8u tail diode; 2.25 mA a tail at balance, 3.8 mA at vctl 0.9 V |
| tuning tap | 0.15 of a section from its start (l_t = 0.85 of a section), both lines |
| steering | NMOS pair 80u / 0.26u at vctl and vref; split tails 14u / 0.5u; 7.5 kohm rppd between the sources; a floor of 15% of the branch current in each branch; PMOS diodes 16u / 0.13u, x3.5 mirrors into the tail diodes |
| start-up | ns = i0 (15 uA from ib_osc) + the amplitude amplifier's share of its 160 uA tail (in triode, about 110 uA); x2 into the replica of the split tails and floors. No gate is railed |
| amplitude loop | peak detector and replica at 15 uA, set point 5.5 kohm, error pair 64u / 0.26u; dominant pole 1.9 pF on ns |
| coarse bank | bit k: 2^k x (16 fF a side, 4u switch) on every tap of both lines, both sides equal; pulls 10 kohm; bit inverters 2u/4u, 4u/8u, 8u/16u |
| gate bias | vbg = 0.79 vdd (0.97 k / 3.64 k rppd) |
| padding | gate taps none; gate nodes 110 fF and drain nodes 130 fF through 25 ohm; drain taps 30 fF; line ends 40 fF |

## Results

Runs osc_typ_f, osc_slow_f, osc_fast_f (build/signoff), schematic, on the committed cells and bench.

| figure | typ (tt 1.20 V 27 C) | slow (ss 1.14 V 125 C) | fast (ff 1.26 V -40 C) |
|---|---|---|---|
| f_lo_ghz / f_hi_ghz (cover_low, cover_high) | 5.862 / 7.139 | 5.797 / 7.018 | 5.990 / 7.226 |
| overlap_frac (band_overlap) | 0.772 | 0.695 | 0.798 |
| gain_mode2 (second_mode) | 0.572 | 0.376 | 0.798 |
| gain_6g4, broken loop at 6.4 GHz, start bias | 2.50 | 2.05 | 2.94 |
| fine range over 0.3..0.9 V, %, least / most band | 7.95 / 8.18 | 6.42 / 6.59 | 8.09 / 8.49 |
| local Kvco 0.5..0.7 V, GHz/V, least / most band | 1.13 / 1.33 | 0.73 / 0.87 | 1.48 / 1.71 |
| Kvco 0.3..0.5 / 0.5..0.7 / 0.7..0.9 V, band 4, GHz/V | 0.54/1.21/0.84 | 0.65/0.79/0.61 | 0.04/1.58/1.05 |
| 6.4 GHz: band, vctl (V), local Kvco (GHz/V) | 4, 0.626, 1.21 | 3, 0.571, 0.80 | 4, 0.588, 1.58 |
| adjacent band steps at 0.6 V, %, least / most | 1.52 / 1.83 | 1.65 / 2.00 | 1.37 / 1.66 |
| bit 1 / bit 0, bit 2 / bit 1 | 2.08, 2.03 | 2.06, 2.02 | 2.11, 2.03 |
| amplitude a side d4 / g1 / g3, mV | 253/229/177 | 273/243/186 | 266/244/192 |
| least Vds - Vdsat over the last 2 ns of the start, pairs / tails, mV | 151 / 180 | 96 / 86 | 121 / 245 |
| ns within 5 mV / 1 mV after osc_en, ns | 14.3 / 15.5 | 14.0 / 18.3 | 15.9 / 17.9 |
| f at start (band 3, 0.6 V), GHz; drift over the last 5 ns, MHz | 6.515; -35.9 | 6.439; -21.4 | 6.588; -46.1 |
| g1 -> g3, degrees | 91.5 | 94.6 | 88.0 |
| oscillator supply current, mA (ib_osc not included) | 21.5 | 22.3 | 23.2 |
| bench supply current with the loads, mA | 30.0 | 29.6 | 32.5 |
| least Vds - Vdsat over every sweep point's window, mV (band, vctl) | 78 (0, 0.9) | 11 (7, 0.9) | 56 (0, 0.9) |
| bench time, minutes of one core (user) | 2.1 | 2.9 | 2.6 |

Every point's frequency is read over its last 1 ns. The 0.3..0.5 V slope reads low by up to about
0.15 GHz/V: the 0.3 V point still drifts at the end of its 4 ns and the 0.5 V point carries the
tuning path's lag (about 1 ns at the low end of the range, where the branch currents are
smallest). The 0.5..0.7 and 0.7..0.9 V slopes carry equal lags and are unbiased. Fine range and
overlap take the 0.3 and 0.9 V points. The start-up drift is the frequency from 15 to 20 ns less
that from 10 to 15 ns.

### Bench time

The sweep's points were 4 ns after a band change and 2.2 ns after a 0.2 V step until this issue,
now 3.8 and 2.0 ns (frequency over the last 1 ns as before): the transient falls from 104.8 to
98.4 ns; the .ac takes 3 s. Before: the CI run of the logic, model and corners issue (the bench
unchanged since), and at typ a rerun of the old bench this issue; after: `signoff sim
signoff/fortiq.toml osc --corner C` on this issue's branch. Schematic.

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| f_lo_ghz (cover_low) | 5.8568 | 5.8618 | 5.790 | 5.7944 | 5.987 | 5.9915 |
| f_hi_ghz (cover_high) | 7.1308 | 7.1245 | 7.009 | 7.0075 | 7.219 | 7.2136 |
| overlap_frac (band_overlap) | 0.7779 | 0.7748 | 0.711 | 0.7075 | 0.801 | 0.7944 |
| gain_mode2 (second_mode) | 0.5782 | 0.5782 | 0.370 | 0.3697 | 0.809 | 0.8090 |
| local Kvco 0.5..0.7 V, least / most band, GHz/V | 1.138 / 1.324 | 1.121 / 1.321 | | 0.705 / 0.887 | | 1.454 / 1.660 |
| minutes of one core | 6.4 (CI), 6.27 | 4.72 | 5.7 (CI) | 4.64 | 6.0 (CI) | 5.10 |

The rows move by 6.3 MHz at most and the overlap by 0.007. A point read 0.2 ns earlier after its
step reads that much less settled: the 0.9 V point still moves by about 40 MHz a ns at 1.6 ns
after the step from 0.7 V (typ), so each reading carries a settling error of tens of MHz, old or
new, against margins of 440 MHz (cover_low), 510 MHz (cover_high) and 0.37 (overlap). The
minutes after are CPU time of the bench's runs with three to five of the eight cores busy
(typ: one of them a rerun of the old model bench); the old bench took 6.27 at typ in the same
hour.

## For the loop

| corner | band for 6.4 GHz | vctl (V) | local Kvco there (GHz/V) | oscillator current (mA) |
|---|---|---|---|---|
| typ | 4 | 0.626 | 1.21 | 21.5 |
| slow | 3 | 0.571 | 0.80 | 22.3 |
| fast | 4 | 0.588 | 1.58 | 23.2 |

Local Kvco is the slope of the bench's 0.2 V segment that holds 6.4 GHz. The oscillator current is
its own supply (stages, steering, amplitude loop, gate-bias divider, bank inverters), ib_osc not
included. The previous cells' loop bench read 1.81 GHz/V at typical in band 4 at 0.625 V.

## Not met

| item | target | result | cause |
|---|---|---|---|
| local Kvco, bands and corners | 0.71..1.07 GHz/V | 0.73..0.87 slow, 1.13..1.33 typ, 1.48..1.71 fast | the amplitude loop sets the steering current, and the slope goes as 1 / (I x rdeg); the loop runs the steering lowest at fast and highest at slow |
| Kvco flat over 0.35..0.85 V | +/-20% | slow within about +/-15%; typ 0.54 / 1.21 / 0.84; fast 0.04 / 1.58 / 1.05 | at fast the pair steers fully below about 0.45 V (its I x rdeg is 0.15 V at the fast corner's current), so 0.3..0.5 V is flat (tuning_fast.png) |
| Vds - Vdsat over the whole range at slow | >= 50 mV | 11 mV (A tails, band 7, vctl 0.9 V); 86 mV at the start point | the A tails carry 85% of the stage current at 0.9 V; pairs and tails share about 0.15 V at 1.14 V, 125 C |
| oscillator current at typical | about 18.7 mA | 21.5 mA | the stage current that holds 250 mV at d4 |
| amplitude at g3 | 250 mV +/-10% | 177..192 mV | the gate line's loss from g1 to g3 (not addressed here) |
| band span at typical | 5.80..7.05 GHz | 5.86..7.14 GHz | about 1% high |
| loop gain at 6.4 GHz in other bands and at vctl 0.3 V | >= 2 | not measured on these cells (an earlier sizing read 2.01 at band 7 and 1.94 at vctl 0.3 V at slow, hand .ac) | the bench breaks the loop at band 3, 0.6 V only |

Met at typ, slow and fast: cover_low, cover_high, band_overlap, second_mode (largest 0.80, fast);
gain >= 2 at 6.4 GHz at band 3, 0.6 V (least 2.05, slow); fine range >= 6% in every band (least
6.42%, slow); adjacent band steps 1..2% (1.37..2.00%); each bit twice the bit below within 20%
(2.02..2.11); top band at least 6.70 GHz at slow (7.02); amplitude at d4 within 250 mV +/-10%
(253..273 mV); Vds - Vdsat >= 50 mV on every RF device over the start point at slow (86 mV).

Not run: the osc bench under a fault; the loop, spur and quad benches on these cells.

Plots: docs/plots/tuning_typ.png, tuning_slow.png, tuning_fast.png (benches/plot_tuning.py on each
run's printout; schematic, osc bench).

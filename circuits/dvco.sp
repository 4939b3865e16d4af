* dvco: the Fortiq distributed oscillator (parent: instances only, includes nothing)
* Fortiq architecture, Oscillator (dvco); ports as in docs/interfaces.md.
* The loop holds exactly one inversion (Fortiq design review R1): every gain pair is
* non-inverting (the device whose gate is on g_k+ drains into d_k-) and the return d4+ -> g0-,
* d4- -> g0+ is crossed. Loop phase at the design frequency: 4 x 45 + 180 = 360 degrees, where
* a lumped section's phase is 2*asin(w*sqrt(LC)/2) (each section here is two half-coils with
* the tuning tap between them, so 2 x 2*asin(w*sqrt(LC)/4) for the whole section).
*
* g1 (I) and g3 (Q) are the gate-line taps two sections apart, 90 degrees; d4 feeds the
* sampler, its dummy and div2_cml. ib_osc takes 50 uA from bias_gen into the diode in
* dvco_core. The decks include the leaf cells first (dvco_core, dvco_lines, dvco_amp).
.subckt dvco g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss
xlines g0p g0n ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n d0p d0n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n g0p g0n vdd vss dvco_lines
xcore ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss dvco_core
xamp d4p d4n ns ib_osc vdd vss dvco_amp
.ends dvco

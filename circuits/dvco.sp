.subckt dvco g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss
* the return d4 -> g0 is crossed: the loop's one inversion (R1)
xlines g0p g0n ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n d0p d0n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n g0p g0n vdd vss dvco_lines
xcore ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n vctl vref band0 band1 band2 ns osc_en ib_osc vdd vss dvco_core
* amplitude loop
xamp d4p d4n ns ib_osc vdd vss dvco_amp
.ends dvco

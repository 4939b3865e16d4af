# Review table

The findings of the design review of the Fortiq plan (Fortiq design review, R1 to R11), the test or
run that covers each, and where it stands. "Pending" means the covering test is not built yet; the
part it needs is listed in `signoff/pending`.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | two inversions in the oscillator loop | cell headers of dvco_core, dvco_lines, dvco_amp, dvco (4 x 45 + 180 = 360 degrees); osc bench: .ac with the loop broken at the coupler, and the g1 -> g3 phase | see the osc bench's figures in the README |
| R2 | lumped dispersion and whole-section taps | osc bench: fine range and Kvco per band at every corner; taps split within a section | see the README |
| R3 | amplitude and headroom at 1.14 V | osc bench at slow: amplitude a side at d4, g1, g3; least Vds - Vdsat of every stacked device | see the README |
| R4 | bandwidth designed to crossover; spread too wide | the C++ loop model (bandwidth, peaking per gain code and corner) | pending: the model is not built |
| R5 | sampler load modulation spur | spur bench: track-versus-hold period test with and without the dummy sampler | see the README |
| R6 | power-up deadlock of the reference path | power-up bench (`make powerup`) at slow and fast | see the README |
| R7 | band-search resolution and lock-time sum | model cold start; a logic case on a decision boundary | pending: the model and logic are not built |
| R8 | mesochronous counter crossing | Icarus bench with ckcnt locked to clk at skews of -1..+1 ns | pending: the logic is not built |
| R9 | helper fights the sampler behind its dead zone | loop runs with the divider preset so the PFD error starts at 200..300 ps | pending: needs the logic's handover in the loop |
| R10 | I/Q swap does not cancel comparator offset | quad bench: plain and chopped search, both codes printed; a planted comparator offset | quad bench built; planted fault pending |
| R11 | false rail flags from FLL pulses | model and loop run with the target near the top of a band | pending: the model and logic are not built |

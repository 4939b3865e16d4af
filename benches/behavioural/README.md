# Behavioural stand-ins

Ideal models of the loop's blocks, with the same subcircuit names and ports as the transistor
cells in `circuits/` (docs/interfaces.md), used to close the loop before the transistors existed
and to swap blocks in one at a time. No signed-off run includes this folder: signoff's benches
read only `circuits/` through `$SIGNOFF_NETLIST`.

- `dvco.sp`: a quadrature oscillator of two integrators (frequency f0 + Kvco (vctl - vref)), with
  d4, g1 and g3 at 250 mV a side, g3 lagging g1 by 90 degrees.
- `ss_sampler.sp`, `ss_pump.sp`, `loop_filter.sp`: switch and hold capacitor, a gated
  transconductor, and the filter of the Fortiq architecture's values (R 4.8 kohm, C1 52 pF,
  C2 1.1 pF).
- `loop_beh.sp`: the sub-sampling loop of these models, started from a preset vctl with a phase
  error, as `ngspice -b loop_beh.sp` from this folder; it writes `loop_beh.wrdata` for
  `build/bin/edges phase`.

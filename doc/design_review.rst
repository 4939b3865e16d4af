Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification; nothing was simulated then. Each case is
kept here in brief, with what the project did about it. Status words: fixed (a circuit, bench or
row now covers it), not built yet (the part is pending, and the rule is written into its
description), still open (listed in ``signoff/pending``), wrong.

1. Second oscillation mode near 15.6 GHz (oscillator)
   The loop also closes at 4 x 135 + 180 = 720 degrees, below the line's cutoff, where the line's
   impedance is higher, so that mode could start first and the dividers would fail. The oscillator
   adds frequency-selective loss (padding caps returned through rppd) and the osc bench starts the
   oscillator from ``osc_en`` with no initial conditions and prints the broken-loop gain at the
   largest 0-degree crossing from 9 to 20 GHz. Status: see the osc bench's ``gain_mode2`` figure.

2. Lock declared while the loop slips cycles (logic)
   After handover only the sampler path acts; a few MHz of error slips cycles while the 64-cycle
   windows still read 64 +/- 1. Lock must mean phase lock: PFD pulses past the dead zone are
   brought into the logic and must be absent during the lock windows. Status: not built yet
   (docs/logic.md, rule 1; pending row ``logic``).

3. The chopped trim does not cancel the XOR's input delay difference (quadrature path)
   Inverting one input and pe cancels the comparator's offset but keeps the XOR's own asymmetry;
   the phase comparator measured about 28 degrees of it at typical. The second search must also
   exchange I and Q between the XOR's ports. Status: see the quad bench and phase_cmp's header.

4. I/Q spacing moves with fine tuning after a one-time trim (quadrature path, logic)
   Fine tuning moves the effective taps, so the spacing drifts as vctl moves with temperature.
   The trim must keep following in lock. Status: not built yet (docs/logic.md, rule 2).

5. Band search can end at the edge of the fine range (logic, loop filter)
   With the tie rule a band can be kept at vctl near 0.90 V, leaving little room for drift. Inner
   thresholds near 0.45 and 0.75 V trigger the band step. Status: not built yet (docs/logic.md,
   rule 3).

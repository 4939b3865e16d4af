# fortiq_ctrl: requirements for the logic (not built yet)

The logic of the Fortiq architecture ("Logic (fortiq_ctrl, SystemVerilog)") is not built yet; it
stands in `signoff/pending` as `logic`. These rules, from the second review of the plan, belong to
its design and to its bench, in addition to the architecture's sequence.

1. **Lock means phase lock** (second review, case 2). After handover the FLL pump is off, and a
   loop that slips cycles at a few MHz of error still counts 64 +/- 1 in a 64-cycle window. So the
   PFD's up and dn pulses that pass the dead zone are brought into fortiq_ctrl (a new input,
   `pfd_hit`, latched in the clk domain): lock is declared only when no such pulse came during
   both lock windows, and any later one is loss of lock (lock low, lol set). Bench case: a dead
   sampler after lock (or a 20 MHz frequency offset after handover) must drop lock within two
   windows.
2. **The quadrature trim follows the chip in lock** (second review, case 4). Fine tuning moves the
   effective taps, so the I/Q spacing moves with vctl. After the first trim the comparator stays
   on and the chopped search is repeated in lock without disturbing the output code; the output
   code then moves by at most one step toward the new mean. Bench case: trim cold (vctl 0.6 V),
   then move vctl to 0.7 and 0.9 V as warming would, and hold the I/Q error within the row.
3. **Band choice keeps room for drift** (second review, case 5). After the FLL settles, inner
   thresholds near 0.45 V and 0.75 V on C1 trigger the single band step toward the centre; the
   outer 0.28 V and 0.92 V flags stay for cal_fail and loss of lock. This needs two more
   comparators in loop_filter (`inner_hi`, `inner_lo`). Bench case: adjacent bands at 6.21 and
   6.335 GHz (target 6.40): the search must end in the upper band near 0.70 V, not the lower one
   near 0.90 V.

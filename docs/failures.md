# Design failures

Each failure met while designing Fortiq: its symptom, cause, fix and the run that showed it.
Figures are from schematic simulations (ngspice, SG13G2 models) unless an entry says otherwise.

## Edge measurement: phase test input with an edge outside its reference cycle

- Symptom: `test_edges`, case "phase step across the wrap": first-cycle phase -6.5726 ps where the
  test expected -6.25 ps; step_ps -40.32 for -40.
- Cause: the synthetic input, not the measurement. With a cycle phase of 150 ps and +10 ps on odd
  edges, the 32nd edge of each 6.4 GHz cycle landed 3.75 ps after the next 200 MHz reference edge, so
  the first cycle held 31 edges (mean 149.68 ps) and later cycles one edge of the cycle before. The
  measurement gave the right answer for that input.
- Fix: +10 ps on even edges and -10 ps on odd ones, so all 32 edges stay in their cycle and still
  straddle the grid's wrap; the phase now drifts from 150 to 60 ps, past -T/64, so unwrapping between
  cycles is tested too.
- Run: `g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imeasure` build of `test_edges`, 29 passed and 4
  failed before the fix (the other failure was a wrong expected cycle count in the window case:
  13 edges give 12 cycles); 34 passed and 0 failed after.

## ref_buf: ref and refb crossed 7 ps apart
Symptom: on benches/ref_buf.sp (typ, sine input) refb rose 7 ps before ref fell (ref rising vs refb falling: 1.9 ps).
Cause: the two output drivers had P/N = 2; their PMOS edges are slower than their NMOS ones, and each side's rising edge is paired with the other side's falling edge, so the duty error of the drivers appears as skew.
Fix: driver PMOS widened to P/N 2.7 (5.4u/2u, 16u/6u): skews 4.3 and 0.8 ps. Upsizing only ref's last PMOS (19u) made it worse (6.7 and 5.4 ps): the larger gate slowed the stage before it.
Run: benches/run_corners.sh ref_buf typ.

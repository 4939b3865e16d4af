# fortiq_ctrl: control logic

`rtl/fortiq_ctrl.sv`, synthesisable SystemVerilog, one clock domain (clk, 100 MHz) plus the
ckcnt counter's own. It starts the loop, searches the band, hands over from the helper loop to
the sampler, detects lock and its loss, trims the quadrature and holds a register block. It
follows the architecture ("Logic (fortiq_ctrl, SystemVerilog)") and the reviews' C14, C17, C18,
C20, R7, R8 and R11.

Band codes: a higher code switches more of the bank's cap_cmim onto the lines (a bit high turns
its switch on, `circuits/dvco_core.sp`), so **code 0 is the highest-frequency band and code 7 the
lowest** (osc bench printout at typical, as in tests/cases/model_params_typ.txt: band 0 6.68 GHz,
band 7 6.16 GHz at vctl 0.6 V).
Frequency rises with vctl.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 100 MHz, reference / 2 from its falling edge |
| rst_n | in | 1 | asynchronous assert, released through two flops on clk |
| ckcnt | in | 1 | oscillator / 64, asynchronous; clocks an 8-bit Gray counter, reset by rst_n |
| rail_hi, rail_lo | in | 1 | outer window comparators on C1 (0.92 / 0.28 V), two flops |
| inner_hi, inner_lo | in | 1 | inner window comparators on C1 (0.75 / 0.45 V), two flops |
| slip | in | 1 | PFD up or dn, sampled by clk 2.5 ns after the reference edge, two flops |
| pe | in | 1 | phase comparator, latched on clk; high: Q late (see Trim), two flops |
| addr, wdata, we | in | 4, 8, 1 | register bus, written on the clk edge where we is high |
| rdata | out | 8 | register at addr, one clk edge later (registered read) |
| bias_en, osc_en, pre, fll_en, ss_en | out | 1 | enables of the load mirrors, oscillator, precharge, FLL pump, sampler pump |
| band | out | 3 | coarse band |
| gain | out | 2 | ss_pump Gm code (x0.7, 1, 1.4, 2), from register 0x3 |
| trim | out | 4 | Q buffer skew trim; a higher code a later Q |
| cmp_en, cmp_inv | out | 1 | phase comparator on; chopped (XNOR) search |
| dac | out | 5 | comparator offset DAC, code 16 zero (C18) |
| lock | out | 1 | phase lock declared |
| lol | out | 1 | loss of lock since reset or a clear, sticky |
| cal_fail | out | 1 | calibration failed (cause in register 0xB) |

`dac[4:0]` is an interface change against the architecture's port list: phase_cmp needs a 5-bit
offset DAC input (about +/-12 mV, 0.75 mV a code).

## Counts

ckcnt clocks a free-running binary counter whose Gray code is registered in the ckcnt domain and
read in clk through two flops, then converted to binary. A window is 64 clk cycles; its count is
the difference of two reads 64 cycles apart, so it is right within +/-1 at any phase (R8). At
6.4 GHz a window counts 64; one count is 1.6%. A window in lock is good at 63..65.

## Sequence

Times are parameters in clk cycles.

| state | enables on | wait | leaves when |
|---|---|---|---|
| BIAS | bias | T_BIAS = 30 (0.3 us) | time |
| OSC | bias, osc, pre | T_OSC = 20 (0.2 us) | time; band = 4 (first trial) |
| SEARCH, SETTLE | bias, osc, pre | 3 windows, T_SET = 10 (0.1 us) before the 2nd and 3rd | third window |
| FLL, STEP | bias, osc, fll | T_FLL = 150 (1.5 us); STEP: T_SET first | flags read at the end |
| SS | bias, osc, fll, ss | T_SS = 50 (0.5 us) | time |
| ACQ | bias, osc, ss | windows, at most N_LOCKTO = 8 | two good windows in a row: lock |
| TRIM | bias, osc, ss, cmp (+ cmp_inv) | 2 x 4 trials of T_CMP = 32 | both searches done |
| TRACK | bias, osc, ss, cmp (+ cmp_inv) | 2 x 5 trials of T_CMP = 32, repeated | loss of lock |
| FAIL | bias, osc, pre | none | reset or restart |

**Band search.** Successive approximation over the three bits, MSB first, at vctl = v_pre
(pre high). A trial code is kept when its window counts 64 or more (the oscillator at least as
fast as the target), which moves the search to the lower-frequency half (higher codes); a count
below 64 clears the bit. So a count of exactly 64 goes to the lower-frequency half (the tie rule),
and the search ends in the slowest band whose frequency at v_pre reads at least 64.

**Flag read after the FLL (C20).** At the end of the 1.5 us the synchronised flags decide one
band step at most:

| flags | step already taken | action |
|---|---|---|
| rail_hi | no | band - 1 (faster), STEP, FLL again (rail retry) |
| rail_lo | no | band + 1 (slower), rail retry |
| rail_hi at band 0, rail_lo at band 7 | either | cal_fail (no band reaches) |
| rail_hi or rail_lo | yes | cal_fail |
| inner_hi (inner_lo) | no | band - 1 (+ 1), STEP, FLL again (inner step toward the centre) |
| inner flag | yes, or no band that way | ignored |
| none | either | SS |

The step budget is per FLL entry: a restart after loss of lock may take its own step.

**Lock.** After handover (fll_en off) windows run back to back. Lock is declared at the end of a
good window that follows a good window, with no outer rail flag and no slip anywhere in either.
In lock, any window outside 63..65, any slip sample or an outer rail flag clears lock, sets lol
and restarts at the FLL step (the band kept, the trim held). Inner flags are not read in lock.

**Timeouts.** ACQ fails after 8 windows without lock; a watchdog fails any calibration that has
not locked within T_CAL = 1200 cycles (12 us) of reset, restart or loss of lock; the other waits
are fixed. A failure sets cal_fail and parks in FAIL with pre high (a trim failure, below, sets
cal_fail and stays in lock).

| why_fail (reg 0xB[7:5]) | cause |
|---|---|
| 1 | outer flag with no step left, or no band beyond |
| 2 | no lock within 8 windows |
| 3 | watchdog |
| 4 | trim search ended on code 0 or 15 |

Lock time from reset release with no step: 2 (synchroniser) + 30 + 20 + 3 x 64 + 2 x 10 + 150 +
50 + 2 x 64 + latency = 5.992 us in the model (the architecture's budget is 6.0); with the one
step, 1.6 us more.

## Trim

**Cold trim (TRIM, once after the first lock).** Successive approximation over trim[3:0], each
trial held T_CMP = 32 cycles for the comparator's averager, first plain (cmp_inv low), then
chopped (cmp_inv high, pe read inverted). pe high means the trial code's Q is late, so the bit is
cleared; each search ends on the highest code not late. The code applied is the rounded mean,
(plain + chopped + 1) / 2, which cancels the comparator's offset (R10).

**Trim failure (C17).** If either search ends on code 0 or 15, the mean is not taken: trim stays
at its previous code (8 after reset), cal_fail is set with why_fail 4, status bit trim_fail is
set, and lock stays high (the loop is locked; only the quadrature is untrimmed). The tracking
search keeps measuring but never moves the trim.

**Tracking trim (TRACK, C18).** The trim holds. The offset DAC is searched over its five bits,
plain, then chopped; pe is read as it is in both, since the DAC adds to the comparator's input
after the chopper. With an I/Q error e the plain search ends near `16 - (slope*e + offset)/step`
and the chopped one near `16 + (slope*e - offset)/step`, so half their difference is the error in
DAC codes. When the chopped code exceeds the plain one by more than TRK_THR (register 0x5) the
trim steps down one code, and up when it is lower by more than TRK_THR. TRK_THR = floor(trim step
x cmp_slope / dac_step) makes that "half the difference exceeds half a trim step": 2 at the
typical figures (0.79 degree, 2.7 mV a degree, 0.75 mV). One pass takes 3.2 us; the trim moves at
most one code a pass. A threshold below the corner's half step makes the trim dither between two
codes (with 1 at the typical figures the warming cases changed the code 12 times, not 6, and the
worst error rose from 0.86 to 1.54 degrees).

## Registers

| addr | access | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | rw | [0] band, [1] trim, [2] enables, [3] hold, [4] tracking off | 0 | overrides; hold freezes the sequencer and the lol logic |
| 0x0 | w | [6] clear lol, [7] restart | - | one-clock pulses, not stored; restart clears cal_fail and starts at BIAS |
| 0x1 | rw | [2:0] | 0 | band when overridden |
| 0x2 | rw | [3:0] | 8 | trim when overridden |
| 0x3 | rw | [1:0] | 1 | gain (always from here) |
| 0x4 | rw | [6:0] bias, osc, pre, fll, ss, cmp, cmp_inv | 0 | enables when overridden |
| 0x5 | rw | [3:0] | 2 | TRK_THR (2 from the typical figures; set it from the corner's fits) |
| 0x6 | r | [3:0] | 8 | trim code the sequencer holds |
| 0x7 | r | [4:0] | 16 | DAC code now |
| 0x8 | r | [3:0] | 0 | state: 0 BIAS, 1 OSC, 2 SETTLE, 3 SEARCH, 4 STEP, 5 FLL, 6 SS, 7 ACQ, 8 TRIM, 9 TRACK, 10 FAIL |
| 0x9 | r | [7] lock, [6] lol, [5] cal_fail, [4] trim_fail, [3] trim_done, [2] step taken, [1:0] step cause (1 rail, 2 inner) | 0 | status |
| 0xA | r | [7:0] | 0 | last window count |
| 0xB | r | [7:5] why_fail, [4:3] why the last lock was lost (1 window, 2 slip, 3 rail), [2:0] sequencer's band | 0 | |
| 0xC | r | [7:4] chopped code, [3:0] plain code | 0 | cold trim results |
| 0xD, 0xE | r | [4:0] | 16 | tracking DAC codes, plain and chopped |
| 0xF | r | [6:0] | 0 | enables the sequencer drives (before overrides) |

The model's step mode writes 0x1 = band, 0x4 = 0x66 and 0x0 = 0x0d: band and enables overridden
(bias, osc, ss, cmp on) and the sequencer held.

## Checks and results

| check | command | result |
|---|---|---|
| lint | `make logic-lint` (`verilator --lint-only -Wall`) | clean |
| synthesis | `make logic-synth` (Yosys read_slang, synth, check -assert) | no error, no warning; 187 flops, 1110 generic cells |
| reset test, Icarus | `make logic-reset` | reset_x = 0 of 15 outputs (inputs X in reset, random after) |
| counter crossing, Icarus (R8) | `make logic-cross` | 326 runs, 9128 windows, 0 counts off by more than 1, lock in 5.999 us at worst, no lol |
| logic bench | `bash benches/logic.sh`, the signoff bench `logic` | 15 cases, 0 failures, reset_x 0 |

The crossing test runs ckcnt locked to clk at skews of -1 to +1 ns in 25 ps steps, each at four
starting phases of the counter, plus two runs drifting 1 ps a cycle; every bit that changes within
+/-60 ps of a clk edge lands in the first flop either way at random (fixed seed). It fails a binary
(non-Gray) crossing: 95 counts off, 5 losses of lock.

The logic bench (`tb/logic_bench.cpp`) runs the loop model (`model/`) around the Verilated logic,
one cold start a case, with the parameter sets in `tests/cases/logic_*.txt`, written by
`tb/logic_params.py` from the model's typical sample set. That set holds the first landing's
schematic figures at typical (osc, loop, detector, helper and quad benches) until the model
bench's fits exist; the sets below change only what each case needs and say so in their `source`.
All figures here are the model's, not the transistors'.

| case | set | checks | result |
|---|---|---|---|
| normal lock | typ | lock within 10 us, held 8 us through trim, no step, count 64 | band 3, 0.512 V, lock at 5.992 us |
| unreachable, slow bands | typ x 0.88 | cal_fail, lock never high, cause 1 | cal_fail at 4.20 us (band 0) |
| unreachable, fast bands | typ x 1.12 | same | cal_fail at 4.20 us (band 7) |
| 20 MHz offset after handover (C14) | typ | lock drops within two windows, lol | dropped after 0.99 us, by a slip (the count stays within 64 +/- 1) |
| divider delay +300 ps over 10 us (C14) | typ | lock holds, no lol | held |
| divider delay stepped +200, 240, 260, 300 ps in lock (R9) | typ | lock holds, no lol, FLL pump off, wander within 1 ps over the second microsecond after each step | held, FLL off, 0.000 ps (the model has no noise: the check shows only that nothing pulls) |
| adjacent bands 6.21 / 6.335 GHz | second review case 5 | search ends in the upper band, no step | band 0, 0.700 V |
| trim, warming to 0.7 and 0.9 V | typ (3 degrees a volt) | threshold written, I/Q within 2 degrees | worst 0.52 degree; trim 6, 5, 5 |
| trim, warming, 10 degrees a volt | typ, iq_dvctl 10 | same | worst 0.86 degree; trim 6, 4, 2 |
| trim end code (C17) | typ, iq_raw 12 | cal_fail, trim held at 8, lock stays | as stated |
| band boundary (R7) | 2% steps, band 4 at 6.400 GHz | search ends in band 4, no step | band 4, 0.600 V |
| FLL pulses near a band's top (R11) | typ x 0.941, target 0.72 V in band 0 | lock, no band step | lock, no step |
| FLL pulses near the rail (R11) | typ x 0.920, target 0.88 V in band 0 | lock, no rail retry | lock, inner flag ignored (no faster band) |
| C20 slow case | 0.51 GHz/V, 2% steps | search in band 3, rail retry to band 2, inner ignored, lock within 7.6 us | lock at 7.592 us, 0.799 V |
| registers | typ | 12 checks: reset values, read back, overrides, hold, clear lol, restart | all met |

The warming cases move vctl by lowering the oscillator's frequency 20 MHz a microsecond (the
model's offset knob) until the loop has carried vctl to 0.70 V, hold 15 us, then on to 0.90 V
and hold 15 us, after the cold trim. The C20 case reproduces the review's end of search (a band
3.6% low) by running the search with the oscillator 3.6% fast and removing the offset when the
FLL starts. The typical set's iq_dvctl (3 degrees a volt) is a placeholder, not a measurement.

The bench prints `failures` (missed checks plus crashed cases), `cases` (cases run to the end),
`reset_x` (from the Icarus reset test) and the figures lock_us_typ, lock_us_c20,
lol_after_offset_us, iq_worst_deg_typ and iq_worst_deg_10deg_per_v; it exits non-zero when the
build, the reset test or a case crashes. It takes about 6 s, 20 s with a clean build, one core.

Fault: `tests/faults/logic_tie_reversed.patch` makes a count of exactly 64 go to the
higher-frequency half. The bench on a patched copy: 3 failures (band boundary ends in band 3;
C20 ends the search in band 2 and takes the inner step to band 1).

Not run: the OpenROAD flow (later); the logic on transistors; the lock-time rows at slow and fast
(the model's, with fitted sets).

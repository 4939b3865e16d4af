# fortiq_ctrl: control logic

`rtl/fortiq_ctrl.sv`, synthesisable SystemVerilog, one clock domain (clk, 100 MHz) plus the
ckcnt counter's own. It starts the loop, searches the band, hands over from the helper loop to
the sampler, detects lock and its loss, trims the quadrature and holds a register block. It
follows the architecture ("Logic (fortiq_ctrl, SystemVerilog)") and the reviews' C14, C17, C18,
C20, R7, R8, R11 and, from the review of the logic, model and corners, E6 to E10, E26 and the
logic's side of E8 and E25.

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
| gain | out | 2 | ss_pump Gm code (x0.7, 1, 1.4, 2 in the architecture), from register 0x3; ss_pump has no gain input yet, so no block reads it |
| trim | out | 4 | Q buffer skew trim; a higher code a later Q |
| cmp_en, cmp_inv | out | 1 | phase comparator on; chopped (XNOR) search |
| dac | out | 5 | comparator offset DAC, code 16 zero (C18); one trim step spans 4..12 codes (E25) |
| lock | out | 1 | phase lock declared; cleared by the clock monitor when clk stops (E9) |
| lol | out | 1 | loss of lock since reset or a clear, sticky; set by the clock monitor when clk stops in lock |
| cal_fail | out | 1 | calibration failed (cause in register 0xB) |

`dac[4:0]` is an interface change against the architecture's port list: phase_cmp needs a 5-bit
offset DAC input.

Every output is the Q of a flop (E7): the enables, band and trim are registered from the state
and the overrides, so they change one clk edge after the state does and carry no decode glitch
(a binary decode dropped osc_en for 0.48 ns at lock with slow SDF, which clears the dividers).
`make logic-synth` asserts it on the generic netlist: no gate drives a port.

| output | in reset | why |
|---|---|---|
| bias_en, osc_en, pre, fll_en, ss_en, cmp_en, cmp_inv | 0 | nothing on until the sequencer starts (E7; the power-up bench) |
| band | 0 | |
| gain | 1 (x1) | code 0 is x0.7: 2.5..4.9 MHz and 1.85 dB over the spread (E26) |
| trim | 8 | the centre; code 0 is an end code the lanes would see until the trim ends (E26) |
| dac | 16 | zero offset |
| lock, lol, cal_fail, rdata | 0 | |

## Counts

ckcnt clocks a free-running binary counter whose Gray code is registered in the ckcnt domain and
read in clk through two flops, then converted to binary. A window is 64 clk cycles; its count is
the difference of two reads 64 cycles apart, so it is right within +/-1 at any phase (R8). At
6.4 GHz a window counts 64; one count is 1.6%. A window in lock is good at 63..65.

Windows run only from a start by the state that reads them (SEARCH, ACQ) and run on back to back
through ACQ, TRIM, MEAS and TRACK; in any other state the window stops. A window that ends on the
edge where a state starts its own is therefore never read as the new one (E6: with a free-running
window it was, once in 64 offsets of a restart, ending in cal_fail on a reachable reference, and
once in 64 phases of a loss of lock, declaring lock after one real window).

**Clock monitor (E9).** clk stops with the reference, and the whole sequencer with it. clk toggles
a flop that the ckcnt domain reads through two flops; N_MON = 8 edges of ckcnt with no toggle set
`ck_dead`, and `ck_lol` too if lock was high. Each asserts at once, through a two-flop chain that
releases on clk as the reset does: `ck_dead` clears lock, `ck_lol` sets lol. With ckcnt 9% slow
that takes 0.11 us. When clk returns the sequencer restarts at the FLL step (from the band search
if it was still searching), and register 0x8 bit 4 says that clk was lost. ckcnt runs only while
the oscillator does, so the monitor is quiet in BIAS and in reset.

## Sequence

Times are parameters in clk cycles. Outputs follow the state one clk edge later.

| state | enables on | wait | leaves when |
|---|---|---|---|
| BIAS | bias | T_BIAS = 30 (0.3 us) | time |
| OSC | bias, osc, pre | T_OSC = 20 (0.2 us) | time; band = 4 (first trial) |
| SEARCH, SETTLE | bias, osc, pre | 3 windows, T_SET = 10 (0.1 us) before the 2nd and 3rd | third window |
| FLL, STEP | bias, osc, fll | T_FLL = 150 (1.5 us); STEP: T_SET first | flags read at the end |
| SS | bias, osc, fll, ss | T_SS = 50 (0.5 us) | time |
| ACQ | bias, osc, ss | windows, at most N_LOCKTO = 8 | two good windows in a row: lock |
| TRIM | bias, osc, ss, cmp (+ cmp_inv) | 2 x 4 trials of T_CMP = 32 | both searches done |
| MEAS | bias, osc, ss, cmp | 2 x 5 trials of T_CMP = 32 | both searches done |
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
cal_fail and stays in lock, as do the DAC's failures).

| why_fail (reg 0xB[7:5]) | cause |
|---|---|
| 1 | outer flag with no step left, or no band beyond |
| 2 | no lock within 8 windows |
| 3 | watchdog |
| 4 | trim search ended on code 0 or 15 |
| 5 | threshold not measured: a MEAS search ended on DAC code 0 or 31, or one trim step moved the DAC code by none or the wrong way |
| 6 | a tracking search ended on DAC code 0 or 31 |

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

**Threshold (MEAS, E8, E25).** The tracking threshold is measured on the chip, never taken from a
reset constant. After the cold trim's two searches the trim is set to their mean t and the offset
DAC is searched plain (cmp_inv low) at t, then at the neighbour t + 1 if that search ended at 16
or above, t - 1 if below, so that the second search moves back toward mid-scale. The comparator's
offset adds to both and cancels in their difference, which is M, the DAC codes of one trim step.
The threshold in use is M + 1: each search ends within one code of its true value, so M may read
up to one code under the true step, and a threshold under the true step lets a step and the step
back both pass (the trim dithers); M + 1 is never under it. MEAS takes 3.2 us, during which the lanes see the trim at t and then at its
neighbour; trim_done is set at its end. At 8 codes a trim step the DAC's 31 codes span about two
trim steps each side of code 16.

| MEAS outcome | the logic then |
|---|---|
| both searches inside 1..30, M >= 1 | threshold M + 1, TRACK |
| a search on code 0 or 31, or M <= 0 | cal_fail, why_fail 5, trim_fail: the trim holds t and tracking never moves it; lock stays |

A tracking search that ends on 0 or 31 is also a failure: cal_fail with why_fail 6 (unless
cal_fail was already set), lock stays. Tracking goes on, since a search that ran out of range
still gives the sign of the error; only the size it reads is short.

**Tracking trim (TRACK, C18).** The trim holds. The offset DAC is searched over its five bits,
plain, then chopped; pe is read as it is in both, since the DAC adds to the comparator's input
after the chopper. With an I/Q error e the plain search ends near `16 - (slope*e + offset)/step`
and the chopped one near `16 + (slope*e - offset)/step`, so half their difference is the error in
DAC codes. When the chopped code exceeds the plain one by more than the threshold the trim steps
down one code, and up when it is lower by more than the threshold, which makes that "half the
difference exceeds half a trim step". The threshold is the measured one (MEAS) unless register
0x5 is written non-zero. One pass takes 3.2 us; the trim moves at most one code a pass. A
threshold below the step in codes makes the trim dither between two codes: with the old reset
value of 2 at 6.4..12 codes a step the warming cases stepped back 2 to 8 times (before the
repair, below).

## Registers

| addr | access | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | rw | [0] band, [1] trim, [2] enables, [3] hold, [4] tracking off | 0 | overrides; hold freezes the sequencer and the lol logic |
| 0x0 | w | [6] clear lol, [7] restart | - | one-clock pulses, not stored; restart clears cal_fail and starts at BIAS |
| 0x1 | rw | [2:0] | 0 | band when overridden |
| 0x2 | rw | [3:0] | 8 | trim when overridden |
| 0x3 | rw | [1:0] | 1 | gain (always from here) |
| 0x4 | rw | [6:0] bias, osc, pre, fll, ss, cmp, cmp_inv | 0 | enables when overridden |
| 0x5 | w | [4:0] | 0 | tracking threshold in DAC codes; 0: the measured one |
| 0x5 | r | [4:0] | 0 | threshold in use: the written one if non-zero, else the measured one (0 until measured) |
| 0x6 | r | [3:0] | 8 | trim code the sequencer holds |
| 0x7 | r | [4:0] | 16 | DAC code now |
| 0x8 | r | [4] clk lost since reset, a restart or a clear of lol; [3:0] state: 0 BIAS, 1 OSC, 2 SETTLE, 3 SEARCH, 4 STEP, 5 FLL, 6 SS, 7 ACQ, 8 TRIM, 9 TRACK, 10 FAIL, 11 MEAS | 0 | |
| 0x9 | r | [7] lock, [6] lol, [5] cal_fail, [4] trim_fail, [3] trim_done (set at the end of MEAS), [2] step taken, [1:0] step cause (1 rail, 2 inner) | 0 | status |
| 0xA | r | [7:0] | 0 | last window count |
| 0xB | r | [7:5] why_fail, [4:3] why the last lock was lost (1 window, 2 slip, 3 rail), [2:0] sequencer's band | 0 | |
| 0xC | r | [7:4] chopped code, [3:0] plain code | 0 | cold trim results |
| 0xD, 0xE | r | [4:0] | 16 | tracking DAC codes, plain and chopped; after MEAS and before the first pass, its two plain codes (at t, at the neighbour) |
| 0xF | r | [6:0] | 0 | enables the sequencer drives (before overrides) |

Register map changes on this landing: 0x5 resets to 0 and means "the measured threshold" (it was
a threshold of 2 from typical figures), is five bits wide and reads the threshold in use; 0x8
bit 4 (clk lost) and state 11 (MEAS) are new; why_fail 5 and 6 are new; trim_done is set after
MEAS, not after the cold trim.

The model's step mode writes 0x1 = band, 0x4 = 0x66 and 0x0 = 0x0d: band and enables overridden
(bias, osc, ss, cmp on) and the sequencer held.

## Checks and results

All figures here are from the Verilated or Icarus logic and the loop model, not from transistors.

| check | command | result |
|---|---|---|
| lint | `make logic-lint` (`verilator --lint-only -Wall`) | clean (one SYNCASYNCNET waiver on lol's asynchronous load) |
| synthesis | `make logic-synth` (Yosys read_slang, synth, check -assert, no gate on a port) | no error; 229 flops, 1377 generic cells (`stat`; 189 and 1126 before E6..E10); no port driven by a gate |
| reset test, Icarus (E7, E10) | `make logic-reset` | 7340 edges checked, reset_x = 0 of 16 ports, reset_wrong = 0, coverage complete |
| unreset registers (E10) | `make logic-reset-faults` | each of four patches caught, reset_x = 1 |
| counter crossing, Icarus (R8) | `make logic-cross` | 326 runs, 8150 windows, 0 counts off by more than 1, lock in 5.999 us at worst, no lol |
| logic bench | `bash benches/logic.sh`, the signoff bench `logic` | 29 cases, failures 0, one listed miss (the 12-codes case, below), reset_x 0 |

`make logic-test` runs the first five, 21 s of one core.

**Reset test (`tb/reset_tb.sv`).** Every input is unknown until reset, which is held 20 cycles with
clk running. Every port is checked 1 ns after every edge of clk, rising and falling, from the
first edge in reset to the end: unknown (reset_x, ports ever X or Z) and, in reset, off its reset
value (reset_wrong, the table under Ports). After release a stand-in plant drives ckcnt at the
target, flags low and pe from a comparator of 8 DAC codes a trim step with 1.5 codes of offset;
the bus reads address (cycle mod 16), so each register is read every 16 cycles. The run goes
through acquisition, the cold trim, MEAS, six tracking passes, a one-cycle slip (loss of lock,
lol) and back through the FLL to lock and 700 cycles of tracking; reset_cover_missing counts the
states ACQ, TRIM, MEAS and TRACK not read back from register 0x8, and lol not seen. The bench
counts these three as its case reset_test_e7_e10.

**Unreset registers (`tests/faults/reset_off_*.patch`).** Each patch, applied by `make
logic-reset-faults` to a copy of the RTL under build/logic/faults, takes the reset off one
register that is first written late: why_lol, code_c, dac_c, why_fail. The target fails unless the
reset test fails on every copy. These are the project's own tests, not signoff faults.

The crossing test runs ckcnt locked to clk at skews of -1 to +1 ns in 25 ps steps, each at four
starting phases of the counter, plus two runs drifting 1 ps a cycle; every bit that changes within
+/-60 ps of a clk edge lands in the first flop either way at random (fixed seed). It fails a binary
(non-Gray) crossing: 95 counts off, 5 losses of lock. It counts fewer windows than before E6
because windows now stop outside the reading states.

The logic bench (`tb/logic_bench.cpp`) runs the loop model (`model/`) around the Verilated logic,
one cold start a case, with the parameter sets in `tests/cases/logic_*.txt`, written by
`tb/logic_params.py` from the model's typical sample set. That set holds the first landing's
schematic figures at typical (osc, loop, detector, helper and quad benches) until the model
bench's fits exist; the sets below change only what each case needs and say so in their `source`.

| case | set | checks | result |
|---|---|---|---|
| normal lock | typ | lock within 10 us, held 8 us through trim, no step, count 64 | band 3, 0.512 V, lock at 5.992 us |
| unreachable, slow bands | typ x 0.88 | cal_fail, lock never high, cause 1 | cal_fail at 4.20 us (band 0) |
| unreachable, fast bands | typ x 1.12 | same | cal_fail at 4.20 us (band 7) |
| 20 MHz offset after handover (C14) | typ | lock drops within two windows, lol | dropped after 0.99 us, by a slip (the count stays within 64 +/- 1) |
| divider delay +300 ps over 10 us (C14) | typ | lock holds, no lol | held |
| divider delay stepped +200, 240, 260, 300 ps in lock (R9) | typ | lock holds, no lol, FLL pump off, wander within 1 ps over the second microsecond after each step | held, FLL off, 0.000 ps (the model has no noise: the check shows only that nothing pulls) |
| adjacent bands 6.21 / 6.335 GHz | second review case 5 | search ends in the upper band, no step | band 0, 0.700 V |
| trim, warming to 0.7 and 0.9 V | typ (3 degrees a volt) | threshold written (the override), I/Q within 2 degrees | worst 0.52 degree; trim 6, 5, 5 |
| trim, warming, 10 degrees a volt | typ, iq_dvctl 10 | same | worst 0.86 degree; trim 6, 4, 2 |
| trim end code (C17) | typ, iq_raw 12 | cal_fail, trim held at 8, lock stays | as stated |
| band boundary (R7) | 2% steps, band 4 at 6.400 GHz | search ends in band 4, no step | band 4, 0.600 V |
| FLL pulses near a band's top (R11) | typ x 0.941, target 0.72 V in band 0 | lock, no band step | lock, no step |
| FLL pulses near the rail (R11) | typ x 0.920, target 0.88 V in band 0 | lock, no rail retry | lock, inner flag ignored (no faster band) |
| C20 slow case | 0.51 GHz/V, 2% steps | search in band 3, rail retry to band 2, inner ignored, lock within 7.6 us | lock at 7.592 us, 0.799 V |
| registers | typ | 12 checks: reset values, read back, overrides, hold, clear lol, restart | all met |
| restart at 64 offsets (E6) | band7: 2% steps, band 7 at 6.43 GHz | a restart written 0..63 cycles after lock locks again in band 7, no cal_fail | 64 of 64 |
| loss of lock at 64 phases (E6) | typ | a 20 MHz offset 0..63 cycles after lock: lock drops, locks again, no sooner than two windows after handover | 64 of 64; least 1.290 us from handover to lock |
| threshold, typ, lowest / highest slope (E8) | trk_typ_lo, trk_typ_hi | register 0x5 left at reset: threshold in use = measured + 1 within floor..ceil of the true step + 1; warming to 0.7 and 0.9 V; lock, no lol, no cal_fail; I/Q within 2 degrees; the trim never steps back | 6.42 codes a step: 7; 9.58: 10; worst 0.90 / 0.62 degree; trim 6, 4, 2 |
| threshold, slow (E8) | trk_slow_lo, trk_slow_hi | same | 6.90: 8; 9.10: 10; worst 0.90 / 0.62; trim 6, 4, 2 |
| threshold, fast (E8) | trk_fast_lo, trk_fast_hi | same | 6.75: 7; 9.25: 10; worst 0.90 / 0.62; trim 6, 4, 2 |
| threshold at 4 codes a step (E8) | trk_n4 | same | 5; worst 0.90; trim 6, 4, 2 |
| threshold at 12 codes a step (E8) | trk_n12 | same | **miss**: threshold 13, worst 0.62, trim 6, 4, 2, but cal_fail with why_fail 6 (a tracking search on code 0) |
| a tracking search on an end code (E8) | trk_dac_end: slow, offset 3 trim steps | cal_fail, why_fail 5 or 6, lock stays; an end code read | why_fail 6, plain 1 and chopped 0 |
| a MEAS search on an end code (E8) | trk_meas_end: slow, offset 4 trim steps | cal_fail, why_fail 5 or 6, lock stays; with 5, trim_fail and the trim held | why_fail 5, trim held at 5 |
| clk stopped (E9) | typ | the reference stopped 2 us after lock, the oscillator 9% slow: lock 0 and lol 1 within 1 us and still so 20 us later; lock again within 12 us of its return | 0.11 us; lock again 3.35 us after the return |
| reset test (E7, E10) | Icarus | reset_x 0, reset_wrong 0, coverage complete | all met |

The warming cases move vctl by lowering the oscillator's frequency 20 MHz a microsecond (the
model's offset knob) until the loop has carried vctl to 0.70 V, hold 15 us, then on to 0.90 V
and hold 15 us, after the cold trim (and MEAS). The C20 case reproduces the review's end of search
(a band 3.6% low) by running the search with the oscillator 3.6% fast and removing the offset when
the FLL starts. The typical set's iq_dvctl (3 degrees a volt) is a placeholder, not a measurement.

The threshold sets take the comparator's slope at the plates from the quad bench's samples
(docs/quad.md: 20.8..31.0, 6.6..8.7 and 37.7..51.6 mV a degree at typ, slow and fast), a trim
step of 0.61 degree and a DAC step that gives 8 codes a trim step at each corner's mid slope (the
DAC injected ahead of the preamplifiers, so its step in degrees holds over corners), so the
corner's spread of slopes gives 6.4..9.6 codes a step; trk_n4 and trk_n12 set the DAC step for 4
and 12 codes at slow's lowest and fast's highest slope. The comparator's offset is half a trim
step (plus on the lowest slopes and the two end cases, minus on the highest), three steps in
trk_dac_end (slow sample 7's plain and chopped codes 10 and 4) and four in trk_meas_end. iq_dvctl
is 6 degrees a volt, a placeholder that makes the trim take four steps. These are design points,
not the comparator's measured figures. The redrawn offset DAC (E25, docs/quad.md "Offset DAC")
gives 4.9..9.4 codes a mean trim step and 3.8..7.2 a local step over the quad bench's samples at
three corners; the cases' 4 and 12 bound that, and are not yet refitted to it.

**The miss at 12 codes a step.** The DAC's 31 codes span 1.33 trim steps each side of code 16.
With half a step of offset, the plain search reads `16 - u - 6` codes for an error of u codes;
tracking steps when |u| passes about 6.5, and the warming moves u by about 4 codes in one 3.2 us
pass (0.21 degree), so the plain search reaches code 0 before the step and the logic reports
why_fail 6 as designed. Tracking goes on and the I/Q error stays within 0.62 degree. The warming
rate is the bench's, not a measured one; the case is kept as a listed miss (docs/failures.md):
`tests/cases/logic_misses.txt` names it with its reason. A listed case still runs and prints
`MISS, listed`, and is counted in listed_misses, not in failures; a listed case that passes counts
as a failure until its line is taken out.

**Before the repairs.** The new cases, run on the RTL before this landing (the same bench without
the MEAS end-code case and the reset case; model and sets as above):

| repair | case | before | after |
|---|---|---|---|
| E6 | restart at 64 offsets | offset +10 ends in cal_fail in band 4 | 64 of 64 lock in band 7 |
| E6 | loss of lock at 64 phases | phase +19 declares lock 0.660 us after handover, one real window | least 1.290 us |
| E7 | `make logic-synth` | bias_en, osc_en, pre, fll_en, ss_en, cmp_en, cmp_inv, band and trim driven by gates | no port driven by a gate |
| E7, E26 | reset test | reset_wrong 1 (bias_en high in reset); gain 1 and trim 8 were already right | reset_wrong 0 |
| E8 | threshold cases | register 0x5 reads 2 at 4.0..12.0 codes a step; the trim steps back 2 to 8 times in seven of eight | threshold 5..13, no step back |
| E8 | DAC end code | why_fail 0: no failure | why_fail 6 (and 5 in the MEAS case) |
| E9 | clk stopped | lock 1 and lol 0 20 us after the stop | lock 0, lol 1 after 0.11 us |
| E10 | old reset test (53 ns and 2.1 us, one random address) with each of the four patches | reset_x = 0 on all four | new test: reset_x = 1 on all four |

The bench prints `failures` (missed checks plus crashed cases), `cases` (cases run to the end),
`reset_x` (from the Icarus reset test) and the figures lock_us_typ, lock_us_c20,
lol_after_offset_us, iq_worst_deg_typ, iq_worst_deg_10deg_per_v, restart_offsets_missed,
lol_phases_early_lock, relock_least_us, clk_lost_us and iq_worst_deg_trk_*; it exits non-zero when
the build, the reset test or a case crashes, or the reset test's output is missing. It takes 6.2 to
6.9 s of one core, against 0.7 s for the bench before this landing, run side by side in the same
hour (about 0.1 minute more).

Fault: `tests/faults/logic_tie_reversed.patch` makes a count of exactly 64 go to the
higher-frequency half. The bench on a patched copy: 3 failures of its own (band boundary ends in
band 3; C20 ends the search in band 2 and takes the inner step to band 1) beside the listed
12-codes miss: failures 3, listed_misses 1.

Not run: the OpenROAD flow (later; lol's flop needs a set and a reset, sg13g2_sdfbbp, and the
monitor's ckcnt domain its constraints); a gate-level run for enable glitches (E7's test in the
review, once the flow exists); the logic on transistors; the lock-time rows at slow and fast (the
model's, with fitted sets).

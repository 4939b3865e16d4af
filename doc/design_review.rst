Design review table
===================

Every finding of the four reviews: the review of the plan (R1 to R11, Fortiq design review), the
second review of the plan (cases 1 to 5), the review of the first cut (C1 to C21) and the review
of the logic, model and corners (E1 to E28). Each row gives the failing case in brief, its
severity, the fix or the reason for none, the test or run that covers it, and its status from a
named run. Runs are schematic transistor runs in ngspice 45 unless they name the loop model.
"This landing" is the closing CI run of issue 14's landing (README, "Results"); "signoff sim"
runs were made while designing, one bench at a time.
Status words: met (the test passes at the corners named), open (the test runs and misses; the row
is in ``signoff/pending`` with its figure), not run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - inverting pairs and a crossed return put 540 degrees round the loop
     - blocks the oscillator
     - the crossed return is the one inversion; pairs non-inverting; 4 x 45 + 180 = 360 degrees in
       each cell's header
     - osc bench: .ac with the loop broken at the coupler (gain_6g4, gain_mode2), g1 -> g3 phase
     - met at band 3, vctl 0.6 V: gain 2.51 / 2.04 / 2.96 (typ / slow / fast) against 2, g1 -> g3
       91.3 / 94.4 / 87.8 degrees (osc bench, this landing's CI run); other bands and vctl not
       measured
   * - R2
     - a lumped section's phase is 2 asin(w sqrt(LC)/2); whole-section taps give 5x the Kvco
     - blocks cover_high at slow
     - sqrt(LC) = 18.9 ps; taps at 0.15 of a section
     - osc bench: fine range, Kvco and band steps per band at every corner
     - met: fine range 7.92..8.09 / 6.25..6.63 / 8.07..8.29 %, adjacent band steps 1.45..1.80 /
       1.59..1.94 / 1.37..1.61 % (osc bench, this landing's CI run)
   * - R3
     - 191 mV a side at most, no headroom at 1.14 V
     - blocks slow
     - choke-fed drain line, steering outside the RF stack, amplitude loop
     - osc bench at slow: amplitude a side, least Vds - Vdsat
     - open: 274 mV at d4 at slow; least Vds - Vdsat 86 mV at the start point but 11 mV over the
       sweep (osc bench, this landing's CI run)
   * - R4
     - the rows judge the -3 dB bandwidth, not the crossover; spread too wide
     - blocks bandwidth
     - crossover near 3.8 MHz, zero fc/6, pole 8fc; the filter and ss_pump re-sized on the
       measured local Kvco (C19)
     - model bench: bandwidth, peaking, per gain code, at every corner; model unit test on the
       nominal loop
     - met: 5.51 / 3.90 / 5.88 MHz, 0.87 / 0.95 / 0.98 dB at typ / slow / fast (model bench, CI
       run of this landing)
   * - R5
     - 20 fF on d4 while tracking only: a -24 dBc spur
     - blocks ref_spur
     - dummy sampler clocked the other way
     - spur bench: track-versus-hold frequency with and without the dummy
     - met: +0.17 / +0.01 / +0.16 MHz with the dummy at typ / slow / fast, +30.0 without it at
       typ (spur bench, vctl held by a source, drift-balanced halves, CI run of this landing; the
       no-dummy run is at typ alone for CI's cost, +23.9 / +27.8 at slow / fast by signoff sim of
       the spur bench before its R5 run was shortened)
   * - R6
     - bias_en gated ref_buf: clk never ran, reset never released
     - deadlock at power-up
     - bias core, ref_buf, ref_div2 always on
     - ``make powerup`` at typ, slow, fast
     - met in the first landing (clk 8 / 13 / 13 ns after the ramp); not rerun on this landing's
       cells (bias_gen and ref_buf are unchanged)
   * - R7
     - 32-cycle windows and eight lock windows: 8.8 us, 11.3 with a retry
     - blocks lock_time
     - 64-cycle windows, a tie rule, two lock windows, one band step at most
     - model ``--sweep`` (72 cold starts over one band step and 8 ckcnt phases); logic bench's
       boundary case
     - met (model): 72 of 72 locked in 5.99 us, no band step; the boundary case ends in band 4
   * - R8
     - Gray bits change inside the synchroniser's aperture: false loss of lock
     - false lol
     - ref_div2 on the falling edge; counts within +/-1
     - Icarus crossing test, skews -1..+1 ns
     - met: 326 runs, 9128 windows, no count off by more than 1, no lol (``make logic-cross``)
   * - R9
     - the FLL rests at its dead zone's edge and fights the sampler
     - wander 7-8 ps
     - the FLL pump off after handover
     - loop runs with the divider preset so the PFD error starts at 200..300 ps
     - met in the model: the logic bench's R9 case steps the divider's delay by +200, 240, 260 and
       300 ps in lock; lock holds and the FLL pump stays off (model, not transistors). Not run on
       transistors: the loop bench starts after handover
   * - R10
     - the swapped search keeps the comparator's offset
     - blocks iq_spacing
     - chopped search (XNOR, I and Q exchanged, pe inverted), mean code
     - quad bench: both codes; a planted comparator offset
     - met: 0.05..0.99 / 0.08..1.18 / 0.48..0.95 degrees after trim at typ / slow / fast, ten
       samples a corner, no end code (quad bench, CI run of this landing). The misses at slow came
       from the kit cells' chop drive (E17). The planted comparator fault (one upper-quad device
       at half its fingers, ``tests/faults/cmp_upper_half.patch``) fails the nominal chip's row
       iq_nominal (faults check, CI run of this landing)
   * - R11
     - rail flags from FLL pulses near the top of a band
     - false band steps
     - the window comparators watch C1, read after the FLL settles
     - logic bench: FLL pulses with the target at 0.72 and 0.88 V
     - met (model): no rail retry

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 25 20 18

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - the loop also closes at 720 degrees near 15.6 GHz
     - dividers fail
     - frequency-selective loss: padding through 25 ohm rppd
     - osc bench, row second_mode
     - met: 0.578 / 0.370 / 0.809 (osc bench, this landing's CI run)
   * - 2
     - lock declared while the loop slips cycles
     - false lock
     - slip (up or dn sampled by clk) gates lock and raises lol
     - logic bench: a 20 MHz offset after handover
     - met (model): lock drops 0.99 us after the offset, by a slip
   * - 3
     - the chopped trim keeps the XOR's input delay difference
     - blocks iq_spacing
     - I and Q exchanged between the XOR's ports in the chopped search
     - quad bench
     - met at three corners (R10's figures); the XOR is two Gilbert cells with I and Q in
       opposite roles, so the exchange is built in and inv only inverts
   * - 4
     - the spacing moves with vctl after a one-time trim
     - I/Q in lock
     - tracking trim on the comparator's offset DAC (C18)
     - logic bench: trim cold, vctl moved to 0.7 and 0.9 V
     - met (model): worst error 0.52 degree (0.86 with a 10 degree/V slope)
   * - 5
     - the band search ends at the edge of the fine range
     - no room for drift
     - inner flags at 0.45 and 0.75 V, one band step
     - logic bench: adjacent bands at 6.21 and 6.335 GHz
     - met (model): upper band, vctl 0.70 V

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - the preset search divided by a vctl never applied
     - blocks lock at typ
     - 100 Gohm leak on every node (rshunt) so the operating point converges with .ic; vctl read
       back, more than 2 mV off refused; no uic (docs/failures.md)
     - loop and spur benches
     - met: every run reads vctl back within 2 mV (loop, spur benches)
   * - C2
     - the whole top had no operating point (div_tspc)
     - blocks the loop bench
     - buffered TSPC stages, clear while osc_en is low
     - loop bench's closed run at every corner; helper unit bench
     - met: the closed run starts at typ, slow and fast
   * - C3
     - the loop bench refused slow and fast in CI
     - blocks lock_corners
     - the loop bench runs at every corner; the phase error set by a reference phase step at the
       first hold (the oscillator takes its start-up phase from the reference)
     - CI's lock_corners and lock_step_corners figures
     - met: the loop bench makes the specification's two runs at every corner; wander 0.144 /
       0.554 / 0.145 ps, step 33.4 / 32.5 / 30.4 ps from the settling run, 11.1..11.5 minutes of
       one core a corner (loop bench, CI run of this landing; docs/model.md)
   * - C4
     - weak-inversion steering: Kvco peaks at vref
     - blocks bandwidth
     - degenerated steering pair, 7.5 kohm rppd between split tails
     - osc bench: local Kvco per band; model bench
     - open in part: local Kvco over 0.5..0.7 V 1.12..1.32 / 0.70..0.89 / 1.45..1.66 GHz/V
       against 0.71..1.07; at fast the frequency barely moves over 0.3..0.5 V (-0.12..-0.01
       GHz/V) (osc bench, this landing's CI run)
   * - C5
     - tails without headroom at slow; gain 1.22
     - blocks coverage at slow
     - 15 % floors, wider tails, replica bias
     - osc bench at slow
     - met for coverage (5.794 / 7.008 GHz at slow, gain 2.04); headroom open (11 mV over the
       sweep) (this landing's CI run)
   * - C6
     - railed start-up bias: second mode 1.08 at fast
     - blocks second_mode
     - start-up replica from ib_osc; no railed gate
     - second_mode, gain at 6.4 GHz
     - met: second mode 0.809 at fast, gain >= 2.04 at every corner (this landing's CI run)
   * - C7
     - sampler Vgs up to 1.4 V; boosted node without DC path
     - reliability
     - Mon's gate to vb while tracking; clocked Mb and Mc2; rhigh DC path
     - sampler unit bench: largest Vgs and Vgd a cycle
     - open by 15..24 mV: 1.214 / 1.158 / 1.270 V Vgs, 1.219 / 1.164 / 1.275 V Vgd against 1.2 /
       1.14 / 1.26 V, a brief excess while holding (docs/sspd.md)
   * - C8
     - quad bias branch leaves 0.29 V on its PMOS
     - quad at slow
     - bias_gen's current straight into quad_buf's diode
     - quad bench at slow: least Vds - Vdsat
     - open at slow: bias_gen's outputs 0.30 V over Vdsat, but the buffers' driver tail 16..46 mV
       (quad bench, signoff sim; docs/quad.md)
   * - C9
     - dead zone 123..590 ps over corners
     - handover at slow
     - dead zone from the difference pulse through an rppd and cap_cmim delay
     - PFD unit bench at every corner
     - met: 216 / 275 / 168 ps (typ / slow / fast), 1.64:1 (PFD unit bench)
   * - C10
     - comparator without headroom at slow
     - trim at slow
     - lower pairs biased 0.37 V below vdd; preamplifier re-biased
     - quad bench at slow: slope, pe changing sign
     - met for slope: 6.6..8.7 mV a degree at the plates at slow (20.8..31.0 typ, 37.7..51.6
       fast) with preamplifier 1b ahead of them; open for headroom: least Vds - Vdsat of the pairs
       and tails -125..93 / -167..46 / 57..99 mV and pairs' least Vds 1..259 / 1..227 / 222..243 mV
       at typ / slow / fast against 200, read at clk's mean level, where a steered-off pair reads
       near 0 V (quad bench, signoff sim of ten samples a corner; docs/quad.md)
   * - C11
     - no duty correction
     - I/Q and duty rows
     - an always-on duty loop in each buffer
     - quad bench: duty and both edge spacings per sample
     - met: duty 49.68..50.29 / 49.56..50.39 / 49.77..50.31 % before trim, every sample giving a
       row value (quad bench, CI run of this landing)
   * - C12
     - CDS plates float at the operating point
     - fast samples fail
     - plates reset while clk is low
     - every quad sample completes
     - met: 31 of 31 runs complete, 30 samples and the nominal chip (quad bench, CI run of this
       landing)
   * - C13
     - bank bit 0 nearly idle; sides unequal
     - band step over 2 %
     - bit k is 2^k unit cells, both sides equal
     - osc bench: adjacent band steps, bit ratios
     - met: steps 1.37..1.94 %, bit ratios 2.01..2.06 (this landing's CI run)
   * - C14
     - slip threshold inside the divider's drift
     - false loss of lock
     - slip sampled by clk 2.5 ns after the reference edge
     - logic bench: 300 ps drift in lock; 20 MHz offset
     - met (model): lock holds under the drift; drops after the offset
   * - C15
     - trim range tight at slow; bench held I at code 13
     - I/Q at slow
     - lag pin and 0.8 degree steps; the bench at I code 8 and 6.4 GHz
     - quad bench: raw error and both codes
     - met for reach: untrimmed 0.75..2.65 degrees at slow in the product's band 3 (0.23..1.79
       typ, 0.07..1.99 fast, worse edge), within the trim's 5.2 degrees below code 8 and 3.5 above;
       the bench holds I at code 8 as the logic does, no retry (quad bench, CI run of this
       landing)
   * - C16
     - duty split adds to the worse-edge spacing
     - I/Q row
     - duty loop in each buffer
     - quad bench: the split per sample
     - met in the settled window (50..55 ns): 0.00..0.44 % at typ, 0.01..0.42 at slow, 0.01..0.43
       at fast against 0.5 (quad bench, CI run of issue 13's landing); one duty loop a buffer, no shared
       sense path (E20); the planted 1 % duty fault is not built
   * - C17
     - plain and chopped searches cannot both reach their flip points
     - I/Q at slow
     - an end code is a trim failure (logic: cal_fail, trim held)
     - logic bench's end-code case; quad bench
     - met in the logic (model); quad bench: the project's row trim_end_codes, 0 in all thirty
       samples at three corners (CI run of this landing)
   * - C18
     - a tracking trim on the output code moves the lanes' clocks
     - I/Q in lock
     - 5-bit offset DAC in phase_cmp; the trim steps once past half a step
     - logic bench's warming case
     - met (model); the quad bench in lock with tracking is not run
   * - C19
     - fine range, Kvco and filter budgets do not fit
     - bandwidth, overlap
     - R 3.5 kohm, C1 80 pF, C2 1.5 pF and ss_pump's Gm set by the model over the measured Kvco
       0.80..1.58 GHz/V
     - model bench at every corner
     - met: 5.51 / 3.90 / 5.88 MHz (model bench at typ / slow / fast, CI run of this landing);
       local Kvco at the lock point 1.02 / 0.72 / 1.33 GHz/V (model bench's fits)
   * - C20
     - rail retry and inner step followed two rules
     - cal_fail on a reachable reference
     - one band step at most
     - logic bench's slow case
     - met (model): rail retry, inner flag ignored, lock at 7.59 us
   * - C21
     - the reference edge drifted for microseconds
     - blocks lock_typ
     - ref_buf coupling 20 ns; benches start the reference at its mean level, the spur bench a
       quarter period into a half (docs/failures.md)
     - loop bench: ref_drift_ps
     - met: 0.0002 / 0.0007 / 0.00003 ps over the settling run's last ten cycles at typ / slow /
       fast (loop bench, s_ref_drift_ps, CI run of this landing)

Review of the logic, model and corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - E1
     - the jitter estimate leaves out the tuning path (0.240 ps becomes 1.26)
     - jitter row near its limit
     - the tuning path's noise referred to vctl in the model bench; a quiet bias network
     - model bench
     - model bench's tune deck (nt and ns held): 108.9 nV/rtHz at 1 MHz, 52.1 at 10 MHz, 40.8
       white, corner 6.1 MHz, 61 / 20 / 12 %; model.rj_ps 1.267 ps at typ (signoff sim):
       jitter met, jitter_stretch missed; the quiet bias network is issue 15's
   * - E2
     - model_match reads Kvco and the frequency from the closed run it is judged against
     - model_match at fast
     - Kvco from block runs, the frequency from an open run with the samplers held
     - loop bench
     - met in part: Kvco and the clocked 6.4 GHz point from the model bench's oscillator run,
       the kick's phase part from a kick run at five hold phases; nothing from the transistor
       run's closed cycles; model_err_pct 8.41 / 10.22 / 10.62 % (loop bench, signoff sim, three
       corners; CI run of this landing). Open: the frequency is the clocked run's mean over hold
       phases, not a held run: a held run's frequency follows the sampler switch's leaking boost,
       2.6..7.9 MHz off the clocked run (docs/failures.md, "the frequency at the preset from a held
       run, tried and not kept")
   * - E3
     - in-band noise at 1 MHz only; the pump's flicker corner near 2 MHz
     - jitter shape
     - every in-band source as a spectrum with its flicker
     - model bench
     - built: sampler kT/C, ss_pump, ref_buf and loop_filter as spectra on 10 kHz..100 MHz;
       ss_pump 7.1e-23 A^2/Hz at 100 kHz, 1.03e-23 at 1 MHz, corner 1.9 MHz (model bench, typ)
   * - E4
     - typed guesses printed as figures
     - figures' honesty
     - no typed figure; gain scalings measured or gone
     - loop and model benches
     - met: typed settings (band, preset, run lengths) are no longer printed as figures;
       bw_mhz_gain0..3 and the typed pump gains are gone (ss_pump has no gain input; a pending
       row says so) (loop and model benches, signoff sim)
   * - E5
     - noise notes and plots from old or typed parameters
     - figures' honesty
     - plots from the CI run's fits
     - docs/noise.md, docs/plots
     - met: noise_typ.png and model_lock_typ.png drawn by ``make model-plot`` from the model
       bench's typ fits of the CI run of issue 14's landing (tests/cases/model_params_fit_typ.txt);
       docs/noise.md to date with named runs
   * - E6
     - a window ending on the edge where the state starts a new one is read as the new one
     - cal_fail on a reachable reference; early lock
     - a window runs only from a start by the state that reads it
     - logic bench: restart at 64 offsets, loss of lock at 64 phases
     - met: 64 of 64 restarts relock in band 7 (before: offset +10 ended in cal_fail); no early
       lock at 64 phases, least relock 1.290 us (before: lock 0.660 us after handover at +19)
       (logic bench, model and Verilated logic)
   * - E7
     - enables decoded from a binary state glitch at a state change; bias_en 1 in reset
     - power-up, dividers cleared
     - every output from a flop, enables reset to 0
     - ``make logic-synth`` (no port driven by a gate), the Icarus reset test
     - met: no port driven by a gate (before: 9); reset test 7,340 edges, reset_x 0, reset_wrong
       0 (``make logic-test``); a gate-level run of the flow's netlist is not made (no flow yet)
   * - E8
     - the tracking threshold a reset constant from typical figures
     - I/Q in lock at slow
     - the threshold measured on chip as the DAC codes of one trim step after the cold trim; a
       DAC search on 0 or 31 a failure
     - logic bench: threshold cases at three corners, at 4 and 12 codes a step, end codes
     - met in 10 of 11 cases: thresholds 5..13, no trim step back (before: 2 at every step, steps
       back in 7 of 8); at 12 codes a step the tracking search ends on code 0 (why_fail 6),
       a listed miss (tests/cases/logic_misses.txt; logic bench)
   * - E9
     - lock held with the reference stopped
     - lock flag
     - a clock monitor in the ckcnt domain
     - logic bench: clk stopped after lock, ckcnt 9% slow
     - met: lock 0 and lol 1 0.11 us after clk stops, relock 3.35 us after it returns (before:
       lock 1, lol 0 after 20 us) (logic bench)
   * - E10
     - the reset test samples twice and never leaves the band search
     - reset_x row
     - every output on every edge through lock, trim, tracking, at every address
     - Icarus reset test; four unreset registers as patches on a copy (``make logic-reset-faults``)
     - met: each of the four patches fails the test (reset_x 1; before: 0 on all four)
   * - E11
     - bias_gen's constant-gm current spreads 30..81 uA over the crossings; d4 113 mV at ss, 1.14 V,
       -40 C
     - no lock at a crossing
     - V/R currents for every I x R block; the amplitude detector against a replica
     - make crossings; a crossing bench
     - open: not built (issue 15); docs/crossings.md's last run
   * - E12
     - off bank switches see 1.41..1.49 V across gate and drain
     - reliability
     - off nodes near vdd/2
     - osc and quad benches: largest terminal-pair voltage
     - open: not built (issue 15)
   * - E13
     - the tail diode's drain at a fraction of the supply: 11 mV of Vds - Vdsat at slow
     - headroom at slow and the crossings
     - a replica of pair and tail sets the drain
     - osc bench: least Vds - Vdsat
     - open: 73 / 11 / 53 mV (osc bench, CI run of issue 13's landing); redesign is issue 15's
   * - E14
     - the steering slope follows the amplitude loop's current: Kvco 0.73..1.71 GHz/V
     - bandwidth spread
     - a fixed V/R steering current
     - osc and model benches: local Kvco
     - open: not built (issue 15)
   * - E15
     - precharge joins 80 pF at 0 V to vref
     - first band decision
     - C1 from its own divider
     - a precharge bench; the model's timing
     - open: not built (issue 15)
   * - E16
     - the dummy sampler's outputs float; four cells lack wire loads
     - operating point; wire-load rule
     - a DC path; wire-load estimates
     - netlist review in the benches
     - open: not built (issue 15)
   * - E17
     - the kit cells' xor2 and inv moved the XOR's tail with slow, unequal edges
     - iq_spacing and trim at slow
     - a sized complementary m/mb driver of 42 kit devices from rst: splitter, a crossbar of
       transmission gates on inv, two equal chains whose weak pairs cross together
     - benches/phase_cmp_chop.sp; quad bench at slow
     - met: edges 31..47 ps, m and mb within 3.0 ps at three corners (unit deck); slow samples
       0.08..1.18 degrees after trim, no end code (quad bench, CI run of this landing)
   * - E18
     - the first CDS period and the first after the chop read unsettled; pe read at 1 ns
     - trim decisions
     - clk from t = 0 at its mean level; the first trial of each search one period later; pe
       read 1 ns after the decision when within 10% of a rail, else on the rising edge
     - quad bench (pe_unresolved); --two-periods and --full runs
     - met: on nine samples every code equals the whole deck's (docs/quad.md, "Cut deck against
       full deck"); one trial of the ten slow samples read on the rising edge
   * - E19
     - duty, split, untrimmed spacing, swing and supply read at 15..19 ns
     - duty split, iq_untrimmed
     - read in the window before the first decision, now 50..55 ns, after the start's 26 ns and
       the handover's settling
     - quad bench
     - met: the raw window lies within 0.045 degree and 0.013% of the replay's 60..95 ns mean
       (Q held, seeds 1 and 2; docs/quad.md, "What the replay carries")
   * - E20
     - duty split 0.71% at slow; buffer tail 25 mV; buffer supply over budget
     - I/Q margin, power
     - a shared or chopped duty sense; tail headroom; supply within 3.5 mA
     - quad bench
     - open: split 0.01..0.44% settled; buffer tail 11..42 mV at slow; 4.2..4.6 mA a buffer at
       fast (quad bench, signoff sim of ten samples a corner)
   * - E21
     - a sample's draws change with any edit ahead in the deck
     - samples not comparable
     - bias_gen, the buffers and phase_cmp first in every quad deck; the start's stand-in for
       phase_cmp takes its draws
     - quad bench: each sample compares delvto and factuo of the oscillator's first device and
       the deck's last in the start against the whole deck's netlist
     - met: equal in every sample run (quad bench, CI run of this landing)
   * - E22, E28
     - CI used 103..107 of its 120 minutes; the budget left out osc, spur, the crossings and the
       drawn core
     - no room for the drawn core and the flow
     - the closed loop's rows first; the loop bench's two runs; the quad bench's cut (the start
       without phase_cmp, the replay on the taps); the model bench in one oscillator run; faults
       aimed at short runs
     - the closing CI run's minutes a bench and corner (README, "Results")
     - met on an 8-core AMD EPYC: clean-clone `.ci/run` 20.0 minutes of wall time, about 123
       of one core, against 35 and 250 (README, "Results"); on a 2.0 GHz Xeon the same benches
       took 35.1..47.5 and 217..279, and the quad bench's 100 for 30 samples is missed there
   * - E23
     - a tail-bias pole that keeps 60 degrees lifts bandwidth and peaking past their rows
     - bandwidth, peaking
     - quiet the tuning path by degeneration and length; any pole at 60 MHz or above, in the model
     - model bench
     - open: no pole in the design and none in the model; the quiet tuning path is issue 15's
   * - E24
     - an open run with the samplers clocked already holds the kick; the kick moves with phase
     - model_match
     - the kick as frequency against hold phase from block runs; F from a held run
     - loop bench: kick run at five hold phases; model's kick term
     - met in part: the kick's phase part fitted (0.040 / 0.232 / 0.063 MHz amplitude at typ / slow
       / fast) and carried by the model and the settling run; F is the clocked run's mean over hold
       phases, which carries the mean kick once; no held run (loop bench, signoff sim)
   * - E25
     - at 1 mV a code one trim step spans 10..47 DAC codes; the tracking search clamps
     - I/Q in lock
     - the offset DAC on the XOR's loads, its units on a strong-inversion copy, so a code holds its
       degrees over corners
     - quad bench with FORTIQ_QUAD_DAC=1; model bench's cmp deck
     - met in part: 4.9..9.4 codes a mean trim step at three corners, all samples (before
       4.0..39.3); 3.8..7.2 over the local step, three chips under 4 (pending dac_local_step; quad
       bench, signoff sim and hand runs)
   * - E26
     - outputs reset to 0 would set gain x0.7 and trim to an end code
     - bandwidth, peaking, lanes' clocks
     - enables reset to 0, gain to x1, trim to 8
     - Icarus reset test (reset values in reset)
     - met: reset_wrong 0 (make logic-test); ss_pump has no gain input yet (pending ss_pump_gain)
   * - E27
     - the phase comparator's pairs 86 mV into triode on 80.8 uA at fast, hot, low supply
     - quad at the crossings
     - a V/R current or a replica-set level
     - make crossings
     - open: not built (issue 15)

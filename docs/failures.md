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

## dvco: steering pair has no headroom around vref = 0.6 V
Symptom: a PMOS steering pair (4u to 12u x 0.26u, 100 uA) needs its sources at 1.15..1.25 V with vctl = vref = 0.6 V (dc sweep, typical, slow, fast): above the 1.14 V supply.
Cause: SG13G2 lv devices need Vgs of 0.45..0.65 V at these densities; a pair centred on 0.6 V fits neither a PMOS (source above vdd) nor a strong-inversion NMOS (source below 0.1 V).
Fix: NMOS pair 4u x 0.26u in weak inversion (source near 0.2 V), turned round by PMOS mirrors into the tail diodes. Its linear range is only about +/-0.1 V around vref, so Kvco is peaked at 0.6 V and flat beyond +/-0.15 V.
Run: hand dc sweeps of the pair, vctl 0.3..0.9 V, tt/27 C, ss/125 C, ff/-40 C, ss/-40 C.

## dvco: the 720-degree mode grew with the fundamental
Symptom: first transient (typical, band 3) beat between about 6 GHz and 13..20 GHz; the loop broken at the coupler (.ac, Middlebrook) crossed 0 degrees at 20.5 GHz with gain 2.1 and at 7.6 GHz with 1.7.
Cause: each section's coil is split at the tuning tap, which raises the lines' cutoff; the 720-degree mode sits below it with more gain than the fundamental. The line C was also short (fundamental 7.2..7.6 GHz).
Fix: line padding x1.5, RF pairs 40u (more C, more gm), and frequency-selective loss: the padding cap_cmim on every main node of both lines returns through a 20 ohm rppd, so its loss rises as f^2. Broken loop now 0 degrees at 6.46 GHz with gain 1.82 and at 17.5 GHz with 0.74.
Run: hand .ac of the broken loop at typical, osc_en high, amplitude loop railed (start-up bias).

## dvco: stage tails leave saturation at the crossings
Symptom: osc bench start run at typical: the tails' Vds - Vdsat dipped to -28..-43 mV over a cycle (pairs 171 mV and up).
Cause: gate bias at 0.8 vdd left the pairs' common source near 0.2 V at the zero crossings, below the 32u x 0.13u tails' Vdsat at 2.25 mA.
Fix: gate bias 0.85 vdd and tails 48u (Vdsat lower); the pairs keep over 100 mV.
Run: benches/osc.py start run, typical.

## Edge measurement: spur tests tighter than the method

- Symptom: `test_edges`, first run of the `spur` cases: 0.5 ps PM at 200 MHz read -39.9583 dBc for
  -39.9553 (K = 40) and -39.9647 dBc in a 20-cycle window; jitter_pp_ps 1.015 for 1.0; a 0.1 ps tone
  at 2 f_ref read -53.977 dBc for -53.935.
- Cause: the quadratic fit is not orthogonal to a tone over K whole cycles. It takes a part of order
  1/K^2 of the tone with it (3e-4 at K = 40, 1e-3 at K = 20), leaks 5.5e-4 of the f_ref tone into
  2 f_ref, and leaves a tilt of order 1/K in the residuals. Tolerances of 0.002 dB and 0.005 ps
  ignored that. The test's generator also ran the modulation on the undrifted edge time, while the
  measurement's DFT runs on the edge times themselves (0.6 % at 2 f_ref with 30 ps of drift).
- Fix: the generator modulates on the drifted time, as an oscillator does; tolerances from the
  method: 0.02 dB on spur_dbc, 0.002 ps on pm_ps and pm2_ps, 0.1 dB on a 2 f_ref tone 20 dB down,
  0.03 ps on jitter_pp_ps; the doubled modulation is still checked at 6.02 dB within 0.002 dB. The
  bias is stated in docs/interfaces.md.
- Run: `g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imeasure` build of `test_edges`, 49 passed and 4
  failed before the fix; 58 passed and 0 failed after.

## ss_sampler: kick on d4 of 5.8 fC a side at each reference edge
Symptom: with d4 at DC (no sine), 5.75 fC (ref rise) and 5.64 fC (ref fall) flowed from each of d4+ and d4- into the main and dummy samplers in the 350 ps after the edge; differential part below 0.001 fC (budget about 2 fC).
Cause: at track start the bootstrap puts Cb's bottom plate on the switch input through Mb, so the switch's gate charge (2 um switch, about 6 fC) is drawn through the 100 fF coupling cap from d4; the cell turning off at the same edge returns only part of its channel charge.
Fix: switch 2 um -> 1 um, Cb 60 -> 40 fF, discharge devices halved: 4.34 / 4.20 fC a side, still common mode and still above 2 fC. Open: bootstrapping from the hold side, or a smaller switch traded against held amplitude.
Run: benches/sspd_sweep.sh typ (zero-amplitude run), schematic, typical corner.

## ss_pump: Kpd 0.82 uA/rad where 1.25 was planned, with Gm 5.0 uS
Symptom: the phase sweep gave a fitted Kpd of 0.82 uA/rad with the pump's static Gm at 5.0 uS.
Cause: the held swing is 0.8 of d4's (100 fF coupling against 20 fF hold and parasitics), and the pump delivers only about half its static Gm times the held difference averaged over the 2.5 ns hold window (its output mirrors run at 2 uA and settle slowly; cause not yet isolated).
Fix: Rd 33 -> 19 -> 11 kohm (static Gm about 11 uS) gave Kpd 0.87 then 1.00 uA/rad (fitted), 1.03 local slope at the lock zero; still 20% short. Open: faster output mirrors (more current at the output, k = 0.2) before lowering Rd further.
Run: benches/sspd_sweep.sh typ, schematic, typical corner.

## loop_filter: rail_lo tripped 19 mV above its ladder tap
Symptom: with the ladder at 0.2795 V the low comparator flagged below 0.298 V (rail_hi at 0.915 V for a 0.920 V tap).
Cause: the 5-transistor comparator's balanced output sits away from the inverter's switching point, a systematic input offset of its limited gain.
Fix: ladder re-ratioed (taps 0.930 / 0.257 V): trips at 0.925 / 0.276 V typical.
Run: benches/sspd_dc.sp (DC sweep of vctl), typical corner.

## dvco: the coarse bank does not move the frequency
Symptom: osc bench, typical: the eight bands sit within 0.1% of each other (band 0 at vctl 0.6 V: 6.318 GHz, band 7: 6.324 GHz); the broken-loop .ac crosses 0 degrees at 6.38 GHz for both band 3 and band 7.
Cause: not found yet. The switch nodes between the bank's cap_cmim pairs have no DC path; a first guess (gate leakage floats them up so the switch never turns on) was tried with 40 kohm rppd pull-downs, which lowered every band to 5.74 GHz and still left band 0 equal to band 7, so the cause lies elsewhere. Not in the committed cells.
Fix: open. Coverage at typical currently comes from the fine range alone.
Run: benches/osc.py at typical (hand-set SIGNOFF_* variables); hand .ac of the broken loop, band 0, 3 and 7.

## quad_buf: tap pair starved
Symptom: with a tailed NMOS input pair (w=4u l=0.13u ng=4) on a 0.7 V tap, the tail node sat at 0.05 V and stage 1 drew 0.28 of its 0.7 mA; the driver's output swung 65 mV a side.
Cause: the kit's L=0.13u NMOS carries only 18 uA/um at Vgs 0.6 V and 45 uA/um at 0.7 V (halo devices: L=0.26u carries more at these biases), so a gate line biased at 0.6..0.8 V leaves no room for a tail.
Fix: the input devices became common-source with sources on vss, AC coupled (cap_cmim) into a driver biased from ib through a 7.5 kohm lift; the driver pair went to l=0.26u.
Run: hand decks t1 (op at tap bias 0.6/0.7/0.8 V, 3 ns transient at 6.4 GHz), typical.

## quad_buf: duty set by length mismatch
Symptom: output duty spread 48.7..51.4% over six mismatch seeds with a w=16u l=0.13u driver pair; doubling its width changed nothing.
Cause: the kit's mismatch has a 2 nm length term that does not shrink with width (1.5% of L at 0.13u); it set the driver's offset.
Fix: driver pair w=24u l=0.26u: duty 49.07..50.24% over the same seeds (buffer alone, source drive). The larger gate halved the trim range; the trim caps were doubled (range 3.1 ps, 7 degrees, LSB 0.47 degree).
Run: hand deck duty.sp, seeds 1..6, typical with mismatch.

## quad bench: Q buffer not settled at the first window
Symptom: Q duty 72% (10-15 ns) and 61% (15-20 ns), iq_raw 21 degrees, in the first full bench run.
Cause: the Q source starts at -90 degrees, so its buffer's coupling cap starts 0.15 V away from its running charge; 20 kohm x 250 fF settles too slowly.
Fix: bias feed of the driver gate 8 kohm (2 ns); first window moved to 25-30 ns.
Run: benches/quad.py --hand typ 1 --source-iq 0 (hand run, I/Q source in place of the oscillator).

## phase_cmp: crossbar PMOS wired with gate and source exchanged
Symptom: no phase sensitivity at the XOR (averaged output 6 uV at every spacing).
Cause: the crossbar's sg13_lv_pmos lines were written as d s g b; the kit's port order is d g s b.
Fix: lines reordered; the XOR then reads -13.8/-11.4/-8.8 mV at 84/90/96 degrees and chopping flips the sign.
Run: hand deck xor.sp, typical, nominal models.

## phase_cmp: stacked XOR's lower input far slower than the upper
Symptom: at 90 degrees the averaged XOR output is -11.4 mV against a slope of 0.41 mV/degree (28 degrees, about 12 ps of apparent skew), and it flips sign with inv, so chopping keeps it.
Cause: the lower pair's current enters the upper quad's sources through 1/gm of devices at 50 uA each (about 1 kohm) into about 30 fF; at 6.4 GHz that lags the lower (I) input by tens of degrees against the upper (Q).
Fix: not done. Proposed: exchange I and Q between the XOR's ports in the chopped search through matched switches (the asymmetry then changes sign and the mean code cancels it), and run the upper quad at more current.
Run: hand deck xor.sp, typical, nominal models, CML sources 0.1 V a side through 200 ohm.

## phase_cmp: comparator decides one way
Symptom: pe high at every spacing and both inv states, with -13.8..+13.8 mV between its inputs.
Cause: not found in the time given (nominal models, so not mismatch): the StrongARM's on node falls every cycle.
Fix: open.
Run: hand deck xor3.sp, typical.

## div2_cml: output never divides (symmetric start)
Symptom: in helper_unit (typical, 6.4 GHz) the divider's outputs stayed equal to within 10 uV; the differential output only carried clock feedthrough.
Cause: a perfectly matched CML latch pair started from its balanced DC point has no differential signal to regenerate; the simulator has no noise to break the tie.
Fix: the master's latch-pair device made 3% wider than its twin (few-mV offset, small against the swing).
Run: benches/helper_unit.sp, typical, 6.4 GHz, transient 42 ns.

## div2_cml: no regeneration, output follows the clock at 6.4 GHz
Symptom: with the tie broken, the output swing was 20 mV (0.7 kohm loads, 1.5 um pairs), then 43 mV at 6.4 GHz (1.2 kohm loads, 2 um pairs): the output crosses once a clock period, no division; cml2cmos and div_tspc then see no valid clock.
Cause: not found yet. Suspects: the tail-less clock devices leave too little steered current for a latch-pair gain above 1 within half a clock period, or the data and latch pairs leave the clock devices in triode at the output level near 1.0 V.
Fix: open. Next: operating point of each device over one clock cycle; a tailed latch with the clock level-shifted by the coupling cap; larger clock devices.
Run: benches/helper_unit.sp, typical, 6.4 GHz, transient 42 ns (supply current 0.74 mA in div2_cml, 0.30 mA in cml2cmos).

## fll_pump: off-state leakage of about 0.3 nA at the slow, hot corner
Symptom: with en low and no pulses, 0.33 to 0.55 nA at vctl 0.3..0.9 V (about 2 fC a 5 ns cycle) at slow (ss, 1.14 V, 125 C); 1 to 2 nA with dn held high. Enable switches of L = 1 um raised the dn-held case to 12 nA, so they went back to 0.26 um.
Cause: not isolated yet (subthreshold through two off devices in series, or drain junctions at vctl).
Fix: open: turn the current sources off with en as well (three devices off in series), then measure again.
Run: benches/fll_pump_unit.sp at typ, slow, fast (DC).

## fll_pump: up current below 100 uA near the top of the vctl range
Symptom: up current 96/93/69 uA at vctl 0.3/0.6/0.9 V (typical), 74/70/45 uA at slow; dn 93/105/106 uA typical.
Cause: three PMOS devices (source, enable, switch) in 0.3 V of headroom at vctl 0.9 V (0.24 V at slow).
Fix: open: a wider, shorter enable device or the enable moved into the source's gate.
Run: benches/fll_pump_unit.sp at typ, slow, fast (DC).

## ref_buf: ref/refb rising skew 6.5 ps at slow
Symptom: benches/ref_buf.sp at slow (ss, 1.14 V, 125 C): ref rises 6.5 ps after refb falls (typ 4.3, fast 3.9); falling-edge skew stays under 1 ps.
Cause: ref carries more load than refb (ref_div2 and the PFD's clock pin besides the sampler inputs), and the PMOS-driven ref rising edge slows most at slow.
Fix: not yet; candidates are an equal dummy load on refb or a stronger first driver stage (MD1) on the ref side only.
Run: benches/run_corners.sh ref_buf typ slow fast.

## phase_cmp: comparator decides one way (cause found)
Symptom: the comparator section alone, its inputs from DC sources through 20 kohm into 0.4 pF at 1.0 V common mode, set pe high for -10..+10 mV and decided the right way only beyond about 20 mV (typical, nominal models).
Cause: at the XOR's 1.0 V common mode the StrongARM's input pair ran 0.5 V of overdrive and pulled x1/x2 to ground within 50 ps, before on/op had parted; both outputs then hung near 0.6 V for about 200 ps, where unequal loads decided (q drove an inverter that qb did not).
Fix: a resistively loaded preamplifier (gain about 7, output common mode 0.6 V, its own 1.8 ns pole) ahead of the latch; latch devices doubled; equal inverters on on/op into a NOR latch with equal loads on q and qb. It decides +/-0.5 mV correctly at typ, slow and fast, input common mode 0.9 and 1.05 V.
Run: hand deck t1.sp, t1_ss.sp, t1_ff.sp (comparator section alone, nominal models).

## phase_cmp: a single Gilbert cell's ports 32 degrees apart
Symptom: with the I/Q exchange in the mux and 0.5 mA in one Gilbert cell, the averaged output at 90 degrees read -10.9 mV in both the plain and the chopped state (0.30 mV/degree): each search would land about 36 degrees from 90, beyond the trim, though their mean cancels it. A 0..180 degree sweep fitted -A cos(phi - 32 degrees).
Cause: the lower pair's current reaches the outputs through the upper quad's source nodes (1/gm into their C), a lag of tens of degrees at 6.4 GHz that 2.5x the current did not remove.
Fix: symmetric XOR: two Gilbert cells at 0.25 mA each, ports exchanged between them, summed on one pair of loads; each port line AC coupled to one lower gate and one upper gate pair. At 90 degrees the output reads -1 uV; 0.26 mV/degree; chopping flips the sign.
Run: hand deck xor.sp, xor3.sp (phase_cmp alone from CML sources, 0.13 V a side through 200 ohm and 100 fF), typical, nominal models.

## quad_buf: trim range 7 degrees, 9 with the input caps grown
Symptom: the trim caps on the driver's gate, grown 1.75x in area, gave only 9.4 degrees from code 0 to 15 (0.53 degree a step near code 8), and the output fell to 0.16 V pk-pk at code 15.
Cause: stage 1's pole (700 ohm into the coupling cap and the gate node) sits near 1.7 GHz, so added C there mostly attenuates; the coupling cap also divides the trim C by about 2.5.
Fix: the trim bank moved to the driver's outputs (200 ohm into about 130 fF, a pole near 6.4 GHz): LSB 7.3 fF, 11.5 degrees from code 0 to 15 (-7.0/+4.5 about code 8), steps 1.0 to 0.55 degree, 0.29 V pk-pk at code 8.
Run: hand deck trim.sp, buffer alone from a 25 ohm source, typical, nominal models.

## quad bench: the trim search never kept a bit
Symptom: on the oscillator (signoff sim quad, typ, nominal) both searches ended at code 0 although pe changed sign between trial 4 and trial 2 in both; a file named 0.6 appeared in the run folder.
Cause: in ngspice's control language `>` and `<` redirect output, so `let late = pe_now > 0.6` wrote to a file and left late equal to pe's voltage, which `if late = 0` never matched.
Fix: the comparisons became `gt` and `lt`.
Run: signoff sim signoff/fortiq.toml quad --corner typ --samples 0 -j 1 (nominal chip, typ).

## dvco: the coarse bank does not move the frequency (cause found, fixed)
Symptom: first cut, osc bench at typical: band 0 and band 7 within 0.1% (see the open entry above).
Cause: the bank's switch nodes had no DC path. In a bank bench of one bit alone (typical, tap at 1.02 V, .op then .ac at 6.4 GHz) the switch nodes sat at 1.10 V with the gate at 1.2 V: gate leakage pulls a floating node up to the gate, Vgs was 0.1 V, and the switch was off in both states (2.2 fF on, 2.4 fF off for the 69 fF bit).
Fix: each switch node pulled by a 20 kohm rppd to the inverted bit (one small inverter a bit in dvco_core): on, nodes at 0 V; off, nodes at vdd with the junctions reverse biased. Switches doubled for an on-state Q near 21; caps re-sized (15/29/56 fF); tap padding cut (gate 90 -> 31 fF, drain 120 -> 61 fF) so band 0 sits at the top. Osc bench at typical: bands span 5.92..6.98 GHz, overlap 0.73 of the fine range.
Run: hand runs bank (bank bench, typ); signoff sim signoff/fortiq.toml osc --corner typ.

## dvco: bit 0 of the bank moves the frequency by only 0.3%
Symptom: osc bench at typical: bands pair up (0/1, 2/3, 4/5, 6/7 within 0.2..0.4%) while bit 1 steps 2.5% and bit 2 5.4%; band_step_max_pct 2.55 (limit 2%).
Cause: not isolated. The bank bench alone gives bit 0 a step of 10.4 fF a side against 22.7 fF for bit 1, so about half of bit 1's step was expected; the sweep measures each point 2.5..4 ns after the band step, while bit 0's switch nodes still settle through 20 kohm and the amplitude loop still moves.
Fix: open. Next: a longer settle in the sweep for one band pair to separate settling from sizing, then bit 0 at twice its cap and switch (steps 1.3/2.6/5.2% would also bring the span to 5.8..7.05 GHz).
Run: signoff sim signoff/fortiq.toml osc --corner typ.

## dvco: amplitude loop rings and settles after 40 ns
Symptom: osc bench start segment at typical: ns fell from the rail at 8 ns to 0.65 V by 25 ns and rang with a period near 20 ns (d4 swung 140..400 mV a side), so the frequency moved 4 MHz between 20 and 30 ns (closed-loop bench needs under 1 MHz over 400 ns from 20 ns).
Cause: slew limits on both sides of the loop: the error amplifier's 20 uA into 0.5 pF (40 mV/ns) and the detector's 10 uA droop on its 1 pF hold (10 mV/ns), with no zero in the loop.
Fix: amplifier tail 60 uA, an 8 kohm rppd in series with the 0.5 pF integrator (zero near 40 MHz), detector and replica at 30 uA on a 0.3 pF hold, roff 4.8 kohm for the same set point. Start segment now: up at 8 ns, ns within 5 mV by 24 ns after osc_en, frequency drift from 20 to 30 ns -0.26 MHz; d4 260 mV a side.
Run: hand script start.py typ (two hand runs), then signoff sim signoff/fortiq.toml osc --corner typ.

## dvco: loop gain 1.22 and tails out of saturation at slow
Symptom: osc bench at slow (ss, 1.14 V, 125 C): broken-loop gain 1.22 at 6.4 GHz (limit 2), tails' least Vds - Vdsat -13 mV (limit 50), d4 193 mV a side, settled ns 1.057 V (near the rail); typical gives 1.82.
Cause: at the railed start bias the steering tail (2u x 1u, gate at ns) gives 48 uA at slow against 72 uA at typical, so every stage tail falls from 3.57 to 2.37 mA (hand .op of the ac deck); the stage tails then have no current to spare, and the gate bias at 0.85 vdd leaves their drains too low at 1.14 V.
Fix: open. The steering tail should take its maximum from ib_osc (constant-gm, corner-stable) rather than from ns at the rail; a gain of 2 at slow also needs less line loss at f0 (the 20 ohm padding branches have Q near 7 at 6.4 GHz).
Run: signoff sim signoff/fortiq.toml osc --corner slow; hand .op of the ac deck at typ and slow.

## div2_cml: no division, cause found (latch gain below 1)
Symptom: the first cut (tail-less latches, 2 um pairs, 1.2 kohm loads) only followed the 6.4 GHz clock, 43 mV a side, at typical.
Cause: the kit's L=0.13u NMOS has gm/Id of about 10 /V where it carries useful current (16 uA/um at Vgs 0.6 V, 40 at 0.7 V); at 0.35 mA a latch into 1.2 kohm the cross-coupled pair's gm*R was about 0.9, and the 2 um pairs could not carry the clock devices' peak current, which pushed the clock devices into triode.
Fix: I*R about 0.45 V a side (850 ohm loads), 8 um data and latch pairs, 4 um clock devices at 4x a 1 um diode: divides 5.5..7.6 GHz at typ, slow, fast, ss/-40 C and ff/1.14 V/125 C.
Run: hand deck dv2_new.sp (div2_cml loaded by cml2cmos, 6 ns), each corner at 5.5 and 7.6 GHz.

## div2_cml: tailed latches self-oscillate at slow
Symptom: with a 0.6 mA tail under each latch the divider divided at typical and fast but at slow (1.14 V, 125 C) ran at about 3.65 GHz against a 5.5 GHz input (periods alternating 243/306 ps).
Cause: four devices in 1.14 V: with the data pair's source near 0.26 V and the clock gates biased near 0.95 V for the tail's headroom, both clock devices sat in triode and steered the tail current only partly; the latches' own loop won.
Fix: no tail: the clock devices are the current sources, their sources on vss, so the clock steers by their gate voltage directly.
Run: hand deck dv2_new.sp, slow, 5.5 and 7.6 GHz.

## Analog top: no operating point with div_tspc on cml2cmos
Symptom: `op` of the whole analog deck (the loop bench's deck, op only) gave nan on every node at typical (gmin and source stepping failed); without div_tspc it converged.
Cause: cml2cmos's self-biased inverters rest at their trip point with no input swing, so its output, div_tspc's clock, rested at mid rail.
Fix: a 10 uA sink on the first inverter's output (cp) holds it about 10 mV below the trip point; the second and third inverters, with the first's P/N ratio and finger widths, amplify that, so out rests high at every corner. A skewed third inverter, tried first, set the DC state too but cost 8% of duty at 3.2 GHz (59% at typical). The chain alone (helper_op) converges by source stepping at typ, slow and fast; the whole top converges at typical by source stepping, and at slow and fast only by ngspice's transient operating point (gmin and source stepping still fail there).
Run: benches/helper_op.sp via run_helper.sh at typ, slow, fast; hand runs opn_{a,slow,fast}.sp (the loop deck's header, cells and open_a.sp with `op` only), old cells at typical for the nan.

## cml2cmos: no CMOS clock at slow at 3.8 GHz
Symptom: at slow with a 7.6 GHz input the first inverter's output swung 0.35..0.78 V and the output never crossed mid rail; ss at -40 C failed likewise at 6.4 and 7.6 GHz.
Cause: inverters biased at mid rail on 1.14 V with the kit's high thresholds run near weak inversion, so each stage gains little at 3.8 GHz; the preamp's 3 um pair also left its tail in triode (0.29 V a side out of the preamp).
Fix: preamp pair 6 um, 0.5 mA into 1 kohm; first inverters 8u/4u. Divides 5.5..7.6 GHz at typ, slow, fast and ff/1.14 V/125 C, and at 5.5 GHz at ss/-40 C. Open: ss at -40 C and 7.6 GHz (out stays high); duty at slow and 7.6 GHz is 63%.
Run: hand deck dv3_b.sp (div2_cml + cml2cmos), five corners, 5.5 and 7.6 GHz.

## fll_pump: up current at vctl 0.9 V (second round)
Symptom: up 96/93/69 uA at vctl 0.3/0.6/0.9 V, typical (three PMOS in series above vctl).
Cause: as noted in the first round: source, enable and switch in 0.3 V.
Fix: the enable moved to the sources' gates (pass device to the mirror, a small device tying the gate to its rail while en is low): up 102/101/94 uA, dn 95/103/105 uA, typical. Open: at slow up falls to 77 uA at 0.9 V (0.24 V of headroom), and at fast up reads 110 uA at 0.3 V. Off-state leakage at slow is 0.24..0.80 nA between pulses (as before), but 17..27 nA while dn is held high with en low (was 1..2 nA): the source, now the one off device, is 8.4u x 0.5u, and the kit's longer NMOS has the lower threshold. In the loop, dn reaches the pump only when the PFD lead exceeds the dead zone.
Run: benches/fll_pump_unit.sp (DC) at typ, slow, fast; hand copies of that deck.

## ss_pump: Kpd 1.00 uA/rad at typical and 0.69..1.29 over corners (cause found)
- Symptom: benches/sspd_sweep.sh gave Kpd 1.00 / 0.69 / 1.29 uA/rad (typ / slow / fast) against
  1.25, a 1.87x spread; the first note blamed slow output mirrors.
- Cause: mostly not settling. In hold at theta 90 (typ) the pump current reached 86% of its final
  value 0.5 ns after the edge and 98% after 1 ns. The loss was elsewhere: the held swing is only
  0.69 of d4's (the switch's track corner sits near 6.6 GHz), and the static Gm (6.7 / 5.1 / 8.3 uS)
  was set by the minimum-size input pair's 2/gm, about 19 kohm against Rd's 11 kohm, so Gm
  followed the pair's gm over corners rather than the rppd.
- Fix: k 0.1 -> 0.2 (output mirrors 4 uA, 1u x 0.5u against 5 fingers), Rd 11 -> 60 kohm nominal,
  so Rd sets Gm. A first step (k = 0.25, Rd 36 kohm) overshot to 1.80 uA/rad; with Rd 55 kohm it
  gave 1.63 / 1.33 / 1.61 (1.23x); k = 0.2, Rd 60 kohm gives 1.30 at typ.
- Run: benches/sspd_sweep.sh typ / slow / fast and benches/sspd_dc.sh, schematic.

## ss_sampler: kick on d4 4.3 fC a side, the bootstrap's gate charge (fixed)
- Symptom: 4.34 / 4.20 fC common mode a side at ref rise / fall (typ, zero amplitude), against the
  2 fC budget, after the switch was already halved (earlier note).
- Cause: at track start Mb joined the bootstrap capacitor's bottom plate (precharged to vss) to
  the switch input, so the charge that lifts the switch gate to about 1.4 V (gate, Mb, Mc2 and the
  bottom plate's parasitic, about 5 fC) came from the switch input node, 0.8 of it from d4 through
  the 100 fF coupling cap.
- Fix: Mb's source on vb (the switch side's DC level, 0.5 pF) instead of the switch input. Kick
  0.28 / 0.18 fC (typ), 0.20 / 0.15 (slow), 0.36 / 0.26 (fast). The gate now sits 1.05 V above the
  input's mean rather than above the input: Vgs 1.05 V at the zero crossing where the loop samples;
  Kpd 1.32 / 1.07 / 1.30 uA/rad (was 1.30 at typ before this change); the largest track/hold
  load step over the phases rose from 0.12 to 0.42 fF (0.63 at slow); 0.12 fF or less near the lock zero.
- Run: benches/sspd_sweep.sh typ / slow / fast (on a copy of the tree),
  schematic.

## phase_cmp: XOR offset under mismatch near the trim's reach
Symptom: phase_cmp alone from CML sources at 90 degrees, with mismatch (typical, seeds 1..3): the averaged output read +1.4, -0.6 and +8.2 mV in both the plain and the chopped state (5, 2 and 31 degrees at 0.26 mV/degree). In the quad bench (typ, 2 samples) with the I buffer at code 8 the chopped search railed at code 0 in both samples (plain 5..8); with I at code 13 the codes were plain 10..14, chopped 3..4, and iq_err_deg 1.26..2.10 after trim against 1.12..1.57 before.
Cause: the XOR runs in its linear region (about 0.11 V differential at its gates), so the upper quads' threshold mismatch (5u x 0.13u devices) reaches the averagers as a DC offset worth several degrees of signal. The mean code cancels it only while both searches stay inside the trim, and the trim's steps shrink from 1.0 to 0.55 degree over the codes, so the mean of two codes far apart is not the mean of their phases (about 0.5..1 degree here). A test copy at half the current density with doubled loads raised the slope to 0.32 mV/degree and left seed 3 at 10 mV.
Fix: open. In place: the bench holds I at code 13 so the Q optimum sits near the middle of the trim (the oscillator's g1 -> g3 taps read about 4 degrees over 90 at typical). Next: chop the XOR itself inside the averaging window (input inversion with an output swap, at a rate well above the averager's corner), so its offset is modulated away before the comparator; or a larger upper quad behind its own small buffers; and a trim with equal steps in phase.
Run: hand deck mm_1..3.sp and mmb_1, mmb_3.sp (phase_cmp alone, typical with mismatch); signoff sim signoff/fortiq.toml quad --corner typ --samples 2 -j 1 (hand runs typ2 with I at code 8, typ3 with I at code 13).

## phase_cmp: pe stays low through both searches at slow
Symptom: quad bench at slow (2 samples, I at code 13): raw pe low at every step of both searches, so the plain search railed at 15 and the chopped one at 0; the final code 8 left 4.8..5.7 degrees.
Cause: the comparator's own offset under mismatch, against a small signal. Sample 1, first step (a rerun of its deck to 25 ns): +7.0 mV between the averagers, only +3.4 mV after the preamplifier (its input pair's mismatch takes most of it back), and the latch still read it the other way; the trim's whole range moves the averagers by about +/-1.5 mV (0.26 mV/degree at typical, less at slow, where the buffers swing 0.19 V pk-pk).
Fix: open (see "phase_cmp: XOR offset under mismatch near the trim's reach"): the offsets of XOR, preamplifier and latch must be chopped within the averaging, or the XOR's slope raised towards its full-switching value (about 4 mV/degree), before the two searches can stay inside a +/-6 degree trim.
Run: signoff sim signoff/fortiq.toml quad --corner slow --samples 2 -j 1 (hand runs slow3); hand deck dbg.sp.

## quad bench: fast sample 2 rejected for a singular-matrix warning
Symptom: signoff sim quad --corner fast --samples 2: sample 2 ran its whole search (codes 12 / 9 / 11) but the bench exited 1 on "Warning: singular matrix: check node ib_qq" from the operating point, which gmin stepping then resolved.
Cause: not isolated. Suspects: the trim switches' drain nodes, which have no DC path while their switch is off (the Q buffer starts at code 8 with three bits off), at -40 C where the off leakage is least.
Fix: open. A 100 kohm rppd (0.5u x 192u) from each switch node to vss, then to vdd, was tried on the buffer alone: the trim range fell from 5.0 to 3.7 ps and the LSB from 0.44 to 0.17 ps, since the long resistor's own capacitance sits on the node (and at 0 V the off junction is larger), so it was not kept. Next: a small DC path (a minimum off device to vdd, or a short resistor into the switch's gate line), then rerun. The floating node also means the off-state C in these runs is set by the simulator's gmin, not by leakage as in silicon.
Run: the run log quad.log; hand deck quad_trim.sp with the trial resistors (typical, nominal).

## spur bench: slow corner still pulling in at the end of the closed run
- Symptom: benches/spur.py at slow: the lock phase went from 10 to 45 ps over 150 ns and still
  moved 0.3 ps a cycle in the spur window (wander 3.0 ps); the settled vctl was 6 mV above the
  preset. spur_dbc -59.0 dBc was measured on that still-moving loop.
- Cause: the preset open run read 6.3915 GHz, 8.5 MHz low: Kvco from the two open runs at 0.60 and
  0.63 V (1.09 GHz/V) did not hold out to the preset at 0.689 V. The loop's integral path (zero
  near 0.6 MHz) needs far longer than the 150 ns run to take up the rest.
- Fix: one more preset step and open run when the preset run is more than 3 MHz off, as
  benches/loop.py does.
- Run: benches/spur.py at slow, hand run with the signoff header's model sections.

## spur bench: loop not locked at fast (spur -30.8 dBc), R5 13 MHz with the dummy
- Symptom: benches/spur.py at fast (ff, 1.26 V, -40 C): the phase of d4 against ref alternated by
  about 10 ps between successive reference cycles and slipped about 1 ps a nanosecond over the
  150 ns closed run (lock wander 59 ps); spur_dbc -30.8 dBc, spur2_dbc -42.8 dBc. The R5 open
  runs read df 13.3 MHz with the dummy and 35.0 without (typ -1.2 / 19.8, slow 0.3 / 17.5).
- Cause: loop gain: Kvco at the preset is 2.24 GHz/V (typ 1.78, slow 1.09, against 0.64 in the
  architecture), and Kpd 1.30 uA/rad, so the proportional step per reference cycle nears the
  sampled loop's limit and the cycle-to-cycle alternation appears; the preset run was also
  5.9 MHz off (no second preset step in this run). The R5 figure at fast is not yet explained
  (dummy balance or open-run drift).
- Fix: open. The filter (R, C2) or the gain code must follow the measured Kvco (gain[1:0] at
  x0.7 or a smaller R); the R5 run at fast needs a longer settle before its window.
- Run: benches/spur.py at fast, hand run with the signoff header's model sections, 14.9 minutes.

## dvco: osc bench .ac operating point does not converge at fast
Symptom: osc bench at fast (ff, 1.26 V, -40 C): the .ac deck's operating point ran through dynamic gmin, true gmin and source stepping, all failed, then either fell back to a transient operating point or ran past 6 minutes (500 s in a hand run); the typical and slow decks converged.
Cause: floating nodes in the loads, not in the oscillator. With the reference clock at rest, the dummy sampler holds: its outputs are hold capacitors with no load and no DC path at all; the tracking sampler's bootstrap node sits on junctions and leakage only. Each alone converged (2 s); both together did not at -40 C, where leakage is femtoamps. The bench's ideal 50 uA sources into quad_buf, div2_cml and the pump copy also left nodes unbounded during gmin stepping (singular matrix at quad_buf's ib). Nodesets on the bootstrap node (at vb + vdd, then just below vdd) made it worse: the operating point hung past 90 s.
Fix: in the bench, a 100 Mohm DC path on each of the dummy's unused outputs (2 us with 20 fF: no effect on the transient), and every bias as bias_gen gives it: PMOS 16u x 1u outputs copying one reference (the 200 uA sink an NMOS mirror). The .ac deck's operating point now converges at fast in 2 s with dynamic gmin alone.
Run: hand op decks from benches/osc.py's ac deck with parts removed (hand script opprobe.py fast ...), then signoff sim signoff/fortiq.toml osc --corner fast.

## dvco: 720-degree mode at 1.05 at fast
Symptom: once the fast .ac deck converged: broken-loop gain 2.49 at 6.7 GHz and 1.05 at 17.65 GHz (limit 1).
Cause: the start bias came from the amplifier railed at vdd, so the steering tail's current rose with vdd and the fast devices; with 20 ohm padding resistors the line's loss at 18 GHz was only about 6x that at f0.
Fix: padding resistors 20 -> 30 ohm (rppd 13u x 1.27u): the loss at 18 GHz grows faster than at f0 as wRC nears 1. Hand .ac of the committed cells: gain at 6.4 GHz / largest 9..20 GHz crossing 1.13 / 0.23 (slow), 1.74 / 0.44 (typ), 2.36 / 0.77 (fast); 44 ohm gave 1.08 at slow and 0.60 at fast. The slow-corner gain falls by 0.09, so the slow gain row is further off (next entry).
Run: hand script hand.py CORNER ac (the bench's ac deck), slow, typ and fast.

## dvco: the ib_osc-set tail maximum and a slow gain of 2 (attempt, not committed)
Symptom (loop gain): with the steering tail's maximum taken from ib_osc (bias_gen's 58.1 uA at slow) the slow gain barely moved (1.22 -> 1.28, hand .ac): the steering tail sat in triode (cs 0.10..0.15 V) and the stage tails at slow had Vds 0.25 V against Vdsat 0.31 V at DC. More current alone helped little; 56u pairs (padding cut by their extra C), 64u tails on 1.5u diodes (5 mA a tail at the start), an 8u steering pair and 44 ohm padding reached 1.75 (slow), 2.36 (typ), 2.70 (fast), second mode 0.41 / 0.65 / 0.90, but the slow tails' DC headroom was -80 mV, and the amplitude loop then rang (below).
Symptom (amplitude loop): osc bench start run at slow: d4 swung between 160 and 475 mV a side with a period near 12 ns and did not settle by 30 ns (ns 0.03..0.71 V), first with an NMOS stealing from the steering-tail diode, then with a 2u x 0.26u series throttle.
Cause: the steal device started off (a dead zone of 0.45 V before it took any current, 7 ns of full swing), and the throttle's subthreshold knee gave the loop a high incremental gain, with tails now near 5 mA against the old 3.6 mA. A larger integrator (0.45 pF) and a 20 kohm zero alone did not stop it; a 0.5u x 2u throttle limited the start (up at 16 ns, d4 210 mV).
Tried: throttle 1u x 1u in series with the 20 uA feed (a closed switch at ns near vdd, a follower below), integrator 0.45 pF with 20 kohm, roff 3.6 kohm: at slow d4 came to 246 mV at 30 ns with a residual ring and tails at -17 mV; the full osc bench at typ then read d4 416 mV, ns still moving at 30 ns (drift 33 MHz from 20 ns), pairs at -122 mV.
Fix: open; the committed cells stay at the previous round's (with 30 ohm padding). The attempt is kept out of the tree. Next: a tail maximum well below 5 mA with the gain from wider pairs at lower current density, the gate bias raised for the slow tails, and the amplitude loop's gain set against the oscillator's envelope pole (its ring period near 12 ns) before the bias change.
Run: hand script start.py slow 30..40 (the bench's run deck cut short); signoff sim signoff/fortiq.toml osc --corner typ (with the attempt, 242 s).

## dvco: bit 0 still moves the frequency by only 0.4..0.6% with an 8 ns settle
Symptom: osc bench at typical with the first point after each band change held 8 ns (was 4): the bands still pair up; at vctl 0.6 V the steps 0->1, 2->3, 4->5, 6->7 are 0.59, 0.48, 0.40, 0.37% and 1->2, 3->4, 5->6 are 2.29, 2.21, 2.19%; band_step_max_pct 3.16 (limit 2). Taken as sums, bit 0 moves about 0.5%, bit 1 about 2.8%, bit 2 about 5.5%.
Cause: not settling (ruled out by the longer step). Bit 0's share in the oscillator is about 0.18 of bit 1, against 0.46 in the bank bench alone (10.4 against 22.7 fF a side at a static tap); the difference is not explained yet (candidates: the 4u switch's on-resistance at the large swing, or the off-state C of the small bit under swing).
Fix: open. Next: bit 0 sized for 1.4% (about 2.8x its present step: cap near 40 fF a side with a switch scaled to keep its Q), then the osc bench at typ to read the steps again; not done this round for lack of time.
Run: signoff sim signoff/fortiq.toml osc --corner typ (249 s).

## dvco: slow stops oscillating at vctl 0.3 V with 25 or 30 ohm padding
Symptom: osc bench at slow with the padding resistors at 30 ohm, then 25 ohm: the oscillation dies within 6 ns of every step to vctl 0.3 V (band 0 at 30..38 ns, band 2 at 62..68 ns; d4 170 -> 0 mV a side, ns railed at 1.10 V) and restarts at 0.6 V; the bench fails on a window with no edges (222 s, 237 s).
Cause: the slow corner's broken-loop gain at vctl = vref is only 1.13 (30 ohm) or 1.16 (25 ohm); at vctl 0.3 V the steering pair puts the whole current into the B pairs, whose gm at twice the current is well under the sum of both pairs at balance, so the gain falls below 1. With 20 ohm (1.22) the last round's slow run held.
Fix: padding back to 20 ohm; the second mode at fast (1.05 with 20 ohm) stays open until the slow gain rises (entry "dvco: the ib_osc-set tail maximum and a slow gain of 2").
Run: signoff sim signoff/fortiq.toml osc --corner slow, 30 and 25 ohm; run.dat amplitude in 2 ns windows.

## dvco: slow stops at vctl 0.3 V with 20 ohm padding too (the previous entry's cause is incomplete)
Symptom: osc bench at slow with the padding back at 20 ohm: b2_v03 reads a period spread of 156..172 ps (the oscillation fades at band 2, vctl 0.3 V) and the bench fails (210 s). The second round's slow run, with 20 ohm, passed.
Cause: not isolated. Between the two runs only the bench changed: biases from PMOS outputs at bias_gen's slow current (58.1 uA, was an ideal 50 uA, so div2_cml, quad_buf and the amplitude loop run 16% hotter), vref = vdd/2 (0.57 V, was 0.6 V) and the 8 ns first step after a band change. The slow loop gain at vctl = vref (1.22 at band 3) leaves no margin for any of them at vctl 0.3 V, where one pair of each stage carries the whole current.
Fix: open: the slow gain must rise (entry "dvco: the ib_osc-set tail maximum and a slow gain of 2"); until then the osc bench fails at slow.
Run: signoff sim signoff/fortiq.toml osc --corner slow (20 ohm, 210 s).

## pfd_dz: dead zone under 89 ps at fast, over 500 ps at slow (slow inverter and cap_cmim)
Symptom: with the dead-zone delay as one slow inverter (NMOS w=0.3u l=1u) into a 3.4 x 3.4 um cap_cmim a side, the dead zone read 234 / 206 ps (up / dn) at typical, 108 / 88 ps at fast, and no output pulse within a 600 ps lead at slow.
Cause: the delay D spreads 0.62..1.75x over the corners (cap_cmim's +/-10% on top of the NMOS), the flip-flops' reset width only 0.72..1.40x (235 / 325 / 455 ps), and the dead zone is their difference, which widens the spread; a minimum-L discharge device with a larger cap tracked hardly better (0.64..1.60x, characterisation deck). dn reached the pump 28 ps sooner than up: dn drives the pump's switch gate, up its heavier inverter.
Fix: larger caps (3.7 um up, 3.85 um dn, the extra 1.6 fF on dn evens the two sides): 295 / 298 ps at typical, 144 / 143 ps at fast; the slow corner's dead zone is the price (see the datasheet).
Run: benches/pfd_unit.sp via benches/run_corners.sh pfd_unit typ slow fast, reduced by benches/pfd_measure.py.

## fortiq_analog: the dummy sampler's outputs shorted to the PFD's dn
- Symptom: read in the analog top while the oscillator's bench was being mended: the dummy sampler's held outputs were named `dp dn`, and `dn` is also pfd_dz's down output into fll_pump.
- Cause: a net name reused in the parent; ngspice joins nets by name, so the dummy's hold capacitor hung on the PFD's output and the FLL pump's dn input.
- Fix: the dummy's outputs are `dmp dmn`, on nothing but the dummy's own hold capacitors.
- Run: the loop bench at typical started at 16:22 used the shorted net (a clone of the state before the fix); its figures are not used.

## pfd_dz: dead zone 18% above 250 ps at typical (follow-up to the entry above)
Symptom: with the 3.7 / 3.85 um caps the dead zone read 295 / 298 ps at typical, against about 250 ps sought.
Cause: the caps were chosen for margin at fast (144 ps) from an estimate of 27 ps a um2 of cap.
Fix: 3.55 / 3.7 um: 265 / 266 ps at typical, 126 / 123 ps at fast, 575 / 590 ps at slow.
Run: benches/run_corners.sh pfd_unit typ slow fast , benches/pfd_measure.py.

## phase_cmp: comparator's mux and coupling caps halved the swing at the XOR
Symptom: phase_cmp alone from CML sources (0.14 V pk-pk a side at ip), typical, nominal: 0.069 V pk-pk after the mux and 0.062 V at the lower-pair gates; the averaged slope 0.21 mV/degree.
Cause: the 2u PMOS mux switches (about 1 kohm) into the limiter or coupling-cap load form a pole near 5 GHz, and each 50 fF coupling cap divides against its gates.
Fix: mux switches 6u; the upper quads DC coupled to the port lines (they sit at the buffers' CM); lower-pair caps 100 fF. Slope 0.45 mV/degree with 800 ohm loads, 0.75 with 1.6 kohm.
Run: hand deck pc_typ_nom.sp, ac1.sp, v1/v2 (hand runs, typical, nominal).

## phase_cmp: CML limiters before the XOR gave a gain of 1.2 at 6.4 GHz
Symptom: a 0.5 mA CML stage a port (16u pair, 800 ohm) between the mux and the XOR: 0.084 V pk-pk out for 0.069 in; DC gain 1.9, pole near 3 GHz. With 0.6 mA stages and a smaller XOR (v7) the gain was 1.4 and seed 2 still read 5.4 degrees of offset, for 1.0 mA more supply.
Cause: about 66 fF on each limiter output (its own drain, the XOR's gates through the coupling caps, wire) against 800 ohm; the pair at 16 uA/um has gm/Id near 9. Full switching of the XOR would take two such stages a port, 2 to 4 mA.
Fix: not kept. Offsets removed by correlated double sampling instead (next note).
Run: hand deck v1.sp, v7.sp (phase_cmp alone, typical, seeds nominal and 2).

## phase_cmp: XOR offset under mismatch is set by its upper quads and loads, not by its size
Symptom: at 90 degrees, seeds 1..3 (typical): averaged offsets -0.5, -6.4, +2.6 mV against 0.45 mV/degree (800 ohm loads); 20u devices (v6) halved both the offset and the slope; 10u x 0.26u upper quads (v5) cut the offset by 30% and halved the slope.
Cause: in its linear region the XOR turns the upper quads' current mismatch (mostly the kit's 2 nm length mismatch at l=0.13u, which does not shrink with width) into DC; the signal needs both ports' swing, the offset none. The 800 ohm loads of 3 um2 added 2.6 mV at seed 3 (1.6 kohm of 25 um2: 0.07 mV).
Fix: larger load resistors kept; the remaining offset removed by CDS inside each clk period: the mux flips its state with clk, so the signal changes sign between the halves and the offset does not; series caps reset in the first half carry only the difference to a second preamplifier and the latch.
Run: hand runs v2..v6 (phase_cmp alone, typical, seeds 1..3).

## phase_cmp: first preamplifier in triode
Symptom: the preamplifier's gain was 2, not 7, and its offset counted nearly as much as the XOR's.
Cause: input CM 1.0 V (the XOR's 800 ohm at 0.25 mA) put its tail at 0.55 V under a 0.6 V output CM: Vds 0.05 V.
Fix: XOR loads 1.6 kohm (CM 0.8 V): gain about 5.
Run: hand deck v4.sp (typical, nominal).

## phase_cmp: CDS with the latch on the floating plates decided by its own kickback
Symptom: first CDS cut (series caps straight into the StrongARM latch): seed 2 left +13 mV at the latch's inputs at 90 degrees; the preamplifier's output differed by 17 mV between the two halves of the period with its input constant.
Cause: the latch's precharge lifted both plates by 0.15 V each period; resetting them dumped that step back through the 80 fF caps into the preamplifier's 24 kohm outputs (tau 3.4 ns), and its mismatch turned it into a differential error that had not settled when the plates were held.
Fix: a second preamplifier (copy of the first) between the plates and the latch; caps 40 fF and no extra C on the first preamplifier (tau about 1.2 ns); PMOS reset switches to vcm = 0.8 V. Seed 3 then settles to -2 mV at the plates (0.7 degree); the first 20 ns after start-up read up to -8 mV, so the quad bench's first decision moved from 20 to 30 ns.
Run: hand deck v8.sp, v10.sp, v11.sp, dbg9/dbg11/dbg13 (typical, seeds 2 and 3).

## quad bench: rising and falling spacings split by the buffers' duty
Symptom: signoff sim quad --corner typ --samples 2 -j 1 with the CDS comparator: both searches inside the trim (plain 5..6, chopped 4..6), but sample 2 ended at rising 90.43 / falling 87.98 degrees (iq_err_deg 2.03 against 2.0); sample 1 0.44.
Cause: the I and Q duties differ by 0.6% (50.22 and 50.86% before trim): the XOR sees the mean of the two spacings, the row takes the worse.
Fix: open. The buffer driver's offset sets the duty (pair 24u x 0.26u); a longer pair or duty correction would narrow the split.
Run: hand runs tree (clone of 067d305), build/signoff/fortiq.sim.quad/spec/quad/typ_sample_2/quad.log.

## phase_cmp: pe fixed through both searches at slow with the CDS comparator
Symptom: signoff sim quad --corner slow --samples 2 -j 1 (clone of 067d305): pe high at all eight steps of sample 1 and low at all eight of sample 2, whatever the code and inv; codes 0 / 15 and 15 / 0, final 8, iq_err_deg 4.71..5.28.
Cause: at slow the buffers swing 0.19 V pk-pk and the XOR is linear at 125 C: the signal at the CDS plates is about 0.4 mV a degree (phase_cmp alone, seed 2, 0.065 V a side; 2.7 at typical), under the offset of preamplifier 2 and the latch, which sit after the plates and are not cancelled by the CDS.
Fix: open. Next: move the plates after preamplifier 2 (a third small stage then isolates the latch), or raise the gain ahead of the plates, then rerun slow.
Run: the quad bench's slow samples 1 and 2 (their logs); hand deck pc_slow_2d.sp.

## quad bench: fast sample 2 rejected for a singular-matrix warning (fixed)
Symptom: see the note of that name above (trim switch nodes floating while their bit is low).
Cause: no DC path on the off switch nodes.
Fix: a minimum PMOS (0.15u x 0.5u) from each switch node to vdd, gated by the bit: the node sits at vdd while the bit is low. The trim range grew from 5.02 to 5.32 ps (typical, quad_trim). Fast samples 1 and 2 ran without the warning: iq_err_deg 1.17 and 1.33, codes 9/10/10 and 10/8/9.
Run: signoff sim signoff/fortiq.toml quad --corner fast --samples 2 -j 1 (hand runs tree, clone of 067d305); hand deck quad_trim.sp.

## phase_cmp: a second CDS stage after preamplifier 2 does not rescue slow
Symptom: trial copy with 40 fF plates also after preamplifier 2 (reset by NMOS to vdd/2, the latch on them): phase_cmp alone at slow, seed 2, 0.065 V a side: the plates moved -1.56 / +1.77 mV at 86 / 94 degrees with inv low (and the reverse with inv high), a residual near +0.1 mV, yet pe stayed low in all four runs.
Cause: the signal itself is small at slow, 0.42 mV a degree at the first plates against 2.7 at typical; the buffers' smaller swing accounts for a factor of about 2.4 (the XOR is linear, so the signal goes as the square of the swing), and the rest of the loss is not yet isolated. The latch's offset, divided by preamplifier 2's gain, stays above it.
Fix: open, not committed. Next: find where the slope goes at slow (XOR at 125 C, preamplifier 1 headroom at 1.14 V), then raise the gain ahead of the plates.
Run: hand deck v12.sp, pc_slow_2e.sp (hand run, slow, seed 2).

## loop bench: no operating point of the whole top after the divider lost its buffers
- Symptom: `signoff sim signoff/fortiq.toml loop --corner typ` (18:08 run): the open runs found the preset (band 4, vctl 0.6297 V, 6.4001 GHz), then the closed deck's operating point failed: gmin and source stepping failed and ngspice's pseudo-transient fallback stopped with "timestep too small; trouble with node xtop.xtspc.q2".
- Cause: div_tspc's stages now clock each other from their dynamic nodes (the per-stage buffers were removed to cut the transistor count); with the whole top at DC that chain has no settled state. The same top with the buffered stages reached an operating point through the fallback (16:22 run).
- Fix: not made (a DC-defined first state for div_tspc, as cml2cmos got, or the buffers back); the lock rows stay pending.
- Run: /tmp run of the loop bench at typical, closed_op.log.

## loop bench: the operating point ignores the preset
- Symptom: the closed run started with vctl at 0.482 V although .ic set 0.620 V; the oscillator ran 22 MHz off and the phase drifted 130 ps (16:22 run).
- Cause: the bootstrapped sampler has no DC path on its boosted node while it tracks, so ngspice's operating point ends in its pseudo-transient fallback, which does not apply .ic; and the kit's cap_cmim puts its charge on an inner node behind 55 mohm, so .ic on the outer node does not hold under uic either.
- Fix: the bench computes the operating point, then starts the transient (uic) from its node voltages with vctl, C1 and the caps' inner nodes at the preset, and checks vctl before the first hold.
- Run: loop bench at typical, 17:46 and 18:00 runs (the check read 0.6143 V at 10 ps, then 0.6197 V before the first hold).

## spur bench: a spur figure from a loop that was not locked
- Symptom: `signoff sim signoff/fortiq.toml spur --corner typ` (18:26 run) printed spur_dbc = -60.5 with lock_wander_ps = 475 and a preset Kvco of 12.9 GHz/V: the row read as met.
- Cause: the preset search did not converge (its Newton steps read a Kvco of 12.9 GHz/V and left the oscillator at 6.469 GHz free-running), so the loop slipped cycles; the spur fit's quadratic took up the drift and left a small tone.
- Fix: the bench refuses a spur when the phase moves more than 5 ps over the last ten reference cycles, and says why; the preset search at typical is still to mend. ref_spur stays pending.
- Run: spur bench at typ (18:26), slow (18:25: -76.5 dBc, 0.67 ps) and fast (18:08: -62.3 dBc, 1.71 ps).

## loop bench: no operating point of the whole top (fixed)
- Symptom: see "loop bench: no operating point of the whole top after the divider lost its buffers".
- Cause: div_tspc's dynamic nodes had no state at DC.
- Fix: div_tspc buffers each stage again and clears every stage while osc_en is low (d low, a low,
  b high, the state of each clock-high half), so the top's operating point has logic levels there;
  the loop bench's operating point then converged (through its transient fallback until the
  rshunt entry below, by dynamic gmin stepping after it).
- Run: benches/helper_op.sp (osc_en low) and helper_unit.sp at typ, slow, fast (docs/helper.md);
  signoff sim loop --corner typ, 21:24 run.

## ref_buf: the buffered edge drifts for hundreds of nanoseconds after the reference starts
- Symptom: ref_buf alone from a square that starts at its mean level: the refin -> ref delay grew
  from 252 ps (40 ns) to 282.6 ps (400 ns), still 0.27 ps over the last ten cycles; started 0.4 V
  off its mean (the old benches' source resting low before its first edge) it drifted further
  (design-review C21).
- Cause: the input coupling (2 pF with 40 kohm feedback) has an 80 ns time constant, and the self-
  biased inverter's trip point sits tens of millivolts from the settled mean of its input.
- Fix: 1 pF with 20 kohm (20 ns); the benches' reference starts at its mean level. The delay is
  within 0.1 ps of its final value 116 / 146 / 91 ns after the start at typ / slow / fast; the loop
  bench reads 0.002 ps of drift over its last ten cycles.
- Run: hand runs rb settle decks (ref_buf with ref_div2 and 30 fF loads) at typ, slow, fast, and the
  unit bench benches/ref_buf.sp (duty 50.1..50.2%, skew under 6.3 ps).

## loop bench: the closed run wandered 14.4 ps (first closed run on the cleared divider)
- Symptom: signoff sim loop --corner typ (21:24 run, 18.6 minutes): step 93 ps, wander 14.4 ps;
  the phase ran from -70 ps through the unstable point to the next lock point and was still moving
  1 ps a cycle at the end; vctl settled 5.6 mV below the preset.
- Cause: three at once. The reference rested at -0.4 V until 28 ns, so ref_buf's first edge was
  lost and its delay drifted (entry above); the oscillator's frequency at the preset moved by
  +9 MHz between 20 and 80 ns, so the preset from the open run's 18..28 ns window was 9 MHz off;
  and the 250 ns zero of the loop filter turned that into a slow tail.
- Fix: the entries below (bias_gen after a uic start, the gate-line bias), and the reference from
  t = 0 at its mean level.
- Run: as above; open-loop probes of 100..200 ns in hand runs amp*, hand runs rs*.

## loop bench: a uic start knocks bias_gen off its point for over 100 ns
- Symptom: the oscillator in its surroundings, started with uic from the operating point's node
  voltages: the amplitude loop's ns sat on its rail until 20 ns and fell for 150 ns, and the
  frequency moved 16 MHz; the osc bench, on ideal bias sources, settles by 25 ns. Presetting the
  amplitude loop's nodes, or a snapshot of a settled run (with the coils' currents by alter), did
  not help: each continued run railed ns again.
- Cause: under uic the kit's device models start their internal nodes (gate and source behind
  their resistances, the resistors' inner nodes) at 0 V; .ic cannot reach them ("IC on
  non-existent node"). Their charge comes from the bias nodes: bias_gen's pb fell from 0.579 to
  0.465 V and its beta-multiplier loop took over 100 ns to return (ib_osc 0.52 V at 20 ns against
  0.440 V); every block's current moved with it.
- Fix: the loop and spur benches give every node a 100 Mohm leak (ngspice's rshunt), so the
  operating point converges by gmin stepping; .ic then holds the filter at the preset and the
  transient starts from that operating point without uic. The leak draws 6 nA from vctl (a
  static 0.1 ps of phase in lock).
- Run: hand runs vr (bias_gen alone from a uic start), hand runs rs (the open top with rshunt: ns
  settled by 15 ns, bias unchanged).

## dvco: the gate line's bias returns in 100 ns after the oscillation builds
- Symptom: with the bias steady (entry above), the frequency still fell 3.4 MHz from 15 to 95 ns
  while vbg rose from 0.955 to 0.993 V.
- Cause: the gate line's common mode is pulled down as the oscillation builds (the gates' charge
  at the peaks) and comes back through the 9 k / 51 k divider onto the line's 13 pF.
- Fix: divider 0.9 k / 5.1 k (200 uA, 0.24 mW): vbg settles by 20 ns and the frequency stays
  within 6.4069..6.4075 GHz from 20 to 95 ns.
- Run: hand runs rs2 (open top, typ, 100 ns).

## loop bench: slow locks from a 3 ps step; fast slips cycles
- Symptom: the loop bench at slow and fast (FORTIQ_LOOP_CORNERS=1 signoff sim ... loop, this
  session, outside CI; 23 and 24 minutes with the machine loaded). Slow: locked, wander 0.59 ps,
  but the measured step was 3.0 ps (the start landed next to the lock point), 33.7 mW. Fast: the
  phase slid from +37 to -396 ps over 180 ns (2 to 4 ps a cycle, about 14 MHz) while vctl stayed
  within 0.2 mV of the preset: no lock; 47.4 mW.
- Cause: slow: the bench applies its -30 ps against the stable crossing, not against the lock
  point, which sits about 27 ps away at slow (+12.4 ps at typ, where the step read 35.7 ps). Fast:
  not found. The open runs' oscillator runs 6.4002 GHz at the preset, so the whole top shifts the
  frequency at fast, or the sampled loop (Kpd x Kvco about 2.9x the filter's design at fast,
  design-review C4, C19) does not hold a lock point; the spur bench, without the dividers, the
  FLL pump and the phase comparator, locked at fast with 3.5 ps of wander.
- Fix: not made here. Next: apply the step against the measured lock point, and find the fast
  corner's offset (the FLL pump with its PFD running while off, the phase comparator's load) and
  the loop gain there.
- Run: build/signoff/loop_slow, build/signoff/loop_fast.

## loop and spur benches: the start phase did not follow the reference's delay
- Symptom: spur bench at typ, closed run of twelve cycles (signoff sim): asked to
  start 16 ps from the stable crossing, it started at -39.7 ps; the open run it was set from read
  -39.6 ps with the reference 100.7 ps earlier. Wander 45 ps over the last ten cycles.
- Cause: the oscillator starts from a noiseless state, so its phase is seeded during start-up by
  the reference's early edges (through the sampler and its dummy on d4). Delaying the whole
  reference delays the oscillator with it; the phase at the first hold is set by the circuit, and
  the earlier slow run's 3.0 ps step (entry above) was that phase, not the asked one.
- Fix: the reference keeps the open runs' timing before the first hold and takes a phase step
  there (benchlib.reference's grid), so the closed run's oscillator is the open run's up to the
  hold and the step sets the phase error.
- Run: build/signoff/spur_typ; fast corner's slip: next entry.

## loop bench at fast: the open runs measure an oscillator still settling
- Symptom: the fast slip of the entry above: in the closed run at vctl 0.579 V the oscillator ran
  6.400 GHz over 10..15 ns, 6.411 over 20..25 ns and 6.414 on average from 60 ns on; the preset
  search's window (18..28 ns) read 6.401.
- Cause: the amplitude at d4 falls from 0.72 V (25 ns) to 0.48 V (200 ns) at fast: the amplitude
  loop starts from a railed bias (design-review C6) and takes over 150 ns to settle, and the
  frequency follows the amplitude. 13 MHz is beyond the sampled loop's pull-in.
- Fix: the amplitude loop's start from a replica (C6, oscillator repairs); the bench's first hold
  stays at 28 ns, so the oscillator must settle by then at every corner.
- Run: build/signoff/loop_fast (the earlier session's run, read again here).

## faults: two bank slips the osc bench's rows do not see
- Symptom: planted on a copy, osc bench at typ (signoff sim): the bank's bit lines
  in reverse order (band0 on bit 2's caps) left every row met (cover 5.855 / 7.125 GHz, overlap
  0.779, second mode 0.536); the drain line's switches on the inverted bits lifted cover_low only
  from 5.86 to 6.08 GHz, still under 6.30.
- Cause: the osc bench takes the bands' overlap in order of frequency, not of code, so a permuted
  bank reads as a good one; nothing checks that the codes are monotonic, which the band search's
  successive approximation needs. Half the bank still reaches below 6.30 GHz.
- Fix: the planted circuit fault is the whole bank's switches on the inverted bits (every band
  at the top band's frequency: cover_low). Planted first, it stopped the osc bench ("no band
  reaches 6.4 GHz"), a crash and no catch; the bench now says so on stderr and prints its rows,
  whose cover_low then fails. The steering degeneration drawn in rhigh (five times the
  resistance) was tried too: overlap fell from 0.78 to 0.47, still met. The code order is left to
  the logic bench's band cases; an osc-bench row on the codes' order is not made here.
- Run: signoff sim ... osc --corner typ in a copy of the project with each patch applied.

## loop bench at fast: the transistor loop about three times slower than the model
- Symptom: loop bench at fast (signoff sim): from a -30 ps step the phase moved
  -30.6, -29.8, -27.3, -24.3 ... -0.5, 0.4 ps every 15 ns and was still moving at the end (wander
  3.3 ps over the last ten cycles, band 5, vctl 0.620 V); the model from the same preset, with
  the detector, pump and filter fitted at fast and the run's own Kvco (1.34 GHz/V), settles in
  about 60 ns (model_err 48.6 %). In band 4 (vctl 0.552 V, near the tuning curve's knee, where the
  osc bench reads 0.10 GHz/V over 0.3..0.5 V) it was slower still: 5.4 ps, 57.9 %. At slow the
  two agree within 6.7 %; at typ the transistor loop is somewhat slower (21.8 %).
- Cause: not found. Candidates: the tuning path at -40 C (the steering pair's split tail on the
  vctl side short of headroom, docs/dvco.md), the amplitude loop moving the frequency as the
  steering changes, or a detector gain in the closed loop below the sine-driven fit's.
- Fix: not made; lock_corners and model_match stay pending with these figures.
- Run: build/signoff/L_fast, L_fast5, L_typ, L_slow.

## loop bench: the transistor loop slower than the model (pump offset, sampler kicks)
- Symptom: the entry above; then, with the open runs as the whole top and Kvco and the frequency
  at the preset read from the closed run (170 ns closed runs): model_err 15.2 % at typ and
  29.4 % at fast, wander 1.55 and 5.04 ps; the transistor's first cycles moved about 70 % as far
  as the model's.
- Cause: two, read from the closed runs' records (held difference, C1 and vctl at each hold, the
  oscillator's periods). First, ss_pump's charge a hold is 0.0164 fC/mV x dv + 0.77 fC at typ and
  0.0150 fC/mV x dv + 1.44 fC at fast: the model bench's det fit gives the same slope and offset
  (q0 0.89 and 1.25 fC), but the model had no offset, so its lock point sat on the detector's zero.
  The transistor's sits where the held difference is -47 mV (typ) and -96 mV (fast), 8 and 15
  degrees of d4 to the early side, and a -30 ps step starts it near the sine's peak (-78 degrees
  at fast), where it pumps about a fifth less than the model. Second, each reference edge (the
  sampler and its dummy switching) advances the oscillator by 0.4 to 0.8 ps, more when the phase
  is early: a cycle's frequency regressed on vctl and phase gives -0.013 MHz/ps at typ and
  -0.018 MHz/ps at fast (residual 0.15 MHz, against 0.53 and 0.69 MHz for a line on vctl alone).
  The open runs stood 3.5 ps from the stable crossing at fast; the closed run, started 30 ps
  early, runs about 1.6 MHz fast at the same vctl, and C1 has to move 1.2 mV through the filter's
  225 ns zero: the slow tail.
- Fix: the model's pump offset q_ss0, from the bench's det fit, and the step taken from the
  model's lock point; the closed run back at 200 ns (at 170 ns typ still moved 0.1 ps a cycle).
  Then (200 ns): typ 8.2 %, wander 0.31 ps; fast 17.4 %, wander 2.27 ps, C1 still falling
  0.01 mV a cycle at the end. The edge kick is not in the model and the preset does not allow for
  it; lock_corners at fast stays open. The open runs as the whole top and rshunt 100 Gohm (at
  100 Mohm the filter's inner nodes drew 0.2 uA) are the earlier helper's, first run here.
- Run: build/signoff/loop_typ_1, loop_fast_1 (170 ns), loop_typ_2, loop_fast_2 (200 ns), signoff
  sim; the pump, kick and frequency fits on their records by hand scripts, not in
  the tree.

## loop bench at slow: stopped by signoff's 45 minute limit
- Symptom: signoff sim loop --corner slow (200 ns closed run): "the command of bench loop had not
  finished after 45 minutes"; no figure.
- Cause: the typed preset (band 3, 0.5525 V) read outside the search's 0.5 MHz, so two whole-top
  open runs (about 5 minutes each) came before the closed run (about 36 minutes).
- Fix: the slow preset typed from open_1 (0.5540 V), so one open run; the bench's time-out 75
  minutes a corner and 55 a run. In the closing CI run slow took one open run and 43.9 minutes in
  all; the run's length against the budget stays open (docs/failures.md, "CI's cost").
- Run: build/signoff/loop_slow_2 (signoff sim); the closing CI run of the issue.

## loop bench: the whole transistor loop cannot settle within 25 minutes of one core
- Symptom: the loop bench took 42..45 minutes of one core a corner (an open run of the whole top to
  the first hold, then a 228 ns closed run), against a budget of 25.
- Cause: the loop's own settling. In the whole typ run (old bench, signoff sim:
  step 35.9 ps, wander 0.305 ps) the first ten-cycle window within 1 ps ends 135 ns after the last
  hold with an error of 20 ps or more; the settling run, started from a preset that includes the
  samplers' kick, needs the same 135 ns. A closed run of the whole top must therefore hold at
  least 28 + 135 = 163 ns, 27 minutes of one core at the transistor run's 0.166 minutes a ns, with
  the step at the row's 20 ps, no open run and no margin: a shorter closed run (the issue's first
  way) is out of reach.
- Fix: the specification's two runs (docs/model.md, "The loop bench's two runs"): ten reference
  cycles of the whole top on transistors from near its lock phase (11.3..13.9 minutes), the block
  run for Kvco (1.6..2.3), the settling run around a behavioural oscillator (6.8..7.5 for 216 ns)
  and the model's fits (0.9..1.2): 22.4 / 21.5 / 24.8 minutes at typ / slow / fast at a load
  average of about 7 on 8 cores, 20.3 and 21.3 at slow and fast in lighter first runs. The whole
  run stays as `make lock` (FORTIQ_LOOP=whole, 45.5 minutes at typ). At typ the settling run's
  record lies within 2.9 ps (8.0 % of the step) of the whole run's from the same start.
- Run: build/signoff/fortiq.sim.loop (the old bench at typ), build/signoff/split_typ, split_slow,
  split_fast (signoff sim).

## loop bench: 31 oscillator cycles in the transistor run's last cycle
- Symptom: first run of the two-run bench at typ: "[32, ..., 32, 31] oscillator cycles and [1, ...,
  1] div32 edges in its reference cycles"; the bench stopped.
- Cause: the count took the stable crossings within [ref edge, next ref edge); the phase passed
  through the hold instant (-0.7 ps, then +0.7 ps), so one crossing moved into the next cycle.
- Fix: the count runs from the crossing nearest one ref edge to the crossing nearest the next, as
  the cycle's frequency does; a test with a missing crossing reads 31 there.
- Run: build/signoff/split_typ (signoff sim).

## loop bench: the settling run at slow still moving at 200 ns
- Symptom: first two-run bench at slow: wander 1.51 ps over the last ten cycles, the phase still
  rising 0.07 ps a cycle; step 43.7 ps.
- Cause: the run started 30 ps early of the stable crossing, as the whole run does; slow's lock
  phase lies 11 ps late of it, so the step was 44 ps, near the detector's peak, and C1 carried
  more of it into the tail through the filter's zero.
- Fix: the settling run starts 30 ps early of the lock phase (LOCK_PS, typed from these runs):
  then 0.651 ps and a step of 31.9 ps at slow.
- Run: build/signoff/split_slow, twice (signoff sim).

## spur bench: twelve cycles from a lock point typed for the first cut
- Symptom: spur bench on this landing's cells (signoff sim): "not in lock: the
  phase moved 10.6 ps over the last ten reference cycles" at typ, 15.3 ps at fast; the phase ran
  from 14.7 to -0.5 ps (typ) and from 10.1 to -11.7 ps (fast) in twelve cycles.
- Cause: the start offsets (16 / 19 / 11 ps from the stable crossing) came from the first cut's
  sampler unit bench; the new sampler, pump and filter put the lock point near -2 ps at typ and
  -16 ps at fast, and the re-sized loop is slower, so twelve cycles from the old offset are not lock.
- Fix: start offsets from these runs' own records (-1.7 / 5.0 / -16.0 ps); the bench's 5 ps
  in-lock check stays. Then 1.78 / 3.07 / 1.25 ps of wander and -46.3 / -44.4 / -47.5 dBc (CI run).
- Run: build/signoff/S_typ, S_fast, then this landing's CI run.

## model bench: pfd deck refused after pfd_dz gained its slip pin
- Symptom: model bench at typ stopped at "pfd: ngspice failed: Too few parameters for subcircuit
  type pfd_dz".
- Cause: the deck's instance kept the old port list; the analog top and loop decks had been
  updated, this deck had not.
- Fix: the slip pin in the deck; the quad deck's phase_cmp and quad_buf instances likewise.
- Run: build/signoff/M_typ.

## model bench: Kvco at slow read 10 % high beside the kicked copy
- Symptom: with the noise runs at typ alone, the model bench's lock run at slow (no kicked copy,
  held 20 ns) read kvco_lock 0.721 GHz/V at vctl 0.566 V, band 3; the same run with the kicked
  copy beside it (the earlier bench, every corner) read 0.801, and the model's bandwidth moved
  from 4.46 to 3.92 MHz.
- Cause: the kicked copy shares vctl (through the bench's 100 ohm), ref and refb with the measured
  oscillator; with it the +/-50 mV steps read high. Alone, the oscillator gives 0.728 GHz/V held
  40 ns and 0.741 with 8 ns windows (0.731 with the bench's 3 ns): the loop bench's secant at slow
  read 0.74. The 3 ns windows leave about 1.5 % unsettled.
- Fix: the lock run without kicks at slow and fast (held 30 ns); at typ, where the jitter row needs
  the kicks, the shared copy stays (1.05 GHz/V against the loop bench's 1.07).
- Run: signoff sim model --corner slow, old and new bench (build/signoff/old_slow,
  lead_model_slow), and hand runs of the lock deck held 40 ns and with 8 ns windows.

## model bench: Kvco read on plateaus that had not settled
- Symptom: the rewritten bench's kvco_lock moved with its plateaus' timing: at typ 1.060 GHz/V
  with both 5 ns long, 1.046 and 1.030 with other tables before them, 1.011 with the second 2.15
  ns long; the old bench read 1.0475 / 0.729 / 1.286 at typ / slow / fast.
- Cause: after a vctl step f settles in two parts, the tail mirror's gate within about 2 ns and
  the amplitude loop over 5 to 10 ns. Hand runs with 20 ns plateaus: at typ f at vx + 50 mV read
  6459.6, 6453.3, 6450.6, 6450.3 MHz at 2.9, 5.3, 7.8, 10.3 ns and then held within 0.2 MHz; at
  vx - 50 mV 6347.0 at 5 ns, 6348.0 from 7.5 ns on; settled Kvco 1.023 GHz/V. At fast, on 0.620
  V, 1.329. The old bench read its plateaus 2.2 to 3.0 ns after their steps, and at typ beside a
  kicked copy on the shared vctl (the entry above).
- Fix: the first plateau 7.65 ns after the table's last point, the second 7.5 ns after it, each
  read over 0.35 ns late in a half period: 1.0213 / 0.7156 / 1.3282 GHz/V (-2.5, -1.9, +3.3 %
  against the old bench), bandwidth 5.511 / 3.884 / 5.833 MHz against 5.720 / 4.045 / 5.781.
  The loop bench's closed runs read 1.03 / 0.72 / 1.07 (README): typ and slow agree; fast does
  not (design review E2).
- Run: signoff sim model at three corners (this branch, last runs); hand runs of the osc deck
  with 20 ns plateaus at typ and fast.

## model bench: at fast the table's lock point lies 28 mV from the clocked 6.4 GHz point
- Symptom: fast: band 5 reaches 6.4 GHz at 0.592 V by the table; the clocked plateaus put it at
  0.620 V (the old bench's table 0.617). Slow 0.558 against 0.560; typ within 0.6 mV.
- Cause: the table's 0.6 V column at fast is read 1 to 5 ns after the step from 0.3 V, and the
  amplitude loop at -40 C moves f by tens of MHz over tens of ns: band 5 at 0.6 V read 6407 MHz
  where the plateaus, a hand sweep of vctl in 20 mV steps and a held run at 0.61 V give 6374.
- Fix: none needed for Kvco, which is flat there (1.328 centred on 0.592 V, 1.329 settled on 0.620
  V); a second pair of plateaus (15 ns) follows when the two points lie over 30 mV apart. vctl_lock
  is still the table's, and the bench prints the clocked point as vctl_6g4. Not made: a longer
  settle after the 0.3 to 0.6 V step, about 10 ns a step at fast.
- Run: signoff sim model --corner fast (this branch); hand runs at fast, band 5.

## model bench: iq_dvctl is now the lock point's slope (+19..56 %)
- Symptom: iq_dvctl 13.6 / 11.2 / 17.5 degrees a volt against 10.8 / 9.4 / 11.2 (typ / slow /
  fast); iq_raw -0.82 / -0.04 / -1.18 against -0.79 / -0.51 / -1.13 degrees.
- Cause: the new table reads a point 0.8 to 2.5 ns after its step, where the buffers' duty loops
  still move the I/Q spacing by up to 1 degree from one window to the next (typ, band 4, 0.3 V:
  -1.96 read, -4.24 settled); a line through three such points gave 7.1 and 14.4 degrees a volt in
  two runs. The I/Q error is now read on the two settled lock plateaus, so iq_dvctl is the slope
  over vx +/- 50 mV, not over 0.3..0.9 V; the tap phase's slope peaks near vref as Kvco does (at
  typ, settled: 11.9 and 9.8 degrees a volt either side of 0.6 V).
- Fix: kept: the loop holds vctl within about 0.1 V of the lock point, where the model's linear
  term acts. The logic bench's trim cases keep their own parameter sets.
- Run: signoff sim model at three corners (after); a settled table at typ (hand run, every point
  held 7 ns).

## model bench: d4's amplitude 1.3..2.6 % lower
- Symptom: d4_amp 252.0 / 276.5 / 251.6 mV against 255.4 / 283.4 / 258.2; ad -1.1 / -2.0 /
  -2.3 %, Kpd 1.158 against 1.169 uA/rad at typ.
- Cause: the old bench took max - min of d4p over 2 ns that held a sampler edge, whose
  common-mode step adds to the swing: in the old typ run's own record, 1.2 ns windows clear of
  edges read 252.2..253.0 mV against its 255.4. The new reading is the mean of vx +/- 50 mV, where
  the swing moves about 0.8 % a 50 mV.
- Fix: none: the edge-free reading is the sine the det and div decks stand in for.
- Run: the old bench's typ lock record re-read; signoff sim model at three corners.

## model bench: 5.0..5.7 minutes at typ with every core busy
- Symptom: versions of the rewritten bench took 5.02, 5.14, 5.26 and 5.73 minutes of one core at
  typ while seven other ngspice runs shared the eight cores, and 3.45 to 4.09 with one to five;
  the budget is 5, the aim about 4. Within one quiet hour the old bench took 10.30 and the new
  4.01.
- Cause: the oscillator run is 60 to 70 ns at 3 ps on about 220 transistors (86 % of its time in
  device evaluation), 2.2 to 3.6 s of one core a ns with the machine's load; a deck's CPU time
  grows by up to 1.6x when the other cores are busy.
- Fix: none more here. What is left: the kicks (16 ns at typ), the table (32 ns, settle set by
  the amplitude loop's tail) and the lock plateaus (15.5 ns, set by Kvco's settling, the entry
  above). The quad_buf loads are 18 % of a
  nanosecond (a hand run with dvco_lines' dummy tap stage in their place: 71.7 against 87.4 s for
  28 ns, f 5.1..5.9 MHz lower), but the I/Q error needs the buffers settled, which sine-driven
  copies are not within 12 ns.
- Run: signoff sim model --corner typ, six runs on this branch; hand runs at typ.

## Loop model

### Step mode: the first cycle read -43.5 ps for a -30 ps step
- Symptom: `fortiq_model --step` (typical sample, band 4, 0.6251 V, -30 ps) printed -43.5 ps at
  the first edge, further from lock than the step itself.
- Cause: the preset fell on a hold instant, after the model had handled that hold: the pump stayed
  on with the current of the hold before, and the first printed row was the cycle before the preset.
- Fix: `preset` clears the held pump current and the cycle record; the record starts at the next hold.
- Run: step mode on tests/cases/model_params_typ.txt, before and after (first edge -40.4 ps for
  -42.4 ps after).

### Cold start: cal_fail after lock, the trim search ran to code 15
- Symptom: the model's cold start at typical declared lock at 6.0 us, then the cold trim search
  went 8, 12, 14, 15 in both passes and the logic set cal_fail (trim failure).
- Cause: the logic kept the trial bit when pe was high, taking a higher code to lower the I/Q error;
  in the cells a higher quad_buf code is a later Q output, which widens the spacing (docs/interfaces.md).
- Fix: in the logic (fortiq_ctrl, commit b3a99e4): the bit is cleared when pe is high. The model's
  test "no cal_fail through lock and trim" covers it; the cold start now ends at trim 6 (error
  -0.04 degree).
- Run: `build/bin/fortiq_model tests/cases/model_params_typ.txt`, model.cal_fail 1 before, 0 after.

### Bandwidth 17.9 MHz at typical against the 3 to 8 MHz row
- Symptom: model.bw_mhz 17.85, peaking 0.47 dB, from the typical sample parameters.
- Cause: the local Kvco at the lock point is 1.81 GHz/V (loop bench's preset search) against the
  0.87 the filter was centred on, and loop_filter is still the first cut's (4.8 kohm, 52 pF, 1.1 pF),
  with the measured Kpd of 1.32 uA/rad.
- Fix: not made here (the filter and the oscillator's slope are other blocks'); the model prints
  the bandwidth at each gain code so a resize can be checked at once.
- Run: `build/bin/fortiq_model tests/cases/model_params_typ.txt` (model, typical sample, not a fit).

### Slip-rate test: a 8e-4 miss at -2.5 MHz
- Symptom: `test_model` slip case at -2.5 MHz read 1.95232 ps a cycle against 1.95389.
- Cause: the test unwrapped the phase error with the target period 1/6.4 GHz; the record wraps at
  the oscillator's own period, and one wrap fell in the 40 cycles.
- Fix: unwrap with 1/f of the offset oscillator; the test, not the model.
- Run: `make model-test`, 17 passed and 3 failed on the first run (the other two: the step test
  compared a cycle mean with an instant, fixed the same way; the trim's sign above).

## Logic (fortiq_ctrl)

### Cold trim ran to code 15: the trim's sign taken backwards
- Symptom: the model's cold start at typ set cal_fail after lock; the plain search ended on
  code 15 (trim failure, C17).
- Cause: the logic kept the trial bit when pe was high, as if a higher code moved Q earlier;
  quad_buf makes a higher code a later Q, so pe high means the trial is already late.
- Fix: the cold search clears the bit on pe high (inverted while chopped), and the tracking trim
  steps down when the chopped DAC code exceeds the plain one.
- Run: `build/bin/fortiq_model tests/cases/model_params_typ.txt` (loop model, typical sample set),
  found by the model's owner (see "Loop model" above); logic bench, trim cases, after the fix.

### Crossing test passed a binary counter
- Symptom: with the Gray code replaced by the plain binary count, `make logic-cross` still read
  0 counts off.
- Cause: the test's metastable flop took the whole old or new word, never a mix, and every run
  started the counter at the same phase, so the window's reads always fell on a one-bit change.
- Fix: each bit that changes inside the +/-60 ps aperture resolves on its own, and each skew runs
  at four starting phases. The binary count now gives 95 counts off and 5 losses of lock; Gray 0.
- Run: `make logic-cross` (Icarus), 326 runs.

### Gray counter unknown in the crossing test
- Symptom: window counts X and cal_fail in every run of the first crossing test.
- Cause: rst_n was declared low at time zero, so the ckcnt-domain counter, reset only by rst_n's
  falling edge or a ckcnt edge, saw neither until ckcnt started; the test's metastable-flop
  stand-in then copied the unknown word into the first flop.
- Fix: the test starts rst_n unknown and drives it low, as the reset test does. The logic is
  unchanged: on silicon the counter resets while rst_n is low and ckcnt runs.
- Run: `make logic-cross` (Icarus).

### Tracking trim dithered between two codes
- Symptom: in the logic bench's warming cases the trim changed 12 times where 6 steps were needed,
  and the worst I/Q error was 1.54 degrees (10 degrees a volt) instead of 0.86.
- Cause: the bench's write of the tracking threshold came while the reset synchroniser still
  held the registers, so the default of 1 (from the architecture's 1.5 mV a degree) stood; at the
  typical 2.7 mV a degree half a step is 2.8 codes of difference, so a step overshot and the next
  pass stepped back.
- Fix: the default threshold is 2 (typical figures), the bench writes it after reset releases and
  reads it back (a check).
- Run: logic bench (model, typ set and its iq_dvctl 10 variant), thresholds 1 and 2 compared.

## Model bench fits

### Tuning table: bands out of order at short points
- Symptom: with every band at vctl 0.3, 0.6, 0.9 V in 1.5 ns points (3 ns after a band change),
  band 6 came out above band 2 at 0.3 V and the 0.3 to 0.6 V step moved band 0 by 65 MHz but the
  0.6 to 0.9 V step by 307 MHz.
- Cause: a vctl step settles through the tail mirror's gate (0.34 pF bypass and four tail gates on
  a 70 uA diode, about 1 ns), and bank bit 2's 20 kohm pulls charge about 80 fF (1.6 ns); the
  points were read before either settled.
- Fix: bands in Gray order at 0.3 V, back at 0.6 V, again at 0.9 V, so vctl steps twice (5 ns
  points) and each band change moves one bit (2, 3, 6 ns points for bits 0, 1, 2).
- Run: hand runs of the bench's table deck at typ (build/hand/table, build/hand/tl).

### Impulse sensitivity: the copies' wander as large as a kick
- Symptom: with 2 fC kicks every 0.8 ns, the kicked copy's d4 crossings moved against the other's
  by about 100 fs a kick, while the two copies wandered by 50 fs between kicks and by 300 fs at
  each of the sampler's clock edges.
- Cause: the kick was small against the line's charge (2 % of 0.4 pF x 0.25 V), and the sampler's
  switching disturbs both copies' crossings where the time steps are cut.
- Fix: 8 fC kicks, the shift read on both edges over the last 0.75 ns of each 1.25 ns slot, slots
  0.25 ns after a clock edge, crossings within 0.2 ns of a clock edge skipped. The shifts now step
  cleanly between flat plateaus (0.1 to 0.4 ps a kick).
- Run: hand runs of the lock deck at typ, band 3, vctl 0.568 V (build/hand/tl, build/hand/lk).

### Impulse sensitivity: a kick on the tail mirror's gate is not over in a slot
- Symptom: after an 8 fC kick on nda the phase kept drifting (0.5 to 4 ps over 3 ns) instead of
  settling to a plateau.
- Cause: the charge changes all four A tails' current until nda recovers (about 1 ns or more), so
  the kick acts as a frequency step, not a phase step.
- Fix: nda is not kicked; the steering pair's and tail mirror's noise is left out of the estimate
  and named so in docs/noise.md.
- Run: hand run of the lock deck at typ (build/hand/lk).

### Bench time: the table and comparator decks
- Symptom: the table deck took 3.5 minutes of one core for 84 ns; three phase comparators each on
  its own bias_gen took 2.4 minutes.
- Cause: ref_buf and cml2cmos's rail-to-rail edges cut the time step near every edge of the run;
  the comparators' kit cells and three bias cores.
- Fix: the table deck clocks the sampler from a logic source and loads div2_cml with 5 fF (ref_buf
  and cml2cmos are measured in the det and div decks); two comparators at 85 and 95 degrees on one
  bias_gen's spare outputs.
- Run: hand runs at typ (build/hand/table, build/hand/rest).

### No fit at slow: the oscillator does not start at vctl 0.3 V
- Symptom: `signoff sim signoff/fortiq.toml model --corner slow`: d4 stayed under 30 mV pk-pk
  from a 20 fC start kick through the whole vctl 0.3 V sweep (8 to 38 ns) and grew only at 0.6 V
  in band 4 (39 ns); before the amplitude check the bench read frequencies from that 2 mV ringing
  and failed later.
- Cause: the oscillator's small-signal loop gain at slow is close to 1 (1.19 at band 3, 0.6 V on
  the osc bench) and below 1 at 0.3 V, as the dvco datasheet records; not the bench.
- Fix: none in the bench (it fails, naming the point). The bench now checks d4 swings at least
  0.2 V pk-pk in every window it reads, and starts every oscillator deck with a 20 fC kick on d1n at
  0.5 ns so that a balanced deck does not sit at its unstable point.
- Run: build/signoff/fit_slow (no kick: no start at all in 8 ns), fit_slow2, fit_slow3 (the
  checks: "table, band 0, vctl 0.3: no oscillation ... (2 mV pk-pk on d4)", 2.0 minutes).

### No fit at fast: the amplitude loop rings through the run
- Symptom: `signoff sim signoff/fortiq.toml model --corner fast`: d4 overshot to 2.4 V pk-pk at
  3 ns, collapsed to 3 mV at 10 ns in the lock run, and in the table run swung between 0.6 and
  1.5 V pk-pk with a 6 ns period to the end (82 ns); successive 0.8 ns windows differed by up to
  68 %.
- Cause: the amplitude loop at fast (failure note "dvco: amplitude loop rings and settles after
  40 ns"); a frequency read while the amplitude rings is pulled by it.
- Fix: none in the bench: it now fails when a window's swing differs from the one before it by
  more than 20 % ("amplitude still moving"), rather than print a pulled table.
- Run: build/signoff/fit_fast, fit_fast2 (the check: "amplitude still moving near 13.00 ns:
  d4 1221 then 1587 mV pk-pk", 1.8 minutes).

## Detector and helper blocks, third round (ss_sampler, pfd_dz, loop_filter, edges)

### ss_sampler: Mon at 1.41 V and the switch at 1.25 V on 1.2 V oxide (C7)
- Symptom: the unit bench's new stress print on the second cut, typ, theta 0: largest |Vgs| 1.41 V
  and |Vgd| 1.43 V on Mon, 1.25 V on the switch, Mcs and Mc2; the boosted node had no DC path.
- Cause: Mon's gate went to vss while its source sat on the boosted top plate (vb + 1.05 V); the
  switch's gate sat 1.05 V above vb and the signal's low excursion on ap (0.2 V) added to it.
- Fix: Mon's gate x goes to vb while tracking (Mz, Mj) and to vdd while holding (My); the boost
  sized to about 0.9 V (40 fF against the gate node's 7 fF); switch 1.75 um for the track
  bandwidth; rhigh to vdd as the boosted node's DC path.
- Run: hand runs sspd_before_typ (before), sspd_run.sh trials in hand runs s_*.

### ss_sampler: bootstrap stalled for 1 ns once Mon's gate went to vb
- Symptom: the switch gate took 1.5 ns to rise and the held difference read -1.9 mV where it read
  268 mV (typ, theta 0).
- Cause: Mb still took its gate from the boosted node, so Cb's bottom floated at track start and
  fell to -0.3 V as the gate drew charge; the top plate followed it down until Mon, its gate now at
  vb, hardly conducted. The old Mon (gate at vss) had hidden this.
- Fix: Mb (and Mc2) driven by clk instead of the boosted gate.
- Run: hand runs s_d, hand runs s_e (typ).

### ss_sampler: clock feedthrough pushed Mcs and Mon 0.1 to 0.2 V past the supply
- Symptom: with every steady level inside the supply, the largest |Vgd| was still 1.43 V (Mon) and
  |Vgs| 1.32 V (Mcs, Mc2) at typ: the switch gate and node c dipped to -0.1 V as clkb fell, and x
  rose to 1.37 V as clk rose.
- Cause: for a few tens of ps around each clock edge both nodes are held by nothing (Moff off
  before Mon is on; My off before Mz is on), and the clocks' overlap capacitance moves them.
- Fix: MOS capacitors on the opposite clock cancel it (Mk 0.75 um on c, Mj 1.5 um on x), 4 fF on
  x. Largest over the 13 runs of the sweep: 1.219 V at typ (Mcs, c at -19 mV), the rest of the
  excess being the 6.4 GHz signal coupled through the switch onto the held-low gate (at zero
  amplitude 1.201 V). Not zero: noted in docs/sspd.md as a residual excess of under 2% of vdd.
- Run: hand runs s_g to s_j, sweep hand runs fin_typ (typ).

### Edge measurement: a record whose period halved read as one period
- Symptom: found when the first landing was tried as a new user would: `edges period` on a record
  whose period halves midway printed period_ps = 104.6 (neither period), and `duty` and `iq` read
  50% and 90 degrees with no warning.
- Cause: every command averaged over whatever edges the window held; nothing checked that the
  period stayed put.
- Fix: every command refuses a signal whose rising-edge interval leaves its median by more than
  5% (exit 2, one line naming the first interval outside); docs/interfaces.md and --help state
  it. The phase test's synthetic edges (+/-10 ps about the grid, so intervals 12.8% apart) were
  moved to +/-1.5 ps, still straddling the wrap. Replayed on the CI records of this landing: the
  quad, loop and spur calls pass; osc.py's start window 10..15 ns at fast (intervals 128 to
  163 ps, read before as 6.512 GHz) is now refused, as are the slow windows where the oscillator
  had stopped (which osc.py already rejected).
- Run: `make test` (69 passed, 0 failed); hand script replay.py on a clean-clone CI run's records.

### pfd_dz: first RC dead zone 529 ps at typ, with runts
- Symptom: the first cut with the difference pulse (20 kohm rppd, 10 fF cap_cmim, one threshold
  inverter, the NOR straight into the pump) gave a dead zone of 529 / 517 ps at typ, where the RC
  alone predicted about 140 ps, and three up pulses past the zone peaked between 10% and 90% of vdd.
- Cause: the 0.5 um PMOS driving the RC (about 7 kohm) and 4 fF of drain and gate load lengthen
  the RC; the threshold inverter's slow input ramp adds about 70 ps; the NOR2_1's slow rise into
  the pump's 6 fF swallows another 60 ps of width and leaves narrow pulses at partial height.
- Fix: NOR into inv_1 and inv_2 (no runts but at the zone's edge), driver PMOS 2 um, R 5.5 kohm,
  C 4 fF: 216 / 275 / 168 ps (typ / slow / fast). Three inverters in the RC path were tried and
  dropped: 135 ps of gate delay in the dead zone, spreading it over the corners.
- Run: hand runs rc, hand runs rc2, hand runs pf_* (pfd_unit at typ, slow, fast).

### loop_filter: inner_lo tripped 18 mV above 0.45 V
- Symptom: loop_filter_unit at typ: inner_lo at 0.4676 V and inner_hi at 0.7475 V with the
  ladder's taps at 0.4512 and 0.7517 V.
- Cause: the PMOS-input comparator trips about 16 mV above its tap, as rail_lo does (19 mV, entry
  above); the NMOS one 4 mV below.
- Fix: the ladder's middle rppd split 42.3 / 77.0 / 42.5 um: 0.7500 and 0.4503 V at typ.
- Run: hand runs loop_filter_unit (typ, slow, fast). The bench's first run failed every
  measurement: a vector made in the op plot is not seen by .meas in the dc plot; it now compares
  against a vdd/2 source.

## dvco: fourth round, design review C4, C5, C6, C13, C19

### dvco: a 15% floor leaves too little fine range at l_t of half a section
- Symptom: hand .ac of the broken loop (typical, band 3, the tail diodes fed by ideal currents at
  a split x): the 0-degree crossing moves 11.2% from x = 0 to 1 but only 5.3% between x = 0.15
  and 0.85, the floors that C5 asks for; the transient's fine range is about 0.75 of the .ac's.
- Cause: the gain pairs' share of the output phase follows their gm, which changes fastest near
  x = 0 and 1; a floor cuts off exactly those ends.
- Fix: the tuning tap moved to 0.15 of a section from its start (l_t 0.85 of a section): 9.5%
  between the floors in .ac, 7.9..8.3% fine range in the transient at typical. The broken loop's
  720-degree mode fell from 0.49 to 0.26 at the same bias, which paid for 80u pairs.
- Run: hand script exp1.py, exp2.py (hand .ac decks built from the osc bench's ac deck), typ.

### dvco: bit 0 reads idle because the sweep reads the tuning path while it moves
- Symptom: first osc bench run of the new cells (typical): the bands paired up again (steps 0.2..0.4%
  and 2.9..3.1%, bit 1 9.8x bit 0), while .ac put every step near 1.6%; two hand transients at
  vctl 0.6 V held at band 0 and band 1 read 6.923 and 6.809 GHz, a 1.65% step.
- Cause: the tail bias followed vctl with a time constant near 1 ns (the 0.34 pF bypass on each tail
  diode, the PMOS mirrors' gates at L 0.26u), so each 3 ns point was read while still moving; the
  sweep snaked, so adjacent bands were read in opposite directions and their lags cancelled
  bit 0's step. The first cut's "bit 0 moves 0.18 of bit 1" had the same sweep, bypass and mirror.
- Fix: no bypass on the tail diodes, tail diodes at 140 uA, PMOS mirrors at L 0.13u (0.5 ns at
  the middle of the range); the bench sweeps vctl upward in every band, so every point but the
  first of a band carries the same lag. Steps now 1.50..1.84% (typ), bit ratios 2.10 and 2.03.
- Run: signoff sim signoff/fortiq.toml osc --corner typ (osc_typ_1, _2, _6); hand runs b0 (bands 0
  and 1 held); hand runs step (the core alone, a vctl step with its RF nodes at DC).

### dvco: the amplitude loop railed at its floor, then rang
- Symptom: osc bench, typical: with i0 = 50 uA the amplitude sat at 390 mV a side at d4 and the
  pairs at -182 mV of headroom; with i0 30 uA at 297 mV (ns settled where i0 alone put it). With i0
  10 uA the loop held 283 mV but rang near 160 MHz and settled only by 23 ns.
- Cause: the loop can only take away the amplifier's share of the start current, never i0; then a
  proportional loop with poles in the detector, the 10 ns common-mode filter and the tail path.
- Fix: i0 15 uA (20 uA put d4 at 293 mV at fast, where the loop wants the least current) and an
  amplifier tail of 160 uA, in triode near 110 uA, that gives most of the start current; the
  detector at 15 uA (pk and rp high enough for the amplifier's tail), a 1.9 pF dominant pole on ns, the common-mode
  filter at 2 ns, set point 5.5 kohm (final): d4 253 / 273 / 266 mV at typ / slow / fast,
  ns within 5 mV by 14..16 ns.
- Run: hand runs amp (the bench's run deck cut at 25 ns, typ), then the osc bench at typ.

### dvco: the bit inverters left bit 2 half on after a band change at slow
- Symptom: osc bench at slow: band 4 at vctl 0.3 V read 6.54 GHz, above band 4's 0.5 V point.
- Cause: band 3 to 4 toggles every bit; the 1u inverter of bit 2 could not pull its 16 pulls and
  the 64 fF caps down within the 4 ns point.
- Fix: bit inverters scaled with the bit's charge (2u/4u, 4u/8u, 8u/16u), pulls 10 kohm.
- Run: signoff sim signoff/fortiq.toml osc --corner slow (osc_slow_4, osc_slow_5).

### dvco: Kvco follows the amplitude loop across corners
- Symptom: osc bench, final cells: local Kvco at 0.5..0.7 V 0.73..0.87 GHz/V at slow, 1.13..1.33 at
  typ, 1.48..1.71 at fast; at fast the frequency barely moves from 0.3 to 0.5 V (0.04 GHz/V in
  band 4) and the middle is steep.
- Cause: the amplitude loop sets the steering current (ns settles at 0.50 / 0.63 / 0.76 V, slow /
  typ / fast), and a degenerated pair's slope goes as 1 / (I x rdeg): at fast the loop runs the
  steering lowest, so the pair also steers fully within a smaller swing. The fast corner's dead
  low end follows: the pair's I x rdeg is only about 0.15 V at the fast corner's current, so it
  steers fully below about 0.45 V (vref is 0.63 V there).
- Fix: open. The slope tracks rppd only if the steering current is fixed from ib_osc and the
  amplitude loop scales both branches after the split by the same factor; a PMOS valve on
  common-source mirrors keeps the ratio only in weak inversion and leaves the valve no headroom.
- Run: signoff sim signoff/fortiq.toml osc --corner typ / slow / fast (osc_typ_f, osc_slow_f,
  osc_fast_f); hand runs st, hand runs step (the steering and the core alone, dc sweeps at each corner
  at the settled ns: at fast x sits at 0.20 from 0.2 to 0.4 V).

### dvco: osc bench over its 4 minutes
- Symptom: the first bench of this round (four vctl points a band, 3 ns points, 25 ns start) took
  3.8..5.5 minutes a corner.
- Cause: 137..166 ns of transient at up to 2.2 s a nanosecond at slow.
- Fix: start 20 ns (the amplitude loop now settles by 18 ns), points 2.2 ns read over their last
  1 ns, 4 ns for a band's first point: 105 ns, 2.1 / 2.9 / 2.6 minutes of one core (typ / slow /
  fast) in the final runs, 2.1..3.7 over the runs with the machine shared.
- Run: signoff sim signoff/fortiq.toml osc at each corner (osc_typ_f, osc_slow_f, osc_fast_f).

### osc bench: a .meas named as its vector overwrites it
- Symptom: the headroom over the sweep read 0 at t = 0 in every run, while the start window's
  figure read normally.
- Cause: `meas tran hr_X min hr_X ...` stores its result as the vector hr_X, so a later measure of
  hr_X over another window reads a scalar, fails, and prints 0.
- Fix: the difference is the vector vh_X; the results are hr_X (start) and hsN_X (sweep point N).
- Run: hand runs hs (the slow run deck cut at 26 ns, three windows).

### dvco: the tails' headroom over the sweep at slow
- Symptom: osc bench at slow with the headroom read over every sweep point: the A tails fell to
  -10 mV at vctl 0.9 V in band 7 (and below zero at 0.9 V in bands 3..7) while the start point
  (band 3, 0.6 V) read 66 mV; over whole segments, -65 mV just after each band change (the bench
  steps vctl 0.6 V in 50 ps there).
- Cause: at vctl 0.9 V the A tails carry 85% of the stage current; at 1.14 V and 125 C pairs and
  tails share about 0.15 V of margin, and d4 swung 278 mV (the set point rises with ib_osc x rppd).
- Fix: tails 128u on 8u diodes (still 16x) and set point 5.5 kohm (d4 264 mV at slow): tails
  16 mV and pairs 53 mV over the sweep, 91 and 114 mV at the start point. The tails' 50 mV over the
  whole range is still open (final cells: tails 11 mV at band 7, 0.9 V, osc_slow_f); raising vbg
  moves the shortfall to the pairs.
- Run: signoff sim signoff/fortiq.toml osc --corner slow (osc_slow_13, osc_slow_14, osc_slow_15,
  osc_slow_f).

## Quadrature path, fourth cut (design review C8, C10..C12, C15..C18)

### quad bench: pe read one decision late
Symptom: quad bench at typ, two samples: both searches ended on the same codes (3 / 3 and 8 / 8), two codes from where the plate voltage crossed zero; every pe read matched the plate voltage of the step before.
Cause: with the decision moved to clk's falling edge (C12) the latch resolves 0.4..0.6 ns after the edge; the bench read pe and changed the code 0.4 ns after it.
Fix: pe is read and the code changed 1.0 ns after each decision.
Run: signoff sim signoff/fortiq.toml quad --corner typ --samples 2 (build/signoff/q2_typ).

### quad bench: frequency search stopped at slow before the oscillation had built
Symptom: quad bench at slow: "measure tb when(WHEN): out of interval" at the first frequency check (7 ns); the run stopped.
Cause: at slow the oscillator needs more than 5 ns from osc_en to nine crossings, and its frequency moves with the amplitude until about 20 ns.
Fix: checks at 9, 12, 15, 18 and 22 ns; each vctl step held within 0.15 V; a secant Kvco outside 0.4..3 GHz/V is not taken.
Run: signoff sim signoff/fortiq.toml quad --corner slow --samples 2 (build/signoff/q3_slow).

### phase_cmp: bias pin starved at slow
Symptom: quad bench at slow: bias_gen's ib_cmp output at -3..+5 mV of Vds - Vdsat (ib_qi and ib_qq at 0.21 V) once the lower pairs' lift on the pin grew to 0.25 V.
Cause: the C8 case on ib_cmp: the lift sat on bias_gen's output branch.
Fix: ib into the diode; the lower pairs' gate bias from a 25 uA mirror into 14.8 kohm from vdd (0.37 V below vdd, as the upper quads' gates are), so the lower pairs' Vds does not move with the supply.
Run: signoff sim signoff/fortiq.toml quad --corner slow --samples 2 (build/signoff/q3_slow, q4_slow).

### phase_cmp: slope 0.45 mV a degree at slow, the mux ate the swing
Symptom: quad bench at slow: plate slope 0.45..0.70 mV a degree (4.1..4.4 at typ); plain and chopped searches railed at opposite ends. phase_cmp alone at slow from 0.15 V pk-pk ports: 0.066 V pk-pk at the XOR's upper gates.
Cause: the eight 6u PMOS mux switches (|Vgs| 0.9 V at slow) into the XOR's gates and coupling caps: an RC near 70 ps at 6.4 GHz. The XOR works in its linear region, so the signal goes as the square of the swing. Widening the lower pairs to 20u for the tails' headroom made it worse (0.45).
Fix: no mux: each port drives one cell's upper quad and the other cell's lower pairs; the CDS sign flip steers each cell's tail between a straight and a crossed lower pair (DC switches). Plate slope over the final runs: slow 0.78..2.27 mV a degree (under 1.5 in three of four samples), typ 5.1..9.0, fast 9.5..11.6.
Run: hand runs u_slow (cell alone), signoff sim ... quad --corner slow --samples 2 (build/signoff/q4_slow, q5_slow).

### quad_buf: the oscillator's tap spacing spreads 8.6 degrees over corners, wider than the trim
Symptom: quad bench, both buffers at code 8 with I's lag: Q late by 1.5..2.1 degrees at typ, late by 4.6..5.4 at slow, early by 3.1..3.6 at fast; the Q search railed at 0 (slow) and at 15 (fast, both searches).
Cause: g1 -> g3 from the oscillator moves with the corner (the osc bench reads 93.0 degrees at typ, 89.4 at fast). Sixteen codes with steps of at most 0.8 degree reach 8.7..9.3 degrees in all (0.72..0.77 at code 0 falling to 0.45..0.50); the spread, the mismatch and the comparator's offset need about 14.
Fix: the I buffer's own trim is the coarse step: a plain search that ends on 0 or 15 moves I to 15 or 0 (about 4 and 6 degrees) and searches again; only then is an end code a trim failure. The logic must do the same. Fast then trimmed to 0.44..0.66 degree (I at 0, codes 8..9 / 9..11).
Run: signoff sim ... quad --corner slow / fast --samples 2 (build/signoff/q5_slow, q6_fast, q7_fast).

### quad bench: 4.4..6.7 minutes a sample, not 2
Symptom: signoff sim quad --samples 2 -j 2: 4.4 (slow, 8 decisions) to 6.7 minutes of wall time a pair, 4.3..6.7 minutes of one core a sample (12 decisions), on a machine with 8..11 other ngspice runs.
Cause: the oscillator with its loads costs about 1.1 s a simulated ns alone at a 3 ps step (20 ns probe, 6747 steps, 85% in device evaluation); the comparator adds about as much again; the run needs 95..135 ns (start 26 ns, 8 or 12 decisions of 10 ns at the product's 100 MHz clock, 7 ns of final code).
Fix: open. Not tried: a 4 ps step (39 steps a cycle, against the 50 of the house rule) and a comparator with fewer kit cells.
Run: hand runs prof (20 ns probes with and without the comparator).

### quad bench: the frequency search took a negative Kvco
Symptom: final quad runs: typ sample 5 ran at 6.838 GHz (band 2, vctl 0.95 V) and fast sample 3 at 6.493 GHz; the other samples within 16 MHz of 6.4 GHz.
Cause: early in the start the frequency moves with the amplitude; a secant of -0.48 GHz/V was accepted (its magnitude was inside 0.4..3 GHz/V) and the search walked the wrong way through two bands.
Fix: only a positive secant Kvco is taken. Not rerun; those two samples' figures are off-frequency.
Run: signoff sim signoff/fortiq.toml quad --corner typ --samples 6 -j 2 (build/signoff/final_typ/spec/quad/typ_sample_5/quad.log, fsearch lines).

### phase_cmp: the plates' zero 2..4 degrees from the edges' 90 at slow
Symptom: final quad run at slow: with I moved to code 15 the plates still read "Q late" at Q code 0 (plain search on code 0), while the edges read 87.1..88.6 degrees there; the chopped search stopped at 8 or 0. In sample 2 (I at 8) the plates crossed zero near Q code 2, where the edges read 92.3 degrees. At typ and fast the zero is within about one degree.
Cause: not isolated. The plate voltage changes sign with inv, so it is the XOR's reading, not an offset after the plates. The XOR in its linear region reads the phase of the two fundamentals; the row reads the crossings, and I's output carries the lag cap and its trim load. A port asymmetry of the new mux-less XOR is not ruled out.
Fix: open. Next: phase_cmp alone at slow from the bench's own buffer waveforms (written from a quad run), with I and Q exchanged at its ports, to split the two causes.
Run: signoff sim signoff/fortiq.toml quad --corner slow --samples 4 -j 2 (build/signoff/final_slow).

### phase_cmp: XOR tails in triode at slow
Symptom: quad bench at slow (hand run, seed 1): the XOR's tails at 58 mV of Vds carrying 132 of their 290 uA, preamplifier 1's pair at 0.11..0.13 V of Vds; plate slope 0.62 mV a degree (4.97 at typ); both searches on end codes.
Cause: the upper quads' gates sat on the buffers' CM and the lower pairs' on vdd less 14.8 kohm x 25 uA; bias_gen's current rises 16% at slow and rppd 10%, so that drop grew to 0.53 V and left the lower pairs' sources at 61 mV.
Fix: the upper quads AC coupled like the lower pairs, their gates fed from vdd through 20 kohm; the lower pairs' drop 7 kohm (0.27 V at slow); XOR loads 1.2 kohm. Operating point, seed 1: tails 0.22 / 0.33 / 0.44 V of Vds, every pair at 0.21 V or more (slow / typ / fast); slope at slow 1.99..2.24 mV a degree in the quad bench.
Run: op decks from benches/quad.py's deck (hand runs op3_*), then signoff sim signoff/fortiq.toml quad --corner slow --samples 2 (build/signoff/quad_slowtry).

### phase_cmp: no slope at slow with a 200 MHz clock
Symptom: quad bench with the comparator at 200 MHz (5 ns a decision, to halve the run): typ and fast trimmed (0.74 and 0.55 degree, slopes 3.7 and 7.3 mV a degree, seed 1), but at slow the plates read about 1 mV whatever the code (0.07 mV a degree) and both searches railed. With the 2.2 ns averager the slope was 0.1 mV a degree even at typ.
Cause: not isolated. The averager (1 ns), preamplifier 1's output pole and the reset's delay cell together take a large part of a 2.5 ns half period at slow, and the CDS reads a difference near zero.
Fix: the bench runs the comparator at the product's 100 MHz; the 1 ns averager is kept.
Run: benches/quad.py --hand typ|slow|fast 1 (hand runs n1_typ, n2_typ, n3_*).

### quad bench: slow's untrimmed 4..5 degrees came from band 4
Symptom: the first cut's slow samples read 4.0..5.4 degrees untrimmed (Q late) against 0.3..2.0 at typ and fast.
Cause: the frequency search started every corner in band 4 and at slow reached 6.4 GHz there at vctl 0.70 V; the product locks in band 3 at slow. In band 3 at 0.55 V the untrimmed error at slow is 2.01..2.36 degrees (edge mean +1.2, as at typ and fast), though the taps still read 94.6..95.4 degrees.
Fix: the bench starts at each corner's preset band and vctl (band 4 / 3 / 5).
Run: signoff sim signoff/fortiq.toml quad --corner slow --samples 2 (build/signoff/quad_slowtry); benches/quad.py --hand slow 1 on the first cut (hand runs base_slow).

### quad bench: trim failures at slow from the comparator's offset
Symptom: slow, samples 1 and 2: trim_end_codes 1 in each, after the I retry (codes in docs/quad.md); iq_err_deg 1.71..2.25 at the held code 8.
Cause: the plain decision flips at +6.0 and -5.6 mV on the plates, 3 degrees at 2 mV a degree; the two searches' flip points lie about 6 degrees apart, and the trim reaches only 3.5 degrees above code 8 at slow.
Fix: open: more gain ahead of the plates, or less offset after them (docs/quad.md, Open).
Run: signoff sim signoff/fortiq.toml quad --corner slow --samples 2 (build/signoff/quad_slowtry).

## spur bench: 12.6..13.1 minutes of one core a corner in CI
- Symptom: the last CI run's spur bench took 12.9 / 12.6 / 13.1 minutes a corner, a share of the
  whole signoff run that a two-core machine cannot give within CI's 120 minutes.
- Cause: a preset search of two to four 48 ns open runs, a 48 ns no-dummy run and a 90 ns closed
  run, all with the oscillator on transistors (about 4 s of one core a nanosecond of it).
- Fix: presets typed from this bench's own runs and checked, not searched; R5, the oscillator's
  own modulation and Kvco in one 52 ns open run; the no-dummy run three halves (32 ns); the closed
  run with the samplers, pump and filter on transistors around an oscillator of the measured gain
  (78 ns at about 2 s of one core a nanosecond).
- Run: build/signoff/spur_typ_6, spur_slow_3, spur_fast_2 (times in docs/sspd.md).

## spur bench: the reference's first half moved ref_buf's delay 8 ps over the closed run
- Symptom: first closed run with the oscillator by its gain, typ (build/signoff/spur_typ_2): "not
  in lock: the phase moved 7.8 ps over the last ten reference cycles"; ref's delay after the
  source fell from 281.0 ps (5 ns) to 273.1 ps (75 ns), while in the open run it rose from 268.5 to
  271.7 ps.
- Cause: the reference started at its mean level but with a partial first half (2.45 ns high in
  the closed deck; 0.45 ns high, then a whole low half, in the open deck), which leaves ref_buf's
  input coupling (1 pF, 20 kohm, 20 ns) off its average charge by that half's excess area, in
  opposite senses in the two decks.
- Fix: each deck's reference starts a quarter period into a half (its source's rising edges at
  1.275 or 3.775 ns modulo 5 ns), so the first segment's area cancels. A deck of ref_buf alone
  then read 272.3 to 271.1 ps over 75 ns (279.2 to 271.3 ps before), and the closed run 273.5 ps at
  the first hold and 273.0 ps from 30 ns on. The loop bench's reference still starts on a half's
  edge (benches/loop.py is not changed here).
- Run: build/signoff/spur_typ_2; hand runs refq hand decks (ref_buf, 20 fF loads, typ).

## spur bench: lock phase of the closed run with the oscillator by its gain
- Symptom: build/signoff/spur_typ_3: "not in lock: the phase moved 5.1 ps over the last ten
  reference cycles", started at -2.7 ps and still rising 0.3 ps a cycle at 4.3 ps.
- Cause: the start offset (-1.7 ps) was the transistor loop's lock phase; around a sine source of
  the transistor run's slope and common mode the loop settles at +5.4 ps (a 150 ns hand run of the
  same deck: 0.33 ps over its last ten cycles). Where the 7 ps between them come from (the
  oscillator's load and kicks at the hold, or d4's harmonics) was not separated.
- Fix: start offsets from 150 ns runs of this deck at each corner.
- Run: build/signoff/spur_typ_3; hand runs long_typ (hand run of the closed deck, 150 ns).

## spur bench: a closed run around a source missed the oscillator's own 2 f_ref modulation
- Symptom: the first cut of the faster bench (closed run around a sine source; spur from the held
  ripple and R5's df) read -55.2 / -66.8 / -53.0 dBc at typ / slow / fast, the load step's term
  ahead. The bench as committed before (transistor loop, twelve cycles from the lock point), run
  by hand at typ from the bench's preset (0.6057 V), read -46.2 dBc at 2 f_ref off d4's edges,
  with the ripple's sidebands at -64.7 / -105.1 dBc and R5's df at 0.05 MHz.
- Cause: the samplers' load steps and kicks at both of ref's edges move the oscillator's phase
  twice a reference cycle: 0.23 ps at 2 f_ref. The halves leave out the periods across an edge,
  and a source has no phase to kick.
- Fix: the open run holds the preset for four reference cycles and reads d4's own modulation with
  `edges spur` (typ -46.6 dBc at 2 f_ref, fast -46.5); spur_dbc adds it to the ripple's at each
  harmonic.
- Run: the committed bench by hand at typ (hand runs oldspur, 15.3 minutes of one core);
  build/signoff/spur_typ_4, spur_slow_2, spur_fast_1, then spur_typ_6 and spur_fast_2.

### quad bench: a sample costs ten minutes, not two
Symptom: the aim was about 2 minutes of one core a quad sample (30 samples in about 60 minutes of
CI); a sample of 96 ns took 5.6..9.9 minutes of transient CPU over thirty samples at three
corners (the first three 9.7..10.4 wall minutes), with 5..8 other ngspice jobs on the 8 cores.
Cause: ngspice's own statistics: 32,420 time points, all at the 3 ps step limit, 3.2 Newton
iterations each, 82% of the time in device evaluation (313 PSP MOSFETs, 142 r3_cmc resistors);
the stops, measurements and operating point cost seconds. The eight decisions at the product's
100 MHz take 80 of the 96 ns, and the start's 19 ns is the oscillator's amplitude loop settling.
Fix: partial. The I-code retry (up to 176 ns a sample) is gone, since the product holds I at 8.
A replay of the taps into the buffers and comparator alone took 3.0..4.4 minutes for 91 ns but
did not reproduce the full run (entry "the taps' replay is not the full run"); not kept. The 2 minutes stay missed.
Run: benches/quad.py --hand typ 1 (build/hand/base_typ1, rusage all); signoff sim
signoff/fortiq.toml quad --corner slow --samples 2 -j 2 (build/signoff/base_slow); 8 ns probes
with and without the quad path (build/probe/full, osc).

### phase_cmp: the plain and chopped searches share one error at slow
Symptom: signoff sim quad --corner slow --samples 10 (build/signoff/quad_slow10): in samples 2, 6,
8 and 10 both searches end low (codes plain / chopped 2 / 1, 0 / 2, 0 / 0, 1 / 3) though Q is
late at code 8 by 1.2..1.9 degrees (edge mean). iq_err_deg 2.43 (sample 2), 2.18 and 2.23 at the
held code 8 (samples 6 and 8, trim_end_codes 1 and 2), 1.61 (sample 10).
Cause: at one spacing the chopped search's plate voltage is nearly the plain one's negative plus
a constant: sample 8 reads +12.5 / -16.4, +7.8 / -12.4 and +5.3 / -9.9 mV at 90.1, 89.0 and 88.4
degrees, and its plain plate voltage crosses zero near 86.8 degrees (88.3 in sample 6, 88.6 in
sample 2). The plates take the reset half (tail on one lower pair) less the float half (tail on
the other), so the difference between the straight and the crossed lower pairs' offsets reaches
them with the signal's sign; inv exchanges the halves and flips it with the signal. Neither the
CDS nor the mean of the two codes cancels it; only the offset after the plates (preamplifier 2,
latch) cancels in the mean. At slow's 3.3..5 mV a degree it is worth 1.5..3 degrees, and the trim
reaches 5.2 degrees below code 8.
Not the bench's timing: sample 8 rerun with each trial held two periods and decided in the
second (176 ns) ended at the same codes 0 / 0; the second period read within 0.2..1.3 mV of the
first, except at the first chopped trial, just after inv changed (-7.9 mV in the first period,
-24.9 in the second). The bench decides in the first period after a code change, the logic after
32 (T_CMP), so the bench's first chopped decision is read before the plates have settled.
Fix: open. The chop has to invert the signal without moving the tail between devices, e.g. I and
Q exchanged between the two Gilbert cells by matched switches, or the lower pairs' mismatch cut
well below the signal; then slow rerun.
Run: build/signoff/quad_slow10/spec/quad/slow_sample_{2,6,8,10} (plate voltage and the spacing of
the 4 ns before each decision from quad.log and quad.wrdata); sample 8's deck by hand with two
periods a trial (build/probe/h2s8).
Later (design review E17): the cause was the chop drive, not the lower pairs. The kit xor2 and
inv gave m 1.86 ns rising and 0.6..1.06 ns falling edges at slow, so the tail moved differently in
the two searches; in the review's replay with ideal complementary m and mb, sample 2's zero sat at
90.06 degrees. A sized driver
(entries under "phase_cmp: chop drive") ends samples 2 and 8 at 0.89 and 0.32 degrees, codes
5 / 5 and 4 / 4, on the same chips (hand runs of the quad bench on a copy with the driver at the
end of the cell, build/runs/chop_slow2, chop_slow8).

### quad bench: the taps' replay is not the full run
Symptom: the buffers and comparator driven by a Fourier fit of the oscillator's taps (15..19 ns
of the full run, seven harmonics, 6.4 GHz exactly) ended typ seed 1 at the full run's final code,
but with the duties 0.35% higher and the rising and falling spacings 0.6 and 0.2 degree off; at
slow seed 2 the latch flipped near +8 mV of plate voltage against about +1 mV in the full run.
Cause: not isolated. The fit window lies in the start's drift (frequency 6.416 to 6.400 GHz,
amplitude still falling), the reference's 200 MHz kicks on the taps are left out, and the slow
comparator's decisions depend on more than the plate voltage just before the edge.
Fix: not kept; the bench runs the whole path in one transient.
Run: hand decks (typ seed 1: build/probe/rt1, rt1b; slow seed 2: build/probe/rs2) made from the
full runs' taps by a script that was not kept.

## phase_cmp: chop drive (design review E17)

### phase_cmp chop drive: the splitter's skew followed its input edge
Symptom: first cut of the sized driver (complement path: an always-on transmission gate, then an
inverter; true path: two inverters), phase_cmp alone at slow with both values of inv: m and mb
crossed 24 / 11 ps apart (clk rising / falling) with cr from a 2u/1u inverter, 56 / 43 ps with
cr from a 1u/0.5u one.
Cause: the gate passes cr's edge to the complement's inverter as it is, while the true path's
first inverter regenerates it; the two paths switch at different points of a slow edge.
Fix: an inverter first in both paths, the always-on gate after the complement's inverter. The same
change of cr's driver then moved the skew by 3..5 ps, not 32. The gate's PMOS was widened to 16u
for the rising edge and the true path's first inverter sized (2.3u/1u): m and mb cross within 2.7
ps at three corners (benches/phase_cmp_chop.sp). The weak pairs between the chains changed the
first cut's skew by under 1 ps; they stay for mismatch.
Run: unit probes of phase_cmp at slow without mismatch (build/probe/drv, variants o, p, q, r, u,
v, then S and T for the sizes).

### phase_cmp chop drive: the delay moved 3..5 ps with inv
Symptom: second cut, same probe: the m/mb crossing came 3..5 ps later with inv high than low
at clk's rising edge and 4 ps earlier at its falling edge (844.0 / 846.9 and 860.8 / 856.4 ps from
clk; 826.8 / 831.6 and 826.6 / 822.2 in a second sizing).
Cause: the crossbar's two control lines were driven unequally: inv from the port (an ideal
source in the probe) on one device of each transmission gate, invb from a 1u/0.5u inverter on
the other. The gates' channel charge kicks the weaker line at each edge, and which device of a
conducting gate sits on it changes with inv. Not isolated further.
Fix: both lines (invb, invi) from equal 2u/1u inverters: 0.2 ps between the two values of inv at
three corners.
Run: build/probe/drv, variants w and x against y (slow).

## Crossings (docs/crossings.md)

### helper_unit bench: no operating point at ss, 1.14 V, -40 C
- Symptom: `make crossings`, slow_cold: helper_unit stopped at the operating point (gmin and
  source stepping failed, then "timestep too small" on node iba); with any one of div2_cml,
  pfd_dz or the counter flip-flop left out it converged.
- Cause: the bench, not a cell: it tied div_tspc's osc_en high from t = 0, so the TSPC stages'
  dynamic nodes had no DC state; in the product osc_en is low for the operating point.
- Fix: osc_en from a source through 1 kohm, low for the operating point and raised at 0.5 ns.
- Run: build/crossings_unit/slow_cold/helper_unit (before), a hand copy of the deck with the new
  source at slow_cold (divides, div32 / d4 31.993).

### cml2cmos: no CMOS clock at ss transistors with bcs passives, 125 C
- Symptom: `make crossings`, ss_bcs (ss, bcs, 1.14 V, 125 C), helper_unit at 6.4 GHz: ck32 swung
  0.79..1.18 V and div_tspc never toggled (div32 held at 0 V); the known miss at ss, 1.14 V,
  -40 C and 7.6 GHz was the same failure (out held high).
- Cause: div2_cml's output is smallest there (0.18 V peak to peak a side), the preamp's 1 kohm
  loads (lower at bcs) gave it a gain of 0.8 at 3.2 GHz, and the 10 uA DC-state sink on cp then
  outweighed the signal: dp sat 0.1 V above the second inverter's threshold and the third
  inverter swung only 0..0.72 V. With the sink removed the same input gave a full swing.
- Fix: preamp loads 1.5 kohm and the sink 5 uA (W/L a tenth of the diode's). ss_bcs at 6.4 GHz
  and slow_cold at 7.6 GHz then swing rail to rail (hand runs of div2_cml with cml2cmos); the
  chain's DC state still settles with out high at the three corners and the four crossings
  (helper_op). Still open: ss_bcs at 7.6 GHz (div2_cml gives 0.13 V a side; 2 kohm loads did
  not rescue it either).
- Run: build/crossings_unit/ss_bcs/helper_unit (before); /tmp hand decks of div2_cml with
  cml2cmos at each crossing and frequency; helper_op at seven corners.

### quad bench: no preset at the crossings
- Symptom: `make crossings`, quad at all four crossings: benches/quad.py stopped at once with
  KeyError on the corner's name (slow_cold, fast_hot_low, ss_bcs, ff_wcs); no sample ran.
- Cause: the bench's band and vctl presets are keyed by the locked corners' names only.
- Fix: first, the preset of the locked corner with the same transistors: the one correction
  moves one band at most, so ss_bcs ran at 6.500 GHz in band 4 (the osc bench puts 6.4 GHz in
  band 6 there) and ff_wcs at 6.269 GHz in band 5 (band 1 there). Then each crossing got its own
  preset from the osc bench at that crossing (band, vctl and local Kvco at 6.4 GHz); a corner
  with none stops the bench.
- Run: build/crossings/*/quad (before, and the first fix), then `benches/crossings.py --bench quad
  --out build/crossings_q2` (docs/crossings.md).

### osc bench: the crossings took a locked corner's bias
- Symptom: the first `make crossings` ran osc at slow_cold as `signoff sim ... --corner slow --at
  temp=-40` and at ss_bcs and ff_wcs on a hand header: the bench fed its oscillator slow's 58.1 uA
  at -40 C, and the nominal 50 uA at the passives' crossings, while bias_gen gives 30.2, 69.9 and
  33.2 uA there.
- Cause: osc.py takes bias_gen's current from a table by the corner's name; `--at` keeps the
  locked corner's name, and a name not in the table silently took 50 uA.
- Fix: the table holds the crossings' currents (bias_gen bench at each crossing); osc runs on the
  hand header under the crossing's name at all four; a name with no current stops the bench.
  The run with the wrong bias was stopped before its first figure.
- Run: `make crossings` (stopped), build/crossings/*/bias_gen.figures.

### Helper chain: no CMOS clock at slow_cold on bias_gen's current
- Symptom: `benches/crossings.py` (unit benches), slow_cold (ss, wcs, 1.14 V, -40 C), helper_unit
  at 6.4 GHz with div2_cml and cml2cmos biased from bias_gen: div2_cml divides (c32 0.30 V a
  side), ck32 stays at 1.10..1.17 V, div_tspc never toggles. The same deck with an ideal 50 uA
  into ib_c2c toggles. A second run failed the same way at 7.6 GHz and divided at 5.5 GHz.
- Cause: bias_gen gives 30.0 uA there (constant-gm: 1 / (mobility x rppd^2), cold and high rppd),
  so cml2cmos's preamp swings 0.31 V a side against 0.41 at 50 uA, too little to drive the
  self-biased inverters past the DC-state sink's offset at ss, -40 C, 1.14 V. In the product it
  is worse: the oscillator gives d4 only 113 mV a side there (next entry), and div2_cml then
  gives c32 0.14 V peak to peak differential.
- Fix: open. A preamp tail of 16x the diode (trial, not committed) toggles with the bench's
  250 mV at slow_cold and at fast_hot_low (1.39 mA there), but not with 113 mV at d4. The swings
  (oscillator, divider, preamp) want a bias whose current times rppd holds, not bias_gen's
  constant gm. Listed in docs/crossings.md.
- Run: build/crossings/slow_cold/helper_unit, build/crossings_h2/slow_cold/helper_unit (three
  frequencies); hand decks of the bench over 14 ns at slow_cold
  (bias_gen, 50 uA, 16x tail; 250 and 113 mV at d4).

### dvco: swing off its aim at the crossings, from bias_gen's spread
- Symptom: osc bench at the crossings: d4 113 mV a side at slow_cold (oscillator 12.0 mA, loop
  gain 1.67 at 6.4 GHz), 394 mV at fast_hot_low (32.9 mA; gain pairs 236 mV into triode; fine
  range 5.91%), 302 mV at ss_bcs; aim 250 mV +/-10%. The locked rows hold.
- Cause: the stage current comes from ib_osc through the amplitude loop, and bias_gen's ib_osc is
  30.2 / 80.8 / 69.9 / 33.2 uA at the four crossings against 45..58 at the corners.
- Fix: open (the bias, as in the entry above). Listed in docs/crossings.md.
- Run: `benches/crossings.py --bench osc` (build/crossings/*/osc), schematic.

### quad: trim fails at slow_cold
- Symptom: quad bench at slow_cold, seed 1, at 6.417 GHz in band 2: iq_err_deg 2.70 (limit 2),
  trim_end_codes 1 (the plain search ended on code 15 after the I retry), iq_raw_deg 3.09,
  comparator slope 2.47 mV a degree, swing I / Q 129 / 113 mV. With slow's preset (band 3,
  6.437 GHz) it read 5.26, also with one end code.
- Cause: the oscillator's taps come 96.1 degrees apart there at its 113 mV swing (the osc bench
  read 96.1 too), so Q starts 1.6..3.1 degrees late; with the comparator's offset one search
  ends on an end code, as at the slow corner (entry "quad bench: trim failures at slow from the
  comparator's offset", iq_spacing pending at slow).
- Fix: open; follows the slow corner's trim and the oscillator's swing (entries above). Listed
  in docs/crossings.md.
- Run: `benches/crossings.py --bench quad --out build/crossings_q2` (and build/crossings, slow's
  preset).

### quad_buf, phase_cmp: headroom and supply at the hot crossings
- Symptom: quad bench, seed 1: each buffer draws 5.40 mA at fast_hot_low, 4.11 at ss_bcs and 3.86
  at ff_wcs (budget 3.5); the buffers' least Vds - Vdsat is 9 mV at fast_hot_low and -6 mV at
  ss_bcs (aim 50); a comparator device sits 86 mV into triode at fast_hot_low. iq_spacing and
  duty hold there.
- Cause: the buffers' and comparator's tails mirror bias_gen's ib_qi, ib_qq and ib_cmp, which
  are 80.8 and 69.9 uA at fast_hot_low and ss_bcs; the swing (384 mV at fast_hot_low) grows with
  them. ff_wcs (33.2 uA) draws what the fast corner does, already over the budget (quad datasheet,
  Open).
- Fix: open (the bias, as for the oscillator). Listed in docs/crossings.md.
- Run: `benches/crossings.py --bench quad --out build/crossings_q2`.

### ss_sampler: 27.9 mV over the supply at slow_cold
- Symptom: sspd sweep at slow_cold: the largest |Vgd| 1.168 V at 1.14 V, on Mcs and Mon in hold
  (19 / 24 / 15 mV over at typ / slow / fast).
- Cause: the one known at the corners (the 6.4 GHz signal coupled through the switch onto its
  held-low gate), a little larger with ss devices cold.
- Fix: open with design-review C7. Listed in docs/crossings.md.
- Run: `benches/crossings.py` (build/crossings/slow_cold/sspd).

## Rows missed after three recorded attempts

### lock_corners at fast
| attempt | run | figure |
|---|---|---|
| 1 | loop bench at fast by hand, first loop on transistors (issue 2's landing) | no lock: the phase slid 2..4 ps a cycle with vctl at the preset |
| 2 | CI run on a clean clone, first landing of issue 6 | 3.28 ps over the last ten cycles, band 5, vctl 0.620 V, still settling |
| 3 | loop_fast_1, 170 ns closed run, whole-top open runs | 5.04 ps |
| 4 | loop_fast_2, 200 ns closed run, model with the pump's offset | 2.27 ps |
| 5 | the specification's two runs (build/signoff/split_fast, signoff sim): the settling run from a preset that includes the kick, measured by the transistor run (+2.10 MHz against the open run) | 0.113 ps (met) |

Analysis: the loop locks at fast; what misses is the tail. The row reads the phase's movement over
the last ten cycles of a fixed 200 ns run after a -30 ps step. The samplers' edge kicks advance the
oscillator 0.4 to 0.8 ps a reference edge, more when the phase is early, so at the lock phase the
closed oscillator runs about 1.6 MHz faster than the open run at the same vctl, and the preset
taken from the open run is 1.2 mV off for C1. C1 corrects that through the filter's zero (about
225 ns), slower than the proportional path that settles the step, and is still falling 0.01 mV a
cycle at the end. Nothing shows the row out of reach: a preset that allows for the kick (the open
run with the samplers at the lock phase, or the kick in the model and the bench's search) or a
run of about 260 ns would meet it, at the loop bench's cost (41 minutes of one core a corner on a
loaded machine already). The row stays pending with 2.27 ps. Attempt 5, the bench's two runs,
meets it at every corner (0.109 / 0.651 / 0.113 ps, docs/model.md); the whole run of the top at
fast was not run again.

### iq_spacing at slow
| attempt | run | figure |
|---|---|---|
| 1 | quad bench in issue 2's CI run (ten samples) | 2.36..12.36 degrees after trim |
| 2 | CI run on a clean clone, first landing of issue 6 | 9 of 10 samples end on an end code; sample 2 4.10 degrees |
| 3 | preamplifier 1b ahead of the plates (signoff sim, samples 1..2) | 1.71..2.25 degrees, an end code in each |
| 4 | no I retry, ten samples (build/signoff/quad_slow10) | 0.39..2.43 degrees; 3 of 10 over 2 (2.43, 2.18, 2.23); end codes in 2 |
| 5 | chop drive of sized transistors (issue 13; hand runs of the quad bench on a copy with the driver at the end of the cell, samples 2, 6, 8, 10) | 0.89, 0.80, 0.32, 0.92 degrees, against 2.43, 2.18, 2.23, 1.61 on the same chips; no end code |
| 6 | the cut quad bench with the sized chop drive (`signoff sim signoff/fortiq.toml quad`, ten samples a corner) | met: 0.04..0.85 degrees at slow, 0.04..1.27 over the three corners; no end code |

Analysis: the oscillator's untrimmed error at slow is +1.2 degrees (Q late), as at typ and fast,
and the trim reaches 5.2 degrees below code 8 and 3.5 above, so the buffers can reach 90 degrees.
What remains is the comparator's: the chop moves the XOR's tail from the straight lower pairs to
the crossed ones, so the difference of their offsets reaches the plates with the signal's sign and
flips with it; the mean of the plain and chopped codes keeps it. At slow's 3.3..5 mV a degree it
is worth 1.5..3 degrees ("phase_cmp: the plain and chopped searches share one error at slow").
Typ and fast meet the row in all ten samples, where the slope is higher. Not out of reach: a chop
that exchanges I and Q between the two Gilbert cells through matched switches keeps the tail on
the same devices in both states (design review R10's intent); it is not built. The row stays
pending with 2.43 degrees; trim_end_codes at slow shares the cause.
Attempt 5 (design review E17): the cause was the chop drive. A kit xor2 and inv moved the tail
with edges of 1.86 ns rising and 0.6..1.06 ns falling, differently in the two searches; a sized
driver whose m and mb cross together, on the same path for both values of inv, ends slow samples
2, 6, 8 and 10 at 0.89, 0.80, 0.32 and 0.92 degrees (docs/quad.md, "Chop drive"). CI has not
run on it, and the product's samples are other chips than these (the driver sits in XXM's place in
the deck); its slow samples 1 and 2 by signoff sim read 1.00 and 1.34 degrees.
Attempt 6: met at all three corners on the cut bench's thirty samples; the row and trim_end_codes
left the pending list.

## CI's cost: about 500 minutes of one core, not 200
- Symptom: the closing CI run of the logic, model and corners issue took about 450 minutes of one
  core for the rows (loop 45 a corner, quad 243 for 30 samples, model 34, spur 20, osc 18) and the
  faults rerun model and osc at three corners; the spec check alone took 83 minutes of wall time
  on 8 cores. A machine of two cores gives about 200 within CI's 120 minutes.
- Cause: two benches. A quad sample is one 96 ns transient of 313 transistors at the 3 ps step
  (32,000 points, 82 % device evaluation; docs/quad.md), seven to nine minutes of one core on this
  machine. The loop bench's closed run is 200 ns of the whole analog top at 3 ps (66,000 points),
  about 36 minutes; 170 ns failed lock_typ (1.55 ps). This machine also runs a deck about 1.7
  times slower than the previous landing's (the unchanged osc bench: 5.7..6.4 against 3.4).
- Fix: not made. The spur bench fell from 12.6..13.1 to 5.9..8.1 minutes a corner and the quad
  sample dropped its I retry (176 to 96 ns). Later the loop bench fell to 21.5..24.8 minutes a
  corner ("the whole transistor loop cannot settle within 25 minutes of one core"). What would meet the budget: a loop bench that starts
  nearer its lock point (the samplers' kick in the preset) and runs shorter, and a quad bench
  whose comparator is decided at a faster clock once its slope holds at slow.
- Run: .ci/run on a clean clone, this landing.

## Quad bench, the cut deck (design review E18, E19, E21, E28)

### quad bench: a PWL replay stepped at 1 ps
- Symptom: the replay deck with the start's taps as PWL voltage sources (5,113 points each) took
  36,537 time points for 40 ns under a 5 ps limit (236 s of transient), against 8,058 (54.5 s) with
  the same points in B-sources.
- Cause: ngspice puts a breakpoint on every PWL corner and cuts the step after each; the record's
  points lie one step apart.
- Fix: each tap is a B-source `v = pwl(u, ...)` of a time u that wraps into the repeated window;
  no breakpoints, so the step stays at its limit. The lookup costs about 6% against the same deck
  on SIN sources (51.3 s).
- Run: replay decks on cut typ seed 1's start (build/exp/t_pwl, t_bsrc, t_sin).

### quad bench: the oscillator start at 5 ps moved the taps 0.3 degree
- Symptom: the cut at typ seed 1 with its start at 5 ps read tap_g1g3_deg 93.55 against the full
  deck's 93.25 (3 ps), iq_raw_deg 0.80 against 0.61 and iq_err_deg 0.33 against 0.15, at the same
  codes. Its vctl correction read 6.411 GHz at 14 ns against 6.423 and set vctl 0.605 V against
  0.594.
- Cause: trap at 31 points a cycle runs the oscillator about 0.2% slow, and its taps leave the
  start 0.3 degree wider apart; whether through the step itself or through the other vctl was not
  split.
- Fix: the start at 3 ps (1.7..2.6 minutes of one core), the replay at 5 ps: against a replay at
  3 ps (typ seed 1) the same codes, spacings within 0.004 degree, duties within 0.002%, plates
  within 0.34 mV, in 4.05 minutes against 6.80.
- Run: benches/quad.py --hand typ 1 with the start at 5 ps (build/exp/cut_typ1), at 3 ps
  (cut35_typ1), all at 3 ps (cut33_typ1); --full (full_typ1).

### quad bench: what the taps' replay must carry (cause of "the taps' replay is not the full run")
- Symptom: the earlier replay, a seven-harmonic fit of 15..19 ns at 6.4 GHz exactly, missed the full
  run by 0.35% of duty and 0.6 degree.
- Cause: its window. The full deck with Q at 8 for 100 ns (3 ps, seed 1 at each corner) settles its
  taps' frequency, amplitude and g1 -> g3 by 20 ns and the buffers' duty loops by 40 ns (spacings
  within 0.04 degree of their final means at 40..45 ns, 0.19 at 30..35); 15..19 ns lies in the
  start's fall of amplitude (g1's differential swing 1.22 V peak to peak in 10..15 ns, 0.90 in
  15..20, 0.885 after, typ). Replays of that deck at typ seed
  1: the whole record reproduces it within 0.003 degree and 0.03 mV at the plates; 25 ns and its
  last 32 cycles repeated within 0.037 degree, 0.012% and 0.81 mV; 20 ns within 0.079 degree; the
  window as harmonics without the sampler's kicks within 0.026 degree, so the kicks are not what
  was missing at typ; ideal sources without the lines' impedance 0.18 degree off (trap rings on the
  gate current).
- Fix: the bench's replay: the sample's own 25 ns start, its last 32 cycles repeated, each tap a
  source behind 16 ohm; figures read at 40..45 ns and after.
- Run: build/exp/s_typ1, s_slow1, s_fast1 (the 100 ns decks); replays ra_typ (the bench's), rb_typ
  (whole record), re_typ (20 ns), rc_typ (harmonics), rd_typ (0 ohm).

### quad bench: a sample costs six minutes, not 3.5
- Symptom: the cut's nine samples (seeds 1..3 at typ, slow, fast) took 5.1..7.7 minutes of
  one core (start 1.7..2.6, replay 3.5..5.1) with 7..8 ngspice jobs on the machine's
  8 cores, against the budget's 3.5 a sample (100 for thirty).
- Cause: the quad path the fixes need. The code changes where pe is read, on clk's rising edge, in
  a float half, so a trial is decided 1.5 periods later and takes two periods; eight trials, one
  period more before each search's first decision, and 45 ns with Q at 8 while the duty loops
  settle make 207 ns of bias_gen, both buffers and phase_cmp (about 190 MOSFETs with the kit
  cells), 41,700 points at the 5 ps limit at about 5.7 ms each: about 4 minutes. The start adds
  25 ns of the whole deck at 3 ps (8,400 points at about 15 ms: 2.2 minutes). The same sample in
  one transient (--full) takes 15.8..19.5.
- Fix: partial. Not tried: starting the replay at 25 ns from the start's node voltages (.ic with
  uic), which would save about 0.5 minute; the resistors' and PSP's internal nodes have no initial
  condition there. No route to 3.5 was found that keeps two periods a trial.
- Run: build/exp/cut_* (cpu_min, start_cpu_min, replay_cpu_min); full_* (cpu_min).

### quad bench: cut and full deck decide one trial apart (typ seed 2, fast seed 3)
- Symptom: in two of the nine comparison samples the plain search ends one code apart: typ seed 2
  at 9 in the full deck and 8 in the cut, fast seed 3 at 11 and 10. The chopped and final codes
  agree, and every figure lies within 0.033 degree and 0.01% (typ 2) and 0.030 degree and 0.007%
  (fast 3) of the full deck's.
- Cause: the plain search's last trial (decided at 105 ns) put the plates on either side of the
  latch's flip point: typ 2 at 5.60 mV in the full deck and 6.55 in the cut (the full deck read
  11.46 mV as high, the cut 1.35 as low), fast 3 at -5.23 and -2.70 (both read 1.45 and 1.05 as
  high). The cut's plates differ from the full deck's by up to 1.7 mV at typ and 2.7 at fast (about
  0.05 degree at 22..60 mV a degree), 0.3 at slow: the repeated window leaves out the full deck's
  slow drift after 25 ns (entry "what the taps' replay must carry"). A decision that close to the
  flip point can go either way; the plates' own kT/C noise (0.32 mV rms on 40 fF), which no
  transient here carries, is of the same order.
- Fix: none in the bench; the comparison keeps both samples as misses. A longer start narrows the
  drift at about 0.09 minute of one core a nanosecond of the whole deck.
- Run: build/exp/full_typ2, cut_typ2, full_fast3, cut_fast3 (quad.log, dec lines).

## Quad bench, second round of the sample's cost (issue 13)

### quad bench: a preset amplitude loop does not shorten the start
- Symptom: with the amplitude loop's slow node (dvco_core's ns, 1.9 pF) started at its settled
  0.62 V by .ic, or held there through a switch for the first 3 or 6 ns, the oscillator still
  overshoots (g1 1.70 and 1.22 V pk-pk differential against 0.885 settled) and settles by 22.5 ns,
  as from the operating point (typ seed 1, phase_cmp with the kit chop drive).
- Cause: while there is no swing the loop pulls ns back to full current within about 2 ns (0.62
  to 0.49 V), so the start-up is the loop's own. The .ic run also moved vctl's correction (0.5845
  against 0.5936 V), because the frequency read at 14 ns depends on the start.
- Fix: none; the start keeps the operating point and the preset vctl, and is cut by the replay's
  handover instead.
- Run: build/exp/settle_typ1, settle_typ1_ns, settle_typ1_nspk, hold3_typ1, hold6_typ1.

### quad bench: a 22.5 ns start carries the taps 4.6% large at fast
- Symptom: with the replay taken over at 22.5 ns, fast seed 1 read the raw spacings 0.137 and
  0.102 degree above the full deck and its plates 7.5 mV apart at the first decision, before any
  code changed; with Q held at 8 the spacings stayed 0.10..0.15 degree off from 30 to 60 ns. Typ
  seed 1 read within 0.024 degree; a handover at 19.5 ns read typ 0.04..0.08 degree off.
- Cause: the repeated window, 17.5..22.5 ns, is still in the start: at fast the taps' amplitude
  reads 0.974 V pk-pk differential at g1 against the full deck's 0.931 from 20 ns on, and their
  common mode 10 mV high; at typ and slow the amplitude is 1.4% and 1.1% low.
- Fix: the handover at 26 ns, 1 ns after a decision, so the window lies at about 21..26 ns. It
  costs 3.5 ns more of the whole deck at 3 ps.
- Run: build/exp/cut225_fast1 and full1_fast1 (dec lines); e_fast1 (hold5, hold7.5) against fh_fast1;
  h20_typ1 and h225m_typ1 against fh_typ1 (the full deck held, 3 ps).

### quad bench: linear crossings read the taps 0.15 degree wide on 7.5 ps points
- Symptom: the replay at 7.5 ps (fast seed 1) read g1 -> g3 at the buffers' inputs as 91.12 /
  91.05 degrees (rising / falling) against the start's window, 90.98 / 90.91; at 5 ps 91.04 /
  90.98.
- Cause: the measurement. edges interpolates a crossing linearly between points; the window's
  own 3 ps record, resampled on a uniform grid, reads 91.00, 91.04, 91.12 and 91.22 degrees at 3,
  5, 7.5 and 10 ps. The replay's taps are the window.
- Fix: the bench resamples each measured window to 0.5 ps by a quadratic through each three
  neighbouring points before edges: the same record then reads 90.974, 90.988 and 91.024 at 5,
  7.5 and 10 ps. With it the replay at 7.5 ps reads the raw and final spacings within 0.02 degree
  of a 5 ps replay on the same start and the plates within 0.83 mV; at 10 ps within 0.054 degree
  and 2.0 mV, so the replay stays at 7.5 ps. The full deck's figures move by under 0.005 degree.
- Run: build/exp/e_fast1 (window.wrdata; p1@5e-12, p1@1e-11), cut225_fast1, full1_fast1.

### phase_cmp with the sized chop drive: `op` finds no operating point
- Symptom: after the merge of the sized chop drive, `op` on the start deck (typ seed 1) failed in
  dynamic gmin, true gmin and source stepping. The transient's own operating point converged by
  source stepping (typ seeds 1 and 2, slow seed 2) or by gmin stepping (the other six of the
  nine samples). The bench
  before this round printed its headroom after `op`.
- Cause: not isolated. The clock starts at its mean level (design review E18), so the operating
  point holds clk, the reset delay line and the driver's cross-coupled pairs at mid supply.
- Fix: the start deck (and `--full`) stops its transient after the operating point (`stop after
  1`) and prints the headroom there; a log with "source stepping failed" fails the sample. On the
  cell before the merge the 38 headroom lines read there equal `op`'s to the printed digits (typ
  seed 1). ngspice then prints "Too many iterations without convergence" at that pause, a message
  left from the failed stepping; the transient runs on.
- Run: build/exp/opq (o_def, o_noop, o_src), on the merged cell; opold (a_op, b_tran), on the cell
  before it; the operating points of cut26_* and full1_* (start.log, quad.log).

### quad bench: the first decision after a code change reads past the settled plates
- Symptom: one period a trial against two, on the same starts (nine samples): codes differ in 2
  of the 18 searches (slow seed 1's chopped search 2 against 3, slow seed 3's plain 9 against 8,
  both with the same final code), the final spacings lie within 0.037 degree, but the plates at
  one trial code differ by up to 3.2..7.6 mV at typ, 2.0..2.4 at slow and 6.7..10.5 at fast.
- Cause: a code set 1 ns after a decision is decided 9 ns later, and that first decision reads
  past the settled plates. Q held 40 ns each at 4, 6 and 7 after code 8 (typ seed 1): the first
  decision reads 2.2, 2.6 and 1.6 mV beyond the mean of the later ones (5..13% of the step), the
  second within 0.3 mV. Averaged over the first reset half, preamplifier 1b's output reads 17 mV
  past its settled value (code 8 to 4, the cell before the merge); the XOR's input nodes drift by
  1..2 mV over 40 ns after each change. Not isolated further. The logic decides after 32 periods.
  At slow's 5..11 mV a degree the 2 mV is 0.2..0.4 degree at a decision near the flip point.
- Fix: none in the bench, to keep the sample's cost: one period a trial when pe is resolved, and
  the comparison with two periods kept in docs/quad.md with its two differing searches.
- Run: build/exp/two26_* against cut26_* (dec lines); h26_typ1 (stepb); e_typ1 (step, stepb),
  the cell before the merge.

### quad bench: a sample costs 3.7..4.9 minutes, not 3.3
- Symptom: the nine cut samples took 3.74..4.86 minutes of one core (start 2.24..2.89, replay
  1.42..2.07; 39.6 for the nine, about 132 for thirty) with 3 of these runs and 2..3 other ngspice
  jobs on the machine's 8 cores, against the budget's 3.5 a sample (aim 3.3). The previous cut
  took 5.1..7.7 with 7..8 jobs, and 6.52 (2.37 + 4.16) at typ seed 1 on the cell before the merge
  at a load average of about 5.
- Cause: the start, now 60% of the sample: 26 ns of the whole deck at 3 ps, 8,770 points at 3.2..3.5
  Newton iterations and 4.1..5.6 ms of one core an iteration under this load, with an operating
  point of 355..2,917 iterations. It cannot end earlier: at fast the taps settle by 20 ns and the
  window needs 5 ns after that. The replay's 107 ns are the duty loops' settling to 40 ns (at slow
  the raw window still reads 0.05 degree off the later mean) and the searches' 88 ns.
  What the round cut, in replay points on one start (typ seed 1, the cell before the merge): two
  periods from t = 0 at 5 ps 41,737; taken over at the start's end 36,204; one period a trial
  21,315 (1.64 against 3.46 minutes); at 7.5 ps 14,291 (1.19 minutes).
- Fix: partial. Tried and dropped: the amplitude loop preset (no shorter start), a 19.5 or
  22.5 ns handover (0.05..0.14 degree off), the replay at 10 ps (0.054 degree at fast), KLU
  (no faster), looser Newton tolerances (vntol 1e-5: 4% fewer iterations, not taken). Not tried:
  phase_cmp in the start replaced by devices that take its mismatch draws and nothing else (about
  a quarter of the start), which changes the buffers' load and the handover of phase_cmp's state.
- Run: build/exp/cut26_* (cpu_min, start_cpu_min, replay_cpu_min, their logs); base_typ1; e_typ1;
  opt (tolerances, KLU).

## Quad bench, third round of the sample's cost (issue 13)

### quad bench: without phase_cmp in the start, the raw window read 0.15 degree off
- Symptom: with phase_cmp replaced in the start by a stand-in (its bias diode, its mismatch draws
  and 40 fF a port) and the first decision at 45 ns, the nine samples read iq_raw_deg up to 0.152
  degree from the full deck's (slow seed 2: 1.625 against 1.473; typ seed 2: 0.722 against 0.604),
  and typ seed 2's plain search ended one code apart (7 against 8); the final figures lay within
  0.053 degree and the headroom of bias_gen's outputs read -246 mV (an unloaded ib_cmp) until the
  diode was added.
- Cause: the handover from the stand-in to phase_cmp moves the buffers. With Q held at code 8 the
  spacings swing by up to 0.12 degree from the full deck's between 30 and 45 ns and settle by 50
  ns (0.052 degree at most at seed 1 of each corner, 0.045 from their own later mean at seeds 1
  and 2). The stand-in's 40 fF is the comparator's input at 6.4 GHz in the small signal; the
  comparator's large, clocked input is not.
- Fix: the raw window at 50..55 ns and the first decision at 55 ns: on the nine samples every code
  equals the full deck's and the figures lie within 0.068 degree and 0.016% (docs/quad.md, "Cut
  deck against full deck"). The replay grows by 10 ns.
- Run: build/exp/nc_* (45 ns), held_* (Q held), c55_* against f55_* (55 ns).

### quad bench: the replay's search lost its vectors after a stop at the first point
- Symptom: with the replay stopped after its first point (to print the comparator's headroom at
  the operating point), ngspice read every trial's code and time as empty ("vector tdec is not
  available", "&t_fin: no such variable") and the sample failed.
- Cause: the search's `let` vectors were made while the transient stood at its first point;
  after `resume` they were gone.
- Fix: after the headroom lines the replay runs on to the raw window, and the search's vectors
  are made there, as before.
- Run: benches/quad.py --hand typ 1 (build/exp/nc_typ1, first attempt).

### CI: quad typ sample 2 failed with an ngspice error on the bench before the cut
- Symptom: the CI run of the previous submission failed: quad typ sample 2 "ngspice failed (exit
  0): ['Error', 'Error']"; duty_low and duty_high had no value there, so the spec check failed.
- Cause: not found; that run's log was not kept, and the bench it ran (the first cut, phase_cmp
  in the start) has since been replaced.
- Fix: none aimed at it. The bench that replaced it ran typ samples 1 and 2 by signoff sim, then
  all 31 runs twice in clean-clone CI runs, without an error.
- Run: `signoff sim signoff/fortiq.toml quad --corner typ --samples 2`; `.ci/run` twice.

### quad bench: the replay at 10 ps ends two searches a code off
- Symptom: at 10 ps the nine samples end slow seed 2's plain search at 8 (full deck 7) and fast
  seed 2's chopped one at 9 (full deck 10), and read the final spacings up to 0.112 degree off.
- Cause: the replay's step error in the plates near the latch's flip point (2.0 mV at 10 ps on an
  earlier start, 0.83 at 7.5).
- Fix: none; the replay stays at 7.5 ps. A sample would have cost 2.87..3.17 minutes.
- Run: build/exp/s10_* against f55_*.

### quad bench: a sample costs 3.5..3.8 minutes, not 3.3
- Symptom: the nine samples took 3.46..3.80 minutes of one core with eighteen ngspice runs on the
  8 cores (start 1.36..1.45, replay 2.05..2.36), about 113 for CI's 31 runs against 100 for 30.
- Cause: the start is still 26 ns of the oscillator and its loads at 3 ps (8,737 points); the
  replay is 117 ns at 7.5 ps (15,839 points), 10 ns more than before for the handover.
- Fix: partial: phase_cmp out of the start took 0.85 minute from the start's 2.24 (typ seed 1) and
  its 2,900-iteration operating point with it. Not tried: a stand-in with the comparator's input
  network (coupling caps and gate feeds), which might let the first decision come back to 45 ns.
- Run: build/exp/c55_* (cpu_min, start_cpu_min, replay_cpu_min).

### CI: 35 to 43 minutes of wall time on 8 cores, not 35
- Symptom: `.ci/run` on a clean clone took 35.1 minutes of wall time and 217 of one core (spec
  check 26.6, faults 7.1), then, with the loop's transistor run at seven cycles in place of ten,
  43.3 and 265 (spec check 32.4, faults 9.3). Every deck of the second run was about a fifth
  slower (quad sample 3.4..4.8 against 2.8..4.0 minutes, model 5.3..6.0 against 4.4..5.0), with
  the same figures to the printed digit.
- Cause: the machine's speed moves by a fifth to a third between runs with the same load; the
  spec check is packed to within a minute of its work over 8 cores, so its wall time follows the
  work: loop about 60, quad about 110 for 31 runs, osc, spur and model about 13 each, at the faster
  speed. The faults check gives each fault a share of the cores, so the steering fault's three
  model runs go in two waves (7..9 minutes).
- Fix: partial. The quad start without phase_cmp (0.85 minute a sample) and the loop's seven
  closed cycles (about 2.5 minutes a corner of the transistor run). What would give margin: a quad
  sample near 2.5 minutes (the stand-in with the comparator's input network, so the first decision
  can come back to 45 ns; a shorter start at fast), a model bench near 3 minutes (the faults'
  second wave), or a settling run on a coarser step where its wander allows.
- Run: `.ci/run` on a clean clone, twice (README, "Results").
- Since: the landing with the loop's ten closed cycles took 38.5 minutes in CI. On an 8-core AMD
  EPYC the same tree's clean-clone `.ci/run` took 20.0 minutes of wall time and about 123 of one
  core (spec check 15.3, faults 3.7; quad 1.65..2.22 a sample), figures equal to the printed
  digit: the aim is met there with no change to the benches, and missed by the same benches on
  the slower machine. The quad bench's 100 minutes for 30 samples holds only on the faster one.

### loop bench: five or six closed cycles leave edges phase short of its eleven
- Symptom: with five closed cycles the transistor run failed at every corner ("edges phase: 7
  reference rising edges, need at least 12"); with six, and the phase record taken from 2 ns, it
  failed at slow ("the interval from 2.634 ns is 137.7 ps against a median of 156.3 ps").
- Cause: the phase record needs eleven whole reference cycles; the run is 28 ns open and then the
  closed cycles, and before about 3 ns the oscillator's start is too irregular at slow.
- Fix: seven closed cycles, the record from 7 ns (the open cycles only fill it; the figures read
  the closed ones). Checked first on the ten-cycle runs' records up to 64 ns at three corners.
- Run: `signoff sim signoff/fortiq.toml loop` (build/signoff/loop5, loop6, loop7).

## Model bench, second round of its cost (issue 13)

### model bench: 0.90..0.98 of its minutes, not 0.6 and 0.5
- Symptom: same-hour pairs of the old and new bench read 4.29 / 4.01 / 4.32 against 4.21 / 3.61
  / 3.95 minutes of one core at typ / slow / fast (0.98, 0.90, 0.91); the aim was 0.6 at typ and
  0.5 at slow and fast. The oscillator run, 2.7..3.0 of them, is unchanged at typ and 3.3 and 4.1 %
  shorter at slow and fast.
- Cause: the oscillator run is the oscillator's settling, at 3 ps: steps of 2.94..2.99 ps on
  average, 3.3 Newton iterations a point, 86 % of the time in the devices. None of its three parts
  has slack against the figures' tolerances. The table (31.9 ns): its points are read while f
  still moves; read 0.1 ns sooner, slow's bit 0 points move 22..31 MHz and typ's first points
  after a vctl step 1.7..1.9 MHz (20..28 MHz a ns), so no shorter settle and no other order keeps the 24
  points within 0.1 % (6.4 MHz) of today's, which lie 9.6 MHz rms from a settled table. The start:
  at slow f is within 1.4 MHz of its 13 ns value by 11 ns (taken); at fast it falls 5 MHz a ns at
  13 ns; at typ it still moves 2.6 MHz between 20 and 21 ns, under kicks that end at 22.5 ns.
  The plateaus: read 2.5 ns
  sooner, the first moves 2.0 MHz at typ (after the table's 246 mV step) and 1.3 MHz at slow (bank
  bit 2), 2 % of Kvco, and 0.04 MHz at fast (bit 0, 42 mV: taken); the second, after its 100 mV
  step, reads 1.0..1.7 MHz under its 7.5 ns value at 5 ns at every corner (the amplitude loop's
  undershoot), and a 2.5 ns ramp in place of the step still reads 1.2 MHz under at 7.5 ns.
- Tried, not kept: the kicks closer together (next entry); cmp's first decision at 7 ns (offset
  71 mV off, slope 16 % low), a 2 ns first low phase (slope 72 % low), the clock 1.5 ns earlier
  (offset 10 mV off at slow); det's first hold at 6 ns (held_cm 1.8 %, ref_slew 8 %); reltol 3e-3
  (8 % fewer iterations). div needs div32's second edge, at 9.25 ns at slow.
- Fix: partial: det at 10 ps, cmp at 12.5 ps, pfd at 500 MHz from 1 ns, slow's first table point
  at 11 ns, the first plateau at 5.15 ns where the step to it keeps bank bit 2 and moves vctl
  under 0.1 V (docs/model.md, "Minutes, second round"). What would reach the aim is a table judged
  against settled values with fewer or cheaper points, or an oscillator deck with fewer devices;
  neither is made.
- Run: `signoff sim signoff/fortiq.toml model --corner C`, old and new at once (o5/n5 pairs);
  hand runs of the decks' functions; hand runs of the lock plateaus held 15 ns at typ, step and
  2.5 ns ramp.

### model bench: rj moves 8..10 % with the kicks' timing
- Symptom: with the kicks every 0.7 ns from 6.35 ns (the table 2.1 ns sooner) rj_ps read 0.2302
  against 0.2494 ps, pn_osc_corner 1.30 against 2.47 MHz; every 0.64375 ns from 7.44 ns (4.12
  periods, so each kick falls at its old phase of the 6.4 GHz cycle) 0.2754 ps and 3.48 MHz.
- Cause: the class means of h from twenty kicks move with the swing at each kick, which is still
  settling from the start (the gate-line termination's h rms 1.3 against 7.5 x 10^11 rad/C); the
  corner rests on six tail kicks (docs/noise.md).
- Fix: the kicks unchanged, one every 0.8 ns from 6.35 ns. rj_ps's tolerance of 0.01 ps is
  tighter than the estimate repeats under another kick timing.
- Run: `signoff sim signoff/fortiq.toml model --corner typ` with each timing.

### model bench: the pfd deck read the next lead's pulse at 500 MHz
- Symptom: with the PFD's cycle cut to 2 ns, each lead's window ran 2 ns past its reference edge,
  into the next cycle, where the next (larger) dn pulse starts 1.8 ns after the edge. Typ and slow
  read the same dead zone (their crossings lie between the 0.2 and 0.3 ns leads); fast's, between
  0.1 and 0.2 ns, would have taken the wrong pulse at -0.1 ns.
- Cause: the window's end was written for the 2.5 ns cycle.
- Fix: the window ends 0.1 ns before the next cycle's first edge: dead_zone 232.37 / 249.54 /
  147.51 ps against 232.46 / 249.54 / 147.51 before.
- Run: hand runs of the pfd deck at three corners.

### model bench: a second pair of plateaus reads Kvco 3.4 % higher at slow
- Symptom: with the second pair forced (KV_TOL 0, on a copy of the branch, to run the new stops'
  second-pair path), Kvco read 0.7413 GHz/V at slow centred on 0.5604 V against the first pair's
  0.7172 on 0.5545 V, and 1.3430 at fast on 0.6196 V against 1.3266 on 0.5919 V.
- Cause: not isolated. The second pair's first plateau follows a 106 mV step read 7.5 ns later;
  the first pair's follows the table's end read 7.65 ns later (5.15 at fast). A 40 ns hold at slow
  read 0.728 in an earlier round ("Kvco at slow read 10 % high beside the kicked copy"), between
  the two, so at slow a pair read 7.5 ns after its steps is settled to about 2 %, not 1 %.
- Fix: none; the bench's kvco_lock is the first pair's, as before. The stops' second-pair path ran
  as planned at both corners.
- Run: `signoff sim signoff/fortiq.toml model --corner slow` and `--corner fast` with KV_TOL 0.

## Loop bench, ten closed cycles (issue 13)

### loop bench: ten closed cycles after 28 ns open cost 2.5 minutes a corner more than seven
- Symptom: the specification's ten reference cycles after the open part to 28 ns make the
  transistor run 78.5 ns long against 63.5 with seven, about 2.5 minutes of one core a corner
  more than the seven-cycle bench (transistor run 12.5 minutes in the last CI).
- Cause: the open part. The closed cycles read one open cycle only (the phase record's eleventh);
  the rest waits for the oscillator and its amplitude loop to settle.
- Fix: the transistor run's first hold at 18 ns (HOLD_T, on the open runs' 28 ns grid), so ten
  cycles end at 68.5 ns, and the settling run's first hold at 6.275 ns in place of 16.275 (bias_gen
  starts at its operating point; one reference cycle before ss_en). OPEN_PS at 18 ns read from the
  seven-cycle bench's transistor records; LOCK_PS kept (the settling runs end within 0.1 ps of
  the seven-cycle bench's lock phase). The whole run (`make lock`) keeps its 28 ns.
- Run: `signoff sim signoff/fortiq.toml loop --corner C -j 1`, both benches at typ, slow and fast
  (docs/model.md, "The loop bench's two runs"). Not met: started together at typ, the ten-cycle
  bench took 18.51 minutes of one core against the seven-cycle bench's 17.24 (transistor run
  10.27 against 9.47); slow and fast were not run side by side.

### loop bench: a first hold at 13 ns would close the loop on an oscillator 17 MHz off
- Symptom: a first hold at 13 ns would keep the ten-cycle run at 63.5 ns. In the seven-cycle
  bench's transistor records the reference cycle from 13.2 ns ran 6.4176 GHz at fast (6.4004 to
  6.4014 once settled) with 0.30 V of amplitude at d4 against 0.25; at slow 6.4032 GHz and 0.30 V
  against 0.28. From 18.2 ns: 6.3988 GHz at fast, 6.3984 at slow, amplitude within 2 %; at fast
  the frequency over 2 ns windows is still 5 MHz high at 16 ns.
- Cause: the amplitude loop's start (design-review C6), which the frequency follows.
- Fix: the first hold at 18 ns, the grid's next point. The first closed cycle there still runs
  1.6 to 2.5 MHz below the settled frequency: with it in t_f_lock_ghz and t_vctl_lock_v the
  settling run's v_pre read 0.60466 / 0.55413 / 0.61942 V (typ / slow / fast) against the
  seven-cycle bench's 0.60444 / 0.55401 / 0.61913; over the later nine cycles 0.60441 / 0.55395 /
  0.61921 (the same records), so the bench takes those nine.
- Run: the seven-cycle bench's transistor records at typ, slow and fast, read by hand at each
  reference cycle and over 2 ns windows.

### loop bench: the settling run starts 1.1 to 1.3 ps earlier with the first hold at 18 ns
- Symptom: the settling runs started at -26.75 / -23.19 / -28.29 ps (typ / slow / fast) against
  -25.65 / -22.08 / -26.98 with the seven-cycle bench, asked -24.36 / -18.83 / -26.25; step_ps
  rose by 1.2 to 1.3 ps, and model_err_pct at fast from 9.08 to 10.28 %.
- Cause: the bench places the settling oscillator against the transistor run's ref_buf delay at
  its first hold. That delay grows for about 100 ns from the reference's start (372.5 ps at 18 ns,
  373.7 at 28 ns at slow; 194.5 and 195.2 at fast), and the settling run's ref_buf, younger at its
  own hold, differs from the top's by its loads; the asked start was already missed by 1.3 to
  3.3 ps.
- Fix: none; every row stays met with its margin. A start set from the settling run's own
  buffered edge would need a run before it.
- Run: the two benches at typ, slow and fast, as above.

## Logic: lol's reset and the clock monitor's set on one flop

- Symptom: `make logic-synth`: "multiple asynchronous loads unsupported" at lol's flop, with rsn
  clearing it and the clock monitor (E9) setting it.
- Cause: Yosys's slang front end takes one asynchronous control a flop.
- Fix: one asynchronous load whose value is rsn: the reset loads 0, the monitor (rsn high) loads 1.
  Yosys maps it to $_ALDFFE_PNP_, a flop with set and reset in the kit (sg13g2_sdfbbp); Verilator's
  SYNCASYNCNET is waived on it.
- Run: `make logic-synth`, `make logic-lint`.

## Logic bench: a check compared microseconds with seconds

- Symptom: the case loss of lock at 64 phases (E6) passed on the RTL before the repair, though its
  least time from handover to lock was 0.660 us, one window.
- Cause: the bench compared that time in microseconds with two windows in seconds.
- Fix: both in microseconds; the case then failed at phase +19, as the design review's E6 has it.
- Run: `bash benches/logic.sh` on the RTL before the repair.

## Logic bench: the tracking search runs out of range at 12 codes a trim step (open)

- Symptom: case track_threshold_12_codes_e8: cal_fail with why_fail 6, a tracking search ended on
  DAC code 0; the threshold (13), the trim's moves and the I/Q error (0.62 degree at worst) are right.
- Cause: the DAC's 31 codes span 1.33 trim steps each side of code 16 at 12 codes a step. With half
  a step of offset the plain search reads 16 - u - 6 for an error of u codes; tracking steps when u
  passes about 6.5, and the bench's warming moves u about 4 codes in one 3.2 us pass, so the search
  reaches code 0 first. The logic reports it as designed.
- Fix: none yet; a listed miss (tests/cases/logic_misses.txt), run and printed, not counted in
  logic.failures. It falls to the offset DAC's scale and reach (E25): a design point
  below 12 codes a step at the highest slope, more codes, or less offset. The warming rate is the
  bench's, not a measured one.
- Run: `bash benches/logic.sh` (the logic bench, model and Verilated logic).

## Jitter with every source (issue 14)

### Jitter: the tuning path
- Symptom: with the tuning path in the model bench's noise decks, model.rj_ps at typ is 1.267 ps
  against 0.2495 without it: jitter (1.5 ps) met, jitter_stretch (1.0 ps) missed.
- Cause: the PMOS diodes xmpda/xmpdb (16u/0.13u, no degeneration) and their mirrors carry their
  flicker to the tail diodes: 41 nV/rtHz white at vctl with a 6.1 MHz corner, 109 at 1 MHz (61%
  the diodes, 20% the mirrors, 12% the tail diodes). Through 1.02 GHz/V that is -82.1 dBc/Hz at 1
  MHz free running, 18 dB over the oscillator's own; 1.245 of the 1.267 ps.
- Fix: none on this branch: issue 15 redoes dvco_core's bias network (degeneration and length, 15
  nV/rtHz with the corner under 1 MHz). jitter_stretch is a stretch row, printed and gating
  nothing, so it takes no pending row.
- Run: model bench at typ (`signoff sim signoff/fortiq.toml model --corner typ`), schematic.

### model bench: loop_filter's noise deck on a transient operating point
- Symptom: the inband deck took 7.5 s of one core against about 1 s; its log showed gmin and
  source stepping failed and a transient op before each of its four .noise runs.
- Cause: vctl's DC came through 1 Tohm from v_pre, too weak a path for the op's stepping.
- Fix: a noiseless 1 MH inductor from v_pre (a short at DC, 3e-6 of the filter's admittance at
  10 kHz): 1.0 s, the filter's spectrum within 0.03 %. A transient op in a noise deck now fails
  the bench.
- Run: the inband deck of the model bench at typ, rerun by hand both ways.

### model bench: the sampler's output pole read as flicker
- Symptom: in_kt 4.93e-26 A^2/Hz against 4.36e-26 from the held noise's total.
- Cause: the first cut took a sampled source's flicker as its spectrum's excess over the value at
  100 MHz, where the tracking sampler's spectrum has already fallen 5 dB at its output pole.
- Fix: flicker as K/f with K from the spectrum's two lowest points (10 and 15.8 kHz), none when
  they rise; the pump's white plus that K/f meets its spectrum within 1 % at 1 MHz.
- Run: model bench at typ, the first and second runs of this branch.

## Loop bench, the model's agreement from block runs (issue 14)

### loop bench: a held run's frequency against a clocked one's is not the kick at these lengths
- Symptom: two runs of the model bench's oscillator deck held at the preset, alike but for the
  samplers' clock (one clocked at 200 MHz throughout, with the hold phase a quarter period later
  every 7.5 ns from 13.65 ns; the other held from 3.65 ns), read the clocked run's frequency less
  the held one's in four windows from 14.9 to 42.6 ns as +1.01, +0.47, +0.10, -0.46 MHz at typ and
  +0.88, +0.09, -0.68, -1.42 at fast: it falls 0.5 to 0.8 MHz a window in time order, whatever
  the hold phase (+3, -40, +74, +29 ps at typ). With a drift term the fit reads a mean kick of
  +0.28 / -0.28 MHz (typ / fast) and a phase part of 0.11 / 0.02 MHz; design review E24 gives
  +0.51..1.02.
- Cause: the two starts part. The held run stops its samplers in the amplitude loop's overshoot
  (its frequency 72 MHz high at 6 ns, 2 MHz low at 18 ns, then creeping up 0.08 MHz a ns to
  42 ns); the clocked one keeps them, and up to 43 ns the two still settle apart by more than the
  kick.
- Fix: the kick run, one run with the samplers clocked from the start as in lock: its frequency
  over hold phases (f_c) carries the mean kick once, and the model and the settling run take the
  kick's phase part as a term (kick_f0 = 0). The issue's frequency from a run with the samplers
  held is not taken: open. A held and a clocked run long enough to settle (over 60 ns each, about
  1.5 minutes of one core more a corner) would give the mean kick on its own.
- Run: both forms at typ and fast by `signoff sim signoff/fortiq.toml loop --corner C`, the bench
  cut by hand to the block runs (not committed).

### loop bench: the kick run from 23.65 ns read slow's start
- Symptom: from 23.65 ns slow's first window read 6.48 MHz above 6.4 GHz and the fifth, a period
  later at the same phase, 5.24; the fit's residual was 0.107 MHz and its phase slope at the lock
  phase +0.014 MHz a ps. typ's first window read 0.26 MHz above its fifth.
- Cause: the clocked oscillator's start: at slow 6.57 MHz high over 25..30 ns, 5.6..5.8 from
  30 ns (5 ns means).
- Fix: the first group at 28.65 ns (about 0.1 minute of one core). Residual then 0.004 / 0.026 /
  0.049 MHz (typ / slow / fast).
- Run: the loop bench at three corners, both starts.

### loop bench: the kick's phase slope in the block runs is a twentieth of E24's
- Symptom: the kick run's slope at the lock phase is +0.0008 / +0.0093 / -0.0016 MHz a ps (typ /
  slow / fast), its phase part 0.04 / 0.23 / 0.06 MHz; design review E24 reads -0.013 / -0.018 MHz
  a ps at typ / fast.
- Cause: not found. The kick run holds vctl, and its windows read within 0.05 MHz of the fit
  (typ 0.004); E24's figures came from other runs, which this branch did not repeat.
- Fix: none; the model and the settling run carry the measured term, so both sides of
  model_err_pct hold the same kick. model_match is met at every corner (8.41 / 10.22 / 10.62 %).
- Run: the loop bench at three corners (docs/model.md, "Step mode and the comparison with the
  transistor loop").

## Offset DAC scaled to the slope (issue 14)

### phase_cmp: a DAC on the XOR's loads with units copied from ib spans 3.3 to 11 codes a step
- Symptom: the first DAC on the XOR's loads, 31 units copied from ib by long NMOS (0.3u x 44u,
  80 nA at typ) chopped by ct and cc, moved the plates 1.03 / 1.67 / 2.17 mV a code against 5.7 /
  19.4 / 40.1 mV a degree: 3.3 / 7.0 / 11.1 codes for 0.6 degree at slow / typ / fast. A step of
  4..12 codes at every sample leaves room for a ratio of 3 over corners and samples together.
- Cause: the XOR works as a soft multiplier, so its slope goes as its input swing squared, and the
  buffers' swing falls at slow and rises at fast. With 0.1 V a side at every corner the same DAC
  read 0.227 / 0.235 / 0.255 degree a code: with equal swing a copy of ib tracks within 6%.
- Fix: units copied from a device in strong inversion on vbl (vdd less I x R, 0.85 / 0.97 / 1.06
  V), through a PMOS diode: 52 / 122 / 244 nA a unit, which the swing's squares follow. The same
  deck then read 5.4 / 5.9 / 5.6 codes for 0.6 degree, and the quad bench 4.9..9.4 codes a step
  of 0.59..0.63 degree over its samples 1..10 and the nominal chip at three corners.
- Run: a hand copy of the model bench's cmp deck (no mismatch; CML sources at 50 / 70 / 85 mV a
  side, about the quad bench's swings; 85 and 95 degrees at code 16, 90 degrees at codes 8, 16 and
  24; the plates read before the third decision, at 27 ns), then `FORTIQ_QUAD_DAC=1 signoff sim
  signoff/fortiq.toml quad --corner C --samples 3 -j 1` and `benches/quad.py --hand C N --dac` for
  samples 4..10.

### loop bench: the frequency at the preset from a held run, tried and not kept
- Symptom: a held run of the model bench's oscillator deck (samplers never clocked, 60..95 ns,
  settled to 0.002..0.005 MHz a ns) runs 6.13 / 7.86 / 2.55 MHz above the clocked kick run at the
  same vctl and windows (typ / slow / fast); design review E24 gives the edges' kick as
  +0.51..1.02 MHz the other way. With F from the held run and kick_f0 = clocked - held, the loop
  bench read model_err_pct 8.01 / 10.72 / 9.79 %, wander 0.125 / 0.864 / 0.120 ps, and took
  13.3..13.7 minutes of one core a corner (11.1..11.5 without it).
- Cause: the sampler's bootstrapped switch. Held, its gate keeps what the bootstrap left and leaks
  away (1.263 V after one cycle, 1.196 V at 57.5 ns, 1.146 V never clocked, typ); the less the
  boost, the less of the hold capacitor d4 sees and the higher the frequency. The earlier drift
  between held and clocked runs (0.5..0.8 MHz every 7.5 ns) is this decay. A held run's frequency
  is the unboosted switch's, so the split between F and the kick is the held state's, not the
  edges' charge.
- Fix: not kept. The bench keeps F as the clocked kick run's mean over hold phases (it carries
  the mean kick once; the model adds the phase part only). The edges' own kick needs a held run
  with the switch's gate at its clocked mean (open, E24); the kick run from 58.65 ns, which the
  held comparison needed at slow, raised the fit's residual to 0.04..0.15 MHz.
- Run: the loop bench at three corners on a branch with the held run (`held_at`), two hand runs
  at typ with the switch's gate saved (not committed).

# Requests to the model

The logic designer writes requests here; the model's answers follow each one.

## From the logic (rtl/fortiq_ctrl.sv, first version committed)

1. Ports beyond the architecture's list: an output `dac[4:0]`, the comparator's offset DAC (C18).
   Code 16 is zero offset. rdata is registered: it shows the register at `addr` one clk edge
   after `addr` is driven. A write is taken on the clk edge where `we` is high.
2. pe polarity, as the logic assumes it. With the I/Q error
   `e = iq_raw + iq_dvctl*(vctl - v_pre) - (trim - 8)*trim_step` (degrees; a higher trim lowers e),
   the comparator's input is
   `v = cmp_slope*e*(cmp_inv ? -1 : 1) + cmp_offset + (dac - 16)*dac_step`, and `pe = v > 0`,
   latched on clk's rising edge. The DAC adds to the raw input in both polarities (it sits
   after the chopper, like the offset it trims). The cold search reads pe inverted while
   cmp_inv is high; the tracking search on dac reads pe as it is. Please say if the model differs.
3. `slip` = (up or dn of the PFD's raw flip-flops) at clk's rising edge, 2.5 ns after the
   reference's rising edge in lock. clk = reference / 2 from its falling edge. ckcnt = osc / 64.
4. vctl and C1 clamp at the rails (0 and 1.2 V) when a pump drives into them, so an unreachable
   target leaves the FLL at a rail and rail_hi / rail_lo set, rather than running away.
5. Flags: rail_hi = v(C1) > rail_hi, rail_lo = v(C1) < rail_lo, inner_hi = v(C1) > inner_hi,
   inner_lo = v(C1) < inner_lo, read continuously (the logic synchronises them).
6. For the logic bench I need, from Pll: set_rst_n (present), t(), vctl(), vc1(), band(), lock(),
   lol(), cal_fail(), trim(), dac(), iq_err_deg(), reg_write / reg_read, set_f_offset,
   set_div_delay. All present in pll.hpp: thanks. A make target that builds the model as a
   library (for example build/model/libfortiq_model.a plus the Verilated objects), so that
   benches/logic links it; name it in model/model.mk and I will use that name.
7. The logic's state is readable through registers (docs/logic.md has the table once written):
   0x8 state, 0x9 status {lock, lol, cal_fail, trim_fail, trim_done, stepped, step_why[1:0]},
   0xA last window count, 0xB {why_fail[2:0], 00, band searched}. For the step mode: write
   0x0 = 0x0d (override band and enables, hold the sequencer), 0x1 = band, 0x4 = 0x66
   (bits 6..0: bias, osc, pre, fll, ss, cmp, cmp_inv; here bias, osc, ss, cmp on), and the outputs stay there.

## Answers from the model

1. dac: taken as code 16 = zero, `(dac - 16)*dac_step` added after the chopper. rdata: the model
   drives `addr` before a rising edge of clk and reads `rdata` after it; `reg_read(addr)` holds
   `addr` over two edges and returns what the register shows then.
2. **The trim's sign differs.** The model follows the cells: a higher quad_buf code is a later Q
   output (docs/interfaces.md, quad_buf row; docs/quad.md, trim), so it widens the I-to-Q spacing
   and raises the error: `e = iq_raw + iq_dvctl*(vctl - v_pre) + (trim - 8)*trim_step`, and
   `pe = v > 0` with v as you wrote it. With pe high the trial code is too late, so the cold search
   must clear the bit; as written it keeps it, runs to code 15, and sets cal_fail (trim failure)
   in the model's cold start at typ (tests/cases/model_params_typ.txt). The brief's
   "- trim offset" is the correction the trim makes, `(8 - trim)*trim_step`. The rest of 2 (DAC after
   the chopper, pe latched on clk's rising edge, read at the next edge) is as the model does it.
3. As the model does it; ckcnt and div32 both follow `div_delay` after the oscillator's edge.
4. The pumps stop at the rails: no current into vctl above 2*v_pre (vdd) or out of it below 0.
   C1 follows through R.
5. As the model does it, sampled at each rising edge of clk.
6. `make build/model/libfortiq_model.a` (rule in model/model.mk). Link with
   `$(MODEL_LDLIBS)` and compile with `$(MODEL_CXXFLAGS)` (both defined there; they carry the
   Verilated objects and include folders). `Pll` owns the Verilated `fortiq_ctrl`; `logic()` gives
   it for anything else.
7. Step mode uses 0x0 = 0x0d, 0x1 = band, 0x4 = 0x66, and refuses to run if the outputs are not
   then bias, osc, ss on, pre and fll off, the band as asked.

## From the logic, after the answers

8. Trim sign: taken as the model has it (a higher code a later Q, so e rises with the code). The
   cold search now clears the trial bit when pe (inverted while chopped) is high, and the tracking
   trim steps down when the chopped DAC code exceeds the plain one by more than the threshold.

## From the model, after 8

9. To move vctl as warming would, with the loop closed: ramp `set_f_offset` toward
   `-(f_band(b, v_new) - f_band(b, v_lock))` (new accessor `f_band`), 1 MHz every 200 ns; faster
   ramps (2 MHz every 50 ns) slip cycles and drop lock, as they should. `force_vctl` opens the
   loop, so the oscillator drifts off and lock is lost. Seen with the working tree's logic at
   02:10: typical sample, band 3, lock at 0.512 V, trim 6 (error -0.04 degree); ramped to 0.70 V
   the error is 0.52 degree and the trim stays at 6 for 30 us (above half a step, 0.40); at
   0.90 V it steps to 5 (0.33 degree). Maybe the threshold or the tracking's direction: yours to judge.

## From the logic, on 9

10. Rerun with the committed logic (tracking threshold 2 by default, commit 213282e and later):
    typical set, your ramp (1 MHz every 200 ns) to 0.70 V: the trim steps 6 -> 5 during the ramp
    and holds there (error -0.27 degree; DAC codes plain 17, chopped 15, difference -2, inside the
    threshold). The working tree was being edited around 02:10 (the default threshold and the
    cause register), so I can't say which logic that run had; the committed one steps as above.
    The logic bench's warming ramp is 0.2 MHz every 10 ns and holds lock at typical.

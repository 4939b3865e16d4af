# fortiq_ctrl: lint, synthesis check, Icarus tests, the logic bench (docs/logic.md)
IVERILOG  ?= iverilog
LOGIC_SV  := rtl/fortiq_ctrl.sv

.PHONY: logic-lint logic-synth logic-reset logic-reset-faults logic-cross logic-test logic-bench logic-cases

logic-lint:
	verilator --lint-only -Wall $(LOGIC_SV)

# E7: every output port from a flop; a port driven by a gate is listed in gate_outputs.txt
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_SV); synth -top fortiq_ctrl; check -assert; \
	  tee -o build/logic/gate_outputs.txt select -list o:* %ci1:+[Y] c:* %i %co1:+[Y] o:* %i; \
	  select -assert-none o:* %ci1:+[Y] c:* %i"

build/logic/reset_tb: tb/reset_tb.sv $(LOGIC_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/logic/cross_tb: tb/cross_tb.sv $(LOGIC_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the reset test (E7, E10) checks every output after every clk edge from reset through lock, the
# cold trim, the threshold's measurement, tracking and a loss of lock, reading every address:
# reset_x ports ever unknown, reset_wrong ports off their reset value in reset
logic-reset: build/logic/reset_tb
	vvp -n $< | tee build/logic/reset.txt
	@grep -q '^reset_x = 0$$' build/logic/reset.txt
	@grep -q '^reset_wrong = 0$$' build/logic/reset.txt
	@grep -q '^reset_cover_missing = 0$$' build/logic/reset.txt

# E10: each patch takes the reset off one register in a copy of the RTL; the reset test must fail
RESET_FAULTS := why_lol code_c dac_c why_fail
logic-reset-faults: tb/reset_tb.sv $(LOGIC_SV) $(RESET_FAULTS:%=tests/faults/reset_off_%.patch)
	@set -e; for r in $(RESET_FAULTS); do \
	  d=build/logic/faults/reset_off_$$r; rm -rf $$d; mkdir -p $$d/rtl; \
	  cp $(LOGIC_SV) $$d/rtl/; patch -s -p1 -d $$d < tests/faults/reset_off_$$r.patch; \
	  $(IVERILOG) -g2012 -o $$d/reset_tb tb/reset_tb.sv $$d/rtl/fortiq_ctrl.sv; \
	  vvp -n $$d/reset_tb > $$d/reset.txt; \
	  x=$$(sed -n 's/^reset_x = //p' $$d/reset.txt); \
	  if [ -z "$$x" ] || [ "$$x" = 0 ]; then echo "reset off $$r: not caught (reset_x '$$x')"; exit 1; fi; \
	  echo "reset off $$r: caught, reset_x = $$x"; \
	done

# counter crossing, design-review R8: 326 runs, about half a minute
logic-cross: build/logic/cross_tb
	vvp -n $< | tee build/logic/cross.txt
	@grep -q '^cross.count_misses = 0$$' build/logic/cross.txt
	@grep -q '^cross.no_lock = 0$$' build/logic/cross.txt
	@grep -q '^cross.lol = 0$$' build/logic/cross.txt
	@grep -q '^cross.over_budget = 0$$' build/logic/cross.txt

logic-test: logic-lint logic-synth logic-reset logic-reset-faults logic-cross

# the logic bench: the loop model (model/model.mk) around the Verilated logic
build/bin/logic_bench: tb/logic_bench.cpp $(MODEL_LIB) $(MODEL_VLIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LDLIBS)

logic-bench: build/bin/logic_bench build/logic/reset_tb

logic-cases: tb/logic_params.py tests/cases/model_params_typ.txt
	python3 tb/logic_params.py

# fortiq_ctrl: lint, synthesis check, Icarus tests, the logic bench (docs/logic.md)
IVERILOG  ?= iverilog
LOGIC_SV  := rtl/fortiq_ctrl.sv

.PHONY: logic-lint logic-synth logic-reset logic-cross logic-test logic-bench logic-cases

logic-lint:
	verilator --lint-only -Wall $(LOGIC_SV)

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_SV); synth -top fortiq_ctrl; check -assert"

build/logic/reset_tb: tb/reset_tb.sv $(LOGIC_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/logic/cross_tb: tb/cross_tb.sv $(LOGIC_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the reset test prints reset_x; any unknown output fails the target
logic-reset: build/logic/reset_tb
	vvp -n $< | tee build/logic/reset.txt
	@grep -q '^reset_x = 0$$' build/logic/reset.txt

# counter crossing, design-review R8: 326 runs, about half a minute
logic-cross: build/logic/cross_tb
	vvp -n $< | tee build/logic/cross.txt
	@grep -q '^cross.count_misses = 0$$' build/logic/cross.txt
	@grep -q '^cross.no_lock = 0$$' build/logic/cross.txt
	@grep -q '^cross.lol = 0$$' build/logic/cross.txt
	@grep -q '^cross.over_budget = 0$$' build/logic/cross.txt

logic-test: logic-lint logic-synth logic-reset logic-cross

# the logic bench: the loop model (model/model.mk) around the Verilated logic
build/bin/logic_bench: tb/logic_bench.cpp $(MODEL_LIB) $(MODEL_VLIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LDLIBS)

logic-bench: build/bin/logic_bench build/logic/reset_tb

logic-cases: tb/logic_params.py tests/cases/model_params_typ.txt
	python3 tb/logic_params.py

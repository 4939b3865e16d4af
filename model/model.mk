MODEL_CXX      ?= g++
MODEL_VROOT    := $(shell verilator --getenv VERILATOR_ROOT)
MODEL_VDIR     := build/model/vobj
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel -isystem $(MODEL_VDIR) \
                  -isystem $(MODEL_VROOT)/include -isystem $(MODEL_VROOT)/include/vltstd
MODEL_VLIBS    := $(MODEL_VDIR)/libVfortiq_ctrl.a $(MODEL_VDIR)/libverilated.a
MODEL_LIB      := build/model/libfortiq_model.a
MODEL_LDLIBS   := $(MODEL_LIB) $(MODEL_VLIBS) -pthread -latomic
MODEL_HDRS     := model/pll.hpp model/params.hpp model/analog.hpp model/linear.hpp
MODEL_OBJS     := $(addprefix build/model/,pll.o params.o analog.o linear.o)

.PHONY: model model-test model-plot

model: build/bin/fortiq_model

$(MODEL_VDIR)/Vfortiq_ctrl.mk: rtl/fortiq_ctrl.sv
	@mkdir -p $(@D)
	verilator --cc rtl/fortiq_ctrl.sv --top-module fortiq_ctrl --Mdir $(MODEL_VDIR)

$(MODEL_VDIR)/built: $(MODEL_VDIR)/Vfortiq_ctrl.mk
	$(MAKE) -s -C $(MODEL_VDIR) -f Vfortiq_ctrl.mk CXX=$(MODEL_CXX)
	touch $@

$(MODEL_VLIBS): $(MODEL_VDIR)/built

build/model/pll.o: $(MODEL_VDIR)/built

build/model/%.o: model/%.cpp $(MODEL_HDRS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_LIB): $(MODEL_OBJS)
	rm -f $@
	ar rcs $@ $^

build/bin/fortiq_model: model/main.cpp $(MODEL_LIB) $(MODEL_VLIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LDLIBS)

build/bin/test_model: model/tests/test_model.cpp $(MODEL_LIB) $(MODEL_VLIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LDLIBS)

model-test: build/bin/test_model build/bin/fortiq_model
	build/bin/test_model .

# docs/plots/model_lock_typ.png and noise_typ.png: the loop model on the model bench's own fits at
# typ (its model_params.txt, kept with a header in MODEL_FIT); the captions name that run
MODEL_FIT ?= tests/cases/model_params_fit_typ.txt
MODEL_FIT_RUN = $(shell sed -n 's/^source = //p' $(MODEL_FIT))

model-plot: build/bin/fortiq_model $(MODEL_FIT)
	build/bin/fortiq_model --trace build/model/cold_start_typ.csv --noise-csv build/model/noise_typ.csv $(MODEL_FIT)
	python3 model/plot_cold_start.py build/model/cold_start_typ.csv docs/plots/model_lock_typ.png \
	  "Fortiq cold start, the loop model on the model bench's fits at typ\n($(MODEL_FIT_RUN))"
	python3 benches/plot_noise.py build/model/noise_typ.csv docs/plots/noise_typ.png \
	  "Phase noise by source: the loop model's estimate on the model bench's fits\n($(MODEL_FIT_RUN))"

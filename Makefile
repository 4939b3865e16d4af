# Targets: README.md, "Commands".
SHELL     := /bin/bash
CXX       ?= g++
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra -Werror -Imeasure
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK := ihp-sg13g2

.PHONY: all test check lock powerup benchdeps plotdeps clean

all: build/bin/edges build/bin/test_edges

build/bin/edges: measure/edges.cpp measure/edges_main.cpp measure/edges.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/edges.cpp measure/edges_main.cpp

build/bin/test_edges: measure/edges.cpp measure/tests/test_edges.cpp measure/edges.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/edges.cpp measure/tests/test_edges.cpp

test: build/bin/test_edges model-test logic-test benchdeps
	build/bin/test_edges
	python3 benches/test_loop.py

# Each configuration is run whole; its verdict is the last line of its output.
check: all test benchdeps
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.txt; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make check: $$config ended in '$$verdict'"; exit 1;; esac; \
	done

benchdeps:
	@python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet numpy

plotdeps:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib

# the loop bench's whole mode: the analog top closed on transistors for 200 ns at typ
lock: all model plotdeps
	set -o pipefail; FORTIQ_LOOP=whole signoff sim signoff/fortiq.toml loop --corner typ | tee build/lock_typ.txt
	python3 benches/plot_lock.py build/signoff/fortiq.sim.loop/spec/loop/typ/phase.csv docs/plots/lock_typ.png \
	  "Fortiq loop, schematic transistors, typical corner (loop bench)"

powerup:
	RUN_DIR=$(CURDIR)/build/run sh benches/run_corners.sh powerup typ slow fast

clean:
	rm -rf build
-include model/model.mk
-include rtl/logic.mk
-include benches/crossings.mk

# ==========================================================================
# Makefile: build, simulate and sign off lulpipe
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
IVERILOG ?= iverilog
VVP     ?= vvp
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL     := rtl/correction.sv
COSIM   := build/rtl/correction_cosim.vvp

.PHONY: all rtl sim test unit signoff crossings pending clean

all: rtl

# ------------------------------------------------------------------- build
rtl: $(COSIM)

$(COSIM): $(RTL) benches/correction_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

build/rtl/directed.vvp: $(RTL) tests/correction_directed.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# -------------------------------------------------------------- simulation
# Whole converter at typical; prints the 64 codes with their ideal values.
sim: rtl
	$(SIGNOFF) sim signoff/lulpipe.toml converter --corner tt | tee build/sim.log
	@grep -E '^sample [0-9]+ code' build/signoff/lulpipe.sim.converter/spec/converter/tt/run.log

# ------------------------------------------------------------------- tests
unit: build/rtl/directed.vvp
	$(VVP) -n build/rtl/directed.vvp | tee build/rtl/directed.log
	@grep -q '^[0-9]* passed, 0 failed' build/rtl/directed.log

signoff: rtl
	@echo "pending rows (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

# Slow-hot and fast-hot-at-low-supply crossings of the short benches.
crossings: rtl
	@mkdir -p build/crossings
	@for bench in ota_ac comparator residue startup; do \
	  $(SIGNOFF) sim signoff/lulpipe.toml $$bench --corner ss_cold --at temp=125 | tee build/crossings/$$bench.ss_hot.log; \
	  $(SIGNOFF) sim signoff/lulpipe.toml $$bench --corner ff_hot --at vdd=1.71 | tee build/crossings/$$bench.ff_hot_low.log; \
	done

clean:
	rm -rf build

# ==========================================================================
# Makefile: build, simulate and sign off lulpipe
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
IVERILOG ?= iverilog
VVP     ?= vvp
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL     := rtl/correction.sv rtl/calibration.sv rtl/lulpipe_logic.sv
COSIM   := build/rtl/correction_cosim.vvp

.PHONY: all rtl layout flow sim test unit signoff crossings mismatch plots pending clean

all: rtl

# ------------------------------------------------------------------- build
rtl: $(COSIM)

$(COSIM): $(RTL) benches/correction_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s correction_cosim -o $@ $^

build/rtl/directed.vvp: rtl/correction.sv tests/correction_directed.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s correction_directed -o $@ $^

# ------------------------------------------------------------------ layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# One script a block; comparator.tcl draws both comparator cells.
DRAWN   := core12 core34 bootstrap mdac_switches comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds) build/layout/comparator_flash.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 \
	  || { tail -n 30 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -n 30 build/layout/$*.log; exit 1; }

build/layout/comparator_flash.gds: build/layout/comparator.gds
	@test -s $@ || { echo "layout: $@ was not written"; tail -n 30 build/layout/comparator.log; exit 1; }

# -------------------------------------------------------------------- flow
flow:
	bash flow/run.sh

# -------------------------------------------------------------- simulation
# Whole converter at typical; prints the 64 codes with their ideal values.
sim: rtl layout
	$(SIGNOFF) sim signoff/lulpipe.toml converter --corner tt | tee build/sim.log
	@grep -E '^sample [0-9]+ code' build/signoff/lulpipe.sim.converter/spec/converter/tt/command.log

# ------------------------------------------------------------------- tests
unit: build/rtl/directed.vvp
	$(VVP) -n build/rtl/directed.vvp | tee build/rtl/directed.log
	@grep -q '^[0-9]* passed, 0 failed' build/rtl/directed.log
	$(PYTHON) tests/tracking_fit.py
	$(PYTHON) tests/analysis_test.py

# Both configurations run side by side; each log is printed when it ends.
# A converter corner holds about 3.3 GB with the characterisation decks
# beside it, so each configuration runs at most four jobs at once, which
# keeps the two inside 24 GB.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

signoff: rtl layout
	@echo "pending rows (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	  pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "======== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

test: unit signoff

# ---------------------------------------------------------------- sweeps
# Outside CI. Each writes its log under build/ and its record is kept in
# doc/sweeps.rst with the run that made it.
CROSSING_CORNERS := ss_hot,ff_hot_low,ss_rc_low,ff_rc_high
JOBS ?= $(shell nproc)

# Short benches at the crossings, comparator at 10 samples, then the whole
# converter once at ff, 1.71 V, 125 C.
crossings: rtl layout
	@mkdir -p build/crossings
	-$(SIGNOFF) sim sweeps/crossings.toml ota_ac residue tracking startup \
	  --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings/short \
	  | tee build/crossings/short.log
	-$(SIGNOFF) sim sweeps/crossings.toml comparator --corner $(CROSSING_CORNERS) \
	  --samples 10 -j $(JOBS) --out build/crossings/comparator | tee build/crossings/comparator.log
	-$(SIGNOFF) sim sweeps/crossings.toml decap --corner tt,ss_cold,ff_hot,$(CROSSING_CORNERS) \
	  --out build/crossings/decap | tee build/crossings/decap.log
	-$(SIGNOFF) sim sweeps/crossings.toml converter --corner ff_hot_low \
	  --out build/crossings/converter | tee build/crossings/converter.log

# Whole converter at tt over ten fixed seeds, every device's mismatch on,
# each seed calibrated on transistors before its ramp, then the model bench
# over the same seeds. A converter sample holds about 1.3 GB and starts
# three characterisation decks beside it; ten at once ran out of 24 GB, so
# four run at a time.
MISMATCH_JOBS ?= 4
MISMATCH_FIGURES := cal_offset_code|cal_cycles|model_trim_step_mv|ramp_fit_offset_codes|ramp_fit_gain_error_pct|ramp_fit_residual_codes|ramp_error_codes|order_error_codes|overrange_error_codes|recovery_error_codes|power_mw
mismatch: rtl layout
	@mkdir -p build/mismatch
	-$(SIGNOFF) sim sweeps/mismatch.toml calibrated --corner tt --samples 10 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/run | tee build/mismatch/run.log
	-$(SIGNOFF) sim sweeps/mismatch.toml model --corner tt --samples 10 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/model | tee build/mismatch/model.log
	@for run in $$(ls -d build/mismatch/run/spec/calibrated/tt_sample_* | sort -V); do \
	  figures="$$(grep -E '^($(MISMATCH_FIGURES)) = ' $$run/command.log | tr '\n' ' ')"; \
	  echo "$$(basename $$run): $${figures:-NO FIGURES: $$(tail -n 1 $$run/command.log)}"; \
	  grep -E '^(sample|scrambled|overrange|after) [0-9]+ code' $$run/command.log \
	    | awk '$$4 != $$6 {printf "  %s %s code %s ideal %s\n", $$1, $$2, $$4, $$6}'; \
	done | tee build/mismatch/seeds.log
	@for run in build/mismatch/model/spec/model/tt_sample_*; do \
	  figures="$$(grep -E '^(sndr_db|sfdr_db|dnl_lsb|inl_lsb|missing_codes|stage1_offset_mv|stage1_gain|model_offset_codes|model_gain_error_pct) = ' $$run/command.log | tr '\n' ' ')"; \
	  echo "$$(basename $$run): $${figures:-NO FIGURES: $$(tail -n 1 $$run/command.log)}"; \
	done | sort -V | tee build/mismatch/model_seeds.log

# --------------------------------------------------------------- plots
# Datasheet plots from a finished sign-off run (make test), at the corners
# given. matplotlib comes from PyPI into a venv under build/.
PLOT_MODEL ?= build/signoff/lulpipe/spec/model/ff_hot
PLOT_OTA   ?= build/signoff/lulpipe/spec/ota_ac/tt
VENV       := build/venv

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

plots: $(VENV)/bin/python
	$(VENV)/bin/python doc/plot_datasheet.py $(PLOT_MODEL) $(PLOT_OTA)

clean:
	rm -rf build

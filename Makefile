# Bhiroq build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM := $(SIGNOFF) sim signoff/bhiroq.toml

.PHONY: all deps test pytest signoff pending convert calibrate noise stability startup \
	blocks conversion-vs-calibration clean

all: cosim

include mk/logic.mk

# Python packages the tests import, installed once where missing
deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

# Run a long bench and report the cycle that one of its runs has reached every 30 s
# (bench, cycles simulated, run folder watched, signoff options)
define watched
	@echo "== $(1) $(or $(4),at every corner), $(2) cycles"
	@$(SIM) $(1) $(4) & pid=$$!; \
	$(PYTHON) -m bhiroq.progress --log build/signoff/bhiroq.sim.$(1)/spec/$(1)/$(3)/run.log \
	  --cycles $(2) --pid $$pid; \
	wait $$pid
endef

convert: cosim deps
	$(call watched,convert,323,typical,--corner typical)

calibrate: cosim deps
	$(call watched,calibrate,251,typical,--corner typical --samples 0)

noise stability startup: cosim
	$(SIM) $@ --corner typical

# every level at every corner without mismatch, recorded in doc/
conversion-vs-calibration: cosim deps
	$(call watched,conv_vs_cal,266,slow,)
	$(PYTHON) -m bhiroq.convcal_record

# block benches for design work, at each corner, results in the block notes under doc/
BLOCK_BENCHES := clkgen_timing comparator slice_memory latch_resolve sampler_residual \
	sampler_taps sampler_boost switch_ron outreg_capture supply_step power_split

blocks: cosim
	@status=0; for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench"; \
	  $(SIM) $$bench || status=1; \
	done; exit $$status

pytest: deps
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# every configuration, whole, then the open items
signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# build, own tests, sign-off, then the open items whatever the verdict
test: cosim deps
	@status=0; \
	$(MAKE) --no-print-directory pytest logic-synth cosim-test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

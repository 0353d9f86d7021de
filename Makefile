# Bhiroq build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff pending convert calibrate noise stability startup clean

all: cosim

include mk/logic.mk

# run the converter at the typical corner and print its codes
convert: cosim
	$(SIGNOFF) sim signoff/bhiroq.toml convert --corner typical

calibrate: cosim
	$(SIGNOFF) sim signoff/bhiroq.toml calibrate --corner typical --samples 1

noise stability startup: cosim
	$(SIGNOFF) sim signoff/bhiroq.toml $@ --corner typical

pytest:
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
test: cosim
	@status=0; \
	$(MAKE) --no-print-directory pytest logic-synth cosim-test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

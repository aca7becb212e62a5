# rasa-bandgap build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid test check signoff typical crossings clean

all: cosim layout

include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk

gmid:
	$(PYTHON) model/gmid.py

# typical power-up: prints VREF and the trim code
typical: cosim layout
	signoff sim signoff/bandgap.toml startup --corner tt

test:
	$(PYTHON) -m pytest -q

signoff: cosim layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# what CI runs: build, sign-off on every configuration, the open items, the unit tests
check: all
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

clean:
	rm -rf build spec

# once before the corners count as closed: the shortest benches at the crossings of the ranges
CROSSING_BENCHES := startup startup_loop psrr loop dac opamp_ac bias startup_block lvout lvout_loop flat flat_loop
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_cold_reslow ss_hot_reslow ff_hot_reshigh ff_cold_reshigh
crossings: cosim
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		signoff sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner | head -n 1; \
	done; done

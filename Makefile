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

# once before the corners count as closed: the shortest benches at the crossings of the ranges,
# every run's first line in build/crossings, then the tables of doc/crossings.rst
CROSSING_BENCHES := startup startup_loop psrr loop dac opamp_ac bias startup_block lvout lvout_loop flat flat_loop corr
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_cold_reslow ss_hot_reslow ff_hot_reshigh ff_cold_reshigh
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).txt))

crossings: cosim layout
	rm -rf build/crossings
	$(MAKE) --no-print-directory $(CROSSING_RUNS)
	$(PYTHON) doc/crossings.py build/crossings $$(git rev-parse --short HEAD)

build/crossings/%.txt:
	@mkdir -p build/crossings
	-signoff sim bench/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@ 2>&1

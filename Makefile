# rasa-bandgap build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid test check signoff typical clean

all: cosim

include mk/logic.mk

gmid:
	$(PYTHON) model/gmid.py

# typical power-up: prints VREF and the trim code
typical: cosim
	signoff sim signoff/bandgap.toml startup --corner tt

test:
	$(PYTHON) -m pytest -q

signoff: cosim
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

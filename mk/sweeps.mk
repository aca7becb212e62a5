# Long sweeps and the 1000-draw model run, outside CI

.PHONY: sweeps draws

SWEEP_CORNERS = $(shell $(PYTHON) bench/sweeps.py corners)

# Every corner runs, two at a time, and a failed run is written into the summary, which
# then exits non-zero.
sweeps: cosim layout
	rm -rf build/sweeps
	mkdir -p build/sweeps
	$(MAKE) --no-print-directory -j2 $(addprefix build/sweeps/,$(addsuffix .log,$(SWEEP_CORNERS)))
	$(PYTHON) bench/sweeps.py build/sweeps

build/sweeps/%.log:
	-signoff sim bench/sweeps.toml calib --corner $* --out build/sweeps/$* > $@ 2>&1

draws: cosim layout
	rm -rf build/draws
	$(PYTHON) bench/draws.py build/draws

# Calibration logic: d_cosim library, RTL benches and the stock flow

.PHONY: cosim logic flow

cosim: build/bgr_cal_cosim.so

# vlnggen names its library after the first argument ending in .v and makes
# a hidden ".so" from .sv files, so the wrapper is linked in under a .v name.
# It also exits 0 when Verilator fails, and the copy catches that.
build/bgr_cal_cosim.so: rtl/bgr_cal_cosim.sv rtl/bgr_cal.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/bgr_cal_cosim.sv build/cosim/bgr_cal_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module bgr_cal_cosim bgr_cal_cosim.v ../../rtl/bgr_cal.sv
	cp build/cosim/bgr_cal_cosim.so $@

logic:
	bash bench/logic.sh

flow:
	bash flow/run.sh

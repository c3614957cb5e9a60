# lpw_control d_cosim build, run from the repository root

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/lpw_clock_gate.sv rtl/lpw_control.sv benches/cosim/lpw_control_cosim.sv

.PHONY: rtl

rtl: $(COSIM_DIR)/lpw_control.vvp

# The .inc holds the d_cosim model line. Benches include it from here, so
# ngspice stops at once when the build is missing.
$(COSIM_DIR)/lpw_control.vvp: $(COSIM_SOURCES) benches/cosim/lpw_control.inc
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -s lpw_control_cosim -o $@ $(COSIM_SOURCES)
	cp benches/cosim/lpw_control.inc $(COSIM_DIR)/lpw_control.inc

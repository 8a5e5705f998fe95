# ------------------------------------------------------------------------------
# Makefile.inc    Icarus images of the filters for d_cosim
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog

RTL_SOURCES     = rtl/deglitch.sv rtl/deglitch_cosim.sv
FILTER2_SOURCES = rtl/deglitch.sv rtl/enable_sequence.sv rtl/filter2.sv rtl/filter2_cosim.sv

.PHONY: rtl
rtl: build/deglitch_cosim.vvp build/filter2_cosim.vvp

build/deglitch_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s deglitch_cosim -o $@ $(RTL_SOURCES)

build/filter2_cosim.vvp: $(FILTER2_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s filter2_cosim -o $@ $(FILTER2_SOURCES)

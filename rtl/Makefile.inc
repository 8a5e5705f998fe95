# ------------------------------------------------------------------------------
# Makefile.inc    Icarus image of the deglitch filter for d_cosim
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog

RTL_SOURCES = rtl/deglitch.sv rtl/deglitch_cosim.sv

.PHONY: rtl
rtl: build/deglitch_cosim.vvp

build/deglitch_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s deglitch_cosim -o $@ $(RTL_SOURCES)

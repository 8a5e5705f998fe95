# ------------------------------------------------------------------------------
# config.mk    ORFS design settings of the two-channel filter
# ------------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
SKY130_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SKY130_RCX   := $(PDK_ROOT)/sky130A/libs.tech/openlane

export DESIGN_NAME     = filter2
export DESIGN_NICKNAME = filter2
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/deglitch.sv \
                            $(PROJECT_ROOT)/rtl/enable_sequence.sv \
                            $(PROJECT_ROOT)/rtl/filter2.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core is sized for one VDD and one VSS strap of the stock grid on met4
# and on met5 (pitch 27 um). The cells of both channels fill about two fifths
# of it. Its corners lie on the site grid (0.46 um by 2.72 um).
export DIE_AREA  = 0 0 55 55
export CORE_AREA = 5.06 5.44 49.68 48.96

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.2 ns at both corners so that it stays positive under
# run.py's 5% derate and its own extraction.
export HOLD_SLACK_MARGIN = 0.2

# Sign-off extraction for run.py, maximum RC with the slow cells and minimum
# RC with the fast ones
SLOW_RC_RULES = $(SKY130_RCX)/rules.openrcx.sky130A.max.calibre
FAST_RC_RULES = $(SKY130_RCX)/rules.openrcx.sky130A.min.calibre

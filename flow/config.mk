# Yerix logic on sg13g2_stdcell

export DESIGN_NAME = yerix_logic
export DESIGN_NICKNAME = yerix_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(YERIX_ROOT)/rtl/yerix_logic.sv $(YERIX_ROOT)/rtl/rowcol_decoder.sv $(YERIX_ROOT)/rtl/cell_logic.sv
export SDC_FILE = $(YERIX_ROOT)/flow/yerix_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# time and repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A narrower core leaves the stock grid no room for its TopMetal1 straps, and
# a 17.5 um margin puts Metal3 spacing errors at the die edge.
export DIE_AREA = 0 0 99 99
export CORE_AREA = 19.5 19.5 79.5 79.5
export PLACE_DENSITY = 0.5

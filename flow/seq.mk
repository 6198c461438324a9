# -----------------------------------------------------------------------------
# seq.mk  flow settings of the sequencer on sg13g2_stdcell
# -----------------------------------------------------------------------------

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.25

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, with the global router's adjustment at 0.3,
# because the platform's tracks miss that grid and routing then takes longer.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

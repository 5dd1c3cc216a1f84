# ------------------------------------------------------------------------------------------
# config.mk    ORFS design configuration of the sequencer
# ------------------------------------------------------------------------------------------

export DESIGN_NAME     = hutsar_seq
export DESIGN_NICKNAME = hutsar_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/hutsar_seq.sv)
export SDC_FILE           = $(DESIGN_DIR)/hutsar_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners -------------------------------------------------------------------------------

# The stock flow repairs the typical corner alone unless it is given both extremes.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan -----------------------------------------------------------------------------

# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.5

# ---- Clock tree ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Routing -------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid; these pitches match it.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---- Run -----------------------------------------------------------------------------------

export NUM_CORES = 1
export OR_SEED   = 1

# Controller on sg13g2; flow/run.sh sets FLOW_DIR and KIT_LIB

export DESIGN_NAME = thermo_controller
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/thermo_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Liberty from the kit at both corners, and the typical view for synthesis
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Routing tracks on the cells' grid, and 30 % of each layer held back in global routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# No antenna repair. Its only cell, sg13g2_antennanp, is also a diode to VDD,
# which on an input would conduct into VDDC while the rail is off, and
# repair_antennas takes no list of nets to leave alone. Antenna violations are
# still checked after routing and counted.
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Pins on the top and bottom edges only. A clk pin on the right edge kept one
# Metal3 spacing error to VDD through 60 detailed routing iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Slack of each corner on its own, for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# lna_seq on ihp-sg13g2
export DESIGN_NAME = lna_seq
export DESIGN_NICKNAME = lna_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lna_seq.sv
export SDC_FILE = $(DESIGN_DIR)/lna_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform looks for the period as clk_period in the SDC: give it here
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Repair both corners, not the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: at 30% the core is too narrow for the stock grid's straps (PDN-0185)
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, with a looser layer adjustment
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decaps, which are not clean when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Setup and hold reports for each corner, on the extracted routing
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

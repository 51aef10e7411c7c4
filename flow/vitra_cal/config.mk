# vitra_cal on IHP SG13G2

VITRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = vitra_cal
export DESIGN_NICKNAME = vitra_cal
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(abspath $(VITRA_FLOW)/../../rtl/vitra_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VITRA_FLOW)/vitra_cal.sdc

# Time and repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold to 0.1 ns on the global route's parasitics, so the extracted slack stays positive
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs the platform's 17.5 um margin around a core of 65 by 65 um.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(VITRA_FLOW)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds for the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(VITRA_FLOW)/fastroute.tcl
# Fill with fillers alone, leaving out the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(VITRA_FLOW)/fill.tcl

# Worst slacks at each corner, on the extracted design
export POST_FINAL_REPORT_TCL = $(VITRA_FLOW)/report.tcl

# ==============================================================================
# config.mk -- OpenROAD flow settings of the gain decoder
# ==============================================================================

FLOW_DESIGN := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = gain_decoder
export DESIGN_NICKNAME = gain_decoder
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Netlist and constraints
# ------------------------------------------------------------------------------
# The flow places the project's own Yosys netlist, the one that the SPICE
# benches simulate, so its synthesis step only copies it.

export VERILOG_FILES       = $(DECODER_NETLIST)
export SYNTH_NETLIST_FILES = $(DECODER_NETLIST)
export SDC_FILE            = $(FLOW_DESIGN)/gain_decoder.sdc
export DECODER_SDC         = $(SDC_FILE)
export POST_SYNTH_TCL      = $(FLOW_DESIGN)/keep_order.tcl

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_CELLS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_CELLS)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export MAKE_TRACKS      = $(FLOW_DESIGN)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too, so the leaves are
# clustered by eight at most.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL        = $(FLOW_DESIGN)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN)/pre_route.tcl

# ==============================================================================
# flow.mk -- gain decoder through the kit's OpenROAD flow
# ==============================================================================

FLOW_BUILD   := build/flow
FLOW_CONFIG  := flow/config.mk
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/gain_decoder/base
FLOW_INPUTS  := $(FLOW_CONFIG) flow/gain_decoder.sdc flow/make_tracks.tcl \
                flow/fastroute.tcl flow/post_cts.tcl flow/pre_route.tcl \
                flow/keep_order.tcl
FLOW_JOBS    ?= 2

.PHONY: routed logic-flow

routed: $(FLOW_RESULTS)/6_final.odb

# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------
# FLOW_HOME is the kit's installed flow and is never written: every result,
# log and generated technology file goes under WORK_HOME. A change of any
# input starts again from an empty folder, because the stock flow does not
# know the hook scripts as dependencies.

$(FLOW_RESULTS)/6_final.odb: $(DECODER_BUILD)/gain_decoder.v $(FLOW_INPUTS)
	test -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(abspath $(FLOW_CONFIG)) \
		WORK_HOME=$(abspath $(FLOW_BUILD)) \
		DECODER_NETLIST=$(abspath $(DECODER_BUILD)/gain_decoder.v) \
		NUM_CORES=$(FLOW_JOBS) \
		$(abspath $(FLOW_RESULTS))/6_final.v > $(FLOW_BUILD)/flow.log 2>&1 \
		|| { tail -n 40 $(FLOW_BUILD)/flow.log >&2; echo "flow: failed, see $(FLOW_BUILD)/flow.log" >&2; exit 1; }
	test -s $@
	DECODER_ODB=$@ openroad -no_init -no_splash -exit flow/order_cells.tcl

# ------------------------------------------------------------------------------
# Violations and slack
# ------------------------------------------------------------------------------
# Each corner is timed in its own session with only its Liberty loaded.

FLOW_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_REPORT   = DECODER_ODB=$(FLOW_RESULTS)/6_final.odb \
                DECODER_SPEF=$(FLOW_RESULTS)/6_final.spef \
                DECODER_SDC=flow/gain_decoder.sdc \
                openroad -no_init -no_splash -exit

logic-flow: routed flow/violations.tcl flow/slack.tcl flow/order_cells.tcl
	@$(FLOW_REPORT) flow/violations.tcl
	@$(FLOW_REPORT) flow/order_cells.tcl
	@DECODER_CORNER=slow DECODER_LIBERTY=$(FLOW_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib \
		$(FLOW_REPORT) flow/slack.tcl
	@DECODER_CORNER=fast DECODER_LIBERTY=$(FLOW_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib \
		$(FLOW_REPORT) flow/slack.tcl

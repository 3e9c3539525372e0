# ==============================================================================
# logic.mk -- gain decoder testbench and reset test in Icarus
# ==============================================================================

LOGIC_BUILD  ?= build/logic
LOGIC_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IVERILOG     ?= iverilog
VVP          ?= vvp
LOGIC_FLAGS  := -g2012

.PHONY: logic-bench logic-reset

# ------------------------------------------------------------------------------
# Self-checking testbench on the RTL
# ------------------------------------------------------------------------------

logic-bench: $(LOGIC_BUILD)/bench.vvp
	$(VVP) -n $<

$(LOGIC_BUILD)/bench.vvp: rtl/gain_decoder.sv tb/kit_cell_models.sv tb/gain_decoder_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -Wall -Wno-timescale -o $@ $^

# ------------------------------------------------------------------------------
# Reset test on the RTL and on the Yosys netlist
# ------------------------------------------------------------------------------
# The Yosys netlist on the kit's cell models is the stronger test, because an
# RTL if statement takes its else branch on an unknown condition. The RTL run
# still keeps gain unknown through the release, which the kit's flip-flop model
# cannot take (tb/gain_decoder_reset_tb.sv).
#
# Icarus cannot read the kit models' edge-sensitive ifnone paths, so their
# specify blocks are left out. Every delay in them is zero anyway.

logic-reset: $(LOGIC_BUILD)/reset_rtl.vvp $(LOGIC_BUILD)/reset_gates.vvp
	@echo "view rtl"
	$(VVP) -n $(LOGIC_BUILD)/reset_rtl.vvp
	@echo "view gates"
	$(VVP) -n $(LOGIC_BUILD)/reset_gates.vvp

$(LOGIC_BUILD)/reset_rtl.vvp: rtl/gain_decoder.sv tb/kit_cell_models.sv tb/gain_decoder_reset_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -Wall -Wno-timescale -o $@ $^

$(LOGIC_BUILD)/reset_gates.vvp: $(DECODER_BUILD)/gain_decoder.v tb/gain_decoder_reset_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -Wno-timescale -gno-specify -Pgain_decoder_reset_tb.GAIN_KNOWN_NS=10 -o $@ \
		$< $(LOGIC_MODELS)/sg13g2_stdcell.v $(LOGIC_MODELS)/sg13g2_udp.v tb/gain_decoder_reset_tb.sv

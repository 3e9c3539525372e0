# ==============================================================================
# decoder.mk -- gain decoder synthesis to a standard-cell SPICE netlist
# ==============================================================================

DECODER_BUILD   := build/decoder
DECODER_RTL     := rtl/gain_decoder.sv
DECODER_SYNTH   := synth/gain_decoder.tcl
DECODER_CONVERT := scripts/decoder_spice.py
DECODER_CELLDIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_LIBERTY := $(DECODER_CELLDIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_KIT     := $(DECODER_CELLDIR)/spice/sg13g2_stdcell.spice

.PHONY: decoder
decoder: $(DECODER_BUILD)/gain_decoder.spice $(DECODER_BUILD)/cells.txt

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# abc can hang with TERM unset or a long TMPDIR, so both are set here.

$(DECODER_BUILD)/gain_decoder.json $(DECODER_BUILD)/gain_decoder.v &: $(DECODER_RTL) $(DECODER_SYNTH) $(DECODER_LIBERTY)
	mkdir -p $(DECODER_BUILD)
	rm -f $(DECODER_BUILD)/gain_decoder.json $(DECODER_BUILD)/gain_decoder.v
	TMPDIR=/tmp TERM=dumb \
	DECODER_LIBERTY=$(DECODER_LIBERTY) \
	DECODER_RTL=$(DECODER_RTL) \
	DECODER_JSON=$(DECODER_BUILD)/gain_decoder.json \
	DECODER_VERILOG=$(DECODER_BUILD)/gain_decoder.v \
	yosys -q -l $(DECODER_BUILD)/yosys.log -c $(DECODER_SYNTH)

# ------------------------------------------------------------------------------
# SPICE netlist and cell list
# ------------------------------------------------------------------------------

$(DECODER_BUILD)/gain_decoder.spice $(DECODER_BUILD)/cells.txt &: \
		$(DECODER_BUILD)/gain_decoder.json $(DECODER_CONVERT) $(DECODER_KIT) | $(VENV_READY)
	$(PYTHON) $(DECODER_CONVERT) --json $< --kit $(DECODER_KIT) \
		--spice $(DECODER_BUILD)/gain_decoder.spice --cells $(DECODER_BUILD)/cells.txt

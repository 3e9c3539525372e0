# ==============================================================================
# layout.mk -- drawn transconductor array and its picture
# ==============================================================================

LAYOUT_BUILD  := build/layout
LAYOUT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_INPUTS := scripts/draw_gm_array.py pga/slices.py pga/fingers.py cells/gm_cell.spice

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/gm_array.gds $(LAYOUT_BUILD)/gm_array.spice

# ------------------------------------------------------------------------------
# GDS and the netlist it matches
# ------------------------------------------------------------------------------

$(LAYOUT_BUILD)/gm_array.gds: $(LAYOUT_INPUTS)
	mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT) $(LAYOUT_PYTHON) scripts/draw_gm_array.py $@

$(LAYOUT_BUILD)/gm_array.spice: pga/slices.py pga/fingers.py cells/gm_cell.spice
	mkdir -p $(@D)
	$(PYTHON) -m pga.slices $@

# ------------------------------------------------------------------------------
# Picture of the drawn core
# ------------------------------------------------------------------------------

layout-picture: $(LAYOUT_BUILD)/gm_array.gds scripts/render_gm_array.py
	$(LAYOUT_PYTHON) scripts/render_gm_array.py $< doc/gm_array.png

# ==============================================================================
# layout.mk -- drawn transconductor array and its picture
# ==============================================================================

LAYOUT_BUILD  := build/layout
LAYOUT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# KLayout's Python module comes from requirements.txt into build/venv, whose
# python3 leads PATH in every recipe, so the layout needs no Python of the
# machine's own.
LAYOUT_PYTHON ?= python3
LAYOUT_INPUTS := scripts/draw_gm_array.py pga/slices.py pga/fingers.py cells/gm_cell.spice

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/gm_array.gds build/pex/gm_array.spice

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

$(LAYOUT_BUILD)/gm_array.gds: $(LAYOUT_INPUTS) | $(VENV_READY)
	mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT) $(LAYOUT_PYTHON) scripts/draw_gm_array.py $@

# ------------------------------------------------------------------------------
# Extraction with the fingers of each drawn device joined
# ------------------------------------------------------------------------------
# Magic gives every finger its own device. Joined back into the kit's
# multi-finger device, the array simulates eight times faster, with the
# kit model's gate capacitance of a multi-finger device.

build/extracted/gm_array.spice: $(LAYOUT_BUILD)/gm_array.gds cells/gm_array.spice cells/gm_cell.spice signoff/gm_array.toml
	$(SIGNOFF) extract -D pex= signoff/gm_array.toml gm_array

build/pex/gm_array.spice: build/extracted/gm_array.spice pga/merge.py | $(VENV_READY)
	$(PYTHON) -m pga.merge $< $@

# ------------------------------------------------------------------------------
# Picture of the drawn core
# ------------------------------------------------------------------------------

layout-picture: $(LAYOUT_BUILD)/gm_array.gds scripts/render_gm_array.py
	$(LAYOUT_PYTHON) scripts/render_gm_array.py $< doc/gm_array.png

# ==============================================================================
# datasheet.mk -- datasheet curves and table, integrator views
# ==============================================================================

RUN            ?= build/signoff/pga
RUN_COMMIT     ?= $(shell git describe --always --dirty --abbrev=7)
SPARAM_RUN     ?=
VIEWS_BUILD    := build/views
SPARAM_TT      := $(VIEWS_BUILD)/sparam_tt
TOUCHSTONE_DIR := $(VIEWS_BUILD)/touchstone
SPARAM_INPUTS  := $(DECODER_BUILD)/gain_decoder.spice build/pex/gm_array.spice \
                  $(wildcard cells/*.spice) benches/sparam.sp benches/enables.inc \
                  signoff/pga.toml signoff/pga.limits.toml pga/post.py

.PHONY: datasheet plots datasheet-table touchstone datasheet-views model-records

datasheet: plots datasheet-table

# ------------------------------------------------------------------------------
# Curves and table from a sign-off run
# ------------------------------------------------------------------------------
# RUN is only read. RUN_COMMIT must name the commit that the run was made on,
# which is HEAD only when the run is fresh.

plots: | $(VENV_READY)
	$(PYTHON) scripts/plots.py $(RUN) --output doc

datasheet-table: | $(VENV_READY)
	$(PYTHON) scripts/datasheet_table.py $(RUN) --commit $(RUN_COMMIT) --output doc/datasheet_table.rst

# ------------------------------------------------------------------------------
# Touchstone files of every code at tt
# ------------------------------------------------------------------------------
# The sparam bench runs alone into its own folder, so a sign-off run in
# build/signoff is left as it was. SPARAM_RUN=RUN/spec/sparam/tt reads an
# existing run instead.

$(SPARAM_TT)/spec/values.csv: $(SPARAM_INPUTS) | $(VENV_READY)
	$(SIGNOFF) sim signoff/pga.toml sparam --corner tt --samples 0 --out $(SPARAM_TT)

touchstone: $(if $(SPARAM_RUN),,$(SPARAM_TT)/spec/values.csv) | $(VENV_READY)
	rm -rf $(TOUCHSTONE_DIR)
	$(PYTHON) scripts/touchstone.py $(or $(SPARAM_RUN),$(SPARAM_TT)/spec/sparam/tt) $(TOUCHSTONE_DIR)

# ------------------------------------------------------------------------------
# Views for an integrator
# ------------------------------------------------------------------------------
# Touchstone files, the decoder's gate-level netlist (build/decoder/gain_decoder.v),
# its routed netlist and database (build/flow/results/.../6_final.v and .odb)
# and the drawn core (build/layout/gm_array.gds).

datasheet-views: touchstone decoder routed layout

# ------------------------------------------------------------------------------
# Model records too long for sign-off
# ------------------------------------------------------------------------------
# A power sweep and intercept of every code, and a long ACPR record, from the
# characterisation of the model bench's tt run in RUN.

model-records: | $(VENV_READY)
	$(PYTHON) scripts/model_records.py $(RUN)/spec/model/tt --commit $(RUN_COMMIT) \
		--output doc/model_records.rst

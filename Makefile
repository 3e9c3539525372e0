# ==============================================================================
# Makefile -- views, typical run and tests of jewelstep_pga
# ==============================================================================

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv views tt test pytest signoff generated crossings clean

all: views

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The distribution's python3 refuses a system-wide pip install, so the
# project's packages go into a virtual environment under build/. Its bin/ leads
# PATH for every recipe, so the benches' "python3 -m pga..." commands that
# signoff starts use it as well.

VENV        := $(CURDIR)/build/venv
BASE_PYTHON := $(firstword $(filter-out $(VENV)/%,$(shell which -a python3 2>/dev/null)))
VENV_READY  := $(VENV)/ready
PYTHON      := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "venv: no python3 on PATH" >&2; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include mk/decoder.mk
include mk/layout.mk
include mk/crossings.mk
include mk/ramp.mk
include mk/datasheet.mk
include mk/logic.mk
include mk/flow.mk

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: venv decoder generated layout routed

# cells/gm_array.spice is committed; it must equal what its generator writes
generated: | $(VENV_READY)
	mkdir -p build/generated
	$(PYTHON) pga/fingers.py build/generated/gm_array.spice
	diff -u cells/gm_array.spice build/generated/gm_array.spice

# ------------------------------------------------------------------------------
# Whole circuit at typical conditions
# ------------------------------------------------------------------------------

tt: views
	$(SIGNOFF) sim signoff/pga.toml whole --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: views pytest signoff

pytest: | $(VENV_READY)
	$(PYTHON) -m pytest -q tests

signoff: views
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

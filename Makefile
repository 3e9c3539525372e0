# ==============================================================================
# Makefile -- views, typical run and tests of jewelstep_pga
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views tt test pytest signoff generated crossings clean

all: views

include mk/decoder.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk
include mk/logic.mk
include mk/flow.mk

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: decoder generated layout routed

# cells/gm_array.spice is committed; it must equal what its generator writes
generated:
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

pytest:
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

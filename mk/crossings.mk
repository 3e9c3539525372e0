# ==============================================================================
# crossings.mk -- short benches at the corner crossings, outside CI
# ==============================================================================

CROSSINGS_SCRIPT := scripts/crossings.py
CROSSINGS_DOC    := doc/crossings.rst

.PHONY: crossings

# Runs one simulation at a time and writes the document even when a figure
# misses, then fails.
crossings: views
	$(PYTHON) $(CROSSINGS_SCRIPT) --signoff $(SIGNOFF) --output $(CROSSINGS_DOC)

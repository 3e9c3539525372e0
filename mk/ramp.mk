# ==============================================================================
# ramp.mk -- whole-core supply ramp at every corner, outside CI
# ==============================================================================

.PHONY: ramp

# Runs one corner at a time and writes doc/ramp.rst even when a corner misses,
# then fails.
ramp: views
	$(PYTHON) scripts/ramp_record.py --signoff $(SIGNOFF) --output doc/ramp.rst

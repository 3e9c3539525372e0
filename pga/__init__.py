# ==============================================================================
# __init__.py -- measurement package of the programmable-gain driver
# ==============================================================================


class MeasurementError(Exception):
    """A bench's data is missing, garbled or out of range, so no figure is valid."""

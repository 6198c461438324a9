#-------------------------------------------------------------------------------
# __init__.py  NutGbandAmp measurement package
#-------------------------------------------------------------------------------


class MeasurementError(ValueError):
    """An input that cannot give a figure: missing, garbled, truncated or out of range."""

#-------------------------------------------------------------------------------
# __init__.py  NutGbandAmp measurement package
#-------------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    """An input that cannot give a figure: missing, garbled, truncated or out of range."""


def require_finite(name, *values):
    """Refuses NaN and infinity in any argument, so that no figure is made from them."""
    for value in values:
        array = np.asarray(value)
        if array.dtype == object or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: an input holds NaN or infinity")


def run_post(name, main):
    """Runs a post script's main, turning a measurement error into a failed exit."""
    import sys

    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")

#-------------------------------------------------------------------------------
# sweep.py  exact frequency points and bands of a sweep
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite

FREQUENCY_TOLERANCE = 1e-6


def index_at(frequency, f):
    """Index of exactly f in the sweep; a neighbouring point is never taken instead."""
    frequency = np.asarray(frequency, dtype=float)
    require_finite("frequency", frequency, f)
    index = int(np.argmin(abs(frequency - f)))
    if abs(frequency[index] - f) > FREQUENCY_TOLERANCE * f:
        raise MeasurementError(f"the sweep has no point at {f / 1e9:g} GHz")
    return index


def band(frequency, f_low, f_high):
    """Mask of the sweep from f_low to f_high inclusive; both edges must be swept."""
    frequency = np.asarray(frequency, dtype=float)
    low = frequency[index_at(frequency, f_low)]
    high = frequency[index_at(frequency, f_high)]
    return (frequency >= low) & (frequency <= high)


def least_in_band(frequency, values, f_low, f_high):
    """Least value from f_low to f_high and the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != frequency.shape:
        raise MeasurementError(f"{values.shape} values for {frequency.shape} frequencies")
    mask = band(frequency, f_low, f_high)
    require_finite("least_in_band", values[mask])
    index = np.flatnonzero(mask)[int(np.argmin(values[mask]))]
    return float(values[index]), float(frequency[index])

#-------------------------------------------------------------------------------
# kick.py  ring-down of the chain after a short kick
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite

# least response just after the kick that counts as one
MIN_RESPONSE = 1e-6


def detrended_rms(time, values, t_start, t_stop):
    """RMS about a straight-line fit over one window.

    The fit removes the slow bias drift that the kick leaves through the
    coupling caps, so only ringing counts.
    """
    require_finite("detrended_rms", time, values, t_start, t_stop)
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(
            f"window {t_start:.4g} to {t_stop:.4g} s holds too few samples")
    t = time[inside]
    v = values[inside]
    slope, offset = np.polyfit(t - t[0], v, 1)
    residue = v - (offset + slope * (t - t[0]))
    return np.sqrt(np.mean(residue ** 2))


def ring_db(time, output, t_kick, window):
    """Late ringing against the response just after the kick, in dB.

    A stable chain rings down, giving a large negative figure; an oscillation
    that the kick starts or keeps gives 0 dB or more.
    """
    require_finite("ring_db", time, output, t_kick, window)
    t_end = time[-1]
    if not (time[0] <= t_kick and window > 0):
        raise MeasurementError("kick time or window is not usable")
    if t_kick + window > t_end - window:
        raise MeasurementError("the run is too short for two separate windows")
    early = detrended_rms(time, output, t_kick, t_kick + window)
    late = detrended_rms(time, output, t_end - window, t_end)
    if early < MIN_RESPONSE:
        raise MeasurementError("the output shows no response to the kick")
    return 20 * np.log10(max(late, 1e-30) / early)

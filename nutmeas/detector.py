#-------------------------------------------------------------------------------
# detector.py  detector rise, time constant and conversion from a transient
#-------------------------------------------------------------------------------
import numpy as np
from scipy import optimize

from nutmeas import MeasurementError, require_finite
from nutmeas.tone import check_uniform, mean, phasor, whole_cycles

WINDOW_CYCLES = 18
SKIPPED_SHARE = 0.5
MIN_WINDOWS = 6
MIN_SPAN_TAU = 3.0
FIT_RESIDUE = 0.01


def window_average(t_start, t_stop, t_on, final, start, tau):
    """Mean of final - (final - start) exp(-(t - t_on) / tau) over one window."""
    decay = tau * (np.exp(-(t_start - t_on) / tau) - np.exp(-(t_stop - t_on) / tau))
    return final - (final - start) * decay / (t_stop - t_start)


def settling(time, detector, f0, t_on, window_cycles=WINDOW_CYCLES):
    """Quiet level, settled rise and slowest time constant of a detector output.

    The output is averaged over windows of whole cycles, and a single
    exponential is fitted to the window means of the second half of the tone.
    The first half is left out, because the fold's faster pole still moves
    there and pulls a single fit's time constant up by a tenth or more.
    Returns (quiet, rise, tau), in the units of the inputs.
    """
    require_finite("settling", time, detector, f0, t_on, window_cycles)
    check_uniform(time)
    if not time[0] < t_on < time[-1]:
        raise MeasurementError(f"tone start {t_on:.4g} s lies outside the run")
    width = window_cycles / f0
    before = whole_cycles(t_on - time[0], f0)
    if before * f0 < 5:
        raise MeasurementError("the run holds fewer than 5 cycles before the tone")
    quiet = mean(time, detector, t_on - before, t_on)

    starts = np.arange(t_on, time[-1] - width * (1 + 1e-9), width)
    starts = starts[starts >= t_on + SKIPPED_SHARE * (time[-1] - t_on)]
    if starts.size < MIN_WINDOWS:
        raise MeasurementError(f"the tone lasts {starts.size} windows, needs {MIN_WINDOWS}")
    means = np.array([mean(time, detector, start, start + width) for start in starts])
    stops = starts + width

    # fit in units of the span and of the last window's rise, which keeps the
    # tail's strongly coupled start and time constant well scaled
    span = time[-1] - t_on
    scale = means[-1] - quiet
    if scale == 0:
        raise MeasurementError("the detector does not move")

    def model(_, final, start, tau):
        return window_average((starts - t_on) / span, (stops - t_on) / span, 0.0,
                              final, start, tau)

    try:
        (final, start, tau), _ = optimize.curve_fit(
            model, starts, (means - quiet) / scale, p0=(1.0, 0.0, 0.25),
            bounds=([-np.inf, -np.inf, 0.01], [np.inf, np.inf, 10.0]))
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"no exponential fits the detector's settling ({error})") from None
    residue = scale * np.sqrt(np.mean((model(None, final, start, tau) - (means - quiet) / scale) ** 2))
    final = quiet + scale * final
    tau = tau * span
    rise = final - quiet
    if rise == 0:
        raise MeasurementError("the detector does not move")
    if residue > FIT_RESIDUE * abs(rise):
        raise MeasurementError(
            f"the settling is not one exponential: residue {residue:.3g} against rise {rise:.3g}")
    if time[-1] - t_on < MIN_SPAN_TAU * tau:
        raise MeasurementError(
            f"the tone lasts {(time[-1] - t_on) / tau:.2g} time constants, needs {MIN_SPAN_TAU:g}")
    return quiet, rise, tau


def tone_amplitude(time, values, f0, t_on):
    """Amplitude at f0 over the whole cycles from the tone's start to the end."""
    require_finite("tone_amplitude", time, values, f0, t_on)
    span = whole_cycles(time[-1] - t_on, f0)
    if span * f0 < 5:
        raise MeasurementError("the tone lasts fewer than 5 cycles")
    return abs(phasor(time, values, f0, time[-1] - span, time[-1]))


#-------------------------------------------------------------------------------
# tone.py  tone gain and detector rise from a transient
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite

GAIN_CYCLES = 20
SLICE_FRACTION = 0.15
AGREEMENT = 0.05
MIN_CYCLES = 5
STEP_TOLERANCE = 0.01
PURE_TONE = 0.99


def check_uniform(time):
    require_finite("time", time)
    step = np.diff(time)
    if step.size < 2 or np.any(step <= 0):
        raise MeasurementError("time does not rise")
    if np.ptp(step) > STEP_TOLERANCE * step.mean():
        raise MeasurementError("time steps are not uniform (linearize before wrdata)")
    return step.mean()


#-------------------------------------------------------------------------------
# Window integrals
#-------------------------------------------------------------------------------

def integral(time, values, t_start, t_stop):
    """Trapezoidal integral from t_start to t_stop, ends interpolated.

    The ends fall between samples whenever a cycle is not a whole number of
    steps, so they are interpolated rather than rounded to the nearest sample.
    """
    require_finite("integral", time, values, t_start, t_stop)
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise MeasurementError(
            f"window {t_start:.4g} to {t_stop:.4g} s lies outside the run "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > t_start) & (time < t_stop)
    ends = np.interp([t_start, t_stop], time, values)
    t = np.concatenate([[t_start], time[inside], [t_stop]])
    v = np.concatenate([ends[:1], values[inside], ends[1:]])
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2


def mean(time, values, t_start, t_stop):
    return integral(time, values, t_start, t_stop) / (t_stop - t_start)


def phasor(time, values, f0, t_start, t_stop):
    """Single-bin DFT, the complex amplitude at f0 over the window."""
    kernel = values * np.exp(-2j * np.pi * f0 * time)
    return 2 * integral(time, kernel, t_start, t_stop) / (t_stop - t_start)


def whole_cycles(duration, f0):
    # a duration of exactly N cycles must not round down to N - 1
    return np.floor(duration * f0 * (1 + 1e-9)) / f0


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def gain_db(time, source, output, f0, t_on, cycles=GAIN_CYCLES):
    """20 log10 (2 |Vout| / |Vsrc|) over the last whole cycles of the tone."""
    require_finite("gain_db", time, source, output, f0, t_on)
    t_stop = time[-1]
    t_start = t_stop - cycles / f0
    if t_start < t_on:
        raise MeasurementError(f"the tone lasts less than {cycles} cycles")
    source_amplitude = abs(phasor(time, source, f0, t_start, t_stop))
    output_amplitude = abs(phasor(time, output, f0, t_start, t_stop))

    # a source swinging at another frequency would still give a small, wrong bin
    source_mean = mean(time, source, t_start, t_stop)
    source_power = mean(time, source ** 2, t_start, t_stop) - source_mean ** 2
    if not source_amplitude ** 2 / 2 > PURE_TONE * source_power:
        raise MeasurementError(f"the source holds no clean tone at {f0 / 1e9:g} GHz")
    return 20 * np.log10(2 * output_amplitude / source_amplitude)


def detector_rise(time, detector, f0, t_on):
    """Rise of the detector's mean over its no-tone mean, from two late windows.

    Returns the rise in the last window and the rise in the window before it.
    The two must agree within AGREEMENT of the rise, else the detector has not
    settled and no figure is given.
    """
    require_finite("detector_rise", time, detector, f0, t_on)
    width = whole_cycles(SLICE_FRACTION * (time[-1] - t_on), f0)
    if width * f0 < MIN_CYCLES:
        raise MeasurementError(f"the tone window holds fewer than {MIN_CYCLES} cycles")
    before = whole_cycles(min(width, (t_on - time[0]) / 2), f0)
    if before * f0 < MIN_CYCLES:
        raise MeasurementError(f"the window before the tone holds fewer than {MIN_CYCLES} cycles")

    quiet = mean(time, detector, t_on - before, t_on)
    last = mean(time, detector, time[-1] - width, time[-1]) - quiet
    previous = mean(time, detector, time[-1] - 2 * width, time[-1] - width) - quiet
    if abs(last - previous) > AGREEMENT * abs(last):
        raise MeasurementError(
            f"detector not settled: rise {1e3 * previous:.4g} mV then {1e3 * last:.4g} mV")
    return last, previous

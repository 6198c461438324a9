#-------------------------------------------------------------------------------
# test_model_detector.py  detector settling and conversion
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.detector import settling, tone_amplitude

F0 = 180e9
T_ON = 0.1e-9
STEP = 0.2e-12


def run(tau=0.45e-9, rise=5e-3, quiet=0.27, end=2.5e-9, fast=0.0):
    """DET settling after a tone at T_ON, with ripple at 2 F0 and an optional fast pole."""
    time = np.arange(0, end + STEP / 2, STEP)
    after = np.clip(time - T_ON, 0, None)
    settle = 1 - np.exp(-after / tau)
    if fast:
        settle = settle - fast * np.exp(-after / (tau / 4)) * (after > 0)
    detector = quiet + rise * settle + 0.2e-3 * np.sin(4 * np.pi * F0 * time) * (time > T_ON)
    tone = 10e-3 * np.sin(2 * np.pi * F0 * after) * (time > T_ON)
    return time, detector, tone


def test_known_settling():
    time, detector, _ = run()
    quiet, rise, tau = settling(time, detector, F0, T_ON)
    assert quiet == pytest.approx(0.27, abs=1e-9)
    assert rise == pytest.approx(5e-3, rel=1e-3)
    assert tau == pytest.approx(0.45e-9, rel=1e-2)


def test_falling_output_gives_negative_rise():
    time, detector, _ = run(rise=-2e-3)
    _, rise, _ = settling(time, detector, F0, T_ON)
    assert rise == pytest.approx(-2e-3, rel=1e-3)


def test_fast_pole_left_out():
    """A faster pole of a quarter of the time constant dies before the fitted half."""
    time, detector, _ = run(fast=0.3)
    _, rise, tau = settling(time, detector, F0, T_ON)
    assert rise == pytest.approx(5e-3, rel=2e-3)
    assert tau == pytest.approx(0.45e-9, rel=2e-2)


def test_tone_amplitude():
    time, _, tone = run()
    assert tone_amplitude(time, tone, F0, T_ON) == pytest.approx(10e-3, rel=1e-4)


#-------------------------------------------------------------------------------
# Refused inputs
#-------------------------------------------------------------------------------

def test_run_too_short_for_the_time_constant():
    time, detector, _ = run(tau=1.0e-9, end=2.0e-9)
    with pytest.raises(MeasurementError, match="time constants"):
        settling(time, detector, F0, T_ON)


def test_flat_output():
    time, detector, _ = run(rise=0.0)
    with pytest.raises(MeasurementError):
        settling(time, detector, F0, T_ON)


def test_tone_start_outside_the_run():
    time, detector, _ = run()
    with pytest.raises(MeasurementError):
        settling(time, detector, F0, 3e-9)


def test_uneven_time_steps():
    time, detector, _ = run()
    time = time.copy()
    time[100] += STEP / 2
    with pytest.raises(MeasurementError, match="uniform"):
        settling(time, detector, F0, T_ON)


def test_nan_sample():
    time, detector, _ = run()
    detector = detector.copy()
    detector[500] = np.nan
    with pytest.raises(MeasurementError):
        settling(time, detector, F0, T_ON)


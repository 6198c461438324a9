#-------------------------------------------------------------------------------
# test_kick.py  ring-down measurement and its post script
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.kick import ring_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

STEP = 0.1e-12
T_KICK = 20e-12
WINDOW = 100e-12
T_STOP = 620e-12
F_RING = 40e9


def ringing(tau, drift=0.0):
    """Output after a kick at T_KICK: a ring at 40 GHz with time constant tau."""
    time = np.arange(0, T_STOP + STEP / 2, STEP)
    after = np.clip(time - T_KICK, 0, None)
    ring = 1e-3 * np.exp(-after / tau) * np.sin(2 * np.pi * F_RING * after)
    return time, 0.3 + drift * time + ring


def expected_db(tau):
    # both windows hold whole ring cycles, so their RMS ratio is the
    # envelope's mean-square ratio
    t_late = T_STOP - WINDOW - T_KICK
    def mean_square(t0):
        return tau / 2 * (np.exp(-2 * t0 / tau) - np.exp(-2 * (t0 + WINDOW) / tau)) / WINDOW
    return 10 * np.log10(mean_square(t_late) / mean_square(0.0))


#-------------------------------------------------------------------------------
# known answers
#-------------------------------------------------------------------------------

def test_decay_gives_known_ratio():
    time, output = ringing(tau=50e-12)
    assert ring_db(time, output, T_KICK, WINDOW) == pytest.approx(expected_db(50e-12), abs=0.2)


def test_slower_decay_is_closer_to_zero():
    time, fast = ringing(tau=40e-12)
    _, slow = ringing(tau=80e-12)
    assert ring_db(time, slow, T_KICK, WINDOW) > ring_db(time, fast, T_KICK, WINDOW) + 20


def test_growth_is_positive():
    time, output = ringing(tau=-200e-12)
    assert ring_db(time, output, T_KICK, WINDOW) > 10


def test_steady_oscillation_is_near_zero():
    time, output = ringing(tau=1.0)
    assert ring_db(time, output, T_KICK, WINDOW) == pytest.approx(0.0, abs=0.1)


def test_bias_drift_does_not_count():
    time, output = ringing(tau=30e-12, drift=2e7)
    assert ring_db(time, output, T_KICK, WINDOW) < -60


#-------------------------------------------------------------------------------
# inputs that must fail
#-------------------------------------------------------------------------------

def test_no_response_fails():
    time = np.arange(0, T_STOP, STEP)
    with pytest.raises(MeasurementError):
        ring_db(time, np.full_like(time, 0.3), T_KICK, WINDOW)


def test_short_run_fails():
    time, output = ringing(tau=50e-12)
    with pytest.raises(MeasurementError):
        ring_db(time, output, T_KICK, 400e-12)


def write_kick(folder, time, output):
    with open(os.path.join(folder, "kick.dat"), "w") as handle:
        handle.write(" time v(src) v(rfout)\n")
        for t, v in zip(time, output):
            handle.write(f" {t:.8e} {0:.8e} {v:.8e}\n")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "post_kick.py"), *arguments],
        capture_output=True, text=True, env=environment)


def test_post_prints_figure(tmp_path):
    time, output = ringing(tau=50e-12)
    write_kick(tmp_path, time, output)
    result = run_post(tmp_path, "--t-kick", str(T_KICK), "--window", str(WINDOW))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "ring_db"
    assert float(value) == pytest.approx(expected_db(50e-12), abs=0.2)


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path, "--t-kick", str(T_KICK), "--window", str(WINDOW))
    assert result.returncode != 0 and result.stdout == ""


def test_post_garbled_file_fails(tmp_path):
    (tmp_path / "kick.dat").write_text(" time v(src) v(rfout)\n 0.0 0.0 zz\n 1e-13 0 0\n 2e-13 0 0\n")
    result = run_post(tmp_path, "--t-kick", str(T_KICK), "--window", str(WINDOW))
    assert result.returncode != 0 and result.stdout == ""


def test_post_without_output_vector_fails(tmp_path):
    time, output = ringing(tau=50e-12)
    with open(tmp_path / "kick.dat", "w") as handle:
        handle.write(" time v(src)\n")
        for t in time:
            handle.write(f" {t:.8e} {0:.8e}\n")
    result = run_post(tmp_path, "--t-kick", str(T_KICK), "--window", str(WINDOW))
    assert result.returncode != 0 and result.stdout == ""


def test_nan_output_fails():
    time, output = ringing(tau=50e-12)
    output = output.copy()
    output[len(output) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        ring_db(time, output, T_KICK, WINDOW)

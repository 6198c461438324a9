#-------------------------------------------------------------------------------
# test_tone.py  tone gain, detector rise and the tone post script
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.tone import detector_rise, gain_db, phasor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F0 = 180e9
T_ON = 0.3e-9
T_STOP = 1.2e-9

# 0.15 ps gives 37.04 samples a cycle, so no window is a whole number of steps
STEP = 0.15e-12

# -35 dBm available from 50 ohm
SOURCE_AMPLITUDE = np.sqrt(8 * 50 * 10 ** (-35 / 10) * 1e-3)
GAIN_DB = 15.0
QUIET = 0.45
RISE = 0.015


def tone_table(gain_db=GAIN_DB, rise=RISE, settling=20e-12, t_on=T_ON, step=STEP):
    time = np.arange(0, T_STOP + step / 2, step)
    on = time >= t_on
    phase = 2 * np.pi * F0 * (time - t_on)
    source = np.where(on, SOURCE_AMPLITUDE * np.sin(phase), 0.0)
    output_amplitude = SOURCE_AMPLITUDE * 10 ** (gain_db / 20) / 2
    output = 0.2 + np.where(on, output_amplitude * np.sin(phase - 1.1), 0.0)
    growth = np.where(on, 1 - np.exp(-np.clip(time - t_on, 0, None) / settling), 0.0)
    ripple = np.where(on, 2e-3 * np.sin(2 * phase + 0.4) + 1e-3 * np.sin(phase), 0.0)
    detector = QUIET + rise * growth + ripple
    return time, source, output, detector


def write_tone(folder, table):
    np.savetxt(folder / "tone.dat", np.column_stack(table), fmt="% .8e", comments="",
               header=" time            v(src)          v(rfout)        v(det)")


def run_post(folder, arguments=("--f0", "180e9", "--t-on", str(T_ON))):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/post_tone.py", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


#-------------------------------------------------------------------------------
# Single-bin DFT
#-------------------------------------------------------------------------------

def test_window_of_whole_cycles_between_samples():
    time = np.arange(0, 200e-12, STEP)
    values = 1.5 + 0.01 * np.cos(2 * np.pi * F0 * time + 0.7)
    t_start = 13.37e-12
    amplitude = abs(phasor(time, values, F0, t_start, t_start + 20 / F0))
    assert 20 * np.log10(amplitude / 0.01) == pytest.approx(0, abs=0.01)

    # the same DC offset leaks into the bin when the window is half a cycle long
    leaky = abs(phasor(time, values, F0, t_start, t_start + 20.5 / F0))
    assert abs(20 * np.log10(leaky / 0.01)) > 0.1


#-------------------------------------------------------------------------------
# Known tones
#-------------------------------------------------------------------------------

def test_gain_and_rise(tmp_path):
    write_tone(tmp_path, tone_table())
    figures = printed(run_post(tmp_path))
    assert figures["gain_180_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["det_rise_mv"] == pytest.approx(1e3 * RISE, rel=1e-3)


def test_gain_factor_of_two_is_seen(tmp_path):
    write_tone(tmp_path, tone_table(gain_db=GAIN_DB + 20 * np.log10(2)))
    assert printed(run_post(tmp_path))["gain_180_db"] == pytest.approx(GAIN_DB + 6.0206, abs=0.01)


def test_falling_detector_gives_negative_rise(tmp_path):
    write_tone(tmp_path, tone_table(rise=-RISE))
    assert printed(run_post(tmp_path))["det_rise_mv"] == pytest.approx(-1e3 * RISE, rel=1e-3)


def test_windows_that_disagree_fail(tmp_path):
    write_tone(tmp_path, tone_table(settling=0.5e-9))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not settled" in result.stderr


def test_rise_windows_are_late_and_equal():
    time, _, _, detector = tone_table(settling=0.2e-9)
    last, previous = detector_rise(time, detector, F0, T_ON)
    expected_last = RISE * (1 - np.exp(-0.8e-9 / 0.2e-9))
    assert last == pytest.approx(expected_last, rel=0.02)
    assert previous < last


def test_short_quiet_window_fails():
    time, _, _, detector = tone_table(t_on=3 / F0)
    with pytest.raises(MeasurementError, match="before the tone"):
        detector_rise(time, detector, F0, 3 / F0)


#-------------------------------------------------------------------------------
# Post script failures
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("damage, reason", [
    ("missing", "missing"), ("garbled", "not a number"), ("truncated", "cut short"),
    ("uneven_steps", "not uniform"), ("no_detector", "no vector v(det)"),
    ("no_arguments", "--f0"), ("tone_after_run", "outside the run"),
    ("short_quiet", "before the tone"), ("nan", "NaN"), ("wrong_frequency", "no clean tone"),
    ("silent_source", "no clean tone")])
def test_post_fails_on_bad_input(tmp_path, damage, reason):
    table = tone_table()
    arguments = ("--f0", "180e9", "--t-on", str(T_ON))
    path = tmp_path / "tone.dat"
    write_tone(tmp_path, table)
    lines = path.read_text().splitlines(keepends=True)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("".join(lines[:100] + [" 1.5e-11 0.0 0.2 v\n"] + lines[101:]))
    elif damage == "truncated":
        path.write_text("".join(lines[:-1] + [lines[-1][:25]]))
    elif damage == "uneven_steps":
        path.write_text("".join(lines[:50] + lines[51:]))
    elif damage == "no_detector":
        path.write_text(" time v(src) v(rfout) v(out)\n" + "".join(lines[1:]))
    elif damage == "no_arguments":
        arguments = ()
    elif damage == "tone_after_run":
        arguments = ("--f0", "180e9", "--t-on", "2e-9")
    elif damage == "short_quiet":
        arguments = ("--f0", "180e9", "--t-on", str(3 / F0))
    elif damage == "wrong_frequency":
        arguments = ("--f0", "170e9", "--t-on", str(T_ON))
    elif damage == "silent_source":
        write_tone(tmp_path, (table[0], 0 * table[1], table[2], table[3]))
    elif damage == "nan":
        path.write_text("".join(lines[:200] + [lines[200].replace(lines[200].split()[3], "nan")]
                                + lines[201:]))

    result = run_post(tmp_path, arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


@pytest.mark.parametrize("vector", ["time", "source", "output"])
def test_nan_in_gain_inputs_fails(vector):
    time = np.arange(0, 2e-9, 1 / (F0 * 40))
    inputs = {"time": time, "source": np.sin(2 * np.pi * F0 * time),
              "output": 3 * np.sin(2 * np.pi * F0 * time)}
    inputs[vector] = inputs[vector].copy()
    inputs[vector][-5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        gain_db(inputs["time"], inputs["source"], inputs["output"], F0, 0.0)


def test_nan_in_detector_fails():
    time = np.arange(0, 2e-9, 1 / (F0 * 40))
    detector = np.where(time > T_ON, 0.41, 0.4)
    detector[-3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        detector_rise(time, detector, F0, T_ON)

#-------------------------------------------------------------------------------
# test_pd.py  power-down current, wake-up times and their post script
#-------------------------------------------------------------------------------
import importlib.util
import os
import shutil

import numpy as np
import pytest

from nutmeas import MeasurementError
from tests import postrun
from benches.post_pd import falling_edge, final_value, idle_mean, wake_time, window_mean, worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "pd")
ARGUMENTS = ["--idle", "0.5e-6", "--final", "1e-6"]


def load_cases():
    spec = importlib.util.spec_from_file_location("make_pd_cases", os.path.join(CASES, "make_pd_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = load_cases()


#-------------------------------------------------------------------------------
# known answers
#-------------------------------------------------------------------------------

def test_window_mean_weights_by_time():
    # dense samples on the low part must not pull the mean down
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0])
    values = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0])
    assert window_mean(time, values, 0.0, 1.0) == pytest.approx(0.25, rel=1e-12)
    assert window_mean(time, values, 0.5, 1.0) == pytest.approx(0.5, rel=1e-12)


def test_falling_edge_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.2, 1.2, 0.0, 0.0])
    assert falling_edge(time, values, 0.6) == pytest.approx(1.5)
    assert falling_edge(time, values, 0.3) == pytest.approx(1.75)


def test_wake_time_of_a_ramp():
    time = np.array([0.0, 1e-6, 1.1e-6, 1.5e-6, 3e-6])
    current = np.array([0.0, 0.0, 0.0, 4e-3, 4e-3])
    # 98 % is reached 0.98 of the way up a ramp that starts 100 ns after the fall
    assert wake_time(time, current, 1e-6, 4e-3) == pytest.approx(100e-9 + 0.98 * 400e-9, rel=1e-9)


def test_wake_time_counts_a_late_dip():
    time = np.array([0.0, 1e-6, 1.2e-6, 1.5e-6, 1.6e-6, 1.8e-6, 3e-6])
    current = np.array([0.0, 0.0, 1.0, 1.0, 0.9, 1.0, 1.0])
    # back within 2 % 0.8 of the way from the dip's bottom at 1.6 us to 1.8 us
    assert wake_time(time, current, 1e-6, 1.0) == pytest.approx(0.76e-6, rel=1e-9)


def test_wake_time_counts_an_overshoot():
    time = np.array([0.0, 1e-6, 1.2e-6, 1.4e-6, 3e-6])
    current = np.array([0.0, 0.0, 1.1, 1.0, 1.0])
    assert wake_time(time, current, 1e-6, 1.0) == pytest.approx(0.2e-6 + 0.8 * 0.2e-6, rel=1e-9)


def test_worst_in_both_orders():
    assert worst([300e-9, 700e-9]) == 700e-9
    assert worst([700e-9, 300e-9]) == 700e-9


def test_idle_mean_of_a_flat_current():
    time = np.linspace(0, 1e-6, 11)
    assert idle_mean(time, np.full(11, 33e-6), 0, 1e-6) == pytest.approx(33e-6)


#-------------------------------------------------------------------------------
# inputs that must fail
#-------------------------------------------------------------------------------

def test_no_fall_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasurementError):
        falling_edge(time, np.full(5, 1.2), 0.6)


def test_stage_already_on_fails():
    time = np.linspace(0, 3e-6, 31)
    with pytest.raises(MeasurementError, match="already"):
        wake_time(time, np.full(31, 4e-3), 1e-6, 4e-3)


def test_stage_still_rising_at_the_end_fails():
    time = np.linspace(0, 3e-6, 31)
    current = np.clip((time - 1e-6) * 2e3, 0, None)
    with pytest.raises(MeasurementError):
        wake_time(time, current, 1e-6, current[-1] / 1.1)


def test_negative_final_fails():
    time = np.linspace(0, 3e-6, 31)
    with pytest.raises(MeasurementError):
        wake_time(time, -np.ones(31), 1e-6, -1.0)


def test_unsettled_final_fails():
    time = np.linspace(0, 3e-6, 31)
    current = 4e-3 * (1 + 0.03 * time / 3e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        final_value(time, current, 2e-6)


def test_drifting_idle_current_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="drifting"):
        idle_mean(time, np.linspace(30e-6, 33e-6, 11), 0, 1e-6)


def test_nan_fails():
    time = np.linspace(0, 3e-6, 31)
    current = np.full(31, 4e-3)
    current[0] = 0
    current[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        wake_time(time, current, 1e-6, 4e-3)


def test_empty_worst_fails():
    with pytest.raises(MeasurementError):
        worst([])


#-------------------------------------------------------------------------------
# post script on the committed cases
#-------------------------------------------------------------------------------

def run_post(folder):
    return postrun.run_post("post_pd.py", ARGUMENTS, folder)


def use_case(folder, name):
    shutil.copy(os.path.join(CASES, name), folder / "pd.dat")


def test_post_prints_known_figures(tmp_path):
    use_case(tmp_path, "pd_wake.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = postrun.figures(result.stdout)
    assert values["pd_ua"] == pytest.approx(1e6 * CASE.OWN_IDLE, rel=1e-6)
    assert values["pd_vcc_ua"] == pytest.approx(1e6 * (CASE.OWN_IDLE + CASE.IREF), rel=1e-6)
    assert values["pd_replica_v_min"] == pytest.approx(0.60)
    for k in range(6):
        assert values[f"pd_stage_ua_{k + 1}"] == pytest.approx(1e6 * CASE.IDLE, rel=1e-4)
        assert values[f"ic_ma_{k + 1}"] == pytest.approx(1e3 * CASE.FINAL[k], rel=1e-6)
        assert values[f"wake_ns_{k + 1}"] == pytest.approx(1e9 * CASE.expected_wake(k), abs=0.01)
    # the slowest stage is stage 2, not the last one read
    assert values["wake_ns"] == pytest.approx(1e9 * CASE.expected_wake(1), abs=0.01)


def test_post_unsettled_stage_fails(tmp_path):
    use_case(tmp_path, "pd_unsettled.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "not settled" in result.stderr


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_post_garbled_file_fails(tmp_path):
    text = open(os.path.join(CASES, "pd_wake.dat")).read().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    (tmp_path / "pd.dat").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_post_missing_vector_fails(tmp_path):
    lines = open(os.path.join(CASES, "pd_wake.dat")).read().splitlines()
    index = lines[0].split().index("v(xdut.vcc4)")
    trimmed = [" " + " ".join(field for j, field in enumerate(line.split()) if j != index)
               for line in lines]
    (tmp_path / "pd.dat").write_text("\n".join(trimmed) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "v(xdut.vcc4)" in result.stderr


def test_post_swapped_supply_sign_fails(tmp_path):
    lines = open(os.path.join(CASES, "pd_wake.dat")).read().splitlines()
    index = lines[0].split().index("i(vcc)")
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[index] = f"{-float(fields[index]): .10e}".strip()
        flipped.append(" " + " ".join(fields))
    (tmp_path / "pd.dat").write_text("\n".join(flipped) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

#-------------------------------------------------------------------------------
# test_loop.py  bias loop settling figures and their post script
#-------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from nutmeas import MeasurementError
from tests import postrun
from benches.post_loop import rising_edge, settled_ratio, step_response

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ARGUMENTS = ["--span", "0.9e-6", "--settled", "0.2e-6"]

SUPPLY = 1.2
GAUGE_DROP = 0.064


#-------------------------------------------------------------------------------
# made-up step responses
#-------------------------------------------------------------------------------

def overshoot_step(t_on, peak, final, rise=50e-9, back=100e-9, stop=1e-6):
    """Ratio that rises linearly to peak, returns linearly to final and stays."""
    time = np.unique(np.round(np.concatenate((np.linspace(0, t_on + stop, 2001),
                                              [t_on, t_on + rise, t_on + rise + back])), 15))
    ratio = np.interp(time, [0, t_on, t_on + rise, t_on + rise + back, t_on + stop],
                      [0, 0, peak, final, final])
    return time, ratio


def expected_settle(peak, final, rise=50e-9, back=100e-9, band=0.02):
    excess = peak / final - 1
    return rise + back * (excess - band) / excess


#-------------------------------------------------------------------------------
# known answers
#-------------------------------------------------------------------------------

def test_rising_edge_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    assert rising_edge(time, values, 0.6) == pytest.approx(1.5)
    assert rising_edge(time, values, 0.9) == pytest.approx(1.75)


def test_rising_edge_ignores_a_fall():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([1.2, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        rising_edge(time, values, 0.6)


def test_step_response_of_an_overshoot():
    time, ratio = overshoot_step(1e-6, 1.6, 1.02)
    final, settle, peak = step_response(time, ratio, 1e-6, 2e-6, 0.2e-6)
    assert final == pytest.approx(1.02, rel=1e-9)
    assert settle == pytest.approx(expected_settle(1.6, 1.02), rel=1e-6)
    assert peak == pytest.approx(1.6 / 1.02, rel=1e-9)


def test_step_response_of_an_undershoot():
    # a stage that comes in low and rises counts until it enters the band
    time, ratio = overshoot_step(1e-6, 0.5, 1.0, back=200e-9)
    final, settle, peak = step_response(time, ratio, 1e-6, 2e-6, 0.2e-6)
    assert final == pytest.approx(1.0)
    assert settle == pytest.approx(50e-9 + 200e-9 * 0.48 / 0.5, rel=1e-6)
    assert peak == pytest.approx(1.0)


def test_ringing_loop_fails():
    time = np.linspace(0, 2e-6, 4001)
    ratio = np.where(time > 1e-6, 1.0 + 0.05 * np.sin(2 * np.pi * 20e6 * time), 0.0)
    with pytest.raises(MeasurementError, match="not settled"):
        step_response(time, ratio, 1e-6, 2e-6, 0.2e-6)


def test_settled_ratio_refuses_zero():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        settled_ratio(time, np.zeros(11), 0.5e-6, 1e-6)


def test_nan_fails():
    time, ratio = overshoot_step(1e-6, 1.6, 1.0)
    ratio[500] = np.nan
    with pytest.raises(MeasurementError):
        step_response(time, ratio, 1e-6, 2e-6, 0.2e-6)


#-------------------------------------------------------------------------------
# post script
#-------------------------------------------------------------------------------

def write_run(folder, stage1=(1.6, 1.02), stage4=(1.3, 0.98)):
    """A loop.dat with stage 1 enabled at 1 us and stage 4 at 2 us."""
    time = np.linspace(0, 3e-6, 6001)
    for t in (1e-6, 1.05e-6, 1.15e-6, 2e-6, 2.05e-6, 2.15e-6):
        time = np.append(time, t)
    time = np.unique(np.round(time, 15))
    ratio1 = np.interp(time, *overshoot_step(1e-6, *stage1, stop=2e-6))
    ratio4 = np.interp(time, *overshoot_step(2e-6, *stage4, stop=1e-6))
    en1 = np.interp(time, [0, 1e-6, 1.0002e-6, 3e-6], [0, 0, SUPPLY, SUPPLY])
    en4 = np.interp(time, [0, 2e-6, 2.0002e-6, 3e-6], [0, 0, SUPPLY, SUPPLY])
    vcc = np.full(time.size, SUPPLY)
    gauge = np.full(time.size, SUPPLY - GAUGE_DROP)
    names = ["time", "v(en1)", "v(en4)", "v(vcc)", "v(gsup)", "v(gauge)",
             "v(xdut.vcc1)", "v(xdut.vcc4)", "v(xdut.vcc6)"]
    data = [time, en1, en4, vcc, vcc, gauge, SUPPLY - GAUGE_DROP * ratio1,
            SUPPLY - GAUGE_DROP * ratio4, SUPPLY - GAUGE_DROP * np.ones(time.size)]
    lines = [" " + " ".join(f"{name:>20}" for name in names)]
    for row in np.array(data).T:
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    (folder / "loop.dat").write_text("\n".join(lines) + "\n")


def run_post(folder):
    return postrun.run_post("post_loop.py", ARGUMENTS, folder)


def test_post_prints_known_figures(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = postrun.figures(result.stdout)
    assert values["loop_ratio_1"] == pytest.approx(1.02, rel=1e-6)
    assert values["loop_ratio_4"] == pytest.approx(0.98, rel=1e-6)
    assert values["loop_settle_ns_1"] == pytest.approx(1e9 * expected_settle(1.6, 1.02), abs=0.5)
    assert values["loop_settle_ns_4"] == pytest.approx(1e9 * expected_settle(1.3, 0.98), abs=0.5)
    assert values["loop_settle_ns"] == pytest.approx(values["loop_settle_ns_1"])


def test_post_worst_in_the_other_order(tmp_path):
    write_run(tmp_path, stage1=(1.3, 0.98), stage4=(1.6, 1.02))
    values = postrun.figures(run_post(tmp_path).stdout)
    assert values["loop_settle_ns"] == pytest.approx(values["loop_settle_ns_4"])
    assert values["loop_settle_ns_4"] > values["loop_settle_ns_1"]


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_post_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e-", "x-", 1)
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

#-------------------------------------------------------------------------------
# test_sparam.py  sparam bench figures and their post script
#-------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from nutmeas import MeasurementError
from nutmeas.sparam import figures, load_network

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LINE_DELAY = 1.3e-12
HEADER = (" frequency       v(rfin)         v(rfin)         v(rfout)        v(rfout)"
          "        v(port1)        v(port1)        v(port2)        v(port2)")


def case(stem):
    return load_network(os.path.join(CASES, f"{stem}_sp1.dat"),
                        os.path.join(CASES, f"{stem}_sp2.dat"))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/post_sparam.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def printed(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def copy_case(stem, folder):
    for run in ("sp1", "sp2"):
        shutil.copy(os.path.join(CASES, f"{stem}_{run}.dat"), folder / f"{run}.dat")


def rewrite(path, edit):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))


#-------------------------------------------------------------------------------
# Known two-ports
#-------------------------------------------------------------------------------

def test_attenuator_s21_equals_its_loss():
    result = figures(case("attenuator"))
    assert result["s21_180_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["s11_max_150_205_db"] == pytest.approx(-40.0, abs=1e-6)
    assert result["mu_min_1_300"] == pytest.approx(0.9999 / (0.01 * 1.2499 + 0.25))


def mu_common_phase(s11_db, s12_db, s21_db, s22_db):
    """mu of a two-port whose four terms share one phase, worked by hand.

    With s_ij = m_ij p and |p| = 1, S22 - conj(S11) Delta = p (m22 - m11 (m11 m22 - m12 m21)).
    """
    a, b, c, d = (10 ** (np.asarray(x, dtype=float) / 20) for x in (s11_db, s12_db, s21_db, s22_db))
    return (1 - a ** 2) / (abs(d - a * (a * d - b * c)) + b * c)


def test_worst_points_on_low_edge():
    result = figures(case("amplifier_low"))
    assert result["s21_180_db"] == pytest.approx(10.0, abs=1e-6)
    assert result["droop_150_205_db"] == pytest.approx(5.0, abs=1e-6)
    assert result["droop_140_220_db"] == pytest.approx(9.0, abs=1e-6)
    assert result["s11_max_150_205_db"] == pytest.approx(-6.0, abs=1e-6)


def test_worst_points_on_high_edge():
    result = figures(case("amplifier_high"))
    assert result["s21_180_db"] == pytest.approx(10.0, abs=1e-6)
    assert result["droop_150_205_db"] == pytest.approx(5.5, abs=1e-6)
    assert result["droop_140_220_db"] == pytest.approx(8.5, abs=1e-6)
    assert result["s11_max_150_205_db"] == pytest.approx(-5.0, abs=1e-6)


def test_lossless_line_mu_and_phase():
    mismatched = figures(case("line70"))
    assert mismatched["mu_min_1_300"] == pytest.approx(1.0, abs=1e-6)

    matched = case("line50")
    index = int(np.argmin(abs(matched.f - 180e9)))
    s21 = matched.s[index, 1, 0]
    expected = -2 * np.pi * 180e9 * LINE_DELAY
    assert abs(s21) == pytest.approx(1.0, abs=1e-6)
    assert np.angle(s21) == pytest.approx(expected, abs=1e-6)


def test_mu_below_one():
    assert figures(case("unstable"))["mu_min_1_300"] == pytest.approx(0.75 / 1.575)


@pytest.mark.parametrize("stem, expected", [("unilateral_low", 1 / 0.8),
                                            ("unilateral_high", 1 / 0.85)])
def test_mu_minimum_on_either_edge(stem, expected):
    assert figures(case(stem))["mu_min_1_300"] == pytest.approx(expected, rel=1e-6)


def test_ngspice_port_voltages_match_skrf(tmp_path):
    """Both runs of a series-shunt-series RC two-port in ngspice, against skrf's own cascade."""
    deck = tmp_path / "rc.sp"
    deck.write_text("""rc two-port
V1 port1 0 dc 0 ac 1
R1 port1 rfin 50
V2 port2 0 dc 0 ac 0
R2 port2 rfout 50
RS rfin mid 10
CS mid 0 5f
RL mid rfout 20
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 300 1e9 300e9
wrdata sp1.dat v(rfin) v(rfout) v(port1) v(port2)
alter V1 ac = 0
alter V2 ac = 1
ac lin 300 1e9 300e9
wrdata sp2.dat v(rfin) v(rfout) v(port1) v(port2)
.endc
.end
""")
    simulation = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    measured = load_network(tmp_path / "sp1.dat", tmp_path / "sp2.dat")
    media = skrf.media.DefinedGammaZ0(frequency=measured.frequency, z0=50)
    expected = media.resistor(10) ** media.shunt_capacitor(5e-15) ** media.resistor(20)
    assert measured.s == pytest.approx(expected.s, abs=1e-7)


def test_factor_of_two_in_gain_moves_s21(tmp_path):
    copy_case("amplifier_low", tmp_path)
    data = np.loadtxt(tmp_path / "sp1.dat", skiprows=1)
    data[:, 3:5] /= 2
    np.savetxt(tmp_path / "sp1.dat", data, fmt="% .8e", header=HEADER, comments="")
    halved = figures(load_network(tmp_path / "sp1.dat", tmp_path / "sp2.dat"))
    assert halved["s21_180_db"] == pytest.approx(10.0 - 6.0206, abs=1e-3)


def test_swapped_runs_fail():
    with pytest.raises(MeasurementError, match="not the run that drives port 1"):
        load_network(os.path.join(CASES, "amplifier_low_sp2.dat"),
                     os.path.join(CASES, "amplifier_low_sp1.dat"))


def test_one_run_given_twice_fails():
    with pytest.raises(MeasurementError, match="not the run that drives port 2"):
        load_network(os.path.join(CASES, "amplifier_low_sp1.dat"),
                     os.path.join(CASES, "amplifier_low_sp1.dat"))


def test_columns_found_by_name(tmp_path):
    copy_case("amplifier_high", tmp_path)
    data = np.loadtxt(tmp_path / "sp1.dat", skiprows=1)[:, [0, 7, 8, 3, 4, 1, 2, 5, 6]]
    header = (" frequency       v(port2)        v(port2)        v(rfout)        v(rfout)"
              "        v(rfin)         v(rfin)         v(port1)        v(port1)")
    np.savetxt(tmp_path / "sp1.dat", data, fmt="% .8e", header=header, comments="")
    reordered = figures(load_network(tmp_path / "sp1.dat", tmp_path / "sp2.dat"))
    assert reordered["s21_180_db"] == pytest.approx(10.0, abs=1e-6)
    assert reordered["droop_150_205_db"] == pytest.approx(5.5, abs=1e-6)
    assert reordered["s11_max_150_205_db"] == pytest.approx(-5.0, abs=1e-6)


#-------------------------------------------------------------------------------
# Post script
#-------------------------------------------------------------------------------

def test_post_prints_every_figure(tmp_path):
    copy_case("amplifier_low", tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == pytest.approx({
        "s21_180_db": 10.0, "droop_150_205_db": 5.0, "droop_140_220_db": 9.0,
        "s11_max_150_205_db": -6.0,
        "mu_min_1_300": AMPLIFIER_LOW_MU}, abs=1e-4)


# Least mu of the amplifier_low case, at 206 GHz (S11 -2 dB, S21 4 dB), below
# that of its S21 peak (13 dB at 100 GHz) and its other poor match (-3 dB at 149 GHz).
AMPLIFIER_LOW_MU = mu_common_phase(-2, -30, 4, -12)


def test_least_mu_of_amplifier_case():
    assert AMPLIFIER_LOW_MU < mu_common_phase(-3, -30, 5, -12) < mu_common_phase(-15, -30, 13, -12)
    # the case files hold nine significant digits
    assert figures(case("amplifier_low"))["mu_min_1_300"] == pytest.approx(AMPLIFIER_LOW_MU,
                                                                           rel=1e-7)


def test_post_on_full_sweep(tmp_path):
    frequency = np.linspace(1e9, 300e9, 300)
    s21 = 10 ** (12 / 20) * np.exp(-2j * np.pi * frequency * 50e-12)
    one, zero = np.ones(frequency.size), np.zeros(frequency.size)
    for run, (v1, v2, emf1, emf2) in {"sp1": (0.55 + zero, s21 / 2, one, zero),
                                      "sp2": (0.001 + zero, 0.5 + zero, zero, one)}.items():
        table = np.column_stack([frequency, v1.real, v1.imag, v2.real, v2.imag,
                                 emf1, zero, emf2, zero])
        np.savetxt(tmp_path / f"{run}.dat", table, fmt="% .8e", comments="", header=HEADER)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["s21_180_db"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("damage, reason", [
    ("missing", "missing"), ("garbled", "not a number"), ("truncated", "cut short"),
    ("short_row", "fields"), ("number_cut", "cut short"), ("nan", "NaN"),
    ("no_drive", "no vector v(port1)"), ("wrong_drive", "not the run that drives port 2"), ("no_180", "no point at 180 GHz"), ("no_300", "no point at 300 GHz"),
    ("real_vector", "not complex"), ("unequal_sweeps", "different frequencies"),
    ("scale_per_vector", "appears twice"), ("empty", "empty")])
def test_post_fails_on_bad_input(tmp_path, damage, reason):
    copy_case("amplifier_low", tmp_path)
    sp1, sp2 = tmp_path / "sp1.dat", tmp_path / "sp2.dat"
    if damage == "missing":
        sp2.unlink()
    elif damage == "garbled":
        rewrite(sp1, lambda lines: lines[:5] + ["  1.8e+11  0.5 x 0.1 0.2 1 0 0 0\n"] + lines[6:])
    elif damage == "truncated":
        rewrite(sp1, lambda lines: lines[:-1] + [lines[-1][:30]])
    elif damage == "short_row":
        rewrite(sp1, lambda lines: lines[:-1] + [lines[-1][:30] + "\n"])
    elif damage == "number_cut":
        rewrite(sp1, lambda lines: lines[:-1] + [lines[-1].rstrip()[:-4] + "\n"])
    elif damage == "no_drive":
        rewrite(sp1, lambda lines: [" ".join(line.split()[:5]) + "\n" for line in lines])
    elif damage == "wrong_drive":
        rewrite(sp2, lambda lines: lines[:4] + [lines[4].replace("1.00000000e+00", "5.00000000e-01")]
                + lines[5:])
    elif damage == "nan":
        rewrite(sp2, lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[2], "nan")]
                + lines[4:])
    elif damage == "no_180":
        for path in (sp1, sp2):
            rewrite(path, lambda lines: [line for line in lines if "1.80000000e+11" not in line])
    elif damage == "no_300":
        for path in (sp1, sp2):
            rewrite(path, lambda lines: lines[:-1])
    elif damage == "real_vector":
        rewrite(sp1, lambda lines: [" frequency v(rfin) v(rfin) v(rfout) v(other)"
                                    " v(port1) v(port1) v(port2) v(port2)\n"] + lines[1:])
    elif damage == "unequal_sweeps":
        rewrite(sp2, lambda lines: lines[:2] + lines[3:])
    elif damage == "scale_per_vector":
        rewrite(sp1, lambda lines: [" frequency v(rfin) v(rfin) frequency v(rfout)"
                                    " v(port1) v(port1) v(port2) v(port2)\n"] + lines[1:])
    elif damage == "empty":
        sp1.write_text("")

    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_missing_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/post_sparam.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_loader_raises_measurement_error():
    with pytest.raises(MeasurementError):
        load_network(os.path.join(CASES, "nothing_sp1.dat"), os.path.join(CASES, "nothing_sp2.dat"))

#-------------------------------------------------------------------------------
# test_datasheet_touchstone.py  Touchstone files and datasheet plots
#-------------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from datasheet.plots import available_dbm, noise_curve, plot_sparam, sweep_points
from datasheet.tables import load_config
from datasheet.touchstone import write_touchstone
from nutmeas import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# four unequal terms, so a swapped port or a halved term shows
S11, S21, S12, S22 = 0.2 + 0.1j, -2.5 + 1.5j, 0.02 - 0.01j, -0.4 + 0.3j


def make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_runs(folder):
    cases = make_cases()
    cases.write_sparam(str(folder), "known", cases.constant(S11, S12, S21, S22))
    return str(folder / "known_sp1.dat"), str(folder / "known_sp2.dat")


#-------------------------------------------------------------------------------
# Touchstone
#-------------------------------------------------------------------------------

def test_touchstone_holds_hand_values(tmp_path):
    sp1, sp2 = known_runs(tmp_path)
    out = tmp_path / "known.s2p"
    write_touchstone(sp1, sp2, str(out), ["known two-port"])
    lines = out.read_text().splitlines()
    assert lines[0] == "!known two-port"
    assert lines[1].split() == ["#", "GHz", "S", "RI", "R", "50.0"]

    # Touchstone lists a two-port as S11, S21, S12, S22
    row = next(line.split() for line in lines if line.split()[0] == "180.0")
    assert [float(field) for field in row[1:]] == pytest.approx(
        [0.2, 0.1, -2.5, 1.5, 0.02, -0.01, -0.4, 0.3], abs=1e-9)

    read_back = skrf.Network(str(out))
    assert read_back.f[0] == pytest.approx(1e9)
    assert read_back.s[:, 1, 0] == pytest.approx(np.full(read_back.f.size, S21), abs=1e-9)
    assert read_back.s[:, 0, 1] == pytest.approx(np.full(read_back.f.size, S12), abs=1e-9)


def test_swapped_runs_fail(tmp_path):
    sp1, sp2 = known_runs(tmp_path)
    with pytest.raises(MeasurementError, match="not the run that drives port 1"):
        write_touchstone(sp2, sp1, str(tmp_path / "swapped.s2p"))


def test_missing_and_garbled_runs_fail(tmp_path):
    sp1, sp2 = known_runs(tmp_path)
    with pytest.raises(MeasurementError, match="missing"):
        write_touchstone(sp1, str(tmp_path / "nothing.dat"), str(tmp_path / "a.s2p"))
    lines = open(sp1).read().splitlines(keepends=True)
    with open(sp1, "w") as handle:
        handle.writelines(lines[:3] + [lines[3].replace("e+", "x+", 1)] + lines[4:])
    with pytest.raises(MeasurementError):
        write_touchstone(sp1, sp2, str(tmp_path / "b.s2p"))
    assert not (tmp_path / "b.s2p").exists()


def test_command_line_fails_without_run(tmp_path):
    out = tmp_path / "none.s2p"
    result = subprocess.run([sys.executable, "datasheet/touchstone.py", str(tmp_path), "tt", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "touchstone:" in result.stderr
    assert not out.exists()


#-------------------------------------------------------------------------------
# Plots
#-------------------------------------------------------------------------------

def test_available_power_of_emf():
    # 20 mV peak behind 50 ohm gives 1 uW into a matched load
    assert available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert available_dbm(0.01125) == pytest.approx(-34.998, abs=1e-3)


def test_noise_curve_of_attenuator(tmp_path):
    shutil.copy(os.path.join(CASES, "noise_attenuator_85c.dat"), tmp_path / "noise_band.dat")
    frequency, nf_db = noise_curve(str(tmp_path), 85.0)
    assert frequency == pytest.approx([170, 180, 190])
    # the case holds the exact Boltzmann constant, the reader ngspice's
    assert nf_db == pytest.approx(10 * np.log10(1 + 3 * 358.15 / 290), abs=1e-4)


def test_sparam_plot_is_small(tmp_path):
    for run in ("sp1", "sp2"):
        shutil.copy(os.path.join(CASES, f"amplifier_low_{run}.dat"), tmp_path / f"{run}.dat")
    out = tmp_path / "sparam.png"
    plot_sparam({"tt": str(tmp_path)}, str(out))
    assert 0 < out.stat().st_size < 100_000


def test_detector_sweep_needs_every_point(tmp_path):
    spec = tmp_path / "sweep" / "spec"
    spec.mkdir(parents=True)
    (tmp_path / "sweep" / "netlists").mkdir()
    (tmp_path / "sweep" / "command.txt").write_text("signoff sim signoff/nutgbandamp.toml tone\n")
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "det_rise,tt vtone=0.02,290.5,mV,schematic\n"
        "main_tt,tt vtone=0.02,15.5,dB,schematic\n")
    config = load_config(os.path.join(ROOT, "signoff", "nutgbandamp.toml"))
    points = sweep_points(str(spec / "values.csv"), config, "vtone", [0.02])
    assert points == [(pytest.approx(-30.0), 290.5, 15.5)]
    with pytest.raises(MeasurementError, match="vtone=0.01"):
        sweep_points(str(spec / "values.csv"), config, "vtone", [0.02, 0.01])

#-------------------------------------------------------------------------------
# test_noise.py  noise factor, noise-parameter fit and the noise post script
#-------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.noiseparams import (BOLTZMANN, admittance_from_gamma, fit_noise_parameters,
                                 noise_factor, noise_factor_from_inoise)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

LOSS = 4.0
NF_290K_DB = 10 * np.log10(LOSS)
NF_85C_DB = 10 * np.log10(1 + (LOSS - 1) * 358.15 / 290)

FMIN = 10 ** (6.2 / 10)
RN = 22.0
YOPT = complex(0.0152, -0.0108)


def run_post(folder, temp_c):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temp_c is not None:
        environment["SIGNOFF_TEMP"] = str(temp_c)
    return subprocess.run([sys.executable, "benches/post_noise.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def nf_printed(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "nf_180_db"
    return float(value)


#-------------------------------------------------------------------------------
# Noise factor
#-------------------------------------------------------------------------------

def test_source_alone_gives_unity():
    inoise = np.sqrt(4 * BOLTZMANN * 300.0 * 50)
    assert noise_factor_from_inoise(inoise, 300.0 - 273.15) == pytest.approx(1.0)


def test_attenuator_at_290k_equals_its_loss(tmp_path):
    shutil.copy(os.path.join(CASES, "noise_attenuator_290k.dat"), tmp_path / "noise.dat")
    assert nf_printed(run_post(tmp_path, 16.85)) == pytest.approx(NF_290K_DB, abs=1e-4)


def test_hot_attenuator_is_noisier_than_its_loss(tmp_path):
    shutil.copy(os.path.join(CASES, "noise_attenuator_85c.dat"), tmp_path / "noise.dat")
    nf = nf_printed(run_post(tmp_path, 85))
    assert nf == pytest.approx(NF_85C_DB, abs=1e-4)
    assert nf - NF_290K_DB > 0.6


NOISE_DECK = """network noise
.options temp={temp}
V1 src 0 dc 0 ac 1
RS src rfin 50
{network}
RL rfout 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) V1 lin 3 179e9 181e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""
LOSSLESS = "L1 rfin mid 40p\nC1 mid 0 15f\nL2 mid rfout 25p"
PAD_6DB = "R1 rfin 0 150\nR2 rfin rfout 37.5\nR3 rfout 0 150"


def run_ngspice(folder, temp_c, network):
    deck = folder / "noise.sp"
    deck.write_text(NOISE_DECK.format(temp=temp_c, network=network))
    simulation = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr


def test_ngspice_inoise_holds_the_source_resistor(tmp_path):
    """A 6 dB pi attenuator in ngspice at 85 C, load made noiseless, gives the hot-attenuator NF."""
    run_ngspice(tmp_path, 85, PAD_6DB)
    assert nf_printed(run_post(tmp_path, 85)) == pytest.approx(NF_85C_DB, abs=1e-4)


@pytest.mark.parametrize("temp_c", [-20, 27, 85])
def test_ngspice_lossless_network_gives_unity(tmp_path, temp_c):
    """Only the source makes noise, so F = 1 exactly at every temperature."""
    run_ngspice(tmp_path, temp_c, LOSSLESS)
    assert nf_printed(run_post(tmp_path, temp_c)) == pytest.approx(0.0, abs=1e-6)


def test_ngspice_cold_attenuator(tmp_path):
    """A 6 dB pad at -20 C adds (L - 1) 253.15 / 290 to F."""
    run_ngspice(tmp_path, -20, PAD_6DB)
    expected = 10 * np.log10(1 + 3 * 253.15 / 290)
    assert nf_printed(run_post(tmp_path, -20)) == pytest.approx(expected, abs=1e-4)


def test_source_at_another_temperature_fails(tmp_path):
    """A lossless network run at -20 C and read as if at 85 C gives F below 1, which is refused."""
    run_ngspice(tmp_path, -20, LOSSLESS)
    result = run_post(tmp_path, 85)
    assert result.returncode != 0 and result.stdout == ""
    assert "below 1 at 85 C" in result.stderr


def test_nan_noise_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor_from_inoise(np.nan, 27.0)
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor(FMIN, RN, YOPT, np.array([0.02 + 0.01j, np.nan]))


#-------------------------------------------------------------------------------
# Noise-parameter fit
#-------------------------------------------------------------------------------

def synthetic_points(gammas):
    ys = admittance_from_gamma(np.array(gammas))
    return ys, noise_factor(FMIN, RN, YOPT, ys)


def test_fit_recovers_noise_parameters():
    ys, f = synthetic_points([0, 0.3, -0.4j, 0.5 + 0.3j, -0.3 + 0.2j, 0.6j])
    fmin, rn, yopt = fit_noise_parameters(ys, f)
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert yopt == pytest.approx(YOPT, rel=1e-9)


def test_fit_with_exactly_four_points():
    ys, f = synthetic_points([0, 0.3, -0.4j, 0.5 + 0.3j])
    assert fit_noise_parameters(ys, f)[1] == pytest.approx(RN, rel=1e-9)


def test_fit_refuses_three_points():
    ys, f = synthetic_points([0, 0.3, -0.4j])
    with pytest.raises(MeasurementError, match="four or more"):
        fit_noise_parameters(ys, f)


def test_fit_refuses_singular_points():
    ys, f = synthetic_points([0, 0.2, 0.4, -0.3, 0.6])
    with pytest.raises(MeasurementError, match="singular"):
        fit_noise_parameters(ys, f)


#-------------------------------------------------------------------------------
# Post script failures
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("damage, reason", [
    ("missing", "missing"), ("no_180", "no point at 180 GHz"), ("garbled", "not a number"),
    ("truncated", "cut short"), ("no_temperature", "SIGNOFF_TEMP"), ("nan", "NaN")])
def test_post_fails_on_bad_input(tmp_path, damage, reason):
    path = tmp_path / "noise.dat"
    shutil.copy(os.path.join(CASES, "noise_attenuator_85c.dat"), path)
    lines = path.read_text().splitlines(keepends=True)
    temp_c = 85
    if damage == "missing":
        path.unlink()
    elif damage == "no_180":
        path.write_text("".join(line for line in lines if "1.80000000e+11" not in line))
    elif damage == "garbled":
        path.write_text("".join(lines[:2] + [" 1.80000000e+11 2.0e-09 oops\n"] + lines[3:]))
    elif damage == "truncated":
        path.write_text("".join(lines[:-1] + [lines[-1][:20]]))
    elif damage == "no_temperature":
        temp_c = None
    elif damage == "nan":
        path.write_text("".join(lines[:2] + [" 1.80000000e+11 nan 1.0e-09\n"] + lines[3:]))

    result = run_post(tmp_path, temp_c)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr

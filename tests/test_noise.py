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
NOISE_DECKS = ["benches/noise.sp", "benches/model/chain_noise.sp"]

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
{load}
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


def load_line(deck):
    """The RFOUT load of a noise bench, as written in its deck."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = [line.strip() for line in handle if line.upper().startswith("RLOAD")]
    assert len(lines) == 1, f"{deck}: {len(lines)} RLOAD lines"
    return lines[0]


BENCH_LOAD = load_line(NOISE_DECKS[0])
NOISY_LOAD = "RLOAD rfout 0 50"


def run_ngspice(folder, temp_c, network, load=BENCH_LOAD):
    deck = folder / "noise.sp"
    deck.write_text(NOISE_DECK.format(temp=temp_c, network=network, load=load))
    simulation = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr


#-------------------------------------------------------------------------------
# Load of the noise benches
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", NOISE_DECKS)
def test_bench_load_is_a_noiseless_50_ohm(deck):
    name, positive, negative, value, *parameters = load_line(deck).lower().split()
    assert (positive, negative, value) == ("rfout", "0", "50")
    assert "noisy=0" in parameters


@pytest.mark.parametrize("deck", NOISE_DECKS)
def test_hot_pad_through_bench_load(tmp_path, deck):
    """A matched 6 dB pad at 85 C through the bench's own load reads its NF at 290 K, 6.73 dB."""
    run_ngspice(tmp_path, 85, PAD_6DB, load_line(deck))
    nf = nf_printed(run_post(tmp_path, 85))
    assert nf == pytest.approx(NF_85C_DB, abs=1e-4)
    assert nf == pytest.approx(6.726, abs=1e-3)


def test_noisy_load_is_seen(tmp_path):
    """The same pad into a noisy 50 ohm load reads 9.84 dB.

    Behind the matched pad the load sees 25 ohm, so its noise at RFOUT is
    4kT 50 / 4, and the pad's voltage gain of 1/4 from the source EMF refers it
    to the input as 4 kT 50 times 4, which adds 4 T / T0 to F.
    """
    run_ngspice(tmp_path, 85, PAD_6DB, NOISY_LOAD)
    expected = 10 * np.log10(1 + 7 * 358.15 / 290)
    assert nf_printed(run_post(tmp_path, 85)) == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(9.84, abs=0.01)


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


#-------------------------------------------------------------------------------
# Inputs that must fail
#-------------------------------------------------------------------------------

def test_nan_noise_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor_from_inoise(np.nan, 27.0)
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor_from_inoise(2e-9, 27.0, np.nan)
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor(FMIN, RN, YOPT, np.array([0.02 + 0.01j, np.nan]))
    with pytest.raises(MeasurementError, match="NaN"):
        admittance_from_gamma(np.array([0.2, complex(np.nan, 0.1)]))


@pytest.mark.parametrize("inoise", [-2e-9, np.array([2e-9, -1e-12])])
def test_negative_inoise_fails(inoise):
    with pytest.raises(MeasurementError, match="negative"):
        noise_factor_from_inoise(inoise, 27.0)


@pytest.mark.parametrize("r_source", [0.0, -50.0])
def test_source_resistance_not_positive_fails(r_source):
    with pytest.raises(MeasurementError, match="not positive"):
        noise_factor_from_inoise(2e-9, 27.0, r_source)


@pytest.mark.parametrize("ys", [complex(0, 0.01), complex(-0.02, 0), np.array([0.02, -1e-6])])
def test_source_conductance_not_positive_fails(ys):
    with pytest.raises(MeasurementError, match="not positive"):
        noise_factor(FMIN, RN, YOPT, ys)


@pytest.mark.parametrize("gamma", [1.0, -1.0, 1j, 0.6 + 0.8j, 1.2, np.array([0.3, -1.01j])])
def test_reflection_of_magnitude_one_or_more_fails(gamma):
    with pytest.raises(MeasurementError, match="magnitude 1 or more"):
        admittance_from_gamma(gamma)


def test_reflection_just_inside_unity_passes():
    assert admittance_from_gamma(0.999).real == pytest.approx(0.001 / 1.999 / 50)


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


def test_fit_refuses_nan():
    ys, f = synthetic_points([0, 0.3, -0.4j, 0.5 + 0.3j, -0.3 + 0.2j])
    f[2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        fit_noise_parameters(ys, f)


@pytest.mark.parametrize("conductance", [0.0, -0.01])
def test_fit_refuses_a_source_conductance_not_positive(conductance):
    ys, f = synthetic_points([0, 0.3, -0.4j, 0.5 + 0.3j, -0.3 + 0.2j])
    ys[3] = complex(conductance, ys[3].imag)
    with pytest.raises(MeasurementError, match="not positive"):
        fit_noise_parameters(ys, f)


#-------------------------------------------------------------------------------
# Post script failures
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("damage, reason", [
    ("missing", "missing"), ("no_180", "no point at 180 GHz"), ("garbled", "not a number"),
    ("truncated", "cut short"), ("no_temperature", "SIGNOFF_TEMP"), ("nan", "NaN"),
    ("negative", "negative")])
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
    elif damage == "negative":
        path.write_text("".join(lines[:2] + [" 1.80000000e+11 -1.98892823e-09 4.97232058e-10\n"]
                                + lines[3:]))

    result = run_post(tmp_path, temp_c)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr

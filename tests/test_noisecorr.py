#-------------------------------------------------------------------------------
# test_noisecorr.py  noise parameters from Y and Cy
#-------------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.noisecorr import (BOLTZMANN_NGSPICE, T0, available_gain, least_noise_measure,
                               noise_factor, noise_parameters)

KT0 = BOLTZMANN_NGSPICE * T0

# 6 dB pi attenuator matched to 50 ohm: 150 ohm shunt, 37.5 ohm series, 150 ohm shunt.
# By hand its loss is exactly 4. With both ports shorted the output noise current
# comes from the series and the output shunt resistor, and B = 37.5 ohm refers it
# to the input, so Rn = 37.5^2 (1/37.5 + 1/150) = 46.875 ohm.
ATTENUATOR_Y = np.array([[1 / 150 + 1 / 37.5, -1 / 37.5],
                         [-1 / 37.5, 1 / 150 + 1 / 37.5]], dtype=complex)

# Unilateral amplifier, input and output conductance g at 290 K, transadmittance gm.
# By hand: Rn = g / gm^2, Gopt = sqrt(g gm^2 / g + g^2) with no susceptance,
# Fmin = 1 + 2 Rn (g + Gopt), and M_min = 2 g / (gm - 2 g).
G = 0.02
GM = 0.2
AMPLIFIER_Y = np.array([[G, 0], [GM, G]], dtype=complex)
AMPLIFIER_CY = 4 * KT0 * np.diag([G, G]).astype(complex)
AMPLIFIER_RN = G / GM ** 2
AMPLIFIER_GOPT = np.sqrt(GM ** 2 + G ** 2)
AMPLIFIER_FMIN = 1 + 2 * AMPLIFIER_RN * (G + AMPLIFIER_GOPT)
AMPLIFIER_MMIN = 2 * G / (GM - 2 * G)


def thermal(y, kelvin):
    return 2 * BOLTZMANN_NGSPICE * kelvin * (y + y.conj().T)


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_attenuator_at_290k():
    fmin, rn, yopt = noise_parameters(ATTENUATOR_Y, thermal(ATTENUATOR_Y, T0))
    assert fmin == pytest.approx(4.0, rel=1e-9)
    assert rn == pytest.approx(46.875, rel=1e-9)
    assert yopt == pytest.approx(0.02, abs=1e-12)
    assert noise_factor(ATTENUATOR_Y, thermal(ATTENUATOR_Y, T0), 0.02) == pytest.approx(4.0)
    eigen = least_noise_measure(ATTENUATOR_Y, thermal(ATTENUATOR_Y, T0))
    assert eigen == pytest.approx(-1.0, rel=1e-9)


def test_hot_attenuator_is_noisier():
    kelvin = 358.15
    fmin, _, _ = noise_parameters(ATTENUATOR_Y, thermal(ATTENUATOR_Y, kelvin))
    assert fmin == pytest.approx(1 + 3 * kelvin / T0, rel=1e-9)
    eigen = least_noise_measure(ATTENUATOR_Y, thermal(ATTENUATOR_Y, kelvin))
    assert eigen == pytest.approx(-kelvin / T0, rel=1e-9)


def test_amplifier_by_hand():
    fmin, rn, yopt = noise_parameters(AMPLIFIER_Y, AMPLIFIER_CY)
    assert rn == pytest.approx(AMPLIFIER_RN, rel=1e-9)
    assert yopt == pytest.approx(AMPLIFIER_GOPT, rel=1e-9)
    assert fmin == pytest.approx(AMPLIFIER_FMIN, rel=1e-9)
    assert least_noise_measure(AMPLIFIER_Y, AMPLIFIER_CY) == pytest.approx(AMPLIFIER_MMIN)


def test_correlation_sign_moves_fmin():
    """Correlated input and output noise, worked through the circuit by hand.

    With I = Y V + i, a noise current i at the input and c i at the output give a
    short-circuit output current gm v1 + c i, with v1 = (is - i) / (Gs + g). The
    noise falls when c is positive, so F depends on the sign of the correlation.
    """
    gs = 0.05
    ys = complex(gs, 0)
    spread = 4 * KT0 * G
    factors = []
    for c in (0.1, -0.1):
        cy = spread * np.array([[1, c], [c, c ** 2]], dtype=complex)
        expected = 1 + (1 - c * (gs + G) / GM) ** 2 * G / gs
        assert noise_factor(AMPLIFIER_Y, cy, ys) == pytest.approx(expected, rel=1e-9)
        factors.append(noise_factor(AMPLIFIER_Y, cy, ys))
    assert factors[0] < factors[1]


def test_fmin_and_mmin_bound_a_source_sweep():
    """Independent search over source admittances: F and M never fall below the bounds."""
    conductance, susceptance = np.meshgrid(np.linspace(0.005, 0.4, 400),
                                           np.linspace(-0.1, 0.1, 41))
    ys = conductance + 1j * susceptance
    y = np.broadcast_to(AMPLIFIER_Y, ys.shape + (2, 2))
    cy = np.broadcast_to(AMPLIFIER_CY, ys.shape + (2, 2))
    factor = noise_factor(y, cy, ys)
    gain = available_gain(y, ys)
    measure = (factor - 1) / (1 - 1 / gain)
    assert factor.min() == pytest.approx(AMPLIFIER_FMIN, rel=1e-4)
    assert factor.min() >= AMPLIFIER_FMIN * (1 - 1e-12)
    assert measure[gain > 1].min() == pytest.approx(AMPLIFIER_MMIN, rel=1e-3)
    assert measure[gain > 1].min() >= AMPLIFIER_MMIN * (1 - 1e-12)


def test_available_gain_by_hand():
    assert available_gain(AMPLIFIER_Y, G) == pytest.approx(GM ** 2 / (4 * G * G))
    assert available_gain(ATTENUATOR_Y, 0.02) == pytest.approx(0.25)


def test_stacked_frequencies():
    y = np.stack([ATTENUATOR_Y, AMPLIFIER_Y])
    cy = np.stack([thermal(ATTENUATOR_Y, T0), AMPLIFIER_CY])
    fmin, _, _ = noise_parameters(y, cy)
    assert fmin == pytest.approx([4.0, AMPLIFIER_FMIN])
    assert least_noise_measure(y, cy) == pytest.approx([-1.0, AMPLIFIER_MMIN])


def test_ngspice_constant():
    assert BOLTZMANN_NGSPICE == 1.38064852e-23


#-------------------------------------------------------------------------------
# ngspice's sp analysis on the same attenuator
#-------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_sp_attenuator(tmp_path):
    deck = tmp_path / "attenuator.sp"
    deck.write_text("""attenuator noise correlation
.options temp=16.85
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
R1 p1 0 150
R2 p1 p2 37.5
R3 p2 0 150
.control
set num_threads=1
set wr_singlescale
sp lin 3 170e9 190e9 1
wrdata sp.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)
    data = np.loadtxt(tmp_path / "sp.dat")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    y = values[:, :4].reshape(-1, 2, 2)
    cy = values[:, 4:].reshape(-1, 2, 2)
    fmin, rn, yopt = noise_parameters(y, cy)
    assert fmin == pytest.approx(4.0, rel=1e-6)
    assert rn == pytest.approx(46.875, rel=1e-6)
    assert least_noise_measure(y, cy) == pytest.approx(-1.0, rel=1e-6)


#-------------------------------------------------------------------------------
# Inputs that must fail
#-------------------------------------------------------------------------------

def test_missing_correlation_fails():
    with pytest.raises(MeasurementError):
        noise_parameters(AMPLIFIER_Y, AMPLIFIER_CY[:1])


def test_nan_fails():
    cy = AMPLIFIER_CY.copy()
    cy[0, 0] = np.nan
    with pytest.raises(MeasurementError):
        least_noise_measure(AMPLIFIER_Y, cy)


def test_non_hermitian_correlation_fails():
    cy = AMPLIFIER_CY.copy()
    cy[0, 1] = 1e-22
    with pytest.raises(MeasurementError):
        noise_parameters(AMPLIFIER_Y, cy)


def test_swapped_ports_of_a_unilateral_amplifier_fail():
    with pytest.raises(MeasurementError):
        noise_parameters(AMPLIFIER_Y.T, AMPLIFIER_CY)


@pytest.mark.parametrize("ys", [complex(0, 0.01), complex(-0.02, 0.01),
                                np.array([0.02, -1e-6 + 0.01j])])
def test_non_positive_source_fails(ys):
    with pytest.raises(MeasurementError, match="not positive"):
        noise_factor(AMPLIFIER_Y, AMPLIFIER_CY, ys)
    with pytest.raises(MeasurementError, match="not positive"):
        available_gain(AMPLIFIER_Y, ys)


@pytest.mark.parametrize("ys", [complex(np.nan, 0), complex(0.02, np.nan),
                                np.array([0.02, np.nan])])
def test_nan_source_fails(ys):
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor(AMPLIFIER_Y, AMPLIFIER_CY, ys)
    with pytest.raises(MeasurementError, match="NaN"):
        available_gain(AMPLIFIER_Y, ys)


def test_nan_two_port_fails():
    y = AMPLIFIER_Y.copy()
    y[1, 1] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        noise_parameters(y, AMPLIFIER_CY)
    with pytest.raises(MeasurementError, match="NaN"):
        noise_factor(y, AMPLIFIER_CY, G)
    with pytest.raises(MeasurementError, match="NaN"):
        available_gain(y, G)

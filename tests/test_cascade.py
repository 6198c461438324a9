#-------------------------------------------------------------------------------
# test_cascade.py  chain gain, noise and ceilings against hand values
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.cascade import (droop_ceiling_db, friis, noise_measure_floor,
                             passive_noise_factor)
from nutmeas.noisecorr import (BOLTZMANN_NGSPICE, T0, available_gain, noise_factor,
                               noise_parameters)
from nutmeas.sweep import least_in_band

KELVIN_85C = 358.15


#-------------------------------------------------------------------------------
# Passive noise
#-------------------------------------------------------------------------------

def test_passive_noise_factor_at_t0_is_its_loss():
    assert passive_noise_factor(2.0, T0) == pytest.approx(2.0)


def test_passive_noise_factor_hot():
    assert passive_noise_factor(4.0, KELVIN_85C) == pytest.approx(1 + 3 * KELVIN_85C / T0)


def test_passive_noise_factor_matches_noise_correlation():
    # 6 dB pi attenuator of 50 ohm, loss exactly 4
    y = np.array([[1 / 150 + 1 / 37.5, -1 / 37.5],
                  [-1 / 37.5, 1 / 150 + 1 / 37.5]], dtype=complex)
    cy = 2 * BOLTZMANN_NGSPICE * KELVIN_85C * (y + y.conj().T)
    fmin, _, _ = noise_parameters(y, cy)
    assert passive_noise_factor(4.0, KELVIN_85C) == pytest.approx(fmin, rel=1e-9)


@pytest.mark.parametrize("loss, kelvin", [(0.9, T0), (2.0, 0.0), (np.nan, T0), (2.0, np.nan)])
def test_passive_noise_factor_refuses(loss, kelvin):
    with pytest.raises(MeasurementError):
        passive_noise_factor(loss, kelvin)


#-------------------------------------------------------------------------------
# Friis
#-------------------------------------------------------------------------------

def test_friis_quiet_stage_first():
    gain, factor = friis([10.0, 10.0], [2.0, 11.0])
    assert gain == pytest.approx([10.0, 100.0])
    assert factor == pytest.approx([2.0, 3.0])


def test_friis_noisy_stage_first():
    gain, factor = friis([10.0, 10.0], [11.0, 2.0])
    assert gain == pytest.approx([10.0, 100.0])
    assert factor == pytest.approx([11.0, 11.1])


def test_friis_loss_ahead_multiplies_what_follows():
    # 3 dB at 290 K ahead of a stage of F = 2
    gain, factor = friis([0.5, 10.0], [2.0, 2.0])
    assert gain == pytest.approx([0.5, 5.0])
    assert factor == pytest.approx([2.0, 4.0])


@pytest.mark.parametrize("gains, factors", [
    ([10.0, 10.0], [2.0]),
    ([], []),
    ([10.0, 0.0], [2.0, 2.0]),
    ([10.0, 10.0], [2.0, 0.5]),
    ([10.0, np.nan], [2.0, 2.0]),
    ([[10.0, 10.0]], [[2.0, 2.0]]),
])
def test_friis_refuses(gains, factors):
    with pytest.raises(MeasurementError):
        friis(gains, factors)


#-------------------------------------------------------------------------------
# Noise measure floor
#-------------------------------------------------------------------------------

def test_noise_measure_floor_hand_values():
    assert noise_measure_floor(9.0, 10.0) == pytest.approx(9.1)
    assert noise_measure_floor(9.0, np.inf) == pytest.approx(10.0)
    assert noise_measure_floor(1.0, 2.0) == pytest.approx(1.5)


def test_no_source_beats_the_noise_measure_floor():
    # unilateral stage of g at each port and gm across at 290 K, M_min = 2 g / (gm - 2 g)
    g, gm = 0.02, 0.2
    y = np.array([[g, 0], [gm, g]], dtype=complex)
    cy = 4 * BOLTZMANN_NGSPICE * T0 * np.diag([g, g]).astype(complex)
    m_min = 2 * g / (gm - 2 * g)
    sources = np.array([gs + 1j * bs for gs in np.linspace(0.005, 0.5, 100)
                        for bs in np.linspace(-0.2, 0.2, 41)])
    gain = available_gain(y, sources)
    sources, gain = sources[gain > 1], gain[gain > 1]
    factor = noise_factor(y, cy, sources)
    assert np.all(factor >= noise_measure_floor(m_min, gain) * (1 - 1e-12))
    measure = (factor - 1) / (1 - 1 / gain)
    assert measure.min() == pytest.approx(m_min, rel=1e-3)


@pytest.mark.parametrize("m_min, gain", [(9.0, 1.0), (9.0, 0.5), (-1.0, 10.0),
                                         (np.nan, 10.0), (9.0, np.nan)])
def test_noise_measure_floor_refuses(m_min, gain):
    with pytest.raises(MeasurementError):
        noise_measure_floor(m_min, gain)


#-------------------------------------------------------------------------------
# Droop ceiling
#-------------------------------------------------------------------------------

def test_droop_ceiling_set_by_band_edge():
    assert droop_ceiling_db(15.3, 6.3, 3.0) == pytest.approx(9.3)


def test_droop_ceiling_set_by_own_reach():
    assert droop_ceiling_db(8.0, 6.3, 3.0) == pytest.approx(8.0)


@pytest.mark.parametrize("arguments", [(15.3, 6.3, -1.0), (np.nan, 6.3, 3.0),
                                       (15.3, np.inf, 3.0)])
def test_droop_ceiling_refuses(arguments):
    with pytest.raises(MeasurementError):
        droop_ceiling_db(*arguments)


#-------------------------------------------------------------------------------
# Least value in a band
#-------------------------------------------------------------------------------

FREQUENCY = np.array([145e9, 150e9, 165e9, 180e9, 185e9])


def test_least_at_low_edge():
    assert least_in_band(FREQUENCY, [0.5, 0.82, 0.9, 0.97, 0.6], 150e9, 180e9) == (0.82, 150e9)


def test_least_at_high_edge():
    assert least_in_band(FREQUENCY, [0.5, 0.97, 0.9, 0.82, 0.6], 150e9, 180e9) == (0.82, 180e9)


@pytest.mark.parametrize("values, f_high", [
    ([0.5, 0.82, np.nan, 0.97, 0.6], 180e9),
    ([0.5, 0.82, 0.9, 0.97], 180e9),
    ([0.5, 0.82, 0.9, 0.97, 0.6], 175e9),
])
def test_least_in_band_refuses(values, f_high):
    with pytest.raises(MeasurementError):
        least_in_band(FREQUENCY, values, 150e9, f_high)

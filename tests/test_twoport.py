#-------------------------------------------------------------------------------
# test_twoport.py  two-port gains and stability against hand values
#-------------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from nutmeas import MeasurementError, twoport

# K < 1: Delta = -0.55, K = 0.8025 / 1.6, mu = 0.75 / (0.775 + 0.8)
POTENTIALLY_UNSTABLE = np.array([[0.5, 0.2], [4.0, 0.5]], dtype=complex)

# K > 1: Delta = -0.01, K = 0.9501 / 0.06
STABLE = np.array([[0.1, 0.01], [3.0, 0.2]], dtype=complex)


def network(s, points=3):
    frequency = skrf.Frequency(170, 190, points, unit="GHz")
    return skrf.Network(frequency=frequency, s=np.tile(s, (points, 1, 1)), z0=50)


#-------------------------------------------------------------------------------
# Stability
#-------------------------------------------------------------------------------

def test_delta_k_mu_below_one():
    assert twoport.delta(POTENTIALLY_UNSTABLE) == pytest.approx(-0.55)
    assert twoport.rollet_k(POTENTIALLY_UNSTABLE) == pytest.approx(0.8025 / 1.6)
    assert twoport.mu(POTENTIALLY_UNSTABLE) == pytest.approx(0.75 / 1.575)


def test_mu_and_k_of_stable_network():
    # |S22 - conj(S11) Delta| = |0.2 + 0.001| and |S12 S21| = 0.03
    assert twoport.mu(network(STABLE)) == pytest.approx(np.full(3, 0.99 / 0.231))
    assert twoport.rollet_k(network(STABLE)) == pytest.approx(np.full(3, 0.9501 / 0.06))


def test_mu_of_unilateral_is_inverse_s22():
    s = np.array([[0.3 + 0.2j, 0], [2.0, -0.4j]])
    assert twoport.mu(s) == pytest.approx(1 / 0.4)


#-------------------------------------------------------------------------------
# Gains
#-------------------------------------------------------------------------------

def test_mag_where_stable_msg_otherwise():
    k = 0.9501 / 0.06
    assert twoport.mag_msg(STABLE) == pytest.approx(300 * (k - np.sqrt(k ** 2 - 1)))
    assert twoport.mag_msg(POTENTIALLY_UNSTABLE) == pytest.approx(20.0)


def test_mag_keeps_its_digits_at_large_k():
    # S11 = S22 = 0 gives K = (1 + x^2) / 2x with x = |S12 S21|, so MAG = |S21|^2
    nearly_unilateral = np.array([[0, 1e-9], [2.0, 0]], dtype=complex)
    assert twoport.rollet_k(nearly_unilateral) > 1e8
    assert twoport.mag_msg(nearly_unilateral) == pytest.approx(4.0, rel=1e-9)


def test_mag_of_unilateral_two_port_fails():
    with pytest.raises(MeasurementError, match="S12 is zero"):
        twoport.mag_msg(np.array([[0.1, 0], [3.0, 0.2]], dtype=complex))


def test_mason_u_of_unilateral_two_port():
    s = np.array([[0.1, 0], [3.0, 0.2]], dtype=complex)
    assert twoport.mason_u(s) == pytest.approx(9 / (0.99 * 0.96))


def test_mason_u_invariant_under_lossless_embedding():
    amplifier = network(STABLE)
    media = skrf.media.DefinedGammaZ0(frequency=amplifier.frequency, z0=50)
    embedded = media.inductor(30e-12) ** amplifier ** media.shunt_capacitor(20e-15)
    assert twoport.mason_u(embedded) == pytest.approx(twoport.mason_u(amplifier), rel=1e-9)
    assert abs(embedded.s[0, 1, 0]) != pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("u, expected", [(1.0, 1.0), (2.0, 3 + 2 * np.sqrt(2)),
                                         (4.0, 7 + 4 * np.sqrt(3))])
def test_gmax_from_u(u, expected):
    assert twoport.gmax_from_u(u) == pytest.approx(expected)


def test_gmax_undefined_below_unity_u():
    assert np.isnan(twoport.gmax_from_u(0.5))


#-------------------------------------------------------------------------------
# Port voltages
#-------------------------------------------------------------------------------

def test_port_voltages_of_matched_attenuator():
    s = twoport.s_from_port_voltages(0.5, 0.25, 0.25, 0.5)
    assert s == pytest.approx(np.array([[0, 0.5], [0.5, 0]]))


def test_port_voltages_keep_direction():
    s = twoport.s_from_port_voltages(0.5, 1.5, 0.01, 0.5)
    assert s[1, 0] == pytest.approx(3.0)
    assert s[0, 1] == pytest.approx(0.02)


#-------------------------------------------------------------------------------
# Refused inputs
#-------------------------------------------------------------------------------

WITH_NAN = np.array([[0.1, np.nan], [3.0, 0.2]], dtype=complex)


@pytest.mark.parametrize("function", [twoport.delta, twoport.rollet_k, twoport.mu,
                                      twoport.mason_u, twoport.gmax, twoport.mag_msg])
def test_nan_s_parameters_fail(function):
    with pytest.raises(MeasurementError, match="NaN"):
        function(WITH_NAN)


@pytest.mark.parametrize("function, argument", [
    (twoport.gmax_from_u, np.nan), (twoport.db10, np.nan), (twoport.db20, np.inf)])
def test_nan_scalars_fail(function, argument):
    with pytest.raises(MeasurementError, match="NaN"):
        function(argument)


def test_nan_port_voltage_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        twoport.s_from_port_voltages(0.5, np.nan, 0.25, 0.5)


def test_three_port_fails():
    with pytest.raises(MeasurementError, match="two-port"):
        twoport.mu(np.eye(3, dtype=complex))

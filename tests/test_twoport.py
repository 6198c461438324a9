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
# Gain bound under lossless embedding
#-------------------------------------------------------------------------------

# S21/S12 = -40, negative real, so MAG meets the bound. By hand Delta = 0.19,
# K = (0.82 + 0.0361) / 0.2 and U = |k - 1|^2 / 2 (|k| K - Re k) = 1681 / 80 (K + 1).
BEST_PHASE = np.array([[0.3, 0.05], [-2.0, 0.3]], dtype=complex)
BEST_PHASE_K = 0.8561 / 0.2


def test_u_and_k_of_best_phase_two_port():
    assert twoport.rollet_k(BEST_PHASE) == pytest.approx(BEST_PHASE_K)
    assert twoport.mason_u(BEST_PHASE) == pytest.approx(1681 / (80 * (BEST_PHASE_K + 1)))


def test_mag_bound_met_at_best_phase():
    u = twoport.mason_u(BEST_PHASE)
    assert twoport.mag_bound_from_u(u, BEST_PHASE_K) == pytest.approx(
        40 / (BEST_PHASE_K + np.sqrt(BEST_PHASE_K ** 2 - 1)))
    assert twoport.mag_bound_from_u(u, BEST_PHASE_K) == pytest.approx(
        twoport.mag_msg(BEST_PHASE))


def test_mag_bound_hand_values():
    # U = 2, K = 2: a = 5, so (5 + 2 sqrt 6) / (2 + sqrt 3)
    assert twoport.mag_bound_from_u(2.0, 2.0) == pytest.approx(
        (5 + 2 * np.sqrt(6)) / (2 + np.sqrt(3)))
    assert twoport.mag_bound_from_u(2.0, 1.0) == pytest.approx(3 + 2 * np.sqrt(2))
    assert twoport.mag_bound_from_u(2.0, np.inf) == pytest.approx(2.0)
    assert twoport.mag_bound_from_u(2.0, 1e6) == pytest.approx(2.0, rel=1e-5)


def test_mag_bound_falls_with_k():
    bounds = twoport.mag_bound_from_u(2.0, [1.0, 1.5, 3.0, np.inf])
    assert np.all(np.diff(bounds) < 0)


def test_no_lossless_feedback_beats_the_bound_and_some_beat_u():
    # unilateral device, g = 20 mS at each port and gm = 200 mS, so U = 25
    device = np.array([[0.02, 0], [0.2, 0.02]], dtype=complex)
    above_u = 0
    for susceptance in np.linspace(-4e-3, 4e-3, 16):
        for reactance in np.linspace(-10, 10, 21):
            feedback = np.array([[1, -1], [-1, 1]]) * 1j * susceptance
            z = np.linalg.inv(device + feedback) + 1j * reactance
            s = skrf.network.z2s(z[None], 50)[0]
            u = twoport.mason_u(s)
            k = twoport.rollet_k(s)
            assert u == pytest.approx(25.0, rel=1e-9)
            if k < 1:
                continue
            assert twoport.mag_msg(s) <= twoport.mag_bound_from_u(u, k) * (1 + 1e-9)
            above_u += twoport.mag_msg(s) > 25.0
    assert above_u > 0


def test_mag_bound_undefined_below_unity_u():
    assert np.isnan(twoport.mag_bound_from_u(0.5, 2.0))


@pytest.mark.parametrize("u, k", [(2.0, 0.9), (2.0, np.nan), (np.nan, 2.0)])
def test_mag_bound_refuses(u, k):
    with pytest.raises(MeasurementError):
        twoport.mag_bound_from_u(u, k)


#-------------------------------------------------------------------------------
# Embedding
#-------------------------------------------------------------------------------

UNILATERAL_Y = np.array([[0.02, 0], [0.2, 0.02]], dtype=complex)


def test_embed_y_nothing_added():
    assert twoport.embed_y(UNILATERAL_Y, 0, 0) == pytest.approx(UNILATERAL_Y)


def test_embed_y_feedback_by_hand():
    expected = np.array([[0.02 + 0.01j, -0.01j], [0.2 - 0.01j, 0.02 + 0.01j]])
    assert twoport.embed_y(UNILATERAL_Y, 0.01j, 0) == pytest.approx(expected)


def test_embed_y_common_return_by_hand():
    # Z = [[50, 0], [-500, 50]], plus 10 ohm in each entry, inverted by hand
    expected = np.array([[60, -10], [490, 60]]) / (60 * 60 + 4900)
    assert twoport.embed_y(UNILATERAL_Y, 0, 10) == pytest.approx(expected)


def test_embed_y_order_of_feedback_and_common_return_is_one_circuit():
    # the feedback element joins the port nodes, so it may go on either side of the common return
    degenerated = twoport.embed_y(UNILATERAL_Y, 0, 5j)
    assert twoport.embed_y(UNILATERAL_Y, 0.004j, 5j) == pytest.approx(
        degenerated + 0.004j * np.array([[1, -1], [-1, 1]]))


def test_embed_y_keeps_u():
    bare = skrf.network.y2s(UNILATERAL_Y[None], 50)[0]
    embedded = skrf.network.y2s(twoport.embed_y(UNILATERAL_Y, 0.0015j, -4j)[None], 50)[0]
    assert twoport.mason_u(embedded) == pytest.approx(twoport.mason_u(bare), rel=1e-9)
    assert twoport.mason_u(bare) == pytest.approx(25.0)


@pytest.mark.parametrize("y, feedback, common", [
    (np.full((2, 2), np.nan, dtype=complex), 0, 0),
    (UNILATERAL_Y, np.nan, 0),
    (np.eye(3, dtype=complex), 0, 0),
    (np.zeros((2, 2), dtype=complex), 0, 1),
])
def test_embed_y_refuses(y, feedback, common):
    with pytest.raises(MeasurementError):
        twoport.embed_y(y, feedback, common)


#-------------------------------------------------------------------------------
# Least loss of a passive two-port
#-------------------------------------------------------------------------------

def tee_attenuator(impedance):
    """6 dB tee matched to impedance, as S between 50 ohm ports."""
    series, shunt = impedance / 3, 4 * impedance / 3
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)
    return skrf.network.z2s(z[None], 50)[0]


def test_least_loss_of_matched_attenuator():
    assert twoport.least_loss(tee_attenuator(50.0)) == pytest.approx(4.0)


def test_least_loss_of_mismatched_attenuator():
    # matched to 100 ohm: 50 ohm ports lose more than 4, its least loss stays 4
    s = tee_attenuator(100.0)
    assert abs(s[1, 0]) ** -2 > 4.1
    assert twoport.least_loss(s) == pytest.approx(4.0)


def test_least_loss_of_lossless_line():
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency(180, 180, 1, unit="GHz"),
                                      z0=50)
    line = media.inductor(40e-12) ** media.shunt_capacitor(10e-15)
    assert twoport.least_loss(line) == pytest.approx([1.0], abs=1e-9)


def test_least_loss_of_amplifier_fails():
    with pytest.raises(MeasurementError, match="not passive"):
        twoport.least_loss(STABLE)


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

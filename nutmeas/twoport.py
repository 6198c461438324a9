#-------------------------------------------------------------------------------
# twoport.py  two-port gains, stability factors and port voltages
#-------------------------------------------------------------------------------
import numpy as np
import skrf

from nutmeas import MeasurementError, require_finite

Z0 = 50.0


def s_matrix(network_or_s):
    """S as an array of shape (..., 2, 2), from a Network or an array."""
    if isinstance(network_or_s, skrf.Network):
        s = network_or_s.s
    else:
        s = np.asarray(network_or_s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"S has shape {s.shape}, not that of a two-port")
    require_finite("S-parameters", s)
    return s


def _terms(network_or_s):
    s = s_matrix(network_or_s)
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


#-------------------------------------------------------------------------------
# Port voltages to S
#-------------------------------------------------------------------------------

def s_from_port_voltages(v1_drive1, v2_drive1, v1_drive2, v2_drive2):
    """S from the port voltages of two runs, each driving one port by a 1 V EMF behind Z0.

    With a 1 V EMF the incident wave at the driven port is 1/2, so the driven
    port reads (1 + Sii) / 2 and the other port Sji / 2.
    """
    v1_drive1, v2_drive1, v1_drive2, v2_drive2 = (
        np.asarray(v, dtype=complex) for v in (v1_drive1, v2_drive1, v1_drive2, v2_drive2))
    require_finite("port voltages", v1_drive1, v2_drive1, v1_drive2, v2_drive2)
    s = np.empty(v1_drive1.shape + (2, 2), dtype=complex)
    s[..., 0, 0] = 2 * v1_drive1 - 1
    s[..., 1, 0] = 2 * v2_drive1
    s[..., 0, 1] = 2 * v1_drive2
    s[..., 1, 1] = 2 * v2_drive2 - 1
    return s


def network_from_port_voltages(frequency_hz, v1_drive1, v2_drive1, v1_drive2, v2_drive2,
                               name="dut"):
    s = s_from_port_voltages(v1_drive1, v2_drive1, v1_drive2, v2_drive2)
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz, dtype=float), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name=name)


#-------------------------------------------------------------------------------
# Stability
#-------------------------------------------------------------------------------

def delta(network_or_s):
    s11, s12, s21, s22 = _terms(network_or_s)
    return s11 * s22 - s12 * s21


def rollet_k(network_or_s):
    s11, s12, s21, s22 = _terms(network_or_s)
    d = delta(network_or_s)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))


def mu(network_or_s):
    """Edwards-Sinsky mu; above 1 at every frequency means unconditionally stable."""
    s11, s12, s21, s22 = _terms(network_or_s)
    d = delta(network_or_s)
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * d) + abs(s12 * s21))


#-------------------------------------------------------------------------------
# Gains
#-------------------------------------------------------------------------------

def y_matrix(network_or_s, z0=Z0):
    s = s_matrix(network_or_s)
    return skrf.network.s2y(s.reshape(-1, 2, 2), z0).reshape(s.shape)


def embed_y(y, feedback_admittance, common_impedance):
    """Y of a two-port with an admittance from port 1 to port 2 and an
    impedance in its common return, both of shape (...) like Y's leading axes."""
    y = np.asarray(y, dtype=complex)
    feedback = np.asarray(feedback_admittance, dtype=complex)[..., None, None]
    common = np.asarray(common_impedance, dtype=complex)[..., None, None]
    require_finite("embed_y", y, feedback, common)
    if y.shape[-2:] != (2, 2):
        raise MeasurementError(f"Y has shape {y.shape}, not that of a two-port")
    with_feedback = y + feedback * np.array([[1, -1], [-1, 1]])
    try:
        z = np.linalg.inv(with_feedback) + common * np.ones((2, 2))
        return np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise MeasurementError("the embedded two-port has no Y or no Z") from None


def mason_u(network_or_s, z0=Z0):
    """Mason's unilateral gain, U = |Y21 - Y12|^2 / 4 (G11 G22 - G12 G21)."""
    y = y_matrix(network_or_s, z0)
    g = y.real
    return (abs(y[..., 1, 0] - y[..., 0, 1]) ** 2
            / (4 * (g[..., 0, 0] * g[..., 1, 1] - g[..., 0, 1] * g[..., 1, 0])))


def gmax_from_u(u):
    """Gmax = (2U - 1) + 2 sqrt(U (U - 1)); NaN where U < 1 (above fmax).

    Broadband Sub-THz Low Noise Amplifier Design in Silicon, Section 2.3.5.
    """
    u = np.asarray(u, dtype=float)
    require_finite("Mason's U", u)
    root = np.sqrt(np.where(u >= 1, u * (u - 1), np.nan))
    return (2 * u - 1) + 2 * root


def gmax(network_or_s, z0=Z0):
    return gmax_from_u(mason_u(network_or_s, z0))


def mag_bound_from_u(u, k):
    """Most MAG that a lossless reciprocal embedding gives at stability factor K.

    U is fixed by the device, and MAG is largest where S21/S12 is negative
    real, with |S21/S12| = a + sqrt(a^2 - 1) and a = U (K + 1) - 1. K = 1 gives
    Gmax and an infinite K gives U. NaN where U < 1.
    """
    u = np.asarray(u, dtype=float)
    k = np.asarray(k, dtype=float)
    require_finite("Mason's U", u)
    if np.any(np.isnan(k)) or np.any(k < 1):
        raise MeasurementError("a stability factor is NaN or below 1")
    usable = u >= 1
    finite = np.isfinite(k)
    k_finite = np.where(finite, k, 1.0)
    a = np.where(usable, u * (k_finite + 1) - 1, 1.0)
    ratio = a + np.sqrt(a ** 2 - 1)
    bound = np.where(finite, ratio / (k_finite + np.sqrt(k_finite ** 2 - 1)), u)
    return np.where(usable, bound, np.nan)


def mag_msg(network_or_s):
    """MAG = |S21/S12| / (K + sqrt(K^2 - 1)) where K > 1, else MSG = |S21/S12|.

    The form K - sqrt(K^2 - 1) is the same value but cancels away its digits
    at large K, the nearly unilateral two-ports of a density sweep.
    """
    s11, s12, s21, s22 = _terms(network_or_s)
    if np.any(s12 == 0):
        raise MeasurementError("S12 is zero, so MAG and MSG are unbounded")
    k = rollet_k(network_or_s)
    ratio = abs(s21 / s12)
    root = np.sqrt(np.where(k > 1, k ** 2 - 1, 0.0))
    return np.where(k > 1, ratio / (k + root), ratio)


def least_loss(network_or_s, tolerance=1e-9):
    """1 / MAG of a passive two-port, its loss between conjugate-matched ports.

    No source or load gives a passive two-port less loss than this.
    """
    gain = mag_msg(network_or_s)
    if np.any(gain > 1 + tolerance):
        raise MeasurementError("the two-port has gain, so it is not passive")
    return 1 / gain


def db10(power_ratio):
    require_finite("power ratio", power_ratio)
    return 10 * np.log10(power_ratio)


def db20(amplitude):
    require_finite("amplitude", amplitude)
    return 20 * np.log10(np.abs(amplitude))

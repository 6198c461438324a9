#-------------------------------------------------------------------------------
# noiseparams.py  noise factor and noise-parameter fit
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite

# ngspice 45 computes thermal noise with this value, not the exact 1.380649e-23.
# Taking the source's 4kTR out with another value leaves F just under 1 for a
# lossless network away from 290 K.
BOLTZMANN = 1.38064852e-23
T0 = 290.0
KELVIN = 273.15


def noise_factor_from_inoise(inoise, temp_c, r_source=50.0):
    """F referred to T0 from the noise referred to a source EMF behind r_source.

    inoise holds the source resistor's own 4kTR at the simulation temperature,
    which is taken out before the rest is referred to T0. For a complex source
    impedance, r_source is its real part.
    """
    require_finite("noise_factor_from_inoise", inoise, temp_c, r_source)
    t = temp_c + KELVIN
    if t <= 0:
        raise MeasurementError(f"temperature {temp_c:g} C is below absolute zero")
    if r_source <= 0:
        raise MeasurementError(f"source resistance {r_source:g} ohm is not positive")

    # ngspice writes a density's magnitude, so a negative one is a garbled table
    # that squaring would hide.
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise < 0):
        raise MeasurementError("a noise density is negative")
    return 1 + (inoise ** 2 - 4 * BOLTZMANN * t * r_source) / (4 * BOLTZMANN * T0 * r_source)


def admittance_from_gamma(gamma, z0=50.0):
    gamma = np.asarray(gamma, dtype=complex)
    require_finite("admittance_from_gamma", gamma, z0)
    if z0 <= 0:
        raise MeasurementError(f"reference impedance {z0:g} ohm is not positive")
    if np.any(abs(gamma) >= 1):
        raise MeasurementError("a source reflection of magnitude 1 or more leaves no source conductance")
    return (1 - gamma) / (1 + gamma) / z0


def noise_factor(fmin, rn, yopt, ys):
    """F = Fmin + (Rn / Gs) |Ys - Yopt|^2."""
    ys = np.asarray(ys, dtype=complex)
    require_finite("noise_factor", fmin, rn, yopt, ys)
    if np.any(ys.real <= 0):
        raise MeasurementError("a source conductance is not positive")
    return fmin + rn / ys.real * abs(ys - yopt) ** 2


#-------------------------------------------------------------------------------
# Fit
#-------------------------------------------------------------------------------

def fit_noise_parameters(ys, f):
    """Least-squares Fmin, Rn (ohm) and Yopt (S) from linear F at source admittances Ys.

    The model is linear in A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2 and
    D = -2 Rn Bopt, with F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs.
    """
    ys = np.asarray(ys, dtype=complex).ravel()
    f = np.asarray(f, dtype=float).ravel()
    if ys.size != f.size:
        raise MeasurementError(f"{ys.size} admittances against {f.size} noise factors")
    if ys.size < 4:
        raise MeasurementError(f"{ys.size} source admittances, the fit needs four or more")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(f))):
        raise MeasurementError("a source admittance or noise factor is not finite")
    gs, bs = ys.real, ys.imag
    if np.any(gs <= 0):
        raise MeasurementError("a source conductance is not positive")

    basis = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
    scale = np.abs(basis).max(axis=0)
    scale[scale == 0] = 1
    if np.linalg.matrix_rank(basis / scale, tol=1e-9) < 4:
        raise MeasurementError("singular fit: the source admittances do not span the model")
    (a, b, c, d), *_ = np.linalg.lstsq(basis / scale, f, rcond=None)
    a, b, c, d = np.array([a, b, c, d]) / scale

    rn = b
    if rn <= 0:
        raise MeasurementError(f"fit gives a noise resistance of {rn:g} ohm")
    bopt = -d / (2 * rn)
    gopt_squared = c / rn - bopt ** 2
    if gopt_squared <= 0:
        raise MeasurementError("fit gives no positive optimum conductance")
    gopt = np.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    return fmin, rn, complex(gopt, bopt)

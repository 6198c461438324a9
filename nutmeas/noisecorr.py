#-------------------------------------------------------------------------------
# noisecorr.py  noise parameters from Y and its correlation matrix
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite

# ngspice 45 writes its thermal noise with this constant, not the exact
# 1.380649e-23, so a passive network read with the exact one falls just below
# F = 1 away from 290 K.
BOLTZMANN_NGSPICE = 1.38064852e-23
T0 = 290.0


def _matrices(y, cy):
    y = np.asarray(y, dtype=complex)
    cy = np.asarray(cy, dtype=complex)
    if y.shape[-2:] != (2, 2) or cy.shape != y.shape:
        raise MeasurementError(f"Y {y.shape} and Cy {cy.shape} are not matching 2 x 2 stacks")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(cy))):
        raise MeasurementError("Y or Cy holds NaN or infinity")
    if np.any(np.abs(y[..., 1, 0]) == 0):
        raise MeasurementError("Y21 is zero, so the two-port has no chain form")
    hermitian = np.abs(cy - np.conj(np.swapaxes(cy, -1, -2)))
    if np.any(hermitian > 1e-6 * np.abs(cy).max(axis=(-1, -2), keepdims=True)):
        raise MeasurementError("Cy is not Hermitian")
    return y, cy


#-------------------------------------------------------------------------------
# chain form
#-------------------------------------------------------------------------------

def chain_from_y(y):
    """ABCD matrix of a two-port from its Y matrix."""
    y = np.asarray(y, dtype=complex)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    abcd = np.empty_like(y)
    abcd[..., 0, 0] = -y22 / y21
    abcd[..., 0, 1] = -1 / y21
    abcd[..., 1, 0] = -(y11 * y22 - y12 * y21) / y21
    abcd[..., 1, 1] = -y11 / y21
    return abcd


def chain_correlation(y, cy):
    """Correlation of the input noise voltage and current, <[v, i] [v, i]^H>."""
    y, cy = _matrices(y, cy)
    abcd = chain_from_y(y)
    transform = np.zeros_like(y)
    transform[..., 0, 1] = abcd[..., 0, 1]
    transform[..., 1, 0] = 1
    transform[..., 1, 1] = abcd[..., 1, 1]
    return transform @ cy @ np.conj(np.swapaxes(transform, -1, -2))


#-------------------------------------------------------------------------------
# noise parameters
#-------------------------------------------------------------------------------

def noise_parameters(y, cy, boltzmann=BOLTZMANN_NGSPICE):
    """Fmin, Rn (ohm) and Yopt (S) referred to 290 K.

    Cy holds single-sided spectral densities, 4 k T Re(Y) for a passive
    network at T, as ngspice's sp analysis writes them.
    """
    ca = chain_correlation(y, cy)
    cvv, cii, cvi = ca[..., 0, 0].real, ca[..., 1, 1].real, ca[..., 0, 1]
    if np.any(cvv <= 0):
        raise MeasurementError("the input noise voltage is not positive")
    root = cvv * cii - cvi.imag ** 2
    if np.any(root < -1e-9 * cvv * cii):
        raise MeasurementError("the chain correlation is not positive semidefinite")
    root = np.sqrt(np.maximum(root, 0))
    fmin = 1 + (cvi.real + root) / (2 * boltzmann * T0)
    rn = cvv / (4 * boltzmann * T0)
    yopt = (root + 1j * cvi.imag) / cvv
    return fmin, rn, yopt


def source_admittance(ys):
    ys = np.asarray(ys, dtype=complex)
    require_finite("source admittance", ys)
    if np.any(ys.real <= 0):
        raise MeasurementError("a source conductance is not positive")
    return ys


def noise_factor(y, cy, ys, boltzmann=BOLTZMANN_NGSPICE):
    """F at source admittance Ys, referred to 290 K."""
    ca = chain_correlation(y, cy)
    ys = source_admittance(ys)
    excess = (ca[..., 1, 1].real + abs(ys) ** 2 * ca[..., 0, 0].real
              + 2 * (ys * ca[..., 0, 1]).real)
    return 1 + excess / (4 * boltzmann * T0 * ys.real)


def available_gain(y, ys):
    """Available gain of a two-port fed from source admittance Ys."""
    y = np.asarray(y, dtype=complex)
    require_finite("available_gain", y)
    ys = source_admittance(ys)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    yout = y22 - y12 * y21 / (y11 + ys)
    return abs(y21 / (y11 + ys)) ** 2 * ys.real / yout.real


def least_noise_measure(y, cy, boltzmann=BOLTZMANN_NGSPICE):
    """M_min, the largest eigenvalue of the characteristic noise matrix.

    N = -(Y + Y^H)^-1 Cy / (2 k T0) (Haus and Adler). An amplifier has one
    positive eigenvalue, its least noise measure over every lossless embedding.
    A passive network at temperature T gives -T / T0 twice.
    """
    y, cy = _matrices(y, cy)
    hermitian_part = y + np.conj(np.swapaxes(y, -1, -2))
    if np.any(np.abs(np.linalg.det(hermitian_part)) == 0):
        raise MeasurementError("Y + Y^H is singular")
    matrix = -np.linalg.solve(hermitian_part, cy) / (2 * boltzmann * T0)
    return np.linalg.eigvals(matrix).real.max(axis=-1)

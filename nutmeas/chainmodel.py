#-------------------------------------------------------------------------------
# chainmodel.py  block two-ports and parameter table for the model
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite
from nutmeas import noisecorr
from nutmeas.sweep import index_at
from nutmeas.wrdata import need, read_table

# A passive block's Cy may carry round-off of this share of its largest entry
# where it should be exactly Hermitian.
HERMITIAN_TOLERANCE = 1e-6


#-------------------------------------------------------------------------------
# sp tables
#-------------------------------------------------------------------------------

def sp_ports(path, ports, frequency):
    """Y and Cy among the given ports (1-based, in that order) at one frequency.

    The table is ngspice's wrdata of an `sp ... 1` run, with vectors Y_i_j and
    Cy_i_j. Every entry among the ports must be present.
    """
    columns = read_table(path)
    sweep = need(path, columns, "frequency", complex_valued=False)
    point = index_at(sweep, frequency)
    size = len(ports)
    if size == 0 or len(set(ports)) != size:
        raise MeasurementError(f"{path}: ports {ports} are empty or repeated")
    y = np.empty((size, size), dtype=complex)
    cy = np.empty((size, size), dtype=complex)
    for row, first in enumerate(ports):
        for column, second in enumerate(ports):
            y[row, column] = need(path, columns, f"y_{first}_{second}", complex_valued=True)[point]
            cy[row, column] = need(path, columns, f"cy_{first}_{second}", complex_valued=True)[point]
    return y, cy


#-------------------------------------------------------------------------------
# chain blocks
#-------------------------------------------------------------------------------

def twoport_block(y, cy):
    """ABCD matrix and input-referred noise correlation of a two-port.

    The correlation is <[v, i] [v, i]^H> of a noise voltage in series with and
    a noise current across the input, so a chain's noise adds as
    N = N1 + A1 N2 A1^H.
    """
    y = np.asarray(y, dtype=complex)
    cy = np.asarray(cy, dtype=complex)
    if y.shape != (2, 2):
        raise MeasurementError(f"Y has shape {y.shape}, not that of a two-port")
    require_finite("twoport_block", y, cy)
    return noisecorr.chain_from_y(y), noisecorr.chain_correlation(y, cy)


def terminate_last_port(y, cy, y_load, cy_load):
    """Y and Cy of an n-port whose last port is closed by a one-port.

    The one-port's noise current adds to the last port's, and the port's node
    is then eliminated: Y' = Yaa - Yab Yba / (Ybb + YL), and the noise
    currents of the other ports take -Yab / (Ybb + YL) of the last one's.
    """
    y = np.asarray(y, dtype=complex)
    cy = np.asarray(cy, dtype=complex)
    if y.ndim != 2 or y.shape[0] != y.shape[1] or y.shape[0] < 2 or cy.shape != y.shape:
        raise MeasurementError(f"Y {y.shape} and Cy {cy.shape} are not one square n-port")
    require_finite("terminate_last_port", y, cy, y_load, cy_load)
    y_load = complex(y_load)
    cy_load = complex(cy_load)
    if y_load.real < 0 or cy_load.real < 0 or abs(cy_load.imag) > HERMITIAN_TOLERANCE * abs(cy_load):
        raise MeasurementError(f"the load {y_load:.4g} S with noise {cy_load:.4g} is not passive")
    closed = y[-1, -1] + y_load
    if closed == 0:
        raise MeasurementError("the closed port has no admittance to ground")
    transfer = np.hstack([np.eye(y.shape[0] - 1), -y[:-1, -1:] / closed])
    noise = cy.copy()
    noise[-1, -1] += cy_load.real
    reduced = y[:-1, :-1] - np.outer(y[:-1, -1], y[-1, :-1]) / closed
    return reduced, transfer @ noise @ transfer.conj().T


def shunt_block(y, cy):
    """A one-port of admittance y across the line, with its noise current cy."""
    require_finite("shunt_block", y, cy)
    y = complex(y)
    cy = complex(cy)
    if abs(cy.imag) > HERMITIAN_TOLERANCE * abs(cy) or cy.real < 0:
        raise MeasurementError(f"a one-port's noise {cy:.4g} is not a real power")
    if y.real < 0:
        raise MeasurementError(f"a one-port's conductance {y.real:.4g} S is negative")
    abcd = np.array([[1, 0], [y, 1]], dtype=complex)
    ca = np.array([[0, 0], [0, cy.real]], dtype=complex)
    return abcd, ca


#-------------------------------------------------------------------------------
# parameter table
#-------------------------------------------------------------------------------

def block_line(index, name, abcd, ca):
    """One line of the model's table: A B C D as real and imaginary parts, then cvv cii cvi."""
    abcd = np.asarray(abcd, dtype=complex)
    ca = np.asarray(ca, dtype=complex)
    require_finite(f"block {name}", abcd, ca)
    if not name.isidentifier():
        raise MeasurementError(f"block name {name!r} is not one word")
    scale = max(abs(ca[0, 0]), abs(ca[1, 1]), 1e-300)
    if abs(ca[0, 0].imag) > HERMITIAN_TOLERANCE * scale or abs(ca[1, 1].imag) > HERMITIAN_TOLERANCE * scale:
        raise MeasurementError(f"block {name}: noise correlation has a complex diagonal")
    values = [abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]]
    numbers = [part for value in values for part in (value.real, value.imag)]
    numbers += [ca[0, 0].real, ca[1, 1].real, ca[0, 1].real, ca[0, 1].imag]
    return f"block {index} {name} " + " ".join(f"{number:.12e}" for number in numbers)


def detector_line(quiet_v, tau_ns, points):
    """The detector's line: quiet DET, time constant, then two (amplitude, rise) points at IN."""
    points = [tuple(point) for point in points]
    require_finite("detector", quiet_v, tau_ns, points)
    if tau_ns <= 0:
        raise MeasurementError(f"detector time constant {tau_ns:g} ns is not positive")
    if len(points) != 2 or any(len(point) != 2 for point in points):
        raise MeasurementError(f"the detector needs two (amplitude, rise) points, not {points}")
    for amplitude, rise in points:
        if amplitude <= 0 or rise <= 0:
            raise MeasurementError(f"detector point ({amplitude:g} V, {rise:g} V) is not a rise")
    numbers = [quiet_v, tau_ns] + [value for point in points for value in point]
    return "detector " + " ".join(f"{number:.12e}" for number in numbers)

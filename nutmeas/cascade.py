#-------------------------------------------------------------------------------
# cascade.py  gain and noise of a chain of blocks
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite
from nutmeas.noisecorr import T0


def passive_noise_factor(loss, kelvin):
    """F of a passive network of available loss L at temperature T, referred to T0."""
    loss = np.asarray(loss, dtype=float)
    require_finite("passive_noise_factor", loss, kelvin)
    if np.any(loss < 1):
        raise MeasurementError("a passive network's loss is below 1")
    if kelvin <= 0:
        raise MeasurementError(f"temperature {kelvin:g} K is not usable")
    return 1 + (loss - 1) * kelvin / T0


def friis(gains, factors):
    """Gain and F of the chain up to and including each block, first block first.

    gains are available gains and factors noise factors, both linear.
    """
    gains = np.asarray(gains, dtype=float)
    factors = np.asarray(factors, dtype=float)
    require_finite("friis", gains, factors)
    if gains.ndim != 1 or gains.size == 0 or gains.shape != factors.shape:
        raise MeasurementError(f"{gains.shape} gains and {factors.shape} noise factors "
                               "do not describe one chain")
    if np.any(gains <= 0):
        raise MeasurementError("a block's gain is not positive")
    if np.any(factors < 1):
        raise MeasurementError("a block's noise factor is below 1")
    gain_before = np.concatenate(([1.0], np.cumprod(gains)[:-1]))
    return np.cumprod(gains), 1 + np.cumsum((factors - 1) / gain_before)


def droop_ceiling_db(reach_db, reach_edge_db, droop_db):
    """Most S21 at one frequency under a droop limit, all in dB.

    The chain holds reach_db there and reach_edge_db at the band edge. The peak
    may stand at most droop_db above the edge, so the lesser of reach_db and
    reach_edge_db + droop_db bounds the frequency.
    """
    require_finite("droop_ceiling_db", reach_db, reach_edge_db, droop_db)
    if droop_db < 0:
        raise MeasurementError(f"a droop of {droop_db:g} dB is negative")
    return min(float(reach_db), float(reach_edge_db) + float(droop_db))


def noise_measure_floor(m_min, gain):
    """Least F of an amplifier of available gain G built from stages whose
    least noise measure is M_min, with lossless embeddings: 1 + M_min (1 - 1/G).

    No lossless embedding or interconnection lowers the noise measure below
    the least of its stages' M_min (Haus and Adler).
    """
    m_min = np.asarray(m_min, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if np.any(np.isnan(m_min)) or np.any(np.isnan(gain)) or np.any(np.isinf(m_min)):
        raise MeasurementError("noise_measure_floor: an input holds NaN or infinity")
    if np.any(m_min <= 0) or np.any(gain <= 1):
        raise MeasurementError("the noise measure floor needs M_min above 0 and gain above 1")
    return 1 + m_min * (1 - 1 / gain)

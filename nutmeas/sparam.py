#-------------------------------------------------------------------------------
# sparam.py  S-parameter figures of the sparam bench
#-------------------------------------------------------------------------------
import numpy as np

from nutmeas import MeasurementError, require_finite
from nutmeas import twoport
from nutmeas.sweep import FREQUENCY_TOLERANCE, band, index_at
from nutmeas.wrdata import need, read_table


# a drive EMF that differs from 1 V or 0 V by more than this was not the bench's
DRIVE_TOLERANCE = 1e-9


def check_drive(path, columns, driven):
    """Refuses a run whose recorded port EMFs are not the expected drive.

    The bench writes both port EMFs, v(port1) and v(port2), beside the port
    voltages, so that a run of the other port, or files given in swapped
    order, is refused rather than read as the other direction.
    """
    for port in (1, 2):
        emf = need(path, columns, f"v(port{port})", complex_valued=True)
        expected = 1.0 if port == driven else 0.0
        if np.max(abs(emf - expected)) > DRIVE_TOLERANCE:
            raise MeasurementError(
                f"{path}: port {port} EMF is {abs(emf).max():.4g} V, not {expected:g} V; "
                f"this is not the run that drives port {driven}")


def load_network(sp1_path, sp2_path):
    """Network from the port-1-driven and port-2-driven runs."""
    runs = []
    for driven, path in ((1, sp1_path), (2, sp2_path)):
        columns = read_table(path, min_rows=2)
        frequency = need(path, columns, "frequency", complex_valued=False)
        if np.any(np.diff(frequency) <= 0):
            raise MeasurementError(f"{path}: frequency does not rise")
        check_drive(path, columns, driven)
        runs.append((frequency,
                     need(path, columns, "v(rfin)", complex_valued=True),
                     need(path, columns, "v(rfout)", complex_valued=True)))

    (frequency, v1_drive1, v2_drive1), (frequency_2, v1_drive2, v2_drive2) = runs
    if frequency.shape != frequency_2.shape or not np.allclose(
            frequency, frequency_2, rtol=FREQUENCY_TOLERANCE, atol=0):
        raise MeasurementError(f"{sp1_path} and {sp2_path} hold different frequencies")
    return twoport.network_from_port_voltages(frequency, v1_drive1, v2_drive1,
                                              v1_drive2, v2_drive2)


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def droop_db(frequency, s21_db, f_low, f_high):
    """Peak of S21 over the whole sweep minus its least value in the band."""
    require_finite("droop_db", frequency, s21_db)
    return s21_db.max() - s21_db[band(frequency, f_low, f_high)].min()


def figures(network):
    frequency = network.f
    s21_db = twoport.db20(network.s[:, 1, 0])
    s11_db = twoport.db20(network.s[:, 0, 0])
    result = {
        "s21_180_db":         s21_db[index_at(frequency, 180e9)],
        "droop_150_205_db":   droop_db(frequency, s21_db, 150e9, 205e9),
        "droop_140_220_db":   droop_db(frequency, s21_db, 140e9, 220e9),
        "s11_max_150_205_db": s11_db[band(frequency, 150e9, 205e9)].max(),
        "mu_min_1_300":       twoport.mu(network)[band(frequency, 1e9, 300e9)].min(),
    }
    for name, value in result.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return {name: float(value) for name, value in result.items()}

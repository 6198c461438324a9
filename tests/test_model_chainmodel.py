#-------------------------------------------------------------------------------
# test_model_chainmodel.py  block two-ports for the model
#-------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from nutmeas import MeasurementError
from nutmeas.chainmodel import (block_line, detector_line, shunt_block, sp_ports,
                                terminate_last_port, twoport_block)
from nutmeas.noisecorr import BOLTZMANN_NGSPICE, T0

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
SERIES = os.path.join(CASES, "series_resistor_sp.dat")
L_SECTION = os.path.join(CASES, "l_section_sp.dat")
KT0 = BOLTZMANN_NGSPICE * T0


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_series_resistor_chain_and_noise():
    y, cy = sp_ports(SERIES, [1, 2], 180e9)
    abcd, ca = twoport_block(y, cy)
    assert abcd == pytest.approx(np.array([[1, 10], [0, 1]]), abs=1e-12)
    # a series resistor is a noise voltage of 4kTR and no noise current
    assert ca[0, 0].real == pytest.approx(4 * KT0 * 10, rel=1e-6)
    assert abs(ca[1, 1]) < 1e-9 * abs(ca[0, 0])
    assert abs(ca[0, 1]) < 1e-9 * abs(ca[0, 0])


def test_l_section_in_both_port_orders():
    """20 ohm in series then 5 mS across: A = 1.1, B = 20, C = 5 mS, D = 1."""
    abcd, ca = twoport_block(*sp_ports(L_SECTION, [1, 2], 180e9))
    assert abcd == pytest.approx(np.array([[1.1, 20], [5e-3, 1]]), rel=1e-6)
    # read the other way round the shunt comes first: A = 1, D = 1.1
    swapped, _ = twoport_block(*sp_ports(L_SECTION, [2, 1], 180e9))
    assert swapped == pytest.approx(np.array([[1, 20], [5e-3, 1.1]]), rel=1e-6)
    # from a 50 ohm source at 290 K: F = 1 + 20/50 + 5 mS (50 + 20)^2 / 50
    excess = ca[0, 0].real + 2500 * ca[1, 1].real + 100 * ca[0, 1].real
    assert 1 + excess / (4 * KT0 * 50) == pytest.approx(1 + 0.4 + 5e-3 * 70 ** 2 / 50, rel=1e-6)


def test_rail_closed_by_a_resistor():
    """Two 10 ohm arms meet at port 3, which 50 ohm at 290 K closes.

    By hand Y11 = 0.1 - 0.01 / 0.22 and Y12 = -0.01 / 0.22, and a passive
    network at one temperature keeps Cy = 2kT (Y + Y^H).
    """
    g = 0.1
    y = np.array([[g, 0, -g], [0, g, -g], [-g, -g, 2 * g]], dtype=complex)
    reduced, noise = terminate_last_port(y, 2 * KT0 * (y + y.conj().T), 0.02, 4 * KT0 * 0.02)
    assert reduced == pytest.approx(np.array([[g - 0.01 / 0.22, -0.01 / 0.22],
                                              [-0.01 / 0.22, g - 0.01 / 0.22]]), rel=1e-12)
    assert noise == pytest.approx(2 * KT0 * (reduced + reduced.conj().T), rel=1e-9)


def test_rail_load_noise_counts():
    """A noiseless load leaves only the arms' noise, so Cy falls below 2kT (Y + Y^H)."""
    g = 0.1
    y = np.array([[g, 0, -g], [0, g, -g], [-g, -g, 2 * g]], dtype=complex)
    reduced, noise = terminate_last_port(y, 2 * KT0 * (y + y.conj().T), 0.02, 0.0)
    assert noise[0, 0].real < 0.99 * 4 * KT0 * reduced[0, 0].real


def test_active_rail_load_refused():
    with pytest.raises(MeasurementError, match="not passive"):
        terminate_last_port(np.eye(2), np.eye(2), -0.01, 0.0)


def test_rail_of_a_one_port_refused():
    with pytest.raises(MeasurementError):
        terminate_last_port(np.eye(1), np.eye(1), 0.01, 0.0)


def test_shunt_block():
    abcd, ca = shunt_block(0.02 + 0.01j, 3e-22)
    assert abcd == pytest.approx(np.array([[1, 0], [0.02 + 0.01j, 1]]))
    assert ca == pytest.approx(np.array([[0, 0], [0, 3e-22]]), abs=1e-30)


def test_block_line_round_trip():
    abcd = np.array([[1 + 2j, 3 - 4j], [5e-3 + 6e-3j, -7 + 8j]])
    ca = np.array([[2e-19, 1e-21 - 2e-21j], [1e-21 + 2e-21j, 3e-23]])
    fields = block_line(4, "stage2", abcd, ca).split()
    assert fields[:3] == ["block", "4", "stage2"]
    numbers = [float(field) for field in fields[3:]]
    assert numbers == pytest.approx([1, 2, 3, -4, 5e-3, 6e-3, -7, 8, 2e-19, 3e-23, 1e-21, -2e-21])


def test_detector_line():
    fields = detector_line(0.27, 0.45, [(10e-3, 6.5e-3), (40e-3, 80e-3)]).split()
    assert fields[0] == "detector"
    assert [float(field) for field in fields[1:]] == pytest.approx([0.27, 0.45, 10e-3, 6.5e-3, 40e-3, 80e-3])


#-------------------------------------------------------------------------------
# Refused inputs
#-------------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sp_ports(str(tmp_path / "none.dat"), [1, 2], 180e9)


def test_missing_vector(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(open(SERIES).read().replace("Cy_2_1", "Cy_2_3"))
    with pytest.raises(MeasurementError, match="cy_2_1"):
        sp_ports(str(path), [1, 2], 180e9)


def test_garbled_number(tmp_path):
    path = tmp_path / "garbled.dat"
    text = open(SERIES).read().splitlines()
    fields = text[2].split()
    fields[1] = fields[1][:-1] + "x"
    text[2] = " ".join(fields)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        sp_ports(str(path), [1, 2], 180e9)


def test_frequency_not_swept():
    with pytest.raises(MeasurementError, match="no point"):
        sp_ports(SERIES, [1, 2], 200e9)


def test_repeated_port():
    with pytest.raises(MeasurementError):
        sp_ports(SERIES, [1, 1], 180e9)


def test_shunt_with_negative_conductance():
    with pytest.raises(MeasurementError):
        shunt_block(-0.01 + 0.02j, 1e-22)


def test_block_with_nan():
    with pytest.raises(MeasurementError):
        block_line(0, "input", np.array([[np.nan, 0], [0, 1]]), np.zeros((2, 2)))


def test_noise_correlation_with_nan():
    y = np.array([[0.02, 0], [0.2, 0.02]], dtype=complex)
    cy = 4 * KT0 * np.diag([0.02, 0.02]).astype(complex)
    y_nan = y.copy()
    y_nan[0, 1] = np.nan
    cy_nan = cy.copy()
    cy_nan[1, 1] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        twoport_block(y_nan, cy)
    with pytest.raises(MeasurementError, match="NaN"):
        twoport_block(y, cy_nan)
    with pytest.raises(MeasurementError, match="NaN"):
        terminate_last_port(y, cy, complex(np.nan, 0), 4 * KT0 * 0.02)
    with pytest.raises(MeasurementError, match="NaN"):
        shunt_block(0.01, np.nan)


def test_detector_without_time_constant():
    with pytest.raises(MeasurementError):
        detector_line(0.27, 0.0, [(10e-3, 6.5e-3), (40e-3, 80e-3)])


def test_detector_with_one_point():
    with pytest.raises(MeasurementError):
        detector_line(0.27, 0.45, [(10e-3, 6.5e-3)])


def test_detector_falling_with_power():
    with pytest.raises(MeasurementError):
        detector_line(0.27, 0.45, [(10e-3, 6.5e-3), (40e-3, -1e-3)])

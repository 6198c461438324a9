#-------------------------------------------------------------------------------
# test_model_sv.py  the SystemVerilog model against two-ports worked by hand
#-------------------------------------------------------------------------------
import os
import re
import subprocess

import numpy as np
import pytest

from nutmeas.chainmodel import block_line, detector_line, shunt_block, twoport_block
from nutmeas.noisecorr import BOLTZMANN_NGSPICE, T0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "teststate.sv"),
           os.path.join(ROOT, "model", "nutgbandamp_model.sv"),
           os.path.join(ROOT, "benches", "model", "model_tb.sv")]
NAMES = ["input", "stage1", "net12", "stage2", "net23", "stage3", "net34",
         "stage4", "net45", "stage5", "net56", "stage6", "detector", "output"]
KT0 = BOLTZMANN_NGSPICE * T0

# -35 dBm available from 50 ohm
EMF = np.sqrt(8 * 50 * 1e-3 * 10 ** (-35 / 10))

# 6 dB pi attenuator matched to 50 ohm: 150 ohm, 37.5 ohm, 150 ohm, at 290 K
ATTENUATOR_Y = np.array([[1 / 150 + 1 / 37.5, -1 / 37.5],
                         [-1 / 37.5, 1 / 150 + 1 / 37.5]], dtype=complex)
ATTENUATOR_CY = 2 * KT0 * (ATTENUATOR_Y + ATTENUATOR_Y.conj().T)
THRU = (np.eye(2, dtype=complex), np.zeros((2, 2), dtype=complex))


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + SOURCES, check=True)
    return path


def run(program, folder, blocks=None, detector=(0.3, 0.45, [(10e-3, 1e-3), (20e-3, 4e-3)]), lines=None):
    """Figures that the model prints, or None where the run fails."""
    arguments = ["vvp", "-n", str(program)]
    if blocks is not None or lines is not None:
        if lines is None:
            lines = [block_line(index, NAMES[index], *blocks.get(index, THRU))
                     for index in range(len(NAMES))]
            lines.append(detector_line(*detector))
        path = folder / "parameters.txt"
        path.write_text("\n".join(lines) + "\n")
        arguments.append(f"+model_parameters={path}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        return None
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_attenuator_first(program, tmp_path):
    """A 6 dB matched attenuator at 290 K: S21 -6.02 dB, F = 4, C6 at a quarter of the EMF."""
    figures = run(program, tmp_path, {0: twoport_block(ATTENUATOR_Y, ATTENUATOR_CY)})
    assert figures["model_parameters_read"] == 15
    assert figures["model_s21_180_db"] == pytest.approx(-20 * np.log10(2), abs=1e-4)
    assert figures["model_nf_180_db"] == pytest.approx(10 * np.log10(4), abs=1e-4)
    assert figures["model_det_node_mv"] == pytest.approx(1e3 * EMF / 4, rel=1e-5)


def test_attenuator_last_leaves_c6(program, tmp_path):
    """After C6 the attenuator still sets S21 and F, and C6 sees half the EMF."""
    figures = run(program, tmp_path, {13: twoport_block(ATTENUATOR_Y, ATTENUATOR_CY)})
    assert figures["model_s21_180_db"] == pytest.approx(-20 * np.log10(2), abs=1e-4)
    assert figures["model_nf_180_db"] == pytest.approx(10 * np.log10(4), abs=1e-4)
    assert figures["model_det_node_mv"] == pytest.approx(1e3 * EMF / 2, rel=1e-5)


G_DETECTOR = 1e-3
PARALLEL = 50 * 1000 / 1050
NODE = EMF * PARALLEL / (50 + PARALLEL)


def detector_run(program, tmp_path, points, tau_ns=0.1):
    return run(program, tmp_path, {12: shunt_block(G_DETECTOR, 4 * KT0 * G_DETECTOR)},
               detector=(0.3, tau_ns, points))


def test_detector_shunt(program, tmp_path):
    """1 mS across C6 at 290 K between 50 ohm ports, C6 below both points.

    C6 sits at EMF Zp / (50 + Zp) with Zp = 50 || 1000 ohm (5.49 mV), S21 is
    2 Zp / (50 + Zp), F = 1 + G 50, and the rise follows the square law from
    the lower point: 2 mV (5.49 / 10)^2.
    """
    figures = detector_run(program, tmp_path, [(10e-3, 2e-3), (100e-3, 50e-3)])
    assert figures["model_s21_180_db"] == pytest.approx(20 * np.log10(2 * PARALLEL / (50 + PARALLEL)), abs=1e-5)
    assert figures["model_nf_180_db"] == pytest.approx(10 * np.log10(1 + G_DETECTOR * 50), abs=1e-5)
    assert figures["model_det_node_mv"] == pytest.approx(1e3 * NODE, rel=1e-6)
    assert figures["model_det_quiet_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["model_det_rise_mv"] == pytest.approx(2.0 * (NODE / 10e-3) ** 2, rel=1e-6)


@pytest.mark.parametrize("points", [[(1e-3, 0.05e-3), (20e-3, 8e-3)],
                                    [(20e-3, 8e-3), (1e-3, 0.05e-3)]])
def test_detector_between_points(program, tmp_path, points):
    """Between 1 mV (0.05 mV) and 20 mV (8 mV) the rise follows (V / 1 mV)^(ln 160 / ln 20)."""
    figures = detector_run(program, tmp_path, points)
    exponent = np.log(160) / np.log(20)
    assert figures["model_det_rise_mv"] == pytest.approx(0.05 * (NODE / 1e-3) ** exponent, rel=1e-6)


def test_detector_points_too_close(program, tmp_path):
    """Points 2 % apart give no exponent: the square law from 5 mV (1 mV) holds past them."""
    figures = detector_run(program, tmp_path, [(5e-3, 1e-3), (5.1e-3, 1.5e-3)])
    assert figures["model_det_rise_mv"] == pytest.approx(1.0 * (NODE / 5e-3) ** 2, rel=1e-6)


def test_detector_still_settling(program, tmp_path):
    """With a 1 ns time constant the 2.8 ns tone leaves exp(-2.8) of the rise to go."""
    figures = detector_run(program, tmp_path, [(10e-3, 2e-3), (100e-3, 50e-3)], tau_ns=1.0)
    settled = 2.0 * (NODE / 10e-3) ** 2
    assert figures["model_det_rise_mv"] == pytest.approx(settled * (1 - np.exp(-2.8)), rel=1e-4)


def test_defaults_without_a_table(program, tmp_path):
    figures = run(program, tmp_path)
    assert figures["model_parameters_read"] == 0
    assert figures["model_s21_180_db"] == pytest.approx(0, abs=1e-12)


#-------------------------------------------------------------------------------
# Refused tables
#-------------------------------------------------------------------------------

def test_missing_table(program, tmp_path):
    arguments = ["vvp", "-n", str(program), f"+model_parameters={tmp_path / 'none.txt'}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode != 0


def test_blocks_out_of_order(program, tmp_path):
    lines = [block_line(index, NAMES[index], *THRU) for index in range(len(NAMES))]
    lines[3], lines[4] = lines[4], lines[3]
    lines.append(detector_line(0.3, 0.45, [(10e-3, 1e-3), (20e-3, 4e-3)]))
    assert run(program, tmp_path, lines=lines) is None


def test_truncated_table(program, tmp_path):
    lines = [block_line(index, NAMES[index], *THRU) for index in range(len(NAMES))]
    assert run(program, tmp_path, lines=lines) is None


def test_garbled_number(program, tmp_path):
    lines = [block_line(index, NAMES[index], *THRU) for index in range(len(NAMES))]
    lines.append(detector_line(0.3, 0.45, [(10e-3, 1e-3), (20e-3, 4e-3)]))
    lines[5] = lines[5].replace("e+00", "e+0x", 1)
    assert run(program, tmp_path, lines=lines) is None


def test_detector_line_with_one_point(program, tmp_path):
    lines = [block_line(index, NAMES[index], *THRU) for index in range(len(NAMES))]
    lines.append("detector 3.0e-01 4.5e-01 1.0e-02 1.0e-03")
    assert run(program, tmp_path, lines=lines) is None

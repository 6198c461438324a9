#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# make_cases.py  writes the measurement test inputs in this folder
#-------------------------------------------------------------------------------
"""Writes every .dat file in tests/cases from known two-ports and noise sources.

The files are ngspice wrdata tables (wr_singlescale, wr_vecnames). Run it from
anywhere; test_cases.py checks that the committed files match its output.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

#-------------------------------------------------------------------------------
# Sparse sweep
#-------------------------------------------------------------------------------

# points on and next to every band edge, so an edge taken exclusively or a
# neighbouring point taken instead changes a figure
GRID_GHZ = [1, 50, 100, 139, 140, 141, 149, 150, 151, 170, 180, 190,
            204, 205, 206, 219, 220, 221, 250, 299, 300]
FREQUENCY = np.array(GRID_GHZ, dtype=float) * 1e9

LINE_DELAY = 1.3e-12


def from_db(db):
    return 10 ** (np.asarray(db, dtype=float) / 20)


def profile(base, points):
    values = np.full(FREQUENCY.shape, float(base))
    for ghz, value in points.items():
        values[GRID_GHZ.index(ghz)] = value
    return values


def constant(s11, s12, s21, s22):
    s = np.empty((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


#-------------------------------------------------------------------------------
# Two-ports
#-------------------------------------------------------------------------------

def attenuator():
    """6.02 dB attenuator with a -40 dB match, because an exact match has no finite S11 in dB."""
    return constant(0.01, 0.5, 0.5, 0.01)


def amplifier(edge):
    """A 10 dB amplifier whose worst in-band points sit on one band edge.

    The points just outside each band are worse still, and the sweep's peak
    (13 dB at 100 GHz) lies outside every band.
    """
    if edge == "low":
        s21_db = profile(10, {100: 13, 139: 3, 149: 5, 150: 8, 205: 9, 206: 4, 221: 2})
        s11_db = profile(-15, {149: -3, 150: -6, 205: -8, 206: -2})
    else:
        s21_db = profile(10, {100: 13, 139: 2, 149: 4.5, 150: 9, 205: 7.5, 206: 5, 221: 3})
        s11_db = profile(-15, {149: -2, 150: -8, 205: -5, 206: -3})
    phase = np.exp(-2j * np.pi * FREQUENCY * 20e-12)
    return constant(from_db(s11_db) * phase, from_db(-30) * phase,
                    from_db(s21_db) * phase, from_db(-12) * phase)


def line(impedance, z0=50.0):
    """Lossless line of LINE_DELAY from its ABCD matrix."""
    theta = 2 * np.pi * FREQUENCY * LINE_DELAY
    a, b = np.cos(theta), 1j * impedance * np.sin(theta)
    c, d = 1j * np.sin(theta) / impedance, np.cos(theta)
    denominator = a + b / z0 + c * z0 + d
    return constant((a + b / z0 - c * z0 - d) / denominator,
                    2 * (a * d - b * c) / denominator,
                    2 / denominator,
                    (-a + b / z0 - c * z0 + d) / denominator)


def unstable():
    return constant(0.5, 0.2, 4, 0.5)


def unilateral(edge):
    """S12 = 0, so mu = 1 / |S22| exactly; |S22| peaks on one edge of 1 to 300 GHz."""
    s22 = profile(0.5, {1: 0.8} if edge == "low" else {300: 0.85})
    return constant(0.1, 0, 3, s22)


#-------------------------------------------------------------------------------
# Writers
#-------------------------------------------------------------------------------

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + "".join(f"{value: .8e} " for value in row).rstrip() + "\n")


def write_sparam(folder, stem, s):
    """Port voltages and EMFs of both runs: 1 V behind 50 ohm on one port, 50 ohm on the other."""
    one, zero = np.ones(FREQUENCY.size), np.zeros(FREQUENCY.size)
    runs = {"sp1": ((1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2, one, zero),
            "sp2": (s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2, zero, one)}
    names = ["frequency", "v(rfin)", "v(rfin)", "v(rfout)", "v(rfout)",
             "v(port1)", "v(port1)", "v(port2)", "v(port2)"]
    for run, (v1, v2, emf1, emf2) in runs.items():
        write_table(os.path.join(folder, f"{stem}_{run}.dat"), names,
                    [FREQUENCY, v1.real, v1.imag, v2.real, v2.imag,
                     emf1, zero, emf2, zero])


def write_attenuator_noise(folder, stem, temp_c, loss=4.0, r_source=50.0):
    """Matched attenuator with its source and itself at temp_c and a noiseless load.

    Its output noise is that of a matched resistor at temp_c, so the noise
    referred to the source EMF is 4 k T R times the loss.
    """
    frequency = np.array([170e9, 180e9, 190e9])
    inoise = np.full(frequency.shape, np.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * r_source * loss))
    onoise = inoise / (2 * np.sqrt(loss))
    write_table(os.path.join(folder, f"{stem}.dat"),
                ["frequency", "inoise_spectrum", "onoise_spectrum"],
                [frequency, inoise, onoise])


def write_all(folder):
    write_sparam(folder, "attenuator", attenuator())
    write_sparam(folder, "amplifier_low", amplifier("low"))
    write_sparam(folder, "amplifier_high", amplifier("high"))
    write_sparam(folder, "line50", line(50.0))
    write_sparam(folder, "line70", line(70.0))
    write_sparam(folder, "unstable", unstable())
    write_sparam(folder, "unilateral_low", unilateral("low"))
    write_sparam(folder, "unilateral_high", unilateral("high"))
    write_attenuator_noise(folder, "noise_attenuator_290k", 290.0 - KELVIN)
    write_attenuator_noise(folder, "noise_attenuator_85c", 85.0)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)

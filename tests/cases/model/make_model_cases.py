#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# make_model_cases.py  writes the model's test inputs in this folder
#-------------------------------------------------------------------------------
"""Writes sp tables of known two-ports in ngspice's wrdata form.

test_model_cases.py checks that the committed files match its output.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BOLTZMANN = 1.38064852e-23
T0 = 290.0
FREQUENCY = np.array([179e9, 180e9, 181e9])


def table(vectors):
    """wrdata text of complex vectors named as ngspice names them."""
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row, frequency in enumerate(FREQUENCY):
        numbers = [frequency]
        for values in vectors.values():
            numbers += [values[row].real, values[row].imag]
        lines.append(" " + " ".join(f"{number: .8e}" for number in numbers))
    return "\n".join(lines) + "\n"


def thermal(y):
    return 2 * BOLTZMANN * T0 * (y + y.conj().T)


def sp_vectors(y, cy):
    vectors = {}
    size = y.shape[0]
    for first in range(size):
        for second in range(size):
            vectors[f"Y_{first + 1}_{second + 1}"] = np.full(FREQUENCY.size, y[first, second])
    for first in range(size):
        for second in range(size):
            vectors[f"Cy_{first + 1}_{second + 1}"] = np.full(FREQUENCY.size, cy[first, second])
    return vectors


def series_resistor():
    """10 ohm in series at 290 K."""
    g = 1 / 10.0
    y = np.array([[g, -g], [-g, g]], dtype=complex)
    return y, thermal(y)


def l_section():
    """20 ohm in series, then 5 mS across the output, at 290 K."""
    z = 20.0
    g = 5e-3
    abcd = np.array([[1, z], [0, 1]]) @ np.array([[1, 0], [g, 1]])
    a, b, c, d = abcd.ravel()
    y = np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]], dtype=complex)
    return y, thermal(y)


CASES = {
    "series_resistor_sp.dat": series_resistor,
    "l_section_sp.dat": l_section,
}


def write_all(folder):
    for name, maker in CASES.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(table(sp_vectors(*maker())))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)

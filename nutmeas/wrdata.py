#-------------------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
#-------------------------------------------------------------------------------
import os
import re

import numpy as np

from nutmeas import MeasurementError

# wrdata writes every number in full exponent form (1.0000000000e+09), so a
# number in any shorter form was cut short.
FULL_NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d{2,3}")


def read_table(path, min_rows=1):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (lower case) to an array. A name that heads
    two neighbouring columns is a complex vector (real, imaginary).
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut short (no line end)")

    header = [name.lower() for name in lines[0]]
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, needs {min_rows} or more")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} fields against {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds NaN or infinity")
    for number, row in enumerate(rows, start=2):
        for field in row:
            if not FULL_NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}: line {number} holds {field!r}, a number cut short")

    return _columns(path, header, data)


def _columns(path, header, data):
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def need(path, columns, name, complex_valued):
    """One named vector, checked for its type."""
    if name not in columns:
        raise MeasurementError(f"{path}: no vector {name} (has {', '.join(columns)})")
    vector = columns[name]
    if np.iscomplexobj(vector) != complex_valued:
        kind = "complex" if complex_valued else "real"
        raise MeasurementError(f"{path}: vector {name} is not {kind}")
    return vector


def run_file(name):
    """Path of a file in the signoff run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {text!r}")
    return value

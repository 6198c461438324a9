#-------------------------------------------------------------------------------
# post_noise.py  noise figure at 180 GHz
#-------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nutmeas import MeasurementError, run_post
from nutmeas.noiseparams import noise_factor_from_inoise
from nutmeas.sweep import index_at
from nutmeas.wrdata import environment_number, need, read_table, run_file

FREQUENCY = 180e9
R_SOURCE = 50.0
FACTOR_TOLERANCE = 1e-7


def main():
    temp_c = environment_number("SIGNOFF_TEMP")
    path = run_file("noise.dat")
    columns = read_table(path)
    frequency = need(path, columns, "frequency", complex_valued=False)
    inoise = need(path, columns, "inoise_spectrum", complex_valued=False)

    # F below 1 means the source resistor ran at another temperature than
    # SIGNOFF_TEMP. wrdata's eleven digits leave about 1e-9 of F either way.
    factor = noise_factor_from_inoise(inoise[index_at(frequency, FREQUENCY)], temp_c, R_SOURCE)
    if factor < 1 - FACTOR_TOLERANCE:
        raise MeasurementError(f"noise factor {factor:.6g} is below 1 at {temp_c:g} C")
    print(f"nf_180_db = {10 * np.log10(factor):.6g}")


if __name__ == "__main__":
    run_post("post_noise", main)

#-------------------------------------------------------------------------------
# post_tone.py  tone gain and detector rise
#-------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nutmeas import MeasurementError, run_post
from nutmeas.tone import check_uniform, detector_rise, gain_db
from nutmeas.wrdata import need, read_table, run_file


def main():
    parser = argparse.ArgumentParser(description="tone gain and detector rise")
    parser.add_argument("--f0", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--t-on", type=float, required=True, help="tone start, s")
    arguments = parser.parse_args()

    path = run_file("tone.dat")
    columns = read_table(path, min_rows=3)
    time = need(path, columns, "time", complex_valued=False)
    source = need(path, columns, "v(src)", complex_valued=False)
    output = need(path, columns, "v(rfout)", complex_valued=False)
    detector = need(path, columns, "v(det)", complex_valued=False)
    check_uniform(time)
    if not (arguments.f0 > 0 and np.isfinite(arguments.f0)):
        raise MeasurementError(f"tone frequency {arguments.f0:g} Hz is not usable")
    if not time[0] < arguments.t_on < time[-1]:
        raise MeasurementError(f"tone start {arguments.t_on:g} s lies outside the run")

    gain = gain_db(time, source, output, arguments.f0, arguments.t_on)
    rise, _ = detector_rise(time, detector, arguments.f0, arguments.t_on)
    print(f"gain_{arguments.f0 / 1e9:g}_db = {gain:.6g}")
    print(f"det_rise_mv = {1e3 * rise:.6g}")


if __name__ == "__main__":
    run_post("post_tone", main)

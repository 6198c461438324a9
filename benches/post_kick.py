#-------------------------------------------------------------------------------
# post_kick.py  ring-down of the chain after a kick
#-------------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nutmeas import run_post
from nutmeas.kick import ring_db
from nutmeas.tone import check_uniform
from nutmeas.wrdata import need, read_table, run_file


def main():
    parser = argparse.ArgumentParser(description="ring-down after a kick")
    parser.add_argument("--t-kick", type=float, required=True, help="kick start, s")
    parser.add_argument("--window", type=float, required=True, help="window length, s")
    arguments = parser.parse_args()

    path = run_file("kick.dat")
    columns = read_table(path, min_rows=3)
    time = need(path, columns, "time", complex_valued=False)
    output = need(path, columns, "v(rfout)", complex_valued=False)
    check_uniform(time)

    ring = ring_db(time, output, arguments.t_kick, arguments.window)
    print(f"ring_db = {ring:.6g}")


if __name__ == "__main__":
    run_post("post_kick", main)

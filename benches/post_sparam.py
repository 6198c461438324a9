#-------------------------------------------------------------------------------
# post_sparam.py  S-parameter, droop and mu figures
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nutmeas import run_post
from nutmeas.sparam import figures, load_network
from nutmeas.wrdata import run_file


def main():
    network = load_network(run_file("sp1.dat"), run_file("sp2.dat"))
    for name, value in figures(network).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("post_sparam", main)

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# touchstone.py  Touchstone file of the macro from a sparam run
#-------------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from datasheet.tables import DatasheetError, load_config, read_values
from nutmeas import MeasurementError
from nutmeas.sparam import load_network


def write_touchstone(sp1_path, sp2_path, out_path, comments=()):
    """Writes the two-port of one sparam run as a .s2p file, real and imaginary parts, 50 ohm."""
    if not out_path.endswith(".s2p"):
        raise MeasurementError(f"{out_path}: a two-port file must end in .s2p")
    network = load_network(sp1_path, sp2_path)
    network.frequency.unit = "ghz"
    network.comments = "\n".join(comments)
    folder, name = os.path.split(os.path.abspath(out_path))
    network.write_touchstone(filename=name[:-len(".s2p")], dir=folder, form="ri", skrf_comment=False)
    return network


def describe(sim_folder, corner, config):
    """Comment lines naming the corner, the netlist and the run."""
    values = os.path.join(sim_folder, "spec", "values.csv")
    if corner not in config.corners:
        raise DatasheetError(f"corner {corner} is not in the configuration")
    conditions = config.corners[corner]
    figures = read_values(values, config)
    passives = ", ".join(f"{part} {conditions[part]}" for part in ("res", "cap", "hbt") if part in conditions)
    return [f"NutGbandAmp S-parameters at {corner}: {conditions['process']}"
            + f", {passives}" * bool(passives) + f", {conditions['vdd']} V, {conditions['temp']} C, 50 ohm ports",
            f"netlist: {figures[0].source}",
            f"run: {figures[0].run}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone file from a signoff sim of the sparam bench")
    parser.add_argument("sim", help="the sim's output folder (its --out)")
    parser.add_argument("corner")
    parser.add_argument("out", help=".s2p file to write")
    parser.add_argument("--config", default="signoff/nutgbandamp.toml")
    arguments = parser.parse_args(argv)

    run = os.path.join(arguments.sim, "spec", "sparam", arguments.corner)
    try:
        comments = describe(arguments.sim, arguments.corner, load_config(arguments.config))
        write_touchstone(os.path.join(run, "sp1.dat"), os.path.join(run, "sp2.dat"), arguments.out, comments)
    except (MeasurementError, DatasheetError) as error:
        sys.exit(f"touchstone: {error}")


if __name__ == "__main__":
    main()

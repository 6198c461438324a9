#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plots.py  datasheet plots from the benches' run folders
#-------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from datasheet.tables import DatasheetError, load_config, read_values
from nutmeas import MeasurementError
from nutmeas.noiseparams import noise_factor_from_inoise
from nutmeas.sparam import load_network
from nutmeas.twoport import db20
from nutmeas.wrdata import need, read_table

MAX_BYTES = 100_000
R_SOURCE = 50.0
DPI = 80


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= MAX_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, more than a datasheet plot may take")


def parse_runs(pairs):
    runs = {}
    for pair in pairs:
        corner, _, folder = pair.partition("=")
        if not corner or not folder:
            raise MeasurementError(f"--run takes CORNER=FOLDER, not {pair!r}")
        runs[corner] = folder
    return runs


#-------------------------------------------------------------------------------
# S-parameters
#-------------------------------------------------------------------------------

def sparam_curves(folder):
    network = load_network(os.path.join(folder, "sp1.dat"), os.path.join(folder, "sp2.dat"))
    s = network.s
    return network.f / 1e9, {"S21": db20(s[:, 1, 0]), "S11": db20(s[:, 0, 0]), "S22": db20(s[:, 1, 1])}


def plot_sparam(runs, out):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 7.2))
    for corner, folder in runs.items():
        frequency, curves = sparam_curves(folder)
        for axis, name in zip(axes, ("S21", "S11", "S22")):
            axis.plot(frequency, curves[name], label=corner, linewidth=1.2)
    for axis, name in zip(axes, ("S21", "S11", "S22")):
        axis.set_ylabel(f"{name} (dB)")
        axis.axvspan(150, 205, color="0.9", zorder=0)
        axis.grid(True, linewidth=0.4)
    axes[0].set_ylim(-40, 40)
    axes[1].set_ylim(-40, 0)
    axes[2].set_ylim(-40, 0)
    axes[1].legend(loc="lower right", ncol=2, fontsize=8)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[-1].set_xlim(0, 300)
    figure.tight_layout()
    save(figure, out)


#-------------------------------------------------------------------------------
# noise figure
#-------------------------------------------------------------------------------

def noise_curve(folder, temp_c):
    path = os.path.join(folder, "noise_band.dat")
    columns = read_table(path, min_rows=3)
    frequency = need(path, columns, "frequency", complex_valued=False)
    inoise = need(path, columns, "inoise_spectrum", complex_valued=False)
    return frequency / 1e9, 10 * np.log10(noise_factor_from_inoise(inoise, temp_c, R_SOURCE))


def plot_noise(runs, corners, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, folder in runs.items():
        if corner not in corners:
            raise MeasurementError(f"corner {corner} is not in the configuration")
        frequency, nf_db = noise_curve(folder, float(corners[corner]["temp"]))
        axis.plot(frequency, nf_db, label=f"{corner} ({corners[corner]['temp']} C)", linewidth=1.2)
    axis.axvspan(150, 205, color="0.9", zorder=0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF, referred to 290 K (dB)")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out)


#-------------------------------------------------------------------------------
# detector against input power
#-------------------------------------------------------------------------------

def available_dbm(emf, r_source=R_SOURCE):
    """Power available from a sine EMF of peak amplitude emf behind r_source."""
    return 10 * np.log10(np.asarray(emf, dtype=float) ** 2 / (8 * r_source) / 1e-3)


def sweep_points(values_path, config, parameter, amplitudes):
    """(dBm, rise in mV, tone gain in dB) for each swept EMF; every one must be present."""
    by_amplitude = {}
    for figure in read_values(values_path, config):
        conditions = dict(figure.conditions)
        if figure.corner != "tt" or parameter not in conditions:
            continue
        amplitude = float(conditions[parameter])
        by_amplitude.setdefault(amplitude, {})[figure.row] = figure.value
    points = []
    for amplitude in amplitudes:
        found = next((figures for swept, figures in by_amplitude.items()
                      if np.isclose(swept, amplitude, rtol=1e-9, atol=0)), None)
        if found is None or "det_rise" not in found or "main_tt" not in found:
            raise MeasurementError(f"{values_path}: no detector rise and tone gain at {parameter}={amplitude:g}")
        points.append((float(available_dbm(amplitude)), found["det_rise"], found["main_tt"]))
    return sorted(points)


def plot_detector(points, out):
    power, rise, gain = (np.array(column) for column in zip(*points))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.4),
                                         gridspec_kw={"height_ratios": [2, 1]})
    guide = rise[0] * 10 ** ((power - power[0]) / 10)
    top.semilogy(power, rise, "o-", label="DET rise, tt", linewidth=1.2)
    top.semilogy(power, guide, ":", color="0.4", label="square law through the lowest point")
    top.plot([-35], [10], "v", color="C3", label="limit, 10 mV at -35 dBm")
    top.set_ylabel("DET rise (mV)")
    top.grid(True, which="both", linewidth=0.4)
    top.legend(fontsize=8)
    bottom.plot(power, gain, "o-", linewidth=1.2)
    bottom.set_ylim(np.floor(gain.min()) - 1, np.ceil(gain.max()) + 1)
    bottom.set_ylabel("tone gain (dB)")
    bottom.set_xlabel("available input power at 180 GHz (dBm)")
    bottom.grid(True, linewidth=0.4)
    figure.tight_layout()
    save(figure, out)


#-------------------------------------------------------------------------------
# command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--config", default="signoff/nutgbandamp.toml")
    commands = parser.add_subparsers(dest="plot", required=True)
    sparam = commands.add_parser("sparam", help="S21, S11 and S22 against frequency")
    sparam.add_argument("--run", action="append", required=True, help="CORNER=FOLDER of a sparam run")
    sparam.add_argument("--out", required=True)
    noise = commands.add_parser("noise", help="NF against frequency")
    noise.add_argument("--run", action="append", required=True, help="CORNER=FOLDER of a noise run")
    noise.add_argument("--out", required=True)
    detector = commands.add_parser("detector", help="detector rise and tone gain against input power")
    detector.add_argument("values", help="values.csv of the tone sweep")
    detector.add_argument("--parameter", default="vtone")
    detector.add_argument("--amplitudes", required=True, help="swept EMFs in volts, with commas")
    detector.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.plot == "sparam":
            plot_sparam(parse_runs(arguments.run), arguments.out)
        elif arguments.plot == "noise":
            plot_noise(parse_runs(arguments.run), load_config(arguments.config).corners, arguments.out)
        else:
            amplitudes = [float(word) for word in arguments.amplitudes.split(",")]
            config = load_config(arguments.config)
            plot_detector(sweep_points(arguments.values, config, arguments.parameter, amplitudes),
                          arguments.out)
    except (MeasurementError, DatasheetError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()

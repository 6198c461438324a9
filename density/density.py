#-------------------------------------------------------------------------------
# density.py  stage gain and noise against current density
#-------------------------------------------------------------------------------
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from density.kit import CORNERS, PDK_ROOT, SIGNOFF_CORNERS, SPICEINIT, corner_libs  # noqa: E402
from nutmeas import noisecorr, twoport  # noqa: E402

OUT = ROOT / "build" / "density"
NETWORK_LOSS = ROOT / "build" / "chain" / "network_loss.csv"

#-------------------------------------------------------------------------------
# corners, geometries and points
#-------------------------------------------------------------------------------

# (instances, Nx), each instance a separate npn13G2
GEOMETRIES = {
    "noise": (4, 2),
    "gain":  (3, 1),
}

# noise stages 4.0 mA on 8 stripes, gain stages 6.0 mA on 3 stripes, mA/Nx
CHOSEN = {"noise": 4.0 / 8, "gain": 6.0 / 3}
CHAIN = ["noise"] * 3 + ["gain"] * 3

# NFmin is flat at low density, so the noise density is the highest one whose
# NFmin stays within this margin of the least.
NFMIN_MARGIN_DB = 0.3

# mA per Nx, one 0.07 um x 0.9 um emitter stripe
DENSITIES = [0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.35, 0.45, 0.5, 0.55, 0.65, 0.75,
             0.9, 1.05, 1.1, 1.2, 1.4, 1.6, 1.9, 2.0, 2.2, 2.6, 3.0, 3.5]
EMITTER_AREA_PER_NX = 0.07 * 0.9

FREQUENCIES = np.linspace(150e9, 205e9, 12)
REPORTED = [150e9, 180e9, 205e9]
FREQUENCY = 180e9

# sense resistor and coil drop
VCE_BELOW_SUPPLY = 0.07


#-------------------------------------------------------------------------------
# deck and run
#-------------------------------------------------------------------------------
def build_deck(corner, geometry):
    instances, nx = GEOMETRIES[geometry]
    settings = CORNERS[corner]
    libs = corner_libs(corner)
    devices = "\n".join(
        f"XQ{k + 1:<6d} c     b      e      0  npn13G2 Nx={nx}"
        for k in range(instances))
    # One file per density, so a point whose operating point fails is missing
    # rather than shifting the others.
    runs = []
    for index, density in enumerate(DENSITIES):
        runs += [f"alter ibias dc = {density * nx * instances:.4g}m",
                 "op",
                 f"sp lin {len(FREQUENCIES)} {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g} 1",
                 f"wrdata sp{index}.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 "
                 "Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2",
                 "destroy all", ""]
    template = (ROOT / "density" / "cestage.sp").read_text()
    return (template.replace("@LIBS@", libs)
            .replace("@TEMP@", str(settings["temp"]))
            .replace("@VCE@", f"{settings['vdd'] - VCE_BELOW_SUPPLY:.3f}")
            .replace("@DEVICES@", devices)
            .replace("@RUNS@", "\n".join(runs)))


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / "cestage.sp").write_text(deck)
    (folder / ".spiceinit").write_text(Path(SPICEINIT).read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "cestage.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")


def read_sp(folder):
    """Y and Cy of every density, shape (densities, frequencies, 2, 2).

    A density whose run wrote nothing is NaN.
    """
    shape = (len(DENSITIES), len(FREQUENCIES), 2, 2)
    y = np.full(shape, np.nan, dtype=complex)
    cy = np.full(shape, np.nan, dtype=complex)
    for index in range(len(DENSITIES)):
        path = folder / f"sp{index}.dat"
        if not path.is_file():
            print(f"{folder.name}: no result at {DENSITIES[index]} mA/Nx", file=sys.stderr)
            continue
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape != (len(FREQUENCIES), 17):
            raise ValueError(f"{path}: {data.shape} values, expected "
                             f"{len(FREQUENCIES)} rows of 17")
        if not np.allclose(data[:, 0], FREQUENCIES, rtol=1e-9):
            raise ValueError(f"{path}: unexpected frequencies")
        values = data[:, 1::2] + 1j * data[:, 2::2]
        y[index] = values[:, :4].reshape(shape[1:])
        cy[index] = values[:, 4:].reshape(shape[1:])
    return y, cy


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------
def db(power_ratio):
    power_ratio = np.asarray(power_ratio, dtype=float)
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(power_ratio > 0, 10 * np.log10(power_ratio), np.nan)


def figures(y, cy):
    shape = y.shape[:2]
    result = {key: np.full(shape, np.nan) for key in
              ("u_db", "gmax_db", "k", "mag_db", "nfmin_db", "rn_ohm", "mmin")}
    result["zopt"] = np.full(shape, np.nan, dtype=complex)
    for index in range(shape[0]):
        if not np.all(np.isfinite(y[index])):
            continue
        s = skrf.network.y2s(y[index], twoport.Z0)
        unilateral = twoport.mason_u(s)
        fmin, rn, yopt = noisecorr.noise_parameters(y[index], cy[index])
        result["u_db"][index] = db(unilateral)
        result["gmax_db"][index] = db(twoport.gmax_from_u(unilateral))
        result["k"][index] = twoport.rollet_k(s)
        result["mag_db"][index] = db(twoport.mag_msg(s))
        result["nfmin_db"][index] = db(fmin)
        result["rn_ohm"][index] = rn
        result["zopt"][index] = 1 / yopt
        result["mmin"][index] = noisecorr.least_noise_measure(y[index], cy[index])
    return result


def sweep(corner, geometry):
    folder = OUT / f"{geometry}_{corner}"
    run_deck(folder, build_deck(corner, geometry))
    y, cy = read_sp(folder)
    return figures(y, cy)


def at(result, key, density, frequency):
    """Figure at a density and frequency, linear in density between points."""
    column = int(np.argmin(abs(FREQUENCIES - frequency)))
    values = result[key][:, column]
    if np.iscomplexobj(values):
        return complex(np.interp(density, DENSITIES, values.real),
                       np.interp(density, DENSITIES, values.imag))
    return float(np.interp(density, DENSITIES, values))


#-------------------------------------------------------------------------------
# tables
#-------------------------------------------------------------------------------
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def triple(result, key, density, form="{:.1f}"):
    return " / ".join(form.format(at(result, key, density, f)) for f in REPORTED)


def density_choice(results):
    rows = []
    for corner in CORNERS:
        for geometry in GEOMETRIES:
            result = results[corner, geometry]
            column = int(np.argmin(abs(FREQUENCIES - FREQUENCY)))
            nfmin = result["nfmin_db"][:, column]
            gmax = result["gmax_db"][:, column]
            quiet = int(np.nanargmin(nfmin))
            flat = max(k for k in range(len(DENSITIES))
                       if nfmin[k] <= nfmin[quiet] + NFMIN_MARGIN_DB)
            loud = int(np.nanargmax(gmax))
            rows.append([corner, geometry, f"{DENSITIES[quiet]}",
                         f"{nfmin[quiet]:.2f}", f"{DENSITIES[flat]}",
                         f"{DENSITIES[loud]}", f"{gmax[loud]:.2f}",
                         f"{result['mag_db'][loud, column]:.2f}"])
    return table(["corner", "geometry", "J at least NFmin", "least NFmin (dB)",
                  "highest J within 0.3 dB", "J at peak Gmax", "peak Gmax (dB)",
                  "MAG at that J (dB)"], rows)


def reach(results):
    rows = []
    for corner in SIGNOFF_CORNERS:
        total = np.zeros(len(REPORTED))
        for geometry in GEOMETRIES:
            result = results[corner, geometry]
            density = CHOSEN[geometry]
            mag = np.array([at(result, "mag_db", density, f) for f in REPORTED])
            total += mag * CHAIN.count(geometry)
            measure = " / ".join(
                f"{db(1 + at(result, 'mmin', density, f)):.1f}" for f in REPORTED)
            rows.append([corner, geometry, f"{density:.3g}",
                         triple(result, "mag_db", density),
                         triple(result, "u_db", density),
                         triple(result, "k", density, "{:.2f}"),
                         measure,
                         f"{at(result, 'nfmin_db', density, FREQUENCY):.2f}"])
        rows.append([corner, "six stages", "", " / ".join(f"{t:.1f}" for t in total),
                     "", "", "", ""])
    return table(["corner", "stage", "J (mA/Nx)", "MAG or MSG (dB), 150 / 180 / 205 GHz",
                  "U (dB)", "K", "1 + M_min (dB)", "NFmin at 180 GHz (dB)"], rows)


def measure_against_density(results):
    rows = []
    for k, density in enumerate(DENSITIES):
        row = [f"{density}"]
        for geometry in GEOMETRIES:
            result = results["slow_hot", geometry]
            row += [f"{db(1 + at(result, 'mmin', density, FREQUENCY)):.2f}",
                    f"{at(result, 'nfmin_db', density, FREQUENCY):.2f}",
                    f"{at(result, 'mag_db', density, FREQUENCY):.2f}"]
        rows.append(row)
    return table(["J (mA/Nx)", "noise 1 + M_min (dB)", "noise NFmin (dB)",
                  "noise MAG (dB)", "gain 1 + M_min (dB)", "gain NFmin (dB)",
                  "gain MAG (dB)"], rows)


def read_network_loss():
    if not NETWORK_LOSS.is_file():
        return None
    with open(NETWORK_LOSS) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != len(CHAIN) + 1:
        raise ValueError(f"{NETWORK_LOSS}: {len(rows)} networks, expected {len(CHAIN) + 1}")
    return [float(row["loss_db"]) for row in rows]


def cascade(results, losses):
    """Friis at slow_hot, each stage at its NFmin and MAG at once.

    A network of loss L at the corner's temperature T has F = 1 + (L - 1) T / T0.
    The output network's loss lowers S21 but adds little noise after six stages.
    """
    kelvin = CORNERS["slow_hot"]["temp"] + 273.15
    blocks = []
    for index, geometry in enumerate(CHAIN):
        if losses is not None:
            loss = 10 ** (losses[index] / 10)
            blocks.append((f"network {index}", 1 / loss,
                           1 + (loss - 1) * kelvin / noisecorr.T0))
        result = results["slow_hot", geometry]
        density = CHOSEN[geometry]
        blocks.append((f"stage {index + 1} ({geometry})",
                       10 ** (at(result, "mag_db", density, FREQUENCY) / 10),
                       10 ** (at(result, "nfmin_db", density, FREQUENCY) / 10)))
    if losses is not None:
        loss = 10 ** (losses[-1] / 10)
        blocks.append(("output network", 1 / loss,
                       1 + (loss - 1) * kelvin / noisecorr.T0))
    gain, factor, rows = 1.0, 1.0, []
    for name, block_gain, block_factor in blocks:
        factor += (block_factor - 1) / gain
        gain *= block_gain
        rows.append([name, f"{db(block_gain):.2f}", f"{db(block_factor):.2f}",
                     f"{db(gain):.2f}", f"{db(factor):.2f}"])
    return table(["block", "gain (dB)", "F (dB)", "gain so far (dB)", "NF so far (dB)"],
                 rows)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, geometry) for corner in CORNERS for geometry in GEOMETRIES]
    # two simulator processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(lambda job: sweep(*job), jobs))
    results = dict(zip(jobs, outcomes))

    with open(OUT / "density.csv", "w") as handle:
        handle.write("corner,geometry,density_ma_per_nx,density_ma_per_um2,frequency_ghz,"
                     "mag_db,u_db,gmax_db,k,nfmin_db,rn_ohm,zopt_real,zopt_imag,mmin\n")
        for (corner, geometry), result in results.items():
            for k, density in enumerate(DENSITIES):
                for n, frequency in enumerate(FREQUENCIES):
                    zopt = result["zopt"][k, n]
                    handle.write(
                        f"{corner},{geometry},{density},{density / EMITTER_AREA_PER_NX:.4g},"
                        f"{frequency / 1e9:g},{result['mag_db'][k, n]:.4f},"
                        f"{result['u_db'][k, n]:.4f},{result['gmax_db'][k, n]:.4f},"
                        f"{result['k'][k, n]:.4f},{result['nfmin_db'][k, n]:.4f},"
                        f"{result['rn_ohm'][k, n]:.4f},{zopt.real:.3f},{zopt.imag:.3f},"
                        f"{result['mmin'][k, n]:.5f}\n")

    losses = read_network_loss()
    sections = [
        "Density at 180 GHz\n\n" + density_choice(results),
        "Reach at the chosen densities\n\n" + reach(results),
        "Least noise measure against density at slow_hot, 180 GHz\n\n"
        + measure_against_density(results),
        "Cascade at slow_hot, 180 GHz, lossless networks\n\n" + cascade(results, None),
    ]
    if losses is not None:
        sections.append("Cascade at slow_hot, 180 GHz, with the networks' loss from "
                        f"{NETWORK_LOSS.relative_to(ROOT)}\n\n" + cascade(results, losses))
    summary = "\n\n".join(sections) + "\n"
    (OUT / "summary.md").write_text(summary)
    print(summary)


if __name__ == "__main__":
    main()

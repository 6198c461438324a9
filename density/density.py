#-------------------------------------------------------------------------------
# density.py  NFmin and Gmax against current density at 180 GHz
#-------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nutmeas import noiseparams, twoport  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
OUT = ROOT / "build" / "density"

FREQUENCY = 180e9

#-------------------------------------------------------------------------------
# corners and geometries
#-------------------------------------------------------------------------------
CORNERS = {
    "tt":       {"hbt": "hbt_typ", "mos": "mos_tt", "res": "res_typ",
                 "cap": "cap_typ", "temp": 27, "vdd": 1.2},
    "tt_85":    {"hbt": "hbt_typ", "mos": "mos_tt", "res": "res_typ",
                 "cap": "cap_typ", "temp": 85, "vdd": 1.2},
    "slow_hot": {"hbt": "hbt_wcs", "mos": "mos_ss", "res": "res_wcs",
                 "cap": "cap_wcs", "temp": 85, "vdd": 1.08},
}

# Stage geometry as (instances, Nx); every instance is a separate npn13G2.
GEOMETRIES = {
    "noise": (4, 2),
    "gain":  (3, 1),
}

# Densities of the noise (4.0 mA on 8 stripes) and gain (6.0 mA on 3 stripes)
# stages, mA/Nx
CHOSEN = {"noise": 4.0 / 8, "gain": 6.0 / 3}

# NFmin is flat at low density, so the noise density is the highest one whose
# NFmin stays within this margin of the minimum.
NFMIN_MARGIN_DB = 0.3

# Collector current density in mA per Nx (one 0.07 um x 0.9 um emitter stripe)
DENSITIES = [0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.9,
             1.05, 1.2, 1.4, 1.6, 1.9, 2.2, 2.6, 3.0, 3.5]

EMITTER_AREA_PER_NX = 0.07 * 0.9

# Source impedances for the noise-parameter fit, ohm
SOURCES = [(50, 0), (25, 0), (100, 0), (50, 40), (50, -40), (25, 25),
           (80, 60)]

# The sense resistor and coil drop keep the collector near VCC - 70 mV.
VCE_BELOW_SUPPLY = 0.07


#-------------------------------------------------------------------------------
# deck generation
#-------------------------------------------------------------------------------
def reactance_elements(reactance):
    omega = 2 * math.pi * FREQUENCY
    if reactance > 0:
        return reactance / omega, 1.0
    if reactance < 0:
        return 1e-18, 1.0 / (omega * -reactance)
    return 1e-18, 1.0


def build_deck(corner, geometry):
    instances, nx = GEOMETRIES[geometry]
    settings = CORNERS[corner]
    libs = "\n".join([
        f".lib {MODELS}/cornerHBT.lib {settings['hbt']}",
        f".lib {MODELS}/cornerMOSlv.lib {settings['mos']}",
        f".lib {MODELS}/cornerRES.lib {settings['res']}",
        f".lib {MODELS}/cornerCAP.lib {settings['cap']}",
    ])
    devices = "\n".join(
        f"XQ{k + 1:<6d} c     b      e      0  npn13G2 Nx={nx}"
        for k in range(instances))
    currents = " ".join(f"{j * nx * instances:.4g}m" for j in DENSITIES)
    noise_runs = []
    for index, (resistance, reactance) in enumerate(SOURCES):
        inductance, capacitance = reactance_elements(reactance)
        noise_runs += [
            f"  alter rs = {resistance}",
            f"  alter ls = {inductance:.6g}",
            f"  alter cs = {capacitance:.6g}",
            "  noise v(out) vsrc lin 3 179e9 181e9",
            "  setplot noise1",
            f"  wrdata noise{index}.dat inoise_spectrum",
            "  destroy all",
            "",
        ]
    template = (ROOT / "density" / "cestage.sp").read_text()
    return (template.replace("@LIBS@", libs)
            .replace("@TEMP@", str(settings["temp"]))
            .replace("@VCE@", f"{settings['vdd'] - VCE_BELOW_SUPPLY:.3f}")
            .replace("@DEVICES@", devices)
            .replace("@CURRENTS@", currents)
            .replace("@NOISERUNS@", "\n".join(noise_runs)))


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


#-------------------------------------------------------------------------------
# reading results
#-------------------------------------------------------------------------------
def read_rows(path, columns):
    # Appended runs repeat the header line, so keep numeric lines only.
    lines = [line for line in path.read_text().splitlines()
             if line.split() and not line.split()[0][0].isalpha()]
    data = np.loadtxt(lines, ndmin=2)
    if data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns")
    return data


def read_admittances(folder):
    first = read_rows(folder / "ydrive1.dat", 9)
    second = read_rows(folder / "ydrive2.dat", 9)
    if len(first) != len(DENSITIES) or len(second) != len(DENSITIES):
        raise ValueError(f"{folder}: missing AC points")
    matrices = []
    for row_a, row_b in zip(first, second):
        va = row_a[1::2] + 1j * row_a[2::2]
        vb = row_b[1::2] + 1j * row_b[2::2]
        voltages = np.array([[va[0], vb[0]], [va[2], vb[2]]])
        currents = np.array([[va[1], vb[1]], [va[3], vb[3]]])
        matrices.append(currents @ np.linalg.inv(voltages))
    return matrices


def read_noise(folder, temperature):
    factors = np.zeros((len(DENSITIES), len(SOURCES)))
    for index, (resistance, _) in enumerate(SOURCES):
        data = read_rows(folder / f"noise{index}.dat", 2)
        if len(data) != 3 * len(DENSITIES):
            raise ValueError(f"{folder}: missing noise points")
        if not np.allclose(data[1::3, 0], FREQUENCY):
            raise ValueError(f"{folder}: noise run misses {FREQUENCY} Hz")
        factors[:, index] = noiseparams.noise_factor_from_inoise(
            data[1::3, 1], temperature, resistance)
    return factors


#-------------------------------------------------------------------------------
# two-port figures
#-------------------------------------------------------------------------------
def gains_from_admittance(y):
    s = skrf.network.y2s(y.reshape(1, 2, 2), twoport.Z0)[0]
    unilateral = float(twoport.mason_u(s))
    gmax = float(twoport.gmax_from_u(unilateral))
    rollet = float(twoport.rollet_k(s))
    available = float(twoport.mag_msg(s))
    return unilateral, gmax, rollet, available


def fit_noise_parameters(factors):
    admittances = np.array([1 / complex(r, x) for r, x in SOURCES])
    fmin, rn, yopt = noiseparams.fit_noise_parameters(admittances, factors)
    model = noiseparams.noise_factor(fmin, rn, yopt, admittances)
    residual = float(np.max(np.abs(model - factors) / factors))
    return fmin, rn, yopt, residual


def db(power_ratio):
    if not power_ratio > 0:
        return float("nan")
    return 10 * math.log10(power_ratio)


#-------------------------------------------------------------------------------
# sweep
#-------------------------------------------------------------------------------
def sweep(corner, geometry):
    folder = OUT / f"{geometry}_{corner}"
    run_deck(folder, build_deck(corner, geometry))
    admittances = read_admittances(folder)
    factors = read_noise(folder, CORNERS[corner]["temp"])
    rows = []
    for density, y, row_factors in zip(DENSITIES, admittances, factors):
        unilateral, gmax, rollet, available = gains_from_admittance(y)
        fmin, rn, yopt, residual = fit_noise_parameters(row_factors)
        rows.append({
            "corner": corner, "geometry": geometry,
            "density_ma_per_nx": density,
            "density_ma_per_um2": density / EMITTER_AREA_PER_NX,
            "current_ma": density * GEOMETRIES[geometry][0]
            * GEOMETRIES[geometry][1],
            "u_db": db(unilateral), "gmax_db": db(gmax),
            "rollet_k": rollet, "mag_db": db(available),
            "mag_kind": "MAG" if rollet >= 1 else "MSG",
            "nfmin_db": db(fmin), "rn_ohm": rn,
            "zopt_real": (1 / yopt).real, "zopt_imag": (1 / yopt).imag,
            "fit_residual": residual,
        })
    return rows


def best(rows, key, pick):
    valid = [k for k in range(len(rows)) if not math.isnan(rows[k][key])]
    index = pick(valid, key=lambda k: rows[k][key])
    return rows[index]


def interpolate(rows, density):
    densities = [r["density_ma_per_nx"] for r in rows]
    point = {}
    for key in ("nfmin_db", "zopt_real", "zopt_imag", "gmax_db", "mag_db",
                "rollet_k"):
        point[key] = float(np.interp(density, densities,
                                     [r[key] for r in rows]))
    point["mag_kind"] = "MAG" if point["rollet_k"] >= 1 else "MSG"
    return point


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    selected = sys.argv[1:] or list(CORNERS)
    results = []
    for corner in selected:
        for geometry in GEOMETRIES:
            results += sweep(corner, geometry)

    columns = list(results[0])
    lines = [",".join(columns)]
    for row in results:
        lines.append(",".join(
            f"{row[c]:.5g}" if isinstance(row[c], float) else str(row[c])
            for c in columns))
    (OUT / "density.csv").write_text("\n".join(lines) + "\n")

    summary = ["| corner | geometry | J at least NFmin | least NFmin (dB) "
               "| highest J within 0.3 dB | J at peak Gmax | peak Gmax (dB) "
               "| MAG at peak (dB) |",
               "|---|---|---|---|---|---|---|---|"]
    chosen = ["| corner | stage | J (mA/Nx) | NFmin (dB) | Zopt (ohm) "
              "| Gmax (dB) | MAG or MSG (dB) |",
              "|---|---|---|---|---|---|---|"]
    for corner in selected:
        for geometry in GEOMETRIES:
            rows = [r for r in results
                    if r["corner"] == corner and r["geometry"] == geometry]
            quiet = best(rows, "nfmin_db", min)
            flat = max((r for r in rows
                        if r["nfmin_db"] <= quiet["nfmin_db"] + NFMIN_MARGIN_DB),
                       key=lambda r: r["density_ma_per_nx"])
            loud = best(rows, "gmax_db", max)
            summary.append(
                f"| {corner} | {geometry} | {quiet['density_ma_per_nx']} "
                f"| {quiet['nfmin_db']:.2f} | {flat['density_ma_per_nx']} "
                f"| {loud['density_ma_per_nx']} | {loud['gmax_db']:.2f} "
                f"| {loud['mag_db']:.2f} ({loud['mag_kind']}) |")
            density = CHOSEN[geometry]
            point = interpolate(rows, density)
            chosen.append(
                f"| {corner} | {geometry} | {density:.3g} "
                f"| {point['nfmin_db']:.2f} | {point['zopt_real']:.1f}"
                f"{point['zopt_imag']:+.1f}j | {point['gmax_db']:.2f} "
                f"| {point['mag_db']:.2f} ({point['mag_kind']}) |")
    summary += [""] + chosen
    (OUT / "summary.md").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()

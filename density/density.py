#-------------------------------------------------------------------------------
# density.py  stage gain and noise against current density
#-------------------------------------------------------------------------------
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from density.kit import CORNERS, PDK_ROOT, SIGNOFF_CORNERS, SPICEINIT, corner_libs  # noqa: E402
from nutmeas import MeasurementError, cascade as chain_cascade, noisecorr, twoport  # noqa: E402
from nutmeas.sweep import least_in_band  # noqa: E402

OUT = ROOT / "build" / "density"
NETWORK_LOSS = ROOT / "build" / "chain" / "network_loss.csv"
TOP = ROOT / "blocks" / "nutgbandamp.spice"
LIMITS = ROOT / "signoff" / "nutgbandamp.limits.toml"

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
BAND_EDGE = 205e9

# the fast_cold stability table spans the low half of the band
STABILITY_BAND = (150e9, 180e9)

# sense resistor and coil drop
VCE_BELOW_SUPPLY = 0.07

# lossless feedback search: base-collector element, emitter-return element
EMBEDDING_KINDS = [("coil", "cap"), ("coil", "coil"), ("cap", "coil"), ("cap", "cap")]
EMBEDDING_RANGE = {"coil": (10e-12, 1e-9), "cap": (1e-15, 1e-12)}
EMBEDDING_SEED = 11
EMBEDDING_STARTS = 40
EMBEDDING_EVALUATIONS = 1500
# a search result may miss its K constraint by this much at most
EMBEDDING_K_SLACK = 1e-3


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


def run_deck(folder, deck, name="cestage.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text(Path(SPICEINIT).read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder,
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
              ("u_db", "gmax_db", "k", "mu", "mag_db", "nfmin_db", "rn_ohm", "mmin")}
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
        result["mu"][index] = twoport.mu(s)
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
    result = figures(y, cy)
    result["y"] = y
    return result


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


def six_stage_sum(results, corner, key, frequency):
    """Sum over the chain of one figure in dB, each stage at its own density."""
    return sum(at(results[corner, geometry], key, CHOSEN[geometry], frequency)
               for geometry in CHAIN)


def reach(results):
    rows = []
    for corner in SIGNOFF_CORNERS:
        for geometry in GEOMETRIES:
            result = results[corner, geometry]
            density = CHOSEN[geometry]
            measure = " / ".join(
                f"{db(1 + at(result, 'mmin', density, f)):.1f}" for f in REPORTED)
            rows.append([corner, geometry, f"{density:.3g}",
                         triple(result, "mag_db", density),
                         triple(result, "u_db", density, "{:.2f}"),
                         triple(result, "k", density, "{:.2f}"),
                         measure,
                         f"{at(result, 'nfmin_db', density, FREQUENCY):.2f}"])
        rows.append([corner, "six stages", "",
                     " / ".join(f"{six_stage_sum(results, corner, 'mag_db', f):.1f}"
                                for f in REPORTED),
                     " / ".join(f"{six_stage_sum(results, corner, 'u_db', f):.2f}"
                                for f in REPORTED),
                     "", "", ""])
    return table(["corner", "stage", "J (mA/Nx)", "MAG or MSG (dB), 150 / 180 / 205 GHz",
                  "U (dB)", "K", "1 + M_min (dB)", "NFmin at 180 GHz (dB)"], rows)


#-------------------------------------------------------------------------------
# ceiling at slow_hot
#-------------------------------------------------------------------------------
def read_limits():
    """Limits in dB of the droop row and of S21 and NF at 180 GHz at slow_hot."""
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return (rows["s21_flat"]["max"], rows["s21_180_slow_hot"]["min"],
                rows["nf_180"]["max"])
    except KeyError as missing:
        raise ValueError(f"{LIMITS}: no {missing} in the rows s21_flat, s21_180_slow_hot "
                         "and nf_180") from None


def bound_sum_db(results, frequency, k):
    """Six-stage sum of the most MAG that lossless reciprocal embedding gives
    each stage at slow_hot with stability factor k (one figure, or one per
    geometry by name)."""
    total = 0.0
    for geometry in CHAIN:
        u_db = at(results["slow_hot", geometry], "u_db", CHOSEN[geometry], frequency)
        stage_k = k[geometry] if isinstance(k, dict) else k
        total += float(db(twoport.mag_bound_from_u(10 ** (u_db / 10), stage_k)))
    return total


def ceiling(results):
    droop, target, _ = read_limits()

    def own_k(frequency):
        return {geometry: at(results["slow_hot", geometry], "k", CHOSEN[geometry], frequency)
                for geometry in GEOMETRIES}

    def bound_at(k):
        return lambda frequency: bound_sum_db(results, frequency, k)

    def limit(reach):
        return chain_cascade.droop_ceiling_db(reach(FREQUENCY), reach(BAND_EDGE), droop)

    rules = [
        ("MAG of the bare stages",
         lambda frequency: six_stage_sum(results, "slow_hot", "mag_db", frequency)),
        ("U, every stage made unilateral",
         lambda frequency: six_stage_sum(results, "slow_hot", "u_db", frequency)),
        ("bound at each bare stage's own K",
         lambda frequency: bound_sum_db(results, frequency, own_k(frequency))),
        ("Gmax, bound at K = 1", bound_at(1.0)),
    ]

    # The bound falls from Gmax at K = 1 towards U as K grows.
    if limit(bound_at(np.inf)) >= target:
        common = "none, because U alone reaches it"
    else:
        k_limit = optimize.brentq(lambda k: limit(bound_at(k)) - target, 1.0, 1e6, xtol=1e-4)
        rules.append((f"bound at K = {k_limit:.2f} in every stage", bound_at(k_limit)))
        common = f"K = {k_limit:.2f}"

    rows = []
    for name, reach in rules:
        reach_180, reach_205 = reach(FREQUENCY), reach(BAND_EDGE)
        rows.append([name, f"{reach_180:.2f}", f"{reach_205:.2f}", f"{reach_205 + droop:.2f}",
                     f"{chain_cascade.droop_ceiling_db(reach_180, reach_205, droop):.2f}"])
    return (table(["stage gain taken as", "six stages at 180 GHz (dB)",
                   "six stages at 205 GHz (dB)", f"205 GHz + {droop:g} dB droop (dB)",
                   "ceiling on S21(180) (dB)"], rows)
            + f"\n\nceiling = min(sum at 180 GHz, sum at 205 GHz + {droop:g} dB), "
            "the droop row's limit.\n"
            f"K held in every stage at which the bound's ceiling reaches the row's "
            f"{target:g} dB: {common}.")


#-------------------------------------------------------------------------------
# lossless feedback at slow_hot
#-------------------------------------------------------------------------------
def embedded_s(y, kinds, values):
    omega = 2 * np.pi * FREQUENCIES
    feedback_kind, return_kind = kinds
    feedback_value, return_value = values
    feedback = (1j * omega * feedback_value if feedback_kind == "cap"
                else 1 / (1j * omega * feedback_value))
    emitter = 1j * omega * return_value if return_kind == "coil" else 1 / (1j * omega * return_value)
    return skrf.network.y2s(twoport.embed_y(y, feedback, emitter), twoport.Z0)


def embedding_search(results, geometry):
    """Best MAG at slow_hot and 205 GHz from one base-collector element and one
    emitter-return element, both lossless, with K at fast_cold nowhere below the
    bare stage's own from 150 to 205 GHz and K at slow_hot at least 1."""
    row = DENSITIES.index(CHOSEN[geometry])
    hot = results["slow_hot", geometry]["y"][row]
    cold = results["fast_cold", geometry]["y"][row]
    cold_k = results["fast_cold", geometry]["k"][row]
    edge = int(np.argmin(abs(FREQUENCIES - BAND_EDGE)))
    generator = np.random.default_rng(EMBEDDING_SEED)
    best = None
    for kinds in EMBEDDING_KINDS:
        low = np.log([EMBEDDING_RANGE[kind][0] for kind in kinds])
        high = np.log([EMBEDDING_RANGE[kind][1] for kind in kinds])

        def deficit(logs):
            values = np.exp(logs)
            try:
                hot_k = twoport.rollet_k(embedded_s(hot, kinds, values))
                k = twoport.rollet_k(embedded_s(cold, kinds, values))
            except (MeasurementError, np.linalg.LinAlgError):
                # a singular embedding is a point the search must leave
                return np.inf
            return max(np.max(cold_k - k), np.max(1 - hot_k), 0.0)

        def cost(logs):
            shortfall = deficit(logs)
            if shortfall > 0:
                return 1e3 * min(shortfall, 1e3) ** 2
            return -float(db(twoport.mag_msg(embedded_s(hot, kinds, np.exp(logs)))[edge]))

        for _ in range(EMBEDDING_STARTS):
            start = generator.uniform(low, high)
            outcome = optimize.minimize(cost, start, method="Nelder-Mead",
                                        options={"maxfev": EMBEDDING_EVALUATIONS})
            if deficit(outcome.x) > EMBEDDING_K_SLACK:
                continue
            if best is None or outcome.fun < best[0]:
                best = (outcome.fun, kinds, np.exp(outcome.x))
    if best is None:
        raise RuntimeError(f"{geometry}: no embedding met the K constraint")
    _, kinds, values = best
    hot_s = embedded_s(hot, kinds, values)
    cold_s = embedded_s(cold, kinds, values)
    return {"kinds": kinds, "values": values,
            "mag_db": db(twoport.mag_msg(hot_s)),
            "hot_k": twoport.rollet_k(hot_s).min(),
            "cold_k": twoport.rollet_k(cold_s).min(),
            "cold_bare_k": cold_k.min()}


def embedding(results):
    droop, _, _ = read_limits()
    columns = [int(np.argmin(abs(FREQUENCIES - f))) for f in (FREQUENCY, BAND_EDGE)]
    rows, sums = [], np.zeros(2)
    for geometry in GEOMETRIES:
        found = embedding_search(results, geometry)
        bare = results["slow_hot", geometry]["mag_db"][DENSITIES.index(CHOSEN[geometry])]
        elements = ", ".join(
            f"{kind} {value * (1e12 if kind == 'coil' else 1e15):.1f} "
            f"{'pH' if kind == 'coil' else 'fF'} {place}"
            for kind, value, place in zip(found["kinds"], found["values"],
                                          ("base to collector", "in the emitter return")))
        sums += CHAIN.count(geometry) * found["mag_db"][columns]
        rows.append([geometry, elements,
                     " / ".join(f"{bare[n]:.2f}" for n in columns),
                     " / ".join(f"{found['mag_db'][n]:.2f}" for n in columns),
                     f"{found['hot_k']:.2f}",
                     f"{found['cold_k']:.2f} ({found['cold_bare_k']:.2f})"])
    limit = chain_cascade.droop_ceiling_db(sums[0], sums[1], droop)
    return (table(["stage", "elements", "bare MAG, 180 / 205 GHz (dB)",
                   "embedded MAG, 180 / 205 GHz (dB)", "least K at slow_hot",
                   "least K at fast_cold (bare)"], rows)
            + f"\n\nsix embedded stages: {sums[0]:.2f} dB at 180 GHz, {sums[1]:.2f} dB at "
            f"205 GHz, ceiling on S21(180) {limit:.2f} dB")


#-------------------------------------------------------------------------------
# bare stage stability at fast_cold
#-------------------------------------------------------------------------------
def stability(results, corner="fast_cold"):
    low, high = STABILITY_BAND
    columns = [n for n, f in enumerate(FREQUENCIES) if low - 1 <= f <= high + 1]
    rows = []
    for geometry in GEOMETRIES:
        result = results[corner, geometry]
        density = CHOSEN[geometry]
        row = DENSITIES.index(density)
        k = result["k"][row]
        k_least, k_where = least_in_band(FREQUENCIES, k, low, high)
        mu_least, mu_where = least_in_band(FREQUENCIES, result["mu"][row], low, high)
        rows.append([geometry, f"{density:.3g}"]
                    + [f"{k[n]:.2f} / {result['mu'][row][n]:.2f}" for n in columns]
                    + [f"{k_least:.2f} at {k_where / 1e9:.0f} GHz",
                       f"{mu_least:.2f} at {mu_where / 1e9:.0f} GHz"])
    return table(["stage", "J (mA/Nx)"]
                 + [f"K / mu at {FREQUENCIES[n] / 1e9:.0f} GHz" for n in columns]
                 + ["least K", "least mu"], rows)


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


#-------------------------------------------------------------------------------
# input network at slow_hot
#-------------------------------------------------------------------------------
INPUT_DECK = """input network alone
.include {passives}
.temp {temp}

{elements}
Vport1   rfin   0      dc 0 ac 1 portnum 1 z0 50
Vport2   b1     0      dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin {points} {start:.6g} {stop:.6g} 1
wrdata input.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
"""


def netlist_section(text, title, ports=("RFIN", "B1")):
    """Element lines under one ruled title of a netlist, with VSS as ground."""
    lines = text.splitlines()
    starts = [n for n in range(1, len(lines) - 1)
              if lines[n].strip().lower() == f"* {title}"
              and lines[n - 1].startswith("*---") and lines[n + 1].startswith("*---")]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} sections titled '{title}', expected one")
    elements = []
    for line in lines[starts[0] + 2:]:
        if line.startswith("*---") or line.startswith("."):
            break
        if line.startswith("+"):
            if not elements:
                raise ValueError(f"section '{title}' opens with a continuation line")
            elements[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            elements.append(line.strip())
    nodes = {token.upper() for element in elements for token in element.split()[1:]}
    missing = [port for port in ports if port not in nodes]
    if not elements or missing:
        raise ValueError(f"section '{title}' has {len(elements)} elements and lacks "
                         f"{', '.join(missing) or 'nothing'}")
    return [re.sub(r"\bVSS\b", "0", element, flags=re.IGNORECASE) for element in elements]


def input_network(corner="slow_hot"):
    """Least loss of the input network and its noise factor at the corner's temperature.

    ngspice's own noise correlation of the network is read as well, and its
    NFmin must equal the noise factor worked out from the least loss.
    """
    settings = CORNERS[corner]
    folder = OUT / f"input_network_{corner}"
    elements = netlist_section(TOP.read_text(), "input network")
    run_deck(folder, INPUT_DECK.format(
        passives=ROOT / "blocks" / "passives.spice", temp=settings["temp"],
        elements="\n".join(elements), points=len(FREQUENCIES),
        start=FREQUENCIES[0], stop=FREQUENCIES[-1]), "input.sp")
    path = folder / "input.dat"
    if not path.is_file():
        raise RuntimeError(f"no result from the input network, see {folder}/ngspice.log")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(FREQUENCIES), 17) or not np.allclose(data[:, 0], FREQUENCIES,
                                                               rtol=1e-9):
        raise ValueError(f"{path}: {data.shape} values or unexpected frequencies")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    y = values[:, :4].reshape(-1, 2, 2)
    cy = values[:, 4:].reshape(-1, 2, 2)

    s = skrf.network.y2s(y, twoport.Z0)
    loss = twoport.least_loss(s)
    factor = chain_cascade.passive_noise_factor(loss, settings["temp"] + 273.15)
    fmin = noisecorr.noise_parameters(y, cy)[0]
    if not np.allclose(fmin, factor, rtol=1e-3):
        raise ValueError(f"{path}: NFmin from the noise correlation, {db(fmin).max():.3f} dB "
                         f"at most, differs from the least-loss noise factor")
    return {"loss": loss, "factor": factor, "fmin": fmin,
            "transducer": 1 / abs(s[:, 1, 0]) ** 2, "elements": elements}


def input_network_table(network):
    rows = []
    for frequency in REPORTED:
        n = int(np.argmin(abs(FREQUENCIES - frequency)))
        rows.append([f"{frequency / 1e9:.0f}", f"{db(network['loss'][n]):.3f}",
                     f"{db(network['transducer'][n]):.3f}",
                     f"{db(network['factor'][n]):.3f}", f"{db(network['fmin'][n]):.3f}"])
    return ("Elements: " + "; ".join(network["elements"]) + "\n\n"
            + table(["GHz", "least loss (dB)", "loss between 50 ohm ports (dB)",
                     "F at the least loss (dB)", "NFmin from ngspice's Cy (dB)"], rows))


def noise_floor(results, network):
    """NF floor at slow_hot and 180 GHz for any lossless embedding of the stages.

    The input network at its least loss L is followed by stages whose noise
    measure is at least the least M_min among them, so a chain of available
    gain G has F >= F_net + M_min (L - 1/G).
    """
    _, s21_limit, nf_limit = read_limits()
    column = int(np.argmin(abs(FREQUENCIES - FREQUENCY)))
    loss, net_factor = network["loss"][column], network["factor"][column]

    def floor_db(measure, gain_db):
        behind = 10 ** (gain_db / 10) * loss
        _, factor = chain_cascade.friis(
            [1 / loss, behind],
            [net_factor, chain_cascade.noise_measure_floor(measure, behind)])
        return float(db(factor[-1]))

    # M_min exists only where the stage has gain, U > 1
    sources = []
    chosen = {geometry: at(results["slow_hot", geometry], "mmin", CHOSEN[geometry], FREQUENCY)
              for geometry in GEOMETRIES}
    quietest = min(chosen, key=chosen.get)
    sources.append((f"chosen densities ({quietest} stage, {CHOSEN[quietest]:g} mA/Nx)",
                    chosen[quietest]))
    for geometry in GEOMETRIES:
        result = results["slow_hot", geometry]
        measure = np.where(result["u_db"][:, column] > 0, result["mmin"][:, column], np.nan)
        best = int(np.nanargmin(measure))
        sources.append((f"{geometry} geometry at its best swept density, "
                        f"{DENSITIES[best]:g} mA/Nx", measure[best]))

    # the floor rises with the gain behind the input network, which must exceed 1
    least_gain_db, most_gain_db = -float(db(loss)) + 1e-6, 60.0
    rows = []
    for name, measure in sources:
        if floor_db(measure, most_gain_db) < nf_limit:
            crossing = f"above {most_gain_db:g}"
        else:
            gain_db = optimize.brentq(lambda g: floor_db(measure, g) - nf_limit,
                                      least_gain_db, most_gain_db, xtol=1e-4)
            crossing = f"{gain_db:.2f}"
        rows.append([name, f"{db(1 + measure):.2f}", f"{floor_db(measure, s21_limit):.2f}",
                     crossing])
    return (f"Input network at its least loss, {db(loss):.3f} dB (F {db(net_factor):.3f} dB), "
            f"ahead of every chain.\n\n"
            + table(["M_min taken from", "1 + M_min (dB)",
                     f"NF floor at {s21_limit:g} dB of available gain (dB)",
                     f"available gain at which the floor reaches {nf_limit:g} dB (dB)"], rows))


#-------------------------------------------------------------------------------
# cascades at slow_hot
#-------------------------------------------------------------------------------
def read_network_loss():
    if not NETWORK_LOSS.is_file():
        raise FileNotFoundError(f"{NETWORK_LOSS} is missing: run density/chain.py first")
    with open(NETWORK_LOSS) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != len(CHAIN) + 1:
        raise ValueError(f"{NETWORK_LOSS}: {len(rows)} networks, expected {len(CHAIN) + 1}")
    return [float(row["loss_db"]) for row in rows]


def cascade(results, losses=None, input_loss=None):
    """Friis at slow_hot, each stage at its NFmin and MAG at once.

    losses are the seven networks' losses in dB; input_loss alone puts the
    input network ahead of lossless interstage networks. A network of loss L
    at the corner's temperature has F = 1 + (L - 1) T / T0. The output
    network's loss lowers S21 but adds little noise after six stages.
    """
    kelvin = CORNERS["slow_hot"]["temp"] + 273.15

    def network(name, loss_db):
        loss = 10 ** (loss_db / 10)
        return name, 1 / loss, float(chain_cascade.passive_noise_factor(loss, kelvin))

    blocks = []
    if input_loss is not None:
        blocks.append(network("input network, least loss", input_loss))
    for index, geometry in enumerate(CHAIN):
        if losses is not None:
            blocks.append(network(f"network {index}", losses[index]))
        result = results["slow_hot", geometry]
        density = CHOSEN[geometry]
        blocks.append((f"stage {index + 1} ({geometry})",
                       10 ** (at(result, "mag_db", density, FREQUENCY) / 10),
                       10 ** (at(result, "nfmin_db", density, FREQUENCY) / 10)))
    if losses is not None:
        blocks.append(network("output network", losses[-1]))
    names, gains, factors = zip(*blocks)
    gain, factor = chain_cascade.friis(gains, factors)
    rows = [[name, f"{db(g):.2f}", f"{db(f):.2f}", f"{db(total):.2f}", f"{db(chain):.2f}"]
            for name, g, f, total, chain in zip(names, gains, factors, gain, factor)]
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
    network = input_network()
    input_loss = float(db(network["loss"][int(np.argmin(abs(FREQUENCIES - FREQUENCY)))]))
    sections = [
        "Density at 180 GHz\n\n" + density_choice(results),
        "Reach at the chosen densities\n\n" + reach(results),
        "Ceiling on S21(180) at slow_hot with lossless networks\n\n" + ceiling(results),
        "Bare stages at fast_cold\n\n" + stability(results),
        "Lossless feedback at slow_hot, K at fast_cold held at the bare stage's own "
        "from 150 to 205 GHz\n\n" + embedding(results),
        "Least noise measure against density at slow_hot, 180 GHz\n\n"
        + measure_against_density(results),
        "Input network at slow_hot (blocks/nutgbandamp.spice, 85 C)\n\n"
        + input_network_table(network),
        "Cascade at slow_hot, 180 GHz, lossless networks\n\n" + cascade(results),
        "Cascade at slow_hot, 180 GHz, the input network at its least loss and lossless "
        "interstage networks\n\n" + cascade(results, input_loss=input_loss),
        "Cascade at slow_hot, 180 GHz, with the networks' loss from "
        f"{NETWORK_LOSS.relative_to(ROOT)}\n\n" + cascade(results, losses),
        "Noise measure floor at slow_hot, 180 GHz, lossless embedding and interstage "
        "networks\n\n" + noise_floor(results, network),
    ]
    summary = "\n\n".join(sections) + "\n"
    (OUT / "summary.md").write_text(summary)
    print(summary)


if __name__ == "__main__":
    main()

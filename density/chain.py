#-------------------------------------------------------------------------------
# chain.py  interstage network search over the four corners
#-------------------------------------------------------------------------------
import argparse
import csv
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from density.kit import CORNERS, PDK_ROOT, SIGNOFF_CORNERS, SPICEINIT, corner_libs  # noqa: E402
from nutmeas import noisecorr  # noqa: E402

OUT = ROOT / "build" / "chain"
TOP = ROOT / "blocks" / "nutgbandamp.spice"
NCORE = ROOT / "blocks" / "ncore.spice"
NCORE_EXTRACTED = ROOT / "build" / "extracted" / "ncore.spice"
GSTAGE = ROOT / "blocks" / "gstage.spice"

# cmim area per um2 over nominal at each corner
CAP_AREA = {"tt": 1.0, "slow_cold": 1.1, "slow_hot": 1.1, "fast_cold": 0.9}

# 5 GHz steps keep the extraction short; the sparam bench checks every GHz
FREQUENCIES = np.linspace(5e9, 300e9, 60)
F180 = int(np.argmin(abs(FREQUENCIES - 180e9)))
F205 = int(np.argmin(abs(FREQUENCIES - 205e9)))
BAND = (FREQUENCIES >= 150e9 - 1) & (FREQUENCIES <= 205e9 + 1)
Z0 = 50.0
OMEGA = 2 * np.pi * FREQUENCIES
Q_LINE, Q_COIL, Q_FEED, F_Q = 15.0, 12.0, 10.0, 180e9
COIL_CP = 2e-15
CMIM_AREA, CMIM_EDGE, CMIM_SERIES = 1.5e-15, 0.04e-15, 0.055
RSIL_UNIT = 32.2

# Detector rise per squared amplitude at its input, mV per mV^2, from
# transients of det alone with a 10 mV tone at 180 GHz (schematic)
DETECTOR_CONVERSION = {"tt": 0.0640, "slow_cold": 0.0667, "slow_hot": 0.0378,
                       "fast_cold": 0.0974}
TONE_EMF_MV = 11.25

# A stage's coupling cap sits in its block. The extraction replaces it with a
# cap this large, so the search can size it.
EXTRACTION_CAP_UM = 300

#-------------------------------------------------------------------------------
# element values
#-------------------------------------------------------------------------------
# name, kind, netlist line prefix; lines are "line" (l, z0), coils "coil" (l),
# caps "cap" (c), held either in the top level or in a block's XCc line.
ELEMENTS = [
    ("XLIN", "coil"), ("XTIN", "line"), ("XLB1", "coil"), ("XCc1", "cap"),
    ("XLC1", "coil"), ("XT1", "line"), ("XLB2", "coil"), ("XCc2", "cap"),
    ("XLC2", "coil"), ("XT2", "line"), ("XLB3", "coil"), ("XCc3", "cap"),
    ("XLC3", "coil"), ("XT3", "line"), ("XLB4", "coil"), ("XCc", "cap"),
    ("XLC4", "coil"), ("XT4", "line"), ("XLB5", "coil"),
    ("XLC5", "coil"), ("XT5", "line"), ("XLB6", "coil"),
    ("XLC6", "coil"), ("XT6", "line"), ("XCOUT", "cap"), ("XLOUT", "coil"),
]
BOUNDS = {"coil": (8e-12, 300e-12), "line_l": (1e-12, 80e-12), "line_z": (30.0, 100.0),
          "cap": (60e-15, 600e-15)}


def cap_from_side(side_um, carea=1.0):
    return carea * CMIM_AREA * side_um ** 2 + CMIM_EDGE * 4 * side_um


def side_from_cap(cap):
    a, b = CMIM_AREA, CMIM_EDGE * 4
    return (-b + np.sqrt(b * b + 4 * a * cap)) / (2 * a)


def unit(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text)
    if not match:
        raise ValueError(f"cannot read value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def element_file(name):
    if name in ("XCc1", "XCc2", "XCc3"):
        return NCORE
    if name == "XCc":
        return GSTAGE
    return TOP


def read_values():
    values = {}
    for name, kind in ELEMENTS:
        text = element_file(name).read_text()
        match = re.search(rf"^{name}\s.*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{name} not found in {element_file(name).name}")
        fields = dict(re.findall(r"(\w+)=([0-9.eE+-]+[fpnu]?)", match.group(0)))
        if kind == "coil":
            values[name] = [unit(fields["l"])]
        elif kind == "line":
            inductance, capacitance = unit(fields["l"]), unit(fields["c"])
            values[name] = [inductance, np.sqrt(inductance / capacitance)]
        else:
            values[name] = [cap_from_side(unit(fields["w"]) * 1e6)]
    return values


def write_values(values):
    for name, kind in ELEMENTS:
        path = element_file(name)
        text = path.read_text()
        match = re.search(rf"^{name}\s.*$", text, re.MULTILINE)
        line = match.group(0)
        if kind == "coil":
            line = re.sub(r"l=[0-9.eE+-]+p", f"l={values[name][0] * 1e12:.1f}p", line)
        elif kind == "line":
            inductance, impedance = values[name]
            line = re.sub(r"l=[0-9.eE+-]+p", f"l={inductance * 1e12:.1f}p", line)
            line = re.sub(r"c=[0-9.eE+-]+f",
                          f"c={inductance / impedance ** 2 * 1e15:.1f}f", line)
        else:
            side = side_from_cap(values[name][0])
            line = re.sub(r"w=[0-9.]+u l=[0-9.]+u", f"w={side:.1f}u l={side:.1f}u", line)
        text = text[:match.start()] + line + text[match.end():]
        if kind == "cap" and path != TOP:
            # the comment line above a coupling cap states its value and feed
            nominal = cap_from_side(round(side, 1))
            feed = 1 / (2 * np.pi * F_Q * nominal * Q_FEED)
            text = re.sub(rf"^(\* coupling cap, )[0-9.]+ fF: Q-10 feed resistance [0-9.]+ ohm"
                          rf"(\n{name}\s)",
                          rf"\g<1>{nominal * 1e15:.0f} fF: Q-10 feed resistance {feed:.2f} ohm\2",
                          text, flags=re.MULTILINE)
        path.write_text(text)
    # the cap feeds follow their caps
    text = TOP.read_text()
    feeds = {"XFB1": "XCc1", "XFB2": "XCc2", "XFB3": "XCc3", "XFB4": "XCc",
             "XFB5": "XCc", "XFB6": "XCc", "XFOUT": "XCOUT"}
    for feed, cap in feeds.items():
        nominal = cap_from_side(round(side_from_cap(values[cap][0]), 1))
        text = re.sub(rf"^({feed}\s.*capfeed c=)[0-9.]+f", rf"\g<1>{nominal * 1e15:.1f}f",
                      text, flags=re.MULTILINE)
    TOP.write_text(text)


#-------------------------------------------------------------------------------
# stage extraction
#-------------------------------------------------------------------------------
def block_without_coupling_caps(path):
    text = path.read_text()
    text, count = re.subn(r"^(XCc\w*\s+\S+\s+\S+\s+cap_cmim)\s+w=\S+\s+l=\S+",
                          rf"\1 w={EXTRACTION_CAP_UM}u l={EXTRACTION_CAP_UM}u",
                          text, flags=re.MULTILINE)
    if count == 0:
        # extracted netlist: the coupling caps are the cap_cmim from a B pin
        # to its base node, sized l= w= in either order
        text, count = re.subn(r"^(X\S+\s+B\d?\s+base\d?\s+cap_cmim)\s+\S+=\S+\s+\S+=\S+",
                              rf"\1 w={EXTRACTION_CAP_UM}u l={EXTRACTION_CAP_UM}u",
                              text, flags=re.MULTILINE | re.IGNORECASE)
    if count == 0:
        raise ValueError(f"no coupling cap found in {path}")
    return text


def extraction_deck(corner, port):
    """Deck with the ports of one stage (1 to 6) or of the detector (0)."""
    settings = CORNERS[corner]
    libs = corner_libs(corner)
    ports = []
    for k in range(1, 7):
        base = " portnum 1 z0 50" if k == port else ""
        collector = " portnum 2 z0 50" if k == port else ""
        ports += [f"Vpb{k} pb{k} 0 dc 0 ac 0{base}",
                  f"Rpb{k} pb{k} B{k} 1m",
                  f"Vpc{k} pc{k} 0 dc 0 ac 0{collector}",
                  f"Cpc{k} pc{k} C{k} 1",
                  f"Lck{k} C{k} VCC{k} 1",
                  f"XER{k} E{k} 0 eret"]
    if port == 0:
        # sp needs two ports, so the second sits on a lone resistor
        ports += ["Vpd pd 0 dc 0 ac 0 portnum 1 z0 50", "Rpd pd din 1m",
                  "Vpx px 0 dc 0 ac 0 portnum 2 z0 50", "Rpx px 0 50"]
        vectors = "Y_1_1 Cy_1_1"
    else:
        ports += ["Rpd din 0 50"]
        vectors = "Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2"
    return "\n".join([
        "stage extraction for the network search",
        libs,
        f".temp {settings['temp']}",
        ".option reltol=1e-4 method=gear",
        f".param vdd={settings['vdd']}",
        ".include ncore.spice", ".include gstage.spice",
        f".include {ROOT}/blocks/det.spice", f".include {ROOT}/blocks/irefdist.spice",
        f".include {ROOT}/blocks/bloop.spice",
        f".include {ROOT}/blocks/passives.spice",
        "VCC vcc 0 {vdd}", "VEN en 0 {vdd}", "IREF iref 0 DC 50u",
        "RIBT vcc ibt 10k",
        "XCORE B1 B2 B3 C1 C2 C3 E1 E2 E3 VCC1 VCC2 VCC3 IB1 IB2 IB3 en en en vcc 0 ncore",
        "XG4 B4 C4 E4 VCC4 IB4 en vcc 0 gstage",
        "XG5 B5 C5 E5 VCC5 IB5 en vcc 0 gstage",
        "XG6 B6 C6 E6 VCC6 IB6 en vcc 0 gstage",
        "XDET din det dtap IBD en vcc 0 det",
        "CDET det 0 100f",
        "XREF iref en en en en en en en 0 0 IB1 IB2 IB3 IB4 IB5 IB6 IBD ibt"
        " on1 on2 on3 on4 on5 on6 ond ref vbn vcc 0 irefdist",
        *[f"XBL{k} VCC{k} ref IB{k} on{k} vbn vcc 0 bloop" for k in range(1, 7)],
        *ports,
        ".control",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        f"sp lin {len(FREQUENCIES)} {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g} 1",
        f"wrdata port{port}.dat {vectors}",
        ".endc", ".end", ""])


def run_port(job):
    corner, port = job
    folder = OUT / corner
    name = f"port{port}"
    (folder / f"{name}.sp").write_text(extraction_deck(corner, port))
    result = folder / f"{name}.dat"
    if result.exists():
        result.unlink()
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, env=environment)
    if not result.exists():
        raise RuntimeError(f"extraction failed, see {folder}/{name}.log")
    data = np.loadtxt(result, skiprows=1, ndmin=2)
    columns = 5 if port == 0 else 17
    if data.shape != (len(FREQUENCIES), columns) or not np.allclose(data[:, 0], FREQUENCIES):
        raise ValueError(f"{result}: unexpected shape {data.shape} or frequencies")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    if port == 0:
        return values[:, 0], values[:, 1]
    return values[:, :4].reshape(-1, 2, 2), values[:, 4:].reshape(-1, 2, 2)


def extract_all(corners, schematic=False):
    core = NCORE if schematic else NCORE_EXTRACTED
    if not core.exists():
        raise RuntimeError(f"{core} is missing: run signoff extract signoff/ncore.toml ncore")
    for corner in corners:
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ncore.spice").write_text(block_without_coupling_caps(core))
        (folder / "gstage.spice").write_text(block_without_coupling_caps(GSTAGE))
        (folder / ".spiceinit").write_text(Path(SPICEINIT).read_text())
    jobs = [(corner, port) for corner in corners for port in range(7)]
    # two simulator processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = dict(zip(jobs, pool.map(run_port, jobs)))
    return {corner: {"stages": [outcomes[corner, k] for k in range(1, 7)],
                     "det": outcomes[corner, 0]} for corner in corners}


#-------------------------------------------------------------------------------
# cascade
#-------------------------------------------------------------------------------
class Cascade:
    """Chain matrices and noise correlation, block by block, with interfaces."""

    def __init__(self, kelvin):
        self.four_kt = 4 * noisecorr.BOLTZMANN_NGSPICE * kelvin
        self.blocks = []

    def add(self, abcd, ca, label=None):
        self.blocks.append((abcd, ca, label))

    def series(self, z, label=None):
        n = len(FREQUENCIES)
        abcd = np.zeros((n, 2, 2), dtype=complex)
        abcd[:, 0, 0] = abcd[:, 1, 1] = 1
        abcd[:, 0, 1] = z
        ca = np.zeros((n, 2, 2), dtype=complex)
        ca[:, 0, 0] = self.four_kt * z.real
        self.add(abcd, ca, label)

    def shunt(self, y, noise=None, label=None):
        n = len(FREQUENCIES)
        abcd = np.zeros((n, 2, 2), dtype=complex)
        abcd[:, 0, 0] = abcd[:, 1, 1] = 1
        abcd[:, 1, 0] = y
        ca = np.zeros((n, 2, 2), dtype=complex)
        ca[:, 1, 1] = self.four_kt * y.real if noise is None else noise
        self.add(abcd, ca, label)

    def coil(self, inductance, label=None):
        resistance = 2 * np.pi * F_Q * inductance / Q_COIL
        self.shunt(1j * OMEGA * COIL_CP / 2 + 1 / (resistance + 1j * OMEGA * inductance),
                   label=label)

    def line(self, inductance, impedance, label=None):
        capacitance = inductance / impedance ** 2
        resistance = 2 * np.pi * F_Q * inductance / Q_LINE
        self.shunt(1j * OMEGA * capacitance / 2, label=label)
        self.series(resistance + 1j * OMEGA * inductance, label=label)
        self.shunt(1j * OMEGA * capacitance / 2, label=label)

    def coupling_cap(self, nominal, carea, label=None):
        side = side_from_cap(nominal)
        actual = cap_from_side(side, carea)
        feed = 1 / (2 * np.pi * F_Q * nominal * Q_FEED)
        self.series(feed + CMIM_SERIES + 1 / (1j * OMEGA * actual), label=label)

    def network(self, collector_coil, line, base_coil, rail, label=None):
        """Collector coil and base coil returning to one rail, a line between.

        Nodes are the collector, the far end of the line and the rail, and the
        rail is then eliminated, because both coils share its impedance.
        """
        n = len(FREQUENCIES)
        y = np.zeros((n, 3, 3), dtype=complex)

        def branch(a, b, admittance):
            y[:, a, a] += admittance
            if b is not None:
                y[:, b, b] += admittance
                y[:, a, b] -= admittance
                y[:, b, a] -= admittance

        inductance, impedance = line
        capacitance = inductance / impedance ** 2
        series = 1 / (2 * np.pi * F_Q * inductance / Q_LINE + 1j * OMEGA * inductance)
        branch(0, None, 1j * OMEGA * capacitance / 2)
        branch(1, None, 1j * OMEGA * capacitance / 2)
        branch(0, 1, series)
        for node, coil in ((0, collector_coil), (1, base_coil)):
            if coil is None:
                continue
            branch(node, None, 1j * OMEGA * COIL_CP / 2)
            branch(2, None, 1j * OMEGA * COIL_CP / 2)
            branch(node, 2, 1 / (2 * np.pi * F_Q * coil / Q_COIL + 1j * OMEGA * coil))
        branch(2, None, 1 / rail)
        reduced = y[:, :2, :2] - np.einsum("fi,fj->fij", y[:, :2, 2], y[:, 2, :2]) / y[:, 2, 2][:, None, None]
        cy = self.four_kt / 2 * (reduced + np.conj(np.swapaxes(reduced, -1, -2)))
        self.add(noisecorr.chain_from_y(reduced), noisecorr.chain_correlation(reduced, cy), label)

    def total(self):
        abcd, ca = self.blocks[0][0], self.blocks[0][1]
        for block, noise, _ in self.blocks[1:]:
            ca = ca + abcd @ noise @ np.conj(np.swapaxes(abcd, -1, -2))
            abcd = abcd @ block
        return abcd, ca

    def interface_states(self):
        """Voltage and current into each block between 50 ohm ports, per volt of load."""
        n = len(FREQUENCIES)
        state = np.stack([np.ones(n, dtype=complex), np.full(n, 1 / Z0, dtype=complex)], -1)
        states = []
        for abcd, _, label in reversed(self.blocks):
            state = np.einsum("fij,fj->fi", abcd, state)
            states.append((label, state))
        return list(reversed(states))

    def interface_power(self):
        return [(label, 0.5 * (state[:, 0] * np.conj(state[:, 1])).real)
                for label, state in self.interface_states()]


def s_parameters(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def stage_chain(data, index):
    """A stage's chain matrix and correlation, worked out once per corner."""
    if "chain" not in data:
        data["chain"] = [(noisecorr.chain_from_y(y), noisecorr.chain_correlation(y, cy))
                         for y, cy in data["stages"]]
    return data["chain"][index]


def rail_impedance(stage, carea):
    """Local rail: decoupling cap against the sense resistor to an ideal VCC."""
    decoupling = cap_from_side(30, carea)
    sense = RSIL_UNIT / (2 if stage <= 3 else 3)
    cap = CMIM_SERIES + 1 / (1j * OMEGA * decoupling)
    return cap * sense / (cap + sense)


def build(values, data, corner):
    settings = CORNERS[corner]
    carea = CAP_AREA[corner]
    chain = Cascade(settings["temp"] + 273.15)
    stages = data["stages"]
    caps = ["XCc1", "XCc2", "XCc3", "XCc", "XCc", "XCc"]

    chain.coil(values["XLIN"][0], "net0")
    chain.line(*values["XTIN"], "net0")
    chain.coil(values["XLB1"][0], "net0")
    chain.coupling_cap(values["XCc1"][0], carea, "net0")
    for k in range(1, 7):
        chain.add(*stage_chain(data, k - 1), f"stage{k}")
        rail = rail_impedance(k, carea)
        if k < 6:
            chain.network(values[f"XLC{k}"][0], values[f"XT{k}"], values[f"XLB{k + 1}"][0],
                          rail, f"net{k}")
            chain.coupling_cap(values[caps[k]][0], carea, f"net{k}")
    y_det, cy_det = data["det"]
    chain.shunt(y_det, noise=cy_det.real, label="det")
    chain.network(values["XLC6"][0], values["XT6"], None, rail_impedance(6, carea), "net6")
    chain.coupling_cap(values["XCOUT"][0], carea, "net6")
    chain.coil(values["XLOUT"][0], "net6")
    return chain


def figures(values, data, corner, stage_stability=True):
    chain = build(values, data, corner)
    abcd, ca = chain.total()
    s = s_parameters(abcd)
    s21 = 20 * np.log10(abs(s[:, 1, 0]))
    s11 = 20 * np.log10(abs(s[:, 0, 0]))
    ys = 1 / Z0
    excess = ca[:, 1, 1].real + ys ** 2 * ca[:, 0, 0].real + 2 * (ys * ca[:, 0, 1]).real
    factor = 1 + excess / (4 * noisecorr.BOLTZMANN_NGSPICE * noisecorr.T0 * ys)

    # dissipation of each network between its real neighbours
    powers = chain.interface_power()
    entering = {}
    for label, power in powers:
        entering.setdefault(label, power)
    order = [label for label, _ in powers]
    losses = []
    entering["load"] = np.full(len(FREQUENCIES), 0.5 / Z0)
    order.append("load")
    for k in range(7):
        label = f"net{k}"
        following = order[max(i for i, name in enumerate(order) if name == label) + 1]
        with np.errstate(invalid="ignore", divide="ignore"):
            losses.append(10 * np.log10(entering[label] / entering[following]))

    # detector swing at the last collector for -35 dBm available from 50 ohm
    states = chain.interface_states()
    source = states[0][1][:, 0] + Z0 * states[0][1][:, 1]
    collector = [state for label, state in states if label == "det"][0][:, 0]
    swing_mv = TONE_EMF_MV * abs(collector[F180] / source[F180])
    rise_mv = DETECTOR_CONVERSION[corner] * swing_mv ** 2

    # each stage between its own input and output networks
    stage_mu = []
    blocks = chain.blocks
    for k in range(1, 7 if stage_stability else 1):
        part = Cascade(CORNERS[corner]["temp"] + 273.15)
        part.blocks = [b for b in blocks if b[2] in (f"net{k - 1}", f"stage{k}", f"net{k}")]
        stage_mu.append(mu(s_parameters(part.total()[0])).min())
    return {
        "s21_180": s21[F180],
        "droop": s21.max() - s21[BAND].min(),
        "droop_wide": s21.max() - s21[(FREQUENCIES >= 140e9 - 1) & (FREQUENCIES <= 220e9 + 1)].min(),
        "s11": s11[BAND].max(),
        "mu": mu(s).min(),
        "nf_180": 10 * np.log10(factor[F180]),
        "loss_180": [loss[F180] for loss in losses],
        "loss_205": [loss[F205] for loss in losses],
        "stage_mu": stage_mu,
        "peak_ghz": FREQUENCIES[np.argmax(s21)] / 1e9,
        "swing_mv": swing_mv,
        "rise_mv": rise_mv,
        "s21": s21,
    }


#-------------------------------------------------------------------------------
# search
#-------------------------------------------------------------------------------
def pack(values):
    vector = []
    for name, kind in ELEMENTS:
        vector += list(np.log(values[name]))
    return np.array(vector)


def unpack(vector):
    values, index = {}, 0
    for name, kind in ELEMENTS:
        size = 2 if kind == "line" else 1
        values[name] = list(np.exp(vector[index:index + size]))
        index += size
    return values


def bounds():
    result = []
    for name, kind in ELEMENTS:
        if kind == "line":
            result += [tuple(np.log(BOUNDS["line_l"])), tuple(np.log(BOUNDS["line_z"]))]
        else:
            result.append(tuple(np.log(BOUNDS[kind])))
    return result


def hinge(value, limit):
    return max(0.0, value - limit) ** 2


def cost(vector, data, weights):
    values = unpack(vector)
    total = 0.0
    for corner in SIGNOFF_CORNERS:
        # the bare noise stage is near K = 1 only at fast_cold
        result = figures(values, data[corner], corner, corner == "fast_cold")
        total += 30 * hinge(result["droop"], weights.get(f"droop_{corner}", weights["droop"]))
        total += 10 * hinge(result["s11"], -9.5)
        total += 300 * hinge(weights["mu"], result["mu"])
        total += weights["stage"] * sum(hinge(1.08, m) for m in result["stage_mu"])
        total += 20 * sum(hinge(loss, weights["loss_205"]) for loss in result["loss_205"])
        total += 20 * hinge(result["loss_180"][0], weights["loss_in"])
        total += weights["rise"] * hinge(weights["rise_mv"], result["rise_mv"])
        if corner == "slow_hot":
            total -= weights["gain_hot"] * result["s21_180"]
            total += 5 * hinge(result["nf_180"], weights["nf_hot"])
        else:
            total += 10 * hinge(weights["s21"], result["s21_180"])
        if corner == "tt":
            total += weights["nf_tt"] * result["nf_180"]
    in_bounds = [(low, high) for low, high in bounds()]
    for x, (low, high) in zip(vector, in_bounds):
        total += 100 * (max(0, low - x) + max(0, x - high)) ** 2
    return total


def report(values, data):
    lines = ["| corner | S21(180) dB | droop 150-205 dB | droop 140-220 dB | S11 dB | mu "
             "| NF(180) dB | S21 peak GHz | least stage mu | C6 swing mV | rise mV |",
             "|" + "---|" * 11]
    loss_lines = ["| corner | " + " | ".join(f"net {k}" for k in range(7)) + " |",
                  "|" + "---|" * 8]
    results = {}
    for corner in SIGNOFF_CORNERS:
        r = figures(values, data[corner], corner)
        results[corner] = r
        lines.append(f"| {corner} | {r['s21_180']:.2f} | {r['droop']:.2f} "
                     f"| {r['droop_wide']:.2f} | {r['s11']:.2f} | {r['mu']:.3f} "
                     f"| {r['nf_180']:.2f} | {r['peak_ghz']:.0f} | {min(r['stage_mu']):.3f} "
                     f"| {r['swing_mv']:.1f} | {r['rise_mv']:.1f} |")
        loss_lines.append(f"| {corner}, 180 / 205 GHz | " + " | ".join(
            f"{a:.2f} / {b:.2f}" for a, b in zip(r["loss_180"], r["loss_205"])) + " |")
    value_lines = ["| element | value |", "|---|---|"]
    for name, kind in ELEMENTS:
        if kind == "line":
            value_lines.append(f"| {name} | {values[name][0] * 1e12:.1f} pH, "
                               f"{values[name][1]:.0f} ohm |")
        elif kind == "coil":
            value_lines.append(f"| {name} | {values[name][0] * 1e12:.1f} pH |")
        else:
            value_lines.append(f"| {name} | {values[name][0] * 1e15:.0f} fF "
                               f"({side_from_cap(values[name][0]):.1f} um square) |")
    return "\n".join(lines + [""] + loss_lines + [""] + value_lines), results


def main():
    parser = argparse.ArgumentParser(description="interstage network search")
    parser.add_argument("--search", action="store_true", help="search, else evaluate")
    parser.add_argument("--apply", action="store_true", help="write the values back")
    parser.add_argument("--iterations", type=int, default=4000)
    parser.add_argument("--restarts", type=int, default=3)
    parser.add_argument("--weights", default="{}", help="JSON overrides of the weights")
    parser.add_argument("--start", help="JSON file of start values")
    parser.add_argument("--schematic", action="store_true",
                        help="ncore's schematic instead of its extracted netlist")
    parser.add_argument("--evolve", type=float, default=0.0,
                        help="differential evolution first, within this log span of the start")
    parser.add_argument("--generations", type=int, default=50)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    data = extract_all(list(SIGNOFF_CORNERS), arguments.schematic)

    values = read_values()
    if arguments.start:
        values = json.loads(Path(arguments.start).read_text())
    weights = {"droop": 2.4, "loss_205": 0.8, "loss_in": 0.5, "gain_hot": 1.0,
               "nf_tt": 0.3, "nf_hot": 99.0, "rise": 0.2, "rise_mv": 16.0,
               "mu": 1.17, "stage": 100.0, "s21": 12.5}
    weights.update(json.loads(arguments.weights))
    if arguments.search:
        vector = pack(values)
        best = cost(vector, data, weights)
        if arguments.evolve > 0:
            # Powell alone stays in the basin of its start; a population within
            # a span of the start finds the neighbouring ones
            span = arguments.evolve
            limits = [(max(low, x - span), min(high, x + span))
                      for x, (low, high) in zip(vector, bounds())]
            start = np.clip(vector, [low + 1e-6 for low, _ in limits],
                            [high - 1e-6 for _, high in limits])
            outcome = optimize.differential_evolution(
                cost, limits, args=(data, weights), popsize=10,
                maxiter=arguments.generations, seed=arguments.seed, x0=start,
                polish=False, tol=1e-8, mutation=(0.5, 1.0), recombination=0.7)
            print(f"evolution: cost {outcome.fun:.4f}", flush=True)
            if outcome.fun < best:
                best, vector = outcome.fun, outcome.x
        for restart in range(arguments.restarts):
            outcome = optimize.minimize(cost, vector, args=(data, weights), method="Powell",
                                        options={"maxfev": arguments.iterations,
                                                 "xtol": 1e-3, "ftol": 1e-6})
            print(f"pass {restart + 1}: cost {outcome.fun:.4f}", flush=True)
            if outcome.fun < best:
                best, vector = outcome.fun, outcome.x
        values = unpack(vector)
        (OUT / "values.json").write_text(json.dumps(values, indent=1))

    text, results = report(values, data)
    print(text)
    (OUT / "summary.md").write_text(text + "\n")
    with open(OUT / "network_loss.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["network", "loss_db"])
        for k, loss in enumerate(results["slow_hot"]["loss_180"]):
            writer.writerow([k, f"{loss:.4f}"])
    if arguments.apply:
        write_values(values)


if __name__ == "__main__":
    main()

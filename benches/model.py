#-------------------------------------------------------------------------------
# model.py  block runs, Icarus model and whole chain at 180 GHz
#-------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nutmeas import MeasurementError, run_post  # noqa: E402
from nutmeas.chainmodel import (block_line, detector_line, shunt_block, sp_ports,  # noqa: E402
                                terminate_last_port, twoport_block)
from nutmeas.detector import settling, tone_amplitude  # noqa: E402
from nutmeas.noiseparams import noise_factor_from_inoise  # noqa: E402
from nutmeas.sparam import load_network  # noqa: E402
from nutmeas.sweep import index_at  # noqa: E402
from nutmeas.twoport import db20  # noqa: E402
from nutmeas.wrdata import environment_number, need, read_table  # noqa: E402

DECKS = ROOT / "benches" / "model"
TOP = ROOT / "blocks" / "nutgbandamp.spice"
MODEL_SOURCES = [ROOT / "model" / "teststate.sv", ROOT / "model" / "nutgbandamp_model.sv",
                 DECKS / "model_tb.sv"]
FREQUENCY = 180e9
TONE_START = 0.1e-9
SMALL_TONE = 10e-3

# Five time constants of the small tone at tt. A large swing settles more
# slowly (1.1 ns for 240 mV at fast_cold), so its run is longer.
SMALL_STOP = 2.5e-9
LARGE_STOP = 6.1e-9

# quiet DET, rise, time constant and amplitude of a detector that no figure uses
STAND_IN = (0.0, 1e-3, 1e-9, SMALL_TONE)
R_SOURCE = 50.0

SIMULATORS = 2

#-------------------------------------------------------------------------------
# networks of the top level
#-------------------------------------------------------------------------------
# section title in the top level, then the nodes that the network must join
NETWORKS = [
    ("input network",      ["RFIN", "B1"]),
    ("interstage 1 to 2",  ["C1", "B2", "VCC1"]),
    ("interstage 2 to 3",  ["C2", "B3", "VCC2"]),
    ("interstage 3 to 4",  ["C3", "B4", "VCC3"]),
    ("interstage 4 to 5",  ["C4", "B5", "VCC4"]),
    ("interstage 5 to 6",  ["C5", "B6", "VCC5"]),
    ("output network",     ["C6", "RFOUT", "VCC6"]),
]
NETWORK_PORTS = ("RFIN B1 C1 B2 C2 B3 C3 B4 C4 B5 C5 B6 C6 RFOUT "
                 "VCC1 VCC2 VCC3 VCC4 VCC5 VCC6 VSS")
RULE = re.compile(r"^\*-{20,}\s*$")

# network runs: name, input node, output node and rail (1 to 6, none for the
# input network, whose coils return to VSS)
NETWORK_RUNS = [("net_input", "rfin", "b1", None), ("net_12", "c1", "b2", 1),
                ("net_23", "c2", "b3", 2), ("net_34", "c3", "b4", 3), ("net_45", "c4", "b5", 4),
                ("net_56", "c5", "b6", 5), ("net_output", "c6", "rfout", 6)]

# deck, the run's name and what it writes; the detector's tone runs follow
# these, once the model has given their amplitude
RUNS = ([("ncore", "ncore", ["ncore.dat"]),
         ("gstage", "gstage", ["gstage.dat"]),
         ("ncore_rail", "ncore_rail", ["ncore_rail.dat"]),
         ("gstage_rail", "gstage_rail", ["gstage_rail.dat"]),
         ("det_sp", "det_sp", ["det_sp.dat"])]
        + [("network", name, [f"{name}.dat"]) for name, _, _, _ in NETWORK_RUNS]
        + [("chain_ac", "chain_ac", ["chain_sp1.dat", "chain_sp2.dat"]),
           ("chain_noise", "chain_noise", ["chain_noise.dat"])])

# block, run, ports of that run (input, output, and the rail where the
# network has one), and the run and port of the rail's stage block; the
# detector is a shunt at C6
CHAIN = [
    ("input",    "net_input",  (1, 2),    None),
    ("stage1",   "ncore",      (1, 2),    None),
    ("net12",    "net_12",     (1, 2, 3), ("ncore_rail", 1)),
    ("stage2",   "ncore",      (3, 4),    None),
    ("net23",    "net_23",     (1, 2, 3), ("ncore_rail", 2)),
    ("stage3",   "ncore",      (5, 6),    None),
    ("net34",    "net_34",     (1, 2, 3), ("ncore_rail", 3)),
    ("stage4",   "gstage",     (1, 2),    None),
    ("net45",    "net_45",     (1, 2, 3), ("gstage_rail", 1)),
    ("stage5",   "gstage",     (3, 4),    None),
    ("net56",    "net_56",     (1, 2, 3), ("gstage_rail", 2)),
    ("stage6",   "gstage",     (5, 6),    None),
    ("detector", "det_sp",     (1,),      None),
    ("output",   "net_output", (1, 2, 3), ("gstage_rail", 3)),
]


def network_sections(text):
    """Element lines under each ruled section title of the top level."""
    lines = text.splitlines()
    sections = {}
    title = None
    index = 0
    while index < len(lines):
        if (RULE.match(lines[index]) and index + 2 < len(lines)
                and lines[index + 1].startswith("*") and RULE.match(lines[index + 2])):
            title = lines[index + 1][1:].strip()
            sections.setdefault(title, [])
            index += 3
            continue
        line = lines[index].rstrip()
        if line.startswith("+") and sections.get(title):
            sections[title][-1] += " " + line[1:].strip()
        elif line and not line.startswith("*") and title is not None:
            sections[title].append(line)
        index += 1
    return sections


def network_subcircuit(text):
    """The seven networks of the top level, line for line, as one subcircuit."""
    sections = network_sections(text)
    body = []
    for title, nodes in NETWORKS:
        lines = sections.get(title)
        if not lines:
            raise MeasurementError(f"{TOP}: no elements under the section '{title}'")
        used = {token.upper() for line in lines for token in line.split()[1:]}
        missing = [node for node in nodes if node not in used]
        if missing:
            raise MeasurementError(f"{TOP}: section '{title}' does not reach {', '.join(missing)}")
        body += [f"* {title}"] + lines
    return "\n".join([
        "* networks of blocks/nutgbandamp.spice, copied line for line by benches/model.py",
        f".subckt chain_networks {NETWORK_PORTS}", *body, ".ends chain_networks", ""])


#-------------------------------------------------------------------------------
# simulation runs
#-------------------------------------------------------------------------------

def write_deck(deck, name, folder, replacements):
    text = (DECKS / f"{deck}.sp").read_text()
    for token, value in replacements.items():
        text = text.replace(token, value)
    if "@" in text:
        raise MeasurementError(f"{deck}.sp keeps a placeholder after substitution")
    (folder / f"{name}.sp").write_text(text)


def network_replacements(name, first, second, rail):
    """Ports and rails of one network's run of network.sp."""
    ports = [1, 2] if rail is None else [1, 2, 3]
    vectors = [f"{kind}_{i}_{j}" for kind in ("Y", "Cy") for i in ports for j in ports]
    rails = ["0"] * 6
    port = "* no rail: the input network returns to VSS"
    if rail is not None:
        rails[rail - 1] = f"vcc{rail}"
        port = f"VP3       vcc{rail}   0    dc 0 ac 0 portnum 3 z0 50"
    return {"@INPUT@": first, "@OUTPUT@": second, "@NAME@": name, "@RAILS@": " ".join(rails),
            "@RAILPORT@": port, "@VECTORS@": " ".join(vectors)}


def run_spice(folder, name, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    # A singular matrix on the way to an operating point is routine under gmin
    # stepping. The transient fallback is not, because it can settle elsewhere.
    for marker in ("error", "simulation interrupted", "timestep too small", "transient op"):
        if marker in text.lower():
            raise MeasurementError(f"{name}: ngspice reports '{marker}', see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasurementError(f"{name}: wrote no {output}, see {name}.log")


def run_all(folder, runs):
    with ThreadPoolExecutor(max_workers=SIMULATORS) as pool:
        jobs = [pool.submit(run_spice, folder, name, outputs) for name, outputs in runs]
        for job in jobs:
            job.result()


#-------------------------------------------------------------------------------
# model parameters
#-------------------------------------------------------------------------------

def detector_point(folder, name):
    """Quiet DET, settled rise, time constant and tone amplitude of one det_tone run."""
    path = folder / f"{name}.dat"
    columns = read_table(path, min_rows=3)
    time = need(path, columns, "time", complex_valued=False)
    tone = need(path, columns, "v(in)", complex_valued=False)
    detector = need(path, columns, "v(det)", complex_valued=False)
    quiet, rise, tau = settling(time, detector, FREQUENCY, TONE_START)
    return quiet, rise, tau, tone_amplitude(time, tone, FREQUENCY, TONE_START)


def write_parameters(folder, points):
    """The model's table: every block in chain order, then the detector's two points."""
    lines = []
    for index, (name, run, ports, rail) in enumerate(CHAIN):
        y, cy = sp_ports(folder / f"{run}.dat", list(ports), FREQUENCY)
        if rail is not None:
            rail_run, rail_port = rail
            y_rail, cy_rail = sp_ports(folder / f"{rail_run}.dat", [rail_port], FREQUENCY)
            y, cy = terminate_last_port(y, cy, y_rail[0, 0], cy_rail[0, 0])
        if len(ports) == 1:
            abcd, ca = shunt_block(y[0, 0], cy[0, 0])
        else:
            abcd, ca = twoport_block(y, cy)
        lines.append(block_line(index, name, abcd, ca))
    quiet, _, tau, _ = points[0]
    lines.append(detector_line(quiet, tau * 1e9, [(point[3], point[1]) for point in points]))
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


#-------------------------------------------------------------------------------
# model in Icarus
#-------------------------------------------------------------------------------
MODEL_FIGURES = ["model_s21_180_db", "model_nf_180_db", "model_det_node_mv",
                 "model_det_quiet_v", "model_det_rise_mv"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def run_model(folder):
    program = folder / "model.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)]
                              + [str(source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    (folder / "model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise MeasurementError("iverilog failed on the model, see model_compile.log")

    ran = subprocess.run(["vvp", "-n", str(program),
                          f"+model_parameters={folder / 'model_parameters.txt'}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"the model run exited with {ran.returncode}, see model_run.log")

    figures = {}
    for line in ran.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"model_run.log: {line!r} is not a number") from None
    if figures.get("model_parameters_read") != len(CHAIN) + 1:
        raise MeasurementError("the model did not read every block and the detector")
    for name in MODEL_FIGURES:
        if name not in figures or not np.isfinite(figures[name]):
            raise MeasurementError(f"the model printed no finite {name}, see model_run.log")
    return {name: figures[name] for name in MODEL_FIGURES}


#-------------------------------------------------------------------------------
# whole chain
#-------------------------------------------------------------------------------

def chain_figures(folder):
    network = load_network(str(folder / "chain_sp1.dat"), str(folder / "chain_sp2.dat"))
    s21 = db20(network.s[index_at(network.f, FREQUENCY), 1, 0])

    path = folder / "chain_noise.dat"
    columns = read_table(path)
    frequency = need(path, columns, "frequency", complex_valued=False)
    inoise = need(path, columns, "inoise_spectrum", complex_valued=False)
    factor = noise_factor_from_inoise(inoise[index_at(frequency, FREQUENCY)],
                                      environment_number("SIGNOFF_TEMP"), R_SOURCE)
    return {"chain_s21_180_db": float(s21), "chain_nf_180_db": float(10 * np.log10(factor))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder.is_dir() and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    (folder / "networks.spice").write_text(network_subcircuit(TOP.read_text()))
    replacements = {"@HEADER@": header, "@NETLIST@": netlist,
                    "@NETWORKS@": str(folder / "networks.spice")}
    networks = {run[0]: run for run in NETWORK_RUNS}
    for deck, name, _ in RUNS:
        extra = network_replacements(*networks[name]) if name in networks else {}
        write_deck(deck, name, folder, {**replacements, **extra})
    run_all(folder, [(name, outputs) for _, name, outputs in RUNS])

    # The detector is taken at 10 mV on IN and again at the amplitude that the
    # model's chain gives C6 for the -35 dBm tone, where the square law may no
    # longer hold. C6 does not depend on the detector's law, so a first model
    # run with a stand-in law gives that amplitude.
    write_parameters(folder, [STAND_IN, STAND_IN])
    large_amplitude = run_model(folder)["model_det_node_mv"] * 1e-3
    tones = [("det_tone", SMALL_TONE, SMALL_STOP), ("det_tone_large", large_amplitude, LARGE_STOP)]
    for name, amplitude, stop in tones:
        write_deck("det_tone", name, folder, {**replacements, "@AMPLITUDE@": f"{amplitude:.6e}",
                                              "@STOP@": f"{stop:.6e}", "@NAME@": name})
    run_all(folder, [(name, [f"{name}.dat"]) for name, _, _ in tones])
    small, large = (detector_point(folder, name) for name, _, _ in tones)
    write_parameters(folder, [small, large])

    figures = {"det_alone_quiet_v": small[0], "det_tau_ns": 1e9 * small[2],
               "det_alone_tone_mv": 1e3 * small[3], "det_alone_rise_mv": 1e3 * small[1],
               "det_alone_large_tone_mv": 1e3 * large[3], "det_alone_large_rise_mv": 1e3 * large[1]}
    figures.update(run_model(folder))
    figures.update(chain_figures(folder))
    figures["s21_error_db"] = abs(figures["model_s21_180_db"] - figures["chain_s21_180_db"])
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("model", main)

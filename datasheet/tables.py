#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# tables.py  datasheet tables from sign-off values
#-------------------------------------------------------------------------------
import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRANSCRIBED_HEADER = ["row", "where", "value", "unit", "source", "run"]
WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<conditions>(?: [A-Za-z]\w*=\S+)*)(?: sample (?P<sample>\d+))?")

# benches whose figures come from no transistor netlist
BENCH_SOURCES = {
    "model":     "model",
    "seq_bench": "RTL in Icarus",
    "seq_decision": "RTL in Icarus",
    "seq_reset": "RTL in Icarus",
    "seq_flow":  "routed logic",
}

PARAMETERS = {
    "s21_180":               "S21 at 180 GHz",
    "s21_180_slow_hot":      "S21 at 180 GHz",
    "s21_flat":              "S21 droop below its peak, 150 to 205 GHz",
    "s21_flat_wide":         "S21 droop below its peak, 140 to 220 GHz",
    "s11":                   "worst S11, 150 to 205 GHz",
    "mu":                    "least mu, 1 to 300 GHz",
    "nf_180":                "NF at 180 GHz, a .noise estimate",
    "nf_180_typ":            "NF at 180 GHz, a .noise estimate",
    "pdc":                   "DC power",
    "det_rise":              "detector rise at -35 dBm, 180 GHz",
    "det_rise_slow_hot":     "detector rise at -35 dBm, 180 GHz",
    "main_tt":               "tone gain at 180 GHz, -35 dBm",
    "main_corners":          "self-test flags passing",
    "bias_window":           "least window margin, 20 mismatch samples",
    "bias_window_slow_cold": "least window margin, 20 mismatch samples",
    "bias_window_slow_hot":  "least window margin, 20 mismatch samples",
    "bias_window_fast_cold": "least window margin, 20 mismatch samples",
    "bias_corners":          "least window margin, no mismatch",
    "loop_settle":           "bias loop settling after an enable",
    "stage_ratio_low":       "lowest stage current over nominal",
    "stage_ratio_high":      "highest stage current over nominal",
    "kick_ring":             "ring-down after a 2 ps kick",
    "pd_current":            "VCC current in power-down, IREF excluded",
    "pd_wake":               "wake-up to 98 % after PD falls, slowest stage",
    "model_s21":             "model S21 at 180 GHz against the chain",
    "model_s21_180":         "S21 at 180 GHz, model",
    "seq_bench":             "sequencer bench failures",
    "seq_decision":          "stuck-decision bench failures",
    "seq_reset":             "unknown outputs after reset",
    "seq_route":             "routing and DRC violations",
    "seq_slack":             "worst slack, slow and fast corners",
}


class DatasheetError(ValueError):
    """An input that cannot give a table: missing, garbled or incomplete."""


#-------------------------------------------------------------------------------
# configuration
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    samples: int
    stretch: bool
    conditions: tuple

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def parameter(self):
        return PARAMETERS.get(self.name, self.about)

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def worst(self, values):
        return max(values) if self.maximum is not None and self.minimum is None else min(values)

    def limit_text(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        return ", ".join(words) + " (stretch)" * self.stretch


@dataclass(frozen=True)
class Config:
    name: str
    corners: dict
    rows: dict


def _read_toml(path, root, seen):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    if os.path.abspath(path) in seen:
        raise DatasheetError(f"{path}: included twice")
    seen.add(os.path.abspath(path))
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": []}
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = _read_toml(os.path.join(root, name), root, seen)
        merged["corner"] += part["corner"]
        merged["spec"] += part["spec"]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    merged["name"] = data.get("name")
    return merged


def load_config(path, root=ROOT):
    data = _read_toml(path, root, set())
    corners = {corner["name"]: corner for corner in data["corner"]}
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")
    rows = {}
    for entry in data["spec"]:
        name = entry["name"]
        unknown = [corner for corner in entry.get("corners", []) if corner not in corners]
        if unknown:
            raise DatasheetError(f"{path}: row {name} names unknown corners {unknown}")
        samples = int(entry.get("samples", 0))
        default = list(corners)[:1] if samples and "corners" not in entry else list(corners)
        rows[name] = Row(name=name, figure=entry.get("figure", ""), unit=entry.get("unit", ""),
                         about=entry.get("about", name), minimum=entry.get("min"),
                         maximum=entry.get("max"), corners=tuple(entry.get("corners", default)),
                         samples=samples, stretch=bool(entry.get("stretch", False)),
                         conditions=tuple(sorted(name.lower() for name in entry.get("at", {}))))
    name = data["name"] or os.path.splitext(os.path.basename(path))[0]
    return Config(name=name, corners=corners, rows=rows)


def load_pending(path):
    """Keys and reasons of the pending list."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    entries = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise DatasheetError(f"{path}: line {number} has a key and no reason")
            entries[parts[0]] = parts[1].strip()
    return entries


def pending_key(config, pending, row):
    target = f"{config.name}:spec:{row.name}"
    for key in pending:
        if fnmatch.fnmatchcase(target, key) or fnmatch.fnmatchcase(f"{target}:*", key):
            return key
    return None


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    row: str
    corner: str
    conditions: tuple
    sample: int | None
    value: float
    source: str
    run: str


def run_folder(path):
    spec = os.path.dirname(os.path.abspath(path))
    if os.path.basename(spec) != "spec":
        raise DatasheetError(f"{path}: not in the spec folder of a signoff run")
    return os.path.dirname(spec)


def run_command(path):
    """The command that made a values.csv, from its run folder."""
    folder = run_folder(path)
    record = os.path.join(folder, "command.txt")
    if os.path.isfile(record):
        with open(record) as handle:
            command = handle.read().strip()
        if not command:
            raise DatasheetError(f"{record}: empty")
        return command

    # only a whole run leaves report.json, whose verdict is quoted
    report = os.path.join(folder, "report.json")
    if not os.path.isfile(report):
        raise DatasheetError(f"{path}: neither command.txt nor report.json tells which run made it")
    try:
        with open(report) as handle:
            data = json.load(handle)
        verdict, name, not_run = data["verdict"], data["name"], data.get("not_run") or []
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: unreadable ({error})") from None
    command = f"signoff run signoff/{name}.toml, verdict SIGNOFF {verdict}"
    if not_run:
        command += f", checks not run: {', '.join(map(str, not_run))}"
    changed = changed_inputs(data.get("inputs") or {})
    if changed:
        command += f", inputs changed since: {', '.join(changed)}"
    return command


def changed_inputs(inputs, root=ROOT):
    """Inputs of a run whose files now differ from the ones that it read."""
    changed = []
    for name, digest in sorted(inputs.items()):
        path = os.path.join(root, name)
        if not os.path.isfile(path):
            changed.append(name)
            continue
        with open(path, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(name)
    return changed


def netlist_source(path, netlist, bench):
    """Which netlist a figure comes from, in the datasheet's words."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist == "layout":
        return "extracted"
    if netlist not in ("schematic", "configured"):
        raise DatasheetError(f"{path}: netlist {netlist!r} is not one that signoff writes")
    folder = os.path.join(run_folder(path), "netlists")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{path}: no netlists folder beside it, so its source is unknown")
    extracted = sorted(name[:-len(".spice")] for name in os.listdir(folder)
                       if name.endswith(".spice") and not name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}" + ", other blocks schematic" * (netlist == "schematic")


def _number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: line {line} holds {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {line} holds {text!r}")
    return value


def read_values(path, config):
    """Figures of a signoff values.csv, or of a transcribed table with its own source and run."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    if header not in (VALUES_HEADER, TRANSCRIBED_HEADER):
        raise DatasheetError(f"{path}: header {','.join(header)} is not that of a values table")
    if not body:
        raise DatasheetError(f"{path}: holds no figures")
    transcribed = header == TRANSCRIBED_HEADER
    command = None if transcribed else run_command(path)

    figures = []
    for line, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {line} has {len(fields)} fields against {len(header)}")
        entry = dict(zip(header, fields))
        row = config.rows.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{path}: line {line} names row {entry['row']!r}, which the configuration lacks")
        where = WHERE.fullmatch(entry["where"])
        if not where or where["corner"] not in config.corners:
            raise DatasheetError(f"{path}: line {line} has where {entry['where']!r}, not a known corner")
        if entry["unit"] != row.unit:
            raise DatasheetError(f"{path}: line {line} gives row {row.name} in {entry['unit']!r}, not {row.unit!r}")
        conditions = tuple(sorted(tuple(part.split("=", 1)) for part in where["conditions"].split()))
        if transcribed:
            source, run = entry["source"].strip(), entry["run"].strip()
            if not source or not run:
                raise DatasheetError(f"{path}: line {line} lacks its source or run")
        else:
            source, run = netlist_source(path, entry["netlist"], row.bench), command
        figures.append(Figure(row=row.name, corner=where["corner"], conditions=conditions,
                              sample=int(where["sample"]) if where["sample"] else None,
                              value=_number(path, line, entry["value"]), source=source, run=run))
    return figures


#-------------------------------------------------------------------------------
# table content
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    value: float | None
    samples: int
    source: str
    run: str
    met: bool


def collect(config, pending, value_sets):
    """The figure of every row at each of its corners; the first file that holds one gives it.

    value_sets is a list of (path, figures). A row with no figure at one of its
    corners fails unless the pending list holds it.
    """
    cells = {}
    for path, figures in value_sets:
        groups = {}
        for figure in figures:
            row = config.rows[figure.row]
            if figure.corner not in row.corners:
                continue
            extra = [name for name, _ in figure.conditions if name.lower() not in row.conditions]
            if extra:
                raise DatasheetError(f"{path}: row {row.name} at {figure.corner} is given at "
                                     f"{', '.join(extra)}, which the row does not set")
            groups.setdefault((row.name, figure.corner), []).append(figure)
        for key, group in groups.items():
            if key in cells:
                continue
            row = config.rows[key[0]]
            if len({(figure.source, figure.run) for figure in group}) > 1:
                raise DatasheetError(f"{path}: row {row.name} at {key[1]} mixes runs or sources")
            value = row.worst([figure.value for figure in group])
            cells[key] = Cell(value=value, samples=sum(figure.sample is not None for figure in group),
                              source=group[0].source, run=group[0].run, met=row.within(value))

    missing = [f"{row.name} at {corner}" for row in config.rows.values() for corner in row.corners
               if (row.name, corner) not in cells and not pending_key(config, pending, row)]
    if missing:
        raise DatasheetError(f"no figure for {', '.join(missing)}, and the pending list does not hold it")
    return cells


#-------------------------------------------------------------------------------
# reStructuredText
#-------------------------------------------------------------------------------

def simple_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    for line in rows:
        if not str(line[0]).strip():
            raise DatasheetError("a table row needs its first column")
        lines.append("  ".join(f"{str(text):<{width}}" for text, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return lines


def short_source(source):
    if source.startswith("extracted"):
        return "extracted core" if "schematic" in source else "extracted"
    return source


def figure_text(value):
    return f"{value:.4g}"


def render(config, pending, cells, command):
    runs = list(dict.fromkeys(cell.run for cell in cells.values()))
    labels = {run: chr(ord("A") + index) for index, run in enumerate(runs)}
    corners = list(config.corners)

    out = [f".. Generated by datasheet/tables.py, do not edit: {command}", ""]
    out += ["The tables in this section are generated by datasheet/tables.py from the sign-off values",
            "of the runs listed in Table 4.4.", ""]

    # corners
    out += ["Every figure is taken at the corners of Table 4.1.", "",
            ".. table:: Table 4.1. Corners", ""]
    lines = [[name, corner["process"], *(corner.get(part, "typical") for part in ("res", "cap", "hbt")),
              f"{corner['vdd']:g}", f"{corner['temp']:g}"] for name, corner in config.corners.items()]
    table = simple_table(["Corner", "MOS", "res", "cap", "hbt", "VCC (V)", "Temperature (C)"], lines)
    out += ["   " + line for line in table] + [""]

    # characteristics
    out += ["Table 4.2 holds every row of the sign-off with its limit and its figure at each corner.",
            "Each figure carries the letter of its run in Table 4.4, and a row with mismatch samples",
            "shows its worst sample. A dash marks a corner at which the row does not apply.", "",
            ".. table:: Table 4.2. Electrical characteristics at every corner", ""]
    lines, unmet = [], []
    for row in config.rows.values():
        key = pending_key(config, pending, row)
        texts = []
        for corner in corners:
            cell = cells.get((row.name, corner))
            if corner not in row.corners:
                texts.append("-")
            elif cell is None:
                texts.append("pending")
                unmet.append((row, corner, "not measured", key))
            else:
                mark = "" if cell.met else " unmet"
                texts.append(f"{figure_text(cell.value)} [{labels[cell.run]}]{mark}")
                if not cell.met:
                    unmet.append((row, corner, figure_text(cell.value), key))
        sources = sorted({short_source(cell.source) for (name, _), cell in cells.items() if name == row.name})
        lines.append([row.name, row.parameter, row.unit, row.limit_text(), *texts,
                      "; ".join(sources) or "none yet"])
    table = simple_table(["Row", "Parameter", "Unit", "Limit", *corners, "Source"], lines)
    out += ["   " + line if line else line for line in table] + [""]

    # rows not met
    out += ["Table 4.3 lists every figure that misses its limit or is not measured yet, with the entry",
            "of the pending list that holds it.", "",
            ".. table:: Table 4.3. Figures that miss their limit or are not yet measured", ""]
    lines = [[row.name, corner, figure, "stretch, gates nothing" if row.stretch else key or "not on the pending list"]
             for row, corner, figure, key in unmet]
    if not lines:
        lines = [["none", "", "", ""]]
    table = simple_table(["Row", "Corner", "Figure", "Pending entry"], lines)
    out += ["   " + line for line in table] + [""]

    # runs
    out += ["Table 4.4 names the command behind each run letter and the netlist that it simulated.", "",
            ".. table:: Table 4.4. Runs behind the figures", ""]
    sources = {run: sorted({cell.source for cell in cells.values() if cell.run == run}) for run in runs}
    lines = [[labels[run], run, "; ".join(sources[run])] for run in runs]
    table = simple_table(["Run", "Command", "Netlist"], lines)
    out += ["   " + line for line in table] + [""]
    return "\n".join(out)


#-------------------------------------------------------------------------------
# command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Writes the datasheet's characteristics tables from signoff values.csv files. "
                    "Where two files give a row at one corner, the first one named wins.")
    parser.add_argument("values", nargs="+", help="values.csv of a signoff run or sim, or a transcribed table")
    parser.add_argument("--config", default="signoff/nutgbandamp.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    arguments = parser.parse_args(argv)

    command = " ".join(["python3 datasheet/tables.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        config = load_config(arguments.config)
        pending = load_pending(arguments.pending)
        value_sets = [(path, read_values(path, config)) for path in arguments.values]
        text = render(config, pending, collect(config, pending, value_sets), command)
    except DatasheetError as error:
        sys.exit(f"tables: {error}")
    with open(arguments.out, "w") as handle:
        handle.write(text + "\n")


if __name__ == "__main__":
    main()

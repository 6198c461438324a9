#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# standin.py  judges rows and faults that signoff leaves unjudged
#-------------------------------------------------------------------------------
# signoff 1.6c reads each out_of_reach entry of a limits file as the path of a
# record file. The locked entries are sentences, so its spec check stops at the
# first such row and judges none after it, and its faults check then refuses
# every fault. Both stand in signoff/pending under 'tool:' reasons, and this
# script judges what was left, from the same run's values.csv and each fault's
# own run report, which signoff writes before it stops.
#
#   standin.py CONFIG OUT    (signoff/nutgbandamp.toml build/signoff/nutgbandamp)

import csv
import json
import re
import sys
import tomllib
from pathlib import Path


class Garbled(Exception):
    pass


def rows_and_faults(config, root):
    """([[spec]] rows of the configuration and its includes, [[fault]] entries, [[corner]] entries, name)."""
    data = tomllib.loads(config.read_text())
    includes = data.get("include", [])
    specs, corners = list(data.get("spec", [])), list(data.get("corner", []))
    for name in [includes] if isinstance(includes, str) else includes:
        part = tomllib.loads((root / name).read_text())
        specs += part.get("spec", [])
        corners += part.get("corner", [])
    if not specs or not corners:
        raise Garbled(f"{config}: no [[spec]] row or no [[corner]]")
    return specs, data.get("fault", []), corners, data.get("name", config.stem)


def pending_keys(root, name):
    """{pattern: reason} of the pending rows under this configuration's name."""
    found = {}
    for line in (root / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if key.split(":", 1)[0] == name:
                found[key.split(":", 1)[1]] = reason.strip()
    return found


def covered(pending, key):
    return next((reason for pattern, reason in pending.items()
                 if re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key)), None)


def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise Garbled(f"{path}: not signoff's values table")
        for line in table:
            if len(line) != 5:
                raise Garbled(f"{path}: unread line {line}")
            try:
                values.setdefault(line[0], {})[line[1]] = float(line[2])
            except ValueError:
                raise Garbled(f"{path}: unread value {line}") from None
    return values


def items(report, check):
    try:
        return {item["name"]: item for item in report["checks"][check]["items"]}
    except (KeyError, TypeError):
        raise Garbled(f"the report has no items of the {check} check") from None


def row_corners(row, corners):
    """The corners a row is run at: its own, else every corner; a sampled row with none runs at the typical one."""
    if row.get("corners"):
        return row["corners"]
    if row.get("samples"):
        typical = [c["name"] for c in corners if c.get("process") == "tt" and
                   all(c.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
        if not typical:
            raise Garbled(f"row {row['name']} has samples and no corner, and no corner is typical")
        return typical[:1]
    return [c["name"] for c in corners]


def judge_row(row, values, corners):
    """(holds, text) of one row against its min and max."""
    wanted = [f"{corner} sample {n}" for corner in row_corners(row, corners) for n in range(1, row["samples"] + 1)] \
        if row.get("samples") else row_corners(row, corners)
    got = values.get(row["name"], {})
    lacking = [where for where in wanted if where not in got]
    outside = [f"{got[w]:g} at {w}" for w in wanted if w in got and
               ("min" in row and got[w] < row["min"] or "max" in row and got[w] > row["max"])]
    if "min" not in row and "max" not in row:
        raise Garbled(f"row {row['name']} has neither min nor max")
    limit = " and ".join(f"{k} {row[k]:g}" for k in ("min", "max") if k in row)
    if lacking or outside:
        return False, f"{limit}: " + "; ".join(outside + [f"no value at {w}" for w in lacking])
    worst = (min if "min" in row else max)(got[w] for w in wanted)
    return True, f"{limit}: worst {worst:g} over {len(wanted)} values"


def outcome(lines, kind, name, good, text, reason):
    """Appends one verdict line; True for a miss. A reason is a listed miss."""
    word = "pass" if kind == "spec" else "caught"
    if good:
        lines.append(f"standin {kind} {name}: {word}, {text}")
    elif reason:
        lines.append(f"standin {kind} {name}: open, {text} [open: {reason[:80]}]")
    else:
        lines.append(f"standin {kind} {name}: MISS, {text}")
    return not good and not reason


def standin(config, out):
    root = config.resolve().parent.parent
    specs, faults, corners, name = rows_and_faults(config, root)
    pending = pending_keys(root, name)
    report = json.loads((out / "report.json").read_text())
    judged = items(report, "spec")
    values = read_values(out / "spec/values.csv")
    lines, missed, holds = [], 0, {}
    for row in specs:
        if row.get("stretch"):
            continue
        if row["name"] in judged:
            holds[row["name"]] = judged[row["name"]]["status"] == "pass"
            continue
        holds[row["name"]], text = judge_row(row, values, corners)
        missed += outcome(lines, "spec", row["name"], holds[row["name"]], text, covered(pending, f"spec:{row['name']}"))
    refused = items(report, "faults")
    for fault in faults:
        if refused.get(fault["name"], {}).get("status") == "pass":
            continue
        check, _, row = fault.get("fails", "").partition(":")
        run = out / "faults" / fault["name"] / "run/report.json"
        if check != "spec" or not row:
            text, caught = f"fails = {fault.get('fails')!r} is not a spec row", False
        elif not run.is_file():
            text, caught = f"no report of the fault's own run ({run})", False
        else:
            after = items(json.loads(run.read_text()), "spec")
            failing = [n for n, item in after.items() if item["status"] == "fail" and (n == row or n.startswith(row + "/"))]
            caught = bool(failing) and holds.get(row, False)
            text = f"{row} fails with the fault" if failing else f"{row} does not fail with the fault"
            text += "" if holds.get(row, False) else f", and {row} does not hold without it"
        # a tool row alone excuses nothing here, only a listed miss
        reason = covered(pending, f"faults:{fault['name']}") or ""
        missed += outcome(lines, "faults", fault["name"], caught, text, "" if reason.startswith("tool:") else reason)
    lines.append(f"STANDIN {'FAIL' if missed else 'PASS'} {name}: {len(lines)} judged, {missed} missed")
    return missed, lines


def main(argv):
    if len(argv) != 3:
        print("usage: standin.py CONFIG OUT", file=sys.stderr)
        return 2
    try:
        missed, lines = standin(Path(argv[1]), Path(argv[2]))
    except (Garbled, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"STANDIN FAIL: {error}")
        return 1
    print("\n".join(lines))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

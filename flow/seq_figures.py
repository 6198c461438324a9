# -----------------------------------------------------------------------------
# seq_figures.py  violations and slack from the flow's reports
# -----------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path


def fail(message):
    sys.exit(f"seq_figures: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def one_int(text, pattern, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one match of '{pattern}' in {where}, found {len(found)}")
    return int(found[0])


def metric(metrics, key, where):
    if key not in metrics:
        fail(f"no {key} in {where}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"{key} in {where} is not a number: {value!r}")
    return value


def main(reports, logs):
    # detailed router
    # The router writes its DRC report only with violations left in it, and an
    # empty file when none are left, so its own log gives the count.
    route_log = logs / "5_2_route.log"
    route_text = read(route_log)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        route_text, re.MULTILINE)
    if not counts:
        fail(f"no violation count in {route_log}")
    route_drc = int(counts[-1])
    drc_report = reports / "5_route_drc.rpt"
    listed = read(drc_report).count("violation type:")
    if listed != route_drc:
        fail(f"{drc_report} lists {listed} violations, the log {route_drc}")

    # antennas after routing
    antenna = 0
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        found = re.findall(rf"^\[INFO {code}\] Found (\d+) {kind} violations\.",
                           route_text, re.MULTILINE)
        if not found:
            fail(f"no antenna {kind} count in {route_log}")
        antenna += int(found[-1])

    # KLayout DRC of the final GDS
    drc_count = reports / "6_drc_count.rpt"
    klayout = one_int(read(drc_count), r"^\s*(\d+)\s*$", drc_count)
    density_count = reports / "6_drc_density_count.rpt"
    with_density = one_int(read(density_count), r"^\s*(\d+)\s*$", density_count)
    if with_density < klayout:
        fail(f"{density_count} counts fewer markers than {drc_count}")

    # slack and design rules after the last step
    report = logs / "6_report.json"
    try:
        metrics = json.loads(read(report))
    except json.JSONDecodeError as error:
        fail(f"{report} is not JSON: {error}")
    setup = metric(metrics, "finish__timing__setup__ws", report)
    hold = metric(metrics, "finish__timing__hold__ws", report)
    drv = 0
    for key in ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                "finish__timing__drv__max_fanout",
                "finish__timing__drv__setup_violation_count",
                "finish__timing__drv__hold_violation_count"):
        drv += int(metric(metrics, key, report))

    print(f"route_drc = {route_drc}")
    print(f"antenna = {antenna}")
    print(f"klayout_drc = {klayout}")
    print(f"density_markers = {with_density - klayout}")
    print(f"drv = {drv}")
    print(f"violations = {route_drc + antenna + klayout + drv}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"worst_slack_ns = {min(setup, hold):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: seq_figures.py REPORTS_DIR LOGS_DIR")
    main(Path(sys.argv[1]), Path(sys.argv[2]))

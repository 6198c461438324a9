#-------------------------------------------------------------------------------
# test_seq_figures.py  flow report reader of the sequencer
#-------------------------------------------------------------------------------
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "seq_figures.py")

DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout",
            "finish__timing__drv__setup_violation_count",
            "finish__timing__drv__hold_violation_count")


def flow_reports(base, route=0, antenna=0, drc=0, density=15, setup=28.9,
                 hold=0.25, drv=0):
    """Writes the reports of one flow run as the stock flow lays them out."""
    reports = base / "reports"
    logs = base / "logs"
    reports.mkdir()
    logs.mkdir()
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 30.\n"
        f"[INFO DRT-0199]   Number of violations = {route}.\n"
        "[INFO ANT-0002] Found 3 net violations.\n"
        "[INFO ANT-0001] Found 3 pin violations.\n"
        f"[INFO ANT-0002] Found {antenna} net violations.\n"
        "[INFO ANT-0001] Found 0 pin violations.\n")
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n" * route)
    (reports / "6_drc_count.rpt").write_text(f"{drc}\n")
    (reports / "6_drc_density_count.rpt").write_text(f"{drc + density}\n")
    metrics = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}
    for key in DRV_KEYS:
        metrics[key] = 0
    metrics["finish__timing__drv__max_fanout"] = drv
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return reports, logs


def run(reports, logs):
    result = subprocess.run([sys.executable, SCRIPT, str(reports), str(logs)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_clean_run(tmp_path):
    code, figures = run(*flow_reports(tmp_path))
    assert code == 0
    assert figures["violations"] == 0
    assert figures["density_markers"] == 15
    assert figures["worst_slack_ns"] == pytest.approx(0.25)


def test_every_kind_of_violation_counts(tmp_path):
    code, figures = run(*flow_reports(tmp_path, route=2, antenna=1, drc=4, drv=3))
    assert code == 0
    assert figures["route_drc"] == 2
    assert figures["antenna"] == 1
    assert figures["klayout_drc"] == 4
    assert figures["drv"] == 3
    assert figures["violations"] == 10


@pytest.mark.parametrize("setup, hold, worst", [(28.9, -0.3, -0.3), (-1.2, 0.4, -1.2)])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    code, figures = run(*flow_reports(tmp_path, setup=setup, hold=hold))
    assert code == 0
    assert figures["worst_slack_ns"] == pytest.approx(worst)


# ------------------------------------------------------------------------------
# missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["reports/6_drc_count.rpt", "reports/5_route_drc.rpt",
                                  "logs/5_2_route.log", "logs/6_report.json",
                                  "reports/6_drc_density_count.rpt"])
def test_missing_report_fails(tmp_path, name):
    flow_reports(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run(tmp_path / "reports", tmp_path / "logs")
    assert code != 0
    assert "violations" not in figures


def test_garbled_drc_count_fails(tmp_path):
    reports, logs = flow_reports(tmp_path)
    (reports / "6_drc_count.rpt").write_text("DRC not supported\n")
    assert run(reports, logs)[0] != 0


def test_garbled_slack_fails(tmp_path):
    reports, logs = flow_reports(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": "n/a"}')
    assert run(reports, logs)[0] != 0


def test_route_report_against_log_fails(tmp_path):
    reports, logs = flow_reports(tmp_path, route=2)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n")
    assert run(reports, logs)[0] != 0


def test_density_count_below_drc_count_fails(tmp_path):
    reports, logs = flow_reports(tmp_path, drc=4)
    (reports / "6_drc_density_count.rpt").write_text("2\n")
    assert run(reports, logs)[0] != 0

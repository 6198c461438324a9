#-------------------------------------------------------------------------------
# test_standin.py  stand-in for rows and faults signoff leaves unjudged
#-------------------------------------------------------------------------------
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "standin"

spec = importlib.util.spec_from_file_location("standin", ROOT / "signoff" / "standin.py")
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case):
    return standin.main(["standin.py", str(case / "signoff/amp.toml"), str(case / "out")])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def lines_of(case, capsys):
    code = run(case)
    return code, {line.split(":")[0]: line for line in capsys.readouterr().out.splitlines()}


#-------------------------------------------------------------------------------
# known answers
#-------------------------------------------------------------------------------

def test_case_passes_with_worst_values(case, capsys):
    code, lines = lines_of(case, capsys)
    assert code == 0
    assert "worst 12.5 over 2 values" in lines["standin spec gain"]
    assert "worst 2.5 over 2 values" in lines["standin spec ripple"]
    assert "worst 4.25 over 2 values" in lines["standin spec window"]
    assert lines["standin spec reach"].startswith("standin spec reach: open")
    assert "worst 3.5 over 2 values" in lines["standin spec spread"]
    assert lines["standin faults fault_gain"].startswith("standin faults fault_gain: caught")
    assert "standin spec early" not in lines
    assert "standin spec stretch_gain" not in lines


def test_samples_in_either_order(case, capsys):
    values = case / "out/spec/values.csv"
    edit(values, "hot sample 1,9.5", "hot sample 1,X")
    edit(values, "hot sample 2,4.25", "hot sample 2,9.5")
    edit(values, "hot sample 1,X", "hot sample 1,4.25")
    code, lines = lines_of(case, capsys)
    assert code == 0
    assert "worst 4.25 over 2 values" in lines["standin spec window"]


#-------------------------------------------------------------------------------
# misses
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("path, old, new, key, expected", [
    ("out/spec/values.csv", "gain,hot,12.5", "gain,hot,9.9", "standin spec gain", "MISS, min 10: 9.9 at hot"),
    ("out/spec/values.csv", "gain,hot,12.5", "gain,hot,9.9", "standin faults fault_gain", "does not hold without it"),
    ("out/spec/values.csv", "ripple,tt,2.5", "ripple,tt,3.5", "standin spec ripple", "MISS, max 3: 3.5 at tt"),
    ("out/spec/values.csv", "window,hot sample 2,4.25,,layout\n", "", "standin spec window", "no value at hot sample 2"),
    ("out/spec/values.csv", "spread,tt sample 2", "spread,hot sample 2", "standin spec spread", "no value at tt sample 2"),
    ("signoff/pending", "amp:spec:reach", "amp:spec:other", "standin spec reach", "MISS, min 10: 4 at hot"),
    ("out/faults/fault_gain/run/report.json", '"status": "fail", "text"', '"status": "pass", "text"',
     "standin faults fault_gain", "MISS, gain does not fail with the fault"),
])
def test_misses(case, capsys, path, old, new, key, expected):
    edit(case / path, old, new)
    code, lines = lines_of(case, capsys)
    assert code == 1
    assert expected in lines[key]


def refused_fault_with_row(case, capsys, reason):
    edit(case / "out/faults/fault_gain/run/report.json", '"status": "fail", "text"', '"status": "error", "text"')
    pending = case / "signoff/pending"
    pending.write_text(pending.read_text() + f"amp:faults:fault_gain {reason}\n")
    return lines_of(case, capsys)


def test_fault_under_a_tool_row_still_misses(case, capsys):
    code, lines = refused_fault_with_row(case, capsys, "tool: the check refuses every fault in this case")
    assert code == 1
    assert "MISS" in lines["standin faults fault_gain"]


def test_listed_fault_miss_is_open(case, capsys):
    code, lines = refused_fault_with_row(case, capsys, "not caught: the bench stops with the fault in this case")
    assert code == 0
    assert lines["standin faults fault_gain"].startswith("standin faults fault_gain: open")


def test_fault_without_its_own_run_misses(case, capsys):
    shutil.rmtree(case / "out/faults")
    code, lines = lines_of(case, capsys)
    assert code == 1
    assert "no report of the fault's own run" in lines["standin faults fault_gain"]


def test_rows_judged_by_signoff_are_left_to_it(case, capsys):
    report = case / "out/report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [{"name": name, "status": "pass", "text": ""}
                                       for name in ("early", "gain", "ripple", "window", "reach", "spread")]
    data["checks"]["faults"]["items"] = [{"name": "fault_gain", "status": "pass", "text": ""}]
    report.write_text(json.dumps(data))
    edit(case / "out/spec/values.csv", "ripple,tt,2.5", "ripple,tt,3.5")
    code, lines = lines_of(case, capsys)
    assert code == 0
    assert list(lines) == ["STANDIN PASS amp"]


#-------------------------------------------------------------------------------
# missing or garbled input
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["number", "columns", "header", "missing", "report"])
def test_garbled_input_fails(case, capsys, damage):
    values = case / "out/spec/values.csv"
    if damage == "number":
        edit(values, "gain,tt,16.3", "gain,tt,16.3.1")
    elif damage == "columns":
        edit(values, "gain,tt,16.3,dB,layout", "gain,tt,16.3")
    elif damage == "header":
        edit(values, "row,where,value", "name,where,value")
    elif damage == "missing":
        values.unlink()
    else:
        edit(case / "out/report.json", '"faults"', '"fault"')
    assert run(case) == 1
    assert capsys.readouterr().out.startswith("STANDIN FAIL")

#-------------------------------------------------------------------------------
# test_cases.py  committed test inputs match their generator
#-------------------------------------------------------------------------------
import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def test_cases_match_generator(tmp_path):
    generator = os.path.join(CASES, "make_cases.py")
    spec = importlib.util.spec_from_file_location("make_cases", generator)
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.write_all(str(tmp_path))

    generated = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(name for name in os.listdir(CASES) if name.endswith(".dat"))
    assert generated == committed
    for name in generated:
        with open(os.path.join(CASES, name)) as handle:
            assert (tmp_path / name).read_text() == handle.read(), name

#-------------------------------------------------------------------------------
# test_model_cases.py  committed model test inputs match their generator
#-------------------------------------------------------------------------------
import importlib.util
import os

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")


def test_model_cases_match_generator(tmp_path):
    generator = os.path.join(CASES, "make_model_cases.py")
    spec = importlib.util.spec_from_file_location("make_model_cases", generator)
    make_model_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_model_cases)
    make_model_cases.write_all(str(tmp_path))

    generated = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(name for name in os.listdir(CASES) if name.endswith(".dat"))
    assert generated == committed
    for name in generated:
        with open(os.path.join(CASES, name)) as handle:
            assert (tmp_path / name).read_text() == handle.read(), name

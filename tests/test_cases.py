#-------------------------------------------------------------------------------
# test_cases.py  committed test inputs match their generators
#-------------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.mark.parametrize("folder, generator", [
    (CASES, "make_cases"),
    (os.path.join(CASES, "model"), "make_model_cases"),
    (os.path.join(CASES, "pd"), "make_pd_cases"),
])
def test_cases_match_generator(tmp_path, folder, generator):
    spec = importlib.util.spec_from_file_location(generator, os.path.join(folder, f"{generator}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_all(str(tmp_path))

    generated = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(name for name in os.listdir(folder) if name.endswith(".dat"))
    assert generated == committed
    for name in generated:
        with open(os.path.join(folder, name)) as handle:
            assert (tmp_path / name).read_text() == handle.read(), name

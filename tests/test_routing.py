# Top-level routing extraction tests
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "routing"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa import routing  # noqa: E402


def load_generator():
    spec = importlib.util.spec_from_file_location("make_routing_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cases_match_generator(tmp_path):
    load_generator().write_cases(tmp_path)
    for path in tmp_path.rglob("*.spice"):
        print(f"checking {path.relative_to(tmp_path)}")
        assert (CASES / path.relative_to(tmp_path)).read_text() == path.read_text()


def test_routing_is_the_core_less_the_leaves():
    # Each net carries 3 fF to vss and 1 fF to each of its two neighbours
    loads = routing.routing(CASES / "good")
    assert set(loads) == set(routing.NETS)
    for net, value in loads.items():
        print(f"{net}: {value * 1e15:.2f} fF")
        assert value == pytest.approx(5e-15, rel=1e-6)


def test_a_missing_leaf_fails(tmp_path, capsys):
    for path in (CASES / "good").iterdir():
        if path.name != "restorer.spice":
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(FileNotFoundError, match="restorer"):
        routing.routing(tmp_path)
    assert routing.main(["--netlists", str(tmp_path)]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="unparsed capacitor"):
        routing.routing(CASES / "garbled")

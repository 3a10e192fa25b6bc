# Top-level routing extraction tests
import pytest

import helpers
from helpers import ROOT
from fossa import routing

CASES = ROOT / "tests" / "cases" / "routing"


def test_cases_match_generator(tmp_path):
    helpers.load_generator("routing").write_cases(tmp_path)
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

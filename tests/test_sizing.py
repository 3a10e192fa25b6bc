# Sizing script tests
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa import sizing  # noqa: E402


def load_generator():
    spec = importlib.util.spec_from_file_location("make_sizing_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = load_generator()


def test_cases_match_generator(tmp_path):
    CASE.write_cases(tmp_path)
    for path in tmp_path.rglob("*.csv"):
        committed = CASES / path.relative_to(tmp_path)
        print(f"checking {committed.relative_to(ROOT)}")
        assert committed.read_text() == path.read_text()
    generated = {path.relative_to(tmp_path) for path in tmp_path.rglob("*.csv")}
    assert generated == {path.relative_to(CASES) for path in CASES.rglob("*.csv")}


def test_unit_side_from_two_squares():
    tab = sizing.Tables(CASES / "complete")
    area, growth = tab.mim("tt")
    assert area == pytest.approx(CASE.AREA_CAP_F_PER_UM2, rel=1e-6)
    assert growth == pytest.approx(CASE.EDGE_GROWTH_UM, rel=1e-4)
    assert sizing.unit_side(tab) == pytest.approx(6.92)


def test_leak_interpolation_is_exact_for_exponentials():
    tab = sizing.Tables(CASES / "complete")
    expected = CASE.leak(1.0, 0.025, 1.6)
    assert tab.leak("tt", "nfet_01v8", 1.0, 1.0, 0.025, 1.6) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(sizing.SizingError):
        tab.leak("tt", "nfet_01v8", 1.0, 1.0, 0.2, 1.6)


def test_lowest_leak_length_picks_the_quieter_length():
    tab = sizing.Tables(CASES / "complete")
    assert sizing.lowest_leak_length(tab, "nfet_01v8") == 1.0
    assert sizing.per_um(tab, "tt", "nfet_01v8", 1.0, 0.5) == pytest.approx(
        CASE.leak(0.5, 0.0, 1.8), rel=1e-6)


def test_delay_interpolates_between_loads():
    tab = sizing.Tables(CASES / "complete")
    assert tab.delay("tt", "first", "fall", 6.5e-15) == pytest.approx(1.5e-3)
    with pytest.raises(sizing.SizingError):
        tab.delay("tt", "first", "fall", 20e-15)


@pytest.mark.parametrize("case, message", [("missing", "leak_diode is missing"),
                                           ("garbled", "dls_delay is garbled")])
def test_bad_tables_fail(case, message, capsys):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Tables(CASES / case)
    assert sizing.main(["--tables", str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert sizing.main(["--tables", str(tmp_path / "none")]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_netlist_without_length_fails(tmp_path):
    netlist = tmp_path / "bad.sp"
    netlist.write_text(".subckt bad a b\nxm a b b b sky130_fd_pr__nfet_01v8 w=1\n.ends bad\n")
    with pytest.raises(sizing.SizingError, match="no w or l"):
        sizing.read_netlist(netlist)


def test_project_netlists_parse():
    blocks = sizing.read_netlists()
    isrc = blocks["dls_isrc"]
    outputs = [device for device in isrc.devices if device.name.startswith("xout")]
    assert len(outputs) == 4
    assert all(math.isclose(device.w, 1) and math.isclose(device.l, 2) for device in outputs)
    assert sizing.wire_cap(blocks, "ramp") == pytest.approx(20e-15)

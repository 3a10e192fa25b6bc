# Sizing script tests
import io
import math

import pytest

import helpers
from helpers import ROOT
from fossa import netlist, sizing, tables

CASES = ROOT / "tests" / "cases" / "sizing"
CASE = helpers.load_generator("sizing")


@pytest.fixture(scope="module")
def timer():
    return sizing.Timer(sizing.Tables(CASES / "complete"), netlist.read_netlists())


def test_cases_match_generator(tmp_path):
    CASE.write_cases(tmp_path)
    for path in tmp_path.rglob("*.csv"):
        committed = CASES / path.relative_to(tmp_path)
        print(f"checking {committed.relative_to(ROOT)}")
        assert committed.read_text() == path.read_text()
    generated = {path.relative_to(tmp_path) for path in tmp_path.rglob("*.csv")}
    assert generated == {path.relative_to(CASES) for path in CASES.rglob("*.csv")}


def test_mim_area_and_growth_from_two_squares():
    tab = sizing.Tables(CASES / "complete")
    for corner, expected in CASE.AREA_CAP_F_PER_UM2.items():
        area, growth = tab.area_cap(corner)
        assert area == pytest.approx(expected, rel=1e-5)
        assert growth == pytest.approx(CASE.EDGE_GROWTH_UM, rel=1e-3)
    side = math.sqrt(sizing.UNIT_CAP_F / CASE.AREA_CAP_F_PER_UM2["typical"]) - CASE.EDGE_GROWTH_UM
    assert sizing.unit_side(tab) == pytest.approx(round(side, 2))


def test_constant_current_gives_c_vh_over_i(timer):
    point = sizing.NOMINAL
    ramp, pulse = timer.period(point)
    capacitance = CASE.C_RAMP_F + timer.ramp_wire
    assert ramp == pytest.approx(capacitance * CASE.V_HIGH / CASE.current(*point), rel=1e-6)
    assert 0 < pulse < 2e-2 * ramp


def test_mim_corner_moves_the_ramp_capacitance(timer):
    units = sizing.FIXED_UNITS + sizing.MID_CODE
    shift = units * (timer.unit_cap("high") - timer.unit_cap("typical"))
    assert timer.ramp_cap(sizing.SLOW) - timer.ramp_cap(sizing.SLOW, "typical") == \
        pytest.approx(shift, rel=1e-6)
    assert shift > 0


def test_a_factor_of_two_in_current_shows(timer):
    point = sizing.NOMINAL
    single, _ = timer.period(point)
    double, _ = timer.period(point, scale=2.0)
    assert single / double == pytest.approx(2.0, rel=1e-6)


def test_span_terms_multiply_to_the_corner_ratios(timer):
    terms = sizing.span_terms(timer, "dls_isrc")
    product_a = terms["process_a"] * terms["temp_a"] * terms["supply_a"] * terms["mim_a"]
    assert product_a == pytest.approx(terms["a"])
    slow = timer.frequency(sizing.SLOW, cap_corner="high")
    assert terms["a"] == pytest.approx(timer.frequency(sizing.NOMINAL) / slow, rel=1e-3)
    fast = timer.frequency(sizing.FAST, cap_corner="low")
    assert terms["b"] == pytest.approx(fast / timer.frequency(sizing.NOMINAL), rel=1e-3)


def test_candidate_with_a_hotter_current_widens_b(timer):
    chosen = sizing.span_terms(timer, "dls_isrc")
    other = sizing.span_terms(timer, "lvt_zero")
    assert other["a"] == pytest.approx(chosen["a"], rel=1e-6)
    assert other["b"] == pytest.approx(2 * chosen["b"], rel=1e-2)


def test_low_switching_ratio_is_reported():
    tab = sizing.Tables(CASES / "complete")
    out = io.StringIO()
    failures = sizing.report(tab, netlist.read_netlists(), out)
    low = [failure for failure in failures if "ratio 4" in failure]
    assert low and all("ff" in failure for failure in low)
    assert "below" in out.getvalue()


@pytest.mark.parametrize("case, message", [("missing", "switching is missing"),
                                           ("garbled", "comparator is garbled")])
def test_bad_tables_fail(case, message, capsys):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Tables(CASES / case)
    assert sizing.main(["--tables", str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert sizing.main(["--tables", str(tmp_path / "none")]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_table_loader_refuses_a_swapped_header(tmp_path):
    path = tmp_path / "mim.csv"
    path.write_text("side_um,cap_corner,cap_f\n5,typical,1e-13\n")
    with pytest.raises(tables.TableError, match="garbled"):
        tables.load("mim", tmp_path)


def test_netlist_without_length_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt bad a b\nxm a b b b sky130_fd_pr__nfet_01v8 w=1\n.ends bad\n")
    with pytest.raises(netlist.NetlistError, match="no w or l"):
        netlist.read_netlist(bad)


def test_project_netlists_parse():
    blocks = netlist.read_netlists()
    isrc = blocks["dls_isrc"]
    units = [device for device in isrc.devices if device.name.startswith(("xdiode", "xout"))]
    assert {(device.w, device.l) for device in units} == {(1.0, 8.0)}
    assert netlist.wire_cap(blocks, "ramp") == pytest.approx(20e-15)


def test_split_probe_moves_only_channel_terminals():
    lines = tables.split_subckt("dls_schmitt", "busy", "probe")
    assert lines[0].split()[-2:] == ["busy_up", "busy_down"]
    hold = next(line for line in lines if line.startswith("xhold "))
    upper = next(line for line in lines if line.startswith("xupper "))
    switch = next(line for line in lines if line.startswith("xsw2p "))
    assert hold.split()[1] == "busy_up"
    assert upper.split()[1] == "busy_down"
    assert switch.split()[2] == "busy"

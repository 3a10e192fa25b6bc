# Cycle post tests
import shutil

import numpy as np
import pytest

import helpers
from helpers import ROOT
from tests.cases.casefiles import wrdata_text

CASES = ROOT / "tests" / "cases" / "cycle"
CASE = helpers.load_generator("cycle")
SWITCHING = ("busy", "cmp", "tck", "rst", "s1", "s2", "late", "lateb")


def environment(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(CASE.VDD), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_TEMP": "27"}


def run_post(folder):
    return helpers.run_post("fossa.cycle", None, environment(folder))


def passes(case):
    code, figures = run_post(CASES / case)
    assert code == 0, f"cycle post failed on {case}"
    return figures


def fails(case):
    code, figures = run_post(CASES / case if isinstance(case, str) else case)
    assert code != 0 and not figures, f"cycle post passed on {case}"


def write_case(folder, columns):
    (folder / "cycle.dat").write_text(wrdata_text(columns))
    shutil.copy(CASES / "cycle" / "cycle.cfg", folder / "cycle.cfg")
    return folder


# generated cases

def test_cases_match_generator(tmp_path):
    helpers.check_generated(CASE, CASES, tmp_path)


def test_cases_stay_small():
    for path in CASES.rglob("cycle.dat"):
        assert path.stat().st_size < 80_000, f"{path} is too large"


# known answer

def test_cycle_known_answer():
    figures = passes("cycle")

    # period and tick
    assert figures["period_s"] == pytest.approx(CASE.PERIOD, rel=1e-6)
    assert figures["freq_hz"] == pytest.approx(1.0 / CASE.PERIOD, rel=1e-5)
    assert figures["settled_pct"] == pytest.approx(100.0 * (CASE.PERIOD / CASE.SETTLED - 1.0), rel=1e-5)
    assert figures["high_us"] == pytest.approx(1e6 * CASE.HIGHS[0], rel=1e-5)
    assert figures["high_next_us"] == pytest.approx(1e6 * CASE.HIGHS[1], rel=1e-5)
    assert figures["rise_ns"] == pytest.approx(1e9 * CASE.RISE, rel=1e-5)
    assert figures["fall_ns"] == pytest.approx(1e9 * CASE.FALL, rel=1e-5)

    # supply energy
    charge = CASE.STATIC_CURRENT * CASE.PERIOD + CASE.TICK_CHARGE
    assert figures["cycle_pj"] == pytest.approx(1e12 * CASE.VDD * charge, rel=1e-5)
    assert figures["power_nw"] == pytest.approx(1e9 * CASE.VDD * charge / CASE.PERIOD, rel=1e-5)
    assert figures["approach_pj"] == pytest.approx(
        1e12 * CASE.VDD * CASE.STATIC_CURRENT * CASE.APPROACH, rel=1e-5)

    # ramp levels
    charging = CASE.PERIOD - CASE.HIGHS[0] - CASE.RST_LAG
    assert figures["v0_mv"] == pytest.approx(1e3 * CASE.V0, rel=1e-5)
    assert figures["v0_min_mv"] == pytest.approx(1e3 * CASE.V0_LOWEST, rel=1e-5)
    assert figures["slope_v_per_s"] == pytest.approx((CASE.VH - CASE.V0) / charging, rel=1e-5)
    assert figures["vh_v"] == pytest.approx(CASE.VH, rel=1e-5)
    assert figures["peak_v"] == pytest.approx(CASE.VH + CASE.OVERSHOOT, rel=1e-5)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * CASE.OVERSHOOT, rel=1e-4)

    # comparator and reset timing
    assert figures["busy_at_tick_v"] == pytest.approx(CASE.BUSY_AT_TICK, rel=1e-5)
    assert figures["cmp_at_tick_v"] == pytest.approx(CASE.CMP_AT_TICK, rel=1e-5)
    assert figures["approach_us"] == pytest.approx(1e6 * CASE.APPROACH, rel=1e-5)
    assert figures["reset_us"] == pytest.approx(1e6 * CASE.RESET, rel=1e-4)
    assert figures["rst_high_us"] == pytest.approx(1e6 * (CASE.HIGHS[0] + CASE.RST_LAG), rel=1e-5)
    back = CASE.HIGHS[0] - CASE.RESET_LEAD + CASE.SNAP_UP
    assert figures["busy_back_us"] == pytest.approx(1e6 * back, rel=1e-5)


def test_cycle_restorer_figures():
    figures = passes("cycle")

    # latch levels away from the edges
    assert figures["busy_at_fall_v"] == pytest.approx(CASE.BUSY_AT_FALL, rel=1e-5)
    assert figures["s1_held_min_v"] == pytest.approx(CASE.S1_HELD, rel=1e-5)
    assert figures["s1_rest_max_v"] == pytest.approx(CASE.S1_REST, rel=1e-5)

    # snaps of busy and their ends
    lateb_fall, lateb_rise = CASE.LATEB_DELAY
    assert figures["snap_down_ns"] == pytest.approx(1e9 * CASE.SNAP_DOWN, rel=1e-4)
    assert figures["down_margin_ns"] == pytest.approx(
        1e9 * (lateb_fall + CASE.SET_LEAD - CASE.SNAP_DOWN), rel=1e-4)
    assert figures["snap_up_ns"] == pytest.approx(1e9 * CASE.SNAP_UP, rel=1e-4)
    assert figures["up_margin_ns"] == pytest.approx(
        1e9 * (lateb_rise + CASE.RESET_LEAD - CASE.SNAP_UP), rel=1e-4)


@pytest.mark.parametrize("lateb_delay, down_margin, up_margin", [((-1e-9, 6e-9), -0.6e-9, 5.1e-9),
                                                                 ((6e-9, 2.5e-9), 6.4e-9, 1.6e-9)])
def test_cycle_times_each_snap_against_its_own_lateb_edge(tmp_path, lateb_delay, down_margin, up_margin):
    # An early lateb fall cuts the down snap short, and a late fall with an
    # early rise moves the margins apart the other way.
    figures = passes(write_case(tmp_path, CASE.cycle_columns(lateb_delay=lateb_delay)))
    assert figures["down_margin_ns"] == pytest.approx(1e9 * down_margin, rel=1e-4)
    assert figures["up_margin_ns"] == pytest.approx(1e9 * up_margin, rel=1e-4)
    assert figures["snap_down_ns"] == pytest.approx(1e9 * CASE.SNAP_DOWN, rel=1e-4)
    assert figures["snap_up_ns"] == pytest.approx(1e9 * CASE.SNAP_UP, rel=1e-4)


def test_cycle_node_levels():
    figures = passes("cycle")

    # check that every switching node crosses once each way in the first period
    for name in SWITCHING:
        assert figures[f"{name}_crossings"] == 2, name

    # check the extremes of a few nodes
    assert figures["busy_min_v"] == pytest.approx(CASE.BUSY_LOW, rel=1e-5)
    assert figures["busy_max_v"] == pytest.approx(CASE.VDD, rel=1e-5)
    assert figures["s1_max_v"] == pytest.approx(CASE.S1_PEAK, rel=1e-5)
    assert figures["late_min_v"] == pytest.approx(CASE.LATE_DIP, rel=1e-5)
    assert figures["late_max_v"] == pytest.approx(CASE.LATE_PEAK, rel=1e-5)
    assert figures["lateb_min_v"] == pytest.approx(CASE.LATEB_DIP, rel=1e-5)
    assert figures["lateb_max_v"] == pytest.approx(CASE.VDD, rel=1e-5)
    assert figures["rep_min_v"] == figures["rep_max_v"] == pytest.approx(1.801, rel=1e-6)
    assert figures["upmid_min_v"] == figures["upmid_max_v"] == pytest.approx(1.79, rel=1e-6)
    assert figures["bias_min_v"] == pytest.approx(1.28 - 4e-3, rel=1e-5)
    assert figures["nbias_max_v"] == pytest.approx(0.165 + 3e-3, rel=1e-5)
    assert figures["mem_min_v"] == figures["mem_max_v"] == pytest.approx(1.59, rel=1e-5)


def test_cycle_transit_is_read_between_samples():
    figures = passes("cycle")

    # tck, s2 and lateb have no samples at their 10 and 90 % levels
    assert figures["tck_transit_us"] == pytest.approx(1e6 * (CASE.RISE + CASE.FALL), rel=1e-4)
    assert figures["s2_transit_us"] == pytest.approx(1e6 * 2 * 0.8 * CASE.S2_EDGE, rel=1e-4)
    assert figures["lateb_transit_us"] == pytest.approx(1e6 * 2 * 0.8 * CASE.LATE_EDGE, rel=1e-4)
    assert figures["cmp_transit_us"] == pytest.approx(320.702125, rel=1e-5)


# worst edges

@pytest.mark.parametrize("case, first", [("cycle_slow_first", (CASE.SLOW_RISE, CASE.SLOW_FALL)),
                                         ("cycle_slow_last", (CASE.RISE, CASE.FALL))])
def test_cycle_takes_the_slowest_edges(case, first):
    figures = passes(case)
    assert figures["rise_ns"] == pytest.approx(1e9 * CASE.SLOW_RISE, rel=1e-5)
    assert figures["fall_ns"] == pytest.approx(1e9 * CASE.SLOW_FALL, rel=1e-5)
    assert figures["period_s"] == pytest.approx(CASE.PERIOD, rel=1e-6)
    assert figures["high_us"] == pytest.approx(1e6 * CASE.HIGHS[0], rel=1e-5)

    # only the first tick lies in the period that the node figures cover
    assert figures["tck_transit_us"] == pytest.approx(1e6 * sum(first), rel=1e-4)


# swapped and broken records

@pytest.mark.parametrize("case", ["cycle_inverted", "cycle_swapped"])
def test_cycle_rejects_a_swapped_tck(case):
    fails(case)


@pytest.mark.parametrize("case", ["cycle_cut", "cycle_short", "cycle_no_rst", "cycle_garbled"])
def test_cycle_rejects_a_broken_record(case):
    fails(case)


@pytest.mark.parametrize("column", ["v(xdut.xcore.xrestore.lateb)", "v(xdut.xcore.xpower.lift)"])
def test_cycle_rejects_a_missing_node(tmp_path, column):
    fails(write_case(tmp_path, [(name, values) for name, values in CASE.cycle_columns() if name != column]))


def test_cycle_rejects_a_glitch_on_s1(tmp_path):
    # Pull s1 back under half VDD at one sample just after the set, so it sets twice.
    columns = CASE.cycle_columns()
    time, s1 = dict(columns)["time"], dict(columns)["v(xdut.xcore.xrestore.s1)"].copy()
    s1[int(np.argmin(abs(time - CASE.TICKS[0] - CASE.S1_SETTLED)))] = 0.2
    fails(write_case(tmp_path, CASE.replace_column(columns, "v(xdut.xcore.xrestore.s1)", s1)))


def test_cycle_rejects_a_missing_config(tmp_path):
    shutil.copy(CASES / "cycle" / "cycle.dat", tmp_path / "cycle.dat")
    fails(tmp_path)


def test_cycle_rejects_a_missing_record(tmp_path):
    shutil.copy(CASES / "cycle" / "cycle.cfg", tmp_path / "cycle.cfg")
    fails(tmp_path)


def test_cycle_rejects_a_reversed_supply_current(tmp_path):
    columns = CASE.cycle_columns()
    current = dict(columns)["i(vsup)"]
    fails(write_case(tmp_path, CASE.replace_column(columns, "i(vsup)", -current)))


def test_cycle_refuses_a_bench_argument():
    code, figures = helpers.run_post("fossa.cycle", "cycle", environment(CASES / "cycle"))
    assert code == 2 and not figures

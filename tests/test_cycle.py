# Cycle post tests
import os
import shutil
import subprocess
import sys

import pytest

import helpers
from helpers import ROOT
from tests.cases.casefiles import wrdata_text

CASES = ROOT / "tests" / "cases" / "cycle"
CASE = helpers.load_generator("cycle")
SWITCHING = ("busy", "cmp", "tck", "rst", "s1", "s2", "s3", "s4")


def environment(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(CASE.VDD), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_TEMP": "27"}


def run_post(folder):
    # Run the post with no bench argument, as benches/cycle.toml calls it.
    # helpers.run_post always passes one, which this post refuses.
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment(folder))
    result = subprocess.run([sys.executable, "-m", "fossa.cycle"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        match = helpers.FIGURE.match(line)
        if not match:
            raise AssertionError(f"unexpected stdout line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def passes(case):
    code, figures = run_post(CASES / case)
    assert code == 0, f"cycle post failed on {case}"
    return figures


def fails(case):
    code, figures = run_post(CASES / case if isinstance(case, str) else case)
    assert code != 0 and not figures, f"cycle post passed on {case}"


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
    assert figures["s1_dip_v"] == pytest.approx(CASE.S1_DIP, rel=1e-5)
    assert figures["reset_us"] == pytest.approx(1e6 * CASE.RESET, rel=1e-4)
    assert figures["rst_high_us"] == pytest.approx(1e6 * (CASE.HIGHS[0] + CASE.RST_LAG), rel=1e-5)
    assert figures["busy_back_us"] == pytest.approx(1e6 * CASE.BUSY_BACK, rel=1e-5)


def test_cycle_node_levels():
    figures = passes("cycle")

    # check that every switching node crosses once each way in the first period
    for name in SWITCHING:
        assert figures[f"{name}_crossings"] == 2, name

    # check the extremes of a few nodes
    assert figures["busy_min_v"] == pytest.approx(CASE.BUSY_LOW, rel=1e-5)
    assert figures["busy_max_v"] == pytest.approx(CASE.VDD, rel=1e-5)
    assert figures["s4_max_v"] == pytest.approx(CASE.S4_PEAK, rel=1e-5)
    assert figures["bias_min_v"] == pytest.approx(1.28 - 4e-3, rel=1e-5)
    assert figures["nbias_max_v"] == pytest.approx(0.165 + 3e-3, rel=1e-5)
    assert figures["mem_min_v"] == figures["mem_max_v"] == pytest.approx(1.59, rel=1e-5)


def test_cycle_transit_is_read_between_samples():
    figures = passes("cycle")

    # tck and s2 have no samples at their 10 and 90 % levels
    assert figures["tck_transit_us"] == pytest.approx(1e6 * (CASE.RISE + CASE.FALL), rel=1e-4)
    s2 = 0.8 * (CASE.EMPTY - 0.5 * CASE.RISE / 0.8) + 0.8 * CASE.BUSY_RETURN
    assert figures["s2_transit_us"] == pytest.approx(1e6 * s2, rel=1e-5)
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


def test_cycle_rejects_a_missing_config(tmp_path):
    shutil.copy(CASES / "cycle" / "cycle.dat", tmp_path / "cycle.dat")
    fails(tmp_path)


def test_cycle_rejects_a_missing_record(tmp_path):
    shutil.copy(CASES / "cycle" / "cycle.cfg", tmp_path / "cycle.cfg")
    fails(tmp_path)


def test_cycle_rejects_a_reversed_supply_current(tmp_path):
    columns = CASE.cycle_columns()
    current = dict(columns)["i(vsup)"]
    (tmp_path / "cycle.dat").write_text(wrdata_text(CASE.replace_column(columns, "i(vsup)", -current)))
    shutil.copy(CASES / "cycle" / "cycle.cfg", tmp_path / "cycle.cfg")
    fails(tmp_path)


def test_cycle_refuses_a_bench_argument():
    code, figures = helpers.run_post("fossa.cycle", "cycle", environment(CASES / "cycle"))
    assert code == 2 and not figures

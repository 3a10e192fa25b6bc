# Power-up, dip and charge post tests
import pytest

import helpers
from helpers import ROOT

CASES = ROOT / "tests" / "cases" / "power"
CASE = helpers.load_generator("power")


def run_post(bench, folder, vdd):
    return helpers.run_post("fossa.power", bench, {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_TEMP": "27"})


def passes(bench, case, vdd):
    code, figures = run_post(bench, CASES / case, vdd)
    assert code == 0, f"{bench} post failed on {case}"
    return figures


def fails(bench, case, vdd):
    code, figures = run_post(bench, CASES / case if isinstance(case, str) else case, vdd)
    assert code != 0 and not figures, f"{bench} post passed on {case}"


# generated cases

def test_cases_match_generator(tmp_path):
    helpers.check_generated(CASE, CASES, tmp_path)


# ramps

def test_ramps_known_answer():
    figures = passes("ramps", "ramps", CASE.RAMP_VDD)
    first = CASE.RAMP_FIRST + 0.5 * CASE.RAMP_EDGE
    assert figures["runts"] == 0
    assert figures["periods"] == pytest.approx((first - CASE.RAMP_END) / CASE.RAMP_PERIOD, rel=1e-4)
    assert figures["first_ms"] == pytest.approx(1e3 * (first - CASE.RAMP_END), rel=1e-4)
    assert figures["pulse_vdd_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["freq_hz"] == pytest.approx(1.0 / CASE.RAMP_PERIOD, rel=1e-6)


def test_ramps_counts_a_pulse_during_the_ramp():
    figures = passes("ramps", "ramps_runt", CASE.RAMP_VDD)
    assert figures["runts"] == 1
    # the excursion starts near 0.5 ms, half way up the ramp
    assert figures["pulse_vdd_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["tck_peak_pct"] == pytest.approx(100.0 * 0.6 / CASE.RAMP_VDD, rel=1e-5)


def write_ramps(folder, extra, drop=None):
    record = CASE.ramps_record(extra=extra)
    if drop:
        del record[drop]
    CASE.write_record(folder / "ramps.dat", record)
    return folder


# two bumps under 10 % of VDD before the first full edge, and one after it
SMALL_BUMPS = [(0.2e-3, 20e-6, 1e-6, 1e-6, 0.05), (4e-3, 20e-6, 1e-6, 1e-6, 0.09)]
LATE_BUMP = (CASE.RAMP_FIRST + 3e-3, 20e-6, 1e-6, 1e-6, 0.17)


@pytest.mark.parametrize("order", [1, -1])
def test_ramps_peak_takes_the_highest_bump(tmp_path, order):
    folder = write_ramps(tmp_path, SMALL_BUMPS[::order] + [LATE_BUMP])
    code, figures = run_post("ramps", folder, CASE.RAMP_VDD)
    assert code == 0
    assert figures["runts"] == 0
    assert figures["tck_peak_pct"] == pytest.approx(100.0 * 0.09 / CASE.RAMP_VDD, rel=1e-5)


def test_ramps_peak_is_zero_without_a_bump():
    figures = passes("ramps", "ramps", CASE.RAMP_VDD)
    assert figures["tck_peak_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ramps_rejects_a_record_without_tck(tmp_path):
    fails("ramps", write_ramps(tmp_path, SMALL_BUMPS, drop="v(tck)"), CASE.RAMP_VDD)


def test_ramps_counts_a_narrow_full_pulse():
    figures = passes("ramps", "ramps_narrow", CASE.RAMP_VDD)
    assert figures["runts"] == 1
    assert figures["periods"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("case", ["ramps_low_supply", "ramps_short", "ramps_cut"])
def test_ramps_rejects_a_bad_record(case):
    fails("ramps", case, CASE.RAMP_VDD)


def test_ramps_rejects_a_missing_record(tmp_path):
    fails("ramps", tmp_path, CASE.RAMP_VDD)


# dip

def test_dip_known_answer():
    figures = passes("dip", "dip", CASE.DIP_VDD)
    restart = CASE.DIP_RESTART + 0.5 * CASE.RAMP_EDGE
    assert figures["runts"] == 0
    assert figures["periods"] == pytest.approx(restart / CASE.RAMP_PERIOD, rel=1e-4)
    assert figures["first_ms"] == pytest.approx(1e3 * restart, rel=1e-4)
    assert figures["tck_peak_pct"] == pytest.approx(0.0, abs=1e-6)


def test_dip_counts_a_runt_in_the_dip():
    figures = passes("dip", "dip_runt", CASE.DIP_VDD)
    assert figures["runts"] == 1
    assert figures["tck_peak_pct"] == pytest.approx(100.0 * 0.3 / CASE.DIP_VDD, rel=1e-5)


@pytest.mark.parametrize("case", ["dip_shallow", "dip_no_config", "dip_swapped"])
def test_dip_rejects_a_bad_record(case):
    fails("dip", case, CASE.DIP_VDD)


# charge

def expected_energy(rises, falls):
    # whole cycles from the second to the last rising edge
    cycles = len(rises) - 2
    vres = sum(rises[1:-1]) + sum(falls[1:-1])
    static = (CASE.CORE_CURRENT + CASE.HOLD_CURRENT) * CASE.RAMP_PERIOD * cycles
    return CASE.CHARGE_VDD * (vres + static) / cycles


@pytest.mark.parametrize("case", ["charge", "charge_order", "charge_slow_hold"])
def test_charge_known_answer(case):
    figures = passes("charge", case, CASE.CHARGE_VDD)

    # the first rising and the last falling edge have no whole cycle around them
    assert figures["rise_pc"] == pytest.approx(3.0, rel=1e-4)
    assert figures["fall_pc"] == pytest.approx(1.5, rel=1e-4)
    assert figures["rise_ns"] == pytest.approx(5.0, rel=1e-3)
    assert figures["fall_ns"] == pytest.approx(4.0, rel=1e-3)
    assert figures["cycle_pj"] == pytest.approx(
        1e12 * expected_energy(CASE.CHARGE_RISES, CASE.CHARGE_FALLS), rel=1e-4)
    assert figures["hold_pw"] == pytest.approx(1e12 * CASE.CHARGE_VDD * CASE.HOLD_CURRENT, rel=1e-4)

    # flip charge is the last pulse that leaves hold low
    alive_flip = CASE.PULSE_CHARGE * CASE.PULSE_GROWTH ** (CASE.ALIVE_FLIP - 1)
    mem_flip = CASE.PULSE_CHARGE * CASE.PULSE_GROWTH ** (CASE.MEM_FLIP - 1)
    alive_coupled = CASE.ALIVE_CAPACITANCE * CASE.ALIVE_BUMP
    mem_coupled = CASE.MEM_CAPACITANCE * CASE.MEM_BUMP
    assert figures["alive_flip_fc"] == pytest.approx(1e15 * alive_flip, rel=1e-5)
    assert figures["mem_flip_fc"] == pytest.approx(1e15 * mem_flip, rel=1e-5)
    assert figures["alive_coupled_fc"] == pytest.approx(1e15 * alive_coupled, rel=1e-3)
    assert figures["mem_coupled_fc"] == pytest.approx(1e15 * mem_coupled, rel=1e-3)
    assert figures["storage_ratio"] == pytest.approx(
        min(alive_flip / alive_coupled, mem_flip / mem_coupled), rel=1e-3)


@pytest.mark.parametrize("case", ["charge_coarse", "charge_reversed", "charge_held", "charge_no_mem",
                                  "charge_cut"])
def test_charge_rejects_a_bad_record(case):
    fails("charge", case, CASE.CHARGE_VDD)


def test_post_rejects_an_unknown_bench():
    code, figures = run_post("osc", CASES / "charge", CASE.CHARGE_VDD)
    assert code == 2 and not figures


def test_charge_deck_carries_the_pulse_train():
    from fossa import power

    deck = (ROOT / "benches" / "charge.sp").read_text().splitlines()
    for name in ("clockalive", "clockmem"):
        lines = power.pulse_train(name)
        start = deck.index(lines[0])
        assert deck[start:start + len(lines)] == lines

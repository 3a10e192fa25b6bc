# Block run post-processing tests
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blockruns"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa import blockruns  # noqa: E402
from fossa.measure import MeasureError  # noqa: E402


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = load_generator()
VDD = CASE.VDD
TIMING = blockruns.Timing(start=CASE.START, rise=CASE.RISE, low=CASE.LOW)


def restorer_case(case):
    return blockruns.restorer_figures(CASES / case / "restorer.dat", VDD, TIMING)


def test_cases_match_generator(tmp_path):
    CASE.write_cases(tmp_path)
    generated = {path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file()}
    committed = {path.relative_to(CASES) for path in CASES.rglob("*")
                 if path.is_file() and path.suffix == ".dat"}
    assert generated == committed
    for name in sorted(generated):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is stale"


def test_case_timing_matches_bench():
    assert TIMING.cycle == pytest.approx(CASE.CYCLE, rel=1e-12)
    assert TIMING.stop == pytest.approx(CASE.STOP, rel=1e-12)
    assert blockruns.CYCLES == CASE.CYCLES


# charge integration

def test_window_charge_rectangle():
    time = np.array([0.0, 1e-3, 1e-3 + 1e-12, 2e-3, 2e-3 + 1e-12, 3e-3])
    current = np.array([0.0, 0.0, -2e-6, -2e-6, 0.0, 0.0])
    charge = blockruns.window_charge(time, current, 0.5e-3, 2.5e-3)
    assert charge == pytest.approx(2e-9, rel=1e-6)

    # a current into the supply counts as negative charge
    assert blockruns.window_charge(time, -current, 0.5e-3, 2.5e-3) == pytest.approx(-2e-9, rel=1e-6)

    # the window cuts the pulse in half
    assert blockruns.window_charge(time, current, 0.0, 1.5e-3) == pytest.approx(1e-9, rel=1e-6)


def test_window_charge_outside_record():
    time = np.array([0.0, 1.0])
    current = np.array([-1.0, -1.0])
    with pytest.raises(MeasureError, match="outside the record"):
        blockruns.window_charge(time, current, 0.5, 1.5)


# edge windows

def test_edge_windows_case():
    wave = blockruns.measure.read_wrdata(CASES / "restorer" / "restorer.dat",
                                         ["v(tck)", "v(cmp)"], end=CASE.STOP)
    windows = blockruns.edge_windows(wave["time"], wave["v(tck)"], wave["v(cmp)"], VDD)
    assert [edge.kind for edge in windows] == ["rise", "fall"] * CASE.CYCLES
    for index in range(CASE.CYCLES):
        base = CASE.cycle_start(index)
        rise, fall = windows[2 * index], windows[2 * index + 1]
        assert rise.time == pytest.approx(base + CASE.TCK_RISE + CASE.EDGE / 2, abs=1e-12)
        assert (rise.start, rise.end) == pytest.approx((base + CASE.CMP_UP, base + CASE.CMP_HIGH), abs=1e-12)
        assert fall.time == pytest.approx(base + CASE.TCK_FALL + CASE.EDGE / 2, abs=1e-12)
        assert (fall.start, fall.end) == pytest.approx((base + CASE.CMP_DOWN, base + CASE.CMP_LOW), abs=1e-12)


def step_wave(times, levels, end, spacing=1e-3):
    grid = np.union1d(np.arange(0.0, end, spacing), times)
    return grid, np.interp(grid, times, levels)


def test_edge_windows_input_stuck_off_rail():
    # the restorer input stays at half VDD after the rise, so it never
    # reaches the high rail before tck falls
    corners = [0.0, 0.1, 0.1 + 1e-9, 0.2, 0.2 + 1e-9, 0.3]
    time, tck = step_wave(corners, [0, 0, VDD, VDD, 0, 0], 0.3)
    compare = np.interp(time, [0.0, 0.09, 0.1, 0.3], [0, 0, 0.9, 0.9])
    with pytest.raises(MeasureError, match="does not reach its new rail"):
        blockruns.edge_windows(time, tck, compare, VDD)


def test_edge_windows_need_an_edge():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="no edge"):
        blockruns.edge_windows(time, np.zeros(11), np.zeros(11), VDD)


def test_quiescent_levels():
    wave = blockruns.measure.read_wrdata(CASES / "restorer" / "restorer.dat",
                                         ["v(tck)", "v(cmp)", "i(vres)"], end=CASE.STOP)
    windows = blockruns.edge_windows(wave["time"], wave["v(tck)"], wave["v(cmp)"], VDD)
    low, high = blockruns.quiescent(wave["time"], wave["i(vres)"], windows)
    assert low == pytest.approx(CASE.QUIESCENT_LOW, rel=1e-9)
    assert high == pytest.approx(CASE.QUIESCENT_HIGH, rel=1e-9)


# whole restorer record

def test_restorer_figures_case():
    figures = restorer_case("restorer")
    assert len(figures.charges) == 2 * CASE.CYCLES
    for edge, charge in zip(figures.windows, figures.charges):
        expected = CASE.RISE_CHARGE if edge.kind == "rise" else CASE.FALL_CHARGE
        assert charge == pytest.approx(expected, rel=1e-3), edge
    assert figures.worst("rise") == pytest.approx(22.03e-12, rel=1e-3)
    assert figures.worst("fall") == pytest.approx(10.006e-12, rel=1e-3)
    assert figures.rise_s == pytest.approx(0.8e-9, rel=1e-3)
    assert figures.fall_s == pytest.approx(0.8e-9, rel=1e-3)


def test_restorer_chatter_fails():
    with pytest.raises(MeasureError, match="cycle 2: 2 rise crossings of 50% VDD"):
        restorer_case("restorer_chatter")


def test_restorer_runt_fails():
    with pytest.raises(MeasureError) as error:
        restorer_case("restorer_runt")
    assert "cycle 3: 2 rise crossings of 10% VDD" in str(error.value)
    assert "1 runt pulses on tck" in str(error.value)


def test_cycle_problems_clean_case():
    wave = blockruns.measure.read_wrdata(CASES / "restorer" / "restorer.dat", ["v(tck)"])
    assert blockruns.cycle_problems(wave["time"], wave["v(tck)"], VDD,
                                    TIMING.cycle_starts(), TIMING.cycle) == []


def test_cycle_problems_missing_pulse():
    # the first cycle start moved past the first pulse leaves a cycle with none
    wave = blockruns.measure.read_wrdata(CASES / "restorer" / "restorer.dat", ["v(tck)"])
    starts = [start + CASE.TCK_FALL + 1e-3 for start in TIMING.cycle_starts()]
    problems = blockruns.cycle_problems(wave["time"], wave["v(tck)"], VDD, starts, TIMING.cycle)
    assert "cycle 3: 0 rise crossings of 50% VDD" in problems


@pytest.mark.parametrize("case, message", [
    ("restorer_cut_end", "record ends"),
    ("restorer_cut_line", "cut short"),
    ("restorer_missing", "cannot read"),
])
def test_restorer_bad_record(case, message):
    with pytest.raises(MeasureError, match=message):
        restorer_case(case)


# current cell and supply change

def test_ramp_time_linear_current():
    voltages, currents = blockruns.read_sweep(CASES / "isrc" / "isrc.dat")
    assert voltages[-1] == pytest.approx(VDD)
    v_high = 1.67
    expected = (blockruns.RAMP_FARAD * CASE.SWEEP_KNEE / CASE.SWEEP_I0
                * math.log(CASE.SWEEP_KNEE / (CASE.SWEEP_KNEE - v_high)))
    assert blockruns.ramp_time(voltages, currents, v_high) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.112214, rel=1e-5)


def test_ramp_rate_at_nominal_window():
    voltages, currents = blockruns.read_sweep(CASES / "isrc" / "isrc.dat")
    rate, current = blockruns.ramp_rate(voltages, currents, VDD)
    assert current == pytest.approx(CASE.SWEEP_I0 * (1 - 1.67 / CASE.SWEEP_KNEE), rel=1e-9)
    assert rate == pytest.approx(current / 1.2e-12, rel=1e-9)
    assert rate == pytest.approx(10.722, rel=1e-4)
    timing = blockruns.input_timing(VDD, rate)
    assert timing.rise == pytest.approx(VDD / rate, rel=1e-12)


def test_ramp_rate_rejects_reverse_current():
    voltages = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="not positive"):
        blockruns.ramp_rate(voltages, -np.ones(3) * 1e-12, VDD)


@pytest.mark.parametrize("case, message", [
    ("isrc_cut_line", "cut short"),
    ("isrc_missing", "cannot read"),
])
def test_sweep_bad_record(case, message):
    with pytest.raises(MeasureError, match=message):
        blockruns.read_sweep(CASES / case / "isrc.dat")


def test_supply_change_sign_and_size():
    changes = blockruns.supply_change({1.4: 0.09, 1.8: 0.10, 1.95: 0.12})
    assert set(changes) == {1.4, 1.95}
    assert changes[1.4] == pytest.approx(100.0 / 9.0, rel=1e-12)
    assert changes[1.95] == pytest.approx(-100.0 / 6.0, rel=1e-12)


def test_supply_change_needs_reference():
    with pytest.raises(MeasureError, match="reference"):
        blockruns.supply_change({1.4: 0.09, 1.95: 0.12})
    with pytest.raises(MeasureError, match="not positive"):
        blockruns.supply_change({1.4: 0.0, 1.8: 0.1})


def test_trip_threshold():
    time = np.linspace(0.0, 0.2, 2001)
    ramp = 10.0 * time
    compare = np.where(ramp >= 1.67, VDD, 0.0)
    trip, v_high = blockruns.trip_threshold(time, ramp, compare, VDD)
    assert trip == pytest.approx(0.1670, abs=1e-4)
    assert v_high == pytest.approx(1.67, abs=1e-3)
    with pytest.raises(MeasureError, match="never rises"):
        blockruns.trip_threshold(time, ramp, np.zeros_like(time), VDD)


# run failures against misses

def test_made_turns_errors_into_run_failures():
    def broken():
        raise MeasureError("record ends at 1, expected 2")

    with pytest.raises(blockruns.RunFailure, match="record ends"):
        blockruns.made(broken)
    assert blockruns.made(lambda value: value + 1, 1) == 2


def test_judge_restorer_miss_is_not_a_run_failure():
    timing = TIMING
    wave = blockruns.read_restorer(CASES / "restorer_chatter" / "restorer.dat", timing)
    with pytest.raises(MeasureError) as error:
        blockruns.judge_restorer(wave, VDD, timing)
    assert not isinstance(error.value, blockruns.RunFailure)


def test_run_deck_needs_its_output(tmp_path):
    spinit = tmp_path / "spinit"
    spinit.write_text("* empty\n")
    lines = ["* divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k",
             ".control", "op", "print v(b)", ".endc", ".end"]
    folder = blockruns.run_deck(tmp_path / "run", lines, [], spinit)
    assert "v(b) = 5.000000e-01" in (folder / "deck.log").read_text()
    with pytest.raises(blockruns.SimulationError, match="wrote no missing.dat"):
        blockruns.run_deck(tmp_path / "run", lines, ["missing.dat"], spinit)

# Measurement and post-processing tests
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import helpers
from helpers import ROOT
from fossa import measure
from fossa.measure import MeasureError

CASES = ROOT / "tests" / "cases" / "measure"
CASE = helpers.load_generator("measure")
VDD = 1.8


def read_case(case, bench="osc", names=("v(tck)",), **options):
    return measure.read_wrdata(CASES / case / f"{bench}.dat", list(names), **options)


def pulses(edges, period=0.1, high=2e-3, vdd=VDD, inside=9, coarse=()):
    """Clean 0..VDD pulse train with the given (10-90% rise, 90-10% fall) per pulse.

    Each edge gets inside samples between its ends, except the edges listed in
    coarse as ("rise", index) or ("fall", index), which get none.
    """
    corners = [(0.0, 0.0)]
    samples = []
    for index, (rise, fall) in enumerate(edges):
        start = 0.05 + index * period
        corners += [(start, 0.0), (start + rise / 0.8, vdd),
                    (start + high, vdd), (start + high + fall / 0.8, 0.0)]
        for kind, begin, length in (("rise", start, rise / 0.8), ("fall", start + high, fall / 0.8)):
            if (kind, index) not in coarse:
                samples += list(begin + length * np.arange(1, inside + 1) / (inside + 1))
    corners.append((0.05 + len(edges) * period, 0.0))
    time, value = (np.array(column) for column in zip(*corners))
    grid = np.union1d(time, samples)
    return grid, np.interp(grid, time, value)


def run_post(bench, case=None, **environment):
    env = {}
    if case is not None:
        env["SIGNOFF_DIR"] = str(case if isinstance(case, Path) else CASES / case)
    env.update({"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"})
    env.update(environment)
    return helpers.run_post("fossa.post", bench, env)


# generated cases

def test_cases_match_generator(tmp_path):
    CASE.write_cases(tmp_path)
    generated = {path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file()}
    committed = {path.relative_to(CASES) for path in CASES.rglob("*")
                 if path.is_file() and path.suffix in (".dat", ".cfg")}
    assert generated == committed
    for name in sorted(generated):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is stale"


# reading

def test_read_wrdata_columns():
    wave = read_case("osc", names=("time", "v(tck)", "i(vsup)"))
    assert list(wave) == ["time", "v(tck)", "i(vsup)", "v(xdut.busy)"]
    assert len(wave["time"]) == len(wave["v(tck)"]) == len(wave["i(vsup)"]) > 100
    assert wave["time"][0] == 0.0
    assert wave["time"][-1] == pytest.approx(0.65)


def test_read_wrdata_table_without_time():
    wave = read_case("leak_in", bench="leak", names=("v(ramp)", "i(vleak)", "i(vchg)"), scale=None)
    assert wave["v(ramp)"][-1] == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="first column"):
        read_case("leak_in", bench="leak", names=("v(ramp)",))


@pytest.mark.parametrize("case, message", [
    ("osc_text", "not a number"),
    ("osc_nan", "non-finite"),
    ("osc_columns", "columns"),
    ("osc_no_current", "no column i\\(vsup\\)"),
    ("osc_time", "does not increase"),
    ("osc_empty", "empty"),
    ("osc_missing", "cannot read"),
    ("osc_cut_line", "cut short"),
])
def test_read_wrdata_rejects(case, message):
    with pytest.raises(MeasureError, match=message):
        read_case(case, names=("time", "v(tck)", "i(vsup)"))


def test_read_wrdata_requested_end():
    read_case("osc_cut_end", end=0.55)
    with pytest.raises(MeasureError, match="record ends"):
        read_case("osc_cut_end", end=0.65)


def test_read_wrdata_single_row(tmp_path):
    path = tmp_path / "osc.dat"
    path.write_text(" time v(tck)\n 0.0 0.0\n")
    with pytest.raises(MeasureError, match="data rows"):
        measure.read_wrdata(path, ["v(tck)"])


# crossings and period

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 3.5])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.25, "up")


def test_period_and_frequency():
    wave = read_case("osc", names=("time", "v(tck)"))
    tick = measure.period(wave["time"], wave["v(tck)"], VDD, 0.15, 3)
    assert tick == pytest.approx(0.1, rel=0.01)
    assert 1.0 / tick == pytest.approx(10.0, rel=0.01)


def test_period_needs_whole_periods():
    wave = read_case("osc_cut_period")
    with pytest.raises(MeasureError, match="2 whole periods"):
        measure.period(wave["time"], wave["v(tck)"], VDD, 0.15, 3)
    assert measure.period(wave["time"], wave["v(tck)"], VDD, 0.15, 2) == pytest.approx(0.1, rel=0.01)


# edges and swing

def test_edge_times_case():
    wave = read_case("osc")
    rise, fall = measure.edge_times(wave["time"], wave["v(tck)"], VDD, 0.15)
    assert rise == pytest.approx(26e-9, rel=1e-3)
    assert fall == pytest.approx(40e-9, rel=1e-3)

    # the settle pulse has 1 us edges
    rise, fall = measure.edge_times(wave["time"], wave["v(tck)"], VDD, 0.0)
    assert rise == pytest.approx(0.8e-6, rel=1e-3)
    assert fall == pytest.approx(0.8e-6, rel=1e-3)


@pytest.mark.parametrize("rises, falls", [
    ([20e-9, 24e-9, 28e-9], [45e-9, 40e-9, 35e-9]),
    ([28e-9, 24e-9, 20e-9], [35e-9, 40e-9, 45e-9]),
    ([20e-9, 31e-9, 25e-9], [36e-9, 47e-9, 30e-9]),
])
def test_edge_times_worst(rises, falls):
    time, tck = pulses(list(zip(rises, falls)))
    rise, fall = measure.edge_times(time, tck, VDD, 0.0)
    assert rise == pytest.approx(max(rises), rel=1e-6)
    assert fall == pytest.approx(max(falls), rel=1e-6)


def test_edge_times_resolved_case():
    wave = read_case("osc")
    rise, fall = measure.edge_times(wave["time"], wave["v(tck)"], VDD, 0.15, measure.MIN_EDGE_POINTS)
    assert (rise, fall) == pytest.approx((26e-9, 40e-9), rel=1e-3)
    wave = read_case("osc_coarse_rise")
    with pytest.raises(MeasureError, match=r"rise edge at 0\.4000000\d* s is not resolved: 0 samples"):
        measure.edge_times(wave["time"], wave["v(tck)"], VDD, 0.15, measure.MIN_EDGE_POINTS)

    # without min_points the step across the edge is taken for the edge
    rise, _ = measure.edge_times(wave["time"], wave["v(tck)"], VDD, 0.15)
    assert rise == pytest.approx(26e-9, rel=1e-3)


def test_edge_times_needs_edges():
    time, tck = pulses([(20e-9, 30e-9)])
    with pytest.raises(MeasureError):
        measure.edge_times(time, tck, VDD, 0.06)


def test_swing_case():
    wave = read_case("osc")
    swing = measure.swing_pct(wave["time"], wave["v(tck)"], VDD, 0.15)
    assert swing == pytest.approx(100.0 * (1.78 - 0.01) / VDD, rel=1e-9)


def test_swing_needs_intervals():
    time, tck = pulses([(20e-9, 30e-9)])
    with pytest.raises(MeasureError):
        measure.swing_pct(time, tck, VDD, 0.0)


# edge resolution

@pytest.mark.parametrize("coarse, message", [
    ((("rise", 0),), r"rise edge at 0\.0500000"),
    ((("rise", 2),), r"rise edge at 0\.2500000"),
    ((("fall", 0),), r"fall edge at 0\.0520000"),
    ((("fall", 2),), r"fall edge at 0\.2520000"),
    ((("fall", 2), ("rise", 1)), r"rise edge at 0\.1500000"),
])
def test_check_resolved_finds_a_step_across_an_edge(coarse, message):
    time, tck = pulses([(20e-9, 30e-9)] * 3, coarse=coarse)
    with pytest.raises(MeasureError, match=message):
        measure.check_resolved(time, tck, VDD, 0.0)


def test_check_resolved_counts_inner_samples():
    time, tck = pulses([(20e-9, 30e-9)] * 3)
    assert measure.check_resolved(time, tck, VDD, 0.0) == 6
    assert measure.check_resolved(time, tck, VDD, 0.1) == 4

    # seven samples inside the 10-90 % band of each edge
    time, tck = pulses([(20e-9, 30e-9)] * 3, inside=9)
    assert measure.check_resolved(time, tck, VDD, 0.0, min_points=7) == 6
    with pytest.raises(MeasureError, match="7 samples"):
        measure.check_resolved(time, tck, VDD, 0.0, min_points=8)

    # edges before after are not judged
    time, tck = pulses([(20e-9, 30e-9)] * 3, coarse=(("rise", 0), ("fall", 0)))
    assert measure.check_resolved(time, tck, VDD, 0.1) == 4


# timing steps

def test_check_timing():
    time, tck = pulses([(20e-9, 30e-9)] * 3)
    assert measure.check_timing(time, tck, VDD, 0.0, 0.1) == pytest.approx(3.75e-9, rel=1e-6)

    # A step across an edge times it within the step, which is enough here.
    time, tck = pulses([(20e-9, 30e-9)] * 3, coarse=(("rise", 1), ("fall", 2)))
    assert measure.check_timing(time, tck, VDD, 0.0, 0.1) == pytest.approx(37.5e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.check_timing(time, tck, VDD, 0.0, 0.0)


@pytest.mark.parametrize("gap, message", [
    ((0.049, 0.0501), r"at 0\.049 s inside a step of 0\.0011 s"),
    ((0.2505, 0.2521), r"at 0\.2505 s inside a step of 0\.0016 s"),
])
def test_check_timing_finds_a_long_step(gap, message):
    time, tck = pulses([(20e-9, 30e-9)] * 3)
    keep = (time <= gap[0]) | (time >= gap[1])
    time, tck = np.append(time[keep], gap), np.append(tck[keep], np.interp(gap, time, tck))
    order = np.argsort(time)
    time, tck = time[order], tck[order]
    with pytest.raises(MeasureError, match=message):
        measure.check_timing(time, tck, VDD, 0.0, 0.1)
    assert measure.check_timing(time, tck, VDD, 0.0, 100.0) > 1e-3
    with pytest.raises(MeasureError, match="does not cross"):
        measure.check_timing(time, tck, VDD, 0.3, 0.1)


def test_lowest():
    time = np.linspace(0.0, 1.0, 11)
    value = np.array([-0.5, 1, 1, 0.2, 1, 1, -0.1, 1, 1, 1, -0.3])
    assert measure.lowest(time, value, 0.15, 0.95) == pytest.approx(-0.1)
    assert measure.lowest(time, value, 0.0, 0.55) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure.lowest(time, value, 0.31, 0.39)


# runts and start-up edge

def test_runts_case():
    wave = read_case("startup_runts", bench="startup")
    assert measure.runts(wave["time"], wave["v(tck)"], VDD, 2e-3) == 2
    wave = read_case("startup", bench="startup")
    assert measure.runts(wave["time"], wave["v(tck)"], VDD, 2e-3) == 0


def test_runts_open_pulse_not_counted():
    time = np.array([0.0, 1.0, 1.0 + 1e-8, 1.1])
    tck = np.array([0.0, 0.0, VDD, VDD])
    assert measure.runts(time, tck, VDD, 2e-3) == 0
    with pytest.raises(MeasureError):
        measure.runts(time, tck, VDD, 0.0)


def test_runts_narrow_and_low():
    time, tck = pulses([(20e-9, 20e-9)] * 3, high=2e-3)
    assert measure.runts(time, tck, VDD, 2e-3) == 0
    assert measure.runts(time, tck, VDD, 4.1e-3) == 3
    assert measure.runts(time, 0.85 * tck, VDD, 2e-3) == 3


def test_first_full_edge():
    wave = read_case("startup_runts", bench="startup")
    first = measure.first_full_edge(wave["time"], wave["v(tck)"], VDD, 1e-3)
    assert first == pytest.approx(0.151, abs=1e-7)
    assert measure.first_full_edge(wave["time"], wave["v(tck)"], VDD, 0.0) < 1e-3
    with pytest.raises(MeasureError):
        measure.first_full_edge(wave["time"], 0.85 * wave["v(tck)"], VDD, 1e-3)


# power

def test_power_constant():
    time = np.linspace(0.0, 1.0, 11)
    current = np.full_like(time, -2e-9)
    assert measure.average_power(time, current, VDD, 0.15, 0.85) == pytest.approx(3.6e-9, rel=1e-12)


def test_power_pulsed():
    # 10 nA for 1 ms of every 100 ms on a 1 nA floor
    time, tck = pulses([(1e-9, 1e-9)] * 4, high=1e-3)
    current = -(1e-9 + 9e-9 * tck / VDD)
    edges = measure.rising_edges(time, tck, VDD, 0.0)
    power = measure.average_power(time, current, VDD, edges[0], edges[-1])
    assert power == pytest.approx(VDD * 1.09e-9, rel=1e-6)


def test_power_case():
    wave = read_case("osc", names=("time", "v(tck)", "i(vsup)"))
    edges = measure.rising_edges(wave["time"], wave["v(tck)"], VDD, 0.15)
    power = measure.average_power(wave["time"], wave["i(vsup)"], VDD, edges[0], edges[-1])
    assert power == pytest.approx(VDD * 1.08e-9, rel=1e-5)


def test_power_window_outside_record():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, -np.ones_like(time), VDD, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.average_power(time, -np.ones_like(time), VDD, 0.5, 0.5)


# leakage sign

@pytest.mark.parametrize("values, worst", [
    ([-5.0, 3.0], -5.0),
    ([3.0, -5.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
    ([-5.0, 5.0], 5.0),
    ([5.0, -5.0], 5.0),
    ([-1e-12], -1e-12),
])
def test_worst_signed(values, worst):
    assert measure.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_signed_rejects(values):
    with pytest.raises(MeasureError):
        measure.worst_signed(values)


# period integral

def test_period_integral_constant():
    voltages = np.linspace(0.0, 1.2, 5)
    ramp_time = measure.period_integral(voltages, np.full(5, 100e-12), 1e-12, 0.2, 1.0)
    assert ramp_time == pytest.approx(8e-3, rel=1e-12)


def test_period_integral_linear():
    voltages = np.linspace(0.0, 1.2, 7)
    currents = 100e-12 - 10e-12 * voltages
    expected = 1e-12 / 10e-12 * math.log(98.0 / 90.0)
    ramp_time = measure.period_integral(voltages, currents, 1e-12, 0.2, 1.0)
    assert ramp_time == pytest.approx(expected, rel=1e-9)


def test_period_integral_exponential():
    slope = 0.1
    voltages = np.linspace(0.0, 1.2, 2001)
    currents = 1e-12 * np.exp(voltages / slope)
    expected = 1e-12 * slope / 1e-12 * (math.exp(-0.2 / slope) - math.exp(-1.0 / slope))
    ramp_time = measure.period_integral(voltages, currents, 1e-12, 0.2, 1.0)
    assert ramp_time == pytest.approx(expected, rel=1e-4)


def test_period_integral_unsorted_table():
    voltages = np.array([1.2, 0.0, 0.6])
    ramp_time = measure.period_integral(voltages, np.full(3, 1e-10), 1e-12, 0.2, 1.0)
    assert ramp_time == pytest.approx(8e-3, rel=1e-12)


@pytest.mark.parametrize("voltages, currents, v_start, v_end", [
    ([0.0, 0.6, 1.2], [1e-10, -1e-12, 1e-10], 0.2, 1.0),
    ([0.0, 0.6, 1.2], [1e-10, 0.0, 1e-10], 0.2, 1.0),
    ([0.0, 0.6, 1.2], [1e-10, 1e-10, 1e-10], 0.2, 1.5),
    ([0.0, 0.6, 1.2], [1e-10, 1e-10, 1e-10], -0.1, 1.0),
    ([0.0, 0.6, 1.2], [1e-10, 1e-10, 1e-10], 1.0, 0.2),
    ([0.0, 0.6, 0.6], [1e-10, 1e-10, 1e-10], 0.2, 0.5),
    ([0.0, 1.2], [1e-10, math.nan], 0.2, 1.0),
])
def test_period_integral_rejects(voltages, currents, v_start, v_end):
    with pytest.raises(MeasureError):
        measure.period_integral(voltages, currents, 1e-12, v_start, v_end)


# post entry points

def test_post_osc():
    code, figures = run_post("osc", "osc")
    assert code == 0
    assert figures["freq_hz"] == pytest.approx(10.0, rel=0.01)
    assert figures["swing_pct"] == pytest.approx(98.3333, rel=1e-5)
    assert figures["rise_ns"] == pytest.approx(26.0, rel=1e-3)
    assert figures["fall_ns"] == pytest.approx(40.0, rel=1e-3)
    assert figures["power_nw"] == pytest.approx(1.944, rel=1e-4)
    assert figures["energy_pj"] == pytest.approx(1e3 * figures["power_nw"] / figures["freq_hz"], rel=1e-9)
    assert figures["energy_pj"] == pytest.approx(194.4, rel=0.01)
    assert figures["busy_min_v"] == pytest.approx(-0.12, rel=1e-9)
    assert set(figures) == {"freq_hz", "swing_pct", "rise_ns", "fall_ns", "power_nw", "energy_pj", "busy_min_v"}


def test_post_osc_skips_the_settle_pulse():
    # a step across the settle pulse's edges and its deeper busy dip change nothing
    code, figures = run_post("osc", "osc_coarse_settle")
    assert code == 0
    assert figures == run_post("osc", "osc")[1]


@pytest.mark.parametrize("case, change", [("supply", 5.0), ("supply_down", -6.0)])
def test_post_supply(case, change):
    code, figures = run_post("supply", case)
    assert code == 0
    frequencies = CASE.SUPPLY_FREQUENCIES[case]
    assert figures == pytest.approx({"change_pct": abs(change), "change_signed_pct": change,
                                     "freq_low_hz": frequencies[1.4],
                                     "freq_high_hz": frequencies[1.95]}, rel=1e-6)


@pytest.mark.parametrize("case, periods, runt_count", [("startup", 1.5, 0), ("startup_runts", 1.5, 2)])
def test_post_startup(case, periods, runt_count):
    code, figures = run_post("startup", case)
    assert code == 0
    assert figures == pytest.approx({"periods": periods, "freq_hz": 10.0, "runts": runt_count}, rel=1e-5)


@pytest.mark.parametrize("case, pct, ileak_pa", [("leak_in", 5.0, 4.0), ("leak_out", -7.5, -6.0)])
def test_post_leak(case, pct, ileak_pa):
    code, figures = run_post("leak", case)
    assert code == 0
    assert figures == pytest.approx({"pct": abs(pct), "signed_pct": pct, "ileak_pa": ileak_pa},
                                    rel=1e-5)


def test_post_spread():
    code, figures = run_post("spread", "spread")
    assert code == 0
    # 1 pF from 0 to 1 V on (100 - 10 V) pA from the cell and (5 - 2 V) pA of leakage
    ramp_time = math.log(105.0 / 93.0) / 12.0
    assert figures == pytest.approx({"freq_hz": 1.0 / ramp_time, "vh_v": 1.0, "cramp_pf": 1.0,
                                     "ileak_pa": 3.0}, rel=1e-4)


def jitter_case(tmp_path, log):
    """The jitter case copied with an ngspice log beside it."""
    folder = tmp_path / "jitter"
    shutil.copytree(CASES / "jitter", folder)
    (folder / "run.log").write_text(log)
    return folder


def test_post_jitter(tmp_path):
    code, figures = run_post("jitter", jitter_case(tmp_path, CASE.LOG_GOOD))
    assert code == 0
    # White current noise S through one ramp of T gives a charge variance of
    # S T / 2; the cycle share is sqrt(S T / 2) / (C VH).
    ramp_time = math.log(105.0 / 93.0) / 12.0
    density = (1e-3 / 1e12) ** 2
    source = 100.0 * math.sqrt(density * ramp_time / 2.0) / (1e-12 * 1.0)
    # 1 uV/rtHz on busy over 1 mHz to 100 kHz, through the gain of 200 to
    # the input, where the ramp rises at 93 pA / 1 pF
    assert CASE.JITTER_GAIN == pytest.approx(-200.0)
    comparator = 100.0 * math.sqrt(1e-12 * 1e5) / 200.0 / 93.0 / ramp_time
    assert figures == pytest.approx({"cycle_pct": math.hypot(source, comparator),
                                     "source_pct": source, "comparator_pct": comparator},
                                    rel=1e-2)


@pytest.mark.parametrize("probe", ["0.5", "1.2", "0.95"])
def test_post_jitter_refuses_a_probe_off_the_trip(tmp_path, probe):
    folder = jitter_case(tmp_path, CASE.LOG_GOOD)
    (folder / "jitter.cfg").write_text(f"probe = {probe}\n")
    code, figures = run_post("jitter", folder)
    assert code != 0
    assert figures == {}


def test_post_jitter_refuses_a_failed_operating_point(tmp_path):
    code, figures = run_post("jitter", jitter_case(tmp_path, CASE.LOG_FAILED))
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("bench, case", [
    ("osc", "osc_cut_period"),
    ("osc", "osc_cut_end"),
    ("osc", "osc_cut_line"),
    ("osc", "osc_text"),
    ("osc", "osc_nan"),
    ("osc", "osc_columns"),
    ("osc", "osc_no_current"),
    ("osc", "osc_time"),
    ("osc", "osc_empty"),
    ("osc", "osc_missing"),
    ("osc", "osc_reversed"),
    ("osc", "osc_bad_config"),
    ("osc", "spread"),
    ("osc", "osc_coarse_rise"),
    ("startup", "startup_gap"),
    ("supply", "supply_gap"),
    ("supply", "supply_missing"),
    ("supply", "osc"),
    ("startup", "startup_cut"),
    ("startup", "osc"),
    ("leak", "leak_nan"),
    ("leak", "osc"),
    ("spread", "spread_no_trip"),
    ("spread", "spread_cut"),
    ("spread", "leak_in"),
    ("jitter", "jitter"),
    ("jitter", "spread"),
])
def test_post_broken_input(bench, case):
    code, figures = run_post(bench, case)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("bench, case, environment", [
    ("osc", None, {}),
    ("osc", "osc", {"SIGNOFF_VDD": ""}),
    ("osc", "osc", {"SIGNOFF_VDD": "1.8V"}),
    ("osc", "osc", {"SIGNOFF_VDD": "-1.8"}),
])
def test_post_bad_invocation(bench, case, environment):
    code, figures = run_post(bench, case, **environment)
    assert code != 0
    assert figures == {}

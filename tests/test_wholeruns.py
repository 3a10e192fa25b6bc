# Whole-run tests
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wholeruns"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa import measure, tables, wholeruns  # noqa: E402
from fossa.measure import MeasureError  # noqa: E402
from fossa.wholeruns import Point, Timing  # noqa: E402

VDD = 1.8
ENABLE = ["time", "v(en)", "v(tck)", "v(xdut.ramp)", "v(xdut.busy)"]
TIMING = Timing(period=0.1, high=0.006, ramp_start=0.206, vh=0.299, rise=0.3)


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(case, bench="enable", names=ENABLE):
    return measure.read_wrdata(CASES / case / f"{bench}.dat", list(names))


# generated cases

def test_cases_match_generator(tmp_path):
    load_generator().write_cases(tmp_path)
    generated = {path.relative_to(tmp_path) for path in tmp_path.rglob("*.dat")}
    committed = {path.relative_to(CASES) for path in CASES.rglob("*.dat")}
    assert generated == committed
    for name in sorted(generated):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is stale"


# deck text

def test_fill_replaces_every_placeholder():
    assert wholeruns.fill("a @X@ b @Y_2@ @X@", {"X": 1, "Y_2": "{vdd}"}) == "a 1 b {vdd} 1"


def test_fill_rejects_missing_and_unused_values():
    with pytest.raises(KeyError, match="no value for Y"):
        wholeruns.fill("@X@ @Y@", {"X": 1})
    with pytest.raises(KeyError, match="template has no Z"):
        wholeruns.fill("@X@", {"X": 1, "Z": 2})


@pytest.mark.parametrize("template, values", [
    ("own_tolerance.sp", {"TRIM0": "0", "TRIM1": "0", "TRIM2": "0"}),
    ("own_enable.sp", {"EDGES": ""}),
    ("own_ramps.sp", {"RAMP": "1e-05"}),
])
def test_templates_fill(template, values):
    corner = tables.Corner("tt", "tt", 1.8, 27.0)
    lines = wholeruns.deck(template, corner, "models.lib", 0.5, 2e-5, "out.dat", ["v(tck)"],
                           **values)
    assert lines[0].startswith("* fossa-tick")
    assert not any("@" in line for line in lines)
    assert ".param vdd=1.8" in lines
    assert sum(line.startswith(".include") and "/ip/" in line for line in lines) == 6
    assert "tran 2e-05 0.5 0 2e-05" in lines
    assert lines.index("set numdgt=17") < lines.index("wrdata out.dat v(tck)")


def test_max_step_is_a_small_part_of_the_period():
    assert wholeruns.max_step(0.1041) == 5.2e-6
    assert wholeruns.max_step(6.91) == 3.45e-4
    for period in (0.1041, 6.91, 0.0999, 1.0):
        assert wholeruns.max_step(period) <= period / 20000


def test_option_lines():
    assert wholeruns.option_line() == ".option gmin=1e-16 abstol=1e-16 chgtol=1e-18 reltol=0.0001 seed=1"
    assert wholeruns.option_line("abstol") == (
        ".option gmin=1e-16 abstol=1e-17 chgtol=1e-18 reltol=0.0001 seed=1")
    with pytest.raises(KeyError):
        wholeruns.option_line("reltol")


def test_enable_edges():
    assert wholeruns.enable_edges(None, None) == ""
    assert wholeruns.enable_edges(0.25, 0.5) == "0.25 {vdd} 0.25000001 0 0.5 0 0.50000001 {vdd}"


# counted runs

def test_longer_stop():
    assert wholeruns.longer_stop([0.1, 0.2, 0.3], 0.35, 3) is None
    assert wholeruns.longer_stop([0.1, 0.2, 0.3], 0.35, 8) == pytest.approx(0.85)
    assert wholeruns.longer_stop([0.1], 0.35, 8) == pytest.approx(1.75)
    assert wholeruns.longer_stop([0.1, 0.2, 0.3], 0.8, 4) == pytest.approx(0.96)


def test_longer_stop_keeps_to_its_limit():
    assert wholeruns.longer_stop([0.1, 0.2, 0.3], 0.35, 8, limit=0.6) == pytest.approx(0.6)
    assert wholeruns.longer_stop([0.1], 0.35, 8, limit=1.0) == pytest.approx(1.0)
    assert wholeruns.longer_stop([0.1, 0.2, 0.3], 0.6, 8, limit=0.6) is None
    assert wholeruns.longer_stop([], 0.6, 8, limit=0.6) is None


# tolerance

@pytest.mark.parametrize("case, frequency", [
    ("tolerance_base", 10.0), ("tolerance_up", 10.05), ("tolerance_down", 9.92)])
def test_tolerance_frequency(case, frequency):
    wave = read_case(case, "tolerance", ["time", "v(tck)"])
    assert wholeruns.tolerance_frequency(wave, VDD) == pytest.approx(frequency, rel=1e-9)


def test_tolerance_frequency_needs_periods():
    wave = read_case("tolerance_short", "tolerance", ["time", "v(tck)"])
    with pytest.raises(MeasureError, match="whole periods"):
        wholeruns.tolerance_frequency(wave, VDD)


def test_move_pct():
    assert wholeruns.move_pct(10.0, 10.05) == pytest.approx(0.5)
    assert wholeruns.move_pct(10.0, 9.92) == pytest.approx(-0.8)
    with pytest.raises(MeasureError):
        wholeruns.move_pct(0.0, 1.0)


@pytest.mark.parametrize("values, largest", [
    ([10.05, 9.92, 10.01], -0.8),
    ([10.01, 9.92, 10.05], -0.8),
    ([9.97, 10.06], 0.6),
    ([10.06, 9.97], 0.6),
])
def test_largest_move_picks_magnitude(values, largest):
    assert wholeruns.largest_move(10.0, values) == pytest.approx(largest)


def test_largest_move_needs_runs():
    with pytest.raises(MeasureError):
        wholeruns.largest_move(10.0, [])


def test_tolerance_row_misses_on_failed_run():
    row = wholeruns.ToleranceRow("tt", 0, {"project": 10.0, "gmin": 10.0, "abstol": 10.0})
    assert row.largest is None and not row.passed
    row.frequencies["chgtol"] = 10.2
    assert row.largest == pytest.approx(2.0) and not row.passed
    row.frequencies["chgtol"] = 9.95
    assert row.passed


# enable timing and placement

def test_free_running_timing():
    timing = wholeruns.free_running_timing(read_case("free_running"), VDD)
    assert timing.period == pytest.approx(0.1)
    assert timing.high == pytest.approx(0.006)
    assert timing.ramp_start == pytest.approx(0.206)
    assert timing.vh == pytest.approx(0.299)
    assert timing.rise == pytest.approx(0.3)
    assert timing.tup == pytest.approx(1e-3)


def test_free_running_timing_cut_record():
    with pytest.raises(MeasureError, match="cut short"):
        read_case("free_running_cut")


def test_free_running_timing_missing_record():
    with pytest.raises(MeasureError, match="cannot read"):
        read_case("free_running_missing")


def test_free_running_timing_short_record():
    with pytest.raises(MeasureError, match="2 tck rising edges, 4 needed"):
        wholeruns.free_running_timing(read_case("free_running_short"), VDD)


def test_place_points():
    expected = {
        "tup_early": ("tup", 0.2992, 0.5292),
        "tup_mid": ("tup", 0.2995, 0.5295),
        "tup_late": ("tup", 0.2998, 0.5298),
        "mid_ramp": ("ramp", 0.2525, 0.4825),
        "high_early": ("high", 0.3006, 0.5306),
        "high_mid": ("high", 0.303, 0.533),
        "high_late": ("high", 0.3054, 0.5354),
        "rise_same_pulse": ("high", 0.3012, 0.3042),
        "rise_before_tick": ("ramp", 0.2525, 0.2775),
        "rise_after_tick": ("ramp", 0.2525, 0.3325),
        "before_vh": ("ramp", 0.2985, 0.5285),
    }
    points = wholeruns.place_points(TIMING)
    assert [point.name for point in points] == list(expected)
    for point in points:
        phase, fall, rise = expected[point.name]
        assert point.phase == phase
        assert point.fall == pytest.approx(fall, abs=1e-12)
        assert point.rise == pytest.approx(rise, abs=1e-12)


def test_before_vh_is_half_a_millisecond_at_any_period():
    slow = Timing(period=6.9, high=0.55, ramp_start=0.6, vh=6.2, rise=6.3)
    point = {point.name: point for point in wholeruns.place_points(slow)}["before_vh"]
    assert point.fall == pytest.approx(6.2 - 0.5e-3, abs=1e-12)


@pytest.mark.parametrize("timing", [
    Timing(period=0.1, high=0.006, ramp_start=0.3, vh=0.299, rise=0.3),
    Timing(period=0.1, high=0.2, ramp_start=0.206, vh=0.299, rise=0.3),
    Timing(period=0.0, high=0.006, ramp_start=0.206, vh=0.299, rise=0.3),
    Timing(period=0.1, high=0.006, ramp_start=0.206, vh=0.22, rise=0.3),
])
def test_place_points_rejects_bad_timing(timing):
    with pytest.raises(MeasureError):
        wholeruns.place_points(timing)


# judging a point

@pytest.mark.parametrize("case, point, landed, extra, held, recovery", [
    ("point_mid_ramp", Point("mid_ramp", "ramp", 0.2525, 0.4825), "ramp", 1, True, 0.94),
    ("point_tup", Point("tup", "tup", 0.2995, 0.5295), "tup", 1, True, 0.94),
])
def test_judge_point_passes(case, point, landed, extra, held, recovery):
    verdict = wholeruns.judge_point(read_case(case), point, TIMING, VDD)
    assert verdict.landed == landed
    assert verdict.runts == 0
    assert verdict.extra == extra
    assert verdict.held is held
    assert verdict.recovery == pytest.approx(recovery, abs=1e-9)
    assert verdict.passed, verdict.misses


@pytest.mark.parametrize("case, point, misses", [
    ("point_high_runt", Point("high_early", "high", 0.3006, 0.5306), ["1 runts"]),
    ("point_not_held", Point("mid_ramp", "ramp", 0.2525, 0.4825),
     ["2 ticks while en was low", "ramp not held while en was low"]),
    ("point_late", Point("mid_ramp", "ramp", 0.2525, 0.4825),
     ["first full edge 2.50 periods after en rose"]),
    ("point_no_edge", Point("mid_ramp", "ramp", 0.2525, 0.4825),
     ["no full tck edge after en rose"]),
    ("point_tup", Point("before_vh", "ramp", 0.2995, 0.5295), ["en fell in tup, not in ramp"]),
])
def test_judge_point_misses(case, point, misses):
    verdict = wholeruns.judge_point(read_case(case), point, TIMING, VDD)
    assert verdict.misses == misses
    assert not verdict.passed


def test_judge_point_high_runt_figures():
    verdict = wholeruns.judge_point(read_case("point_high_runt"),
                                    Point("high_early", "high", 0.3006, 0.5306), TIMING, VDD)
    assert (verdict.landed, verdict.runts, verdict.extra, verdict.held) == ("high", 1, 0, True)
    assert verdict.recovery == pytest.approx(0.94, abs=1e-9)


def test_judge_point_short_low_has_no_hold():
    verdict = wholeruns.judge_point(read_case("point_before_tick"),
                                    Point("rise_before_tick", "ramp", 0.2525, 0.2775), TIMING,
                                    VDD)
    assert (verdict.landed, verdict.runts, verdict.extra, verdict.held) == ("ramp", 0, 0, None)
    assert verdict.recovery == pytest.approx(0.225, abs=1e-9)
    assert verdict.passed


def test_judge_point_rejects_other_en():
    with pytest.raises(MeasureError, match="does not fall"):
        wholeruns.judge_point(read_case("point_mid_ramp"),
                              Point("mid_ramp", "ramp", 0.2425, 0.4825), TIMING, VDD)


def test_judge_point_rejects_edges_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        wholeruns.judge_point(read_case("point_mid_ramp"),
                              Point("mid_ramp", "ramp", 0.2525, 0.95), TIMING, VDD)


# start-up

def test_judge_startup():
    periods, frequency, runts = wholeruns.judge_startup(
        read_case("startup", "ramps", ["time", "v(tck)"]), VDD, 10e-6)
    assert periods == pytest.approx(0.9409)
    assert frequency == pytest.approx(10.0)
    assert runts == 0


def test_judge_startup_counts_ramp_runt():
    periods, _, runts = wholeruns.judge_startup(
        read_case("startup_runt", "ramps", ["time", "v(tck)"]), VDD, 10e-3)
    assert periods == pytest.approx(0.8410)
    assert runts == 1


def test_judge_startup_needs_periods():
    wave = read_case("tolerance_short", "tolerance", ["time", "v(tck)"])
    wave = {name: values[wave["time"] < 0.2] for name, values in wave.items()}
    with pytest.raises(MeasureError, match="whole periods"):
        wholeruns.judge_startup(wave, VDD, 1e-3)


# run failures against misses

def test_simulate_turns_a_cut_record_into_a_run_failure(tmp_path, monkeypatch):
    text = (CASES / "free_running_cut" / "enable.dat").read_text()

    def fake_run(folder, lines, outputs, spinit):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / outputs[0]).write_text(text)
        return folder

    monkeypatch.setattr(wholeruns, "run_deck", fake_run)
    with pytest.raises(wholeruns.RunFailure, match="cut short"):
        wholeruns.simulate(tmp_path / "run", [], "enable.dat", ENABLE, 1.0, None)


def test_run_counted_reports_too_few_edges_as_a_miss(tmp_path, monkeypatch):
    text = (CASES / "free_running_short" / "enable.dat").read_text()
    stops = []

    def fake_run(folder, lines, outputs, spinit):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / outputs[0]).write_text(text)
        return folder

    def make(tstop):
        stops.append(tstop)
        return []

    monkeypatch.setattr(wholeruns, "run_deck", fake_run)
    wave = read_case("free_running_short")
    end = float(wave["time"][-1])
    with pytest.raises(MeasureError, match="tck edges") as error:
        wholeruns.run_counted(tmp_path / "run", make, "enable.dat", ENABLE, end,
                              wholeruns.edges_after(VDD, 1e-3), 9, None, end)
    assert not isinstance(error.value, wholeruns.RunFailure)
    assert stops == [end]

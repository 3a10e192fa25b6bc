# Period model and model bench measurement tests
import json
import math

import numpy as np
import pytest

import helpers
from helpers import ROOT
from fossa import model, modelbench
from fossa.measure import MeasureError

CASES = ROOT / "tests" / "cases" / "model"
CASE = helpers.load_generator("model")


def good():
    return model.load(CASES / "good.json")


def corner(params):
    return params.point(params.vdd, params.temp)


# generated cases

def test_cases_match_generator(tmp_path):
    helpers.check_generated(CASE, CASES, tmp_path)


# period equation

def test_constant_current_gives_c_dv_over_i():
    params = good()
    ramp = CASE.CRAMP * (CASE.VH - CASE.V0) / CASE.CURRENT
    assert model.ramp_time(corner(params), CASE.V0) == pytest.approx(ramp, rel=1e-9)
    assert model.period(params, corner(params)) == pytest.approx(ramp + CASE.TUP + CASE.THI, rel=1e-9)


def test_a_factor_of_two_shows():
    params = good()
    base = model.ramp_time(corner(params), CASE.V0)
    doubled = model.Point(**{**vars(corner(params)), "cramp": 2 * CASE.CRAMP})
    assert model.ramp_time(doubled, CASE.V0) == pytest.approx(2 * base, rel=1e-9)
    stronger = model.Point(**{**vars(corner(params)), "ichg": 2 * corner(params).ichg})
    assert model.ramp_time(stronger, CASE.V0) == pytest.approx(base / 2, rel=1e-9)


def test_leakage_adds_with_its_sign():
    point = corner(good())
    base = model.ramp_time(point, CASE.V0)
    into = model.Point(**{**vars(point), "ileak": point.ileak + 0.25 * CASE.CURRENT})
    out = model.Point(**{**vars(point), "ileak": point.ileak - 0.25 * CASE.CURRENT})
    assert model.ramp_time(into, CASE.V0) == pytest.approx(base / 1.25, rel=1e-9)
    assert model.ramp_time(out, CASE.V0) == pytest.approx(base / 0.75, rel=1e-9)


def test_delays_scale_with_the_current():
    params = good()
    faster = params.point(2.0, CASE.CORNER_TEMP)
    gain = CASE.current_at(2.0, CASE.CORNER_TEMP) / CASE.CURRENT
    ramp = CASE.CRAMP * (CASE.VH - CASE.V0) / (gain * CASE.CURRENT)
    assert model.period(params, faster) == pytest.approx(ramp + (CASE.TUP + CASE.THI) / gain, rel=1e-9)


def test_interpolation_between_swept_points():
    params = good()
    for vdd, temp in ((1.7, 35.0), (1.8, 20.0), (1.9, 55.0)):
        point = model.point_at(params, vdd, temp)
        assert point.ichg[0] == pytest.approx(CASE.current_at(vdd, temp), rel=1e-9)


def test_sweeps_and_trim_table():
    params = good()
    supply = model.supply_sweep(params)
    assert [vdd for vdd, _ in supply] == pytest.approx(list(np.arange(1.4, 1.951, 0.05)))
    temps = model.temp_sweep(params)
    assert len(temps) == 15 and temps[0][0] == 0 and temps[-1][0] == 70
    table = model.trim_table(params)
    ramps = [CASE.CRAMP * (6 + code) / 10 * (CASE.VH - CASE.V0) / CASE.CURRENT for code in range(8)]
    expected = [1 / (ramp + CASE.TUP + CASE.THI) for ramp in ramps]
    assert [value for _, value in table] == pytest.approx(expected, rel=1e-9)


def test_outside_the_grid_fails():
    with pytest.raises(model.ModelError):
        model.point_at(good(), 1.3, 35.0)


# parameter file

def test_round_trip(tmp_path):
    params = good()
    model.dump(params, tmp_path / "copy.json")
    again = model.load(tmp_path / "copy.json")
    assert model.period(again, corner(again)) == model.period(params, corner(params))


@pytest.mark.parametrize("case", ["truncated.json", "garbled.json", "swapped.json", "absent.json"])
def test_bad_parameter_files_fail(case):
    with pytest.raises(model.ModelError):
        model.load(CASES / case)


def test_missing_grid_point_fails(tmp_path):
    data = json.loads((CASES / "good.json").read_text())
    data["points"] = [entry for entry in data["points"]
                      if not (entry["vdd"] == 2.0 and entry["temp"] == 70.0)]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "short.json")


def test_command_line_fails_on_a_bad_file(capsys):
    assert model.main([str(CASES / "truncated.json")]) == 1
    assert model.main([str(CASES / "good.json")]) == 0
    assert "code 7" in capsys.readouterr().out


# loop delays

def test_loop_delays_known_answer():
    delays = modelbench.loop_delays(CASES / "loop" / "loop.dat", CASE.LOOP_VDD, 27.0, CASE.VH)
    assert delays.v0 == pytest.approx(CASE.V0, abs=1e-6)
    assert delays.tup == pytest.approx(CASE.TUP, rel=1e-3)
    assert delays.thi == pytest.approx(CASE.THI, rel=1e-3)


def test_loop_trip_below_vh_gives_negative_tup():
    # the ramp rises at 10 V/s, so a VH 50 mV above the trip lies 5 ms on
    delays = modelbench.loop_delays(CASES / "loop" / "loop.dat", CASE.LOOP_VDD, 27.0, CASE.VH + 0.05)
    assert delays.tup == pytest.approx(CASE.TUP - 5e-3, rel=1e-3)


def test_loop_with_swapped_tck_fails():
    # tck low for 2 ms and high the rest: the ramp then lies flat between a
    # fall and the next rise
    with pytest.raises(MeasureError):
        modelbench.loop_delays(CASES / "loop_swapped" / "loop.dat", CASE.LOOP_VDD, 27.0, CASE.VH)


def test_loop_cut_short_fails(tmp_path):
    lines = (CASES / "loop" / "loop.dat").read_text().splitlines(keepends=True)
    (tmp_path / "loop.dat").write_text("".join(lines[: len(lines) // 3]))
    with pytest.raises(MeasureError):
        modelbench.loop_delays(tmp_path / "loop.dat", CASE.LOOP_VDD, 27.0, CASE.VH)


# sweeps

def test_code_frequencies_and_best_code():
    from fossa import sweeps
    params = good()
    ramp = CASE.CRAMP * (CASE.VH - CASE.V0) / CASE.CURRENT
    frequencies = sweeps.code_frequencies(params, ramp)
    assert frequencies[4] == pytest.approx(1 / (ramp + CASE.TUP + CASE.THI), rel=1e-9)
    assert frequencies[0] == pytest.approx(1 / (0.6 * ramp + CASE.TUP + CASE.THI), rel=1e-9)
    # nearest of 10.5 and 9.2 Hz to 10 Hz is the first, in either order
    assert sweeps.best_code(np.array([10.5, 9.2])) == (0, pytest.approx(0.05))
    assert sweeps.best_code(np.array([9.2, 10.5])) == (1, pytest.approx(0.05))
    assert sweeps.best_code(np.array([9.6, 10.5])) == (0, pytest.approx(-0.04))


def test_too_few_samples_fail(tmp_path):
    from fossa import sweeps
    folder = tmp_path / "spec" / "spread" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("freq_hz = 9.5\n")
    with pytest.raises(MeasureError):
        sweeps.sample_frequencies(tmp_path)


def test_printed_figure_missing_fails(tmp_path):
    from fossa import sweeps
    (tmp_path / "command.log").write_text("model: progress\nerror_pct = 1.5\n")
    assert sweeps.printed_figures(tmp_path / "command.log", ["error_pct"]) == {"error_pct": 1.5}
    with pytest.raises(MeasureError):
        sweeps.printed_figures(tmp_path / "command.log", ["error_pct", "timer_hz"])


# timer frequency

def test_timer_frequency_known_answer():
    frequency = modelbench.timer_frequency(CASES / "loop" / "loop.dat", CASE.LOOP_VDD)
    assert frequency == pytest.approx(1 / CASE.LOOP_PERIOD, rel=1e-6)


def test_timer_frequency_needs_three_periods(tmp_path):
    lines = (CASES / "loop" / "loop.dat").read_text().splitlines(keepends=True)
    (tmp_path / "timer.dat").write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(MeasureError):
        modelbench.timer_frequency(tmp_path / "timer.dat", CASE.LOOP_VDD)


# comparator probe point

def probe_record(folder, **case):
    path = folder / "probe.raw"
    path.write_text(CASE.probe_raw(**case))
    return path


def test_probe_point_known_answer(tmp_path):
    sweep = modelbench.read_raw(probe_record(tmp_path))
    probe, gain, nodes = modelbench.probe_point(sweep, CASE.PROBE_VDD)
    assert probe == pytest.approx(CASE.PROBE_AT, abs=1e-9)
    assert gain == pytest.approx(CASE.PROBE_GAIN, rel=1e-9)
    assert nodes["v(xprobe.mid)"] == pytest.approx(2 * CASE.PROBE_AT, rel=1e-9)
    assert "v(target)" not in nodes and "time" not in nodes


def test_probe_past_the_trip_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelbench.probe_point(modelbench.read_raw(probe_record(tmp_path, trip=True)), CASE.PROBE_VDD)


def test_cut_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelbench.read_raw(probe_record(tmp_path, cut=True))
    with pytest.raises(MeasureError):
        modelbench.read_raw(CASES / "good.json")

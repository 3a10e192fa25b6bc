# Own bench post tests
import math
import shutil

import numpy as np
import pytest

import helpers
from helpers import ROOT
from fossa import measure, own
from fossa.measure import MeasureError

CASES = ROOT / "tests" / "cases" / "own"
CASE = helpers.load_generator("own")


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def figures(result):
    return dict(result)


@pytest.fixture
def corner(monkeypatch):
    def set_supply(vdd=1.8):
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    set_supply()
    return set_supply


# generated cases

def test_cases_match_generator(tmp_path):
    helpers.check_generated(CASE, CASES, tmp_path)


# value files

def test_read_values_takes_echo_and_print_lines(tmp_path):
    path = tmp_path / "a.cfg"
    path.write_text("vh = 0.36\nfirst_fall_isup = -1.69682039253e-10\n\n")
    assert own.read_values(path, ["vh"]) == {"vh": 0.36, "first_fall_isup": -1.69682039253e-10}


@pytest.mark.parametrize("text, message", [
    ("vh 0.36\n", "unexpected line"),
    ("vh = 0.3x\n", "not a number"),
    ("vh = 1\nvh = 2\n", "given twice"),
    ("vh = nan\n", "not finite"),
    ("other = 1\n", "missing vh"),
])
def test_read_values_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "a.cfg"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        own.read_values(path, ["vh"])


def test_read_values_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        own.read_values(tmp_path / "none.cfg", [])


# current cell

def test_isrc_figures(corner):
    result = figures(own.isrc(CASES / "isrc"))
    assert result["vgs_native_v"] == pytest.approx(-CASE.NBIAS)
    assert result["iref_pa"] == pytest.approx(CASE.REFERENCE_PA)
    assert result["iout_pa"] == pytest.approx(4.0)
    assert result["copy_ratio"] == pytest.approx(0.25)
    assert result["vsg_diode_v"] == pytest.approx(CASE.BIAS_DROP)
    assert result["cramp_pf"] == pytest.approx(1.0, rel=1e-3)

    # 1 pF x 0.36 V / 4 pA = 90 ms, and 3.6 and 4.4 pA give -10 % and +10 %
    assert result["ramp_mid_ms"] == pytest.approx(90.0, rel=1e-3)
    assert result["change_low_pct"] == pytest.approx(-10.0, rel=1e-3)
    assert result["change_high_pct"] == pytest.approx(10.0, rel=1e-3)
    assert result["change_pct"] == pytest.approx(10.0, rel=1e-3)

    # exponential approach: within 10 % after tau ln 10
    expected = CASE.SETTLE_TAU * math.log(10) * 1e3
    assert result["startup_low_ms"] == pytest.approx(expected, rel=2e-3)
    assert result["startup_high_ms"] == pytest.approx(expected, rel=2e-3)

    # and in ramp times at each end: 100 ms at 1.4 V, 81.8 ms at 1.95 V
    assert result["startup_low_ramps"] == pytest.approx(expected / 100.0, rel=2e-3)
    assert result["startup_high_ramps"] == pytest.approx(expected / (90.0 / 1.1), rel=2e-3)


def test_isrc_takes_the_corner_supply(corner):
    corner(1.4)
    assert figures(own.isrc(CASES / "isrc"))["iout_pa"] == pytest.approx(3.6)
    corner(1.95)
    assert figures(own.isrc(CASES / "isrc"))["vsg_diode_v"] == pytest.approx(CASE.BIAS_DROP)


def test_isrc_rejects_a_supply_it_did_not_sweep(corner):
    corner(1.6)
    with pytest.raises(MeasureError, match="not one of the swept"):
        own.isrc(CASES / "isrc")


def test_isrc_rejects_a_sweep_at_the_wrong_supply(tmp_path, corner):
    folder = copy_case(tmp_path, "isrc")
    shutil.copy(folder / "isrc_1.95.dat", folder / "isrc_1.4.dat")
    with pytest.raises(MeasureError, match="expected 1.4 V"):
        own.isrc(folder)


@pytest.mark.parametrize("name", ["isrc_1.8.dat", "bank.dat", "startup_1.95.dat", "isrc.cfg"])
def test_isrc_fails_on_a_missing_file(tmp_path, corner, name):
    folder = copy_case(tmp_path, "isrc")
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        own.isrc(folder)


def test_isrc_rejects_a_start_up_at_the_wrong_supply(tmp_path, corner):
    folder = copy_case(tmp_path, "isrc")
    shutil.copy(folder / "startup_1.4.dat", folder / "startup_1.95.dat")
    with pytest.raises(MeasureError, match="expected 1.95 V"):
        own.isrc(folder)


def test_isrc_fails_on_a_cut_sweep(tmp_path, corner):
    folder = copy_case(tmp_path, "isrc")
    text = (folder / "isrc_1.8.dat").read_text()
    (folder / "isrc_1.8.dat").write_text(text[:-20])
    with pytest.raises(MeasureError, match="cut short"):
        own.isrc(folder)


def test_settle_time_needs_a_settled_end():
    time = [0.0, 1.0, 2.0, 3.0]
    # the error falls from 0.5 to 0.05 between 1 and 2 s, and meets 0.1 at 1 + 0.4 / 0.45 s
    assert own.settle_time(time, [0.0, 0.5, 0.95, 1.0], 1.0) == pytest.approx(1.0 + 0.4 / 0.45)
    with pytest.raises(MeasureError, match="outside 10%"):
        own.settle_time(time, [0.0, 0.5, 0.95, 0.5], 1.0)


def test_settle_time_counts_the_last_entry_into_the_band():
    # in the band, out again, then in for good
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert own.settle_time(time, [0.0, 1.0, 1.3, 1.0, 1.0], 1.0) == pytest.approx(2.0 + 2.0 / 3.0)


def test_bank_capacitance_cancels_a_steady_leak():
    wave = measure.read_wrdata(CASES / "isrc" / "bank.dat", ["time", "v(bankramp)", "i(vbankramp)"])
    assert own.bank_capacitance(wave) == pytest.approx(CASE.CAPACITANCE, rel=1e-3)

    # a drive that falls first is not the bench's
    swapped = dict(wave, **{"v(bankramp)": 0.5 - wave["v(bankramp)"]})
    with pytest.raises(MeasureError, match="does not rise and then fall"):
        own.bank_capacitance(swapped)


# comparator

def test_comparator_figures(corner):
    result = figures(own.comparator(CASES / "comparator"))
    assert result["busy_switches"] == 1 and result["cmp_switches"] == 1 and result["tck_switches"] == 1
    assert result["vh_v"] == pytest.approx(CASE.VH, abs=1e-4)
    assert result["vl_v"] == pytest.approx(CASE.VL, abs=1e-4)
    assert result["delay_rise_ms"] == pytest.approx(CASE.DELAY_RISE * 1e3, rel=1e-3)
    assert result["delay_fall_ms"] == pytest.approx(CASE.DELAY_FALL * 1e3, rel=1e-3)
    for state, (start, hold, _) in CASE.STATE_CURRENTS.items():
        assert result[f"ratio_{state}"] == pytest.approx(start / hold, rel=1e-6)
    assert result["ratio_min"] == pytest.approx(20.0)


def test_comparator_reports_a_stall(corner):
    result = figures(own.comparator(CASES / "comparator_stall"))
    assert result["busy_switches"] == 0 and result["cmp_switches"] == 0
    assert "vh_v" not in result and "vl_v" not in result


@pytest.mark.parametrize("low_state", ["first_fall", "second_fall"])
def test_ratio_min_takes_the_lowest_in_either_order(tmp_path, corner, low_state):
    folder = copy_case(tmp_path, "comparator")
    values = CASE.comparator_values()
    start, hold, other = CASE.STATE_CURRENTS[low_state]
    # halve the start current, to a ratio under 20
    if low_state == "first_fall":
        values["first_fall_ibusy"] = hold - start / 4
        expected = start / 4 / hold
    else:
        values["second_fall_icmp"] = hold - start / 200
        expected = start / 200 / hold
    (folder / "comparator.cfg").write_text(CASE.values_text(values))
    result = figures(own.comparator(folder))
    assert expected < 20
    assert result["ratio_min"] == pytest.approx(expected)


def test_switching_ratio_rejects_a_reversed_source():
    values = CASE.comparator_values()
    values["first_rise_isup"] = -values["first_rise_isup"]
    with pytest.raises(MeasureError, match="must both be positive"):
        own.switching_ratio("first_rise", values)


def test_comparator_fails_on_a_missing_current(tmp_path, corner):
    folder = copy_case(tmp_path, "comparator")
    lines = (folder / "comparator.cfg").read_text().splitlines()
    (folder / "comparator.cfg").write_text("\n".join(line for line in lines
                                                     if not line.startswith("second_rise_icmp")) + "\n")
    with pytest.raises(MeasureError, match="missing second_rise_icmp"):
        own.comparator(folder)


def test_comparator_needs_a_whole_triangle(tmp_path, corner):
    folder = copy_case(tmp_path, "comparator")
    lines = (folder / "comparator.dat").read_text().splitlines(keepends=True)
    (folder / "comparator.dat").write_text("".join(lines[:len(lines) * 3 // 4]))
    with pytest.raises(MeasureError, match="not one whole triangle"):
        own.comparator(folder)


# trim

def test_trim_figures(corner):
    result = figures(own.trim(CASES / "trim"))
    for code, period in enumerate(CASE.TRIM_PERIODS):
        assert result[f"freq_code{code}_hz"] == pytest.approx(1.0 / period, rel=1e-6)
    steps = [100.0 * (later / earlier - 1.0) for earlier, later in zip(CASE.TRIM_PERIODS, CASE.TRIM_PERIODS[1:])]
    assert result["step_min_pct"] == pytest.approx(min(steps), rel=1e-5)
    assert result["step_max_pct"] == pytest.approx(max(steps), rel=1e-5)
    assert result["monotonic"] == 1 and result["runts"] == 0


def test_trim_flags_swapped_codes(tmp_path, corner):
    folder = copy_case(tmp_path, "trim")
    (folder / "trim_3.dat").rename(folder / "swap.dat")
    (folder / "trim_4.dat").rename(folder / "trim_3.dat")
    (folder / "swap.dat").rename(folder / "trim_4.dat")
    result = figures(own.trim(folder))
    assert result["monotonic"] == 0 and result["step_min_pct"] < 0


def test_trim_counts_a_runt(corner):
    assert figures(own.trim(CASES / "trim_runt"))["runts"] == 1


def test_trim_fails_on_an_unresolved_edge(tmp_path, corner):
    # every edge of code 2 taken in one step
    folder = copy_case(tmp_path, "trim")
    period = CASE.TRIM_PERIODS[2]
    points = [(0.0, 0.0)]
    for rise, width, level in CASE.ticks(0.05, 6, period):
        points += [(rise - CASE.EDGE / 2, 0.0), (rise + CASE.EDGE / 2, level),
                   (rise + width - CASE.EDGE / 2, level), (rise + width + CASE.EDGE / 2, 0.0)]
    record = CASE.sample({"v(tck)": points}, 0.05 + 6 * period, period / 20)
    (folder / "trim_2.dat").write_text(CASE.wrdata_text(record))
    with pytest.raises(MeasureError, match="not resolved"):
        own.trim(folder)


def test_trim_fails_on_a_missing_code(tmp_path, corner):
    folder = copy_case(tmp_path, "trim")
    (folder / "trim_7.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        own.trim(folder)


def test_trim_fails_on_a_short_record(tmp_path, corner):
    folder = copy_case(tmp_path, "trim")
    (folder / "trim_5.dat").write_text(CASE.free_record(CASE.TRIM_PERIODS[5], count=4))
    with pytest.raises(MeasureError, match="whole periods"):
        own.trim(folder)


# tolerance

def test_tolerance_figures(corner):
    result = figures(own.tolerance(CASES / "tolerance"))
    assert result["freq_code0_hz"] == pytest.approx(10.0, rel=1e-6)
    assert result["freq_code7_hz"] == pytest.approx(5.0, rel=1e-6)
    assert result["move_signed_pct"] == pytest.approx(0.6, rel=1e-4)
    assert result["move_pct"] == pytest.approx(0.6, rel=1e-4)


@pytest.mark.parametrize("first, second, expected", [(-0.8, 0.6, -0.8), (0.6, -0.8, -0.8),
                                                     (0.3, -0.1, 0.3), (-0.1, 0.3, 0.3)])
def test_largest_move_in_either_order(first, second, expected):
    frequencies = {0: {"base": 10.0, "gmin": 10.0 * (1 + first / 100), "abstol": 10.0, "chgtol": 10.0},
                   7: {"base": 5.0, "gmin": 5.0, "abstol": 5.0, "chgtol": 5.0 * (1 + second / 100)}}
    assert own.largest_move(frequencies) == pytest.approx(expected)


def test_tolerance_checks_the_base_against_the_configuration(tmp_path, corner):
    folder = copy_case(tmp_path, "tolerance")
    (folder / "run.sp").write_text("* run\n.option gmin=1e-15 abstol=1e-16 chgtol=1e-18\n")
    with pytest.raises(MeasureError, match="base gmin"):
        own.tolerance(folder)


def test_tolerance_checks_the_cut(tmp_path, corner):
    folder = copy_case(tmp_path, "tolerance")
    text = (folder / "tolerance.cfg").read_text().replace("cut_chgtol = 1e-19", "cut_chgtol = 1e-18")
    (folder / "tolerance.cfg").write_text(text)
    with pytest.raises(MeasureError, match="cut chgtol"):
        own.tolerance(folder)


def test_tolerance_needs_every_option_in_the_deck(tmp_path, corner):
    folder = copy_case(tmp_path, "tolerance")
    (folder / "run.sp").write_text("* run\n.option gmin=1e-16 chgtol=1e-18\n")
    with pytest.raises(MeasureError, match="no abstol"):
        own.tolerance(folder)


def test_tolerance_fails_on_a_missing_run(tmp_path, corner):
    folder = copy_case(tmp_path, "tolerance")
    (folder / "tolerance_7_chgtol.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        own.tolerance(folder)


# enable

def test_enable_passes_a_sound_timer(corner):
    result = figures(own.enable(CASES / "enable"))
    assert (result["points_tup"], result["points_ramp"], result["points_high"]) == (4, 2, 4)
    assert result["runts"] == 0 and result["unheld"] == 0 and result["misses"] == 0
    assert result["extra_ticks"] == 1
    # The worst restart is point 10's: en back inside the pulse, at 0.3042 s,
    # and the next tick at 0.4 s. A long low restarts after one ramp, 0.94 periods.
    assert result["restart_periods"] == pytest.approx(0.958, rel=1e-3)


def judge(name, number):
    phase, fall, rise = CASE.points()[number]
    wave = measure.read_wrdata(CASES / "enable_misses" / f"{name}.dat", own.ENABLE_VECTORS)
    return own.judge_point(wave, CASE.VDD, fall, rise, CASE.PERIOD, CASE.HIGH, CASE.VDD / 2)


def test_enable_catches_a_pulse_cut_short():
    landed, runts, extra, held, restart, misses = judge("cut", 6)
    assert landed == "high" and runts == 1
    assert misses == ["1 runts"]


def test_enable_catches_a_ramp_that_runs_on():
    landed, runts, extra, held, restart, misses = judge("unheld", 4)
    assert landed == "ramp" and held is False and extra > 1
    assert any("not held" in miss for miss in misses)


def test_enable_catches_no_restart():
    landed, runts, extra, held, restart, misses = judge("dead", 4)
    assert restart is None and misses == ["no full tck edge after en rose"]


def test_enable_counts_a_dead_point_as_a_miss(tmp_path, corner):
    folder = copy_case(tmp_path, "enable")
    shutil.copy(CASES / "enable_misses" / "dead.dat", folder / "enable_5.dat")
    result = figures(own.enable(folder))
    assert result["misses"] == 1
    # no restart: the rest of the record after en rose, well over 2 periods
    phase, fall, rise = CASE.points()[4]
    end = CASE.reference_cycle()["rising"] + 6 * CASE.PERIOD
    assert result["restart_periods"] == pytest.approx((end - rise) / CASE.PERIOD, rel=1e-3)
    assert result["restart_periods"] > 2


def test_phase_takes_tup_from_the_busy_level():
    # busy sags to 0.55 VDD only, as at ff, 1 ms before tck rises at 0.3 s
    vdd = CASE.VDD
    wave = {"time": np.array([0.0, 0.2, 0.298, 0.299, 0.2999, 0.3, 0.301, 0.4]),
            "v(tck)": np.array([0.0, 0.0, 0.0, 0.0, 0.0, vdd, vdd, vdd]),
            "v(xdut.busy)": np.array([vdd, vdd, vdd, 0.55 * vdd, 0.55 * vdd, 0.55 * vdd, vdd, vdd])}
    assert own.phase_at(wave, vdd, 0.2995, 0.5 * vdd) == "ramp"
    assert own.phase_at(wave, vdd, 0.2995, 0.775 * vdd) == "tup"
    assert own.phase_at(wave, vdd, 0.25, 0.775 * vdd) == "ramp"
    assert own.phase_at(wave, vdd, 0.35, 0.775 * vdd) == "high"


def test_enable_needs_every_phase_tested(tmp_path, corner):
    # points 5 and 6 land in tup instead of the ramp
    folder = copy_case(tmp_path, "enable")
    values = own.read_values(folder / "enable.cfg", [])
    for number in (5, 6):
        values[f"point{number}_fall"] = values["point1_fall"]
        values[f"point{number}_rise"] = values["point1_rise"]
        shutil.copy(folder / "enable_1.dat", folder / f"enable_{number}.dat")
    (folder / "enable.cfg").write_text(CASE.values_text(values))
    with pytest.raises(MeasureError, match="0 points landed in ramp"):
        own.enable(folder)


def test_enable_rejects_a_record_whose_en_does_not_follow(tmp_path, corner):
    folder = copy_case(tmp_path, "enable")
    shutil.copy(folder / "enable_5.dat", folder / "enable_7.dat")
    with pytest.raises(MeasureError, match="does not fall at"):
        own.enable(folder)


def test_enable_fails_on_a_missing_point(tmp_path, corner):
    folder = copy_case(tmp_path, "enable")
    (folder / "enable_10.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        own.enable(folder)


# command line

def test_main_prints_figures_only_when_all_are_known(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "trim"))
    assert own.main(["trim"]) == 0
    assert "monotonic = 1" in capsys.readouterr().out

    folder = copy_case(tmp_path, "trim")
    (folder / "trim_0.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert own.main(["trim"]) == 1
    assert capsys.readouterr().out == ""


def test_main_rejects_an_unknown_bench(capsys):
    assert own.main(["osc"]) == 2

# Energy post tests
import re

import pytest

import helpers
from helpers import ROOT

CASE = helpers.load_generator("energy")
LEAVES = {"isrc": "i(visrc)", "bank": "i(vbank)", "schmitt": "i(vschmitt)", "restorer": "i(vrestorer)",
          "hold": "i(vhold)", "reset": "i(vreset)"}


def run_post(folder, *arguments):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(CASE.VDD), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_TEMP": "27"}
    return helpers.run_post("fossa.energy", None, environment, *arguments)


def passes(folder, **case):
    CASE.write_case(folder, **case)
    code, figures = run_post(folder)
    assert code == 0, f"energy post failed on {case}"
    return figures


def fails(folder, **case):
    CASE.write_case(folder, **case)
    code, figures = run_post(folder)
    assert code != 0 and not figures, f"energy post passed on {case}"


# expected figures, worked out from the case's constants

def crossing(start, start_level, end, end_level, level):
    return start + (end - start) * (level - start_level) / (end_level - start_level)


def events(column, edge_filter):
    """Charge of column's events in the last period, rise of pulse 2 to rise of pulse 3."""
    total = 0.0
    for name, edge, start, _, charge in CASE.EVENTS:
        if name != column:
            continue
        pulse = 3 if edge == "rise" and start < 0 else 2
        if edge_filter(edge, start):
            total += charge * (1.0 + CASE.GROWTH * pulse)
    return total


def busy_at_rise(at_rise):
    """busy at the rise that ends the last period."""
    return at_rise * (1.0 + 3 * CASE.GROWTH)


def windows(back, at_rise):
    """Quiet window of the last period, for busy back at the rail at back."""
    rise, next_rise = CASE.RISES[2], CASE.RISES[3]
    leave = crossing(next_rise - CASE.LEAD, CASE.VDD, next_rise, busy_at_rise(at_rise), 0.9 * CASE.VDD)
    begin = max(rise + CASE.HIGH, back)
    margin = 0.25 * (leave - begin)
    return begin + margin, leave - margin


def default_return():
    # busy returns from the end of its bounce
    delay, level = CASE.BOUNCE[-1]
    rise = CASE.RISES[2]
    start = crossing(rise + delay, level, rise + CASE.BACK, CASE.VDD, 0.1 * CASE.VDD)
    back = crossing(rise + delay, level, rise + CASE.BACK, CASE.VDD, 0.9 * CASE.VDD)
    return start, back


def check_restorer(figures, back, at_rise=CASE.AT_RISE):
    rise, fall, next_rise = CASE.RISES[2], CASE.RISES[2] + CASE.HIGH, CASE.RISES[3]
    quiet_start, quiet_end = windows(back, at_rise)
    column = "i(vrestorer)"
    static = CASE.STATIC[column]

    # sort the events: before the rise, from the rise to the fall, after the fall
    trip = events(column, lambda edge, start: edge == "rise" and start < 0)
    high = events(column, lambda edge, start: (edge == "rise" and start > 0) or (edge == "fall" and start < 0))
    back_charge = events(column, lambda edge, start: edge == "fall" and start > 0)
    trip += static * (next_rise - quiet_end)
    high += static * (fall - rise)
    back_charge += static * (quiet_start - fall)
    assert figures["restorer_trip_pc"] == pytest.approx(1e12 * trip, rel=1e-5)
    assert figures["restorer_high_pc"] == pytest.approx(1e12 * high, rel=1e-5)
    assert figures["restorer_return_pc"] == pytest.approx(1e12 * back_charge, rel=1e-5)
    assert figures["restorer_active_pc"] == pytest.approx(1e12 * (trip + high + back_charge), rel=1e-5)

    # the windows and the quiet window add up to the whole cycle
    quiet = static * (quiet_end - quiet_start)
    assert figures["restorer_active_pc"] + 1e12 * quiet == pytest.approx(figures["restorer_pc"], rel=1e-5)


# known answer

def test_energy_known_answer(tmp_path):
    figures = passes(tmp_path)

    # whole, static and event charge of each leaf over the last period
    total = 0.0
    for name, column in LEAVES.items():
        static = CASE.STATIC[column] * CASE.PERIOD
        event = events(column, lambda edge, start: True)
        assert figures[f"{name}_pc"] == pytest.approx(1e12 * (static + event), rel=1e-5), name
        assert figures[f"{name}_static_pc"] == pytest.approx(1e12 * static, rel=1e-5), name
        assert figures[f"{name}_event_pc"] == pytest.approx(1e12 * event, rel=1e-5, abs=1e-9), name
        assert figures[f"{name}_pj"] == pytest.approx(1e12 * CASE.VDD * (static + event), rel=1e-5), name
        total += static + event
    assert figures["energy_pj"] == pytest.approx(1e12 * CASE.VDD * total, rel=1e-5)
    assert figures["period_ms"] == pytest.approx(1e3 * CASE.PERIOD, rel=1e-9)

    # the buffer and the pins stay out of the energy
    buffer = events("i(vbuf)", lambda edge, start: True)
    assert figures["buffer_pj"] == pytest.approx(1e12 * CASE.VDD * buffer, rel=1e-5)
    assert figures["pins_pj"] == pytest.approx(1e12 * CASE.VDD * CASE.STATIC["i(vpins)"] * CASE.PERIOD, rel=1e-5)

    # restorer windows
    start, back = default_return()
    check_restorer(figures, back)

    # busy and tck, the first pulse's slow edges left out
    assert figures["busy_return_us"] == pytest.approx(1e6 * (back - start), rel=1e-5)
    assert figures["busy_at_rise_pct"] == pytest.approx(100.0 * busy_at_rise(CASE.AT_RISE) / CASE.VDD, rel=1e-5)
    assert figures["rise_ns"] == pytest.approx(5.0, rel=1e-5)
    assert figures["fall_ns"] == pytest.approx(4.0, rel=1e-5)


@pytest.mark.parametrize("rise_times, fall_times", [((20e-9, 5e-9, 2e-9, 3e-9), (30e-9, 1e-9, 2e-9, 4e-9)),
                                                    ((20e-9, 3e-9, 2e-9, 5e-9), (30e-9, 4e-9, 2e-9, 1e-9))])
def test_energy_takes_the_slowest_settled_edges(tmp_path, rise_times, fall_times):
    figures = passes(tmp_path, rise_times=rise_times, fall_times=fall_times)
    assert figures["rise_ns"] == pytest.approx(5.0, rel=1e-5)
    assert figures["fall_ns"] == pytest.approx(4.0, rel=1e-5)


@pytest.mark.parametrize("dip", [None, (0.85 * CASE.VDD, 10e-6, 50e-6)])
def test_energy_times_a_shallow_busy_from_its_lowest_point(tmp_path, dip):
    # busy stays above 10 % and is back over 90 % before tck falls; with the
    # dip it falls under 90 % again as tck falls
    figures = passes(tmp_path, at_rise=0.6 * CASE.VDD, lowest=0.55 * CASE.VDD, bounce=(), back=0.4e-3, dip=dip)
    rise = CASE.RISES[2]
    low = rise + CASE.LOWEST_AT
    if dip is None:
        back = crossing(low, 0.55 * CASE.VDD, rise + 0.4e-3, CASE.VDD, 0.9 * CASE.VDD)
    else:
        fall = rise + CASE.HIGH
        back = crossing(fall + dip[1], dip[0], fall + dip[2], CASE.VDD, 0.9 * CASE.VDD)
    assert figures["busy_return_us"] == pytest.approx(1e6 * (back - low), rel=1e-5)
    assert figures["busy_at_rise_pct"] == pytest.approx(100.0 * busy_at_rise(0.6), rel=1e-5)
    check_restorer(figures, back, 0.6 * CASE.VDD)


# bad records

@pytest.mark.parametrize("case", [
    {"signs": {column: -1.0 for column in CASE.STATIC}},
    {"signs": {"i(vhold)": -1.0}},
    {"rise_times": (20e-9, 2e-9, -5e-9, 3e-9)},
    {"fall_times": (30e-9, 4e-9, 1e-9, -2e-9)},
    {"pulses": 3},
    {"emptied": 0.8e-3},
    {"cut": True},
    {"garble": True},
    {"rows": 400},
    {"config": False},
], ids=["reversed", "hold_reversed", "coarse_rise", "coarse_last_fall", "one_period", "ramp_held", "cut",
        "garbled", "truncated", "no_config"])
def test_energy_rejects_a_bad_record(tmp_path, case):
    fails(tmp_path, **case)


def test_energy_rejects_a_missing_record(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_energy_takes_no_argument(tmp_path):
    CASE.write_case(tmp_path)
    code, figures = run_post(tmp_path, "energy")
    assert code == 2 and not figures


# the deck writes what the post reads

def test_deck_saves_the_record_columns():
    from fossa import energy

    deck = (ROOT / "benches" / "energy.sp").read_text()
    written = re.search(r"^wrdata energy\.dat (.+)$", deck, re.MULTILINE).group(1).split()
    saved = [name for line in re.findall(r"^\s*save (.+)$", deck, re.MULTILINE) for name in line.split()]
    expected = [*energy.LEAVES.values(), *energy.OTHERS.values(), *energy.NODES]
    assert written == expected == saved
    for column in (*energy.LEAVES.values(), *energy.OTHERS.values()):
        source = column[2:-1]
        assert re.search(rf"^{source} {source} 0 pwl 0 0 1m {{vdd}}$", deck, re.MULTILINE), source

# Supply sag post tests
import pytest

import helpers
from helpers import ROOT

CASES = ROOT / "tests" / "cases" / "sag"
CASE = helpers.load_generator("sag")


def run_post(folder):
    return helpers.run_post("fossa.sag", "sag", {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(CASE.VDD), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_TEMP": "27"})


def passes(case):
    code, figures = run_post(CASES / case)
    assert code == 0, f"sag post failed on {case}"
    return figures


# generated cases

def test_cases_match_generator(tmp_path):
    helpers.check_generated(CASE, CASES, tmp_path)


# known answers

def test_known_answer():
    figures = passes("sag")

    # the early bump before the first sag is not counted
    assert figures["runts"] == 0
    assert figures["sags"] == 3
    assert figures["sag1_high_pct"] == pytest.approx(100 * CASE.LATE_TICK[1] / CASE.HIGH, rel=1e-5)
    assert figures["sag2_high_pct"] == pytest.approx(100 * CASE.SHORT_TICK[1] / CASE.HIGH, rel=1e-5)
    assert figures["sag3_high_pct"] == pytest.approx(100.0, rel=1e-5)


def test_counts_runts_after_the_sags():
    figures = passes("sag_runt")

    # a narrow full tick and a tick that stays under half of VDD
    assert figures["runts"] == 2
    assert figures["sag1_high_pct"] == pytest.approx(100 * 0.25e-3 / CASE.HIGH, rel=1e-5)
    assert figures["sag2_high_pct"] == pytest.approx(100 * CASE.SHORT_TICK[1] / CASE.HIGH, rel=1e-5)
    assert figures["sag3_high_pct"] == pytest.approx(0.0, abs=1e-9)


# bad records

@pytest.mark.parametrize("case", ["sag_cut", "sag_garbled", "sag_no_config", "sag_missing", "sag_shallow",
                                  "sag_coarse", "sag_bad_config", "sag_swapped", "sag_in_tick"])
def test_rejects_a_bad_record(case):
    code, figures = run_post(CASES / case)
    assert code != 0 and not figures, f"sag post passed on {case}"


def test_rejects_a_missing_record(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures

import os
import re

import pytest

from dahchord import lanemodel
from dahchord.benches import logic

CASES = os.path.join(os.path.dirname(__file__), "cases")


# WINDOW RULE

def table(*rows):
    """pass_table from strings of '1' and '0', latency 0, 1, ... in order, padded with '0' to 64."""
    return {latency: [c == "1" for c in row.ljust(64, "0")] for latency, row in enumerate(rows)}


def test_runs_known_answer():
    row = [c == "1" for c in "0111001".ljust(64, "0")]
    assert logic.runs(row) == [(1, 3), (6, 1)]
    assert logic.runs([True] * 64) == [(0, 64)]


def test_window_rule_takes_the_longest_interior_run_in_either_order():
    short, long = "0" * 5 + "1" * 6, "0" * 30 + "1" * 12
    assert logic.window_rule(table(short, long), 4) == [(35, 12, 1)]
    assert logic.window_rule(table(long, short), 4) == [(35, 12, 0)]


def test_window_rule_prefers_an_interior_run_to_a_wider_end_run():
    end, interior = "1" * 20, "0" * 30 + "1" * 8
    assert logic.window_rule(table(end, interior), 4) == [(33, 8, 1)]


def test_window_rule_end_run_only_above_the_minimum():
    end = "0" * 50 + "1" * 14                        # codes 50..63, touching the top end
    assert logic.window_rule(table(end), 12) == [(56, 14, 0)]
    assert logic.window_rule(table(end), 15) == []
    assert logic.window_rule(table("1" * 10, "0" * 54 + "1" * 10), 4) == [(4, 10, 0), (58, 10, 1)]


def test_window_rule_lists_near_ties_longest_first():
    first, second = "0" * 5 + "1" * 20, "0" * 33 + "1" * 21
    assert logic.window_rule(table(first, second), 4, tie_codes=2) == [(43, 21, 1), (14, 20, 0)]
    assert logic.window_rule(table(first, second), 4, tie_codes=0) == [(43, 21, 1)]


def test_end_run_centred_on_the_window_from_its_known_edge():
    # Codes 0..19 touching the bottom end: the window's upper edge is code 19.
    assert logic.run_centre(0, 20, 30) == 4
    # Codes 44..63 touching the top end: the window's lower edge is code 44.
    assert logic.run_centre(44, 20, 30) == 58
    # The same window centred from the other side moves the other way, by the same amount.
    assert logic.run_centre(0, 20, 30) - logic.run_centre(0, 20) == -(logic.run_centre(44, 20, 30)
                                                                      - logic.run_centre(44, 20))


def test_end_run_window_never_narrower_than_the_run():
    assert logic.run_centre(0, 31, 26) == logic.run_centre(0, 31) == 15
    assert logic.run_centre(33, 31, 26) == logic.run_centre(33, 31) == 48
    assert logic.run_centre(33, 31, 0) == 48
    assert logic.run_centre(0, 64, 40) == 31


def test_end_run_centre_clamped_to_the_run():
    assert logic.run_centre(0, 13, 60) == 0
    assert logic.run_centre(51, 13, 60) == 63


def test_window_rule_centres_end_runs_on_the_window_and_interior_runs_on_themselves():
    assert logic.window_rule(table("1" * 20), 12, window_width=30) == [(4, 20, 0)]
    assert logic.window_rule(table("1" * 20, "0" * 30 + "1" * 8), 4, window_width=30) == [(33, 8, 1)]


def test_case_groups_hold_every_case_once():
    grouped = [case for _, cases in logic.CASE_GROUPS for case in cases]
    defined = []
    for name in ("logic_cases.py", "encoder_cases.py"):
        with open(os.path.join(logic.LOGIC_TESTS, name)) as f:
            defined += re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", f.read())
    assert sorted(grouped) == sorted(defined)
    assert len(grouped) == len(set(grouped))


def test_window_rule_nothing_passes():
    assert logic.window_rule(table("0"), 1) == []


def test_true_centre_moves_with_the_arrival_phase():
    params = lanemodel.nominal_params("tt")
    step = lanemodel.CORNERS["tt"]["dl_step_s"]
    early = logic.true_centre(params, 0.0, tie_codes=0)[0]
    late = logic.true_centre(params, 10 * step, tie_codes=0)[0]
    assert early[2] == late[2]
    assert early[0] - late[0] == pytest.approx(10, abs=1)


def test_true_centre_closed_eye_has_none():
    assert logic.true_centre(lanemodel.scaled(lanemodel.nominal_params("tt"), 0.0), 0.0) == []


# WORDS IN ORDER

def test_matches_in_order():
    sent = list(range(100))
    assert logic.matches_in_order(sent, list(range(40, 72)), 32)
    assert not logic.matches_in_order(sent, list(range(40, 71)) + [99], 32)
    assert not logic.matches_in_order(sent, [41, 40] + list(range(42, 72)), 32)
    assert not logic.matches_in_order(sent, list(range(40, 50)), 32)


# PHASE FILES

def test_read_phases_model_case():
    release_ps, rows = logic.read_phases(os.path.join(CASES, "powerup_phases_model.csv"))
    assert release_ps == 0
    assert rows[0] == (0, 0, 0, 0, 0)
    assert all(b[0] >= a[0] for a, b in zip(rows, rows[1:]))


def test_read_phases_release_and_times(tmp_path):
    path = tmp_path / "phases.csv"
    path.write_text("# ck_div released at 25 ns\ntime_s,p0,p90,p180,p270\n0,0,0,0,0\n2.5125e-08,1,0,0,0\n")
    assert logic.read_phases(str(path)) == (25000, [(0, 0, 0, 0, 0), (25125, 1, 0, 0, 0)])


def test_powerup_model_is_clean_after_the_glitches():
    rows = logic.powerup_model_rows()
    rises = [t for (t, p0, *_), (_, before, *_) in zip(rows[1:], rows) if p0 and not before]
    clean = [t for t in rises if t >= 1600]
    assert all(t < 1600 for t in rises if t not in clean)
    assert [b - a for a, b in zip(clean, clean[1:])] == [500] * (len(clean) - 1)
    assert clean[0] == 1700


GOOD_HEAD = "# released at 1 ns\ntime_s,p0,p90,p180,p270\n"


@pytest.mark.parametrize("text", [
    "",
    "time_s,p0,p90,p180,p270\n0,0,0,0,0\n",
    "# released at 1 ns\ntime_s,p0,p90,p180\n0,0,0,0\n",
    GOOD_HEAD + "0,0,0,0\n",
    GOOD_HEAD + "0,0,0,2,0\n",
    GOOD_HEAD + "1e-9,0,0,0,0\n0,1,0,0,0\n",
    GOOD_HEAD + "x,0,0,0,0\n",
])
def test_read_phases_garbled_fails(tmp_path, text):
    path = tmp_path / "phases.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_phases(str(path))


def test_read_phases_missing_fails(tmp_path):
    with pytest.raises(OSError):
        logic.read_phases(str(tmp_path / "none.csv"))


# COCOTB RESULTS

def test_read_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    '<testcase name="c"><skipped/></testcase></testsuite></testsuites>')
    assert logic.read_results(str(path), ["a", "b", "c"]) == {"a": True, "b": False, "c": False}
    with pytest.raises(logic.BenchError):
        logic.read_results(str(path), ["a", "d"])
    with pytest.raises(logic.BenchError):
        logic.read_results(str(tmp_path / "none.xml"), ["a"])

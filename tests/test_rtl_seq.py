import functools
import os

import pytest

import icarus_bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "rtl", "seq.sv"), os.path.join(ROOT, "tests", "logic", "tb_seq_supply.sv")]
TIMEOUTS = [40, 61]
BIAS_WORDS = 16
SYNC_FLOPS = 2
BIAS, CAL, TRAIN, FAIL = 0, 2, 4, 7
NEVER = -1


@functools.lru_cache(maxsize=None)
def simulate(supply_timeout):
    log = icarus_bench.run_bench("tb_seq_supply", SOURCES,
                           [("SupplyTimeout", supply_timeout), ("BiasWords", BIAS_WORDS)])
    return icarus_bench.read_figures(log)


def case(figures, name):
    keys = ("fail_word", "release_word", "failed", "timeout", "fail_state", "state")
    return {key: figures[f"{name}_{key}"] for key in keys}


# The count reaches SupplyTimeout at that word and Fail is entered on the next, as in the other states.
def failed_in_bias(supply_timeout):
    return {"fail_word": supply_timeout + 1, "release_word": NEVER, "failed": 1, "timeout": 1,
            "fail_state": BIAS, "state": FAIL}


@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_supply_never_up_fails_in_bias(supply_timeout):
    assert case(simulate(supply_timeout), "never") == failed_in_bias(supply_timeout)


@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_supply_up_early_releases_the_divider(supply_timeout):
    assert case(simulate(supply_timeout), "early") == {
        "fail_word": NEVER, "release_word": 5 + SYNC_FLOPS + BIAS_WORDS, "failed": 0, "timeout": 0,
        "fail_state": BIAS, "state": CAL}


# The supply sampled at word SupplyTimeout - 2 is synchronised at SupplyTimeout - 1, the last word that
# leaves the count below the limit.
@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_supply_up_at_the_last_word_releases_the_divider(supply_timeout):
    assert case(simulate(supply_timeout), "in_time") == {
        "fail_word": NEVER, "release_word": supply_timeout - 2 + SYNC_FLOPS + BIAS_WORDS, "failed": 0,
        "timeout": 0, "fail_state": BIAS, "state": CAL}


@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_supply_one_word_late_fails_in_bias(supply_timeout):
    assert case(simulate(supply_timeout), "late") == failed_in_bias(supply_timeout)


@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_relock_from_fail_restarts_the_supply_count(supply_timeout):
    figures = simulate(supply_timeout)
    assert figures["relock_down_entry_state"] == BIAS
    assert case(figures, "relock_down") == failed_in_bias(supply_timeout)


# The flags of the earlier failure hold through a relock, and a relock goes on to Cal, since the
# driver calibration never ran.
@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_relock_with_the_supply_up_releases_the_divider(supply_timeout):
    figures = simulate(supply_timeout)
    assert figures["relock_up_entry_state"] == BIAS
    assert case(figures, "relock_up") == {
        "fail_word": NEVER, "release_word": BIAS_WORDS + 1, "failed": 1, "timeout": 1,
        "fail_state": BIAS, "state": CAL}


# Up for 10 words, too short for the bias wait, then down: the words with the supply up are not
# counted, and the words before and after add up to SupplyTimeout.
@pytest.mark.parametrize("supply_timeout", TIMEOUTS)
def test_supply_dropping_out_keeps_its_count(supply_timeout):
    up_words = BIAS_WORDS - 6
    assert case(simulate(supply_timeout), "dropout") == {
        **failed_in_bias(supply_timeout), "fail_word": supply_timeout + 1 + up_words}


def test_read_figures_garbled_or_truncated_fails():
    read_figures = icarus_bench.read_figures
    assert read_figures("never_fail_word = 41\ncases_done = 1\n") == {"never_fail_word": 41, "cases_done": 1}
    with pytest.raises(ValueError):
        read_figures("never_fail_word = 41\n")
    with pytest.raises(ValueError):
        read_figures("never_fail_word = x\ncases_done = 1\n")

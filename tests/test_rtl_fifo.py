import functools
import os

import pytest

import icarus_bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FIFO = os.path.join(ROOT, "rtl", "rx_fifo.sv")
BENCH = os.path.join(ROOT, "tests", "logic", "tb_rx_fifo.sv")
KINDS = ("lost_unflagged", "lost_flagged", "flagged_clean", "stalled")

# The FIFO before the read pointer started at the synchronised write pointer: one word later, and
# flagged at a level of 0 or 4 only.
LATE_START = (("rbin_q    <= wbin_sync;", "rbin_q    <= wbin_sync - 1'b1;"),
              ("if (level >= FlagLevel) error_o <= 1'b1;",
               "if (level == '0 || level > (AddrBits + 1)'(Depth - 1)) error_o <= 1'b1;"))


def read_figures(text):
    """icarus_bench.read_figures, and every case the testbench must print."""
    figures = icarus_bench.read_figures(text)
    missing = [f"{side}_{kind}" for side in ("early", "late") for kind in KINDS
               if f"{side}_{kind}" not in figures]
    if missing or "phases" not in figures:
        raise ValueError(f"the testbench printed no {missing or 'phases'}")
    return figures


def simulate(fifo_text, jump_ps=150.0):
    log = icarus_bench.run_bench("tb_rx_fifo", ["rx_fifo.sv", BENCH], [("JumpPs", jump_ps)],
                           texts={"rx_fifo.sv": fifo_text}, timeout_s=300)
    return read_figures(log)


def fifo_text():
    with open(FIFO) as f:
        return f.read()


@functools.lru_cache(maxsize=None)
def repaired(jump_ps=150.0):
    return simulate(fifo_text(), jump_ps)


def patched(text, replacements):
    for old, new in replacements:
        assert text.count(old) == 1, f"the patch no longer applies: {old!r}"
        text = text.replace(old, new)
    return text


# Start phases 1 to 1,999 ps, the write clock 150 ps early or late, then a 64-step sweep of 4.7 ps
# and 150 ps back: no word is lost, none is flagged, and the read side never stalls.
def test_no_word_lost_at_any_start_phase():
    figures = repaired()
    assert figures["phases"] == 1999
    assert {f"{side}_{kind}": figures[f"{side}_{kind}"] for side in ("early", "late") for kind in KINDS} \
        == {f"{side}_{kind}": 0 for side in ("early", "late") for kind in KINDS}


# The late start loses words at exactly the start phases under 150 ps, since its overwrite margin is
# the start phase itself, and flags none of them.
def test_late_start_loses_words_unflagged():
    figures = simulate(patched(fifo_text(), LATE_START))
    assert figures["early_lost_unflagged"] == 149
    assert figures["late_lost_unflagged"] == 0


# A jump of 2,150 ps: early, the back jump takes the write clock two word clocks early in all and
# every start loses words, flagged; late, the level wraps to -1 beyond 4,000 ps, which with the
# 300 ps sweep is the 450 start phases from 1,550 ps, flagged though no word is lost yet.
def test_jump_of_a_word_is_flagged():
    figures = repaired(2150.0)
    assert figures["early_lost_flagged"] == 1999 and figures["early_lost_unflagged"] == 0
    assert figures["late_flagged_clean"] == 450 and figures["late_lost_unflagged"] == 0


def test_read_figures_garbled_or_truncated_fails():
    good = "".join(f"{side}_{kind} = 0\n" for side in ("early", "late") for kind in KINDS)
    assert read_figures("phases = 3\n" + good + "cases_done = 1\n")["phases"] == 3
    with pytest.raises(ValueError):
        read_figures("phases = 3\n" + good)
    with pytest.raises(ValueError):
        read_figures("phases = 3\n" + good.replace("late_stalled = 0\n", "") + "cases_done = 1\n")
    with pytest.raises(ValueError):
        read_figures("phases = x\n" + good + "cases_done = 1\n")

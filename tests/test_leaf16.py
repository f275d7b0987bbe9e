import os
import re

import pytest

from dahchord.benches import leaf16
from dahchord.benches.ngspice import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXPECTED = ["tend", "ser8_slot_min_ps", "ser8_slot_max_ps", "ser8_order_ok", "ser8_edge_ps"]

KNOWN_LOG = """
Circuit: tx_ser8 at corner tt (leaf16 bench)
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
a1                  =  2.975430e-09 at=  2.975430e-09
Note: no compatibility mode selected!
tend = 1.17E-08
ser8_slot_min_ps = 62.2465
ser8_slot_max_ps = 62.6075
ser8_order_ok = 1
ser8_edge_ps = 7.675
"""


# FIGURE PARSER

def test_known_log_gives_every_figure():
    figures = leaf16.parse_figures(KNOWN_LOG, EXPECTED)
    assert figures == {"tend": 1.17e-8, "ser8_slot_min_ps": 62.2465, "ser8_slot_max_ps": 62.6075,
                       "ser8_order_ok": 1.0, "ser8_edge_ps": 7.675}


def test_measurement_lines_are_not_figures():
    assert "a1" not in leaf16.parse_figures(KNOWN_LOG, EXPECTED)


@pytest.mark.parametrize("value", ["62.2x", "", "nan", "inf", "$&smin"])
def test_garbled_figure_fails(value):
    log = KNOWN_LOG.replace("ser8_slot_min_ps = 62.2465", f"ser8_slot_min_ps = {value}")
    with pytest.raises(ValueError, match="ser8_slot_min_ps"):
        leaf16.parse_figures(log, EXPECTED)


def test_missing_figure_fails():
    log = KNOWN_LOG.replace("ser8_edge_ps = 7.675\n", "")
    with pytest.raises(ValueError, match="ser8_edge_ps"):
        leaf16.parse_figures(log, EXPECTED)


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        leaf16.parse_figures(KNOWN_LOG + "ser8_edge_ps = 9.1\n", EXPECTED)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        leaf16.parse_figures("", EXPECTED)


# DECK READING

def test_expected_figures_follow_the_echo_lines():
    lines = ['echo "tend = $&tstop"', 'echo "ser8_slot_min_ps = $&smin"', 'echo "ERROR: stopped early"',
             '* echo "ser8_x = $&x"']
    assert leaf16.expected_figures(lines) == ["tend", "ser8_slot_min_ps"]


def test_deck_without_figures_fails():
    with pytest.raises(SimulationError):
        leaf16.expected_figures(["tran 1p 1n", 'echo "done"'])


@pytest.mark.parametrize("text, value", [("15p", 15e-12), ("11.7n", 11.7e-9), ("2meg", 2e6), ("1m", 1e-3),
                                         ("1e-12", 1e-12), ("3", 3.0), ("10ps", 10e-12)])
def test_spice_number(text, value):
    assert leaf16.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_garbled_fails():
    with pytest.raises(ValueError):
        leaf16.spice_number("p15")


def test_stop_time_needs_exactly_one_transient():
    assert leaf16.stop_time(["tran 1p 11.7n"]) == pytest.approx(11.7e-9)
    assert leaf16.stop_time([".tran 1p 5n"]) == pytest.approx(5e-9)
    with pytest.raises(SimulationError):
        leaf16.stop_time(["op"])
    with pytest.raises(SimulationError):
        leaf16.stop_time(["tran 1p 5n", "tran 1p 6n"])


def test_deck_cells_adds_included_leaves_once():
    lines = [".include spice/tx_ser8.sp", ".include spice/tx_sst.sp", ".include spice/tx_sst.sp",
             ".include build/kitcells/bench.sp"]
    assert leaf16.deck_cells("tx_ser8", lines) == ["tx_ser8", "tx_sst"]


def test_deck_cells_of_a_group_bench_come_from_its_includes():
    lines = [".include spice/rx_mic16_ab.sp", ".include spice/pad.sp"]
    assert leaf16.deck_cells("rx_mic16", lines) == ["rx_mic16_ab", "pad"]
    with pytest.raises(SimulationError):
        leaf16.deck_cells("rx_mic16", [".include build/kitcells/bench.sp"])


def test_tx_ser8_bench_prints_its_budget_figures():
    with open(os.path.join(ROOT, "benches", "tx_ser8.sp")) as f:
        lines = f.read().splitlines()
    names = leaf16.expected_figures(lines)
    for name in ("ser8_slot_min_ps", "ser8_slot_max_ps", "ser8_order_ok", "ser8_edge_ps", "ser8_budget_pass"):
        assert name in names
    assert leaf16.stop_time(lines) == pytest.approx(11.7e-9)


# CORNER ENVIRONMENT AND EXIT CODE

def test_corner_environment_has_the_locked_corner(tmp_path, fake_pdk):
    env = leaf16.corner_environment(str(tmp_path), "ss", ["tx_ser8"])
    header = open(env["SIGNOFF_HEADER"]).read()
    assert "7nm_SS.pm" in header and ".param vdd=0.665" in header and ".temp 100" in header
    assert ".param rfac=1.15" in header and ".param cfac=1.1" in header
    assert open(env["SIGNOFF_NETLIST"]).read().strip().endswith("spice/tx_ser8.sp")


def test_main_fails_on_a_failed_run(monkeypatch, capsys):
    def broken(cell, corner, out):
        raise SimulationError("ngspice deck tx_ser8 stopped at 3e-09 s before 1.17e-08 s")
    monkeypatch.setattr(leaf16, "run", broken)
    assert leaf16.main(["tx_ser8", "--out", "unused"]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_main_fails_on_a_missing_deck(tmp_path):
    assert leaf16.main(["no_such_cell", "--out", str(tmp_path)]) == 1


def test_main_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(leaf16, "run", lambda cell, corner, out: {"ser8_edge_ps": 7.675})
    assert leaf16.main(["tx_ser8", "--out", "unused"]) == 0
    assert capsys.readouterr().out == "ser8_edge_ps = 7.675\n"


# TX_SER8 NETLIST

PHASES = [f"t{a}" for a in range(0, 360, 45)]


def ser8_devices():
    devices = {}
    with open(os.path.join(ROOT, "spice", "tx_ser8.sp")) as f:
        for raw in f:
            words = raw.split("$")[0].split()
            if words and words[0][0] == "N":
                devices[words[0]] = words
    return devices


def high_ps(phase):
    """The set of whole picoseconds (0..499) in which a 2 GHz phase is high."""
    start = int(phase[1:]) * 500 // 360
    return {(start + t) % 500 for t in range(250)}


def test_ports_end_with_vdd_vss():
    with open(os.path.join(ROOT, "spice", "tx_ser8.sp")) as f:
        first = f.readline().split()
    assert first[:2] == [".subckt", "tx_ser8"]
    assert first[2:] == [f"d{k}" for k in range(8)] + PHASES + ["q", "vdd", "vss"]


def test_branches_tile_the_cycle_in_order():
    devices = ser8_devices()
    data = ["f0", "f1", "f2", "f3", "g4", "g5", "g6", "g7"]
    for k in range(8):
        n_close, n_open, n_data = (devices[f"Nn_b{k}{s}"] for s in "cod")
        p_close, p_open, p_data = (devices[f"Np_b{k}{s}"] for s in "cod")
        assert n_close[1] == "qb" and p_close[1] == "qb"
        assert n_data[2] == data[k] and p_data[2] == data[k]
        n_on = high_ps(n_close[2]) & high_ps(n_open[2])
        p_on = set(range(500)) - high_ps(p_close[2]) - high_ps(p_open[2])
        start = (375 + 125 * k // 2) % 500
        want = {(start + t) % 500 for t in range(62)} | ({(start + 62) % 500} if k % 2 else set())
        assert n_on == p_on == want, f"branch {k}"


def test_every_phase_carries_equal_branch_gate():
    fins = {p: 0 for p in PHASES}
    for name, words in ser8_devices().items():
        if re.match(r"N[np]_b\d[co]$", name):
            fins[words[2]] += int(re.search(r"nfin=(\d+)", " ".join(words)).group(1))
    assert len(set(fins.values())) == 1 and fins["t0"] > 0


def test_mismatch_on_every_device_but_the_dummies():
    for name, words in ser8_devices().items():
        has = any(w.startswith("delvtrand=") for w in words)
        assert has != name.startswith(("Nn_dk", "Np_dk")), name


def test_every_internal_net_has_its_wire_load():
    nets, loads = set(), set()
    with open(os.path.join(ROOT, "spice", "tx_ser8.sp")) as f:
        for raw in f:
            words = raw.split("$")[0].split()
            if words and words[0][0] == "N":
                nets.update(words[1:5])
            elif words and words[0].startswith("Cw_"):
                assert words[2] == "vss" and words[3] == "{cwire*cfac}"
                loads.add(words[1])
    ports = set([f"d{k}" for k in range(8)] + PHASES + ["vdd", "vss"])
    assert nets - ports - loads == set()

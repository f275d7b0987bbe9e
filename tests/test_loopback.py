import os
import subprocess
import sys

import numpy as np
import pytest

from dahchord.benches import lane, loopback, rx
from dahchord.kitcells import joined_lines
from dahchord.benches.ngspice import SimulationError

ROOT = loopback.ROOT
REGS_TEXT = """control_reset = 00000204
lb_en_reset = 0
control_set = 00000205
lb_en_set = 1
control_clear = 00000204
lb_en_clear = 0
/work/main/benches/loopback_regs.sv:94: $finish called at 34001 (1ps)
"""


# REGISTER TEST

def test_regs_known_answer():
    regs = loopback.check_regs(loopback.parse_regs(REGS_TEXT))
    assert regs == {"control_reset": 0x204, "lb_en_reset": 0, "control_set": 0x205, "lb_en_set": 1,
                    "control_clear": 0x204, "lb_en_clear": 0}


@pytest.mark.parametrize("old, new", [
    ("lb_en_set = 1", "lb_en_set = x"),
    ("lb_en_clear = 0\n", ""),
    ("control_set = 00000205", "control_set = 0000205"),
    ("lb_en_reset = 0\n", "lb_en_reset = 0\nlb_en_reset = 0\n"),
])
def test_regs_garbled_fails(old, new):
    with pytest.raises(ValueError):
        loopback.parse_regs(REGS_TEXT.replace(old, new))


@pytest.mark.parametrize("changes", [
    {"lb_en_set": 0},                                   # bit set, switch left off
    {"lb_en_set": 0, "lb_en_clear": 1},                 # enable inverted
    {"lb_en_reset": 1},                                 # on out of reset
    {"control_set": 0x204},                             # the write did not take
])
def test_regs_enable_must_follow_bit0(changes):
    regs = dict(loopback.parse_regs(REGS_TEXT), **changes)
    with pytest.raises(ValueError):
        loopback.check_regs(regs)


# SWITCH SCAN

def scan_rows(reverse=False):
    v = np.round(np.arange(0.20, 0.5001, 0.01), 5)
    gn = 0.05 - 0.2 * (v - 0.35)                        # 0.08 S at 0.20 V, 0.02 S at 0.50 V
    gp = 0.025 + 0.1 * (v - 0.35)                       # 0.01 S at 0.20 V, 0.04 S at 0.50 V
    rows = np.column_stack([v, gn, gp])
    return rows[::-1] if reverse else rows


def scan_text(rows):
    return "\n".join(f"sw {v:.5f} {gn:.6g} {gp:.6g}" for v, gn, gp in rows) + "\n"


@pytest.mark.parametrize("reverse", [False, True])
def test_switch_known_answer_both_orders(reverse):
    rows = loopback.parse_switch(scan_text(scan_rows(reverse)), 31)
    fig = loopback.switch_figures(rows, 0.7)
    assert fig["ron_ohm"] == pytest.approx(1 / 0.075, rel=1e-4)
    assert fig["n_share"] == pytest.approx(2 / 3, rel=1e-4)
    # g = 0.075 - 0.1 (v - 0.35): least at 0.50 V, 0.06 S
    assert fig["ron_max_ohm"] == pytest.approx(1 / 0.06, rel=1e-4)


@pytest.mark.parametrize("worst", [0, -1])
def test_switch_worst_at_either_end(worst):
    rows = scan_rows()
    rows[:, 1], rows[:, 2] = 0.05, 0.025
    rows[worst, 1] = 0.005
    for order in (rows, rows[::-1].copy()):
        assert loopback.switch_figures(order, 0.7)["ron_max_ohm"] == pytest.approx(1 / 0.03)
        assert loopback.switch_figures(order, 0.7)["ron_ohm"] == pytest.approx(1 / 0.075)


@pytest.mark.parametrize("text, n", [
    ("sw 0.35 abc 0.02\n", 1),
    ("sw 0.35 0.05\n", 1),
    ("sw 0.35 0.05 -0.02\n", 1),
    (scan_text(scan_rows())[:-30], 31),
    ("", 31),
])
def test_switch_garbled_fails(text, n):
    with pytest.raises(ValueError):
        loopback.parse_switch(text, n)


# PIN WINDOWS

def pin_data():
    t = np.arange(0, 2e-9, 1e-12)
    data = {"time": t, "v(vtt)": np.full_like(t, 0.35)}
    ui = (t - loopback.T_START_S) / loopback.UI_S
    data["v(w0)"] = 0.35 + np.where(ui >= 0, 0.004, 0.0)
    # w1 is 30 mV low during UI 3 alone, with a spike early in UI 2 that the late read must miss
    data["v(w1)"] = 0.35 - np.where((ui >= 3) & (ui < 4), 0.03, 0.0) + np.where((ui >= 2) & (ui < 2.3), 0.5, 0.0)
    return data


@pytest.mark.parametrize("nodes", [["w0", "w1"], ["w1", "w0"]])
def test_pin_excursion_known_answer(nodes):
    data = pin_data()
    assert loopback.pin_excursion(data, 2, 6, nodes) == pytest.approx(0.03, rel=1e-6)
    assert loopback.pin_excursion(data, 4, 6, nodes) == pytest.approx(0.004, rel=1e-6)


def test_pin_excursion_outside_data_fails():
    with pytest.raises(ValueError):
        loopback.pin_excursion(pin_data(), 2, 40, ["w0"])
    with pytest.raises(ValueError):
        loopback.pin_excursion(pin_data(), 5, 5, ["w0"])


# BITS AND EYES

def synthetic_run(lag_ui=4.5, flip=None):
    """Sampler clocks, decisions and MIC outputs of an ideal receiver whose edge for UI u comes
    lag_ui after its launch; flip = (k, u) inverts one decision."""
    n_ui = loopback.n_sent()
    bits, _, _ = lane.tx_schedule(n_ui)
    ui_s = loopback.UI_S
    t = np.arange(0, loopback.T_START_S + (n_ui + 1) * ui_s, 1e-12)
    data = {"time": t}
    for k in range(5):
        u = np.floor((t - loopback.T_START_S) / ui_s - (lag_ui - 0.5)).astype(int)
        level = np.where((u >= 0) & (u < n_ui), 2.0 * bits[np.clip(u, 0, n_ui - 1), k] - 1.0, 0.0)
        data[f"v(o{k}p)"] = 0.5 + 0.1 * level
        data[f"v(o{k}n)"] = 0.5 - 0.1 * level
    for j, ph in enumerate(loopback.PHASES):
        first = loopback.T_START_S + (lag_ui + j) * ui_s
        phase = np.mod(t - first, 4 * ui_s)
        data[f"v({ph})"] = np.where((t >= first) & (phase < 2 * ui_s), 0.7, 0.0)
        for k in range(5):
            q = np.zeros_like(t)
            for m in range(n_ui // 4 + 1):
                u = 4 * m + j
                if u >= n_ui:
                    break
                bit = bits[u, k] ^ (1 if flip == (k, u) else 0)
                q[t >= first + m * 4 * ui_s + 20e-12] = 0.7 * bit
            data[f"v(q{k}_{j})"] = q
    return data, bits


def test_compare_known_answer():
    data, bits = synthetic_run()
    judged, eyes = loopback.compare(data, bits, 0.7)
    assert judged["errors"] == 0
    assert judged["bits"] == 5 * loopback.N_COMPARE_UI
    assert judged["lag_s"] == pytest.approx(4.5 * loopback.UI_S, abs=1e-12)
    for e in eyes:
        assert e["height_v"] == pytest.approx(0.4, abs=1e-3)
        assert e["width_ui"] > 0.95


def test_compare_counts_a_flipped_decision():
    first = loopback.N_OFF_UI + loopback.N_RUNIN_UI
    data, bits = synthetic_run(flip=(3, first + 5))
    judged, _ = loopback.compare(data, bits, 0.7)
    assert judged["errors"] == 1


def test_compare_without_clock_fails():
    data, bits = synthetic_run()
    for ph in loopback.PHASES:
        data[f"v({ph})"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError):
        loopback.compare(data, bits, 0.7)


# BENCH

def test_loopback_bench_at_tt_slow(tmp_path):
    """The bench on transistors at tt: every compared bit right, the enable from the register block."""
    run = subprocess.run([sys.executable, "-m", "dahchord.benches.loopback", "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, run.stderr
    figures = lane.parse_figures(run.stdout)
    assert figures["lb_en_set"] == 1 and figures["lb_en_clear"] == 0
    assert figures["lb_errors"] == 0
    assert figures["lb_bits"] == 5 * loopback.N_COMPARE_UI
    assert figures["eye_v_mv"] > 0 and figures["eye_h_ui"] > 0


# RECEIVE HIERARCHY

def instance_lines(path, cell):
    return [l for l in joined_lines(path) if l[:1] in "Xx" and l.split() and l.split()[-1] == cell]


def test_every_rx_front_instance_has_the_ports():
    header = next(l for l in joined_lines(os.path.join(ROOT, "spice/hier/rx_front.sp"))
                  if l.lower().startswith(".subckt rx_front"))
    n_ports = len(header.split()) - 2
    decks = ["benches/rx_rl.sp", "benches/rx_front.sp", "benches/loopback.sp", "spice/hier/lane.sp"]
    found = [l for d in decks for l in instance_lines(os.path.join(ROOT, d), "rx_front")]
    found += [l for l in rx.front_lines("kit.sp", clocked=False) if l.startswith("Xrf ")]
    assert len(found) == len(decks) + 1
    for line in found:
        assert len(line.split()) - 2 == n_ports, line


@pytest.mark.parametrize("body, ok", [
    ([".param tstart=250p tsample=150p"], True),
    ([".param tstart=0.25n tsample=150p"], True),
    ([".param tstart=300p tsample=150p"], False),
    (["* no start"], False),
    ([".param tstart=250p", ".param tstart=250p"], False),
])
def test_deck_start_matches_the_tx_sources(body, ok):
    if ok:
        loopback.check_start(body)
    else:
        with pytest.raises(SimulationError):
            loopback.check_start(body)


def test_committed_deck_starts_with_the_tx_sources():
    with open(os.path.join(ROOT, loopback.DECK)) as f:
        loopback.check_start(f.read().splitlines())

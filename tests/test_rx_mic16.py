import math
import os
import re

import numpy as np
import pytest
from scipy import optimize, signal

from dahchord.benches import leaf16
from dahchord.benches.ngspice import SimulationError, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "rx_mic16.sp")

# Ideal comparators with the leaves' ports and node names: one VCCS a input device, the degeneration
# and loads as in the leaves, a tail current source and a known gate capacitance on a. Each MIC gets
# its own gm, Rs, Cs and load, so a swapped figure shows.
IDEAL = {
    "ab": dict(gm=2e-3, rs=400.0, cs=80e-15, ru=2.5e3, rd=12.5e3, cin=10e-15),
    "avg": dict(gm=1.5e-3, rs=500.0, cs=60e-15, ru=3e3, rd=15e3, cin=6e-15),
    "mean": dict(gm=2.5e-3, rs=300.0, cs=90e-15, ru=2e3, rd=10e3, cin=4e-15),
}
TAIL_A = 100e-6
VDD = 0.7
CLOAD = 8 * 0.645e-15 + 8 * 0.3e-15
PIN_TAU = 25.0 * 200e-15
STEP_V = 0.1 * 2 / 3


def sides(cell):
    """The input devices of each ideal cell as (drain, gate, source, weight)."""
    return {"ab": [("on", "a", "s1", 1), ("op", "b", "s2", 1)],
            "avg": [("on", "a", "s1", 0.5), ("on", "b", "s1", 0.5), ("op", "c", "s2", 1)],
            "mean": [("on", g, "s1", 1 / 3) for g in "abc"] + [("op", g, "s2", 1 / 3) for g in "def"]}[cell]


def ideal_cell(cell, swap=False, dead=False):
    p = IDEAL[cell]
    ports = {"ab": "a b", "avg": "a b c", "mean": "a b c d e f"}[cell]
    lines = [f".subckt rx_mic16_{cell} {ports} vbn op on vdd vss"]
    for k, (drain, gate, source, weight) in enumerate(sides(cell)):
        if swap:
            drain = {"on": "op", "op": "on"}[drain]
        if dead:
            gate = "vbn"
        lines.append(f"G{k} {drain} {source} {gate} {source} {p['gm'] * weight:g}")
    lines += [f"Rsa s1 s {p['rs']:g}", f"Rsb s2 s {p['rs']:g}", f"Cs s1 s2 {p['cs']:g}",
              f"It s vss {TAIL_A:g}", f"Cin a vss {p['cin']:g}",
              f"Rua vdd on {p['ru']:g}", f"Rda on vss {p['rd']:g}",
              f"Rub vdd op {p['ru']:g}", f"Rdb op vss {p['rd']:g}", f".ends rx_mic16_{cell}"]
    return "\n".join(lines)


def ideal_deck(**faults):
    """The bench deck with ideal MICs and bias in place of the leaves' includes."""
    with open(DECK) as f:
        lines = f.read().splitlines()
    body = []
    for line in lines[1:]:
        m = re.match(r"^\.include\s+spice/(rx_mic16_\w+|rx_bias)\.sp", line)
        if not m:
            body.append(line)
        elif m.group(1) == "rx_bias":
            body += [".subckt rx_bias vbn vbp ibd vdd vss", "Rn vbn vss 1k", "Rp vbp vss 1k",
                     "Ri ibd vss 1k", ".ends rx_bias"]
        else:
            cell = m.group(1)[len("rx_mic16_"):]
            body.append(ideal_cell(cell, **faults.get(cell, {})))
    header = ["rx_mic16 with ideal comparators", f".param vdd={VDD} rfac=1 cfac=1 cwire=0.3f"]
    return "\n".join(header + body) + "\n", lines


def run_ideal(tmp_path, **faults):
    text, lines = ideal_deck(**faults)
    log = run_deck(str(tmp_path), "rx_mic16", text.replace("\n.include spice/", f"\n.include {ROOT}/spice/"),
                   tstop=leaf16.stop_time(lines))
    return leaf16.parse_figures(log, leaf16.expected_figures(lines))


def transfer(cell):
    """Differential output over differential pin input: (num, den) in s."""
    p = IDEAL[cell]
    rl = p["ru"] * p["rd"] / (p["ru"] + p["rd"])
    tau = 2 * p["rs"] * p["cs"]
    k = p["gm"] * rl / (1 + p["gm"] * p["rs"])
    num = np.polymul([k * tau, k], [1])
    den = np.polymul([tau / (1 + p["gm"] * p["rs"]), 1], [rl * CLOAD, 1])
    return num, den


def magnitude(cell, f):
    num, den = transfer(cell)
    s = 2j * math.pi * np.asarray(f)
    return np.abs(np.polyval(num, s) / np.polyval(den, s))


def expected(cell):
    p = IDEAL[cell]
    rl = p["ru"] * p["rd"] / (p["ru"] + p["rd"])
    h0 = magnitude(cell, 0.0)
    grid = np.logspace(8, 11, 20001)
    h = magnitude(cell, grid)
    peak = grid[np.argmax(h)]
    bw = optimize.brentq(lambda f: magnitude(cell, f) - h0 / math.sqrt(2), peak, 1e11)
    tau = 2 * p["rs"] * p["cs"]

    # STEP THROUGH THE PIN POLE
    t = np.arange(0, 500e-12, 0.05e-12)
    ramp = np.clip((t - 100e-12) / 15e-12, 0, 1) * 2 * STEP_V - STEP_V
    num, den = transfer(cell)
    _, y, _ = signal.lsim((num, np.polymul(den, [PIN_TAU, 1])), ramp + STEP_V, t)
    y = y - STEP_V * h0
    lo, hi = y[0], y[-1]
    t20 = t[np.argmax(y >= lo + 0.2 * (hi - lo))]
    t80 = t[np.argmax(y >= lo + 0.8 * (hi - lo))]
    return {"gain": h0, "bw_ghz": bw / 1e9, "peaking_db": 20 * math.log10(h.max() / h0),
            "zero_ghz": 1 / (2 * math.pi * tau) / 1e9,
            "pole2_ghz": (1 + p["gm"] * p["rs"]) / (2 * math.pi * tau) / 1e9,
            "gm_rs": 2 * p["gm"] * p["rs"], "cin_a_4g_ff": p["cin"] * 1e15,
            "ocm_mv": 1000 * (VDD * p["rd"] / (p["ru"] + p["rd"]) - rl * TAIL_A / 2),
            "edge_ps": (t80 - t20) * 1e12, "overshoot_pct": 100 * (y.max() - hi) / (hi - lo)}


@pytest.fixture(scope="module")
def ideal_figures(tmp_path_factory):
    return run_ideal(tmp_path_factory.mktemp("rx_mic16"))


# KNOWN ANSWERS

@pytest.mark.parametrize("cell", ["ab", "avg", "mean"])
@pytest.mark.parametrize("name,tol", [("gain", 0.002), ("bw_ghz", 0.01), ("zero_ghz", 0.01), ("pole2_ghz", 0.01),
                                      ("gm_rs", 0.002), ("cin_a_4g_ff", 0.002), ("ocm_mv", 0.001),
                                      ("edge_ps", 0.03)])
def test_figure_matches_the_ideal_comparator(ideal_figures, cell, name, tol):
    assert ideal_figures[f"{cell}_{name}"] == pytest.approx(expected(cell)[name], rel=tol)


@pytest.mark.parametrize("cell", ["ab", "avg", "mean"])
def test_overshoot_matches_the_ideal_comparator(ideal_figures, cell):
    assert ideal_figures[f"{cell}_overshoot_pct"] == pytest.approx(expected(cell)["overshoot_pct"], abs=0.3)


@pytest.mark.parametrize("cell", ["ab", "avg", "mean"])
def test_peaking_matches_the_ideal_comparator(ideal_figures, cell):
    assert ideal_figures[f"{cell}_peaking_db"] == pytest.approx(expected(cell)["peaking_db"], abs=0.05)


@pytest.mark.parametrize("cell", ["ab", "avg", "mean"])
def test_ideal_gain_holds_over_the_common_mode(ideal_figures, cell):
    for end in ("cmlo", "cmhi"):
        assert ideal_figures[f"{cell}_gain_{end}"] == pytest.approx(ideal_figures[f"{cell}_gain"], rel=1e-3)
        assert abs(ideal_figures[f"{cell}_ocm_shift_{end}_mv"]) < 0.1


def test_pin_capacitance_is_the_sum_of_the_three(ideal_figures):
    total = sum(IDEAL[c]["cin"] for c in IDEAL) * 1e15
    assert ideal_figures["cin_w0_4g_ff"] == pytest.approx(total, rel=0.002)


def test_ideal_comparators_meet_the_budget(ideal_figures):
    assert ideal_figures["mic16_budget_met"] == 1


# FAULTS

def test_swapped_outputs_give_negative_gain_and_fail_the_budget(tmp_path):
    figures = run_ideal(tmp_path, avg={"swap": True})
    assert figures["avg_gain"] == pytest.approx(-expected("avg")["gain"], rel=0.002)
    assert figures["ab_gain"] == pytest.approx(expected("ab")["gain"], rel=0.002)
    assert figures["mic16_budget_met"] == 0


def test_comparator_deaf_to_its_inputs_fails_the_run(tmp_path):
    with pytest.raises((SimulationError, ValueError), match="out of range for db|mean"):
        run_ideal(tmp_path, mean={"dead": True})

"""Known-answer tests of the lane bench's own measurements: clock edges, sampled bits, the common
latency and error count, the eye centre against the sampling edges, and the delay-code choice."""
import numpy as np
import pytest

from dahchord import codebook
from dahchord.benches import lane
from dahchord.benches.ngspice import SimulationError

UI = lane.UI_S
VDD = 0.7
DT = 1e-12


def synthetic_run(n_ui, lag, t_eye0, edge_offset, errors=(), amp=0.05, rise=30e-12):
    """A lane run on a 1 ps grid: sampler inputs carry sent UI u centred at t_eye0 + (u + 1/2) UI; the
    four phases rise edge_offset after the eye centres; sampling event i decides the UI that its edge
    falls in (and is flipped where (i, k) is in errors). lag only lengthens the run."""
    sent = codebook.subchannel_bits(n_ui)
    t_end = t_eye0 + (n_ui + 4) * UI
    t = np.arange(0, t_end, DT)
    data = {"time": t}
    # data eye: tanh edges at the UI boundaries t_eye0 + u UI
    for k in range(5):
        s = 2 * sent[:, k] - 1
        v = np.zeros_like(t)
        u_of_t = np.floor((t - t_eye0) / UI).astype(int)
        for u in range(n_ui):
            lo, hi = t_eye0 + u * UI, t_eye0 + (u + 1) * UI
            sel = (t >= lo) & (t < hi)
            prev = s[u - 1] if u > 0 else s[u]
            nxt = s[u + 1] if u + 1 < n_ui else s[u]
            x = t[sel]
            v[sel] = amp * (s[u] + (prev - s[u]) * 0.5 * (1 - np.tanh((x - lo) / (rise / 4)))
                            + (nxt - s[u]) * 0.5 * (1 + np.tanh((x - hi) / (rise / 4))))
        data[f"v(xl.o{k}p)"] = 0.45 + v / 2
        data[f"v(xl.o{k}n)"] = 0.45 - v / 2
    # phases: event i at the centre of the UI that is sampled, sampling event i <-> UI i - lag
    first = int(np.ceil((lane.T_RST_S + 2 * lane.T_QR_S - t_eye0) / UI)) + 1
    ev_t = []
    for j in range(4):
        ph = np.zeros_like(t)
        for m in range(first + j, n_ui - 1, 4):
            te = t_eye0 + (m + 0.5) * UI + edge_offset
            ph[(t >= te) & (t < te + 2 * UI)] = VDD
        data[f"v(xl.{lane.PHASES[j]})"] = ph
    events = sorted(t_eye0 + (m + 0.5) * UI + edge_offset for m in range(first, n_ui - 1))
    for k in range(5):
        for j in range(4):
            data[f"v(q{k}_{j})"] = np.zeros_like(t)
    for i, te in enumerate(events):
        j = (i) % 4
        u = i + first
        for k in range(5):
            val = sent[u, k] if 0 <= u < n_ui else 0
            if (i, k) in errors:
                val = 1 - val
            q = data[f"v(q{k}_{j})"]
            q[(t >= te + 60e-12) & (t < te + 4 * UI + 60e-12)] = val * VDD
    return data, sent, np.array(events)


def test_rising_edges_of_a_square_wave():
    n = np.arange(2000)
    t = n * 1e-12
    v = np.where((n % 500) < 250, VDD, 0.0)
    e = lane.rising_edges(t, v, VDD / 2, 0.1e-9)
    assert np.allclose(e, [500e-12, 1000e-12, 1500e-12], atol=1.5e-12)
    # a falling-edge detector (swapped edge) would give 250, 750, ... ps
    assert not np.any(np.abs(e - 750e-12) < 10e-12)


def test_compare_finds_the_planted_latency_and_errors():
    n = 175
    data, sent, ev = synthetic_run(n, lag=3, t_eye0=2.0e-9, edge_offset=0.0,
                                   errors={(140, 2), (141, 4)})
    edge_t, rx = lane.sampled_bits(data, VDD)
    cmp = lane.compare(sent, edge_t, rx)
    assert cmp["bits"] == 5 * lane.N_COMPARE_UI
    assert cmp["codewords"] == 32
    flipped_in_window = sum(1 for (i, k) in [(140, 2), (141, 4)] if i >= cmp["start"])
    assert cmp["errors"] == flipped_in_window >= 1


def test_compare_counts_every_bit_of_a_swapped_subchannel_pair():
    n = 175
    data, sent, ev = synthetic_run(n, lag=2, t_eye0=2.0e-9, edge_offset=0.0)
    for j in range(4):
        data[f"v(q2_{j})"], data[f"v(q3_{j})"] = data[f"v(q3_{j})"], data[f"v(q2_{j})"]
    edge_t, rx = lane.sampled_bits(data, VDD)
    cmp = lane.compare(sent, edge_t, rx)
    assert cmp["errors"] > 50


def test_sampled_bits_fails_without_clock():
    data, sent, ev = synthetic_run(40, lag=1, t_eye0=2.0e-9, edge_offset=0.0)
    for p in lane.PHASES:
        data[f"v(xl.{p})"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError):
        lane.sampled_bits(data, VDD)


@pytest.mark.parametrize("offset_ps", [-40.0, 25.0])
def test_centre_offset_measures_edge_to_eye_centre(offset_ps):
    n = 64
    data, sent, ev = synthetic_run(n, lag=2, t_eye0=2.0e-9, edge_offset=offset_ps * 1e-12)
    shift = lane.centre_offset(data, sent, VDD)
    # the edges sit offset after the centre: the centre lies -offset after the edges (mod a UI)
    want = (-offset_ps * 1e-12) % UI
    err = (shift - want + UI / 2) % UI - UI / 2
    assert abs(err) < 4e-12


def test_eyes_height_of_a_clean_signal():
    n = 175
    amp = 0.05
    data, sent, ev = synthetic_run(n, lag=2, t_eye0=2.0e-9, edge_offset=0.0, amp=amp)
    edge_t, rx = lane.sampled_bits(data, VDD)
    cmp = lane.compare(sent, edge_t, rx)
    eye_list, _ = lane.eyes(data, sent, cmp, edge_t)
    for e in eye_list:
        assert abs(e["height_v"] - 2 * amp) < 0.1 * amp   # 100 mV eye, not 50 mV or 200 mV
        assert 0.6 < e["width_ui"] <= 1.0


def test_choose_code_linear_line():
    delays = np.arange(64) * 3e-12 + 50e-12      # 3 ps a code, 189 ps range
    assert lane.choose_code(delays, 60e-12) == 20
    # 120 ps is reachable directly (code 40); 5 ps is code 2 near the end, or 130 ps = code 43
    assert lane.choose_code(delays, 120e-12) == 40
    assert lane.choose_code(delays, 5e-12) == 43


def test_choose_code_short_line_fails_for_unreachable_shift():
    delays = np.arange(64) * 0.5e-12              # 31.5 ps range only
    with pytest.raises(SimulationError):
        lane.choose_code(delays, 100e-12)


def test_code_bits_order_and_range():
    assert lane.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert lane.code_bits(32) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(64)


def test_centre_offset_with_a_short_run_uses_a_shorter_window():
    # a 22-UI run leaves fewer than 24 decoded events: the window shrinks instead of failing
    data, sent, ev = synthetic_run(22, lag=2, t_eye0=2.0e-9, edge_offset=-30e-12)
    shift = lane.centre_offset(data, sent, VDD)
    err = (shift - 30e-12 + UI / 2) % UI - UI / 2
    assert abs(err) < 4e-12


def test_rx_initial_conditions_hold_the_constant_supplies(monkeypatch, tmp_path):
    """Under uic a node without .ic starts at 0 V, supplies included: the RX and clock supplies and
    vtt must get their own .ic, at vdd, vdd and vdd/2 of the corner (not a factor of 2 off)."""
    log = "\n".join(["xl.vbnck = 2.4e-01", "xl.ibd = 2.4e-01", "v(xl.o0p) = 4.5e-01",
                     "xl.xck.ck = 3.3e-01", "xl.p0 = 0.0e+00", "n.xl.xck.nx#t = 1e-05",
                     "vddrx = 6.65e-01"])
    monkeypatch.setattr(lane, "run_deck", lambda *a, **k: log)
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.665"}
    lines = lane.rx_initial_conditions(env, str(tmp_path), 23)
    assert ".ic v(vddrx)=0.665" in lines and ".ic v(vddck)=0.665" in lines
    assert ".ic v(vtt)=0.3325" in lines and ".ic v(rst)=0.665" in lines
    assert ".ic v(xl.vbnck)=0.24" in lines and ".ic v(xl.o0p)=0.45" in lines
    assert not any("#" in l for l in lines)


def test_rx_initial_conditions_fail_without_the_bias_node(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "run_deck", lambda *a, **k: "xl.ibd = 2.4e-01\nxl.o0p = 0.45\n")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.7"}
    with pytest.raises(SimulationError):
        lane.rx_initial_conditions(env, str(tmp_path), 0)

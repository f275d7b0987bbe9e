import os
import re

import numpy as np
import pytest

from dahchord import codebook, lanemodel
from dahchord.benches import rx
from dahchord.benches.ngspice import SimulationError


# GAIN MATRIX

def test_gain_matrix_recovers_known_gains_from_coupled_steps():
    gains = np.array([[2.0, 0.0], [-2.0, 1.0], [0.0, -1.0]])       # pins x outputs
    d_pin = np.array([[4e-3, 0.1e-3, 0.0], [0.1e-3, 4e-3, 0.2e-3], [0.0, 0.1e-3, 3e-3]])
    d_out = d_pin @ gains
    assert rx.gain_matrix(d_out, d_pin) == pytest.approx(gains, abs=1e-9)


def test_gain_matrix_sign_follows_the_step():
    d_pin = np.eye(2) * 4e-3
    d_out = np.array([[-8e-3], [8e-3]])
    g = rx.gain_matrix(d_out, d_pin)
    assert g[0, 0] == pytest.approx(-2.0)
    assert g[1, 0] == pytest.approx(2.0)


def test_gain_matrix_rejects_dependent_or_missing_steps():
    with pytest.raises(ValueError):
        rx.gain_matrix(np.zeros((2, 1)), np.array([[1e-3, 1e-3], [1e-3, 1e-3]]))
    with pytest.raises(ValueError):
        rx.gain_matrix(np.zeros((2, 1)), np.eye(3))
    with pytest.raises(ValueError):
        rx.gain_matrix(np.array([[np.nan], [0.0]]), np.eye(2))


def test_comparator_gain_along_the_unit_pattern():
    gains = {"w0": 1.5, "w1": 1.1, "w2": -2.6}
    assert rx.comparator_gain(gains, rx.UNIT_PATTERNS[2]) == pytest.approx((1.5 + 1.1) / 3 + 2.6 * 2 / 3)
    ab = {"w0": 2.0, "w1": -2.0}
    assert rx.comparator_gain(ab, rx.UNIT_PATTERNS[0]) == pytest.approx(2.0)


def test_unit_patterns_give_one_volt_and_no_common_mode():
    for weights, pattern in zip(rx.COMPARATORS, rx.UNIT_PATTERNS):
        assert sum(weights.get(w, 0) * u for w, u in pattern.items()) == pytest.approx(1.0)
        assert sum(pattern.values()) == pytest.approx(0.0)


# POLE

def test_pole_of_a_one_pole_response():
    f = np.logspace(8, 11, 121)
    h = 2.0 / (1 + 1j * f / 12e9)
    assert rx.pole_frequency(f, h) == pytest.approx(12e9, rel=0.01)


def test_pole_tells_two_poles_apart_in_either_order():
    f = np.logspace(8, 11, 121)
    low = rx.pole_frequency(f, 1 / (1 + 1j * f / 6e9))
    high = rx.pole_frequency(f, 1 / (1 + 1j * f / 12e9))
    assert low == pytest.approx(6e9, rel=0.01)
    assert high == pytest.approx(2 * low, rel=0.02)


@pytest.mark.parametrize("delay_ps", [0.0, 6.0, 12.0])
def test_excess_delay_of_a_delayed_pole(delay_ps):
    f = np.logspace(8, 11, 121)
    h = 2.0 * np.exp(-2j * np.pi * f * delay_ps * 1e-12) / (1 + 1j * f / 12e9)
    assert rx.excess_delay(f, h, 12e9) == pytest.approx(delay_ps * 1e-12, abs=0.05e-12)


def test_excess_delay_ignores_the_gain_sign_and_tells_delays_apart():
    f = np.logspace(8, 11, 121)
    short = rx.excess_delay(f, -np.exp(-2j * np.pi * f * 5e-12) / (1 + 1j * f / 12e9), 12e9)
    long = rx.excess_delay(f, np.exp(-2j * np.pi * f * 10e-12) / (1 + 1j * f / 12e9), 12e9)
    assert short == pytest.approx(5e-12, abs=0.05e-12)
    assert long == pytest.approx(2 * short, rel=0.02)


def test_excess_delay_fails_on_a_garbled_response_or_band():
    f = np.logspace(8, 11, 121)
    h = 1 / (1 + 1j * f / 12e9)
    with pytest.raises(ValueError):
        rx.excess_delay(f, np.full_like(h, np.nan), 12e9)
    with pytest.raises(ValueError):
        rx.excess_delay(f[:10], h[:10], 12e9)
    with pytest.raises(ValueError):
        rx.excess_delay(f, h, 0.0)


def test_pole_fails_on_a_flat_or_garbled_response():
    f = np.logspace(8, 11, 121)
    with pytest.raises(ValueError):
        rx.pole_frequency(f, np.ones_like(f))
    with pytest.raises(ValueError):
        rx.pole_frequency(f, np.full_like(f, np.nan))
    with pytest.raises(ValueError):
        rx.pole_frequency(f[:2], np.ones(2))


# TOGGLE SEARCH

def search(offset_codes):
    """The deck's search run in Python on a sampler that decides 1 from code offset_codes up."""
    low = 0
    for bit in range(rx.TRIM_BITS - 1, -1, -1):
        trial = low + (1 << bit)
        low = rx.sar_update(low, bit, int(trial >= offset_codes))
    q_low, q_above = rx.search_decisions(low, int(0 >= offset_codes) if low == 0 else None)
    assert q_low == int(low >= offset_codes)
    if low < 127:
        assert q_above == int(low + 1 >= offset_codes)
    return rx.toggle_code(low, q_low, q_above)


@pytest.mark.parametrize("toggle", [1, 37, 64, 65, 100, 127])
def test_search_finds_the_lowest_code_that_decides_one(toggle):
    assert search(toggle) == toggle


def test_search_reports_saturation_at_both_ends():
    assert search(0) == 0
    assert search(128) == 128


def test_search_decisions_come_from_the_trials():
    assert rx.search_decisions(40) == (0, 1)
    assert rx.search_decisions(127) == (0, 0)
    assert rx.search_decisions(0, 1) == (1, 1)
    assert rx.search_decisions(0, 0) == (0, 1)


def test_search_decisions_need_code_zero_and_a_code_in_range():
    with pytest.raises(ValueError):
        rx.search_decisions(0)
    with pytest.raises(ValueError):
        rx.search_decisions(128)
    with pytest.raises(ValueError):
        rx.search_decisions(-1, 0)


def test_toggle_code_rejects_inconsistent_decisions():
    with pytest.raises(ValueError):
        rx.toggle_code(40, 1, 1)
    with pytest.raises(ValueError):
        rx.toggle_code(40, 0, 0)
    with pytest.raises(ValueError):
        rx.toggle_code(127, 1, 1)


# TRIM STEP AND OFFSETS

def test_trim_step_sign_and_size():
    # toggle input falls 2 mV a code: a higher code acts as a positive input
    assert rx.trim_step(32, 64e-3, 96, -64e-3) == pytest.approx(2e-3)
    assert rx.trim_step(96, -64e-3, 32, 64e-3) == pytest.approx(2e-3)
    assert rx.trim_step(32, -64e-3, 96, 64e-3) == pytest.approx(-2e-3)
    with pytest.raises(ValueError):
        rx.trim_step(32, 0.0, 32, 0.0)


def test_offset_figures_known_set():
    offsets = np.array([20e-3, -20e-3, 20e-3, -20e-3])
    fig = rx.offset_figures(offsets, 100e-3, 2e-3)
    assert fig["sigma_v"] == pytest.approx(20e-3)
    assert fig["range_sigma"] == pytest.approx(5.0)
    assert fig["worst_sigma"] == pytest.approx(1.0)
    assert fig["residual_max_v"] == pytest.approx(2e-3)


def test_offset_figures_worst_in_either_order():
    a = rx.offset_figures([1e-3, 30e-3], 0.1, 2e-3)
    b = rx.offset_figures([30e-3, 1e-3], 0.1, 2e-3)
    assert a["worst_sigma"] == pytest.approx(b["worst_sigma"])
    assert a["worst_sigma"] > 1.3


def test_offset_figures_fail_on_missing_data():
    with pytest.raises(ValueError):
        rx.offset_figures([1e-3], 0.1, 2e-3)
    with pytest.raises(ValueError):
        rx.offset_figures([1e-3, np.nan], 0.1, 2e-3)


# STATES AND LOG FIGURES

def test_state_values_sample_each_state_end():
    n = 3
    t = np.linspace(0, (n + 1) * rx.T_STATE_S, 4001)
    col = np.floor(t / rx.T_STATE_S)                # state index as a staircase
    vals = rx.state_values(t, [col], n)
    assert vals[:, 0] == pytest.approx([1, 2, 3])


def test_state_values_fail_on_a_short_run():
    t = np.linspace(0, 2 * rx.T_STATE_S, 100)
    with pytest.raises(SimulationError):
        rx.state_values(t, [t], 3)


def test_read_figures_wants_every_name_and_a_number():
    log = "kin = 2.15\ncal_vtt = 3.5e-01\nbad = nan\n"
    assert rx.read_figures(log, ["kin", "cal_vtt"]) == {"kin": 2.15, "cal_vtt": 0.35}
    with pytest.raises(SimulationError):
        rx.read_figures(log, ["missing"])
    with pytest.raises(SimulationError):
        rx.read_figures(log, ["bad"])
    with pytest.raises(SimulationError):
        rx.read_figures("x = abc\n", ["x"])


def test_mic_source_states_cover_every_wire_both_signs():
    states = rx.mic_states()
    assert len(states) == len(rx.CM_STEPS_V) * len(rx.WIRES) * 2
    lines, t_stop = rx.mic_source_lines()
    assert t_stop == pytest.approx((len(states) + 1) * rx.T_STATE_S)
    assert sum(1 for l in lines if l.startswith("V")) == len(rx.WIRES)


# DECKS

@pytest.fixture
def rx_env(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".include {rx.ROOT}/spice/{c}.sp\n" for c in rx.RX_CELLS))
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_SEED": "1"}


def test_mismatch_lines_draw_the_lane_offsets(rx_env):
    from dahchord import mismatch
    lines = rx.mismatch_lines(rx_env, 1)
    sampler = [l for l in lines if l.startswith("alter @n.xs2_1.nip[delvtrand]=")]
    assert len(sampler) == 1
    assert float(sampler[0].split("=")[1]) == pytest.approx(mismatch.delvt(1, "xs2_1.nip"), rel=1e-5)
    mic = [l for l in lines if l.startswith("alter @n.xrf.xm2.nmc[delvtrand]=")]
    assert float(mic[0].split("=")[1]) == pytest.approx(mismatch.delvt(1, "xrf.xm2.nmc"), rel=1e-5)
    for name in ("nlnp", "nlpn", "ntp", "ntn"):
        assert any(l.startswith(f"alter @n.xs4_3.{name}[delvtrand]=") for l in lines)


def test_toggle_deck_places_the_lane_samplers_at_the_calibration_pattern(rx_env, tmp_path, monkeypatch):
    monkeypatch.setattr(rx.kitcells, "write_cells", lambda path, cells: None)
    deck, names, t_stop = rx.toggle_deck(rx_env, 1, str(tmp_path / "toggle"))
    text = "\n".join(deck)
    assert len(names) == 20
    assert "Xs4_3 o4p o4n p3 " in text
    sources = [l for l in deck if re.match(r"^V\d ", l)]
    assert len(sources) == 6 and all("vtt_reg dc {vdd/6}" in l for l in sources)
    assert text.count("reset") == rx.TRIM_BITS + 1      # the code-0 step runs only when a search ends there
    assert "if $at_zero = 1" in text
    assert t_stop > max(rx.read_times())


def test_calibration_deck_is_the_toggle_deck_up_to_its_operating_point(rx_env, tmp_path, monkeypatch):
    monkeypatch.setattr(rx.kitcells, "write_cells", lambda path, cells: None)
    full, _, _ = rx.toggle_deck(rx_env, 1, str(tmp_path / "toggle"))
    short, names, t_stop = rx.toggle_deck(rx_env, 1, str(tmp_path / "toggle"), op_only=True)
    assert t_stop is None and len(names) == 20
    assert short[-2:] == [".endc", ".end"] and full[:len(short) - 2] == short[:-2]
    assert "op" in short and not any(l.startswith("tran") for l in short)
    assert any(l.startswith('echo "cal_ocm_4') for l in short)


def test_corner_env_for_writes_the_chosen_corner(tmp_path, fake_pdk):
    env = rx.corner_env_for(tmp_path / "ss_0c", "ss", 0.665, 0, 1.15, 1.10, name="ss_0c")
    header = open(env["SIGNOFF_HEADER"]).read()
    assert ".temp 0\n" in header and ".param rfac=1.15\n" in header and ".param cfac=1.1\n" in header
    assert env["SIGNOFF_VDD"] == "0.665" and env["SIGNOFF_CORNER"] == "ss_0c"
    cells = open(env["SIGNOFF_NETLIST"]).read()
    assert all(f"spice/{c}.sp" in cells for c in rx.RX_CELLS)


def test_corner_env_for_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        rx.corner_env_for(tmp_path / "x", "ss", 0.665, 0, 1.15, 1.10)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError):
        rx.corner_env_for(tmp_path / "x", "ss", 0.665, 0, 1.15, 1.10)


def test_crossed_misses_flag_each_limit_both_ways():
    good = {"avg_class_0_gain_db": 3.8, "ab_ocm_dev_max_mv": 21.0, "trim_step_max_mv": 2.4,
            "trim_range_pos_mv": 104.0, "trim_range_neg_mv": 104.0, "rl_min_db": 15.3, "sequence_ok": 1.0}
    assert rx.crossed_misses({"ss_0c": good}) == []
    bad = dict(good, avg_class_0_gain_db=3.4, ab_ocm_dev_max_mv=30.7, trim_step_max_mv=2.6,
               trim_range_neg_mv=99.0, rl_min_db=13.9, sequence_ok=0.0)
    misses = rx.crossed_misses({"ff_100c": bad})
    assert len(misses) == 6
    assert all(m.startswith("ff_100c ") for m in misses)
    assert rx.crossed_misses({"x": {"trim_step_max_mv": float("nan")}}) == ["x trim_step_max_mv nan"]


# MIC COMPRESSION

def limiter_points(ys, p):
    x = np.linspace(-0.4, 0.4, 81)
    return x, lanemodel.soft_limit(x, ys, p)


def test_compression_fit_recovers_a_known_limiter():
    x, y = limiter_points(0.21, 2.8)
    c = rx.compression_fit(x, y)
    assert c["ys_v"] == pytest.approx(0.21, rel=1e-3)
    assert c["p"] == pytest.approx(2.8, rel=1e-3)
    assert c["rms_v"] < 1e-6


def test_compression_fit_tells_limits_a_factor_two_apart_in_either_order():
    low = rx.compression_fit(*limiter_points(0.12, 3.0))["ys_v"]
    high = rx.compression_fit(*limiter_points(0.24, 3.0))["ys_v"]
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_compression_fit_fails_on_garbled_or_linear_points():
    x, y = limiter_points(0.21, 2.8)
    with pytest.raises(ValueError):
        rx.compression_fit(x[:5], y[:5])
    with pytest.raises(ValueError):
        rx.compression_fit(x, np.where(x > 0.3, np.nan, y))
    with pytest.raises(ValueError):
        rx.compression_fit(x, y[:-1])
    with pytest.raises(ValueError):
        rx.compression_fit(x * 1e-3, x * 1e-3)


def test_linear_output_takes_the_gain_and_its_common_mode_factor():
    mic = {"gain": {"w0": 1.5, "w1": 1.5, "w2": -3.0}, "gain_cm": [1.6, 2.0, 1.8]}
    pins = np.array([[0.04, 0.04, -0.04, 0, 0, 0],          # no common mode in the gain-weighted mean
                     [0.15, 0.15, 0.0, 0, 0, 0]])           # 75 mV common mode: factor 1 - 0.75 * 0.1
    x = rx.linear_output(mic, pins)
    assert x[0] == pytest.approx(0.24)
    assert x[1] == pytest.approx(0.45 * (1 - 0.75 * 0.1))


def test_compression_points_remove_the_output_at_zero_input():
    mic = {"gain": {"w0": 2.0, "w1": -2.0}, "gain_cm": [2.0, 2.0, 2.0]}
    a = np.array([-1.0, 0.0, 1.0])
    pins = np.outer(a, [0.05, -0.05, 0, 0, 0, 0])
    outs = np.zeros((3, 5))
    outs[:, 1] = 0.007 + np.array([-0.15, 0.0, 0.19])
    x, y = rx.compression_points({"pin_v": pins, "out_v": outs, "amplitude": a}, 1, mic)
    assert x == pytest.approx([-0.2, 0.0, 0.2])
    assert y == pytest.approx([-0.15, 0.0, 0.19])
    with pytest.raises(ValueError):
        rx.compression_points({"pin_v": pins, "out_v": outs, "amplitude": a + 0.5}, 1, mic)


def test_mic_dc_deck_drives_each_codeword_from_its_own_sweep(rx_env, tmp_path, monkeypatch):
    monkeypatch.setattr(rx.kitcells, "write_cells", lambda path, cells: None)
    deck = rx.mic_dc_deck(rx_env, 1, str(tmp_path / "dc"))
    text = "\n".join(deck)
    words = codebook.codebook()
    for m in range(6):
        line = next(l for l in deck if l.startswith(f"B{m} s{m} vtt_reg v = "))
        weights = dict((int(n), float(c)) for c, n in re.findall(r"\(([-0-9.e]+)\)\*v\(a(\d+)\)", line))
        assert len(weights) == rx.N_DIRECTIONS
        assert weights[3] == pytest.approx(0.35 * words[3, m], rel=1e-5)
    assert not any(re.match(r"^V\d ", l) for l in deck)
    assert text.count("\ndc Va") == rx.N_DIRECTIONS
    assert "Xs4_3 o4p o4n p3 " in text and "Rck3 p3 0 1" in text
    # codewords 16..31 are the negatives of 0..15, so the swept pairs cover all 32
    assert np.allclose(words[31 - np.arange(16)], -words[:16])


def test_mic_dc_sweeps_fail_on_a_short_sweep(rx_env, monkeypatch):
    monkeypatch.setattr(rx.kitcells, "write_cells", lambda path, cells: None)

    def fake_run(run_dir, name, text, outputs=(), **kw):
        for i, out in enumerate(outputs):
            a = np.linspace(-rx.SWEEP_MAX, rx.SWEEP_MAX if i < 15 else 0.5, rx.sweep_points() - (i == 15) * 10)
            rows = np.column_stack([np.column_stack([a, a * 0.01]) for _ in range(11)])
            np.savetxt(os.path.join(run_dir, out), rows)
        return ""
    monkeypatch.setattr(rx, "run_deck", fake_run)
    with pytest.raises(SimulationError):
        rx.mic_dc_sweeps(rx_env, 1)


# SEED SWEEP

def fake_seed_runs(monkeypatch, codes_by_seed, step_v=2e-3, fail_seed=None):
    calls = []

    def toggle_codes(env, seed):
        if seed == fail_seed:
            raise SimulationError("ngspice deck toggle exited 1")
        cal = {"pin_cm_v": [0.048] * 6, "vtt_v": 0.35, "mic_out_cm_v": [0.40 + 0.01 * seed] * 5}
        return codes_by_seed[seed], cal

    def sampler_fit(env, vcm):
        calls.append(vcm)
        return step_v, 3e-12
    monkeypatch.setattr(rx, "env_named", lambda out, name, spec, seed=1: {"SIGNOFF_CORNER": name})
    monkeypatch.setattr(rx, "toggle_codes", toggle_codes)
    monkeypatch.setattr(rx, "sampler_fit", sampler_fit)
    return calls


def test_sweep_seeds_turns_toggle_codes_into_offsets_in_seed_order(monkeypatch):
    codes = {1: [74] * 20, 2: [54] * 20, 3: [64] * 19 + [0]}
    calls = fake_seed_runs(monkeypatch, codes)
    rows = rx.sweep_seeds("out", ["tt"], [3, 1, 2])
    assert [r["seed"] for r in rows[:3]] == [3, 1, 2]
    # a code 10 above mid means the sampler needed +20 mV of trim: its offset is -20 mV
    assert rows[1]["offset_mv"][0] == pytest.approx(-20.0)
    assert rows[2]["offset_mv"][0] == pytest.approx(+20.0)
    summary = rows[3]
    assert summary["summary"] and summary["saturated"] == 1
    assert summary["trim_step_mv"] == pytest.approx(2.0)
    assert summary["residual_max_v"] == pytest.approx(2e-3)
    assert summary["range_sigma"] == pytest.approx(128e-3 / summary["sigma_v"])
    assert calls == [pytest.approx(0.43)]


def test_sweep_seeds_fails_when_a_seed_run_fails(monkeypatch):
    fake_seed_runs(monkeypatch, {1: [64] * 20, 2: [64] * 20}, fail_seed=2)
    with pytest.raises(SimulationError):
        rx.sweep_seeds("out", ["tt"], [1, 2])


def test_seeds_sweep_defaults_to_every_locked_corner(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(rx, "sweep_seeds", lambda out, corners, seeds: seen.append(corners) or [])
    assert rx.main(["seeds", "--out", str(tmp_path)]) == 0
    assert seen == [["tt", "ss", "ff"]]
    assert set(rx.LOCKED) == {"tt", "ss", "ff"}
    assert rx.LOCKED["tt"] == ("tt", 0.7, 25, 1.0, 1.0)


# OPERATING-POINT NODESETS

OP_LOG = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
vdd = 6.650000000e-01
xdut.sig = 2.158598759e-01
w0 = -1.250000000e-03
vdd#branch = -3.100000000e-04
Total iterations = 14
"""


def test_read_nodes_keeps_node_voltages_only():
    nodes = rx.read_nodes(OP_LOG)
    assert nodes == {"vdd": "6.650000000e-01", "xdut.sig": "2.158598759e-01", "w0": "-1.250000000e-03"}
    assert float(nodes["w0"]) == pytest.approx(-1.25e-3)


def test_read_nodes_fails_on_an_empty_or_garbled_op():
    with pytest.raises(SimulationError):
        rx.read_nodes("Total iterations = 14\n")
    with pytest.raises(SimulationError):
        rx.read_nodes("vdd = 6.6.5e-01\n")
    with pytest.raises(SimulationError):
        rx.read_nodes("vdd = nan\n")


def test_circuit_only_drops_the_control_block_and_end():
    deck = ["title", "R1 a 0 1", ".control", "op", ".endc", "C1 a 0 1p", ".end"]
    assert rx.circuit_only(deck) == ["title", "R1 a 0 1", "C1 a 0 1p"]


def test_nodesets_go_before_the_control_block_or_the_end():
    sets = [".nodeset v(a)=0.1", "+ v(b)=0.2"]
    deck = ["title", ".subckt inv a b", ".ends", "R1 a 0 1", ".control", "op", ".endc", ".end"]
    assert rx.with_nodesets(deck, sets) == deck[:4] + sets + deck[4:]
    plain = ["title", ".subckt inv a b", ".ends", "R1 a 0 1", ".end"]
    assert rx.with_nodesets(plain, sets) == plain[:4] + sets + plain[4:]


def test_nodeset_lines_leave_out_nodes_under_ic(monkeypatch, tmp_path):
    seen = {}

    def run_deck(run_dir, name, text, **kw):
        seen["text"] = text
        return OP_LOG.replace("w0 =", "q0_0 =")
    monkeypatch.setattr(rx, "run_deck", run_deck)
    deck = ["title", "R1 a 0 1", ".ic v(q0_0)=0 v(qb0_0)=0.7", ".control", "tran 1p 1n", ".endc", ".end"]
    lines = rx.nodeset_lines(str(tmp_path), deck, ["alter @r1[resistance]=2"])
    assert lines == [".nodeset v(vdd)=6.650000000e-01", "+ v(xdut.sig)=2.158598759e-01"]
    assert "tran" not in seen["text"] and "alter @r1[resistance]=2\nop\nprint all" in seen["text"]


# SAMPLER DRIVE

def test_sampler_deck_drives_through_each_mic_and_clocks_as_ck_div_does(rx_env, tmp_path):
    texts = {part: "\n".join(rx.sampler_deck(rx_env, 0.47, str(tmp_path / part), part)) for part in rx.SA_PARTS}
    for part, text in texts.items():
        r = "3160" if part.endswith("_ab") else "4090"
        assert f"Rp sp inp {{{r}*rfac}}" in text and f"Rn sn inn {{{r}*rfac}}" in text
        for j in (1, 2, 3):
            assert re.search(rf"^Xs{j} inp inn clk{j} ", text, re.M)
        for name, out in (("0", "clk"), ("1", "clk1"), ("2", "clk2"), ("3", "clk3")):
            assert re.search(rf"^Nop{name} {out} m{name} vdd vdd pmos_slvt l=20n nfin=8$", text, re.M)
            assert re.search(rf"^Non{name} {out} m{name} 0 0 nmos_slvt l=20n nfin=8$", text, re.M)
            assert re.search(rf"^Xr{name} {out} vdd 0 ck_root$", text, re.M)
            assert f"Cr{name} {out} 0 {{3.49e-15*cfac}}" in text
            assert len(re.findall(rf"^Xld{name}_\d ldp ldn {out} ", text, re.M)) == 4
        assert "INVx2_ASAP7_75t_R" not in text
        assert 'echo "t_clock = $tcks"' in text
    assert "alterparam prev = 0" in texts["split_0_ab"] and "alterparam prev = 1" in texts["split_1_avg"]
    for part in ("split_0_ab", "split_1_ab", "split_0_avg", "split_1_avg"):
        assert "meas tran tnode when vdi=0 td=$tdv cross=1" in texts[part] and "ckon = 0" not in texts[part]
    assert "node_gain" in texts["toggle_32"] and "node_gain" not in texts["toggle_96"]
    assert "alterparam code = 96" in texts["toggle_96"] and "alterparam code = 32" not in texts["toggle_96"]
    with pytest.raises(ValueError):
        rx.sampler_deck(rx_env, 0.47, str(tmp_path / "x"), "split_2_ab")


SPLITS = {"ab": (44e-12, 48e-12), "avg": (45e-12, 51e-12)}      # t_node after either earlier decision


def _sampler_logs(changes=None):
    changes = changes or {}
    logs = {"toggle_32": {"node_gain": 0.86, "toggle_32": 0.070}, "toggle_96": {"toggle_96": -0.070}}
    for mic, nodes in SPLITS.items():
        for prev, node in enumerate(nodes):
            logs[f"split_{prev}_{mic}"] = {"t_split": node - 5e-12, "t_node": node, "t_clock": 45e-12}
    for part, figures in changes.items():
        logs[part].update(figures)
    return logs


def _run_from(logs, drop=()):
    def run_deck(run_dir, name, text, *a, **k):
        part = os.path.basename(run_dir).replace("rx_sa_fit_", "")
        return "".join(f"{key} = {value:.6e}\n" for key, value in logs[part].items() if key not in drop)
    return run_deck


def test_sampler_fit_takes_each_subchannel_from_its_own_mic(rx_env, monkeypatch):
    monkeypatch.setattr(rx, "run_deck", _run_from(_sampler_logs()))
    step, apertures = rx.sampler_fit(rx_env, 0.47)
    assert step == pytest.approx(0.86 * rx.trim_step(32, 0.070, 96, -0.070))
    ab, avg = 46e-12 - 45e-12, 48e-12 - 45e-12
    assert apertures == pytest.approx([ab, ab, avg, avg, ab])


def test_sampler_fit_takes_the_node_crossing_not_the_split(rx_env, monkeypatch):
    logs = _sampler_logs({"split_0_avg": {"t_split": 30e-12, "t_node": 45e-12},
                          "split_1_avg": {"t_split": 40e-12, "t_node": 55e-12}})
    monkeypatch.setattr(rx, "run_deck", _run_from(logs))
    _, apertures = rx.sampler_fit(rx_env, 0.47)
    assert apertures[2] == pytest.approx(50e-12 - 45e-12)


@pytest.mark.parametrize("drop", ["t_node", "t_split", "t_clock", "node_gain"])
def test_sampler_fit_fails_on_a_missing_figure(rx_env, monkeypatch, drop):
    monkeypatch.setattr(rx, "run_deck", _run_from(_sampler_logs(), drop=(drop,)))
    with pytest.raises(SimulationError):
        rx.sampler_fit(rx_env, 0.47)


def test_sampler_fit_fails_on_a_garbled_figure(rx_env, monkeypatch):
    logs = _sampler_logs()
    def run_deck(run_dir, name, text, *a, **k):
        return _run_from(logs)(run_dir, name, text).replace("t_node = ", "t_node = x")
    monkeypatch.setattr(rx, "run_deck", run_deck)
    with pytest.raises(SimulationError):
        rx.sampler_fit(rx_env, 0.47)


def test_sampler_runs_fail_when_the_search_starts_elsewhere(rx_env, monkeypatch):
    cal = {"pin_cm_v": [0.0] * 6, "vtt_v": 0.35, "mic_out_cm_v": [0.43] * 5}
    moved = dict(cal, mic_out_cm_v=[0.43, 0.43, 0.4301, 0.43, 0.43])
    seen = []
    monkeypatch.setattr(rx, "calibration_point", lambda env, seed: cal)
    monkeypatch.setattr(rx, "sampler_fit", lambda env, vcm: (seen.append(vcm), (2e-3, 5e-12))[1])
    monkeypatch.setattr(rx, "toggle_codes", lambda env, seed: ([64] * 20, cal))
    assert rx.sampler_runs(rx_env, 1) == ([64] * 20, cal, 2e-3, 5e-12)
    assert seen == [pytest.approx(0.43)]
    monkeypatch.setattr(rx, "toggle_codes", lambda env, seed: ([64] * 20, moved))
    with pytest.raises(SimulationError):
        rx.sampler_runs(rx_env, 1)


@pytest.mark.parametrize("changes", [{"split_1_ab": {"t_split": 109.95e-12, "t_node": 112e-12}},
                                     {"split_0_avg": {"t_split": 10.05e-12, "t_node": 14e-12}},
                                     {"toggle_32": {"node_gain": 0.2}},
                                     {"split_0_ab": {"t_node": 37e-12}},
                                     {"split_1_avg": {"t_node": 90e-12}}])
def test_sampler_fit_fails_on_a_pinned_search_a_lost_source_or_a_stray_crossing(rx_env, monkeypatch, changes):
    monkeypatch.setattr(rx, "run_deck", _run_from(_sampler_logs(changes)))
    with pytest.raises(SimulationError):
        rx.sampler_fit(rx_env, 0.47)


def test_fit_runs_give_the_model_the_mean_instant_and_the_lane_each_subchannel(rx_env, monkeypatch):
    apertures = [2.0e-12, 2.0e-12, 3.0e-12, 3.0e-12, 2.0e-12]
    monkeypatch.setattr(rx, "mic_fits", lambda env, seed: ["mic"] * 5)
    monkeypatch.setattr(rx, "sampler_runs", lambda env, seed: ([64] * 20, {"cal": 1}, 2e-3, apertures))
    runs = rx.fit_runs(rx_env, 1)
    assert runs["t_aperture_s"] == pytest.approx(2.4e-12)
    assert runs["t_aperture_sc_s"] == apertures

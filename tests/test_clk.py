"""Known-answer tests of the clock-path measurements: edges, phase spacings and offsets, duty, p0
delay, unwrapping over codes, settling, lock after reset and the digital phase trace."""
import numpy as np
import pytest

from dahchord.benches import clk
from dahchord.benches.ngspice import SimulationError

DT = 0.1e-12
VDD = 0.7


def square(t, period, t_rise, high_time):
    """0/VDD square wave with linear 10 ps edges, rising at t_rise + k * period."""
    phase = (t - t_rise) % period
    edge = 10e-12
    v = np.clip(phase / edge + 0.5, 0, 1)
    v = np.where(phase > high_time - edge / 2, np.clip((high_time + edge / 2 - phase) / edge, 0, 1), v)
    v = np.where(phase > period - edge / 2, np.clip((phase - period + edge / 2) / edge, 0, 1), v)
    return VDD * v


def four_phases(offsets=(0, 0, 0, 0), t0=100e-12, high=250e-12, t_stop=4e-9):
    t = np.arange(0, t_stop, DT)
    phases = [square(t, 500e-12, t0 + j * 125e-12 + offsets[j], high) for j in range(4)]
    vck = np.sin(2 * np.pi * 4e9 * (t - 60e-12))          # rising zero crossings at 60 ps + k * 250 ps
    return t, vck, phases


# EDGES

def test_crossings_of_a_known_ramp_both_ways():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, t / 1e-9, 1 - t / 1e-9) * 2        # up through 0.4 at 200 ps, down at 800 ps
    assert clk.crossings(t, v, 0.4)[0] == pytest.approx(200e-12, abs=1e-15)
    assert clk.crossings(t, v, 0.4, direction=-1)[0] == pytest.approx(800e-12, abs=1e-15)
    assert len(clk.crossings(t, v, 0.4, t_from=300e-12)) == 0


def test_crossings_refuse_garbled_waveforms():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        clk.crossings(t, np.r_[np.zeros(10), np.nan], 0.5)
    with pytest.raises(ValueError):
        clk.crossings(t, np.zeros(10), 0.5)


def test_circular_mean_across_the_wrap():
    m = clk.circular_mean([249e-12, 1e-12], 250e-12)
    assert min(m, 250e-12 - m) < 1e-15
    assert clk.circular_mean([10e-12, 20e-12], 250e-12) == pytest.approx(15e-12, abs=1e-15)


# PHASE FIGURES

def test_ideal_quadrature():
    t, vck, ph = four_phases()
    r = clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)
    assert r["spacing_s"] == pytest.approx([125e-12] * 4, abs=0.02e-12)
    assert r["err_max_s"] < 0.02e-12
    assert r["duty"] == pytest.approx(0.5, abs=1e-4)
    assert r["period_s"] == pytest.approx(500e-12, abs=0.01e-12)
    assert r["t_p0_s"] == pytest.approx(40e-12, abs=0.05e-12)   # p0 at 100 ps, clock crossing at 60 ps


def test_one_late_phase_gives_signed_offset_and_spacings():
    t, vck, ph = four_phases(offsets=(0, 2e-12, 0, 0))
    r = clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)
    assert r["phase_s"] == pytest.approx([0, 2e-12, 0, 0], abs=0.02e-12)
    assert r["spacing_s"] == pytest.approx([127e-12, 123e-12, 125e-12, 125e-12], abs=0.02e-12)
    assert r["err_max_s"] == pytest.approx(2e-12, abs=0.02e-12)


def test_early_phase_has_the_other_sign():
    t, vck, ph = four_phases(offsets=(0, -2e-12, 0, 0))
    r = clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)
    assert r["phase_s"][1] == pytest.approx(-2e-12, abs=0.02e-12)
    assert r["spacing_s"][0] == pytest.approx(123e-12, abs=0.02e-12)


@pytest.mark.parametrize("offsets", [(0, 2e-12, 0, -3e-12), (0, -3e-12, 0, 2e-12)])
def test_worst_error_is_the_larger_in_either_order(offsets):
    t, vck, ph = four_phases(offsets=offsets)
    r = clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)
    # one phase 2 ps late and one 3 ps early: spacings 127/123/122/128 ps or 122/128/127/123 ps
    assert r["err_max_s"] == pytest.approx(3e-12, abs=0.03e-12)


def test_duty_below_half():
    t, vck, ph = four_phases(high=235e-12)
    r = clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)
    assert r["duty"] == pytest.approx(0.47, abs=1e-4)


def test_free_running_divider_fails():
    t = np.arange(0, 4e-9, DT)
    ph = [square(t, 540e-12, 100e-12 + j * 135e-12, 270e-12) for j in range(4)]
    vck = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(ValueError):
        clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)


def test_missing_phase_fails():
    t, vck, ph = four_phases()
    ph[2] = np.zeros_like(t)
    with pytest.raises(ValueError):
        clk.phase_figures(t, vck, ph, VDD / 2, 1e-9)


def test_too_few_periods_fail():
    t, vck, ph = four_phases(t_stop=2.0e-9)
    with pytest.raises(ValueError):
        clk.phase_figures(t, vck, ph, VDD / 2, 1.2e-9)


# DELAY AGAINST CODE

def test_unwrap_delays_over_the_250_ps_wrap():
    assert clk.unwrap_delays([0, 16, 32], [240e-12, 5e-12, 20e-12]) == pytest.approx(
        [240e-12, 255e-12, 270e-12])


def test_unwrap_keeps_a_small_backward_step():
    assert clk.unwrap_delays([0, 1], [100e-12, 99e-12]) == pytest.approx([100e-12, 99e-12])


def test_fit_runs_interpolates_between_simulated_codes(monkeypatch):
    def fake(env, code, seed=1, t_from=3e-9):
        return {"t_p0_s": (40e-12 + 4e-12 * code) % 250e-12, "phase_s": [0, 1e-12, -1e-12, 0.5e-12],
                "duty": 0.48, "err_max_s": 1e-12, "spacing_s": [125e-12] * 4, "period_s": 500e-12}
    monkeypatch.setattr(clk, "clock_path_at", fake)
    r = clk.fit_runs({}, seed=1)
    assert len(r["t_p0_s"]) == 64
    assert r["t_p0_s"][0] == pytest.approx(40e-12)
    assert r["t_p0_s"][63] == pytest.approx(40e-12 + 4e-12 * 63)
    assert r["t_p0_s"][10] == pytest.approx(80e-12)
    assert r["phase_s"] == pytest.approx([0, 1e-12, -1e-12, 0.5e-12])
    assert r["duty"] == pytest.approx(0.48)


# POWER-UP

def test_settle_time_of_an_exponential():
    t = np.arange(0, 100e-9, 10e-12)
    v = 0.25 * (1 - np.exp(-t / 4e-9))
    assert clk.settle_time(t, v) == pytest.approx(4e-9 * np.log(100), rel=0.01)


def test_unsettled_waveform_fails():
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError):
        clk.settle_time(t, 0.25 * (1 - np.exp(-t / 4e-9)))


def test_cycles_to_lock_counts_the_bad_periods():
    t = np.arange(0, 10e-9, 0.5e-12)
    edges = [2.0e-9, 2.56e-9, 3.1e-9, 3.65e-9]
    edges += [edges[-1] + 500e-12 * k for k in range(1, 12)]
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + 200e-12)] = VDD
    assert clk.cycles_to_lock(t, v, VDD / 2, 1.9e-9, tol=1e-12) == 3


def test_cycles_to_lock_without_a_running_divider_fails():
    t = np.arange(0, 10e-9, 0.5e-12)
    v = square(t, 540e-12, 0, 270e-12)
    with pytest.raises(ValueError):
        clk.cycles_to_lock(t, v, VDD / 2, 1e-9)


def test_phase_trace_rows_and_csv(tmp_path):
    t, _, ph = four_phases(t_stop=1.2e-9)
    rows = clk.phase_events(t, ph, VDD / 2)
    assert rows[0][0] == 0.0
    assert rows[0][1] == (0, 0, 1, 1)          # p180 and p270 are high at t = 0, as a square of 500 ps
    assert all(b[0] >= a[0] for a, b in zip(rows, rows[1:]))      # p0 rises as p180 falls
    changes = [sum(x != y for x, y in zip(a[1], b[1])) for a, b in zip(rows, rows[1:])]
    assert set(changes) == {1}
    first_p0 = next(r for r in rows if r[1][0] == 1)
    assert first_p0[0] == pytest.approx(100e-12, abs=0.05e-12)
    path = tmp_path / "ph.csv"
    clk.write_phase_csv(str(path), rows, "made by a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# made by a test"
    assert lines[1] == "time_s,p0,p90,p180,p270"
    assert len(lines) == len(rows) + 2


def test_set_param_needs_exactly_one_line():
    lines = [".param code=32", "V1 a 0 1"]
    assert clk.set_param(lines, "code", 5)[0] == ".param code=5"
    with pytest.raises(SimulationError):
        clk.set_param(["V1 a 0 1"], "code", 5)


# DELAY LINE

def test_dnl_of_one_double_step():
    d = np.arange(64) * 4e-12
    d[32:] += 4e-12                      # one step of 2 LSB among 62 of 1: LSB = 256/63 ps
    lsb = 256e-12 / 63
    assert clk.delay_line_dnl(d) == pytest.approx(8e-12 / lsb - 1, rel=1e-9)


def test_dnl_of_a_backward_step_counts_as_large():
    d = np.arange(64) * 4e-12
    d[40] = d[39] - 1e-12
    assert clk.delay_line_dnl(d) > 1.2


def test_dnl_refuses_a_falling_line_and_nan():
    with pytest.raises(ValueError):
        clk.delay_line_dnl(np.arange(64)[::-1] * 1e-12)
    with pytest.raises(ValueError):
        clk.delay_line_dnl([0, np.nan, 2e-12])


def test_delay_line_misses_each_bar():
    good = {"dl_range_ps": 174.9, "dl_step_max_ps": 6.2, "dl_step_min_ps": 0.9}
    assert clk.delay_line_misses(good) == []
    assert clk.delay_line_misses({**good, "dl_range_ps": 120.0}) == ["dl_range_ps 120.00 < 125"]
    assert clk.delay_line_misses({**good, "dl_step_max_ps": 8.5}) == ["dl_step_max_ps 8.50 > 8"]
    assert clk.delay_line_misses({**good, "dl_step_min_ps": -0.1}) == ["dl_step_min_ps -0.10 < 0"]
    assert clk.delay_line_misses({"dl_range_ps": 130.0}) == ["dl_step_max_ps missing", "dl_step_min_ps missing"]


def test_delay_line_figures_name_the_largest_step():
    rise = np.arange(64) * 4e-12
    fall = np.arange(64) * 4e-12
    fall[4:] += 3e-12                    # the step from code 3 to 4 is 7 ps on the falling edge
    fall[63] -= 5e-12                    # and the falling range the shorter
    r = clk.delay_line_figures({"rise": rise, "fall": fall}, seed=2)
    assert r["seed"] == 2
    assert r["dl_step_max_ps"] == pytest.approx(7.0)
    assert (r["dl_step_max_code"], r["dl_step_max_edge"]) == (4, "fall")
    assert r["dl_range_ps"] == pytest.approx(250.0)
    assert r["dl_step_min_ps"] == pytest.approx(-1.0)


def cell_env(tmp_path):
    root = clk.ROOT
    cells = tmp_path / "cells.sp"
    cells.write_text("".join(f".include {root}/spice/{c}.sp\n" for c in clk.LEAF_CELLS))
    return {"SIGNOFF_NETLIST": str(cells)}


BIAS_MIRRORS = ["npa", "npb", "npr", "npn", "nnd", "npi", "nni", "nna", "nnb"]


def test_bias_draws_reach_the_delay_line_deck(tmp_path):
    lines = clk.delay_line_alter(cell_env(tmp_path), 3)
    for dev in BIAS_MIRRORS:
        hit = [l for l in lines if l.startswith(f"alter @n.xbias.{dev}[delvtrand]=")]
        assert len(hit) == 1, dev
        assert float(hit[0].split("=")[1]) == pytest.approx(clk.mismatch.delvt(3, f"xrf.xbias.{dev}"), rel=1e-5)
    assert any(l.startswith("alter @n.xdl.nhn1[delvtrand]=") for l in lines)
    assert any(l.startswith("alter @n.xdv.nc1a[delvtrand]=") for l in lines)
    assert clk.delay_line_alter(cell_env(tmp_path), None) == []


def test_bias_draws_reach_the_clock_path_deck(tmp_path):
    lines = clk.mismatch_lines(cell_env(tmp_path), 3)
    for dev in BIAS_MIRRORS:
        hit = [l for l in lines if l.startswith(f"alter @n.xbias.{dev}[delvtrand]=")]
        assert len(hit) == 1, dev
        assert float(hit[0].split("=")[1]) == pytest.approx(clk.mismatch.delvt(3, f"xrf.xbias.{dev}"), rel=1e-5)


def test_early_edges_move_both_clock_sources_and_nothing_else():
    body = ["Vs s 0 pulse(0 {vdd} 20p 25p 25p 100p 250p)", "Vsb sb 0 pulse({vdd} 0 20p 25p 25p 100p 250p)",
            "Vc0 c0 0 0"]
    assert clk.early_edges(body) == ["Vs s 0 pulse(0 {vdd} 0 25p 25p 100p 250p)",
                                     "Vsb sb 0 pulse({vdd} 0 0 25p 25p 100p 250p)", "Vc0 c0 0 0"]
    with pytest.raises(SimulationError):
        clk.early_edges(body[1:])


def test_sampling_drift_hot_minus_cold():
    cold = {"t_p0_s": 100e-12, "phase_s": [0.0, 1e-12, -2e-12, 0.5e-12]}
    hot = {"t_p0_s": 112e-12, "phase_s": [0.0, 4e-12, -1e-12, 0.5e-12]}
    d = clk.sampling_drift(cold, hot)
    assert d["p0_drift_s"] == pytest.approx(12e-12)
    assert d["phase_drift_max_s"] == pytest.approx(3e-12)
    back = clk.sampling_drift(hot, cold)
    assert back["p0_drift_s"] == pytest.approx(-12e-12)
    assert back["phase_drift_max_s"] == pytest.approx(3e-12)


# CODE JUMP

T_JUMP = 4.0e-9
LEAD = 180e-12                           # jump-run p0 behind the reference before the jump


def pulses(t, rises, high=250e-12):
    """0/VDD pulses with 10 ps linear edges rising at each time in rises, high for the given time or
    half the gap to the next rise, whichever is shorter."""
    edge = 10e-12
    gaps = np.r_[np.diff(rises), np.inf]
    v = np.zeros_like(t)
    for r, gap in zip(rises, gaps):
        h = min(high, gap / 2)
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - h) / edge + 0.5, 0, 1)
    return VDD * v


def jump_pair(shift, n=20, t_stop=10e-9):
    """Reference p0 rising at 100 ps + k * 500 ps; the jump run LEAD later, and shift later from the
    first edge that can fall after T_JUMP on, so shift 250 ps is one clock pulse lost and 500 ps one
    p0 pulse."""
    t = np.arange(0, t_stop, DT)
    ref = 100e-12 + 500e-12 * np.arange(n)
    k_jump = int(np.nonzero(ref + min(LEAD, shift) > T_JUMP)[0][0])
    run = np.r_[ref[:k_jump] + LEAD, ref[k_jump:] + shift]
    return t, pulses(t, run[run < t_stop - 300e-12]), pulses(t, ref)


def test_pulse_widths_of_a_known_train():
    t = np.arange(0, 2e-9, DT)
    w = clk.pulse_widths(t, pulses(t, [200e-12, 700e-12], high=150e-12), VDD / 2, 0, 1.2e-9)
    assert w == pytest.approx([150e-12, 350e-12, 150e-12], abs=0.05e-12)


def test_clean_jump_keeps_the_reference_phase():
    t, p0, ref = jump_pair(0.0)
    r = clk.jump_figures(t, p0, t, ref, VDD / 2, T_JUMP, T_JUMP)
    assert r["event"] == "none"
    assert r["lead_before_s"] == pytest.approx(LEAD, abs=0.05e-12)
    assert r["lead_after_s"] == pytest.approx(0, abs=0.05e-12)
    assert r["move_ui"] == pytest.approx(0, abs=1e-3)
    assert r["phase_move_ui"] == pytest.approx(0, abs=1e-3)
    assert r["edges_counted"] == r["edges_expected"] > 5
    assert r["period_min_s"] == pytest.approx(500e-12 - LEAD, abs=0.05e-12)
    assert r["period_max_s"] == pytest.approx(500e-12, abs=0.05e-12)
    assert r["pulse_min_s"] == pytest.approx((500e-12 - LEAD) / 2, abs=0.05e-12)


def test_lost_clock_pulse_moves_p0_two_ui_late():
    t, p0, ref = jump_pair(250e-12)
    r = clk.jump_figures(t, p0, t, ref, VDD / 2, T_JUMP, T_JUMP)
    assert r["event"] == "swallowed"
    assert r["move_ui"] == pytest.approx(2, abs=1e-3)
    assert r["phase_move_ui"] == pytest.approx(2, abs=1e-3)
    assert r["edges_counted"] == r["edges_expected"] - 1
    assert r["period_max_s"] == pytest.approx(750e-12 - LEAD, abs=0.05e-12)


def test_gained_clock_pulse_has_the_other_sign():
    t, p0, ref = jump_pair(-250e-12)
    r = clk.jump_figures(t, p0, t, ref, VDD / 2, T_JUMP, T_JUMP)
    assert r["event"] == "doubled"
    assert r["move_ui"] == pytest.approx(-2, abs=1e-3)
    assert r["edges_counted"] == r["edges_expected"]
    assert r["period_min_s"] == pytest.approx(250e-12 - LEAD, abs=0.05e-12)


def test_swallowed_p0_pulse_is_counted_though_the_phase_returns():
    t, p0, ref = jump_pair(500e-12)
    r = clk.jump_figures(t, p0, t, ref, VDD / 2, T_JUMP, T_JUMP)
    assert r["event"] == "swallowed"
    assert r["move_ui"] == pytest.approx(4, abs=1e-3)
    assert r["phase_move_ui"] == pytest.approx(0, abs=1e-3)
    assert r["edges_counted"] == r["edges_expected"] - 1
    assert r["period_max_s"] == pytest.approx(1000e-12 - LEAD, abs=0.05e-12)


def test_jump_figures_refuse_garbled_or_empty_p0():
    t, p0, ref = jump_pair(0.0)
    with pytest.raises(ValueError):
        clk.jump_figures(t, np.zeros_like(t), t, ref, VDD / 2, T_JUMP, T_JUMP)
    with pytest.raises(ValueError):
        clk.jump_figures(t, np.r_[p0[:-1], np.nan], t, ref, VDD / 2, T_JUMP, T_JUMP)
    with pytest.raises(ValueError):
        clk.jump_figures(t, p0, t, pulses(t, 100e-12 + 510e-12 * np.arange(19)), VDD / 2, T_JUMP, T_JUMP)
    t, p0, ref = jump_pair(125e-12)               # settles half a clock period off
    with pytest.raises(ValueError):
        clk.jump_figures(t, p0, t, ref, VDD / 2, T_JUMP, T_JUMP)
    with pytest.raises(ValueError):               # nothing left to compare after the settling time
        clk.jump_figures(t, p0, t, ref, VDD / 2, T_JUMP, T_JUMP + 4e-9)


def test_all_draws_reach_every_delay_line_and_bias_device(tmp_path):
    lines = clk.delay_line_alter(cell_env(tmp_path), 1, draws="all")
    for cell, inst in (("ck_dly", "xdl"), ("rx_bias", "xbias")):
        with open(f"{clk.ROOT}/spice/{cell}.sp") as f:
            drawn = [l.split()[0].lower() for l in f if l.startswith("N") and "delvtrand" in l]
        got = {l.split("[")[0].rsplit(".", 1)[1] for l in lines if l.startswith(f"alter @n.{inst}.")}
        assert got == set(drawn) and len(drawn) > 5, cell
    values = [float(l.split("=")[1]) for l in lines]
    assert len(set(values)) == len(values)               # each device its own draw


def test_mismatch_sweep_jobs_cover_the_corners_seeds_and_a1():
    jobs = clk.DL_MISMATCH_JOBS
    assert {(c, s) for c, s, d in jobs if d == "all"} == {(c, s) for c in ("ss_0c", "ss", "ff_100c")
                                                          for s in range(1, 6)}
    assert [j for j in jobs if j[2] != "all"] == [("ss_0c", 13, "bias")]
    assert all(c in clk.LOCKED or c in clk.CROSSED for c, _, _ in jobs)


def test_delay_line_runs_draw_each_job_its_own_way(monkeypatch):
    drawn, scanned = [], []

    def fake_alter(env, seed, draws="all"):
        drawn.append((env["name"], seed, draws))
        return [f"alter {env['name']} {seed} {draws}"]

    def fake_part(env, body, kit, codes, part, seed, alter, draws=None):
        scanned.append((env["name"], seed, draws, tuple(alter)))
        d = np.array([100e-12 + (4e-12 if env["name"] == "a" else 3e-12) * c for c in codes])
        return {"rise": d, "fall": d}
    monkeypatch.setattr(clk, "delay_line_alter", fake_alter)
    monkeypatch.setattr(clk, "delay_line_scan_part", fake_part)
    rows = clk.delay_line_runs([({"name": "a"}, 2, "all"), ({"name": "b"}, 13)], draws="bias")
    assert drawn == [("a", 2, "all"), ("b", 13, "bias")]
    assert {(n, s, d) for n, s, d, _ in scanned} == {("a", 2, "all"), ("b", 13, None)}
    assert all(a == (f"alter {n} {s} {'all' if n == 'a' else 'bias'}",) for n, s, d, a in scanned)
    assert rows[0]["dl_step_max_ps"] == pytest.approx(4.0) and rows[1]["dl_step_max_ps"] == pytest.approx(3.0)
    assert rows[0]["dl_range_ps"] == pytest.approx(252.0) and rows[1]["dl_dnl_max_lsb"] == pytest.approx(0.0)

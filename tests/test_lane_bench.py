import json
import os

import numpy as np
import pytest

from dahchord import codebook, measure
from dahchord.benches import lane
from dahchord.benches.ngspice import SimulationError

UI = lane.UI_S
VDD = 0.7
DT = 1e-12


def synthetic_run(n_ui, lag_s=0.6e-9, edge_offset=0.0, errors=(), amp=0.05, rise=30e-12, start=0,
                  eye_shift=(0.0,) * 5):
    """A lane run on a 1 ps grid for stream UIs start .. start + n_ui - 1. Sent UI u (local) has its
    eye centre at T_START_S + u UI + lag_s at the sampler inputs (plus eye_shift[k] for subchannel k),
    and the phase edge that decides it comes edge_offset after that centre. Sampling event i is
    flipped where (i, k) is in errors."""
    sent = codebook.subchannel_bits(start + n_ui)[start:]
    t_eye0 = lane.T_START_S + lag_s - UI / 2
    t = np.arange(0, t_eye0 + (n_ui + 4) * UI, DT)
    data = {"time": t}
    for k in range(5):
        s = 2 * sent[:, k] - 1
        v = np.zeros_like(t)
        for u in range(n_ui):
            lo, hi = t_eye0 + u * UI + eye_shift[k], t_eye0 + (u + 1) * UI + eye_shift[k]
            sel = (t >= lo) & (t < hi)
            prev = s[u - 1] if u > 0 else s[u]
            nxt = s[u + 1] if u + 1 < n_ui else s[u]
            x = t[sel]
            v[sel] = amp * (s[u] + (prev - s[u]) * 0.5 * (1 - np.tanh((x - lo) / (rise / 4)))
                            + (nxt - s[u]) * 0.5 * (1 + np.tanh((x - hi) / (rise / 4))))
        data[f"v(xl.o{k}p)"] = 0.45 + v / 2
        data[f"v(xl.o{k}n)"] = 0.45 - v / 2
    first = int(np.ceil((lane.T_SETTLED_S - t_eye0) / UI)) + 1
    for j in range(4):
        ph = np.zeros_like(t)
        for m in range(first + j, n_ui - 1, 4):
            te = t_eye0 + (m + 0.5) * UI + edge_offset
            ph[(t >= te) & (t < te + 2 * UI)] = VDD
        data[f"v(xl.{lane.PHASES[j]})"] = ph
    for k in range(5):
        for j in range(4):
            data[f"v(q{k}_{j})"] = np.zeros_like(t)
    for i, m in enumerate(range(first, n_ui - 1)):
        te = t_eye0 + (m + 0.5) * UI + edge_offset
        for k in range(5):
            val = sent[m, k]
            if (i, k) in errors:
                val = 1 - val
            q = data[f"v(q{k}_{(m - first) % 4})"]
            q[(t >= te + 60e-12) & (t < te + 4 * UI + 60e-12)] = val * VDD
    return data, sent, first


# EDGES AND BITS

def test_rising_edges_of_a_square_wave():
    n = np.arange(2000)
    t = n * 1e-12
    v = np.where((n % 500) < 250, VDD, 0.0)
    e = lane.rising_edges(t, v, VDD / 2, 0.1e-9)
    assert np.allclose(e, [500e-12, 1000e-12, 1500e-12], atol=1.5e-12)
    assert not np.any(np.abs(e - 750e-12) < 10e-12)


def test_sampled_bits_fails_without_clock():
    data, sent, _ = synthetic_run(40)
    for p in lane.PHASES:
        data[f"v(xl.{p})"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError):
        lane.sampled_bits(data, VDD)


def test_judge_window_finds_the_latency_and_the_planted_errors():
    data, sent, first_event = synthetic_run(80, errors={(30, 2), (31, 4), (2, 0)})
    edge_t, rx = lane.sampled_bits(data, VDD)
    judged = lane.judge_window(sent, edge_t, rx, 30, 40)
    assert judged["bits"] == 200
    assert judged["shift"] == first_event
    # events 30 and 31 decide UIs 30 + shift and 31 + shift, inside the window; event 2 is outside
    assert judged["errors"] == 2
    assert abs(judged["lag_s"] - 0.6e-9) < 2e-12


def test_judge_window_counts_every_bit_of_a_swapped_subchannel_pair():
    data, sent, _ = synthetic_run(80)
    for j in range(4):
        data[f"v(q2_{j})"], data[f"v(q3_{j})"] = data[f"v(q3_{j})"], data[f"v(q2_{j})"]
    edge_t, rx = lane.sampled_bits(data, VDD)
    assert lane.judge_window(sent, edge_t, rx, 30, 40)["errors"] > 30


def test_judge_window_fails_for_unsent_or_unsampled_uis():
    data, sent, _ = synthetic_run(60)
    edge_t, rx = lane.sampled_bits(data, VDD)
    with pytest.raises(SimulationError):
        lane.judge_window(sent, edge_t, rx, 40, 30)         # UIs past the sent stream
    with pytest.raises(SimulationError):
        lane.judge_window(sent, edge_t[:10], rx[:10], 30, 20)


# SEGMENTS

@pytest.mark.parametrize("n_segments", [1, 2, 3, 4])
def test_segment_plan_covers_the_window_once_with_its_run_in(n_segments):
    plan = lane.segment_plan(n_segments)
    covered = []
    for p in plan:
        assert p["start"] % 4 == 0
        assert p["first"] - p["start"] >= lane.N_RUNIN_UI
        assert p["start"] + p["n_sent"] >= p["first"] + p["n"] + lane.N_TAIL_UI
        assert p["n_sent"] % 4 == 0
        covered += list(range(p["first"], p["first"] + p["n"]))
    assert covered == list(range(lane.N_RUNIN_UI, lane.N_RUNIN_UI + lane.N_COMPARE_UI))


def test_segment_plan_rejects_no_segment():
    with pytest.raises(ValueError):
        lane.segment_plan(0)


def test_eye_union_takes_the_worst_of_each_phase_in_either_order():
    bits_a = np.array([1, 0, 1, 0])
    a = np.array([[0.05, -0.05, 0.04, -0.06],
                  [0.02, -0.01, 0.03, -0.02]])         # phase 0: 90 mV, phase 1: 30 mV
    bits_b = np.array([0, 1])
    b = np.array([[-0.03, 0.02],
                  [-0.04, 0.05]])                     # phase 0: 50 mV, phase 1: 90 mV
    for parts in ([(a, bits_a), (b, bits_b)], [(b, bits_b), (a, bits_a)]):
        e = lane.eye_union(parts)
        # phase 0: min one 0.02 (b) - max zero -0.03 (b) = 50 mV; phase 1: 0.02 - (-0.01) = 30 mV
        assert np.allclose(e["heights"], [0.05, 0.03])
        assert e["height_v"] == pytest.approx(0.05)
        assert e["best_phase_ui"] == 0.0
        assert e["width_ui"] == 1.0


def test_eye_union_of_a_closed_phase():
    a = np.array([[0.05, -0.05], [-0.01, 0.01]])
    e = lane.eye_union([(a, np.array([1, 0]))])
    assert e["heights"][1] == pytest.approx(-0.02)
    assert e["width_ui"] == 0.5


@pytest.mark.parametrize("parts", [
    [],
    [(np.zeros((4, 3)), np.array([1, 0]))],                                    # shapes differ
    [(np.full((2, 2), np.nan), np.array([1, 0]))],                            # garbled samples
    [(np.zeros((2, 2)), np.array([1, 2]))],                                   # not bits
    [(np.zeros((2, 2)), np.array([1, 1])), (np.zeros((2, 1)), np.array([1]))],  # no zero anywhere
    [(np.zeros((2, 2)), np.array([1, 0])), (np.zeros((3, 2)), np.array([1, 0]))],  # other grids
])
def test_eye_union_fails_on_missing_or_garbled_input(parts):
    with pytest.raises(ValueError):
        lane.eye_union(parts)


def split_results(data, sent, cuts):
    edge_t, rx = lane.sampled_bits(data, VDD)
    return [{"data": data, "sent": sent, "judged": lane.judge_window(sent, edge_t, rx, a, b - a)}
            for a, b in zip(cuts, cuts[1:])]


def test_joined_segments_give_the_eye_and_errors_of_the_whole_window():
    amp = 0.05
    data, sent, _ = synthetic_run(110, amp=amp, errors={(40, 1), (70, 3)})
    whole = lane.join_segments(split_results(data, sent, [30, 100]))
    parts = lane.join_segments(split_results(data, sent, [30, 52, 75, 100]))
    assert parts["errors"] == whole["errors"] == 2
    assert parts["bits"] == whole["bits"] == 350
    for k in range(5):
        assert parts["eyes"][k]["height_v"] == pytest.approx(whole["eyes"][k]["height_v"], abs=1e-6)
        assert parts["eyes"][k]["width_ui"] == whole["eyes"][k]["width_ui"]
        assert abs(parts["eyes"][k]["height_v"] - 2 * amp) < 0.1 * amp    # 100 mV, not 50 or 200
        assert 0.6 < parts["eyes"][k]["width_ui"] <= 1.0
    t0 = lane.T_START_S + 30 * UI + whole["lag_s"] - UI / 2
    direct = measure.eye_opening(data["time"], data["v(xl.o2p)"] - data["v(xl.o2n)"], t0, UI, sent[30:100, 2])
    assert whole["eyes"][2]["height_v"] == pytest.approx(direct["height_v"], abs=1e-6)


def test_joined_segment_eye_sees_a_bad_ui_in_any_segment():
    data, sent, _ = synthetic_run(110)
    good = lane.join_segments(split_results(data, sent, [30, 52, 75, 100]))
    t = data["time"]
    centre = lane.T_START_S + 80 * UI + good["lag_s"]
    sel = np.abs(t - centre) < UI / 2
    sign = 1 if sent[80, 0] else -1
    data["v(xl.o0p)"] = data["v(xl.o0p)"] - sign * 0.02 * sel
    data["v(xl.o0n)"] = data["v(xl.o0n)"] + sign * 0.02 * sel
    bad = lane.join_segments(split_results(data, sent, [30, 52, 75, 100]))
    assert bad["eyes"][0]["height_v"] == pytest.approx(good["eyes"][0]["height_v"] - 0.04, abs=2e-3)
    assert bad["eyes"][1]["height_v"] == pytest.approx(good["eyes"][1]["height_v"], abs=1e-6)


def test_segments_that_disagree_on_the_sampling_instant_fail():
    a = {"lag_s": 0.60e-9, "n": 40}
    b = {"lag_s": 0.60e-9 + UI, "n": 40}
    assert lane.common_lag([a, dict(a, lag_s=0.61e-9)]) == pytest.approx(0.605e-9)
    with pytest.raises(SimulationError):
        lane.common_lag([a, b])
    with pytest.raises(SimulationError):
        lane.common_lag([b, a])


def test_cpu_per_bit():
    assert lane.cpu_per_bit(1270.0, 635) == pytest.approx(2.0)
    for cpu, bits in ((100.0, 0), (float("nan"), 635), (-1.0, 635), (100.0, None)):
        with pytest.raises((ValueError, TypeError)):
            lane.cpu_per_bit(cpu, bits)


# SAMPLING OFFSETS

def shaped_run(n_ui, lag_s=0.6e-9, edge_offset=0.0, peak_ui=0.0, half_width_ui=0.425, amp=0.05,
               eye_shift=(0.0,) * 5, phase_skew=(0.0,) * 4, t_decide=None):
    """A lane run on a 1 ps grid whose eyes have a known centre. UI u of subchannel k is centred at
    T_START_S + u UI + lag_s + eye_shift[k]. A change of bit after a run crosses zero
    (0.5 - half_width_ui) UI before the boundary and one after a single bit as much after it, so every
    eye is open over exactly 2 half_width_ui about the centre, and each UI's level (0.6 to 1.0 amp)
    peaks peak_ui after it. Phase j's edges come
    edge_offset + phase_skew[j] after the centre. With t_decide, each sampler's latch nodes part at
    its edge plus 30 ps - 5 ps ln|v| (v in V at the edge plus t_decide), as a StrongARM's
    regeneration does."""
    sent = codebook.subchannel_bits(n_ui)
    t = np.arange(0, lane.T_START_S + lag_s + (n_ui + 4) * UI, DT)
    data = {"time": t}
    spread = 0.5 - half_width_ui
    for k in range(5):
        s = 2 * sent[:, k] - 1
        v = np.zeros_like(t)
        for u in range(n_ui):
            centre = lane.T_START_S + u * UI + lag_s + eye_shift[k]
            left, right = -0.5, 0.5
            if u > 0 and s[u - 1] != s[u]:
                left += spread if u > 1 and s[u - 2] != s[u - 1] else -spread
            if u + 1 < n_ui and s[u + 1] != s[u]:
                right += spread if u > 0 and s[u - 1] != s[u] else -spread
            x = (t - centre) / UI
            sel = (x >= left) & (x < right)
            x = x[sel]
            g = np.ones_like(x)
            if left != -0.5:
                g = np.where(x < peak_ui, (x - left) / (peak_ui - left), g)
            if right != 0.5:
                g = np.where(x > peak_ui, (right - x) / (right - peak_ui), g)
            v[sel] = amp * (0.6 + 0.1 * ((7 * u + k) % 5)) * s[u] * g
        data[f"v(xl.o{k}p)"] = 0.45 + v / 2
        data[f"v(xl.o{k}n)"] = 0.45 - v / 2
    first = int(np.ceil((lane.T_SETTLED_S - lane.T_START_S - lag_s) / UI)) + 2
    for j in range(4):
        data[f"v(xl.{lane.PHASES[j]})"] = np.zeros_like(t)
        for k in range(5):
            data[f"v(q{k}_{j})"] = np.zeros_like(t)
            data[f"v(xl.xs{k}_{j}.a)"] = np.full_like(t, VDD)
            data[f"v(xl.xs{k}_{j}.b)"] = np.full_like(t, VDD)
    for m in range(first, n_ui - 1):
        j = (m - first) % 4
        te = lane.T_START_S + m * UI + lag_s + edge_offset + phase_skew[j] + DT / 2     # between grid points
        data[f"v(xl.{lane.PHASES[j]})"][(t >= te) & (t < te + 2 * UI)] = VDD
        for k in range(5):
            q = data[f"v(q{k}_{j})"]
            q[(t >= te + 60e-12) & (t < te + 4 * UI + 60e-12)] = sent[m, k] * VDD
            if t_decide is not None:
                vk = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
                level = abs(measure.sample_at(t, vk, np.array([te + t_decide]))[0])
                d = 30e-12 - 5e-12 * np.log(max(level, 1e-4))
                b = data[f"v(xl.xs{k}_{j}.b)"]
                near = (t > te) & (t < te + 2 * UI)
                b[near] = VDD * (1 - np.clip(0.5 + (t[near] - te - d) / 2e-12, 0, 1))
    return data, sent, first


N_RUN = 160
N_TIMED = 128


def timed(data, sent, first, apertures_ps=(0.0,) * 5, n=N_TIMED):
    return lane.sampling_offsets(data, sent, VDD, first, n, [a * 1e-12 for a in apertures_ps])


@pytest.mark.parametrize("edge_offset_ps, aperture_ps", [(-10.0, 4.0), (20.0, 0.0), (-20.0, 0.0)])
def test_each_sampler_is_timed_from_its_edge_plus_aperture_to_its_eye_centre(edge_offset_ps, aperture_ps):
    data, sent, first = shaped_run(N_RUN, edge_offset=edge_offset_ps * 1e-12)
    got = timed(data, sent, first, (aperture_ps,) * 5)
    want = -(edge_offset_ps + aperture_ps)
    assert np.allclose(got["sampler"] * 1e12, want, atol=1.0)
    assert np.allclose(got["subchannel"] * 1e12, want, atol=1.0)
    assert got["mean"] * 1e12 == pytest.approx(want, abs=1.0)


def test_skewed_phases_are_timed_from_their_own_edges():
    """p0 and p180 6 ps late, p90 and p270 6 ps early: one common lag reads every sampler 0 ps off."""
    data, sent, first = shaped_run(N_RUN, phase_skew=(6e-12, -6e-12, 6e-12, -6e-12))
    got = timed(data, sent, first)
    assert np.ptp(got["phase_lag_s"]) * 1e12 == pytest.approx(12.0, abs=0.5)
    assert np.allclose(got["sampler"][:, [0, 2]] * 1e12, -6.0, atol=1.0)
    assert np.allclose(got["sampler"][:, [1, 3]] * 1e12, 6.0, atol=1.0)
    worst, _ = lane.worst_offset(got["sampler"])
    assert abs(worst) * 1e12 == pytest.approx(6.0, abs=1.0)


@pytest.mark.parametrize("peak_ui", [0.15, 0.20, -0.15, -0.20])
def test_an_asymmetric_eye_is_centred_on_its_open_run_not_its_peak(peak_ui):
    """An eye 0.85 UI wide centred on the instant whose height peaks 0.15 or 0.20 UI late or early."""
    data, sent, first = shaped_run(N_RUN, peak_ui=peak_ui)
    got = timed(data, sent, first)
    assert np.allclose(got["sampler"] * 1e12, 0.0, atol=1.0)
    assert np.allclose(got["subchannel"] * 1e12, 0.0, atol=1.0)


@pytest.mark.parametrize("shifts_ps", [(-12.0, 0.0, 4.0, 8.0, 10.0), (10.0, 8.0, 4.0, 0.0, -12.0)])
def test_the_worst_sampler_is_the_largest_offset_with_its_sign(shifts_ps):
    data, sent, first = shaped_run(N_RUN, eye_shift=[x * 1e-12 for x in shifts_ps])
    got = timed(data, sent, first)
    assert np.allclose(got["subchannel"] * 1e12, shifts_ps, atol=1.0)
    assert got["mean"] * 1e12 == pytest.approx(np.mean(shifts_ps), abs=1.0)
    worst, (k, _) = lane.worst_offset(got["sampler"])
    assert worst * 1e12 == pytest.approx(-12.0, abs=1.0)
    assert k == shifts_ps.index(-12.0)


@pytest.mark.parametrize("offsets, want", [([[-7.0, 3.0], [5.0, 6.9]], (-7.0, (0, 0))),
                                           ([[6.9, 5.0], [3.0, -7.0]], (-7.0, (1, 1))),
                                           ([[1.0, -2.0], [8.5, 0.0]], (8.5, (1, 0)))])
def test_worst_offset_in_either_order(offsets, want):
    assert lane.worst_offset(offsets) == want


def test_an_aperture_off_by_two_or_of_the_wrong_sign_moves_the_figure():
    data, sent, first = shaped_run(N_RUN, edge_offset=-5e-12)
    right = timed(data, sent, first, (5.0,) * 5)["sampler"] * 1e12
    double = timed(data, sent, first, (10.0,) * 5)["sampler"] * 1e12
    swapped = timed(data, sent, first, (-5.0,) * 5)["sampler"] * 1e12
    assert np.allclose(right, 0.0, atol=1.0)
    assert np.allclose(double, -5.0, atol=1.0)
    assert np.allclose(swapped, 10.0, atol=1.0)


def test_each_subchannel_takes_its_own_aperture():
    data, sent, first = shaped_run(N_RUN)
    got = timed(data, sent, first, (0.0, 0.0, 3.0, 3.0, 0.0))
    assert np.allclose(got["sampler"][[0, 1, 4]] * 1e12, 0.0, atol=1.0)
    assert np.allclose(got["sampler"][[2, 3]] * 1e12, -3.0, atol=1.0)


def test_an_open_run_that_reaches_the_frame_end_fails():
    data, sent, first = shaped_run(N_RUN, half_width_ui=0.499)
    with pytest.raises(SimulationError):
        timed(data, sent, first)
    data, sent, first = shaped_run(N_RUN, edge_offset=-40e-12)     # the first pass clips the run
    with pytest.raises(SimulationError):
        timed(data, sent, first)
    with pytest.raises(SimulationError):
        lane.run_about_centre(np.array([1.0] * 15 + [-1.0]))
    with pytest.raises(SimulationError):
        lane.run_about_centre(np.array([-1.0] + [1.0] * 15))
    with pytest.raises(SimulationError):
        lane.run_about_centre(np.array([1.0] * 7 + [-1.0] * 3 + [1.0] * 6))


@pytest.mark.parametrize("flags, middle", [([0, 1, 1, 1, 0, 0, 0, 0], 2.0), ([1, 1, 0, 0, 0, 0, 1, 1], 7.5),
                                           ([1, 0, 1, 1, 1, 0, 0, 0], 3.0), ([0, 0, 0, 1, 0, 1, 1, 0], 5.5)])
def test_the_first_pass_anchors_on_the_middle_of_the_longest_cyclic_open_run(flags, middle):
    assert lane.open_run_middle(np.array(flags) - 0.5) == middle


def test_an_eye_shut_or_open_everywhere_has_no_centre():
    with pytest.raises(SimulationError):
        lane.open_run_middle(-np.ones(8))
    with pytest.raises(SimulationError):
        lane.open_run_middle(np.ones(8))


def test_sampling_offsets_fail_on_missing_or_garbled_input():
    data, sent, first = shaped_run(N_RUN)
    with pytest.raises(SimulationError):
        timed(data, sent, first, n=N_RUN)                          # UIs never sent
    with pytest.raises(ValueError):
        lane.sampling_offsets(data, sent, VDD, first, N_TIMED, [0.0] * 4)
    with pytest.raises(ValueError):
        lane.sampling_offsets(data, sent, VDD, first, N_TIMED, [0.0] * 4 + [float("nan")])
    garbled = dict(data)
    garbled["v(xl.o3p)"] = np.where(data["time"] > 4e-9, np.nan, data["v(xl.o3p)"])
    with pytest.raises(SimulationError):
        timed(garbled, sent, first)
    missing = {key: value for key, value in data.items() if key != "v(xl.o2n)"}
    with pytest.raises(KeyError):
        timed(missing, sent, first)
    shut = dict(data)
    for k in range(5):
        shut[f"v(xl.o{k}p)"] = shut[f"v(xl.o{k}n)"] = np.full_like(data["time"], 0.45)
    with pytest.raises(SimulationError):
        timed(shut, sent, first)


def test_a_phase_that_decides_nothing_in_the_window_fails():
    data, sent, first = shaped_run(N_RUN)
    edge_t, phases, rx = lane.sampler_events(data, VDD)
    judged = lane.judge_window(sent, edge_t, rx, first, N_TIMED)
    with pytest.raises(SimulationError):
        lane.phase_lags(edge_t, np.where(phases == 3, 2, phases), judged)


@pytest.mark.parametrize("t_decide_ps", [3.0, 9.0, -4.0])
def test_the_decision_times_give_back_the_instant_they_were_made_at(t_decide_ps):
    data, sent, first = shaped_run(N_RUN, t_decide=t_decide_ps * 1e-12)
    instant, rms, n = lane.decision_instant(data, sent, VDD, first, N_TIMED)
    assert instant * 1e12 == pytest.approx(t_decide_ps, abs=1.0)
    assert n > 100 and rms < 1e-12


def test_the_decision_instant_fails_when_a_sampler_never_decides():
    data, sent, first = shaped_run(N_RUN, t_decide=3e-12)
    data["v(xl.xs2_1.b)"] = np.full_like(data["time"], VDD)
    with pytest.raises(SimulationError):
        lane.decision_instant(data, sent, VDD, first, N_TIMED)
    del data["v(xl.xs2_1.b)"]
    with pytest.raises(KeyError):
        lane.decision_instant(data, sent, VDD, first, N_TIMED)


# CODES

def test_code_bits_order_and_range():
    assert lane.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert lane.code_bits(32) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(64)


def test_code_ports_follow_the_lane_port_order():
    trims = [64] * 20
    trims[5] = 1                                      # sampler xs1_1
    codes = {"pu": 33, "pd": 2, "delay_code": 17, "trims": trims}
    ports = lane.code_ports(codes, "TX", "RX", "CK")
    assert len(ports) == 6 + 12 + 140
    assert ports[:6] == ["CK", "0", "0", "0", "CK", "0"]
    assert ports[6:12] == ["TX", "0", "0", "0", "0", "TX"]
    assert ports[12:18] == ["0", "TX", "0", "0", "0", "0"]
    assert ports[18:25] == ["0"] * 6 + ["RX"]
    assert ports[18 + 7 * 5:18 + 7 * 6] == ["RX"] + ["0"] * 6


@pytest.mark.parametrize("change", [{"pu": 64}, {"pd": -1}, {"delay_code": 1.5}, {"trims": [64] * 19},
                                    {"trims": [64] * 19 + [128]}, {"pu": None}])
def test_codes_out_of_range_fail(change):
    codes = {"pu": 32, "pd": 32, "delay_code": 10, "trims": [64] * 20}
    codes.update(change)
    with pytest.raises(ValueError):
        lane.check_codes(codes)


# INITIAL CONDITIONS

def fake_ops(front_log, sampler_log):
    def run(run_dir, name, deck, *a, **k):
        return front_log if name == "rx_op" else sampler_log
    return run


FRONT = "\n".join(["xl.vbnck = 2.4e-01", "xl.ibd = 2.4e-01", "v(xl.o0p) = 4.5e-01", "xl.xck.ck = 3.3e-01",
                   "xl.p0 = 0.0e+00", "n.xl.xck.nx#t = 1e-05", "vddrx = 6.65e-01"]
                  + [f"xl.o{k}{s} = 4.5e-01" for k in range(5) for s in "pn"]
                  + [f"xl.{p} = 0.0e+00" for p in lane.PHASES])
SAMPLERS = "\n".join(["xl.xs0_0.gp = 4.6e-01", "q0_0 = 3.4e-01", "xl.qb0_0 = 6.6e-01", "vin_o0p#branch = 1e-9"])


def test_rx_initial_conditions_hold_the_constant_supplies(monkeypatch, tmp_path):
    """Under uic a node without .ic starts at 0 V, supplies included: the RX and clock supplies and
    vtt must get their own .ic, at vdd, vdd and vdd/2 of the corner (not a factor of 2 off)."""
    monkeypatch.setattr(lane, "run_deck", fake_ops(FRONT, SAMPLERS))
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.665"}
    codes = {"pu": 32, "pd": 32, "delay_code": 23, "trims": [64] * 20}
    lines = lane.rx_initial_conditions(env, str(tmp_path), codes)
    assert ".ic v(vddrx)=0.665" in lines and ".ic v(vddck)=0.665" in lines
    assert ".ic v(vtt)=0.3325" in lines and ".ic v(rst)=0.665" in lines
    assert ".ic v(xl.vbnck)=0.24" in lines and ".ic v(xl.o0p)=0.45" in lines
    assert ".ic v(xl.xs0_0.gp)=0.46" in lines and ".ic v(q0_0)=0.34" in lines
    assert ".ic v(xl.qb0_0)=0.66" in lines
    assert not any("#" in l for l in lines)


def test_rx_initial_conditions_fail_without_the_bias_node(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "run_deck", fake_ops("xl.ibd = 2.4e-01\nxl.o0p = 0.45\n", SAMPLERS))
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.7"}
    with pytest.raises(SimulationError):
        lane.rx_initial_conditions(env, str(tmp_path), {"pu": 32, "pd": 32, "delay_code": 0, "trims": [64] * 20})


def test_samplers_without_an_operating_point_start_from_0_v(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(lane, "run_deck", fake_ops(FRONT, "q0_0 = 0.3\n"))
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.7"}
    lines = lane.rx_initial_conditions(env, str(tmp_path), {"pu": 32, "pd": 32, "delay_code": 0, "trims": [64] * 20})
    assert not any("xl.xs" in l or "q0_0" in l for l in lines)
    assert ".ic v(xl.vbnck)=0.24" in lines
    assert "samplers start from 0 V" in capsys.readouterr().err


def test_corner_integrations_start_ff_at_the_second_setting():
    assert lane.corner_integrations("tt") == lane.INTEGRATION
    assert lane.corner_integrations("ss") == lane.INTEGRATION
    assert lane.corner_integrations("ff") == lane.INTEGRATION[1:]
    assert lane.corner_integrations("ff")[0] == ("trap", 2e-12, 7)


def test_stop_point_reads_the_node_and_time(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Reference value :  1.0e-09\ndoAnalyses: TRAN:  Timestep too small; time = 1.0228e-09, "
                   "timestep = 5e-24: trouble with node \"vtt\"\n")
    assert lane.stop_point(str(log)) == "time 1.0228e-09 s, node vtt"
    log.write_text("Reference value :  1.0e-09\n")
    assert lane.stop_point(str(log)) == "no stop point in the log"
    assert lane.stop_point(str(tmp_path / "missing.log")) == "no log kept"


# CHANNEL INITIAL CONDITIONS

FAR_LEVELS = {"xl.rw0": 0.30, "xl.rw1": 0.31, "xl.rw2": 0.32, "xl.rckp": 0.45, "xl.rckn": 0.25,
              "xl.rw3": 0.33, "xl.rw4": 0.34, "xl.rw5": 0.36}


def test_channel_starts_each_line_at_its_far_end_level():
    """Route order w0 w1 w2 ckp ckn w3 w4 w5: line 3 is the clock's p wire, driven from tx3."""
    lines = lane.channel_initial_conditions(FAR_LEVELS)
    levels = lane.ic_levels(lines)
    by_line, ports = lane.channel_nodes()
    assert len(by_line) == 8 and ports[-1] == "gnd"
    assert len(levels) == len(lines) == 8 + sum(len(v) for v in by_line.values())
    assert levels["xl.tx3"] == 0.45 and levels["xl.tx4"] == 0.25 and levels["xl.tx5"] == 0.33
    assert levels["xl.xch.n3_1"] == 0.45 and levels["xl.xch.n4_1"] == 0.25
    assert levels["xl.xch.n0_1"] == 0.30 and levels["xl.xch.n7_1"] == 0.36
    assert not any(n.startswith(("xl.rw", "xl.rck")) for n in levels)


def test_channel_initial_conditions_fail_without_a_far_end_level():
    levels = dict(FAR_LEVELS)
    del levels["xl.rckn"]
    with pytest.raises(SimulationError):
        lane.channel_initial_conditions(levels)


def test_channel_nodes_refuse_a_node_without_a_line(tmp_path):
    path = tmp_path / "chan.sp"
    path.write_text(".subckt chan8 a0 b0 gnd\nL0_0 a0 n0_1 1n\nC0 n0_1 gnd 1p\nR0 n0_1 mid 1\n.ends chan8\n")
    with pytest.raises(SimulationError):
        lane.channel_nodes(str(path))
    path.write_text(".subckt chan8 a0 b0 gnd\nL0_0 a0 n0_1 1n\nC0 n0_1 gnd 1p\nR0 n0_1 b0 1\n.ends chan8\n")
    assert lane.channel_nodes(str(path)) == ({0: ["n0_1"]}, ["a0", "b0", "gnd"])


def test_ic_levels_read_the_lines_and_refuse_another():
    assert lane.ic_levels([".ic v(xl.rw0)=0.35", ".ic v(vtt)=3.325e-01"]) == {"xl.rw0": 0.35, "vtt": 0.3325}
    with pytest.raises(SimulationError):
        lane.ic_levels([".ic v(xl.rw0)=0.35", ".nodeset v(x)=0.1"])


# WORST PATTERN IN THE STREAM

AT = lane.N_RUNIN_UI + lane.N_COMPARE_UI                # 143, the UI after the PRBS window


def numbered_pattern(n=60):
    """Rows carrying their own index in five bits (mod 32), so that a shifted row shows."""
    return np.array([[(r >> b) & 1 for b in range(5)] for r in range(n)])


def test_stream_without_a_pattern_is_the_prbs():
    assert np.array_equal(lane.stream_bits(300), codebook.subchannel_bits(300))


def test_stream_from_a_later_prbs_ui_is_the_prbs_shifted():
    bits = lane.stream_bits(300, prbs_first=8)
    assert np.array_equal(bits, codebook.subchannel_bits(308)[8:])
    assert not np.array_equal(bits, codebook.subchannel_bits(300))


def test_lane_window_and_pattern_sit_on_the_prbs_uis_the_model_was_placed_on():
    """With the lane's PRBS offset the compared window is PRBS UIs 24 to 150 and the pattern follows
    PRBS UI 150, whatever the run-in, so the model's sequence is the same as from a 24-UI run-in."""
    pattern = numbered_pattern()
    first = lane.PRBS_FIRST_UI
    assert first + lane.N_RUNIN_UI == 24
    prbs = codebook.subchannel_bits(first + 400)
    bits = lane.stream_bits(300, pattern, prbs_first=first)
    assert np.array_equal(bits[lane.N_RUNIN_UI:AT], prbs[24:151])
    assert np.array_equal(bits[AT:AT + 60], pattern)
    assert np.array_equal(bits[AT + 60:], prbs[151:151 + 300 - AT - 60])
    plain = lane.stream_bits(400)
    assert np.array_equal(lane.model_sequence(lane.stream_bits(300, prbs_first=first), 127),
                          plain[24:24 + 254])


def test_stream_holds_the_pattern_after_the_window_and_resumes_the_prbs():
    pattern = numbered_pattern()
    prbs = codebook.subchannel_bits(300)
    bits = lane.stream_bits(300, pattern)
    assert bits.shape == (300, 5)
    assert np.array_equal(bits[:AT], prbs[:AT])
    assert np.array_equal(bits[AT:AT + 60], pattern)
    assert np.array_equal(bits[AT + 60:], prbs[AT:240])
    assert np.array_equal(lane.stream_bits(100, pattern[:4], at=0)[:5], np.vstack([pattern[:4], prbs[:1]]))


@pytest.mark.parametrize("pattern, at", [
    (np.zeros((12, 4), dtype=int), AT),              # four subchannels
    (np.zeros((0, 5), dtype=int), AT),               # empty
    (np.full((12, 5), 2), AT),                       # not bits
    (np.full((12, 5), np.nan), AT),                  # garbled
    (np.zeros(5, dtype=int), AT),                    # one row, not two-dimensional
    (np.zeros((12, 5), dtype=int), 289),             # runs past the stream's end
    (np.zeros((12, 5), dtype=int), -1),
])
def test_stream_refuses_a_garbled_or_misplaced_pattern(pattern, at):
    with pytest.raises(ValueError):
        lane.stream_bits(300, pattern, at=at)


def test_tx_schedule_sends_the_pattern_rows():
    pattern = numbered_pattern()
    bits, levels, legs = lane.tx_schedule(300, pattern)
    assert levels.shape == (300, 6) and legs.shape == (300, 6, 2)
    assert np.allclose(levels[AT:AT + 60], codebook.codeword(pattern))
    assert np.allclose(levels[:AT], codebook.codeword(codebook.subchannel_bits(AT)))


def test_segment_plan_gives_the_pattern_a_segment_of_its_own():
    assert lane.segment_plan(3, n_pattern=60) == [
        {"start": 0, "first": 16, "n": 64, "n_sent": 88},
        {"start": 64, "first": 80, "n": 63, "n_sent": 88},
        {"start": 124, "first": 143, "n": 60, "n_sent": 88}]
    assert lane.segment_plan(3, n_pattern=0) == lane.segment_plan(3)


@pytest.mark.parametrize("n_segments", [1, 2, 3, 4])
def test_segment_plan_with_the_pattern_covers_prbs_and_pattern_once(n_segments):
    plan = lane.segment_plan(n_segments, n_pattern=60)
    covered = []
    for p in plan:
        assert p["start"] % 4 == 0 and p["n_sent"] % 4 == 0
        assert p["first"] - p["start"] >= lane.N_RUNIN_UI
        assert p["start"] + p["n_sent"] >= p["first"] + p["n"] + lane.N_TAIL_UI
        covered += list(range(p["first"], p["first"] + p["n"]))
    assert covered == list(range(lane.N_RUNIN_UI, AT + 60))
    if n_segments > 1:
        assert (plan[-1]["first"], plan[-1]["n"]) == (AT, 60)


@pytest.mark.parametrize("n_segments, n_pattern", [(0, 60), (1, -1), (128, 0)])
def test_segment_plan_refuses_impossible_splits(n_segments, n_pattern):
    with pytest.raises(ValueError):
        lane.segment_plan(n_segments, n_pattern=n_pattern)


def test_each_decided_pattern_row_is_compared_once_in_its_own_slot():
    pattern = numbered_pattern()
    decided = [4, 10, 16, 22, 28, 34, 40, 46, 52, 58]        # as stateye.worst_sequence places them
    plan = lane.segment_plan(3, n_pattern=60)
    n_stream = max(p["start"] + p["n_sent"] for p in plan)
    bits = lane.stream_bits(n_stream, pattern)
    for row in decided:
        u = AT + row
        holders = [p for p in plan if p["first"] <= u < p["first"] + p["n"]]
        assert len(holders) == 1 and holders[0] is plan[2]
        p = holders[0]
        sent = bits[p["start"]:p["start"] + p["n_sent"]]
        assert np.array_equal(sent[u - p["start"]], pattern[row])
        assert (u - p["start"]) % 4 == u % 4


def test_model_sequence_is_the_compared_uis_then_a_prbs_period():
    pattern = numbered_pattern()
    n_stream = AT + 60 + 127
    bits = lane.stream_bits(n_stream, pattern)
    seq = lane.model_sequence(bits, 127 + 60)
    assert seq.shape == (127 + 60 + 127, 5)
    assert np.array_equal(seq[:127], codebook.subchannel_bits(AT)[lane.N_RUNIN_UI:])
    assert np.array_equal(seq[127:187], pattern)
    assert np.array_equal(seq[187:], bits[AT + 60:])
    # read as a ring, the first compared UI follows the run-in the lane sent before it
    assert np.array_equal(seq[-lane.N_RUNIN_UI:], bits[:lane.N_RUNIN_UI])


def test_model_sequence_without_a_pattern_is_two_prbs_periods():
    bits = lane.stream_bits(lane.N_RUNIN_UI + 2 * 127)
    seq = lane.model_sequence(bits, 127)
    assert seq.shape == (254, 5)
    assert np.array_equal(seq[:127], seq[127:])


def test_model_sequence_refuses_a_short_or_miscounted_stream():
    pattern = numbered_pattern()
    bits = lane.stream_bits(AT + 60 + 127, pattern)
    with pytest.raises(ValueError):
        lane.model_sequence(bits[:-1], 187)              # one UI short
    with pytest.raises(ValueError):
        lane.model_sequence(bits, 127)                   # the pattern left out of the count
    late = lane.stream_bits(AT + 60 + 127, pattern, at=AT + 100)
    with pytest.raises(ValueError):
        lane.model_sequence(late, 127)                   # the pattern inside the period the model wraps


def test_clipped_eyes_take_only_the_uis_asked_for():
    data, sent, _ = synthetic_run(110)
    results = [dict(r, plan={"start": 0}) for r in split_results(data, sent, [30, 52, 75, 100])]
    good = lane.join_segments(results)
    lag = good["lag_s"]
    clipped = lane.clipped_eyes(results, lag, 30, 60)
    t0 = lane.T_START_S + 30 * UI + lag - UI / 2
    for k in range(5):
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        direct = measure.eye_opening(data["time"], v, t0, UI, sent[30:60, k], n_phase=lane.N_EYE_PHASES)
        assert clipped[k]["height_v"] == pytest.approx(direct["height_v"], abs=1e-9)
        assert clipped[k]["width_ui"] == direct["width_ui"]

    # a UI closed by 40 mV at 80 shows in the eye over 75..99 and not in the one over 30..74
    clean = lane.clipped_eyes(results, lag, 30, 75)
    centre = lane.T_START_S + 80 * UI + lag
    sel = np.abs(data["time"] - centre) < UI / 2
    sign = 1 if sent[80, 0] else -1
    data["v(xl.o0p)"] = data["v(xl.o0p)"] - sign * 0.02 * sel
    data["v(xl.o0n)"] = data["v(xl.o0n)"] + sign * 0.02 * sel
    before = lane.clipped_eyes(results, lag, 30, 75)
    after = lane.clipped_eyes(results, lag, 75, 100)
    assert [e["height_v"] for e in before] == [e["height_v"] for e in clean]
    assert after[0]["height_v"] == pytest.approx(good["eyes"][0]["height_v"] - 0.04, abs=2e-3)


def test_clipped_eyes_place_each_segment_by_its_start():
    a_data, a_sent, _ = synthetic_run(80)
    b_data, b_sent, _ = synthetic_run(80, start=40)
    a = split_results(a_data, a_sent, [30, 60])[0] | {"plan": {"start": 0}}
    b = split_results(b_data, b_sent, [30, 60])[0] | {"plan": {"start": 40}}    # stream UIs 70..99
    lag = lane.common_lag([a["judged"], b["judged"]])
    both = lane.clipped_eyes([a, b], lag, 50, 80)
    for k in range(5):
        parts = []
        for data, sent, first, n in ((a_data, a_sent, 50, 10), (b_data, b_sent, 30, 10)):
            v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
            t0 = lane.T_START_S + first * UI + lag - UI / 2
            parts.append((lane.eye_samples(data["time"], v, t0, n), sent[first:first + n, k]))
        assert both[k]["height_v"] == pytest.approx(lane.eye_union(parts)["height_v"], abs=1e-12)
    assert np.array_equal(b_sent, codebook.subchannel_bits(120)[40:])
    with pytest.raises(ValueError):
        lane.clipped_eyes([a, b], lag, 60, 70)           # neither segment compares these UIs


# SEED SWEEP

ROWS_CASE = os.path.join(os.path.dirname(__file__), "cases", "lane_limits_rows.toml")


def test_lane_rows_at_a_corner(tmp_path):
    assert lane.lane_rows("ss", ROWS_CASE) == [("prbs", "prbs_errors", None, 0), ("eye_v", "eye_v_mv", 50, None),
                                               ("model_agreement", "model_eye_err_pct", None, 20)]
    assert [r[0] for r in lane.lane_rows("tt", ROWS_CASE)] == ["prbs", "prbs_bits_tt", "model_agreement"]
    blocks_only = tmp_path / "limits.toml"
    blocks_only.write_text('[[spec]]\nname = "m"\nfigure = "blocks.model_hmargin_ui"\nmin = 0.3\n')
    with pytest.raises(ValueError):
        lane.lane_rows("ss", str(blocks_only))
    with pytest.raises(ValueError):
        lane.lane_rows("ss", os.path.join(os.path.dirname(__file__), "cases", "kit_tiny.sp"))   # not TOML


def test_locked_corner_reads_the_limits_file():
    ss = lane.locked_corner("ss", ROWS_CASE)
    assert (ss["process"], ss["vdd"], ss["temp"], ss["params"]["rfac"]) == ("ss", 0.665, 100, 1.15)
    with pytest.raises(ValueError):
        lane.locked_corner("ff", ROWS_CASE)


def test_row_misses_on_either_side_and_for_a_missing_figure():
    rows = lane.lane_rows("ss", ROWS_CASE)
    met = {"prbs_errors": 0, "eye_v_mv": 50.0, "model_eye_err_pct": 20.0}
    assert lane.row_misses(met, rows) == []
    assert lane.row_misses(met | {"eye_v_mv": 49.9}, rows) == ["eye_v: eye_v_mv 49.9 < 50"]
    assert lane.row_misses(met | {"model_eye_err_pct": 20.1}, rows) == ["model_agreement: model_eye_err_pct 20.1 > 20"]
    assert lane.row_misses(met | {"prbs_errors": 1}, rows) == ["prbs: prbs_errors 1 > 0"]
    assert lane.row_misses({"eye_v_mv": 60.0}, rows) == ["prbs: no prbs_errors", "model_agreement: no model_eye_err_pct"]


def test_parse_figures_reads_the_bench_lines_and_refuses_a_garbled_value():
    assert lane.parse_figures("prbs_errors = 0\neye_v_mv = 87.25\nlane: a note\n") == {"prbs_errors": 0.0,
                                                                                        "eye_v_mv": 87.25}
    with pytest.raises(ValueError):
        lane.parse_figures("eye_v_mv = 87.2.5\n")


def fake_kit(monkeypatch, tmp_path):
    card = tmp_path / "pdk" / "asap7" / "models" / "ngspice" / "7nm_SS.pm"
    card.parent.mkdir(parents=True)
    card.write_text("* model card stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return card


def test_seed_environment_is_the_corner_signoff_gives_the_lane(monkeypatch, tmp_path):
    card = fake_kit(monkeypatch, tmp_path)
    env = lane.seed_environment(str(tmp_path / "out"), "ss", 3)
    assert env["SIGNOFF_DIR"] == str(tmp_path / "out" / "seed3")
    assert (env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == ("ss", "0.665", "100")
    assert (env["SIGNOFF_RFAC"], env["SIGNOFF_CFAC"], env["SIGNOFF_CWIRE"], env["SIGNOFF_SEED"]) == ("1.15", "1.1",
                                                                                                   "3e-16", "")
    header = open(env["SIGNOFF_HEADER"]).read().splitlines()
    assert header == [f".include {card}", ".option seed=1", ".temp 100", ".param vdd=0.665", ".param rfac=1.15",
                      ".param cfac=1.1", ".param cwire=3e-16"]

    # the included cells give the mismatch table that the cells' own text gives (signoff's netlist)
    with open(env["SIGNOFF_NETLIST"]) as f:
        included = [line.split()[1] for line in f if line.startswith(".include")]
    assert len(included) == 15 and included[0].endswith("spice/tx_mux4.sp")
    flat = tmp_path / "cells.spice"
    flat.write_text("\n".join(open(p).read() for p in included))
    by_include = lane.alter_lane(env, 3)
    assert by_include and by_include == lane.alter_lane(dict(env, SIGNOFF_NETLIST=str(flat)), 3)
    assert by_include != lane.alter_lane(env, 1)


def test_sweep_records_every_seed_and_fails_on_a_miss(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    met = ("prbs_errors = 0\nprbs_bits = 935\ncodewords = 32\neye_v_mv = 80.0\neye_h_ui = 0.7\nmodel_eye_err_pct = 5\n"
           "sampling_offset_ps = 3.0\nsampling_offset_worst_ps = -4.0\n")
    calls = []

    def fake_run(cmd, cwd, env, stdout, stderr):
        seed = int(cmd[cmd.index("--seed") + 1])
        calls.append((seed, env["SIGNOFF_DIR"], cmd[-1]))
        stdout.write(met if seed == 2 else "prbs_errors = 3\n")
        return type("Done", (), {"returncode": 0 if seed == 2 else 1})()
    monkeypatch.setattr(lane.subprocess, "run", fake_run)
    out = tmp_path / "sweep"
    assert lane.sweep_seeds("ss", [2, 3], str(out), ["--jobs=3"]) == 1
    assert calls == [(2, str(out / "seed2"), "--jobs=3"), (3, str(out / "seed3"), "--jobs=3")]
    summary = json.load(open(out / "summary.json"))
    assert [e["seed"] for e in summary["seeds"]] == [2, 3]
    assert summary["seeds"][0]["misses"] == []
    assert summary["seeds"][1]["misses"][0].startswith("bench exited 1")
    assert "prbs: prbs_errors 3 > 0" in summary["seeds"][1]["misses"]
    text = (out / "summary.md").read_text().splitlines()
    assert text[0].startswith("Generated by `python3 -m dahchord.benches.lane --sweep-seeds 2,3 --corner ss")
    assert text[4].startswith("| 2 | 0 | 935 | 80 | 0.7 |") and text[4].endswith("| met |")


def test_seed_option_refuses_zero():
    with pytest.raises(SystemExit):
        lane.main(["--seed", "0"])


def test_operating_point_runs_again_without_klu_when_klu_fails(monkeypatch, tmp_path):
    calls = []

    def run(run_dir, name, text, **kw):
        calls.append((name, text))
        if ".options klu " in text:
            raise SimulationError("ngspice deck exited 1")
        return "v(xl.ibd) = 2.5e-01\nv(xl.vbnck) = 3.1e-01\n"
    monkeypatch.setattr(lane, "run_deck", run)
    deck = ["title", ".options klu rshunt=1e9", "R1 a 0 1", ".control", "op", ".endc", ".end"]
    values = lane.operating_point(str(tmp_path), "rx_op", deck)
    assert values == {"xl.ibd": 0.25, "xl.vbnck": 0.31}
    assert [c[0] for c in calls] == ["rx_op", "rx_op_sparse"]
    assert ".options rshunt=1e9" in calls[1][1] and "klu" not in calls[1][1]


def test_operating_point_keeps_klu_when_it_converges_and_fails_when_both_fail(monkeypatch, tmp_path):
    deck = ["title", ".options klu rshunt=1e9", ".end"]
    monkeypatch.setattr(lane, "run_deck", lambda d, n, t, **kw: "v(a) = 1.0\n")
    assert lane.operating_point(str(tmp_path), "rx_op", deck) == {"a": 1.0}

    def always_fail(*a, **kw):
        raise SimulationError("ngspice deck exited 1")
    monkeypatch.setattr(lane, "run_deck", always_fail)
    with pytest.raises(SimulationError):
        lane.operating_point(str(tmp_path), "rx_op", deck)
    with pytest.raises(SimulationError):
        lane.operating_point(str(tmp_path), "rx_op", ["title", ".options rshunt=1e9", ".end"])


def test_lane_codes_hand_on_each_subchannel_instant_of_the_fits(monkeypatch):
    codes = {"pu": 30, "pd": 31, "delay_code": 12, "trims": [64] * 20, "slip": 3}
    fits = {"rx": {"t_aperture_sc_s": [1e-12, 2e-12, 3e-12, 4e-12, 5e-12]}}
    monkeypatch.setattr(lane.chain, "trained_codes", lambda env, seed: (codes, {"p": 1}, fits))
    got, params, apertures = lane.lane_codes({}, 1)
    assert apertures == fits["rx"]["t_aperture_sc_s"] and got["delay_code"] == 12
    monkeypatch.setattr(lane.chain, "trained_codes", lambda env, seed: (codes, {"p": 1}, {"rx": {}}))
    with pytest.raises(KeyError):
        lane.lane_codes({}, 1)

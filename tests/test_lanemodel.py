import json

import numpy as np
import pytest

from dahchord import lanemodel

UI = 125e-12
DT = UI / 16


def flat_driver():
    """Legs of exactly 112.5 and 225 ohm at every code: ideal levels from a 75 ohm source."""
    return {"z_pu_a_ohm": [112.5] * 64, "z_pu_b_ohm": [225.0] * 64, "z_pd_a_ohm": [112.5] * 64,
            "z_pd_b_ohm": [225.0] * 64, "edge_s": 20e-12}


def stream_params(amplitude=0.1, window_s=(200e-12, 325e-12), trim_step=1e-3):
    """SC0 sees w0 only: h_v[0][0] = amplitude for t in window_s, every other pulse 0."""
    t = -UI + np.arange(400) * DT
    h = np.zeros((5, 8, t.size))
    h[0, 0] = np.where((t >= window_s[0] - 1e-15) & (t < window_s[1] - 1e-15), amplitude, 0.0)
    return {
        "corner": "tt", "seed": 0, "ui_s": UI, "vdd_v": 0.7, "noise_v_rms": 1e-3, "rj_s_rms": 1e-12,
        "pulse": {"dt_s": DT, "t0_s": -UI, "z_source_ohm": 75.0, "r_term_ohm": 50.0,
                  "h_v": h.tolist(), "h_cm_v": np.zeros_like(h).tolist()},
        "driver": flat_driver(),
        "mic": [{"gain": {"w0": 1.0}, "pole_hz": 20e9, "gain_cm": [1.0, 1.0, 1.0]}] * 5,
        "clock": {"t_arrival_s": 0.0, "t_p0_s": [c * 1e-12 for c in range(64)], "phase_s": [0.0] * 4,
                  "duty": 0.5},
        "sampler": {"offset_v": [0.0] * 20, "trim_step_v": [trim_step] * 20, "t_aperture_s": 0.0},
        "cal": {"rref_ohm": 75.0, "vref_v": 0.35, "cmp_offset_v": 0.0},
    }


def push(model, n, w0_plus_at=()):
    """w0 at +1 in the listed UIs and -1/3 otherwise; every other wire at -1/3."""
    for u in range(n):
        a = [0] * 8
        b = [1] * 8
        if u in w0_plus_at:
            a[0] = 1
        model.push_legs(a, b, 10, 10)


# --- LEVELS ----------------------------------------------------------------------------------------

def test_ideal_legs_give_ideal_levels():
    assert np.allclose(lanemodel.levels(flat_driver(), 5, 5, 0.7, 50.0, 75.0), [1, 1 / 3, -1 / 3, -1])


def test_weak_pull_up_lowers_the_top_level_only():
    driver = flat_driver()
    driver["z_pu_a_ohm"] = [2 * 112.5] * 64
    driver["z_pu_b_ohm"] = [2 * 225.0] * 64
    plus1, plus3, minus3, minus1 = lanemodel.levels(driver, 0, 0, 0.7, 50.0, 75.0)
    # all legs up at 150 ohm: 0.35 V * 50 / 200 against 0.35 V * 50 / 125
    assert plus1 == pytest.approx(125 / 200)
    assert minus1 == pytest.approx(-1.0)
    assert plus3 == pytest.approx(0.0, abs=1e-12)                # A up at 225 ohm against B down at 225
    # B up at 450 ohm, A down at 112.5: V_oc = 0.2 vdd from 90 ohm
    assert minus3 == pytest.approx(-0.6 * 50 / (90 + 50) / (50 / 125))


# --- STREAM ----------------------------------------------------------------------------------------

def test_stream_decides_the_ui_a_hand_computation_gives():
    # Phase j of cycle m samples at (4 m + j) UI + 10 ps and sees UI 4 m + j - 2 through the window
    # 200..325 ps: UI 5 lands on cycle 1, phase 3.
    model = lanemodel.LinkModel(stream_params(), noise=False)
    push(model, 40, w0_plus_at=(5,))
    out = np.array([model.sample_cycle(10, [64] * 20) for _ in range(4)])
    expected = np.zeros((4, 4), dtype=int)
    expected[1, 3] = 1
    assert np.array_equal(out[:, :, 0], expected)


def test_stream_threshold_is_level_times_pulse_plus_trim():
    # v = -1/3 * 100 mV = -33.3 mV everywhere; trim 64 + 34 at 1 mV a code lifts it to +0.67 mV,
    # 64 + 33 leaves -0.33 mV.
    for trim, want in ((98, 1), (97, 0)):
        model = lanemodel.LinkModel(stream_params(), noise=False)
        push(model, 40)
        out = np.array([model.sample_cycle(10, [trim] * 20) for _ in range(4)])
        assert np.all(out[1:, :, 0] == want)


def test_stream_offset_adds_with_its_sign():
    params = stream_params()
    params["sampler"]["offset_v"] = [34e-3] * 20
    model = lanemodel.LinkModel(params, noise=False)
    push(model, 40)
    model.sample_cycle(10, [64] * 20)
    assert np.all(model.sample_cycle(10, [64] * 20)[:, 0] == 1)
    params["sampler"]["offset_v"] = [33e-3] * 20
    model = lanemodel.LinkModel(params, noise=False)
    push(model, 40)
    model.sample_cycle(10, [64] * 20)
    assert np.all(model.sample_cycle(10, [64] * 20)[:, 0] == 0)


def test_stream_delay_code_moves_the_sampling_instant():
    # At code 63 the samples fall at 4 m + j UI + 63 ps: UI u is seen 2 UI + 63 ps later, inside
    # 200..325 ps; at code 0 too (250 ps). A window of 200..255 ps passes code 0 and loses code 63.
    params = stream_params(window_s=(200e-12, 255e-12))
    for code, want in ((0, 1), (63, 0)):
        model = lanemodel.LinkModel(params, noise=False)
        push(model, 40, w0_plus_at=(5,))
        out = np.array([model.sample_cycle(code, [64] * 20) for _ in range(4)])
        assert out[1, 3, 0] == want


def test_stream_extra_delay_and_divider_phase_shift_by_ui():
    # The other divider start state samples 2 UI later (UI 4 m + j), an extra UI of delay 1 UI later.
    model = lanemodel.LinkModel(stream_params(), noise=False, divider_phase=1)
    push(model, 40, w0_plus_at=(5,))
    out = np.array([model.sample_cycle(10, [64] * 20) for _ in range(4)])
    assert out[1, 1, 0] == 1 and out[:, :, 0].sum() == 1
    model = lanemodel.LinkModel(stream_params(), noise=False, extra_delay_s=UI)
    push(model, 40, w0_plus_at=(5,))
    out = np.array([model.sample_cycle(10, [64] * 20) for _ in range(4)])
    assert out[1, 2, 0] == 1 and out[:, :, 0].sum() == 1


def test_stream_refuses_a_cycle_ahead_of_the_data():
    # Cycle 0's phase 3 decides at 3 UI + 10 ps, after UI 3 has been launched.
    model = lanemodel.LinkModel(stream_params(), noise=False)
    push(model, 3)
    with pytest.raises(RuntimeError):
        model.sample_cycle(10, [64] * 20)


def test_stream_noise_is_seeded_and_has_its_rms():
    params = stream_params()
    params["sampler"]["offset_v"] = [100e-3 / 3 + 1e-3] * 20          # 1 sigma above the threshold
    runs = []
    for seed in (7, 7, 8):
        model = lanemodel.LinkModel(params, seed=seed)
        push(model, 4 * 600)
        runs.append(np.array([model.sample_cycle(10, [64] * 20) for _ in range(590)]))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert runs[0][1:, :, 0].mean() == pytest.approx(0.8413, abs=0.01)


def test_stream_is_fast_enough_for_the_logic_bench():
    import time
    params = lanemodel.nominal_params("tt")
    model = lanemodel.LinkModel(params)
    push(model, 4 * 2100)
    model.sample_cycle(30, [64] * 20)
    start = time.process_time()
    for _ in range(2000):
        model.sample_cycle(30, [64] * 20)
    assert (time.process_time() - start) / 2000 < 300e-6


# --- NOMINAL MODEL ---------------------------------------------------------------------------------

def test_nominal_corners_differ_in_delay_step_and_level():
    steps = {}
    for corner in ("tt", "ss", "ff"):
        p = lanemodel.nominal_params(corner)
        steps[corner] = p["clock"]["t_p0_s"][1] - p["clock"]["t_p0_s"][0]
        h = np.asarray(p["pulse"]["h_v"])
        assert 0.05 < h[0, 0].max() < 0.4
        assert h[0, 1].min() == pytest.approx(-h[0, 0].max(), rel=0.02)
    assert steps["tt"] == pytest.approx(3.5e-12) and steps["ss"] == pytest.approx(4.3e-12)
    assert steps["ff"] == pytest.approx(2.6e-12)
    with pytest.raises(ValueError):
        lanemodel.nominal_params("nokit")


def test_nominal_eye_is_open_at_some_code():
    params = lanemodel.nominal_params("tt")
    from dahchord import codebook
    bits = codebook.subchannel_bits(4 * 160)
    legs = np.array([[codebook.legs(level) for level in row] for row in codebook.codeword(bits)])
    passing = []
    for code in range(0, 64, 2):
        model = lanemodel.LinkModel(params)
        for u in range(bits.shape[0]):
            clock = [u % 2 == 0, u % 2 == 1]
            model.push_legs(list(legs[u, :, 0]) + clock, list(legs[u, :, 1]) + clock, 33, 33)
        got = np.array([model.sample_cycle(code, [64] * 20) for _ in range(150)]).reshape(-1, 5)
        errors = min(int((got[20:580] != bits[20 - lag:580 - lag]).sum()) for lag in range(-6, 6))
        passing.append(errors == 0)
    assert any(passing) and not all(passing)


# --- CALIBRATION COMPARATOR ------------------------------------------------------------------------

def cal_params(offset_v):
    p = stream_params()
    p["driver"] = lanemodel.driver_table(123.0, 55.5)
    p["cal"] = {"rref_ohm": 75.0, "vref_v": 0.35, "cmp_offset_v": offset_v}
    return p


def test_cal_compare_pull_up_follows_code():
    p = cal_params(0.0)
    assert lanemodel.cal_compare(p, "pu", 10, 10, 0) == 0       # about 103 ohm against 75: node low
    assert lanemodel.cal_compare(p, "pu", 60, 10, 0) == 1       # 58 ohm: node high


def test_cal_compare_pull_down_follows_code():
    p = cal_params(0.0)
    assert lanemodel.cal_compare(p, "pd", 33, 10, 0) == 1       # weak pull-down: node high
    assert lanemodel.cal_compare(p, "pd", 33, 60, 0) == 0


def test_cal_compare_offset_changes_sign_with_chop():
    code = lanemodel.nearest_code(cal_params(0.0)["driver"]["z_pu_a_ohm"], cal_params(0.0)["driver"]["z_pu_b_ohm"])
    node = lanemodel.cal_node_v(cal_params(0.0), "pu", code, 0)
    margin = node - 0.35
    for offset, chop, want in ((-abs(margin) - 5e-3, 0, 0), (abs(margin) + 5e-3, 0, 1),
                               (-abs(margin) - 5e-3, 1, 1), (abs(margin) + 5e-3, 1, 0)):
        assert lanemodel.cal_compare(cal_params(offset), "pu", code, 0, chop) == want
    with pytest.raises(ValueError):
        lanemodel.cal_compare(cal_params(0.0), "pu", code, 0, 2)
    with pytest.raises(ValueError):
        lanemodel.cal_compare(cal_params(0.0), "up", code, 0, 0)


def test_rref_150_leaves_the_pull_up_pinned_at_code_0():
    p = cal_params(0.0)
    p["cal"]["rref_ohm"] = 150.0
    assert all(lanemodel.cal_compare(p, "pu", code, 0, 0) == 1 for code in range(64))


# --- FILES -----------------------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.json"
    lanemodel.save_params(stream_params(), path)
    assert lanemodel.load_params(path)["pulse"]["h_v"][0][0] == stream_params()["pulse"]["h_v"][0][0]


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lanemodel.load_params(tmp_path / "none.json")


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "pulse": ')
    with pytest.raises(ValueError):
        lanemodel.load_params(path)


@pytest.mark.parametrize("edit", ["drop_sampler", "short_t_p0", "nan_pulse", "zero_impedance", "four_mics"])
def test_incomplete_params_fail(tmp_path, edit):
    p = stream_params()
    if edit == "drop_sampler":
        del p["sampler"]
    elif edit == "short_t_p0":
        p["clock"]["t_p0_s"] = p["clock"]["t_p0_s"][:63]
    elif edit == "nan_pulse":
        p["pulse"]["h_v"][2][3][5] = float("nan")
    elif edit == "zero_impedance":
        p["driver"]["z_pd_b_ohm"][7] = 0.0
    else:
        p["mic"] = p["mic"][:4]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(ValueError):
        lanemodel.load_params(path)
    with pytest.raises(ValueError):
        lanemodel.LinkModel(p)


def test_scaled_channel_closes_the_eye():
    p = lanemodel.scaled(stream_params(), 0.0)
    model = lanemodel.LinkModel(p, noise=False)
    push(model, 40, w0_plus_at=(5,))
    assert np.array([model.sample_cycle(10, [65] * 20) for _ in range(4)])[:, :, 0].all()
    assert np.asarray(stream_params()["pulse"]["h_v"]).max() == pytest.approx(0.1)

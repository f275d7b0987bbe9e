import copy
import json

import numpy as np
import pytest

from dahchord import channel, codebook, lanemodel, model16, pulse, stateye

W1 = channel.WIRES.index("w1")


@pytest.fixture(scope="module")
def nominal():
    return lanemodel.nominal_params("tt")


@pytest.fixture
def params_file(tmp_path, nominal):
    path = tmp_path / "params.json"
    lanemodel.save_params(nominal, str(path))
    return path


# EQUALISER RESPONSE

def test_degeneration_known_answer():
    f = np.array([0.0, 3e9, 1e13])
    h = pulse.degeneration(f, 3e9, 6e9)
    assert abs(h[0]) == pytest.approx(0.5, rel=1e-12)                      # DC lowered by fp2 / fz
    assert abs(h[1]) == pytest.approx(0.5 * np.sqrt(2) / np.sqrt(1.25), rel=1e-12)
    assert abs(h[2]) == pytest.approx(1.0, rel=1e-3)                       # undegenerated gain above fp2
    assert np.angle(h[1]) > 0                                              # a zero leads


def test_degeneration_refuses_a_swapped_pair():
    with pytest.raises(ValueError):
        pulse.degeneration(1e9, 6e9, 3e9)
    with pytest.raises(ValueError):
        pulse.degeneration(1e9, 3e9, 3e9)


def test_mic_response_with_zero_and_second_pole():
    entry = {"pole_hz": 20e9, "delay_s": 4e-12, "zero_hz": 3e9, "pole2_hz": 6e9}
    f = np.array([0.0, 3e9, 40e9])
    h = pulse.mic_response(f, entry)
    assert abs(h[0]) == pytest.approx(0.5, rel=1e-12)
    assert abs(h[1]) == pytest.approx(0.5 * np.sqrt(2) / np.sqrt(1.25) / abs(1 + 0.15j), rel=1e-12)
    # at 40 GHz: (1 + j 40/3) / (2 (1 + j 40/6)) = 0.9925 in magnitude, then the output pole
    assert abs(h[2]) == pytest.approx(abs((1 + 40j / 3) / (2 * (1 + 40j / 6))) / np.sqrt(5), rel=1e-12)
    half = dict(entry)
    del half["pole2_hz"]
    with pytest.raises(ValueError):
        pulse.mic_response(f, half)


def test_mic_response_without_keys_is_bit_identical(nominal):
    f = pulse.frequencies_hz()
    entry = {"pole_hz": 17.3e9, "delay_s": 3.1e-12}
    want = pulse.mic_pole(f, 17.3e9) * np.exp(-2j * np.pi * f * 3.1e-12)
    assert np.array_equal(pulse.mic_response(f, entry), want)
    assert np.array_equal(pulse.mic_response(f, {"pole_hz": 17.3e9}), pulse.mic_pole(f, 17.3e9) * np.exp(-0.0j * f))


def test_8g_pulses_unchanged_without_eq_keys(nominal, monkeypatch):
    again = model16.at_rate(nominal, nominal["mic"], ui_s=lanemodel.UI_S)
    assert np.array_equal(np.asarray(again["pulse"]["h_v"]), np.asarray(nominal["pulse"]["h_v"]))
    assert again["clock"]["t_arrival_s"] == nominal["clock"]["t_arrival_s"]

    def old(f_hz, entry):
        f_hz = np.asarray(f_hz)
        return pulse.mic_pole(f_hz, entry["pole_hz"]) * np.exp(-2j * np.pi * f_hz * entry.get("delay_s", 0.0))
    monkeypatch.setattr(pulse, "mic_response", old)
    before = model16.at_rate(nominal, nominal["mic"], ui_s=lanemodel.UI_S)
    assert np.array_equal(np.asarray(before["pulse"]["h_v"]), np.asarray(again["pulse"]["h_v"]))


# RATE CHANGE

def test_pulse_area_halves_at_half_the_ui():
    # area / UI is the DC divider at both rates; the tail past 5 ns holds under 2 %
    want = 0.35 * 50 / (75 + channel.R_DC * channel.LENGTH + 50)
    area = {ui: pulse.wire_pulses(75.0, 20e-12, 0.35, ui_s=ui)[W1, W1].sum() * pulse.DT_S for ui in (125e-12, 62.5e-12)}
    assert area[62.5e-12] / area[125e-12] == pytest.approx(0.5, rel=0.01)
    assert area[62.5e-12] / 62.5e-12 == pytest.approx(want, rel=0.02)


def test_at_rate_remakes_the_pulses_at_62_5_ps(nominal):
    fast = model16.at_rate(nominal, nominal["mic"])
    assert fast["ui_s"] == 62.5e-12
    assert nominal["ui_s"] == 125e-12
    for k in (0, 4):
        slow_area = codebook.CODE_MATRIX[:, k] @ np.asarray(nominal["pulse"]["h_v"])[k, :6].sum(axis=1)
        fast_area = codebook.CODE_MATRIX[:, k] @ np.asarray(fast["pulse"]["h_v"])[k, :6].sum(axis=1)
        assert fast_area / slow_area == pytest.approx(0.5, rel=0.02)
    assert fast["noise_v_rms"] == nominal["noise_v_rms"] and fast["rj_s_rms"] == nominal["rj_s_rms"]


# PARAMETER FILES

def test_load_8g_reads_a_fitted_file(params_file):
    assert model16.load_8g(str(params_file))["ui_s"] == 125e-12


def test_load_8g_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        model16.load_8g(str(tmp_path / "none.json"))


def test_load_8g_fails_on_a_garbled_file(tmp_path, params_file):
    text = params_file.read_text()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError):
        model16.load_8g(str(garbled))
    data = json.loads(text)
    del data["pulse"]["h_v"]
    cut = tmp_path / "cut.json"
    cut.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model16.load_8g(str(cut))


def test_load_8g_fails_on_another_rate_or_an_equalised_file(tmp_path, params_file):
    data = json.loads(params_file.read_text())
    fast = dict(data, ui_s=62.5e-12)
    (tmp_path / "fast.json").write_text(json.dumps(fast))
    with pytest.raises(ValueError):
        model16.load_8g(str(tmp_path / "fast.json"))
    data["mic"][2]["zero_hz"] = 3e9
    (tmp_path / "eq.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model16.load_8g(str(tmp_path / "eq.json"))


def test_study_command_fails_on_a_missing_file(tmp_path):
    assert model16.main(["study", "--params", str(tmp_path / "none.json"), "--out", str(tmp_path)]) != 0


# MIC LOADS

def test_load_resistance_of_the_mics():
    assert model16.load_resistance_ohm("rx_mic_ab", 1.0) == pytest.approx(1 / (1 / 3760 + 1 / 19600))
    assert model16.load_resistance_ohm("rx_mic_avg", 1.15) == pytest.approx(1.15 / (1 / 4600 + 1 / 36600))
    assert model16.load_resistance_ohm("rx_mic_mean", 1.0) == pytest.approx(1 / (1 / 3760 + 1 / 19600))


@pytest.mark.parametrize("body", [
    ".subckt m a op on vdd vss\nRua vdd on {3.76k*rfac}\nRub vdd op 3.76k\n.ends\n",      # load not scaled by rfac
    ".subckt m a op on vdd vss\nRua vdd on {3.76k*rfac}\n.ends\n",                       # op unloaded
    ".subckt m a op on vdd vss\nRua vdd on {3.76k*rfac}\nRub vdd op {3.1k*rfac}\n.ends\n",  # unequal sides
])
def test_load_resistance_fails_on_a_garbled_netlist(tmp_path, body):
    (tmp_path / "rx_mic_x.sp").write_text(body)
    with pytest.raises(ValueError):
        model16.load_resistance_ohm("rx_mic_x", 1.0, str(tmp_path))


def test_spice_values():
    assert model16.spice_value("3.76k") == pytest.approx(3760)
    assert model16.spice_value("2meg") == pytest.approx(2e6)
    assert model16.spice_value("2m") == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        model16.spice_value("3.76q")


def test_pole_under_added_load():
    c = model16.output_capacitance_f(10e9, 1000.0)
    assert c == pytest.approx(15.915e-15, rel=1e-4)
    assert model16.loaded_pole_hz(10e9, 1000.0, c) == pytest.approx(5e9, rel=1e-12)
    assert model16.loaded_pole_hz(10e9, 1000.0, c / 3) == pytest.approx(7.5e9, rel=1e-12)


def test_case_mics(nominal):
    kept = copy.deepcopy(nominal["mic"])
    loads = model16.mic_loads(nominal)
    b = model16.case_mic(nominal, "b", loads)
    c = model16.case_mic(nominal, "c", loads, 3e9, 6.0)
    assert nominal["mic"] == kept
    for k in range(5):
        assert b[k]["pole_hz"] == loads[k]["pole_loaded_hz"] < nominal["mic"][k]["pole_hz"]
        assert "zero_hz" not in b[k]
        assert c[k]["pole_hz"] == b[k]["pole_hz"]
        assert c[k]["pole2_hz"] == pytest.approx(3e9 * 10 ** 0.3)
        assert abs(pulse.mic_response(0.0, c[k])) == pytest.approx(10 ** -0.3)
    with pytest.raises(ValueError):
        model16.case_mic(nominal, "d", loads)


def test_bandwidth_of_a_single_pole_and_of_peaking():
    assert model16.bandwidth_hz({"pole_hz": 10e9}) == pytest.approx(10e9, rel=1e-3)
    peaked = {"pole_hz": 10e9, "zero_hz": 3e9, "pole2_hz": 6e9}
    assert model16.bandwidth_hz(peaked) > 10e9


# FIGURES AND CHOICE

def flat_eye(main_v, noise_v, clock_v):
    v, cdf = stateye.isi_cdf(np.zeros((1, 1)), noise_v)
    return {"k": 0, "v": v, "cdf": cdf, "main_v": np.array([main_v]),
            "clock_v": np.array([[clock_v], [-clock_v]])}


def test_vertical_eye_of_a_noisy_level():
    # 0.5 Phi(-(m - y) / sigma) = 1e-12 at the edge: m - y = 6.934 sigma
    params = {"mic": [{}] * 5}
    assert model16.vertical_v(params, flat_eye(0.050, 1e-3, 0.0), 0) == pytest.approx(2 * (0.050 - 6.934e-3), abs=0.1e-3)
    assert model16.vertical_v(params, flat_eye(0.050, 1e-3, 5e-3), 0) == pytest.approx(2 * (0.050 - 6.934e-3) - 0.010,
                                                                                        abs=0.1e-3)
    assert model16.vertical_v(params, flat_eye(0.005, 1e-3, 0.0), 0) == 0.0


@pytest.mark.parametrize("j", [0, 3])
def test_margin_takes_the_worst_sampler(nominal, j):
    clean = model16.subchannel_figures(nominal)
    skewed = copy.deepcopy(nominal)
    skewed["sampler"]["offset_v"][4 * 2 + j] = 0.20        # trim reaches 0.128 V, 72 mV left
    figures = model16.subchannel_figures(skewed)
    assert figures["hmargin_ui"][2] < clean["hmargin_ui"][2] - 0.05
    assert figures["hmargin_ui"][1] == pytest.approx(clean["hmargin_ui"][1], abs=1e-12)
    assert figures["width_ui"][2] == pytest.approx(clean["width_ui"][2], abs=1e-12)
    assert 0.8 < clean["width_ui"].min() and clean["hmargin_ui"].max() < clean["width_ui"].min()


@pytest.mark.parametrize("order", [1, -1])
def test_score_takes_the_worse_target_and_subchannel(order):
    widths = [0.80, 0.63, 0.90, 0.85, 0.75][::order]
    heights = [0.120, 0.110, 0.100, 0.090, 0.140][::order]
    assert model16.score({"width_ui": widths, "height_v": heights}) == pytest.approx(0.63 / 0.70)
    heights = [0.120, 0.110, 0.035, 0.090, 0.140][::order]
    assert model16.score({"width_ui": widths, "height_v": heights}) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_best_score_then_less_peaking(order):
    points = [{"zero_hz": 2e9, "peaking_db": 6.0, "score": 1.05},
              {"zero_hz": 3e9, "peaking_db": 4.0, "score": 1.10},
              {"zero_hz": 4e9, "peaking_db": 2.0, "score": 0.98}][::order]
    assert model16.choose(points)["zero_hz"] == 3e9
    tied = [{"zero_hz": 3e9, "peaking_db": 5.0, "score": 1.1}, {"zero_hz": 4e9, "peaking_db": 3.0, "score": 1.095},
            {"zero_hz": 2e9, "peaking_db": 3.0, "score": 1.092}, {"zero_hz": 2e9, "peaking_db": 2.0, "score": 1.08}][::order]
    assert model16.choose(tied) == {"zero_hz": 2e9, "peaking_db": 3.0, "score": 1.092}
    with pytest.raises(ValueError):
        model16.choose([])

import copy

import numpy as np
import pytest

from dahchord import fit, lanemodel

ENV = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665"}


def fit_runs():
    """Block fit results as the three groups return them, with design values."""
    driver = lanemodel.driver_table(152.0, 68.0)
    tx = dict(driver, edge_s=24e-12,
              cal={"rref_ohm": 75.0, "vref_v": 0.3325, "cmp_offset_v": 4e-3, "replica": "legs A and B"})
    mic = [dict(entry, gain_cm=list(entry["gain_cm"]), compression={"ys_v": 0.21, "p": 2.8, "rms_v": 4e-3},
                delay_s=11e-12 - k * 1e-12) for k, entry in enumerate(lanemodel.nominal_mic("ss"))]
    toggle = [64] * 20
    toggle[0], toggle[7] = 70, 50
    rx = {"mic": mic, "toggle_code": toggle, "trim_step_v": [1.9e-3] * 20, "t_aperture_s": 6e-12}
    clk = {"t_p0_s": [185e-12 + 4.3e-12 * c for c in range(64)], "phase_s": [0.0, 1e-12, -1e-12, 0.5e-12],
           "duty": 0.497}
    return {"tx": tx, "rx": rx, "clk": clk}


@pytest.fixture(scope="module")
def params():
    return fit.model_params(fit_runs(), ENV)


def test_offsets_from_toggle_codes(params):
    # a sampler toggling at code 70 needs +6 codes to cancel its offset, so its offset is -6 steps
    assert params["sampler"]["offset_v"][0] == pytest.approx(-6 * 1.9e-3)
    assert params["sampler"]["offset_v"][7] == pytest.approx(14 * 1.9e-3)
    assert params["sampler"]["offset_v"][3] == 0.0


def test_toggle_code_cancels_the_offset_in_the_stream(params):
    # at the toggle code the zero-differential pattern leaves only noise: about half the decisions 1
    for trim, low, high in ((70, 0.35, 0.65), (66, 0.0, 0.02), (74, 0.98, 1.0)):
        trims = [64] * 20
        trims[0] = trim
        model = lanemodel.LinkModel(params, seed=3)
        for _ in range(4 * 420):
            model.push_legs([1, 1, 1, 1, 1, 1, 1, 0], [0, 0, 0, 0, 0, 0, 1, 0], 51, 51)
        ones = np.array([model.sample_cycle(32, trims)[0, 0] for _ in range(400)])
        assert low <= ones[20:].mean() <= high


def test_fit_carries_corner_and_clock(params):
    assert params["corner"] == "ss" and params["vdd_v"] == 0.665 and params["rfac"] == 1.15
    assert params["clock"]["phase_s"][1] == 1e-12
    assert params["clock"]["t_p0_s"][63] - params["clock"]["t_p0_s"][0] == pytest.approx(63 * 4.3e-12)
    assert params["cal"]["cmp_offset_v"] == 4e-3
    assert 50 <= params["levels"]["pu"] <= 52


@pytest.mark.parametrize("group, key", [("tx", "z_pu_b_ohm"), ("tx", "edge_s"), ("rx", "toggle_code"),
                                        ("rx", "mic"), ("clk", "t_p0_s"), ("clk", "phase_s"), ("tx", "cal")])
def test_missing_fit_entry_fails(group, key):
    runs = copy.deepcopy(fit_runs())
    del runs[group][key]
    with pytest.raises(ValueError):
        fit.model_params(runs, ENV)


@pytest.mark.parametrize("edit", ["short_table", "nan_step", "zero_step", "bad_wire", "bad_duty", "no_clk",
                                  "no_compression", "zero_limit", "nan_exponent", "no_delay", "negative_delay",
                                  "delay_past_ui"])
def test_garbled_fit_fails(edit):
    runs = copy.deepcopy(fit_runs())
    if edit == "short_table":
        runs["tx"]["z_pd_a_ohm"] = runs["tx"]["z_pd_a_ohm"][:60]
    elif edit == "nan_step":
        runs["rx"]["trim_step_v"][4] = float("nan")
    elif edit == "zero_step":
        runs["rx"]["trim_step_v"][4] = 0.0
    elif edit == "bad_wire":
        runs["rx"]["mic"][1]["gain"] = {"w9": 2.0}
    elif edit == "bad_duty":
        runs["clk"]["duty"] = 1.5
    elif edit == "no_compression":
        del runs["rx"]["mic"][3]["compression"]
    elif edit == "zero_limit":
        runs["rx"]["mic"][2]["compression"]["ys_v"] = 0.0
    elif edit == "nan_exponent":
        runs["rx"]["mic"][4]["compression"]["p"] = float("nan")
    elif edit == "no_delay":
        del runs["rx"]["mic"][0]["delay_s"]
    elif edit == "negative_delay":
        runs["rx"]["mic"][1]["delay_s"] = -1e-12
    elif edit == "delay_past_ui":
        runs["rx"]["mic"][2]["delay_s"] = 130e-12
    else:
        del runs["clk"]
    with pytest.raises(ValueError):
        fit.model_params(runs, ENV)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        fit.model_params(fit_runs(), {"SIGNOFF_CORNER": "nokit", "SIGNOFF_VDD": "0.7"})


def test_corner_factors_from_signoff_variables():
    params = fit.model_params(fit_runs(), {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "0.665",
                                           "SIGNOFF_RFAC": "1.15", "SIGNOFF_CFAC": "1.1"})
    assert params["rfac"] == 1.15 and params["pulse"]["r_term_ohm"] == pytest.approx(57.5)


def test_fit_carries_each_mic_compression(params):
    for entry in params["mic"]:
        assert entry["compression"] == {"ys_v": 0.21, "p": 2.8}


def test_fit_carries_each_mic_delay_into_its_pulse(params):
    assert [entry["delay_s"] for entry in params["mic"]] == pytest.approx([11e-12, 10e-12, 9e-12, 8e-12, 7e-12])
    runs = copy.deepcopy(fit_runs())
    for entry in runs["rx"]["mic"]:
        entry["delay_s"] = 0.0
    early = fit.model_params(runs, ENV)
    h_late = np.asarray(params["pulse"]["h_v"])
    h_early = np.asarray(early["pulse"]["h_v"])
    dt = params["pulse"]["dt_s"]
    t = np.arange(h_late.shape[2]) * dt
    shifted = np.interp(t - 11e-12, t, h_early[0, 0])
    peak = np.abs(h_early[0, 0]).max()
    assert np.abs(h_late[0, 0] - shifted)[20:].max() < 0.03 * peak
    assert np.abs(h_late[0, 0] - h_early[0, 0]).max() > 0.1 * peak

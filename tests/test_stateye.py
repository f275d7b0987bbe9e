import numpy as np
import pytest
import scipy.special

from dahchord import codebook, lanemodel, stateye

UI = 125e-12
DT = UI / 128
T_CENTRE = 250e-12
Q_2E12 = -scipy.special.ndtri(2e-12)          # 0.5 Phi(-Q) = 1e-12


def rect_params(amplitude=0.3, post_cursor=0.0, noise=1e-3, rj=1e-12, ramp_ui=0.0, tilt=0.0, notch_ui=None):
    """Every comparator sees exactly its own subchannel: h_v[k][w] = C[k][w] p(t), with p a one-UI
    rectangle of the given amplitude centred on T_CENTRE (a slight peak at the centre, edges ramped
    over ramp_ui inside the UI, a rise by the fraction tilt from its leading to its trailing edge, a
    zero 0.1 UI wide at notch_ui from the centre) and an optional flat post-cursor over the next UI,
    so cursor c_kk = (C M)[k][k] p."""
    t = -UI + np.arange(8 * 128) * DT
    x = (t - T_CENTRE) / UI
    shape = np.clip((0.5 - np.abs(x)) / ramp_ui, 0.0, 1.0) if ramp_ui else 1.0
    shape = shape * (1 + tilt * (x + 0.5))
    if notch_ui is not None:
        shape = shape * (np.abs(x - notch_ui) > 0.05)
    p = np.where(np.abs(x) < 0.5 - 1e-9, amplitude * shape * (1 + 1e-3 * (1 - 2 * np.abs(x))), 0.0)
    p += np.where((x >= 0.5 - 1e-9) & (x < 1.5 - 1e-9), post_cursor, 0.0)
    h = np.zeros((5, 8, t.size))
    h[:, :6] = codebook.COMPARATOR_MATRIX[:, :, None] * p[None, None, :]
    driver = {"z_pu_a_ohm": [112.5] * 64, "z_pu_b_ohm": [225.0] * 64, "z_pd_a_ohm": [112.5] * 64,
              "z_pd_b_ohm": [225.0] * 64, "edge_s": 20e-12}
    return {
        "corner": "tt", "seed": 0, "ui_s": UI, "vdd_v": 0.7, "noise_v_rms": noise, "rj_s_rms": rj,
        "pulse": {"dt_s": DT, "t0_s": -UI, "z_source_ohm": 75.0, "r_term_ohm": 50.0,
                  "h_v": h.tolist(), "h_cm_v": np.zeros_like(h).tolist()},
        "driver": driver,
        "levels": {"pu": 10, "pd": 10},
        "mic": [{"gain": {"w0": 1.0}, "pole_hz": 20e9, "gain_cm": [1.0, 1.0, 1.0]}] * 5,
        "clock": {"t_arrival_s": 0.0, "t_p0_s": [T_CENTRE + (c - 32) * 1e-12 for c in range(64)],
                  "phase_s": [0.0] * 4, "duty": 0.5},
        "sampler": {"offset_v": [0.0] * 20, "trim_step_v": [1e-3] * 20, "t_aperture_s": 0.0},
        "cal": {"rref_ohm": 75.0, "vref_v": 0.35, "cmp_offset_v": 0.0},
    }


def codes(delay_code=32, trims=None):
    return {"pu": 10, "pd": 10, "delay_code": delay_code, "trims": trims or [64] * 20}


# --- DISTRIBUTIONS ---------------------------------------------------------------------------------

def test_isi_cdf_of_one_cursor_and_noise_is_two_gaussians():
    v, cdf = stateye.isi_cdf([[20e-3]], 1e-3)
    for x in (-27e-3, -20e-3, -14e-3, 0.0, 21e-3):
        want = 0.5 * (scipy.special.ndtr((x - 20e-3) / 1e-3) + scipy.special.ndtr((x + 20e-3) / 1e-3))
        assert stateye.cdf_at(v, cdf, [x])[0] == pytest.approx(want, rel=0.03, abs=1e-14)


def test_ber_of_a_known_eye():
    # main 50 mV, one cursor of 20 mV, 3 mV noise: BER = (Phi(-70/3) + Phi(-30/3)) / 2 at zero threshold
    v, cdf = stateye.isi_cdf([[20e-3]], 3e-3)
    ber = stateye.bit_error_rate(np.array([50e-3]), v, cdf, 0.0)[0]
    assert ber == pytest.approx(0.5 * scipy.special.ndtr(-10.0), rel=0.03)


def test_threshold_offset_costs_the_near_side():
    v, cdf = stateye.isi_cdf([[0.0]], 1e-3)
    for y in (4e-3, -4e-3):
        ber = stateye.bit_error_rate(np.array([10e-3]), v, cdf, y)[0]
        assert ber == pytest.approx(0.5 * scipy.special.ndtr(-6.0), rel=0.03)


def test_doubled_noise_closes_the_vertical_eye_by_the_expected_amount():
    def opening(noise):
        p = rect_params(noise=noise)
        return stateye.vertical_eye_v(p, codes())["per_sampler"][0]
    single, double = opening(1e-3), opening(2e-3)
    # SC0 main cursor 2/3 of 300 mV; the 1e-12 edge lies where 0.5 Phi((y - m) / sigma) = 1e-12
    main = 0.2 * (1 + 1e-3)
    assert single == pytest.approx(2 * (main - Q_2E12 * 1e-3), abs=0.2e-3)
    assert single - double == pytest.approx(2 * Q_2E12 * 1e-3, abs=0.2e-3)


def test_jitter_average_of_a_step():
    t = np.arange(-200, 201) * 0.25e-12
    ber = np.where(t < 0, 0.5, 0.0)
    out = stateye.with_jitter(t, ber, 2e-12)
    i = int(np.argmin(np.abs(t - 4e-12)))
    # the sampled step falls half a grid step before t = 0
    assert out[i] == pytest.approx(0.5 * scipy.special.ndtr(-4.125 / 2), rel=0.02)
    assert out[np.argmin(np.abs(t))] == pytest.approx(0.25, rel=0.05)


def test_contour_of_a_rectangle_is_a_box():
    p = rect_params(amplitude=0.3)
    eye = stateye.subchannel_eye(p, 0, 10, 10)
    y = np.array([-0.25, -0.15, 0.0, 0.15, 0.25])
    ber = stateye.ber_map(p, eye, y)
    centre = int(np.argmin(np.abs(eye["times_s"] - T_CENTRE)))
    outside = int(np.argmin(np.abs(eye["times_s"] - T_CENTRE - 0.75 * UI)))
    assert ber.shape == (5, eye["times_s"].size)
    assert list(ber[:, centre] < 1e-12) == [False, True, True, True, False]
    assert np.all(ber[:, outside] > 0.4)


# --- HORIZONTAL MARGIN -----------------------------------------------------------------------------

def expected_margin_ui(offset_s):
    """A one-UI rectangle with 1 ps rms jitter: each contour edge lies Q 1 ps inside the rectangle."""
    edge = Q_2E12 * 1e-12
    return 2 * (UI / 2 - edge - abs(offset_s)) / UI


def test_margin_of_a_centred_rectangle():
    m = stateye.horizontal_margin_ui(rect_params(), codes(32))
    assert m["worst_ui"] == pytest.approx(expected_margin_ui(0.0), abs=0.01)


@pytest.mark.parametrize("code", [22, 42])
def test_margin_falls_when_the_sampling_point_moves_either_way(code):
    m = stateye.horizontal_margin_ui(rect_params(), codes(code))
    assert m["worst_ui"] == pytest.approx(expected_margin_ui(10e-12), abs=0.01)
    assert m["worst_ui"] < stateye.horizontal_margin_ui(rect_params(), codes(32))["worst_ui"] - 0.1


@pytest.mark.parametrize("phase, skew", [(1, 8e-12), (2, -12e-12)])
def test_worst_sampler_is_the_skewed_phase(phase, skew):
    p = rect_params()
    p["clock"]["phase_s"][phase] = skew
    p["clock"]["phase_s"][3 - phase] = skew / 2
    m = stateye.horizontal_margin_ui(p, codes(32))
    assert m["worst_sampler"] % 4 == phase
    assert m["worst_ui"] == pytest.approx(expected_margin_ui(skew), abs=0.01)


@pytest.mark.parametrize("worst", [3, 17])
def test_worst_sampler_is_the_one_with_most_residual_offset(worst):
    p = rect_params(amplitude=0.3, ramp_ui=0.25)
    trims = [64] * 20
    trims[worst] = 64 + 40
    trims[20 - worst] = 64 + 20
    m = stateye.horizontal_margin_ui(p, codes(32, trims))
    assert m["worst_sampler"] == worst
    assert m["per_sampler"][20 - worst] > m["worst_ui"] + 0.02


def test_margin_is_zero_on_a_closed_point():
    p = rect_params()
    p["sampler"]["offset_v"] = [0.5] * 20
    assert stateye.horizontal_margin_ui(p, codes(32))["worst_ui"] == 0.0


# --- DETERMINISTIC EYE AND AGREEMENT ---------------------------------------------------------------

def test_deterministic_eye_of_rectangles():
    p = rect_params(amplitude=0.3, post_cursor=0.03)
    eye = stateye.deterministic_eye(p, codebook.subchannel_bits(127), 10, 10)
    main = np.array([2 / 3, 2 / 3, 1, 1, 2 / 3]) * 0.3
    post = np.array([2 / 3, 2 / 3, 1, 1, 2 / 3]) * 0.03
    assert np.allclose(eye["height_v"], 2 * (main - post), rtol=0.01)
    assert np.all(eye["width_ui"] > 0.95)


def test_deterministic_eye_over_the_first_rows_leaves_the_rest_out():
    # every column 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1: the first ten rows hold no 0 -> 1 step, the
    # sequence does (row 13), so the eye is 2 main over the first ten and 2 (main - post) over all
    p = rect_params(amplitude=0.3, post_cursor=0.03)
    column = np.array([1] * 5 + [0] * 8 + [1] * 3)
    bits = np.repeat(column[:, None], 5, axis=1)
    main = np.array([2 / 3, 2 / 3, 1, 1, 2 / 3]) * 0.3
    post = np.array([2 / 3, 2 / 3, 1, 1, 2 / 3]) * 0.03
    first = stateye.deterministic_eye(p, bits, 10, 10, n_eye=10)
    whole = stateye.deterministic_eye(p, bits, 10, 10)
    assert np.allclose(first["height_v"], 2 * main, rtol=0.01)
    assert np.allclose(whole["height_v"], 2 * (main - post), rtol=0.01)


def test_deterministic_eye_over_one_of_two_periods_is_the_periodic_eye():
    p = rect_params(amplitude=0.3, post_cursor=0.03)
    window = codebook.subchannel_bits(127)
    once = stateye.deterministic_eye(p, window, 10, 10)
    twice = stateye.deterministic_eye(p, np.concatenate([window, window]), 10, 10, n_eye=127)
    assert np.allclose(once["height_v"], twice["height_v"], atol=1e-9)
    assert np.array_equal(once["width_ui"], twice["width_ui"])


@pytest.mark.parametrize("n_eye", [0, 128, 12.0, -1])
def test_deterministic_eye_refuses_rows_it_does_not_have(n_eye):
    with pytest.raises(ValueError):
        stateye.deterministic_eye(rect_params(), codebook.subchannel_bits(127), 10, 10, n_eye=n_eye)


def test_agreement_figure_definition():
    model = [0.10, 0.20, 0.30, 0.40, 0.50]
    transistor = [0.10, 0.25, 0.30, 0.40, 0.40]
    assert stateye.agreement_pct(model, transistor) == (pytest.approx(25.0), 4)
    assert stateye.agreement_pct(model[::-1], transistor[::-1]) == (pytest.approx(25.0), 0)
    with pytest.raises(ValueError):
        stateye.agreement_pct(model, [0.1, 0.2, 0.0, 0.4, 0.5])
    with pytest.raises(ValueError):
        stateye.agreement_pct(model[:4], transistor[:4])


def test_worst_pattern_sets_each_cursor_against_the_decided_bit():
    p = rect_params(amplitude=0.3, post_cursor=0.03)
    bits, decided = stateye.worst_pattern(p, 0, T_CENTRE, 10, 10, n_before=3, n_after=1)
    assert bits.shape == (10, 5)
    assert bits[decided[0], 0] == 1 and bits[decided[1], 0] == 0
    assert bits[decided[0] - 1, 0] == 0 and bits[decided[1] - 1, 0] == 1
    eye = stateye.deterministic_eye(p, np.concatenate([codebook.subchannel_bits(127), bits]), 10, 10)
    assert eye["height_v"][0] == pytest.approx(2 * (0.2 - 0.02), rel=0.01)


def test_worst_sequence_takes_each_subchannel_in_turn():
    p = rect_params(amplitude=0.3, post_cursor=0.03)
    bits, decided = stateye.worst_sequence(p, codes(32), n_before=2, n_after=1)
    assert bits.shape == (5 * 2 * 4, 5) and len(decided) == 10
    for k in range(5):
        assert bits[decided[2 * k], k] == 1 and bits[decided[2 * k + 1], k] == 0
        assert bits[decided[2 * k] - 1, k] == 0


def test_centre_code_prefers_an_inner_run():
    flags = np.zeros(64, dtype=bool)
    flags[0:12] = True
    flags[30:40] = True
    assert stateye.centre_code(flags) == 34
    flags[30:40] = False
    assert stateye.centre_code(flags) == 5
    assert stateye.centre_code(np.zeros(64, dtype=bool)) is None


def test_passing_codes_follow_the_rectangle():
    # codes 32 +- (62.5 - 6.9) ps pass; 1 ps a code
    ok = stateye.passing_codes(rect_params(), 10, 10, [64] * 20)
    assert ok[32] and ok[0] and ok[63]
    p = rect_params()
    p["clock"]["t_p0_s"] = [T_CENTRE + (c - 32) * 3e-12 for c in range(64)]
    ok = stateye.passing_codes(p, 10, 10, [64] * 20)
    assert ok[32 - 18] and ok[32 + 18] and not ok[32 - 20] and not ok[32 + 20]
    assert stateye.centre_code(ok) == 32


# --- FRAMING OF THE SAMPLERS ----------------------------------------------------------------------

def test_eye_opening_long_before_its_peak_is_judged_on_its_own_ui():
    # The pulse rises by a quarter over its UI, so its peak is its last sample and the eye opens
    # almost a UI before it. Code 27 samples 15 ps before the centre, 0.62 UI before the peak.
    p = rect_params(tilt=0.25)
    p["clock"]["t_p0_s"] = [T_CENTRE + (c - 32) * 3e-12 for c in range(64)]
    eyes = stateye.subchannel_eyes(p, 10, 10)
    early = stateye.horizontal_margin_ui(p, codes(27), eyes=eyes)
    assert early["sample_ui"] == pytest.approx(np.full(20, (T_CENTRE - 15e-12) / UI))
    assert early["worst_ui"] == pytest.approx(expected_margin_ui(15e-12), abs=0.01)
    assert eyes[0]["peak_s"] - early["edges_ui"][0][0] * UI > 0.5 * UI

    ok = stateye.passing_codes(p, 10, 10, [64] * 20, eyes=eyes)
    assert ok[32 - 18] and ok[32 + 18] and not ok[32 - 20] and not ok[32 + 20]
    assert stateye.centre_code(ok) == 32
    assert stateye.nominal_codes(p)["delay_code"] == 32

    # SC0 at x = -0.12 UI: main cursor 2/3 of 300 mV (1 + 0.25 0.38)
    main = 0.2 * (1 + 0.25 * 0.38) * (1 + 1e-3 * 0.76)
    opening = stateye.vertical_eye_v(p, codes(27), eyes=eyes)["per_sampler"][0]
    assert opening == pytest.approx(2 * (main - Q_2E12 * 1e-3), abs=0.5e-3)


@pytest.mark.parametrize("code", [22, 32, 42])
def test_a_pure_delay_of_pulse_and_clock_leaves_the_margin(code):
    # 16 samples of the pulse grid, 15.6 ps, added to the pulses and to the clock's arrival
    p = rect_params(tilt=0.25)
    late = rect_params(tilt=0.25)
    late["pulse"]["h_v"] = np.roll(np.asarray(p["pulse"]["h_v"]), 16, axis=2).tolist()
    late["clock"]["t_arrival_s"] = 16 * DT
    m = stateye.horizontal_margin_ui(p, codes(code))
    m_late = stateye.horizontal_margin_ui(late, codes(code))
    assert m_late["per_sampler"] == pytest.approx(m["per_sampler"], abs=0.005)
    assert m_late["sample_ui"] == pytest.approx(m["sample_ui"] + 16 * DT / UI, abs=1e-9)


@pytest.mark.parametrize("notch, centre", [(0.15, (-0.5 + 0.1) / 2), (-0.15, (0.5 - 0.1) / 2)])
def test_eye_centre_is_the_middle_of_the_longer_open_span(notch, centre):
    p = rect_params(notch_ui=notch)
    eye = stateye.subchannel_eye(p, 0, 10, 10)
    assert eye["centre_s"] == pytest.approx(T_CENTRE + centre * UI, abs=0.04 * UI)


@pytest.mark.parametrize("offset, shift", [(0.45, 0), (-0.45, 0), (0.55, 1), (-0.55, -1)])
def test_without_a_slip_a_point_takes_the_ui_of_the_nearest_eye_centre(offset, shift):
    centre = 1.8 * UI
    t, n = stateye.decided_ui_time_s(5 * UI + centre + offset * UI, 2, centre, UI)
    assert n == 5 + shift
    assert t == pytest.approx(centre + (offset - shift) * UI)


@pytest.mark.parametrize("slip, margin", [(12, expected_margin_ui(0.0)), (11, 0.0), (13, 0.0), (4, 0.0)])
def test_trained_slip_frames_every_sampler(slip, margin):
    # slip 12 is the frame in which sampler j of RX cycle 0 decides UI j, centred on T_CENTRE
    p = rect_params()
    m = stateye.horizontal_margin_ui(p, codes(32) | {"slip": slip})
    assert m["worst_ui"] == pytest.approx(margin, abs=0.01)
    assert (stateye.vertical_eye_v(p, codes(32) | {"slip": slip})["worst_v"] > 0.3) == bool(margin)
    assert np.all(stateye.passing_codes(p, 10, 10, [64] * 20, slip=slip)) == bool(margin)


def test_slip_frame_follows_the_stream_models_latency():
    # With 5.25 UI of added arrival the stream model's sampler j of RX cycle m decides UI 4 m + j + 5
    # at code 32, a quarter UI after its centre, which the logic reads at slip (12 - 5) mod 16 = 7.
    from dahchord.benches import logic
    p = rect_params()
    p["clock"]["t_arrival_s"] = 5.25 * UI
    table = logic.pass_table(p, 0.0, n_ui=200)
    assert [lag for lag, row in table.items() if row[32]] == [-5]
    at_slip = stateye.horizontal_margin_ui(p, codes(32) | {"slip": (stateye.SLIP_LEAD_UI - 5) % 16})
    assert at_slip["sample_ui"] == pytest.approx(np.full(20, T_CENTRE / UI + 0.25))
    assert at_slip["worst_ui"] == pytest.approx(expected_margin_ui(0.25 * UI), abs=0.01)
    for slip in (6, 8, 15):
        assert stateye.horizontal_margin_ui(p, codes(32) | {"slip": slip})["worst_ui"] == 0.0


@pytest.mark.parametrize("slip", [16, -1, 3.5, "10", True, [10]])
def test_garbled_slip_fails(slip):
    p = rect_params()
    with pytest.raises(ValueError):
        stateye.horizontal_margin_ui(p, codes(32) | {"slip": slip})
    with pytest.raises(ValueError):
        stateye.vertical_eye_v(p, codes(32) | {"slip": slip})
    with pytest.raises(ValueError):
        stateye.passing_codes(p, 10, 10, [64] * 20, slip=slip)


def test_nominal_slow_corner_margin():
    p = lanemodel.nominal_params("ss")
    trims = list(stateye.offset_trims(p))
    eyes = stateye.subchannel_eyes(p, p["levels"]["pu"], p["levels"]["pd"])
    code = stateye.centre_code(stateye.passing_codes(p, p["levels"]["pu"], p["levels"]["pd"], trims, eyes=eyes))
    margin = stateye.horizontal_margin_ui(p, codes(code, trims) | {"pu": p["levels"]["pu"], "pd": p["levels"]["pd"]},
                                          eyes=eyes)
    assert 0.5 < margin["worst_ui"] < 0.95


# --- PLOT INPUTS -----------------------------------------------------------------------------------

def test_training_trace_reads_pass_fail_and_untried(tmp_path):
    from dahchord import plots
    path = tmp_path / "trace.csv"
    path.write_text("delay_code,slip,pass\n0,0,0\n0,1,1\n63,15,1\n")
    grid = plots.read_trace(path)
    assert grid.shape == (64, 16)
    assert grid[0, 0] == 0 and grid[0, 1] == 1 and grid[63, 15] == 1 and grid[5, 5] == -1


def test_training_trace_reads_one_row_a_code(tmp_path):
    from dahchord import plots
    path = tmp_path / "trace.csv"
    head = "sweep,code," + ",".join(f"slip{s}" for s in range(16)) + "\n"
    row = [0] * 16
    row[10] = 1
    path.write_text(head + "0,5," + ",".join(map(str, row)) + "\n# chosen delay code 5 at slip 10\n")
    grid = plots.read_trace(path)
    assert grid[5, 10] == 1 and grid[5, 9] == 0 and grid[6, 10] == -1


@pytest.mark.parametrize("text", ["delay_code,slip\n0,0\n", "sweep,code,slip0\n0,1,1\n", "delay_code,slip,pass\n64,0,1\n",
                                  "delay_code,slip,pass\n3,16,1\n", "delay_code,slip,pass\n3,1,2\n",
                                  "delay_code,slip,pass\n", "", "delay_code,slip,pass\n3,x,1\n"])
def test_garbled_training_trace_fails(tmp_path, text):
    from dahchord import plots
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_trace(path)


def test_figures_command_needs_one_parameter_source(tmp_path):
    with pytest.raises(SystemExit):
        stateye.main([])
    with pytest.raises(SystemExit):
        stateye.main(["--nominal", "ss", "--params", str(tmp_path / "params.json")])
    with pytest.raises(FileNotFoundError):
        stateye.main(["--params", str(tmp_path / "params.json")])


# --- MIC COMPRESSION -------------------------------------------------------------------------------

def compressed(p, ys=0.12, exponent=3.0):
    p["mic"] = [dict(entry, compression={"ys_v": ys, "p": exponent}) for entry in p["mic"]]
    return lanemodel.check_params(p)


def test_compress_and_expand_are_inverses_and_limited():
    mic = {"compression": {"ys_v": 0.2, "p": 2.5}}
    x = np.array([-0.5, -0.1, 0.0, 0.01, 0.4])
    y = lanemodel.compress(x, mic)
    assert y[2] == 0.0 and np.all(np.abs(y) < 0.2)
    assert y[3] == pytest.approx(0.01, rel=1e-3)                     # unit slope at zero
    assert y[1] == pytest.approx(-0.1 / (1 + 0.5 ** 2.5) ** 0.4)
    assert lanemodel.expand(y, mic) == pytest.approx(x, rel=1e-9)
    assert list(lanemodel.expand([0.2, -0.25], mic)) == [lanemodel.EXPAND_LIMIT_V, -lanemodel.EXPAND_LIMIT_V]
    assert list(lanemodel.compress(x, {})) == list(x)


def test_compression_must_be_on_every_mic_and_positive():
    p = compressed(rect_params())
    del p["mic"][3]["compression"]
    with pytest.raises(ValueError):
        lanemodel.check_params(p)
    with pytest.raises(ValueError):
        compressed(rect_params(), ys=0.0)


def test_deterministic_eye_of_compressed_rectangles():
    p = compressed(rect_params(amplitude=0.3, post_cursor=0.03), ys=0.12, exponent=3.0)
    eye = stateye.deterministic_eye(p, codebook.subchannel_bits(127), 10, 10)
    inner = np.array([2 / 3, 2 / 3, 1, 1, 2 / 3]) * 0.27
    assert np.allclose(eye["height_v"], 2 * lanemodel.soft_limit(inner, 0.12, 3.0), rtol=0.01)


def test_compression_closes_the_vertical_eye_through_the_limiter():
    main = 0.2 * (1 + 1e-3)
    linear = stateye.vertical_eye_v(rect_params(), codes())["per_sampler"][0]
    limited = stateye.vertical_eye_v(compressed(rect_params(), ys=0.1), codes())["per_sampler"][0]
    assert linear == pytest.approx(2 * (main - Q_2E12 * 1e-3), abs=0.2e-3)
    assert limited == pytest.approx(2 * lanemodel.soft_limit(main - Q_2E12 * 1e-3, 0.1, 3.0), abs=0.2e-3)


def test_offset_beyond_the_output_limit_decides_every_bit():
    # 60 mV of offset against a 300 mV rectangle: the linear eye is open, but outputs are held
    # under 50 mV, so the compressed sampler sees the offset win every time
    def margin(p):
        p["sampler"]["offset_v"] = [0.06] * 20
        return stateye.horizontal_margin_ui(p, codes(32))["worst_ui"]
    assert margin(rect_params()) > 0.5
    assert margin(compressed(rect_params(), ys=0.05)) == 0.0


def test_stream_model_applies_the_compression():
    def ones(p):
        model = lanemodel.LinkModel(p, noise=False)
        bits = codebook.subchannel_bits(4 * 40)
        legs = np.array([[codebook.legs(level) for level in row] for row in codebook.codeword(bits)])
        for u in range(bits.shape[0]):
            clock = [u % 2 == 0, u % 2 == 1]
            model.push_legs(list(legs[u, :, 0]) + clock, list(legs[u, :, 1]) + clock, 10, 10)
        return np.mean([model.sample_cycle(32, [64] * 20) for _ in range(30)])
    for name, entry in (("linear", None), ("limited", 0.05)):
        p = rect_params() if entry is None else compressed(rect_params(), ys=entry)
        p["sampler"]["offset_v"] = [0.06] * 20
        share = ones(p)
        assert share == 1.0 if name == "limited" else 0.2 < share < 0.8

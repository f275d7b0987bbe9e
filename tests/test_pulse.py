import numpy as np
import pytest

from dahchord import channel, lanemodel, pulse

W1 = channel.WIRES.index("w1")


@pytest.fixture(scope="module")
def wires():
    return pulse.wire_pulses(75.0, 20e-12, 0.35)


def time_axis(n):
    return (np.arange(n) - pulse.N_PRE) * pulse.DT_S


def test_source_pulse_is_one_ui_with_its_edge_at_zero():
    x = pulse.to_time(pulse.source_pulse_spectrum(pulse.frequencies_hz(), pulse.UI_S, 20e-12))
    t = time_axis(x.size)
    assert np.interp(0.0, t, x) == pytest.approx(0.5, abs=0.02)
    assert np.interp(pulse.UI_S, t, x) == pytest.approx(0.5, abs=0.02)
    assert np.interp(pulse.UI_S / 2, t, x) == pytest.approx(1.0, abs=0.02)
    assert x.sum() * pulse.DT_S == pytest.approx(pulse.UI_S, rel=1e-3)


def test_through_pulse_carries_the_dc_divider(wires):
    # area / UI is the DC level: 0.35 V into 50 ohm from 75 ohm plus the line's own resistance
    want = 0.35 * 50 / (75 + channel.R_DC * channel.LENGTH + 50)
    transfer = pulse.far_end_transfer(75.0, pulse.C_PAD_F, pulse.R_TERM_OHM)[:, W1, W1]
    spectrum = 0.35 * transfer * pulse.source_pulse_spectrum(pulse.frequencies_hz(), pulse.UI_S, 20e-12)
    whole = pulse.to_time(spectrum, n_keep=pulse.N_FFT)
    assert whole.sum() * pulse.DT_S / pulse.UI_S == pytest.approx(want, rel=1e-3)
    # the skin effect's slow tail beyond the kept 5 ns holds under 2 % of the area
    kept = wires[W1, W1].sum() * pulse.DT_S / pulse.UI_S
    assert 0.98 * want < kept < want


def test_through_pulse_arrives_after_the_route_delay(wires):
    x = wires[W1, W1]
    t = time_axis(x.size)
    first = t[np.argmax(x > 0.5 * x.max())]
    delays = channel.modal_delays_s()
    assert delays[0] < first < delays[-1] + 0.5 * pulse.UI_S
    assert np.abs(x[t < 0.8 * delays[0]]).max() < 1e-3 * x.max()


def test_pad_capacitance_slows_the_edge():
    slow = pulse.wire_pulses(75.0, 20e-12, 0.35, cfac=2.0)[W1, W1]
    fast = pulse.wire_pulses(75.0, 20e-12, 0.35, cfac=0.5)[W1, W1]
    assert slow.max() < fast.max()
    assert np.argmax(slow > 0.5 * slow.max()) > np.argmax(fast > 0.5 * fast.max())


def test_crosstalk_is_small_and_near_neighbour_largest(wires):
    through = wires[W1, W1].max()
    near = np.ptp(wires[W1, channel.WIRES.index("w0")])
    far = np.ptp(wires[W1, channel.WIRES.index("w5")])
    assert 0.005 * through < near < 0.2 * through
    assert far < near


def test_mic_pole_is_3db_at_its_frequency():
    assert abs(pulse.mic_pole(np.array([20e9]), 20e9)[0]) == pytest.approx(2 ** -0.5)
    assert abs(pulse.mic_pole(np.array([0.0]), 20e9)[0]) == 1.0


def test_mic_delay_shifts_the_subchannel_pulse():
    mic = lanemodel.nominal_mic("tt")
    late = [dict(entry, delay_s=2 * pulse.DT_S) for entry in mic]
    h_v, _ = pulse.subchannel_pulses(75.0, 20e-12, 0.35, mic)
    h_late, h_cm = pulse.subchannel_pulses(75.0, 20e-12, 0.35, late)
    _, h_cm0 = pulse.subchannel_pulses(75.0, 20e-12, 0.35, mic)
    assert np.allclose(h_late[:, :, 2:], h_v[:, :, :-2], atol=1e-4 * np.abs(h_v).max())
    assert np.argmax(h_late[0, 0]) == np.argmax(h_v[0, 0]) + 2
    assert np.allclose(h_cm, h_cm0)


def test_subchannel_pulse_signs_and_gain():
    mic = lanemodel.nominal_mic("tt")
    h_v, h_cm = pulse.subchannel_pulses(75.0, 20e-12, 0.35, mic)
    far = pulse.wire_pulses(75.0, 20e-12, 0.35)
    w0 = channel.WIRES.index("w0")
    # SC0 = 2 (w0 - w1): a pulse on w0 is positive, on w1 negative, about twice the far-end pulse
    assert h_v[0, 0].max() == pytest.approx(2 * far[w0, w0].max(), rel=0.1)
    assert h_v[0, 1].min() == pytest.approx(-2 * far[W1, W1].max(), rel=0.1)
    # SC2 = 0.9 (w0 + w1) - 1.8 w2: w2 is the negative input
    assert h_v[2, 2].min() < -0.5 * abs(h_v[2, 2]).max() and h_v[2, 2].max() < 0.05 * abs(h_v[2, 2]).max()
    # common mode of SC0 is (w0 + w1) / 2
    assert h_cm[0, 0].max() == pytest.approx(0.5 * far[w0, w0].max(), rel=0.02)


def test_clock_arrival_follows_the_route_and_the_pads():
    t_nominal = pulse.clock_arrival_s(75.0, 20e-12, 0.35)
    t_heavy = pulse.clock_arrival_s(75.0, 20e-12, 0.35, cfac=2.0)
    assert channel.modal_delays_s()[0] < t_nominal < channel.modal_delays_s()[-1] + 40e-12
    assert t_heavy > t_nominal + 2e-12


def test_route_in_place_of_the_builtin_one():
    # the built-in route handed in as a Route gives the built-in transfer, its DC point by nodal analysis
    route = pulse.Route(dc=channel.dc_admittance(), ac=pulse.route_admittance())
    builtin = pulse.far_end_transfer(75.0, pulse.C_PAD_F, pulse.R_TERM_OHM)
    assert np.allclose(pulse.far_end_transfer(75.0, pulse.C_PAD_F, pulse.R_TERM_OHM, route=route), builtin,
                       rtol=1e-12, atol=1e-15)


def test_dc_point_follows_the_route_resistance():
    # 75 ohm source, 50 ohm load: at DC the far end sees R_t / (Z_s + R L + R_t) on its own wire only
    for length in (channel.LENGTH, 2 * channel.LENGTH):
        route = pulse.Route(dc=channel.dc_admittance(length), ac=pulse.route_admittance())
        h = pulse.far_end_transfer(75.0, pulse.C_PAD_F, 50.0, route=route)[0]
        want = 50.0 / (75.0 + channel.R_DC * length + 50.0)
        assert np.allclose(h, want * np.eye(channel.N_LINES), rtol=1e-12, atol=1e-15)

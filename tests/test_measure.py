"""Known answers for dahchord.measure: each test is tight enough to catch a factor of 2 or a swapped sign."""
import numpy as np
import pytest

from dahchord import measure as m

UI = 125e-12


def nrz_wave(bits, amp, t_edge, jitter, t0=0.0, dt=0.25e-12):
    """NRZ of +-amp with linear edges of full width t_edge centred on the UI boundaries; boundary k is
    moved by +jitter for even k and -jitter for odd k (deterministic jitter)."""
    t = np.arange(t0 - UI, t0 + (len(bits) + 1) * UI, dt)
    level = np.where(np.asarray(bits) == 1, amp, -amp)
    v = np.full(t.shape, level[0])
    for k in range(1, len(bits)):
        if level[k] == level[k - 1]:
            continue
        tc = t0 + k * UI + (jitter if k % 2 == 0 else -jitter)
        ramp = np.clip((t - tc) / (t_edge / 2), -1, 1)          # -1 .. 1 across the edge
        v = np.where(t >= tc - t_edge / 2, level[k - 1] + (level[k] - level[k - 1]) * (ramp + 1) / 2, v)
    return t, v


BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0])


def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert np.allclose(m.sample_at(t, v, [0.5, 1.5, 2.0]), [5.0, 20.0, 30.0])
    with pytest.raises(ValueError):
        m.sample_at(t, v, [2.1])
    with pytest.raises(ValueError):
        m.sample_at(t, v, [-0.1])
    with pytest.raises(ValueError):
        m.sample_at(t, v[:2], [0.5])
    with pytest.raises(ValueError):
        m.sample_at([2.0, 1.0, 0.0], v, [0.5])
    with pytest.raises(ValueError):
        m.sample_at(t, [0.0, np.nan, 1.0], [0.5])


def test_sine_eye_known_answer():
    # bits 1010..., v = A sin(pi (t - t0)/UI) + offset: h(phi) = 2 A sin(pi phi), best at 0.5,
    # open at every phase but 0: width 63/64.
    a, offset, t0 = 0.1, 0.02, 30e-12
    bits = np.arange(40) % 2 == 0
    t = np.linspace(0, t0 + 41 * UI, 20001)
    v = a * np.sin(np.pi * (t - t0) / UI) + offset
    eye = m.eye_opening(t, v, t0, UI, bits.astype(int))
    assert eye["height_v"] == pytest.approx(2 * a, rel=1e-3)
    assert eye["best_phase_ui"] == pytest.approx(0.5)
    assert eye["width_ui"] == pytest.approx(63 / 64)
    phi = np.arange(64) / 64
    assert np.allclose(eye["heights"], 2 * a * np.sin(np.pi * phi), atol=2e-4)


def test_nrz_eye_known_height_and_width():
    # amp 0.1 V: height 0.2 V; deterministic jitter +-0.1 UI: open for phi in (0.1, 0.9) -> j = 7..57,
    # width 51/64 = 0.797 UI.
    t, v = nrz_wave(BITS, 0.1, 30e-12, 0.1 * UI)
    eye = m.eye_opening(t, v, 0.0, UI, BITS)
    assert eye["height_v"] == pytest.approx(0.2, rel=1e-3)
    assert eye["width_ui"] == pytest.approx(51 / 64)
    assert 0.2 <= eye["best_phase_ui"] <= 0.8


def test_half_amplitude_and_wider_jitter_are_seen():
    t, v = nrz_wave(BITS, 0.05, 30e-12, 0.2 * UI)
    eye = m.eye_opening(t, v, 0.0, UI, BITS)
    assert eye["height_v"] == pytest.approx(0.1, rel=1e-3)
    assert eye["width_ui"] == pytest.approx(39 / 64)     # j = 13..51: phi in (0.2, 0.8)


def test_swapped_sign_closes_the_eye():
    t, v = nrz_wave(BITS, 0.1, 30e-12, 0.1 * UI)
    eye = m.eye_opening(t, -v, 0.0, UI, BITS)
    assert eye["height_v"] <= 0
    assert eye["width_ui"] == 0


def test_wrong_bits_close_the_eye():
    t, v = nrz_wave(BITS, 0.1, 30e-12, 0.1 * UI)
    eye = m.eye_opening(t, v, 0.0, UI, np.roll(BITS, 1))
    assert eye["width_ui"] < 0.5
    assert eye["height_v"] <= 0


@pytest.mark.parametrize("where", [0, -2])
def test_the_worst_one_sets_the_height_in_either_place(where):
    # one '1' UI sits at 0.03 V instead of 0.1 V: height = 0.03 + 0.1, wherever that UI is.
    bits = np.array([1, 0] * 10)
    ones = np.flatnonzero(bits == 1)
    low = ones[where]
    t = np.arange(0, 21 * UI, 0.5e-12)
    u = np.minimum((t // UI).astype(int), bits.size - 1)
    v = np.where(bits[u] == 1, 0.1, -0.1)
    v[u == low] = 0.03
    eye = m.eye_opening(t, v, 0.0, UI, bits)
    assert eye["height_v"] == pytest.approx(0.13)


def test_longest_run_wraps_around_the_ring():
    assert m._longest_cyclic_run([True, True, False, False, True, True, True]) == 5
    assert m._longest_cyclic_run([True, False, True, True, False, True]) == 2
    assert m._longest_cyclic_run([True] * 4) == 4
    assert m._longest_cyclic_run([False] * 4) == 0


def test_eye_rejects_garbled_input():
    t, v = nrz_wave(BITS, 0.1, 30e-12, 0.0)
    with pytest.raises(ValueError):
        m.eye_opening(t, v, 0.0, UI, np.ones(10, dtype=int))        # one class only
    with pytest.raises(ValueError):
        m.eye_opening(t, v, 0.0, UI, np.r_[BITS, 1, 0, 1, 0, 1])    # past the waveform's end
    with pytest.raises(ValueError):
        m.eye_opening(t, v, 0.0, UI, [0, 1, 2, 1])
    with pytest.raises(ValueError):
        m.eye_opening(t, v, 0.0, -UI, BITS)
    with pytest.raises(ValueError):
        m.eye_opening(t, np.full_like(v, np.nan), 0.0, UI, BITS)
    with pytest.raises(ValueError):
        m.eye_opening(t, v, 0.0, UI, [])


def test_common_lag_finds_a_planted_lag_with_planted_errors():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, size=(160, 5))
    received = np.zeros_like(sent)
    received[5:] = sent[:-5]                           # received[i] = sent[i - 5]
    received[40, 2] ^= 1
    received[90, 4] ^= 1
    lag, errors = m.common_lag(sent, received, range(0, 12))
    assert (lag, errors) == (5, 2)
    lag, errors = m.common_lag(sent, received, range(11, -1, -1))   # other order, same answer
    assert (lag, errors) == (5, 2)


def test_common_lag_finds_a_negative_lag():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, size=(100, 5))
    received = sent[3:]                               # received[i] = sent[i + 3]: lag -3
    assert m.common_lag(sent, received, range(-6, 7)) == (-3, 0)


def test_common_lag_ties_take_the_smallest():
    sent = np.tile([[1, 0, 1, 0, 1]], (20, 1))        # constant rows: every lag fits
    lag, errors = m.common_lag(sent, sent.copy(), [3, 1, 2])
    assert (lag, errors) == (1, 0)


def test_common_lag_rejects_garbled_input():
    s = np.zeros((10, 5), dtype=int)
    with pytest.raises(ValueError):
        m.common_lag(s, np.zeros((10, 4), dtype=int), [0])
    with pytest.raises(ValueError):
        m.common_lag(s, s, [0, 12])                    # no row overlaps both
    with pytest.raises(ValueError):
        m.common_lag(s, s + 2, [0])
    with pytest.raises(ValueError):
        m.common_lag(s, s, [])


def test_bit_errors():
    sent = np.array([[1, 0, 1], [0, 0, 1]])
    received = np.array([[1, 1, 1], [0, 0, 0]])
    assert m.bit_errors(sent, received) == (2, 6)
    assert m.bit_errors(received, sent) == (2, 6)
    with pytest.raises(ValueError):
        m.bit_errors(sent, received[:, :2])
    with pytest.raises(ValueError):
        m.bit_errors([], [])
    with pytest.raises(ValueError):
        m.bit_errors([0, np.nan], [0, 1])


def test_thevenin_of_a_known_source():
    # 0.7 V open, 75 ohm: 5 mA -> 0.325 V, 2 mA -> 0.55 V; either order.
    assert m.thevenin_resistance(0.325, 5e-3, 0.55, 2e-3) == pytest.approx(75.0)
    assert m.thevenin_resistance(0.55, 2e-3, 0.325, 5e-3) == pytest.approx(75.0)
    with pytest.raises(ValueError):                     # current taken into the terminal
        m.thevenin_resistance(0.325, -5e-3, 0.55, -2e-3)
    with pytest.raises(ValueError):
        m.thevenin_resistance(0.3, 1e-3, 0.4, 1e-3)
    with pytest.raises(ValueError):
        m.thevenin_resistance(0.3, np.nan, 0.4, 1e-3)


def test_return_loss():
    rl = m.return_loss_db([100.0, 25.0, 1e12, 50.0 + 0j])
    assert rl[0] == pytest.approx(20 * np.log10(3), abs=1e-9)     # 9.54 dB
    assert rl[0] == pytest.approx(9.542, abs=1e-3)
    assert rl[1] == pytest.approx(9.542, abs=1e-3)
    assert rl[2] == pytest.approx(0.0, abs=1e-9)
    assert np.isinf(rl[3])
    # 50 ohm in parallel with 200 fF at 4 GHz: |gamma| = |x / (2 + x)|, x = j w C z0
    z = 1 / (1 / 50 + 2j * np.pi * 4e9 * 200e-15)
    x = 2j * np.pi * 4e9 * 200e-15 * 50
    assert m.return_loss_db(z) == pytest.approx(-20 * np.log10(abs(x / (2 + x))))
    with pytest.raises(ValueError):
        m.return_loss_db([])
    with pytest.raises(ValueError):
        m.return_loss_db([np.nan])
    with pytest.raises(ValueError):
        m.return_loss_db([50.0], z0=0)


def test_delay_steps_monotonic_and_not():
    d = np.array([10, 12, 15, 14, 20]) * 1e-12
    s = m.delay_steps(d)
    assert s["range"] == pytest.approx(10e-12)
    assert s["step_max"] == pytest.approx(6e-12)
    assert s["step_min"] == pytest.approx(-1e-12)
    r = m.delay_steps(d[::-1])
    assert r["range"] == pytest.approx(-10e-12)
    assert r["step_max"] == pytest.approx(1e-12)
    assert r["step_min"] == pytest.approx(-6e-12)
    with pytest.raises(ValueError):
        m.delay_steps([1e-12])
    with pytest.raises(ValueError):
        m.delay_steps([1e-12, np.nan])


def test_energy_per_bit():
    assert m.energy_per_bit(23e-3, 40e9) == pytest.approx(0.575e-12)
    with pytest.raises(ValueError):
        m.energy_per_bit(-23e-3, 40e9)
    with pytest.raises(ValueError):
        m.energy_per_bit(23e-3, 0)


def test_read_wrdata_plain_named_single_and_complex(tmp_path):
    plain = tmp_path / "plain.txt"
    plain.write_text(" 0.0 1.0 0.0 2.0\n 1.0e-12 1.5 1.0e-12 2.5\n 2.0e-12 1.7 2.0e-12 2.9\n")
    x, a, b = m.read_wrdata(plain, 2)
    assert np.allclose(x, [0, 1e-12, 2e-12]) and np.allclose(a, [1, 1.5, 1.7]) and np.allclose(b, [2, 2.5, 2.9])
    named = tmp_path / "named.txt"
    named.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1.0e-12 1.5 2.5\n")
    x, a, b = m.read_wrdata(named, 2)
    assert np.allclose(b, [2, 2.5])
    ac = tmp_path / "ac.txt"
    ac.write_text(" 1e9 0.5 -0.5\n 2e9 0.25 -0.75\n")
    f, s = m.read_wrdata(ac, 1, complex_data=True)
    assert np.allclose(s, [0.5 - 0.5j, 0.25 - 0.75j])


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    " 0.0 1.0 0.0 2.0\n",                                 # one row
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n",                   # short row
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 x\n",                 # not a number
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.1 2.0\n",               # x columns disagree
    " 0.0 1.0 0.0 2.0 5.0\n 1.0 1.5 1.0 2.0 5.0\n",       # wrong width for two vectors
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        m.read_wrdata(p, 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(tmp_path / "none.txt", 1)

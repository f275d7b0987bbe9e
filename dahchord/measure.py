"""Measurements on simulated waveforms and tables: eyes, bit errors, impedance, return loss, delay steps,
energy, and the reader for ngspice `wrdata` files.

SI units throughout (s, V, A, ohm, W, J). Every function checks its input and raises ValueError on an
empty, non-finite, mismatched or garbled one: a measurement that cannot be made fails, it never returns
a stale or made-up figure.
"""
import numpy as np


def _finite_1d(x, name):
    """x as a non-empty finite 1-D float array, else ValueError."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or inf")
    return a


def _bit_array(x, name, ndim):
    """x as an int array of 0/1 with ndim dimensions, else ValueError."""
    a = np.asarray(x)
    if a.ndim != ndim or a.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-D array of bits, got shape {a.shape}")
    if a.dtype.kind not in "biuf" or not np.all((a == 0) | (a == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return a.astype(int)


def sample_at(t, v, times):
    """v(times) by linear interpolation of the waveform (t, v); t must rise (ngspice may repeat a time
    point at a breakpoint), and every requested time must lie within [t[0], t[-1]]."""
    t = _finite_1d(t, "t")
    v = _finite_1d(v, "v")
    if t.shape != v.shape:
        raise ValueError(f"t and v differ in length: {t.size} and {v.size}")
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t must rise over at least two points")
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times must be non-empty and finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"times {times.min():.4g}..{times.max():.4g} s lie outside the waveform "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def eye_opening(t, v, t0, ui, bits, n_phase=64):
    """Eye height and width of a differential waveform v(t) (V) against the bits it should carry.

    UI u spans [t0 + u ui, t0 + (u + 1) ui) and carries bits[u]. At phase phi = j / n_phase
    (j = 0 .. n_phase - 1) the samples are v(t0 + (u + phi) ui) and the opening is

        h(phi) = min_{u: bits[u] = 1} v  -  max_{u: bits[u] = 0} v     (V)

    Returns dict(height_v = max h, best_phase_ui = the phi of that maximum (the first if tied),
    width_ui = (longest cyclically contiguous run of phases with h > 0) / n_phase,
    heights = h at every phase). A closed eye gives height_v <= 0 and width_ui 0. Place t0 so the UI
    boundaries fall near the crossings: a phase is judged against the bit of its own UI.
    """
    bits = _bit_array(bits, "bits", 1)
    if bits.min() == bits.max():
        raise ValueError("bits must hold both 0 and 1 for an eye")
    ui = float(ui)
    t0 = float(t0)
    if not np.isfinite(ui) or ui <= 0 or not np.isfinite(t0):
        raise ValueError("ui must be positive and t0 finite")
    if int(n_phase) != n_phase or n_phase < 2:
        raise ValueError("n_phase must be an integer >= 2")
    n_phase = int(n_phase)
    phases = np.arange(n_phase) / n_phase
    u = np.arange(bits.size)
    times = t0 + (u[None, :] + phases[:, None]) * ui          # (phase, UI)
    samples = sample_at(t, v, times.ravel()).reshape(times.shape)
    ones, zeros = bits == 1, bits == 0
    heights = samples[:, ones].min(axis=1) - samples[:, zeros].max(axis=1)
    best = int(np.argmax(heights))
    return dict(height_v=float(heights[best]), best_phase_ui=float(phases[best]),
                width_ui=_longest_cyclic_run(heights > 0) / n_phase, heights=heights)


def longest_cyclic_run(flags):
    """(start, length) of the longest run of True in flags, read as a ring: the first such run after
    the first False, (0, n) when every flag is True and (0, 0) when none is."""
    flags = np.asarray(flags, dtype=bool)
    if flags.all():
        return 0, flags.size
    if not flags.any():
        return 0, 0
    start = int(np.argmin(flags))                   # a False: unroll the ring from here
    ring = np.roll(flags, -start)
    best = longest = run = 0
    for i, f in enumerate(ring):
        run = run + 1 if f else 0
        if run > longest:
            longest, best = run, i - run + 1
    return (start + best) % flags.size, longest


def _longest_cyclic_run(flags):
    """Length of the longest run of True in flags, read as a ring."""
    return longest_cyclic_run(flags)[1]


def common_lag(sent, received, lags):
    """The one latency, common to all five subchannels, that best aligns received bits with sent ones.

    received[i] is compared with sent[i - lag]. So that every lag is judged on the same number of bits,
    the errors are counted over the rows i that overlap for every lag in lags:
        max(0, max(lags)) <= i < min(len(received), len(sent) + min(lags)).
    Returns (lag, errors): the lag with the fewest errors (ties: the smallest lag) and its error count
    over those rows. Raises ValueError if the lags leave no common row.
    """
    sent = _bit_array(sent, "sent", 2)
    received = _bit_array(received, "received", 2)
    if sent.shape[1] != received.shape[1]:
        raise ValueError(f"sent and received differ in columns: {sent.shape} and {received.shape}")
    lags = np.asarray(lags)
    if lags.ndim != 1 or lags.size == 0 or lags.dtype.kind not in "iu":
        raise ValueError("lags must be a non-empty 1-D sequence of integers")
    lo = max(0, int(lags.max()))
    hi = min(received.shape[0], sent.shape[0] + int(lags.min()))
    if hi <= lo:
        raise ValueError(f"lags {lags.min()}..{lags.max()} leave no row compared")
    rows = np.arange(lo, hi)
    best = None
    for lag in sorted(int(x) for x in lags):
        errors = int(np.sum(received[rows] != sent[rows - lag]))
        if best is None or errors < best[1]:
            best = (lag, errors)
    return best


def bit_errors(sent, received):
    """(errors, bits_compared) of two equal-shaped bit arrays (any number of dimensions)."""
    s = np.asarray(sent)
    r = np.asarray(received)
    if s.shape != r.shape:
        raise ValueError(f"sent and received differ in shape: {s.shape} and {r.shape}")
    s = _bit_array(s, "sent", s.ndim)
    r = _bit_array(r, "received", r.ndim)
    return int(np.sum(s != r)), int(s.size)


def thevenin_resistance(v1, i1, v2, i2):
    """Source resistance from two operating points (V, A) of v = v_open - R i, i the current flowing
    OUT of the source's terminal into its load:  R = (v1 - v2) / (i2 - i1)  (ohm).
    Raises ValueError for equal currents, or a resistance <= 0 (a current taken into the terminal)."""
    v1, i1, v2, i2 = (float(x) for x in (v1, i1, v2, i2))
    if not all(np.isfinite([v1, i1, v2, i2])):
        raise ValueError("operating points must be finite")
    if i1 == i2:
        raise ValueError("the two operating points carry the same current")
    r = (v1 - v2) / (i2 - i1)
    if r <= 0:
        raise ValueError(f"source resistance {r:.4g} ohm <= 0: is the current taken out of the terminal?")
    return r


def return_loss_db(z, z0=50.0):
    """Return loss RL = -20 log10 |(z - z0) / (z + z0)| (dB) of impedances z (ohm, complex allowed).
    z = z0 gives inf; an open (z -> inf) gives 0 dB."""
    z = np.asarray(z, dtype=complex)
    if z.size == 0 or not np.all(np.isfinite(z)):
        raise ValueError("z must be non-empty and finite")
    if not np.isfinite(z0) or z0 <= 0:
        raise ValueError("z0 must be a positive resistance")
    gamma = np.abs((z - z0) / (z + z0))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(gamma)


def delay_steps(delays):
    """Range and steps of a delay line, delays (s) in code order 0 .. N-1:
    range = d[N-1] - d[0]; steps d[k+1] - d[k], step_max their largest, step_min their smallest (a
    negative step_min means the line goes backwards somewhere)."""
    d = _finite_1d(delays, "delays")
    if d.size < 2:
        raise ValueError("need delays at two codes at least")
    steps = np.diff(d)
    return dict(range=float(d[-1] - d[0]), step_max=float(steps.max()), step_min=float(steps.min()))


def energy_per_bit(avg_power_w, bit_rate):
    """Energy per delivered bit E = P / bit_rate (J/bit), P the average power drawn (W, >= 0)."""
    p, r = float(avg_power_w), float(bit_rate)
    if not np.isfinite(p) or not np.isfinite(r) or r <= 0:
        raise ValueError("power must be finite and bit rate positive")
    if p < 0:
        raise ValueError(f"power {p:.4g} W < 0: is the supply current's sign taken as drawn?")
    return p / r


def read_wrdata(path, n_vectors, complex_data=False):
    """Read an ngspice `wrdata` file of n_vectors vectors: returns (x, y1, ..., yn) as arrays.

    The file holds, a line per point, the columns x1 y1 x2 y2 ... (x re im per vector for complex
    data, as written after an ac analysis; then each y is complex), or x y1 y2 ... when
    `wr_singlescale` was set; an optional first line of names (`wr_vecnames`) is skipped. Raises
    ValueError on a file with fewer than two points, a row of another width, text that is not a
    number, or x columns that disagree.
    """
    n = int(n_vectors)
    if n < 1:
        raise ValueError("n_vectors must be >= 1")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]                                   # vector names
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    widths = {len(ln) for ln in lines}
    if len(widths) != 1:
        raise ValueError(f"{path}: rows of different widths {sorted(widths)}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as e:
        raise ValueError(f"{path}: not a table of numbers ({e})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")
    per = 3 if complex_data else 2
    width = data.shape[1]
    if width == n * per:
        xs = data[:, ::per]
        cols = [data[:, per * k + 1:per * k + per] for k in range(n)]
    elif width == 1 + n * (per - 1):
        xs = data[:, :1]
        cols = [data[:, 1 + (per - 1) * k:1 + (per - 1) * (k + 1)] for k in range(n)]
    else:
        raise ValueError(f"{path}: {width} columns do not hold {n} vectors")
    x = xs[:, 0]
    scale = np.max(np.abs(x)) or 1.0
    if np.any(np.abs(xs - x[:, None]) > 1e-6 * scale):
        raise ValueError(f"{path}: the x columns disagree")
    ys = [c[:, 0] + 1j * c[:, 1] if complex_data else c[:, 0] for c in cols]
    return (x, *ys)


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False

import copy

import numpy as np

from dahchord import codebook, lanemodel, measure, pulse

BER_TARGET = 1e-12
N_PER_UI = 128                  # time points a UI on the eye's grid
N_CENTRE_PER_UI = 16            # time points a UI of the search for the eye's centre
V_STEP = 0.1e-3                 # V, voltage bin of the ISI distribution
N_JITTER_SIGMA = 6
PMF_FLOOR = 1e-15
WORD_UI = 16

# At slip s of the logic's word alignment, sampler j of RX cycle m decides UI 4 m + j + SLIP_LEAD_UI - s
# modulo a word. The 12-UI offset is set by the logic bench, whose Link gives RX cycles zeros until 48 UI are
# pushed and so puts RX cycle m at raw position 4 m + 44.
SLIP_LEAD_UI = 12


# --- PULSES AND CURSORS ----------------------------------------------------------------------------

def pulse_at(params, times_s):
    """h_v[k][w](t) (V) at arbitrary times by linear interpolation, zero outside the stored span;
    shape (5, 8) + times.shape."""
    h = np.asarray(params["pulse"]["h_v"], dtype=float)
    index = (np.asarray(times_s, dtype=float) - params["pulse"]["t0_s"]) / params["pulse"]["dt_s"]
    n = h.shape[2]
    lo = np.clip(np.floor(index).astype(int), 0, n - 2)
    frac = np.clip(index - lo, 0.0, 1.0)
    valid = (index >= 0) & (index <= n - 1)
    return (h[:, :, lo] * (1 - frac) + h[:, :, lo + 1] * frac) * valid


def level_scale(params, pu, pd):
    """Outer level of the driver at codes pu, pd against the pulses' reference, (l(+1) - l(-1)) / 2."""
    plus1, _, _, minus1 = lanemodel.levels(params["driver"], pu, pd, params["vdd_v"],
                                           params["pulse"]["r_term_ohm"], params["pulse"]["z_source_ohm"])
    return (plus1 - minus1) / 2


def common_mode_gain(params, k):
    """Lowest gain of comparator k over the 32 codewords, relative to its gain at vtt, from each
    codeword's settled input common mode cm = sum_w l_w sum_n h_cm[k][w][n] dt / UI and the MIC's gain
    at vtt - 100 mV, vtt, vtt + 100 mV. The statistical eye takes every cursor at this gain."""
    h_cm = np.asarray(params["pulse"]["h_cm_v"], dtype=float)[k, :6]
    settled = h_cm.sum(axis=1) * params["pulse"]["dt_s"] / params["ui_s"]
    cm = codebook.codebook() @ settled
    g = np.asarray(params["mic"][k]["gain_cm"], dtype=float)
    return float(np.min(np.interp(cm, lanemodel.CM_POINTS_V, g / g[1])))


def cursors(params, k, times_s, pu, pd):
    """Cursors c[t, m, u] (V) of subchannel m's symbol s_m = +-1 sent u UI before the decided UI, at
    comparator k sampled at times_s after the decided UI's switching instant:

        c_km(t) = g_cm a sum_w M[w][m] h_v[k][w](t),   M the code matrix, a the outer level scale."""
    ui = params["ui_s"]
    times_s = np.asarray(times_s, dtype=float)
    span = params["pulse"]["t0_s"] + len(params["pulse"]["h_v"][0][0]) * params["pulse"]["dt_s"]
    lags = np.arange(-1, int(np.ceil(span / ui)) + 1)
    h = pulse_at(params, times_s[:, None] - lags[None, :] * ui)[k, :6]          # (w, t, u)
    scale = level_scale(params, pu, pd) * common_mode_gain(params, k)
    return scale * np.einsum("wm,wtu->tmu", codebook.CODE_MATRIX, h), lags


def clock_crosstalk_v(params, k, times_s, parity):
    """Crosstalk (V) of the forwarded clock onto comparator k at times_s after the switching instant
    of a UI of the given parity (0: ckp at +1 in that UI): sum_u (-1)^(u + parity) (h_ckp - h_ckn)."""
    ui = params["ui_s"]
    times_s = np.asarray(times_s, dtype=float)
    span = params["pulse"]["t0_s"] + len(params["pulse"]["h_v"][0][0]) * params["pulse"]["dt_s"]
    lags = np.arange(-1, int(np.ceil(span / ui)) + 1)
    h = pulse_at(params, times_s[:, None] - lags[None, :] * ui)[k]
    sign = (-1.0) ** (lags + parity)
    return np.sum((h[6] - h[7]) * sign[None, :], axis=1)


def peak_time_s(params, k):
    """Time (s) of the largest main cursor of subchannel k at its own comparator."""
    h = np.asarray(params["pulse"]["h_v"], dtype=float)[k, :6]
    main = codebook.CODE_MATRIX[:, k] @ h
    return params["pulse"]["t0_s"] + int(np.argmax(np.abs(main))) * params["pulse"]["dt_s"]


# --- DISTRIBUTIONS ---------------------------------------------------------------------------------

def isi_cdf(cursor_v, noise_v_rms, v_step=V_STEP):
    """CDF of X = sum_i s_i c_i + n on a voltage grid, s_i = +-1 with equal odds and independent,
    n Gaussian of noise_v_rms, from its characteristic function

        phi(w) = prod_i cos(w c_i) exp(-sigma^2 w^2 / 2).

    cursor_v: (T, n) cursors at T sampling times. Returns (v (N,), cdf (T, N)), cdf[t, i] = P(X <= v_i).
    Each bin's mass is the density at its centre times the step, so the CDF is taken at the bins'
    upper edges."""
    cursor_v = np.atleast_2d(np.asarray(cursor_v, dtype=float))
    reach = np.abs(cursor_v).sum(axis=1).max() + 12 * noise_v_rms + 20 * v_step
    n = int(2 ** np.ceil(np.log2(2 * reach / v_step)))
    omega = 2 * np.pi * np.fft.rfftfreq(n, v_step)
    phi = np.exp(-0.5 * (noise_v_rms * omega) ** 2)[None, :].repeat(cursor_v.shape[0], axis=0)
    for i in range(cursor_v.shape[1]):
        phi *= np.cos(omega[None, :] * cursor_v[:, i:i + 1])

    # Grid centred on zero: sample j is at v = (j - n/2) v_step.
    shift = np.exp(1j * omega * (n // 2) * v_step)
    pmf = np.fft.irfft(phi * shift[None, :], n, axis=1)

    # Drop bins under PMF_FLOOR: the FFT's round-off (about 1e-17 a bin) would otherwise add up over
    # thousands of bins to a false tail near 1e-13.
    pmf = np.where(pmf < PMF_FLOOR, 0.0, pmf)
    pmf /= pmf.sum(axis=1, keepdims=True)
    v = (np.arange(n) - n // 2 + 0.5) * v_step
    return v, np.cumsum(pmf, axis=1) + 1e-300


def cdf_at(v, cdf, x):
    """P(X <= x) for each row of cdf at the row's own point x (T,), log-linear between grid points
    (the tails are near-exponential)."""
    x = np.asarray(x, dtype=float)
    index = np.clip((x - v[0]) / (v[1] - v[0]), 0, v.size - 1)
    lo = np.clip(np.floor(index).astype(int), 0, v.size - 2)
    frac = index - lo
    rows = np.arange(cdf.shape[0])
    return np.exp(np.log(cdf[rows, lo]) * (1 - frac) + np.log(cdf[rows, lo + 1]) * frac)


def bit_error_rate(main_v, v, cdf, threshold_v):
    """BER at each sampling time for a decision s m + X + y > 0 (bit 1), symmetric X:

        BER = (P(X < -m - y) + P(X < -m + y)) / 2,   m the main cursor, y the threshold offset (V)."""
    return 0.5 * (cdf_at(v, cdf, -main_v - threshold_v) + cdf_at(v, cdf, -main_v + threshold_v))


def with_jitter(times_s, ber, rj_s_rms):
    """BER averaged over a Gaussian sampling-time error of rj_s_rms on a uniform time grid:
    BER_j(t) = sum_tau w(tau) BER(t - tau), the window held at the grid's ends."""
    if rj_s_rms <= 0:
        return ber
    dt = times_s[1] - times_s[0]
    half = int(np.ceil(N_JITTER_SIGMA * rj_s_rms / dt))
    tau = np.arange(-half, half + 1) * dt
    weight = np.exp(-0.5 * (tau / rj_s_rms) ** 2)
    weight /= weight.sum()
    padded = np.concatenate([np.full(half, ber[0]), ber, np.full(half, ber[-1])])
    return np.convolve(padded, weight, mode="valid")


# --- SAMPLING POINTS -------------------------------------------------------------------------------

def residual_offsets_v(params, trims):
    """Offset (V) left at each sampler i = 4 k + j after trim: offset[i] + (trim[i] - 64) step[i]."""
    s = params["sampler"]
    return np.asarray(s["offset_v"]) + (np.asarray(trims, dtype=float) - lanemodel.TRIM_MID) * np.asarray(s["trim_step_v"])


def offset_trims(params):
    """Trim codes at each sampler's 50 % toggle point at zero input, 64 - round(offset / step), in 0..127."""
    s = params["sampler"]
    codes = lanemodel.TRIM_MID - np.round(np.asarray(s["offset_v"]) / np.asarray(s["trim_step_v"]))
    return np.clip(codes, 0, 127).astype(int)


def sampling_times_s(params, delay_code, divider_phase=0):
    """Decision time of each phase j (s) after the switching instant of the UI that p0 of RX cycle 0
    opens on: t_arrival + t_p0[code] + phase[j] + t_aperture + (j + 2 divider_phase) UI."""
    c, s = params["clock"], params["sampler"]
    return (c["t_arrival_s"] + c["t_p0_s"][delay_code] + np.asarray(c["phase_s"]) + s["t_aperture_s"]
            + (np.arange(4) + 2 * divider_phase) * params["ui_s"])


def check_slip(slip):
    """slip itself when it is None (no trained slip) or a whole number in 0..15, else ValueError."""
    if slip is None:
        return None
    if isinstance(slip, (bool, np.bool_)) or not isinstance(slip, (int, np.integer)) or not 0 <= slip < WORD_UI:
        raise ValueError(f"slip {slip!r} is not a whole number of UI in 0..{WORD_UI - 1}")
    return int(slip)


def decided_ui_time_s(t_sample_s, phase, centre_s, ui_s, slip=None):
    """Sampling times of one phase (0..3; s after the switching instant of the first UI, as
    sampling_times_s gives them) measured from the switching instant of the UI each decides. With a
    trained slip that UI is the logic's, phase + SLIP_LEAD_UI - slip modulo a word, the word taken
    whose frame puts the point nearest the eye's centre centre_s (s, in the decided UI's frame).
    Without one it is the UI whose eye centre lies nearest. Returns (t, UI index); t_sample_s may be
    an array."""
    t = np.asarray(t_sample_s, dtype=float)
    slip = check_slip(slip)
    if slip is None:
        n = np.round((t - centre_s) / ui_s).astype(int)
    else:
        if phase not in range(4):
            raise ValueError(f"phase {phase!r} outside 0..3")
        lead = phase + SLIP_LEAD_UI - slip
        n = lead + WORD_UI * np.round((t - lead * ui_s - centre_s) / (WORD_UI * ui_s)).astype(int)
    return t - n * ui_s, n


def inside(eye, t):
    """Whether times t (s, decided UI's frame) lie on the eye's time grid."""
    return (np.asarray(t) >= eye["times_s"][0]) & (np.asarray(t) <= eye["times_s"][-1])


# --- EYE -------------------------------------------------------------------------------------------

def eye_centre_s(params, k, pu, pd, target=BER_TARGET):
    """Centre (s) of subchannel k's statistical eye at zero threshold offset, jitter included: the
    middle of the longest span with BER at most target, else the time of least BER. The search covers
    the main cursor's span above half its largest value and one UI either side, on a coarse grid."""
    ui = params["ui_s"]
    h = np.asarray(params["pulse"]["h_v"], dtype=float)[k, :6]
    main = np.abs(codebook.CODE_MATRIX[:, k] @ h)
    strong = params["pulse"]["t0_s"] + np.nonzero(main >= 0.5 * main.max())[0] * params["pulse"]["dt_s"]
    step = ui / N_CENTRE_PER_UI
    times = np.arange(strong[0] - ui, strong[-1] + ui + step / 2, step)
    ber = bathtub(params, statistical_eye(params, k, times, pu, pd), 0.0)

    # Longest passing span
    good = np.concatenate([[False], ber <= target, [False]])
    edges = np.flatnonzero(np.diff(good.astype(int)))
    if edges.size == 0:
        return float(times[int(np.argmin(ber))])
    first, stop = max(zip(edges[::2], edges[1::2]), key=lambda run: run[1] - run[0])
    return float(0.5 * (times[first] + times[stop - 1]))


def statistical_eye(params, k, times, pu, pd):
    """The main cursor m(t) (V) of subchannel k, the ISI, crosstalk and noise CDF per time, and the
    clock's crosstalk per UI parity, at times (s after the decided UI's switching instant)."""
    c, lags = cursors(params, k, times, pu, pd)
    main = c[:, k, list(lags).index(0)].copy()
    c[:, k, list(lags).index(0)] = 0.0
    flat = c.reshape(times.size, -1)
    flat = flat[:, np.abs(flat).max(axis=0) > 1e-7]
    v, cdf = isi_cdf(flat, params["noise_v_rms"])
    clock = np.stack([clock_crosstalk_v(params, k, times, parity) for parity in (0, 1)])
    return dict(k=k, times_s=times, main_v=main, v=v, cdf=cdf, clock_v=clock)


def subchannel_eye(params, k, pu, pd, n_per_ui=N_PER_UI):
    """The statistical eye of subchannel k over two UI about its centre (eye_centre_s): times (s),
    the main cursor m(t) (V), the ISI, crosstalk and noise CDF per time, the clock's crosstalk per UI
    parity, the centre and the main cursor's peak (s)."""
    ui = params["ui_s"]
    centre = eye_centre_s(params, k, pu, pd)
    times = centre + (np.arange(2 * n_per_ui + 1) / n_per_ui - 1) * ui
    return statistical_eye(params, k, times, pu, pd) | dict(centre_s=centre, peak_s=peak_time_s(params, k))


def bathtub(params, eye, threshold_v):
    """BER against sampling time (jitter included) at a threshold offset, the worse clock parity.
    The offset acts at the MIC output, so it is taken back through the MIC's compression f:
    f(x) + y > 0 exactly when x > -f^-1(y)."""
    mic = params["mic"][eye["k"]]
    ber = np.maximum(*[bit_error_rate(eye["main_v"], eye["v"], eye["cdf"],
                                      lanemodel.expand(threshold_v + clk, mic))
                       for clk in eye["clock_v"]])
    return with_jitter(eye["times_s"], ber, params["rj_s_rms"])


def ber_map(params, eye, thresholds_v):
    """Estimated BER over sampling time and threshold offset, (n_threshold, n_time), jitter included:
    the statistical eye whose 1e-12 level is the contour."""
    return np.array([bathtub(params, eye, y) for y in np.asarray(thresholds_v, dtype=float)])


def contour_edges_s(times_s, ber, t_sample_s, target=BER_TARGET):
    """Times (s) where BER(t) first exceeds target to the left and to the right of t_sample_s, by
    linear interpolation of log10 BER. (t_sample, t_sample) if the point itself is above target.
    ValueError if an edge lies outside the grid."""
    log_ber = np.log10(np.maximum(ber, 1e-300))
    log_target = np.log10(target)
    if np.interp(t_sample_s, times_s, log_ber) > log_target:
        return t_sample_s, t_sample_s
    above = log_ber > log_target
    i = int(np.searchsorted(times_s, t_sample_s))
    left = np.nonzero(above[:i])[0]
    right = np.nonzero(above[i:])[0]
    if left.size == 0 or right.size == 0:
        raise ValueError("the 1e-12 contour does not close inside the eye's time window")
    a = left[-1]
    b = i + right[0]

    def crossing(p, q):
        return times_s[p] + (log_target - log_ber[p]) * (times_s[q] - times_s[p]) / (log_ber[q] - log_ber[p])
    return crossing(a, a + 1), crossing(b - 1, b)


def subchannel_eyes(params, pu, pd, n_per_ui=N_PER_UI):
    """The five subchannels' statistical eyes (subchannel_eye) at driver codes pu, pd."""
    return [subchannel_eye(params, k, pu, pd, n_per_ui) for k in range(5)]


def horizontal_margin_ui(params, codes, divider_phase=0, eyes=None):
    """Horizontal margin at 1e-12 of every sampler at the trained codes: twice the shorter distance
    from its sampling point to the edges of the 1e-12 contour at its own residual offset (UI). Each
    sampler decides the UI of the trained slip (codes["slip"], found at this divider phase), or
    without one the UI whose eye centre lies nearest; a point off the eye's grid has no margin.
    Returns dict(worst_ui, worst_sampler, per_sampler (20,), sample_ui (20,) the sampling point in
    the decided UI's frame, edges_ui (20, 2))."""
    ui = params["ui_s"]
    slip = check_slip(codes.get("slip"))
    eyes = eyes or subchannel_eyes(params, codes["pu"], codes["pd"])
    t_phase = sampling_times_s(params, codes["delay_code"], divider_phase)
    residual = residual_offsets_v(params, codes["trims"])
    margin = np.zeros(20)
    point = np.zeros(20)
    edges = np.zeros((20, 2))
    for k in range(5):
        for j in range(4):
            i = 4 * k + j
            t, _ = decided_ui_time_s(t_phase[j], j, eyes[k]["centre_s"], ui, slip)
            point[i] = t / ui
            if not inside(eyes[k], t):
                edges[i] = (point[i], point[i])
                continue
            tub = bathtub(params, eyes[k], residual[i])
            left, right = contour_edges_s(eyes[k]["times_s"], tub, t)
            margin[i] = 2 * min(t - left, right - t) / ui
            edges[i] = (left / ui, right / ui)
    worst = int(np.argmin(margin))
    return dict(worst_ui=float(margin[worst]), worst_sampler=worst, per_sampler=margin, sample_ui=point,
                edges_ui=edges)


def passing_codes(params, pu, pd, trims, divider_phase=0, target=BER_TARGET, eyes=None, slip=None):
    """For each delay code, whether every sampler's estimated BER at its sampling point (jitter
    included) is at most target, each sampler framed as in horizontal_margin_ui: on the UI of slip,
    or without one on the UI whose eye centre lies nearest. Returns a boolean array (64,)."""
    slip = check_slip(slip)
    eyes = eyes or subchannel_eyes(params, pu, pd)
    residual = residual_offsets_v(params, trims)
    t_phase = np.array([sampling_times_s(params, code, divider_phase) for code in range(64)])   # (code, j)
    ok = np.ones(64, dtype=bool)
    for k in range(5):
        for j in range(4):
            tub = np.log10(np.maximum(bathtub(params, eyes[k], residual[4 * k + j]), 1e-300))
            t, _ = decided_ui_time_s(t_phase[:, j], j, eyes[k]["centre_s"], params["ui_s"], slip)
            ok &= inside(eyes[k], t) & (np.interp(t, eyes[k]["times_s"], tub) <= np.log10(target))
    return ok


def centre_code(passing):
    """The centre of the longest run of passing codes that touches neither end, else of the longer
    run touching an end; None when no code passes."""
    passing = np.asarray(passing, dtype=bool)
    runs = []
    start = None
    for code, flag in enumerate(list(passing) + [False]):
        if flag and start is None:
            start = code
        elif not flag and start is not None:
            runs.append((start, code - 1))
            start = None
    if not runs:
        return None
    inner = [r for r in runs if r[0] > 0 and r[1] < passing.size - 1]
    pool = inner or runs
    first, last = max(pool, key=lambda r: r[1] - r[0])
    return (first + last) // 2


def vertical_eye_v(params, codes, divider_phase=0, target=BER_TARGET, eyes=None):
    """Vertical opening (V) at 1e-12 at each sampler's trained sampling time (jitter left out): the
    span of thresholds y at the MIC output with BER(y) <= target, each taken back through the MIC's
    compression. Each sampler is framed as in horizontal_margin_ui, and a point off the eye's grid
    has no opening. Returns dict(worst_v, per_sampler (20,))."""
    slip = check_slip(codes.get("slip"))
    eyes = eyes or subchannel_eyes(params, codes["pu"], codes["pd"])
    t_phase = sampling_times_s(params, codes["delay_code"], divider_phase)
    out = np.zeros(20)
    y = np.arange(-0.3, 0.3, 0.02e-3)
    for k in range(5):
        eye = eyes[k]
        for j in range(4):
            t, _ = decided_ui_time_s(t_phase[j], j, eye["centre_s"], params["ui_s"], slip)
            if not inside(eye, t):
                continue
            n = int(np.argmin(np.abs(eye["times_s"] - t)))
            log_cdf = np.log(eye["cdf"][n])
            main = eye["main_v"][n]

            def cdf(x):
                return np.exp(np.interp(x, eye["v"], log_cdf))
            mic = params["mic"][k]
            ber = np.maximum(*[0.5 * (cdf(-main - lanemodel.expand(y + clk[n], mic))
                                      + cdf(-main + lanemodel.expand(y + clk[n], mic))) for clk in eye["clock_v"]])
            good = y[ber <= target]
            out[4 * k + j] = good.max() - good.min() if good.size else 0.0
    return dict(worst_v=float(out.min()), per_sampler=out)


# --- DETERMINISTIC EYE -----------------------------------------------------------------------------

def comparator_waveforms(params, bits, pu, pd):
    """Noiseless comparator outputs v_k(t) (V) over one period of the subchannel bits (n, 5) sent
    periodically, with the driver's four levels at pu, pd, the clock pair toggling, each MIC's gain
    against its input common mode and its compression f_k, by circular convolution of the wire
    levels with the pulses:

        v_k(t) = f_k(g_k(cm_k(t)) sum_w sum_u l_w[u] h_v[k][w](t - u UI)),  t = 0 at UI 0's switching instant.

    Returns (t (16 n,), v (5, 16 n)) on the pulse grid."""
    bits = np.asarray(bits, dtype=int)
    n = bits.shape[0]
    table = lanemodel.levels(params["driver"], pu, pd, params["vdd_v"], params["pulse"]["r_term_ohm"],
                             params["pulse"]["z_source_ohm"])
    ideal = np.array([1.0, 1 / 3, -1 / 3, -1.0])
    words = codebook.codeword(bits)
    level = np.array(table)[np.argmin(np.abs(words[..., None] - ideal), axis=-1)]
    clock = np.where(np.arange(n) % 2 == 0, table[0], table[3])
    wires = np.concatenate([level, clock[:, None], (table[0] + table[3] - clock)[:, None]], axis=1)

    dt, ui = params["pulse"]["dt_s"], params["ui_s"]
    steps = int(round(ui / dt))
    if abs(steps * dt - ui) > 1e-3 * dt:
        raise ValueError("the pulse grid must hold a whole number of samples a UI")
    period = n * steps
    impulses = np.zeros((8, period))
    impulses[:, ::steps] = wires.T
    lead = int(round(-params["pulse"]["t0_s"] / dt))

    def folded(h):
        """Pulses wrapped onto one period, sample 0 at t = 0."""
        h = np.roll(np.pad(h, ((0, 0), (0, 0), (0, (-h.shape[2]) % period))), -lead, axis=2)
        return h.reshape(5, 8, -1, period).sum(axis=2)
    spectrum = np.fft.rfft(impulses, axis=1)
    v = np.fft.irfft(np.einsum("kwf,wf->kf", np.fft.rfft(folded(np.asarray(params["pulse"]["h_v"])), axis=2),
                               spectrum), period, axis=1)
    cm = np.fft.irfft(np.einsum("kwf,wf->kf", np.fft.rfft(folded(np.asarray(params["pulse"]["h_cm_v"])), axis=2),
                                spectrum), period, axis=1)
    cm = np.clip(cm, lanemodel.CM_POINTS_V[0], lanemodel.CM_POINTS_V[2])
    for k in range(5):
        g = np.asarray(params["mic"][k]["gain_cm"], dtype=float)
        v[k] = lanemodel.compress(v[k] * np.interp(cm[k], lanemodel.CM_POINTS_V, g / g[1]), params["mic"][k])
    return np.arange(period) * dt, v


def deterministic_eye(params, bits, pu, pd, n_eye=None):
    """Noiseless eye height (V) and width (UI) of each subchannel on the periodic sequence bits (n, 5),
    measured as the transistor lane's eye is (dahchord.measure.eye_opening) over its first n_eye UIs
    (default all), each UI's window opening half a UI before its main cursor's peak. Returns
    dict(height_v (5,), width_ui (5,))."""
    bits = np.asarray(bits, dtype=int)
    n_eye = bits.shape[0] if n_eye is None else n_eye
    if not isinstance(n_eye, (int, np.integer)) or not 0 < n_eye <= bits.shape[0]:
        raise ValueError(f"an eye over {n_eye!r} UIs of a {bits.shape[0]}-UI sequence")
    t, v = comparator_waveforms(params, bits, pu, pd)
    ui = params["ui_s"]
    span = bits.shape[0] * ui
    heights, widths = np.zeros(5), np.zeros(5)
    for k in range(5):
        t0 = (peak_time_s(params, k) - ui / 2) % span
        eye = measure.eye_opening(np.concatenate([t, t + span]), np.concatenate([v[k], v[k]]), t0, ui,
                                  bits[:n_eye, k])
        heights[k], widths[k] = eye["height_v"], eye["width_ui"]
    return dict(height_v=heights, width_ui=widths)


def agreement_pct(model_height_v, transistor_height_v):
    """|model - transistor| / transistor eye height in %, worst subchannel. Returns (worst %, index)."""
    m = np.asarray(model_height_v, dtype=float)
    x = np.asarray(transistor_height_v, dtype=float)
    if m.shape != (5,) or x.shape != (5,) or not np.all(np.isfinite(m)) or not np.all(np.isfinite(x)):
        raise ValueError("agreement takes five finite eye heights from each side")
    if np.any(x <= 0):
        raise ValueError("a transistor eye is closed: the agreement figure is undefined")
    err = 100 * np.abs(m - x) / x
    worst = int(np.argmax(err))
    return float(err[worst]), worst


# --- WORST PATTERN ---------------------------------------------------------------------------------

def worst_pattern(params, k, t_sample_s, pu, pd, n_before=8, n_after=1):
    """The short bit sequence (n, 5) that closes subchannel k's eye most at the sampling time
    t_sample_s (s after the decided UI's switching instant): a decided 1 then a decided 0, each with
    every other symbol set against it, s_m[u] = -s_k sign(c_km(t - u UI)), for the n_before UIs before
    and n_after after the decided one. Returns (bits, the row indices of the two decided UIs)."""
    c, lags = cursors(params, k, np.array([t_sample_s]), pu, pd)
    c = c[0]
    span = list(range(-n_after, n_before + 1))
    block = np.zeros((len(span), 5), dtype=int)
    for row, u in enumerate(reversed(span)):
        col = list(lags).index(u)
        for m in range(5):
            if m == k and u == 0:
                block[row, m] = 1
            else:
                block[row, m] = int(c[m, col] < 0)
    decided = n_before
    bits = np.concatenate([block, 1 - block])
    return bits, [decided, len(span) + decided]


def worst_sequence(params, codes, n_before=4, n_after=1, divider_phase=0):
    """Bits (n, 5) to append to a test sequence: for each subchannel in turn, its worst short pattern
    (worst_pattern) at the sampling time of its phase with the least margin. Returns (bits, the rows
    of the decided UIs, two a subchannel)."""
    eyes = subchannel_eyes(params, codes["pu"], codes["pd"])
    margin = horizontal_margin_ui(params, codes, divider_phase, eyes=eyes)
    blocks, decided, row = [], [], 0
    for k in range(5):
        i = 4 * k + int(np.argmin(margin["per_sampler"][4 * k:4 * k + 4]))
        bits, rows = worst_pattern(params, k, margin["sample_ui"][i] * params["ui_s"], codes["pu"], codes["pd"],
                                   n_before, n_after)
        blocks.append(bits)
        decided += [row + r for r in rows]
        row += bits.shape[0]
    return np.concatenate(blocks), decided


# --- FIGURES ---------------------------------------------------------------------------------------

def figures(params, codes, divider_phase=0):
    """The model's figures at trained codes: 1e-12 horizontal margin (UI) and vertical eye (mV),
    worst sampler, and each subchannel's worst margin."""
    eyes = subchannel_eyes(params, codes["pu"], codes["pd"])
    margin = horizontal_margin_ui(params, codes, divider_phase, eyes=eyes)
    vertical = vertical_eye_v(params, codes, divider_phase, eyes=eyes)
    out = {"model_hmargin_ui": margin["worst_ui"], "model_hmargin_sampler": margin["worst_sampler"],
           "model_veye_mv": 1e3 * vertical["worst_v"]}
    for k in range(5):
        out[f"model_hmargin_sc{k}_ui"] = float(margin["per_sampler"][4 * k:4 * k + 4].min())
    return out


def nominal_codes(params, divider_phase=0):
    """Codes the logic would reach on params: driver codes nearest 75 ohm, trims at the toggle points,
    the delay code at the centre of the model's passing window (None if no code passes)."""
    pu, pd = params["levels"]["pu"], params["levels"]["pd"]
    trims = [int(x) for x in offset_trims(params)]
    code = centre_code(passing_codes(params, pu, pd, trims, divider_phase))
    return {"pu": pu, "pd": pd, "delay_code": None if code is None else int(code), "trims": trims}


def on_route(params, route):
    """A copy of params whose pulses and clock arrival are made again on route (pulse.Route), with the
    driver's source impedance and edge, the supply, the MICs and the corner's rfac and cfac it holds."""
    try:
        z_source = float(params["pulse"]["z_source_ohm"])
        edge = float(params["driver"]["edge_s"])
        amplitude = float(params["vdd_v"]) / 2
        rfac, cfac = float(params["rfac"]), float(params["cfac"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"params: cannot make pulses on another route ({exc!r})") from None
    out = copy.deepcopy(params)
    h_v, h_cm = pulse.subchannel_pulses(z_source, edge, amplitude, params["mic"], cfac=cfac, rfac=rfac,
                                        ui_s=params["ui_s"], route=route)
    out["pulse"].update(dt_s=pulse.DT_S, t0_s=-pulse.N_PRE * pulse.DT_S, r_term_ohm=pulse.R_TERM_OHM * rfac,
                        h_v=h_v.tolist(), h_cm_v=h_cm.tolist())
    out["clock"]["t_arrival_s"] = pulse.clock_arrival_s(z_source, edge, amplitude, cfac=cfac, rfac=rfac,
                                                        ui_s=params["ui_s"], route=route)
    return lanemodel.check_params(out)


DESCRIPTION = "The lane model's figures at 1e-12, estimates with the noise and jitter of the parameters."

TOUCHSTONE_HELP = f"""a 16-port Touchstone file to use in place of the project's 24 mm route. Its S
parameters are renormalised to 50 ohm, interpolated onto the model's FFT bins (62.5 MHz to 64 GHz) and
turned into Y. It must start at or below 62.5 MHz (a DC point is best; without one S(0) is the real part
of the lowest point), reach {pulse.TOUCHSTONE_END_MIN_HZ / 1e9:g} GHz, and step finely enough that no through
path turns by more than {pulse.TOUCHSTONE_TURN_MAX_RAD:g} rad between points. Above its last point the route
passes nothing, and a note on stderr says so. The pulses and the clock's arrival are made again on it
from the driver, MICs, rfac and cfac of the parameters; every other parameter is kept."""

PORTS_HELP = """the file's 16 ports in file order as WIRE:END labels, comma separated, WIRE one of
w0 w1 w2 ckp ckn w3 w4 w5 and END near (TX) or far (RX); e.g. w0:near,w0:far,w1:near,w1:far,... for a
file that pairs the ends. Default: ports 1..8 the near end and 9..16 the far end, each in the order
w0 w1 w2 ckp ckn w3 w4 w5 (the order python3 -m dahchord.channel --touchstone writes)."""


def main(argv=None):
    import argparse
    import json
    import os
    import sys
    from dahchord import channel
    parser = argparse.ArgumentParser(prog="python3 -m dahchord.stateye", description=DESCRIPTION)
    parser.add_argument("--params", help="params.json (fitted); or --nominal CORNER")
    parser.add_argument("--codes", help="codes.json; without it the model's own centre code is used")
    parser.add_argument("--nominal", choices=sorted(lanemodel.CORNERS), help="design parameters of a corner")
    parser.add_argument("--out", help="folder to write params.json and codes.json to")
    parser.add_argument("--touchstone", metavar="FILE.s16p", help=TOUCHSTONE_HELP)
    parser.add_argument("--ports", help=PORTS_HELP)
    args = parser.parse_args(argv)
    if bool(args.params) == bool(args.nominal):
        parser.error("give exactly one of --params and --nominal")
    if args.ports and not args.touchstone:
        parser.error("--ports goes with --touchstone")
    route = None
    if args.touchstone:
        try:
            ports = channel.port_order(args.ports) if args.ports else None
            route = pulse.touchstone_route(args.touchstone, ports)
        except (OSError, ValueError) as exc:
            raise SystemExit(f"stateye: {exc}") from None
        for note in route.notes:
            print(f"stateye: {args.touchstone}: {note}", file=sys.stderr)
    params = lanemodel.load_params(args.params) if args.params else lanemodel.nominal_params(args.nominal)
    if route is not None:
        try:
            params = on_route(params, route)
        except ValueError as exc:
            raise SystemExit(f"stateye: {args.touchstone}: {exc}") from None
    if args.codes:
        with open(args.codes) as f:
            codes = json.load(f)
    else:
        codes = nominal_codes(params)
    if codes.get("delay_code") is None:
        raise SystemExit("stateye: no delay code passes on this model")
    if args.out:
        os.makedirs(args.out, exist_ok=True)
        lanemodel.save_params(params, os.path.join(args.out, "params.json"))
        with open(os.path.join(args.out, "codes.json"), "w") as f:
            json.dump(codes, f)
    print(f"delay_code = {codes['delay_code']}")
    for name, value in figures(params, codes).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

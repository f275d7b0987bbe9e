import functools
import typing

import numpy as np
import scipy.interpolate
import skrf

from dahchord import channel

UI_S = 125e-12
DT_S = UI_S / 16
N_FFT = 2048                     # 16 ns period, 62.5 MHz bins up to 64 GHz
N_PRE = 16                       # samples kept before the switching instant
N_KEEP = 640                     # 5 ns; the skin tail beyond holds 1.6 % of a through pulse
C_PAD_F = 200e-15
R_TERM_OHM = 50.0
WIRES = channel.WIRES            # route order w0 w1 w2 ckp ckn w3 w4 w5
DATA_WIRE_NAMES = ("w0", "w1", "w2", "w3", "w4", "w5")
MODEL_WIRES = ("w0", "w1", "w2", "w3", "w4", "w5", "ckp", "ckn")   # push_legs and h_v order
ROUTE_INDEX = [WIRES.index(name) for name in MODEL_WIRES]
TOUCHSTONE_TURN_MAX_RAD = 0.3    # largest phase turn of a through path over an interpolated step
TOUCHSTONE_END_MIN_HZ = 20e9
THROUGH_FLOOR = 0.05             # |S| below which a through path's phase is not judged


def frequencies_hz(dt_s=DT_S, n_fft=N_FFT):
    """Bins of the real FFT, f_k = k / (n_fft dt) for k = 0 .. n_fft/2 (Hz)."""
    return np.fft.rfftfreq(n_fft, dt_s)


@functools.lru_cache(maxsize=1)
def route_admittance():
    """16-port Y (S) of the route at every FFT bin above DC, ports 0..7 near end, 8..15 far end."""
    return channel.admittance_parameters(frequencies_hz()[1:])


class Route(typing.NamedTuple):
    """A channel in place of the project's route: 16-port Y (S) at DC (16, 16) and at every FFT bin
    above it (N_FFT / 2, 16, 16), ports 0..7 near end and 8..15 far end in route order."""
    dc: np.ndarray
    ac: np.ndarray
    notes: tuple = ()


def through_phase_step_rad(f_hz, s):
    """Largest phase turn (rad) of any wire's through path S(far, near) between adjacent points of s
    (n_f, 16, 16) at f_hz, over the steps that hold an FFT bin strictly inside them (the only ones
    interpolated) and where the path is above THROUGH_FLOOR at both ends."""
    wire = np.arange(channel.N_LINES)
    through = s[:, channel.N_LINES + wire, wire]
    strong = (np.abs(through[1:]) > THROUGH_FLOOR) & (np.abs(through[:-1]) > THROUGH_FLOOR)
    bin_hz = frequencies_hz()[1]
    first_bin = np.floor(f_hz[:-1] / bin_hz * (1 + 1e-9)) + 1
    spanned = first_bin * bin_hz < f_hz[1:] * (1 - 1e-9)
    turn = np.abs(np.angle(through[1:] * np.conj(through[:-1])))
    judged = strong & spanned[:, None]
    return float(turn[judged].max()) if judged.any() else 0.0


def touchstone_route(path, ports=None):
    """Route from a 16-port Touchstone file (channel.read_touchstone; ports as channel.port_order).

    The file's S parameters are interpolated onto the FFT bins (cubic spline of the real and imaginary
    parts) and turned into Y. The file must start at or below the first bin (62.5 MHz). Without a DC
    point, S(0) is taken as the real part of S at the lowest point, since S is real at DC. No through
    path may turn by more than TOUCHSTONE_TURN_MAX_RAD over a step that holds a bin, so a file on the
    bins themselves is used as it stands. The file must reach TOUCHSTONE_END_MIN_HZ, and above its
    last point the route passes nothing (Y = 0), so a file that stops short of the top bin (64 GHz)
    cuts the pulses' spectrum there. Notes say where data were extrapolated. ValueError otherwise.

    On the project's route, against the built-in one: a 250 MHz step (0.29 rad at most) moves the
    pulses by 4e-4 of their peak, a missing DC point (S(0) from 62.5 MHz) by 3e-4, and data ending at
    20 GHz by 7e-3 and the figures by 2.3e-3 UI and 0.8 mV."""
    ntw = channel.read_touchstone(path, ports)
    f_file = ntw.frequency.f
    f = frequencies_hz()
    notes = []
    if f_file[0] > f[1] * (1 + 1e-9):
        raise ValueError(f"{path}: starts at {f_file[0] / 1e6:.4g} MHz; the model needs a point at or below"
                         f" {f[1] / 1e6:.4g} MHz (its first FFT bin), or at DC")
    turn = through_phase_step_rad(f_file, ntw.s)
    if turn > TOUCHSTONE_TURN_MAX_RAD:
        raise ValueError(f"{path}: a through path turns by {turn:.3g} rad between two points; the model"
                         f" interpolates {TOUCHSTONE_TURN_MAX_RAD:g} rad at most, so it needs a finer step")
    if f_file[-1] < TOUCHSTONE_END_MIN_HZ * (1 - 1e-9):
        raise ValueError(f"{path}: ends at {f_file[-1] / 1e9:.4g} GHz; the model needs data to"
                         f" {TOUCHSTONE_END_MIN_HZ / 1e9:.4g} GHz at least")
    s = ntw.s
    if f_file[0] > 0:
        s = np.concatenate([s[:1].real.astype(complex), s])
        f_file = np.concatenate([[0.0], f_file])
        notes.append(f"no DC point: S(0) taken as Re S at {ntw.frequency.f[0] / 1e6:.4g} MHz")
    inside = f <= f_file[-1] * (1 + 1e-12)
    if not inside.all():
        notes.append(f"data end at {f_file[-1] / 1e9:.4g} GHz: the route passes nothing above it"
                     f" ({np.count_nonzero(~inside)} of {f.size - 1} bins)")
    s_bins = np.zeros((f.size, 2 * channel.N_LINES, 2 * channel.N_LINES), dtype=complex)
    s_bins[inside] = (scipy.interpolate.CubicSpline(f_file, s.real, axis=0)(f[inside])
                      + 1j * scipy.interpolate.CubicSpline(f_file, s.imag, axis=0)(f[inside]))
    y = np.zeros_like(s_bins)
    try:
        y[inside] = skrf.network.s2y(s_bins[inside], channel.Z_PORT)
    except np.linalg.LinAlgError:
        y[0] = np.nan
    if not np.all(np.isfinite(y)):
        raise ValueError(f"{path}: S parameters have no finite Y (a lossless short or through)")
    return Route(dc=y[0], ac=y[1:], notes=tuple(notes))


def far_end_transfer(z_source_ohm, c_pad_f, r_term_ohm, c_in_f=0.0, route=None):
    """H[f, v, s] = V_far,v / V_oc,s over the FFT bins: far-end voltage of route wire v per volt of
    open-circuit source on route wire s, by nodal analysis of

        (Y_route + diag(1/Z_s + j w C_pad  near,  1/R_t + j w (C_pad + C_in)  far)) V = I,
        I_near,s = V_oc,s / Z_s.

    At DC the route is its series resistance R_dc L per wire, uncoupled. route (Route) takes the
    place of the project's route, DC included."""
    f_hz = frequencies_hz()
    z_s = np.broadcast_to(np.asarray(z_source_ohm, dtype=float), (channel.N_LINES,))
    n = channel.N_LINES
    h = np.zeros((f_hz.size, n, n), dtype=complex)
    drive = np.zeros((2 * n, n))
    drive[np.arange(n), np.arange(n)] = 1 / z_s

    if route is None:
        r_line = channel.R_DC * channel.LENGTH
        h[0] = np.diag(r_term_ohm / (z_s + r_line + r_term_ohm))
    else:
        dc_load = np.concatenate([1 / z_s, np.full(n, 1 / r_term_ohm)])
        h[0] = np.linalg.solve(route.dc + np.diag(dc_load), drive)[n:, :]

    w = 2j * np.pi * f_hz[1:, None]
    load = np.concatenate([1 / z_s[None, :] + w * c_pad_f,
                           np.broadcast_to(1 / r_term_ohm + w * (c_pad_f + c_in_f), (w.size, n))], axis=1)
    y_route = route_admittance() if route is None else route.ac
    total = y_route + load[:, :, None] * np.eye(2 * n)[None]
    v = np.linalg.solve(total, np.broadcast_to(drive, (w.size, 2 * n, n)))
    h[1:] = v[:, n:, :]
    return h


def source_pulse_spectrum(f_hz, ui_s, edge_s):
    """Spectrum (V s per V) of a one-UI trapezoid of unit height whose rising edge crosses 50 % at
    t = 0: P(f) = ui sinc(f ui) sinc(f t_r) exp(-j pi f ui), with t_r = edge_s / 0.6 the 0..100 % ramp
    of a 20-80 % edge."""
    t_ramp = edge_s / 0.6
    return ui_s * np.sinc(f_hz * ui_s) * np.sinc(f_hz * t_ramp) * np.exp(-1j * np.pi * f_hz * ui_s)


def mic_pole(f_hz, pole_hz):
    """Single-pole response of a multi-input comparator, 1 / (1 + j f / f_p)."""
    return 1 / (1 + 1j * np.asarray(f_hz) / pole_hz)


def degeneration(f_hz, zero_hz, pole2_hz):
    """Capacitive source degeneration of a comparator's pair, normalised to its undegenerated gain:

        (f_z / f_p2) (1 + j f / f_z) / (1 + j f / f_p2),   f_p2 = f_z (1 + gm R_s / 2),

    so the DC gain falls by the degeneration factor f_p2 / f_z and the gain returns above f_p2."""
    if not (np.isfinite(zero_hz) and np.isfinite(pole2_hz) and 0 < zero_hz < pole2_hz):
        raise ValueError(f"degeneration needs 0 < zero < pole2, got {zero_hz!r} and {pole2_hz!r} Hz")
    f_hz = np.asarray(f_hz)
    return (zero_hz / pole2_hz) * (1 + 1j * f_hz / zero_hz) / (1 + 1j * f_hz / pole2_hz)


def mic_response(f_hz, entry):
    """A comparator's normalised response: its pole and the delay beyond it,
    exp(-j 2 pi f tau) / (1 + j f / f_p), tau = entry["delay_s"] (0 when absent). An entry with
    zero_hz and pole2_hz also carries its pair's capacitive degeneration (degeneration)."""
    f_hz = np.asarray(f_hz)
    response = mic_pole(f_hz, entry["pole_hz"]) * np.exp(-2j * np.pi * f_hz * entry.get("delay_s", 0.0))
    equalised = ("zero_hz" in entry, "pole2_hz" in entry)
    if any(equalised):
        if not all(equalised):
            raise ValueError("a MIC entry needs both zero_hz and pole2_hz, or neither")
        response = response * degeneration(f_hz, float(entry["zero_hz"]), float(entry["pole2_hz"]))
    return response


def to_time(spectrum, dt_s=DT_S, n_fft=N_FFT, n_pre=N_PRE, n_keep=N_KEEP):
    """Waveform samples x[n] at t = (n - n_pre) dt of a spectrum in V s over the rfft bins (last axis):
    x = irfft(X) / dt, rotated so the samples before t = 0 come first, n_keep of them kept."""
    x = np.fft.irfft(spectrum, n_fft, axis=-1) / dt_s
    return np.roll(x, n_pre, axis=-1)[..., :n_keep]


def wire_pulses(z_source_ohm, edge_s, amplitude_v, cfac=1.0, rfac=1.0, ui_s=UI_S, c_in_f=0.0, route=None):
    """Far-end pulse responses p[v][s][n] (V) of every route wire v to a one-UI pulse of amplitude_v
    (open circuit) on route wire s, all other sources at mid; t = (n - N_PRE) DT_S after the switching
    instant. Pads C_PAD_F cfac at both ends, termination R_TERM_OHM rfac to an AC ground (vtt)."""
    f = frequencies_hz()
    h = far_end_transfer(z_source_ohm, C_PAD_F * cfac, R_TERM_OHM * rfac, c_in_f * cfac, route)
    spectrum = amplitude_v * h * source_pulse_spectrum(f, ui_s, edge_s)[:, None, None]
    return to_time(np.moveaxis(spectrum, 0, -1))


def mic_weights(mic):
    """Gain matrix G[k][w] (V/V) of comparator k on data wire w from the fitted MIC dicts."""
    g = np.zeros((5, 6))
    for k, entry in enumerate(mic):
        for name, gain in entry["gain"].items():
            g[k, DATA_WIRE_NAMES.index(name)] = gain
    return g


def subchannel_pulses(z_source_ohm, edge_s, amplitude_v, mic, cfac=1.0, rfac=1.0, ui_s=UI_S, c_in_f=0.0,
                      route=None):
    """Pulse responses at the sampler inputs and at the comparator inputs' common mode.

        h_v[k][w](f)  = P_k(f) sum_d G[k][d] H[d][w](f) A P_src(f)          (V, differential)
        h_cm[k][w](f) = sum_d |G[k][d]| H[d][w](f) A P_src(f) / sum_d |G[k][d]|   (V, about vtt)

    w in MODEL_WIRES order (w0..w5, ckp, ckn), P_k the comparator's pole and delay. Returns (h_v, h_cm) as
    (5, 8, N_KEEP) arrays."""
    f = frequencies_hz()
    h = far_end_transfer(z_source_ohm, C_PAD_F * cfac, R_TERM_OHM * rfac, c_in_f * cfac, route)
    src = amplitude_v * source_pulse_spectrum(f, ui_s, edge_s)
    data_rows = [WIRES.index(name) for name in DATA_WIRE_NAMES]
    far = h[:, data_rows, :][:, :, ROUTE_INDEX] * src[:, None, None]           # (f, d, w)
    g = mic_weights(mic)
    poles = np.stack([mic_response(f, entry) for entry in mic])               # (k, f)
    diff = np.einsum("kd,fdw->kwf", g, far) * poles[:, None, :]
    weights = np.abs(g) / np.abs(g).sum(axis=1, keepdims=True)
    common = np.einsum("kd,fdw->kwf", weights, far)
    return to_time(diff), to_time(common)


def clock_arrival_s(z_source_ohm, edge_s, amplitude_v, cfac=1.0, rfac=1.0, ui_s=UI_S, n_periods=40,
                    route=None):
    """Rising zero crossing of ckp - ckn at the receive pads after the switching instant of an even
    UI (s), for the pattern ckp = +1 on even UIs and -1 on odd ones (ckn its complement), after
    n_periods of it have settled the route."""
    p = wire_pulses(z_source_ohm, edge_s, amplitude_v, cfac, rfac, ui_s, route=route)
    ckp, ckn = WIRES.index("ckp"), WIRES.index("ckn")
    diff_pulse = (p[ckp, ckp] - p[ckp, ckn]) - (p[ckn, ckp] - p[ckn, ckn])
    steps = int(round(ui_s / DT_S))
    n_ui = 2 * n_periods
    wave = np.zeros(n_ui * steps + diff_pulse.size)
    for u in range(n_ui):
        wave[u * steps:u * steps + diff_pulse.size] += (1 if u % 2 == 0 else -1) * diff_pulse
    t = (np.arange(wave.size) - N_PRE) * DT_S - (n_ui - 2) * ui_s
    window = (t >= 0) & (t < 2 * ui_s)
    tw, vw = t[window], wave[window]
    rising = np.nonzero((vw[:-1] <= 0) & (vw[1:] > 0))[0]
    if rising.size != 1:
        raise ValueError(f"ckp - ckn crosses zero upwards {rising.size} times in a clock period")
    i = rising[0]
    return float(tw[i] - vw[i] * (tw[i + 1] - tw[i]) / (vw[i + 1] - vw[i]))

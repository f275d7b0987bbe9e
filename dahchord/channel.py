"""The package route: eight coupled 50 ohm microstrips, 24 mm, with skin and dielectric loss.

Route order (index 0..7): w0 w1 w2 ckp ckn w3 w4 w5. Strips 19.5 um wide at 55.5 um pitch (36 um gap)
on a build-up dielectric over a ground plane. The channel is the project's own model; no standard is
claimed. Pads (200 fF each end) are separate blocks and are not in it.

Cross-section (chosen here):
    dielectric  eps_r = 3.5 and tan d = 0.010 at 4 GHz (an organic build-up film of that class)
    height      h from a 50 ohm single line, by Hammerstad and Jensen (see dielectric_height)
    strip       thickness neglected in L and C (the formulas are for thin strips); DC resistance of
                a 12 um copper strip

Per-unit-length matrices (SI: ohm/m, H/m, S/m, F/m), Maxwell form:
    C, L   pairwise from the quasi-static even/odd-mode equations of Kirschning and Jansen, "Accurate
           Wide-Range Design Equations for the Frequency-Dependent Characteristic of Parallel Coupled
           Microstrip Lines" (IEEE Trans. MTT-32, 1984), for neighbours and second neighbours, with the
           single line from Hammerstad and Jensen, "Accurate Models for Microstrip Computer-Aided
           Design" (IEEE MTT-S Symposium Digest, 1980):
               C_ii = C_0 + sum_j (C_11^(ij) - C_0),  C_ij = -(C_odd^(ij) - C_even^(ij)) / 2
               C_even = sqrt(e_even) / (c Z_even),   C_odd = sqrt(e_odd) / (c Z_odd)
           and L the same from the air-filled line (L = Z_air / c per mode), so the air modes travel
           at c. Pairs further apart (g = s/h > 16) are left uncoupled.
    Z(f) = R_dc + (1 + j) k_s sqrt(f) + j w L        skin effect with its internal inductance
    Y(f) = j w C(f),  C(f) = C_air + (C_er - C_air) (eps(f) - 1) / (eps_r - 1)
           eps(f) the wideband Debye (Djordjevic-Sarkar) permittivity, Djordjevic, Biljic,
           Likar-Smiljanic and Sarkar, "Wideband Frequency-Domain Characterization of FR-4 and
           Time-Domain Causality" (IEEE Trans. EMC, 2001), equal to eps_r (1 - j tan d) at 4 GHz;
           its imaginary part is the dielectric conductance G = w C''.
    k_s is set so that a data wire's insertion loss (driven and terminated in 50 ohm, the other
    ports terminated in 50 ohm) averages 3.0 dB at 4 GHz over the six data wires.

    python3 -m dahchord.channel --report          figures at 4 GHz, as name_unit = value
    python3 -m dahchord.channel --plot            doc/plots/channel_loss.png
    python3 -m dahchord.channel --ladder          channel/chan8.sp (ngspice RLGC ladder)
    python3 -m dahchord.channel --touchstone      build/route.s16p (16-port S, DC to 64 GHz)

Figures (model, `python3 -m dahchord.channel --report`): h = 8.63 um, e_eff = 2.754; k_s = 0.0224
ohm/m/sqrt(Hz) (1.7 x a smooth copper strip's R_s / w, the rest ground return, edge crowding and
roughness); insertion loss at 4 GHz 2.99..3.00 dB over the eight wires; modal delays 130.0..136.9 ps,
modal skew 6.9 ps (lossless); group delay of w1 at 4 GHz 138.8 ps (skin and dispersion included);
adjacent FEXT -31.0 dB at 4 GHz, power sum of all aggressors onto w1 -27.9 dB.

Ladder (channel/chan8.sp, 32 sections of 0.75 mm, loss every 4, 2373 elements) against the Network
(tests/test_channel.py, ngspice 45 .ac and .tran, no transistors): through S21 within 0.23 dB to 8 GHz
and 0.37 dB to 12 GHz, phase within 2 degrees to 12 GHz; FEXT w0 -> w1 within 0.23 dB and 1.8 degrees;
125 ps pulse (15 ps edges) peak within 0.1 %, 50 % crossing 1.5 ps late, largest difference 5.5 % of the
peak, FEXT peak-to-peak 13 % low (the ladder's own dispersion above 12 GHz). A 20 ns transient
of the ladder alone at a 1 ps largest step takes 15.6 s of CPU with `.options klu`, 60 s without.
"""
import argparse
import functools
import os

import numpy as np
import scipy.optimize
import skrf

C0 = 299792458.0                 # m/s
ETA0 = 376.730313668             # ohm, free-space wave impedance
MU0 = 4e-7 * np.pi

WIRES = ("w0", "w1", "w2", "ckp", "ckn", "w3", "w4", "w5")
DATA_WIRES = (0, 1, 2, 5, 6, 7)
N_LINES = 8
WIDTH = 19.5e-6                  # m
PITCH = 55.5e-6                  # m
LENGTH = 24e-3                   # m
Z_LINE = 50.0                    # ohm, single isolated line
EPS_R = 3.5                      # at F_REF
TAN_D = 0.010                    # at F_REF
F_REF = 4e9                      # Hz
LOSS_DB_AT_REF = 3.0             # dB, calibration target
R_DC = 1.72e-8 / (WIDTH * 12e-6)  # ohm/m, 12 um copper
MAX_G = 16.0                     # pairs with s/h above this are uncoupled (third neighbours and beyond)
DEBYE_DECADES = (3.0, 12.0)      # log10 of the wideband Debye model's corner frequencies (Hz)
Z_PORT = 50.0


# --- Quasi-static microstrip equations ---------------------------------------------------------------

def microstrip_z0_eeff(u, er):
    """Single thin microstrip of width/height u on permittivity er (Hammerstad and Jensen, 1980):
        Z_air = eta0 / (2 pi) ln(f(u)/u + sqrt(1 + 4/u^2)),  f(u) = 6 + (2 pi - 6) exp(-(30.666/u)^0.7528)
        e_eff = (er + 1)/2 + (er - 1)/2 (1 + 10/u)^(-a b)
        a = 1 + ln((u^4 + (u/52)^2) / (u^4 + 0.432)) / 49 + ln(1 + (u/18.1)^3) / 18.7
        b = 0.564 ((er - 0.9) / (er + 3))^0.053
    Returns (Z0 = Z_air / sqrt(e_eff) in ohm, e_eff)."""
    fu = 6 + (2 * np.pi - 6) * np.exp(-(30.666 / u) ** 0.7528)
    z_air = ETA0 / (2 * np.pi) * np.log(fu / u + np.sqrt(1 + 4 / u ** 2))
    a = 1 + np.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + np.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    e_eff = (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)
    return z_air / np.sqrt(e_eff), e_eff


def coupled_microstrip_even_odd(u, g, er):
    """Even- and odd-mode impedances (ohm) and effective permittivities of two thin microstrips of
    width/height u at gap/height g, quasi-static (Kirschning and Jansen, 1984). Returns
    (Z_even, Z_odd, e_even, e_odd)."""
    z0, e0 = microstrip_z0_eeff(u, er)
    v = u * (20 + g * g) / (10 + g * g) + g * np.exp(-g)
    a_e = 1 + np.log((v ** 4 + (v / 52) ** 2) / (v ** 4 + 0.432)) / 49 + np.log(1 + (v / 18.1) ** 3) / 18.7
    b_e = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    e_even = (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / v) ** (-a_e * b_e)
    a_o = 0.7287 * (e0 - (er + 1) / 2) * (1 - np.exp(-0.179 * u))
    b_o = 0.747 * er / (0.15 + er)
    c_o = b_o - (b_o - 0.207) * np.exp(-0.414 * u)
    d_o = 0.593 + 0.694 * np.exp(-0.562 * u)
    e_odd = ((er + 1) / 2 + a_o - e0) * np.exp(-c_o * g ** d_o) + e0
    q1 = 0.8695 * u ** 0.194
    q2 = 1 + 0.7519 * g + 0.189 * g ** 2.31
    q3 = 0.1975 + (16.6 + (8.4 / g) ** 6) ** -0.387 + np.log(g ** 10 / (1 + (g / 3.4) ** 10)) / 241
    q4 = 2 * q1 / (q2 * (np.exp(-g) * u ** q3 + (2 - np.exp(-g)) * u ** -q3))
    q5 = 1.794 + 1.14 * np.log(1 + 0.638 / (g + 0.517 * g ** 2.43))
    q6 = 0.2305 + np.log(g ** 10 / (1 + (g / 5.8) ** 10)) / 281.3 + np.log(1 + 0.598 * g ** 1.154) / 5.1
    q7 = (10 + 190 * g * g) / (1 + 82.3 * g ** 3)
    q8 = np.exp(-6.5 - 0.95 * np.log(g) - (g / 0.15) ** 5)
    q9 = np.log(q7) * (q8 + 1 / 16.5)
    q10 = (q2 * q4 - q5 * np.exp(np.log(u) * q6 * u ** -q9)) / q2
    z_even = z0 * np.sqrt(e0 / e_even) / (1 - np.sqrt(e0) * q4 * z0 / ETA0)
    z_odd = z0 * np.sqrt(e0 / e_odd) / (1 - np.sqrt(e0) * q10 * z0 / ETA0)
    return z_even, z_odd, e_even, e_odd


@functools.lru_cache(maxsize=None)
def dielectric_height():
    """Dielectric height h (m) at which one isolated strip of WIDTH on EPS_R is Z_LINE (50 ohm)."""
    u = scipy.optimize.brentq(lambda u: microstrip_z0_eeff(u, EPS_R)[0] - Z_LINE, 0.1, 20.0)
    return WIDTH / u


def capacitance_matrix(er):
    """Maxwell capacitance matrix (F/m) of the eight strips on permittivity er, pairwise from the
    even/odd modes: C_ii = C_0 + sum_j (C_11^(ij) - C_0), C_ij = (C_even - C_odd) / 2."""
    h = dielectric_height()
    u = WIDTH / h
    z0, e0 = microstrip_z0_eeff(u, er)
    c_single = np.sqrt(e0) / (C0 * z0)
    c = np.diag(np.full(N_LINES, c_single))
    for i in range(N_LINES):
        for j in range(i + 1, N_LINES):
            g = ((j - i) * PITCH - WIDTH) / h
            if g > MAX_G:
                continue
            ze, zo, ee, eo = coupled_microstrip_even_odd(u, g, er)
            c_even, c_odd = np.sqrt(ee) / (C0 * ze), np.sqrt(eo) / (C0 * zo)
            c_self = (c_even + c_odd) / 2 - c_single
            c[i, i] += c_self
            c[j, j] += c_self
            c[i, j] = c[j, i] = (c_even - c_odd) / 2
    return c


@functools.lru_cache(maxsize=None)
def lc_matrices():
    """(L, C_air, C_er): inductance matrix (H/m) from the air-filled modes, L_mode = Z_air,mode / c,
    built pairwise like the capacitance; the air and EPS_R capacitance matrices (F/m)."""
    h = dielectric_height()
    u = WIDTH / h
    z_air, _ = microstrip_z0_eeff(u, 1.0)
    l_single = z_air / C0
    ind = np.diag(np.full(N_LINES, l_single))
    for i in range(N_LINES):
        for j in range(i + 1, N_LINES):
            g = ((j - i) * PITCH - WIDTH) / h
            if g > MAX_G:
                continue
            ze, zo, _, _ = coupled_microstrip_even_odd(u, g, 1.0)
            l_self = (ze + zo) / (2 * C0) - l_single
            ind[i, i] += l_self
            ind[j, j] += l_self
            ind[i, j] = ind[j, i] = (ze - zo) / (2 * C0)
    return ind, capacitance_matrix(1.0), capacitance_matrix(EPS_R)


# --- Loss ------------------------------------------------------------------------------------------------

def debye_shape(f):
    """Normalised wideband Debye term F(f) = ln((f2 + j f)/(f1 + j f)) / ln(f2/f1), f1 = 1 kHz,
    f2 = 1 THz: F -> 1 at DC, -> 0 far above f2, Im F < 0 (loss)."""
    f1, f2 = 10 ** DEBYE_DECADES[0], 10 ** DEBYE_DECADES[1]
    f = np.asarray(f, dtype=float)
    return np.log((f2 + 1j * f) / (f1 + 1j * f)) / np.log(f2 / f1)


def permittivity(f):
    """Complex relative permittivity eps(f) = eps_inf + d_eps F(f) (Djordjevic-Sarkar), with
    eps(F_REF) = EPS_R (1 - j TAN_D):  d_eps = EPS_R TAN_D / (-Im F(F_REF)),
    eps_inf = EPS_R - d_eps Re F(F_REF)."""
    fr = debye_shape(F_REF)
    d_eps = EPS_R * TAN_D / (-fr.imag)
    eps_inf = EPS_R - d_eps * fr.real
    return eps_inf + d_eps * debye_shape(f)


def permittivity_weight(f):
    """w(f) = (eps(f) - 1) / (EPS_R - 1): the share of the dielectric part of C at frequency f
    (complex; w(F_REF) = 1 - j TAN_D EPS_R / (EPS_R - 1))."""
    return (permittivity(f) - 1) / (EPS_R - 1)


def capacitance_at(f):
    """Complex capacitance matrix C(f) = C_air + (C_er - C_air) w(f) (F/m), shape (n_f, 8, 8);
    Y = j w C(f), so G = w (-Im C)."""
    _, c_air, c_er = lc_matrices()
    w = np.atleast_1d(permittivity_weight(f))
    return c_air[None] + (c_er - c_air)[None] * w[:, None, None]


def series_impedance(f, k_skin=None):
    """Series impedance matrix Z(f) = (R_DC + (1 + j) k_s sqrt(f)) I + j 2 pi f L (ohm/m), (n_f, 8, 8)."""
    k_skin = skin_coefficient() if k_skin is None else k_skin
    f = np.atleast_1d(np.asarray(f, dtype=float))
    ind, _, _ = lc_matrices()
    diag = R_DC + (1 + 1j) * k_skin * np.sqrt(f)
    return diag[:, None, None] * np.eye(N_LINES)[None] + 2j * np.pi * f[:, None, None] * ind[None]


def rlgc_matrices(f):
    """Per-unit-length (R, L, G, C) at frequencies f, each (n_f, 8, 8), SI units:
        R = (R_DC + k_s sqrt f) I,  L = L_ext + k_s sqrt(f) / (2 pi f) I  (external + internal),
        G = 2 pi f (-Im C(f)),      C = Re C(f)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = series_impedance(f)
    w = 2 * np.pi * f[:, None, None]
    c = capacitance_at(f)
    return z.real, z.imag / w, -w * c.imag, c.real


# --- The 16-port -----------------------------------------------------------------------------------

def admittance_parameters(f, k_skin=None, length=LENGTH):
    """16-port Y parameters (S) of the coupled lines, ports 0..7 near end, 8..15 far end.

    With Z Y = T diag(gamma^2) T^-1, V(z) = T (e^{-gamma z} a + e^{gamma z} b) and
    I(z) = Z^-1 T gamma (e^{-gamma z} a - e^{gamma z} b); the port voltages and currents into the
    ports at z = 0 and z = length fix a, b and give Y = I_port V_port^-1."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    z = series_impedance(f, k_skin)
    y = 2j * np.pi * f[:, None, None] * capacitance_at(f)
    out = np.empty((f.size, 2 * N_LINES, 2 * N_LINES), dtype=complex)
    for k in range(f.size):
        lam, t = np.linalg.eig(z[k] @ y[k])
        gamma = np.sqrt(lam)
        gamma = np.where(gamma.real < 0, -gamma, gamma)
        yt = np.linalg.solve(z[k], t * gamma[None, :])            # Z^-1 T diag(gamma)
        e_fwd = np.exp(-gamma * length)
        e_bwd = np.exp(gamma * length)
        v_port = np.block([[t, t], [t * e_fwd, t * e_bwd]])
        i_port = np.block([[yt, -yt], [-yt * e_fwd, yt * e_bwd]])
        out[k] = np.linalg.solve(v_port.T, i_port.T).T           # I_port V_port^-1
    return out


def network(f, k_skin=None):
    """The channel as a 16-port skrf.Network in 50 ohm: ports 0..7 near (TX) end, 8..15 far (RX) end,
    index = route position (WIRES)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = skrf.network.y2s(admittance_parameters(f, k_skin), Z_PORT)
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z_PORT, name="chan8")
    ntw.port_names = [f"a{i}" for i in range(N_LINES)] + [f"b{i}" for i in range(N_LINES)]
    return ntw


def _through_db(s):
    """-20 log10 |S(b_i, a_i)| for every line, from (n_f, 16, 16) S."""
    idx = np.arange(N_LINES)
    return -20 * np.log10(np.abs(s[:, N_LINES + idx, idx]))


@functools.lru_cache(maxsize=None)
def skin_coefficient():
    """k_s (ohm/m/sqrt(Hz)) that puts the data wires' mean insertion loss at 3.0 dB at 4 GHz."""
    def excess(k):
        s = skrf.network.y2s(admittance_parameters([F_REF], k), Z_PORT)
        return _through_db(s)[0, list(DATA_WIRES)].mean() - LOSS_DB_AT_REF
    return scipy.optimize.brentq(excess, 0.0, 0.2, xtol=1e-7)


def insertion_loss_db(f):
    """Insertion loss (dB, positive) of each line, driven and terminated in 50 ohm with every other
    port terminated: IL_i = -20 log10 |S(b_i, a_i)|, shape (n_f, 8)."""
    return _through_db(network(f).s)


def fext_db(f):
    """Far-end crosstalk (dB): fext[k, v, a] = 20 log10 |S(b_v, a_a)| from aggressor a (driven at the
    near end) to victim v (far end), all ports in 50 ohm; the diagonal (v = a) is NaN. (n_f, 8, 8)."""
    s = network(f).s
    far = 20 * np.log10(np.abs(s[:, N_LINES:, :N_LINES]))
    far[:, np.arange(N_LINES), np.arange(N_LINES)] = np.nan
    return far


def modal_delays_s():
    """Modal delays (s) of the lossless lines at F_REF: t_m = LENGTH sqrt(eig(L Re C(F_REF)))."""
    ind, _, _ = lc_matrices()
    lam = np.linalg.eigvals(ind @ capacitance_at(F_REF)[0].real)
    return np.sort(LENGTH * np.sqrt(lam.real))


def modal_skew_ps():
    """Modal skew (ps): the slowest modal delay less the fastest, lossless lines at F_REF."""
    t = modal_delays_s()
    return (t[-1] - t[0]) * 1e12


def group_delay_s(f, wire):
    """Group delay (s) of wire's S21 at frequency f: -d arg S(b_wire, a_wire) / d(2 pi f), by a
    central difference over +-5 MHz. Skin (internal) inductance and dielectric dispersion make it
    longer than the lossless modal delays."""
    fs = np.array([f - 5e6, f + 5e6])
    s = network(fs).s[:, N_LINES + wire, wire]
    return -np.angle(s[1] / s[0]) / (2 * np.pi * (fs[1] - fs[0]))


def trapezoid_pulse(t, delay, rise, width):
    """Source pulse of 1 V (V): 0 until delay, linear rise over rise, flat, linear fall over rise, with
    width the time between the 50 % points (ngspice PULSE(0 1 delay rise rise width-rise))."""
    t = np.asarray(t, dtype=float)
    up = np.clip((t - delay) / rise, 0, 1)
    down = np.clip((t - delay - width) / rise, 0, 1)
    return up - down


def far_end_pulse(victim, aggressor, delay=100e-12, rise=15e-12, width=125e-12, dt=0.5e-12,
                  t_end=4e-9, f_max=100e9):
    """Far-end voltage v(b_victim, t) (V) when a 1 V trapezoid source behind 50 ohm drives a_aggressor
    and every other port is in 50 ohm:
        V_b(f) = S(b_victim, a_aggressor)(f) V_s(f) / 2,   v = IFFT(V_b), one period of t_end
    S is taken as zero above f_max (the default pulse's spectrum there is below 0.6 % of its DC value).
    Returns (t, v) on the grid 0, dt, .., t_end - dt."""
    n = int(round(t_end / dt))
    t = np.arange(n) * dt
    vs = np.fft.rfft(trapezoid_pulse(t, delay, rise, width))
    f = np.fft.rfftfreq(n, dt)
    use = (f > 0) & (f <= f_max)
    s = np.zeros(f.size, dtype=complex)
    s[use] = network(f[use]).s[:, N_LINES + victim, aggressor]
    s[0] = 2 * Z_PORT / (2 * Z_PORT + R_DC * LENGTH) if victim == aggressor else 0.0   # DC: series R
    return t, np.fft.irfft(s * vs / 2, n)


# --- Ladder for ngspice -----------------------------------------------------------------------------

def skin_branches(n_branch=4, f_band=(0.1e9, 20e9)):
    """Parallel R-L sections whose series sum fits the skin impedance per unit length
        (1 + j) k_s sqrt(f)  ~  sum_k R_k (j f / f_k) / (1 + j f / f_k),   L_k = R_k / (2 pi f_k)
    over f_band; corners f_k log-spaced a little beyond the band, R_k >= 0 by non-negative least squares
    on the relative error. Returns (R_k in ohm/m, L_k in H/m)."""
    f = np.geomspace(*f_band, 200)
    fk = np.geomspace(f_band[0] / 2.5, f_band[1] * 2.5, n_branch)
    target = (1 + 1j) * skin_coefficient() * np.sqrt(f)
    basis = (1j * f[:, None] / fk[None]) / (1 + 1j * f[:, None] / fk[None]) / np.abs(target)[:, None]
    a = np.vstack([basis.real, basis.imag])
    b = np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag])
    r, _ = scipy.optimize.nnls(a, b)
    keep = r > 0
    return r[keep], r[keep] / (2 * np.pi * fk[keep])


def dielectric_branches(n_branch=3, f_band=(0.1e9, 30e9)):
    """Debye terms fitting the dielectric share w(f) = (eps(f) - 1)/(EPS_R - 1):
        w(f) ~ w_inf + sum_k d_k / (1 + j f / f_k)
    over f_band (poles log-spaced over it, d_k >= 0, w_inf free). A capacitance c w(f) is then a
    capacitor c w_inf in parallel with series R-C branches C_k = c d_k, R_k = 1 / (2 pi f_k C_k).
    Returns (w_inf, d_k, f_k)."""
    f = np.geomspace(*f_band, 200)
    fk = np.geomspace(f_band[0] * 2, f_band[1] / 2, n_branch)
    target = permittivity_weight(f)
    cols = [np.ones_like(f, dtype=complex)] + [1 / (1 + 1j * f / x) for x in fk]
    basis = np.stack(cols, axis=1) / np.abs(target)[:, None]
    a = np.vstack([basis.real, basis.imag])
    b = np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag])
    x, _ = scipy.optimize.nnls(a, b)
    return x[0], x[1:], fk


def ladder_elements(n_sections, n_skin=4, n_diel=3):
    """Element values per unit length and section length dz = LENGTH / n_sections for the ladder:
    R_DC and L_ii per line, mutual coefficients k_ij = L_ij / sqrt(L_ii L_jj), skin sections (R_k, L_k),
    the ground capacitance of each line (Maxwell row sum) split into its lossless part
    c_air + (c_er - c_air) w_inf and Debye branches (c_er - c_air) d_k at f_k, and the coupling
    capacitance -C_ij at its 4 GHz value (lossless). Returns a dict (per metre except dz)."""
    ind, c_air, c_er = lc_matrices()
    w_inf, d_k, f_k = dielectric_branches(n_diel)
    r_s, l_s = skin_branches(n_skin)
    c_ground_air = c_air.sum(axis=1)
    c_ground_die = (c_er - c_air).sum(axis=1)
    c_couple = -capacitance_at(F_REF)[0].real
    np.fill_diagonal(c_couple, 0.0)
    k = ind / np.sqrt(np.outer(np.diag(ind), np.diag(ind)))
    return dict(dz=LENGTH / n_sections, r_dc=R_DC, l_self=np.diag(ind), k=k, r_skin=r_s, l_skin=l_s,
                c_ground=c_ground_air + c_ground_die * w_inf, c_diel=np.outer(c_ground_die, d_k),
                f_diel=f_k, c_couple=c_couple)


def write_ladder(path, n_sections=32, n_skin=4, n_diel=3, loss_every=4, command=None):
    """Write the ngspice RLGC ladder .subckt chan8 a0..a7 b0..b7 gnd (R, L, C and K only) to path.

    n_sections symmetric (pi) sections of dz = LENGTH / n_sections: per line a series L_ii dz (coupled by
    K), shunt ground and coupling capacitance at the n_sections + 1 nodes (half at both ends). The loss
    networks are lumped every loss_every sections to save nodes: R_DC and the skin sections of
    loss_every dz in the middle section of each group, the dielectric R-C branches of loss_every dz at
    every loss_every-th node (half at both ends). Returns the number of elements written."""
    if n_sections % loss_every:
        raise ValueError("n_sections must be a multiple of loss_every")
    e = ladder_elements(n_sections, n_skin, n_diel)
    ns, dz, m = n_sections, e["dz"], loss_every
    cmd = command or f"python3 -m dahchord.channel --ladder {path} --sections {ns}"
    head = [
        "* chan8: GENERATED FILE, do not edit. Made by: " + cmd,
        "* Eight coupled 50 ohm microstrips, 24 mm, route order w0 w1 w2 ckp ckn w3 w4 w5 (index 0..7);",
        "* a = near (TX) end, b = far (RX) end; gnd = the ground plane. RLGC ladder of the model in",
        f"* dahchord.channel: {ns} symmetric sections of {dz * 1e3:.2f} mm, per line L (coupled by K);",
        f"* ground C and lossless coupling C at each node; every {m} sections R_dc + {len(e['r_skin'])} parallel"
        f" R-L skin sections per line and {e['c_diel'].shape[1]} series R-C",
        "* dielectric branches per line. Pads are not included. Figures: dahchord.channel --report.",
    ]
    body = []
    count = 0

    def node(line, n):
        return f"a{line}" if n == 0 else (f"b{line}" if n == ns else f"n{line}_{n}")

    pairs_k = [(i, j) for i in range(N_LINES) for j in range(i + 1, N_LINES) if abs(e["k"][i, j]) > 1e-9]
    pairs_c = [(i, j) for i in range(N_LINES) for j in range(i + 1, N_LINES) if e["c_couple"][i, j] > 0]
    for s in range(ns):
        body.append(f"* section {s + 1}")
        skin = s % m == m // 2
        for i in range(N_LINES):
            if skin:                                   # R_dc and skin of m sections, then L
                chain = [node(i, s), f"r{i}_{s}"] + [f"s{i}_{s}_{q}" for q in range(len(e["r_skin"]))]
                body.append(f"R{i}_{s} {chain[0]} {chain[1]} {e['r_dc'] * m * dz:.6g}")
                for q, (r, ll) in enumerate(zip(e["r_skin"], e["l_skin"])):
                    body.append(f"Rs{i}_{s}_{q} {chain[1 + q]} {chain[2 + q]} {r * m * dz:.6g}")
                    body.append(f"Ls{i}_{s}_{q} {chain[1 + q]} {chain[2 + q]} {ll * m * dz:.6g}")
                count += 1 + 2 * len(e["r_skin"])
            else:
                chain = [node(i, s)]
            body.append(f"L{i}_{s} {chain[-1]} {node(i, s + 1)} {e['l_self'][i] * dz:.6g}")
            count += 1
        for i, j in pairs_k:
            body.append(f"K{i}_{j}_{s} L{i}_{s} L{j}_{s} {e['k'][i, j]:.6g}")
            count += 1
    for n in range(ns + 1):
        end = 0.5 if n in (0, ns) else 1.0
        body.append(f"* node {n}")
        for i in range(N_LINES):
            x = node(i, n)
            body.append(f"Cg{i}_{n} {x} gnd {end * e['c_ground'][i] * dz:.6g}")
            count += 1
            if n % m:
                continue
            for q, (c, fk) in enumerate(zip(e["c_diel"][i], e["f_diel"])):
                cq = end * c * m * dz
                if cq <= 0:
                    continue
                body.append(f"Cd{i}_{n}_{q} {x} d{i}_{n}_{q} {cq:.6g}")
                body.append(f"Rd{i}_{n}_{q} d{i}_{n}_{q} gnd {1 / (2 * np.pi * fk * cq):.6g}")
                count += 2
        for i, j in pairs_c:
            body.append(f"Cc{i}_{j}_{n} {node(i, n)} {node(j, n)} {end * e['c_couple'][i, j] * dz:.6g}")
            count += 1
    text = head + [f"* {count} elements (R, L, C, K).",
                   ".subckt chan8 a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 gnd"] + body + [".ends chan8"]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as fh:
        fh.write("\n".join(text) + "\n")
    return count


# --- Touchstone -------------------------------------------------------------------------------------

TOUCHSTONE_STEP_HZ = 62.5e6      # the pulse model's FFT bins (dahchord.pulse), so no point is interpolated
TOUCHSTONE_F_MAX_HZ = 64e9
ENDS = ("near", "far")


def dc_admittance(length=LENGTH):
    """16-port Y (S) of the route at DC: every wire its series resistance R_DC length, uncoupled."""
    g = np.eye(N_LINES) / (R_DC * length)
    return np.block([[g, -g], [-g, g]])


def route_network(f, length=LENGTH):
    """The route (or the same lines at another length, m) as a 16-port skrf.Network in 50 ohm at
    frequencies f (Hz), f = 0 allowed (the DC network of dc_admittance). Ports 0..7 near end, 8..15
    far end, in route order."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if np.any(f < 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be non-negative and rising")
    y = np.empty((f.size, 2 * N_LINES, 2 * N_LINES), dtype=complex)
    y[f == 0] = dc_admittance(length)
    if np.any(f > 0):
        y[f > 0] = admittance_parameters(f[f > 0], length=length)
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=skrf.network.y2s(y, Z_PORT),
                       z0=Z_PORT, name="chan8")
    ntw.port_names = [f"{wire}:{end}" for end in ENDS for wire in WIRES]
    return ntw


def write_touchstone(path, step_hz=TOUCHSTONE_STEP_HZ, f_max_hz=TOUCHSTONE_F_MAX_HZ, length=LENGTH,
                     command=None):
    """Write the route as a 16-port Touchstone file (S, real and imaginary, 50 ohm, full precision) from
    DC to f_max_hz in steps of step_hz. Returns the number of frequency points."""
    n = int(round(f_max_hz / step_hz))
    ntw = route_network(np.arange(n + 1) * step_hz, length)
    cmd = command or f"python3 -m dahchord.channel --touchstone {path}"
    ntw.comments = "\n".join([
        " chan8: GENERATED FILE, do not edit. Made by: " + cmd,
        f" The route of dahchord.channel at {length * 1e3:g} mm, eight coupled microstrips. Ports 1..8 are",
        " the near (TX) end and 9..16 the far (RX) end, each in route order w0 w1 w2 ckp ckn w3 w4 w5. The",
        " DC point is the series resistance of every wire, uncoupled. Pads are not included."])
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    ntw.write_touchstone(path, skrf_comment=False, form="ri")
    return n + 1


def port_order(text):
    """Route port (0..15) of each port of a Touchstone file, from a comma-separated list of 16 labels
    WIRE:END in the file's port order, e.g. "w0:near,w0:far,w1:near,..." (END near or far). ValueError
    unless every route port is named exactly once."""
    labels = [item.strip() for item in text.split(",") if item.strip()]
    if len(labels) != 2 * N_LINES:
        raise ValueError(f"--ports needs {2 * N_LINES} labels WIRE:END, got {len(labels)}")
    order = []
    for label in labels:
        wire, _, end = label.partition(":")
        if wire not in WIRES or end not in ENDS:
            raise ValueError(f"port label {label!r} is not WIRE:END with WIRE in {' '.join(WIRES)}"
                             " and END near or far")
        order.append(ENDS.index(end) * N_LINES + WIRES.index(wire))
    if len(set(order)) != len(order):
        raise ValueError("--ports names a route port twice")
    return order


def read_touchstone(path, ports=None):
    """A 16-port Touchstone file as an skrf.Network renormalised to 50 ohm, its ports put in route
    order (0..7 near end, 8..15 far end). ports: the route port of each file port (port_order), None
    for the route's own order. FileNotFoundError for a missing file, ValueError for one that does not
    parse, has another port count, holds frequencies or values that are not usable, or whose ports do
    not fit the route's order."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    try:
        ntw = skrf.Network(path)
    except Exception as exc:
        raise ValueError(f"{path}: not a readable Touchstone file ({type(exc).__name__}: {exc})") from None
    if ntw.nports != 2 * N_LINES:
        raise ValueError(f"{path}: {ntw.nports} ports; the route needs {2 * N_LINES} (8 wires, both ends)")
    f = ntw.frequency.f
    if f.size < 2 or np.any(f < 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies must be at least two, non-negative and rising")
    if not np.all(np.isfinite(ntw.s)) or not np.all(np.isfinite(ntw.z0)) or np.any(ntw.z0.real <= 0):
        raise ValueError(f"{path}: S parameters or reference impedances are not finite and positive")
    ntw.renormalize(Z_PORT)
    if ports is not None:
        inverse = np.argsort(np.asarray(ports))
        s = ntw.s[:, inverse][:, :, inverse]
        ntw = skrf.Network(frequency=ntw.frequency, s=s, z0=Z_PORT, name=ntw.name)

    # Port order check: at the lowest point each near port must pass most to its own far port, which
    # catches a file whose ports are paired or otherwise ordered unlike the route.
    low = np.abs(ntw.s[0])
    np.fill_diagonal(low, 0.0)
    for i in range(N_LINES):
        if int(np.argmax(low[:, i])) != N_LINES + i:
            raise ValueError(f"{path}: at {f[0] / 1e6:g} MHz the near port of {WIRES[i]} passes most to port"
                             f" {int(np.argmax(low[:, i])) + 1} of the route order, not to its far end; give"
                             " the file's port order with --ports")
    return ntw


# --- Report and plot ---------------------------------------------------------------------------------

def report_figures():
    """The channel's figures at F_REF as a dict of name_unit -> value."""
    il = insertion_loss_db([F_REF])[0]
    fx = fext_db([F_REF])[0]
    adjacent = [fx[i + 1, i] for i in range(N_LINES - 1)] + [fx[i, i + 1] for i in range(N_LINES - 1)]
    h = dielectric_height()
    z0, e_eff = microstrip_z0_eeff(WIDTH / h, EPS_R)
    return {
        "dielectric_height_um": h * 1e6,
        "line_z0_ohm": z0,
        "line_eeff": e_eff,
        "skin_coeff_ohm_per_m_sqrthz": skin_coefficient(),
        "il_4g_mean_data_db": il[list(DATA_WIRES)].mean(),
        "il_4g_min_db": il.min(),
        "il_4g_max_db": il.max(),
        "modal_delay_min_ps": modal_delays_s()[0] * 1e12,
        "modal_delay_max_ps": modal_delays_s()[-1] * 1e12,
        "modal_skew_ps": modal_skew_ps(),
        "group_delay_w1_4g_ps": group_delay_s(F_REF, 1) * 1e12,
        "fext_adjacent_4g_max_db": max(adjacent),
        "fext_w1_sum_4g_db": 10 * np.log10(np.nansum(10 ** (fx[1] / 10))),
    }


def plot(path):
    """Insertion loss of data wire w1 and FEXT onto it from its neighbours, 10 MHz..16 GHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(0.01e9, 16e9, 321)
    il = insertion_loss_db(f)
    fx = fext_db(f)
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.plot(f / 1e9, -il[:, 1], label="insertion, w1 (S b1 a1)")
    ax.plot(f / 1e9, -il[:, 0], "--", label="insertion, w0 (edge)")
    ax.plot(f / 1e9, fx[:, 1, 0], label="FEXT w0 -> w1")
    ax.plot(f / 1e9, fx[:, 1, 2], ":", lw=2, label="FEXT w2 -> w1")
    ax.plot(f / 1e9, fx[:, 1, 3], label="FEXT ckp -> w1")
    ax.axvline(4, color="0.6", lw=0.8)
    i4 = int(np.argmin(np.abs(f - F_REF)))
    ax.annotate(f"{il[i4, 1]:.2f} dB at 4 GHz", (4, -il[i4, 1]), (5, -12), fontsize=7,
                arrowprops=dict(arrowstyle="->", lw=0.6))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S| (dB)")
    ax.set_ylim(-70, 2)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("24 mm route, 8 coupled microstrips (model: dahchord.channel --plot)", fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m dahchord.channel", description=__doc__.splitlines()[0])
    p.add_argument("--report", action="store_true", help="print the channel figures")
    p.add_argument("--plot", nargs="?", const="doc/plots/channel_loss.png", help="write the loss plot")
    p.add_argument("--ladder", "--write", nargs="?", const="channel/chan8.sp", dest="ladder",
                   help="write the ngspice ladder (default channel/chan8.sp)")
    p.add_argument("--sections", type=int, default=32, help="ladder sections (default 32)")
    p.add_argument("--loss-every", type=int, default=4, help="lump the loss networks every N sections (default 4)")
    p.add_argument("--touchstone", nargs="?", const="build/route.s16p",
                   help="write the route as a 16-port Touchstone file from DC to 64 GHz in 62.5 MHz steps,"
                        " ports 1..8 near end and 9..16 far end in route order (default build/route.s16p)")
    p.add_argument("--length-mm", type=float, default=LENGTH * 1e3,
                   help="length of the lines in the Touchstone file (default 24, the route)")
    a = p.parse_args(argv)
    if not (a.report or a.plot or a.ladder or a.touchstone):
        p.error("nothing to do: --report, --plot, --ladder or --touchstone")
    if a.report:
        for name, value in report_figures().items():
            print(f"{name} = {value:.6g}")
    if a.plot:
        plot(a.plot)
    if a.ladder:
        # The header names the committed path whatever the output, so that a check build elsewhere
        # (build/channel/chan8.sp) equals the committed file.
        n = write_ladder(a.ladder, a.sections, loss_every=a.loss_every,
                         command=f"python3 -m dahchord.channel --ladder channel/chan8.sp --sections {a.sections}"
                                 f" --loss-every {a.loss_every}")
        print(f"ladder_elements = {n}")
    if a.touchstone:
        cmd = f"python3 -m dahchord.channel --touchstone {a.touchstone}"
        if a.length_mm != LENGTH * 1e3:
            cmd += f" --length-mm {a.length_mm:g}"
        print(f"touchstone_points = {write_touchstone(a.touchstone, length=a.length_mm * 1e-3, command=cmd)}")


if __name__ == "__main__":
    main()

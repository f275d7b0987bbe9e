import copy
import json
import math

import numpy as np

from dahchord import pulse

UI_S = pulse.UI_S
N_SAMPLERS = 20
TRIM_MID = 64
CM_POINTS_V = (-0.1, 0.0, 0.1)          # MIC input common mode about vtt at which gain_cm is given
LEG_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))   # index 2a + b: -1, -1/3, +1/3, +1

# Corner values of the lock and the design budgets the nominal model is built from. The driver's
# conductance is (52 + code) LSB, 75 ohm at code 26 (tt); ss and ff scale it by 1.24 and 0.83.
CORNERS = {
    "tt": dict(vdd_v=0.700, rfac=1.00, cfac=1.00, z_code0_ohm=112.5, z_code63_ohm=50.9, edge_s=20e-12,
               mic_scale=1.00, dl_step_s=3.5e-12, dl_base_s=150e-12, trim_step_v=2.0e-3),
    "ss": dict(vdd_v=0.665, rfac=1.15, cfac=1.10, z_code0_ohm=139.5, z_code63_ohm=63.1, edge_s=24e-12,
               mic_scale=0.875, dl_step_s=4.3e-12, dl_base_s=185e-12, trim_step_v=1.9e-3),
    "ff": dict(vdd_v=0.735, rfac=0.85, cfac=0.90, z_code0_ohm=93.4, z_code63_ohm=42.2, edge_s=17e-12,
               mic_scale=1.07, dl_step_s=2.6e-12, dl_base_s=115e-12, trim_step_v=2.2e-3),
}

# Design gains at vtt (V/V) per comparator input, typical corner
MIC_DESIGN = (
    {"w0": 2.0, "w1": -2.0},
    {"w3": 2.0, "w4": -2.0},
    {"w0": 0.9, "w1": 0.9, "w2": -1.8},
    {"w3": 0.9, "w4": 0.9, "w5": -1.8},
    {"w0": 2 / 3, "w1": 2 / 3, "w2": 2 / 3, "w3": -2 / 3, "w4": -2 / 3, "w5": -2 / 3},
)
MIC_POLE_HZ = 20e9
MIC_GAIN_CM = (0.93, 1.0, 1.03)         # relative gain at vtt - 100 mV, vtt, vtt + 100 mV
T_APERTURE_S = 5e-12
Z_TARGET_OHM = 75.0
EXPAND_LIMIT_V = 10.0                   # stands for an input no finite output reaches


# --- DRIVER LEVELS ---------------------------------------------------------------------------------

def leg_conductances(driver, pu, pd):
    """(G_pu_a, G_pu_b, G_pd_a, G_pd_b) in S of the legs at codes pu and pd."""
    return (1 / driver["z_pu_a_ohm"][pu], 1 / driver["z_pu_b_ohm"][pu],
            1 / driver["z_pd_a_ohm"][pd], 1 / driver["z_pd_b_ohm"][pd])


def thevenin(driver, pu, pd, a, b, vdd_v):
    """Open-circuit voltage (V) and impedance (ohm) of a driver with leg A at a and leg B at b:
    V_oc = vdd G_up / (G_up + G_down), Z = 1 / (G_up + G_down)."""
    g_pu_a, g_pu_b, g_pd_a, g_pd_b = leg_conductances(driver, pu, pd)
    g_up = a * g_pu_a + b * g_pu_b
    g_down = (1 - a) * g_pd_a + (1 - b) * g_pd_b
    return vdd_v * g_up / (g_up + g_down), 1 / (g_up + g_down)


def levels(driver, pu, pd, vdd_v, r_term_ohm, z_ref_ohm):
    """Normalised far-end levels of the leg states (+1, +1/3, -1/3, -1) at codes pu, pd:

        l = (V_oc - vdd/2) R_t / (Z + R_t)  /  ((vdd/2) R_t / (Z_ref + R_t))

    the DC swing about vtt = vdd/2 into the termination, over that of an ideal +1 from Z_ref (the
    source impedance the pulse responses were made with). Reflections of Z - Z_ref are not modelled."""
    full = 0.5 * vdd_v * r_term_ohm / (z_ref_ohm + r_term_ohm)
    out = []
    for a, b in ((1, 1), (1, 0), (0, 1), (0, 0)):
        v_oc, z = thevenin(driver, pu, pd, a, b, vdd_v)
        out.append((v_oc - 0.5 * vdd_v) * r_term_ohm / (z + r_term_ohm) / full)
    return out


def driver_table(z_code0_ohm, z_code63_ohm):
    """Design leg impedances against code: the conductance of A || B rises linearly from code 0 to 63,
    leg A carrying two thirds of it (112.5 ohm of 75) and leg B one third (225 ohm)."""
    g = np.linspace(1 / z_code0_ohm, 1 / z_code63_ohm, 64)
    z_a = list(1.5 / g)
    z_b = list(3.0 / g)
    return {"z_pu_a_ohm": z_a, "z_pu_b_ohm": z_b, "z_pd_a_ohm": list(z_a), "z_pd_b_ohm": list(z_b)}


def nearest_code(table_a, table_b, z_ohm=Z_TARGET_OHM):
    """The code whose legs A || B come nearest z_ohm."""
    z = 1 / (1 / np.asarray(table_a) + 1 / np.asarray(table_b))
    return int(np.argmin(np.abs(z - z_ohm)))


# --- MIC COMPRESSION -------------------------------------------------------------------------------

def soft_limit(x, ys, p):
    """Soft limiter of unit slope at 0 and limits +-ys: y = x / (1 + |x / ys|^p)^(1/p)."""
    x = np.asarray(x, dtype=float)
    return x / (1 + np.abs(x / ys) ** p) ** (1 / p)


def compress(x, mic):
    """A MIC's output (V) for its linear prediction x (V): the soft limiter of its fitted compression,
    or x itself when the entry carries none (design values)."""
    c = mic.get("compression")
    if c is None:
        return np.asarray(x, dtype=float)
    return soft_limit(x, c["ys_v"], c["p"])


def expand(y, mic):
    """The linear prediction (V) whose output is y, the inverse of compress:
    x = y / (1 - |y / ys|^p)^(1/p). Outputs at or beyond the limits give +-EXPAND_LIMIT_V."""
    y = np.asarray(y, dtype=float)
    c = mic.get("compression")
    if c is None:
        return y
    r = np.abs(y / c["ys_v"]) ** c["p"]
    with np.errstate(divide="ignore", invalid="ignore"):
        x = y / (1 - np.minimum(r, 1.0)) ** (1 / c["p"])
    return np.clip(np.where(r < 1, x, np.sign(y) * EXPAND_LIMIT_V), -EXPAND_LIMIT_V, EXPAND_LIMIT_V)


# --- TX CALIBRATION COMPARATOR ---------------------------------------------------------------------

def cal_node_v(params, phase, pu, pd):
    """Voltage (V) of tx_cal's compared node. Phase "pu": the pull-up replica (A || B, scaled by the
    cal's replica_scale) against Rref to vss, V = vdd Rref / (Rref + Z_pu). Phase "pd": the
    calibrated pull-up copy against the pull-down replica, V = vdd Z_pd / (Z_pu + Z_pd)."""
    driver, cal, vdd = params["driver"], params["cal"], params["vdd_v"]
    scale = cal.get("replica_scale", 1.0)
    g_pu_a, g_pu_b, g_pd_a, g_pd_b = leg_conductances(driver, pu, pd)
    z_pu = scale / (g_pu_a + g_pu_b)
    z_pd = scale / (g_pd_a + g_pd_b)
    if phase == "pu":
        return vdd * cal["rref_ohm"] / (cal["rref_ohm"] + z_pu)
    if phase == "pd":
        return vdd * z_pd / (z_pu + z_pd)
    raise ValueError(f"cal phase must be 'pu' or 'pd', not {phase!r}")


def cal_compare(params, phase, pu, pd, chop):
    """tx_cal's comparator output (0/1): 1 when the compared node is above vref, so 1 asks for a lower
    pu code in phase "pu" and a higher pd code in phase "pd". The comparator's input offset adds on
    its positive input; chop = 1 swaps the inputs and inverts the output, so the offset changes sign:

        chop 0:  q = [V_node + V_os - V_ref > 0]      chop 1:  q = not [V_ref + V_os - V_node > 0]"""
    if chop not in (0, 1):
        raise ValueError("chop must be 0 or 1")
    for code in (pu, pd):
        if not 0 <= code <= 63:
            raise ValueError(f"driver code {code} outside 0..63")
    v_node = cal_node_v(params, phase, pu, pd)
    v_ref = params["cal"]["vref_v"]
    v_os = params["cal"]["cmp_offset_v"]
    if chop == 0:
        return int(v_node + v_os - v_ref > 0)
    return int(not (v_ref + v_os - v_node > 0))


# --- PARAMETERS ------------------------------------------------------------------------------------

def nominal_mic(corner="tt"):
    """Design MIC dicts of a corner: gains scaled by the corner, one pole, gain against common mode."""
    scale = CORNERS[corner]["mic_scale"]
    out = []
    for gains in MIC_DESIGN:
        g = {name: value * scale for name, value in gains.items()}
        g_mid = max(abs(v) for v in g.values())
        out.append({"gain": g, "pole_hz": MIC_POLE_HZ, "gain_cm": [x * g_mid for x in MIC_GAIN_CM]})
    return out


def pulse_entry(driver, edge_s, vdd_v, mic, rfac, cfac, pu, pd):
    """params["pulse"] and the clock's arrival, with the source impedance of the +1 state at pu."""
    z_ref = 1 / (1 / driver["z_pu_a_ohm"][pu] + 1 / driver["z_pu_b_ohm"][pu])
    h_v, h_cm = pulse.subchannel_pulses(z_ref, edge_s, vdd_v / 2, mic, cfac=cfac, rfac=rfac)
    t_arrival = pulse.clock_arrival_s(z_ref, edge_s, vdd_v / 2, cfac=cfac, rfac=rfac)
    entry = {"dt_s": pulse.DT_S, "t0_s": -pulse.N_PRE * pulse.DT_S, "z_source_ohm": z_ref,
             "r_term_ohm": pulse.R_TERM_OHM * rfac, "h_v": h_v.tolist(), "h_cm_v": h_cm.tolist()}
    return entry, t_arrival


def nominal_params(corner="tt"):
    """Model parameters from the design budgets alone (no transistor fit): a 75 ohm driver, design MIC
    gains, an open eye, zero sampler offsets and a delay line of the corner's design step."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; expected one of {sorted(CORNERS)}")
    c = CORNERS[corner]
    driver = driver_table(c["z_code0_ohm"], c["z_code63_ohm"])
    driver["edge_s"] = c["edge_s"]
    pu = nearest_code(driver["z_pu_a_ohm"], driver["z_pu_b_ohm"])
    pd = nearest_code(driver["z_pd_a_ohm"], driver["z_pd_b_ohm"])
    mic = nominal_mic(corner)
    pulse_params, t_arrival = pulse_entry(driver, c["edge_s"], c["vdd_v"], mic, c["rfac"], c["cfac"], pu, pd)
    return {
        "corner": corner, "seed": 0, "source": "nominal", "ui_s": UI_S, "vdd_v": c["vdd_v"],
        "rfac": c["rfac"], "cfac": c["cfac"], "noise_v_rms": 1e-3, "rj_s_rms": 1e-12,
        "pulse": pulse_params,
        "driver": driver,
        "levels": {"pu": pu, "pd": pd,
                   "values": levels(driver, pu, pd, c["vdd_v"], pulse_params["r_term_ohm"],
                                    pulse_params["z_source_ohm"])},
        "mic": mic,
        "clock": {"t_arrival_s": t_arrival,
                  "t_p0_s": [c["dl_base_s"] + code * c["dl_step_s"] for code in range(64)],
                  "phase_s": [0.0] * 4, "duty": 0.5},
        "sampler": {"offset_v": [0.0] * N_SAMPLERS, "trim_step_v": [c["trim_step_v"]] * N_SAMPLERS,
                    "t_aperture_s": T_APERTURE_S},
        "cal": {"rref_ohm": Z_TARGET_OHM, "vref_v": c["vdd_v"] / 2, "cmp_offset_v": 0.0,
                "replica_scale": 1.0, "replica": "legs A and B of one driver slice set in parallel"},
    }


def scaled(params, factor):
    """A copy of params whose pulse responses are multiplied by factor (factor 0 closes the eye)."""
    out = copy.deepcopy(params)
    out["pulse"]["h_v"] = (np.asarray(out["pulse"]["h_v"]) * factor).tolist()
    out["pulse"]["h_cm_v"] = (np.asarray(out["pulse"]["h_cm_v"]) * factor).tolist()
    return out


# --- FILES -----------------------------------------------------------------------------------------

def _finite_array(value, shape, name):
    a = np.asarray(value, dtype=float)
    if shape is not None and a.shape != shape:
        raise ValueError(f"params: {name} has shape {a.shape}, expected {shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"params: {name} holds NaN or inf")
    return a


def check_params(params):
    """Raise ValueError unless params holds every key the model reads, with finite values of the
    right shapes."""
    try:
        n = len(params["pulse"]["h_v"][0][0])
        _finite_array(params["pulse"]["h_v"], (5, 8, n), "pulse.h_v")
        _finite_array(params["pulse"]["h_cm_v"], (5, 8, n), "pulse.h_cm_v")
        for key in ("ui_s", "vdd_v", "noise_v_rms", "rj_s_rms"):
            _finite_array(params[key], (), key)
        for key in ("dt_s", "t0_s", "z_source_ohm", "r_term_ohm"):
            _finite_array(params["pulse"][key], (), "pulse." + key)
        for key in ("z_pu_a_ohm", "z_pu_b_ohm", "z_pd_a_ohm", "z_pd_b_ohm"):
            if np.any(_finite_array(params["driver"][key], (64,), "driver." + key) <= 0):
                raise ValueError(f"params: driver.{key} holds a non-positive impedance")
        _finite_array(params["driver"]["edge_s"], (), "driver.edge_s")
        _finite_array(params["clock"]["t_arrival_s"], (), "clock.t_arrival_s")
        _finite_array(params["clock"]["t_p0_s"], (64,), "clock.t_p0_s")
        _finite_array(params["clock"]["phase_s"], (4,), "clock.phase_s")
        _finite_array(params["sampler"]["offset_v"], (N_SAMPLERS,), "sampler.offset_v")
        _finite_array(params["sampler"]["trim_step_v"], (N_SAMPLERS,), "sampler.trim_step_v")
        _finite_array(params["sampler"]["t_aperture_s"], (), "sampler.t_aperture_s")
        for key in ("rref_ohm", "vref_v", "cmp_offset_v"):
            _finite_array(params["cal"][key], (), "cal." + key)
        if len(params["mic"]) != 5:
            raise ValueError("params: mic must hold five comparators")
        for entry in params["mic"]:
            _finite_array(list(entry["gain"].values()), None, "mic.gain")
            _finite_array(entry["pole_hz"], (), "mic.pole_hz")
            if "delay_s" in entry and not 0 <= _finite_array(entry["delay_s"], (), "mic.delay_s") < params["ui_s"]:
                raise ValueError("params: a MIC delay outside 0 .. one UI")
            _finite_array(entry["gain_cm"], (3,), "mic.gain_cm")
            if "compression" in entry:
                c = _finite_array([entry["compression"]["ys_v"], entry["compression"]["p"]], (2,),
                                  "mic.compression")
                if np.any(c <= 0):
                    raise ValueError("params: a MIC compression holds a limit or exponent <= 0")
        if len({"compression" in entry for entry in params["mic"]}) > 1:
            raise ValueError("params: either every MIC or none carries a compression")
    except (KeyError, TypeError, IndexError) as exc:
        raise ValueError(f"params: missing or garbled entry ({exc!r})") from None
    if params["pulse"]["dt_s"] <= 0 or params["ui_s"] <= 0:
        raise ValueError("params: dt_s and ui_s must be positive")
    return params


def load_params(path):
    """Model parameters from a JSON file, checked (ValueError on a garbled or incomplete file)."""
    with open(path) as f:
        try:
            params = json.load(f)
        except json.JSONDecodeError as exc:
            raise ValueError(f"{path}: not JSON ({exc})") from None
    if not isinstance(params, dict):
        raise ValueError(f"{path}: not a parameter object")
    return check_params(params)


def plain(x):
    """A numpy array or scalar as the list or number json can write; anything else fails."""
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, np.generic):
        return x.item()
    raise TypeError(f"cannot write {type(x).__name__}")


def save_params(params, path):
    """Write params (checked) as JSON."""
    check_params(params)
    with open(path, "w") as f:
        json.dump(params, f, default=plain)


# --- STREAM ----------------------------------------------------------------------------------------

class LinkModel:
    """The lane as a stream: one UI of leg bits in at a time, 20 sampler decisions out each RX cycle.

    Sampler j of RX cycle m decides at
        T = (4 m + 2 divider_phase + j) UI + t_arrival + t_p0[code] + phase[j] + t_aperture + extra,
    on v_k(T) = g_k(cm) sum_u sum_w l[u][w] h_v[k][w](T - u UI), through the MIC's compression f_k
    (compress), with offset, trim and noise:
        q = [f_k(v_k(T)) + offset[i] + (trim[i] - 64) step[i] + n > 0],   i = 4 k + j.
    UI 0 is the first UI pushed, and the decision times take ckp to rise at the start of every even UI;
    the clock legs pushed set only the clock's crosstalk."""

    def __init__(self, params, seed=1, noise=True, extra_delay_s=0.0, divider_phase=0):
        check_params(params)
        if divider_phase not in (0, 1):
            raise ValueError("divider_phase must be 0 or 1 (the two start states of the divide-by-two)")
        self.params = params
        self.ui = float(params["ui_s"])
        self.h_v = np.asarray(params["pulse"]["h_v"], dtype=float)
        self.h_cm = np.asarray(params["pulse"]["h_cm_v"], dtype=float)
        self.dt = float(params["pulse"]["dt_s"])
        self.t0 = float(params["pulse"]["t0_s"])
        self.depth = int(math.ceil((self.t0 + self.h_v.shape[2] * self.dt) / self.ui)) + 1
        clock = params["clock"]
        sampler = params["sampler"]
        self.t_fixed = (clock["t_arrival_s"] + np.asarray(clock["phase_s"]) + sampler["t_aperture_s"]
                        + extra_delay_s + (np.arange(4) + 2 * divider_phase) * self.ui)
        self.t_p0 = np.asarray(clock["t_p0_s"], dtype=float)
        self.offset = np.asarray(sampler["offset_v"], dtype=float).reshape(5, 4).T
        self.trim_step = np.asarray(sampler["trim_step_v"], dtype=float).reshape(5, 4).T
        relative = np.array([np.asarray(entry["gain_cm"]) / entry["gain_cm"][1] for entry in params["mic"]])
        step = CM_POINTS_V[2] - CM_POINTS_V[1]
        self.cm_slope = ((1 - relative[:, 0]) / step, (relative[:, 2] - 1) / step)   # per V below, above vtt
        self.compression = None
        if "compression" in params["mic"][0]:
            entries = [entry["compression"] for entry in params["mic"]]
            self.compression = (np.array([c["ys_v"] for c in entries]), np.array([c["p"] for c in entries]))
        self.noise_v = float(params["noise_v_rms"]) if noise else 0.0
        self.rng = np.random.default_rng(seed)
        self.history = np.zeros((self.depth + 4096, 8))
        self.pushed = 0
        self.cycle = 0
        self.kernels = {}
        self.level_tables = {}

    def level_table(self, pu, pd):
        """Far-end levels of the four leg states at codes pu, pd, indexed by 2 a + b."""
        key = (pu, pd)
        if key not in self.level_tables:
            if not (0 <= pu <= 63 and 0 <= pd <= 63):
                raise ValueError(f"driver codes {pu}, {pd} outside 0..63")
            p = self.params
            plus1, plus3, minus3, minus1 = levels(p["driver"], pu, pd, p["vdd_v"],
                                                  p["pulse"]["r_term_ohm"], p["pulse"]["z_source_ohm"])
            self.level_tables[key] = np.array([minus1, minus3, plus3, plus1])
        return self.level_tables[key]

    def push_legs(self, a, b, pu, pd):
        """Append one UI: leg bits a, b (0/1) of the eight drivers, w0..w5, ckp, ckn."""
        a = np.asarray(a, dtype=int)
        b = np.asarray(b, dtype=int)
        if a.shape != (8,) or b.shape != (8,) or np.any((a | b) & ~1):
            raise ValueError("push_legs takes eight leg bits 0/1 for A and for B")
        row = self.depth + self.pushed
        if row >= self.history.shape[0]:
            self.history = np.concatenate([self.history, np.zeros_like(self.history)])
        self.history[row] = self.level_table(int(pu), int(pd))[2 * a + b]
        self.pushed += 1

    def kernel(self, delay_code):
        """Pulse samples at the decision times of delay_code as one matrix K (40, W 8): rows are the
        differential and common-mode outputs (phase j, subchannel k), columns the levels of the W UIs
        up to the cycle's newest one. Returns K and that newest UI relative to the cycle's first."""
        if delay_code not in self.kernels:
            if not 0 <= delay_code <= 63:
                raise ValueError(f"delay code {delay_code} outside 0..63")
            s = self.t_fixed + self.t_p0[delay_code]
            q = np.floor(s / self.ui).astype(int)
            r = s - q * self.ui
            newest = int(q.max())
            width = self.depth + newest - int(q.min())
            back = newest - np.arange(width)[::-1]                                  # UI before the newest
            lag = q[:, None] - back[None, :]                                         # (j, column)
            index = (lag * self.ui + r[:, None] - self.t0) / self.dt
            n = self.h_v.shape[2]
            lo = np.clip(np.floor(index).astype(int), 0, n - 2)
            frac = np.clip(index - lo, 0.0, 1.0)
            valid = (lag >= 0) & (index >= 0) & (index <= n - 1)
            rows = []
            for h in (self.h_v, self.h_cm):
                k = (h[:, :, lo] * (1 - frac) + h[:, :, lo + 1] * frac) * valid      # (k, w, j, column)
                rows.append(np.transpose(k, (2, 0, 3, 1)).reshape(20, width * 8))
            self.kernels[delay_code] = (np.concatenate(rows), newest, width)
        return self.kernels[delay_code]

    def sample_cycle(self, delay_code, trims):
        """The 20 decisions (4, 5) of the next RX cycle, phase j by subchannel k, at delay_code with
        the trim codes trims[4 k + j]."""
        matrix, newest, width = self.kernel(int(delay_code))
        last = 4 * self.cycle + newest
        if last >= self.pushed:
            raise RuntimeError(f"RX cycle {self.cycle} needs UI {last}, only {self.pushed} pushed")
        stop = self.depth + last + 1
        out = matrix @ self.history[stop - width:stop].ravel()
        v = out[:20].reshape(4, 5)
        cm = np.clip(out[20:].reshape(4, 5), CM_POINTS_V[0], CM_POINTS_V[2])
        v = v * (1 + cm * np.where(cm < 0, self.cm_slope[0], self.cm_slope[1]))
        if self.compression is not None:
            v = soft_limit(v, *self.compression)
        x = v + self.offset + (np.asarray(trims, dtype=float).reshape(5, 4).T - TRIM_MID) * self.trim_step
        if self.noise_v:
            x = x + self.rng.normal(0.0, self.noise_v, x.shape)
        self.cycle += 1
        return (x > 0).astype(int)

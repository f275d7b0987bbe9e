"""Receive front-end runs at one corner: MIC fits, sampler toggle codes at the offset-calibration
pattern, trim step and sampling instant, and the recorded seed and crossed-corner sweeps.

Every deck runs through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own folder under
$SIGNOFF_DIR. The front end is rx_front under instance xrf and the samplers are xs<k>_<j>, as in
spice/hier/lane.sp, so dahchord.mismatch gives every device the lane's own offset at a seed. vtt is fed
through its regulator's source impedance with the on-die decoupling, as in the lane.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dahchord import codebook, kitcells, lanemodel, mismatch
from dahchord.benches import ngspice
from dahchord.benches.ngspice import SimulationError, corner_env, corner_env_at, run_deck

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
WIRES = ["w0", "w1", "w2", "w3", "w4", "w5"]
N_SUB = 5
N_PHASE = 4
TRIM_MID = 64
TRIM_BITS = 7
R_DRIVER_OHM = 75.0         # SST driver, both legs
R_VTT_OHM = 0.5             # vtt regulator output, bump and plane, scaled by rfac (as the lane)
C_VTT_F = 200e-12           # on-die decoupling beside the terminations, scaled by cfac (as the lane)
DELTA_V = 0.01              # pin step for the gain matrix
CM_STEPS_V = (-0.1, 0.0, 0.1)
T_CLK0_S = 60e-12           # first p0 rising edge at the clock source
T_PHASE_S = 125e-12
T_QR_S = 500e-12
T_READ_S = 200e-12          # q read this long after its clock edge
CLOCK_CELL = "BUFx4_ASAP7_75t_R"
DELAY_BAND_HZ = (1e9, 6e9)  # MIC delay fitted where the eye's timing is set, up to 1.5 times Nyquist
RX_CELLS = ["pad", "rx_term", "rx_bias", "rx_mic_ab", "rx_mic_avg", "rx_mic_mean", "rx_sa", "lb_sw"]
WORKERS = 2                 # ngspice runs side by side in a sweep

# Comparator k's input as weights on the wires, and the unit pattern that gives it 1 V with no
# common mode: SC0 w0-w1, SC1 w3-w4, SC2 (w0+w1)/2-w2, SC3 (w3+w4)/2-w5, SC4 mean-mean.
COMPARATORS = [
    {"w0": 1.0, "w1": -1.0},
    {"w3": 1.0, "w4": -1.0},
    {"w0": 0.5, "w1": 0.5, "w2": -1.0},
    {"w3": 0.5, "w4": 0.5, "w5": -1.0},
    {"w0": 1 / 3, "w1": 1 / 3, "w2": 1 / 3, "w3": -1 / 3, "w4": -1 / 3, "w5": -1 / 3},
]
UNIT_PATTERNS = [
    {"w0": 0.5, "w1": -0.5},
    {"w3": 0.5, "w4": -0.5},
    {"w0": 1 / 3, "w1": 1 / 3, "w2": -2 / 3},
    {"w3": 1 / 3, "w4": 1 / 3, "w5": -2 / 3},
    {"w0": 0.5, "w1": 0.5, "w2": 0.5, "w3": -0.5, "w4": -0.5, "w5": -0.5},
]


# MEASUREMENTS

def gain_matrix(d_out, d_pin):
    """Small-signal gains G (V/V) of the comparator outputs against the pin voltages, from runs that
    each step one source: d_out (runs x outputs) = d_pin (runs x pins) G, so G = d_pin^-1 d_out.
    Every run must move the pins independently."""
    d_out = np.asarray(d_out, float)
    d_pin = np.asarray(d_pin, float)
    if d_pin.ndim != 2 or d_pin.shape[0] != d_pin.shape[1] or d_out.shape[0] != d_pin.shape[0]:
        raise ValueError(f"gain_matrix needs as many runs as pins: {d_pin.shape}, {d_out.shape}")
    if not (np.all(np.isfinite(d_out)) and np.all(np.isfinite(d_pin))):
        raise ValueError("gain_matrix: a step is not a number")
    if np.linalg.cond(d_pin) > 1e6:
        raise ValueError("gain_matrix: the pin steps are not independent")
    return np.linalg.solve(d_pin, d_out)


def comparator_gain(gains, pattern):
    """Gain of one comparator along its unit pattern: sum over wires of G[wire] * pattern[wire],
    the differential output for 1 V at the comparator's input."""
    return float(sum(gains[w] * u for w, u in pattern.items()))


def pole_frequency(f_hz, h):
    """-3 dB frequency (Hz) of a response h(f): where |h| first falls to |h(f0)|/sqrt(2), found by
    interpolation in log f. A response that never falls that far is an error."""
    f_hz = np.asarray(f_hz, float)
    mag = np.abs(np.asarray(h))
    if len(f_hz) < 3 or len(mag) != len(f_hz) or not np.all(np.isfinite(mag)) or mag[0] <= 0:
        raise ValueError("pole_frequency: garbled response")
    target = mag[0] / np.sqrt(2)
    below = np.nonzero(mag <= target)[0]
    if len(below) == 0:
        raise ValueError("pole_frequency: the response does not fall by 3 dB in the sweep")
    i = below[0]
    if i == 0:
        raise ValueError("pole_frequency: the response starts below its own -3 dB level")
    x0, x1 = np.log(f_hz[i - 1]), np.log(f_hz[i])
    y0, y1 = mag[i - 1], mag[i]
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def excess_delay(f_hz, h, pole_hz, band_hz=DELAY_BAND_HZ):
    """Delay (s) of a response h(f) beyond its one-pole part 1/(1 + j f/pole_hz): the least-squares
    tau in  -arg h(f) - atan(f/f_p) = 2 pi f tau  over the band, the phase unwrapped from its lowest
    frequency and taken about the sign of h there. A band with fewer than three points fails."""
    f_hz = np.asarray(f_hz, float)
    h = np.asarray(h, complex)
    if len(f_hz) != len(h) or not np.all(np.isfinite(h)) or not np.all(np.isfinite(f_hz)) or h[0] == 0:
        raise ValueError("excess_delay: garbled response")
    if not np.isfinite(pole_hz) or pole_hz <= 0:
        raise ValueError(f"excess_delay: pole {pole_hz!r} Hz")
    phase = np.unwrap(np.angle(h * np.sign(h[0].real or 1.0)))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    lag = -phase - np.arctan(f_hz / pole_hz)
    band = (f_hz >= band_hz[0]) & (f_hz <= band_hz[1])
    if band.sum() < 3:
        raise ValueError(f"excess_delay: {band.sum()} points in {band_hz[0]:g}..{band_hz[1]:g} Hz")
    w = 2 * np.pi * f_hz[band]
    return float(np.sum(w * lag[band]) / np.sum(w * w))


def sar_update(low, bit, q_at_trial):
    """One step of the toggle-code search: the trial code is low + 2^bit; low moves up to it when the
    sampler still decides 0 there. low ends as the highest code that decides 0."""
    return low + (1 << bit) if q_at_trial == 0 else low


def toggle_code(low, q_at_low, q_above):
    """The 50 % toggle point as the lowest code that decides 1, from the search's result: low (the
    highest code found deciding 0), the decision at low and at low + 1. Code 0 deciding 1 gives 0
    (offset beyond the range), code 127 deciding 0 gives 128; anything else must be 0 then 1."""
    if low == 0 and q_at_low == 1:
        return 0
    if low == 2 ** TRIM_BITS - 1:
        if q_at_low != 0:
            raise ValueError("toggle_code: code 127 decides 1 but was found deciding 0")
        return 2 ** TRIM_BITS
    if q_at_low != 0 or q_above != 1:
        raise ValueError(f"toggle_code: decisions at codes {low} and {low + 1} are {q_at_low} and "
                         f"{q_above}, not 0 then 1")
    return low + 1


def trim_step(code_a, toggle_a, code_b, toggle_b):
    """Trim step (V a code) with the sign of the model's convention: effective input =
    v_in + offset + (code - 64) * step, so step = -(toggle_b - toggle_a) / (code_b - code_a) from
    the input voltages at which two codes toggle."""
    if code_a == code_b:
        raise ValueError("trim_step needs two different codes")
    step = -(toggle_b - toggle_a) / (code_b - code_a)
    if not np.isfinite(step):
        raise ValueError("trim_step: a toggle point is not a number")
    return float(step)


def offset_figures(offsets_v, range_v, step_v):
    """Offset spread at the sampler inputs: sigma (V, about zero, since offsets are zero-mean),
    the trim range in sigma, the worst offset in sigma and the residual bound after trim (one step:
    the toggle code leaves at most one code's worth)."""
    x = np.asarray(offsets_v, float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("offset_figures: need two or more finite offsets")
    sigma = float(np.sqrt(np.mean(x ** 2)))
    if sigma <= 0:
        raise ValueError("offset_figures: all offsets are zero")
    return {"sigma_v": sigma, "range_sigma": float(range_v / sigma),
            "worst_sigma": float(np.max(np.abs(x)) / sigma), "residual_max_v": float(abs(step_v))}


def read_figures(log, names):
    """name = value lines of an ngspice log for the given names; a missing or non-numeric one fails."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        found[name] = value
    out = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"the run printed no {name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{name} = {found[name]} is not a number") from None
        if not np.isfinite(out[name]):
            raise SimulationError(f"{name} is not finite")
    return out


# DECKS

def netlist_text(env):
    """The corner's leaf cells and rx_front as text, for the mismatch table's device walk."""
    return ngspice.netlist_text(env["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice/hier/rx_front.sp"))


def mismatch_lines(env, seed):
    """alter lines for rx_front (xrf) and the twenty samplers (xs<k>_<j>), with the lane's keys."""
    text = netlist_text(env)
    lines = mismatch.alter_lines(seed, text, "rx_front", "xrf", key_prefix="xrf.")
    for k in range(N_SUB):
        for j in range(N_PHASE):
            name = f"xs{k}_{j}"
            lines += mismatch.alter_lines(seed, text, "rx_sa", name, key_prefix=name + ".")
    if len(lines) < N_SUB * N_PHASE:
        raise SimulationError("the samplers and MICs carry no delvtrand")
    return lines


def code_bit_lines(name, param):
    """Static trim bits of one sampler from a code parameter: each bit tied to vdd or vss through
    1 ohm, the other side open (1 Gohm)."""
    lines = []
    for b in range(TRIM_BITS):
        bit = f"(floor({param}/{2 ** b})-2*floor({param}/{2 ** (b + 1)}))"
        lines.append(f"Rh_{name}_{b} vdd t_{name}_{b} {{1+1e9*(1-{bit})}}")
        lines.append(f"Rl_{name}_{b} t_{name}_{b} 0 {{1+1e9*{bit}}}")
    return lines


def front_lines(kit_path, clocked):
    """The receive side as in the lane: pads, rx_front, vtt through its source impedance, twenty
    samplers on static trim codes. Each wire is driven by a 75 ohm source (the SST driver's
    Thevenin) from s<K>, set relative to the regulator's vdd/2; clocked samplers take four 2 GHz phases through kit buffers, otherwise their
    clock pins are held low (precharge: the input gates load the MIC outputs)."""
    lines = [f".include {os.path.join(ROOT, 'spice/hier/rx_front.sp')}", f".include {kit_path}",
             "Vdd vdd 0 {vdd}", "Vtt vtt_reg 0 {vdd/2}", f"Rtt vtt_reg vtt {{{R_VTT_OHM}*rfac}}",
             f"Ctt vtt 0 {{{C_VTT_F}*cfac}}", "Vh vh 0 {vdd/2}"]
    for k, w in enumerate(WIRES):
        lines += [f"V{k} s{k} vtt_reg dc 0", f"Rd{k} s{k} {w} {R_DRIVER_OHM}", f"Xp{k} {w} vdd 0 pad"]
        lines += local_tx_lines(k)
    lines.append("Xrf w0 w1 w2 w3 w4 w5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbnck ibd "
                 + " ".join(f"l{k}" for k in range(len(WIRES))) + " 0 vdd vdd 0 rx_front")
    lines += ["Cw_vbnck vbnck 0 {cwire*cfac}", "Cw_ibd ibd 0 {cwire*cfac}"]
    for j in range(N_PHASE):
        if clocked:
            t0 = T_CLK0_S + j * T_PHASE_S
            lines += [f"Vck{j} ck{j}s 0 pulse(0 {{vdd}} {t0:.4e} 15p 15p {T_QR_S / 2 - 15e-12:.4e} {T_QR_S:.4e})",
                      f"Xck{j} 0 vdd ck{j}s p{j} {CLOCK_CELL}"]
        else:
            lines.append(f"Rck{j} p{j} 0 1")
    for k in range(N_SUB):
        for j in range(N_PHASE):
            name = f"{k}_{j}"
            lines.append(f".param c{name}={TRIM_MID}")
            lines += code_bit_lines(name, f"c{name}")
            bits = " ".join(f"t_{name}_{b}" for b in range(TRIM_BITS))
            lines.append(f"Xs{name} o{k}p o{k}n p{j} {bits} q{name} qb{name} vdd 0 rx_sa")
            lines += [f"Cw_q{name} q{name} 0 {{cwire*cfac}}", f"Cw_qb{name} qb{name} 0 {{cwire*cfac}}"]
    return lines


# From zero the kit's devices fail the plain Newton iteration, and gmin stepping then takes some 400
# iterations for an operating point where source stepping alone takes about 65. Decks whose analyses
# change codes use it, since no stored operating point fits the next code.
SOURCE_STEPPING = ".option noopiter gminsteps=0"


def circuit_only(lines):
    """A deck's lines without its .control block and .end."""
    out, in_control = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif not in_control and low != ".end":
            out.append(line)
    return out


def read_nodes(log):
    """Node voltages of a `print all` after an op, {name: value text}; branch currents left out. A log
    with none fails."""
    nodes = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.M):
        if "#" in name or name.startswith("@"):
            continue
        try:
            x = float(value)
        except ValueError:
            raise SimulationError(f"garbled node voltage {name} = {value}") from None
        if not np.isfinite(x):
            raise SimulationError(f"node {name} is not finite in the operating point")
        nodes[name] = value
    if not nodes:
        raise SimulationError("the operating point printed no node voltage")
    return nodes


def nodeset_lines(run_dir, lines, setup=()):
    """`.nodeset` lines holding every node of a deck at its operating point, from an op of the deck's
    circuit after the setup commands, in the folder prime/ of run_dir. Nodes under .ic are left out.

    From these values an operating point of the kit's devices takes about ten iterations, against
    some 65 of source stepping and 500 of gmin stepping from zero, so every analysis of a deck that
    carries them starts near its answer. The values only steer the iteration: each operating point
    is still solved to the deck's tolerances."""
    circuit = circuit_only(lines)
    deck = circuit + [SOURCE_STEPPING, ".control", "set noaskquit"] + list(setup)
    deck += ["op", "print all", ".endc", ".end"]
    log = run_deck(os.path.join(run_dir, "prime"), "prime", "\n".join(deck) + "\n")
    held = set()
    for line in circuit:
        if line.strip().lower().startswith(".ic"):
            held.update(n.lower() for n in re.findall(r"v\(([^)]+)\)", line, re.I))
    values = [f"v({name})={value}" for name, value in read_nodes(log).items() if name.lower() not in held]
    return [".nodeset " + values[0]] + ["+ " + v for v in values[1:]]


def with_nodesets(lines, nodesets):
    """The deck's lines with the .nodeset lines placed before its .control block (or its .end)."""
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".control") or low == ".end":
            return list(lines[:i]) + list(nodesets) + list(lines[i:])
    return list(lines) + list(nodesets)


def deck_head(env, title):
    return [f"{title} at corner {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]


def local_tx_lines(k):
    """Stand-in for the die's own TX pad of wire k behind its loopback switch: the pad cell and the
    driver's 75 ohm to vdd/2 (node vh)."""
    return [f"Xpl{k} l{k} vdd 0 pad", f"Rdl{k} l{k} vh {R_DRIVER_OHM}"]


def write_kit(run_dir, cells=(CLOCK_CELL,)):
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, "kitcells.sp")
    kitcells.write_cells(path, list(cells))
    return path


# MIC FITS

T_STATE_S = 0.5e-9          # each source state of the gain run: three vtt decoupling time constants after the edge
T_SOURCE_EDGE_S = 100e-12     # 40 ps edges stopped the ss run with 'timestep too small' at vtt


def mic_states():
    """Source states of the gain run: at each input common mode, every wire stepped by +-DELTA_V/2
    in turn, as (common mode index, wire index, sign)."""
    return [(ci, k, sign) for ci in range(len(CM_STEPS_V)) for k in range(len(WIRES)) for sign in (1, -1)]


def mic_source_lines():
    """Each wire's source as a PWL through the states, each held T_STATE_S (after one lead state at
    vtt); kin scales a source step to the step at the pin behind 75 ohm and the 50 ohm termination."""
    states = mic_states()
    lines = [".param kin={(75+50*rfac)/(50*rfac)}"]
    for m in range(len(WIRES)):
        values = [0.0] + [CM_STEPS_V[ci] + (sign * DELTA_V / 2 if k == m else 0.0) for ci, k, sign in states]
        pts = [(0.0, values[0])]
        for i in range(1, len(values)):
            t = i * T_STATE_S
            pts += [(t, values[i - 1]), (t + T_SOURCE_EDGE_S, values[i])]
        pwl = " ".join(f"{t:.5e} {{kin*({v:.6g})}}" for t, v in pts)
        lines.append(f"V{m} s{m} vtt_reg dc 0 pwl({pwl})")
    return lines, (len(states) + 1) * T_STATE_S


def mic_fit_deck(env, seed, run_dir):
    """A transient through the source states (the operating points of the gain matrix, each settled
    from the last), then an ac run a comparator along its unit pattern at vtt."""
    lines = deck_head(env, "rx front-end MIC fit") + front_lines(write_kit(run_dir), clocked=False)
    sources, t_stop = mic_source_lines()
    lines = [l for l in lines if not re.match(r"^V\d ", l)] + sources
    probes = [f"v({w})" for w in WIRES] + [f"v(o{k}p)-v(o{k}n)" for k in range(N_SUB)]
    # gear: trap stops with 'timestep too small' at vtt on the first common-mode step
    lines.append(".options method=gear")
    ctl = [".control", "set noaskquit"] + mismatch_lines(env, seed)
    ctl += [f"tran 2p {t_stop:.5e} 0 50p"]
    for pi, p in enumerate(probes):
        ctl.append(f"let pr{pi} = {p}")
    ctl += ["wrdata mic_states.txt " + " ".join(f"pr{pi}" for pi in range(len(probes))),
            "let tend = time[length(time)-1]", 'echo "tend = $&tend"']
    for k, pattern in enumerate(UNIT_PATTERNS):
        for m, w in enumerate(WIRES):
            ctl.append(f"alter v{m} ac = {pattern.get(w, 0.0):.6g}")
        ctl.append("ac dec 40 1e8 1e11")
        cin = " + ".join(f"({u:.6g})*v({w})" for w, u in COMPARATORS[k].items())
        ctl += [f"let hm{k} = (v(o{k}p) - v(o{k}n))/({cin})", f"wrdata mic_ac{k}.txt hm{k}"]
    ctl += [".endc", ".end"]
    return lines + ctl, t_stop


def state_values(t, columns, n_states):
    """Each column's value at the end of every state (one edge time before the next edge), lead state
    dropped: an array (states, columns). A run that does not reach the last state fails."""
    t = np.asarray(t, float)
    ends = np.arange(2, n_states + 2) * T_STATE_S - T_SOURCE_EDGE_S
    if t[-1] < ends[-1]:
        raise SimulationError(f"the gain run stopped at {t[-1]:.4g} s before its last state")
    return np.array([np.interp(ends, t, c) for c in columns]).T


def mic_fits(env, seed=1):
    """Per MIC: its gain against each input pin at vtt (signed, V/V), its gain along the unit
    pattern at vtt - 100 mV, vtt, vtt + 100 mV (gain_cm, with the pins' common modes), the
    -3 dB frequency of its differential response (pole_hz), and the soft limiter of its DC transfer
    along the codewords (compression: ys_v, p and the fit's rms_v)."""
    from dahchord.measure import read_wrdata
    run_dir = os.path.join(env["SIGNOFF_DIR"], "rx_mic_fit")
    deck, t_stop = mic_fit_deck(env, seed, run_dir)

    # The DC sweeps' receive side at zero input is this deck's operating point, so one op serves both.
    nodesets = nodeset_lines(run_dir, deck, mismatch_lines(env, seed))
    outputs = ["mic_states.txt"] + [f"mic_ac{k}.txt" for k in range(N_SUB)]
    with ThreadPoolExecutor(max_workers=1) as pool:
        dc_job = pool.submit(mic_dc_sweeps, env, seed, nodesets)
        run_deck(run_dir, "mic_fit", "\n".join(with_nodesets(deck, nodesets)) + "\n", outputs=outputs,
                 tstop=t_stop)
        sweeps = dc_job.result()
    t, *cols = read_wrdata(os.path.join(run_dir, "mic_states.txt"), len(WIRES) + N_SUB)
    states = mic_states()
    values = state_values(t, cols, len(states))
    mics = [{"gain": {}, "gain_cm": [], "cm_pin_v": []} for _ in range(N_SUB)]
    for ci in range(len(CM_STEPS_V)):
        rows = {(k, sign): values[i] for i, (c, k, sign) in enumerate(states) if c == ci}
        d_pin = [rows[(k, 1)][:len(WIRES)] - rows[(k, -1)][:len(WIRES)] for k in range(len(WIRES))]
        d_out = [rows[(k, 1)][len(WIRES):] - rows[(k, -1)][len(WIRES):] for k in range(len(WIRES))]
        cm = float(np.mean([rows[(k, s)][:len(WIRES)] for k in range(len(WIRES)) for s in (1, -1)]))
        g = gain_matrix(d_out, d_pin)
        for k in range(N_SUB):
            gains = {w: float(g[m, k]) for m, w in enumerate(WIRES)}
            mics[k]["gain_cm"].append(comparator_gain(gains, UNIT_PATTERNS[k]))
            mics[k]["cm_pin_v"].append(cm)
            if CM_STEPS_V[ci] == 0.0:
                mics[k]["gain"] = {w: gains[w] for w in COMPARATORS[k]}
    for k in range(N_SUB):
        f, hm = read_wrdata(os.path.join(run_dir, f"mic_ac{k}.txt"), 1, complex_data=True)
        mics[k]["pole_hz"] = pole_frequency(f, hm)
        mics[k]["delay_s"] = excess_delay(f, hm, mics[k]["pole_hz"])
    for k in range(N_SUB):
        x, y = compression_points(sweeps, k, mics[k])
        mics[k]["compression"] = compression_fit(x, y)
    return mics


# MIC LARGE-SIGNAL TRANSFER

N_DIRECTIONS = 16           # codewords 0..15; codeword 31 - i is the negative of codeword i
SWEEP_MAX = 1.25            # codeword amplitude swept to +-1.25 outer levels at the source
SWEEP_STEP = 0.05
COMPRESSION_MIN = 0.05      # least gain loss at the sweep's ends for the limiter to be defined


def mic_dc_deck(env, seed, run_dir):
    """DC sweeps of the receive side along each codeword: every wire's 75 ohm source at
    vdd/2 * a * codeword[w] about vtt, a from -SWEEP_MAX to SWEEP_MAX, one sweep a codeword pair.
    The samplers stay in place with their clocks low, as in the gain run, because their common-mode
    taps load the MIC outputs."""
    vdd = float(env["SIGNOFF_VDD"])
    words = codebook.codebook()[:N_DIRECTIONS]
    lines = deck_head(env, "rx front-end MIC DC transfer") + front_lines(write_kit(run_dir), clocked=False)
    lines = [l for l in lines if not re.match(r"^V\d ", l)]
    lines += [f"Va{i} a{i} 0 dc 0" for i in range(N_DIRECTIONS)]
    for m in range(len(WIRES)):
        terms = " + ".join(f"({vdd / 2 * words[i, m]:.6g})*v(a{i})" for i in range(N_DIRECTIONS))
        lines.append(f"B{m} s{m} vtt_reg v = {terms}")
    ctl = [".control", "set noaskquit"] + mismatch_lines(env, seed)
    probes = [f"v({w})-v(vtt)" for w in WIRES] + [f"v(o{k}p)-v(o{k}n)" for k in range(N_SUB)]
    for i in range(N_DIRECTIONS):
        ctl.append(f"dc Va{i} {-SWEEP_MAX:g} {SWEEP_MAX:g} {SWEEP_STEP:g}")
        ctl += [f"let pr{p} = {expr}" for p, expr in enumerate(probes)]
        ctl.append(f"wrdata mic_dc{i}.txt " + " ".join(f"pr{p}" for p in range(len(probes))))
    ctl += [".endc", ".end"]
    return lines + ctl


def sweep_points():
    return int(round(2 * SWEEP_MAX / SWEEP_STEP)) + 1


def mic_dc_sweeps(env, seed=1, nodesets=()):
    """The DC sweeps of mic_dc_deck: pins about vtt (points, 6) and MIC outputs (points, 5), all
    sweeps stacked. A sweep that stops short fails."""
    from dahchord.measure import read_wrdata
    run_dir = os.path.join(env["SIGNOFF_DIR"], "rx_mic_dc")
    outputs = [f"mic_dc{i}.txt" for i in range(N_DIRECTIONS)]
    deck = with_nodesets(mic_dc_deck(env, seed, run_dir), nodesets)
    run_deck(run_dir, "mic_dc", "\n".join(deck) + "\n", outputs=outputs)
    pins, outs = [], []
    for name in outputs:
        a, *cols = read_wrdata(os.path.join(run_dir, name), len(WIRES) + N_SUB)
        if a.size != sweep_points() or abs(a[-1] - SWEEP_MAX) > 1e-6:
            raise SimulationError(f"{name}: the sweep holds {a.size} of {sweep_points()} points")
        pins.append(np.array(cols[:len(WIRES)]).T)
        outs.append(np.array(cols[len(WIRES):]).T)
    return {"pin_v": np.concatenate(pins), "out_v": np.concatenate(outs), "amplitude": np.tile(a, len(outputs))}


def linear_output(mic, pin_v):
    """The model's linear prediction of a MIC's output (V) for pin voltages about vtt (points, 6):
    x = g_rel(cm) sum_w G[w] v_w, cm the mean of its input pins weighted by |G[w]|, g_rel its gain
    against common mode relative to vtt (as the model takes it)."""
    pin_v = np.atleast_2d(np.asarray(pin_v, float))
    gains = np.array([mic["gain"].get(w, 0.0) for w in WIRES])
    weights = np.abs(gains) / np.abs(gains).sum()
    cm = np.clip(pin_v @ weights, CM_STEPS_V[0], CM_STEPS_V[-1])
    g_cm = np.asarray(mic["gain_cm"], float)
    return np.interp(cm, CM_STEPS_V, g_cm / g_cm[1]) * (pin_v @ gains)


def compression_points(sweeps, k, mic):
    """MIC k's linear prediction x and its output y less its output at zero input (V), over every
    codeword sweep."""
    pin_v, out_v = sweeps["pin_v"], sweeps["out_v"][:, k]
    zero = np.abs(sweeps["amplitude"]) < 1e-9
    if not zero.any():
        raise ValueError("the sweeps hold no point at zero input")
    return linear_output(mic, pin_v), out_v - float(np.mean(out_v[zero]))


def compression_fit(x, y):
    """The soft limiter (ys_v, p, as lanemodel.soft_limit) that fits the MIC outputs y against their
    linear predictions x (V) in least squares, and its rms error (V). The points must reach into the
    compression (COMPRESSION_MIN at their ends)."""
    from scipy.optimize import least_squares
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.shape != y.shape or x.size < 8 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("compression_fit: garbled points")
    reach = np.max(np.abs(x))
    if reach <= 0:
        raise ValueError("compression_fit: no input")
    far = np.abs(x) > 0.9 * reach
    if np.mean(y[far] / x[far]) > 1 - COMPRESSION_MIN:
        raise ValueError("compression_fit: the points do not reach the compression")

    def residual(q):
        return lanemodel.soft_limit(x, q[0], q[1]) - y
    fit = least_squares(residual, [0.7 * reach, 2.0], bounds=([0.05 * reach, 0.5], [20 * reach, 20.0]))
    ys, p = (float(v) for v in fit.x)
    return {"ys_v": ys, "p": p, "rms_v": float(np.sqrt(np.mean(fit.fun ** 2)))}


# SAMPLER TOGGLE CODES

def read_times():
    """Each phase's q read time: its first rising edge at the clock source plus T_READ_S."""
    return [T_CLK0_S + j * T_PHASE_S + T_READ_S for j in range(N_PHASE)]


def toggle_deck(env, seed, run_dir, op_only=False):
    """The offset-calibration pattern (+1/3 on all six wires: each source at 2/3 vdd behind 75 ohm)
    and a search of all twenty trims at once: a step sets each code by alterparam, restarts from the
    operating point (the trim DACs settled) and runs to each phase's first decision. The SR latches
    start from q = 0 by .ic, since their operating point is the metastable one and the transient would
    crawl until the first edge. With op_only the deck ends after the pattern's levels."""
    lines = deck_head(env, "rx front-end toggle codes") + front_lines(write_kit(run_dir), clocked=True)
    lines = [l.replace("vtt_reg dc 0", "vtt_reg dc {vdd/6}") if re.match(r"^V\d ", l) else l for l in lines]
    names = [f"{k}_{j}" for k in range(N_SUB) for j in range(N_PHASE)]
    vdd = float(env["SIGNOFF_VDD"])
    lines += [f".ic v(q{n})=0 v(qb{n})={vdd:.4g}" for n in names]
    lines.append(SOURCE_STEPPING)
    t_stop = max(read_times()) + 20e-12
    ctl = [".control", "set noaskquit"] + mismatch_lines(env, seed)
    ctl += [f"save {' '.join(f'v(q{n})' for n in names)} v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(vtt) v(vdd)"
            + " " + " ".join(f"v(o{k}p) v(o{k}n)" for k in range(N_SUB))]
    ctl += ["op"]
    for w in WIRES:
        ctl += [f"let y = v({w})", f'echo "cal_pin_{w} = $&y"']
    ctl += ["let y = v(vtt)", 'echo "cal_vtt = $&y"']
    for k in range(N_SUB):
        ctl += [f"let y = (v(o{k}p) + v(o{k}n))/2", f'echo "cal_ocm_{k} = $&y"']
    if op_only:
        return lines + ctl + [".endc", ".end"], names, None
    for n in names:
        ctl.append(f"set low{n} = 0")
    alters = mismatch_lines(env, seed)

    def step(tag, code_expr):
        out = []
        for n in names:
            out += [f"let x = {code_expr(n)}", f"alterparam c{n} = $&x"]
        # reset rebuilds the devices from the netlist, so the offsets are applied again
        out += ["reset"] + alters + [f"tran 1p {t_stop:.4e} 0 2p", "let vh = v(vdd)[0]/2"]
        for n in names:
            j = int(n.split("_")[1])
            out += [f"meas tran qv{n} find v(q{n}) at={read_times()[j]:.4e}", f"let d = qv{n} gt vh",
                    f"set d{tag}{n} = $&d", f'echo "{tag}_{n} = $&d"']
        out += ["let tend = time[length(time)-1]", 'echo "tend = $&tend"', "destroy all"]
        return out

    for bit in range(TRIM_BITS - 1, -1, -1):
        ctl += step(f"b{bit}", lambda n, b=bit: f"$low{n} + {1 << b}")
        for n in names:
            ctl += [f"if $db{bit}{n} = 0", f"  let x = $low{n} + {1 << bit}", f"  set low{n} = $&x", "end"]
    for n in names:
        ctl += [f'echo "low_{n} = $low{n}"']

    # The search itself shows that its last code decides 0 and the next one 1 (toggle_code), except
    # for a sampler that ends at code 0, which was never tried: only then are all codes 0 run once.
    ctl.append("set at_zero = 0")
    for n in names:
        ctl += [f"if $low{n} = 0", "  set at_zero = 1", "end"]
    ctl += ["if $at_zero = 1"] + ["  " + l for l in step("z", lambda n: "0")] + ["end"]
    ctl += [".endc", ".end"]
    return lines + ctl, names, t_stop


def search_decisions(low, q_at_zero=None):
    """The decisions at the search's last code and the next one, (q_at_low, q_above), as the
    successive approximation leaves them: every bit trial is low with its lower bits cleared plus
    that bit, so low itself was tried and decided 0 (when low > 0), and low + 1 was tried at low's
    lowest zero bit and decided 1 (when low < 127). Code 0 is never tried: its decision q_at_zero
    comes from a run of its own, and a missing one fails."""
    if not 0 <= low < 2 ** TRIM_BITS:
        raise ValueError(f"search result {low} outside 0..127")
    if low == 0:
        if q_at_zero not in (0, 1):
            raise ValueError("a search that ends at code 0 needs the decision at code 0")
        return q_at_zero, 1
    return 0, 1 if low < 2 ** TRIM_BITS - 1 else 0


def calibration_levels(log, vdd):
    """The offset-calibration pattern's levels as a toggle deck prints them."""
    fig = read_figures(log, [f"cal_pin_{w}" for w in WIRES] + ["cal_vtt"] + [f"cal_ocm_{k}" for k in range(N_SUB)])
    return {"pin_cm_v": [fig[f"cal_pin_{w}"] - vdd / 2 for w in WIRES], "vtt_v": fig["cal_vtt"],
            "mic_out_cm_v": [fig[f"cal_ocm_{k}"] for k in range(N_SUB)]}


def calibration_point(env, seed=1):
    """The calibration pattern's operating point alone, the toggle deck's first analysis, so that the
    sampler fit need not wait for the search."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], f"rx_cal_op_s{seed}")
    deck, _, _ = toggle_deck(env, seed, run_dir, op_only=True)
    log = run_deck(run_dir, "cal_op", "\n".join(deck) + "\n")
    return calibration_levels(log, float(env["SIGNOFF_VDD"]))


def toggle_codes(env, seed=1):
    """Each sampler's toggle code at the offset-calibration pattern, and the pattern's levels."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], f"rx_toggle_s{seed}")
    deck, names, t_stop = toggle_deck(env, seed, run_dir)
    log = run_deck(run_dir, "toggle", "\n".join(deck) + "\n")
    fig = read_figures(log, [f"low_{n}" for n in names])
    lows = [int(fig[f"low_{n}"]) for n in names]
    steps = TRIM_BITS + (1 if 0 in lows else 0)
    ends = [float(x) for x in re.findall(r"^tend\s*=\s*(\S+)", log, re.M)]
    if len(ends) != steps or min(ends) < t_stop * (1 - 1e-6):
        raise SimulationError(f"toggle-code run: {len(ends)} of {steps} steps reached {t_stop:g} s")
    at_zero = read_figures(log, [f"z_{n}" for n, low in zip(names, lows) if low == 0])
    codes = [toggle_code(low, *search_decisions(low, int(at_zero[f"z_{n}"]) if low == 0 else None))
             for n, low in zip(names, lows)]
    return codes, calibration_levels(log, float(env["SIGNOFF_VDD"]))


# SAMPLER TRIM STEP AND SAMPLING INSTANT

# Thevenin output of each MIC (the pull-up and pull-down resistors), scaled by rfac. The sampler fit
# drives rx_sa through the resistance of the MIC whose node it sits on.
R_MIC_OHM = {"ab": 3.16e3, "avg": 4.09e3, "mean": 3.16e3}
SUBCHANNEL_MIC = ("ab", "ab", "avg", "avg", "mean")
SA_STEP_V = 0.02            # aperture step, each way, differential
C_PHASE_ROUTE_F = 3.49e-15  # p0's route to the logic's clock root, the longest phase's (lane)


def phase_driver_lines(name, source, out, pulse):
    """One RX phase as ck_div drives it: the 4-fin first buffer into the 8-fin phase driver, loaded by
    the four other subchannels' samplers of the phase, the logic's clock root and its route. The
    source is the clock itself, pulse(...) as given."""
    load = f"ld{name}"
    lines = [f"Vs{name} {source} 0 {pulse}",
             f"Nbp{name} m{name} {source} vdd vdd pmos_slvt l=20n nfin=4",
             f"Nbn{name} m{name} {source} 0 0 nmos_slvt l=20n nfin=4",
             f"Nop{name} {out} m{name} vdd vdd pmos_slvt l=20n nfin=8",
             f"Non{name} {out} m{name} 0 0 nmos_slvt l=20n nfin=8",
             f"Cw_m{name} m{name} 0 {{cwire*cfac}}", f"Cw_{out} {out} 0 {{cwire*cfac}}",
             f"Xr{name} {out} vdd 0 ck_root", f"Cr{name} {out} 0 {{{C_PHASE_ROUTE_F:g}*cfac}}"]
    for k in range(1, N_SUB):
        lines.append(f"X{load}_{k} ldp ldn {out} 0 0 0 0 0 0 vdd q{load}_{k} qb{load}_{k} vdd 0 rx_sa")
    return lines


def neighbour_lines():
    """The other three phases on the sampler's node at code 64, clocked as in the lane: phase 2 resets
    on the DUT's rising edge, phase 3 evaluates and phase 1 rises 125 ps later. Phases 2 and 3 start
    decided on prev by .ic, since from their metastable operating point the transient crawls until an
    edge; with every clock held low (ckon = 0) the .ic lines follow the precharge."""
    lines = []
    pulses = {1: "pulse(0 {vdd*ckon} 155p 15p 15p 235p 500p)", 2: "pulse({vdd*ckon} 0 30p 15p 15p 235p 500p)",
              3: "pulse({vdd*ckon} 0 155p 15p 15p 235p 500p)"}
    for j in (1, 2, 3):
        lines += phase_driver_lines(str(j), f"cks{j}", f"clk{j}", pulses[j])
        lines.append(f"Xs{j} inp inn clk{j} 0 0 0 0 0 0 vdd q{j} qb{j} vdd 0 rx_sa")
    lines.append(".ic v(q1)=0 v(qb1)={vdd}")
    for j in (2, 3):
        lines += [f".ic v(q{j})={{vdd*prev}} v(qb{j})={{vdd*(1-prev)}}",
                  f".ic v(xs{j}.a)={{vdd*(1-ckon*prev)}} v(xs{j}.b)={{vdd*(1-ckon*(1-prev))}}"]
    return lines


SA_PARTS = ("toggle_32", "toggle_96", "split_0_ab", "split_1_ab", "split_0_avg", "split_1_avg")


def sampler_deck(env, vcm, run_dir, part):
    """One rx_sa at the MIC outputs' common mode, driven as in the lane: through the MIC's output
    resistance, clocked by ck_div's phase driver with the phase's load, with the other three phases
    on the node. The fit is six searches, each a deck of its own (part), run side by side.
    toggle_32 and toggle_96: the toggle input at that code by bisection on the decision (the sign of
    a - b 45 ps after the clock edge), behind rx_mic_avg; toggle_32 also gives the node's share of the
    source at DC (node_gain), so the step is referred to the sampler input as the MIC fit's gains are.
    split_<prev>_<mic>: the sampling instant behind that MIC's resistance, the step time that splits
    a -SA_STEP_V to +SA_STEP_V step's decision with phases 2 and 3 decided prev before, and the time
    at which the node crosses zero in that same clocked run."""
    if part not in SA_PARTS:
        raise ValueError(f"no sampler fit part {part}")
    mic = part.split("_")[2] if part.startswith("split_") else "avg"
    os.makedirs(run_dir, exist_ok=True)
    half = SA_STEP_V / 2
    lines = deck_head(env, f"rx_sa trim step and sampling instant, {part}") + [
        f".include {os.path.join(ROOT, 'spice/hier/clk_path.sp')}",
        f".param vcm={vcm:.6g} vid=0 code={TRIM_MID} ts=60p step=0 ckon=1 prev=0",
        "Vdd vdd 0 {vdd}", f"Vld ldp 0 {vcm:.6g}", f"Vldn ldn 0 {vcm:.6g}"]
    lines += phase_driver_lines("0", "cks0", "clk", "pulse(0 {vdd*ckon} 30p 15p 15p 235p 500p)")
    lines += [
        f"Vp sp 0 pwl(0 {{vcm+vid/2-step*{half}}} {{ts-5p}} {{vcm+vid/2-step*{half}}} {{ts+5p}} {{vcm+vid/2+step*{half}}})",
        f"Vn sn 0 pwl(0 {{vcm-vid/2+step*{half}}} {{ts-5p}} {{vcm-vid/2+step*{half}}} {{ts+5p}} {{vcm-vid/2-step*{half}}})",
        f"Rp sp inp {{{R_MIC_OHM[mic]:g}*rfac}}", f"Rn sn inn {{{R_MIC_OHM[mic]:g}*rfac}}",
        "Cw_inp inp 0 {cwire*cfac}", "Cw_inn inn 0 {cwire*cfac}"]
    lines += code_bit_lines("x", "code")
    lines.append("Xsa inp inn clk " + " ".join(f"t_x_{b}" for b in range(TRIM_BITS)) + " q qb vdd 0 rx_sa")
    lines += ["Cw_q q 0 {cwire*cfac}", "Cw_qb qb 0 {cwire*cfac}"]
    lines += neighbour_lines()
    ctl = [".control", "set noaskquit", "save v(clk) v(xsa.a) v(xsa.b) v(vdd) v(inp) v(inn)"]

    def trial():
        return ["reset", "tran 0.25p 110p", "let vh = v(vdd)[0]/2", "let dab = v(xsa.a)-v(xsa.b)",
                "meas tran tck when v(clk)=vh rise=1", "let tlate = tck+45p",
                "meas tran dlate find dab at=tlate", "let qd = dlate lt 0", "let tckv = tck",
                "set qv = $&qd", "set tcks = $&tckv"]

    # NODE GAIN AND TOGGLE INPUT
    if part == "toggle_32":
        ctl += ["alterparam ckon = 0", "alterparam vid = 0.02", "reset", "op",
                "let ng = (v(inp)-v(inn))/0.02", 'echo "node_gain = $&ng"', "destroy all",
                "alterparam ckon = 1"]
    if part.startswith("toggle_"):
        code = int(part.split("_")[1])
        ctl += [f"alterparam code = {code}", "set lo = -0.2", "set hi = 0.2", "set n = 0",
                "while $n lt 14", "let x = ($lo + $hi)/2", "set xv = $&x", "alterparam vid = $xv"]
        ctl += trial() + ["destroy all"]
        ctl += ["if $qv gt 0", "set hi = $xv", "else", "set lo = $xv", "end",
                "let n = $n + 1", "set n = $&n", "end", "let tg = ($lo + $hi)/2",
                f'echo "toggle_{code} = $&tg"']

    # SAMPLING INSTANT AND THE NODE'S CROSSING
    # The node is taken in the clocked run at the split, because the sampler's input capacitance
    # changes once it decides and the neighbours kick the node.
    if part.startswith("split_"):
        prev = int(part.split("_")[1])
        ctl += [f"alterparam code = {TRIM_MID}", "alterparam vid = 0", "alterparam step = 1",
                f"alterparam prev = {prev}", "set lo = 10e-12", "set hi = 110e-12", "set n = 0",
                "while $n lt 10", "let x = ($lo + $hi)/2", "set tv = $&x", "alterparam ts = $tv"]
        ctl += trial() + ["destroy all"]
        ctl += ["if $qv gt 0", "set lo = $tv", "else", "set hi = $tv", "end", "let n = $n + 1",
                "set n = $&n", "end", "let ta = ($lo + $hi)/2", 'echo "t_split = $&ta"',
                "set tv = $&ta", "alterparam ts = $tv"]
        ctl += trial()
        ctl += ["let vdi = v(inp)-v(inn)", "let tdn = ta - 5p", "set tdv = $&tdn",
                "meas tran tnode when vdi=0 td=$tdv cross=1", 'echo "t_node = $&tnode"', "destroy all"]
    ctl += ['echo "t_clock = $tcks"', ".endc", ".end"]
    return lines + ctl


def sampler_fit(env, vcm):
    """The trim step and each subchannel's sampling instant (s after its clock pin's mid-swing edge)
    from the six searches, run side by side: (step, [5 instants])."""
    def one(part):
        run_dir = os.path.join(env["SIGNOFF_DIR"], f"rx_sa_fit_{part}")
        return run_deck(run_dir, "sa_fit", "\n".join(sampler_deck(env, vcm, run_dir, part)) + "\n")

    with ThreadPoolExecutor(max_workers=len(SA_PARTS)) as pool:
        logs = dict(zip(SA_PARTS, pool.map(one, SA_PARTS)))
    fig = {}
    fig.update(read_figures(logs["toggle_32"], ["node_gain", "toggle_32"]))
    fig.update(read_figures(logs["toggle_96"], ["toggle_96"]))
    if not 0.5 < fig["node_gain"] <= 1.0:
        raise SimulationError(f"rx_sa node gain {fig['node_gain']:.3g}: the source does not reach the samplers")
    step = fig["node_gain"] * trim_step(32, fig["toggle_32"], 96, fig["toggle_96"])
    if step <= 0:
        raise SimulationError(f"rx_sa trim step {step:.3g} V: a higher code must act as a positive input")
    instants = {}
    for mic in ("ab", "avg"):
        runs = [read_figures(logs[f"split_{prev}_{mic}"], ["t_split", "t_node", "t_clock"]) for prev in (0, 1)]
        splits = [r["t_split"] for r in runs]
        if min(splits) < 10.5e-12 or max(splits) > 109.5e-12:
            raise SimulationError(f"rx_sa step splits at {splits} s behind rx_mic_{mic}: a search ended at its "
                                  "window's end")
        for r in runs:
            if not 0 <= r["t_node"] - r["t_split"] < 30e-12:
                raise SimulationError(f"rx_sa node behind rx_mic_{mic} crosses zero {r['t_node']:.4g} s, not "
                                      f"within 30 ps after its step at {r['t_split']:.4g} s")
        t_aperture = float(np.mean([r["t_node"] - r["t_clock"] for r in runs]))
        if not -50e-12 < t_aperture < 100e-12:
            raise SimulationError(f"rx_sa sampling instant {t_aperture:.3g} s behind rx_mic_{mic} is outside "
                                  "-50 to 100 ps of the clock")
        instants[mic] = t_aperture
    instants["mean"] = instants["ab"]
    return step, [instants[mic] for mic in SUBCHANNEL_MIC]


# FIT RUNS

def sampler_runs(env, seed):
    """The toggle search beside the sampler fit, which needs only the search's operating point."""
    point = calibration_point(env, seed)
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(toggle_codes, env, seed)
        fitted = pool.submit(sampler_fit, env, float(np.mean(point["mic_out_cm_v"])))
        codes, cal = search.result()
        step, t_aperture = fitted.result()
    drift = max(abs(a - b) for a, b in zip(point["mic_out_cm_v"], cal["mic_out_cm_v"]))
    if drift > 1e-6:
        raise SimulationError(f"the toggle search's operating point differs from its own first run by "
                              f"{drift * 1e3:.3g} mV")
    return codes, cal, step, t_aperture


def fit_runs(env, seed=1):
    """The receive group's fits for the model at this corner and seed: the MIC fits beside the
    sampler runs. One trim step serves every sampler, taken on one rx_sa at the MIC outputs' mean
    common mode during offset calibration."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        mic_job = pool.submit(mic_fits, env, seed)
        sampler_job = pool.submit(sampler_runs, env, seed)
        mics = mic_job.result()
        codes, cal, step, t_aperture = sampler_job.result()
    return {"mic": mics, "toggle_code": codes, "trim_step_v": [step] * (N_SUB * N_PHASE),
            "t_aperture_s": float(np.mean(t_aperture)), "t_aperture_sc_s": list(t_aperture), "offset_cal": cal,
            "seed": seed}


# SWEEPS

LOCKED = ngspice.LOCKED_CORNERS
CROSSED = ngspice.CROSSED_CORNERS
CROSSED_BENCHES = [("benches/rx_mic_ab.sp", "ab_tran_end_ps"), ("benches/rx_mic_avg.sp", "avg_tran_end_ps"),
                   ("benches/rx_mic_mean.sp", "mean_tran_end_ps"), ("benches/rx_sa_trim.sp", "trim_trials"),
                   ("benches/rx_rl.sp", "rl_min_db"), ("benches/rx_sa.sp", "sequence_ok"),
                   ("benches/rx_sa_cm.sp", "decide_1mv_ok")]


GAIN_MIN_DB = 20 * np.log10(1.5)
CROSSED_LIMITS = [                      # (figure pattern, least, most)
    (r"^(ab|avg|mean)_(gain|gain_cmlo|gain_cmhi|gain_scan_min|class_m2_gain|class_0_gain|class_p2_gain)_db$",
     GAIN_MIN_DB, None),
    (r"^(ab|avg|mean)_ocm_dev_max_mv$", None, 30.0),
    (r"^(ab|avg|mean)_tran_decide_ok$", 1, None),
    (r"^trim_step_max_mv$", None, 2.5),
    (r"^trim_range_(pos|neg)_mv$", 100.0, None),
    (r"^trim_monotonic_ok$", 1, None),
    (r"^trim_search_fail$", None, 0),
    (r"^rl_min_db$", 14.0, None),
    (r"^(sequence_ok|decide_1mv_ok)$", 1, None),
]


def crossed_misses(rows):
    """Figures of the crossed-corner sweep outside their limits, as 'corner figure value' lines."""
    misses = []
    for corner, figures in rows.items():
        for pattern, least, most in CROSSED_LIMITS:
            hits = {k: v for k, v in figures.items() if re.match(pattern, k)}
            for name, value in hits.items():
                if not np.isfinite(value) or (least is not None and value < least) or \
                        (most is not None and value > most):
                    misses.append(f"{corner} {name} {value:g}")
    return misses


def corner_env_for(run_dir, process, vdd, temp, rfac, cfac, cwire=0.30e-15, seed=1, name=None):
    """ngspice.corner_env_at with this group's cells."""
    cells = [os.path.join(ROOT, "spice", c + ".sp") for c in RX_CELLS]
    return corner_env_at(run_dir, cells, process, vdd, temp, rfac, cfac, cwire, seed, name)


def run_plain(env, bench, tag, last_figure):
    """A bench deck as written (its own .control block) at the corner: its printed figures."""
    with open(os.path.join(ROOT, bench)) as f:
        lines = f.read().splitlines()
    body = []
    for line in lines[1:]:
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = m.group(1)
            if re.match(r"^spice/[^/]+\.sp$", inc):
                continue
            if inc.startswith("build/kitcells/"):
                kit = sorted(set(re.findall(r"\b\w+_ASAP7_75t_R\b", "\n".join(lines))))
                path = os.path.join(env["SIGNOFF_DIR"], tag, "kitcells.sp")
                os.makedirs(os.path.dirname(path), exist_ok=True)
                kitcells.write_cells(path, kit)
                line = f".include {path}"
            else:
                line = f".include {os.path.join(ROOT, inc)}"
        body.append(line)
    deck = deck_head(env, os.path.basename(bench)) + body
    log = run_deck(os.path.join(env["SIGNOFF_DIR"], tag), "bench", "\n".join(deck) + "\n")
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", log, re.M):
        figures[name] = float(value)
    if last_figure not in figures:
        raise SimulationError(f"{bench} at {env['SIGNOFF_CORNER']} printed no {last_figure}")
    return figures


def env_named(out, name, spec, seed=1):
    process, vdd, temp, rfac, cfac = spec
    return corner_env_for(os.path.join(out, name), process, vdd, temp, rfac, cfac, seed=seed, name=name)


def sweep_seeds(out, corners, seeds):
    """Toggle codes of the twenty samplers at each corner and seed, as offsets at the sampler input.
    The seeds of a corner run WORKERS at a time; the trim step is taken at the first seed's MIC output
    common mode."""
    rows = []
    for c in corners:
        env = env_named(out, c, LOCKED[c])
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(lambda s: toggle_codes(env, s), seeds))
        step, _ = sampler_fit(env, float(np.mean(runs[0][1]["mic_out_cm_v"])))
        offsets, saturated = [], 0
        for s, (codes, cal) in zip(seeds, runs):
            saturated += sum(code in (0, 2 ** TRIM_BITS) for code in codes)
            off = [-(code - TRIM_MID) * step for code in codes]
            offsets += off
            rows.append({"corner": c, "seed": s, "toggle_code": codes, "offset_mv": [1e3 * x for x in off],
                         "pin_cm_mv": [1e3 * x for x in cal["pin_cm_v"]], "vtt_v": cal["vtt_v"]})
            print(f"{c} seed {s}: toggle codes {codes}, pin common mode "
                  + " ".join(f"{1e3 * x:+.1f}" for x in cal["pin_cm_v"]) + " mV", flush=True)
        fig = offset_figures(offsets, TRIM_MID * step, step)
        rows.append({"corner": c, "summary": True, "trim_step_mv": 1e3 * step, "saturated": saturated, **fig})
        print(f"{c}: sigma {1e3 * fig['sigma_v']:.2f} mV at the sampler input, trim range "
              f"{fig['range_sigma']:.2f} sigma, worst {fig['worst_sigma']:.2f} sigma, residual <= "
              f"{1e3 * fig['residual_max_v']:.2f} mV, {saturated} samplers at a trim end", flush=True)
    return rows


def sweep_crossed(out, corners, benches=None):
    """The receive blocks' own benches at the crossed corners, WORKERS runs side by side."""
    chosen = [(b, last) for b, last in CROSSED_BENCHES if not benches or os.path.basename(b)[:-3] in benches]
    if not chosen:
        raise SimulationError(f"no receive bench among {benches}")
    jobs = [(name, bench, last) for name in corners for bench, last in chosen]
    envs = {name: env_named(out, name, CROSSED[name]) for name in corners}

    def one(job):
        name, bench, last = job
        return name, run_plain(envs[name], bench, os.path.splitext(os.path.basename(bench))[0], last)
    rows = {name: {} for name in corners}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, figures in pool.map(one, jobs):
            rows[name].update(figures)
    for name in corners:
        print(name, json.dumps(rows[name]), flush=True)
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m dahchord.benches.rx")
    ap.add_argument("what", choices=["fit", "seeds", "crossed"])
    ap.add_argument("--out", default="")
    ap.add_argument("--corners", default="")
    ap.add_argument("--seeds", default="1,2,3,4,5")
    ap.add_argument("--benches", default="", help="crossed: these benches only (e.g. rx_sa,rx_sa_cm)")
    a = ap.parse_args(argv)
    try:
        if a.what == "fit":
            rows = fit_runs(corner_env(), 1)
            print(json.dumps(rows))
            return 0
        if not a.out:
            raise SimulationError("--out is needed for a sweep")
        os.makedirs(a.out, exist_ok=True)
        if a.what == "seeds":
            corners = a.corners.split(",") if a.corners else ["tt", "ss", "ff"]
            rows = sweep_seeds(a.out, corners, [int(s) for s in a.seeds.split(",")])
            ok = True
        else:
            corners = a.corners.split(",") if a.corners else list(CROSSED)
            rows = sweep_crossed(a.out, corners, a.benches.split(",") if a.benches else None)
            for line in crossed_misses(rows):
                print(f"MISSED {line}")
            ok = not crossed_misses(rows)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"rx: FAILED: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(a.out, f"{a.what}.json"), "w") as f:
        json.dump(rows, f, indent=1)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

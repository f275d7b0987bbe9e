"""Lane command bench (bench `lane` of signoff/lane.toml): the corner's whole transistor lane.

Five PRBS7 subchannels, shifted 0..4 UI, are mapped by the codebook to six wire levels and leg bits,
launched by kit cells on the TX supply into eight tx_wire (muxes, SST drivers, pads), carried by the
coupled 24 mm route (channel/chan8.sp) to the RX front end (pads, terminations, five MICs) and sampled
by twenty rx_sa on the four phases of the forwarded clock (ck_rx, ck_dly, ck_div). Every sampled bit is
compared with the bit sent over 127 UI per subchannel after a start-up, with one latency common to all
five subchannels. Printed figures (name = value):

    prbs_errors, prbs_bits, codewords      bits compared over the window, errors, distinct codewords
    eye_v_mv, eye_h_ui                      worst subchannel's eye at the sampler inputs (differential)
    eye_v_scK_mv, eye_h_scK_ui              each subchannel's eye
    energy_pj_bit, p_<supply>_mw            energy per delivered bit and each supply's share
    cpu_s_per_ui                            CPU seconds of ngspice per simulated UI
    delay_code                              the delay-line code of the run

Until the logic trains on the model, the delay code is found here from short transistor runs at the
same corner: the clock path's delay at codes 0, 16, 32, 48 and 63 (interpolated between) and the
data-path timing of a short lane run at code 0. The whole lane's operating point does not converge, so
each run starts from 0 V with its supplies ramped, and the slow receive nodes start from an operating
point of the receive side alone. All figures come from transistor netlists (schematic, estimated wire
loads).
"""
import json
import os
import re
import resource
import sys

import numpy as np
from concurrent.futures import ThreadPoolExecutor

from dahchord import codebook, kitcells, measure
from dahchord.kitcells import joined_lines
from dahchord.benches.ngspice import SimulationError, corner_env, run_deck

UI_S = 125e-12              # 8 GBd
T_QR_S = 4 * UI_S           # quarter-rate period, 2 GHz
N_COMPARE_UI = 127          # one PRBS7 period a subchannel
N_UI_MAIN = 152             # whole run, start-up included (architecture: <= 160 UI)
N_UI_SHORT = 40             # short timing run for the delay code
T_LAUNCH_S = 100e-12        # data launched this long after ck0's rising edge (R6: 40..200 ps)
T_EDGE_S = 20e-12           # source edges before the kit cells
T_RST_S = 1.0e-9            # RX divider held in reset until then
T_START_S = 0.25e-9         # first ck0 rising edge
# (method, largest step): a run that stops on 'timestep too small' is run again with the next pair
INTEGRATION = (("gear", 2e-12), ("trap", 1e-12))
T_RAMP_S = 100e-12          # TX supplies ramp up from 0 (the TX side starts from 0 V)
T_Q_READ_S = 350e-12        # sampler output read this long after its clock's rising edge
N_WIRES = 6
HIER = ["spice/hier/tx_wire.sp", "spice/hier/rx_front.sp", "spice/hier/clk_path.sp",
        "spice/hier/lane.sp", "channel/chan8.sp"]
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx13_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
SUPPLIES = ["vtx", "vrx", "vck", "vtt"]
PHASES = ["p0", "p90", "p180", "p270"]
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def fail(msg):
    print(f"lane: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def tx_schedule(n_ui):
    """Subchannel bits (n_ui, 5), wire levels (n_ui, 6) and leg bits (n_ui, 6, 2) of the sent stream."""
    bits = codebook.subchannel_bits(n_ui)
    levels = np.array([codebook.codeword(b) for b in bits])
    legs = np.array([[codebook.legs(l) for l in row] for row in levels], dtype=int)
    return bits, levels, legs


def data_sources(legs):
    """Lines of the 48 data sources: wire K, leg A/B, slot S, each through a kit INVx2 on vddtx (the
    source carries the complement).

    Slot S of quarter-rate cycle n carries UI 4n+S; it is launched T_LAUNCH_S after ck0's rising edge
    of cycle n, as the TX logic does (the mux captures on ck180).
    """
    n_cyc = legs.shape[0] // 4
    t_change = [T_START_S + n * T_QR_S + T_LAUNCH_S for n in range(n_cyc)]
    lines = []
    for k in range(N_WIRES):
        for li, leg in enumerate("ab"):
            for s in range(4):
                vals = [int(legs[4 * n + s, k, li]) for n in range(n_cyc)]
                name = f"d{k}{leg}{s}"
                pts = [(0.0, vals[0])]
                for n in range(1, n_cyc):
                    if vals[n] != vals[n - 1]:
                        pts.append((t_change[n], vals[n - 1]))
                        pts.append((t_change[n] + T_EDGE_S, vals[n]))
                pwl = " ".join(f"{t:.5e} {{{1 - v}*vdd}}" for t, v in pts)
                lines.append(f"Vs_{name} s_{name} 0 pwl({pwl})")
                lines.append(f"Xb_{name} 0 vddtx s_{name} {name} INVx2_ASAP7_75t_R")
    return lines


def phase_sources(t_stop):
    """TX quarter-rate phases ck0/90/180/270 (2 GHz, 50 %), each through a kit INVx13 on vddtx (the
    source carries the complement); each drives the sixteen muxes."""
    lines = []
    for j, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = T_START_S + j * UI_S
        lines.append(f"Vs_{name} s_{name} 0 pulse({{vdd}} 0 {delay:.5e} {T_EDGE_S:.3e} {T_EDGE_S:.3e} "
                     f"{T_QR_S / 2 - T_EDGE_S:.5e} {T_QR_S:.5e})")
        lines.append(f"Xb_{name} 0 vddtx s_{name} {name} INVx13_ASAP7_75t_R")
    return lines


def code_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"delay code {code} out of 0..63")
    return [(code >> i) & 1 for i in range(6)]


RX_INSTANCES = ("xpr", "xrf", "xtc", "xck")   # RX-side instances of the lane that start from their op
RX_PORTS = ["rst", "c0", "c1", "c2", "c3", "c4", "c5", "vddrx", "vddck", "vtt", "vss", "vckp", "vckn"]


def rx_part_netlist():
    """The lane's receive side that starts from its operating point (pads, rx_front with rx_bias and
    the MICs, the clock terminations, the whole clock path), as a subckt whose nets and instances carry
    the lane's own names. The data wires are held at vtt and the clock wires at a static differential
    level (vckp, vckn), so the clock path sits in a defined logic state; the samplers are left out."""
    body = [l for l in joined_lines(os.path.join(ROOT, "spice/hier/lane.sp"))
            if l[:1] in "Xx" and l.split() and l.split()[0].lower().startswith(RX_INSTANCES)]
    if not any(l.lower().startswith("xck ") for l in body) or not any(l.lower().startswith("xrf ") for l in body):
        raise SimulationError("spice/hier/lane.sp: no RX front end or clock path found")
    wires = [f"Ric_{w} {w} vtt 50" for w in ("rw0", "rw1", "rw2", "rw3", "rw4", "rw5")]
    wires += ["Ric_rckp rckp vckp 50", "Ric_rckn rckn vckn 50"]
    return [".subckt rxpart " + " ".join(RX_PORTS)] + body + wires + [".ends rxpart"]


def rx_initial_conditions(env, run_dir, code):
    """.ic lines that start the lane's receive side and clock path at their operating point.

    The whole lane's operating point does not converge (its many latches), so the lane starts with
    uic. From 0 V, rx_bias's decoupling and ck_rx's self-biased, AC-coupled inverters would take
    several ns to settle, and the divider starts in a state from which it runs free instead of
    dividing. An operating point of the receive side alone at the corner (divider in reset, clock wires
    at a static differential level) gives their node voltages, named as in the lane."""
    cnodes = " ".join("vddck" if b else "0" for b in code_bits(code))
    deck = ["lane RX side at its operating point, for the lane's initial conditions",
            f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {os.path.join(ROOT, 'spice/hier/rx_front.sp')}",
            f".include {os.path.join(ROOT, 'spice/hier/clk_path.sp')}"]
    deck += rx_part_netlist()
    deck += [".options klu rshunt=1e10", "Vrx vddrx 0 {vdd}", "Vck vddck 0 {vdd}", "Vtt vtt 0 {vdd/2}",
             "Vicp vckp vtt 0.1", "Vicn vckn vtt -0.1",
             f"Xl vddck {cnodes} vddrx vddck vtt 0 vckp vckn rxpart",
             ".control", "op", "print all", ".endc", ".end"]
    log = run_deck(run_dir, "rx_op", "\n".join(deck) + "\n")
    ic = {}
    for line in log.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        m = re.match(r"^v\((.+)\)$", name)
        name = m.group(1) if m else name
        if not name.startswith("xl.") or "#" in name:
            continue
        try:
            ic[name] = float(parts[1])
        except ValueError:
            continue
    for need in ("xl.vbnck", "xl.ibd", "xl.o0p", "xl.xck.ck", "xl.p0"):
        if need not in ic:
            raise SimulationError(f"the RX operating point gave no value for {need}")
    vdd = float(env["SIGNOFF_VDD"])
    # Under uic a capacitor starts at the difference of its nodes' .ic values, a node without one
    # counting as 0 V, supply nodes included: rx_bias's compensation capacitor from vbp to vdd would
    # start 0.7 V off and throw vbp to 1.07 V. The constant supplies therefore get their own .ic.
    supplies = [f".ic v(vddrx)={vdd:.6g}", f".ic v(vddck)={vdd:.6g}", f".ic v(vtt)={vdd / 2:.6g}"]
    return [f".ic v({n})={v:.6g}" for n, v in sorted(ic.items())] + [f".ic v(rst)={vdd:.6g}"] + supplies


def lane_deck(env, legs, code, n_ui, kit_path, ic_lines=(), method="gear", t_step=2e-12):
    """The whole lane deck at the corner of env, for n_ui UI of the given leg bits and delay code."""
    t_stop = T_START_S + n_ui * UI_S + 2 * T_QR_S
    root = ROOT
    lines = [f"dahchord lane, corner {env['SIGNOFF_CORNER']}, {n_ui} UI, delay code {code}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {kit_path}"]
    lines += [f".include {os.path.join(root, h)}" for h in HIER]
    lines += list(ic_lines)
    lines += [f".options klu rshunt=1e9 method={method}" + (" maxord=2" if method == "gear" else ""), "* supplies, split so that each share of the energy can be printed",
              f"Vtx vddtx 0 pwl(0 0 {T_RAMP_S:.3e} {{vdd}})",
              "Vrx vddrx 0 {vdd}", "Vck vddck 0 {vdd}", "Vtt vtt 0 {vdd/2}",
              f"Vq vddq 0 pwl(0 0 {T_RAMP_S:.3e} {{vdd}})"]
    lines += phase_sources(t_stop)
    lines += data_sources(legs)
    lines.append(f"Vs_rst s_rst 0 pwl(0 0 {T_RST_S:.4e} 0 {T_RST_S + T_EDGE_S:.4e} {{vdd}})")
    lines.append("Xb_rst 0 vddck s_rst rst INVx2_ASAP7_75t_R")
    cb = code_bits(code)
    cnodes = " ".join("vddck" if b else "0" for b in cb)
    data = " ".join(f"d{k}{leg}{s}" for k in range(N_WIRES) for leg in "ab" for s in range(4))
    qs = " ".join(f"q{k}_{j}" for k in range(5) for j in range(4))
    lines.append(f"Xl {data} ck0 ck90 ck180 ck270 rst {cnodes} {qs} vddtx vddrx vddck vtt 0 lane")
    lines.append("* sampler outputs loaded by the retiming logic's input (kit inverters, own supply)")
    for k in range(5):
        for j in range(4):
            lines.append(f"Xld{k}_{j} 0 vddq q{k}_{j} qld{k}_{j} INVx1_ASAP7_75t_R")
    vecs = [f"v(xl.o{k}{s})" for k in range(5) for s in "pn"]
    vecs += [f"v(xl.{p})" for p in PHASES]
    vecs += [f"v(q{k}_{j})" for k in range(5) for j in range(4)]
    vecs += [f"i({s})" for s in SUPPLIES] + ["v(xl.rw0)", "v(xl.rckp)"]
    lines += [".control",
              "save " + " ".join(vecs),
              f"tran {t_step:.3e} {t_stop:.5e} uic",
              "rusage all",
              "wrdata lane.txt " + " ".join(vecs),
              "let tend = time[length(time)-1]",
              'echo "tend = $&tend"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop, vecs


def run_lane(env, legs, code, n_ui, tag):
    """Run the lane deck; return (columns dict, CPU seconds)."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], tag)
    kit_path = os.path.join(run_dir, "kitcells.sp")
    os.makedirs(run_dir, exist_ok=True)
    kitcells.write_cells(kit_path, KIT_CELLS)
    ic_lines = rx_initial_conditions(env, run_dir, code)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt, (method, t_step) in enumerate(INTEGRATION):
        deck, t_stop, vecs = lane_deck(env, legs, code, n_ui, kit_path, ic_lines, method, t_step)
        try:
            run_deck(run_dir, "lane", deck, outputs=["lane.txt"], tstop=t_stop)
            break
        except SimulationError as exc:
            # a run that stops on 'timestep too small' is tried once more with the other
            # integration method; the figures come only from a run that reached its stop time
            if attempt == len(INTEGRATION) - 1:
                raise
            print(f"lane: run {tag} with {method} integration stopped ({exc}); "
                  f"trying {INTEGRATION[attempt + 1][0]} at {INTEGRATION[attempt + 1][1] * 1e12:g} ps",
                  file=sys.stderr)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    t, *cols = measure.read_wrdata(os.path.join(run_dir, "lane.txt"), len(vecs))
    data = {"time": t}
    for name, col in zip(vecs, cols):
        data[name] = col
    if t[-1] < t_stop * (1 - 1e-6):
        raise SimulationError(f"lane run {tag} data end at {t[-1]:.4g} s before {t_stop:.4g} s")
    return data, cpu


def rising_edges(t, v, vth, t_min):
    """Times at which v rises through vth (linear interpolation), after t_min."""
    above = v > vth
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    times = t[idx] + (vth - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return times[times > t_min]


def sampled_bits(data, vdd):
    """Received stream: every sampler decision in order of its clock edge.

    Returns (edge times (m,), bits (m, 5)): row i is the decision of the four-phase sampling event i
    for all five subchannels (the five samplers of one phase share its edge).
    """
    t = data["time"]
    events = []
    for j, ph in enumerate(PHASES):
        edges = rising_edges(t, data[f"v(xl.{ph})"], vdd / 2, T_RST_S + 2 * T_QR_S)
        for te in edges:
            tr = te + T_Q_READ_S
            if tr >= t[-1]:
                continue
            row = [int(measure.sample_at(t, data[f"v(q{k}_{j})"], np.array([tr]))[0] > vdd / 2)
                   for k in range(5)]
            events.append((te, row))
    if len(events) < 8:
        raise SimulationError("the RX clock path gave fewer than 8 sampling edges: no clock at the samplers")
    events.sort(key=lambda e: e[0])
    return np.array([e[0] for e in events]), np.array([e[1] for e in events], dtype=int)


def align(sent_bits, rx_bits, n_window):
    """One latency for all five subchannels, and the window of n_window sampling events to judge.

    The latency (sent UI minus event index) is the one with the fewest errors over the middle
    events of the run; the window is then the last n_window events that still decode a sent UI
    (the run's start-up comes before it, and events after the sent stream's end after it).
    Returns (start event, first sent UI, errors, bits)."""
    n_rx, n_tx = len(rx_bits), len(sent_bits)
    n_mid = min(64, n_rx // 2)
    if n_mid < 8 or n_rx < n_window:
        raise SimulationError(f"only {n_rx} sampling events for a window of {n_window}")
    i0 = (n_rx - n_mid) // 2
    best = None
    for u0 in range(0, n_tx - n_mid + 1):
        errs, _ = measure.bit_errors(sent_bits[u0:u0 + n_mid], rx_bits[i0:i0 + n_mid])
        if best is None or errs < best[0]:
            best = (errs, u0 - i0)
    delta = best[1]                       # event i decides sent UI i + delta
    i_end = min(n_rx - 1, n_tx - 2 - delta)
    start = i_end - n_window + 1
    if start < 0 or start + delta < 0:
        raise SimulationError(f"the run holds no {n_window} events that decode sent UIs "
                              f"(latency {delta} UI, {n_rx} events, {n_tx} UI sent)")
    errs, nbits = measure.bit_errors(sent_bits[start + delta:start + delta + n_window],
                                     rx_bits[start:start + n_window])
    return start, start + delta, errs, nbits


def compare(sent_bits, edge_t, rx_bits):
    """Errors of every sampler decision over N_COMPARE_UI UI after the start-up, with one latency
    common to all five subchannels (align). Returns dict of the comparison."""
    start, u0, errs, nbits = align(sent_bits, rx_bits, N_COMPARE_UI)
    sent_win = sent_bits[u0:u0 + N_COMPARE_UI]
    return {"errors": errs, "bits": nbits, "u0": u0, "start": start,
            "codewords": codebook.codewords_used(sent_win), "t_first": edge_t[start],
            "t_last": edge_t[start + N_COMPARE_UI - 1]}


def eyes(data, sent_bits, cmp, edge_t):
    """Each subchannel's eye at the sampler inputs over the compared window (uniform UI grid).

    The grid starts half a UI before the mean sampling edge of the window, so each phase of the
    eye is read about the instant where the samplers decide.
    """
    t = data["time"]
    idx = np.arange(cmp["start"], cmp["start"] + N_COMPARE_UI)
    te = edge_t[idx]
    t0 = float(np.mean(te - (idx - cmp["start"]) * UI_S)) - UI_S / 2
    bits = sent_bits[cmp["u0"]:cmp["u0"] + N_COMPARE_UI]
    out = []
    for k in range(5):
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        out.append(measure.eye_opening(t, v, t0, UI_S, bits[:, k]))
    return out, t0


def centre_offset(data, sent_bits, vdd, n_window=24):
    """Time from the sampling edges to the data eye centre at the sampler inputs (s, modulo a UI).

    The eye of each subchannel is folded on a UI grid that starts half a UI before the mean edge of
    the window; its best phase less one half, times the UI, is how far the centre lies after the
    edges. The five subchannels' offsets are averaged on the circle of one UI."""
    edge_t, rx = sampled_bits(data, vdd)
    # the window shrinks (to 12 UI at least) where a long latency leaves fewer decoded events
    for n in range(n_window, 11, -1):
        try:
            start, u0, _, _ = align(sent_bits, rx, n)
            break
        except SimulationError:
            if n == 12:
                raise
    n_window = n
    idx = np.arange(start, start + n_window)
    t_grid0 = float(np.mean(edge_t[idx] - (idx - start) * UI_S)) - UI_S / 2
    t = data["time"]
    offs = []
    for k in range(5):
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        bits = sent_bits[u0:u0 + n_window, k]
        e = measure.eye_opening(t, v, t_grid0, UI_S, bits)
        if e["width_ui"] <= 0:
            raise SimulationError(f"subchannel {k}: no open eye at the sampler inputs in the short run")
        # re-anchor the grid so the tallest phase sits mid-UI, then take the centre of the open run
        t_c = t_grid0 + (e["best_phase_ui"] - 0.5) * UI_S
        e = measure.eye_opening(t, v, t_c, UI_S, bits)
        h = e["heights"] > 0
        n_ph = len(h)
        mid = n_ph // 2
        lo, hi = mid, mid
        while lo > 0 and h[lo - 1]:
            lo -= 1
        while hi < n_ph - 1 and h[hi + 1]:
            hi += 1
        centre = t_c + ((lo + hi) / 2 / n_ph) * UI_S        # absolute time of an eye centre
        offs.append(centre - (t_grid0 + UI_S / 2))           # after the mean edge of UI 0
    ang = np.angle(np.mean(np.exp(2j * np.pi * np.array(offs) / UI_S)))
    return float(ang / (2 * np.pi) * UI_S) % UI_S


DL_CODES = (0, 16, 32, 48, 63)   # codes at which the clock path's delay is simulated


def clock_path_deck(env, code):
    """The clock path as in the lane (pads, 50 ohm terminations, rx_bias, clk_path) fed by a 4 GHz
    differential clock through 50 ohm with 30 ps edges, for the delay at one code."""
    cnodes = " ".join("vdd" if b else "0" for b in code_bits(code))
    return "\n".join([
        f"clock path delay at code {code}",
        f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'spice/hier/clk_path.sp')}",
        ".options klu rshunt=1e10",
        "Vdd vdd 0 {vdd}", "Vtt vtt 0 {vdd/2}",
        "Xbias vbn vbp ibd vdd 0 rx_bias",
        "Vp sp 0 pulse({vdd/2-0.13} {vdd/2+0.13} 0 30p 30p 95p 250p)",
        "Vn sn 0 pulse({vdd/2+0.13} {vdd/2-0.13} 0 30p 30p 95p 250p)",
        "Rp sp ckp 50", "Rn sn ckn 50",
        "Xpp ckp vdd 0 pad", "Xpn ckn vdd 0 pad",
        "Xtp ckp vtt vdd 0 rx_term", "Xtn ckn vtt vdd 0 rx_term",
        "Vr rst 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)",
        f"Xck ckp ckn vbn ibd rst {cnodes} p0 p90 p180 p270 vdd 0 clk_path",
        "Cp0 p0 0 9f", "Cp90 p90 0 9f", "Cp180 p180 0 9f", "Cp270 p270 0 9f",
        ".control", "tran 1p 2.2n", "wrdata ckpath.txt v(p0)",
        "let tend = time[length(time)-1]", 'echo "tend = $&tend"', ".endc", ".end"]) + "\n"


def clock_path_delay(env, code):
    """Time of p0's rising edges after the source clock's rising edges, modulo 250 ps (s), at code."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], f"ckpath_c{code}")
    run_deck(run_dir, "ckpath", clock_path_deck(env, code), outputs=["ckpath.txt"], tstop=2.2e-9)
    t, v = measure.read_wrdata(os.path.join(run_dir, "ckpath.txt"), 1)
    vdd = float(env["SIGNOFF_VDD"])
    edges = rising_edges(t, v, vdd / 2, 1.0e-9)
    if len(edges) < 2:
        raise SimulationError(f"the clock path gives no p0 edges at code {code}")
    period = 2 * UI_S * 2            # p0 is 2 GHz; the source's rising edges come every 250 ps
    src = 15e-12                      # the source crosses mid-swing 15 ps after each 250 ps start
    return float(np.mean((edges - src) % (period / 2)))


def delay_table(env):
    """Clock-path delay at every code 0..63 (s): simulated at DL_CODES, unwrapped (neighbours are
    less than 250 ps apart), and interpolated in between."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        meas = list(pool.map(lambda c: clock_path_delay(env, c), DL_CODES))
    half = 2 * UI_S
    unwrapped = [meas[0]]
    for m in meas[1:]:
        d = m - unwrapped[-1]
        d = (d + half / 2) % half - half / 2
        if d < -10e-12:
            d += half                 # the delay grows with the code
        unwrapped.append(unwrapped[-1] + d)
    return np.interp(np.arange(64), DL_CODES, unwrapped)


def choose_code(delays, shift):
    """Code whose extra delay over code 0 is nearest shift + m UI (m >= 0), away from the ends."""
    extra = np.asarray(delays) - delays[0]
    best = None
    for m in range(0, 4):
        target = shift + m * UI_S
        if target > extra[-1] + UI_S / 8:
            break
        c = int(np.argmin(np.abs(extra - target)))
        err = abs(extra[c] - target)
        edge = min(c, 63 - c)
        key = (err > 4e-12, -edge, err)
        if best is None or key < best[0]:
            best = (key, c)
    if best is None:
        raise SimulationError("the delay line cannot reach the data eye centre")
    return best[1]


def main():
    try:
        env = corner_env()
        vdd = float(env["SIGNOFF_VDD"])
        for h in HIER:
            if not os.path.isfile(os.path.join(ROOT, h)):
                raise SimulationError(f"missing input file {h}")
        bits_short, _, legs_short = tx_schedule(N_UI_SHORT)
        bits, levels, legs = tx_schedule(N_UI_MAIN)
        # the delay line's table and the short lane run are independent: run them side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            f_delays = pool.submit(delay_table, env)
            f_short = pool.submit(run_lane, env, legs_short, 0, N_UI_SHORT, "short_code0")
            delays = f_delays.result()
            short, _ = f_short.result()
        shift = centre_offset(short, bits_short, vdd)
        code = choose_code(delays, shift)
        print(f"lane: delay code {code} chosen by this bench from short transistor runs "
              f"(eye centre {shift * 1e12:.1f} ps after the code-0 edges); not yet from the logic",
              file=sys.stderr)
        data, cpu = run_lane(env, legs, code, N_UI_MAIN, "main")
        edge_t, rx = sampled_bits(data, vdd)
        cmp = compare(bits, edge_t, rx)
        eye_list, t0 = eyes(data, bits, cmp, edge_t)
        with open(os.path.join(env["SIGNOFF_DIR"], "main", "eye.json"), "w") as f:
            json.dump({"t0_s": t0, "ui_s": UI_S, "n_ui": N_COMPARE_UI, "corner": env["SIGNOFF_CORNER"],
                       "bits": bits[cmp["u0"]:cmp["u0"] + N_COMPARE_UI].tolist()}, f)
        t = data["time"]
        win = (t >= cmp["t_first"]) & (t <= cmp["t_last"])
        powers = {}
        for s in SUPPLIES:
            i = data[f"i({s})"][win]
            v = vdd / 2 if s == "vtt" else vdd
            # a supply source's current flows in at its + node: delivered power is -v*i; the
            # termination rail burns power whichever way its current flows, so it counts |i|
            p = -v * i if s != "vtt" else v * np.abs(i)
            powers[s] = float(np.trapezoid(p, t[win]) / (t[win][-1] - t[win][0]))
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        fail(str(exc))
    print(f"prbs_errors = {cmp['errors']}")
    print(f"prbs_bits = {cmp['bits']}")
    print(f"codewords = {cmp['codewords']}")
    print(f"delay_code = {code}")
    for k, e in enumerate(eye_list):
        print(f"eye_v_sc{k}_mv = {e['height_v'] * 1e3:.2f}")
        print(f"eye_h_sc{k}_ui = {e['width_ui']:.3f}")
    print(f"eye_v_mv = {min(e['height_v'] for e in eye_list) * 1e3:.2f}")
    print(f"eye_h_ui = {min(e['width_ui'] for e in eye_list):.3f}")
    total = 0.0
    for s in SUPPLIES:
        print(f"p_{s}_mw = {powers[s] * 1e3:.3f}")
        total += powers[s]
    print(f"p_total_mw = {total * 1e3:.3f}")
    print(f"energy_pj_bit = {measure.energy_per_bit(total, 5 / UI_S) * 1e12:.4f}")
    print(f"cpu_s_per_ui = {cpu / N_UI_MAIN:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

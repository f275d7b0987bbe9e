import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np
from concurrent.futures import ThreadPoolExecutor

from dahchord import codebook, kitcells, measure, mismatch, stateye
from dahchord.cost import Meter
from dahchord.benches import codes as chain
from dahchord.benches import rx
from dahchord.kitcells import joined_lines
from dahchord.benches import ngspice
from dahchord.benches.ngspice import SimulationError, corner_env, corner_env_at, run_deck

UI_S = 125e-12              # 8 GBd
T_QR_S = 4 * UI_S           # quarter-rate period, 2 GHz
N_COMPARE_UI = 127          # one PRBS7 period a subchannel
N_SEGMENTS = 1
N_RUNIN_UI = 16             # channel and pipeline memory, clock-path start-up
# The stream starts this far into the PRBS, so that the compared window holds PRBS UIs 24 to 150 and
# the worst pattern follows UI 150. The model's eye on a periodic sequence depends on where the sequence
# starts (SC4 at tt: 223.9 mV from UI 24, 231.4 mV from UI 12), and its agreement figure is kept on
# that window.
PRBS_FIRST_UI = 24 - N_RUNIN_UI
N_TAIL_UI = 8               # launch to sampler read of the last compared UI
T_LAUNCH_S = 100e-12        # data launched this long after ck0's rising edge
T_EDGE_S = 20e-12
T_START_S = 0.25e-9         # first ck0 rising edge
T_RAMP_S = 100e-12          # TX supplies ramp up from 0 V
T_RST_S = 1.0e-9            # RX divider released
T_SETTLED_S = 2.2e-9        # sampling edges before this belong to the clock path's start-up
T_Q_READ_S = 350e-12        # sampler output read after its clock's rising edge
MISMATCH_SEED = 1
R_VTT_OHM = 0.5             # vtt regulator output, bump and plane, scaled by rfac
C_VTT_F = 200e-12           # on-die decoupling beside the terminations, scaled by cfac
# (method, largest step, trtol); a run that stops on 'timestep too small' is run again with the next.
# The first is the cheapest setting that matched gear at 2 ps in the lane bench's --integration runs at tt.
# At ff, segment 0 stopped at the divider's release (1.02 ns, node vtt) with trapezoidal 4 ps and ran on
# at trapezoidal 2 ps.
INTEGRATION = (("trap", 4e-12, 7), ("trap", 2e-12, 7), ("gear", 2e-12, 7), ("trap", 1e-12, 7))
# At ff all three segments stopped at trapezoidal 4 ps (seg0 at the release, the others after 5 ns), so
# that corner starts at the second setting instead of spending half a segment on the first.
FIRST_INTEGRATION = {"ff": 1}
# The lane's own settings. At ff trapezoidal 4 ps stopped again with the channel at rest ('timestep too
# small' at ck0, 3.40 ns, at the same instant without KLU, and at 3.87 ns with the tolerance below),
# while 3 ps ran 100 UI through, so ff starts there. The loopback bench keeps the table above.
LANE_INTEGRATION = (("trap", 4e-12, 7), ("trap", 3e-12, 7), ("trap", 2e-12, 7), ("gear", 2e-12, 7),
                    ("trap", 1e-12, 7))
LANE_FIRST_INTEGRATION = {"ff": 1}
# At tt a relative tolerance of 2e-3 took 11 % fewer Newton iterations than ngspice's 1e-3 (22,705
# against 25,459 in one 148-UI segment) and moved no eye height by more than 0.4 % nor any width by more
# than one step of the phase grid.
RELTOL = 2e-3
# Each subchannel's worst short pattern from the model goes after the PRBS window at ss alone, the
# corner with the least margin, and at its 1x wire-load twin so that the margin table compares like
# with like: it adds 60 compared UI, in a segment of their own when the window is split.
PATTERN_CORNERS = ("ss", "ss_1x")
N_WIRES = 6
HIER = ["spice/hier/tx_wire.sp", "spice/hier/rx_front.sp", "spice/hier/clk_path.sp",
        "spice/hier/lane.sp", "channel/chan8.sp"]
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx13_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
SUPPLIES = ["vtx", "vrx", "vck", "vtt"]
PHASES = ["p0", "p90", "p180", "p270"]
N_EYE_PHASES = 128         # eye width resolution 1/128 UI
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def fail(msg):
    print(f"lane: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


# CODES

def check_codes(codes):
    """The codes dict {"pu", "pd", "delay_code", "trims"[20]}, every code in range, else ValueError."""
    for key, top in (("pu", 63), ("pd", 63), ("delay_code", 63)):
        value = codes.get(key)
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"code {key} = {value!r} is not an integer in 0..{top}")
    trims = codes.get("trims")
    if not isinstance(trims, (list, tuple)) or len(trims) != 20:
        raise ValueError("trims must be a list of 20 codes, sampler 4*k + j")
    for i, value in enumerate(trims):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= 127:
            raise ValueError(f"trim {i} = {value!r} is not an integer in 0..127")
    return codes


def bits_of(code, width):
    return [(int(code) >> i) & 1 for i in range(width)]


def code_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"delay code {code} out of 0..63")
    return bits_of(code, 6)


def code_ports(codes, high_tx, high_rx, high_ck):
    """Lane ports c0..c5, pu0..pu5, pd0..pd5 and the trims t<k>_<j>_<b>, each tied to its
    side's supply node (1) or to ground (0), in the lane's port order."""
    check_codes(codes)
    tie = lambda bit, high: high if bit else "0"
    ports = [tie(b, high_ck) for b in code_bits(codes["delay_code"])]
    ports += [tie(b, high_tx) for b in bits_of(codes["pu"], 6)]
    ports += [tie(b, high_tx) for b in bits_of(codes["pd"], 6)]
    for trim in codes["trims"]:
        ports += [tie(b, high_rx) for b in bits_of(trim, 7)]
    return ports


# TRANSMIT STREAM

def stream_bits(n_ui, pattern=None, at=N_RUNIN_UI + N_COMPARE_UI, prbs_first=0):
    """Subchannel bits (n_ui, 5) of the sent stream: the PRBS of every subchannel from its UI
    prbs_first on, with the rows of pattern (m, 5) from UI `at` on and the PRBS taken up again after
    them where it left off."""
    prbs = codebook.subchannel_bits(prbs_first + n_ui)[prbs_first:]
    if pattern is None:
        return prbs
    pattern = np.asarray(pattern)
    if pattern.ndim != 2 or pattern.shape[0] == 0 or pattern.shape[1] != 5:
        raise ValueError(f"a pattern of shape {pattern.shape}, not (m, 5)")
    if not np.all((pattern == 0) | (pattern == 1)):
        raise ValueError("the pattern must hold bits 0 and 1 only")
    if not 0 <= at <= n_ui - pattern.shape[0]:
        raise ValueError(f"a {pattern.shape[0]}-UI pattern at UI {at} of a {n_ui}-UI stream")
    return np.concatenate([prbs[:at], pattern.astype(int), prbs[at:n_ui - pattern.shape[0]]])


def tx_schedule(n_ui, pattern=None, prbs_first=0):
    """Subchannel bits (n_ui, 5), wire levels (n_ui, 6) and leg bits (n_ui, 6, 2) of the sent stream."""
    bits = stream_bits(n_ui, pattern, prbs_first=prbs_first)
    levels = np.array([codebook.codeword(b) for b in bits])
    legs = np.array([[codebook.legs(l) for l in row] for row in levels], dtype=int)
    return bits, levels, legs


def data_sources(legs):
    """The 48 data sources (wire K, leg A/B, slot S), each through a kit INVx2 on vddtx, so the
    source carries the complement. Slot S of quarter-rate cycle n carries UI 4n+S, launched
    T_LAUNCH_S after ck0's rising edge of cycle n as the TX logic does."""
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


def phase_sources():
    """TX quarter-rate phases ck0/90/180/270, 2 GHz, each through a kit INVx13 on vddtx."""
    lines = []
    for j, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = T_START_S + j * UI_S
        lines.append(f"Vs_{name} s_{name} 0 pulse({{vdd}} 0 {delay:.5e} {T_EDGE_S:.3e} {T_EDGE_S:.3e} "
                     f"{T_QR_S / 2 - T_EDGE_S:.5e} {T_QR_S:.5e})")
        lines.append(f"Xb_{name} 0 vddtx s_{name} {name} INVx13_ASAP7_75t_R")
    return lines


def vtt_source(node="vtt"):
    return ["Vtt vtt_reg 0 {vdd/2}", f"Rtt vtt_reg {node} {{{R_VTT_OHM}*rfac}}",
            f"Ctt {node} 0 {{{C_VTT_F}*cfac}}"]


# SEGMENTS

def segment_plan(n_segments, n_compare=N_COMPARE_UI, n_runin=N_RUNIN_UI, n_tail=N_TAIL_UI, n_pattern=0):
    """Each segment's sent and compared UIs, as UIs of one stream: the compared window is UI n_runin
    to n_runin + n_compare + n_pattern - 1, the pattern's UIs last. A segment sends from `start`, a
    multiple of 4 so that every UI keeps its quarter-rate slot, at least n_runin UI before its first
    compared UI, and n_tail UI past its last."""
    if n_pattern < 0:
        raise ValueError(f"a pattern of {n_pattern} UI")
    n_prbs = n_segments - 1 if n_pattern and n_segments > 1 else n_segments
    if n_prbs < 1 or n_prbs > n_compare:
        raise ValueError(f"{n_segments} segments for {n_compare} UI")
    cuts = [n_runin + round(i * n_compare / n_prbs) for i in range(n_prbs + 1)]

    # The pattern takes a segment of its own and the PRBS is split over the others. At three segments
    # each sends 88 UI: a pattern segment beside three PRBS ones would be as long and add another run-in.
    if n_pattern and n_segments > 1:
        cuts.append(cuts[-1] + n_pattern)
    else:
        cuts[-1] += n_pattern
    plan = []
    for first, end in zip(cuts, cuts[1:]):
        start = 4 * ((first - n_runin) // 4)
        n_sent = 4 * math.ceil((end + n_tail - start) / 4)
        plan.append({"start": start, "first": first, "n": end - first, "n_sent": n_sent})
    return plan


def default_jobs(n_segments):
    return max(1, min(n_segments, len(os.sched_getaffinity(0))))


# RECEIVE SIDE OPERATING POINT

RX_INSTANCES = ("xpr", "xrf", "xtc", "xck", "xpl", "rdl")
SAMPLER_INSTANCES = ("xs",)


def trim_port_names():
    return [f"t{k}_{j}_{b}" for k in range(5) for j in range(4) for b in range(7)]


def q_names():
    return [f"q{k}_{j}" for k in range(5) for j in range(4)]


def lane_instances(prefixes):
    lines = [l for l in joined_lines(os.path.join(ROOT, "spice/hier/lane.sp"))
             if l.split() and l[:1] in "XxRr" and l.split()[0].lower().startswith(prefixes)]
    if not lines:
        raise SimulationError(f"spice/hier/lane.sp: no instances {', '.join(prefixes)}")
    return lines


def rx_part_netlist():
    """The lane's receive side but the samplers (pads, rx_front, the clock terminations, the clock
    path, the stand-ins of the die's own TX pads) as a subckt whose nets and instances carry the
    lane's own names. The data wires are held at vtt and the clock wires at a static differential
    level (vckp, vckn), so the clock path sits in a defined state."""
    body = lane_instances(RX_INSTANCES)
    for need in ("xck ", "xrf "):
        if not any(l.lower().startswith(need) for l in body):
            raise SimulationError(f"spice/hier/lane.sp: no instance {need.strip()} for the RX operating point")
    wires = [f"Ric_{w} {w} vtt 50" for w in ("rw0", "rw1", "rw2", "rw3", "rw4", "rw5")]
    wires += ["Ric_rckp rckp vckp 50", "Ric_rckn rckn vckn 50"]
    ports = ["rst", "c0", "c1", "c2", "c3", "c4", "c5", "vddrx", "vddck", "vtt", "vss", "vckp", "vckn"]
    return [".subckt rxpart " + " ".join(ports)] + body + wires + [".ends rxpart"]


def sampler_part_netlist():
    """The twenty samplers as in the lane, their inputs and clocks brought out as ports."""
    inputs = [f"o{k}{s}" for k in range(5) for s in "pn"] + PHASES
    ports = inputs + trim_port_names() + q_names() + ["vddrx", "vss"]
    return [".subckt sapart " + " ".join(ports)] + lane_instances(SAMPLER_INSTANCES) + [".ends sapart"]


def netlist_text(env, extra=()):
    """The text of $SIGNOFF_NETLIST, of the files it includes, and of the hierarchy files, for the
    mismatch table."""
    return ngspice.netlist_text(env["SIGNOFF_NETLIST"], *[os.path.join(ROOT, h) for h in HIER[:-1]], extra=extra)


def parse_op(log):
    """Node voltages of an ngspice 'print all' listing: {name: volts}, v(...) unwrapped."""
    values = {}
    for line in log.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        m = re.match(r"^v\((.+)\)$", name)
        name = m.group(1) if m else name
        try:
            values[name] = float(parts[1])
        except ValueError:
            continue
    return values


def clock_path_hints(path, vdd):
    """ck_rx's inputs are open at DC, so its keepers and the divider's latches have no preferred state
    in an operating point: these hints pick one (without them the ff operating point fails)."""
    high = {"ck": 1, "ckb": 0, "dk": 1, "dkb": 0, "xdv.q1": 0, "xdv.q1b": 1, "xdv.q2": 0, "xdv.q2b": 1}
    return ".nodeset " + " ".join(f"v({path}.{n})={vdd * h:.6g}" for n, h in high.items())


def operating_point(run_dir, name, deck):
    """Node voltages of an operating-point deck whose options line names klu. If KLU fails, the deck
    runs again with the default sparse solver: at ss, mismatch seed 3, the RX side's operating point
    failed under KLU and converged in 10 s without it."""
    text = "\n".join(deck) + "\n"
    if ".options klu " not in text:
        raise SimulationError(f"{name}: the deck has no '.options klu' line")
    try:
        return parse_op(run_deck(run_dir, name, text))
    except SimulationError as exc:
        print(f"lane: {name} failed under KLU ({exc}); run again with the sparse solver", file=sys.stderr)
    return parse_op(run_deck(run_dir, name + "_sparse", text.replace(".options klu ", ".options ", 1)))


def channel_nodes(path=None):
    """The nodes of the channel ladder by line: {line index: [node, ...]} for the internal nodes, and the
    port names. Each internal node is named with a letter and its line's index (n3_7, s3_7_2)."""
    path = path or os.path.join(ROOT, HIER[-1])
    ports, by_line = None, {}
    for line in joined_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0][0].upper() not in "RLC" or ports is None:
            continue
        for node in words[1:3]:
            if node in ports:
                continue
            m = re.fullmatch(r"[a-z](\d+)_[\d_]+", node)
            if not m:
                raise SimulationError(f"{path}: node {node} of {words[0]} names no line")
            by_line.setdefault(int(m.group(1)), set()).add(node)
    if ports is None or not by_line:
        raise SimulationError(f"{path}: no channel sub-circuit")
    return {k: sorted(v) for k, v in sorted(by_line.items())}, ports


def ic_levels(ic_lines):
    """{node: volts} of '.ic v(node)=volts' lines; any other line fails."""
    levels = {}
    for line in ic_lines:
        m = re.fullmatch(r"\.ic v\(([^)]+)\)=(\S+)", line.strip())
        if not m:
            raise SimulationError(f"not an initial condition: {line!r}")
        levels[m.group(1)] = float(m.group(2))
    return levels


def channel_initial_conditions(levels):
    """.ic lines that start every node of the channel's line K, its near-end pad included, at the
    level of its far end, levels {lane net: volts} (the RX operating point). From 0 V the ladder
    would take the run-in's first UIs to charge to vtt through the terminations and the skin branches."""
    by_line, ports = channel_nodes()
    xch = lane_instances(("xch",))[0].split()
    nets = dict(zip(ports, xch[1:1 + len(ports)]))
    n_lines = sum(1 for p in ports if re.fullmatch(r"a\d+", p))
    lines = []
    for k, nodes in by_line.items():
        far = nets.get(f"b{k}")
        near = nets.get(f"a{k}")
        if far is None or near is None or f"xl.{far}" not in levels:
            raise SimulationError(f"channel line {k}: no far-end level for its initial condition")
        v = levels[f"xl.{far}"]
        lines += [f".ic v(xl.{near})={v:.6g}"] + [f".ic v(xl.xch.{n})={v:.6g}" for n in nodes]
    if len(by_line) != n_lines:
        raise SimulationError(f"the channel has {len(by_line)} lines with nodes, not {n_lines}")
    return lines


def rx_initial_conditions(env, run_dir, codes, alter_front=(), alter_samplers=()):
    """.ic lines that start the lane's receive side, clock path and samplers at their operating point.

    The whole lane's operating point does not converge, so the lane starts with uic. From 0 V the
    bias, ck_rx's self-biased inverters and the samplers' trim DACs would take several ns to settle,
    and the divider would run free. An operating point of the receive side alone (divider in reset,
    clock wires at a static differential level) gives their node voltages, named as in the lane.
    The samplers take a second operating point, their inputs and clocks held at the first one's
    values, because with them the first does not converge."""
    ports = code_ports(codes, "0", "vddrx", "vddck")
    head = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    deck = ["lane RX side at its operating point, for the lane's initial conditions"] + head
    deck += [f".include {os.path.join(ROOT, 'spice/hier/rx_front.sp')}",
             f".include {os.path.join(ROOT, 'spice/hier/clk_path.sp')}"]
    deck += rx_part_netlist()
    deck += [".options klu rshunt=1e9", "Vrx vddrx 0 {vdd}", "Vck vddck 0 {vdd}"] + vtt_source()
    deck += ["Vicp vckp vtt 0.1", "Vicn vckn vtt -0.1",
             "Xl vddck " + " ".join(ports[:6]) + " vddrx vddck vtt 0 vckp vckn rxpart"]
    deck += [clock_path_hints("xl.xck", float(env["SIGNOFF_VDD"])), ".control"] + list(alter_front) + ["op", "print all", ".endc", ".end"]
    front = operating_point(run_dir, "rx_op", deck)
    for need in ("xl.vbnck", "xl.ibd", "xl.o0p", "xl.xck.ck", "xl.p0"):
        if need not in front:
            raise SimulationError(f"the RX operating point gave no value for {need}")

    inputs = [f"o{k}{s}" for k in range(5) for s in "pn"] + PHASES
    deck = ["lane samplers at their operating point, inputs and clocks from the RX side's"] + head
    deck += sampler_part_netlist()
    deck += [".options klu rshunt=1e9", "Vrx vddrx 0 {vdd}"]
    deck += [f"Vin_{n} {n} 0 {front['xl.' + n]:.6g}" for n in inputs]
    deck += ["Xl " + " ".join(inputs + ports[18:] + q_names()) + " vddrx 0 sapart",
             ".control"] + list(alter_samplers) + ["op", "print all", ".endc", ".end"]
    # A sampler operating point that fails leaves the samplers to start from 0 V, as the rest of the
    # lane does: their trim DACs then settle during each segment's run-in, which is said on stderr.
    try:
        samplers = operating_point(run_dir, "sa_op", deck)
        if "xl.xs0_0.gp" not in samplers:
            raise SimulationError("the samplers' operating point gave no value for xl.xs0_0.gp")
    except SimulationError as exc:
        print(f"lane: samplers start from 0 V ({exc})", file=sys.stderr)
        samplers = {}

    ic = {n: v for n, v in front.items() if n.startswith("xl.") and "#" not in n}
    ic.update({n: v for n, v in samplers.items()
               if (n.startswith("xl.xs") or re.fullmatch(r"xl\.qb\d_\d", n)) and "#" not in n})
    ic.update({n: v for n, v in samplers.items() if re.fullmatch(r"q\d_\d", n)})
    vdd = float(env["SIGNOFF_VDD"])
    # Under uic a capacitor starts at the difference of its nodes' .ic values, a node without one
    # counting as 0 V, supply nodes included. The constant supplies therefore get their own .ic.
    supplies = [f".ic v(vddrx)={vdd:.6g}", f".ic v(vddck)={vdd:.6g}", f".ic v(vtt)={vdd / 2:.6g}",
                f".ic v(vtt_reg)={vdd / 2:.6g}"]
    return [f".ic v({n})={v:.6g}" for n, v in sorted(ic.items())] + [f".ic v(rst)={vdd:.6g}"] + supplies


# LANE DECK

def lane_vectors():
    vecs = [f"v(xl.o{k}{s})" for k in range(5) for s in "pn"]
    vecs += [f"v(xl.{p})" for p in PHASES]
    vecs += [f"v({q})" for q in q_names()]
    vecs += [f"v(xl.xs{k}_{j}.{node})" for k in range(5) for j in range(4) for node in "ab"]
    vecs += [f"i({s})" for s in SUPPLIES] + ["v(xl.rw0)", "v(xl.rckp)"]
    return vecs


def lane_deck(env, legs, codes, kit_path, ic_lines=(), alter=(), integration=LANE_INTEGRATION[0], seed=MISMATCH_SEED):
    """The whole lane deck at the corner of env for the given leg bits (n_ui, 6, 2) and codes."""
    method, t_max, trtol = integration
    n_ui = legs.shape[0]
    t_stop = T_START_S + n_ui * UI_S
    lines = [f"dahchord lane, corner {env['SIGNOFF_CORNER']}, {n_ui} UI, delay code {codes['delay_code']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {kit_path}"]
    lines += [f".include {os.path.join(ROOT, h)}" for h in HIER]
    lines += list(ic_lines)
    lines += [f".options klu rshunt=1e9 method={method} trtol={trtol:g} reltol={RELTOL:g}"
              + (" maxord=2" if method == "gear" else ""),
              "* SUPPLIES",
              f"Vtx vddtx 0 pwl(0 0 {T_RAMP_S:.3e} {{vdd}})",
              "Vrx vddrx 0 {vdd}", "Vck vddck 0 {vdd}",
              f"Vq vddq 0 pwl(0 0 {T_RAMP_S:.3e} {{vdd}})"] + vtt_source()
    lines += ["* TX PHASES AND DATA"] + phase_sources() + data_sources(legs)
    lines.append(f"Vs_rst s_rst 0 pwl(0 0 {T_RST_S:.4e} 0 {T_RST_S + T_EDGE_S:.4e} {{vdd}})")
    lines.append("Xb_rst 0 vddck s_rst rst INVx2_ASAP7_75t_R")
    data = " ".join(f"d{k}{leg}{s}" for k in range(N_WIRES) for leg in "ab" for s in range(4))
    ports = code_ports(codes, "vddtx", "vddrx", "vddck")
    lines.append(f"Xl {data} ck0 ck90 ck180 ck270 rst {' '.join(ports)} {' '.join(q_names())}"
                 " vddtx vddrx vddck vtt 0 lane")
    lines.append("* RETIMING LOAD (kit inverters on their own supply)")
    for k in range(5):
        for j in range(4):
            lines.append(f"Xld{k}_{j} 0 vddq q{k}_{j} qld{k}_{j} INVx1_ASAP7_75t_R")
    vecs = lane_vectors()
    lines += [".control", f'echo "mismatch seed {seed}, {len(alter)} devices"'] + list(alter)
    lines += ["save " + " ".join(vecs),
              f"tran {t_max:.3e} {t_stop:.5e} 0 {t_max:.3e} uic",
              "rusage all",
              "wrdata lane.txt " + " ".join(vecs),
              "let tend = time[length(time)-1]",
              'echo "tend = $&tend"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop, vecs


def corner_integrations(corner, integrations=INTEGRATION, first=FIRST_INTEGRATION):
    """The integration settings a corner tries, in order."""
    return tuple(integrations[first.get(corner, 0):])


def stop_point(log_path):
    """Where ngspice gave up, from its log: 'time T, node N', or 'no stop point in the log'."""
    try:
        with open(log_path, errors="replace") as f:
            text = f.read()
    except OSError:
        return "no log kept"
    m = re.search(r"time = ([-+0-9.eE]+), timestep = [^:]*: trouble with node \"([^\"]+)\"", text)
    return f"time {m.group(1)} s, node {m.group(2)}" if m else "no stop point in the log"


def run_until_done(run_dir, name, make_deck, integrations, label):
    """Run a transient deck with each integration setting in turn until one reaches its stop time;
    make_deck(integration) gives (deck, t_stop, vecs). Figures come only from a run that reached its
    stop time. Returns (columns dict, {cpu_s, wall_s, integration})."""
    spent = {"cpu_s": 0.0, "wall_s": 0.0}
    for attempt, integration in enumerate(integrations):
        deck, t_stop, vecs = make_deck(integration)
        usage = {}
        try:
            run_deck(run_dir, name, deck, outputs=[f"{name}.txt"], tstop=t_stop, usage=usage)
            break
        except SimulationError as exc:
            if attempt == len(integrations) - 1:
                raise
            kept = os.path.join(run_dir, f"{name}.{integration[0]}{integration[1] * 1e12:g}ps.log")
            if os.path.isfile(os.path.join(run_dir, f"{name}.log")):
                shutil.copyfile(os.path.join(run_dir, f"{name}.log"), kept)
            print(f"{label} with {integration} stopped ({exc}; {stop_point(kept)}); "
                  f"trying {integrations[attempt + 1]}", file=sys.stderr)
        finally:
            spent["cpu_s"] += usage.get("cpu_s", 0.0)
            spent["wall_s"] += usage.get("wall_s", 0.0)
    spent["integration"] = integration
    t, *cols = measure.read_wrdata(os.path.join(run_dir, f"{name}.txt"), len(vecs))
    if t[-1] < t_stop * (1 - 1e-6):
        raise SimulationError(f"{label} data end at {t[-1]:.4g} s before {t_stop:.4g} s")
    data = {"time": t}
    data.update(zip(vecs, cols))
    return data, spent


def run_lane(env, legs, codes, tag, ic_lines, alter, integrations=LANE_INTEGRATION, seed=MISMATCH_SEED):
    """Run the lane deck in its own folder; return (columns dict, {cpu_s, wall_s, integration})."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], tag)
    kit_path = os.path.join(run_dir, "kitcells.sp")
    os.makedirs(run_dir, exist_ok=True)
    kitcells.write_cells(kit_path, KIT_CELLS)
    return run_until_done(
        run_dir, "lane",
        lambda integration: lane_deck(env, legs, codes, kit_path, ic_lines, alter, integration, seed),
        integrations, f"lane: run {tag}")


# BITS AND EYES

def rising_edges(t, v, vth, t_min):
    """Times at which v rises through vth (linear interpolation), after t_min."""
    above = v > vth
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    times = t[idx] + (vth - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return times[times > t_min]


def sampler_events(data, vdd, t_min=T_SETTLED_S):
    """Every sampler decision in order of its clock edge: (edge times (m,), phase index (m,), bits
    (m, 5)); row i is sampling event i for all five subchannels (the five samplers of one phase share
    its edge)."""
    t = data["time"]
    events = []
    for j, ph in enumerate(PHASES):
        for te in rising_edges(t, data[f"v(xl.{ph})"], vdd / 2, t_min):
            tr = te + T_Q_READ_S
            if tr >= t[-1]:
                continue
            row = [int(measure.sample_at(t, data[f"v(q{k}_{j})"], np.array([tr]))[0] > vdd / 2)
                   for k in range(5)]
            events.append((te, j, row))
    if len(events) < 8:
        raise SimulationError("the RX clock path gave fewer than 8 sampling edges: no clock at the samplers")
    events.sort(key=lambda e: e[0])
    return (np.array([e[0] for e in events]), np.array([e[1] for e in events], dtype=int),
            np.array([e[2] for e in events], dtype=int))


def sampled_bits(data, vdd, t_min=T_SETTLED_S):
    """sampler_events without the phase: (edge times (m,), bits (m, 5))."""
    edge_t, _, bits = sampler_events(data, vdd, t_min)
    return edge_t, bits


def judge_window(sent_bits, edge_t, rx_bits, first, n):
    """Errors over sent UIs first .. first + n - 1 with one latency common to all five subchannels:
    event i decides UI i + shift, the shift with the fewest errors (the smallest if tied).

    Returns dict(errors, bits, shift, events (indices), lag_s): lag_s is the mean time from each
    UI's nominal launch (T_START_S + u UI) to the edge that decides it."""
    n_rx = len(rx_bits)
    if first < 0 or first + n > len(sent_bits):
        raise SimulationError(f"UIs {first}..{first + n - 1} were not all sent ({len(sent_bits)} UI)")
    shifts = range(first + n - n_rx, first + 1)
    if n_rx < n or not len(shifts):
        raise SimulationError(f"only {n_rx} sampling events for a window of {n} UI")
    want = sent_bits[first:first + n]
    best = None
    for shift in shifts:
        errs, nbits = measure.bit_errors(want, rx_bits[first - shift:first - shift + n])
        if best is None or errs < best[0]:
            best = (errs, nbits, shift)
    errs, nbits, shift = best
    events = np.arange(first - shift, first - shift + n)
    lag = float(np.mean(edge_t[events] - (T_START_S + (events + shift) * UI_S)))
    return {"errors": errs, "bits": nbits, "shift": shift, "events": events, "lag_s": lag,
            "first": first, "n": n}


def eye_samples(t, v, t0, n_ui, n_phase=N_EYE_PHASES):
    """v at t0 + (u + j / n_phase) UI: array (n_phase, n_ui)."""
    phases = np.arange(n_phase) / n_phase
    times = t0 + (np.arange(n_ui)[None, :] + phases[:, None]) * UI_S
    return measure.sample_at(t, v, times.ravel()).reshape(times.shape)


def eye_union(parts):
    """Eye over the union of windows: parts is a list of (samples (n_phase, n_ui), bits (n_ui,)) on
    one phase grid. At each phase h = min of v over every UI that carries a 1, less the max over
    every UI that carries a 0. Returns dict(height_v, best_phase_ui, width_ui, heights) as
    measure.eye_opening does."""
    if not parts:
        raise ValueError("no segments to join")
    n_phase = None
    low_one, high_zero = None, None
    for samples, bits in parts:
        samples = np.asarray(samples, dtype=float)
        bits = np.asarray(bits)
        if samples.ndim != 2 or samples.shape[1] != bits.size or samples.size == 0:
            raise ValueError(f"samples {samples.shape} do not match {bits.size} bits")
        if n_phase is not None and samples.shape[0] != n_phase:
            raise ValueError("segments sampled on different phase grids")
        if not np.all(np.isfinite(samples)) or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("samples must be finite and bits 0 or 1")
        n_phase = samples.shape[0]
        ones = samples[:, bits == 1].min(axis=1, initial=np.inf)
        zeros = samples[:, bits == 0].max(axis=1, initial=-np.inf)
        low_one = ones if low_one is None else np.minimum(low_one, ones)
        high_zero = zeros if high_zero is None else np.maximum(high_zero, zeros)
    if not np.all(np.isfinite(low_one)) or not np.all(np.isfinite(high_zero)):
        raise ValueError("the joined window must carry both 0 and 1")
    heights = low_one - high_zero
    best = int(np.argmax(heights))
    return {"height_v": float(heights[best]), "best_phase_ui": best / n_phase,
            "width_ui": measure._longest_cyclic_run(heights > 0) / n_phase, "heights": heights}


def common_lag(judged):
    """One edge lag for every segment (s): they must agree within a quarter UI, since every
    segment starts the same clock path at the same instant."""
    lags = np.array([j["lag_s"] for j in judged])
    if lags.max() - lags.min() > UI_S / 4:
        raise SimulationError("segments disagree on the sampling instant: lags "
                              + ", ".join(f"{x * 1e12:.1f}" for x in lags) + " ps")
    weights = np.array([j["n"] for j in judged], dtype=float)
    return float(np.sum(lags * weights) / weights.sum())


def join_segments(results):
    """Errors, bits and the five eyes over the whole window from the segments' runs.

    results: list of dict(data, sent (the segment's own stream bits), judged (judge_window)). Every
    segment is sampled on one grid, half a UI either side of the common edge lag."""
    judged = [r["judged"] for r in results]
    lag = common_lag(judged)
    errors = sum(j["errors"] for j in judged)
    bits = sum(j["bits"] for j in judged)
    eyes = []
    for k in range(5):
        parts = []
        for r, j in zip(results, judged):
            data = r["data"]
            v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
            t0 = T_START_S + j["first"] * UI_S + lag - UI_S / 2
            parts.append((eye_samples(data["time"], v, t0, j["n"]), r["sent"][j["first"]:j["first"] + j["n"], k]))
        eyes.append(eye_union(parts))
    return {"errors": errors, "bits": bits, "eyes": eyes, "lag_s": lag}


def clipped_eyes(results, lag, lo, hi):
    """The five eyes over stream UIs lo .. hi - 1 alone, from the parts of the segments' compared
    windows that fall there (each result carries its plan, whose start places it in the stream)."""
    eyes = []
    for k in range(5):
        parts = []
        for r in results:
            start, j = r["plan"]["start"], r["judged"]
            first, end = max(j["first"], lo - start), min(j["first"] + j["n"], hi - start)
            if end <= first:
                continue
            v = r["data"][f"v(xl.o{k}p)"] - r["data"][f"v(xl.o{k}n)"]
            t0 = T_START_S + first * UI_S + lag - UI_S / 2
            parts.append((eye_samples(r["data"]["time"], v, t0, end - first), r["sent"][first:end, k]))
        if not parts:
            raise ValueError(f"no segment compares any of UIs {lo}..{hi - 1}")
        eyes.append(eye_union(parts))
    return eyes


def cpu_per_bit(cpu_s, bits):
    if not bits > 0 or not cpu_s >= 0 or not math.isfinite(cpu_s):
        raise ValueError(f"CPU {cpu_s!r} s over {bits!r} bits")
    return cpu_s / bits


def window_power(data, t_first, t_last, vdd):
    """Energy (J) each supply delivers between t_first and t_last, and that time (s)."""
    t = data["time"]
    win = (t >= t_first) & (t <= t_last)
    if np.count_nonzero(win) < 2:
        raise SimulationError("no simulated points in the compared window")
    energy = {}
    for s in SUPPLIES:
        i = data[f"i({s})"][win]
        # a source's current flows in at its + node, so delivered power is -v*i; the termination
        # rail burns power whichever way its current flows
        p = -vdd * i if s != "vtt" else vdd / 2 * np.abs(i)
        energy[s] = float(np.trapezoid(p, t[win]))
    return energy, float(t[win][-1] - t[win][0])


# DELAY CODE

def phase_lags(edge_t, phases, judged):
    """Each phase's own lag (4,) (s): the mean time from the nominal launch of each UI the phase
    decides in the judged window to its edge. A phase with no event in the window fails."""
    events = judged["events"]
    lags = np.zeros(len(PHASES))
    for j in range(len(PHASES)):
        own = events[phases[events] == j]
        if own.size == 0:
            raise SimulationError(f"phase {PHASES[j]} decides no UI of the window")
        lags[j] = np.mean(edge_t[own] - (T_START_S + (own + judged["shift"]) * UI_S))
    return lags


def eye_heights(t, v, instants, bits, n_phase=N_EYE_PHASES):
    """Eye opening (V) at n_phase offsets (i / n_phase - 1/2) UI from each UI's own instant: the least
    v over UIs carrying 1 less the largest over UIs carrying 0."""
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    if bits.shape != instants.shape or bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{bits.size} bits for {instants.size} instants, or bits that are not 0 or 1")
    if bits.min() == bits.max():
        raise ValueError("an eye needs UIs carrying 0 and 1")
    offsets = (np.arange(n_phase) / n_phase - 0.5) * UI_S
    times = instants[None, :] + offsets[:, None]
    samples = measure.sample_at(t, v, times.ravel()).reshape(times.shape)
    if not np.all(np.isfinite(samples)):
        raise ValueError("the waveform is not finite at the eye's instants")
    return samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)


def open_run_middle(heights):
    """Middle (a fractional index) of the longest cyclic run of open phases, read as a ring. An eye
    with no open phase or open at every phase fails."""
    open_ = np.asarray(heights) > 0
    n = open_.size
    if not open_.any():
        raise SimulationError("no open eye")
    if open_.all():
        raise SimulationError("the eye is open over the whole UI: no edge to centre on")
    start, longest = measure.longest_cyclic_run(open_)
    return (start + (longest - 1) / 2) % n


def run_about_centre(heights):
    """First and last index of the open run through the middle index of heights; a closed middle or a
    run that reaches either end of the frame fails."""
    open_ = np.asarray(heights) > 0
    n = open_.size
    lo = hi = n // 2
    if not open_[lo]:
        raise SimulationError("the eye is closed at the middle of its frame")
    while lo > 0 and open_[lo - 1]:
        lo -= 1
    while hi < n - 1 and open_[hi + 1]:
        hi += 1
    if lo == 0 or hi == n - 1:
        raise SimulationError("the open run reaches the end of its frame")
    return lo, hi


def eye_centre(t, v, instants, bits, n_phase=N_EYE_PHASES):
    """Time (s) from the instants to the centre of the eye that the UIs at those instants form. A
    first pass, one UI about the instants, gives the middle of its cyclic open run; the second pass
    is framed on that middle, and the eye's centre is the middle of the open run through it."""
    first = eye_heights(t, v, instants, bits, n_phase)
    anchor = (open_run_middle(first) / n_phase - 0.5) * UI_S
    lo, hi = run_about_centre(eye_heights(t, v, np.asarray(instants) + anchor, bits, n_phase))
    return anchor + ((lo + hi) / 2 / n_phase - 0.5) * UI_S


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign, and its (subchannel, phase)."""
    offsets = np.asarray(offsets, dtype=float)
    k, j = np.unravel_index(int(np.argmax(np.abs(offsets))), offsets.shape)
    return float(offsets[k, j]), (int(k), int(j))


def sampling_offsets(data, sent_bits, vdd, first, n, apertures_s):
    """Time from the sampling instants to the data eye's centre at the sampler inputs, over sent UIs
    first .. first + n - 1, each in s.

    Each sampler (subchannel k, phase j) is timed against its own eye: the UIs it decides, each at its
    own phase's edge plus its subchannel's aperture apertures_s[k], the phase's lag taken from its own
    edges. Each subchannel is also timed over all of its UIs against the mean instant (the common lag
    plus its aperture), and their mean is taken on the circle of one UI. Returns dict(sampler (5, 4),
    subchannel (5,), mean, phase_lag_s (4,), lag_s)."""
    apertures_s = np.asarray(apertures_s, dtype=float)
    if apertures_s.shape != (5,) or not np.all(np.isfinite(apertures_s)):
        raise ValueError(f"five finite apertures are needed, got {apertures_s!r}")
    edge_t, phases, rx = sampler_events(data, vdd)
    judged = judge_window(sent_bits, edge_t, rx, first, n)
    lags = phase_lags(edge_t, phases, judged)
    t = data["time"]
    events = judged["events"]
    uis = events + judged["shift"]
    per_sampler = np.zeros((5, len(PHASES)))
    per_subchannel = np.zeros(5)
    for k in range(5):
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        try:
            for j in range(len(PHASES)):
                own = uis[phases[events] == j]
                instants = T_START_S + own * UI_S + lags[j] + apertures_s[k]
                per_sampler[k, j] = eye_centre(t, v, instants, sent_bits[own, k])
            instants = T_START_S + uis * UI_S + judged["lag_s"] + apertures_s[k]
            per_subchannel[k] = eye_centre(t, v, instants, sent_bits[uis, k])
        except (SimulationError, ValueError) as exc:
            raise SimulationError(f"subchannel {k}: {exc}") from None
    angle = np.angle(np.mean(np.exp(2j * np.pi * per_subchannel / UI_S)))
    return {"sampler": per_sampler, "subchannel": per_subchannel, "mean": float(angle / (2 * np.pi) * UI_S),
            "phase_lag_s": lags, "lag_s": judged["lag_s"]}


def decision_times(data, edge_t, phases, events, k, vdd, t_limit=UI_S):
    """Time (s) from each event's edge to the moment subchannel k's sampler of that phase has decided:
    its latch nodes a and b first lie vdd/2 apart. An event whose sampler does not decide within
    t_limit fails."""
    t = data["time"]
    out = np.zeros(len(events))
    for i, e in enumerate(events):
        j = phases[e]
        a, b = data[f"v(xl.xs{k}_{j}.a)"], data[f"v(xl.xs{k}_{j}.b)"]
        sel = np.nonzero((t >= edge_t[e]) & (t <= edge_t[e] + t_limit))[0]
        gap = np.abs(a[sel] - b[sel])
        apart = np.nonzero(gap > vdd / 2)[0]
        if apart.size == 0 or apart[0] == 0:
            raise SimulationError(f"sampler {k}_{j} did not decide within {t_limit * 1e12:.0f} ps of its edge "
                                  f"at {edge_t[e] * 1e9:.4f} ns")
        n = apart[0]
        t0, t1 = t[sel[n - 1]], t[sel[n]]
        out[i] = t0 + (vdd / 2 - gap[n - 1]) * (t1 - t0) / (gap[n] - gap[n - 1]) - edge_t[e]
    return out


def decision_instant(data, sent_bits, vdd, first, n, grid_s=np.arange(-20e-12, 40.01e-12, 0.25e-12)):
    """The sampling instant (s after each phase's edge) that best explains the samplers' decision times
    on the UIs next to a crossing: a StrongARM decides in a time that falls with the log of its input,
    so at the right instant the decision times of every sampler follow ln|v(edge + instant)| on one
    slope, each sampler with its own intercept. Returns (instant, residual rms (s), events used)."""
    edge_t, phases, rx = sampler_events(data, vdd)
    judged = judge_window(sent_bits, edge_t, rx, first, n)
    events = judged["events"]
    uis = events + judged["shift"]
    t = data["time"]
    groups, delays, times = [], [], []
    for k in range(5):
        bits = sent_bits[:, k]
        near = (bits[uis] != bits[uis - 1]) | (bits[uis] != bits[np.minimum(uis + 1, len(bits) - 1)])
        chosen = events[near]
        if chosen.size == 0:
            continue
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        delays.append(decision_times(data, edge_t, phases, chosen, k, vdd))
        groups.append(4 * k + phases[chosen])
        times.append(measure.sample_at(t, v, (edge_t[chosen][None, :] + np.asarray(grid_s)[:, None]).ravel())
                     .reshape(len(grid_s), chosen.size))
    if not groups:
        raise SimulationError("no decided UI lies next to a crossing")
    groups, delays, x = np.concatenate(groups), np.concatenate(delays), np.concatenate(times, axis=1)
    labels, group = np.unique(groups, return_inverse=True)
    design = np.zeros((groups.size, labels.size + 1))
    design[np.arange(groups.size), group] = 1.0
    residual = np.full(len(grid_s), np.inf)
    for g in range(len(grid_s)):
        design[:, -1] = np.log(np.maximum(np.abs(x[g]), 1e-4))
        _, res, rank, _ = np.linalg.lstsq(design, delays, rcond=None)
        if rank == design.shape[1] and res.size:
            residual[g] = res[0]
    if not np.isfinite(residual).any():
        raise SimulationError("the decision times fit no instant")
    best = int(np.argmin(residual))
    if best in (0, len(grid_s) - 1):
        raise SimulationError("the instant that explains the decisions lies at the end of its search")
    return float(grid_s[best]), float(np.sqrt(residual[best] / groups.size)), int(groups.size)


def lane_codes(env, seed=MISMATCH_SEED):
    """Codes for the lane at the corner of env, from the lane's own chain: the block fits at the
    mismatch seed, the fitted model, and the logic's calibration and training on it. Returns
    (codes, params, each subchannel's fitted sampling instant (s))."""
    codes, params, fits = chain.trained_codes(env, seed)
    codes = {"pu": int(codes["pu"]), "pd": int(codes["pd"]), "delay_code": int(codes["delay_code"]),
             "trims": [int(t) for t in codes["trims"]], "slip": codes.get("slip")}
    print(f"lane: codes from the logic's training on the fitted model: driver {codes['pu']}/{codes['pd']}, "
          f"delay {codes['delay_code']}, trims {min(codes['trims'])}..{max(codes['trims'])}", file=sys.stderr)
    return codes, params, fits["rx"]["t_aperture_sc_s"]


def model_sequence(bits, n_compared, n_runin=N_RUNIN_UI, period=codebook.PRBS7_PERIOD):
    """The sequence that the model runs periodically for the lane's compared UIs, whose eye is taken
    over its first n_compared rows: those UIs, then the PRBS period sent after them. That period
    ends on the UIs sent before the first compared one, so every compared UI has the lane's own
    neighbours on both sides; a stream for which this does not hold is refused (ValueError)."""
    bits = np.asarray(bits)
    end = n_runin + n_compared + period
    if n_compared < 1 or bits.ndim != 2 or bits.shape[0] < end:
        raise ValueError(f"a stream of {bits.shape[0] if bits.ndim else 0} UI holds no {n_compared} compared "
                         f"UIs after {n_runin} and a PRBS period after them")
    sequence = bits[n_runin:end]
    if not np.array_equal(sequence[-n_runin:], bits[:n_runin]):
        raise ValueError("the period after the compared UIs does not repeat the run-in before them")
    return sequence


def model_agreement(params, codes, sequence, n_compared, eyes):
    """The model run noiseless on the lane's own compared sequence against the transistor eyes (R12):
    (worst error %, its subchannel, model heights (V))."""
    model = stateye.deterministic_eye(params, sequence, codes["pu"], codes["pd"], n_compared)
    worst, k = stateye.agreement_pct(model["height_v"], [e["height_v"] for e in eyes])
    return worst, k, model["height_v"]


# MISMATCH

def alter_lane(env, seed=MISMATCH_SEED):
    return mismatch.alter_lines(seed, netlist_text(env), "lane", "xl")


def alter_rx(env, lane_alter, seed=MISMATCH_SEED):
    """The lane's own offsets for the devices that the two RX operating points hold."""
    if not lane_alter:
        return [], []
    front = netlist_text(env, ["\n".join(rx_part_netlist())])
    samplers = netlist_text(env, ["\n".join(sampler_part_netlist())])
    return (mismatch.alter_lines(seed, front, "rxpart", "xl"),
            mismatch.alter_lines(seed, samplers, "sapart", "xl"))


# BENCH

def run_segments(env, codes, n_segments, jobs, integrations=LANE_INTEGRATION, alter=(), tag="seg", pattern=None,
                 seed=MISMATCH_SEED):
    """Run the segments side by side; return (joined figures, per-segment records). The joined
    figures hold the stream's bits, long enough for model_sequence."""
    n_pattern = 0 if pattern is None else len(pattern)
    plan = segment_plan(n_segments, n_pattern=n_pattern)
    n_stream = max([p["start"] + p["n_sent"] for p in plan]
                   + [N_RUNIN_UI + N_COMPARE_UI + n_pattern + codebook.PRBS7_PERIOD])
    bits, _, legs = tx_schedule(n_stream, pattern, PRBS_FIRST_UI)
    op_dir = os.path.join(env["SIGNOFF_DIR"], f"{tag}_op")
    os.makedirs(op_dir, exist_ok=True)
    ic_lines = rx_initial_conditions(env, op_dir, codes, *alter_rx(env, alter, seed))
    ic_lines += channel_initial_conditions(ic_levels(ic_lines))
    vdd = float(env["SIGNOFF_VDD"])

    def one(i):
        p = plan[i]
        sent = bits[p["start"]:p["start"] + p["n_sent"]]
        data, use = run_lane(env, legs[p["start"]:p["start"] + p["n_sent"]], codes, f"{tag}{i}",
                             ic_lines, alter, integrations, seed)
        edge_t, rx = sampled_bits(data, vdd)
        judged = judge_window(sent, edge_t, rx, p["first"] - p["start"], p["n"])
        return {"data": data, "sent": sent, "judged": judged, "use": use, "edge_t": edge_t, "plan": p}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, range(len(plan))))
    joined = join_segments(results)
    joined["prbs_eyes"] = clipped_eyes(results, joined["lag_s"], N_RUNIN_UI, N_RUNIN_UI + N_COMPARE_UI)
    joined["codewords"] = codebook.codewords_used(bits[N_RUNIN_UI:N_RUNIN_UI + N_COMPARE_UI])
    joined["stream"] = bits
    joined["n_compared"] = N_COMPARE_UI + n_pattern
    energy = {s: 0.0 for s in SUPPLIES}
    duration = 0.0
    for i, r in enumerate(results):
        j = r["judged"]
        t_first = T_START_S + j["first"] * UI_S + joined["lag_s"] - UI_S / 2
        e, d = window_power(r["data"], t_first, t_first + j["n"] * UI_S, vdd)
        for s in SUPPLIES:
            energy[s] += e[s]
        duration += d
        with open(os.path.join(env["SIGNOFF_DIR"], f"{tag}{i}", "eye.json"), "w") as f:
            json.dump({"t0_s": t_first, "ui_s": UI_S, "n_ui": j["n"], "corner": env["SIGNOFF_CORNER"],
                       "bits": r["sent"][j["first"]:j["first"] + j["n"]].tolist()}, f)
    joined["powers"] = {s: energy[s] / duration for s in SUPPLIES}
    return joined, results


def parse_integration(text):
    method, t_max, trtol = text.split(":")
    if method not in ("gear", "trap"):
        raise argparse.ArgumentTypeError(f"method {method} is not gear or trap")
    return (method, float(t_max), float(trtol))


def parse_seed(text):
    seed = int(text)
    if seed < 1:
        raise argparse.ArgumentTypeError(f"mismatch seed {seed} is not 1 or more")
    return seed


def parse_seeds(text):
    return [parse_seed(x) for x in text.split(",")]


# SEED SWEEP

LIMITS_FILE = "signoff/lane.limits.toml"
CONFIG_FILE = "signoff/lane.toml"
BENCH_FILE = "signoff/parts/lane.toml"
SUMMARY_FIGURES = ("prbs_errors", "prbs_bits", "eye_v_mv", "eye_h_ui", "eye_v_prbs_mv", "eye_h_prbs_ui",
                   "pattern_ui", "delay_code", "model_eye_err_pct", "bench_wall_s")


def read_toml(path):
    with open(os.path.join(ROOT, path), "rb") as f:
        return tomllib.load(f)


def locked_corner(name, path=LIMITS_FILE):
    """The corner of that name in the limits file: dict(process, vdd, temp, params)."""
    for corner in read_toml(path).get("corner", []):
        if corner.get("name") == name:
            return corner
    raise ValueError(f"{path} has no corner {name}")


def lane_rows(corner, path=LIMITS_FILE):
    """The rows on the lane bench's figures that hold at a corner: [(row, figure, min, max)], None
    where a side is open. A row without a corner list holds at every corner."""
    rows = []
    for spec in read_toml(path).get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench == "lane" and corner in spec.get("corners", [corner]):
            rows.append((spec["name"], figure, spec.get("min"), spec.get("max")))
    if not rows:
        raise ValueError(f"{path} holds no lane row at corner {corner}")
    return rows


def parse_figures(text):
    """{name: value} from the bench's 'name = value' lines; a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"figure {m.group(1)} = {m.group(2)!r} is not a number") from None
    return figures


def row_misses(figures, rows):
    """The rows that figures miss, as text; a figure that was not printed misses its row."""
    misses = []
    for name, figure, least, most in rows:
        value = figures.get(figure)
        if value is None:
            misses.append(f"{name}: no {figure}")
        elif least is not None and value < least:
            misses.append(f"{name}: {figure} {value:g} < {least:g}")
        elif most is not None and value > most:
            misses.append(f"{name}: {figure} {value:g} > {most:g}")
    return misses


def corner_environment(folder, corner, cells):
    """The variables that signoff sets for a command bench at a locked corner, with a header and a
    netlist of the named cells of the library, in folder. A missing cell file fails."""
    spec = locked_corner(corner)
    schematic = read_toml(CONFIG_FILE)["library"]["schematic"]
    paths = [os.path.join(ROOT, schematic.format(cell=c)) for c in cells]
    for path in paths:
        if not os.path.isfile(path):
            raise SimulationError(f"missing cell netlist {path}")
    params = spec["params"]
    # ngspice's own seed stays at 1 as in signoff's header; a mismatch seed goes to the bench
    env = corner_env_at(folder, paths, spec["process"], spec["vdd"], spec["temp"], params["rfac"],
                        params["cfac"], params["cwire"], seed=1, name=corner)
    env.update({"SIGNOFF_SEED": "", "SIGNOFF_PROCESS": spec["process"], "SIGNOFF_TEMP": str(spec["temp"]),
                "OPENBLAS_NUM_THREADS": "1"})
    env.update({f"SIGNOFF_{k.upper()}": str(v) for k, v in params.items()})
    return env


def seed_environment(out, corner, seed):
    """The variables that signoff sets for the lane bench at a locked corner, with a header and a
    netlist of the bench's cells of the same content, in out/seed<N>."""
    bench = next((b for b in read_toml(BENCH_FILE).get("bench", []) if b.get("name") == "lane"), None)
    if bench is None:
        raise ValueError(f"{BENCH_FILE} has no bench lane")
    return corner_environment(os.path.join(out, f"seed{seed}"), corner, bench["cell"])


def write_summary(out, corner, entries, command):
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump({"generated_by": command, "corner": corner, "seeds": entries}, f, indent=1)
    lines = [f"Generated by `{command}`: the lane at corner {corner}, one run a mismatch seed (transistors).", "",
             "| seed | " + " | ".join(SUMMARY_FIGURES) + " | rows |",
             "|---" * (len(SUMMARY_FIGURES) + 2) + "|"]
    for e in entries:
        cells = [f"{e['figures'][n]:g}" if n in e["figures"] else "-" for n in SUMMARY_FIGURES]
        lines.append(f"| {e['seed']} | " + " | ".join(cells) + " | "
                     + ("; ".join(e["misses"]) or "met") + " |")
    with open(os.path.join(out, "summary.md"), "w") as f:
        f.write("\n".join(lines) + "\n")


def sweep_seeds(corner, seeds, out, bench_args=()):
    """The lane bench at a locked corner once a mismatch seed, one after another, each in its own
    folder under out with its results (the bench's output) and log; then the summary. Returns 0
    when every seed ran and met every lane row of the corner, else 1."""
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    rows = lane_rows(corner)
    command = (f"python3 -m dahchord.benches.lane --sweep-seeds {','.join(map(str, seeds))} --corner {corner} "
               f"--out {os.path.relpath(out, ROOT)}" + "".join(f" {a}" for a in bench_args))
    entries = []
    for seed in seeds:
        env = seed_environment(out, corner, seed)
        folder = env["SIGNOFF_DIR"]
        cmd = [sys.executable, "-m", "dahchord.benches.lane", "--seed", str(seed), *bench_args]
        print(f"lane: seed {seed} at {corner} in {folder}", file=sys.stderr, flush=True)
        with open(os.path.join(folder, "results.txt"), "w") as stdout, \
                open(os.path.join(folder, "lane.log"), "w") as stderr:
            code = subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, **env), stdout=stdout,
                                  stderr=stderr).returncode
        with open(os.path.join(folder, "results.txt")) as f:
            text = f.read()
        try:
            figures = parse_figures(text)
            misses = row_misses(figures, rows)
        except ValueError as exc:
            figures, misses = {}, [str(exc)]
        if code != 0:
            misses.insert(0, f"bench exited {code}, see seed{seed}/lane.log")
        entries.append({"seed": seed, "exit": code, "figures": figures, "misses": misses})
        write_summary(out, corner, entries, command)
        print(f"lane: seed {seed}: " + ("; ".join(misses) or "every row met"), file=sys.stderr, flush=True)
    return 0 if all(not e["misses"] for e in entries) else 1


# BENCH

def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m dahchord.benches.lane")
    p.add_argument("--segments", type=int, default=N_SEGMENTS)
    p.add_argument("--jobs", type=int, default=None, help="segments run at once (default: the cores there are)")
    p.add_argument("--delay-code", type=int, default=None, help="skip the delay-code search")
    p.add_argument("--integration", type=parse_integration, action="append",
                   help="method:largest_step:trtol, tried in order (default: LANE_INTEGRATION)")
    p.add_argument("--seed", type=parse_seed, default=MISMATCH_SEED,
                   help="mismatch seed of the fits, the training and the deck (default 1)")
    p.add_argument("--sweep-seeds", type=parse_seeds, default=None,
                   help="run the bench once for each of these seeds at --corner, outside signoff")
    p.add_argument("--corner", default="ss", help="locked corner of the seed sweep (default ss)")
    p.add_argument("--out", default="build/lane_seeds", help="folder of the seed sweep")
    a = p.parse_args(argv)
    if a.sweep_seeds:
        passed = [f"--segments={a.segments}"] + ([f"--jobs={a.jobs}"] if a.jobs else [])
        try:
            return sweep_seeds(a.corner, a.sweep_seeds, a.out, passed)
        except (SimulationError, ValueError, KeyError, OSError) as exc:
            fail(str(exc))
    meter = Meter()
    integrations = tuple(a.integration) if a.integration else None
    jobs = a.jobs or default_jobs(a.segments)
    try:
        env = corner_env()
        for h in HIER:
            if not os.path.isfile(os.path.join(ROOT, h)):
                raise SimulationError(f"missing input file {h}")
        alter = alter_lane(env, a.seed)
        if not alter:
            raise SimulationError("no device of the lane carries delvtrand: no mismatch to apply")
        print(f"lane: mismatch seed {a.seed} on {len(alter)} devices", file=sys.stderr)
        search = {"cpu_s": 0.0, "wall_s": 0.0}
        t_search = time.monotonic()
        codes, params, apertures = lane_codes(env, a.seed)
        search["wall_s"] = time.monotonic() - t_search
        if a.delay_code is not None:
            codes["delay_code"] = a.delay_code
        check_codes(codes)
        pattern = None
        if env["SIGNOFF_CORNER"] in PATTERN_CORNERS:
            pattern, decided = stateye.worst_sequence(params, codes)
            print(f"lane: worst pattern of {len(pattern)} UI after the PRBS window, decided UIs "
                  + " ".join(str(N_RUNIN_UI + N_COMPARE_UI + r) for r in decided), file=sys.stderr)
        integrations = integrations or corner_integrations(env["SIGNOFF_CORNER"], LANE_INTEGRATION,
                                                           LANE_FIRST_INTEGRATION)
        print(f"lane: integration settings in order: {integrations}", file=sys.stderr)
        joined, results = run_segments(env, codes, a.segments, jobs, integrations, alter, pattern=pattern,
                                       seed=a.seed)
        sequence = model_sequence(joined["stream"], joined["n_compared"])
        agreement, agree_k, model_heights = model_agreement(params, codes, sequence, joined["n_compared"],
                                                            joined["eyes"])
        first = results[0]
        # The offset is read on the first segment's PRBS UIs, never on the worst pattern.
        plan = first["plan"]
        prbs_end = min(plan["first"] + plan["n"], N_RUNIN_UI + N_COMPARE_UI)
        window = (plan["first"] - plan["start"], prbs_end - plan["first"])
        timing = sampling_offsets(first["data"], first["sent"], float(env["SIGNOFF_VDD"]), *window, apertures)
        worst, worst_at = worst_offset(timing["sampler"])
        instant, instant_rms, instant_n = decision_instant(first["data"], first["sent"],
                                                           float(env["SIGNOFF_VDD"]), *window)
        lane_cpu = sum(r["use"]["cpu_s"] for r in results)
        lane_ui = sum(r["plan"]["n_sent"] for r in results)
        per_bit = cpu_per_bit(lane_cpu, joined["bits"])
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        fail(str(exc))
    eyes, prbs_eyes = joined["eyes"], joined["prbs_eyes"]
    print(f"prbs_errors = {joined['errors']}")
    print(f"prbs_bits = {joined['bits']}")
    print(f"codewords = {joined['codewords']}")
    print(f"delay_code = {codes['delay_code']}")
    print(f"mismatch_seed = {a.seed}")
    print(f"pattern_ui = {joined['n_compared'] - N_COMPARE_UI}")
    for k, e in enumerate(eyes):
        print(f"eye_v_sc{k}_mv = {e['height_v'] * 1e3:.2f}")
        print(f"eye_h_sc{k}_ui = {e['width_ui']:.3f}")
    print(f"eye_v_mv = {min(e['height_v'] for e in eyes) * 1e3:.2f}")
    print(f"eye_h_ui = {min(e['width_ui'] for e in eyes):.3f}")
    print(f"eye_v_prbs_mv = {min(e['height_v'] for e in prbs_eyes) * 1e3:.2f}")
    print(f"eye_h_prbs_ui = {min(e['width_ui'] for e in prbs_eyes):.3f}")
    total = 0.0
    for s in SUPPLIES:
        print(f"p_{s}_mw = {joined['powers'][s] * 1e3:.3f}")
        total += joined["powers"][s]
    print(f"p_total_mw = {total * 1e3:.3f}")
    print(f"energy_pj_bit = {measure.energy_per_bit(total, 5 / UI_S) * 1e12:.4f}")
    print(f"segments = {len(results)}")
    for i, r in enumerate(results):
        print(f"seg{i}_cpu_s = {r['use']['cpu_s']:.1f}")
        print(f"seg{i}_wall_s = {r['use']['wall_s']:.1f}")
        print(f"seg{i}_errors = {r['judged']['errors']}")
    print(f"edge_lag_ps = {joined['lag_s'] * 1e12:.2f}")
    print(f"pu_code = {codes['pu']}")
    print(f"pd_code = {codes['pd']}")
    print(f"trim_code_min = {min(codes['trims'])}")
    print(f"trim_code_max = {max(codes['trims'])}")
    for k in range(5):
        print(f"model_eye_v_sc{k}_mv = {model_heights[k] * 1e3:.2f}")
    print(f"model_eye_err_pct = {agreement:.2f}")
    print(f"model_eye_err_sc = {agree_k}")
    print(f"model_sequence_ui = {joined['n_compared']}")
    print(f"sampling_offset_ps = {timing['mean'] * 1e12:.2f}")
    for k, x in enumerate(timing["subchannel"]):
        print(f"sampling_offset_sc{k}_ps = {x * 1e12:.2f}")
    for k in range(5):
        for j in range(4):
            print(f"sampling_offset_s{k}_{j}_ps = {timing['sampler'][k, j] * 1e12:.2f}")
    print(f"sampling_offset_worst_ps = {worst * 1e12:.2f}")
    print(f"sampling_offset_worst_sc = {worst_at[0]}")
    print(f"sampling_offset_worst_phase = {worst_at[1]}")
    for j, lag in enumerate(timing["phase_lag_s"]):
        print(f"phase_lag_{PHASES[j]}_ps = {lag * 1e12:.2f}")
    print(f"phase_lag_spread_ps = {np.ptp(timing['phase_lag_s']) * 1e12:.2f}")
    for k, x in enumerate(apertures):
        print(f"aperture_fit_sc{k}_ps = {x * 1e12:.2f}")
    print(f"aperture_fit_ps = {np.mean(apertures) * 1e12:.2f}")
    print(f"aperture_decisions_ps = {instant * 1e12:.2f}")
    print(f"aperture_decisions_rms_ps = {instant_rms * 1e12:.2f}")
    print(f"aperture_decisions_events = {instant_n}")
    print(f"aperture_difference_ps = {(instant - np.mean(apertures)) * 1e12:.2f}")
    print(f"cpu_s_per_ui = {lane_cpu / lane_ui:.3f}")
    print(f"cpu_s_per_bit = {per_bit:.3f}")
    print(f"codes_wall_s = {search['wall_s']:.1f}")
    for line in meter.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

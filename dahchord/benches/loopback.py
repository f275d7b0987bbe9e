import argparse
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from dahchord import kitcells, measure
from dahchord.benches import lane, logic
from dahchord.benches.blocks import bench_body, spice_number
from dahchord.benches.ngspice import SimulationError, corner_env_at, run_deck

ROOT = lane.ROOT
DECK = "benches/loopback.sp"
REGS_BENCH = "benches/loopback_regs.sv"
CELLS = ["tx_mux4", "tx_slice", "tx_sst", "pad", "rx_term", "rx_bias", "rx_mic_ab", "rx_mic_avg", "rx_mic_mean",
         "rx_sa", "lb_sw"]
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "INVx13_ASAP7_75t_R",
             "BUFx4_ASAP7_75t_R"]
UI_S = lane.UI_S
T_START_S = lane.T_START_S
N_OFF_UI = 8                # switch off, the transmitter running: the pins must stay at vtt
N_RUNIN_UI = 4              # after the switch turns on: the pins follow the pads from about UI 4 on
N_COMPARE_UI = 32
N_TAIL_UI = 8               # launch to sampler read of the last compared UI
T_EN_EDGE_S = 20e-12
PIN_READ_UI = 0.9           # pins read late in each UI, once the edge has settled
OFF_PIN_MAX_V = 5e-3        # a pin further from vtt than this with the bit clear means a switch conducts
SWITCH_SWING_V = 0.15       # on-resistance scanned over vtt +- this
SWITCH_SHARE_MIN = 0.2      # each device's least share of the switch conductance at vdd/2
PHASES = lane.PHASES
REGS_LINES = ("control_reset", "lb_en_reset", "control_set", "lb_en_set", "control_clear", "lb_en_clear")


def fail(msg):
    print(f"loopback: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


# REGISTERS

def parse_regs(text):
    """The register test's lines as {name: int}: every name of REGS_LINES exactly once, lb_en as one
    bit 0 or 1, CONTROL as eight hex digits. An unknown (x or z) value fails."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not m or m.group(1) not in REGS_LINES:
            continue
        name, value = m.groups()
        if name in found:
            raise ValueError(f"register test printed {name} twice")
        pattern = r"[01]" if name.startswith("lb_en") else r"[0-9a-f]{8}"
        if not re.fullmatch(pattern, value, re.I):
            raise ValueError(f"register test: {name} = {value!r} is not a known value")
        found[name] = int(value, 2 if name.startswith("lb_en") else 16)
    missing = [n for n in REGS_LINES if n not in found]
    if missing:
        raise ValueError(f"register test printed no {', '.join(missing)}")
    return found


def check_regs(regs):
    """The enable must follow CONTROL bit 0: off after reset, on when set, off when cleared again."""
    for name, bit in (("reset", 0), ("set", 1), ("clear", 0)):
        if regs[f"control_{name}"] & 1 != bit or regs[f"lb_en_{name}"] != bit:
            raise ValueError(f"CONTROL {regs[f'control_{name}']:08x} gave lb_en_o = {regs[f'lb_en_{name}']} "
                             f"after {name}, not {bit}")
    return regs


def run_regs(work):
    """Icarus run of benches/loopback_regs.sv on the RTL: the register test's values."""
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, "loopback_regs.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "loopback_regs", *logic.rtl_sources(),
                            os.path.join(ROOT, REGS_BENCH)], capture_output=True, text=True, cwd=work)
    if build.returncode != 0:
        raise SimulationError(f"register test build failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=work, timeout=300)
    with open(os.path.join(work, "loopback_regs.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"register test run failed:\n{run.stdout}{run.stderr}")
    return check_regs(parse_regs(run.stdout))


# SWITCH

def switch_deck(env):
    """One lb_sw, on, with both sides at the same level v: each device's conductance from vtt - 150 mV
    to vtt + 150 mV in 10 mV steps."""
    lines = [f"lb_sw on-resistance at corner {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Venb enb 0 0",
             "Vl l 0 {vdd/2}", "Xsw l l en enb vdd 0 lb_sw", ".control", "let k = 0"]
    n = int(round(2 * SWITCH_SWING_V / 0.01)) + 1
    vdd = float(env["SIGNOFF_VDD"])
    for i in range(n):
        v = vdd / 2 - SWITCH_SWING_V + 0.01 * i
        lines += [f"alter vl dc = {v:.5f}", "op", "let gn = @n.xsw.nn[gds]", "let gp = @n.xsw.np[gds]",
                  f'echo "sw {v:.5f} $&gn $&gp"']
    return lines + [".endc", ".end"], n


def parse_switch(text, n_points):
    """The switch scan's rows (v, gds of the nmos, gds of the pmos) as an array (n, 3)."""
    rows = []
    for line in text.splitlines():
        if line.startswith("sw "):
            try:
                rows.append([float(x) for x in line.split()[1:4]])
            except (ValueError, IndexError):
                raise ValueError(f"garbled switch row {line!r}") from None
    rows = np.array(rows)
    if len(rows) != n_points or rows.shape[1] != 3 or not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] < 0):
        raise ValueError(f"switch scan: {len(rows)} usable rows of {n_points}")
    return rows


def switch_figures(rows, vdd):
    """On-resistance at vdd/2 and its largest over the scan (ohm), and the nmos share of the
    conductance at vdd/2."""
    g = rows[:, 1] + rows[:, 2]
    if np.any(g <= 0):
        raise ValueError("the switch does not conduct somewhere in the scan")
    mid = int(np.argmin(np.abs(rows[:, 0] - vdd / 2)))
    return {"ron_ohm": 1 / g[mid], "ron_max_ohm": float(np.max(1 / g)), "n_share": rows[mid, 1] / g[mid]}


def run_switch(env):
    run_dir = os.path.join(env["SIGNOFF_DIR"], "lb_sw")
    deck, n = switch_deck(env)
    log = run_deck(run_dir, "lb_sw", "\n".join(deck) + "\n")
    return switch_figures(parse_switch(log, n), float(env["SIGNOFF_VDD"]))


# LOOPBACK DECK

def n_sent():
    return 4 * -(-(N_OFF_UI + N_RUNIN_UI + N_COMPARE_UI + N_TAIL_UI) // 4)


def t_enable():
    return T_START_S + N_OFF_UI * UI_S


def vectors():
    vecs = [f"v({p})" for p in PHASES] + [f"v(q{k}_{j})" for k in range(5) for j in range(4)]
    vecs += [f"v(o{k}{s})" for k in range(5) for s in "pn"]
    vecs += [f"v(w{k})" for k in range(6)] + [f"v(tx{k})" for k in range(6)] + ["v(vtt)", "v(en)"]
    return vecs


def loopback_deck(env, body, legs, enable, integration, kit_path):
    """The loopback deck: the body of benches/loopback.sp, the TX phases and data as in the lane deck,
    lb_en at its bit-clear value until t_enable() and at its bit-set value after."""
    method, t_max, trtol = integration
    t_stop = T_START_S + legs.shape[0] * UI_S
    vdd = float(env["SIGNOFF_VDD"])
    off, on = enable
    lines = [f"loopback at corner {env['SIGNOFF_CORNER']}, {legs.shape[0]} UI",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {kit_path}" if l.startswith(".include") and "kitcells" in l else l for l in body]
    lines += ["* TX PHASES AND DATA"] + lane.phase_sources() + lane.data_sources(legs)
    t_en = t_enable()
    lines.append(f"Vlb lb_en 0 pwl(0 {{{off}*vdd}} {t_en:.5e} {{{off}*vdd}} {t_en + T_EN_EDGE_S:.5e} {{{on}*vdd}})")
    # the SR latches start decided: their operating point is the metastable one
    lines += [f".ic v(q{k}_{j})=0 v(qb{k}_{j})={vdd:.4g}" for k in range(5) for j in range(4)]
    lines.append(f".options klu rshunt=1e9 method={method} trtol={trtol:g}" + (" maxord=2" if method == "gear" else ""))
    vecs = vectors()
    lines += [".control", "save " + " ".join(vecs), f"tran {t_max:.3e} {t_stop:.5e} 0 {t_max:.3e}",
              "wrdata loopback.txt " + " ".join(vecs), "let tend = time[length(time)-1]", 'echo "tend = $&tend"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop, vecs


def check_start(body):
    """The deck's tstart, which places the sampler clocks, must be the lane's first ck0 edge, which
    places the TX phases and data."""
    found = [m.group(1) for l in body for m in [re.match(r"^\.param\s+tstart=(\S+)", l.strip(), re.I)] if m]
    if len(found) != 1:
        raise SimulationError(f"{DECK} must set tstart once, not {len(found)} times")
    if abs(spice_number(found[0]) - T_START_S) > 1e-15:
        raise SimulationError(f"{DECK} sets tstart = {found[0]}, the TX sources start at {T_START_S:g} s")


def run_loopback(env, enable):
    """Run the loopback deck, trying the lane's integration settings in order; return (data, stream
    bits, {cpu_s, wall_s, integration})."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], "loopback")
    os.makedirs(run_dir, exist_ok=True)
    kit_path = os.path.join(run_dir, "kitcells.sp")
    kitcells.write_cells(kit_path, KIT_CELLS)
    body, _ = bench_body(os.path.join(ROOT, DECK), kit_path)
    check_start(body)
    bits, _, legs = lane.tx_schedule(n_sent())
    data, spent = lane.run_until_done(
        run_dir, "loopback",
        lambda integration: loopback_deck(env, body, legs, enable, integration, kit_path),
        lane.corner_integrations(env["SIGNOFF_CORNER"]), "loopback: run")
    return data, bits, spent


# FIGURES

def pin_excursion(data, first, last, nodes):
    """Largest |v(node) - v(vtt)| (V) over nodes, read PIN_READ_UI into each of UIs first..last - 1."""
    if last <= first:
        raise ValueError(f"no UI between {first} and {last}")
    t = data["time"]
    times = T_START_S + (np.arange(first, last) + PIN_READ_UI) * UI_S
    if times[-1] > t[-1]:
        raise ValueError("the pin window runs past the data")
    vtt = measure.sample_at(t, data["v(vtt)"], times)
    return float(max(np.max(np.abs(measure.sample_at(t, data[f"v({n})"], times) - vtt)) for n in nodes))


def lane_view(data):
    """The columns under the names that the lane's bit and eye readers use (xl. for the lane's nets)."""
    view = {"time": data["time"]}
    for p in PHASES:
        view[f"v(xl.{p})"] = data[f"v({p})"]
    for k in range(5):
        for j in range(4):
            view[f"v(q{k}_{j})"] = data[f"v(q{k}_{j})"]
    return view


def compare(data, bits, vdd):
    """Errors and bits over the compared UIs, and the five eyes at the MIC outputs on a grid half a UI
    either side of the sampling edges."""
    edge_t, rx_bits = lane.sampled_bits(lane_view(data), vdd, t_min=t_enable())
    first = N_OFF_UI + N_RUNIN_UI
    judged = lane.judge_window(bits, edge_t, rx_bits, first, N_COMPARE_UI)
    t0 = T_START_S + first * UI_S + judged["lag_s"] - UI_S / 2
    eyes = []
    for k in range(5):
        v = data[f"v(o{k}p)"] - data[f"v(o{k}n)"]
        samples = lane.eye_samples(data["time"], v, t0, N_COMPARE_UI)
        eyes.append(lane.eye_union([(samples, bits[first:first + N_COMPARE_UI, k])]))
    return judged, eyes


# BENCH

def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m dahchord.benches.loopback")
    p.add_argument("--corner", default="tt", help="locked corner (default tt)")
    p.add_argument("--out", default="build/loopback")
    a = p.parse_args(argv)
    start = time.monotonic()
    try:
        out = os.path.abspath(os.path.join(ROOT, a.out))
        regs = run_regs(os.path.join(out, "regs"))
        spec = lane.locked_corner(a.corner)
        params = spec["params"]
        cells = [os.path.join(ROOT, "spice", c + ".sp") for c in CELLS]
        env = corner_env_at(os.path.join(out, a.corner), cells, spec["process"], spec["vdd"], spec["temp"],
                            params["rfac"], params["cfac"], params["cwire"], name=a.corner)
        vdd = float(spec["vdd"])
        switch = run_switch(env)
        if not SWITCH_SHARE_MIN <= switch["n_share"] <= 1 - SWITCH_SHARE_MIN:
            raise SimulationError(f"at vdd/2 the nmos carries {switch['n_share']:.0%} of the switch conductance")
        data, bits, spent = run_loopback(env, (regs["lb_en_clear"], regs["lb_en_set"]))
        pads = [f"tx{k}" for k in range(6)]
        pins = [f"w{k}" for k in range(6)]
        off_pin = pin_excursion(data, 2, N_OFF_UI, pins)
        off_pad = pin_excursion(data, 2, N_OFF_UI, pads)
        on_pin = pin_excursion(data, N_OFF_UI + N_RUNIN_UI, N_OFF_UI + N_RUNIN_UI + N_COMPARE_UI, pins)
        if off_pin > OFF_PIN_MAX_V:
            raise SimulationError(f"with CONTROL bit 0 clear a receive pin sits {off_pin * 1e3:.1f} mV from vtt "
                                  f"while the TX pads swing {off_pad * 1e3:.0f} mV: a switch conducts")
        judged, eyes = compare(data, bits, vdd)
    except (SimulationError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as exc:
        fail(str(exc))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loopback: corner {a.corner}, integration {spent['integration']}", file=sys.stderr)
    print(f"lb_en_set = {regs['lb_en_set']}")
    print(f"lb_en_clear = {regs['lb_en_clear']}")
    print(f"lb_errors = {judged['errors']}")
    print(f"lb_bits = {judged['bits']}")
    for k, e in enumerate(eyes):
        print(f"eye_v_sc{k}_mv = {e['height_v'] * 1e3:.2f}")
        print(f"eye_h_sc{k}_ui = {e['width_ui']:.3f}")
    print(f"eye_v_mv = {min(e['height_v'] for e in eyes) * 1e3:.2f}")
    print(f"eye_h_ui = {min(e['width_ui'] for e in eyes):.3f}")
    offsets = [(e["best_phase_ui"] - 0.5) * UI_S for e in eyes]
    print(f"eye_peak_offset_max_ps = {max(offsets, key=abs) * 1e12:.1f}")
    print(f"edge_lag_ps = {judged['lag_s'] * 1e12:.2f}")
    print(f"pin_on_mv = {on_pin * 1e3:.1f}")
    print(f"pin_off_mv = {off_pin * 1e3:.2f}")
    print(f"pad_off_mv = {off_pad * 1e3:.1f}")
    print(f"lb_ron_ohm = {switch['ron_ohm']:.2f}")
    print(f"lb_ron_max_ohm = {switch['ron_max_ohm']:.2f}")
    print(f"lb_n_share = {switch['n_share']:.3f}")
    print(f"lb_cpu_s = {spent['cpu_s']:.1f}")
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"bench_wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

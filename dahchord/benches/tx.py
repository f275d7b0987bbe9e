import argparse
import json
import os
import re
import subprocess
import sys
import time

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dahchord import kitcells, measure, mismatch
from dahchord.benches import ngspice, rx
from dahchord.benches.ngspice import SimulationError, corner_env, corner_env_at, run_deck, spiceinit_text

N_CODES = 64
UNTRIMMED_CODE = 32
BASE_LSB = 52                      # the always-on slice of each leg, in code LSBs
RREF_OHM = 75.0
CAL_KEY_PREFIX = "xcal."           # tx_cal's own instance path in the mismatch table
LEVEL_NAMES = {3: "p1", 1: "p13", -1: "m13", -3: "m1"}
WORKERS = 2
CMP_READ_S = 340e-12               # cmp read 140 ps after the clock edge of benches/tx_cal.sp
TRAN_STOP_S = 350e-12
TRAN_ATTEMPTS = (("4p", "trap"), ("1p", "trap"), ("1p", "gear"))
OFFSET_SEARCH_OHM = (40.0, 120.0)  # Rref span for the offset search: brackets the reset code from ff (58 ohm) to ss (83 ohm)
OFFSET_SEARCH_STEPS = 14
FORCED_OFFSETS_V = (10e-3, -10e-3, 20e-3, -20e-3, 30e-3, -30e-3)
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


# DECKS

def deck_lines(path, kit_path, params=None, keep_control=True):
    """A bench deck's lines for the corner's header and netlist: the title, `.include spice/...` and
    the deck's own .control section (unless kept) go, the kit-cell copy is named by kit_path, other
    relative includes become absolute, and `.param NAME=...` lines named in params are replaced."""
    if not os.path.isfile(path):
        raise SimulationError(f"missing bench deck {path}")
    with open(path) as f:
        lines = f.read().splitlines()[1:]
    params = dict(params or {})
    out, kit, in_control = [], set(), False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        if in_control and not keep_control:
            if low.startswith(".endc"):
                in_control = False
            continue
        if low.startswith(".endc"):
            in_control = False
        m = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if m:
            inc = m.group(1)
            if re.match(r"^spice/[^/]+\.sp$", inc):
                continue
            if inc.startswith("build/kitcells/"):
                line = f".include {kit_path}"
            elif not os.path.isabs(inc):
                if not os.path.isfile(inc):
                    raise SimulationError(f"{path} includes a missing file {inc}")
                line = f".include {os.path.abspath(inc)}"
        m = re.match(r"^\s*\.param\s+(.*)$", line, re.I)
        if m and params:
            names = [w.split("=")[0].strip().lower() for w in m.group(1).split()]
            if any(n in params for n in names):
                line = ".param " + " ".join(f"{n}={params.pop(n)}" if n in params else w
                                            for n, w in zip(names, m.group(1).split()))
        kit.update(re.findall(r"\b\w+_ASAP7_75t_(?:R|L|SL)\b", line))
        if low == ".end":
            continue
        out.append(line)
    if params:
        raise SimulationError(f"{path} has no .param line for {sorted(params)}")
    return out, sorted(kit)


def compose(env, deck_path, run_dir, params=None, keep_control=True, temp_c=None):
    """The deck text for a run folder: title, corner header and netlist, the bench. temp_c replaces the
    corner's temperature (the last .temp line holds)."""
    os.makedirs(run_dir, exist_ok=True)
    kit_path = os.path.join(run_dir, "kitcells.sp")
    body, kit = deck_lines(deck_path, kit_path, params, keep_control)
    if kit:
        kitcells.write_cells(kit_path, kit)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    head = [f"{name} at corner {env['SIGNOFF_CORNER']} (transmit group)",
            f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if temp_c is not None:
        head.append(f".temp {float(temp_c):g}")
    return "\n".join(head + body + [".end"]) + "\n"


def netlist_text(env):
    """The corner's netlist with the cell files it includes (signoff writes the cells inline,
    corner_env_at includes them)."""
    return ngspice.netlist_text(env["SIGNOFF_NETLIST"])


def run_bench(env, deck_path, folder, params=None, temp_c=None):
    """Run a deck with its own .control section in env's run folder; return the log."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], folder)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    log = run_deck(run_dir, name, compose(env, deck_path, run_dir, params, temp_c=temp_c))
    check_temperature(log, temp_c)
    return log


def check_temperature(log, temp_c):
    """An overridden temperature must be the one every analysis ran at."""
    if temp_c is None:
        return
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", log)}
    if temps != {float(temp_c)}:
        raise SimulationError(f"analyses ran at {sorted(temps)} C, not {temp_c} C")


# MEASUREMENTS

def read_rows(log, tag, n_fields, expected):
    """Rows `tag f1 f2 ...` of a log as float arrays, exactly `expected` of them, all finite."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != n_fields + 1:
            raise SimulationError(f"garbled {tag} line: {line.strip()}")
        try:
            values = [float(w) for w in words[1:]]
        except ValueError:
            raise SimulationError(f"garbled {tag} line: {line.strip()}") from None
        if not all(np.isfinite(values)):
            raise SimulationError(f"non-finite {tag} line: {line.strip()}")
        rows.append(values)
    if len(rows) != expected:
        raise SimulationError(f"{len(rows)} {tag} lines, expected {expected}")
    return np.array(rows)


def leg_tables(rows):
    """Rows (code, level, z_a, z_b) of benches/tx_sst_legs.sp: level +1 gives the pull-up, -1 the
    pull-down. Returns {"z_pu_a_ohm", "z_pu_b_ohm", "z_pd_a_ohm", "z_pd_b_ohm"}, each 64 values by code."""
    out = {}
    for level, side in ((1, "pu"), (-1, "pd")):
        sel = rows[rows[:, 1] == level]
        codes = sel[:, 0].astype(int)
        if sorted(codes.tolist()) != list(range(N_CODES)):
            raise SimulationError(f"leg rows at level {level} do not cover codes 0..63 once each")
        order = np.argsort(codes)
        for column, leg in ((2, "a"), (3, "b")):
            z = sel[order, column]
            if np.any(z <= 0):
                raise SimulationError(f"non-positive impedance in leg {leg}, level {level}")
            out[f"z_{side}_{leg}_ohm"] = [float(v) for v in z]
    return out


def level_figures(rows):
    """Rows (level, z, v) at the four levels (+3, +1, -1, -3 in thirds) into 50 ohm to vdd/2.

    drv_z_min_ohm, drv_z_max_ohm: lowest and highest Z over the levels. inner_err_max_pct: the largest
    of |(v_inner - v_mid)/(±(v_p1 - v_m1)/6) - 1| in %, with v_mid = (v_p1 + v_m1)/2."""
    by_level = {}
    for level, z, v in rows:
        key = int(round(level))
        if key not in LEVEL_NAMES or key in by_level:
            raise SimulationError(f"unexpected or repeated level {level}")
        if not z > 0:
            raise SimulationError(f"non-positive impedance {z} at level {level}")
        by_level[key] = (float(z), float(v))
    if sorted(by_level) != sorted(LEVEL_NAMES):
        raise SimulationError(f"levels {sorted(by_level)} do not cover all four")
    v_p1, v_m1 = by_level[3][1], by_level[-3][1]
    if not v_p1 > v_m1:
        raise SimulationError(f"outer levels inverted: +1 at {v_p1} V, -1 at {v_m1} V")
    v_mid = (v_p1 + v_m1) / 2
    third = (v_p1 - v_m1) / 6
    err_p = 100 * ((by_level[1][1] - v_mid) / third - 1)
    err_m = 100 * ((v_mid - by_level[-1][1]) / third - 1)
    zs = [z for z, _ in by_level.values()]
    out = {"drv_z_min_ohm": min(zs), "drv_z_max_ohm": max(zs),
           "inner_err_max_pct": max(abs(err_p), abs(err_m)),
           "inner_err_p13_pct": err_p, "inner_err_m13_pct": err_m}
    for key, name in LEVEL_NAMES.items():
        out[f"z_{name}_ohm"] = by_level[key][0]
        out[f"v_{name}_v"] = by_level[key][1]
    return out


def echo_figures(log, names):
    """Figures `name = value` echoed by a deck, each exactly once and finite."""
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise SimulationError(f"figure {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {found[0]}") from None
        if not np.isfinite(value):
            raise SimulationError(f"figure {name} is not finite")
        out[name] = value
    return out


def threshold_code(decide, low=0, high=N_CODES):
    """Smallest code c in low..high-1 with decide(c) true, for a decide that is false below some code
    and true from it on; high when it is never true. Binary search, at most 7 decisions over 0..64."""
    while low < high:
        mid = (low + high) // 2
        if decide(mid):
            high = mid
        else:
            low = mid + 1
    return low


def chopped_code(code_chop0, code_chop1):
    """Calibrated code from the threshold codes c0, c1 of the two chop polarities, held in 0..63; flag
    when either search pinned, that is when its settled code (the last code before the threshold, as
    the logic's successive approximation leaves it, held at 0) is an end code 0 or 63.

    The node is vdd*x/(1 + x) against vref = vdd/2, with x the replica's conductance ratio, so an offset
    +-d gives x = (vdd/2 + d)/(vdd/2 - d) and its inverse: their geometric mean is the true ratio at any d,
    while the plain mean of codes reads high by 2(d/(vdd/2))^2 (1.6 % at 30 mV, ss). The conductance is
    BASE_LSB + code, and each threshold code lies half a code past its crossing:

        code = round(sqrt((B + c0 - 1/2)(B + c1 - 1/2)) - B),  B = 52"""
    for c in (code_chop0, code_chop1):
        if not 0 <= c <= N_CODES:
            raise ValueError(f"threshold code {c} outside 0..64")
    flag = any(c in (0, 1, N_CODES) for c in (code_chop0, code_chop1))
    g = np.sqrt((BASE_LSB + code_chop0 - 0.5) * (BASE_LSB + code_chop1 - 0.5))
    code = int(np.floor(g - BASE_LSB + 0.5))
    return min(max(code, 0), N_CODES - 1), flag


def offset_from_flip(v_flip, v_ref):
    """Comparator input offset on the positive input (V), from the node voltage at which the chop-0
    decision flips: cmp = [v_node + v_os > v_ref], so v_os = v_ref - v_flip."""
    if not (np.isfinite(v_flip) and np.isfinite(v_ref)):
        raise ValueError("flip or reference voltage is not finite")
    return v_ref - v_flip


# CALIBRATION SESSION

class CalSession:
    """benches/tx_cal.sp's circuit in one interactive ngspice (pipe mode), so each comparison is one
    short transient after `alter` on the code, select and chop sources: the smallest stand-in for the
    calibration logic. The comparator's pair takes the offsets of the seed (or a forced offset)."""

    def __init__(self, env, folder, seed=1, rref_ohm=RREF_OHM, forced_offset_v=None, temp_c=None):
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp_c = temp_c
        self.run_dir = os.path.join(env["SIGNOFF_DIR"], folder)
        text = compose(env, "benches/tx_cal.sp", self.run_dir, keep_control=False, temp_c=temp_c)
        netlist = netlist_text(env)
        if not re.search(r"^\s*\.subckt\s+tx_cal\s", netlist, re.I | re.M):
            raise SimulationError("tx_cal is not in $SIGNOFF_NETLIST: the bench's cell list must name it")
        if forced_offset_v is None:
            alters = mismatch.alter_lines(seed, netlist, "tx_cal", "xdut", CAL_KEY_PREFIX)
        else:
            # A positive delvtrand lowers an nmos threshold in the kit's cards, so on the positive-input
            # device it adds to the positive input.
            alters = [f"alter @n.xdut.{dev}[delvtrand]=0" for dev in mismatch.matched_devices(netlist, "tx_cal")]
            alters.append(f"alter @n.xdut.nip[delvtrand]={forced_offset_v:.6e}")
        if not alters:
            raise SimulationError("tx_cal has no matched devices in the netlist")
        setup = alters + [f"alter @rcal[resistance]={rref_ohm:.6g}"]
        lines = text.splitlines()
        text = "\n".join(rx.with_nodesets(lines, rx.nodeset_lines(self.run_dir, lines, setup))) + "\n"
        self.count = 0
        self.retries = 0
        with open(os.path.join(self.run_dir, ".spiceinit"), "w") as f:
            f.write(spiceinit_text())
        with open(os.path.join(self.run_dir, "tx_cal.sp"), "w") as f:
            f.write(text)
        self.log = open(os.path.join(self.run_dir, "tx_cal.log"), "w")
        env_run = dict(os.environ, HOME=self.run_dir)
        self.proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "tx_cal.sp"], cwd=self.run_dir,
                                     env=env_run, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set noaskquit"] + setup)

    def command(self, lines, allow_timestep=False):
        """Send control lines, wait for their marker; raise on an ngspice error. With allow_timestep, a
        'timestep too small' stop is returned to the caller (None) for a retry."""
        self.count += 1
        mark = f"tx_cal_done_{self.count}"
        self.proc.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            text = line.strip()
            if text == mark:
                if allow_timestep and any("timestep too small" in l.lower() for l in out):
                    return None
                bad = [l for l in out if re.match(r"^(error|fatal)", l, re.I)
                       or "timestep too small" in l.lower() or "no such vector" in l.lower()]
                if bad:
                    raise SimulationError(f"tx_cal session: {bad[0]} (see {self.run_dir}/tx_cal.log)")
                return out
            out.append(text)
        raise SimulationError(f"ngspice ended in the tx_cal session; see {self.run_dir}/tx_cal.log")

    def value(self, out, name):
        found = [l for l in out if re.match(rf"^{name}\s*=", l)]
        if len(found) != 1:
            raise SimulationError(f"tx_cal session: no single value of {name}")
        return float(found[0].split("=")[1])

    def code_alters(self, side, code):
        return [f"alter @v{side}{k}[dc]={self.vdd * ((code >> k) & 1):.6g}" for k in range(6)]

    def compare(self, sel, chop, pu, pd):
        """cmp (0/1) after one clock edge with these inputs."""
        self.command(self.code_alters("pu", pu) + self.code_alters("pd", pd)
                     + [f"alter @vsel[dc]={self.vdd * sel:.6g}", f"alter @vchop[dc]={self.vdd * chop:.6g}"])
        # Some states stop the transient with 'timestep too small' at the clock edge (ff), so a failed
        # run is repeated with a finer step and then with gear integration.
        for step, method in TRAN_ATTEMPTS:
            out = self.command([f"option method={method}", f"tran {step} {TRAN_STOP_S:.4g}",
                                "let tend = time[length(time)-1]", "print tend",
                                f"meas tran dec find v(cmp) at={CMP_READ_S:.4g}",
                                "meas tran vnode find v(xdut.sig) at=150p",
                                "meas tran vref find v(xdut.vref) at=150p"], allow_timestep=True)
            if out is not None:
                break
            self.retries += 1
        else:
            raise SimulationError(f"tx_cal transient failed at every step and method (pu {pu}, pd {pd})")
        check_temperature("\n".join(out), self.temp_c)
        if self.value(out, "tend") < TRAN_STOP_S * (1 - 1e-6):
            raise SimulationError("tx_cal transient stopped early")
        dec = self.value(out, "dec")
        if abs(dec - self.vdd / 2) < 0.3 * self.vdd:
            raise SimulationError(f"tx_cal comparator output undecided ({dec:.3f} V)")
        self.last_node_v = self.value(out, "vnode")
        self.last_vref_v = self.value(out, "vref")
        return int(dec > self.vdd / 2)

    def close(self):
        if self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            try:
                self.proc.wait(30)
            except subprocess.TimeoutExpired:
                self.proc.kill()
                self.proc.wait()
        self.log.close()


def chopped_search(session):
    """The calibration as the logic runs it: each search twice with the chop polarity held, the two
    threshold codes averaged; the pull-up against Rref first (sel low: cmp = 1 asks for a lower pu),
    then the pull-down against the calibrated pull-up copy (sel high: cmp = 1 asks for a higher pd)."""
    pu_codes = [threshold_code(lambda c, ch=ch: session.compare(0, ch, c, UNTRIMMED_CODE) == 1)
                for ch in (0, 1)]
    pu, pu_flag = chopped_code(*pu_codes)
    pd_codes = [threshold_code(lambda c, ch=ch: session.compare(1, ch, pu, c) == 0) for ch in (0, 1)]
    pd, pd_flag = chopped_code(*pd_codes)
    return {"pu": pu, "pd": pd, "flag": int(pu_flag or pd_flag), "pu_chop": pu_codes, "pd_chop": pd_codes}


def calibrate(env, seed=1, rref_ohm=RREF_OHM, forced_offset_v=None, folder="tx_cal", temp_c=None):
    """The chopped search on the transistor tx_cal at the corner: (pu, pd, flag) and the details."""
    session = CalSession(env, folder, seed, rref_ohm, forced_offset_v, temp_c)
    try:
        result = chopped_search(session)
    finally:
        session.close()
    return result


def calibrated_codes(env, seed=1, rref_ohm=RREF_OHM):
    """(pu, pd, flag) of the chopped search on the transistor tx_cal at the corner."""
    result = calibrate(env, seed=seed, rref_ohm=rref_ohm)
    return result["pu"], result["pd"], result["flag"]


def comparator_offset(env, seed=1, folder="tx_cal_offset", forced_offset_v=None):
    """tx_cal's comparator input offset at the seed (V, on the positive input): Rref is searched at
    the untrimmed pull-up code until the chop-0 decision flips, and the node there is set against vref."""
    session = CalSession(env, folder, seed, forced_offset_v=forced_offset_v)
    try:
        low, high = OFFSET_SEARCH_OHM
        for ohm, want in ((low, 0), (high, 1)):
            session.command([f"alter @rcal[resistance]={ohm:.6g}"])
            if session.compare(0, 0, UNTRIMMED_CODE, UNTRIMMED_CODE) != want:
                raise SimulationError(f"comparator offset outside the search span at Rref {ohm} ohm")
        nodes = []
        for _ in range(OFFSET_SEARCH_STEPS):
            mid = (low + high) / 2
            session.command([f"alter @rcal[resistance]={mid:.9g}"])
            if session.compare(0, 0, UNTRIMMED_CODE, UNTRIMMED_CODE):
                high = mid
            else:
                low = mid
            nodes.append(session.last_node_v)
        v_ref = session.last_vref_v
    finally:
        session.close()
    return offset_from_flip(nodes[-1], v_ref), v_ref


# BLOCK RUNS

def leg_runs(env):
    """Each leg's impedance against code (benches/tx_sst_legs.sp), one run a level side by side."""
    def one(level):
        folder = os.path.join(env["SIGNOFF_DIR"], f"tx_sst_legs_{'p' if level > 0 else 'm'}")
        text = compose(env, "benches/tx_sst_legs.sp", folder)
        text = text.replace("foreach lev 1 -1", f"foreach lev {level}")
        return run_deck(folder, "tx_sst_legs", text)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(one, (1, -1)))
    rows = np.vstack([read_rows(log, "leg_row", 4, N_CODES) for log in logs])
    return leg_tables(rows)


EDGE_STOP_S = 2.46e-9              # the -1 level of benches/tx_sst.sp after its first rise and fall


def edge_control():
    """benches/tx_sst.sp's rise and fall measurements, with the run stopped after the -1 level that
    follows its first fall: the fit needs only the edges, and the deck's later patterns (inner levels,
    pulse, power) take two thirds of its run."""
    stop = f"{EDGE_STOP_S * 1e12:.0f}p"
    return [".control", "set noaskquit", f"tran 1p {stop}",
            "let tend = time[length(time)-1]", 'echo "tend = $&tend"',
            "meas tran vp1 avg v(pad) from=1620p to=1700p",
            "meas tran vm1 avg v(pad) from=2370p to=2450p",
            "let v20 = vm1 + 0.2*(vp1 - vm1)",
            "let v80 = vm1 + 0.8*(vp1 - vm1)",
            "meas tran tr20 when v(pad)=$&v20 rise=1 td=900p",
            "meas tran tr80 when v(pad)=$&v80 rise=1 td=900p",
            "meas tran tf80 when v(pad)=$&v80 fall=1 td=1650p",
            "meas tran tf20 when v(pad)=$&v20 fall=1 td=1650p",
            "let x = 1e12*(tr80 - tr20)", 'echo "sst_rise_ps = $&x"',
            "let x = 1e12*(tf20 - tf80)", 'echo "sst_fall_ps = $&x"', ".endc"]


def driver_edge(env):
    """20-80 % pad edge into 50 ohm at the untrimmed code (benches/tx_sst.sp), mean of rise and fall."""
    run_dir = os.path.join(env["SIGNOFF_DIR"], "tx_sst_edge")
    lines = compose(env, "benches/tx_sst.sp", run_dir, keep_control=False).splitlines()
    lines = lines[:-1] + edge_control() + lines[-1:]
    log = run_deck(run_dir, "tx_sst", "\n".join(lines) + "\n", tstop=EDGE_STOP_S)
    fig = echo_figures(log, ["sst_rise_ps", "sst_fall_ps"])
    if not all(0 < v < 100 for v in fig.values()):
        raise SimulationError(f"pad edges out of range: {fig}")
    return 1e-12 * (fig["sst_rise_ps"] + fig["sst_fall_ps"]) / 2, fig


def rows_at_codes(env, pu, pd, folder=None, temp_c=None):
    """Driver impedance at every level and the inner-level error at codes (pu, pd), into 50 ohm to
    vdd/2 (benches/tx_sst_codes.sp). One tx_sst stands for every wire: the eight drivers share one
    netlist, the codes and the supply, and only their pre-drivers take mismatch offsets, which move
    edges but not rail-to-rail gate levels, so their DC levels and impedances are the same."""
    for code in (pu, pd):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < N_CODES):
            raise ValueError(f"driver code {code} is not an integer in 0..63")
    folder = folder or f"tx_sst_codes_{pu}_{pd}"
    log = run_bench(env, "benches/tx_sst_codes.sp", folder, params={"pu": int(pu), "pd": int(pd)},
                    temp_c=temp_c)
    out = level_figures(read_rows(log, "level_row", 3, 4))
    out.update({"pu": int(pu), "pd": int(pd)})
    return out


def fit_runs(env, seed=1):
    """The transmit group's block runs for the model at the corner."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edge = pool.submit(driver_edge, env)
        offset = pool.submit(comparator_offset, env, seed)
        edge_s, _ = edge.result()
        cmp_offset_v, vref_v = offset.result()
    out = leg_runs(env)
    out["edge_s"] = edge_s
    out["cal"] = {"rref_ohm": RREF_OHM, "vref_v": vref_v, "cmp_offset_v": cmp_offset_v,
                  "replica": "pull-up: legs A and B of tx_sst (tx_slice) at pu pulling up against Rref "
                             "to vss; pull-down: a pull-up copy at pu against legs A and B pulling down at "
                             "pd; each node against vref = vdd/2 from a ratioed divider"}
    return out


# SEED SWEEP

LOCKED = ngspice.LOCKED_CORNERS
CAL_CELLS = ["tx_slice", "tx_sst", "tx_cal"]
Z_CAL_TOLERANCE = 0.03             # Z after calibration within 75 ohm +-3 % whatever the comparator offset (R11)
CAL_CODES_ALLOWED = (4, 59)        # calibrated codes clear of the range ends (R10)
Z_LEVELS = ("z_p1_ohm", "z_p13_ohm", "z_m13_ohm", "z_m1_ohm")
SEED_FIGURES = ("cmp_offset_mv", "pu", "pd", "flag") + Z_LEVELS


def chop_offset(code_chop0, code_chop1, vdd, phase):
    """Comparator offset (V, on the positive input) that one chopped search saw, from its threshold
    codes c0, c1. With s = sqrt((B + c0 - 1/2)/(B + c1 - 1/2)), B = 52, and h = vdd/2:

        pull-up, node vdd*x/(1 + x):    d = h (1 - s)/(1 + s)
        pull-down, node vdd/(1 + x):    d = h (s - 1)/(s + 1)

    A code is about 1 mV of offset at these codes, so this checks the measured offset's sign and
    size rather than replacing it."""
    for c in (code_chop0, code_chop1):
        if not (isinstance(c, (int, np.integer)) and 1 < c < N_CODES):
            raise ValueError(f"threshold code {c} is pinned or not a code")
    if phase not in ("pu", "pd") or not vdd > 0:
        raise ValueError(f"chop_offset: phase {phase!r}, vdd {vdd}")
    s = np.sqrt((BASE_LSB + code_chop0 - 0.5) / (BASE_LSB + code_chop1 - 0.5))
    d = vdd / 2 * (1 - s) / (1 + s)
    return float(d if phase == "pu" else -d)


def seed_env(out, corner, seed, cells=CAL_CELLS):
    """A corner environment of the given cells (default the tx_cal cells) in the job's own folder."""
    if corner not in LOCKED:
        raise ValueError(f"unknown corner {corner}: one of {sorted(LOCKED)}")
    process, vdd, temp, rfac, cfac = LOCKED[corner]
    folder = os.path.join(out, corner, "none" if seed is None else f"s{seed}")
    cells = [os.path.join(ROOT, "spice", c + ".sp") for c in cells]
    return corner_env_at(folder, cells, process, vdd, temp, rfac, cfac, seed=seed or 1, name=corner)


def seed_run(env, seed):
    """At one seed: the comparator's offset (Rref search at the untrimmed code), the chopped search,
    and the driver's impedance at every level on the codes it found."""
    offset_v, _ = comparator_offset(env, seed, folder="tx_cal_offset")
    cal = calibrate(env, seed=seed, folder="tx_cal")
    levels = rows_at_codes(env, cal["pu"], cal["pd"], folder="tx_sst_codes")
    row = {"corner": env["SIGNOFF_CORNER"], "seed": seed, "cmp_offset_mv": 1e3 * offset_v,
           "pu": cal["pu"], "pd": cal["pd"], "flag": cal["flag"],
           "pu_chop": cal["pu_chop"], "pd_chop": cal["pd_chop"],
           "inner_err_max_pct": levels["inner_err_max_pct"]}
    row.update({name: levels[name] for name in Z_LEVELS})
    if not cal["flag"]:
        vdd = float(env["SIGNOFF_VDD"])
        row["chop_offset_pu_mv"] = 1e3 * chop_offset(*cal["pu_chop"], vdd, "pu")
        row["chop_offset_pd_mv"] = 1e3 * chop_offset(*cal["pd_chop"], vdd, "pd")
    return row


def seed_misses(row):
    """A seed row's misses as text: a failed run, a raised flag, a code near a range end, Z outside
    75 ohm +-3 %."""
    name = f"{row['corner']} seed {row['seed']}"
    if "failed" in row:
        return [f"{name}: run failed: {row['failed']}"]
    out = []
    if row["flag"]:
        out.append(f"{name}: calibration flag raised")
    low, high = CAL_CODES_ALLOWED
    for side in ("pu", "pd"):
        if not low <= row[side] <= high:
            out.append(f"{name}: {side} code {row[side]} outside {low}..{high}")
    z_low, z_high = RREF_OHM * (1 - Z_CAL_TOLERANCE), RREF_OHM * (1 + Z_CAL_TOLERANCE)
    for level in Z_LEVELS:
        if not z_low <= row[level] <= z_high:
            out.append(f"{name}: {level[:-4]} {row[level]:.2f} ohm outside {z_low:.2f}..{z_high:.2f}")
    return out


def check_seed_rows(rows):
    """Every row names its corner and seed once and holds finite figures, or says how its run failed."""
    seen = set()
    for row in rows:
        if not isinstance(row, dict) or "corner" not in row or "seed" not in row:
            raise ValueError(f"seed row without corner or seed: {row}")
        key = (row["corner"], row["seed"])
        if key in seen:
            raise ValueError(f"{row['corner']} seed {row['seed']} appears twice")
        seen.add(key)
        if "failed" in row:
            continue
        names = ("cmp_offset_mv",) if row["seed"] is None else SEED_FIGURES
        for name in names:
            value = row.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ValueError(f"{row['corner']} seed {row['seed']}: {name} is {value!r}")


def seed_summary(rows):
    """Each corner's figures over its seeds: Z after calibration (lowest and highest level over every
    seed), the comparator offset's range and rms, the code ranges, and every miss. A corner whose
    runs all failed has no ranges. The row with seed None is the comparator without mismatch."""
    if not rows:
        raise ValueError("no seed rows")
    check_seed_rows(rows)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    summary = {}
    for corner in corners:
        mine = [r for r in rows if r["corner"] == corner and r["seed"] is not None]
        if not mine:
            raise ValueError(f"{corner}: no seed rows")
        done = [r for r in mine if "failed" not in r]
        misses = [m for r in mine for m in seed_misses(r)]
        reference = [r for r in rows if r["corner"] == corner and r["seed"] is None]
        entry = {"seeds": [r["seed"] for r in mine], "failed": len(mine) - len(done), "misses": misses}
        if reference:
            if "failed" in reference[0]:
                misses.append(f"{corner} no mismatch: run failed: {reference[0]['failed']}")
            else:
                entry["cmp_offset_none_mv"] = reference[0]["cmp_offset_mv"]
        if done:
            offsets = np.array([r["cmp_offset_mv"] for r in done])
            entry.update({
                "z_min_ohm": min(min(r[k] for k in Z_LEVELS) for r in done),
                "z_max_ohm": max(max(r[k] for k in Z_LEVELS) for r in done),
                "cmp_offset_min_mv": float(offsets.min()), "cmp_offset_max_mv": float(offsets.max()),
                "cmp_offset_rms_mv": float(np.sqrt(np.mean(offsets ** 2))),
                "pu_range": [min(r["pu"] for r in done), max(r["pu"] for r in done)],
                "pd_range": [min(r["pd"] for r in done), max(r["pd"] for r in done)],
                "flags": sum(int(r["flag"]) for r in done)})
        summary[corner] = entry
    return summary


def seed_line(row):
    """One seed row as a line of the sweep's output."""
    name = f"{row['corner']} seed {row['seed']}"
    if "failed" in row:
        return f"{name}: FAILED {row['failed']}"
    if row["seed"] is None:
        return f"{row['corner']} no mismatch: comparator offset {row['cmp_offset_mv']:+.2f} mV"
    chop = (f" (chop codes {row['chop_offset_pu_mv']:+.1f} / {row['chop_offset_pd_mv']:+.1f})"
            if "chop_offset_pu_mv" in row else "")
    z = [row[k] for k in Z_LEVELS]
    misses = seed_misses(row)
    return (f"{name}: comparator offset {row['cmp_offset_mv']:+.2f} mV{chop}, pu {row['pu']} pd {row['pd']} "
            f"flag {row['flag']}, Z {min(z):.2f}..{max(z):.2f} ohm, "
            + ("MISSED " + "; ".join(misses) if misses else "met"))


def summary_line(corner, entry):
    if "z_min_ohm" not in entry:
        return f"{corner}: every seed run failed"
    return (f"{corner}: seeds {entry['seeds'][0]}..{entry['seeds'][-1]}, Z after calibration "
            f"{entry['z_min_ohm']:.2f}..{entry['z_max_ohm']:.2f} ohm, comparator offset "
            f"{entry['cmp_offset_min_mv']:+.2f}..{entry['cmp_offset_max_mv']:+.2f} mV "
            f"(rms {entry['cmp_offset_rms_mv']:.2f}), pu {entry['pu_range'][0]}..{entry['pu_range'][1]}, "
            f"pd {entry['pd_range'][0]}..{entry['pd_range'][1]}, flags {entry['flags']}, "
            f"{len(entry['misses'])} misses")


def seed_report(rows, summary, command):
    """The sweep's summary as a markdown page."""
    text = ["# tx_cal over mismatch seeds", "",
            f"Generated by `make tx-seeds` ({command}); do not edit.", "",
            "Transistor runs of tx_cal and tx_sst at the locked corners. The comparator offset is the "
            "node voltage against vref where the chop-0 decision flips, Rref searched at the untrimmed "
            "code. The chop-code offsets are derived from the two threshold codes of each search "
            "(about 1 mV a code). Z is the driver's impedance at each level into 50 Ω to vdd/2 on the "
            f"calibrated codes, held to {RREF_OHM:g} Ω ±{100 * Z_CAL_TOLERANCE:g} % with codes in "
            f"{CAL_CODES_ALLOWED[0]}..{CAL_CODES_ALLOWED[1]} and no flag.", "",
            "| Corner | Seed | Comparator offset (mV) | From chop codes, pu / pd (mV) | pu | pd | Flag "
            "| Z +1 / +⅓ / −⅓ / −1 (Ω) | Result |",
            "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["seed"] is None:
            continue
        if "failed" in row:
            text.append(f"| {row['corner']} | {row['seed']} | | | | | | | run failed: {row['failed']} |")
            continue
        chop = (f"{row['chop_offset_pu_mv']:+.1f} / {row['chop_offset_pd_mv']:+.1f}"
                if "chop_offset_pu_mv" in row else "")
        misses = seed_misses(row)
        z = " / ".join(f"{row[k]:.2f}" for k in Z_LEVELS)
        text.append(f"| {row['corner']} | {row['seed']} | {row['cmp_offset_mv']:+.2f} | {chop} | {row['pu']} "
                    f"| {row['pd']} | {row['flag']} | {z} | "
                    + ("; ".join(m.split(': ', 1)[1] for m in misses) if misses else "met") + " |")
    text += ["", "| Corner | Offset, no mismatch (mV) | Offset over seeds (mV) | Offset rms (mV) | pu | pd "
             "| Z after calibration (Ω) | Misses |", "|---|---|---|---|---|---|---|---|"]
    for corner, e in summary.items():
        none = f"{e['cmp_offset_none_mv']:+.2f}" if "cmp_offset_none_mv" in e else ""
        if "z_min_ohm" not in e:
            text.append(f"| {corner} | {none} | | | | | | every run failed |")
            continue
        text.append(f"| {corner} | {none} | {e['cmp_offset_min_mv']:+.2f} to {e['cmp_offset_max_mv']:+.2f} "
                    f"| {e['cmp_offset_rms_mv']:.2f} | {e['pu_range'][0]}..{e['pu_range'][1]} "
                    f"| {e['pd_range'][0]}..{e['pd_range'][1]} | {e['z_min_ohm']:.2f}..{e['z_max_ohm']:.2f} "
                    f"| {len(e['misses'])} |")
    return "\n".join(text) + "\n"


def sweep_seeds(out, corners, seeds):
    """seed_run at every corner and seed, and the comparator offset with no mismatch at each corner
    (seed None), WORKERS jobs side by side. A failed run is kept as a row that says so."""
    for corner in corners:
        if corner not in LOCKED:
            raise ValueError(f"unknown corner {corner}: one of {sorted(LOCKED)}")
    jobs = [(c, s) for c in corners for s in seeds] + [(c, None) for c in corners]

    def one(job):
        corner, seed = job
        try:
            env = seed_env(out, corner, seed)
            if seed is None:
                offset_v, _ = comparator_offset(env, folder="tx_cal_offset", forced_offset_v=0.0)
                row = {"corner": corner, "seed": None, "cmp_offset_mv": 1e3 * offset_v}
            else:
                row = seed_run(env, seed)
        except (SimulationError, ValueError, OSError) as exc:
            row = {"corner": corner, "seed": seed, "failed": str(exc)}
        print(seed_line(row), flush=True)
        return row
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, jobs))


# WIRE SEED SWEEP

WIRE_CELLS = ["tx_mux4", "tx_slice", "tx_sst", "pad"]
# bench: (deck, subckt under the bench's instance, that instance, the lane's key prefix for it)
# The benches take the lane's draws for wire 0 (xl.xtw0), so a seed here and in the lane agree.
WIRE_BENCHES = {"tx_wire_r6": ("benches/tx_wire_r6.sp", "tx_wire", "xw", "xtw0."),
                "tx_mux4": ("benches/tx_mux4.sp", "tx_mux4", "xdut", "xtw0.xma.")}
R6_FIGURES = ("r6_latency_ps", "r6_errors", "r6_margin_min_ps",
              "r6_hold_margin_d40_ps", "r6_setup_margin_d40_ps",
              "r6_hold_margin_d100_ps", "r6_setup_margin_d100_ps",
              "r6_hold_margin_d200_ps", "r6_setup_margin_d200_ps")
MUX_FIGURES = ("mux_latency_ps", "mux_skew_ps", "mux_duty_ps", "mux_win0_ps", "mux_win1_ps", "mux_win2_ps",
               "mux_win3_ps", "mux_capture_margin_ps", "mux_setup_margin_ps", "mux_hold_margin_ps",
               "mux_order_errors")
WINDOW_SKEW_MAX_PS = 3.0           # window skew budget of tx_mux4


def wire_netlist_text(env):
    """The corner's cells and the tx_wire hierarchy as text, for the mismatch table's device walk."""
    return ngspice.netlist_text(env["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice/hier/tx_wire.sp"))


def wire_alter_lines(env, bench, seed):
    """alter lines for the bench's instance at this seed with the lane's keys; none for seed None."""
    _, top, instance, key_prefix = WIRE_BENCHES[bench]
    if seed is None:
        return []
    lines = mismatch.alter_lines(seed, wire_netlist_text(env), top, instance, key_prefix)
    if not lines:
        raise SimulationError(f"no device below {top} carries delvtrand")
    return lines


def with_alters(text, alters, tail=()):
    """The deck with the alter lines at the start of its one .control block, then the tail lines
    after its own, and last the largest difference between a device's delvtrand and its draw, so a
    draw that did not land fails the run. The check is printed last because ngspice's notes can
    split earlier output lines."""
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise SimulationError("the deck must hold one .control block")
    if not alters and not tail:
        return text
    checks = ["let dvt_err = 0"] if alters else []
    for line in alters:
        target, value = line.split()[1].split("=")
        checks.append(f"let dvt_err = max(dvt_err, abs({target} - ({value})))")
    if alters:
        checks.append('echo "dvt_read_err = $&dvt_err"')
    at, end = starts[0] + 1, ends[0]
    return "\n".join(lines[:at] + list(alters) + lines[at:end] + list(tail) + checks + lines[end:]) + "\n"


LEG_VECTORS = ("v(xw.xdrv.xa)", "v(xw.xdrv.xb)")
LEG_FROM_S = 0.4e-9                # past the start-up of the phases


def leg_edges(t, v, level, t_from=LEG_FROM_S):
    """Times (s) of every crossing of level after t_from, both directions, in order."""
    t = np.asarray(t, float)
    out = []
    for direction in (1, -1):
        x = direction * (np.asarray(v, float) - level)
        idx = np.nonzero((x[:-1] <= 0) & (x[1:] > 0))[0]
        out.append(t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx]))
    edges = np.sort(np.concatenate(out))
    return edges[edges > t_from]


def edge_shifts(rows):
    """Each seed row's slice-gate edges against the no-mismatch row of its corner, for leg a and b:
    the mean shift (the wire's own delay change), how far rising and falling edges move apart (a
    pulse-width change), and the spread of what is left, largest less smallest (the part that changes
    from slot to slot). A node's crossings alternate in direction, so the even and odd edges are the
    two directions. A run whose edge count differs gains or loses an edge, and says so in
    edge_count_error."""
    reference = {r["corner"]: r for r in rows if r["seed"] is None and "failed" not in r}
    for row in rows:
        if row["seed"] is None or "failed" in row or row["corner"] not in reference:
            continue
        ref = reference[row["corner"]]
        for leg in ("a", "b"):
            mine, nominal = np.array(row[f"edges_{leg}_ps"]), np.array(ref[f"edges_{leg}_ps"])
            if mine.shape != nominal.shape:
                row["edge_count_error"] = f"leg {leg}: {len(mine)} edges, {len(nominal)} with no mismatch"
                continue
            shift = mine - nominal
            even, odd = shift[0::2], shift[1::2]
            rest = np.concatenate([even - even.mean(), odd - odd.mean()])
            row[f"leg_{leg}_shift_mean_ps"] = float(shift.mean())
            row[f"leg_{leg}_width_ps"] = float(abs(even.mean() - odd.mean()))
            row[f"leg_{leg}_shift_spread_ps"] = float(rest.max() - rest.min())
    return rows


def check_alters(log, alters):
    """Every altered device read back its drawn offset."""
    if not alters:
        return
    err = echo_figures(log, ["dvt_read_err"])["dvt_read_err"]
    if err > 1e-9:
        raise SimulationError(f"a device's delvtrand is {err:.3e} V off its draw")


def wire_bench_run(env, bench, seed):
    """One bench at the corner with the seed's draws: its figures, the number of drawn devices, and
    the run's CPU and wall seconds."""
    deck, *_ = WIRE_BENCHES[bench]
    run_dir = os.path.join(env["SIGNOFF_DIR"], bench)
    alters = wire_alter_lines(env, bench, seed)
    wire = bench == "tx_wire_r6"
    tail = ["wrdata legs.txt " + " ".join(LEG_VECTORS)] if wire else []
    text = with_alters(compose(env, deck, run_dir), alters, tail)
    usage = {}
    log = run_deck(run_dir, bench, text, outputs=["legs.txt"] if wire else [], usage=usage)
    check_alters(log, alters)
    figures = echo_figures(log, R6_FIGURES if wire else MUX_FIGURES)
    if wire:
        t, va, vb = measure.read_wrdata(os.path.join(run_dir, "legs.txt"), 2)
        level = float(env["SIGNOFF_VDD"]) / 2
        figures["edges_a_ps"] = [round(1e12 * x, 4) for x in leg_edges(t, va, level)]
        figures["edges_b_ps"] = [round(1e12 * x, 4) for x in leg_edges(t, vb, level)]
    figures.update({f"{bench}_devices": len(alters), f"{bench}_cpu_s": usage["cpu_s"],
                    f"{bench}_wall_s": usage["wall_s"]})
    return figures


def wire_seed_run(out, corner, seed):
    """tx_wire_r6 and tx_mux4 at one corner and seed (None: no mismatch), as one row."""
    env = seed_env(out, corner, seed, WIRE_CELLS)
    row = {"corner": corner, "seed": seed}
    for bench in WIRE_BENCHES:
        row.update(wire_bench_run(env, bench, seed))
    return row


def wire_misses(row):
    """A wire row's misses as text: a failed run, a slot out of order at the pad or in the mux, a
    launch, capture or branch margin at or under zero, window skew over its budget."""
    name = f"{row['corner']} " + ("no mismatch" if row["seed"] is None else f"seed {row['seed']}")
    if "failed" in row:
        return [f"{name}: run failed: {row['failed']}"]
    out = []
    if row["r6_errors"] > 0:
        out.append(f"{name}: {row['r6_errors']:g} levels out of order at the pad")
    if row["mux_order_errors"] > 0:
        out.append(f"{name}: {row['mux_order_errors']:g} mux slots out of order")
    for key in ("r6_margin_min_ps", "mux_capture_margin_ps", "mux_setup_margin_ps", "mux_hold_margin_ps"):
        if not row[key] > 0:
            out.append(f"{name}: {key[:-3]} {row[key]:.2f} ps")
    if row["mux_skew_ps"] > WINDOW_SKEW_MAX_PS:
        out.append(f"{name}: window skew {row['mux_skew_ps']:.2f} ps over {WINDOW_SKEW_MAX_PS:g}")
    if "edge_count_error" in row:
        out.append(f"{name}: slice-gate {row['edge_count_error']}")
    return out


def wire_line(row):
    """One wire row as a line of the sweep's output."""
    name = f"{row['corner']} " + ("no mismatch" if row["seed"] is None else f"seed {row['seed']}")
    if "failed" in row:
        return f"{name}: FAILED {row['failed']}"
    misses = wire_misses(row)
    cpu = row["tx_wire_r6_cpu_s"] + row["tx_mux4_cpu_s"]
    return (f"{name}: r6 margin {row['r6_margin_min_ps']:.2f} ps, {row['r6_errors']:g} errors, latency "
            f"{row['r6_latency_ps']:.2f} ps; mux window skew {row['mux_skew_ps']:.2f} ps, latency "
            f"{row['mux_latency_ps']:.2f} ps; {row['tx_wire_r6_devices']} + {row['tx_mux4_devices']} draws, "
            f"{cpu:.0f} CPU s, " + ("MISSED " + "; ".join(misses) if misses else "met"))


def wire_report(rows, command):
    """The sweep's rows as a markdown page."""
    text = ["# tx_wire_r6 and tx_mux4 over mismatch seeds", "",
            f"Generated by `make tx-wire-seeds` ({command}); do not edit.", "",
            "Transistor runs at the locked corners with the lane's draws for wire 0. The slot-order "
            "margin is the least launch or capture margin of tx_wire_r6 with data 40, 100 and 200 ps "
            "after ck0. The window skew is tx_mux4's largest window error from 125 ps "
            f"(budget {WINDOW_SKEW_MAX_PS:g} ps). The edge shifts are those of each leg's slice-gate "
            "input (xa, xb) from the run with no mismatch at the same corner: the mean (the wire's own "
            "delay change), how far rising and falling edges move apart (pulse width), and the spread "
            "of the rest over every edge (slot to slot).", "",
            "| Corner | Seed | Slot-order margin (ps) | Order errors | Pad latency (ps) "
            "| Edge shift A, mean / width / spread (ps) | Edge shift B, mean / width / spread (ps) "
            "| Window skew (ps) | Windows (ps) | Mux latency (ps) | CPU s | Wall s | Result |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        seed = "none" if row["seed"] is None else row["seed"]
        if "failed" in row:
            text.append(f"| {row['corner']} | {seed} | | | | | | | | | | | run failed: {row['failed']} |")
            continue
        windows = " / ".join(f"{row[f'mux_win{k}_ps']:.2f}" for k in range(4))
        cpu = row["tx_wire_r6_cpu_s"] + row["tx_mux4_cpu_s"]
        wall = row["tx_wire_r6_wall_s"] + row["tx_mux4_wall_s"]
        misses = wire_misses(row)
        text.append(f"| {row['corner']} | {seed} | {row['r6_margin_min_ps']:.2f} "
                    f"| {row['r6_errors'] + row['mux_order_errors']:g} | {row['r6_latency_ps']:.2f} "
                    + "".join(f"| {row[f'leg_{leg}_shift_mean_ps']:+.2f} / {row[f'leg_{leg}_width_ps']:.2f} / "
                              f"{row[f'leg_{leg}_shift_spread_ps']:.2f} "
                              if f"leg_{leg}_shift_mean_ps" in row else "| "
                              for leg in ("a", "b"))
                    + f"| {row['mux_skew_ps']:.2f} | {windows} | {row['mux_latency_ps']:.2f} | {cpu:.0f} "
                    f"| {wall:.0f} | " + ("; ".join(m.split(': ', 1)[1] for m in misses) if misses else "met")
                    + " |")
    return "\n".join(text) + "\n"


def sweep_wire_seeds(out, corners, seeds):
    """wire_seed_run at every corner and seed and with no mismatch at each corner, WORKERS jobs side
    by side. A failed run is kept as a row that says so."""
    for corner in corners:
        if corner not in LOCKED:
            raise ValueError(f"unknown corner {corner}: one of {sorted(LOCKED)}")
    jobs = [(c, s) for c in corners for s in [None] + list(seeds)]

    def one(job):
        corner, seed = job
        try:
            row = wire_seed_run(out, corner, seed)
        except (SimulationError, ValueError, OSError) as exc:
            row = {"corner": corner, "seed": seed, "failed": str(exc)}
        print(wire_line(row), flush=True)
        return row
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, jobs))


# COMMANDS

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_cal(env, args):
    cal = calibrate(env, seed=args.seed)
    rows = rows_at_codes(env, cal["pu"], cal["pd"])
    print_figures({"cal_pu_code": cal["pu"], "cal_pd_code": cal["pd"], "cal_flag": cal["flag"],
                   "cal_pu_chop0_code": cal["pu_chop"][0], "cal_pu_chop1_code": cal["pu_chop"][1],
                   "cal_pd_chop0_code": cal["pd_chop"][0], "cal_pd_chop1_code": cal["pd_chop"][1],
                   "cal_z_min_ohm": rows["drv_z_min_ohm"], "cal_z_max_ohm": rows["drv_z_max_ohm"],
                   "cal_inner_err_max_pct": rows["inner_err_max_pct"]})


def command_offsets(env, args):
    """Calibration with the comparator offset forced to each of FORCED_OFFSETS_V, two at a time."""
    def one(offset_v):
        tag = f"{'p' if offset_v > 0 else 'm'}{round(abs(offset_v) * 1e3):d}"
        cal = calibrate(env, forced_offset_v=offset_v, folder=f"tx_cal_os_{tag}")
        rows = rows_at_codes(env, cal["pu"], cal["pd"], folder=f"tx_sst_codes_os_{tag}")
        return tag, cal, rows
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, FORCED_OFFSETS_V))
    figures = {}
    for tag, cal, rows in results:
        figures.update({f"os_{tag}_pu_chop0_code": cal["pu_chop"][0], f"os_{tag}_pu_chop1_code": cal["pu_chop"][1],
                        f"os_{tag}_pd_chop0_code": cal["pd_chop"][0], f"os_{tag}_pd_chop1_code": cal["pd_chop"][1]})
        figures.update({f"os_{tag}_pu_code": cal["pu"], f"os_{tag}_pd_code": cal["pd"],
                        f"os_{tag}_flag": cal["flag"], f"os_{tag}_z_min_ohm": rows["drv_z_min_ohm"],
                        f"os_{tag}_z_max_ohm": rows["drv_z_max_ohm"]})
    figures["os_z_min_ohm"] = min(r["drv_z_min_ohm"] for _, _, r in results)
    figures["os_z_max_ohm"] = max(r["drv_z_max_ohm"] for _, _, r in results)
    figures["os_flags"] = sum(c["flag"] for _, c, _ in results)
    print_figures(figures)


def command_rref150(env, args):
    cal = calibrate(env, seed=args.seed, rref_ohm=150.0, folder="tx_cal_rref150")
    print_figures({"rref150_pu_code": cal["pu"], "rref150_pd_code": cal["pd"], "rref150_flag": cal["flag"],
                   "rref150_pu_chop0_code": cal["pu_chop"][0], "rref150_pu_chop1_code": cal["pu_chop"][1]})


def background_steps(pu, pd, pu_target, pd_target):
    """The driver codes after each background step of one LSB from (pu, pd) to the targets, the
    pull-up code first."""
    path = []
    while (pu, pd) != (pu_target, pd_target):
        if pu != pu_target:
            pu += 1 if pu_target > pu else -1
        else:
            pd += 1 if pd_target > pd else -1
        path.append((pu, pd))
    return path


def command_drift(env, args):
    """Calibration at args.cold_c, the impedance at those codes there and at the corner's own
    temperature, then the background steps of one LSB, pu before pd, toward the codes calibrated at
    the corner's temperature, with the impedance after each step."""
    cold = calibrate(env, seed=args.seed, folder="tx_cal_cold", temp_c=args.cold_c)
    at_cold = rows_at_codes(env, cold["pu"], cold["pd"], folder="tx_drift_cold", temp_c=args.cold_c)
    before = rows_at_codes(env, cold["pu"], cold["pd"], folder="tx_drift_before")
    cal = calibrate(env, seed=args.seed, folder="tx_cal_hot")
    figures = {"drift_cold_pu_code": cold["pu"], "drift_cold_pd_code": cold["pd"],
               "drift_cold_flag": cold["flag"],
               "drift_z_min_cold_ohm": at_cold["drv_z_min_ohm"],
               "drift_z_max_cold_ohm": at_cold["drv_z_max_ohm"],
               "drift_z_min_before_ohm": before["drv_z_min_ohm"],
               "drift_z_max_before_ohm": before["drv_z_max_ohm"],
               "drift_hot_flag": cal["flag"]}
    path = background_steps(cold["pu"], cold["pd"], cal["pu"], cal["pd"])
    for steps, (pu, pd) in enumerate(path, start=1):
        step = rows_at_codes(env, pu, pd, folder=f"tx_drift_step{steps}")
        figures[f"drift_step{steps}_z_max_ohm"] = step["drv_z_max_ohm"]
        figures[f"drift_step{steps}_z_min_ohm"] = step["drv_z_min_ohm"]
    pu, pd = path[-1] if path else (cold["pu"], cold["pd"])
    steps = len(path)
    after = rows_at_codes(env, pu, pd, folder="tx_drift_after")
    figures.update({"drift_pu_code": pu, "drift_pd_code": pd, "drift_steps": steps,
                    "drift_z_min_after_ohm": after["drv_z_min_ohm"],
                    "drift_z_max_after_ohm": after["drv_z_max_ohm"]})
    print_figures(figures)


def command_offset(env, args):
    """The comparator's input offset at the seed, with no mismatch, and with +-20 mV forced."""
    cases = [("seed", None), ("none", 0.0), ("p20", 20e-3), ("m20", -20e-3)]

    def one(case):
        tag, forced = case
        return tag, comparator_offset(env, args.seed, f"tx_cal_offset_{tag}", forced)[0]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        print_figures({f"cmp_offset_{tag}_mv": 1e3 * v for tag, v in pool.map(one, cases)})


def command_rows(env, args):
    rows = rows_at_codes(env, args.pu, args.pd)
    print_figures({k: v for k, v in rows.items() if k not in ("pu", "pd")})


def command_fit(env, args):
    fit = fit_runs(env, seed=args.seed)
    figures = {"fit_edge_ps": fit["edge_s"] * 1e12,
               "fit_cmp_offset_mv": fit["cal"]["cmp_offset_v"] * 1e3,
               "fit_vref_v": fit["cal"]["vref_v"]}
    for key in ("z_pu_a_ohm", "z_pu_b_ohm", "z_pd_a_ohm", "z_pd_b_ohm"):
        figures[f"fit_{key[:-4]}_c0_ohm"] = fit[key][0]
        figures[f"fit_{key[:-4]}_c63_ohm"] = fit[key][63]
    print_figures(figures)


def command_seeds(args):
    """The seed sweep at the locked corners, outside signoff like the other recorded sweeps: 0 when
    every seed meets its limits."""
    if not args.out:
        raise SimulationError("--out is needed for the seed sweep")
    corners = args.corners.split(",")
    seeds = [int(s) for s in args.seeds.split(",")]
    os.makedirs(args.out, exist_ok=True)
    rows = sweep_seeds(args.out, corners, seeds)
    with open(os.path.join(args.out, "seeds.json"), "w") as f:
        json.dump(rows, f, indent=1)
    summary = seed_summary(rows)
    for corner, entry in summary.items():
        print(summary_line(corner, entry))
        for miss in entry["misses"]:
            print(f"MISSED {miss}")
    if args.doc:
        command = f"`python3 -m dahchord.benches.tx seeds --corners {args.corners} --seeds {args.seeds}`"
        with open(args.doc, "w") as f:
            f.write(seed_report(rows, summary, command))
    return 0 if not any(e["misses"] for e in summary.values()) else 1


def command_wire_seeds(args):
    """tx_wire_r6 and tx_mux4 over mismatch seeds at the locked corners: 0 when every row is met."""
    if not args.out:
        raise SimulationError("--out is needed for the seed sweep")
    corners = args.corners.split(",")
    seeds = [int(s) for s in args.seeds.split(",")]
    os.makedirs(args.out, exist_ok=True)
    start = time.monotonic()
    rows = edge_shifts(sweep_wire_seeds(args.out, corners, seeds))
    wall = time.monotonic() - start
    for row in rows:
        if "leg_a_shift_mean_ps" in row and "leg_b_shift_mean_ps" in row:
            print(f"{row['corner']} seed {row['seed']}: slice-gate edges move "
                  + ", ".join(f"{leg.upper()} {row[f'leg_{leg}_shift_mean_ps']:+.2f} ps (width "
                              f"{row[f'leg_{leg}_width_ps']:.2f}, spread {row[f'leg_{leg}_shift_spread_ps']:.2f})"
                              for leg in ("a", "b")))
    with open(os.path.join(args.out, "wire_seeds.json"), "w") as f:
        json.dump(rows, f, indent=1)
    command = f"`python3 -m dahchord.benches.tx wire-seeds --corners {args.corners} --seeds {args.seeds}`"
    with open(os.path.join(args.out, "wire_seeds.md"), "w") as f:
        f.write(wire_report(rows, command))
    cpu = sum(r.get(f"{b}_cpu_s", 0.0) for r in rows for b in WIRE_BENCHES)
    print(f"wire seeds: {len(rows)} rows, {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-min in ngspice")
    misses = [m for r in rows for m in wire_misses(r)]
    for miss in misses:
        print(f"MISSED {miss}")
    return 0 if not misses else 1


COMMANDS = {"cal": command_cal, "offset": command_offset, "offsets": command_offsets, "rref150": command_rref150,
            "drift": command_drift, "rows": command_rows, "fit": command_fit}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dahchord.benches.tx")
    parser.add_argument("command", choices=sorted(list(COMMANDS) + ["seeds", "wire-seeds"]))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pu", type=int, default=UNTRIMMED_CODE)
    parser.add_argument("--pd", type=int, default=UNTRIMMED_CODE)
    parser.add_argument("--cold-c", type=float, default=0.0)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--seeds", default="1,2,3,4,5")
    parser.add_argument("--out", default="")
    parser.add_argument("--doc", default="")
    args = parser.parse_args(argv)
    try:
        if args.command == "seeds":
            return command_seeds(args)
        if args.command == "wire-seeds":
            return command_wire_seeds(args)
        env = corner_env()
        COMMANDS[args.command](env, args)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"tx: FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

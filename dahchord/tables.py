"""Device and gate tables of the ASAP7 kit, swept by the project for gm/ID sizing.

For every FinFET flavour the project uses (nmos/pmos lvt, rvt, slvt; l = 20 nm) and every corner of the
lock (model card 7nm_TT/SS/FF.pm, vdd and temperature from the corner), one plain ngspice deck sweeps
|VGS| from 0 to vdd at |VDS| = vdd/2 and |VDS| = vdd, for nfin = 1 and nfin = 4, and saves the BSIM-CMG
operating point of each device (ids, gm, gds, cgg, vth, vdssat). From these, per fin:

    gm/ID               = gm / ID                          [1/V]
    intrinsic gain      = gm / gds                         [V/V]
    transit frequency   = gm / (2 pi Cgg)                  [Hz]
    constant-current Vth: |VGS| at ID = 100 nA * Weff/L    [V]   (Weff = 2 hfin + tfin = 70.5 nm, L = 20 nm)

gm is also taken as the numerical derivative dID/dVGS of the swept current, and Cgg as the AC gate current
at one bias; each must agree with the operating-point value, which checks the read-out. A second deck
times inverters (slvt and lvt, 2 fins n / 2 fins p, and the kit cell INVx1_ASAP7_75t_R as reference)
driving 1, 2, 4 and 8 copies of themselves, with and without the estimated wire load cwire*cfac on every
output.

    python3 -m dahchord.tables [--out build/tables] [--corners tt,ss,ff]

writes build/tables/<device>_<corner>.csv, build/tables/inverter_delay.csv and build/tables/summary.md;
each ngspice run sits in build/tables/<corner>/ with its own .spiceinit (one thread, the OSDI model).
"""
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np

DEVICES = ["nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt", "pmos_slvt"]
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
NFINS = [1, 4]
VGS_STEP = 0.005                      # V; fine enough for a central-difference gm (checked against the op gm)
WEFF_PER_FIN = 70.5e-9                # m; 2*hfin + tfin of the kit's model cards (32 nm, 6.5 nm)
L_DRAWN = 20e-9                       # m
I_VTH_PER_FIN = 100e-9 * WEFF_PER_FIN / L_DRAWN   # A; constant-current threshold criterion, 352.5 nA
GM_ID_POINTS = [5.0, 10.0, 15.0, 20.0]
FANOUTS = [1, 2, 4, 8]
INVERTERS = {                         # name: (nmos model, pmos model, nfin n, nfin p) or kit cell
    "inv_slvt_2_2": ("nmos_slvt", "pmos_slvt", 2, 2),
    "inv_lvt_2_2": ("nmos_lvt", "pmos_lvt", 2, 2),
    "INVx1_ASAP7_75t_R": None,
}
OP_VARS = ["ids", "gm", "gds", "cgg", "vth", "vdssat"]
DEVICE_COLUMNS = ["nfin", "vds_v", "vgs_v", "id_per_fin_a", "gm_per_fin_s", "gm_num_per_fin_s",
                  "gds_per_fin_s", "cgg_per_fin_f", "gm_id_per_v", "gm_gds", "ft_hz", "vth_op_v", "vdsat_v"]
DELAY_COLUMNS = ["corner", "cell", "fanout", "cwire_f", "tplh_ps", "tphl_ps", "tavg_ps"]
CGG_AC_FREQ = 1e9                     # Hz; the gate is a pure capacitance far below fT
CGG_REL_TOL = 0.02                    # op-point Cgg against the AC gate current
GM_REL_TOL = 0.05                     # op-point gm against dID/dVGS (5 mV steps)
TRAN_STOP = 500e-12                   # s; input edges at 100 ps and 300 ps, both settled by then
T_SPLIT = 200e-12                     # s; between the two input edges
TRAN_STEP = 0.5e-12                   # s; maximum step, within 0.02 ps of a 0.25 ps run at tt


class TablesError(RuntimeError):
    """A sweep that failed, stopped early, or gave data that cannot be trusted."""


# --------------------------------------------------------------------------- corners and decks

def read_corners(limits_path):
    """The [[corner]] entries of the locked limits file: name, process, vdd [V], temp [C], params."""
    with open(limits_path, "rb") as f:
        data = tomllib.load(f)
    corners = data.get("corner")
    if not corners:
        raise TablesError(f"{limits_path}: no [[corner]] entries")
    out = []
    for c in corners:
        for key in ("name", "process", "vdd", "temp", "params"):
            if key not in c:
                raise TablesError(f"{limits_path}: corner {c.get('name', '?')} has no {key}")
        if c["process"] not in MODEL_FILE:
            raise TablesError(f"{limits_path}: corner {c['name']} has unknown process {c['process']}")
        out.append(c)
    return out


def spiceinit_text(pdk_root):
    """Start-up file of a run folder: one thread, the BSIM-CMG OSDI model of the kit."""
    osdi = os.path.join(pdk_root, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        raise TablesError(f"no OSDI model at {osdi}")
    return f"set num_threads=1\nosdi {osdi}\n"


def device_deck(corner, model_path, data_file):
    """ngspice deck of the device sweep at one corner.

    nmos: source and bulk at 0, gate swept 0..vdd, drain at vdd/2 and vdd.
    pmos: source and bulk at 0, gate swept 0..-vdd, drain at -vdd/2 and -vdd (mirror of the nmos bench).
    Each (device, VDS, nfin) is its own instance with its own drain source, so one sweep covers them all.
    """
    vdd = corner["vdd"]
    lines = [f"* dahchord device tables, corner {corner['name']}: |VGS| 0..{vdd} V, |VDS| = vdd/2 and vdd",
             f".include {model_path}",
             f".temp {corner['temp']}",
             "Vgn gn 0 0 ac 1",
             "Vgp gp 0 0 ac 1"]
    for dev in DEVICES:
        sign = 1 if dev.startswith("nmos") else -1
        gate = "gn" if sign > 0 else "gp"
        for vk, vds in vds_points(vdd):
            for nfin in NFINS:
                tag = inst_tag(dev, vk, nfin)
                lines.append(f"Vd{tag} d{tag} 0 {sign * vds:.6g}")
                lines.append(f"N{tag} d{tag} {gate} 0 0 {dev} l=20n nfin={nfin}")
    npts = int(round(vdd / VGS_STEP))
    vstop = npts * VGS_STEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    for pol, src in (("nmos", "vgn"), ("pmos", "vgp")):
        vecs = [f"@n{inst_tag(d, vk, n)}[{v}]" for d in DEVICES if d.startswith(pol)
                for vk, _ in vds_points(vdd) for n in NFINS for v in OP_VARS]
        sgn = 1 if pol == "nmos" else -1
        lines.append("save " + " ".join(vecs))
        lines.append(f"dc {src} 0 {sgn * vstop:.6g} {sgn * VGS_STEP:.6g}")
        lines.append(f"wrdata {data_file}_{pol}.txt " + " ".join(vecs))
    # Cgg check: at |VGS| = vdd/2 the AC gate current of every device on one gate source, Im(i)/(2 pi f),
    # equals the sum of their op-point cgg (drains and sources held at AC ground by their V sources).
    for pol, src in (("nmos", "vgn"), ("pmos", "vgp")):
        sgn = 1 if pol == "nmos" else -1
        cggs = [f"@n{inst_tag(d, vk, n)}[cgg]" for d in DEVICES if d.startswith(pol)
                for vk, _ in vds_points(vdd) for n in NFINS]
        lines += [f"alter {src} dc = {sgn * vdd / 2:.6g}",
                  f"save {src}#branch " + " ".join(cggs),
                  "op",
                  f"let cgg_op_{pol} = " + " + ".join(cggs),
                  f"echo \"cgg_op_{pol}_f = $&cgg_op_{pol}\"",
                  f"ac lin 1 {CGG_AC_FREQ:.6g} {CGG_AC_FREQ:.6g}",
                  f"let cgg_ac_{pol} = abs(imag({src}#branch)) / (2 * pi * {CGG_AC_FREQ:.6g})",
                  f"echo \"cgg_ac_{pol}_f = $&cgg_ac_{pol}\"",
                  f"alter {src} dc = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vds_points(vdd):
    """The two drain biases of the tables: ('half', vdd/2) and ('full', vdd)."""
    return [("half", vdd / 2), ("full", vdd)]


def inst_tag(dev, vk, nfin):
    """Instance name suffix of one swept device, e.g. nmos_slvt_half_4."""
    return f"{dev}_{vk}_{nfin}"


def inverter_subckts():
    """Sub-circuits of the project's own table inverters (ports a y vdd vss)."""
    out = []
    for name, spec in INVERTERS.items():
        if spec is None:
            continue
        nmod, pmod, nn, npf = spec
        out += [f".subckt {name} a y vdd vss",
                f"Nn y a vss vss {nmod} l=20n nfin={nn}",
                f"Np y a vdd vdd {pmod} l=20n nfin={npf}",
                f".ends {name}"]
    return out


def inst_inverter(cell, inst, a, y):
    """One instance line of a table inverter or of the kit cell (kit port order VSS VDD A Y)."""
    if INVERTERS[cell] is None:
        return f"X{inst} vss vdd {a} {y} {cell}"
    return f"X{inst} {a} {y} vdd vss {cell}"


def inverter_deck(corner, model_path, kit_path, data_file):
    """ngspice deck of the fanout delay bench at one corner.

    Per (cell, fanout N, wire): a 10 ps PWL edge drives shaping stage S1, whose output a1 carries the
    device under test D plus N-1 copies; D's output a2 carries stage S3 plus N-1 copies; S3's output
    carries N copies, so the stage after D switches under its own realistic load. The delay of D is
    a1 -> a2 at vdd/2: input falling -> output rising is tplh, input rising -> output falling is tphl.
    """
    vdd = corner["vdd"]
    cw = corner["params"]["cwire"] * corner["params"]["cfac"]
    lines = [f"* dahchord inverter fanout delays, corner {corner['name']}",
             f".include {model_path}",
             f".include {kit_path}",
             f".temp {corner['temp']}",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Vin in 0 PWL(0 0 100p 0 110p {vdd} 300p {vdd} 310p 0)   $ 10 ps edges into the shaping stage"]
    lines += inverter_subckts()
    nodes = []
    for cell in INVERTERS:
        for n in FANOUTS:
            for wk, wval in (("w0", 0.0), ("w1", cw)):
                k = f"{cell}_{n}_{wk}"
                a1, a2, a3 = f"a1_{k}", f"a2_{k}", f"a3_{k}"
                lines.append(inst_inverter(cell, f"s1_{k}", "in", a1))
                lines.append(inst_inverter(cell, f"d_{k}", a1, a2))
                lines.append(inst_inverter(cell, f"s3_{k}", a2, a3))
                for j in range(n - 1):
                    lines.append(inst_inverter(cell, f"l1_{k}_{j}", a1, f"o1_{k}_{j}"))
                    lines.append(inst_inverter(cell, f"l2_{k}_{j}", a2, f"o2_{k}_{j}"))
                for j in range(n):
                    lines.append(inst_inverter(cell, f"l3_{k}_{j}", a3, f"o3_{k}_{j}"))
                if wval > 0:
                    outs = [a1, a2, a3] + [f"o{s}_{k}_{j}" for s in (1, 2) for j in range(n - 1)] \
                        + [f"o3_{k}_{j}" for j in range(n)]
                    for o in outs:
                        lines.append(f"Cw_{o} {o} 0 {wval:.6g}")
                nodes += [a1, a2]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              "save " + " ".join(f"v({x})" for x in nodes),
              f"tran {TRAN_STEP:.6g} {TRAN_STOP:.6g} 0 {TRAN_STEP:.6g}",
              f"wrdata {data_file}.txt " + " ".join(f"v({x})" for x in nodes),
              ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------- running and reading

def run_ngspice(deck_path, run_dir, log_path):
    """Run one ngspice batch job in run_dir; raise TablesError on a non-zero exit or an error line."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TablesError("ngspice is not on PATH")
    with open(log_path, "w") as log:
        proc = subprocess.run([ngspice, "-b", os.path.basename(deck_path)], cwd=run_dir,
                              stdout=log, stderr=subprocess.STDOUT, timeout=600)
    with open(log_path) as f:
        text = f.read()
    if proc.returncode != 0:
        raise TablesError(f"ngspice exited {proc.returncode} on {deck_path}; see {log_path}")
    for bad in ("Error:", "error:", "simulation(s) aborted", "Timestep too small", "doAnalyses:"):
        if bad in text:
            raise TablesError(f"ngspice reported '{bad.strip(':')}' on {deck_path}; see {log_path}")
    return text


def read_wrdata(path, expected):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as float arrays, by name.

    Raises TablesError if the file is missing or empty, a name in expected is absent, a value is not a
    number, or the rows are ragged.
    """
    if not os.path.isfile(path):
        raise TablesError(f"no data file {path}: ngspice did not write it")
    with open(path) as f:
        rows = [r.split() for r in f.read().splitlines() if r.strip()]
    if len(rows) < 3:
        raise TablesError(f"{path}: {len(rows)} lines, expected a header and data")
    head = rows[0]
    width = len(head)
    data = []
    for i, r in enumerate(rows[1:], start=2):
        if len(r) != width:
            raise TablesError(f"{path}: line {i} has {len(r)} fields, header has {width}")
        try:
            data.append([float(x) for x in r])
        except ValueError as e:
            raise TablesError(f"{path}: line {i}: {e}") from None
    arr = np.array(data)
    if not np.all(np.isfinite(arr)):
        raise TablesError(f"{path}: non-finite values")
    cols = {name.lower(): arr[:, j] for j, name in enumerate(head)}
    missing = [e for e in expected if e.lower() not in cols]
    if missing:
        raise TablesError(f"{path}: missing columns {missing[:4]}{'...' if len(missing) > 4 else ''}")
    return cols


def check_reached(x, stop, what, tol=1e-6):
    """Raise TablesError unless the sweep or transient variable x reached stop (ngspice may stop early)."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or abs(x[-1] - stop) > tol * max(1.0, abs(stop)):
        last = x[-1] if x.size else float("nan")
        raise TablesError(f"{what} stopped at {last:.6g}, before its stop {stop:.6g}")


def read_figures(log_text, names):
    """Values of `name = value` lines echoed by a deck; raises TablesError if a name is missing or garbled."""
    got = {}
    for line in log_text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                got[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise TablesError(f"figure {parts[0].strip()} is not a number: {parts[1].strip()!r}") from None
    missing = [n for n in names if n not in got]
    if missing:
        raise TablesError(f"figures {missing} missing from the ngspice log")
    return got


def relative_error(value, reference):
    """|value - reference| / |reference|; the reference must be non-zero."""
    if reference == 0:
        raise ValueError("relative error against a zero reference")
    return abs(value - reference) / abs(reference)


# --------------------------------------------------------------------------- the quantities

def derivative(x, y):
    """dy/dx on a sampled curve: central differences inside, one-sided at the ends (numpy.gradient)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("derivative needs two equal-length curves of at least 3 points")
    if np.any(np.diff(x) <= 0):
        raise ValueError("derivative needs a strictly increasing abscissa")
    return np.gradient(y, x)


def gm_over_id(gm, i_d):
    """gm/ID [1/V] = gm [S] / ID [A]; ID must be positive (use magnitudes for pmos)."""
    gm = np.asarray(gm, dtype=float)
    i_d = np.asarray(i_d, dtype=float)
    if np.any(i_d <= 0):
        raise ValueError("gm/ID needs a positive drain current")
    return gm / i_d


def transit_frequency(gm, cgg):
    """fT [Hz] = gm [S] / (2 pi Cgg [F])."""
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("fT needs a positive gate capacitance")
    return np.asarray(gm, dtype=float) / (2 * math.pi * cgg)


def intrinsic_gain(gm, gds):
    """Intrinsic gain gm/gds [V/V]."""
    gds = np.asarray(gds, dtype=float)
    if np.any(gds <= 0):
        raise ValueError("gm/gds needs a positive output conductance")
    return np.asarray(gm, dtype=float) / gds


def vth_constant_current(vgs, i_d, i_crit):
    """|VGS| [V] at which ID first reaches i_crit, by interpolation of log ID (the constant-current Vth)."""
    vgs = np.asarray(vgs, dtype=float)
    i_d = np.asarray(i_d, dtype=float)
    above = np.nonzero(i_d >= i_crit)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"ID does not cross {i_crit:.3g} A inside the sweep")
    k = above[0]
    l0, l1 = math.log(i_d[k - 1]), math.log(i_d[k])
    return float(vgs[k - 1] + (math.log(i_crit) - l0) * (vgs[k] - vgs[k - 1]) / (l1 - l0))


def strong_side(gm_id):
    """Index range [k0, end) of the branch where gm/ID falls with VGS: from its maximum upward.

    Below the maximum, leakage (gate and junction currents) bends gm/ID down again; the tables are read
    on the falling branch, where one gm/ID names one bias.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    return int(np.argmax(gm_id)), gm_id.size


def at_gm_id(target, gm_id, *columns):
    """Values of each column where gm/ID = target on its falling branch (linear interpolation).

    Returns None if the target lies outside the branch (above its peak or below its strong-inversion end).
    """
    gm_id = np.asarray(gm_id, dtype=float)
    k0, k1 = strong_side(gm_id)
    g = gm_id[k0:k1]
    if not (g[-1] <= target <= g[0]):
        return None
    # g falls; np.interp needs a rising abscissa
    gr = g[::-1]
    if np.any(np.diff(gr) < 0):
        # a numerically flat or bumpy stretch: keep the first (lowest-VGS) crossing
        j = int(np.nonzero(g <= target)[0][0])
        j = max(j, 1)
        f = (g[j - 1] - target) / (g[j - 1] - g[j])
        return [float(c[k0 + j - 1] + f * (c[k0 + j] - c[k0 + j - 1])) for c in map(np.asarray, columns)]
    return [float(np.interp(target, gr, np.asarray(c, dtype=float)[k0:k1][::-1])) for c in columns]


def crossing_time(t, v, level, rising, after=0.0):
    """First time after `after` where v crosses level in the given direction (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossing_time needs equal-length t and v")
    s = v - level
    for k in range(1, t.size):
        if t[k] <= after:
            continue
        if (rising and s[k - 1] < 0 <= s[k]) or (not rising and s[k - 1] > 0 >= s[k]):
            return float(t[k - 1] + (t[k] - t[k - 1]) * (-s[k - 1]) / (s[k] - s[k - 1]))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")


def inverter_delays(t, vin, vout, vdd, t_split):
    """(tplh, tphl) [s] of an inverter: input falls -> output rises, input rises -> output falls.

    Both edges of the input are looked for on their own side of t_split: the first input edge (before
    t_split) and its output answer, then the second.
    """
    half = vdd / 2
    out = {}
    for after in (0.0, t_split):
        for rising_in in (True, False):
            try:
                ti = crossing_time(t, vin, half, rising_in, after)
            except ValueError:
                continue
            if after == 0.0 and ti > t_split:
                continue
            to = crossing_time(t, vout, half, not rising_in, ti)
            out["tphl" if rising_in else "tplh"] = to - ti
    if "tplh" not in out or "tphl" not in out:
        raise ValueError("inverter_delays: an edge is missing")
    return out["tplh"], out["tphl"]


# --------------------------------------------------------------------------- tables

def device_table(cols, dev, vdd):
    """Rows of one device's CSV (all quantities per fin, magnitudes for pmos) from the sweep columns."""
    rows = []
    for vk, vds in vds_points(vdd):
        for nfin in NFINS:
            tag = inst_tag(dev, vk, nfin)
            vgs = np.abs(cols["v-sweep"])
            order = np.argsort(vgs)
            vgs = vgs[order]
            ids = np.abs(cols[f"@n{tag}[ids]"][order]) / nfin
            gm = cols[f"@n{tag}[gm]"][order] / nfin
            gds = cols[f"@n{tag}[gds]"][order] / nfin
            cgg = cols[f"@n{tag}[cgg]"][order] / nfin
            vth = np.abs(cols[f"@n{tag}[vth]"][order])
            vdsat = np.abs(cols[f"@n{tag}[vdssat]"][order])
            gm_num = derivative(vgs, ids)
            gmid = np.full(vgs.size, np.nan)             # left blank where the model gives no current
            ok = ids > 0
            gmid[ok] = gm_over_id(gm[ok], ids[ok])
            gain = np.full(vgs.size, np.nan)
            ok = gds > 0
            gain[ok] = intrinsic_gain(gm[ok], gds[ok])
            ft = transit_frequency(gm, cgg)
            for k in range(vgs.size):
                rows.append([nfin, round(vds, 6), round(float(vgs[k]), 6), ids[k], gm[k], gm_num[k], gds[k],
                             cgg[k], gmid[k], gain[k], ft[k], vth[k], vdsat[k]])
    return rows


def check_gm(rows, dev, corner, rel=GM_REL_TOL):
    """The op-point gm and dID/dVGS agree within rel where the device conducts (ID > 1 uA per fin)."""
    worst = 0.0
    for r in rows:
        i_d, gm, gm_num = r[3], r[4], r[5]
        if i_d > 1e-6 and gm > 0:
            worst = max(worst, abs(gm_num - gm) / gm)
    if worst > rel:
        raise TablesError(f"{dev} at {corner}: op-point gm and dID/dVGS differ by {100 * worst:.1f} %")
    return worst


def write_csv(path, header, rows):
    """Write a CSV and read it back, raising TablesError if a column is missing or a row is short."""
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        for r in rows:
            w.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in r])
    check_csv(path, header)


def check_csv(path, header):
    """Raise TablesError unless the CSV at path has every column of header and full rows."""
    with open(path, newline="") as f:
        rd = csv.reader(f)
        got = next(rd, None)
        if got is None:
            raise TablesError(f"{path}: empty")
        missing = [h for h in header if h not in got]
        if missing:
            raise TablesError(f"{path}: missing columns {missing}")
        n = 0
        for i, r in enumerate(rd, start=2):
            if len(r) != len(got) or any(x == "" for x in r):
                raise TablesError(f"{path}: line {i} is short")
            n += 1
        if n == 0:
            raise TablesError(f"{path}: no data rows")


def select(rows, nfin, vds):
    """Columns (as arrays, in CSV order) of the rows at one nfin and VDS."""
    sub = [r for r in rows if r[0] == nfin and abs(r[1] - vds) < 1e-9]
    return [np.array([r[j] for r in sub], dtype=float) for j in range(len(DEVICE_COLUMNS))]


# --------------------------------------------------------------------------- summary

def nfin_scaling_error(rows):
    """Largest relative difference of per-fin ID, gm and Cgg between nfin = 1 and nfin = 4 (ID > 1 uA/fin)."""
    worst = 0.0
    vds_set = sorted({r[1] for r in rows})
    for vds in vds_set:
        a, b = select(rows, NFINS[0], vds), select(rows, NFINS[-1], vds)
        for j in (3, 4, 7):
            m = a[3] > 1e-6
            if np.any(m):
                worst = max(worst, float(np.max(np.abs(a[j][m] - b[j][m]) / np.abs(b[j][m]))))
    return worst


def summary_device_lines(corner, tables):
    """Markdown lines of one corner's gm/ID table (nfin = 4, per fin; VDS = vdd/2, with ID and gain at vdd)."""
    vdd = corner["vdd"]
    out = [f"### Corner {corner['name']}: {corner['process'].upper()} models, vdd {vdd} V, {corner['temp']} C",
           "",
           f"l = 20 nm, nfin = 4, values per fin, pmos in magnitudes; |VDS| = vdd/2 = {vdd / 2:.4g} V "
           f"except the last two columns (|VDS| = vdd = {vdd:g} V, same gm/ID).",
           "",
           "| device | Vth_cc V | gm/ID 1/V | ID uA/fin | gm uS/fin | fT GHz | gm/gds | VGS V | Vdsat V "
           "| Cgg aF/fin | ID uA/fin @vdd | gm/gds @vdd |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for dev in DEVICES:
        c = select(tables[dev], NFINS[-1], vdd / 2)
        cf = select(tables[dev], NFINS[-1], vdd)
        vgs, ids, gm, cgg, gmid, gain, ft, vdsat = c[2], c[3], c[4], c[7], c[8], c[9], c[10], c[12]
        vth = vth_constant_current(vgs, ids, I_VTH_PER_FIN)
        first = True
        for g in GM_ID_POINTS:
            vals = at_gm_id(g, gmid, ids, gm, ft, gain, vgs, vdsat, cgg)
            full = at_gm_id(g, cf[8], cf[3], cf[9])
            lead = f"| {dev} | {vth:.3f} " if first else "| | "
            first = False
            if vals is None:
                out.append(lead + f"| {g:g} | out of range | | | | | | | | |")
                continue
            i, m, f, a, v, vd, cg = vals
            fi, fa = full if full is not None else (float("nan"), float("nan"))
            out.append(lead + f"| {g:g} | {i * 1e6:.3g} | {m * 1e6:.3g} | {f / 1e9:.0f} | {a:.1f} | {v:.3f} | "
                       f"{vd:.3f} | {cg * 1e18:.1f} | {fi * 1e6:.3g} | {fa:.1f} |")
        region = " (triode: VDS < Vdsat)" if vdd / 2 < vdsat[-1] else ""
        out.append(f"| | | at VGS = vdd: {gmid[-1]:.2f} | {ids[-1] * 1e6:.3g} | {gm[-1] * 1e6:.3g} | "
                   f"{ft[-1] / 1e9:.0f} | {gain[-1]:.1f}{region} | {vgs[-1]:.3f} | {vdsat[-1]:.3f} | "
                   f"{cgg[-1] * 1e18:.1f} | {cf[3][-1] * 1e6:.3g} | {cf[9][-1]:.1f} |")
    out += ["", f"Threshold and leakage, corner {corner['name']} (per fin; Vth_cc as above; Ioff at VGS = 0, "
            "|VDS| = vdd, channel current without gate leakage):", "",
            "| device | Vth_cc V @vdd/2 | Vth_cc V @vdd | DIBL mV/V | Ioff nA/fin | gm/ID max 1/V |",
            "|---|---|---|---|---|---|"]
    for dev in DEVICES:
        c = select(tables[dev], NFINS[-1], vdd / 2)
        cf = select(tables[dev], NFINS[-1], vdd)
        vh = vth_constant_current(c[2], c[3], I_VTH_PER_FIN)
        vf = vth_constant_current(cf[2], cf[3], I_VTH_PER_FIN)
        out.append(f"| {dev} | {vh:.3f} | {vf:.3f} | {1e3 * (vh - vf) / (vdd / 2):.0f} | {cf[3][0] * 1e9:.3g} | "
                   f"{np.nanmax(c[8]):.1f} |")
    out.append("")
    return out


def summary_delay_lines(corner, delays):
    """Markdown lines of one corner's inverter delay table."""
    out = [f"Inverter delay, corner {corner['name']} (vdd {corner['vdd']} V, {corner['temp']} C), 50 % to 50 %, "
           "input edge from a copy of the cell at the same fanout, load = N copies; tplh / tphl in ps:",
           "",
           "| cell | wire load | FO1 | FO2 | FO4 | FO8 |",
           "|---|---|---|---|---|---|"]
    for cell in INVERTERS:
        for wk in (0.0, corner["params"]["cwire"] * corner["params"]["cfac"]):
            cells = []
            for n in FANOUTS:
                d = [r for r in delays if r[0] == corner["name"] and r[1] == cell and r[2] == n
                     and abs(r[3] - wk) < 1e-21]
                if len(d) != 1:
                    raise TablesError(f"no single delay for {cell} FO{n} at {corner['name']}")
                cells.append(f"{d[0][4]:.2f} / {d[0][5]:.2f}")
            wl = "none" if wk == 0 else f"{wk * 1e15:.3g} fF per output"
            out.append(f"| {cell} | {wl} | " + " | ".join(cells) + " |")
    out.append("")
    return out


def write_summary(path, corners, all_tables, delays, checks):
    """build/tables/summary.md: the conditions, then a gm/ID table and an inverter table per corner."""
    worst = {k: max(v for (kind, *_), v in checks.items() if kind == k) for k in ("gm", "cgg", "nfin")}
    fo4_skew = max(max(r[4], r[5]) / min(r[4], r[5]) for r in delays
                   if r[2] == 4 and r[3] == 0.0 and INVERTERS[r[1]] is not None)
    lines = ["# ASAP7 device and inverter tables", "",
             "Source: transistors (the kit's BSIM-CMG model cards 7nm_TT/SS/FF.pm through OSDI), plain ngspice "
             "DC, AC and transient runs made by `python3 -m dahchord.tables` (`make tables`); decks and logs in "
             "build/tables/<corner>/, full curves in build/tables/<device>_<corner>.csv and "
             "build/tables/inverter_delay.csv. Corners, supplies and temperatures from the locked limits file.",
             "",
             "## Conditions",
             "- Devices: l = 20 nm, source and bulk tied, |VGS| swept 0..vdd in 5 mV steps at |VDS| = vdd/2 "
             "and vdd, nfin = 1 and 4. Everything is per fin (multiply by nfin); pmos in magnitudes.",
             "- gm, gds, Cgg (total gate capacitance, overlap included), Vdsat: the model's operating-point "
             "values. fT = gm/(2 pi Cgg); gain = gm/gds.",
             "- Vth_cc: |VGS| at ID = 100 nA * Weff/L = 352.5 nA per fin (Weff = 2 hfin + tfin = 70.5 nm, "
             "L = 20 nm), at |VDS| = vdd/2.",
             "- gm/ID points are read on the falling branch of gm/ID(VGS), above its subthreshold peak "
             "(at VGS = 0; 30 to 42 /V with temperature, see each corner's leakage table).",
             "- Inverters: inv_slvt_2_2 and inv_lvt_2_2 are the project's own (nfin 2 n / 2 p, l = 20 nm; "
             f"at FO4 the slower edge is at most {100 * (fo4_skew - 1):.0f} % slower than the other at any "
             "corner, so 1:1 fins is the balanced ratio); INVx1_ASAP7_75t_R "
             "is the kit cell (rvt, 3/3 fins, with its extracted wiring) for reference. Each delay is the "
             "device under test's 50 %-to-50 % delay with its input driven by a copy of the cell at the same "
             "fanout and its output loaded by N copies, of which one drives N more. The wire-load rows add "
             "cwire*cfac on every output net.",
             "",
             "## Checks (every run)",
             f"- Op-point gm against dID/dVGS of the swept current: worst {100 * worst['gm']:.2f} % where "
             f"ID > 1 uA per fin (limit {100 * GM_REL_TOL:g} %).",
             f"- Op-point Cgg against the AC gate current at |VGS| = |VDS| = vdd/2, 1 GHz: worst "
             f"{100 * worst['cgg']:.2g} % of the six digits ngspice prints (limit {100 * CGG_REL_TOL:g} %).",
             f"- Per-fin ID, gm, Cgg of nfin = 1 against nfin = 4: worst {100 * worst['nfin']:.2g} %, so a "
             "per-fin figure scales linearly with nfin.",
             "- Each DC sweep reached vdd and each transient its stop time; every CSV column is present.",
             "",
             "## Reading the table",
             "Pick gm/ID for the job (5..8: fast switches and current-mode stages; 10..15: amplifier pairs; "
             "15..20: tails and mirrors that need little headroom), then nfin = ID / (ID per fin), "
             "Cgg = nfin * (Cgg per fin), and check VGS and Vdsat against the headroom.",
             ""]
    for c in corners:
        lines += summary_device_lines(c, all_tables[c["name"]])
        lines += summary_delay_lines(c, delays)
    with open(path, "w") as f:
        f.write("\n".join(lines))


# --------------------------------------------------------------------------- main

def run_corner(corner, out_dir, pdk_root, kit_path):
    """All runs of one corner in out_dir/<corner>/; returns ({device: rows}, delay rows, {check: error})."""
    name = corner["name"]
    run_dir = os.path.join(out_dir, name)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(spiceinit_text(pdk_root))
    model = os.path.join(pdk_root, "asap7", "models", "ngspice", MODEL_FILE[corner["process"]])
    if not os.path.isfile(model):
        raise TablesError(f"no model card {model}")
    vdd = corner["vdd"]

    deck = os.path.join(run_dir, "devices.sp")
    with open(deck, "w") as f:
        f.write(device_deck(corner, model, "devices"))
    log = run_ngspice(deck, run_dir, os.path.join(run_dir, "devices.log"))
    figs = read_figures(log, [f"cgg_{k}_{pol}_f" for k in ("op", "ac") for pol in ("nmos", "pmos")])
    checks = {}
    for pol in ("nmos", "pmos"):
        err = relative_error(figs[f"cgg_ac_{pol}_f"], figs[f"cgg_op_{pol}_f"])
        if err > CGG_REL_TOL:
            raise TablesError(f"{pol} at {name}: op-point Cgg and AC gate current differ by {100 * err:.2f} %")
        checks[("cgg", pol, name)] = err
    vstop = int(round(vdd / VGS_STEP)) * VGS_STEP
    tables = {}
    for pol in ("nmos", "pmos"):
        names = [f"@n{inst_tag(d, vk, n)}[{v}]" for d in DEVICES if d.startswith(pol)
                 for vk, _ in vds_points(vdd) for n in NFINS for v in OP_VARS]
        cols = read_wrdata(os.path.join(run_dir, f"devices_{pol}.txt"), ["v-sweep"] + names)
        check_reached(np.abs(cols["v-sweep"]), vstop, f"{pol} DC sweep at {name}")
        for dev in DEVICES:
            if dev.startswith(pol):
                rows = device_table(cols, dev, vdd)
                checks[("gm", dev, name)] = check_gm(rows, dev, name)
                checks[("nfin", dev, name)] = nfin_scaling_error(rows)
                tables[dev] = rows
                write_csv(os.path.join(out_dir, f"{dev}_{name}.csv"), DEVICE_COLUMNS, rows)

    deck = os.path.join(run_dir, "inverters.sp")
    with open(deck, "w") as f:
        f.write(inverter_deck(corner, model, kit_path, "inverters"))
    run_ngspice(deck, run_dir, os.path.join(run_dir, "inverters.log"))
    cw = corner["params"]["cwire"] * corner["params"]["cfac"]
    keys = [(cell, n, wk, wv) for cell in INVERTERS for n in FANOUTS for wk, wv in (("w0", 0.0), ("w1", cw))]
    names = [f"v(a{s}_{c}_{n}_{wk})" for c, n, wk, _ in keys for s in (1, 2)]
    cols = read_wrdata(os.path.join(run_dir, "inverters.txt"), ["time"] + names)
    check_reached(cols["time"], TRAN_STOP, f"inverter transient at {name}", tol=1e-3)
    delays = []
    for cell, n, wk, wv in keys:
        k = f"{cell}_{n}_{wk}".lower()
        try:
            tplh, tphl = inverter_delays(cols["time"], cols[f"v(a1_{k})"], cols[f"v(a2_{k})"], vdd, T_SPLIT)
        except ValueError as e:
            raise TablesError(f"inverter {k} at {name}: {e}") from None
        delays.append([name, cell, n, wv, tplh * 1e12, tphl * 1e12, (tplh + tphl) / 2 * 1e12])
    return tables, delays, checks


def main(argv=None):
    """Sweep every corner of the lock (or --corners), one ngspice run at a time, and write the tables."""
    ap = argparse.ArgumentParser(description="Sweep the ASAP7 device and inverter tables.")
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--limits", default="signoff/lane.limits.toml")
    ap.add_argument("--corners", default="", help="comma-separated subset of the lock's corners")
    args = ap.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TablesError("PDK_ROOT is not set")
    corners = read_corners(args.limits)
    if args.corners:
        want = args.corners.split(",")
        unknown = set(want) - {c["name"] for c in corners}
        if unknown:
            raise TablesError(f"unknown corners {sorted(unknown)}")
        corners = [c for c in corners if c["name"] in want]
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    kit_path = os.path.join(out, "kitcells.sp")
    from dahchord import kitcells
    kitcells.write_cells(kit_path, [c for c, s in INVERTERS.items() if s is None])
    all_tables, delays, checks = {}, [], {}
    for c in corners:                      # one ngspice at a time
        t, d, k = run_corner(c, out, pdk_root, kit_path)
        all_tables[c["name"]] = t
        delays += d
        checks.update(k)
        print(f"tables: corner {c['name']} done", flush=True)
    write_csv(os.path.join(out, "inverter_delay.csv"), DELAY_COLUMNS, delays)
    write_summary(os.path.join(out, "summary.md"), corners, all_tables, delays, checks)
    print(f"tables: wrote {os.path.join(args.out, 'summary.md')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TablesError as e:
        sys.exit(f"tables: FAILED: {e}")
    except (OSError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"tables: FAILED: {type(e).__name__}: {e}")

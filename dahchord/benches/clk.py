"""Clock-path runs at one corner: phase spacings, p0 duty and delay against code, power-up, sweeps.

Every deck is a plain bench in benches/ run through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
its own folder under $SIGNOFF_DIR. The bench's own .control block is replaced by one that writes the
waveforms, and the figures are computed here. Offsets come from dahchord.mismatch with the lane's keys
(xck. for clk_path, xrf.xbias. for rx_bias), so a seed gives the lane's own clock-path offsets. The
recorded sweeps (seeds, crossed corners, power-up) make their own corner headers.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dahchord import mismatch, measure
from dahchord.benches import rx
from dahchord.benches import ngspice
from dahchord.benches.ngspice import SimulationError, corner_env, corner_env_at, run_deck

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
HALF_PERIOD_S = 125e-12            # 4 GHz half period: the nominal phase spacing
CK_PERIOD_S = 250e-12              # 4 GHz forwarded clock
P0_PERIOD_S = 500e-12              # 2 GHz sampler phases
FIT_CODES = (0, 32, 63)            # codes simulated by fit_runs, side by side; the others are interpolated
WORKERS = 2                        # ngspice runs side by side
LEAF_CELLS = ["pad", "rx_term", "rx_bias", "ck_rx", "ck_dly", "ck_div"]


# MEASUREMENTS

def crossings(t, v, level, t_from=0.0, direction=1):
    """Times (s) at which v crosses level going up (direction 1) or down (-1), linearly interpolated,
    after t_from."""
    t = np.asarray(t, float)
    v = direction * (np.asarray(v, float) - level)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise ValueError("a waveform must be two equal finite 1-D arrays")
    idx = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    times = t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return times[times > t_from]


def circular_mean(x, period):
    """Mean of times x taken modulo period, in [0, period)."""
    ang = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(x) / period)))
    return float(ang / (2 * np.pi) * period) % period


def phase_figures(t, vck, phases, vth, t_from, n_min=3):
    """Four-phase figures of the clock path from its waveforms.

    t, vck: time and ckp - ckn at the receive pads; phases: p0, p90, p180, p270; vth: mid-swing.
    Edges after t_from are used, one row per p0 period. Returns
      spacing_s  [4]  mean p0->p90, p90->p180, p180->p270, p270->next p0 rising-edge spacings
      phase_s    [4]  mean p_j edge minus p0 edge minus j * 125 ps (phase_s[0] = 0)
      err_max_s       worst |spacing - 125 ps| and |phase_s| over every period
      duty            p0 high time over its period
      t_p0_s          p0 rising edge after the preceding rising zero crossing of vck, modulo 250 ps
      period_s        mean p0 period
    A divider that does not run at exactly half the clock rate, or too few periods, is an error."""
    e = [crossings(t, p, vth, t_from) for p in phases]
    f0 = crossings(t, phases[0], vth, t_from, -1)
    ref = crossings(t, vck, 0.0, t_from - CK_PERIOD_S)
    rows = []
    for k in range(len(e[0]) - 1):
        start, stop = e[0][k], e[0][k + 1]
        row = [start]
        for j in (1, 2, 3):
            inside = e[j][(e[j] > start) & (e[j] < stop)]
            if len(inside) != 1:
                raise ValueError(f"p{90 * j} has {len(inside)} rising edges in a p0 period")
            row.append(inside[0])
        fall = f0[(f0 > start) & (f0 < stop)]
        if len(fall) != 1:
            raise ValueError("p0 has no single falling edge in its period")
        rows.append(row + [stop, fall[0]])
    if len(rows) < n_min:
        raise ValueError(f"only {len(rows)} whole p0 periods after {t_from:.3g} s")
    r = np.array(rows)
    period = r[:, 4] - r[:, 0]
    if np.max(np.abs(period - P0_PERIOD_S)) > 1e-12:
        raise ValueError(f"p0 period {period.min():.4g}..{period.max():.4g} s, not twice the clock's")
    spacing = np.diff(r[:, :5], axis=1)
    phase = r[:, :4] - r[:, :1] - np.arange(4) * HALF_PERIOD_S
    before = np.array([ref[ref <= s].max() if np.any(ref <= s) else np.nan for s in r[:, 0]])
    if np.any(np.isnan(before)):
        raise ValueError("no clock crossing before a p0 edge")
    return {"spacing_s": spacing.mean(axis=0).tolist(),
            "phase_s": phase.mean(axis=0).tolist(),
            "err_max_s": float(max(np.abs(spacing - HALF_PERIOD_S).max(), np.abs(phase).max())),
            "duty": float(np.mean((r[:, 5] - r[:, 0]) / period)),
            "t_p0_s": circular_mean(r[:, 0] - before, CK_PERIOD_S),
            "period_s": float(period.mean())}


def unwrap_delays(codes, delays, period=CK_PERIOD_S):
    """Delays taken modulo period at increasing codes, unwrapped so that they never fall by more
    than a tenth of a period from one code to the next (the line's delay grows with the code)."""
    out = [float(delays[0])]
    for d in delays[1:]:
        step = (d - out[-1]) % period
        if step > 0.9 * period:
            step -= period
        out.append(out[-1] + step)
    return out


# DECKS

def corner_env_for(run_dir, process, vdd, temp, rfac, cfac, cwire=0.30e-15, seed=1, name=None):
    """ngspice.corner_env_at with this group's cells."""
    cells = [os.path.join(ROOT, "spice", c + ".sp") for c in LEAF_CELLS]
    return corner_env_at(run_dir, cells, process, vdd, temp, rfac, cfac, cwire, seed, name)


def bench_lines(path):
    """A bench deck's lines after its title, up to its own .control block: leaf-cell includes dropped
    (the cells come from the corner's netlist), other includes made absolute."""
    with open(os.path.join(ROOT, path)) as f:
        lines = f.read().splitlines()
    if not lines:
        raise SimulationError(f"empty bench deck {path}")
    out = []
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".control"):
            break
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = m.group(1)
            if re.match(r"^spice/[^/]+\.sp$", inc):
                continue
            line = f".include {os.path.join(ROOT, inc)}"
        out.append(line)
    return out


def set_param(lines, name, value):
    """The deck's `.param name=...` line replaced by the given value; a deck without it is an error."""
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=", re.I)
    hits = [i for i, l in enumerate(lines) if pattern.match(l)]
    if len(hits) != 1:
        raise SimulationError(f"the bench has {len(hits)} '.param {name}' lines, not one")
    lines = list(lines)
    lines[hits[0]] = f".param {name}={value}"
    return lines


def tran_stop(lines):
    """Stop time (s) of the deck's one .tran line."""
    tran = [l for l in lines if l.strip().lower().startswith(".tran")]
    if len(tran) != 1:
        raise SimulationError("the bench must hold one .tran line")
    from dahchord.benches.blocks import spice_number
    return spice_number(tran[0].split()[2])


def netlist_text(env):
    """The leaf cells and the clock-path hierarchy as text, for the mismatch table's device walk."""
    return ngspice.netlist_text(env["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice/hier/clk_path.sp"))


def mismatch_lines(env, seed):
    """alter lines for the clock path (instance xck) and its rx_bias (instance xbias) at this seed,
    drawn with the lane's keys."""
    if seed is None:
        return []
    text = netlist_text(env)
    lines = mismatch.alter_lines(seed, text, "clk_path", "xck", key_prefix="xck.")
    lines += mismatch.alter_lines(seed, text, "rx_bias", "xbias", key_prefix="xrf.xbias.")
    if not lines:
        raise SimulationError("no device of the clock path carries delvtrand")
    return lines


def run_bench(env, bench, tag, params, seed, vectors, step="1p"):
    """Run a bench deck at the corner with params replaced and the seed's offsets; returns the
    wrdata columns (time first) of the named vectors."""
    lines = bench_lines(bench)
    for name, value in params.items():
        lines = set_param(lines, name, value)
    tstop = tran_stop(lines)
    lines = [l for l in lines if not l.strip().lower().startswith((".tran", ".save"))]
    run_dir = os.path.join(env["SIGNOFF_DIR"], tag)
    deck = [f"{os.path.basename(bench)} {tag} at corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + lines

    # Gmin stepping fails on the clock path and source stepping then finds the operating point: going
    # to source stepping at once finds the same one (within a few uV) in 200 iterations, not 3400.
    deck += [rx.SOURCE_STEPPING, ".control"] + mismatch_lines(env, seed)
    deck += [f"tran {step} {tstop:.6g}", "wrdata wave.txt " + " ".join(vectors),
             "let tend = time[length(time)-1]", 'echo "tend = $&tend"', ".endc", ".end"]
    run_deck(run_dir, "bench", "\n".join(deck) + "\n", outputs=["wave.txt"], tstop=tstop)
    return measure.read_wrdata(os.path.join(run_dir, "wave.txt"), len(vectors))


PHASE_VECTORS = ["v(ckp)-v(ckn)", "v(p0)", "v(p90)", "v(p180)", "v(p270)"]


def clock_path_at(env, code, seed=1, t_from=3.0e-9):
    """Phase figures of benches/clk_path.sp at one code and seed (None: no mismatch)."""
    tag = f"clk_path_c{code}_s{seed}"
    cols = run_bench(env, "benches/clk_path.sp", tag, {"code": code}, seed, PHASE_VECTORS)
    t, vck, *ph = cols
    try:
        return phase_figures(t, vck, ph, float(env["SIGNOFF_VDD"]) / 2, t_from)
    except ValueError as exc:
        raise SimulationError(f"clock path at code {code}, seed {seed}: {exc}") from exc


def fit_runs(env, seed=1):
    """Clock-path figures for the model: p0 delay per code (simulated at FIT_CODES and interpolated
    linearly in between), per-phase offsets and p0 duty (means over the simulated codes)."""
    with ThreadPoolExecutor(max_workers=len(FIT_CODES)) as pool:
        res = list(pool.map(lambda c: clock_path_at(env, c, seed), FIT_CODES))
    delays = unwrap_delays(FIT_CODES, [r["t_p0_s"] for r in res])
    t_p0 = np.interp(np.arange(64), FIT_CODES, delays)
    phase = np.mean([r["phase_s"] for r in res], axis=0)
    return {"t_p0_s": [float(x) for x in t_p0],
            "phase_s": [float(x) for x in phase],
            "duty": float(np.mean([r["duty"] for r in res])),
            "codes_simulated": list(FIT_CODES),
            "err_max_s": float(max(r["err_max_s"] for r in res)),
            "by_code": {str(c): r for c, r in zip(FIT_CODES, res)}}


# POWER-UP

def settle_time(t, v, rel_tol=0.01, t_final=2e-9):
    """Time (s) after which v stays within rel_tol of its final value, the mean of its last t_final."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    tail = t >= t[-1] - t_final
    if tail.sum() < 2 or t[-1] - t[0] < 2 * t_final:
        raise ValueError("the waveform is too short to have a final value")
    final = float(np.mean(v[tail]))
    if final == 0:
        raise ValueError("the final value is zero: no relative band")
    outside = np.nonzero(np.abs(v - final) > rel_tol * abs(final))[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1 or t[last + 1] > t[-1] - t_final:
        raise ValueError("the waveform has not settled before its final stretch")
    return float(t[last + 1])


def cycles_to_lock(t, p0, vth, t_release, tol=1e-12, n_check=5):
    """Whole p0 periods after reset release before every later period is 500 ps within tol.

    The count starts at the first p0 rising edge after t_release; at least n_check good periods must
    follow, or the divider is not shown to run, which is an error."""
    edges = crossings(t, p0, vth, t_release)
    if len(edges) < n_check + 1:
        raise ValueError(f"only {len(edges)} p0 rising edges after release")
    period = np.diff(edges)
    bad = np.nonzero(np.abs(period - P0_PERIOD_S) > tol)[0]
    first_good = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(period) - first_good < n_check:
        raise ValueError(f"fewer than {n_check} periods of 500 ps at the end of the run")
    return first_good


def phase_events(t, phases, vth, t_from=None):
    """Digital trace of the phases: a list of (time, states) at time t_from (or t[0]) and at every
    later crossing of vth by any phase, states being 0/1 per phase in order."""
    t = np.asarray(t, float)
    t0 = float(t[0]) if t_from is None else float(t_from)
    events = []
    for j, v in enumerate(phases):
        events += [(float(x), j, 1) for x in crossings(t, v, vth, t0)]
        events += [(float(x), j, 0) for x in crossings(t, v, vth, t0, -1)]
    events.sort()
    k0 = int(np.searchsorted(t, t0))
    state = [int(np.asarray(v)[min(k0, len(t) - 1)] > vth) for v in phases]
    rows = [(t0, tuple(state))]
    for time, j, level in events:
        if state[j] == level:
            raise ValueError(f"phase {j} crosses the same way twice at {time:.4g} s")
        state[j] = level
        rows.append((time, tuple(state)))
    return rows


def write_phase_csv(path, rows, comment):
    """rows from phase_events as CSV: a comment line, then time_s,p0,p90,p180,p270."""
    with open(path, "w") as f:
        f.write(f"# {comment}\n")
        f.write("time_s,p0,p90,p180,p270\n")
        for time, states in rows:
            f.write(f"{time:.6e}," + ",".join(str(s) for s in states) + "\n")


POWERUP_VECTORS = ["v(vbn)", "v(rst)", "v(p0)", "v(p90)", "v(p180)", "v(p270)"]
T_RELEASE_S = 25e-9


def powerup_at(env, early=0, seed=1, csv_path=None, csv_comment=""):
    """benches/clk_powerup.sp at the corner: rx_bias settling, p0 periods to lock after release."""
    tag = f"clk_powerup_e{early}_s{seed}"
    cols = run_bench(env, "benches/clk_powerup.sp", tag, {"early": early, "trel": f"{T_RELEASE_S:.3g}"},
                     seed, POWERUP_VECTORS, step="2p")
    t, vbn, rst, *ph = cols
    vth = float(env["SIGNOFF_VDD"]) / 2
    try:
        released = crossings(t, rst, vth, T_RELEASE_S - 1e-9, -1)
        if len(released) != 1:
            raise ValueError("reset is not released once at the end of the bias wait")
        out = {"bias_settle_s": settle_time(t, vbn),
               "cycles_to_lock": cycles_to_lock(t, ph[0], vth, released[0]),
               "t_release_s": float(released[0])}
        rows = phase_events(t, ph, vth)
        out["phase_changes"] = len(rows) - 1
        if csv_path:
            write_phase_csv(csv_path, rows, csv_comment)
    except ValueError as exc:
        raise SimulationError(f"power-up at corner {env['SIGNOFF_CORNER']}, early={early}: {exc}") from exc
    return out


# PLAIN BENCHES AT A CORNER

def run_plain(env, bench, tag, tstop_figure):
    """A bench deck as written (its own .control block) at the corner: its printed figures, every one
    a number."""
    figures = rx.run_plain(env, bench, tag, tstop_figure)
    bad = [k for k, v in figures.items() if not np.isfinite(v)]
    if bad:
        raise SimulationError(f"{bench} at {env['SIGNOFF_CORNER']}: {bad[0]} is not a number")
    return figures


# DELAY LINE

def delay_line_dnl(delays):
    """Largest |step / LSB - 1| of a delay line, delays (s) in code order, LSB = range / (codes - 1)."""
    d = np.asarray(delays, float)
    if d.ndim != 1 or len(d) < 3 or not np.all(np.isfinite(d)):
        raise ValueError("a delay line needs three or more finite delays")
    lsb = (d[-1] - d[0]) / (len(d) - 1)
    if lsb <= 0:
        raise ValueError("the delay line's range is not positive")
    return float(np.max(np.abs(np.diff(d) / lsb - 1)))


DL_INSTANCES = (("rx_bias", "xbias", "xrf.xbias."), ("ck_dly", "xdl", "xck.xdl."), ("ck_div", "xdv", "xck.xdv."))
DL_DRAWS = {"bias": DL_INSTANCES[:1], "all": DL_INSTANCES}


def delay_line_alter(env, seed, draws="all"):
    """alter lines for benches/ck_dly.sp at this seed, drawn with the lane's keys: rx_bias only
    (draws 'bias') or rx_bias, ck_dly and ck_div ('all'); an instance without a drawn device is an
    error."""
    if seed is None:
        return []
    text = netlist_text(env)
    lines = []
    for cell, inst, key in DL_DRAWS[draws]:
        drawn = mismatch.alter_lines(seed, text, cell, inst, key_prefix=key)
        if not drawn:
            raise SimulationError(f"no device of {cell} carries delvtrand")
        lines += drawn
    return lines


def delay_line_scan_part(env, body, kit, codes, part, seed, alter, draws=None):
    """Rise and fall delays (s) of `codes` in one scan run with the seed's offsets (the blocks bench's
    scan), in a run folder named by the seed and by draws if given. With mismatch the ss 0 C operating
    point can fail under source stepping alone (node xbias.vref); ngspice's own gmin stepping then
    finds it, so each method is tried with both."""
    from dahchord.benches import blocks
    tag = ("ck_dly" if seed is None else f"ck_dly_s{seed}") + (f"_{draws}" if draws and seed is not None else "")
    tag += "_ends" if codes == [0, 63] else ""
    return blocks.run_ck_dly_scan(env, body, kit, codes, float(env["SIGNOFF_VDD"]), part,
                                  run_dir=os.path.join(env["SIGNOFF_DIR"], tag, f"scan{part}"), alter=alter,
                                  op_options=(blocks.DL_OP_OPTIONS, ""), label=f", seed {seed}")


def delay_line_figures(dl, seed=None):
    """Range, steps and DNL of stitched rise and fall delays, the worse of the two, with the code
    and edge of the largest step."""
    steps = {edge: np.diff(dl[edge]) for edge in ("rise", "fall")}
    edge = max(steps, key=lambda e: steps[e].max())
    return {"seed": seed,
            "dl_range_ps": min(dl[e][-1] - dl[e][0] for e in steps) * 1e12,
            "dl_step_max_ps": float(steps[edge].max()) * 1e12,
            "dl_step_max_code": int(np.argmax(steps[edge])) + 1, "dl_step_max_edge": edge,
            "dl_step_min_ps": min(float(steps[e].min()) for e in steps) * 1e12,
            "dl_dnl_max_lsb": max(delay_line_dnl(dl["rise"]), delay_line_dnl(dl["fall"]))}


DL_EARLY_EDGES = {"Vs s 0 pulse(0 {vdd} 20p ": "Vs s 0 pulse(0 {vdd} 0 ",
                  "Vsb sb 0 pulse({vdd} 0 20p ": "Vsb sb 0 pulse({vdd} 0 0 "}


def early_edges(body):
    """The bench's clock sources 20 ps earlier. The scan times each code on the first edge 100 ps or
    more after the code switch, within 750 ps: with i rising 45 ps after the switch that is the edge at
    295 ps, and a rising delay over about 455 ps (ss 0 C, code 63, with bias draws that lower the
    current) is lost. At 25 ps it is the edge at 275 ps, so up to about 475 ps fits; the falling edge
    at 150 ps then reads code 4 at ss 0 C 0.27 ps short, the decoder not quite settled."""
    out = list(body)
    for old, new in DL_EARLY_EDGES.items():
        hits = [i for i, l in enumerate(out) if l.startswith(old)]
        if len(hits) != 1:
            raise SimulationError(f"benches/ck_dly.sp has no single line starting {old!r}")
        out[hits[0]] = new + out[hits[0]][len(old):]
    return out


def delay_line_runs(jobs, ends=False, draws="all"):
    """Delay-line figures of benches/ck_dly.sp for each (env, seed) or (env, seed, draws) job (seed
    None: no mismatch; draws as delay_line_alter, else the argument), every scan part of every job run
    side by side in WORKERS threads, with the clock edges of early_edges. With ends, one run a job
    scans codes 0 and 63 only, for the range."""
    from dahchord.benches import blocks
    body, kit = blocks.bench_body(os.path.join(ROOT, "benches/ck_dly.sp"), "kitcells.sp")
    body = early_edges(body)
    parts = [[0, 63]] if ends else blocks.scan_parts()
    jobs = [tuple(job) + (draws,) * (3 - len(job)) for job in jobs]
    alters = [delay_line_alter(env, seed, how) for env, seed, how in jobs]
    tasks = [(j, p) for j in range(len(jobs)) for p in range(len(parts))]

    def one(task):
        j, p = task
        env, seed, how = jobs[j]
        tag = None if how == "bias" else how
        return delay_line_scan_part(env, body, kit, parts[p], p, seed, alters[j], tag)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        res = list(pool.map(one, tasks))
    out = []
    for j, (env, seed, how) in enumerate(jobs):
        scans = res[j * len(parts):(j + 1) * len(parts)]
        dl = {e: blocks.stitch_scans([r[e] for r in scans]) for e in ("rise", "fall")}
        if ends:
            out.append({"seed": seed, "dl_range_ps": min(dl[e][-1] - dl[e][0] for e in dl) * 1e12})
            continue
        out.append({**delay_line_figures(dl, seed),
                    "rise_ps": [round(x * 1e12, 3) for x in dl["rise"]],
                    "fall_ps": [round(x * 1e12, 3) for x in dl["fall"]]})
    return out


def delay_line_rows(env, seed=None):
    """Range, steps and DNL of benches/ck_dly.sp at the corner and seed, scanned as in the blocks
    bench."""
    return delay_line_runs([(env, seed)])[0]


# SWEEPS

LOCKED = ngspice.LOCKED_CORNERS
CROSSED = ngspice.CROSSED_CORNERS
TEMP_ENDS = {"ss_100c": ("ss", 0.665, 100, 1.15, 1.10), "ss_0c": ("ss", 0.665, 0, 1.15, 1.10),
             "ff_0c": ("ff", 0.735, 0, 0.85, 0.90), "ff_100c": ("ff", 0.735, 100, 0.85, 0.90)}
PHASE_ERR_MAX_S = 4e-12
DL_LIMITS = {"dl_range_ps": (125.0, None), "dl_step_max_ps": (None, 8.0), "dl_step_min_ps": (0.0, None)}
DL_DNL_BUDGET_LSB = 0.3            # the plan's budget, not a locked row
# The recorded mismatch sweep: the line's own and its bias's draws at seeds 1 to 5 at both temperature
# ends of ss and at ff 100 C, and A1's case (ss 0 C, seed 13, bias draws only).
DL_MISMATCH_JOBS = ([(c, s, "all") for c in ("ss_0c", "ss", "ff_100c") for s in (1, 2, 3, 4, 5)]
                    + [("ss_0c", 13, "bias")])


def delay_line_misses(row, keys=tuple(DL_LIMITS)):
    """The delay-line figures of one corner that miss the locked rows' bars, as text."""
    out = []
    for key in keys:
        least, most = DL_LIMITS[key]
        if key not in row or not np.isfinite(row[key]):
            out.append(f"{key} missing")
        elif least is not None and row[key] < least:
            out.append(f"{key} {row[key]:.2f} < {least:g}")
        elif most is not None and row[key] > most:
            out.append(f"{key} {row[key]:.2f} > {most:g}")
    return out


def env_named(out, name, spec, seed=1):
    process, vdd, temp, rfac, cfac = spec
    return corner_env_for(os.path.join(out, name), process, vdd, temp, rfac, cfac, seed=seed, name=name)


def sweep_seeds(out, corners, seeds, codes):
    """Clock path at each corner, seed and code: worst phase error, spacings, duty."""
    jobs = [(c, s, k) for c in corners for s in seeds for k in codes]
    envs = {c: env_named(out, c, LOCKED[c]) for c in corners}

    def one(job):
        c, s, k = job
        try:
            return job, clock_path_at(envs[c], k, s)
        except SimulationError as exc:
            return job, exc
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        res = list(pool.map(one, jobs))
    rows = []
    for (c, s, k), r in res:
        if isinstance(r, SimulationError):
            rows.append({"corner": c, "seed": s, "code": k, "failed": str(r), "met": False})
            continue
        rows.append({"corner": c, "seed": s, "code": k, "err_max_ps": r["err_max_s"] * 1e12,
                     "spacing_ps": [x * 1e12 for x in r["spacing_s"]], "duty": r["duty"],
                     "t_p0_ps": r["t_p0_s"] * 1e12, "met": r["err_max_s"] <= PHASE_ERR_MAX_S})
    return rows


def sweep_crossed(out, corners, with_delay_line=True):
    """The clock blocks' own benches at the crossed corners: ck_rx, ck_div, rx_bias and the delay
    line's range and steps (one run a code, as the blocks bench)."""
    rows = {}
    for name in corners:
        env = env_named(out, name, CROSSED[name])
        r = {}
        r.update(run_plain(env, "benches/ck_rx.sp", "ck_rx", "rx_tstop_ns"))
        r.update(run_plain(env, "benches/ck_div.sp", "ck_div", "div_tstop_ns"))
        r.update(run_plain(env, "benches/rx_bias.sp", "rx_bias", "bias_tran_end_ps"))
        if with_delay_line:
            r.update(delay_line_rows(env))
        rows[name] = r
        print(name, json.dumps(r), flush=True)
    return rows


def sampling_drift(at_cold, at_hot):
    """Drift of the sampling instant from 0 to 100 C at one code: p0's delay after the clock's zero
    crossing, hot minus cold (s), and the worst change of any phase's offset from p0 (s)."""
    d_p0 = at_hot["t_p0_s"] - at_cold["t_p0_s"]
    d_phase = max(abs(h - c) for h, c in zip(at_hot["phase_s"], at_cold["phase_s"]))
    return {"p0_drift_s": float(d_p0), "phase_drift_max_s": float(d_phase)}


def sweep_drift(out, codes):
    """The clock path at each process's trained code at 0 and 100 C (seed 1): the sampling instant's
    drift over the swing. codes maps process to its trained delay code."""
    jobs = [(proc, temp) for proc in codes for temp in ("0c", "100c")]

    def one(job):
        proc, temp = job
        env = env_named(out, f"{proc}_{temp}", TEMP_ENDS[f"{proc}_{temp}"])
        return job, clock_path_at(env, codes[proc], 1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        res = dict(pool.map(one, jobs))
    rows = {}
    for proc, code in codes.items():
        rows[proc] = {"code": code, **sampling_drift(res[(proc, "0c")], res[(proc, "100c")]),
                      "t_p0_cold_s": res[(proc, "0c")]["t_p0_s"], "t_p0_hot_s": res[(proc, "100c")]["t_p0_s"]}
    return rows


def sweep_powerup(out, corners, csv_corner="ss_100c", csv_path=None):
    """Power-up at both temperature ends: normal release at every corner, early release and a reset
    pulse at the first; the phase trace of csv_corner's normal run goes to csv_path."""
    jobs = [(c, 0) for c in corners] + [(corners[0], 1)]

    def one(job):
        c, early = job
        env = env_named(out, c, TEMP_ENDS[c])
        path = csv_path if (c == csv_corner and early == 0) else None
        comment = ("generated by python3 -m dahchord.benches.clk powerup (benches/clk_powerup.sp, "
                   f"corner {c}, seed 1, delay code 0, ck_div released at {T_RELEASE_S * 1e9:g} ns); "
                   "phases at mid-swing as 0/1, one row at every change")
        return job, powerup_at(env, early, 1, path, comment)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [{"corner": c, "early": e, **r} for (c, e), r in pool.map(one, jobs)]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m dahchord.benches.clk")
    ap.add_argument("what", choices=["seeds", "crossed", "powerup", "delayline", "dl-mismatch", "drift", "jump"])
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default="")
    ap.add_argument("--seeds", default="1,2,3,4,5")
    ap.add_argument("--codes", default="0,32,63")
    ap.add_argument("--no-delay-line", action="store_true")
    ap.add_argument("--ends", action="store_true")
    ap.add_argument("--draws", choices=sorted(DL_DRAWS), default="bias")
    ap.add_argument("--csv", default="")
    ap.add_argument("--workers", type=int, default=WORKERS)
    ap.add_argument("--step", type=int, default=64)
    ap.add_argument("--shifts", default=",".join(f"{x:g}" for x in JUMP_SHIFTS_PS))
    a = ap.parse_args(argv)
    globals()["WORKERS"] = a.workers
    os.makedirs(a.out, exist_ok=True)
    try:
        if a.what == "seeds":
            corners = a.corners.split(",") if a.corners else ["ss", "ff"]
            rows = sweep_seeds(a.out, corners, [int(s) for s in a.seeds.split(",")],
                               [int(c) for c in a.codes.split(",")])
            for r in rows:
                if "failed" in r:
                    print(f"{r['corner']} seed {r['seed']} code {r['code']:2d}: FAILED {r['failed']}")
                    continue
                print(f"{r['corner']} seed {r['seed']} code {r['code']:2d}: worst phase error "
                      f"{r['err_max_ps']:.2f} ps, spacings " + " ".join(f"{x:.2f}" for x in r["spacing_ps"])
                      + f", p0 duty {100 * r['duty']:.2f} %" + ("" if r["met"] else "  MISSED"))
            ok = all(r["met"] for r in rows)
        elif a.what in ("delayline", "dl-mismatch"):
            if a.what == "delayline":
                seeds = [None if s == "none" else int(s) for s in a.seeds.split(",")]
                jobs = [(name, seed, a.draws) for name in a.corners.split(",") for seed in seeds]
            else:
                jobs = list(DL_MISMATCH_JOBS)
            names = list(dict.fromkeys(name for name, _, _ in jobs))
            envs = {name: env_named(a.out, name, LOCKED.get(name) or CROSSED[name]) for name in names}
            figures = delay_line_runs([(envs[name], seed, how) for name, seed, how in jobs], a.ends)
            keys = ["dl_range_ps"] if a.ends else list(DL_LIMITS)
            rows = {name: [] for name in names}
            for (name, seed, how), r in zip(jobs, figures):
                rows[name].append({**r, "draws": how if seed is not None else "none"})
                misses = delay_line_misses(r, keys)
                shown = {k: v for k, v in r.items() if k not in ("rise_ps", "fall_ps")}
                dnl = "" if a.ends else (f", DNL {r['dl_dnl_max_lsb']:.2f} LSB "
                                         + ("within" if r["dl_dnl_max_lsb"] <= DL_DNL_BUDGET_LSB else "over")
                                         + f" the {DL_DNL_BUDGET_LSB:g} LSB budget")
                print(name, f"seed {seed}", f"draws {how if seed is not None else 'none'}", json.dumps(shown),
                      ("MISSED " + ", ".join(misses) if misses else "met") + dnl, flush=True)
            ok = not any(delay_line_misses(r, keys) for runs in rows.values() for r in runs)
        elif a.what == "drift":
            codes = dict((c.split(":")[0], int(c.split(":")[1])) for c in a.codes.split(","))
            rows = sweep_drift(a.out, codes)
            for proc, r in rows.items():
                print(f"{proc} code {r['code']}: p0 moves {r['p0_drift_s'] * 1e12:+.2f} ps from 0 to 100 C, "
                      f"phase offsets by at most {r['phase_drift_max_s'] * 1e12:.2f} ps")
            ok = True
        elif a.what == "jump":
            corners = a.corners.split(",") if a.corners else list(JUMP_TARGETS)
            targets = dict(JUMP_TARGETS)
            if ":" in a.codes:
                targets.update((c.split(":")[0], int(c.split(":")[1])) for c in a.codes.split(","))
            shifts = [float(x) * 1e-12 for x in a.shifts.split(",")]
            rows = sweep_jump(a.out, corners, targets, a.step, shifts)
            for name, runs in rows.items():
                for r in runs:
                    print(f"{name} code {r['code_from']} to {r['code_to']}, {r['step']} a word clock, at "
                          f"{r['t_jump_s'] * 1e9:.4g} ns: p0 edges after the jump {r['edges_counted']} of "
                          f"{r['edges_expected']}, periods {r['period_min_s'] * 1e12:.1f} to "
                          f"{r['period_max_s'] * 1e12:.1f} ps, shortest pulse {r['pulse_min_s'] * 1e12:.1f} ps, "
                          f"{r['event'] if r['event'] != 'none' else 'no pulse swallowed or doubled'}, "
                          f"p0 phase against the held run {r['phase_move_ui']:+.3f} UI "
                          f"(lead {r['lead_before_s'] * 1e12:+.1f} ps before, {r['lead_after_s'] * 1e12:+.2f} ps after), "
                          f"phase error after {r['phase_err_after_s'] * 1e12:.2f} ps, shortest dk pulse "
                          f"{r['dk_pulse_min_s'] * 1e12:.1f} ps", flush=True)
            ok = all(r["event"] == "none" for runs in rows.values() for r in runs)
        elif a.what == "crossed":
            corners = a.corners.split(",") if a.corners else list(CROSSED)
            rows = sweep_crossed(a.out, corners, not a.no_delay_line)
            ok = True
        else:
            corners = a.corners.split(",") if a.corners else list(TEMP_ENDS)
            rows = sweep_powerup(a.out, corners, csv_path=a.csv or None)
            for r in rows:
                print(f"{r['corner']} {'early release, reset pulse' if r['early'] else 'release after bias wait'}: "
                      f"rx_bias settles in {r['bias_settle_s'] * 1e9:.1f} ns, p0 at 500 ps after "
                      f"{r['cycles_to_lock']} periods")
            ok = all(r["cycles_to_lock"] <= 10 for r in rows)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"clk: FAILED: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(a.out, f"{a.what}.json"), "w") as f:
        json.dump(rows, f, indent=1)
    return 0 if ok else 1


# CODE JUMP

JUMP_TARGETS = {"ss": 21, "ff": 19}    # trained codes of the last CI run
JUMP_FROM = 63
T_JUMP_S = 4e-9
JUMP_SHIFTS_PS = (0, 62.5, 125, 187.5, 250, 312.5, 375, 437.5)   # jump instants over one p0 period
WORD_S = 2e-9
JUMP_SETTLE_S = 3e-9                   # from the last code step to the first compared p0 edge
JUMP_TAIL_S = 3e-9                     # compared stretch after the settling time
JUMP_TOL_S = 2e-12
JUMP_VECTORS = ["v(ckp)-v(ckn)", "v(p0)", "v(p90)", "v(p180)", "v(p270)", "v(rst)", "v(xck.dk)"]


def pulse_widths(t, v, vth, t_from, t_to):
    """High and low times (s) of v between t_from and t_to, each from one crossing to the next."""
    edges = sorted([(x, 1) for x in crossings(t, v, vth, t_from)] +
                   [(x, -1) for x in crossings(t, v, vth, t_from, -1)])
    edges = [e for e in edges if e[0] <= t_to]
    return np.diff([e[0] for e in edges])


def jump_figures(t, p0, t_ref, p0_ref, vth, t_jump, t_last_step, t_check=2e-9,
                 settle=JUMP_SETTLE_S, tol=JUMP_TOL_S):
    """p0 of a run whose delay code moves from t_jump to t_last_step, against a reference run held at
    the final code from the start. ck_div starts on the same clock edge in both runs, so their p0
    rising edges pair by index. Returns
      lead_before_s    jump-run p0 edge minus the reference's, steady, before the jump
      lead_after_s     the same, settle after the last step
      move_ui          lead_after in UI of 125 ps: 0 none, +2 one clock pulse lost, +4 one p0 pulse lost
      phase_move_ui    p0 phase modulo 500 ps against the reference's, in UI, in [-1, 3)
      edges_counted    jump-run p0 edges after t_jump up to 125 ps after the reference's last but one
      edges_expected   the reference's edges of the same indices
      period_min_s, period_max_s, pulse_min_s
                       jump-run p0 periods and shortest high or low time from 1 ns before t_jump to
                       settle after the last step
      event            'none', 'swallowed' or 'doubled'
    A reference p0 off 500 ps, a lead that is not steady before the jump or after settling, a lead
    that settles onto no whole clock period, or too few edges is an error."""
    e = crossings(t, p0, vth)
    r = crossings(t_ref, p0_ref, vth)
    t_settled = t_last_step + settle
    if len(r) < 2 or r[-2] < t_settled or len(e) < 2:
        raise ValueError("too few p0 edges after the settling time")
    steady = r[r >= t_check]
    if len(steady) < 4 or np.max(np.abs(np.diff(steady) - P0_PERIOD_S)) > tol:
        raise ValueError("the reference p0 does not run steadily at 500 ps")
    n = min(len(e), len(r))
    before = [k for k in range(n) if r[k] >= t_check and e[k] <= t_jump]
    after = [k for k in range(n) if r[k] >= t_settled]
    if len(before) < 3 or len(after) < 3:
        raise ValueError(f"{len(before)} p0 edges before the jump and {len(after)} after settling, "
                         "not three each")
    lead_before = e[before] - r[before]
    lead_after = e[after] - r[after]
    for name, lead in (("before the jump", lead_before), ("after the jump", lead_after)):
        if np.ptp(lead) > 2 * tol:
            raise ValueError(f"p0 against the reference moves by {np.ptp(lead) * 1e12:.2f} ps {name}")
    lead = float(np.mean(lead_after))
    clock_periods = int(np.round(lead / CK_PERIOD_S))
    if abs(lead - clock_periods * CK_PERIOD_S) > 20e-12:
        raise ValueError(f"p0 settles {lead * 1e12:.1f} ps from the reference, no whole clock period")

    # EDGE COUNT
    k0 = int(np.nonzero(e > t_jump)[0][0]) if np.any(e > t_jump) else len(e)
    last = len(r) - 2
    t_end = r[last] + HALF_PERIOD_S
    counted = int(np.sum((e > t_jump) & (e <= t_end)))
    expected = last - k0 + 1

    # AROUND THE JUMP
    near = e[(e >= t_jump - 1e-9) & (e <= t_settled + P0_PERIOD_S)]
    if len(near) < 2:
        raise ValueError("no p0 period around the jump")
    periods = np.diff(near)
    widths = pulse_widths(t, p0, vth, t_jump - 1e-9, t_settled)
    if len(widths) < 2:
        raise ValueError("no p0 pulse around the jump")
    if clock_periods > 0 or counted < expected:
        event = "swallowed"
    elif clock_periods < 0 or counted > expected:
        event = "doubled"
    else:
        event = "none"
    phase = lead - P0_PERIOD_S * np.floor((lead + HALF_PERIOD_S) / P0_PERIOD_S)
    return {"lead_before_s": float(np.mean(lead_before)), "lead_after_s": lead,
            "move_ui": lead / HALF_PERIOD_S, "phase_move_ui": float(phase / HALF_PERIOD_S),
            "edges_counted": counted, "edges_expected": expected,
            "period_min_s": float(periods.min()), "period_max_s": float(periods.max()),
            "pulse_min_s": float(widths.min()), "event": event}


def jump_bench(env, tstop):
    """benches/clk_jump.sp, or a copy in the corner's folder with a longer .tran for stepped codes."""
    bench = "benches/clk_jump.sp"
    with open(os.path.join(ROOT, bench)) as f:
        lines = f.read().splitlines()
    if tstop <= tran_stop(lines) * (1 + 1e-9):
        return bench
    lines = [f".tran 1p {tstop * 1e9:.6g}n" if l.strip().lower().startswith(".tran") else l for l in lines]
    path = os.path.join(env["SIGNOFF_DIR"], f"clk_jump_{tstop * 1e12:.0f}p.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def jump_run(env, code_from, code_to, step, t_jump, tstop, seed):
    """Waveforms of the jump bench (time, clock, phases, dk), after a check that ck_div leaves reset
    before the first edge out of the delay line."""
    tag = f"clk_jump_{code_from}to{code_to}_step{step}_at{t_jump * 1e12:.0f}p_s{seed}"
    params = {"code_from": code_from, "code_to": code_to, "step": step, "tjump": f"{t_jump * 1e12:.1f}p"}
    t, vck, *rest = run_bench(env, jump_bench(env, tstop), tag, params, seed, JUMP_VECTORS)
    phases, rst, dk = rest[:4], rest[4], rest[5]
    vth = float(env["SIGNOFF_VDD"]) / 2
    release = crossings(t, rst, vth, direction=-1)
    first_dk = np.r_[crossings(t, dk, vth), crossings(t, dk, vth, direction=-1)]
    if len(release) != 1 or len(first_dk) == 0 or first_dk.min() <= release[0]:
        raise SimulationError(f"{tag}: ck_div does not leave reset before the first delay-line edge")
    return t, vck, phases, dk


def code_jump_at(env, code_to, code_from=JUMP_FROM, step=64, shifts=(0.0,), seed=1):
    """The jump from code_from to code_to (step codes a word clock) at T_JUMP_S plus each shift,
    against a run held at code_to: jump_figures, and the phase figures once settled."""
    if code_to == code_from:
        raise SimulationError(f"a code jump from {code_from} to itself")
    steps = -(-abs(code_to - code_from) // step)
    t_last = T_JUMP_S + max(shifts) + (steps - 1) * WORD_S
    tstop = t_last + JUMP_SETTLE_S + JUMP_TAIL_S
    vth = float(env["SIGNOFF_VDD"]) / 2
    jobs = [None] + list(shifts)

    def one(shift):
        if shift is None:
            return jump_run(env, code_to, code_to, step, T_JUMP_S, tstop, seed)
        return jump_run(env, code_from, code_to, step, T_JUMP_S + shift, tstop, seed)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(one, jobs))
    t_ref, _, ph_ref, _ = runs[0]
    out = []
    for shift, (t, vck, ph, dk) in zip(shifts, runs[1:]):
        t_jump = T_JUMP_S + shift
        t_settled = t_jump + (steps - 1) * WORD_S + JUMP_SETTLE_S
        try:
            r = jump_figures(t, ph[0], t_ref, ph_ref[0], vth, t_jump, t_jump + (steps - 1) * WORD_S)
            r["phase_err_after_s"] = phase_figures(t, vck, ph, vth, t_settled)["err_max_s"]
            r["dk_pulse_min_s"] = float(pulse_widths(t, dk, vth, t_jump - 1e-9, t_settled).min())
        except ValueError as exc:
            raise SimulationError(f"code jump {code_from} to {code_to} at {t_jump * 1e9:.4g} ns: {exc}") from exc
        out.append({"code_from": code_from, "code_to": code_to, "step": step, "t_jump_s": t_jump,
                    "seed": seed, **r})
    return out


def sweep_jump(out, corners, targets, step=64, shifts=(0.0,)):
    """code_jump_at at each corner with its trained code, seed 1."""
    rows = {}
    for name in corners:
        env = env_named(out, name, LOCKED[name])
        rows[name] = code_jump_at(env, targets[name], step=step, shifts=shifts)
    return rows


if __name__ == "__main__":
    sys.exit(main())

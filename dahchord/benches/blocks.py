import os
import re
import sys

import numpy as np
from concurrent.futures import ThreadPoolExecutor

from dahchord import kitcells, measure, stateye
from dahchord.cost import Meter
from dahchord.benches import codes as chain
from dahchord.benches import rx, tx
from dahchord.benches.ngspice import SimulationError, corner_env, run_deck, spice_number

F_RL_MAX_HZ = 4e9
N_CODES = 64
UNTRIMMED_CODE = 32
LEVELS = ["p1", "p13", "m13", "m1"]  # +1, +1/3, -1/3, -1


def fail(msg):
    print(f"blocks: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def bench_body(path, kit_path):
    """The lines of a bench deck to run under the corner's header and netlist.

    The title line goes (the composed deck has its own), `.include spice/<cell>.sp` goes (the cells come
    from $SIGNOFF_NETLIST), the run-time kit-cell copy is named by its path in the run folder, and
    other relative includes are made absolute.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"missing bench deck {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise SimulationError(f"empty bench deck {path}")
    body, kit = [], set()
    for line in lines[1:]:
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
        kit.update(re.findall(r"\b\w+_ASAP7_75t_(?:R|L|SL)\b", line))
        body.append(line)
    return body, sorted(kit)


def run_bench(env, deck_path, outputs, edit=None):
    """Run a bench deck at the corner in its own folder, its lines passed through edit if given;
    return the folder."""
    name = os.path.splitext(os.path.basename(deck_path))[0]
    run_dir = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(run_dir, exist_ok=True)
    kit_path = os.path.join(run_dir, "kitcells.sp")
    body, kit = bench_body(deck_path, kit_path)
    if edit:
        body = edit(body)
    if kit:
        kitcells.write_cells(kit_path, kit)
    deck = [f"{name} at corner {env['SIGNOFF_CORNER']} (blocks bench)",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"] + body
    run_deck(run_dir, name, "\n".join(deck) + "\n", outputs=outputs)
    return run_dir


INTEGRATION_METHODS = ("trap", "gear")
DL_STEP = "1p"            # largest step: at the bench's 2 ps some codes stop ('timestep too small')
DL_PARTS = 4              # the 64 codes scanned in this many runs side by side (one ngspice thread each)
DL_T_FIRST_S = 1.25e-9    # a scan's first code is held as long as a one-code run: its third edge is settled
DL_T_CODE_S = 750e-12     # every further code is held three input periods
DL_SETTLE_S = 100e-12     # an input edge launched this long after a code change sees the new code only
DL_T_BIT_S = 10e-12       # code-bit edge
DL_RSHUNT = 1e9           # at ss 0 C the operating point at code 0 failed with 1e10 (node xbias.vref)
DL_OP_OPTIONS = "noopiter gminsteps=0"  # source stepping alone: the same op point, a tenth of the iterations


def code_switch_times(n_codes):
    """Start of each code of a scan (s): the first at 0, held DL_T_FIRST_S, the rest DL_T_CODE_S each."""
    return [0.0] + [DL_T_FIRST_S + (j - 1) * DL_T_CODE_S for j in range(1, n_codes)]


def code_bit_pwl(codes, bit, vdd_expr="{vdd}"):
    """PWL points of one code bit over a scan: 0 or vdd, each change a DL_T_BIT_S ramp at the switch."""
    starts = code_switch_times(len(codes))
    level = lambda c: vdd_expr if (c >> bit) & 1 else "0"
    pts = [f"0 {level(codes[0])}"]
    for t, prev, code in zip(starts[1:], codes, codes[1:]):
        if (prev >> bit) & 1 != (code >> bit) & 1:
            pts.append(f"{t * 1e12:.3f}p {level(prev)}")
            pts.append(f"{(t + DL_T_BIT_S) * 1e12:.3f}p {level(code)}")
    return " ".join(pts)


def ck_dly_scan_deck(body, codes, method):
    """benches/ck_dly.sp's circuit scanning `codes` in one run: its static code sources made PWL
    (code_bit_pwl), its .option and .tran lines replaced, its own .control loop left out; the run
    writes v(i), v(o)."""
    out, n_code = [], 0
    tstop = code_switch_times(len(codes))[-1] + DL_T_CODE_S
    for line in body:
        low = line.strip().lower()
        if low.startswith(".control"):
            break
        m = re.match(r"^vc([0-5])\s+(c[0-5])\s+0\s", low)
        if m:
            bit = int(m.group(1))
            line = f"Vc{bit} {m.group(2)} 0 pwl({code_bit_pwl(codes, bit)})"
            n_code += 1
        elif low.startswith(".option"):
            line = (f".option rshunt={DL_RSHUNT:g} {DL_OP_OPTIONS}"
                    + (" method=gear maxord=2" if method == "gear" else ""))
        elif low.startswith(".save"):
            continue
        elif low.startswith(".tran"):
            line = f".tran {DL_STEP} {tstop * 1e12:.3f}p"
        out.append(line)
    if n_code != 6:
        raise SimulationError(f"benches/ck_dly.sp has {n_code} of the six code sources Vc0..Vc5")
    if sum(1 for l in out if l.strip().lower().startswith(".tran")) != 1:
        raise SimulationError("benches/ck_dly.sp must hold one .tran line")
    out += [".control", "run", "wrdata ck_dly_scan.txt v(i) v(o)",
            "let tend = time[length(time)-1]", 'echo "tend = $&tend"', ".endc", ".end"]
    return out, tstop


def scan_delays(t, vi, vo, vth, n_codes):
    """Rise and fall delays (s) of each code of a scan: the first code at its third edge (as a one-code
    run), every further code at the first input edge launched DL_SETTLE_S or more after its switch.
    An input edge and the output edge of the same count pair up (the line passes every edge); a pair
    whose output edge comes after the next code's switch, or no such edge, fails."""
    starts = code_switch_times(n_codes) + [code_switch_times(n_codes)[-1] + DL_T_CODE_S]
    from dahchord.benches.lane import rising_edges
    out = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        ei = rising_edges(t, sign * vi, sign * vth, 0.0)
        eo = rising_edges(t, sign * vo, sign * vth, 0.0)
        d = []
        for j in range(n_codes):
            if j == 0:
                n = 2
            else:
                later = np.nonzero(ei >= starts[j] + DL_SETTLE_S)[0]
                if not len(later):
                    raise SimulationError(f"no input edge in the scan's code window {j}")
                n = int(later[0])
            if n >= len(ei) or n >= len(eo):
                raise SimulationError(f"no output edge for input edge {n} of the scan (code window {j})")
            if ei[n] >= starts[j + 1] or eo[n] >= starts[j + 1]:
                raise SimulationError(f"the edge measured in code window {j} crosses the next code change")
            if eo[n] <= ei[n]:
                raise SimulationError(f"output edge before input edge in code window {j}")
            d.append(float(eo[n] - ei[n]))
        out[name] = np.array(d)
    return out


def run_ck_dly_scan(env, body, kit, codes, vdd, part, run_dir=None, alter=(), op_options=(DL_OP_OPTIONS,),
                    label="", usage=None):
    """Rise and fall delays (s) of `codes` in one scan; a run that stops early is tried with the other
    method, and with each operating-point option of op_options in turn. alter lines (a seed's draws) go
    first in the control block. usage, if a dict, gains the CPU seconds of every run tried (cpu_s)."""
    run_dir = run_dir or os.path.join(env["SIGNOFF_DIR"], "ck_dly", f"scan{part}")
    os.makedirs(run_dir, exist_ok=True)
    kit_path = os.path.join(run_dir, "kitcells.sp")
    if kit:
        kitcells.write_cells(kit_path, kit)
    last = None
    for method in INTEGRATION_METHODS:
        for op in op_options:
            lines, tstop = ck_dly_scan_deck(body, codes, method)
            lines = [f".include {kit_path}" if l.startswith(".include ") and "kitcells" in l else l for l in lines]
            if op != DL_OP_OPTIONS:
                lines = [l.replace(DL_OP_OPTIONS, op) if l.startswith(".option") else l for l in lines]
            how = method if len(op_options) == 1 else f"{method}, {op or 'gmin stepping'}"
            if alter:
                at = lines.index(".control") + 1
                lines[at:at] = list(alter)
            deck = [f"ck_dly codes {codes[0]}..{codes[-1]}{label} at corner {env['SIGNOFF_CORNER']} ({how})",
                    f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + lines
            cost = {}
            try:
                run_deck(run_dir, "ck_dly", "\n".join(deck) + "\n", outputs=["ck_dly_scan.txt"], tstop=tstop,
                         usage=cost)
            except SimulationError as exc:
                last = exc
                continue
            finally:
                if isinstance(usage, dict):
                    usage["cpu_s"] = usage.get("cpu_s", 0.0) + cost.get("cpu_s", 0.0)
            t, vi, vo = measure.read_wrdata(os.path.join(run_dir, "ck_dly_scan.txt"), 2)
            return scan_delays(t, vi, vo, vdd / 2, len(codes))
    raise SimulationError(f"delay line{label}, codes {codes[0]}..{codes[-1]}: {last}")


def scan_parts(n_codes=N_CODES, n_parts=DL_PARTS):
    """Codes of each scan run: consecutive ranges, each after the first starting at the last code of the
    one before, so that every step between adjacent codes is taken within one run."""
    cuts = [p * (n_codes - 1) // n_parts for p in range(n_parts)] + [n_codes - 1]
    return [list(range(a, b + 1)) for a, b in zip(cuts, cuts[1:])]


def stitch_scans(parts):
    """Delays at every code from overlapping scans (scan_parts): each later scan is shifted to agree
    with the one before at their shared code. The delay creeps by a few tens of fs a code during a
    scan and starts afresh in the next run, so a step across two runs would read short by the creep."""
    out = np.asarray(parts[0], float)
    for d in parts[1:]:
        d = np.asarray(d, float)
        out = np.concatenate([out, d[1:] - d[0] + out[-1]])
    return out


def run_ck_dly(env, alter=(), tag="ck_dly", label="", op_options=(DL_OP_OPTIONS,), edit=None):
    """Rise and fall delays (s) of the delay line at codes 0..63 and the scan's CPU seconds: the circuit
    of benches/ck_dly.sp (its own .control loop, one run a code, is the design bench's), its lines passed
    through edit if given, scanned in DL_PARTS runs side by side in run folders tag/scanN, with the alter
    lines (a seed's draws) in each."""
    body, kit = bench_body("benches/ck_dly.sp", "build/kitcells/bench.sp")
    if edit:
        body = edit(body)
    vdd = float(env["SIGNOFF_VDD"])
    parts = scan_parts()
    usage = [{} for _ in parts]

    def one(p):
        return run_ck_dly_scan(env, body, kit, parts[p], vdd, p, os.path.join(env["SIGNOFF_DIR"], tag, f"scan{p}"),
                               alter, op_options, label, usage[p])
    with ThreadPoolExecutor(max_workers=DL_PARTS) as pool:
        res = list(pool.map(one, range(len(parts))))
    delays = {k: stitch_scans([r[k] for r in res]) for k in ("rise", "fall")}
    return delays, sum(u.get("cpu_s", 0.0) for u in usage)


DL_MISMATCH_SEED = 1


def run_ck_dly_mismatch(env, seed=DL_MISMATCH_SEED):
    """run_ck_dly with the seed's draws on every device of ck_dly, its rx_bias and its ck_div load (the
    lane's keys), as the recorded seed scans run it: the operating point falls back on gmin stepping,
    which the draws can need, and the clock edges come 20 ps earlier, since at ss seed 1 the rising delay
    at code 63 (447 ps) is within 8 ps of what the code window can time with the bench's own edges."""
    from dahchord.benches.clk import delay_line_alter, early_edges
    return run_ck_dly(env, delay_line_alter(env, seed, draws="all"), "ck_dly_mm", f", seed {seed}",
                      (DL_OP_OPTIONS, ""), early_edges)


def delay_line_figures(dl):
    """Range, largest and smallest step of the delay line, the worse of its rise and fall delays."""
    rise, fall = measure.delay_steps(dl["rise"]), measure.delay_steps(dl["fall"])
    return {"range": min(rise["range"], fall["range"]),
            "step_max": max(rise["step_max"], fall["step_max"]),
            "step_min": min(rise["step_min"], fall["step_min"])}


def return_loss(env):
    """Worst return loss of each receive wire, DC..4 GHz, from benches/rx_rl.sp (raw data rx_rl.txt)."""
    folder = run_bench(env, "benches/rx_rl.sp", ["rx_rl.txt"])
    return read_rl(os.path.join(folder, "rx_rl.txt"))


def read_rl(path):
    """rx_rl.txt (ngspice wrdata, one frequency column): Re and Im of each wire's input impedance (ohm);
    the worst return loss of each wire from DC to 4 GHz."""
    f, *cols = measure.read_wrdata(path, 12)
    sel = f <= F_RL_MAX_HZ * (1 + 1e-9)
    if sel.sum() < 10 or f[sel].max() < F_RL_MAX_HZ * 0.999:
        raise SimulationError(f"{path}: the sweep does not reach 4 GHz with 10 points")
    out = []
    for w in range(6):
        z = cols[2 * w][sel] + 1j * cols[2 * w + 1][sel]
        out.append(float(np.min(measure.return_loss_db(z, 50.0))))
    return out


Z_PART1_ROWS = 12


def z_part1_body(body):
    """benches/tx_sst_z.sp's lines with only its part 1 (codes 0, 32 and 63 at four levels): the
    carry-code part and the reduction after the rows are written go, since the rows need neither and
    the deck runs whole as its own bench. A deck without the expected sections fails."""
    starts = [i for i, l in enumerate(body) if l.strip().startswith("* PART 2")]
    ends = [i for i, l in enumerate(body) if l.strip().startswith("* COLLECT AND REDUCE")]
    rows = [i for i, l in enumerate(body) if re.match(r"^\s*set nrow\s*=\s*\d+\s*$", l)]
    writes = [i for i, l in enumerate(body) if l.strip().startswith("wrdata tx_sst_z.txt")]
    stops = [i for i, l in enumerate(body) if l.strip().lower() == ".endc"]
    if not (len(starts) == len(ends) == len(rows) == len(writes) == len(stops) == 1
            and rows[0] < starts[0] < ends[0] < writes[0] < stops[0]):
        raise SimulationError("benches/tx_sst_z.sp does not hold its part 2, reduction and rows as expected")
    out = list(body)
    out[rows[0]] = f"set nrow = {Z_PART1_ROWS}"
    return out[:starts[0]] + out[ends[0]:writes[0] + 1] + out[stops[0]:]


def driver_impedance(env):
    """Driver impedance of every level at codes 0, 32 and 63 from benches/tx_sst_z.sp's part 1
    (tx_sst_z.txt)."""
    folder = run_bench(env, "benches/tx_sst_z.sp", ["tx_sst_z.txt"], edit=z_part1_body)
    return read_z(os.path.join(folder, "tx_sst_z.txt"))


LEVEL_CODE = {3: "p1", 1: "p13", -1: "m13", -3: "m1"}   # tx_sst_z.txt's zl column


def read_z(path):
    """tx_sst_z.txt (ngspice wrdata, index column, then zc zl zz zv zp): Z (ohm, -dV/dI of two pad
    operating points 40 mV apart, taken in the deck) per (code, level) of part 1 (codes 0, 32, 63)."""
    idx, zc, zl, zz, zv, zp = measure.read_wrdata(path, 5)
    z = {}
    for c, l, v, part in zip(zc, zl, zz, zp):
        if int(round(part)) != 1:
            continue
        lvl = LEVEL_CODE.get(int(round(l)))
        if lvl is None or not np.isfinite(v) or v <= 0:
            raise SimulationError(f"{path}: garbled row code {c} level {l} Z {v}")
        z[(int(round(c)), lvl)] = float(v)
    for code in (0, UNTRIMMED_CODE, 63):
        for lvl in LEVELS:
            if (code, lvl) not in z:
                raise SimulationError(f"{path}: no impedance at code {code}, level {lvl}")
    return z


def delay_line_rows(env):
    """The delay line scanned without draws and with DL_MISMATCH_SEED's: figures and CPU seconds of each."""
    out = {}
    for key, scan in (("dl", run_ck_dly), ("dl_mm", run_ck_dly_mismatch)):
        delays, cpu_s = scan(env)
        out[key] = {**delay_line_figures(delays), "cpu_s": cpu_s}
    return out


def row_decks(env):
    """Return loss, the delay line's 64 codes twice (delay_line_rows) and the driver impedance at codes
    0, 32 and 63."""
    return {"rl": return_loss(env), **delay_line_rows(env), "z": driver_impedance(env)}


NICE = 10                 # the lane's chain and segments are CI's longest path: blocks takes the idle cores


def main():
    meter = Meter()
    os.nice(NICE)
    try:
        env = corner_env()
        seed = int(env.get("SIGNOFF_SEED") or 1)
        # the chain (fits, model, training) and the row decks share no run folder: run them side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            f_chain = pool.submit(chain.trained_codes, env, 1)
            f_rows = pool.submit(row_decks, env)
            trained, params, fits = f_chain.result()
            rows = f_rows.result()
        driver = tx.rows_at_codes(env, trained["pu"], trained["pd"])
        model = stateye.figures(params, trained)
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        fail(str(exc))
    rl, steps, z = rows["rl"], rows["dl"], rows["z"]
    print(f"mismatch_seed = 1")
    print(f"signoff_seed = {seed}")
    for w, v in enumerate(rl):
        print(f"rl_w{w}_min_db = {v:.2f}")
    print(f"rl_min_db = {min(rl):.2f}")
    print(f"dl_range_ps = {steps['range'] * 1e12:.2f}")
    print(f"dl_step_max_ps = {steps['step_max'] * 1e12:.3f}")
    print(f"dl_step_min_ps = {steps['step_min'] * 1e12:.3f}")
    print(f"dl_scan_cpu_s = {steps['cpu_s']:.1f}")
    mm = rows["dl_mm"]
    print(f"dl_mismatch_seed = {DL_MISMATCH_SEED}")
    print(f"dl_range_mm_ps = {mm['range'] * 1e12:.2f}")
    print(f"dl_step_max_mm_ps = {mm['step_max'] * 1e12:.3f}")
    print(f"dl_step_min_mm_ps = {mm['step_min'] * 1e12:.3f}")
    print(f"dl_scan_mm_cpu_s = {mm['cpu_s']:.1f}")
    zu = [z[(UNTRIMMED_CODE, l)] for l in LEVELS]
    print(f"drv_z_untrimmed_min_ohm = {min(zu):.2f}")
    print(f"drv_z_untrimmed_max_ohm = {max(zu):.2f}")
    print(f"drv_z_code0_max_ohm = {max(z[(0, l)] for l in LEVELS):.2f}")
    print(f"drv_z_code63_min_ohm = {min(z[(63, l)] for l in LEVELS):.2f}")
    print(f"cal_pu_code = {trained['pu']}")
    print(f"cal_pd_code = {trained['pd']}")
    print(f"trained_delay_code = {trained['delay_code']}")
    print(f"trained_slip = {trained.get('slip', -1)}")
    print(f"trim_code_min = {min(trained['trims'])}")
    print(f"trim_code_max = {max(trained['trims'])}")
    for key in ("drv_z_min_ohm", "drv_z_max_ohm", "inner_err_max_pct"):
        print(f"{key} = {driver[key]:.3f}")
    for key, value in model.items():
        if key.endswith("_ui"):
            print(f"{key} = {value:.4f}")
        elif key.endswith("_mv"):
            print(f"{key} = {value:.2f}")
    print(f"train_word_clocks = {int(trained['word_clocks'])}")
    print(f"clk_phase_err_max_ps = {fits['clk']['err_max_s'] * 1e12:.2f}")
    print(f"clk_p0_duty_pct = {fits['clk']['duty'] * 100:.2f}")
    cal = fits["rx"]["offset_cal"]
    print(f"offcal_pin_cm_max_mv = {1e3 * max(abs(v) for v in cal['pin_cm_v']):.2f}")
    print(f"offcal_vtt_v = {cal['vtt_v']:.4f}")
    for i, code in enumerate(fits["rx"]["toggle_code"]):
        print(f"toggle_code_s{i // 4}_{i % 4} = {int(code)}")
    for line in meter.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

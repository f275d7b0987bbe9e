import argparse
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dahchord import codebook, lanemodel, stateye
from dahchord.cost import Meter

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RTL = ["cnrz5_enc", "tx_gear", "prbs_gen", "prbs_chk", "rx_retime", "rx_fifo", "rx_align", "cal",
       "train", "seq", "regs", "dahchord_top"]
LOGIC_TESTS = os.path.join(ROOT, "tests", "logic")
# The cases, in groups of about five CPU-minutes or less, one simulation each, run side by side.
CASE_GROUPS = (
    ("tb_one", ["mission_prbs", "closed_eye", "impossible_calibration", "trim_out_of_range",
                "divider_and_latency", "background_recalibration"]),
    ("tb_one", ["relock_during_steps", "unselected_error", "end_window", "count_saturation"]),
    ("tb_one", ["arrival_phase_ss", "arrival_phase_ff"]),
    ("tb_one", ["arrival_margin_ff", "arrival_margin_ss"]),
    ("tb_two", ["two_dies", "two_dies_recentre", "two_dies_relock"]),
    ("tb_two", ["two_dies_train_ss"]),
    ("cnrz5_enc", ["encoder_codebook"]),
)
POWERUP_CASES = ("powerup_phases_ss.csv", "powerup_phases_model.csv")
PHASE_COLUMNS = ("time_s", "p0", "p90", "p180", "p270")

SIM_TIME_LIMIT_S = 1800


class BenchError(RuntimeError):
    """A build or a run that did not complete."""


def rtl_sources(rtl_dir=None):
    folder = rtl_dir or os.path.join(ROOT, "rtl")
    paths = [os.path.join(folder, name + ".sv") for name in RTL]
    missing = [p for p in paths if not os.path.isfile(p)]
    if missing:
        raise BenchError(f"missing RTL: {missing}")
    return paths


# ---------------------------------------------------------------------------------------------------
# MEASUREMENTS
# ---------------------------------------------------------------------------------------------------

def runs(passing):
    """Runs of consecutive passing codes: [(start, length)] for one list of 64 booleans."""
    out, start = [], None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            out.append((start, code - start))
            start = None
    return out


def window_rule(pass_table, min_run, tie_codes=0, window_width=None):
    """The training rule on a table pass_table[latency][code]: the centre of the longest run that
    touches neither end, else of the longest end-touching run of at least min_run codes. Returns
    [(centre, length, latency)], longest first: the chosen run and every other run of its kind
    within tie_codes of its length, which a noisy sweep may choose as well.

    With window_width (the last interior run trained on, else TRAIN_CFG[13:8]) an end-touching run is
    taken as the visible part of a window of that many codes, or of its own length where that is
    longer: its centre is that window's, counted from the run's inner edge and clamped to the run.
    Without it, or at 0, the centre is the visible part's own."""
    interior, ends = [], []
    for latency, row in pass_table.items():
        for start, length in runs(row):
            touches = start == 0 or start + length == 64
            (ends if touches else interior).append((length, start, latency))
    for group, floor in ((interior, 1), (ends, min_run)):
        if group and max(g[0] for g in group) >= floor:
            longest = max(g[0] for g in group)
            chosen = sorted((g for g in group if g[0] >= max(longest - tie_codes, floor)),
                            key=lambda g: -g[0])
            return [(run_centre(start, length, window_width if group is ends else None), length, latency)
                    for length, start, latency in chosen]
    return []


def run_centre(start, length, window_width=None):
    """Centre code of a run (the lower middle for an even count). A run touching code 0 or code 63
    is taken as the visible part of a window of window_width codes, or of its own length where that
    is longer, whose inner edge is the run's; the centre is that window's, clamped to the run."""
    last = start + length - 1
    if not window_width or (start == 0 and last == 63):
        return start + (length - 1) // 2
    width = max(window_width, length)
    if start == 0:
        return max(last - width // 2, start)
    return min(start + (width - 1) // 2, last)


def pass_table(params, extra_delay_s, divider_phase=0, n_ui=320):
    """Noiseless PRBS7 through the model at every delay code, with each sampler's offset trimmed to
    the nearest code: a code passes at latency L when every decision of sampler j in RX cycle m
    equals the bit sent in UI 4m + j - L. Returns {latency: [passed at code 0..63]}."""
    bits = codebook.subchannel_bits(n_ui)
    legs = [[codebook.legs(level) for level in codebook.codeword(row)] for row in bits]
    clock_a = np.array([1, 0, 1, 0])
    table = {}
    first = 16
    base = lanemodel.LinkModel(params, noise=False, extra_delay_s=extra_delay_s, divider_phase=divider_phase)
    for u in range(n_ui):
        a = np.array([leg[0] for leg in legs[u]] + [clock_a[u % 4], 1 - clock_a[u % 4]])
        b = np.array([leg[1] for leg in legs[u]] + [clock_a[u % 4], 1 - clock_a[u % 4]])
        base.push_legs(a, b, params["levels"]["pu"], params["levels"]["pd"])
    sampler = params["sampler"]
    trims = np.clip(np.round(64 - np.asarray(sampler["offset_v"]) / np.asarray(sampler["trim_step_v"])),
                    0, 127).astype(int).tolist()
    for code in range(64):
        model = copy.copy(base)          # same pushed UIs, its own cycle count
        decided = []
        while True:
            try:
                decided.append(model.sample_cycle(code, trims))
            except RuntimeError:
                break
        received = np.array(decided)                     # (m, j, k)
        ui_index = 4 * np.arange(received.shape[0])[:, None] + np.arange(4)[None, :]
        for latency in range(-32, 64):
            sent = ui_index - latency
            use = (sent >= first) & (sent < n_ui)
            if use.sum() < 160:
                continue
            ok = bool(np.all(received[use] == bits[sent[use]]))
            table.setdefault(latency, [False] * 64)[code] = ok
    return table


def true_centre(params, extra_delay_s, divider_phase=0, n_ui=320, min_run=12, tie_codes=2, window_width=None):
    """window_rule's list of (centre, length, latency) on the noiseless pass_table."""
    return window_rule(pass_table(params, extra_delay_s, divider_phase, n_ui), min_run, tie_codes, window_width)


def code_margins(params, codes, extra_delay_s, divider_phase=0, eyes=None):
    """The model's horizontal margin at 1e-12 (UI, worst sampler) at each of the 64 delay codes, with
    the driver codes and trims of codes and the clock's arrival moved by extra_delay_s, as the Link
    moves it (stateye.horizontal_margin_ui)."""
    shifted = copy.deepcopy(params)
    shifted["clock"]["t_arrival_s"] += extra_delay_s
    eyes = eyes or stateye.subchannel_eyes(params, codes["pu"], codes["pd"])
    return np.array([stateye.horizontal_margin_ui(shifted, dict(codes, delay_code=code), divider_phase,
                                                  eyes=eyes)["worst_ui"] for code in range(64)])


def toggle_boundaries(params, delay_code=0, n_ui=160):
    """Noiseless model at the zero-differential pattern (+1/3 on all six wires, the clock running):
    for each sampler i the trim code b_i at which its decision first differs from its decision at
    code 0, so that its 50 % point lies between b_i - 1 and b_i. None for a sampler that does not
    toggle over 0..127."""
    base = lanemodel.LinkModel(params, noise=False)
    pu, pd = params["levels"]["pu"], params["levels"]["pd"]
    for u in range(n_ui):
        clock = 1 - u % 2
        base.push_legs(np.array([1] * 6 + [clock, 1 - clock]), np.array([0] * 6 + [clock, 1 - clock]), pu, pd)
    settled = n_ui // 8                  # RX cycles left to the pattern's settling
    decisions = []
    for trim in range(128):
        model = copy.copy(base)
        for _ in range(settled):
            q = model.sample_cycle(delay_code, [trim] * 20)
        decisions.append(np.asarray(q).T.reshape(20))  # sampler 4k + j
    decisions = np.array(decisions)                      # (trim, sampler)
    out = []
    for i in range(20):
        changed = np.nonzero(decisions[:, i] != decisions[0, i])[0]
        out.append(int(changed[0]) if changed.size else None)
    return out


def matches_in_order(sent, received, count):
    """True when count received words equal consecutive sent words, in order."""
    if len(received) < count:
        return False
    tail = received[-count:]
    for offset in range(len(sent) - count + 1):
        if sent[offset:offset + count] == tail:
            return True
    return False


# ---------------------------------------------------------------------------------------------------
# POWER-UP PHASES
# ---------------------------------------------------------------------------------------------------

def read_phases(path):
    """(release_ps, rows) of a phase file. Comment lines start with '#', and one of them gives the
    divider's release as 'released at T ns'. Then a header naming the columns time_s, p0, p90, p180,
    p270, and one row (time_ps, p0, p90, p180, p270) at every change, levels 0/1, times rising.
    ValueError on anything else."""
    rows = []
    header = None
    release_ps = None
    with open(path) as f:
        for number, line in enumerate(f, 1):
            text = line.strip()
            if text.startswith("#"):
                found = re.search(r"released at ([0-9.]+(?:e[-+]?[0-9]+)?) ns", text)
                if found:
                    release_ps = round(float(found.group(1)) * 1e3)
                continue
            if not text:
                continue
            fields = [x.strip() for x in text.split(",")]
            if header is None:
                header = tuple(fields)
                if header != PHASE_COLUMNS:
                    raise ValueError(f"{path}:{number}: columns {header}, expected {PHASE_COLUMNS}")
                continue
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                t_ps = round(float(fields[0]) * 1e12)
                levels = [int(x) for x in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
            if any(v not in (0, 1) for v in levels):
                raise ValueError(f"{path}:{number}: levels must be 0 or 1")
            if rows and t_ps < rows[-1][0]:
                raise ValueError(f"{path}:{number}: time goes back")
            rows.append((t_ps, *levels))
    if header is None or not rows:
        raise ValueError(f"{path}: no phase rows")
    if release_ps is None:
        raise ValueError(f"{path}: no comment gives the divider release ('released at T ns')")
    return release_ps, rows


def powerup_model_rows(seed=5, periods=24, glitch_periods=3.2):
    """Phases of a divider released at t = 0: for the first glitch_periods periods of 500 ps each
    phase carries narrow pulses (15 to 60 ps wide, at random times), then clean quadrature at
    2 GHz with p0 rising at 1.7 ns. Levels are 0 before release, as a held divider stops p0."""
    import random
    generator = random.Random(seed)
    edges = {j: [] for j in range(4)}
    glitch_end = int(glitch_periods * 500)
    for j in range(4):
        t = generator.randint(20, 120)
        while t < glitch_end - 60:
            width = generator.randint(15, 60)
            edges[j].append((t, 1))
            edges[j].append((t + width, 0))
            t += width + generator.randint(40, 260)
    first = 1700
    for n in range(periods):
        for j in range(4):
            rise = first + 500 * n + 125 * j
            edges[j].append((rise, 1))
            edges[j].append((rise + 250, 0))
    times = sorted({t for j in range(4) for t, _ in edges[j]} | {0})
    level = [0, 0, 0, 0]
    rows = []
    for t in times:
        for j in range(4):
            for edge_t, value in edges[j]:
                if edge_t == t:
                    level[j] = value
        rows.append((t, *level))
    return rows


def write_powerup_model(path):
    rows = powerup_model_rows()
    with open(path, "w") as f:
        f.write("# Generated by python3 -m dahchord.benches.logic --write-powerup-model; do not edit.\n")
        f.write("# Phases of a model divider, ck_div released at 0 ns: narrow pulses for 3.2 periods, then\n")
        f.write("# quadrature at 2 GHz; levels 0/1 at mid-swing, one row at every change.\n")
        f.write(",".join(PHASE_COLUMNS) + "\n")
        for t_ps, *levels in rows:
            f.write(f"{t_ps * 1e-12:.4e}," + ",".join(str(v) for v in levels) + "\n")


def powerup_cases():
    """The phase files there are: the clock path's power-up bench, and the model of the glitches."""
    paths = [os.path.join(ROOT, "tests", "cases", name) for name in POWERUP_CASES]
    found = [p for p in paths if os.path.isfile(p)]
    if not found:
        raise BenchError(f"no power-up phase file: {POWERUP_CASES} in tests/cases")
    return found


# ---------------------------------------------------------------------------------------------------
# RUNS
# ---------------------------------------------------------------------------------------------------

def run_reset_test(work, case, rtl_dir=None):
    """Icarus reset test on one phase file: returns (reset_unknowns, log text)."""
    try:
        release_ps, rows = read_phases(case)
    except (OSError, ValueError) as exc:
        raise BenchError(str(exc)) from None
    phases = os.path.join(work, "phases.txt")
    with open(phases, "w") as f:
        for t_ps, *levels in rows:
            f.write(f"{t_ps} " + " ".join(str(v) for v in levels) + "\n")
    binary = os.path.join(work, "tb_reset.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "tb_reset",
                            *rtl_sources(rtl_dir), os.path.join(LOGIC_TESTS, "tb_reset.sv")],
                           capture_output=True, text=True, cwd=work)
    if build.returncode != 0:
        raise BenchError(f"reset test build failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", binary, f"+phases={phases}", f"+release_ps={release_ps}"],
                         capture_output=True, text=True, cwd=work, timeout=SIM_TIME_LIMIT_S)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise BenchError(f"reset test run failed:\n{log}")
    values = [line.split("=", 1)[1].strip() for line in log.splitlines()
              if line.startswith("reset_unknowns =")]
    if len(values) != 1 or not values[0].isdigit():
        raise BenchError(f"reset test printed no reset_unknowns line:\n{log}")
    return int(values[0]), log


def run_cocotb(work, top, sources, cases, extra_env=None, module=None, tag=None):
    """Build and run one cocotb top in a build folder of its own (named by tag, default the top);
    returns {case: passed} from cocotb's results file."""
    from cocotb_tools.runner import get_runner
    tag = tag or top
    build_dir = os.path.join(work, f"build_{tag}")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=os.path.join(work, f"{tag}_build.log"))
    env = {"PYTHONPATH": ROOT + os.pathsep + LOGIC_TESTS + os.pathsep + os.environ.get("PYTHONPATH", ""),
           "LOGIC_RESULTS_DIR": work}
    env.update(extra_env or {})
    results = os.path.join(work, f"results_{tag}.xml")
    if os.path.exists(results):
        os.remove(results)
    if module is None:
        module = "encoder_cases" if top == "cnrz5_enc" else "logic_cases"
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=LOGIC_TESTS,
                testcase=cases, extra_env=env, results_xml=results, seed=1,
                log_file=os.path.join(work, f"{tag}_run.log"))
    return read_results(results, cases)


def read_results(path, cases):
    """{case: passed} for every case asked for; BenchError if one left no result."""
    if not os.path.isfile(path):
        raise BenchError(f"no cocotb results file {path}")
    outcome = {}
    for testcase in ElementTree.parse(path).getroot().iter("testcase"):
        name = testcase.get("name")
        bad = testcase.find("failure") is not None or testcase.find("error") is not None
        skipped = testcase.find("skipped") is not None
        outcome[name] = not bad and not skipped
    missing = [c for c in cases if c not in outcome]
    if missing:
        raise BenchError(f"cases left no result: {missing}")
    return {c: outcome[c] for c in cases}


def case_figures(work, case):
    """The figures a case left, {} if none."""
    path = os.path.join(work, f"case_{case}.json")
    if not os.path.isfile(path):
        return {}
    with open(path) as f:
        return json.load(f)


def case_note(work, case):
    figures = case_figures(work, case)
    if not figures:
        return ""
    keep = {k: v for k, v in figures.items() if not isinstance(v, (list, dict)) or k in ("prbs7", "prbs31")}
    return " " + json.dumps(keep, separators=(",", ":"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Logic bench: cocotb cases on Icarus around the lane model, and the reset test. "
                    "Prints failures, cases and reset_unknowns; exits non-zero when a run cannot complete.")
    parser.add_argument("--only", nargs="*", help="run only these cases (and no reset test unless named 'reset')")
    parser.add_argument("--rtl", help="RTL folder (default rtl/)")
    parser.add_argument("--write-powerup-model", metavar="CSV")
    parser.add_argument("--jobs", type=int, default=len(CASE_GROUPS),
                        help="case groups run side by side (default: all)")
    args = parser.parse_args(argv)

    if args.write_powerup_model:
        write_powerup_model(args.write_powerup_model)
        return 0

    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"), "logic")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    wanted = set(args.only) if args.only else None
    meter = Meter()
    start = time.process_time()
    results = {}
    try:
        sources = rtl_sources(args.rtl)
        bench_sources = [os.path.join(LOGIC_TESTS, n + ".sv") for n in ("tb_clocks", "tb_die")]
        runs = []
        for number, (top, cases) in enumerate(CASE_GROUPS):
            chosen = [c for c in cases if wanted is None or c in wanted]
            if chosen:
                extra = [] if top == "cnrz5_enc" else bench_sources + [os.path.join(LOGIC_TESTS, top + ".sv")]
                runs.append((top, sources + extra, chosen, f"{top}_{number}"))
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(run_cocotb, work, top, group_sources, chosen, tag=tag)
                       for top, group_sources, chosen, tag in runs]
            outcomes = [future.result() for future in futures]
        order = [c for _, cases in CASE_GROUPS for c in cases]
        merged = {case: passed for outcome in outcomes for case, passed in outcome.items()}
        results.update({case: merged[case] for case in order if case in merged})
        reset_unknowns = None
        notes = {}
        if wanted is None or "reset" in wanted:
            reset_unknowns = 0
            for case in powerup_cases():
                name = "reset_" + os.path.splitext(os.path.basename(case))[0]
                unknowns, _ = run_reset_test(work, case, args.rtl)
                reset_unknowns += unknowns
                results[name] = unknowns == 0
                notes[name] = f" (unknown outputs {unknowns}, phases from {os.path.basename(case)})"
    except BenchError as exc:
        print(f"logic bench could not complete: {exc}", file=sys.stderr)
        return 2

    for case, passed in results.items():
        note = notes.get(case) or case_note(work, case)
        print(f"case {case} = {'pass' if passed else 'FAIL'}{note}")
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu_s = {cpu:.0f}")
    print(f"failures = {sum(not p for p in results.values())}")
    print(f"cases = {len(results)}")
    mission = case_figures(work, "mission_prbs")
    if "mission_prbs" in results and "train_word_clocks" in mission:
        print(f"reset_to_mission_word_clocks = {mission['train_word_clocks']}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    print("\n".join(meter.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

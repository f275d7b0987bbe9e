import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys
import time

from dahchord.cost import Meter

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DESIGN = "dahchord_top"
# The whole flow shares the machine with the lane decks, where more threads only spin: on 8 threads
# beside them the released logic's detailed routing took 221 CPU-minutes instead of 136.
PLACE_CORES = 4
FLOW_CORES = 4

# Library corners of the kit: slow for setup and hold, fast for setup and hold, typical for power.
# The flow maps to RVT cells and swaps in SLVT ones where timing needs them (ASAP7_USE_VT).
CORNER_LIBS = {"slow": "SS", "fast": "FF", "typical": "TT"}
LIB_GROUPS = ("AO", "INVBUF", "OA", "SIMPLE", "SEQ")
VT_TYPES = ("RVT", "SLVT")


class FlowError(RuntimeError):
    """A flow step or a report that did not complete."""


# ---------------------------------------------------------------------------------------------------
# REPORT READERS
# ---------------------------------------------------------------------------------------------------

def read_figures(text):
    """'name = value' lines printed by flow/sta.tcl, as floats."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([a-z_]+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as err:
                raise FlowError(f"unreadable figure line: {line!r}") from err
    return out


def read_check_setup(text):
    """Counts from OpenSTA's check_setup: unclocked register pins, unconstrained endpoints, and any
    other warning (loops, generated clocks, multiple clocks). An empty report counts zero."""
    counts = {"unclocked": 0, "unconstrained": 0, "other": 0}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("Warning"):
            continue
        m = re.search(r"There (?:is|are) (\d+) unclocked", line)
        if m:
            counts["unclocked"] += int(m.group(1))
            continue
        m = re.search(r"There (?:is|are) (\d+) unconstrained endpoint", line)
        if m:
            counts["unconstrained"] += int(m.group(1))
            continue
        counts["other"] += 1
    return counts


def read_derate_pct(sdc_text):
    """The derate in force, from the set_timing_derate lines that the timer writes back: the smaller
    of (late - 1) and (1 - early) over every line, in percent. Both kinds must be present."""
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            value = float(words[-1])
        except ValueError as err:
            raise FlowError(f"unreadable derate line: {line!r}") from err
        if "-early" in words:
            early.append(value)
        elif "-late" in words:
            late.append(value)
        else:
            raise FlowError(f"derate line with neither -early nor -late: {line!r}")
    if not early or not late:
        raise FlowError("the timer wrote back no early or no late derate")
    return 100.0 * min(min(late) - 1.0, 1.0 - max(early))


def read_route_violations(report_text):
    """Violations listed in the detailed router's DRC report (one 'violation type' entry each)."""
    return sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type"))


def read_total_power_w(report_text):
    """Total power (W) from OpenSTA's report_power: the last number but one on the 'Total' line."""
    for line in report_text.splitlines():
        words = line.split()
        if words and words[0] == "Total":
            try:
                return float(words[4])
            except (IndexError, ValueError) as err:
                raise FlowError(f"unreadable power line: {line!r}") from err
    raise FlowError("report_power has no Total line")


def read_synth_cells(stat_text):
    """The cell count of the top module in Yosys's stat report after the flow's synthesis: the first
    line that gives a count, an area and 'cells', below the top's '=== dahchord_top ===' heading."""
    heading = f"=== {DESIGN} ==="
    if heading not in stat_text:
        raise FlowError(f"synthesis report has no {heading} section")
    for line in stat_text.split(heading, 1)[1].splitlines():
        m = re.fullmatch(r"\s*(\d+)\s+\S+\s+cells\s*", line)
        if m:
            return int(m.group(1))
    raise FlowError("synthesis report gives no cell count")


# ---------------------------------------------------------------------------------------------------
# FLOW
# ---------------------------------------------------------------------------------------------------

def liberty_files(corner):
    lib_dir = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "lib", "NLDM")
    files = []
    for vt in VT_TYPES:
        for group in LIB_GROUPS:
            pattern = f"asap7sc7p5t_{group}_{vt}_{CORNER_LIBS[corner]}_nldm_*.lib*"
            # The kit ships two SIMPLE RVT libraries at FF; the flow's own list names the 211120 one.
            found = [f for f in sorted(glob.glob(os.path.join(lib_dir, pattern))) if "250407" not in f]
            if len(found) != 1:
                raise FlowError(f"{corner}: expected one {group} {vt} library, found {found}")
            files.append(found[0])
    return files


def run_logged(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-3000:]
        raise FlowError(f"{' '.join(command[:3])} ... exited {result.returncode}; log {log_path}:\n{tail}")


def run_orfs(work, cores, target="route"):
    """ORFS up to the routed layout (its odb and SDC), or to the synthesised netlist (its odb and
    the project's SDC)."""
    steps = [("grt", PLACE_CORES), ("route", cores)] if target == "route" else [(target, PLACE_CORES)]
    for step, threads in steps:
        env = dict(os.environ, DAHCHORD_ROOT=ROOT, NUM_CORES=str(threads))
        command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                   f"WORK_HOME={work}", step]
        run_logged(command, os.path.join(work, f"orfs_{step}.log"), env, ROOT)
    results = os.path.join(work, "results", "asap7", DESIGN, "base")
    if target == "route":
        odb, sdc = os.path.join(results, "5_route.odb"), os.path.join(results, "5_route.sdc")
    else:
        odb, sdc = os.path.join(results, "1_synth.odb"), os.path.join(ROOT, "flow", DESIGN + ".sdc")
    for path in (odb, sdc):
        if not os.path.isfile(path):
            raise FlowError(f"the flow wrote no {path}")
    return odb, sdc


def run_sta(work, odb, sdc, corner, power, routed=True):
    out = os.path.join(work, "sta_" + corner)
    os.makedirs(out, exist_ok=True)
    env = dict(os.environ, FLOW_LIBS=" ".join(liberty_files(corner)), FLOW_ODB=odb,
               FLOW_SDC=sdc, FLOW_OUT=out,
               FLOW_RCX=os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "rcx_patterns.rules"),
               FLOW_POWER="1" if power else "0", FLOW_ROUTED="1" if routed else "0")
    log = os.path.join(out, "sta.log")
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "sta.tcl")],
               log, env, ROOT)
    with open(log) as f:
        figures = read_figures(f.read())
    for name in ("setup_slack_s", "hold_slack_s", "sampler_setup_slack_s"):
        if name not in figures:
            raise FlowError(f"{corner}: sta.tcl printed no {name}; log {log}")
    with open(os.path.join(out, "check_setup.txt")) as f:
        figures["checks"] = read_check_setup(f.read())
    with open(os.path.join(out, "written.sdc")) as f:
        figures["derate_pct"] = read_derate_pct(f.read())
    if power:
        with open(os.path.join(out, "power.txt")) as f:
            figures["power_w"] = read_total_power_w(f.read())
    return figures


def synth_cells(work):
    path = os.path.join(work, "reports", "asap7", DESIGN, "base", "synth_stat.txt")
    if not os.path.isfile(path):
        raise FlowError(f"the flow wrote no synthesis report {path}")
    with open(path) as f:
        return read_synth_cells(f.read())


def route_violations(work):
    reports = os.path.join(work, "reports", "asap7", DESIGN, "base")
    path = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.isfile(path):
        raise FlowError(f"the router wrote no DRC report {path}")
    with open(path) as f:
        return read_route_violations(f.read())


def children_cpu_s():
    """User plus system CPU of every child process waited for so far, and of theirs, in s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cost_lines(cpu_s, wall_s):
    """The flow's own CPU and wall time in minutes. A negative or unknown time is a fault of the reader."""
    for value in (cpu_s, wall_s):
        if not value >= 0:
            raise FlowError(f"unusable time {value!r} s")
    return [f"flow_cpu_min = {cpu_s / 60:.1f}", f"flow_wall_min = {wall_s / 60:.1f}"]


def report(corners, violations, cells):
    """The bench's figure lines from each corner's readings, and whether check_setup found anything."""
    lines, failed = [f"synth_cells = {cells}"], False
    for corner, figures in corners.items():
        checks = figures["checks"]
        lines.append(f"unclocked_pins_{corner} = {checks['unclocked']}")
        lines.append(f"unconstrained_endpoints_{corner} = {checks['unconstrained']}")
        failed = failed or any(checks.values())
    for corner in ("slow", "fast"):
        lines.append(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_s'] * 1e9:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_s'] * 1e9:.4f}")
    lines.append(f"derate_pct = {min(c['derate_pct'] for c in corners.values()):.3f}")
    lines.append(f"route_violations = {violations}")
    lines.append(f"logic_power_mw = {corners['typical']['power_w'] * 1e3:.4f}")
    return lines, failed


def check_constraints(work, cores):
    """The SDC on the synthesised netlist: every register clocked, every endpoint constrained, and
    the sampler outputs' paths into the retimer meeting setup with ideal clocks."""
    try:
        odb, sdc = run_orfs(work, cores, target="synth")
        figures = run_sta(work, odb, sdc, "slow", power=False, routed=False)
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    checks, slack_ps = figures["checks"], figures["sampler_setup_slack_s"] * 1e12
    print(f"unclocked_pins = {checks['unclocked']}")
    print(f"unconstrained_endpoints = {checks['unconstrained']}")
    print(f"sampler_setup_slack_ps = {slack_ps:.1f}")
    if any(checks.values()) or slack_ps < 0:
        print(f"constraints: check_setup {checks}, sampler setup slack {slack_ps:.1f} ps at synthesis")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The logic through the kit's stock OpenROAD flow, then routed timing at the slow and "
                    "fast libraries (5 % derate) and power at the typical one. Exits non-zero on any "
                    "unclocked register, unconstrained endpoint or step that does not complete.")
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--cores", type=int, default=FLOW_CORES)
    parser.add_argument("--constraints", action="store_true",
                        help="synthesis alone, then the SDC on it at the slow library with ideal clocks: "
                             "fails on an unclocked register, an unconstrained endpoint or a sampler input "
                             "path that misses setup")
    args = parser.parse_args(argv)

    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("flow: FLOW_HOME is not set")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    # ORFS runs from its own folder, so every path it is given must be absolute.
    work = os.path.abspath(args.work or (os.path.join(signoff_dir, "orfs") if signoff_dir
                                         else os.path.join(ROOT, "build", "flow")))
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)

    meter = Meter()
    if args.constraints:
        status = check_constraints(work, args.cores)
        print("\n".join(meter.lines()))
        return status

    cpu_start, wall_start = children_cpu_s(), time.monotonic()
    try:
        odb, sdc = run_orfs(work, args.cores)
        corners = {c: run_sta(work, odb, sdc, c, power=(c == "typical")) for c in ("slow", "fast", "typical")}
        violations = route_violations(work)
        cells = synth_cells(work)
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    lines, failed = report(corners, violations, cells)
    print("\n".join(lines))
    for corner, figures in corners.items():
        if any(figures["checks"].values()):
            print(f"flow: {corner}: check_setup found {figures['checks']}; see {work}/sta_{corner}/check_setup.txt",
                  file=sys.stderr)
    print("\n".join(cost_lines(children_cpu_s() - cpu_start, time.monotonic() - wall_start)))
    print("\n".join(meter.lines()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

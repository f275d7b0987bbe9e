import argparse
import math
import os
import re
import sys

from dahchord import kitcells
from dahchord.benches.blocks import bench_body
from dahchord.benches.lane import ROOT, corner_environment
from dahchord.benches.ngspice import SimulationError, run_deck, spice_number

def stop_time(lines):
    """The stop time of the deck's one transient (`tran step stop` or `.tran step stop`)."""
    stops = [spice_number(m.group(1)) for line in lines
             for m in [re.match(r"^\s*\.?tran\s+\S+\s+(\S+)", line, re.I)] if m]
    if len(stops) != 1:
        raise SimulationError(f"the deck holds {len(stops)} transient lines, not one")
    return stops[0]


def expected_figures(lines):
    """The names the deck prints with `echo "name = $&vector"`, in order."""
    names = [m.group(1) for line in lines for m in [re.match(r'^\s*echo\s+"(\w+) = \$&\w+', line)] if m]
    if not names:
        raise SimulationError("the deck prints no figure")
    return names


def parse_figures(text, expected):
    """{name: value} of every expected figure in the log. A figure that is missing, printed twice or
    not a finite number fails; other lines (measurements, notes) are not figures."""
    figures = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+)\s*=\s*(.*)$", line.strip())
        if not m or m.group(1) not in expected:
            continue
        name, value = m.groups()
        if name in figures:
            raise ValueError(f"figure {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} = {value!r} is not finite")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ValueError(f"figures not printed: {', '.join(missing)}")
    return figures


def deck_cells(cell, lines):
    """The named cell, where spice/ holds one of that name (a bench of a group of leaves, such as
    rx_mic16, has none), and every leaf the deck includes from spice/, once each. A deck with no
    cell fails."""
    cells = [cell] if os.path.isfile(os.path.join(ROOT, "spice", cell + ".sp")) else []
    for line in lines:
        m = re.match(r"^\s*\.include\s+['\"]?spice/([^/'\"\s]+)\.sp\b", line, re.I)
        if m and m.group(1) not in cells:
            cells.append(m.group(1))
    if not cells:
        raise SimulationError(f"the {cell} deck names no cell of spice/")
    return cells


def run(cell, corner, out):
    """benches/<cell>.sp at the corner in out/<cell>; returns its figures."""
    deck_path = os.path.join(ROOT, "benches", f"{cell}.sp")
    if not os.path.isfile(deck_path):
        raise SimulationError(f"missing bench deck {deck_path}")
    with open(deck_path) as f:
        lines = f.read().splitlines()
    expected = expected_figures(lines)
    tstop = stop_time(lines)
    env = corner_environment(os.path.abspath(out), corner, deck_cells(cell, lines))
    run_dir = os.path.join(env["SIGNOFF_DIR"], cell)
    os.makedirs(run_dir, exist_ok=True)
    kit_path = os.path.join(run_dir, "kitcells.sp")

    # DECK
    # bench_body reads the deck's relative includes from the project root.
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        body, kit = bench_body(os.path.relpath(deck_path, ROOT), kit_path)
    finally:
        os.chdir(here)
    if kit:
        kitcells.write_cells(kit_path, kit)
    deck = [f"{cell} at corner {corner} (leaf16 bench)", f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"] + body
    usage = {}
    log = run_deck(run_dir, cell, "\n".join(deck) + "\n", tstop=tstop, usage=usage)

    figures = parse_figures(log, expected)
    with open(os.path.join(run_dir, "results.txt"), "w") as f:
        f.write("".join(f"{k} = {v:g}\n" for k, v in figures.items()))
        f.write(f"cpu_s = {usage.get('cpu_s', float('nan')):.1f}\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dahchord.benches.leaf16")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        figures = run(args.cell, args.corner, args.out)
    except (SimulationError, ValueError) as exc:
        print(f"leaf16: FAILED: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Driver calibration and receiver training by the RTL (dahchord_top, cocotb on Icarus) on the lane
model of a parameter file; writes the codes that the transistor benches use.

    python3 -m dahchord.benches.train --params P.json --out codes.json [--trace T.csv]

codes.json holds pu, pd, delay_code, trims (20), slip, word_clocks (reset to mission mode) and flags.
Exits 1 when the logic raises a fail flag or does not reach mission mode, 2 when the run cannot
complete.
"""
import argparse
import json
import os
import sys

from dahchord import lanemodel
from dahchord.benches import logic


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--trace")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of the model")
    parser.add_argument("--work", help="build and run folder (default: beside --out)")
    args = parser.parse_args(argv)

    try:
        lanemodel.load_params(args.params)
    except (OSError, ValueError) as exc:
        print(f"train: {exc}", file=sys.stderr)
        return 2
    out = os.path.abspath(args.out)
    work = os.path.abspath(args.work or os.path.join(os.path.dirname(out), "train_logic"))
    os.makedirs(work, exist_ok=True)
    if os.path.exists(out):
        os.remove(out)
    env = {"TRAIN_PARAMS": os.path.abspath(args.params), "TRAIN_OUT": out,
           "TRAIN_SEED": str(args.seed)}
    if args.trace:
        env["TRAIN_TRACE"] = os.path.abspath(args.trace)
    try:
        sources = logic.rtl_sources() + [os.path.join(logic.LOGIC_TESTS, n + ".sv")
                                         for n in ("tb_clocks", "tb_die", "tb_one")]
        logic.run_cocotb(work, "tb_one", sources, ["train_entry"], extra_env=env, module="train_cases")
    except logic.BenchError as exc:
        print(f"train: {exc}", file=sys.stderr)
        return 2
    if not os.path.isfile(out):
        print(f"train: the run left no {out}", file=sys.stderr)
        return 2
    with open(out) as f:
        codes = json.load(f)
    print(f"delay_code = {codes['delay_code']}")
    print(f"slip = {codes['slip']}")
    print(f"pu = {codes['pu']}")
    print(f"pd = {codes['pd']}")
    print(f"train_word_clocks = {codes['word_clocks']}")
    if codes["flags"]:
        print(f"train: fail flags {codes['flags']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

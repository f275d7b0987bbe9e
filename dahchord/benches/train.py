import argparse
import json
import os
import sys

import numpy as np

from dahchord import lanemodel
from dahchord.benches import logic


def plot_trace(trace_path, png_path, codes, source):
    """The last sweep as a map of passing codes against slip, with the chosen code marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    rows = []
    with open(trace_path) as f:
        for line in f:
            if line[0].isdigit():
                rows.append([int(x) for x in line.split(",")])
    if not rows:
        raise ValueError(f"{trace_path}: no sweep rows")
    last = max(r[0] for r in rows)
    passed = np.zeros((16, 64))
    for sweep, code, *slips in rows:
        if sweep == last:
            passed[:, code] = slips
    fig, ax = plt.subplots(figsize=(6.4, 2.6), dpi=100)
    ax.imshow(passed, aspect="auto", origin="lower", cmap="Greys", extent=(-0.5, 63.5, -0.5, 15.5))
    ax.plot([codes["delay_code"]], [codes["slip"]], "r|", markersize=14, markeredgewidth=2)
    ax.set_xlabel("delay code")
    ax.set_ylabel("slip (UI)")
    ax.set_title(f"training sweep on the model ({source}): code {codes['delay_code']}, "
                 f"slip {codes['slip']}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Driver calibration and receiver training by the RTL on the lane model of a parameter "
                    "file. Exits 1 on a fail flag or no mission mode, 2 when the run cannot complete.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="model parameter file")
    source.add_argument("--nominal", choices=("tt", "ss", "ff"), help="the corner's nominal model instead")
    parser.add_argument("--offset-rms-mv", type=float, default=0.0,
                        help="with --nominal: sampler offsets drawn normal with this rms (mV)")
    parser.add_argument("--offset-seed", type=int, default=3, help="with --nominal: seed of the offsets")
    parser.add_argument("--rtl", help="RTL folder (default rtl/)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--trace", help="CSV of pass/fail per delay code and slip")
    parser.add_argument("--plot", help="PNG of the trace (needs --trace)")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of the model")
    parser.add_argument("--noiseless", action="store_true", help="the model without its noise")
    parser.add_argument("--window", type=int, help="TRAIN_CFG[13:8], the window width in codes for an "
                                                   "end-touching run (default: the reset value)")
    parser.add_argument("--work", help="build and run folder (default: beside --out)")
    args = parser.parse_args(argv)

    out = os.path.abspath(args.out)
    work = os.path.abspath(args.work or os.path.join(os.path.dirname(out), "train_logic"))
    os.makedirs(work, exist_ok=True)
    if args.nominal:
        params = lanemodel.nominal_params(args.nominal)
        params["sampler"]["offset_v"] = (np.random.default_rng(args.offset_seed).normal(
            0.0, args.offset_rms_mv * 1e-3, len(params["sampler"]["offset_v"]))).tolist()
        args.params = os.path.join(work, "params.json")
        lanemodel.save_params(params, args.params)
    try:
        lanemodel.load_params(args.params)
    except (OSError, ValueError) as exc:
        print(f"train: {exc}", file=sys.stderr)
        return 2
    if os.path.exists(out):
        os.remove(out)
    env = {"TRAIN_PARAMS": os.path.abspath(args.params), "TRAIN_OUT": out,
           "TRAIN_SEED": str(args.seed)}
    if args.trace:
        env["TRAIN_TRACE"] = os.path.abspath(args.trace)
    if args.noiseless:
        env["TRAIN_NOISELESS"] = "1"
    if args.window is not None:
        if not 0 <= args.window < 64:
            print(f"train: --window {args.window} is not a 6-bit code count", file=sys.stderr)
            return 2
        env["TRAIN_WINDOW"] = str(args.window)
    try:
        sources = logic.rtl_sources(args.rtl) + [os.path.join(logic.LOGIC_TESTS, n + ".sv")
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
    if args.plot:
        if not args.trace:
            print("train: --plot needs --trace", file=sys.stderr)
            return 2
        plot_trace(args.trace, args.plot, codes, os.path.basename(args.params))
    if codes["flags"]:
        print(f"train: fail flags {codes['flags']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plots for the datasheet, from runs that the bench commands leave in their folders.

    python3 -m dahchord.plots eye RUN_DIR OUT.png

RUN_DIR is a lane run's folder (lane.txt and eye.json, written by the lane bench's main run): the
differential eye of each subchannel at the sampler inputs over the compared 127 UI, folded on the UI
grid that the bench measured its eye on (two UI wide).
"""
import json
import os
import sys

import numpy as np

from dahchord import measure
from dahchord.benches.lane import PHASES, SUPPLIES

SC_NAMES = ["SC0 w0-w1", "SC1 w3-w4", "SC2 (w0+w1)/2-w2", "SC3 (w3+w4)/2-w5", "SC4 mean-mean"]


def lane_vectors():
    """The vectors the lane deck writes, in its order."""
    vecs = [f"v(xl.o{k}{s})" for k in range(5) for s in "pn"]
    vecs += [f"v(xl.{p})" for p in PHASES]
    vecs += [f"v(q{k}_{j})" for k in range(5) for j in range(4)]
    vecs += [f"i({s})" for s in SUPPLIES] + ["v(xl.rw0)", "v(xl.rckp)"]
    return vecs


def plot_eye(run_dir, out_png):
    """Eye diagrams of the five subchannels at the sampler inputs (mV against UI)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(os.path.join(run_dir, "eye.json")) as f:
        meta = json.load(f)
    vecs = lane_vectors()
    t, *cols = measure.read_wrdata(os.path.join(run_dir, "lane.txt"), len(vecs))
    data = dict(zip(vecs, cols))
    ui, t0, n = meta["ui_s"], meta["t0_s"], meta["n_ui"]
    fig, axes = plt.subplots(1, 5, figsize=(13, 3.0), sharey=True)
    x = np.linspace(-0.5, 1.5, 161)
    for k, ax in enumerate(axes):
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        for u in range(1, n - 1):
            tt = t0 + (u + x) * ui
            ax.plot(x, 1e3 * measure.sample_at(t, v, tt), color="tab:blue", lw=0.4, alpha=0.5)
        ax.set_title(SC_NAMES[k], fontsize=9)
        ax.set_xlabel("UI")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("differential at sampler inputs (mV)")
    fig.suptitle(f"lane at {meta['corner']}, {n} UI (transistors; signoff sim signoff/lane.toml lane "
                 f"--corner {meta['corner']})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        sys.exit("usage: python3 -m dahchord.plots eye RUN_DIR OUT.png")
    plot_eye(sys.argv[2], sys.argv[3])

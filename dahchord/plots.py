"""Plots for the datasheet, from runs that the bench commands leave in their folders.

    python3 -m dahchord.plots eye RUN_DIR OUT.png
    python3 -m dahchord.plots bathtub MODEL_DIR OUT.png
    python3 -m dahchord.plots training MODEL_DIR OUT.png

eye: RUN_DIR is the lane bench's folder at one corner (its seg0/lane.txt and seg0/eye.json, and the
model/params.json its codes were trained on): the differential eye of each subchannel at the sampler
inputs over the compared PRBS UIs, folded on the UI grid that the bench measured its eye on (two UI
wide), with each phase's sampling instant (its mean rising edge plus the sampler's aperture). bathtub and training: MODEL_DIR holds a model
run's params.json and codes.json (and trace.csv for training), as the blocks bench leaves them in its
model folder or `python3 -m dahchord.stateye --nominal CORNER --out DIR` writes them.
"""
import json
import os
import sys

import numpy as np

from dahchord import measure
from dahchord.benches import lane

SC_NAMES = ["SC0 w0-w1", "SC1 w3-w4", "SC2 (w0+w1)/2-w2", "SC3 (w3+w4)/2-w5", "SC4 mean-mean"]


def sampling_instants_ui(data, t0_s, ui_s, n_ui, t_aperture_s, vdd):
    """Each phase's sampling instant on the eye's UI grid (UI after t0_s, in 0..1): the phase's rising
    edges at vdd/2 between t0_s and n_ui UIs later, plus t_aperture_s, folded on the UI and averaged
    on that circle. A phase without an edge in the window is an error."""
    out = []
    for name in lane.PHASES:
        edges = lane.rising_edges(data["time"], data[f"v(xl.{name})"], vdd / 2, t0_s)
        edges = edges[edges < t0_s + n_ui * ui_s]
        if edges.size == 0:
            raise ValueError(f"no {name} edge between {t0_s:.4g} s and {n_ui} UI later")
        angle = 2 * np.pi * (edges + t_aperture_s - t0_s) / ui_s
        out.append(float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0)
    return out


def plot_eye(run_dir, out_png):
    """Eye diagrams of the five subchannels at the sampler inputs (mV against UI) with the sampling
    instants of the four phases."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(os.path.join(run_dir, "seg0", "eye.json")) as f:
        meta = json.load(f)
    with open(os.path.join(run_dir, "model", "params.json")) as f:
        params = json.load(f)
    vecs = lane.lane_vectors()
    t, *cols = measure.read_wrdata(os.path.join(run_dir, "seg0", "lane.txt"), len(vecs))
    data = dict(zip(vecs, cols), time=t)
    ui, t0 = meta["ui_s"], meta["t0_s"]
    n = min(meta["n_ui"], lane.N_COMPARE_UI)
    instants = sampling_instants_ui(data, t0, ui, n, params["sampler"]["t_aperture_s"], params["vdd_v"])
    fig, axes = plt.subplots(1, 5, figsize=(13, 3.0), sharey=True)
    x = np.linspace(-0.5, 1.5, 161)
    for k, ax in enumerate(axes):
        v = data[f"v(xl.o{k}p)"] - data[f"v(xl.o{k}n)"]
        for u in range(1, n - 1):
            tt = t0 + (u + x) * ui
            ax.plot(x, 1e3 * measure.sample_at(t, v, tt), color="tab:blue", lw=0.4, alpha=0.5)
        for j, at in enumerate(instants):
            for shift in (0.0, 1.0):
                if at + shift <= 1.5:
                    ax.axvline(at + shift, color=f"C{j + 1}", lw=0.9,
                               label=lane.PHASES[j] if k == 0 and shift == 0.0 else None)
        ax.set_title(SC_NAMES[k], fontsize=9)
        ax.set_xlabel("UI")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("differential at sampler inputs (mV)")
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"lane at {meta['corner']}, {n} PRBS UI, sampling instants of the trained codes (transistors; "
                 f"signoff sim signoff/lane.toml lane --corner {meta['corner']})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    plt.close(fig)


def read_trace(path):
    """A training trace as a (64, 16) array of 1 (pass), 0 (fail) and -1 (not tried), by delay code
    and slip. The CSV holds either one row a trial (columns delay_code, slip, pass) or one row a code
    (columns sweep, code, slip0 .. slip15, a later sweep overwriting an earlier one); lines starting
    with # are notes. ValueError on a missing column, a value out of range or no rows."""
    import csv
    grid = np.full((64, 16), -1, dtype=int)
    with open(path, newline="") as f:
        lines = [line for line in f if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    names = set(reader.fieldnames or [])
    wide = {"code"} | {f"slip{s}" for s in range(16)}
    if {"delay_code", "slip", "pass"} <= names:
        trials = ((row["delay_code"], row["slip"], row["pass"]) for row in reader)
    elif wide <= names:
        trials = ((row["code"], s, row[f"slip{s}"]) for row in reader for s in range(16))
    else:
        raise ValueError(f"{path}: needs the columns delay_code, slip, pass or code, slip0..slip15")
    rows = 0
    for code, slip, ok in trials:
        try:
            code, slip, ok = int(code), int(slip), int(ok)
        except (TypeError, ValueError):
            raise ValueError(f"{path}: {code!r}, {slip!r}, {ok!r} is not a trial") from None
        if not (0 <= code < 64 and 0 <= slip < 16 and ok in (0, 1)):
            raise ValueError(f"{path}: code {code}, slip {slip}, pass {ok} out of range")
        grid[code, slip] = ok
        rows += 1
    if rows == 0:
        raise ValueError(f"{path}: no rows")
    return grid


def plot_training(run_dir, out_png):
    """Pass and fail of the delay training per delay code and word slip, with the chosen code, from a
    model run's folder (params.json, and trace.csv and codes.json as the training entry writes them)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap
    grid = read_trace(os.path.join(run_dir, "trace.csv"))
    with open(os.path.join(run_dir, "codes.json")) as f:
        codes = json.load(f)
    with open(os.path.join(run_dir, "params.json")) as f:
        params = json.load(f)
    fig, ax = plt.subplots(figsize=(6.4, 2.8))
    ax.imshow(grid.T, origin="lower", aspect="auto", interpolation="nearest", vmin=-1, vmax=1,
              cmap=ListedColormap(["0.9", "tab:red", "tab:green"]), extent=(-0.5, 63.5, -0.5, 15.5))
    ax.axvline(codes["delay_code"], color="k", lw=1.2)
    ax.text(codes["delay_code"] + 1, 14.2, f"chosen code {codes['delay_code']}, slip {codes.get('slip', '?')}",
            fontsize=8, bbox=dict(facecolor="white", edgecolor="none", pad=1.5))
    ax.set_xlabel("delay code")
    ax.set_ylabel("word slip (UI)")
    ax.set_title(f"delay training at {params.get('corner', '?')} ({params.get('source', 'fit')} parameters): "
                 f"pass green, fail red (RTL on the model)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    plt.close(fig)


def plot_bathtub(run_dir, out_png):
    """Bathtub curves of the model at the trained codes: estimated BER against sampling time for each
    subchannel at its worst phase's residual offset, the sampling points and the 1e-12 line, from a
    folder holding params.json and codes.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from dahchord import lanemodel, stateye
    params = lanemodel.load_params(os.path.join(run_dir, "params.json"))
    with open(os.path.join(run_dir, "codes.json")) as f:
        codes = json.load(f)
    ui = params["ui_s"]
    eyes = stateye.subchannel_eyes(params, codes["pu"], codes["pd"])
    margin = stateye.horizontal_margin_ui(params, codes, eyes=eyes)
    residual = stateye.residual_offsets_v(params, codes["trims"])
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for k in range(5):
        i = 4 * k + int(np.argmin(margin["per_sampler"][4 * k:4 * k + 4]))
        tub = stateye.bathtub(params, eyes[k], residual[i])
        x = eyes[k]["times_s"] / ui - margin["sample_ui"][i]
        line, = ax.semilogy(x, np.maximum(tub, 1e-30), lw=1.0,
                            label=f"{SC_NAMES[k]}: {margin['per_sampler'][i]:.3f} UI")
    ax.axhline(stateye.BER_TARGET, color="0.4", lw=0.8, ls="--")
    ax.axvline(0.0, color="k", lw=0.8)
    ax.set_xlim(-0.75, 0.75)
    ax.set_ylim(1e-20, 1)
    ax.set_xlabel("sampling time from the trained point (UI)")
    ax.set_ylabel("estimated BER")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"model bathtub at {params['corner']} ({params.get('source', 'fit')} parameters), delay code "
                 f"{codes['delay_code']}\n{params['noise_v_rms'] * 1e3:g} mV rms noise, "
                 f"{params['rj_s_rms'] * 1e12:g} ps rms jitter; margin at 1e-12 (worst phase of each)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    plt.close(fig)


PLOTS = {"eye": plot_eye, "bathtub": plot_bathtub, "training": plot_training}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit("usage: python3 -m dahchord.plots eye|bathtub|training RUN_DIR OUT.png")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])

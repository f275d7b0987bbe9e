import argparse
import copy
import json
import os
import re
import sys

import numpy as np

from dahchord import channel, codebook, cost, lanemodel, pulse, stateye
from dahchord.benches.ngspice import spice_number as spice_value

UI_S = 62.5e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MIC_CELLS = ("rx_mic_ab", "rx_mic_ab", "rx_mic_avg", "rx_mic_avg", "rx_mic_mean")
SAMPLERS_FITTED = 4               # a MIC output's samplers at 8 GBd, in the fitted pole
SAMPLERS_16G = 8

# The input pair's 8 fins carry 0.43 fF (rx_sa's figure). The neutralising dummy's 4 fins hang on the
# same input and are taken pro rata. Device capacitance, so cfac does not scale it.
C_SAMPLER_INPUT_F = 0.43e-15 * (8 + 4) / 8

ZERO_GRID_HZ = tuple(2.0e9 + 0.5e9 * i for i in range(7))
PEAKING_GRID_DB = tuple(float(x) for x in range(2, 9))
WIDTH_TARGET_UI = 0.70
HEIGHT_TARGET_V = 0.070
# Scores this close are taken as equal (0.007 UI of width, 0.7 mV of height), and the less peaking wins:
# it costs less DC gain and lifts less noise and crosstalk for the same eye.
SCORE_TIE = 0.01
CASES = ("a", "b", "c")
CASE_NAMES = {"a": "MIC poles as fitted", "b": "poles at eight samplers",
              "c": "eight samplers, degenerated MICs"}
V_SCAN = np.arange(-0.3, 0.3, 0.02e-3)       # thresholds of the vertical eye (V)


# --- PARAMETER FILES -------------------------------------------------------------------------------

def load_8g(path):
    """The fitted 8 GBd model parameters of a chain (params.json); ValueError for a missing, garbled or
    other-rate file, or one whose MICs already carry an equaliser."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such parameter file")
    params = lanemodel.load_params(path)
    if abs(params["ui_s"] - lanemodel.UI_S) > 1e-3 * lanemodel.UI_S:
        raise ValueError(f"{path}: UI {params['ui_s'] * 1e12:g} ps, not an 8 GBd parameter file")
    if any("zero_hz" in entry or "pole2_hz" in entry for entry in params["mic"]):
        raise ValueError(f"{path}: the MICs already carry an equaliser")
    for key in ("rfac", "cfac"):
        if not isinstance(params.get(key), (int, float)) or not params[key] > 0:
            raise ValueError(f"{path}: no usable {key}")
    return params


def at_rate(params, mic, ui_s=UI_S):
    """A copy of params at another UI with other MICs: pulses and clock arrival made again from the
    driver's source impedance and edge, the supply, rfac and cfac it holds; noise and RJ kept."""
    out = copy.deepcopy(params)
    out["ui_s"] = ui_s
    out["mic"] = copy.deepcopy(mic)
    return stateye.on_route(out, None)


# --- MIC LOADS -------------------------------------------------------------------------------------

def load_resistance_ohm(cell, rfac, folder=None):
    """Resistance (ohm) from one MIC output (op) to the supplies in spice/<cell>.sp, the resistors
    written {R*rfac} taken at the corner's rfac. Both outputs must see the same."""
    path = os.path.join(folder or os.path.join(ROOT, "spice"), f"{cell}.sp")
    with open(path) as f:
        lines = f.read().splitlines()
    sides = {}
    for node in ("op", "on"):
        conductance = 0.0
        for line in lines:
            fields = line.split("$")[0].split()
            if len(fields) < 4 or not fields[0].upper().startswith("R") or node not in fields[1:3]:
                continue
            other = fields[2] if fields[1] == node else fields[1]
            if other not in ("vdd", "vss"):
                continue
            match = re.fullmatch(r"\{(.+)\*rfac\}", fields[3])
            if not match:
                raise ValueError(f"{path}: load {fields[0]} is not written {{R*rfac}}")
            conductance += 1 / (spice_value(match.group(1)) * rfac)
        if conductance == 0:
            raise ValueError(f"{path}: no load resistor on {node}")
        sides[node] = 1 / conductance
    if abs(sides["op"] - sides["on"]) > 1e-6 * sides["op"]:
        raise ValueError(f"{path}: op and on see {sides['op']:.4g} and {sides['on']:.4g} ohm")
    return sides["op"]


def output_capacitance_f(pole_hz, r_ohm):
    """Capacitance (F) on a MIC output that puts its pole at pole_hz, C = 1 / (2 pi R f_p)."""
    return 1 / (2 * np.pi * r_ohm * pole_hz)


def loaded_pole_hz(pole_hz, r_ohm, extra_f):
    """The pole once extra_f more hangs on each output, 1 / f_p' = 1 / f_p + 2 pi R dC."""
    return 1 / (1 / pole_hz + 2 * np.pi * r_ohm * extra_f)


def mic_loads(params, folder=None):
    """Each MIC's load resistance, its output node's capacitance from the fitted pole, and its pole
    with SAMPLERS_16G samplers in place of SAMPLERS_FITTED."""
    extra = (SAMPLERS_16G - SAMPLERS_FITTED) * C_SAMPLER_INPUT_F
    out = []
    for entry, cell in zip(params["mic"], MIC_CELLS):
        r = load_resistance_ohm(cell, params["rfac"], folder)
        out.append({"cell": cell, "r_load_ohm": r, "pole_hz": entry["pole_hz"],
                    "c_node_f": output_capacitance_f(entry["pole_hz"], r), "c_added_f": extra,
                    "pole_loaded_hz": loaded_pole_hz(entry["pole_hz"], r, extra)})
    return out


def case_mic(params, case, loads=None, zero_hz=None, peaking_db=None):
    """The MIC entries of a case: (a) as fitted, (b) poles at eight samplers, (c) as (b) with
    capacitive degeneration, zero at zero_hz and second pole at zero_hz 10^(peaking_db / 20)."""
    mic = copy.deepcopy(params["mic"])
    if case == "a":
        return mic
    if case not in CASES:
        raise ValueError(f"unknown case {case!r}")
    loads = loads or mic_loads(params)
    for entry, load in zip(mic, loads):
        entry["pole_hz"] = load["pole_loaded_hz"]
        if case == "c":
            entry["zero_hz"] = float(zero_hz)
            entry["pole2_hz"] = float(zero_hz * 10 ** (peaking_db / 20))
    return mic


def bandwidth_hz(entry, f_max_hz=100e9):
    """-3 dB frequency (Hz) of a MIC's response against its DC gain, peaking included."""
    f = np.linspace(0.0, f_max_hz, 100001)
    h = np.abs(pulse.mic_response(f, entry))
    below = np.nonzero(h < h[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError(f"the response stays within 3 dB up to {f_max_hz / 1e9:g} GHz")
    i = below[0]
    return float(np.interp(h[0] / np.sqrt(2), [h[i], h[i - 1]], [f[i], f[i - 1]]))


# --- FIGURES ---------------------------------------------------------------------------------------

def vertical_v(params, eye, n):
    """Vertical opening (V) at 1e-12 at time index n of a statistical eye, jitter left out: the span
    of thresholds at the MIC output passing on both clock parities, taken back through compression."""
    log_cdf = np.log(eye["cdf"][n])
    main = eye["main_v"][n]
    mic = params["mic"][eye["k"]]

    def cdf(x):
        return np.exp(np.interp(x, eye["v"], log_cdf))
    ber = np.maximum(*[0.5 * (cdf(-main - lanemodel.expand(V_SCAN + clk[n], mic))
                              + cdf(-main + lanemodel.expand(V_SCAN + clk[n], mic))) for clk in eye["clock_v"]])
    good = V_SCAN[ber <= stateye.BER_TARGET]
    return float(good.max() - good.min()) if good.size else 0.0


def subchannel_figures(params):
    """At each subchannel's best sampling instant, the middle of its 1e-12 contour at zero offset
    with jitter: the vertical eye (V) and width (UI) at 1e-12 with jitter left out, the eye at the
    sampler inputs, and the 1e-12 horizontal margin (UI) with jitter, at the worst of the
    subchannel's fitted samplers' residual offsets after offset trim. Returns a dict of (5,) arrays
    and the eyes."""
    pu, pd = params["levels"]["pu"], params["levels"]["pd"]
    ui = params["ui_s"]
    no_jitter = dict(params, rj_s_rms=0.0)
    residual = stateye.residual_offsets_v(params, stateye.offset_trims(params)).reshape(5, 4)
    height, width, margin, centre = (np.zeros(5) for _ in range(4))
    eyes = []
    for k in range(5):
        eye = stateye.subchannel_eye(params, k, pu, pd)

        # The centre search steps 1/16 UI, 3.9 ps here, so the instant is taken again on the eye's grid.
        left, right = stateye.contour_edges_s(eye["times_s"], stateye.bathtub(params, eye, 0.0), eye["centre_s"])
        t = 0.5 * (left + right)
        n = int(np.argmin(np.abs(eye["times_s"] - t)))
        height[k] = vertical_v(params, eye, n)
        left, right = stateye.contour_edges_s(eye["times_s"], stateye.bathtub(no_jitter, eye, 0.0), t)
        width[k] = (right - left) / ui
        sides = []
        for y in residual[k]:
            left, right = stateye.contour_edges_s(eye["times_s"], stateye.bathtub(params, eye, y), t)
            sides.append(2 * min(t - left, right - t) / ui)
        margin[k] = min(sides)
        centre[k] = t / ui
        eyes.append(eye)
    return {"height_v": height, "width_ui": width, "hmargin_ui": margin, "centre_ui": centre, "eyes": eyes}


def score(figures):
    """The worse of the two design targets' ratios over the subchannels, min(width / 0.70 UI,
    height / 70 mV); 1 or more meets both everywhere."""
    return float(min(np.min(np.asarray(figures["width_ui"]) / WIDTH_TARGET_UI),
                     np.min(np.asarray(figures["height_v"]) / HEIGHT_TARGET_V)))


def choose(points, tie=SCORE_TIE):
    """Of the grid points whose score lies within tie of the best, the one with the least peaking,
    then the lowest zero. points: dicts with zero_hz, peaking_db and score."""
    if not points:
        raise ValueError("an empty equaliser grid")
    best = max(p["score"] for p in points)
    return min((p for p in points if p["score"] >= best - tie), key=lambda p: (p["peaking_db"], p["zero_hz"]))


def channel_figures(params8, params16):
    """The route at 16 GBd: insertion loss of the data wires (50 ohm) at 4 and 8 GHz, the largest
    adjacent FEXT at 8 GHz, the modal skew, and each subchannel's main-cursor peak on the as-fitted
    MICs at 62.5 ps against 125 ps."""
    il = channel.insertion_loss_db([4e9, 8e9])[:, list(channel.DATA_WIRES)].mean(axis=1)
    fx = channel.fext_db([8e9])[0]
    adjacent = max([fx[i + 1, i] for i in range(channel.N_LINES - 1)]
                   + [fx[i, i + 1] for i in range(channel.N_LINES - 1)])
    peaks = []
    for p in (params8, params16):
        h = np.asarray(p["pulse"]["h_v"])[:, :6]
        peaks.append(np.array([np.abs(codebook.CODE_MATRIX[:, k] @ h[k]).max() for k in range(5)]))
    return {"il_4g_db": float(il[0]), "il_8g_db": float(il[1]), "fext_adjacent_8g_db": float(adjacent),
            "modal_skew_ui": channel.modal_skew_ps() * 1e-12 / UI_S,
            "main_peak_ratio": list(peaks[1] / peaks[0])}


# --- STUDY -----------------------------------------------------------------------------------------

def study(params8):
    """The three cases at 16 GBd and the equaliser grid of case (c), with the 8 GBd figures as fitted
    for reference."""
    loads = mic_loads(params8)
    out = {"loads": loads, "reference_8g": subchannel_figures(params8), "cases": {}, "grid": []}
    models = {}
    for case in ("a", "b"):
        models[case] = at_rate(params8, case_mic(params8, case, loads))
        out["cases"][case] = subchannel_figures(models[case])
    for zero in ZERO_GRID_HZ:
        for peaking in PEAKING_GRID_DB:
            figures = subchannel_figures(at_rate(params8, case_mic(params8, "c", loads, zero, peaking)))
            out["grid"].append({"zero_hz": float(zero), "peaking_db": peaking, "score": score(figures),
                                "width_ui": list(figures["width_ui"]), "height_v": list(figures["height_v"]),
                                "hmargin_ui": list(figures["hmargin_ui"])})
    chosen = choose(out["grid"])
    models["c"] = at_rate(params8, case_mic(params8, "c", loads, chosen["zero_hz"], chosen["peaking_db"]))
    out["cases"]["c"] = subchannel_figures(models["c"])
    out["chosen"] = dict(chosen, met=chosen["score"] >= 1.0,
                         dc_loss_db=chosen["peaking_db"],
                         bandwidth_hz=[bandwidth_hz(entry) for entry in models["c"]["mic"]],
                         bandwidth_b_hz=[bandwidth_hz(entry) for entry in models["b"]["mic"]])
    out["channel"] = channel_figures(params8, models["a"])
    return out, models


# --- REPORT ----------------------------------------------------------------------------------------

def figures_rows(name, figures):
    cells = []
    for k in range(5):
        cells.append(f"| {name} | SC{k} | {1e3 * figures['height_v'][k]:.1f} | {figures['width_ui'][k]:.3f} | "
                     f"{figures['hmargin_ui'][k]:.3f} |")
    return cells


def summary_lines(result, params8, command):
    ch = result["channel"]
    chosen = result["chosen"]
    lines = [f"Generated by `{command}`: the 16 GBd model at corner {params8['corner']}, seed "
             f"{params8.get('seed')}, from the 8 GBd fits (model; no 16 GBd transistors).", "",
             "## Channel at 16 GBd", "",
             "| figure | value |", "|---|---|",
             f"| insertion loss at 4 GHz, data wires, 50 ohm (dB) | {ch['il_4g_db']:.2f} |",
             f"| insertion loss at 8 GHz (dB) | {ch['il_8g_db']:.2f} |",
             f"| adjacent FEXT at 8 GHz, largest (dB) | {ch['fext_adjacent_8g_db']:.1f} |",
             f"| modal skew (UI at 62.5 ps) | {ch['modal_skew_ui']:.3f} |",
             "| main-cursor peak at 62.5 ps over 125 ps, SC0..SC4 | "
             + ", ".join(f"{x:.3f}" for x in ch["main_peak_ratio"]) + " |", "",
             "## MIC loads", "",
             f"Each added sampler input: {C_SAMPLER_INPUT_F * 1e15:.3f} fF (the input pair's 0.43 fF and its "
             f"neutralising dummy's 4 fins pro rata); {SAMPLERS_16G - SAMPLERS_FITTED} added on each output. "
             "The node capacitance is 1 / (2 pi R f_p) of the fitted pole.", "",
             "| MIC | cell | load (ohm) | node C (fF) | pole fitted (GHz) | pole at 8 samplers (GHz) |",
             "|---|---|---|---|---|---|"]
    for k, load in enumerate(result["loads"]):
        lines.append(f"| SC{k} | {load['cell']} | {load['r_load_ohm']:.0f} | {load['c_node_f'] * 1e15:.2f} | "
                     f"{load['pole_hz'] / 1e9:.2f} | {load['pole_loaded_hz'] / 1e9:.2f} |")
    lines += ["", "## Eyes at the best sampling instant", "",
              "Vertical eye and width at 1e-12 with jitter left out; margin at 1e-12 with the RJ and the "
              "worst residual offset of the subchannel's fitted samplers.", "",
              "| model | subchannel | vertical (mV) | width (UI) | margin (UI) |", "|---|---|---|---|---|"]
    lines += figures_rows("8 GBd as fitted", result["reference_8g"])
    for case in CASES:
        lines += figures_rows(f"16 GBd ({case}) {CASE_NAMES[case]}", result["cases"][case])
    lines += ["", "## Equaliser", "",
              "The choice takes the highest score, min(width / 0.70 UI, vertical / 70 mV) over the subchannels, "
              f"with scores within {SCORE_TIE:g} of it taken as equal and the least peaking, then the lowest "
              "zero, among them.", "",
              f"Chosen: zero {chosen['zero_hz'] / 1e9:g} GHz, peaking {chosen['peaking_db']:g} dB (second pole "
              f"{chosen['zero_hz'] * 10 ** (chosen['peaking_db'] / 20) / 1e9:.2f} GHz), DC gain lowered by "
              f"{chosen['dc_loss_db']:g} dB; score {chosen['score']:.3f} "
              f"({'met' if chosen['met'] else 'NOT met'}: width {WIDTH_TARGET_UI} UI, height "
              f"{HEIGHT_TARGET_V * 1e3:g} mV on every subchannel).", "",
              "-3 dB bandwidth against DC (GHz), SC0..SC4: (b) "
              + ", ".join(f"{x / 1e9:.2f}" for x in chosen["bandwidth_b_hz"]) + "; (c) "
              + ", ".join(f"{x / 1e9:.2f}" for x in chosen["bandwidth_hz"]), "",
              "| zero (GHz) | peaking (dB) | worst width (UI) | worst vertical (mV) | worst margin (UI) | score |",
              "|---|---|---|---|---|---|"]
    for p in result["grid"]:
        lines.append(f"| {p['zero_hz'] / 1e9:g} | {p['peaking_db']:g} | {min(p['width_ui']):.3f} | "
                     f"{1e3 * min(p['height_v']):.1f} | {min(p['hmargin_ui']):.3f} | {p['score']:.3f} |")
    return lines


def plot(result, model, path, command):
    """The chosen equaliser's 16 GBd eyes: each subchannel's 1e-12 contour with jitter left out, and
    its bathtub at the worst residual offset with the RJ."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figures = result["cases"]["c"]
    ui = model["ui_s"]
    no_jitter = dict(model, rj_s_rms=0.0)
    thresholds = np.arange(-0.15, 0.15 + 1e-9, 1e-3)
    fig, (eye_ax, tub_ax) = plt.subplots(1, 2, figsize=(9.0, 3.4))
    for k, eye in enumerate(figures["eyes"]):
        x = (eye["times_s"] - eye["centre_s"]) / ui
        log_ber = np.log10(np.maximum(stateye.ber_map(no_jitter, eye, thresholds), 1e-300))
        eye_ax.contour(x, 1e3 * thresholds, log_ber, levels=[np.log10(stateye.BER_TARGET)], colors=[f"C{k}"],
                       linewidths=1.0, linestyles="solid")
        eye_ax.plot([], [], color=f"C{k}", label=f"SC{k}: {1e3 * figures['height_v'][k]:.0f} mV, "
                                                 f"{figures['width_ui'][k]:.2f} UI")
        tub = stateye.bathtub(model, eye, 0.0)
        tub_ax.semilogy(x, np.maximum(tub, 1e-30), color=f"C{k}", lw=1.0,
                        label=f"SC{k}: {figures['hmargin_ui'][k]:.2f} UI")
    eye_ax.set_xlim(-0.6, 0.6)
    eye_ax.set_xlabel("time from the eye's centre (UI)")
    eye_ax.set_ylabel("threshold at sampler inputs (mV)")
    eye_ax.set_title("1e-12 contours, jitter left out", fontsize=8)
    eye_ax.legend(fontsize=6, loc="lower left")
    tub_ax.axhline(stateye.BER_TARGET, color="0.4", lw=0.8, ls="--")
    tub_ax.set_xlim(-0.75, 0.75)
    tub_ax.set_ylim(1e-20, 1)
    tub_ax.set_xlabel("time from the eye's centre (UI)")
    tub_ax.set_ylabel("estimated BER")
    tub_ax.set_title(f"bathtubs with {model['rj_s_rms'] * 1e12:g} ps rms RJ, margin at 1e-12", fontsize=8)
    tub_ax.legend(fontsize=6, loc="lower left")
    for ax in (eye_ax, tub_ax):
        ax.grid(alpha=0.3)
    chosen = result["chosen"]
    fig.suptitle(f"16 GBd model at {model['corner']}, eight samplers a MIC, zero {chosen['zero_hz'] / 1e9:g} GHz, "
                 f"peaking {chosen['peaking_db']:g} dB\n{command}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def run_study(params_path, out, png=None, command=None):
    """The study on a params.json into out (summary.md, summary.json, params16_c.json); 0 when the
    chosen equaliser meets both targets on every subchannel, else 1."""
    command = command or f"python3 -m dahchord.model16 study --params {params_path} --out {out}"
    params8 = load_8g(params_path)
    result, models = study(params8)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "summary.md"), "w") as f:
        f.write("\n".join(summary_lines(result, params8, command)) + "\n")
    kept = {key: value for key, value in result.items() if key not in ("cases", "reference_8g")}
    kept["cases"] = {case: {k: v for k, v in fig.items() if k != "eyes"} for case, fig in result["cases"].items()}
    kept["reference_8g"] = {k: v for k, v in result["reference_8g"].items() if k != "eyes"}
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(dict(kept, generated_by=command, corner=params8["corner"]), f, indent=1, default=lanemodel.plain)
    lanemodel.save_params(models["c"], os.path.join(out, "params16_c.json"))
    if png:
        plot(result, models["c"], png, command)
    return result


# --- FITS ------------------------------------------------------------------------------------------

def fit_model(out, corner, seed):
    """The block fits at a locked corner with one mismatch seed, in the lane bench's corner
    environment, and the 8 GBd model made from them: out/model/params.json. No training, since the
    study samples at the model's own eye centres."""
    from dahchord import fit
    from dahchord.benches import codes, lane
    start = cost.cpu_seconds()
    env = lane.seed_environment(out, corner, seed)
    fits = codes.block_fits(env, seed)
    params = fit.model_params(fits, env, seed)
    folder = os.path.join(out, "model")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "params.json")
    lanemodel.save_params(params, path)
    print(f"fit_cpu_s = {cost.cpu_seconds() - start:.1f}", flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dahchord.model16",
                                     description="The 16 GBd model study from a fitted 8 GBd model.")
    sub = parser.add_subparsers(dest="step", required=True)
    fit_parser = sub.add_parser("fit", help="block fits and the 8 GBd model at a corner")
    fit_parser.add_argument("--corner", default="ss")
    fit_parser.add_argument("--seed", type=int, default=1)
    fit_parser.add_argument("--out", required=True)
    study_parser = sub.add_parser("study", help="the three MIC cases and the equaliser at 16 GBd")
    study_parser.add_argument("--params", required=True, help="params.json of a fitted 8 GBd model")
    study_parser.add_argument("--out", required=True)
    study_parser.add_argument("--plot", help="PNG of the chosen equaliser's eyes")
    args = parser.parse_args(argv)
    if args.step == "fit":
        fit_model(os.path.abspath(args.out), args.corner, args.seed)
        return 0
    command = f"python3 -m dahchord.model16 study --params {args.params} --out {args.out}"
    if args.plot:
        command += f" --plot {args.plot}"
    start = cost.cpu_seconds()
    try:
        result = run_study(args.params, args.out, args.plot, command)
    except (OSError, ValueError) as exc:
        print(f"model16: {exc}", file=sys.stderr)
        return 2
    for case in CASES:
        figures = result["cases"][case]
        print(f"case_{case}_veye_mv = {1e3 * figures['height_v'].min():.1f}")
        print(f"case_{case}_width_ui = {figures['width_ui'].min():.3f}")
        print(f"case_{case}_hmargin_ui = {figures['hmargin_ui'].min():.3f}")
    chosen = result["chosen"]
    print(f"eq_zero_ghz = {chosen['zero_hz'] / 1e9:g}")
    print(f"eq_peaking_db = {chosen['peaking_db']:g}")
    print(f"eq_met = {int(chosen['met'])}")
    print(f"study_cpu_s = {cost.cpu_seconds() - start:.1f}")
    return 0 if chosen["met"] else 1


if __name__ == "__main__":
    sys.exit(main())

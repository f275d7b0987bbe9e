import json
import multiprocessing
import os
import subprocess
import sys

from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

from dahchord import cost, fit, lanemodel
from dahchord.benches import clk, rx, tx
from dahchord.benches.ngspice import SimulationError

TRAIN_TIMEOUT_S = 1800


def block_fits(env, seed):
    """The fit runs of the three groups at the corner, side by side (one ngspice thread each)."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {name: pool.submit(module.fit_runs, env, seed)
                for name, module in (("tx", tx), ("rx", rx), ("clk", clk))}
        return {name: future.result() for name, future in runs.items()}


def train(params_path, codes_path, trace_path):
    """The logic's calibration and training on the model of params_path (cocotb on Icarus)."""
    cmd = [sys.executable, "-m", "dahchord.benches.train", "--params", params_path,
           "--out", codes_path, "--trace", trace_path]
    try:
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TRAIN_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"training ran past {TRAIN_TIMEOUT_S} s") from exc
    folder = os.path.dirname(codes_path)
    with open(os.path.join(folder, "train.log"), "w") as f:
        f.write(proc.stdout)
    if proc.returncode != 0:
        raise SimulationError(f"training failed (exit {proc.returncode}); see {folder}/train.log")
    with open(codes_path) as f:
        codes = json.load(f)
    for key in ("pu", "pd", "delay_code", "trims"):
        if key not in codes:
            raise SimulationError(f"{codes_path} has no {key}")
    if len(codes["trims"]) != 20:
        raise SimulationError(f"{codes_path}: {len(codes['trims'])} trims, not 20")
    return codes


def chain(env, seed=1):
    """Block fits at the corner -> model parameters -> the logic's training on that model -> codes.
    Returns (codes, params, fits, cpu_s), cpu_s being this process's CPU with every run it waited for;
    params.json, codes.json and the training trace stay in the run folder."""
    start = cost.cpu_seconds()
    folder = os.path.join(env["SIGNOFF_DIR"], "model")
    os.makedirs(folder, exist_ok=True)
    fits = block_fits(env, seed)
    params = fit.model_params(fits, env, seed)
    params_path = os.path.join(folder, "params.json")
    lanemodel.save_params(params, params_path)
    codes = train(params_path, os.path.join(folder, "codes.json"), os.path.join(folder, "trace.csv"))
    return codes, params, fits, cost.cpu_seconds() - start


def trained_codes(env, seed=1):
    """(codes, params, fits) of the chain at the corner, which prints its CPU as chain_cpu_s.

    The chain runs in a process of its own, so that its CPU is told apart from the runs its caller
    makes beside it. The process is spawned rather than forked because the caller has threads."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        codes, params, fits, cpu_s = pool.submit(chain, env, seed).result()
    print(f"chain_cpu_s = {cpu_s:.1f}", flush=True)
    return codes, params, fits

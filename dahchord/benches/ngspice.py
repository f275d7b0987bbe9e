import os
import re
import signal
import subprocess
import time

NGSPICE_TIMEOUT_S = 3600
MODEL_CARD = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# (process, vdd, temp, rfac, cfac) of the locked corners and of the crossings the sweeps add
LOCKED_CORNERS = {"ss": ("ss", 0.665, 100, 1.15, 1.10), "ff": ("ff", 0.735, 0, 0.85, 0.90),
                  "tt": ("tt", 0.7, 25, 1.0, 1.0)}
CROSSED_CORNERS = {"ss_0c": ("ss", 0.665, 0, 1.15, 1.10), "ff_100c": ("ff", 0.735, 100, 0.85, 0.90),
                   "ff_0v665_100c": ("ff", 0.665, 100, 0.85, 0.90),
                   "ss_r085_c090": ("ss", 0.665, 100, 0.85, 0.90), "ff_r115_c110": ("ff", 0.735, 0, 1.15, 1.10)}


class SimulationError(RuntimeError):
    """An ngspice run that did not finish as asked."""


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (1p, 11.7n, 2meg, 3.76k) and a unit after it (10ps), in
    SI units; anything else fails."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?:s|v|a|hz|ohm)?$", text.strip(),
                 re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


def corner_env():
    """The corner variables that signoff sets for a command bench; a missing one is an error."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    env = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set: run this through signoff (signoff sim or run)")
        env[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise SimulationError(f"{name} names a missing file: {env[name]}")
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def corner_env_at(run_dir, cell_paths, process, vdd, temp, rfac, cfac, cwire=0.30e-15, seed=1, name=None):
    """An env like signoff's for a corner the project chooses: a header with the kit's model card,
    temperature and corner parameters, and a netlist that includes the given cell files."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    card = os.path.join(pdk, "asap7", "models", "ngspice", MODEL_CARD[process])
    if not os.path.isfile(card):
        raise SimulationError(f"missing model card {card}")
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    header = os.path.join(run_dir, "header.sp")
    with open(header, "w") as f:
        f.write(f".include {card}\n.option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n"
                f".param rfac={rfac}\n.param cfac={cfac}\n.param cwire={cwire}\n")
    netlist = os.path.join(run_dir, "cells.sp")
    with open(netlist, "w") as f:
        f.write("".join(f".include {path}\n" for path in cell_paths))
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": run_dir,
            "SIGNOFF_CORNER": name or f"{process}_{vdd}V_{temp}C_r{rfac}_c{cfac}",
            "SIGNOFF_VDD": str(vdd), "SIGNOFF_SEED": str(seed)}


def netlist_text(*paths, extra=()):
    """The text of netlist files, each after the files it includes (read from its own folder), with
    extra text last, for the mismatch table's device walk and the subckt checks. An include that
    names no file fails."""
    parts = []
    for path in paths:
        with open(path) as f:
            body = f.read()
        for name in re.findall(r"^\s*\.include\s+['\"]?([^'\"\s]+)", body, re.M | re.I):
            inc = os.path.join(os.path.dirname(os.path.abspath(path)), name)
            if not os.path.isfile(inc):
                raise SimulationError(f"{path} includes a missing file {inc}")
            with open(inc) as f:
                parts.append(f.read())
        parts.append(body)
    return "\n".join(parts + list(extra)) + "\n"


def spiceinit_text():
    """Start-up file: one thread, the OSDI BSIM-CMG model of the kit."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        raise SimulationError(f"missing OSDI model {osdi}")
    return f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n"


def run_deck(run_dir, name, deck_text, outputs=(), tstop=None, timeout_s=NGSPICE_TIMEOUT_S, usage=None):
    """Write deck_text to run_dir/name.sp and run ngspice -b there; return the log text.

    A run fails (SimulationError) when ngspice exits non-zero, prints an error, leaves a requested
    output file missing, or does not reach tstop (checked against the deck's own 'echo "tend = ..."'
    line, since ASAP7 runs can stop early with exit code 0). usage, if a dict, receives the run's
    own CPU seconds (cpu_s) and wall seconds (wall_s).
    """
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(spiceinit_text())
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    log_path = os.path.join(run_dir, name + ".log")
    for out in outputs:
        path = os.path.join(run_dir, out)
        if os.path.exists(path):
            os.remove(path)
    env = dict(os.environ)
    env["HOME"] = run_dir  # ngspice reads .spiceinit from here and from the working folder

    # RUN
    # The child is reaped with wait4 so that its own CPU time is known even while other decks run
    # side by side in this process.
    start = time.monotonic()
    with open(log_path, "w") as log_file:
        try:
            proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=run_dir, env=env,
                                    stdout=log_file, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as exc:
            raise SimulationError("ngspice is not on PATH") from exc
        while True:
            pid, status, rusage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout_s:
                proc.send_signal(signal.SIGKILL)
                os.wait4(proc.pid, 0)
                proc.returncode = -signal.SIGKILL
                raise SimulationError(f"ngspice deck {name} ran past {timeout_s} s")
            time.sleep(0.2)
    proc.returncode = os.waitstatus_to_exitcode(status)
    if isinstance(usage, dict):
        usage["cpu_s"] = rusage.ru_utime + rusage.ru_stime
        usage["wall_s"] = time.monotonic() - start
    with open(log_path) as f:
        log = f.read()

    # CHECKS
    if proc.returncode != 0:
        raise SimulationError(f"ngspice deck {name} exited {proc.returncode}; see {log_path}")
    bad = [l for l in log.splitlines()
           if re.match(r"^\s*(error|fatal)", l, re.I) or "no such vector" in l.lower()
           or "not available" in l.lower() or "timestep too small" in l.lower()]
    if bad:
        raise SimulationError(f"ngspice deck {name}: {bad[0].strip()} (see {log_path})")
    for out in outputs:
        path = os.path.join(run_dir, out)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise SimulationError(f"ngspice deck {name} did not write {out}; see {log_path}")
    if tstop is not None:
        m = re.findall(r"^tend\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise SimulationError(f"ngspice deck {name} printed no stop time; see {log_path}")
        tend = float(m[-1])
        if tend < tstop * (1 - 1e-6):
            raise SimulationError(f"ngspice deck {name} stopped at {tend:.4g} s before {tstop:.4g} s")
    return log

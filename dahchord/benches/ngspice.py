"""Running one ngspice deck in batch, one thread, in its own folder, and failing loudly.

A run fails (SimulationError) when ngspice exits non-zero, prints an error, does not reach the
transient's stop time (ASAP7 runs can stop early with exit code 0), or leaves a requested output
file missing. The start-up file sets one thread and loads the kit's BSIM-CMG OSDI model.
"""
import os
import re
import subprocess

NGSPICE_TIMEOUT_S = 3600


class SimulationError(RuntimeError):
    """An ngspice run that did not finish as asked."""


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


def spiceinit_text():
    """Start-up file: one thread, the OSDI BSIM-CMG model of the kit."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        raise SimulationError(f"missing OSDI model {osdi}")
    return f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n"


def run_deck(run_dir, name, deck_text, outputs=(), tstop=None, timeout_s=NGSPICE_TIMEOUT_S):
    """Write deck_text to run_dir/name.sp and run ngspice -b there; return the log text.

    outputs: files the deck must write (relative to run_dir). tstop: the transient stop time in s,
    checked against the last 'time' the log reports through the deck's own 'echo "tend = ..."'.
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
    try:
        proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout_s)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice deck {name} ran past {timeout_s} s") from exc
    log = proc.stdout
    with open(log_path, "w") as f:
        f.write(log)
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

import hashlib
import re

import numpy as np

SIGMA_PAIR_V = 10e-3                        # threshold offset per matched pair, 1 sigma
SIGMA_DEVICE_V = SIGMA_PAIR_V / np.sqrt(2)  # 7.07 mV per device


def delvt(seed, path):
    """Threshold offset of one device (V): N(0, 7.07 mV) drawn from a generator seeded by
    sha256(seed, path), so the value depends on nothing but the seed and the instance path."""
    key = f"{int(seed)}:{path.lower()}".encode()
    digest = int.from_bytes(hashlib.sha256(key).digest()[:8], "little")
    return float(np.random.default_rng(digest).normal(0.0, SIGMA_DEVICE_V))


def _subckts(text):
    """Subcircuit bodies of a netlist: {name: [element lines]}, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            current = low.split()[1]
            subckts[current] = []
        elif low.startswith(".ends"):
            current = None
        elif current is not None:
            subckts[current].append(line)
    return subckts


def matched_devices(netlist_text, top):
    """Instance paths, relative to an instance of subckt `top`, of every device below it that carries
    a delvtrand parameter (the matched and timing devices), e.g. 'xrf.xm0.nma'."""
    subckts = _subckts(netlist_text)
    if top.lower() not in subckts:
        raise ValueError(f"no subckt {top} in the netlist")
    out = []

    def walk(name, prefix, depth):
        if depth > 20:
            raise ValueError(f"subckt nesting too deep at {prefix}")
        for line in subckts[name]:
            words = line.split()
            inst = words[0].lower()
            if inst[0] in "mn" and re.search(r"\bdelvtrand\s*=", line, re.I):
                out.append(prefix + inst)
            elif inst[0] == "x":
                cell = next((w.lower() for w in reversed(words[1:]) if "=" not in w), None)
                if cell in subckts:
                    walk(cell, prefix + inst + ".", depth + 1)
    walk(top.lower(), "", 0)
    return out


def alter_lines(seed, netlist_text, top, prefix, key_prefix=""):
    """ngspice control lines that give every matched device below instance `prefix` (of subckt
    `top`) its offset for this seed; they go before the analysis. Offsets are keyed by key_prefix
    plus the path below the instance, so a block deck that places a part of the lane under its own
    instance name draws the lane's offsets (key_prefix 'xrf.' for rx_front). An OSDI device's
    flattened name is its own letter, a dot, then the instance path (n.xl.xrf.xm0.nma)."""
    lines = []
    for path in matched_devices(netlist_text, top):
        letter = path.rsplit(".", 1)[-1][0]
        full = f"{prefix}.{path}" if prefix else path
        lines.append(f"alter @{letter}.{full}[delvtrand]={delvt(seed, key_prefix + path):.6e}")
    return lines

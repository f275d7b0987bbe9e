"""Run-time copies of ASAP7 standard cells for ngspice.

The kit's cell netlists (``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_<VT>.sp``, the extracted .sp and not
the .cdl) name their FinFETs ``M...`` with a ``W=`` that the BSIM-CMG OSDI model does not take. This
writes the cells a bench asks for, each flattened (its parasitic sub-circuits inlined), into a file
outside the repository (``build/kitcells/``), with ``M`` renamed to ``N``, ``W=`` dropped, the layout
comments cut and the wire resistors of the extraction shorted (capacitance only): the nets that a
resistor joins are merged into one node. Nothing of the kit is committed.

    python3 -m dahchord.kitcells OUT.sp CELL [CELL ...]
"""
import os
import re
import sys

VT_FILE = {"R": "asap7sc7p5t_28_R.sp", "L": "asap7sc7p5t_28_L.sp", "SL": "asap7sc7p5t_28_SL.sp"}


def kit_netlist_path(vt):
    """Path of the kit's extracted cell netlist for threshold flavour vt (R, L or SL)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "asap7", "netlist", VT_FILE[vt])
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    return path


def joined_lines(path):
    """Lines of a SPICE netlist with '+' continuations folded into the line they continue."""
    with open(path) as f:
        raw = f.read().splitlines()
    out = []
    for line in raw:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def read_subckts(path):
    """Map of sub-circuit name to its joined lines (continuations folded), from .subckt to .ends."""
    subckts, name, body = {}, None, []
    for line in joined_lines(path):
        low = line.lower()
        if low.startswith(".subckt"):
            name, body = line.split()[1], [line]
        elif low.startswith(".ends") and name is not None:
            body.append(".ends")
            subckts[name] = body
            name = None
        elif name is not None:
            body.append(line)
    return subckts


def convert_line(line):
    """One netlist line made fit for ngspice's OSDI FinFETs: M->N, no W=, no $ layout comments.

    Resistor lines come back unchanged: merge_resistor_nets() removes them from a whole sub-circuit.
    """
    line = re.sub(r"\s\$.*$", "", line)
    if not line.strip() or line.lstrip().startswith("*"):
        return None
    if line[0] in "Mm":
        line = "N" + line[1:]
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


def _node_fields(tokens):
    """Indices of the node fields of an element line (N: d g s b; C, V: two; X: all but the name,
    the sub-circuit and parameters)."""
    kind = tokens[0][0].upper()
    need = {"N": 6, "C": 4, "V": 4, "R": 4}.get(kind)
    if need is not None and len(tokens) < need:
        raise ValueError(f"garbled line in the kit netlist: {' '.join(tokens)!r}")
    if kind == "N":
        return range(1, 5)
    if kind in "CVR":
        return range(1, 3)
    if kind == "X":
        return [i for i in range(1, len(tokens) - 1) if "=" not in tokens[i]]
    raise ValueError(f"unexpected element in a kit cell: {' '.join(tokens)!r}")


def merge_resistor_nets(body):
    """A flattened cell's lines (flatten()) with the extraction's wire resistors shorted.

    The resistors (a few ohms against sub-femtofarad capacitors) would hold ngspice to femtosecond
    steps; what stays is the capacitance-only extraction. Each group of nets joined by resistors
    becomes one node, named by its port where it has one. Replacing each resistor by a 0 V source
    instead added a branch unknown per resistor (hundreds in an INVx13) and, in the whole lane, runs
    stopped with 'timestep too small' at such nets. Two ports joined by resistors keep one 0 V source
    between them, since ports cannot be merged."""
    header, *lines = body
    ports = header.split()[2:]
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    elements, shorts = [], []
    for line in lines:
        if line.lower().startswith(".ends"):
            continue
        tokens = line.split()
        if tokens[0][0] in "Rr":
            shorts.append((tokens[1], tokens[2]))
        else:
            elements.append(tokens)
    port_set = {p.lower() for p in ports}
    extra = []
    for a, b in shorts:
        ra, rb = find(a.lower()), find(b.lower())
        if ra == rb:
            continue
        if ra in port_set and rb in port_set:
            extra.append(f"Vshort_{ra}_{rb} {ra} {rb} 0")
            continue
        if rb in port_set:
            ra, rb = rb, ra
        parent[rb] = ra                      # a port, where there is one, names the group
    out = [header]
    for tokens in elements:
        t = list(tokens)
        for i in _node_fields(t):
            t[i] = find(t[i].lower())
        out.append(" ".join(t))
    return out + extra + [".ends"]


def flatten(subckts, name):
    """A cell's converted lines with its parasitic sub-circuits (the extraction's PM_* nets) inlined:
    each instance's inner nets get the instance's name as a prefix, its ports the nets it is wired to.
    Returns [header, element lines..., '.ends']."""
    def lookup(sub):
        if sub not in subckts:
            raise KeyError(f"no sub-circuit {sub} in the kit netlist")
        return subckts[sub]

    def body(sub, prefix, mapping):
        lines = []
        for line in lookup(sub)[1:]:
            conv = convert_line(line)
            if conv is None or conv.lower().startswith(".ends"):
                continue
            tokens = conv.split()
            if tokens[0][0] in "Xx":
                child = tokens[-1]
                ports = lookup(child)[0].split()[2:]
                nodes = [t for t in tokens[1:-1] if "=" not in t]
                if len(nodes) != len(ports):
                    raise ValueError(f"{sub}: instance {tokens[0]} has {len(nodes)} nodes for "
                                     f"{len(ports)} ports of {child}")
                inner = {p.lower(): mapping.get(n.lower(), prefix + n.lower()) for p, n in zip(ports, nodes)}
                tag = re.sub(r"[^a-z0-9]", "_", tokens[0].lower())
                lines += body(child, f"{prefix}{tag}__", inner)
                continue
            tokens[0] = tokens[0][0] + prefix + tokens[0][1:]
            for i in _node_fields(tokens):
                n = tokens[i].lower()
                tokens[i] = mapping.get(n, prefix + n)
            lines.append(" ".join(tokens))
        return lines

    ports = [p.lower() for p in lookup(name)[0].split()[2:]]
    top = {p: p for p in ports}
    return [".subckt " + name + " " + " ".join(ports)] + body(name, "", top) + [".ends"]


def write_cells(out_path, cells):
    """Write the named cells (VT taken from each name's suffix _R, _L or _SL) to out_path."""
    by_vt = {}
    for cell in cells:
        vt = cell.rsplit("_", 1)[-1]
        if vt not in VT_FILE:
            raise ValueError(f"cell {cell} has no threshold suffix _R, _L or _SL")
        by_vt.setdefault(vt, []).append(cell)
    out = ["* Generated by dahchord/kitcells.py from the ASAP7 cell netlists at run time; not committed."]
    for vt, names in sorted(by_vt.items()):
        subckts = read_subckts(kit_netlist_path(vt))
        for name in names:
            out += merge_resistor_nets(flatten(subckts, name))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    with open(out_path, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m dahchord.kitcells OUT.sp CELL [CELL ...]")
    write_cells(sys.argv[1], sys.argv[2:])

"""The unary delay line's decode and loads at switch level (tests/cases/ck_dly_unary.sp, the design that
repairs the carries but trains 0.25 UI off at ff): for every code, the load each stage of each chain
sees through its closed switches. A step may only add load to a stage, never take it away, which is what
makes the line monotonic whatever the draws; the tests plant the slips that would break it."""
import re

import pytest

NETLIST = "tests/cases/ck_dly_unary.sp"
PRODUCT = "spice/ck_dly.sp"
CWIRE = 0.30e-15
UNIT = 0.40e-15 + CWIRE                      # a fine unit and its wire
RAILS = {"vdd": 1, "vss": 0}
STAGES = range(1, 21)


def read_subckt(text):
    """Devices (name, drain, gate, source, model) and capacitors (name, node, node, farads at cfac 1)."""
    devices, caps = [], []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith(("*", ".")):
            continue
        words = line.split()
        if words[0][0] in "Nn":
            devices.append((words[0], words[1], words[2], words[3], words[5]))
        elif words[0][0] in "Cc":
            expr = re.sub(r"(\d+(?:\.\d+)?)f\b", r"(\1e-15)", words[3].strip("{}"))
            caps.append((words[0], words[1], words[2], float(eval(expr, {"cwire": CWIRE, "cfac": 1.0}))))
    if not devices or not caps:
        raise ValueError("no devices or capacitors in the netlist")
    return devices, caps


def logic_levels(devices, code):
    """Static levels of the decoder's nets at a code: a net pulled to one rail through conducting
    devices takes that rail's level; iterated until nothing changes. A net pulled both ways fails."""
    level = dict(RAILS)
    level.update({f"c{b}": (code >> b) & 1 for b in range(6)})
    for _ in range(20):
        changed = False
        links = {}
        for name, d, g, s, model in devices:
            if g not in level:
                continue
            on = level[g] == 1 if model.startswith("nmos") else level[g] == 0
            if on:
                links.setdefault(d, set()).add(s)
                links.setdefault(s, set()).add(d)
        for rail, value in RAILS.items():
            seen, todo = {rail}, [rail]
            while todo:
                n = todo.pop()
                for m in links.get(n, ()):
                    if m not in seen and m not in RAILS:
                        seen.add(m)
                        todo.append(m)
            for n in seen - set(RAILS):
                if level.get(n, value) != value:
                    raise ValueError(f"net {n} pulled to both rails at code {code}")
                if n not in level:
                    level[n] = value
                    changed = True
        if not changed:
            return level
    raise ValueError("decoder levels do not settle")


def stage_loads(text, code):
    """{(chain, stage): farads} switched onto each stage node: every capacitor and net wire reached from
    the node through closed switches whose gates are decoder nets."""
    devices, caps = read_subckt(text)
    level = logic_levels(devices, code)
    decoded = {n for n in level if n not in RAILS and not re.match(r"^c[0-5]$", n)}
    links = {}
    for name, d, g, s, model in devices:
        if g in decoded and d not in RAILS and s not in RAILS:
            on = level[g] == 1 if model.startswith("nmos") else level[g] == 0
            if on:
                links.setdefault(d, set()).add(s)
                links.setdefault(s, set()).add(d)
    wires = {n1 for name, n1, n2, v in caps if name.lower().startswith("cw_")}
    out = {}
    for chain in "ab":
        for k in STAGES:
            node = f"{chain}{k}"
            seen, todo = {node}, [node]
            while todo:
                n = todo.pop()
                for m in links.get(n, ()):
                    if m not in seen:
                        seen.add(m)
                        todo.append(m)
            load = sum(v for name, n1, n2, v in caps if n1 in seen - {node} and not name.lower().startswith("cw_"))
            load += CWIRE * len((seen - {node}) & wires)
            out[(chain, k)] = load
    return out


def load_table(text):
    return [stage_loads(text, code) for code in range(64)]


def steps_that_take_load_away(table):
    """(code, chain, stage) of every step that lowers some stage's load."""
    return [(c + 1, ch, k) for c in range(63) for (ch, k), v in table[c].items()
            if table[c + 1][(ch, k)] < v - 1e-21]


@pytest.fixture(scope="module")
def netlist():
    with open(NETLIST) as f:
        return f.read()


@pytest.fixture(scope="module")
def table(netlist):
    return load_table(netlist)


def test_code_zero_switches_in_only_the_first_bus(table):
    loaded = {key: v for key, v in table[0].items() if v > 0}
    assert set(loaded) == {("a", 2), ("b", 2)}          # row 1's bus, partial from the start
    assert loaded[("a", 2)] == pytest.approx(CWIRE)


def test_fine_steps_add_one_unit_and_carries_add_load(table):
    # The coarse load is trimmed under four units with wires, because the bank's units act through the
    # bank switch; a carry still adds capacitance, and the scans take its delay to one fine step.
    for chain in "ab":
        total = [sum(v for (ch, k), v in t.items() if ch == chain) for t in table]
        for code in range(1, 64):
            step = total[code] - total[code - 1]
            if code % 4:
                assert step == pytest.approx(UNIT, rel=1e-6), code
            else:
                assert 0.2 * UNIT < step < UNIT, code


def test_no_step_takes_load_from_any_stage(table):
    assert steps_that_take_load_away(table) == []


@pytest.mark.xfail(strict=False, reason="the product's delay line is still the binary one, whose carries take "
                                        "load from two stages (design review F1, pending dl-mismatch)")
def test_the_product_line_takes_no_load_from_any_stage():
    with open(PRODUCT) as f:
        assert steps_that_take_load_away(load_table(f.read())) == []


def test_both_chains_carry_the_same_loads(table):
    for t in table:
        for k in STAGES:
            assert t[("a", k)] == pytest.approx(t[("b", k)], abs=1e-21)


def test_rows_sit_on_stages_2_to_17(table):
    ever = {k for t in table for (ch, k), v in t.items() if v > 0}
    assert ever == set(range(2, 18))


def test_a_coarse_switch_on_the_row_before_is_caught(netlist):
    # row 4's coarse load on T3: it comes on with row 4's bank, and the carry into row 5 takes the bank away
    slip = netlist.replace("Nac5n a5 h1 ac5", "Nac5n a5 t3 ac5").replace("Nac5p a5 h1b ac5", "Nac5p a5 tb3 ac5")
    assert slip != netlist
    bad = steps_that_take_load_away(load_table(slip))
    assert (16, "a", 5) in bad


def test_the_old_binary_lsbs_are_caught():
    # the released line: c1 and c0 on stages 17 and 18 drop out at every carry
    old = """.subckt old c0 c1 a17 a18 vdd vss
Ni0p c0b c0 vdd vdd pmos_rvt l=20n nfin=1
Ni0n c0b c0 vss vss nmos_rvt l=20n nfin=1
Ni1p c1b c1 vdd vdd pmos_rvt l=20n nfin=1
Ni1n c1b c1 vss vss nmos_rvt l=20n nfin=1
Nt0p t0 c0b vdd vdd pmos_rvt l=20n nfin=1
Nt0n t0 c0b vss vss nmos_rvt l=20n nfin=1
Nt1p t1 c1b vdd vdd pmos_rvt l=20n nfin=1
Nt1n t1 c1b vss vss nmos_rvt l=20n nfin=1
Ns17n a17 t1 x17 vss nmos_slvt l=20n nfin=2
Ns17p a17 c1b x17 vdd pmos_slvt l=20n nfin=2
C17 x17 vss {2.4*0.65f*cfac}
Ns18n a18 t0 x18 vss nmos_slvt l=20n nfin=1
Ns18p a18 c0b x18 vdd pmos_slvt l=20n nfin=1
C18 x18 vss {1.4*0.65f*cfac}
.ends old
"""
    bad = steps_that_take_load_away(load_table(old))
    assert (4, "a", 17) in bad and (2, "a", 18) in bad


def test_a_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        read_subckt(".subckt ck_dly i o vdd vss\n.ends ck_dly\n")


def test_a_net_pulled_both_ways_fails():
    short = """Np y c0 vdd vdd pmos_rvt l=20n nfin=1
Nn y c1 vss vss nmos_rvt l=20n nfin=1
C1 y vss {1f*cfac}
"""
    devices, _ = read_subckt(short)
    with pytest.raises(ValueError):
        logic_levels(devices, 2)                     # c0 low opens the PMOS, c1 high the NMOS

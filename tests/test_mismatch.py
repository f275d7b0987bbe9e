import numpy as np
import pytest

from dahchord import mismatch

NETLIST = """
.subckt pair a b o vdd vss dvt_a=0
Nma o a s vss nmos_slvt l=20n nfin=8 delvtrand={dvt_a}
Nmb o b s vss nmos_slvt l=20n nfin=8
+ delvtrand=0
Nt s vss vss vss nmos_slvt l=20n nfin=8
.ends pair
.subckt front a b o1 o2 vdd vss
Xp1 a b o1 vdd vss pair dvt_a=0
Xp2 b a o2 vdd vss pair
.ends front
"""


def test_same_seed_and_path_give_the_same_offset_in_any_order():
    first = [mismatch.delvt(1, p) for p in ("xrf.xm0.nma", "xrf.xm0.nmb")]
    second = [mismatch.delvt(1, p) for p in ("xrf.xm0.nmb", "xrf.xm0.nma")]
    assert first == second[::-1]
    assert mismatch.delvt(1, "XRF.XM0.NMA") == first[0]
    assert mismatch.delvt(2, "xrf.xm0.nma") != first[0]


def test_offsets_have_the_stated_sigma():
    values = np.array([mismatch.delvt(3, f"x{i}.nma") for i in range(4000)])
    assert abs(values.std() - 7.07e-3) < 0.4e-3
    assert abs(values.mean()) < 0.5e-3


def test_matched_devices_walk_the_hierarchy():
    paths = mismatch.matched_devices(NETLIST, "front")
    assert paths == ["xp1.nma", "xp1.nmb", "xp2.nma", "xp2.nmb"]


def test_alter_lines_name_the_flattened_device():
    lines = mismatch.alter_lines(1, NETLIST, "front", "xl")
    assert lines[0].startswith("alter @n.xl.xp1.nma[delvtrand]=")
    value = float(lines[0].split("=")[1])
    assert value == pytest.approx(mismatch.delvt(1, "xp1.nma"), rel=1e-5)


def test_missing_top_fails():
    with pytest.raises(ValueError):
        mismatch.matched_devices(NETLIST, "nosuch")


def test_key_prefix_draws_the_lane_offsets_under_another_instance():
    plain = mismatch.alter_lines(1, NETLIST, "front", "xfe")
    block = mismatch.alter_lines(1, NETLIST, "front", "xfe", key_prefix="xrf.")
    assert [l.split("=")[0] for l in block] == [l.split("=")[0] for l in plain]
    assert [l.split("=")[1] for l in block] != [l.split("=")[1] for l in plain]
    expected = [mismatch.delvt(1, "xrf." + p) for p in mismatch.matched_devices(NETLIST, "front")]
    assert [float(l.split("=")[1]) for l in block] == pytest.approx(expected, rel=1e-5)


def test_every_bias_device_and_mic_tail_carries_a_draw():
    import os
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "spice", "rx_bias.sp")) as f:
        bias = f.read()
    devices = [l.split()[0].lower() for l in bias.splitlines() if l.startswith(("N", "n"))]
    assert sorted(mismatch.matched_devices(bias, "rx_bias")) == sorted(devices)
    for mic in ("rx_mic_ab", "rx_mic_avg", "rx_mic_mean"):
        with open(os.path.join(root, "spice", mic + ".sp")) as f:
            assert "nt" in mismatch.matched_devices(f.read(), mic)

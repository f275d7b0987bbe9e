"""Tests of the device-table helpers (no ngspice): known curves, scale and sign errors, bad data."""
import math
import os

import numpy as np
import pytest

from dahchord import tables as T

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

K = 2e-4      # A/V^2, square-law device ID = K (VGS - VT)^2
VT = 0.25     # V


def square_law(vgs):
    """ID = K (VGS - VT)^2 above VT, 0 below."""
    v = np.maximum(np.asarray(vgs, dtype=float) - VT, 0.0)
    return K * v * v


# --------------------------------------------------------------------------- derivative, gm/ID, fT, gain

def test_derivative_square_law_known_answer():
    vgs = np.linspace(0.3, 0.7, 81)
    gm = T.derivative(vgs, square_law(vgs))
    inner = slice(1, -1)                      # central differences are exact on a parabola
    assert np.allclose(gm[inner], 2 * K * (vgs[inner] - VT), rtol=1e-9)


def test_gm_over_id_is_two_over_overdrive_and_catches_factor_two():
    vgs = np.linspace(0.3, 0.7, 81)
    ids = square_law(vgs)
    gmid = T.gm_over_id(T.derivative(vgs, ids), ids)[1:-1]
    expect = 2 / (vgs[1:-1] - VT)
    assert np.allclose(gmid, expect, rtol=1e-9)
    assert not np.allclose(gmid, expect / 2, rtol=0.1)      # a dropped factor of 2 is caught
    assert not np.allclose(gmid, 2 * expect, rtol=0.1)


def test_gm_over_id_rejects_zero_or_negative_current():
    with pytest.raises(ValueError):
        T.gm_over_id([1e-5, 1e-5], [1e-6, 0.0])
    with pytest.raises(ValueError):
        T.gm_over_id([1e-5], [-1e-6])                          # a pmos current with its sign left on


def test_transit_frequency_known_answer_and_two_pi():
    ft = T.transit_frequency(1e-4, 1e-16)
    assert ft == pytest.approx(1e-4 / (2 * math.pi * 1e-16))
    assert ft == pytest.approx(159.15494e9, rel=1e-6)
    assert ft != pytest.approx(1e-4 / 1e-16, rel=0.5)          # 2 pi left out is caught
    with pytest.raises(ValueError):
        T.transit_frequency(1e-4, 0.0)


def test_intrinsic_gain_known_answer():
    assert T.intrinsic_gain(1e-4, 2e-6) == pytest.approx(50.0)
    assert T.intrinsic_gain(2e-6, 1e-4) == pytest.approx(0.02)  # swapped arguments give another answer
    with pytest.raises(ValueError):
        T.intrinsic_gain(1e-4, 0.0)


def test_derivative_rejects_bad_abscissa():
    with pytest.raises(ValueError):
        T.derivative([0.0, 0.1, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        T.derivative([0.0, 0.1], [1.0, 2.0])
    with pytest.raises(ValueError):
        T.derivative([0.0, 0.1, 0.2], [1.0, 2.0])


# --------------------------------------------------------------------------- Vth and table look-up

def test_vth_constant_current_on_exponential():
    n_ut = 0.028
    vgs = np.arange(0.0, 0.7001, 0.005)
    ids = 1e-7 * np.exp((vgs - 0.3) / n_ut)
    v = T.vth_constant_current(vgs, ids, 3.525e-7)
    assert v == pytest.approx(0.3 + n_ut * math.log(3.525), abs=1e-9)
    with pytest.raises(ValueError):
        T.vth_constant_current(vgs, ids, 1.0)                  # never reached
    with pytest.raises(ValueError):
        T.vth_constant_current(vgs, ids, 1e-12)                # already above at the first point


def test_at_gm_id_square_law_known_answer():
    vgs = np.arange(0.30, 0.70001, 0.001)
    ids = square_law(vgs)
    gmid = 2 / (vgs - VT)                                      # falls from 40 to 4.4 /V
    got = T.at_gm_id(10.0, gmid, vgs, ids)
    assert got[0] == pytest.approx(VT + 0.2, abs=1e-6)
    assert got[1] == pytest.approx(K * 0.04, rel=1e-3)
    assert T.at_gm_id(50.0, gmid, vgs) is None                 # above the peak
    assert T.at_gm_id(2.0, gmid, vgs) is None                  # beyond the sweep


def test_at_gm_id_reads_falling_branch_only():
    # a leakage bump below the peak: gm/ID rises 10 -> 40 then falls to 4; 10 must map to the falling side
    vgs = np.linspace(0.0, 0.7, 701)
    gmid = np.where(vgs < 0.1, 10 + 300 * vgs, 40 * np.exp(-(vgs - 0.1) * 3.84))
    got = T.at_gm_id(10.0, gmid, vgs)
    assert got[0] > 0.3


# --------------------------------------------------------------------------- crossings and delays

def ramp(t, t0, tr, v0, v1):
    """A linear edge from v0 to v1 starting at t0, lasting tr."""
    return v0 + (v1 - v0) * np.clip((t - t0) / tr, 0, 1)


def test_crossing_time_known_answer_both_directions():
    t = np.arange(0, 100e-12, 0.5e-12)
    up = ramp(t, 20e-12, 10e-12, 0.0, 0.7)
    assert T.crossing_time(t, up, 0.35, True) == pytest.approx(25e-12, abs=1e-15)
    with pytest.raises(ValueError):
        T.crossing_time(t, up, 0.35, False)
    with pytest.raises(ValueError):
        T.crossing_time(t, up, 0.35, True, after=50e-12)


@pytest.mark.parametrize("d_lh,d_hl", [(3e-12, 7e-12), (7e-12, 3e-12)])
def test_inverter_delays_unequal_in_both_orders(d_lh, d_hl):
    t = np.arange(0, 500e-12, 0.25e-12)
    vdd = 0.7
    vin = ramp(t, 100e-12, 10e-12, 0, vdd) - ramp(t, 300e-12, 10e-12, 0, vdd)
    # input rises at 105 ps (50 %) -> output falls after d_hl; input falls at 305 ps -> output rises after d_lh
    vout = vdd - ramp(t, 100e-12 + d_hl, 10e-12, 0, vdd) + ramp(t, 300e-12 + d_lh, 10e-12, 0, vdd)
    tplh, tphl = T.inverter_delays(t, vin, vout, vdd, 200e-12)
    assert tplh == pytest.approx(d_lh, abs=1e-15)
    assert tphl == pytest.approx(d_hl, abs=1e-15)


def test_inverter_delays_missing_edge_raises():
    t = np.arange(0, 500e-12, 0.25e-12)
    vin = ramp(t, 100e-12, 10e-12, 0, 0.7)
    with pytest.raises(ValueError):
        T.inverter_delays(t, vin, 0.7 - vin, 0.7, 200e-12)


# --------------------------------------------------------------------------- data files and checks

def write(path, text):
    with open(path, "w") as f:
        f.write(text)
    return str(path)


def test_read_wrdata_good_and_bad(tmp_path):
    good = write(tmp_path / "g.txt", " v-sweep @n1[ids]\n 0 1e-9\n 0.1 2e-9\n 0.2 3e-9\n")
    cols = T.read_wrdata(good, ["v-sweep", "@n1[ids]"])
    assert cols["@n1[ids]"][2] == pytest.approx(3e-9)
    with pytest.raises(T.TablesError, match="missing columns"):
        T.read_wrdata(good, ["v-sweep", "@n1[gm]"])
    with pytest.raises(T.TablesError):
        T.read_wrdata(write(tmp_path / "b.txt", " a b\n 0 1\n 0.1 x\n 0.2 3\n"), ["a", "b"])
    with pytest.raises(T.TablesError):
        T.read_wrdata(write(tmp_path / "r.txt", " a b\n 0 1\n 0.1\n 0.2 3\n"), ["a", "b"])
    with pytest.raises(T.TablesError):
        T.read_wrdata(write(tmp_path / "n.txt", " a b\n 0 1\n 0.1 nan\n 0.2 3\n"), ["a", "b"])
    with pytest.raises(T.TablesError):
        T.read_wrdata(write(tmp_path / "e.txt", ""), ["a"])
    with pytest.raises(T.TablesError):
        T.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


def test_read_figures_known_missing_garbled():
    log = "noise\ncgg_op_nmos_f = 1.5e-16\ncgg_ac_nmos_f = 1.5e-16\n"
    assert T.read_figures(log, ["cgg_op_nmos_f"])["cgg_op_nmos_f"] == pytest.approx(1.5e-16)
    with pytest.raises(T.TablesError):
        T.read_figures(log, ["cgg_op_pmos_f"])
    with pytest.raises(T.TablesError):
        T.read_figures("cgg_op_nmos_f = abc\n", ["cgg_op_nmos_f"])


def test_check_reached_stops_early():
    T.check_reached([0, 0.35, 0.7], 0.7, "sweep")
    with pytest.raises(T.TablesError, match="before its stop"):
        T.check_reached([0, 0.35, 0.5], 0.7, "sweep")
    with pytest.raises(T.TablesError):
        T.check_reached([], 0.7, "sweep")


def test_relative_error():
    assert T.relative_error(1.02, 1.0) == pytest.approx(0.02)
    assert T.relative_error(0.98, 1.0) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        T.relative_error(1.0, 0.0)


def test_check_csv_missing_column_and_short_row(tmp_path):
    T.check_csv(write(tmp_path / "ok.csv", "a,b\n1,2\n"), ["a", "b"])
    with pytest.raises(T.TablesError, match="missing columns"):
        T.check_csv(write(tmp_path / "m.csv", "a\n1\n"), ["a", "b"])
    with pytest.raises(T.TablesError, match="short"):
        T.check_csv(write(tmp_path / "s.csv", "a,b\n1,\n"), ["a", "b"])
    with pytest.raises(T.TablesError):
        T.check_csv(write(tmp_path / "h.csv", "a,b\n"), ["a", "b"])


def rows_for(gm_scale_by_index):
    """Table rows (CSV order) of a square-law device whose op gm is scaled at some indices."""
    vgs = np.arange(0.3, 0.7001, 0.005)
    ids = square_law(vgs)
    gm_num = T.derivative(vgs, ids)
    rows = []
    for k in range(vgs.size):
        gm = 2 * K * (vgs[k] - VT) * gm_scale_by_index.get(k, 1.0)
        rows.append([1, 0.35, vgs[k], ids[k], gm, gm_num[k], 1e-6, 5e-17, gm / ids[k], 1.0, 1e11, 0.25, 0.1])
    return rows


def test_check_gm_passes_and_catches_factor_two():
    assert T.check_gm(rows_for({}), "d", "tt") < 0.01          # one-sided difference at the sweep end
    with pytest.raises(T.TablesError):
        T.check_gm(rows_for({k: 2.0 for k in range(100)}), "d", "tt")
    with pytest.raises(T.TablesError):
        T.check_gm(rows_for({k: 0.5 for k in range(100)}), "d", "tt")


@pytest.mark.parametrize("first,second", [(1.03, 1.5), (1.5, 1.03)])
def test_check_gm_worst_picked_in_both_orders(first, second):
    scale = {30: first, 60: second}
    worst = 1 - 1 / 1.5                                        # |gm_num - gm| / gm at the 1.5x point
    assert T.check_gm(rows_for(scale), "d", "tt", rel=0.5) == pytest.approx(worst, rel=1e-6)
    with pytest.raises(T.TablesError, match="33.3 %"):
        T.check_gm(rows_for(scale), "d", "tt")


def test_nfin_scaling_error_zero_when_linear_and_caught_when_not():
    r1 = rows_for({})
    r4 = [[4] + r[1:] for r in r1]
    assert T.nfin_scaling_error(r1 + r4) == pytest.approx(0.0)
    r4_bad = [[4, r[1], r[2], r[3] * 1.1] + r[4:] for r in r1]
    assert T.nfin_scaling_error(r1 + r4_bad) == pytest.approx(0.1 / 1.1, rel=1e-6)


# --------------------------------------------------------------------------- corners and decks

def test_read_corners_from_lock():
    corners = {c["name"]: c for c in T.read_corners(os.path.join(ROOT, "signoff", "lane.limits.toml"))}
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["tt"]["vdd"] == pytest.approx(0.7) and corners["tt"]["temp"] == 25
    assert corners["ss"]["vdd"] == pytest.approx(0.665) and corners["ss"]["temp"] == 100
    assert corners["ff"]["vdd"] == pytest.approx(0.735) and corners["ff"]["temp"] == 0


def test_read_corners_rejects_incomplete(tmp_path):
    p = write(tmp_path / "l.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.7\n')
    with pytest.raises(T.TablesError, match="temp"):
        T.read_corners(p)
    with pytest.raises(T.TablesError):
        T.read_corners(write(tmp_path / "e.toml", 'kind = "models"\n'))


def test_device_deck_sweeps_to_vdd_with_both_polarities():
    c = {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 100,
         "params": {"rfac": 1.15, "cfac": 1.1, "cwire": 0.15e-15}}
    deck = T.device_deck(c, "/m/7nm_SS.pm", "devices")
    assert ".temp 100" in deck and ".include /m/7nm_SS.pm" in deck
    assert "dc vgn 0 0.665 0.005" in deck and "dc vgp 0 -0.665 -0.005" in deck
    assert "Vdnmos_slvt_half_4 dnmos_slvt_half_4 0 0.3325" in deck
    assert "Vdpmos_lvt_full_1 dpmos_lvt_full_1 0 -0.665" in deck


def test_device_table_takes_pmos_magnitudes():
    vdd = 0.7
    vgs = -np.arange(0.0, 0.7001, 0.05)
    cols = {"v-sweep": vgs}
    for vk, _ in T.vds_points(vdd):
        for n in T.NFINS:
            tag = T.inst_tag("pmos_lvt", vk, n)
            i = -n * square_law(-vgs) - n * 1e-12
            cols[f"@n{tag}[ids]"] = i
            cols[f"@n{tag}[gm]"] = n * 2 * K * np.maximum(-vgs - VT, 0)
            cols[f"@n{tag}[gds]"] = n * 1e-6 * np.ones_like(vgs)
            cols[f"@n{tag}[cgg]"] = n * 5e-17 * np.ones_like(vgs)
            cols[f"@n{tag}[vth]"] = -VT * np.ones_like(vgs)
            cols[f"@n{tag}[vdssat]"] = -0.1 * np.ones_like(vgs)
    rows = T.device_table(cols, "pmos_lvt", vdd)
    c = T.select(rows, 4, vdd / 2)
    assert np.all(np.diff(c[2]) > 0) and c[2][0] == 0.0
    assert np.all(c[3] > 0)                                    # per-fin current is positive
    assert c[3][-1] == pytest.approx(square_law(0.7) + 1e-12)  # and per fin, not per device
    assert c[7][0] == pytest.approx(5e-17)
    assert c[11][0] == pytest.approx(VT) and c[12][0] == pytest.approx(0.1)

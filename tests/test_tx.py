import numpy as np
import pytest

from dahchord.benches import tx
from dahchord.benches.ngspice import SimulationError


# LEVELS AND INNER-LEVEL ERROR

def ideal_levels(vdd=0.7, z_drv=75.0, r_term=50.0, inner_scale=1.0):
    """Pad voltages of an ideal SST driver into r_term to vdd/2: outer at +-a, inner at +-a/3 * scale."""
    a = (vdd / 2) * r_term / (r_term + z_drv)
    mid = vdd / 2
    return {3: mid + a, 1: mid + inner_scale * a / 3, -1: mid - inner_scale * a / 3, -3: mid - a}


def level_rows(levels, z):
    return np.array([[lev, z[lev], levels[lev]] for lev in (3, 1, -1, -3)])


def test_level_figures_ideal_driver_has_no_inner_error():
    z = {3: 75.0, 1: 77.0, -1: 76.0, -3: 74.0}
    fig = tx.level_figures(level_rows(ideal_levels(), z))
    assert fig["inner_err_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert fig["drv_z_min_ohm"] == 74.0
    assert fig["drv_z_max_ohm"] == 77.0


def test_level_figures_inner_error_sign_and_size():
    # +1/3 five per cent high, -1/3 exactly a third: +5 % on the upper inner level only
    lv = ideal_levels()
    third = (lv[3] - lv[-3]) / 6
    lv[1] = (lv[3] + lv[-3]) / 2 + 1.05 * third
    fig = tx.level_figures(level_rows(lv, {3: 75, 1: 75, -1: 75, -3: 75}))
    assert fig["inner_err_p13_pct"] == pytest.approx(5.0, rel=1e-9)
    assert fig["inner_err_m13_pct"] == pytest.approx(0.0, abs=1e-9)
    assert fig["inner_err_max_pct"] == pytest.approx(5.0, rel=1e-9)


def test_level_figures_worst_inner_level_either_order():
    lv = ideal_levels()
    third = (lv[3] - lv[-3]) / 6
    mid = (lv[3] + lv[-3]) / 2
    a = {**lv, 1: mid + 1.02 * third, -1: mid - 0.93 * third}
    b = {**lv, 1: mid + 0.93 * third, -1: mid - 1.02 * third}
    for levels in (a, b):
        assert tx.level_figures(level_rows(levels, {3: 75, 1: 75, -1: 75, -3: 75}))[
            "inner_err_max_pct"] == pytest.approx(7.0, rel=1e-9)


def test_level_figures_z_extremes_either_order():
    lv = ideal_levels()
    for z in ({3: 70.0, 1: 80.0, -1: 75.0, -3: 72.0}, {3: 80.0, 1: 70.0, -1: 72.0, -3: 75.0}):
        fig = tx.level_figures(level_rows(lv, z))
        assert (fig["drv_z_min_ohm"], fig["drv_z_max_ohm"]) == (70.0, 80.0)


def test_level_figures_swapped_outer_levels_fail():
    lv = ideal_levels()
    lv[3], lv[-3] = lv[-3], lv[3]
    with pytest.raises(SimulationError):
        tx.level_figures(level_rows(lv, {3: 75, 1: 75, -1: 75, -3: 75}))


def test_level_figures_missing_or_repeated_level_fails():
    rows = level_rows(ideal_levels(), {3: 75, 1: 75, -1: 75, -3: 75})
    with pytest.raises(SimulationError):
        tx.level_figures(rows[:3])
    rows[3, 0] = 1
    with pytest.raises(SimulationError):
        tx.level_figures(rows)


# LOG ROWS

def test_read_rows_counts_and_values():
    log = "junk\nlevel_row 3 74.9 0.49\nlevel_row -3 75.5 0.21\nother 1 2 3\n"
    rows = tx.read_rows(log, "level_row", 3, 2)
    assert rows.shape == (2, 3)
    assert rows[1, 0] == -3 and rows[1, 2] == 0.21


def test_read_rows_missing_garbled_or_nan_fail():
    with pytest.raises(SimulationError):
        tx.read_rows("level_row 3 74.9 0.49\n", "level_row", 3, 2)
    with pytest.raises(SimulationError):
        tx.read_rows("level_row 3 74.9\n", "level_row", 3, 1)
    with pytest.raises(SimulationError):
        tx.read_rows("level_row 3 74.9 abc\n", "level_row", 3, 1)
    with pytest.raises(SimulationError):
        tx.read_rows("level_row 3 nan 0.4\n", "level_row", 3, 1)


def test_echo_figures_once_and_numeric():
    log = "sst_rise_ps = 10.3\nsst_fall_ps = 10.6\n"
    assert tx.echo_figures(log, ["sst_rise_ps", "sst_fall_ps"]) == {"sst_rise_ps": 10.3, "sst_fall_ps": 10.6}
    with pytest.raises(SimulationError):
        tx.echo_figures(log + "sst_rise_ps = 11\n", ["sst_rise_ps"])
    with pytest.raises(SimulationError):
        tx.echo_figures("sst_rise_ps = \n", ["sst_rise_ps"])
    with pytest.raises(SimulationError):
        tx.echo_figures(log, ["sst_delay_ps"])


# LEG TABLES

def leg_rows(order=None):
    codes = np.arange(64)
    ga = (52 + codes) / 9450.0        # leg A: 52 + code LSB of 9450 ohm
    rows = []
    for level in (1, -1):
        for c in (codes if order is None else order):
            rows.append([c, level, 1 / ga[c] * (1.0 if level > 0 else 1.02), 2 / ga[c]])
    return np.array(rows, dtype=float)


def test_leg_tables_known_answer():
    t = tx.leg_tables(leg_rows())
    assert t["z_pu_a_ohm"][0] == pytest.approx(9450 / 52)
    assert t["z_pu_a_ohm"][63] == pytest.approx(9450 / 115)
    assert t["z_pd_a_ohm"][0] == pytest.approx(1.02 * 9450 / 52)
    assert t["z_pu_b_ohm"][32] == pytest.approx(2 * 9450 / 84)
    assert len(t["z_pd_b_ohm"]) == 64


def test_leg_tables_sorted_by_code_from_any_row_order():
    t = tx.leg_tables(leg_rows(order=np.arange(64)[::-1]))
    assert t["z_pu_a_ohm"][0] > t["z_pu_a_ohm"][63]


def test_leg_tables_missing_code_or_bad_value_fail():
    rows = leg_rows()
    with pytest.raises(SimulationError):
        tx.leg_tables(rows[1:])
    rows[5, 2] = -1.0
    with pytest.raises(SimulationError):
        tx.leg_tables(rows)


# SEARCH

def test_threshold_code_finds_first_true():
    for t in (0, 1, 31, 32, 63, 64):
        calls = []

        def decide(c):
            calls.append(c)
            return c >= t
        assert tx.threshold_code(decide) == t
        assert len(calls) <= 7


def test_chopped_code_averages_and_cancels_offset():
    assert tx.chopped_code(40, 40) == (40, False)
    # crossings at 36.5 and 42.5 meet at 39.45 in conductance
    assert tx.chopped_code(37, 43) == (39, False)
    assert tx.chopped_code(43, 37) == (39, False)
    # a large offset spreads the thresholds unevenly about the true code; the geometric mean holds it
    assert tx.chopped_code(26, 60) == (41, False)
    assert tx.chopped_code(60, 26) == (41, False)


def test_chopped_code_cancels_an_ideal_divider_offset():
    # node vdd*x/(1+x) with x = (52 + code)/93 (true code 41) against vdd/2, offset +-d
    vdd = 0.665
    for d in (0.01, 0.02, 0.03):
        thresholds = []
        for v_os in (d, -d):
            thresholds.append(next(c for c in range(65)
                                   if c == 64 or vdd * (52 + c) / (93 + 52 + c) + v_os > vdd / 2))
        assert tx.chopped_code(*thresholds)[0] == 41


def test_chopped_code_flags_pinned_ends():
    assert tx.chopped_code(0, 0)[1] is True
    assert tx.chopped_code(64, 64) == (63, True)
    assert tx.chopped_code(0, 5)[1] is True
    assert tx.chopped_code(1, 5)[1] is True
    assert tx.chopped_code(2, 63)[1] is False
    with pytest.raises(ValueError):
        tx.chopped_code(-1, 3)


def test_chopped_search_with_a_model_comparator_lands_on_the_true_code():
    # node voltage linear in code; the comparator's offset changes sign with chop
    class Model:
        def __init__(self, offset_v):
            self.offset_v = offset_v

        def compare(self, sel, chop, pu, pd):
            v_ref = 0.35
            v_node = 0.30 + 0.002 * pu if sel == 0 else 0.42 - 0.002 * pd
            v_os = self.offset_v
            if chop == 0:
                return int(v_node + v_os - v_ref > 0)
            return int(not (v_ref + v_os - v_node > 0))
    for offset_v in (0.0, 0.02, -0.02):
        result = tx.chopped_search(Model(offset_v))
        assert abs(result["pu"] - 25) <= 1
        assert abs(result["pd"] - 35) <= 1
        assert result["flag"] == 0
    assert tx.chopped_search(Model(0.0))["pu_chop"] == [26, 25]


def test_offset_from_flip_sign():
    # the chop-0 decision flips 12 mV below vref: the offset helps the positive input by +12 mV
    assert tx.offset_from_flip(0.338, 0.350) == pytest.approx(0.012)
    assert tx.offset_from_flip(0.361, 0.350) == pytest.approx(-0.011)
    with pytest.raises(ValueError):
        tx.offset_from_flip(float("nan"), 0.35)


# DECKS

def test_deck_lines_replaces_params_and_drops_cells(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include spice/tx_sst.sp\n.param pu=32 pd=32\nV1 a 0 1\n"
                    ".control\nop\n.endc\n.end\n")
    lines, kit = tx.deck_lines(str(deck), "k.sp", {"pu": 40, "pd": 7})
    assert ".param pu=40 pd=7" in lines
    assert not any("spice/tx_sst.sp" in l for l in lines)
    assert ".control" in lines and kit == []
    lines, _ = tx.deck_lines(str(deck), "k.sp", keep_control=False)
    assert ".control" not in lines and "op" not in lines
    with pytest.raises(SimulationError):
        tx.deck_lines(str(deck), "k.sp", {"code": 3})
    with pytest.raises(SimulationError):
        tx.deck_lines(str(tmp_path / "none.sp"), "k.sp")


def test_rows_at_codes_rejects_codes_out_of_range():
    for pu, pd in ((64, 3), (-1, 3), (3, 2.5)):
        with pytest.raises(ValueError):
            tx.rows_at_codes({}, pu, pd)


def test_check_temperature():
    log = "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n" * 2
    tx.check_temperature(log, 0.0)
    tx.check_temperature("", None)
    with pytest.raises(SimulationError):
        tx.check_temperature(log, 100.0)
    with pytest.raises(SimulationError):
        tx.check_temperature("no analysis here", 0.0)
    with pytest.raises(SimulationError):
        tx.check_temperature(log + "Doing analysis at TEMP = 100.000000 and TNOM = 27.0\n", 0.0)


def test_background_steps_one_lsb_pull_up_first():
    assert tx.background_steps(39, 39, 41, 41) == [(40, 39), (41, 39), (41, 40), (41, 41)]
    assert tx.background_steps(41, 40, 39, 41) == [(40, 40), (39, 40), (39, 41)]
    assert tx.background_steps(20, 20, 20, 20) == []


# SEED SWEEP

def divider_thresholds(d, vdd, phase, k=93.0):
    """Threshold codes of both chop polarities for an ideal replica x = (52 + code)/k and an offset d
    on the positive input (chop 1 turns it over): pull-up node vdd*x/(1 + x), first code with
    cmp = 1; pull-down node vdd/(1 + x), first code with cmp = 0."""
    out = []
    for v_os in (d, -d):
        for c in range(65):
            x = (52 + c) / k
            if phase == "pu" and (c == 64 or vdd * x / (1 + x) + v_os > vdd / 2):
                break
            if phase == "pd" and (c == 64 or vdd / (1 + x) + v_os < vdd / 2):
                break
        out.append(c)
    return out


@pytest.mark.parametrize("phase", ["pu", "pd"])
def test_chop_offset_recovers_a_known_offset_with_its_sign(phase):
    vdd = 0.7
    for d in (0.02, -0.02, 0.008, -0.008):
        c0, c1 = divider_thresholds(d, vdd, phase)
        assert tx.chop_offset(c0, c1, vdd, phase) == pytest.approx(d, abs=1.5e-3)
    assert tx.chop_offset(40, 40, vdd, phase) == 0.0


def test_chop_offset_phases_read_the_same_codes_with_opposite_signs():
    assert tx.chop_offset(37, 43, 0.7, "pu") == pytest.approx(-tx.chop_offset(37, 43, 0.7, "pd"))
    assert tx.chop_offset(37, 43, 0.7, "pu") > 0
    assert tx.chop_offset(43, 37, 0.7, "pu") == pytest.approx(-tx.chop_offset(37, 43, 0.7, "pu"))


def test_chop_offset_rejects_pinned_or_garbled_codes():
    for c0, c1 in ((0, 30), (30, 64), (1, 30), (30.5, 30), (30, 65)):
        with pytest.raises(ValueError):
            tx.chop_offset(c0, c1, 0.7, "pu")
    with pytest.raises(ValueError):
        tx.chop_offset(30, 31, 0.7, "up")
    with pytest.raises(ValueError):
        tx.chop_offset(30, 31, 0.0, "pu")


def seed_row(corner="tt", seed=1, offset=3.0, pu=26, pd=26, flag=0, z=(75.1, 75.3, 75.2, 75.0)):
    row = {"corner": corner, "seed": seed, "cmp_offset_mv": offset, "pu": pu, "pd": pd, "flag": flag,
           "pu_chop": [pu - 1, pu + 1], "pd_chop": [pd - 1, pd + 1], "inner_err_max_pct": 0.5}
    row.update(dict(zip(tx.Z_LEVELS, z)))
    return row


def test_seed_misses_each_limit():
    assert tx.seed_misses(seed_row()) == []
    assert tx.seed_misses(seed_row(z=(72.75, 77.25, 75.0, 75.0))) == []
    assert len(tx.seed_misses(seed_row(z=(75.0, 77.4, 75.0, 75.0)))) == 1
    assert len(tx.seed_misses(seed_row(z=(72.6, 75.0, 75.0, 75.0)))) == 1
    assert "flag" in tx.seed_misses(seed_row(flag=1))[0]
    assert "pu code 3" in tx.seed_misses(seed_row(pu=3))[0]
    assert "pd code 60" in tx.seed_misses(seed_row(pd=60))[0]
    assert tx.seed_misses({"corner": "ss", "seed": 4, "failed": "timestep too small"}) == \
        ["ss seed 4: run failed: timestep too small"]


def test_seed_summary_known_set_in_either_order():
    rows = [seed_row(seed=1, offset=6.0, pu=25, pd=27, z=(74.0, 75.0, 75.5, 76.0)),
            seed_row(seed=2, offset=-8.0, pu=28, pd=24, z=(74.5, 77.0, 75.0, 73.0)),
            {"corner": "tt", "seed": None, "cmp_offset_mv": 0.4}]
    for order in (rows, rows[::-1]):
        e = tx.seed_summary(order)["tt"]
        assert e["z_min_ohm"] == 73.0 and e["z_max_ohm"] == 77.0
        assert e["cmp_offset_min_mv"] == -8.0 and e["cmp_offset_max_mv"] == 6.0
        assert e["cmp_offset_rms_mv"] == pytest.approx(np.sqrt(50.0))
        assert e["cmp_offset_none_mv"] == 0.4
        assert e["pu_range"] == [25, 28] and e["pd_range"] == [24, 27]
        assert e["misses"] == [] and e["failed"] == 0
        assert sorted(e["seeds"]) == [1, 2]


def test_seed_summary_keeps_corners_apart_and_every_miss():
    rows = [seed_row("ss", 1, z=(78.0, 75.0, 75.0, 75.0)), seed_row("ff", 1),
            {"corner": "ss", "seed": 2, "failed": "ngspice ended"}]
    summary = tx.seed_summary(rows)
    assert list(summary) == ["ss", "ff"]
    assert summary["ss"]["failed"] == 1 and len(summary["ss"]["misses"]) == 2
    assert summary["ss"]["z_max_ohm"] == 78.0 and summary["ff"]["z_max_ohm"] == 75.3
    assert summary["ff"]["misses"] == []
    only_failed = tx.seed_summary([{"corner": "tt", "seed": 1, "failed": "x"}])["tt"]
    assert "z_min_ohm" not in only_failed and len(only_failed["misses"]) == 1


def test_seed_summary_fails_on_garbled_rows():
    bad = [[seed_row(), seed_row()],
           [dict(seed_row(), z_p13_ohm=float("nan"))],
           [{k: v for k, v in seed_row().items() if k != "pd"}],
           [{k: v for k, v in seed_row().items() if k != "corner"}],
           [dict(seed_row(), cmp_offset_mv="3.0")],
           [{"corner": "tt", "seed": None, "cmp_offset_mv": 1.0}],
           ["garbled"],
           []]
    for rows in bad:
        with pytest.raises(ValueError):
            tx.seed_summary(rows)


def test_seed_report_says_it_is_generated_and_lists_every_seed():
    rows = [seed_row(seed=1), seed_row(seed=2, z=(78.0, 75.0, 75.0, 75.0)),
            {"corner": "tt", "seed": 3, "failed": "ngspice ended"},
            {"corner": "tt", "seed": None, "cmp_offset_mv": 0.4}]
    text = tx.seed_report(rows, tx.seed_summary(rows), "`cmd`")
    head = text.splitlines()[:4]
    assert any(l.startswith("Generated by `make tx-seeds` (`cmd`)") for l in head)
    assert "| tt | 1 | +3.00 |" in text and "| tt | 2 |" in text
    assert "run failed: ngspice ended" in text and "p1 78.00 ohm outside" in text
    assert "| tt | +0.40 | +3.00 to +3.00 |" in text


def test_netlist_text_reads_included_cells(tmp_path):
    from dahchord import mismatch
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".include {tx.ROOT}/spice/{c}.sp\n" for c in tx.CAL_CELLS))
    env = {"SIGNOFF_NETLIST": str(netlist)}
    text = tx.netlist_text(env)
    lines = mismatch.alter_lines(2, text, "tx_cal", "xdut", tx.CAL_KEY_PREFIX)
    paths = mismatch.matched_devices(text, "tx_cal")
    assert len(lines) == len(paths) and len([p for p in paths if "." not in p]) == 6
    # the replica's slices draw only their gates, which leave its DC levels alone
    gates = {"np_gx", "np_ge", "nn_gx", "nn_ge", "np_gf", "np_gy", "nn_gy", "nn_gf"}
    assert all(p.split(".")[-1] in gates for p in paths if "." in p)
    nip = [l for l in lines if l.startswith("alter @n.xdut.nip[delvtrand]=")]
    assert float(nip[0].split("=")[1]) == pytest.approx(mismatch.delvt(2, "xcal.nip"), rel=1e-5)
    netlist.write_text(f".include {tmp_path}/none.sp\n")
    with pytest.raises(SimulationError):
        tx.netlist_text(env)


def test_seed_env_writes_the_locked_corner_in_its_own_folder(tmp_path, fake_pdk):
    env = tx.seed_env(str(tmp_path / "out"), "ff", 3)
    assert env["SIGNOFF_DIR"].endswith("ff/s3") and env["SIGNOFF_VDD"] == "0.735"
    header = open(env["SIGNOFF_HEADER"]).read()
    assert ".temp 0\n" in header and ".param rfac=0.85\n" in header
    assert tx.seed_env(str(tmp_path / "out"), "ff", None)["SIGNOFF_DIR"].endswith("ff/none")
    with pytest.raises(ValueError):
        tx.seed_env(str(tmp_path / "out"), "sf", 1)


def test_seeds_command_fails_without_an_output_folder_or_with_an_unknown_corner(tmp_path):
    assert tx.main(["seeds"]) == 1
    assert tx.main(["seeds", "--corners", "tt,sf", "--out", str(tmp_path)]) == 1


def test_edge_control_measures_as_the_deck_does():
    deck = open("benches/tx_sst.sp").read().splitlines()
    ctl = tx.edge_control()
    meas = [l for l in ctl if l.startswith(("meas tran", "let v20", "let v80"))]
    assert len(meas) == 8 and all(l in deck for l in meas)
    assert any(l.startswith("tran 1p 2460p") for l in ctl)
    # the -1 level measured last must end before the shortened run does
    assert 2450e-12 < tx.EDGE_STOP_S < 6.85e-9


# WIRE SEED SWEEP

def wire_env(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".include {tx.ROOT}/spice/{c}.sp\n" for c in tx.WIRE_CELLS))
    return {"SIGNOFF_NETLIST": str(netlist)}


def test_wire_benches_draw_the_lanes_wire_0_offsets(tmp_path):
    from dahchord import mismatch
    env = wire_env(tmp_path)
    wire = tx.wire_alter_lines(env, "tx_wire_r6", 2)
    mux = tx.wire_alter_lines(env, "tx_mux4", 2)
    # two muxes of 126 devices (all but the four dummies) and the driver's 8 chain and 112 gate devices
    assert len(mux) == 126 and len(wire) == 2 * 126 + 8 + 14 * 8
    assert not any("_dk" in l for l in wire + mux)
    assert not any(l.split("[")[0].endswith((".nsp", ".nsn", ".nn_pe", ".np_pe")) for l in wire)
    value = mismatch.delvt(2, "xtw0.xma.nn_b0c")
    assert f"alter @n.xw.xma.nn_b0c[delvtrand]={value:.6e}" in wire
    assert f"alter @n.xdut.nn_b0c[delvtrand]={value:.6e}" in mux
    assert f"alter @n.xw.xdrv.xabase.np_gx[delvtrand]={mismatch.delvt(2, 'xtw0.xdrv.xabase.np_gx'):.6e}" in wire
    assert tx.wire_alter_lines(env, "tx_wire_r6", None) == []


def test_lane_draws_every_wire_device_under_its_own_key():
    from dahchord import mismatch
    import glob
    text = "\n".join(open(p).read() for p in sorted(glob.glob(f"{tx.ROOT}/spice/*.sp")
                                                     + glob.glob(f"{tx.ROOT}/spice/hier/*.sp")))
    lane = mismatch.matched_devices(text, "lane")
    wires = ("xtw0", "xtw1", "xtw2", "xtw3", "xtw4", "xtw5", "xtwp", "xtwn")
    for wire in wires:
        assert sum(p.startswith(wire + ".") for p in lane) == 372


def test_with_alters_draws_before_the_analysis_and_checks_them_last():
    deck = "title\nV1 a 0 1\n.control\nset noaskquit\ntran 1p 1n\necho done\n.endc\n.end\n"
    alters = ["alter @n.x.nm1[delvtrand]=1.000000e-03", "alter @n.x.nm2[delvtrand]=-2.000000e-03"]
    lines = tx.with_alters(deck, alters).splitlines()
    assert lines[lines.index(".control") + 1] == alters[0]
    assert lines.index(alters[1]) < lines.index("tran 1p 1n") < lines.index("let dvt_err = 0")
    assert "let dvt_err = max(dvt_err, abs(@n.x.nm2[delvtrand] - (-2.000000e-03)))" in lines
    assert lines[-3] == 'echo "dvt_read_err = $&dvt_err"' and lines[-2] == ".endc"
    assert tx.with_alters(deck, []) == deck
    with pytest.raises(SimulationError):
        tx.with_alters(deck.replace(".control\n", ""), alters)


def test_check_alters_fails_a_draw_that_did_not_land():
    alters = ["alter @n.x.nm1[delvtrand]=1.000000e-03"]
    tx.check_alters("dvt_read_err = 0\n", alters)
    tx.check_alters("", [])
    with pytest.raises(SimulationError):
        tx.check_alters("dvt_read_err = 0.001\n", alters)
    with pytest.raises(SimulationError):
        tx.check_alters("r6_errors = 0\n", alters)


def wire_row(**changes):
    row = {"corner": "ss", "seed": 2, "r6_errors": 0, "mux_order_errors": 0, "r6_margin_min_ps": 24.0,
           "mux_capture_margin_ps": 60.0, "mux_setup_margin_ps": 80.0, "mux_hold_margin_ps": 20.0,
           "mux_skew_ps": 0.5}
    row.update(changes)
    return row


def test_wire_misses_name_each_broken_figure():
    assert tx.wire_misses(wire_row()) == []
    assert tx.wire_misses(wire_row(r6_errors=2))[0].startswith("ss seed 2: 2 levels out of order")
    assert "r6_margin_min" in tx.wire_misses(wire_row(r6_margin_min_ps=0.0))[0]
    assert "window skew 3.10 ps" in tx.wire_misses(wire_row(mux_skew_ps=3.1))[0]
    assert tx.wire_misses(wire_row(mux_skew_ps=3.0)) == []
    assert tx.wire_misses({"corner": "tt", "seed": None, "failed": "x"}) == ["tt no mismatch: run failed: x"]


def test_wire_seeds_command_fails_without_an_output_folder_or_with_an_unknown_corner(tmp_path):
    assert tx.main(["wire-seeds"]) == 1
    assert tx.main(["wire-seeds", "--corners", "tt,sf", "--out", str(tmp_path)]) == 1


def test_leg_edges_take_both_directions_in_order_after_the_start():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where((t > 0.3e-9) & (t < 0.6e-9), 0.7, 0.0)
    v[(t > 0.8e-9)] = 0.7
    edges = tx.leg_edges(t, v, 0.35, t_from=0.2e-9)
    assert np.allclose(edges, [0.3005e-9, 0.5995e-9, 0.8005e-9], atol=1e-13)
    assert len(tx.leg_edges(t, v, 0.35, t_from=0.5e-9)) == 2


def test_edge_shifts_against_the_corners_run_without_mismatch():
    ref = {"corner": "ss", "seed": None, "edges_a_ps": [100.0, 225.0, 350.0], "edges_b_ps": [110.0, 360.0]}
    # leg a: edges 0 and 2 move 1 and 2 ps, edge 1 moves 0.5 ps; leg b: both edges 1 ps early
    row = {"corner": "ss", "seed": 1, "edges_a_ps": [101.0, 225.5, 352.0], "edges_b_ps": [109.0, 359.0]}
    lost = {"corner": "ss", "seed": 2, "edges_a_ps": [101.0, 351.0], "edges_b_ps": [110.0, 360.0]}
    other = {"corner": "ff", "seed": 1, "edges_a_ps": [1.0], "edges_b_ps": [1.0]}
    tx.edge_shifts([row, ref, lost, other])
    assert row["leg_a_shift_mean_ps"] == pytest.approx(3.5 / 3) and row["leg_a_width_ps"] == pytest.approx(1.0)
    assert row["leg_a_shift_spread_ps"] == pytest.approx(1.0)
    assert row["leg_b_shift_mean_ps"] == pytest.approx(-1.0) and row["leg_b_width_ps"] == pytest.approx(0.0)
    assert row["leg_b_shift_spread_ps"] == pytest.approx(0.0)
    assert lost["edge_count_error"].startswith("leg a: 2 edges, 3")
    assert "leg_a_shift_mean_ps" not in other and "edge_count_error" not in other
    assert any("slice-gate leg a" in m for m in tx.wire_misses(wire_row(edge_count_error=lost["edge_count_error"])))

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

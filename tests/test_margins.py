import pytest

from dahchord import margins


def test_read_figures_takes_only_figure_lines(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("lane: codes from the logic\neye_v_mv = 188.21\neye_h_ui = 0.695\nnote = text\nx = 1e-3\n")
    assert margins.read_figures(str(p)) == {"eye_v_mv": 188.21, "eye_h_ui": 0.695, "x": 1e-3}


def test_read_figures_fails_on_missing_or_empty_logs(tmp_path):
    with pytest.raises(ValueError):
        margins.read_figures(str(tmp_path / "none.log"))
    p = tmp_path / "command.log"
    p.write_text("blocks: FAILED: ngspice stopped\n")
    with pytest.raises(ValueError):
        margins.read_figures(str(p))


def test_margin_left_for_least_and_most_limits():
    assert margins.margin_left(188.0, 50.0, "min") == pytest.approx(2.76)
    assert margins.margin_left(6.0, 8.0, "max") == pytest.approx(0.25)
    assert margins.margin_left(9.0, 8.0, "max") == pytest.approx(-0.125)
    assert margins.margin_left(40.0, 50.0, "min") == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        margins.margin_left(1.0, 1.0, "equal")


def test_table_rows_take_the_change_from_1x_to_2x_and_fail_on_a_missing_figure():
    figs = {name: 1.0 for _, name, _, _, _ in margins.FIGURES}
    x1 = {(b, "ss"): dict(figs) for b in ("blocks", "lane")}
    x2 = {(b, "ss"): dict(figs) for b in ("blocks", "lane")}
    x1[("lane", "ss")]["eye_v_mv"] = 200.0
    x2[("lane", "ss")]["eye_v_mv"] = 188.0
    rows = margins.table_rows(x1, x2, ["ss"])
    eye = [r for r in rows if r[0].startswith("vertical eye")][0]
    assert eye[2:5] == (200.0, 188.0, -12.0)
    del x2[("blocks", "ss")]["dl_range_ps"]
    with pytest.raises(ValueError):
        margins.table_rows(x1, x2, ["ss"])


def test_worst_takes_the_side_nearer_the_limit_in_either_order():
    assert margins.worst({"a": 113.9, "b": 112.4}, ("a", "b"), "min") == 112.4
    assert margins.worst({"a": 112.4, "b": 113.9}, ("a", "b"), "min") == 112.4
    assert margins.worst({"a": 14.4, "b": 11.2}, ("a", "b"), "max") == 14.4
    assert margins.worst({"a": 11.2, "b": 14.4}, ("a", "b"), "max") == 14.4
    assert margins.worst({"a": 5.0}, "a", "min") == 5.0
    assert margins.worst({"a": 5.0}, ("a", "b"), "min") is None


def test_log_path_reads_command_benches_and_decks_from_their_own_logs():
    assert margins.log_path("run", "lane", "ss").endswith("lane/ss/command.log")
    assert margins.log_path("run", "rx_sa_trim", "ss_1x").endswith("rx_sa_trim/ss_1x/run.log")


def test_receive_table_takes_the_shorter_trim_side_and_fails_on_a_missing_side():
    benches = margins.BENCH_SETS["rx"]
    figs = {"ab_gain_scan_min_db": 6.0, "avg_gain_scan_min_db": 7.9, "mean_gain_scan_min_db": 6.0,
            "ab_ocm_dev_max_mv": 11.0, "avg_ocm_dev_max_mv": 14.0, "mean_ocm_dev_max_mv": 11.0,
            "trim_range_pos_mv": 113.9, "trim_range_neg_mv": 112.5}
    x1 = {(b, "tt"): dict(figs) for b in benches}
    x2 = {(b, "tt"): dict(figs, trim_range_pos_mv=104.0) for b in benches}
    rows = margins.table_rows(x1, x2, ["tt"])
    trim = [r for r in rows if r[0].startswith("sampler trim")][0]
    assert trim[2:5] == (112.5, 104.0, pytest.approx(-8.5))
    assert trim[5] == pytest.approx(0.04)
    assert not any(r[0].startswith("vertical eye") for r in rows)
    del x2[("rx_sa_trim", "tt")]["trim_range_neg_mv"]
    with pytest.raises(ValueError):
        margins.table_rows(x1, x2, ["tt"])

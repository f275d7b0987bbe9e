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

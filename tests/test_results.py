import pytest

from dahchord import results

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name = "eye_v"
figure = "lane.eye_v_mv"
min = 50
unit = "mV"
corners = ["ss"]
about = "vertical eye, worst subchannel (transistors)"

[[spec]]
name = "return_loss"
figure = "blocks.rl_min_db"
min = 14
unit = "dB"
about = "return loss, worst wire (transistors)"

[[spec]]
name = "margin"
figure = "blocks.model_hmargin_ui"
min = 0.3
max = 1
stretch = true
unit = "UI"
corners = ["ss"]
about = "margin at 1e-12 (model: 1 mV rms noise; 1 ps rms jitter)"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return str(path)


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_table_puts_each_value_under_its_corner(tmp_path, limits):
    values = results.read_values(write_values(tmp_path, "row,where,value,unit,netlist\n"
                                              "return_loss,ff,16.96,dB,schematic\n"
                                              "return_loss,tt,17.32,dB,schematic\n"
                                              "eye_v,ss,188.18,mV,schematic\n"))
    lines = results.table(results.read_rows(limits), values, "signoff run x")
    assert "| `return_loss` | return loss, worst wire | ≥ 14 | 17.32 | not measured | 16.96 | dB | transistors (blocks) |" in lines
    assert "| `eye_v` | vertical eye, worst subchannel | ≥ 50 |  | 188.2 |  | mV | transistors (lane) |" in lines
    assert "| `margin` | margin at 1e-12 | ≥ 0.3 and ≤ 1 (stretch) |  | not measured |  | UI | model (blocks) |" in lines
    assert lines[0] == results.BEGIN and lines[-1] == results.END


def test_values_missing_column_or_garbled_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write_values(tmp_path, "row,corner,value\nx,tt,1\n"))
    with pytest.raises(results.ResultsError):
        results.read_values(write_values(tmp_path, "row,where,value\nx,tt,abc\n"))


def test_limits_without_rows_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(results.ResultsError):
        results.read_rows(str(path))


def test_replace_block_keeps_the_rest_and_needs_both_markers():
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_block(text, [results.BEGIN, "new", results.END]) == \
        f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"
    for bad in ("head\n", f"{results.END}\n{results.BEGIN}\n", f"{results.BEGIN}\n{results.BEGIN}\n{results.END}\n"):
        with pytest.raises(results.ResultsError):
            results.replace_block(bad, ["x"])


def test_main_missing_values_file_fails(limits):
    assert results.main(["/nonexistent/values.csv", "--limits", limits, "--run", "x"]) == 1

import os
import subprocess
import sys

import pytest

from dahchord.benches import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# CHECK_SETUP

def test_check_setup_counts_a_dropped_clock():
    counts = flow.read_check_setup(read_case("check_setup_no_p90.txt"))
    assert counts == {"unclocked": 10, "unconstrained": 25, "other": 0}


def test_check_setup_empty_report_is_clean():
    assert flow.read_check_setup("") == {"unclocked": 0, "unconstrained": 0, "other": 0}


def test_check_setup_singular_and_other_warnings():
    text = ("Warning: There is 1 unconstrained endpoint.\n  u_a/D\n"
            "Warning: There are 2 combinational loops in the design.\n")
    assert flow.read_check_setup(text) == {"unclocked": 0, "unconstrained": 1, "other": 1}


# DERATE READ-BACK

def test_derate_read_back_from_written_sdc():
    text = "create_clock -name a -period 500.0\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.read_derate_pct(text) == pytest.approx(5.0)


@pytest.mark.parametrize("lines, expected", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0200"], 2.0),
    (["set_timing_derate -late 1.0200", "set_timing_derate -early 0.9500"], 2.0),
    (["set_timing_derate -early 0.9900", "set_timing_derate -late 1.0500"], 1.0),
    (["set_timing_derate -late 1.0500", "set_timing_derate -early 0.9900"], 1.0),
])
def test_derate_takes_the_smaller_side_in_either_order(lines, expected):
    assert flow.read_derate_pct("\n".join(lines)) == pytest.approx(expected)


def test_derate_takes_the_weakest_of_several_lines():
    text = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
            "set_timing_derate -late -net_delay 1.0100\nset_timing_derate -early -net_delay 0.9500\n")
    assert flow.read_derate_pct(text) == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late abc\n",
    "set_timing_derate -early 0.9500\nset_timing_derate 1.0500\n",
])
def test_derate_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_derate_pct(text)


# POWER, ROUTE, FIGURES

def test_power_total_from_report():
    assert flow.read_total_power_w(read_case("power_synth_slow.txt")) == pytest.approx(7.82e-3)


@pytest.mark.parametrize("text", ["", "Group Internal\nTotal 4.99e-03 2.88e-03\n", "Total a b c d e\n"])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_total_power_w(text)


def test_route_violations_counted():
    text = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
            "violation type: Metal Spacing\n  srcs: net3\nviolation type: Cut Spacing\n")
    assert flow.read_route_violations(text) == 3
    assert flow.read_route_violations("") == 0


def test_figures_read_and_garbled_fails():
    assert flow.read_figures("setup_slack_s = -1.5e-10\nnoise\n") == {"setup_slack_s": -1.5e-10}
    with pytest.raises(flow.FlowError):
        flow.read_figures("setup_slack_s = abc\n")


def corner(setup_s, hold_s, unclocked=0, unconstrained=0, derate=5.0, power=None):
    out = {"setup_slack_s": setup_s, "hold_slack_s": hold_s, "derate_pct": derate,
           "checks": {"unclocked": unclocked, "unconstrained": unconstrained, "other": 0}}
    if power is not None:
        out["power_w"] = power
    return out


def test_report_lines_in_ns_and_mw():
    corners = {"slow": corner(-1.5e-10, 2.0e-11), "fast": corner(3.0e-10, -4.0e-12),
               "typical": corner(1e-10, 1e-11, power=2.5e-3)}
    lines, failed = flow.report(corners, 0, 6789)
    assert not failed
    assert "synth_cells = 6789" in lines
    assert "setup_slack_slow_ns = -0.1500" in lines
    assert "hold_slack_slow_ns = 0.0200" in lines
    assert "setup_slack_fast_ns = 0.3000" in lines
    assert "hold_slack_fast_ns = -0.0040" in lines
    assert "logic_power_mw = 2.5000" in lines
    assert "route_violations = 0" in lines


def test_report_fails_on_unclocked_or_unconstrained():
    for bad in ({"unclocked": 3}, {"unconstrained": 1}):
        corners = {"slow": corner(1e-10, 1e-11, **bad), "fast": corner(1e-10, 1e-11),
                   "typical": corner(1e-10, 1e-11, power=1e-3)}
        assert flow.report(corners, 0, 1000)[1]


# SYNTHESIS CELLS

STAT = """
16. Printing statistics.

=== dahchord_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
    12497        - wires
       30        - ports
    11385 1.52E+03 cells
      862   75.408   AND2x2_ASAP7_75t_R
   Chip area for module '\\dahchord_top': 1520.1
"""


def test_synth_cells_read_from_the_top_section():
    assert flow.read_synth_cells(STAT) == 11385


def test_synth_cells_not_taken_from_another_module():
    other = STAT.replace("=== dahchord_top ===", "=== regs ===")
    with pytest.raises(flow.FlowError):
        flow.read_synth_cells(other)
    both = "=== regs ===\n     99 12.0 cells\n" + STAT
    assert flow.read_synth_cells(both) == 11385


@pytest.mark.parametrize("text", ["", "=== dahchord_top ===\n  12497 - wires\n", "garbled 11385 cells"])
def test_synth_cells_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_synth_cells(text)


# COST

def test_cost_lines_in_minutes():
    assert flow.cost_lines(1500.0, 90.0) == ["flow_cpu_min = 25.0", "flow_wall_min = 1.5"]


@pytest.mark.parametrize("cpu_s, wall_s", [(-1.0, 60.0), (60.0, -1.0), (float("nan"), 60.0)])
def test_cost_lines_unusable_time_fails(cpu_s, wall_s):
    with pytest.raises(flow.FlowError):
        flow.cost_lines(cpu_s, wall_s)


def test_children_cpu_counts_a_finished_child():
    burn = "import time\nwhile time.process_time() < 0.4: pass\n"
    before = flow.children_cpu_s()
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert 0.35 <= flow.children_cpu_s() - before <= 0.8


def test_main_without_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit):
        flow.main([])

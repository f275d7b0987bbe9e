"""Tests of the run-time kit-cell copier on a made-up netlist (tests/cases/kit_tiny.sp): the
parasitic sub-circuits are inlined, nets joined by wire resistors become one node (named by the port),
two ports joined by resistors keep a 0 V source, M->N without W=, and a garbled or missing part fails."""
import os

import pytest

from dahchord import kitcells

CASE = os.path.join(os.path.dirname(__file__), "cases", "kit_tiny.sp")


def cell(name):
    subckts = kitcells.read_subckts(CASE)
    return kitcells.merge_resistor_nets(kitcells.flatten(subckts, name))


def test_resistor_nets_merge_into_the_port():
    lines = cell("TINYx1_ASAP7_75t_R")
    assert lines[0].split()[1:] == ["TINYx1_ASAP7_75t_R", "vss", "vdd", "a", "y"]
    devices = [l.split() for l in lines if l.startswith("N")]
    # both drains reach Y through the parasitic net: after the merge they are y itself
    assert [d[1] for d in devices] == ["y", "y"]
    assert all(not any(t.upper().startswith("W=") for t in d) for d in devices)
    caps = {l.split()[0]: l.split()[1:3] for l in lines if l[0] in "cC"}
    assert sorted(caps.values()) == [["y", "a"], ["y", "vss"]]
    assert not any(l[0] in "RrVv" for l in lines[1:-1])      # no resistor and no 0 V source left
    assert lines[-1] == ".ends"


def test_two_ports_joined_by_resistors_keep_a_short():
    lines = cell("SHORTx1_ASAP7_75t_R")
    shorts = [l.split() for l in lines if l.startswith("Vshort")]
    assert len(shorts) == 1 and sorted(shorts[0][1:3]) == ["a", "y"] and shorts[0][3] == "0"
    caps = [l.split() for l in lines if l[0] in "cC"]
    assert caps[0][1] in ("a", "y") and caps[0][2] == "vss"


def test_garbled_resistor_fails():
    with pytest.raises(ValueError):
        cell("BADx1_ASAP7_75t_R")


def test_missing_sub_circuit_fails():
    with pytest.raises(KeyError):
        cell("ORPHANx1_ASAP7_75t_R")
    with pytest.raises(KeyError):
        cell("NOCELLx1_ASAP7_75t_R")


def test_unknown_threshold_suffix_fails(tmp_path):
    with pytest.raises(ValueError):
        kitcells.write_cells(str(tmp_path / "k.sp"), ["INVx1_ASAP7_75t_Q"])

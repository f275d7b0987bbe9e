import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TRAIN = os.path.join(ROOT, "rtl", "train.sv")


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"not installed: {name}")
    return name


def icarus(tmp_path, samplers, group):
    """Return code and messages of an Icarus elaboration of train alone."""
    run = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "train.vvp"), "-s", "train",
                          f"-Ptrain.Samplers={samplers}", f"-Ptrain.Group={group}", TRAIN],
                         capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return run.returncode, run.stdout + run.stderr


def slang(tmp_path, samplers, group):
    """Return code and messages of a yosys-slang elaboration of train alone."""
    run = subprocess.run([tool("yosys"), "-p", f"read_slang {TRAIN} --top train -G Samplers={samplers} "
                                               f"-G Group={group}"],
                         capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("elaborate", [icarus, slang])
@pytest.mark.parametrize("samplers, group", [(20, 1), (20, 2), (40, 2), (40, 4)])
def test_group_dividing_the_samplers_elaborates(tmp_path, elaborate, samplers, group):
    code, log = elaborate(tmp_path, samplers, group)
    assert code == 0, log


@pytest.mark.parametrize("elaborate", [icarus, slang])
@pytest.mark.parametrize("samplers, group", [(20, 3), (40, 3), (25, 2)])
def test_group_not_dividing_the_samplers_fails_to_elaborate(tmp_path, elaborate, samplers, group):
    code, log = elaborate(tmp_path, samplers, group)
    assert code != 0 and "Group does not divide Samplers" in log, log

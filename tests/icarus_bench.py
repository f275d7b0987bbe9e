import os
import shutil
import subprocess
import tempfile

import pytest


def read_figures(text):
    """{name: int} from a testbench's 'name = value' lines; ValueError unless it ran to the end."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = (x.strip() for x in line.split(" = ", 1))
        try:
            figures[name] = int(value)
        except ValueError:
            raise ValueError(f"not a number: {line!r}") from None
    if figures.get("cases_done") != 1:
        raise ValueError("the testbench did not reach its end")
    return figures


def run_bench(top, sources, params=(), texts=None, timeout_s=120):
    """Build top from sources with iverilog -g2012 and the -P overrides in params, run it in vvp and
    return its log. texts maps a file name to text written into the build folder first, and a source
    may name such a file. A missing tool, a failed build or a failed run fails the test."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not installed: {missing}")
    with tempfile.TemporaryDirectory() as work:
        for name, text in (texts or {}).items():
            with open(os.path.join(work, name), "w") as f:
                f.write(text)
        binary = os.path.join(work, f"{top}.vvp")
        sources = [os.path.join(work, s) if s in (texts or {}) else s for s in sources]
        build = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", top,
                                *[f"-P{top}.{name}={value}" for name, value in params], *sources],
                               capture_output=True, text=True, cwd=work)
        if build.returncode != 0:
            pytest.fail(f"build failed:\n{build.stderr}")
        run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=work, timeout=timeout_s)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"run failed:\n{log}")
    return log

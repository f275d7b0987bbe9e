import numpy as np
import pytest

from dahchord import plots
from dahchord.benches import lane

UI = 125e-12
VDD = 0.7


def phase_run(offsets_ui, t0=2e-9, n_ui=64, dt=0.5e-12):
    """Square phases of period 4 UI whose rising edges sit offsets_ui[j] UI into the UIs after t0."""
    t = np.arange(0, t0 + (n_ui + 8) * UI, dt)
    data = {"time": t}
    for j, name in enumerate(lane.PHASES):
        phase = ((t - t0) / UI - offsets_ui[j] - j) % 4
        data[f"v(xl.{name})"] = np.where(phase < 2, VDD, 0.0)
    return data, t0, n_ui


@pytest.mark.parametrize("offsets", [(0.30, 0.35, 0.50, 0.62), (0.62, 0.50, 0.35, 0.30)])
def test_sampling_instants_follow_each_phase(offsets):
    data, t0, n = phase_run(offsets)
    got = plots.sampling_instants_ui(data, t0, UI, n, 0.0, VDD)
    assert got == pytest.approx(list(offsets), abs=0.01)


def test_sampling_instants_add_the_aperture_and_wrap():
    data, t0, n = phase_run((0.30, 0.35, 0.50, 0.95))
    got = plots.sampling_instants_ui(data, t0, UI, n, 12.5e-12, VDD)
    assert got == pytest.approx([0.40, 0.45, 0.60, 0.05], abs=0.01)


def test_sampling_instants_fail_without_edges():
    data, t0, n = phase_run((0.3, 0.3, 0.3, 0.3))
    data["v(xl.p180)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        plots.sampling_instants_ui(data, t0, UI, n, 0.0, VDD)

"""Known-answer tests of the blocks bench's own readers and measurements: return loss per wire, driver
impedance per code and level, delay-line edges and the worse of rise and fall, SPICE numbers."""
import shutil

import numpy as np
import pytest

from dahchord.benches import blocks
from dahchord.benches.ngspice import SimulationError

CASES = "tests/cases"


def test_return_loss_of_known_impedances():
    rl = blocks.read_rl(f"{CASES}/rx_rl_known.txt")
    # wire 2 is a 100 ohm resistor: |G| = 1/3, 9.54 dB; the others 50 ohm || 100 fF: 24.05 dB at 4 GHz
    assert rl[2] == pytest.approx(9.542, abs=0.01)
    for w in (0, 1, 3, 4, 5):
        assert rl[w] == pytest.approx(24.05, abs=0.05)
    assert min(rl) == rl[2]


def test_return_loss_sweep_short_of_4ghz_fails():
    with pytest.raises(SimulationError):
        blocks.read_rl(f"{CASES}/rx_rl_short.txt")


def test_return_loss_garbled_file_fails(tmp_path):
    p = tmp_path / "rx_rl.txt"
    shutil.copy(f"{CASES}/rx_rl_known.txt", p)
    text = p.read_text().splitlines()
    text[5] = text[5][:40]              # a row cut short
    p.write_text("\n".join(text) + "\n")
    with pytest.raises((SimulationError, ValueError)):
        blocks.read_rl(str(p))


def test_driver_impedance_per_code_and_level():
    z = blocks.read_z(f"{CASES}/tx_sst_z_known.txt")
    assert z[(32, "m1")] == 77.5 and z[(32, "m13")] == 74.0
    assert z[(0, "m1")] == 125.0 and z[(63, "m13")] == 54.5
    assert len(z) == 12                 # part-2 rows (carry codes) are not read as levels


def test_driver_impedance_missing_level_fails(tmp_path):
    p = tmp_path / "tx_sst_z.txt"
    lines = open(f"{CASES}/tx_sst_z_known.txt").read().splitlines()
    p.write_text("\n".join(lines[:6] + lines[7:]) + "\n")   # drop code 32 at +1
    with pytest.raises(SimulationError):
        blocks.read_z(str(p))


def test_edge_delays_rise_and_fall_known():
    t = np.arange(0, 1.25e-9, 0.5e-12)
    period = 250e-12

    def square(delay):
        ph = ((t - delay) % period) < period / 2
        v = np.where(ph & (t >= delay), 0.7, 0.0)
        return v

    vi, vo = square(20e-12), square(20e-12)
    vo = np.roll(vo, int(37e-12 / 0.5e-12))           # output 37 ps late on both edges
    rise, fall = blocks.edge_delays(t, vi, vo, 0.35)
    assert rise == pytest.approx(37e-12, abs=1e-12)
    assert fall == pytest.approx(37e-12, abs=1e-12)
    with pytest.raises(SimulationError):
        blocks.edge_delays(t, vo, vi, 0.35)           # swapped: output before input


def test_delay_line_figures_take_the_worse_of_rise_and_fall():
    codes = np.arange(64)
    rise = 100e-12 + codes * 3e-12
    fall = 100e-12 + codes * 3e-12
    fall[40] += 5e-12                                  # one big step up, then one step back
    a = blocks.delay_line_figures({"rise": rise, "fall": fall})
    b = blocks.delay_line_figures({"rise": fall, "fall": rise})
    for f in (a, b):
        assert f["step_max"] == pytest.approx(8e-12)
        assert f["step_min"] == pytest.approx(-2e-12)
        assert f["range"] == pytest.approx(189e-12)


def test_spice_numbers():
    assert blocks.spice_number("1.25n") == pytest.approx(1.25e-9)
    assert blocks.spice_number("2p") == pytest.approx(2e-12)
    assert blocks.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        blocks.spice_number("abc")

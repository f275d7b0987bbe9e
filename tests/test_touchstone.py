import json

import numpy as np
import pytest
import skrf

from dahchord import channel, lanemodel, pulse, stateye

PAIRED = ",".join(f"{wire}:{end}" for wire in channel.WIRES for end in channel.ENDS)


def write(path, f, length=channel.LENGTH, order=None):
    """The route at length as a Touchstone file at frequencies f, its ports in the route's order or in
    order (route port of each file port)."""
    ntw = channel.route_network(np.asarray(f, dtype=float), length)
    if order is not None:
        ntw = skrf.Network(frequency=ntw.frequency, s=ntw.s[:, order][:, :, order], z0=channel.Z_PORT)
    ntw.write_touchstone(str(path), skrf_comment=False)
    return str(path)


def printed(text):
    """name = value lines as a dict of floats."""
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


@pytest.fixture(scope="module")
def route_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("route") / "route.s16p"
    channel.write_touchstone(str(path))
    return str(path)


@pytest.fixture(scope="module")
def slow_corner():
    params = lanemodel.nominal_params("ss")
    codes = stateye.nominal_codes(params)
    return params, codes, stateye.figures(params, codes)


# --- ROUND TRIP ------------------------------------------------------------------------------------

def test_route_read_back_is_the_builtin_route(route_file):
    # The file holds 17 significant digits, so only the rounding of the S and Y conversions separates
    # the two; 1e-9 leaves room for that and still catches a swapped port or a lost DC point.
    route = pulse.touchstone_route(route_file)
    builtin = pulse.route_admittance()
    scale = np.abs(builtin).max(axis=(1, 2))
    assert route.ac.shape == builtin.shape
    assert np.max(np.abs(route.ac - builtin).max(axis=(1, 2)) / scale) < 1e-9
    dc = channel.dc_admittance()
    assert np.abs(route.dc - dc).max() < 1e-9 * np.abs(dc).max()
    assert route.notes == ()


def test_route_read_back_gives_the_builtin_figures(route_file, slow_corner, tmp_path, capsys):
    params, codes, figures = slow_corner
    codes_file = tmp_path / "codes.json"
    codes_file.write_text(json.dumps(codes))
    stateye.main(["--nominal", "ss", "--codes", str(codes_file), "--touchstone", route_file])
    out = printed(capsys.readouterr().out)
    assert out["delay_code"] == codes["delay_code"]
    assert out["model_hmargin_sampler"] == figures["model_hmargin_sampler"]
    # figures are printed to six significant digits
    for k in range(5):
        assert out[f"model_hmargin_sc{k}_ui"] == pytest.approx(figures[f"model_hmargin_sc{k}_ui"], abs=2e-6)
    # the vertical eye is read on a 0.02 mV grid of thresholds
    assert out["model_veye_mv"] == pytest.approx(figures["model_veye_mv"], abs=0.02)


def test_same_route_with_paired_ports_reads_back_with_its_labels(tmp_path):
    f = np.arange(9) * 62.5e6
    order = channel.port_order(PAIRED)
    path = write(tmp_path / "paired.s16p", f, order=order)
    want = channel.route_network(f).s
    assert np.allclose(channel.read_touchstone(path, channel.port_order(PAIRED)).s, want, rtol=0, atol=1e-12)
    with pytest.raises(ValueError, match="--ports"):
        channel.read_touchstone(path)


# --- ANOTHER CHANNEL -------------------------------------------------------------------------------

def test_longer_route_closes_the_eye(tmp_path, slow_corner):
    # three times the route: 9 dB at 4 GHz against 3 dB; 32 GHz of data, the rest taken as passing nothing
    params, _, figures = slow_corner
    route = pulse.touchstone_route(write(tmp_path / "long.s16p", np.arange(513) * 62.5e6, 3 * channel.LENGTH))
    assert any("passes nothing above" in note for note in route.notes)
    longer = stateye.on_route(params, route)
    assert stateye.peak_time_s(longer, 0) > stateye.peak_time_s(params, 0) + 2 * channel.modal_delays_s()[0]
    codes = stateye.nominal_codes(longer)
    worse = stateye.figures(longer, codes)
    assert worse["model_hmargin_ui"] < figures["model_hmargin_ui"] - 0.1
    assert worse["model_veye_mv"] < 0.6 * figures["model_veye_mv"]


def test_file_without_dc_point_takes_it_from_the_lowest_point(tmp_path):
    # the route's resistance at 62.5 MHz, skin included, stands in for its DC resistance
    route = pulse.touchstone_route(write(tmp_path / "nodc.s16p", np.arange(1, 321) * 62.5e6))
    assert any("no DC point" in note for note in route.notes)
    assert np.abs(route.dc.imag).max() == 0.0
    h = pulse.far_end_transfer(75.0, pulse.C_PAD_F, 50.0, route=route)[0]
    r_line = (channel.R_DC + channel.skin_coefficient() * np.sqrt(62.5e6)) * channel.LENGTH
    assert h[1, 1].real == pytest.approx(50.0 / (75.0 + r_line + 50.0), rel=0.01)
    assert abs(h[1, 0]) < 0.01 * abs(h[1, 1])


# --- FILES THE MODEL REFUSES -----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulse.touchstone_route(str(tmp_path / "none.s16p"))
    with pytest.raises(SystemExit, match="no such file"):
        stateye.main(["--nominal", "ss", "--touchstone", str(tmp_path / "none.s16p")])


def test_wrong_port_count_fails(tmp_path):
    ntw = skrf.Network(frequency=skrf.Frequency.from_f([0.0, 1e9], unit="Hz"), s=np.zeros((2, 8, 8)), z0=50.0)
    ntw.write_touchstone(str(tmp_path / "eight.s8p"), skrf_comment=False)
    with pytest.raises(ValueError, match="8 ports"):
        channel.read_touchstone(str(tmp_path / "eight.s8p"))
    with pytest.raises(SystemExit, match="8 ports"):
        stateye.main(["--nominal", "ss", "--touchstone", str(tmp_path / "eight.s8p")])


@pytest.mark.parametrize("garble", ["empty", "word", "cut", "unit", "nan", "header"])
def test_garbled_file_fails(tmp_path, garble):
    good = write(tmp_path / "good.s16p", np.arange(5) * 62.5e6)
    lines = open(good).read().splitlines()
    data = [i for i, line in enumerate(lines) if line and line[0] not in "!#"]
    if garble == "empty":
        lines = []
    elif garble == "word":
        lines[data[3]] = lines[data[3]].replace(" ", " x", 1)
    elif garble == "cut":
        lines = lines[:data[len(data) // 2] + 1]
    elif garble == "unit":
        lines = [line.replace("# Hz", "# Hertz") for line in lines]
    elif garble == "nan":
        fields = lines[data[3]].split()
        lines[data[3]] = " ".join(fields[:1] + ["nan"] + fields[2:])
    else:
        lines = [line for line in lines if line.startswith(("!", "#"))]
    path = tmp_path / "garbled.s16p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        pulse.touchstone_route(str(path))


@pytest.mark.parametrize("f, message", [
    (np.arange(2, 321) * 62.5e6, "starts at 125 MHz"),
    (np.arange(161) * 62.5e6, "ends at 10 GHz"),
    (np.arange(21) * 1e9, "turns by"),
])
def test_file_short_of_the_band_or_too_coarse_fails(tmp_path, f, message):
    with pytest.raises(ValueError, match=message):
        pulse.touchstone_route(write(tmp_path / "band.s16p", f))


def test_coarse_step_is_judged_only_where_it_is_interpolated():
    f = np.arange(0, 20e9 + 1, 250e6)
    s = channel.route_network(f).s
    assert 0.2 < pulse.through_phase_step_rad(f, s) < pulse.TOUCHSTONE_TURN_MAX_RAD
    on_bins = np.arange(321) * 62.5e6
    assert pulse.through_phase_step_rad(on_bins, channel.route_network(on_bins, 4 * channel.LENGTH).s) == 0.0


@pytest.mark.parametrize("labels", [
    ",".join(PAIRED.split(",")[:15]),
    PAIRED.replace("w5:far", "w4:far"),
    PAIRED.replace("w0:near", "w6:near"),
    PAIRED.replace("w0:near", "w0:middle"),
    PAIRED.replace(",", ";"),
])
def test_port_labels_must_name_every_route_port_once(labels):
    with pytest.raises(ValueError):
        channel.port_order(labels)


def test_ports_need_a_touchstone_file():
    with pytest.raises(SystemExit):
        stateye.main(["--nominal", "ss", "--ports", PAIRED])


def test_pulses_on_another_route_need_the_corner_factors():
    params = {"pulse": {"z_source_ohm": 75.0}, "driver": {"edge_s": 20e-12}, "vdd_v": 0.7, "cfac": 1.0}
    with pytest.raises(ValueError, match="rfac"):
        stateye.on_route(params, None)

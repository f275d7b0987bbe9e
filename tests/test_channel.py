"""The channel model: calibration, the equations' limits, and the ngspice ladder against the Network.

The ladder runs are plain ngspice -b runs (R, L, C, K only: no transistors, no OSDI) in a temporary
folder with one thread. Tolerances of the ladder against the Network's S parameters:
    through (w1 and the edge wire w0): 0.3 dB to 8 GHz, 0.5 dB to 12 GHz; phase 3 degrees to 12 GHz
    FEXT w0 -> w1 (about -31 dB at 4 GHz): 0.5 dB, 3 degrees, 0.5..12 GHz
and of the ladder's pulse (125 ps, 15 ps edges, 50 ohm source and load) against the IFFT of S21:
    peak 2 %, 50 % crossing 3 ps, largest difference 8 % of the peak; FEXT peak-to-peak 25 %.
"""
import os
import shutil
import subprocess

import numpy as np
import pytest

from dahchord import channel as ch
from dahchord import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LADDER = os.path.join(ROOT, "channel", "chan8.sp")


def test_one_line_is_50_ohm_and_the_height_is_stated():
    h = ch.dielectric_height()
    z0, e_eff = ch.microstrip_z0_eeff(ch.WIDTH / h, ch.EPS_R)
    assert z0 == pytest.approx(50.0, abs=1e-6)
    assert 8e-6 < h < 9.5e-6
    assert 1 < e_eff < ch.EPS_R


def test_microstrip_equation_known_points():
    # An air line of w/h = 1: Z = eta0/(2 pi) ln(f(1) + sqrt(5)) = 126.0 ohm (Hammerstad and Jensen).
    z_air, e_air = ch.microstrip_z0_eeff(1.0, 1.0)
    assert e_air == pytest.approx(1.0)
    assert z_air == pytest.approx(126.0, abs=0.5)
    # A wider strip is a lower impedance; a higher permittivity is a lower impedance.
    assert ch.microstrip_z0_eeff(2.0, 3.5)[0] < ch.microstrip_z0_eeff(1.0, 3.5)[0]
    assert ch.microstrip_z0_eeff(2.0, 4.5)[0] < ch.microstrip_z0_eeff(2.0, 3.5)[0]


def test_coupled_pair_limits():
    u = ch.WIDTH / ch.dielectric_height()
    z0, e0 = ch.microstrip_z0_eeff(u, ch.EPS_R)
    near = ch.coupled_microstrip_even_odd(u, 1.0, ch.EPS_R)
    far = ch.coupled_microstrip_even_odd(u, 10.0, ch.EPS_R)
    for ze, zo, ee, eo in (near, far):
        assert ze > z0 > zo                    # even mode above, odd mode below the single line
        assert ee > eo                         # the odd mode has more field in air
    assert far[0] == pytest.approx(z0, rel=0.01) and far[1] == pytest.approx(z0, rel=0.01)
    assert near[0] - near[1] > 5 * (far[0] - far[1])
    air = ch.coupled_microstrip_even_odd(u, 3.0, 1.0)
    assert air[2] == pytest.approx(1.0) and air[3] == pytest.approx(1.0)


def test_matrices_are_symmetric_positive_and_air_modes_travel_at_c():
    ind, c_air, c_er = ch.lc_matrices()
    for a in (ind, c_air, c_er):
        assert np.allclose(a, a.T)
        assert np.all(np.linalg.eigvalsh(a) > 0)
    assert np.all(c_er[~np.eye(8, dtype=bool)] <= 0)          # Maxwell form
    v = 1 / np.sqrt(np.linalg.eigvals(ind @ c_air).real)
    assert np.allclose(v, ch.C0, rtol=0.03)


def test_permittivity_matches_its_reference_point():
    eps = ch.permittivity(ch.F_REF)
    assert eps.real == pytest.approx(ch.EPS_R)
    assert -eps.imag / eps.real == pytest.approx(ch.TAN_D)
    assert ch.permittivity(1e8).real > ch.permittivity(1e10).real      # causal: eps' falls with f


def test_loss_is_three_db_at_4ghz_on_every_wire():
    il = ch.insertion_loss_db([ch.F_REF])[0]
    assert np.all(np.abs(il - 3.0) <= 0.2)
    assert il[list(ch.DATA_WIRES)].mean() == pytest.approx(3.0, abs=0.01)


def test_loss_rises_with_frequency_and_network_is_passive_and_reciprocal():
    f = np.array([0.5e9, 2e9, 4e9, 8e9, 16e9])
    ntw = ch.network(f)
    assert ntw.s.shape == (5, 16, 16)
    assert np.allclose(ntw.s, np.transpose(ntw.s, (0, 2, 1)), atol=1e-9)
    assert np.all(np.linalg.svd(ntw.s, compute_uv=False) <= 1 + 1e-9)
    assert np.all(np.diff(ch.insertion_loss_db(f), axis=0) > 0)


def test_fext_and_skew_figures():
    fx = ch.fext_db([ch.F_REF])[0]
    assert np.isnan(fx[1, 1])
    assert -40 < fx[1, 0] < -25                   # adjacent, about -31 dB
    assert fx[1, 4] < fx[1, 2] - 15               # three pitches away is far weaker
    assert fx[1, 0] == pytest.approx(fx[0, 1], abs=1e-6)
    assert 2 < ch.modal_skew_ps() < 15
    assert 125 < ch.modal_delays_s()[0] * 1e12 < 140


def test_ladder_file_is_up_to_date(tmp_path):
    fresh = tmp_path / "chan8.sp"
    ch.write_ladder(str(fresh), command="python3 -m dahchord.channel --ladder channel/chan8.sp "
                                        "--sections 32 --loss-every 4")
    with open(LADDER) as f:
        committed = f.read()
    assert committed == fresh.read_text(), "channel/chan8.sp is stale: run python3 -m dahchord.channel --ladder"
    assert committed.startswith("* chan8: GENERATED FILE")
    body = [ln for ln in committed.splitlines() if ln and not ln.startswith(("*", "."))]
    assert {ln[0] for ln in body} <= set("RLCK")


def test_touchstone_file_holds_the_route_with_its_dc_point(tmp_path):
    # at DC every wire is its series resistance R between 50 ohm ports: S21 = 100 / (100 + R)
    path = tmp_path / "route.s16p"
    ch.write_touchstone(str(path), step_hz=1e9, f_max_hz=4e9, length=2 * ch.LENGTH)
    text = path.read_text()
    assert text.startswith("! chan8: GENERATED FILE")
    ntw = ch.read_touchstone(str(path))
    assert list(ntw.f) == [0.0, 1e9, 2e9, 3e9, 4e9]
    r = ch.R_DC * 2 * ch.LENGTH
    far = ntw.s[0, ch.N_LINES:, :ch.N_LINES]
    assert np.allclose(far, np.eye(ch.N_LINES) * 100 / (100 + r), rtol=0, atol=1e-12)
    assert not np.allclose(ntw.s[1:], ch.network(ntw.f[1:]).s, rtol=0, atol=1e-3)
    assert np.allclose(ntw.s[1:], ch.route_network(ntw.f[1:], 2 * ch.LENGTH).s, rtol=0, atol=1e-12)


def _terminations(tag, driven):
    """Netlist lines: instance tag of chan8 with port a<driven> behind 50 ohm from source node s<tag>,
    every other port in 50 ohm."""
    out = []
    for i in range(8):
        if i == driven:
            out.append(f"R{tag}s{i} s{tag} {tag}a{i} 50")
        else:
            out.append(f"R{tag}a{i} {tag}a{i} 0 50")
        out.append(f"R{tag}b{i} {tag}b{i} 0 50")
    ports = " ".join([f"{tag}a{i}" for i in range(8)] + [f"{tag}b{i}" for i in range(8)])
    out.append(f"X{tag} {ports} 0 chan8")
    return "\n".join(out)


def _ngspice(tmp_path, deck):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def test_ladder_ac_matches_network(tmp_path):
    deck = f"""chan8 ladder: S21 of w1 and w0, FEXT w0 -> w1
.include {LADDER}
Vp sp 0 dc 0 ac 1
{_terminations('p', 1)}
Vq sq 0 dc 0 ac 1
{_terminations('q', 0)}
.control
ac lin 240 0.05e9 12e9
wrdata ac.txt v(pb1) v(qb0) v(qb1)
.endc
.end
"""
    _ngspice(tmp_path, deck)
    f, v11, v00, v10 = m.read_wrdata(tmp_path / "ac.txt", 3, complex_data=True)
    assert f[-1] == pytest.approx(12e9)
    s = ch.network(f).s
    cases = (("w1", 2 * v11, s[:, 9, 1]), ("w0", 2 * v00, s[:, 8, 0]))
    for name, lad, net in cases:
        err_db = 20 * np.log10(np.abs(lad) / np.abs(net))
        err_deg = np.degrees(np.abs(np.angle(lad / net)))
        assert np.abs(err_db[f <= 8e9]).max() < 0.3, name
        assert np.abs(err_db).max() < 0.5, name
        assert err_deg.max() < 3.0, name
    lad, net = 2 * v10, s[:, 9, 0]
    band = f >= 0.5e9
    assert np.abs(20 * np.log10(np.abs(lad[band]) / np.abs(net[band]))).max() < 0.5
    assert np.degrees(np.abs(np.angle(lad[band] / net[band]))).max() < 3.0


def _crossing(t, v, level):
    k = int(np.flatnonzero(v >= level)[0])
    return t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])


def test_ladder_pulse_matches_network_ifft(tmp_path):
    deck = f"""chan8 ladder: one 125 ps pulse on w1, 50 ohm source and load
.include {LADDER}
Vp sp 0 PULSE(0 1 100p 15p 15p 110p 10n)
{_terminations('p', 1)}
.options klu
.control
tran 0.5p 1.2n 0 0.5p
wrdata pulse.txt v(pb1) v(pb0)
.endc
.end
"""
    _ngspice(tmp_path, deck)
    tl, vl, xl = m.read_wrdata(tmp_path / "pulse.txt", 2)
    assert tl[-1] == pytest.approx(1.2e-9)
    t, v = ch.far_end_pulse(1, 1)
    _, x = ch.far_end_pulse(0, 1)
    peak = v.max()
    assert 0.35 < peak < 0.48                                      # 0.5 V launch less the loss
    assert vl.max() == pytest.approx(peak, rel=0.02)
    assert _crossing(tl, vl, vl.max() / 2) == pytest.approx(_crossing(t, v, peak / 2), abs=3e-12)
    assert np.abs(np.interp(tl, t, v) - vl).max() < 0.08 * peak
    assert (xl.max() - xl.min()) == pytest.approx(x.max() - x.min(), rel=0.25)

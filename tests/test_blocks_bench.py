"""Known-answer tests of the blocks bench's own readers and measurements: return loss per wire, driver
impedance per code and level, the delay line's code scan and the worse of rise and fall, SPICE numbers."""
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


def scan_waves(codes, rise_ps, fall_ps, dt=0.25e-12):
    """A scan's input (4 GHz square, rising at 40 ps + k 250 ps) and an output whose every edge comes
    the given delay (by the code in force at the input edge) after its input edge."""
    starts = blocks.code_switch_times(len(codes))
    tstop = starts[-1] + blocks.DL_T_CODE_S
    t = np.arange(0.0, tstop, dt)
    period, vdd = 250e-12, 0.7
    vi = np.where(((t - 40e-12) % period < period / 2) & (t >= 40e-12), vdd, 0.0)
    edges = []
    for k in range(int(tstop / period) + 1):
        for t_in, table in ((40e-12 + k * period, rise_ps), (165e-12 + k * period, fall_ps)):
            j = max(i for i, s0 in enumerate(starts) if s0 <= t_in)
            edges.append((t_in + table[codes[j]] * 1e-12, table is rise_ps))
    vo = np.zeros_like(t)
    for t_out, high in sorted(edges):
        vo[t >= t_out] = vdd if high else 0.0
    return t, vi, vo, vdd


def test_scan_delays_known_per_code():
    codes = list(range(8))
    rise = {c: 180.0 + 4.0 * c for c in codes}
    fall = {c: 190.0 + 3.0 * c for c in codes}
    t, vi, vo, vdd = scan_waves(codes, rise, fall)
    d = blocks.scan_delays(t, vi, vo, vdd / 2, len(codes))
    assert d["rise"] * 1e12 == pytest.approx([rise[c] for c in codes], abs=0.3)
    assert d["fall"] * 1e12 == pytest.approx([fall[c] for c in codes], abs=0.3)


def test_scan_delays_fails_on_swapped_wires():
    codes = list(range(4))
    t, vi, vo, vdd = scan_waves(codes, {c: 150.0 for c in codes}, {c: 150.0 for c in codes})
    with pytest.raises(SimulationError):
        blocks.scan_delays(t, vo, vi, vdd / 2, len(codes))


def test_scan_delays_fails_when_an_edge_crosses_the_next_code():
    codes = list(range(4))
    slow = {c: 700.0 for c in codes}           # output edge past the next code's switch
    t, vi, vo, vdd = scan_waves(codes, slow, slow)
    with pytest.raises(SimulationError):
        blocks.scan_delays(t, vi, vo, vdd / 2, len(codes))


def test_scan_deck_code_sources_follow_the_codes():
    body = ["Vdd vdd 0 {vdd}"] + [f"Vc{b} c{b} 0 {{vdd*0}}" for b in range(6)] + [".option rshunt=1e10",
                                                                                ".tran 2p 1.25n"]
    lines, tstop = blocks.ck_dly_scan_deck(body, [31, 32], "trap")
    src = {l.split()[0]: l for l in lines if l.startswith("Vc")}
    assert "pwl(0 {vdd} 1250.000p {vdd} 1260.000p 0)" in src["Vc0"]   # bit 0: 1 -> 0 at the switch
    assert "pwl(0 0 1250.000p 0 1260.000p {vdd})" in src["Vc5"]       # bit 5: 0 -> 1
    assert tstop == pytest.approx(1.25e-9 + 750e-12)
    with pytest.raises(SimulationError):
        blocks.ck_dly_scan_deck(body[:3], [0, 1], "trap")              # four code sources missing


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


def test_scan_parts_share_their_boundary_codes():
    parts = blocks.scan_parts(64, 2)
    assert parts[0] == list(range(0, 32)) and parts[1] == list(range(31, 64))
    assert blocks.scan_parts(10, 3) == [[0, 1, 2, 3], [3, 4, 5, 6], [6, 7, 8, 9]]


def test_stitch_scans_takes_the_boundary_step_within_one_run():
    true = 100.0 + 4.0 * np.arange(8)
    creep = 0.5 * np.arange(5)                       # a later scan starts afresh, 1 ps lower
    first, second = true[:5] + creep, true[4:] + creep[:4]
    d = blocks.stitch_scans([first, second])
    assert len(d) == 8
    assert np.diff(d) == pytest.approx([4.5] * 7)    # every step 4 + the creep, none short across runs
    swapped = blocks.stitch_scans([second, first])   # order matters: the second starts at the first's end
    assert swapped[0] == second[0] and len(swapped) == 8


def test_z_part1_keeps_the_three_codes_and_writes_their_rows():
    body, _ = blocks.bench_body("benches/tx_sst_z.sp", "kit.sp")
    part1 = blocks.z_part1_body(body)
    text = "\n".join(part1)
    assert "* PART 1" in text and "* PART 2" not in text and "foreach cs" not in text
    assert f"set nrow = {blocks.Z_PART1_ROWS}" in text and "set nrow = 38" not in text
    assert part1[-2:] == [".endc", ".end"] and part1[-3].startswith("wrdata tx_sst_z.txt")
    assert "z_step_max_pct" not in text


def test_z_part1_fails_on_a_deck_without_its_sections():
    body, _ = blocks.bench_body("benches/tx_sst_z.sp", "kit.sp")
    with pytest.raises(SimulationError):
        blocks.z_part1_body([l for l in body if not l.startswith("* PART 2")])
    with pytest.raises(SimulationError):
        blocks.z_part1_body([l for l in body if not l.startswith("wrdata")])


def test_scan_of_the_line_passes_the_draws_and_adds_up_its_cpu(monkeypatch, tmp_path):
    calls = []

    def fake_scan(env, body, kit, codes, vdd, part, run_dir=None, alter=(), op_options=(), label="", usage=None):
        calls.append((part, run_dir, tuple(alter), tuple(op_options), label))
        usage["cpu_s"] = usage.get("cpu_s", 0.0) + 10.0 * (part + 1)
        d = np.array([100e-12 + 4e-12 * c for c in codes]) + 1e-12 * part     # each run its own offset
        return {"rise": d, "fall": d + 2e-12}
    monkeypatch.setattr(blocks, "run_ck_dly_scan", fake_scan)
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_DIR": str(tmp_path)}
    draws = ["alter @n.xdl.nhn1[delvtrand]=1.0e-03"]
    delays, cpu_s = blocks.run_ck_dly(env, draws, "ck_dly_mm", ", seed 1", ("a", "b"))
    assert cpu_s == pytest.approx(10 + 20 + 30 + 40)
    assert len(delays["rise"]) == 64
    assert np.diff(delays["rise"]) == pytest.approx([4e-12] * 63)      # stitched across the runs
    assert delays["fall"] - delays["rise"] == pytest.approx([2e-12] * 64)
    assert sorted(c[0] for c in calls) == [0, 1, 2, 3]
    assert {c[1] for c in calls} == {str(tmp_path / "ck_dly_mm" / f"scan{p}") for p in range(4)}
    assert all(c[2] == tuple(draws) and c[3] == ("a", "b") and c[4] == ", seed 1" for c in calls)


def test_a_failed_scan_part_fails_the_line(monkeypatch, tmp_path):
    def fake_scan(env, body, kit, codes, vdd, part, run_dir=None, alter=(), op_options=(), label="", usage=None):
        if part == 2:
            raise SimulationError("no operating point")
        return {"rise": np.zeros(len(codes)), "fall": np.zeros(len(codes))}
    monkeypatch.setattr(blocks, "run_ck_dly_scan", fake_scan)
    with pytest.raises(SimulationError):
        blocks.run_ck_dly({"SIGNOFF_VDD": "0.7", "SIGNOFF_DIR": str(tmp_path)})


def test_a_scan_counts_the_cpu_of_every_run_it_tried(monkeypatch, tmp_path):
    tries = []

    def fake_deck(run_dir, name, text, outputs=(), tstop=None, usage=None):
        tries.append(text.splitlines()[0])
        usage["cpu_s"] = 7.0
        raise SimulationError("timestep too small")
    monkeypatch.setattr(blocks, "run_deck", fake_deck)
    body, kit = blocks.bench_body("benches/ck_dly.sp", "kit.sp")
    env = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp",
           "SIGNOFF_DIR": str(tmp_path)}
    usage = {}
    with pytest.raises(SimulationError):
        blocks.run_ck_dly_scan(env, body, [], [0, 1], 0.665, 0, str(tmp_path / "scan0"),
                               op_options=(blocks.DL_OP_OPTIONS, ""), usage=usage)
    assert len(tries) == 4                                   # two methods, two operating-point options
    assert usage["cpu_s"] == pytest.approx(28.0)


def test_both_scans_keep_their_own_figures(monkeypatch):
    codes = np.arange(64)
    even = 100e-12 + 4e-12 * codes
    uneven = even.copy()
    uneven[40:] += 3e-12                                     # step 39 to 40: 7 ps
    uneven[50:] -= 1e-12                                     # step 49 to 50: 3 ps

    def nominal(env):
        return {"rise": even, "fall": even}, 11.0

    def drawn(env):
        return {"rise": even, "fall": uneven}, 13.0
    for first, second in ((nominal, drawn), (drawn, nominal)):
        monkeypatch.setattr(blocks, "run_ck_dly", first)
        monkeypatch.setattr(blocks, "run_ck_dly_mismatch", second)
        rows = blocks.delay_line_rows({})
        a, b = (rows["dl"], rows["dl_mm"]) if first is nominal else (rows["dl_mm"], rows["dl"])
        assert a["step_max"] == pytest.approx(4e-12) and a["cpu_s"] == 11.0
        assert b["step_max"] == pytest.approx(7e-12) and b["step_min"] == pytest.approx(3e-12)
        assert b["cpu_s"] == 13.0


def test_mismatch_scan_draws_seed_1_on_the_line_and_its_bias(monkeypatch):
    seen = {}

    def fake_alter(env, seed, draws="all"):
        seen["args"] = (seed, draws)
        return ["alter @n.xdl.nhn1[delvtrand]=1e-3"]

    def fake_run(env, alter=(), tag="ck_dly", label="", op_options=(), edit=None):
        seen["run"] = (tuple(alter), tag, label, tuple(op_options))
        seen["edit"] = edit
        return {}, 0.0
    from dahchord.benches import clk
    monkeypatch.setattr(clk, "delay_line_alter", fake_alter)
    monkeypatch.setattr(blocks, "run_ck_dly", fake_run)
    blocks.run_ck_dly_mismatch({})
    assert seen["args"] == (1, "all")
    assert seen["run"] == (("alter @n.xdl.nhn1[delvtrand]=1e-3",), "ck_dly_mm", ", seed 1", (blocks.DL_OP_OPTIONS, ""))
    assert seen["edit"] is clk.early_edges

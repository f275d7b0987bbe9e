import os
import threading
import time

import pytest

from dahchord.benches import codes as chain


def corner_run(root, bench, corner="ss", cells="M1 d g s b nmos_rvt nfin=2\n", seed_line=".option seed=1\n"):
    run = root / "spec" / bench / corner
    run.mkdir(parents=True)
    header = run / "header.spice"
    header.write_text(f"* {corner}\n.include 7nm_SS.pm\n{seed_line}.temp 100\n")
    netlist = run / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n{cells}")
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "0.665"}


def fake_chain(monkeypatch, calls, delay_s=0.0, fail=False):
    def own_chain(env, seed):
        calls.append(env["SIGNOFF_DIR"])
        time.sleep(delay_s)
        if fail:
            raise RuntimeError("fit deck failed")
        model = os.path.join(env["SIGNOFF_DIR"], "model")
        os.makedirs(model, exist_ok=True)
        with open(os.path.join(model, "params.json"), "w") as f:
            f.write('{"from": "%s"}' % env["SIGNOFF_DIR"])
        return {"delay_code": 23, "seed": seed}, {"ui_s": 125e-12}, {"clk": {"err_max_s": 1e-12}}
    monkeypatch.setattr(chain, "own_chain", own_chain)


def test_meeting_folder_only_for_signoff_layout(tmp_path):
    env = corner_run(tmp_path / "lane", "blocks")
    assert chain.meeting_folder(env) == str(tmp_path / "lane" / "chain")
    assert chain.meeting_folder({"SIGNOFF_DIR": str(tmp_path / "sweeps" / "ss_s2")}) is None


def test_key_ignores_comments_and_follows_cells_corner_and_seed(tmp_path):
    lane = corner_run(tmp_path / "a", "lane")
    blocks = corner_run(tmp_path / "a", "blocks")
    assert chain.chain_key(lane, 1) == chain.chain_key(blocks, 1)
    assert chain.chain_key(lane, 1) != chain.chain_key(lane, 2)
    patched = corner_run(tmp_path / "b", "blocks", cells="M1 d g s b nmos_rvt nfin=1\n")
    assert chain.chain_key(patched, 1) != chain.chain_key(lane, 1)
    hot = corner_run(tmp_path / "c", "blocks", seed_line=".option seed=2\n")
    assert chain.chain_key(hot, 1) != chain.chain_key(lane, 1)
    tt = dict(lane, SIGNOFF_CORNER="tt")
    assert chain.chain_key(tt, 1) != chain.chain_key(lane, 1)


def test_second_bench_takes_the_first_benches_chain(tmp_path, monkeypatch, capsys):
    calls = []
    fake_chain(monkeypatch, calls)
    lane = corner_run(tmp_path, "lane")
    blocks = corner_run(tmp_path, "blocks")
    first = chain.trained_codes(lane, 1, share=True)
    second = chain.trained_codes(blocks, 1, share=True)
    assert calls == [lane["SIGNOFF_DIR"]] and first == second
    copied = open(os.path.join(blocks["SIGNOFF_DIR"], "model", "params.json")).read()
    assert lane["SIGNOFF_DIR"] in copied
    assert "chain_cpu_s = 0.0" in capsys.readouterr().out


def test_benches_at_once_run_one_chain(tmp_path, monkeypatch):
    calls = []
    fake_chain(monkeypatch, calls, delay_s=0.3)
    envs = [corner_run(tmp_path, b) for b in ("lane", "blocks")]
    results = [None, None]

    def one(i):
        results[i] = chain.trained_codes(envs[i], 1, share=True)
    threads = [threading.Thread(target=one, args=(i,)) for i in (0, 1)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(calls) == 1 and results[0] == results[1] and results[0] is not None


def test_other_cells_or_seed_or_no_share_run_their_own(tmp_path, monkeypatch):
    calls = []
    fake_chain(monkeypatch, calls)
    lane = corner_run(tmp_path, "lane")
    patched = corner_run(tmp_path, "blocks", cells="M1 d g s b nmos_rvt nfin=1\n")
    chain.trained_codes(lane, 1, share=True)
    chain.trained_codes(patched, 1, share=True)
    chain.trained_codes(lane, 2, share=True)
    chain.trained_codes(lane, 1)
    assert len(calls) == 4


def test_a_failed_chain_leaves_nothing_to_take(tmp_path, monkeypatch):
    calls = []
    fake_chain(monkeypatch, calls, fail=True)
    lane = corner_run(tmp_path, "lane")
    blocks = corner_run(tmp_path, "blocks")
    with pytest.raises(RuntimeError):
        chain.trained_codes(lane, 1, share=True)
    with pytest.raises(RuntimeError):
        chain.trained_codes(blocks, 1, share=True)
    assert calls == [lane["SIGNOFF_DIR"], blocks["SIGNOFF_DIR"]]

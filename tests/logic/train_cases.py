import json
import os

import cocotb
from cocotb.triggers import FallingEdge

import logic_cases as bench
from dahchord import lanemodel

FLAG_NAMES = ("timeout", "cal_pinned", "trim_saturated", "no_window", "no_lock", "fifo_error")


@cocotb.test()
async def train_entry(dut):
    """Calibration and training of one die on the model of TRAIN_PARAMS; codes to TRAIN_OUT."""
    params = lanemodel.load_params(os.environ["TRAIN_PARAMS"])
    model_args = {"seed": int(os.environ.get("TRAIN_SEED", "1"))}
    if os.environ.get("TRAIN_NOISELESS") == "1":
        model_args["noise"] = False
    die, link, loop = bench.one_die(dut, params, **model_args)
    trace = []
    sweep = [0]
    unit = dut.die_a.u_dut.u_train

    def watch():
        if int(unit.trace_valid_o.value):
            code = int(unit.trace_code_o.value)
            if code == 0 and trace and trace[-1][1] != 0:
                sweep[0] += 1
            trace.append((sweep[0], code, int(unit.trace_pass_o.value)))
    loop.hooks.append(watch)

    window = os.environ.get("TRAIN_WINDOW")
    status, words = await bench.train_to_mission(die, loop, int(os.environ.get("TRAIN_LIMIT_WORDS", "20000")),
                                                 window=None if window is None else int(window))
    codes = await die.codes()
    flags = [name for name in FLAG_NAMES if status[name]]
    if status["state"] != bench.MISSION and not flags:
        flags.append("no_mission")
    result = {"pu": codes["pu"], "pd": codes["pd"], "delay_code": codes["delay_code"],
              "trims": codes["trims"], "slip": codes["slip"], "word_clocks": words,
              "train_word_clocks": words, "flags": flags, "state": status["state"],
              "fail_state": status["fail_state"], "saturated_mask": await die.read(bench.SATURATED)}
    with open(os.environ["TRAIN_OUT"], "w") as f:
        json.dump(result, f, indent=1)
    trace_path = os.environ.get("TRAIN_TRACE")
    if trace_path:
        with open(trace_path, "w") as f:
            f.write("sweep,code," + ",".join(f"slip{s}" for s in range(16)) + "\n")
            for number, code, passed in trace:
                f.write(f"{number},{code}," + ",".join(str((passed >> s) & 1) for s in range(16)) + "\n")
            f.write(f"# chosen delay code {codes['delay_code']} at slip {codes['slip']}\n")
    assert not flags, f"training ended with flags {flags}: {status}"

import json
import os

import cocotb
from cocotb.triggers import Timer

from dahchord import codebook


@cocotb.test()
async def encoder_codebook(dut):
    """The RTL encoder and the Python codebook give the same leg bits for all 32 inputs."""
    table = codebook.codebook()
    mismatches = []
    for index in range(32):
        dut.bits_i.value = index
        await Timer(1, unit="ns")
        leg_a = int(dut.leg_a_o.value)
        leg_b = int(dut.leg_b_o.value)
        for wire, level in enumerate(table[index]):
            expected = codebook.legs(level)
            got = ((leg_a >> wire) & 1, (leg_b >> wire) & 1)
            if got != expected:
                mismatches.append((index, wire, got, expected))
    folder = os.environ.get("LOGIC_RESULTS_DIR")
    if folder:
        with open(os.path.join(folder, "case_encoder_codebook.json"), "w") as f:
            json.dump({"inputs": 32, "mismatches": len(mismatches)}, f)
    assert not mismatches, f"input, wire, RTL legs, codebook legs: {mismatches}"

import json
import os
import random

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from dahchord import lanemodel
from dahchord.benches.logic import matches_in_order, toggle_boundaries, true_centre

# REGISTER MAP
CONTROL, STEP, DRIVER_OVERRIDE, CODE_OVERRIDE, LEG_OVERRIDE, TRAIN_CONFIG, RECAL_CONFIG = range(7)
STATUS, CODES, SATURATED, CHECKED_WORDS = 7, 8, 9, 10
ERRORS, TRIMS = 16, 48

LOOPBACK, HOLD, RECAL, CHECK, CHECK_PRBS31, PATTERN_FORCE = 1, 2, 4, 8, 16, 256
TRAINING_WORD, PRBS7, PRBS31, CORE_DATA = 0, 1, 2, 3

CAL, OFFSET, TRAIN, RECENTRE, MISSION, FAIL, HELD = 2, 3, 4, 5, 6, 7, 8

UI_S = lanemodel.UI_S


def control(source=TRAINING_WORD, flags=RECAL):
    return flags | (source << 5)


def status_fields(value):
    """Named fields of the STATUS register."""
    return {
        "state": value & 0xF, "done": (value >> 4) & 0x1F, "failed": (value >> 9) & 1,
        "timeout": (value >> 10) & 1, "cal_pinned": (value >> 11) & 1, "trim_saturated": (value >> 12) & 1,
        "no_window": (value >> 13) & 1, "no_lock": (value >> 14) & 1, "fifo_error": (value >> 15) & 1,
        "fail_state": (value >> 16) & 0xF, "chk_locked": (value >> 20) & 1,
    }


def record(name, **figures):
    """Leave the case's figures for the bench command to print."""
    folder = os.environ.get("LOGIC_RESULTS_DIR")
    if folder:
        with open(os.path.join(folder, f"case_{name}.json"), "w") as f:
            json.dump(figures, f)


# ---------------------------------------------------------------------------------------------------
# DIE AND LINK
# ---------------------------------------------------------------------------------------------------

class Die:
    """Register access and pins of one tb_die instance."""

    def __init__(self, handle, clock):
        self.h = handle
        self.clock = clock

    async def write(self, address, value):
        await FallingEdge(self.clock)
        self.h.reg_addr.value = address
        self.h.reg_wdata.value = value
        self.h.reg_we.value = 1
        await RisingEdge(self.clock)
        await Timer(1, unit="ps")
        self.h.reg_we.value = 0

    async def read(self, address):
        self.h.reg_addr.value = address
        await Timer(1, unit="ps")
        return int(self.h.reg_rdata.value)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def codes(self):
        value = await self.read(CODES)
        trims = [await self.read(TRIMS + i) for i in range(20)]
        return {"pu": value & 0x3F, "pd": (value >> 8) & 0x3F, "delay_code": (value >> 16) & 0x3F,
                "slip": (value >> 24) & 0xF, "trims": trims}

    async def errors(self):
        return [await self.read(ERRORS + i) for i in range(20)]

    async def reset(self, words=4):
        self.h.rst_n.value = 0
        self.h.rx_pwr_ok.value = 0
        await Timer(2000 * words, unit="ps")
        await RisingEdge(self.clock)
        self.h.rst_n.value = 1
        await Timer(10_000, unit="ps")
        self.h.rx_pwr_ok.value = 1


def _leg_vectors():
    """Bit vectors of the eight drivers for every byte value, made once."""
    return [np.array([(v >> d) & 1 for d in range(8)], dtype=int) for v in range(256)]


LEG_BYTES = _leg_vectors()


class Link:
    """One direction of the lane: the legs a die launches go through LinkModel to a die's samplers.

    The model decides an RX cycle only while LEAD_UI pushed UIs lie beyond the cycle's first UI, so
    its lag behind the transmitter stays fixed at any delay code and latency; the RX cycles before
    that are given zeros."""

    LEAD_UI = 48

    def __init__(self, tx, rx, params, **model_args):
        self.tx = tx
        self.rx = rx
        self.params = params
        self.model = lanemodel.LinkModel(params, **model_args)
        self.filled = 0          # RX cycles given zeros before the model could decide

    def step(self):
        if not self.tx.h.tx_pu.value.is_resolvable:     # time 0, before the reset edge
            return
        legs = int(self.tx.h.tx_ui.value)
        pu = int(self.tx.h.tx_pu.value)
        pd = int(self.tx.h.tx_pd.value)
        for u in range(16):
            self.model.push_legs(LEG_BYTES[(legs >> (16 * u)) & 0xFF], LEG_BYTES[(legs >> (16 * u + 8)) & 0xFF],
                                 pu, pd)

        code = int(self.rx.h.dly_code.value)
        trim_bits = int(self.rx.h.trim.value)
        trims = [(trim_bits >> (7 * i)) & 0x7F for i in range(20)]
        decisions = 0
        for slot in range(4):
            if self.model.pushed - 4 * self.model.cycle < self.LEAD_UI:
                self.filled += 1
                continue
            q = self.model.sample_cycle(code, trims)
            for k in range(5):
                for j in range(4):
                    if q[j][k]:
                        decisions |= 1 << (20 * slot + 4 * k + j)
        self.rx.h.decisions.value = decisions


class Bench:
    """The clock loop: every word clock each link is stepped and each die's tx_cal comparator is
    answered from the model of its own transmitter."""

    def __init__(self, clock, links, cal_params):
        self.clock = clock
        self.links = links
        self.cal_params = cal_params      # [(die, params)]
        self.words = 0
        self.hooks = []
        self.cache = {}
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        self.task.cancel()

    # The loop runs at the falling edge of the word clock, where every DUT output it reads is settled
    # and the decisions it writes are taken at the next rising edge.
    async def run(self):
        await Timer(1, unit="ps")       # past the clock's first level at time 0
        while True:
            await FallingEdge(self.clock)
            self.words += 1
            for link in self.links:
                link.step()
            for die, params in self.cal_params:
                if not die.h.cal_pu.value.is_resolvable:
                    continue
                key = (id(params), int(die.h.cal_sel.value), int(die.h.cal_pu.value),
                       int(die.h.cal_pd.value), int(die.h.cal_chop.value))
                if key not in self.cache:
                    phase = "pd" if key[1] else "pu"
                    self.cache[key] = lanemodel.cal_compare(params, phase, key[2], key[3], key[4])
                die.h.cal_cmp.value = self.cache[key]
            for hook in self.hooks:
                hook()

    async def words_pass(self, words):
        for _ in range(words):
            await RisingEdge(self.clock)


async def wait_for(die, bench, predicate, limit_words, poll=16):
    """Poll the die's status every poll words until predicate(status) holds; return (status, words)."""
    start = bench.words
    while bench.words - start < limit_words:
        await bench.words_pass(poll)
        status = await die.status()
        if predicate(status):
            return status, bench.words - start
    return await die.status(), bench.words - start


def settled(status):
    return status["state"] in (MISSION, FAIL)


def one_die(dut, params, **model_args):
    die = Die(dut.die_a, dut.clk_word)
    link = Link(die, die, params, **model_args)
    bench = Bench(dut.clk_word, [link], [(die, params)])
    return die, link, bench


async def train_to_mission(die, bench, limit_words=20_000):
    await die.reset()
    start = bench.words
    status, _ = await wait_for(die, bench, settled, limit_words)
    return status, bench.words - start


async def check_prbs(die, bench, source, words):
    """Send PRBS7 or PRBS31, seed the checker from the received bits and count errors over words."""
    prbs31 = CHECK_PRBS31 if source == PRBS31 else 0
    await die.write(CONTROL, control(source, RECAL | prbs31))
    await bench.words_pass(32)           # the new pattern reaches the checker some 16 words later
    await die.write(CONTROL, control(source, RECAL | prbs31 | CHECK))
    await bench.words_pass(words + 8)
    checked = await die.read(CHECKED_WORDS)
    errors = await die.errors()
    locked = (await die.status())["chk_locked"]
    return checked, errors, locked


# ---------------------------------------------------------------------------------------------------
# CASES
# ---------------------------------------------------------------------------------------------------

@cocotb.test()
async def mission_prbs(dut):
    """Sampler offsets of 22 mV rms trimmed, training to mission mode, then PRBS7 and PRBS31
    error-free over 10,000 words each."""
    params = lanemodel.nominal_params("tt")
    offsets = np.random.default_rng(3).normal(0.0, 0.022, 20)
    params["sampler"]["offset_v"] = offsets.tolist()
    die, link, bench = one_die(dut, params, seed=1)
    status, words = await train_to_mission(die, bench)
    codes = await die.codes()
    assert status["state"] == MISSION, f"no mission mode: {status}"
    # Each trim must lie within one code of the pair that brackets its noiseless 50 % point.
    boundary = np.array(toggle_boundaries(params, codes["delay_code"]))
    trims = np.asarray(codes["trims"])
    outside = np.maximum(boundary - 1 - trims, 0) + np.maximum(trims - boundary, 0)
    result = {"train_word_clocks": words, "largest_trim_error_codes": int(outside.max()), **codes}
    assert outside.max() <= 1, f"trims {codes['trims']} against 50 % points below {boundary.tolist()}"
    for name, source in (("prbs7", PRBS7), ("prbs31", PRBS31)):
        checked, errors, locked = await check_prbs(die, bench, source, 10_000)
        result[name] = {"words": checked, "errors": sum(errors), "locked": locked}
        assert locked and checked >= 10_000, f"{name}: checker locked {locked}, {checked} words"
        assert sum(errors) == 0, f"{name}: errors per sampler {errors}"
    record("mission_prbs", **result)


@cocotb.test()
async def closed_eye(dut):
    """A closed eye: training finds no word lock, sweeps again and times out with its flags."""
    params = lanemodel.scaled(lanemodel.nominal_params("tt"), 0.001)
    die, link, bench = one_die(dut, params, seed=2)
    await die.reset()
    await die.write(TRAIN_CONFIG, (2048 << 16) | 12)
    status, words = await wait_for(die, bench, settled, 8000)
    record("closed_eye", words=words, **status)
    assert status["state"] == FAIL, f"no failure: {status}"
    assert status["timeout"] and status["fail_state"] == TRAIN and status["no_lock"], f"flags: {status}"


@cocotb.test()
async def impossible_calibration(dut):
    """Rref of 150 ohm: the pull-up search pins at an end code and raises the calibration flag."""
    params = lanemodel.nominal_params("tt")
    params["cal"]["rref_ohm"] = 150.0
    die, link, bench = one_die(dut, params, seed=3)
    status, words = await train_to_mission(die, bench, 4000)
    record("impossible_calibration", words=words, **status)
    assert status["state"] == FAIL and status["cal_pinned"] and status["fail_state"] == CAL, f"{status}"


@cocotb.test()
async def trim_out_of_range(dut):
    """Sampler 7 (SC1 on p270) with a 200 mV offset: the saturated-trim flag names it alone."""
    params = lanemodel.nominal_params("tt")
    params["sampler"]["offset_v"][7] = 0.200
    die, link, bench = one_die(dut, params, seed=4)
    status, words = await train_to_mission(die, bench, 4000)
    mask = await die.read(SATURATED)
    record("trim_out_of_range", words=words, saturated_mask=mask, **status)
    assert status["state"] == FAIL and status["trim_saturated"] and status["fail_state"] == OFFSET, f"{status}"
    assert mask == 1 << 7, f"saturated mask {mask:#07x}"


async def phase_sweep(dut, corner):
    """The first arrival phase trains from reset; each later one changes the channel and relocks,
    which restarts the divider and the RX path and runs the whole delay sweep again, keeping the
    trims."""
    params = lanemodel.nominal_params(corner)
    rows, misses = [], 0
    die = Die(dut.die_a, dut.clk_word)
    bench = None
    for step in range(8):
        extra = step * UI_S / 8
        if bench is not None:
            bench.stop()
        bench = Bench(dut.clk_word, [Link(die, die, params, seed=10 + step, extra_delay_s=extra)],
                      [(die, params)])
        if step == 0:
            status, words = await train_to_mission(die, bench)
        else:
            await die.write(CONTROL, control(TRAINING_WORD))
            start = bench.words
            await die.write(STEP, 2)
            status, _ = await wait_for(die, bench, settled, 10_000)
            words = bench.words - start
        codes = await die.codes()
        centres = true_centre(params, extra)
        checked, errors, locked = await check_prbs(die, bench, PRBS7, 128)
        near = [c for c, _, _ in centres if abs(codes["delay_code"] - c) <= 2]
        ok = status["state"] == MISSION and bool(near) and sum(errors) == 0 and checked >= 128
        misses += not ok
        rows.append({"step": step, "code": codes["delay_code"], "centres": [c for c, _, _ in centres],
                     "width": centres[0][1] if centres else 0, "slip": codes["slip"], "words": words,
                     "errors": sum(errors), "ok": ok})
        dut._log.info(f"{corner} arrival {step}/8 UI: {rows[-1]}")
        if status["state"] != MISSION:
            break                        # the logic itself is broken: the other phases would time out too
    bench.stop()
    record(f"arrival_phase_{corner}", rows=rows, misses=misses)
    assert misses == 0, f"{misses} of 8 arrival phases off centre or failing: {rows}"


@cocotb.test()
async def arrival_phase_ss(dut):
    """Arrival phase over one UI in eight steps at ss: trained code within 2 of the true centre."""
    await phase_sweep(dut, "ss")


@cocotb.test()
async def arrival_phase_ff(dut):
    """Arrival phase over one UI in eight steps at ff: trained code within 2 of the true centre."""
    await phase_sweep(dut, "ff")


@cocotb.test()
async def end_window(dut):
    """A delay line of 2 ps a code at ff spans about one UI, so the eye leaves only runs that touch
    an end of the range: training takes the centre of the longer one, and with the minimum end run
    set above its width it raises the no-window flag instead."""
    params = lanemodel.nominal_params("ff")
    start = params["clock"]["t_p0_s"][0]
    params["clock"]["t_p0_s"] = [start + code * 2.0e-12 for code in range(64)]
    centres = true_centre(params, 0.0)
    assert centres, "the model gives no window"
    centre, width, _ = centres[0]
    assert centre - (width - 1) // 2 == 0 or centre + width // 2 >= 63, f"an interior run: {centres}"

    die, link, bench = one_die(dut, params, seed=6)
    status, _ = await train_to_mission(die, bench)
    code = (await die.codes())["delay_code"]
    taken = status["state"] == MISSION and any(abs(code - c) <= 2 for c, _, _ in centres)
    bench.stop()

    die, link, bench = one_die(dut, params, seed=7)
    await die.reset()
    await die.write(TRAIN_CONFIG, (2048 << 16) | (width + 2))
    refused, _ = await wait_for(die, bench, settled, 8000)
    record("end_window", code=code, centres=[c for c, _, _ in centres], width=width,
           refused_state=refused["state"], no_window=refused["no_window"])
    assert taken, f"code {code}, true centres {centres}, {status}"
    assert refused["state"] == FAIL and refused["no_window"] and refused["fail_state"] == TRAIN, f"{refused}"


@cocotb.test()
async def divider_and_latency(dut):
    """Every start of the divide-by-four with latencies 0..15 UI: core words out equal words in.
    The first run starts from reset; each later one changes the channel and relocks, which restarts
    the divider and the RX path and finds the word boundary again at the override code."""
    params = lanemodel.nominal_params("tt")
    centres = true_centre(params, 0.0)
    assert centres, "the model gives no window at tt"
    centre = centres[0][0]
    generator = random.Random(7)
    failures = []
    die = Die(dut.die_a, dut.clk_word)
    bench = None
    for start in range(4):
        for latency in range(16):
            if bench is not None:
                bench.stop()
            dut.die_a.divider_start.value = start
            link = Link(die, die, params, seed=100 + 16 * start + latency,
                        extra_delay_s=latency * UI_S, divider_phase=start % 2)
            bench = Bench(dut.clk_word, [link], [(die, params)])
            sent, received = [], []

            def exchange():
                word = generator.getrandbits(80)
                dut.die_a.tx_word.value = word
                sent.append(word)
                if int(dut.die_a.rx_valid.value):
                    received.append(int(dut.die_a.rx_word.value))
            bench.hooks.append(exchange)

            if start == 0 and latency == 0:
                await die.reset()
                await die.write(CODE_OVERRIDE, 1 | (centre << 8))
                status, _ = await wait_for(die, bench, settled, 3000)
            else:
                await die.write(CONTROL, control(TRAINING_WORD))
                await die.write(STEP, 2)
                status, _ = await wait_for(die, bench, settled, 1000, poll=8)
            if status["state"] == MISSION:
                await die.write(CONTROL, control(CORE_DATA))
                received.clear()
                await bench.words_pass(56)           # some 17 words in flight from core to core
            ok = status["state"] == MISSION and matches_in_order(sent, received, 32)
            if not ok:
                failures.append((start, latency, status["state"]))
            if status["state"] != MISSION:
                break
        if failures and failures[-1][2] != MISSION:
            break
    bench.stop()
    record("divider_and_latency", runs=64, failures=failures)
    assert not failures, f"start state, latency, state of failing runs: {failures}"


@cocotb.test()
async def two_dies(dut):
    """Two dies with resets 2,000 word clocks apart, held and stepped in the stated order."""
    params = lanemodel.nominal_params("tt")
    a = Die(dut.die_a, dut.clk_word)
    b = Die(dut.die_b, dut.clk_word)
    bench = Bench(dut.clk_word, [Link(a, b, params, seed=21), Link(b, a, params, seed=22)],
                  [(a, params), (b, params)])

    async def bring_up(die):
        await die.reset()
        await die.write(CONTROL, control(flags=RECAL | HOLD))

    async def step_to(die, state):
        status, _ = await wait_for(die, bench, lambda s: s["state"] in (HELD, FAIL), 6000, poll=8)
        assert status["state"] == HELD, f"not held before state {state}: {status}"
        await die.write(STEP, 1)

    a.h.rst_n.value = 0
    await bring_up(b)
    await step_to(b, CAL)
    await step_to(b, OFFSET)
    await bench.words_pass(2000 - (bench.words % 2000))
    await bring_up(a)
    await step_to(a, CAL)
    await step_to(a, OFFSET)
    for state in (TRAIN, RECENTRE, MISSION):
        await step_to(a, state)
        await step_to(b, state)
    result = {}
    for die, name in ((a, "a"), (b, "b")):
        status, _ = await wait_for(die, bench, settled, 4000)
        assert status["state"] == MISSION, f"die {name}: {status}"
        await die.write(CONTROL, control(PRBS7, RECAL))
    await bench.words_pass(32)
    for die in (a, b):
        await die.write(CONTROL, control(PRBS7, RECAL | CHECK))
    await bench.words_pass(2000)
    for die, name in ((a, "a"), (b, "b")):
        checked = await die.read(CHECKED_WORDS)
        errors = sum(await die.errors())
        codes = await die.codes()
        result.update({f"words_{name}": checked, f"errors_{name}": errors,
                       f"delay_code_{name}": codes["delay_code"], f"slip_{name}": codes["slip"]})
        assert checked >= 1900 and errors == 0, f"die {name}: {checked} words, {errors} errors"
    record("two_dies", **result)


@cocotb.test()
async def background_recalibration(dut):
    """In mission mode a reference 10 % low moves the calibrated pull-up code. A search requested
    by register finds it, and the driver code walks there one LSB at a time; with the reference
    restored, the timer's own search brings it back. PRBS7 stays error-free throughout."""
    params = lanemodel.nominal_params("tt")
    die, link, bench = one_die(dut, params, seed=5)
    status, _ = await train_to_mission(die, bench)
    assert status["state"] == MISSION, f"no mission mode: {status}"
    start_pu = (await die.codes())["pu"]
    await die.write(RECAL_CONFIG, (16 << 16) | 0xFFFF)
    await die.write(CONTROL, control(PRBS7, RECAL))
    await bench.words_pass(32)
    await die.write(CONTROL, control(PRBS7, RECAL | CHECK))

    codes = []

    def watch():
        codes.append(int(dut.die_a.tx_pu.value))
    bench.hooks.append(watch)

    drifted = json.loads(json.dumps(params))
    drifted["cal"]["rref_ohm"] = 0.9 * params["cal"]["rref_ohm"]
    bench.cal_params = [(die, drifted)]
    await die.write(STEP, 4)
    await bench.words_pass(700)
    moved_pu = codes[-1]

    bench.cal_params = [(die, params)]
    await die.write(RECAL_CONFIG, (16 << 16) | 256)
    await bench.words_pass(900)
    end_pu = codes[-1]

    checked = await die.read(CHECKED_WORDS)
    errors = sum(await die.errors())
    steps = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    record("background_recalibration", start_pu=start_pu, moved_pu=moved_pu, end_pu=end_pu,
           steps=len(steps), largest_step=max((abs(x) for x in steps), default=0), words=checked,
           errors=errors)
    assert moved_pu - start_pu >= 3, f"pull-up code moved from {start_pu} to {moved_pu} only"
    assert abs(end_pu - start_pu) <= 1, f"pull-up code back at {end_pu}, started at {start_pu}"
    assert all(abs(x) == 1 for x in steps), f"code steps {steps}"
    assert errors == 0 and checked >= 1500, f"{errors} errors in {checked} words"

import json
import os
import random
import time

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from dahchord import lanemodel, stateye
from dahchord.benches.logic import code_margins, matches_in_order, toggle_boundaries, true_centre

# REGISTER MAP
CONTROL, STEP, DRIVER_OVERRIDE, CODE_OVERRIDE, LEG_OVERRIDE, TRAIN_CONFIG, RECAL_CONFIG = range(7)
STATUS, CODES, SATURATED, CHECKED_WORDS, ERROR_SELECT, ERRORS, ERROR_WORDS = range(7, 14)
TRIMS = 48

LOOPBACK, HOLD, RECAL, CHECK, CHECK_PRBS31, PATTERN_FORCE = 1, 2, 4, 8, 16, 256
TRAINING_WORD, PRBS7, PRBS31, CORE_DATA = 0, 1, 2, 3
BY_SUBCHANNEL = 256                     # ERROR_SELECT bit 8

BIAS, CAL, OFFSET, TRAIN, RECENTRE, MISSION, FAIL, HELD = 0, 2, 3, 4, 5, 6, 7, 8
DONE_BIT = {CAL: 0, OFFSET: 1, TRAIN: 2, RECENTRE: 3, MISSION: 4}
FLAGS = ("timeout", "cal_pinned", "trim_saturated", "no_window", "no_lock")

# Offset calibration and re-centre search one sampler at a time, about 4,724 word clocks each. A wait
# that spans one of them outlasts the sequencer's own time-out, so that a stuck state ends in Fail
# with its flags rather than in the bench's limit.
STEP_LIMIT_WORDS = 12_000

UI_S = lanemodel.UI_S


def control(source=TRAINING_WORD, flags=RECAL):
    return flags | (source << 5)


def status_fields(value):
    """Named fields of the STATUS register."""
    return {
        "state": value & 0xF, "done": (value >> 4) & 0x1F, "failed": (value >> 9) & 1,
        "timeout": (value >> 10) & 1, "cal_pinned": (value >> 11) & 1, "trim_saturated": (value >> 12) & 1,
        "no_window": (value >> 13) & 1, "no_lock": (value >> 14) & 1, "fifo_error": (value >> 15) & 1,
        "fail_state": (value >> 16) & 0xF, "chk_locked": (value >> 20) & 1, "cal_busy": (value >> 21) & 1,
        "train_busy": (value >> 22) & 1, "counts_full": (value >> 23) & 1,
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
        """Words with any error (ERROR_WORDS) and the errors of the selection (ERRORS)."""
        return {"error_words": await self.read(ERROR_WORDS), "errors": await self.read(ERRORS)}

    async def select_errors(self, value, check=True):
        """Write ERR_SELECT, which clears ERRORS, and read it back. A logic without the register
        would read every count as 0, so a check reads the selection back first."""
        await self.write(ERROR_SELECT, value)
        readback = await self.read(ERROR_SELECT) & (BY_SUBCHANNEL | 0x3F)
        assert not check or readback == value, f"ERR_SELECT reads {readback:#x} after {value:#x} was written"
        return readback

    async def train_config(self, timeout=None, min_run=None, window=None):
        """Change fields of TRAIN_CFG, keeping the others."""
        value = await self.read(TRAIN_CONFIG)
        if timeout is not None:
            value = (value & 0xFFFF) | (timeout << 16)
        if window is not None:
            value = (value & ~0x3F00) | (window << 8)
        if min_run is not None:
            value = (value & ~0x3F) | min_run
        await self.write(TRAIN_CONFIG, value)

    async def window_width(self):
        return (await self.read(TRAIN_CONFIG) >> 8) & 0x3F

    async def launched(self, bench):
        """What the die's transmitter sends, from two successive words of wire legs: "+1/3" on all
        six wires, "training word" for a repeated word that is not +1/3, else "changing"."""
        first = int(self.h.tx_ui.value) & DATA_LEGS
        await bench.words_pass(1)
        second = int(self.h.tx_ui.value) & DATA_LEGS
        if first != second:
            return "changing"
        return "+1/3" if first == ZERO_DIFFERENTIAL else "training word"

    async def reset(self, words=4):
        self.h.rst_n.value = 0
        self.h.rx_pwr_ok.value = 0
        await Timer(2000 * words, unit="ps")
        await RisingEdge(self.clock)
        self.h.rst_n.value = 1
        await Timer(10_000, unit="ps")
        self.h.rx_pwr_ok.value = 1


# Leg bits of w0..w5 in tx_ui (A at [16u +: 6], B at [16u + 8 +: 6]) and their +1/3 state, A 1 and B 0
DATA_LEGS = sum(0x3F3F << (16 * u) for u in range(16))
ZERO_DIFFERENTIAL = sum(0x003F << (16 * u) for u in range(16))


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
        self.flip = 0            # decision bits to invert in the next word only, as planted errors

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
        self.rx.h.decisions.value = decisions ^ self.flip
        self.flip = 0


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


async def train_to_mission(die, bench, limit_words=20_000, window=None):
    await die.reset()
    if window is not None:
        await die.train_config(window=window)
    start = bench.words
    status, _ = await wait_for(die, bench, settled, limit_words, poll=1)
    return status, bench.words - start


async def check_prbs(die, bench, source, words):
    """Send PRBS7 or PRBS31, seed the checker from the received bits and count errors over words."""
    prbs31 = CHECK_PRBS31 if source == PRBS31 else 0
    await die.write(CONTROL, control(source, RECAL | prbs31))
    await die.select_errors(BY_SUBCHANNEL)
    await bench.words_pass(32)           # the new pattern reaches the checker some 16 words later
    await die.write(CONTROL, control(source, RECAL | prbs31 | CHECK))
    await bench.words_pass(words + 8)
    checked = await die.read(CHECKED_WORDS)
    errors = await die.errors()
    locked = (await die.status())["chk_locked"]
    return checked, errors, locked


# ---------------------------------------------------------------------------------------------------
# TWO DIES
# ---------------------------------------------------------------------------------------------------

class TwoDieOrder:
    """Two dies brought up through the sequencer's hold points (CONTROL bit 1), every register step
    written at least spacing word clocks after the previous one and only while the die is held.

    Stepping a held die into Train or Re-centre must hold it again with that state's pattern sent
    (the training word, +1/3) before the sweep or search, and a second step starts it. A die that
    goes on at once is noted in held_before and not stepped twice, so a logic without those hold
    points still runs the order and shows what it trains."""

    def __init__(self, bench, a, b, spacing):
        self.bench = bench
        self.dies = {"a": a, "b": b}
        self.spacing = spacing
        self.last_step = None
        self.steps = []                  # (word clock, die, state stepped towards)
        self.held_before = {}            # (die, TRAIN or RECENTRE): held again before starting

    async def space(self):
        if self.last_step is not None:
            await self.bench.words_pass(max(0, self.last_step + self.spacing - self.bench.words))

    async def held(self, name, done=None):
        """Wait until the die holds, and with done, check that state's done flag."""
        die = self.dies[name]
        status, _ = await wait_for(die, self.bench, lambda s: s["state"] in (HELD, FAIL), STEP_LIMIT_WORDS,
                                   poll=8)
        after = "" if done is None else f" after state {done}"
        assert status["state"] == HELD, f"die {name} not held{after}: {status}"
        assert done is None or status["done"] >> DONE_BIT[done] & 1, \
            f"die {name} held, state {done} not done: {status}"
        return status

    async def step(self, name, state):
        await self.space()
        await self.dies[name].write(STEP, 1)
        self.last_step = self.bench.words
        self.steps.append((self.last_step, name, state))

    async def enter(self, name, state):
        """Step a held die into Train or Re-centre and see whether it holds again before starting."""
        die = self.dies[name]
        await self.held(name)
        await self.step(name, state)
        await self.bench.words_pass(8)
        status = await die.status()
        self.held_before[(name, state)] = status["state"] == HELD
        if status["state"] != HELD:
            return
        sent = await die.launched(self.bench)
        expected = "training word" if state == TRAIN else "+1/3"
        assert not status["done"] >> DONE_BIT[state] & 1 and not status["train_busy"], \
            f"die {name} held after the step into state {state} with its search run or running: {status}"
        assert sent == expected, f"die {name} held before state {state} sends {sent}, not {expected}"

    async def start(self, name, state):
        if self.held_before[(name, state)]:
            await self.step(name, state)

    def held_before_names(self):
        return {f"{name}_{'train' if state == TRAIN else 'recentre'}": held
                for (name, state), held in self.held_before.items()}

    async def run(self, through=MISSION):
        """B released, held and stepped through Cal and Offset while A is in reset, then A the same.
        Both enter Train and hold, then start their sweeps; once both are held after Train, both
        enter Re-centre and hold, then start their searches; once both are held with re-centre done,
        each is stepped into Mission. Ends after the sweeps when through is TRAIN."""
        self.dies["a"].h.rst_n.value = 0
        for name in ("b", "a"):
            die = self.dies[name]
            await self.space()
            await die.reset()
            await die.write(CONTROL, control(flags=RECAL | HOLD))
            for state in (CAL, OFFSET):
                await self.held(name)
                await self.step(name, state)
            await self.held(name, OFFSET)

        for state in (TRAIN, RECENTRE):
            for name in ("a", "b"):
                await self.enter(name, state)
            for name in ("a", "b"):
                await self.start(name, state)
            for name in ("a", "b"):
                await self.held(name, state)
            if state == through:
                return

        for name in ("a", "b"):
            await self.step(name, MISSION)

    async def relock(self):
        """Both dies, held in mission mode, relocked in turn; each holds after Release, enters Train
        in two steps and, once both are held after their sweeps, is stepped into Mission."""
        for name in ("a", "b"):
            await self.space()
            await self.dies[name].write(STEP, 2)
            self.last_step = self.bench.words
            self.steps.append((self.last_step, name, "relock"))
        for name in ("a", "b"):
            await self.enter(name, TRAIN)
        for name in ("a", "b"):
            await self.start(name, TRAIN)
        for name in ("a", "b"):
            await self.held(name, TRAIN)
        for name in ("a", "b"):
            await self.step(name, MISSION)


async def prbs_both(order, words):
    """PRBS7 sent by both dies and checked on both over words: {die: figures}."""
    for die in order.dies.values():
        await die.write(CONTROL, control(PRBS7, RECAL))
        await die.select_errors(BY_SUBCHANNEL)
    await order.bench.words_pass(32)
    for die in order.dies.values():
        await die.write(CONTROL, control(PRBS7, RECAL | CHECK))
    await order.bench.words_pass(words)
    out = {}
    for name, die in order.dies.items():
        codes = await die.codes()
        out[name] = {"words": await die.read(CHECKED_WORDS), **(await die.errors()),
                     "delay_code": codes["delay_code"], "slip": codes["slip"]}
    return out


def trim_errors(params, codes, boundaries=None):
    """Codes by which each trim lies outside the pair that brackets its noiseless 50 % point."""
    boundary = np.array(boundaries or toggle_boundaries(params, codes["delay_code"]))
    trims = np.asarray(codes["trims"])
    return np.maximum(boundary - 1 - trims, 0) + np.maximum(trims - boundary, 0)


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
    outside = trim_errors(params, codes)
    result = {"train_word_clocks": words, "largest_trim_error_codes": int(outside.max()), **codes}
    record("mission_prbs", **result)
    assert outside.max() <= 1, f"trims {codes['trims']}, codes outside their 50 % pairs {outside.tolist()}"
    for name, source in (("prbs7", PRBS7), ("prbs31", PRBS31)):
        checked, errors, locked = await check_prbs(die, bench, source, 10_000)
        result[name] = {"words": checked, **errors, "locked": locked}
        record("mission_prbs", **result)
        assert locked and checked >= 10_000, f"{name}: checker locked {locked}, {checked} words"
        assert errors["error_words"] == 0 and errors["errors"] == 0, f"{name}: {errors}"


@cocotb.test()
async def closed_eye(dut):
    """A closed eye: training finds no word lock, sweeps again and times out with its flags."""
    params = lanemodel.scaled(lanemodel.nominal_params("tt"), 0.001)
    die, link, bench = one_die(dut, params, seed=2)
    await die.reset()
    await die.train_config(timeout=2048)
    status, words = await wait_for(die, bench, settled, STEP_LIMIT_WORDS + 4000)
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
    status, words = await train_to_mission(die, bench, STEP_LIMIT_WORDS)
    mask = await die.read(SATURATED)
    record("trim_out_of_range", words=words, saturated_mask=mask, **status)
    assert status["state"] == FAIL and status["trim_saturated"] and status["fail_state"] == OFFSET, f"{status}"
    assert mask == 1 << 7, f"saturated mask {mask:#07x}"


async def phase_sweep(dut, corner):
    """The first arrival phase trains from reset; each later one changes the channel and relocks,
    which restarts the divider and the RX path and runs the whole delay sweep again, keeping the
    trims. An end-touching run is expected centred on the last interior run's width, which the
    logic keeps across relocks."""
    params = lanemodel.nominal_params(corner)
    rows, misses = [], 0
    die = Die(dut.die_a, dut.clk_word)
    width = None                         # the last interior run trained on; the register's before one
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
        centres = true_centre(params, extra, window_width=width or await die.window_width())
        visible = true_centre(params, extra)
        if visible and 0 < visible[0][0] - (visible[0][1] - 1) // 2 and visible[0][0] + visible[0][1] // 2 < 63:
            width = visible[0][1]
        checked, errors, locked = await check_prbs(die, bench, PRBS7, 128)
        near = [c for c, _, _ in centres if abs(codes["delay_code"] - c) <= 2]
        ok = status["state"] == MISSION and bool(near) and errors["error_words"] == 0 and checked >= 128
        misses += not ok
        rows.append({"step": step, "code": codes["delay_code"], "centres": [c for c, _, _ in centres],
                     "width": centres[0][1] if centres else 0, "slip": codes["slip"], "words": words,
                     "error_words": errors["error_words"], "ok": ok})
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
    an end of the range: training centres the longer one on a window of TRAIN_CFG[13:8] codes from
    its inner edge, and with the minimum end run set above its length it raises the no-window flag
    instead."""
    params = lanemodel.nominal_params("ff")
    start = params["clock"]["t_p0_s"][0]
    params["clock"]["t_p0_s"] = [start + code * 2.0e-12 for code in range(64)]

    die, link, bench = one_die(dut, params, seed=6)
    await die.reset()
    window = await die.window_width()
    visible = true_centre(params, 0.0)
    assert visible, "the model gives no window"
    middle, length, _ = visible[0]
    assert middle - (length - 1) // 2 == 0 or middle + length // 2 >= 63, f"an interior run: {visible}"
    centres = true_centre(params, 0.0, window_width=window)
    status, _ = await wait_for(die, bench, settled, 20_000)
    code = (await die.codes())["delay_code"]
    taken = status["state"] == MISSION and any(abs(code - c) <= 2 for c, _, _ in centres)
    bench.stop()

    die, link, bench = one_die(dut, params, seed=7)
    await die.reset()
    await die.train_config(timeout=2048, min_run=length + 2)
    refused, _ = await wait_for(die, bench, settled, STEP_LIMIT_WORDS + 4000)
    record("end_window", code=code, centres=[c for c, _, _ in centres], length=length, window_width=window,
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
                status, _ = await wait_for(die, bench, settled, 20_000)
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
    """Two dies brought up in the two-die order with each register step written as soon as the die
    holds, then PRBS7 error-free on both."""
    params = lanemodel.nominal_params("tt")
    a = Die(dut.die_a, dut.clk_word)
    b = Die(dut.die_b, dut.clk_word)
    bench = Bench(dut.clk_word, [Link(a, b, params, seed=21), Link(b, a, params, seed=22)],
                  [(a, params), (b, params)])
    order = TwoDieOrder(bench, a, b, spacing=0)
    await order.run()
    result = {"held_before": order.held_before_names()}
    for name, die in order.dies.items():
        status, _ = await wait_for(die, bench, settled, 4000)
        assert status["state"] == MISSION, f"die {name}: {status}"
    for name, figures in (await prbs_both(order, 2000)).items():
        result.update({f"{key}_{name}": value for key, value in figures.items()})
        assert figures["words"] >= 1900 and figures["error_words"] == 0, f"die {name}: {figures}"
    bench.stop()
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
    await die.select_errors(BY_SUBCHANNEL)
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
    errors = await die.errors()
    steps = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    record("background_recalibration", start_pu=start_pu, moved_pu=moved_pu, end_pu=end_pu,
           steps=len(steps), largest_step=max((abs(x) for x in steps), default=0), words=checked, **errors)
    assert moved_pu - start_pu >= 3, f"pull-up code moved from {start_pu} to {moved_pu} only"
    assert abs(end_pu - start_pu) <= 1, f"pull-up code back at {end_pu}, started at {start_pu}"
    assert all(abs(x) == 1 for x in steps), f"code steps {steps}"
    assert errors["error_words"] == 0 and checked >= 1500, f"{errors} in {checked} words"


@cocotb.test()
async def two_dies_recentre(dut):
    """Two dies at tt, each with its own sampler offsets, brought up in the two-die order with 2,000
    word clocks between register steps: both reach mission mode with every trim within one code of
    the pair bracketing its 50 % point, and PRBS7 is error-free on both."""
    started = time.process_time()
    params = {}
    for name, seed in (("a", 3), ("b", 4)):
        params[name] = lanemodel.nominal_params("tt")
        params[name]["sampler"]["offset_v"] = np.random.default_rng(seed).normal(0.0, 0.022, 20).tolist()
    a = Die(dut.die_a, dut.clk_word)
    b = Die(dut.die_b, dut.clk_word)
    bench = Bench(dut.clk_word, [Link(a, b, params["b"], seed=31), Link(b, a, params["a"], seed=32)],
                  [(a, params["a"]), (b, params["b"])])
    order = TwoDieOrder(bench, a, b, spacing=2000)
    result = {}
    try:
        await order.run()
        for name, die in order.dies.items():
            status, _ = await wait_for(die, bench, settled, 4000)
            assert status["state"] == MISSION, f"die {name}: {status}"
        for name, die in order.dies.items():
            codes = await die.codes()
            outside = trim_errors(params[name], codes)
            result[f"largest_trim_error_codes_{name}"] = int(outside.max())
            result[f"trims_{name}"] = codes["trims"]
            assert outside.max() <= 1, f"die {name}: trims {codes['trims']}, {outside.tolist()} codes outside"
        for name, figures in (await prbs_both(order, 2000)).items():
            result.update({f"{key}_{name}": value for key, value in figures.items()})
            assert figures["words"] >= 1900 and figures["error_words"] == 0, f"die {name}: {figures}"
    finally:
        bench.stop()
        gaps = [later[0] - earlier[0] for earlier, later in zip(order.steps, order.steps[1:])]
        record("two_dies_recentre", held_before=order.held_before_names(), steps=len(order.steps),
               shortest_gap_words=min(gaps, default=0), word_clocks=bench.words,
               cpu_s=round(time.process_time() - started), **result)
    assert all(order.held_before.values()), f"no hold before the sweep or search: {order.held_before_names()}"


@cocotb.test()
async def two_dies_train_ss(dut):
    """Two dies at ss trained in the two-die order with 2,000 to 2,150 word clocks between register
    steps, a fresh pair for each spacing: each die's trained code within 2 of the true centre."""
    started = time.process_time()
    params = lanemodel.nominal_params("ss")
    a = Die(dut.die_a, dut.clk_word)
    b = Die(dut.die_b, dut.clk_word)
    centres = None
    rows = []
    for number, spacing in enumerate((2000, 2060, 2100, 2150)):
        links = [Link(a, b, params, seed=50 + 2 * number), Link(b, a, params, seed=51 + 2 * number)]
        bench = Bench(dut.clk_word, links, [(a, params), (b, params)])
        order = TwoDieOrder(bench, a, b, spacing)
        row = {"spacing": spacing}
        try:
            await order.run(through=TRAIN)
            if centres is None:
                centres = true_centre(params, 0.0, window_width=await a.window_width())
            for name, die in order.dies.items():
                row[f"code_{name}"] = (await die.codes())["delay_code"]
            row["ok"] = all(any(abs(row[f"code_{name}"] - c) <= 2 for c, _, _ in centres) for name in "ab")
        except AssertionError as exc:
            row.update(ok=False, error=str(exc))
        finally:
            bench.stop()
        row["held_before_sweep"] = all(order.held_before.values())
        rows.append(row)
        dut._log.info(f"ss pair {number}: {row}")
    record("two_dies_train_ss", rows=rows, centres=[c for c, _, _ in centres or []],
           misses=sum(not r["ok"] for r in rows), cpu_s=round(time.process_time() - started))
    assert centres, "the model gives no window at ss"
    assert all(r["ok"] for r in rows), f"trained codes against true centres {centres}: {rows}"
    assert all(r["held_before_sweep"] for r in rows), f"no hold before the sweep: {rows}"


async def margin_sweep(dut, corner):
    """Arrival delay over one UI in sixteen steps: the first step trains from reset, each later one
    changes the channel and relocks. The trained code's model margin at 1e-12 must be within
    0.05 UI of the best margin over all 64 codes at that arrival."""
    started = time.process_time()
    params = lanemodel.nominal_params(corner)
    die = Die(dut.die_a, dut.clk_word)
    rows, misses, bench = [], 0, None
    reference, eyes, model_s = None, None, 0.0
    for step in range(16):
        extra = step * UI_S / 16
        if bench is not None:
            bench.stop()
        bench = Bench(dut.clk_word, [Link(die, die, params, seed=60 + step, extra_delay_s=extra)],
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
        if status["state"] != MISSION:
            rows.append({"step": step, "state": status["state"], "ok": False})
            misses += 1
            break                        # the logic itself is broken: the other arrivals would time out too

        # The margins are taken at the driver codes and trims of the first training throughout.
        clock = time.process_time()
        if reference is None:
            reference = {key: codes[key] for key in ("pu", "pd", "trims")}
            eyes = stateye.subchannel_eyes(params, reference["pu"], reference["pd"])
        margins = code_margins(params, reference, extra, eyes=eyes)
        model_s += time.process_time() - clock

        best = int(np.argmax(margins))
        code = codes["delay_code"]
        ok = bool(margins[code] >= margins[best] - 0.05)
        misses += not ok
        rows.append({"step": step, "code": code, "best_code": best, "margin_ui": round(float(margins[code]), 3),
                     "best_margin_ui": round(float(margins[best]), 3), "slip": codes["slip"], "words": words,
                     "ok": ok})
        dut._log.info(f"{corner} arrival {step}/16 UI: {rows[-1]}")
    bench.stop()
    record(f"arrival_margin_{corner}", rows=rows, misses=misses,
           worst_shortfall_ui=round(max((r["best_margin_ui"] - r["margin_ui"] for r in rows if "code" in r),
                                        default=0.0), 3),
           model_cpu_s=round(model_s), cpu_s=round(time.process_time() - started))
    assert misses == 0, f"{misses} of 16 arrivals trained more than 0.05 UI below the best margin: {rows}"


@cocotb.test()
async def arrival_margin_ff(dut):
    """Arrival over one UI in sixteen steps at ff: trained margin within 0.05 UI of the best code's."""
    await margin_sweep(dut, "ff")


@cocotb.test()
async def arrival_margin_ss(dut):
    """Arrival over one UI in sixteen steps at ss: trained margin within 0.05 UI of the best code's."""
    await margin_sweep(dut, "ss")


@cocotb.test()
async def relock_during_steps(dut):
    """A relock written 40 word clocks into Cal, 40 into Offset, 300 into the first Train and 40
    into Re-centre, each in a run of its own from reset: each run ends in mission mode, through
    Re-centre, with every trim within one code of its bracketing pair and the driver codes of an
    undisturbed run, or in Fail with a flag. The relock during Cal ends the driver search within a
    few word clocks."""
    started = time.process_time()
    params = lanemodel.nominal_params("tt")
    params["sampler"]["offset_v"] = np.random.default_rng(3).normal(0.0, 0.022, 20).tolist()
    die = Die(dut.die_a, dut.clk_word)
    boundaries = {}

    async def run(seed, state=None, delay=0):
        bench = Bench(dut.clk_word, [Link(die, die, params, seed=seed)], [(die, params)])
        row = {}
        visited = []                     # states from the relock's Bias on

        def watch():
            now = int(dut.die_a.u_dut.state.value)
            if visited or now == BIAS:
                visited.append(now)
        bench.hooks.append(watch)
        try:
            await die.reset()
            if state is not None:
                entered, _ = await wait_for(die, bench, lambda s: s["state"] in (state, FAIL), 20_000, poll=1)
                assert entered["state"] == state, f"state {state} never entered: {entered}"
                await bench.words_pass(delay)
                before = await die.status()
                assert before["state"] == state and (state != CAL or before["cal_busy"]), \
                    f"not in state {state} or not searching at the relock: {before}"
                await die.write(STEP, 2)
                visited.clear()
                if state == CAL:
                    row["cal_busy_words"] = None
                    for words in range(1, 9):
                        await bench.words_pass(1)
                        if not (await die.status())["cal_busy"]:
                            row["cal_busy_words"] = words
                            break
            status, row["words"] = await wait_for(die, bench, settled, 20_000)
            codes = await die.codes()
        finally:
            bench.stop()
        row.update(state=status["state"], flags=[f for f in FLAGS if status[f]], pu=codes["pu"], pd=codes["pd"],
                   delay_code=codes["delay_code"], recentred=RECENTRE in visited)
        if status["state"] == MISSION:
            code = codes["delay_code"]
            if code not in boundaries:
                boundaries[code] = toggle_boundaries(params, code)
            row["largest_trim_error_codes"] = int(trim_errors(params, codes, boundaries[code]).max())
        return row

    undisturbed = await run(70)
    rows = {}
    for state, delay in ((CAL, 40), (OFFSET, 40), (TRAIN, 300), (RECENTRE, 40)):
        rows[state] = await run(71 + state, state, delay)
        dut._log.info(f"relock {delay} words into state {state}: {rows[state]}")
    names = {CAL: "cal", OFFSET: "offset", TRAIN: "train", RECENTRE: "recentre"}
    record("relock_during_steps", undisturbed=undisturbed, **{names[s]: r for s, r in rows.items()},
           cpu_s=round(time.process_time() - started))

    assert undisturbed["state"] == MISSION and undisturbed["largest_trim_error_codes"] <= 1, f"{undisturbed}"
    problems = []
    for state, row in rows.items():
        if row["state"] == MISSION:
            if row["largest_trim_error_codes"] > 1:
                problems.append(f"{names[state]}: trims up to {row['largest_trim_error_codes']} codes outside")
            if not row["recentred"]:
                problems.append(f"{names[state]}: mission mode without Re-centre after the relock")
            if abs(row["pu"] - undisturbed["pu"]) > 1 or abs(row["pd"] - undisturbed["pd"]) > 1:
                problems.append(f"{names[state]}: driver codes {row['pu']}, {row['pd']} against "
                                f"{undisturbed['pu']}, {undisturbed['pd']} undisturbed")
        elif row["state"] != FAIL or not row["flags"]:
            problems.append(f"{names[state]}: ended in state {row['state']} with flags {row['flags']}")
    if rows[CAL]["cal_busy_words"] is None:
        problems.append("cal: cal busy still set 8 word clocks after the relock")
    assert not problems, f"{problems}: {rows}"


@cocotb.test()
async def unselected_error(dut):
    """In mission mode with PRBS7 checked and ERR_SELECT at its reset value (sampler 0), one wrong
    decision planted on sampler 13 is counted in ERROR_WORDS and not in ERRORS; with sampler 13
    selected, and then subchannel 3, another planted error is counted in ERRORS."""
    params = lanemodel.nominal_params("tt")
    die, link, bench = one_die(dut, params, seed=8)
    status, _ = await train_to_mission(die, bench)
    assert status["state"] == MISSION, f"no mission mode: {status}"
    await die.write(CONTROL, control(PRBS7, RECAL))
    await bench.words_pass(32)
    await die.write(CONTROL, control(PRBS7, RECAL | CHECK))
    await bench.words_pass(64)

    result = {"select_at_reset": await die.read(ERROR_SELECT), "before": await die.errors()}

    async def plant():
        link.flip = 1 << 13              # slot 0 of the next word, sampler 13 (SC3 on p90)
        await bench.words_pass(64)
        return await die.errors()

    result["sampler_0"] = await plant()
    result["select_13"] = await die.select_errors(13, check=False)
    result["sampler_13"] = await plant()
    result["select_sc3"] = await die.select_errors(BY_SUBCHANNEL | 3, check=False)
    result["subchannel_3"] = await plant()
    result["checked_words"] = await die.read(CHECKED_WORDS)
    result["locked"] = (await die.status())["chk_locked"]
    bench.stop()
    record("unselected_error", **result)

    assert result["locked"] and result["checked_words"] >= 200, f"checker not running: {result}"
    assert result["before"] == {"error_words": 0, "errors": 0}, f"errors before any was planted: {result}"
    assert result["select_at_reset"] == 0, f"ERR_SELECT reads {result['select_at_reset']:#x} at reset"
    assert result["sampler_0"]["error_words"] >= 1, f"ERROR_WORDS missed the error on sampler 13: {result}"
    assert result["sampler_0"]["errors"] == 0, f"ERRORS on sampler 0 counted sampler 13: {result}"
    assert result["select_13"] == 13 and result["select_sc3"] == BY_SUBCHANNEL | 3, f"ERR_SELECT: {result}"
    assert result["sampler_13"]["errors"] == 1, f"ERRORS on sampler 13: {result}"
    assert result["subchannel_3"]["errors"] == 1, f"ERRORS on subchannel 3: {result}"
    assert result["subchannel_3"]["error_words"] >= 3, f"ERROR_WORDS after three planted errors: {result}"


@cocotb.test()
async def two_dies_relock(dut):
    """Two dies at tt in mission mode with hold set, relocked in the two-die order with 500 and then
    2,000 word clocks between register steps: after each relock both reach mission mode with the
    trained code within 2 of the true centre."""
    started = time.process_time()
    params = lanemodel.nominal_params("tt")
    a = Die(dut.die_a, dut.clk_word)
    b = Die(dut.die_b, dut.clk_word)
    bench = Bench(dut.clk_word, [Link(a, b, params, seed=91), Link(b, a, params, seed=92)],
                  [(a, params), (b, params)])
    rows = []
    try:
        await TwoDieOrder(bench, a, b, spacing=0).run()
        centres = true_centre(params, 0.0, window_width=await a.window_width())
        assert centres, "the model gives no window at tt"
        for spacing in (500, 2000):
            order = TwoDieOrder(bench, a, b, spacing)
            row = {"spacing": spacing}
            try:
                await order.relock()
                for name, die in order.dies.items():
                    status, _ = await wait_for(die, bench, settled, 4000)
                    row[f"state_{name}"] = status["state"]
                    row[f"code_{name}"] = (await die.codes())["delay_code"]
                row["ok"] = all(row[f"state_{name}"] == MISSION
                                and any(abs(row[f"code_{name}"] - c) <= 2 for c, _, _ in centres) for name in "ab")
            except AssertionError as exc:
                row.update(ok=False, error=str(exc))
            rows.append(row)
            dut._log.info(f"relock with {spacing} word clocks between steps: {row}")
            if not row["ok"]:
                break                    # a die left in Fail or mid-sweep cannot be relocked in order
    finally:
        bench.stop()
        record("two_dies_relock", rows=rows, misses=sum(not r["ok"] for r in rows), word_clocks=bench.words,
               cpu_s=round(time.process_time() - started))
    assert len(rows) == 2 and all(r["ok"] for r in rows), f"true centres {centres}: {rows}"


@cocotb.test()
async def count_saturation(dut):
    """PRBS7 checked in mission mode: with CHECKED_WORDS preset 40 below its top, it stops at the
    top with ERRORS and ERROR_WORDS, and STATUS bit 23 is set. After the checker restarts, with
    ERROR_WORDS preset 2 below its top and an error planted in six words, ERROR_WORDS stops at its
    top and CHECKED_WORDS with it. The presets are written into the checker's counters by the bench."""
    params = lanemodel.nominal_params("tt")
    die, link, bench = one_die(dut, params, seed=9)
    counters = dut.die_a.u_dut.u_prbs_chk
    words_top, count_top = (1 << 32) - 1, (1 << 24) - 1
    result = {}
    try:
        status, _ = await train_to_mission(die, bench)
        assert status["state"] == MISSION, f"no mission mode: {status}"

        async def checker_on():
            await die.write(CONTROL, control(PRBS7, RECAL))
            await die.select_errors(BY_SUBCHANNEL)
            await bench.words_pass(32)
            await die.write(CONTROL, control(PRBS7, RECAL | CHECK))
            await bench.words_pass(16)

        async def counts():
            return {"checked_words": await die.read(CHECKED_WORDS), **(await die.errors()),
                    "full": (await die.status())["counts_full"]}

        await checker_on()
        await FallingEdge(dut.clk_word)
        counters.words_o.value = words_top - 40
        await bench.words_pass(100)
        result["words_near_top"] = await counts()
        await bench.words_pass(20)
        result["words_later"] = await counts()

        await checker_on()
        result["restarted"] = await counts()
        await FallingEdge(dut.clk_word)
        counters.error_words_o.value = count_top - 2
        for _ in range(6):
            link.flip = 1 << 13
            await bench.words_pass(1)
        await bench.words_pass(16)
        result["errors_near_top"] = await counts()
        await bench.words_pass(20)
        result["errors_later"] = await counts()
    finally:
        bench.stop()
        record("count_saturation", **result)

    near, later = result["words_near_top"], result["words_later"]
    assert near["checked_words"] == words_top and later == near and near["full"], f"{result}"
    assert not result["restarted"]["full"] and result["restarted"]["checked_words"] < 100, f"{result}"
    near, later = result["errors_near_top"], result["errors_later"]
    assert near["error_words"] == count_top and later == near and near["full"], f"{result}"

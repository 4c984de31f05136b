"""Self-checking testbench of the lane logic on the link model (cocotb on Icarus)."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import measure
from model.link import Link
from model.logic import prbs_errors, trim_beyond, trim_unresolved

WORD_NS = 8
# planes to pads through ser2, retime4, mux4 and the pre-drivers, an estimate from the lane
PATH_DELAY = 6e-9
CAL_LIMIT = 2048
WAKE_LIMIT = 2200

RESET, BIAS_UP, ZQ, TRIM, ACTIVE, IDLE = range(6)
STATE_NAMES = ["RESET", "BIAS_UP", "ZQ", "TRIM", "ACTIVE", "IDLE"]
CTRL, DEEMPH, OVERRIDE, STATUS, CODES = range(5)
ENABLE, TRAIN, IDLE_BIT = 1, 2, 4
PATTERN_PRBS, PATTERN_USER, PATTERN_STATIC, PATTERN_CLOCK = range(4)
LSB_ERRORS = (-0.20, -0.12, -0.04, 0.04, 0.12, 0.22)
# replica crossings at and around both end codes, with the code and flag that the search must give:
# the nearest code, and zq_error only beyond the outer midpoints -0.5 and 63.5. The exact halves, where
# either answer is right, are left out.
ZQ_ENDS = ((-3, 0, True), (-0.8, 0, True), (-0.55, 0, True), (-0.45, 0, False), (-0.2, 0, False),
           (0, 0, False), (0.3, 0, False), (0.7, 1, False), (62.3, 62, False), (62.7, 63, False),
           (63, 63, False), (63.3, 63, False), (63.45, 63, False), (63.55, 63, True), (63.7, 63, True),
           (66, 63, True))


def ctrl(enable=True, train=True, idle=False, pattern=PATTERN_PRBS, level=0):
    return (ENABLE * enable) | (TRAIN * train) | (IDLE_BIT * idle) | (pattern << 4) | (level << 6)


class Pads:
    """Differential pad voltage as a sum of settling steps of the link's pad response."""

    def __init__(self, link):
        self.link = link
        self.base = 0.0
        self.target = 0.0
        self.steps = []
        self.level_step = None

    def retarget(self, t, value, level_change):
        if level_change:
            self.level_step = t
        if value != self.target:
            self.steps.append((t, value - self.target))
            self.target = value

    def voltage(self, t):
        # steps older than 4 us have settled and join the base
        while self.steps and t - self.steps[0][0] > 4e-6:
            self.base += self.steps.pop(0)[1]
        return self.base + sum(delta * self.link.pad_settle(t - start) for start, delta in self.steps)


class Harness:
    """Clocks, reset, the comparators of the link model and a monitor of the logic."""

    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.pads = Pads(link)
        self.clock = 0
        self.done_clock = None
        self.trace = []
        self.violations = []
        self.first_reads = []
        self.released = False

    def check(self, condition, message):
        if not condition and len(self.violations) < 20:
            self.violations.append(f"clock {self.clock}: {message}")

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        dut.zqcal_out.value = 0
        dut.sensor_out.value = 0
        Clock(dut.ck125, WORD_NS, unit="ns").start(start_high=True)
        Clock(dut.ck250, WORD_NS // 2, unit="ns").start(start_high=True)
        cocotb.start_soon(self.comparators())
        cocotb.start_soon(self.pad_monitor())
        cocotb.start_soon(self.monitor())
        for _ in range(4):
            await FallingEdge(dut.ck125)

    async def reset(self, clocks=3):
        await FallingEdge(self.dut.ck125)
        self.dut.rst_n.value = 0
        self.released = False
        await Timer(1, unit="ns")
        for _ in range(clocks):
            await FallingEdge(self.dut.ck125)

    async def release(self):
        await FallingEdge(self.dut.ck125)
        self.dut.rst_n.value = 1
        self.clock = 0
        self.done_clock = None
        self.trace = []
        self.released = True

    async def wait_for(self, predicate, limit):
        for _ in range(limit):
            await RisingEdge(self.dut.ck125)
            await ReadOnly()
            if predicate():
                return True
        return False

    async def wake(self):
        """Release reset and wait for done; the result of the training."""
        await self.release()
        await self.wait_for(lambda: int(self.dut.done.value) == 1, WAKE_LIMIT)
        await FallingEdge(self.dut.ck125)
        return self.result()

    def result(self):
        dut = self.dut
        return {
            "zq": int(dut.zq.value), "trim": int(dut.trim.value), "post": int(dut.post.value),
            "zq_error": bool(int(dut.zq_error.value)), "trim_error": bool(int(dut.trim_error.value)),
            "timeout": bool(int(dut.timeout.value)), "done": bool(int(dut.done.value)),
            "state": int(dut.state.value), "cal_clocks": self.done_clock,
            "trace": list(self.trace),
        }

    # register port
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ck125)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await RisingEdge(dut.ck125)
        await FallingEdge(dut.ck125)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ck125)
        dut.reg_address.value = address
        await RisingEdge(dut.ck125)
        await FallingEdge(dut.ck125)
        return int(dut.reg_read_data.value)

    # link model
    async def comparators(self):
        """Each comparator decides on a rising edge from the codes set on the edge before, and the logic
        reads the decision on the edge after, so a decision is driven one word clock after it is made."""
        dut = self.dut
        pending_zq, pending_sensor = 0, 0
        credited = None
        while True:
            await FallingEdge(dut.ck125)
            dut.zqcal_out.value = pending_zq
            dut.sensor_out.value = pending_sensor
            t_decide = get_sim_time("sec") + WORD_NS * 0.5e-9
            pending_zq = 0
            if int(dut.zqcal_en.value):
                legs = (int(dut.zq_test_lo.value), int(dut.zq_test_hi.value), int(dut.zq_over.value))
                pending_zq = self.link.zq_compare(int(dut.zq.value), *map(bool, legs))
            pending_sensor = 0
            if int(dut.sensor_en.value):
                pending_sensor = self.link.sensor_compare(self.pads.voltage(t_decide), int(dut.sensor_code.value))
                # the first ladder step of a level is the read that needs the pads settled
                first_step = int(dut.level_trim.phase.value) == 2 and int(dut.level_trim.ladder_mask.value) == 0x100
                if first_step and self.pads.level_step is not None and self.pads.level_step != credited:
                    self.first_reads.append((t_decide - self.pads.level_step) / (WORD_NS * 1e-9))
                    credited = self.pads.level_step

    async def pad_monitor(self):
        """Pad voltage targets from the planes and codes, sampled between CK250 edges."""
        dut = self.dut
        last_level = None
        while True:
            await FallingEdge(dut.ck250)
            now = get_sim_time("sec")
            msb, lsb = int(dut.msb.value), int(dut.lsb.value)
            static = msb in (0, 0xFF) and lsb in (0, 0xFF)
            level = 2 * (msb & 1) + (lsb & 1) if static else None
            if int(dut.sensor_en.value):
                self.check(static, f"sensor enabled on a pattern that is not static (msb {msb:02x}, lsb {lsb:02x})")
            value = 0.0
            if int(dut.tail_en.value) and level is not None:
                value = self.link.pad_level_v(level, int(dut.zq.value), int(dut.trim.value))
            change = level != last_level
            last_level = level
            # planes and codes changed on the CK250 edge half a cycle ago, the pads follow after the path
            self.pads.retarget(now - 2e-9 + (PATH_DELAY if change else 0.0), value, change)

    async def monitor(self):
        dut = self.dut
        last = None
        while True:
            await RisingEdge(dut.ck125)
            await ReadOnly()
            if not self.released:
                continue
            self.clock += 1
            state = int(dut.state.value)
            now = (state, int(dut.zq.value), int(dut.trim.value))
            if now != last:
                self.trace.append((self.clock, *now))
                last = now
            if self.done_clock is None and int(dut.done.value):
                self.done_clock = self.clock
            if state == TRIM:
                self.check(int(dut.post.value) == 0, "post code not 0 during TRIM")
            if state == IDLE:
                self.check(int(dut.tail_en.value) == 0, "tail_en high in IDLE")
            if state in (ACTIVE, IDLE):
                self.check(int(dut.bias_en.value) == 1, "bias_en low after training")


class Case:
    """Collects every failed check of a test case, so that one miss does not hide the next."""

    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition


def base_link():
    return Link.from_json(os.environ["LOGIC_LINK"])


def record(case):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        entry = {"corner": os.environ.get("LOGIC_CORNER", ""), "case": case.name,
                 "passed": not case.failures, "failures": case.failures, "figures": case.figures}
        with open(path, "a") as out:
            out.write(json.dumps(entry) + "\n")


async def run_case(dut, name, body, link):
    case = Case(name)
    harness = Harness(dut, link)
    try:
        await harness.start()
        await body(harness, case)
    except Exception as error:       # a check that can't run fails
        case.failures.append(f"raised {type(error).__name__}: {error}")
    case.expect(not harness.violations, "; ".join(harness.violations))
    if harness.first_reads:
        case.figures["first_read_clocks"] = round(min(harness.first_reads), 2)
        case.expect(min(harness.first_reads) >= 17,
                    f"a level was read {min(harness.first_reads):.2f} word clocks after its step, 17 needed")
    record(case)
    assert not case.failures, f"{name}: " + "; ".join(case.failures)


def check_training(case, link, result, zq_expected=None, zq_error=False, trim_error=None):
    """Codes, flags, state and time of a finished training."""
    case.figures.update({key: result[key] for key in ("zq", "trim", "zq_error", "trim_error", "timeout", "cal_clocks")})
    case.expect(result["done"], "training never finished")
    case.expect(result["cal_clocks"] is not None and result["cal_clocks"] <= CAL_LIMIT,
                f"calibration took {result['cal_clocks']} word clocks, {CAL_LIMIT} at most")
    case.expect(not result["timeout"], "a time-out fired")
    case.expect(result["state"] == ACTIVE, f"ended in {STATE_NAMES[result['state']]}, not ACTIVE")
    if zq_expected is None:
        target = link.zq_target()
        case.figures["zq_target"] = target
        case.expect(abs(result["zq"] - target) <= 1, f"zq {result['zq']} against target {target}")
    else:
        case.expect(result["zq"] == zq_expected, f"zq {result['zq']}, expected {zq_expected}")
    case.expect(result["zq_error"] == zq_error, f"zq_error {result['zq_error']}, expected {zq_error}")
    target = link.trim_target(result["zq"])
    case.figures["trim_target"] = target
    case.expect(abs(result["trim"] - target) <= 1, f"trim {result['trim']} against target {target}")

    # The sensor reads the criterion only to about two ladder steps, so where the exact one lies that
    # close to zero at an end code, trim_error may go either way and is not judged.
    if trim_error is None:
        if trim_unresolved(link, result["zq"], link.sensor["step_v"]):
            case.figures["trim_error_unjudged"] = True
        else:
            trim_error = trim_beyond(link, result["zq"])
    if trim_error is not None:
        case.expect(result["trim_error"] == trim_error, f"trim_error {result['trim_error']}, expected {trim_error}")


async def capture(harness, cycles, skip=4):
    """Symbol levels on the planes for a number of CK250 cycles, symbol i of a cycle on bit i."""
    dut = harness.dut
    levels = []
    for n in range(skip + cycles):
        await FallingEdge(dut.ck250)
        if n >= skip:
            msb, lsb = int(dut.msb.value), int(dut.lsb.value)
            levels.extend(2 * ((msb >> i) & 1) + ((lsb >> i) & 1) for i in range(8))
    return levels


# cases

def lsb_ratio_case(error):
    async def body(harness, case):
        link = harness.link
        result = await harness.wake()
        check_training(case, link, result)
    return body


def zq_end_case(expected, error):
    async def body(harness, case):
        check_training(case, harness.link, await harness.wake(), zq_expected=expected, zq_error=error)
    return body


async def zq_dead(harness, case):
    check_training(case, harness.link, await harness.wake(), zq_expected=32, zq_error=True)


async def rext_open(harness, case):
    """The calibration cannot succeed: the flags are set and the lane still carries PRBS."""
    result = await harness.wake()
    case.figures.update({key: result[key] for key in ("zq", "trim", "zq_error", "trim_error", "timeout", "cal_clocks")})
    case.expect(result["zq_error"] or result["trim_error"], "no error flag set")
    case.expect(result["zq_error"], "zq_error not set")
    case.expect(result["state"] == ACTIVE, f"ended in {STATE_NAMES[result['state']]}, not ACTIVE")
    case.expect(result["cal_clocks"] is not None and result["cal_clocks"] <= CAL_LIMIT,
                f"calibration took {result['cal_clocks']} word clocks")
    errors, bits = prbs_errors(await capture(harness, 40))
    case.figures.update({"prbs_bit_errors": errors, "prbs_bits": bits})
    case.expect(errors == 0, f"{errors} PRBS bit errors in {bits} bits")


def stall_case(signal, stalled):
    """A search block that never reports done: the time-out must end the wake in ACTIVE, within the row."""
    async def body(harness, case):
        dut = harness.dut
        getattr(dut, signal).value = Force(0)
        try:
            result = await harness.wake()
        finally:
            getattr(dut, signal).value = Release()
        case.figures.update({key: result[key] for key in ("zq", "trim", "timeout")})
        case.figures["wake_clocks"] = result["cal_clocks"]
        states = [STATE_NAMES[entry[1]] for entry in result["trace"]]
        case.figures["states"] = [state for n, state in enumerate(states) if n == 0 or state != states[n - 1]]
        case.expect(result["timeout"], "timeout not set")
        case.expect(result["state"] == ACTIVE, f"ended in {STATE_NAMES[result['state']]}, not ACTIVE")
        case.expect(stalled not in case.figures["states"][-1:], f"still in {stalled}")
        case.expect(result["cal_clocks"] is not None and result["cal_clocks"] <= CAL_LIMIT,
                    f"wake took {result['cal_clocks']} word clocks, {CAL_LIMIT} at most")
    return body


async def reset_during_training(harness, case):
    dut = harness.dut
    await harness.release()
    reached = await harness.wait_for(lambda: int(dut.state.value) == TRIM, WAKE_LIMIT)
    case.expect(reached, "TRIM never reached")
    for _ in range(300):
        await RisingEdge(dut.ck125)
    await harness.reset()
    after = {name: int(getattr(dut, name).value) for name in
             ("state", "tail_en", "bias_en", "sensor_en", "zqcal_en", "zq", "trim", "done")}
    case.figures["in_reset"] = after
    case.expect(after["state"] == RESET, f"state {STATE_NAMES[after['state']]} in reset")
    case.expect(after["tail_en"] == 0 and after["bias_en"] == 0 and after["sensor_en"] == 0,
                "enables still high in reset")
    case.expect(after["zq"] == 32 and after["trim"] == 32, f"codes {after['zq']}, {after['trim']} in reset, not 32")
    case.expect(after["done"] == 0, "done high in reset")
    result = await harness.wake()
    states = [entry[1] for entry in result["trace"]]
    sequence = [state for n, state in enumerate(states) if n == 0 or state != states[n - 1]]
    case.figures["states_after_release"] = [STATE_NAMES[state] for state in sequence]
    case.expect(sequence == [RESET, BIAS_UP, ZQ, TRIM, ACTIVE],
                f"states after release {[STATE_NAMES[s] for s in sequence]}")
    check_training(case, harness.link, result)


async def write_during_training(harness, case):
    dut = harness.dut
    await harness.release()
    await harness.wait_for(lambda: int(dut.state.value) == ZQ, WAKE_LIMIT)
    await harness.write(OVERRIDE, 5 | (7 << 8) | (1 << 16))
    await harness.write(DEEMPH, 9)
    status = await harness.read(STATUS)
    case.figures["status_in_zq"] = status
    case.expect(status & 0x20, "busy not set during ZQ")
    case.expect(await harness.read(OVERRIDE) == (32 | (32 << 8)), "OVERRIDE write taken during ZQ")
    case.expect(await harness.read(DEEMPH) == 0, "DEEMPH write taken during ZQ")
    await harness.wait_for(lambda: int(dut.state.value) == TRIM, WAKE_LIMIT)
    await harness.write(OVERRIDE, 5 | (7 << 8) | (1 << 16))
    status = await harness.read(STATUS)
    case.expect(status & 0x20 and status & 7 == TRIM, f"STATUS {status:#x} during TRIM")
    case.expect(await harness.read(OVERRIDE) == (32 | (32 << 8)), "OVERRIDE write taken during TRIM")
    await harness.wait_for(lambda: int(dut.done.value) == 1, WAKE_LIMIT)
    await FallingEdge(dut.ck125)
    result = harness.result()
    result["cal_clocks"] = harness.done_clock
    check_training(case, harness.link, result)

    # once trained the same writes are taken
    found = await harness.read(CODES)
    case.expect(found == result["zq"] | (result["trim"] << 8), f"CODES {found:#x}")
    case.expect(not (await harness.read(STATUS)) & 0x20, "busy still set in ACTIVE")
    await harness.write(OVERRIDE, 5 | (7 << 8) | (1 << 16))
    await harness.write(DEEMPH, 9)
    case.expect((int(dut.zq.value), int(dut.trim.value), int(dut.post.value)) == (5, 7, 9),
                "override or post not applied in ACTIVE")
    await harness.write(OVERRIDE, 0)
    case.expect((int(dut.zq.value), int(dut.trim.value)) == (result["zq"], result["trim"]),
                "found codes not restored after the override")


async def idle_release(harness, case):
    dut = harness.dut
    result = await harness.wake()
    check_training(case, harness.link, result)
    await harness.write(DEEMPH, 10)
    codes = (int(dut.zq.value), int(dut.trim.value), int(dut.post.value))
    await harness.write(CTRL, ctrl(idle=True))
    for _ in range(250):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        if int(dut.state.value) != IDLE:
            break
    idle_now = (int(dut.state.value), int(dut.tail_en.value), int(dut.bias_en.value))
    case.expect(idle_now == (IDLE, 0, 1), f"state {STATE_NAMES[idle_now[0]]}, tail_en {idle_now[1]}, "
                                          f"bias_en {idle_now[2]} after 250 clocks of idle")
    case.expect((int(dut.zq.value), int(dut.trim.value), int(dut.post.value)) == codes, "codes changed in IDLE")

    # release: the write lands on one edge, and ACTIVE with the tails on must follow on the next
    await harness.write(CTRL, ctrl(idle=False))
    clocks = 0
    while clocks < 4:
        await RisingEdge(dut.ck125)
        await ReadOnly()
        clocks += 1
        if int(dut.state.value) == ACTIVE and int(dut.tail_en.value) == 1:
            break
    case.figures["release_clocks"] = clocks
    case.expect(clocks <= 1, f"ACTIVE with tail_en high {clocks} word clocks after the release write")
    case.expect((int(dut.zq.value), int(dut.trim.value), int(dut.post.value)) == codes, "codes changed at release")


async def prbs(harness, case):
    result = await harness.wake()
    check_training(case, harness.link, result)
    errors, bits = prbs_errors(await capture(harness, 40))
    case.figures.update({"prbs_bit_errors": errors, "prbs_bits": bits})
    case.expect(bits >= 2 * 254, f"only {bits} bits compared")
    case.expect(errors == 0, f"{errors} PRBS bit errors in {bits} bits")


async def patterns(harness, case):
    dut = harness.dut
    await harness.wake()

    word = 0xC3A51E69
    dut.data.value = word
    await harness.write(CTRL, ctrl(pattern=PATTERN_USER))
    expected = measure.gray_levels([(word >> n) & 1 for n in range(32)])
    levels = np.array(await capture(harness, 8))
    # a capture may begin on either half of the word
    matches = [np.array_equal(levels, np.roll(np.tile(expected, 4), -shift)) for shift in (0, 8)]
    case.expect(any(matches), f"user word sent as {levels[:16].tolist()}, expected {expected.tolist()}")

    for level in range(4):
        await harness.write(CTRL, ctrl(pattern=PATTERN_STATIC, level=level))
        levels = await capture(harness, 4)
        case.expect(set(levels) == {level}, f"static level {level} sent as {sorted(set(levels))}")

    await harness.write(CTRL, ctrl(pattern=PATTERN_CLOCK))
    levels = await capture(harness, 4)
    case.expect(levels == [3, 0] * 16, f"clock pattern sent as {levels[:8]}")


CASES = {}
for error in LSB_ERRORS:
    CASES[f"lsb_ratio_{'m' if error < 0 else 'p'}{round(abs(error) * 100):02d}"] = (
        lsb_ratio_case(error), {"lsb_ratio_error": error})
for needed, expected, error in ZQ_ENDS:
    CASES[f"zq_needs_{'m' if needed < 0 else ''}{abs(needed):g}".replace(".", "p")] = (
        zq_end_case(expected, error), {"zq_needed": needed})
CASES.update({
    "zq_dead": (zq_dead, {"zq_dead": True}),
    "rext_open": (rext_open, {"rext_open": True}),
    "zq_stall": (stall_case("zq_done", "ZQ"), {}),
    "trim_stall": (stall_case("trim_done", "TRIM"), {}),
    "reset_during_training": (reset_during_training, {}),
    "write_during_training": (write_during_training, {}),
    "idle_release": (idle_release, {}),
    "prbs": (prbs, {}),
    "patterns": (patterns, {}),
})


def make_test(name, body, perturbation):
    async def test(dut):
        link = base_link()
        if perturbation:
            link = link.perturbed(**perturbation)
        await run_case(dut, name, body, link)
    test.__name__ = test.__qualname__ = name
    return cocotb.test(name=name)(test)


for _name, (_body, _perturbation) in CASES.items():
    globals()[_name] = make_test(_name, _body, _perturbation)


# training for other benches

SCENARIOS = {"normal": None, "reset_during_training": reset_during_training,
             "write_during_training": write_during_training}


@cocotb.test()
async def train(dut):
    """One training on the link, its result written as JSON for model.train."""
    link = base_link()
    scenario = os.environ.get("LOGIC_CASE", "normal")
    post = int(os.environ.get("LOGIC_POST", "0"))
    harness = Harness(dut, link)
    await harness.start()
    if SCENARIOS[scenario] is None:
        result = await harness.wake()
    else:
        await SCENARIOS[scenario](harness, Case(scenario))
        result = harness.result()
        result["cal_clocks"] = harness.done_clock
    assert result["done"], "training never finished"
    await harness.write(DEEMPH, post)
    result["post"] = int(dut.post.value)
    result["violations"] = harness.violations
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result))

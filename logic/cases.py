import json
import os

import cocotb
import numpy as np
from cocotb.triggers import First, RisingEdge, Timer

from logic import model, sim
from logic.registers import (CLOCK_FAIL, FAILED_HI, FAILED_LO, LINK_FAIL, SPARE, STATE, TRACK, UI_CODES,
                             cause_names, failed_lanes, state_name)
from logic.sim import WORD_NS, counter

LANES = model.LANES
TT = model.corner_lane("tt")
SS = model.corner_lane("ss")
FF = model.corner_lane("ff")
COLD = dict(TT, code_delay_ps=model.drift_delays(model.COLD))
HOT = model.drift_delays(model.HOT)
FF_COLD = dict(FF, code_delay_ps=model.path_delays(model.FF_COLD))

BRINGUP_LIMIT = 8000
STATUS_SETTLE = 32
TRACK_INTERVAL = 4096
# over five intervals the ramp outruns tracking after a repair, and drift_after_repair loses payload words
RAMP_INTERVALS = 6
RAMP_START = 3072
STUCK = 5
SKEWED = 9
NEAR_END = 7
# warming_fast's lane at the low end of the line, and the codes it must train at
LOW_LANE = 0
LOW_CODES = (1, 2)
# a lane fails in DATA this long after link_up, inside the first interval's measurements
FAIL_AFTER = 600
POLL_WORDS = 16


class Record:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.notes = []
        self.figures = {}

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition

    def note(self, message):
        self.notes.append(message)

    def save(self):
        path = os.environ.get("LOGIC_RESULT")
        if not path:
            raise RuntimeError("LOGIC_RESULT names no result file")
        with open(path, "w") as handle:
            json.dump({"case": self.name, "passed": not self.misses, "misses": self.misses,
                       "notes": self.notes, "figures": self.figures}, handle, indent=1)


def case(function):
    async def run(dut):
        record = Record(function.__name__)
        try:
            await function(dut, record)
        except sim.Unreadable as error:
            record.expect(False, f"bus read failed: {error}")
        record.save()

    run.__name__ = function.__name__
    run.__qualname__ = function.__name__
    return cocotb.test()(run)


def spread(seed, span_ps=150.0):
    return [float(value) for value in np.random.default_rng(seed).uniform(-span_ps, span_ps, LANES)]


def placed(lane, codes):
    return [model.skew_to_centre(lane, code) for code in codes]


def summary(status):
    return (f"state {state_name(status['state'])}, cause {'+'.join(cause_names(status['cause']))}, "
            f"failed lanes {status['failed']}")


async def bring_up(dut, record, setup, words=BRINGUP_LIMIT):
    await sim.power_up(dut, setup)
    up = await sim.wait_link_up(dut, words)
    # the registers follow the word clock domain through a handshake on refclk
    await Timer(STATUS_SETTLE * WORD_NS, unit="ns")
    status = await sim.status(dut)
    record.note(summary(status) + f", BRINGUP_WORDS {status['bringup_words']}, "
                f"{counter(dut, 'rx_words')} word clocks after reset")
    record.expect(up and status["state"] == TRACK, f"no TRACK within {words} word clocks: {summary(status)}")
    return status


async def end_state(dut, record, setup, words=BRINGUP_LIMIT):
    await sim.power_up(dut, setup)
    state = await sim.wait_state(dut, {TRACK, LINK_FAIL, CLOCK_FAIL}, words)
    status = await sim.status(dut)
    record.note(summary(status))
    if state not in (TRACK, LINK_FAIL, CLOCK_FAIL):
        record.expect(False, f"no end state within {words} word clocks: {summary(status)}")
    return status


def check_eyes(record, setup, codes, lanes, lane=None):
    lane = lane or setup["lane"]
    for index in lanes:
        passing = model.passing_codes(lane, setup["skew_ps"][index])
        record.expect(codes[index] in passing,
                      f"lane {index} sits at code {codes[index]}, outside its eye {model.runs(passing)}")


def check_steps(dut, record):
    errors = counter(dut, "step_errors")
    record.expect(errors == 0, f"{errors} code moves larger than one step a word clock")
    record.figures["code_moves"] = counter(dut, "code_moves")


async def check_payload(dut, record, words, wait=64):
    # TRACK asks the host for DATA, so payload_valid can follow link_up by one round trip
    if not int(dut.payload_valid.value):
        await First(RisingEdge(dut.payload_valid), Timer(wait * WORD_NS, unit="ns"))
    before = counter(dut, "payload_words")
    await Timer(words * WORD_NS, unit="ns")
    received = counter(dut, "payload_words") - before
    errors = counter(dut, "payload_errors")
    record.expect(received >= words - 2, f"payload valid for {received} of {words} word clocks")
    record.expect(errors == 0, f"{errors} payload words wrong")
    record.figures["payload_words"] = counter(dut, "payload_words")


def check_repair(dut, record, status, lane):
    record.expect(status["failed"] == [lane], f"failed lanes {status['failed']}, not [{lane}]")
    record.expect(status["spare"] == 0x20 | lane, f"SPARE reads 0x{status['spare']:02x}, not 0x{0x20 | lane:02x}")
    record.expect(status["lanes"][lane]["cause"] != "none", f"lane {lane} shows no cause")
    remap = counter(dut, "host_remap")
    record.expect(remap == 0x20 | lane, f"the host holds REMAP 0x{remap:02x}")


async def healthy(dut, record, setup, lanes=range(LANES), words=1000):
    status = await bring_up(dut, record, setup)
    if status["state"] != TRACK:
        check_steps(dut, record)
        return status
    check_eyes(record, setup, sim.codes(dut), lanes)
    await check_payload(dut, record, words, setup.get("host_latency", 16) + 64)
    check_steps(dut, record)
    return status


@case
async def clean_tt(dut, record):
    setup = {"lane": TT, "skew_ps": spread(1), "refclk_ppm": 37, "refclk_phase_ps": 3217}
    status = await healthy(dut, record, setup)
    record.expect(status["cause"] == 0 and not status["failed"], f"clean link reports {summary(status)}")
    record.expect(status["spare"] == 0, f"SPARE reads 0x{status['spare']:02x} on a clean link")
    link_up_words = counter(dut, "words_at_link_up")
    record.expect(0 < status["bringup_words"] <= link_up_words,
                  f"BRINGUP_WORDS {status['bringup_words']} against {link_up_words} word clocks from reset to link_up")
    if status["state"] == TRACK:
        record.figures["bringup_word_clocks"] = status["bringup_words"]


@case
async def slow_step(dut, record):
    setup = {"lane": SS, "skew_ps": spread(2), "refclk_ppm": -41}
    status = await healthy(dut, record, setup)
    record.expect(status["min_run"] == 4, f"MIN_RUN reads {status['min_run']}, not 4")


async def repaired(dut, record, fault, lane):
    setup = {"lane": TT, "skew_ps": spread(3), fault: [lane], "refclk_ppm": 37}
    status = await healthy(dut, record, setup, [index for index in range(LANES) if index != lane])
    if status["state"] == TRACK:
        check_repair(dut, record, status, lane)


@case
async def stuck_low(dut, record):
    await repaired(dut, record, "stuck_low", STUCK)


@case
async def stuck_high(dut, record):
    await repaired(dut, record, "stuck_high", 11)


@case
async def dead_spare(dut, record):
    setup = {"lane": TT, "skew_ps": spread(4), "dead": [model.SPARE], "refclk_ppm": 37}
    status = await healthy(dut, record, setup, range(16))
    record.expect(status["failed"] == [model.SPARE], f"failed lanes {status['failed']}, not the spare")
    record.expect(status["spare"] & 0x60 == 0, f"SPARE reads 0x{status['spare']:02x} with a dead spare")


@case
async def skew_fail(dut, record):
    skews = spread(5)
    skews[SKEWED] += 2.5 * model.UI_PS
    setup = {"lane": TT, "skew_ps": skews, "stuck_low": [STUCK], "refclk_ppm": 37}
    status = await end_state(dut, record, setup)
    record.expect(status["state"] == LINK_FAIL, f"ends in {state_name(status['state'])}, not LINK_FAIL")
    record.expect(status["cause"] >> 2 & 1, f"CAUSE {cause_names(status['cause'])} lacks SKEW")
    record.expect(status["lanes"][SKEWED]["cause"] == "SKEW",
                  f"lane {SKEWED} cause {status['lanes'][SKEWED]['cause']}, not SKEW")
    record.expect(STUCK in status["failed"] and SKEWED in status["failed"],
                  f"failed lanes {status['failed']} lack {STUCK} or {SKEWED}")
    record.expect(counter(dut, "words_at_link_up") < 0, "link_up rose")
    check_steps(dut, record)


@case
async def split_fast(dut, record):
    ui_codes = model.UI_PS / model.LSB_PS["ff"]
    offsets = np.linspace(-2.0, 2.0, LANES)
    skews = [model.skew_placing(FF, 15.5 + offset, model.window_centre(FF) + 0.5) for offset in offsets]
    setup = {"lane": FF, "skew_ps": skews, "refclk_ppm": 37}
    for index in range(LANES):
        found = model.runs(model.passing_codes(FF, skews[index]))
        if not (found[0][0] == 0 and found[-1][1] == 31 and len(found) == 2):
            raise RuntimeError(f"lane {index} is not split across codes 0 and 31: {found}")
    status = await healthy(dut, record, setup)
    if status["state"] == TRACK:
        codes = sim.codes(dut)
        for index in range(LANES):
            error = model.centre_error_ui(FF, codes[index], skews[index]) * ui_codes
            record.expect(error <= 2.0, f"lane {index} at code {codes[index]} is {error:.1f} codes off its eye centre")


def check_pass_maps(dut, record, setup, lanes=range(LANES)):
    maps = sim.bitmaps(dut)
    for index in lanes:
        expected = model.passing_codes(setup["lane"], setup["skew_ps"][index])
        swept = [code for code in range(model.CODES) if maps[index] >> code & 1]
        record.expect(swept == expected,
                      f"lane {index} swept {model.runs(swept)} where the model passes {model.runs(expected)}")


@case
async def pass_map_tt(dut, record):
    setup = {"lane": TT, "skew_ps": spread(1), "refclk_ppm": 37, "refclk_phase_ps": 3217}
    await bring_up(dut, record, setup)
    check_pass_maps(dut, record, setup)
    check_steps(dut, record)


@case
async def pass_map_ss(dut, record):
    setup = {"lane": SS, "skew_ps": spread(2), "refclk_ppm": -41}
    await bring_up(dut, record, setup)
    check_pass_maps(dut, record, setup)
    check_steps(dut, record)


def shadow_bound(latency):
    """word clocks from a lane's first wrong word to FAILED showing it through shadowing (logic notes, Shadowing)"""
    round_trip = latency + 14
    return 18 * round_trip + 2860 + 318


def report_bound():
    """word clocks from a lane's first stuck sample to FAILED and STATE showing it (logic notes, Activity check)"""
    return 59


def repair_bound(latency, recentring=False):
    """word clocks from a lane's first stuck sample to SPARE showing its repair (logic notes, Activity check)"""
    round_trip = latency + 14
    return (round_trip + 187) if recentring else (2 * round_trip + 90)


async def words_until(dut, condition, limit):
    """wait, one word clock at a time, until condition() holds; returns the words waited or None"""
    for waited in range(limit):
        if condition():
            return waited
        await Timer(WORD_NS, unit="ns")
    return None


def inside(dut, name):
    value = getattr(dut.rx.sequencer, name).value
    return int(value) if value.is_resolvable else -1


async def fail_in_data(dut, record, setup, lane, wanted, when=None, fault="stuck_low", recentring=False,
                       shadowed=False):
    """Fail a lane in DATA and poll the registers; returns the word clocks until FAILED shows it."""
    if not setup.get("ramp_words"):
        status = await bring_up(dut, record, setup)
        if status["state"] != TRACK:
            return None
    await Timer(FAIL_AFTER * WORD_NS, unit="ns")
    if when is not None and not record.expect(await when(), "the sequencer never reached the step asked for"):
        return None
    errors = counter(dut, "payload_errors")
    record.expect(errors == 0, f"{errors} payload words wrong before the lane failed")
    report = report_bound()
    repair = repair_bound(setup.get("host_latency", 16), recentring)
    if shadowed:
        report = repair = shadow_bound(setup.get("host_latency", 16))
    start = counter(dut, "rx_words")
    record.note(f"lane {lane} fails ({fault}) at sequencer step {inside(dut, 'step')}")
    getattr(dut, fault).value = int(getattr(dut, fault).value) | 1 << lane
    seen = repaired = None
    while counter(dut, "rx_words") - start <= max(report, repair) + 4 * POLL_WORDS:
        await Timer(POLL_WORDS * WORD_NS, unit="ns")
        failed = failed_lanes(await sim.read(dut, FAILED_LO), await sim.read(dut, FAILED_HI))
        state = await sim.read(dut, STATE) & 0xF
        if seen is None and lane in failed and state in wanted:
            seen = counter(dut, "rx_words") - start
        if LINK_FAIL in wanted and seen is not None:
            break
        if LINK_FAIL not in wanted and repaired is None and await sim.read(dut, SPARE) == 0x20 | lane:
            repaired = counter(dut, "rx_words") - start
        if seen is not None and repaired is not None:
            break
    record.figures["report_word_clocks"] = seen
    record.figures["report_bound"] = report
    record.note(f"lane {lane} reported after {seen} word clocks (bound {report}), repaired after {repaired} "
                f"(bound {repair}), {counter(dut, 'payload_errors') - errors} payload words wrong meanwhile")
    # a poll can come up to POLL_WORDS after the report
    record.expect(seen is not None and seen <= report + POLL_WORDS,
                  f"lane {lane} not reported within {report} word clocks of failing in DATA")
    if LINK_FAIL not in wanted:
        record.figures["repair_word_clocks"] = repaired
        record.expect(repaired is not None and repaired <= repair + POLL_WORDS,
                      f"lane {lane} not repaired within {repair} word clocks of failing in DATA")
    return seen


async def repaired_in_data(dut, record, setup, when=None, recentring=False, fault="stuck_low", cause="STUCK"):
    seen = await fail_in_data(dut, record, setup, STUCK, {TRACK}, when, fault, recentring, cause == "SHADOW")
    if seen is None:
        check_steps(dut, record)
        return
    # the status handshake, then every payload word must be right
    await Timer(64 * WORD_NS, unit="ns")
    status = await sim.status(dut)
    record.note(summary(status) + f", SPARE 0x{status['spare']:02x}")
    record.expect(status["state"] == TRACK, f"after the repair: {summary(status)}")
    record.expect(cause in cause_names(status["cause"]), f"CAUSE {cause_names(status['cause'])} lacks {cause}")
    record.expect(status["lanes"][STUCK]["cause"] == cause,
                  f"lane {STUCK} cause {status['lanes'][STUCK]['cause']}, not {cause}")
    check_repair(dut, record, status, STUCK)
    errors = counter(dut, "payload_errors")
    before = counter(dut, "payload_words")
    await Timer(1000 * WORD_NS, unit="ns")
    received = counter(dut, "payload_words") - before
    wrong = counter(dut, "payload_errors") - errors
    record.expect(received >= 998, f"payload valid for {received} of 1000 word clocks after the repair")
    record.expect(wrong == 0, f"{wrong} payload words wrong after the repair")
    record.expect(counter(dut, "link_drops") == 0, "link_up fell")
    check_steps(dut, record)


@case
async def fail_in_data_tt(dut, record):
    setup = {"lane": TT, "skew_ps": spread(13), "refclk_ppm": 37}
    await repaired_in_data(dut, record, setup)


@case
async def dead_in_data(dut, record):
    # random bits pass the activity check, so shadowing must find the lane
    setup = {"lane": TT, "skew_ps": spread(20), "refclk_ppm": 37}
    await repaired_in_data(dut, record, setup, fault="dead", cause="SHADOW")


# the spare shadows another lane when lane 5 sticks
SHADOWED_LANE = 9


@case
async def fail_in_data_shadow(dut, record):
    setup = {"lane": TT, "skew_ps": spread(15), "refclk_ppm": 37}

    async def in_slot():
        return await words_until(dut, lambda: inside(dut, "step") == 32
                                 and inside(dut, "shadow_lane") == SHADOWED_LANE, 6000) is not None

    await repaired_in_data(dut, record, setup, in_slot)


@case
async def fail_in_data_search(dut, record):
    setup = {"lane": TT, "skew_ps": spread(16), "refclk_ppm": 37}

    async def in_search():
        # two dwells into the spare's eye search, so its code is away from home
        found = await words_until(dut, lambda: inside(dut, "search_dwell") == 1, 6000)
        await Timer(60 * WORD_NS, unit="ns")
        return found is not None and inside(dut, "search_dwell") == 1

    await repaired_in_data(dut, record, setup, in_search)


@case
async def fail_in_data_recentre(dut, record):
    targets = [22 + index % 3 for index in range(LANES)]
    skews = placed(COLD, targets)
    skews[NEAR_END] = model.skew_placing(COLD, 3.6, model.window_centre(COLD))
    setup = {"lane": COLD, "skew_ps": skews, "refclk_ppm": 37, "hot_delay_ps": HOT, "ring_drift": 1.0,
             "ramp_words": (RAMP_START, RAMP_INTERVALS * TRACK_INTERVAL)}
    status = await bring_up(dut, record, setup)
    if status["state"] != TRACK:
        check_steps(dut, record)
        return

    async def walking():
        # the de-map has taken lane 7 from the spare and its code walks one UI
        return await words_until(dut, lambda: inside(dut, "step") in (19, 20, 21), 30000) is not None

    await repaired_in_data(dut, record, setup, walking, recentring=True)


@case
async def spare_stuck_in_shadow(dut, record):
    setup = {"lane": TT, "skew_ps": spread(19), "refclk_ppm": 37}
    status = await bring_up(dut, record, setup)
    if status["state"] != TRACK:
        check_steps(dut, record)
        return
    in_slot = await words_until(dut, lambda: inside(dut, "step") == 32
                                and inside(dut, "shadow_lane") == SHADOWED_LANE, 6000)
    if not record.expect(in_slot is not None, "the spare never shadowed lane 9"):
        return
    dut.stuck_low.value = int(dut.stuck_low.value) | 1 << model.SPARE
    await Timer((repair_bound(setup.get("host_latency", 16)) + 64) * WORD_NS, unit="ns")
    status = await sim.status(dut)
    remap = counter(dut, "host_remap")
    record.note(summary(status) + f", SPARE 0x{status['spare']:02x}, lane 16 cause {status['lanes'][16]['cause']}, "
                f"lane {SHADOWED_LANE} cause {status['lanes'][SHADOWED_LANE]['cause']}, host REMAP 0x{remap:02x}")
    record.expect(status["state"] == TRACK, f"after the spare stuck: {summary(status)}")
    record.expect(status["failed"] == [model.SPARE], f"failed lanes {status['failed']}, not the spare alone")
    record.expect(status["spare"] == 0 and remap == 0, f"SPARE 0x{status['spare']:02x}, host REMAP 0x{remap:02x}")
    errors = counter(dut, "payload_errors")
    before = counter(dut, "payload_words")
    await Timer(1000 * WORD_NS, unit="ns")
    received = counter(dut, "payload_words") - before
    wrong = counter(dut, "payload_errors") - errors
    record.expect(received >= 998 and wrong == 0, f"{wrong} wrong of {received} payload words after the spare stuck")
    record.expect(counter(dut, "link_drops") == 0, "link_up fell")
    check_steps(dut, record)


@case
async def fail_in_data_spare_used(dut, record):
    setup = {"lane": TT, "skew_ps": spread(14), "stuck_high": [11], "refclk_ppm": 37}
    await spare_used(dut, record, setup, "stuck_low")


@case
async def clock_stop_spare_used(dut, record):
    setup = {"lane": TT, "skew_ps": spread(17), "stuck_high": [11], "refclk_ppm": 37}
    await spare_used(dut, record, setup, "clock_stop")


async def spare_used(dut, record, setup, fault):
    await fail_in_data(dut, record, setup, STUCK, {LINK_FAIL}, fault=fault)
    status = await sim.status(dut)
    record.note(summary(status) + f", SPARE 0x{status['spare']:02x}")
    record.expect(status["state"] == LINK_FAIL, f"ends in {state_name(status['state'])}, not LINK_FAIL")
    record.expect(status["failed"] == [11, STUCK] or status["failed"] == [STUCK, 11],
                  f"failed lanes {status['failed']}, not 5 and 11")
    record.expect(status["lanes"][STUCK]["cause"] == "STUCK",
                  f"lane {STUCK} cause {status['lanes'][STUCK]['cause']}, not STUCK")
    record.expect(not sim.link_is_up(dut) and not int(dut.payload_valid.value), "link_up or payload_valid high")
    check_steps(dut, record)


@case
async def prbs_payload(dut, record):
    # lane 15's payload is the PRBS7 of its own scrambler, so the wire carries only the fold
    setup = {"lane": TT, "skew_ps": spread(18), "refclk_ppm": 37, "prbs_lane": 15}
    status = await healthy(dut, record, setup)
    record.expect(status["cause"] == 0 and not status["failed"], f"PRBS7 payload reports {summary(status)}")
    later = await sim.status(dut)
    record.expect(later["state"] == TRACK and not later["failed"], f"after 1000 payload words: {summary(later)}")


@case
async def no_clock(dut, record):
    setup = {"lane": TT, "skew_ps": spread(6), "forwarded": False, "refclk_ppm": 37}
    await sim.power_up(dut, setup)
    state = await sim.wait_state(dut, {CLOCK_FAIL}, 1000, every=16)
    status = await sim.status(dut)
    record.note(summary(status))
    record.expect(state == CLOCK_FAIL, f"no CLOCK_FAIL within 1000 word times: {summary(status)}")
    record.expect(status["cause"] & 1, f"CAUSE {cause_names(status['cause'])} lacks CLOCK")
    record.expect(not sim.link_is_up(dut), "link_up is high")


@case
async def divider_phases(dut, record):
    setup = {"lane": TT, "skew_ps": spread(7), "refclk_ppm": 37}
    aligns = []
    for phase in range(8):
        setup["divider_start"] = phase
        if phase:
            await sim.power_down(dut)
        errors = counter(dut, "payload_errors")
        status = await bring_up(dut, record, setup)
        aligns.append(status["align"])
        if status["state"] != TRACK:
            record.expect(False, f"divider start {phase}: {summary(status)}")
            continue
        before = counter(dut, "payload_words")
        await Timer(300 * WORD_NS, unit="ns")
        words = counter(dut, "payload_words") - before
        wrong = counter(dut, "payload_errors") - errors
        record.expect(words >= 298 and wrong == 0,
                      f"divider start {phase}: {wrong} wrong of {words} payload words")
    record.note(f"ALIGN by start phase {aligns}")
    check_steps(dut, record)


async def caught_in_verify(dut, record, mode):
    setup = {"lane": TT, "skew_ps": spread(8), "stuck_low": [STUCK], "host_mode": mode, "refclk_ppm": 37}
    status = await end_state(dut, record, setup, 12000)
    record.expect(status["state"] == LINK_FAIL, f"ends in {state_name(status['state'])}, not LINK_FAIL")
    record.expect(status["cause"] >> 5 & 1, f"CAUSE {cause_names(status['cause'])} lacks VERIFY")
    record.expect(counter(dut, "words_at_link_up") < 0, "link_up rose")
    check_steps(dut, record)


@case
async def shifting_host(dut, record):
    await caught_in_verify(dut, record, "shifting")


@case
async def remap_lost(dut, record):
    await caught_in_verify(dut, record, "dropping")


async def ramped(dut, record, setup, lanes, trained=None):
    setup.setdefault("hot_delay_ps", HOT)
    if "ring_hot_ps" not in setup:
        setup["ring_drift"] = 1.0
    ramp = RAMP_INTERVALS * TRACK_INTERVAL
    setup["ramp_words"] = (RAMP_START, ramp)
    status = await bring_up(dut, record, setup)
    if status["state"] != TRACK:
        check_steps(dut, record)
        return status
    check_eyes(record, setup, sim.codes(dut), lanes)
    record.note(f"codes after bring-up {sim.codes(dut)}")
    if trained:
        await trained(sim.codes(dut))
    if not record.expect(counter(dut, "host_words") < RAMP_START, "bring-up ended after the ramp began"):
        return status
    remaining = RAMP_START + ramp + TRACK_INTERVAL - counter(dut, "host_words")
    before = counter(dut, "payload_words")
    seen = sim.outside(dut)
    for interval in range(-(-remaining // TRACK_INTERVAL)):
        await Timer(min(TRACK_INTERVAL, remaining - interval * TRACK_INTERVAL) * WORD_NS, unit="ns")
        now = sim.outside(dut)
        missed = {lane: now[lane] - seen[lane] for lane in range(LANES) if now[lane] > seen[lane]}
        seen = now
        record.note(f"interval {interval}: codes {sim.codes(dut)}, payload errors {counter(dut, 'payload_errors')}, "
                    f"edges outside the eye {missed or 'none'}")
    received = counter(dut, "payload_words") - before
    status = await sim.status(dut)
    codes = sim.codes(dut)
    record.note(f"after the ramp: {summary(status)}, TRACK_COUNT {status['track_count']}, "
                f"RECENTRED {status['recentred']}, codes {codes}")
    record.expect(status["state"] == TRACK, f"after the ramp: {summary(status)}")
    record.expect(counter(dut, "link_drops") == 0, "link_up fell during the ramp")
    record.expect(received >= remaining - 2, f"payload valid for {received} of {remaining} word clocks")
    errors = counter(dut, "payload_errors")
    record.expect(errors == 0, f"{errors} payload words wrong")
    record.expect(status["track_count"] >= RAMP_INTERVALS,
                  f"TRACK_COUNT {status['track_count']} over {RAMP_INTERVALS + 1} intervals")
    hot = dict(setup["lane"], code_delay_ps=setup["hot_delay_ps"])
    check_eyes(record, setup, codes, lanes, hot)
    check_steps(dut, record)
    record.figures["recentred"] = status["recentred"]
    return status


@case
async def drift_idle_spare(dut, record):
    targets = [4 + round(24 * index / 16) for index in range(LANES)]
    setup = {"lane": COLD, "skew_ps": placed(COLD, targets), "refclk_ppm": 37}
    await ramped(dut, record, setup, range(LANES))


@case
async def drift_after_repair(dut, record):
    targets = [22 + index % 3 for index in range(LANES)]
    setup = {"lane": COLD, "skew_ps": placed(COLD, targets), "stuck_low": [STUCK], "refclk_ppm": 37}
    lanes = [index for index in range(LANES) if index != STUCK]
    status = await ramped(dut, record, setup, lanes)
    if status["state"] == TRACK:
        check_repair(dut, record, status, STUCK)


@case
async def recentre(dut, record):
    targets = [22 + index % 3 for index in range(LANES)]
    skews = placed(COLD, targets)
    skews[NEAR_END] = model.skew_placing(COLD, 3.6, model.window_centre(COLD))
    setup = {"lane": COLD, "skew_ps": skews, "refclk_ppm": 37}

    async def near_end(codes):
        record.expect(codes[NEAR_END] <= 5, f"lane {NEAR_END} trained at code {codes[NEAR_END]}, not near code 2")

    status = await ramped(dut, record, setup, range(LANES), near_end)
    if status["state"] == TRACK:
        record.expect(status["recentred"] >= 1, f"RECENTRED reads {status['recentred']}")


@case
async def warming_fast(dut, record):
    targets = [1.0 + 29.0 * index / 16 for index in range(LANES)]
    setup = {"lane": FF_COLD, "skew_ps": placed(FF_COLD, targets), "refclk_ppm": 37,
             "hot_delay_ps": model.path_delays(model.FF_WARM),
             "ring_cold_ps": model.ring_delays(model.FF_COLD), "ring_hot_ps": model.ring_delays(model.FF_WARM)}

    async def trained(codes):
        ui_codes = await sim.read(dut, UI_CODES)
        record.note(f"UI_CODES {ui_codes}")
        record.expect(ui_codes == 29, f"UI_CODES reads {ui_codes}, not the 29 of the ring's count at ff")
        record.expect(codes[LOW_LANE] in LOW_CODES,
                      f"lane {LOW_LANE} trained at code {codes[LOW_LANE]}, not at code 1 or 2")

    status = await ramped(dut, record, setup, range(LANES), trained)
    record.expect(not status["failed"], f"failed lanes {status['failed']} after warming")


@case
async def late_ack(dut, record):
    setup = {"lane": TT, "skew_ps": spread(9), "host_latency": 400, "refclk_ppm": 37}
    await healthy(dut, record, setup)


@case
async def no_ack(dut, record):
    setup = {"lane": TT, "skew_ps": spread(10), "host_mode": "silent", "refclk_ppm": 37}
    status = await end_state(dut, record, setup, 4000)
    record.expect(status["state"] == LINK_FAIL, f"ends in {state_name(status['state'])}, not LINK_FAIL")
    record.expect(status["cause"] >> 6 & 1, f"CAUSE {cause_names(status['cause'])} lacks HOST")
    record.expect(counter(dut, "host_requests") >= 1, "no request reached the management path")


@case
async def refclk_exact(dut, record):
    # refclk edges fall exactly on spine edges, 20 forwarded clock periods apart
    setup = {"lane": TT, "skew_ps": spread(11), "refclk_ppm": 0, "refclk_phase_ps": 400}
    await healthy(dut, record, setup)


@case
async def reset(dut, record):
    setup = {"lane": TT, "skew_ps": spread(12), "refclk_ppm": 37}
    sim.configure(dut, setup)
    await Timer(60, unit="ns")
    dut.check_unknown.value = 1
    status = await bring_up(dut, record, setup)
    await Timer(200 * WORD_NS + 3, unit="ns")
    dut.por_n.value = 0
    dut.rst_n.value = 0
    await Timer(400, unit="ns")
    if status["state"] == TRACK:
        await bring_up(dut, record, setup)
        await Timer(200 * WORD_NS, unit="ns")
    checks = counter(dut, "unknown_checks")
    tx_unknown = counter(dut, "tx_unknown")
    rx_unknown = counter(dut, "rx_unknown")
    record.expect(checks > 0, "no output was checked")
    record.expect(tx_unknown == 0, f"tx_logic outputs unknown at {tx_unknown} of {checks} clock edges")
    record.expect(rx_unknown == 0, f"rx_logic outputs unknown at {rx_unknown} of {checks} clock edges")


@case
async def train(dut, record):
    with open(os.environ["LOGIC_LANE"]) as handle:
        lane = model.check_lane(json.load(handle))
    setup = {"lane": lane, "skew_ps": [0.0] * LANES, "refclk_ppm": 37}
    status = await bring_up(dut, record, setup)
    record.figures.update({"codes": sim.codes(dut), "state": state_name(status["state"]),
                           "bringup_word_clocks": status["bringup_words"]})

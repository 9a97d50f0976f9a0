from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from logic import model
from logic.registers import (ALIGN, BRINGUP_WORDS, CAUSE, FAILED_HI, FAILED_LO, LANE0, MIN_RUN,
                             RECENTRED, SHADOW, SPARE, STATE, TRACK_COUNT, failed_lanes, lane_register)

WORD_NS = 8
LANES = model.LANES

HOST_MODES = {"normal": 0, "silent": 1, "shifting": 2, "dropping": 3}


class Unreadable(Exception):
    pass


def configure(dut, setup):
    lane = setup["lane"]
    hot = setup.get("hot_delay_ps", lane["code_delay_ps"])
    ring_cold = setup.get("ring_cold_ps") or model.ring_loop_ps(lane["code_delay_ps"], 0.0)
    ring_hot = setup.get("ring_hot_ps") or model.ring_loop_ps(hot, setup.get("ring_drift", 0.0))
    dut.ui_fs.value = model.to_fs(lane["ui_ps"])
    dut.delay_cold_fs.value = model.pack([model.to_fs(value) for value in lane["code_delay_ps"]])
    dut.delay_hot_fs.value = model.pack([model.to_fs(value) for value in hot])
    dut.ring_cold_fs.value = model.pack([model.to_fs(value) for value in ring_cold])
    dut.ring_hot_fs.value = model.pack([model.to_fs(value) for value in ring_hot])
    dut.data_delay_fs.value = model.to_fs(lane["data_delay_ps"])
    dut.odd_offset_fs.value = model.to_fs(lane["odd_offset_ps"])
    dut.skew_fs.value = model.pack([model.to_fs(value) for value in setup["skew_ps"]])
    dut.open_low_ppm.value = round(lane["open_ui"][0] * 1e6)
    dut.open_high_ppm.value = round(lane["open_ui"][1] * 1e6)
    dut.stuck_low.value = mask(setup.get("stuck_low", ()))
    dut.stuck_high.value = mask(setup.get("stuck_high", ()))
    dut.dead.value = mask(setup.get("dead", ()))
    dut.clock_stop.value = mask(setup.get("clock_stop", ()))
    dut.prbs_lane.value = setup.get("prbs_lane", 16)
    dut.divider_start.value = setup.get("divider_start", 0)
    dut.demux_ps.value = round(model.DEMUX_DELAY_PS)
    ramp = setup.get("ramp_words", (0, 0))
    dut.ramp_start_words.value = ramp[0]
    dut.ramp_words.value = ramp[1]
    dut.ref_period_fs.value = round(20e6 * (1 + setup.get("refclk_ppm", 0) * 1e-6))
    dut.ref_phase_fs.value = round(setup.get("refclk_phase_ps", 0) * 1000)
    dut.ring_divide.value = lane.get("ring_divide", model.RING_DIVIDE)
    dut.host_latency.value = setup.get("host_latency", 16)
    dut.host_mode.value = HOST_MODES[setup.get("host_mode", "normal")]
    dut.forwarded.value = 1 if setup.get("forwarded", True) else 0


def mask(lanes):
    word = 0
    for lane in lanes:
        word |= 1 << lane
    return word


async def read(dut, address):
    await FallingEdge(dut.refclk)
    dut.addr.value = address
    dut.re.value = 1
    await FallingEdge(dut.refclk)
    dut.re.value = 0
    value = dut.rdata.value
    if not value.is_resolvable:
        raise Unreadable(f"register 0x{address:02x} reads {value}")
    return int(value)


async def write(dut, address, value):
    await FallingEdge(dut.refclk)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.refclk)
    dut.we.value = 0


async def power_up(dut, setup):
    configure(dut, setup)
    await Timer(100, unit="ns")
    await FallingEdge(dut.host_word)
    dut.rst_n.value = 1
    await FallingEdge(dut.refclk)
    dut.por_n.value = 1


async def power_down(dut):
    dut.por_n.value = 0
    dut.rst_n.value = 0
    await Timer(200, unit="ns")


def link_is_up(dut):
    value = dut.link_up.value
    return value.is_resolvable and int(value) == 1


async def wait_link_up(dut, words):
    if not link_is_up(dut):
        await First(RisingEdge(dut.link_up), Timer(words * WORD_NS, unit="ns"))
    return link_is_up(dut)


async def wait_state(dut, wanted, words, every=32):
    state = None
    for _ in range(max(1, words // every)):
        await Timer(every * WORD_NS, unit="ns")
        state = await read(dut, STATE)
        if state & 0xF in wanted:
            return state & 0xF
    return state & 0xF if state is not None else None


async def status(dut):
    report = {}
    unreadable = []
    names = (("state", STATE), ("cause", CAUSE), ("failed_lo", FAILED_LO), ("failed_hi", FAILED_HI),
             ("min_run", MIN_RUN), ("spare", SPARE), ("bringup_words", BRINGUP_WORDS), ("align", ALIGN),
             ("track_count", TRACK_COUNT), ("recentred", RECENTRED), ("shadow", SHADOW))
    names += tuple((f"lane {lane}", LANE0 + lane) for lane in range(LANES))
    for name, address in names:
        try:
            report[name] = await read(dut, address)
        except Unreadable as error:
            unreadable.append(str(error))
    if unreadable:
        readable = ", ".join(f"{name} 0x{value:x}" for name, value in report.items())
        raise Unreadable(f"{'; '.join(unreadable)} (readable: {readable})")
    report["state"] &= 0xF
    report["lanes"] = [lane_register(report.pop(f"lane {lane}")) for lane in range(LANES)]
    report["failed"] = failed_lanes(report["failed_lo"], report["failed_hi"])
    return report


def codes(dut):
    value = dut.lane_code.value
    if not value.is_resolvable:
        raise Unreadable(f"lane_code is {value}")
    word = int(value)
    return [word >> (5 * lane) & 0x1F for lane in range(LANES)]


def outside(dut):
    return [int(dut.lane[lane].outside.value) for lane in range(LANES)]


def counter(dut, name):
    return int(getattr(dut, name).value)


def bitmaps(dut):
    """each lane's SWEEP verdicts, bit c for code c, read from inside rx_logic"""
    maps = []
    for lane in range(LANES):
        value = dut.rx.sequencer.lane[lane].data.bitmap.value
        if not value.is_resolvable:
            raise Unreadable(f"lane {lane}'s bitmap is {value}")
        maps.append(int(value))
    return maps

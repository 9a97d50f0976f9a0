import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, spice  # noqa: E402
from sim.measure import MeasureError  # noqa: E402

UI = measure.UI
SOURCE_START = 1e-9
WORDS = 16
FLOP_SETUP = 50e-12
SETTLED = 0.1
FIRST_LAUNCH = 7e-9


def sent_bits(time, source, start=SOURCE_START):
    """bits at the source's bit centres, which must be the PRBS7 that the deck builds"""
    count = int(np.floor((time[-1] - start) / UI)) - 1
    if count < 8 * WORDS:
        raise MeasureError("the run holds too few source bits")
    levels = measure.sample(time, source, start + (np.arange(count) + 0.5) * UI)
    bits = (levels > 0).astype(np.int8)
    if not np.array_equal(bits, measure.prbs7(count)):
        raise MeasureError("the source does not send PRBS7 from an all-ones seed")
    return bits


def release_time(time, rstn, vdd):
    edges = measure.crossings(time, rstn, vdd / 2, +1)
    if edges.size != 1:
        raise MeasureError(f"rstn rises {edges.size} times, once expected")
    return edges[0]


def sampling_edges(time, ck4e, release, vdd, words=WORDS):
    """ck4e rising edges from the first complete word on: the first ck4e falling edge after
    the release delivers a word with a stale q0, every later one a complete word"""
    falling = measure.crossings(time, ck4e, vdd / 2, -1)
    falling = falling[falling > release]
    if falling.size < 2:
        raise MeasureError("ck4e does not fall twice after the reset release")
    rising = measure.crossings(time, ck4e, vdd / 2, +1)
    rising = rising[rising > falling[1]][:words]
    if rising.size < words:
        raise MeasureError(f"ck4e gave {rising.size} sampling edges, {words} needed")
    return rising


def recovered_slots(time, outputs, edges, vdd):
    """each demux output sampled a flop setup before every edge, in the serial order
    even q0, odd q0, even q1, odd q1, ... odd q3"""
    slots = []
    for name in measure.SLOT_ORDER:
        if name not in outputs:
            raise MeasureError(f"no waveform for {name}")
        level = measure.sample(time, outputs[name], edges - FLOP_SETUP)
        if np.any((level > SETTLED * vdd) & (level < (1 - SETTLED) * vdd)):
            raise MeasureError(f"{name} is between levels at a sampling edge")
        slots.append((level > vdd / 2).astype(np.int8))
    return slots


def peak_to_peak(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the amplitude window")
    return float(value[inside].max() - value[inside].min())


def least_at(time, value, at):
    """smallest magnitude of value at the given instants"""
    if len(at) == 0:
        raise MeasureError("no sampling instants")
    return float(np.abs(measure.sample(time, value, at)).min())


def demux_margins(time, data, launch, ck2, window, vdd):
    """setup and hold of a demux's first latches against ck2 at vdd/2.

    A bit is launched by a rising edge of launch (the slicer's clock) and captured by the
    ck2 edge that follows the next falling edge of launch. Setup runs from the data within
    10% of its new level to that ck2 edge, hold from the ck2 edge one bit earlier to the
    data leaving 10% of its old level.
    """
    mid, low, high = vdd / 2, SETTLED * vdd, (1 - SETTLED) * vdd
    changes = measure.crossings(time, data, mid)
    changes = changes[(changes > window[0]) & (changes < window[1])]
    if changes.size < 4:
        raise MeasureError("the slicer output changes too few times")
    rising = measure.crossings(time, launch, mid, +1)
    falling = measure.crossings(time, launch, mid, -1)
    toggles = measure.crossings(time, ck2, mid)
    rise_high = measure.crossings(time, data, high, +1)
    rise_low = measure.crossings(time, data, low, +1)
    fall_low = measure.crossings(time, data, low, -1)
    fall_high = measure.crossings(time, data, high, -1)
    up = np.interp(changes, time, np.gradient(data, time)) > 0
    setup, hold = [], []
    for change, rises in zip(changes, up):
        fired = rising[rising < change]
        if fired.size == 0:
            raise MeasureError("a slicer output changes before its first clock edge")
        half = falling[falling > fired[-1]]
        half_before = falling[falling < fired[-1]]
        if half.size == 0 or half_before.size == 0:
            raise MeasureError("no clock edge around a slicer output change")
        capture = toggles[toggles > half[0]]
        previous = toggles[toggles > half_before[-1]]
        settle = (rise_high if rises else fall_low)
        leave = (rise_low if rises else fall_high)
        settle = settle[settle > change]
        leave = leave[leave < change]
        if capture.size == 0 or previous.size == 0 or settle.size == 0 or leave.size == 0:
            raise MeasureError("a slicer output change has no capture edge or no settled level")
        setup.append(capture[0] - settle[0])
        hold.append(leave[-1] - previous[0])
    return float(min(setup)), float(min(hold))


def sample_phase(time, data, clock, window, vdd):
    """phase of the clock's rising edges after the data's zero crossings, in UI"""
    inside = (time >= window[0]) & (time <= window[1])
    edges = measure.crossings(time[inside], data[inside], 0.0)
    rising = measure.crossings(time[inside], clock[inside], vdd / 2, +1)
    if edges.size < 8 or rising.size < 4:
        raise MeasureError("too few data crossings or clock edges for the sampling phase")
    crossing = np.angle(np.mean(np.exp(2j * np.pi * edges / UI))) / (2 * np.pi)
    at = np.angle(np.mean(np.exp(2j * np.pi * rising / UI))) / (2 * np.pi)
    return float((at - crossing) % 1.0)


NEEDED = ["time", "v(padp)", "v(padn)", "v(padp_src)", "v(padn_src)", "v(rstn)", "v(ck4e)",
          "v(xrx.outp)", "v(xrx.outn)", "v(xrx.clk)", "v(xrx.clkb)", "v(xrx.se)", "v(xrx.so)",
          "v(xrx.ck2e)", "v(xrx.ck2o)"] + [f"v({name})" for name in measure.SLOT_ORDER]


def figures(vectors, vdd):
    missing = [name for name in NEEDED if name not in vectors]
    if missing:
        raise MeasureError(f"the raw file lacks {', '.join(missing)}")
    time = vectors["time"]
    source = vectors["v(padp_src)"] - vectors["v(padn_src)"]
    pad = vectors["v(padp)"] - vectors["v(padn)"]
    slicer_in = vectors["v(xrx.outp)"] - vectors["v(xrx.outn)"]
    clk, clkb = vectors["v(xrx.clk)"], vectors["v(xrx.clkb)"]

    sent = sent_bits(time, source)
    release = release_time(time, vectors["v(rstn)"], vdd)
    edges = sampling_edges(time, vectors["v(ck4e)"], release, vdd)
    outputs = {name: vectors[f"v({name})"] for name in measure.SLOT_ORDER}
    compared = measure.compare_slots(recovered_slots(time, outputs, edges, vdd), sent)

    # the first compared bit leaves its slicer about 6.5 ns before the first sampling edge
    window = (edges[0] - FIRST_LAUNCH, edges[-1])
    instants = np.concatenate([measure.crossings(time, clock, vdd / 2, +1) for clock in (clk, clkb)])
    instants = instants[(instants > window[0]) & (instants < window[1])]
    even = demux_margins(time, vectors["v(xrx.se)"], clk, vectors["v(xrx.ck2e)"], window, vdd)
    odd = demux_margins(time, vectors["v(xrx.so)"], clkb, vectors["v(xrx.ck2o)"], window, vdd)
    return {
        "bit_errors": compared["bit_errors"],
        "bits": compared["bits"],
        "input_mvppd": 1e3 * peak_to_peak(time, pad, window),
        "slicer_input_min_mv": 1e3 * least_at(time, slicer_in, instants),
        "demux_setup_margin_ui": min(even[0], odd[0]) / UI,
        "demux_hold_margin_ui": min(even[1], odd[1]) / UI,
        "sample_phase_even_ui": sample_phase(time, slicer_in, clk, window, vdd),
        "sample_phase_odd_ui": sample_phase(time, slicer_in, clkb, window, vdd),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"rx_post: {missing.args[0]} is not set; run this through signoff")
    vectors = spice.read_raw(folder / "rx.raw")
    for name, value in figures(vectors, vdd).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as failure:
        print(f"rx_post: {failure}", file=sys.stderr)
        sys.exit(1)

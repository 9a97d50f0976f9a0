import re
from dataclasses import dataclass

import numpy as np

from model.driver import fit_admittance
from sim.measure import MeasureError, crossings, rise_times, slope_at

NOISE = re.compile(r"^(data|clock)_onoise\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


@dataclass
class Receiver:
    """far-end load and preamp of one corner"""
    frequency: np.ndarray
    gain: np.ndarray
    clock_gain: np.ndarray
    conductance: float
    capacitance: float
    noise_rms: float
    clock_noise_rms: float

    def preamp(self, frequency):
        """slicer input over pad voltage, differential"""
        return extend(self.frequency, self.gain, frequency)

    def clock_preamp(self, frequency):
        """clkrx input over pad voltage in the clock lane, whose preamp drives clkrx"""
        return extend(self.frequency, self.clock_gain, frequency)

    def admittance(self, frequency):
        return self.conductance + 2j * np.pi * np.asarray(frequency) * self.capacitance

    def dc_gain(self):
        return float(np.abs(self.gain[0]))


def extend(points, gain, frequency):
    """gain between measured frequencies in log frequency, flat below the first point and
    falling as 1/f above the last"""
    frequency = np.abs(np.asarray(frequency, dtype=float))
    top = points[-1]
    inside = np.log(np.clip(frequency, points[0], top))
    magnitude = np.exp(np.interp(inside, np.log(points), np.log(np.abs(gain))))
    phase = np.interp(inside, np.log(points), np.unwrap(np.angle(gain)))
    magnitude = magnitude * np.where(frequency > top, top / np.maximum(frequency, top), 1.0)
    return magnitude * np.exp(1j * phase)


def output_noise(log_text):
    """total output noise of the data and the clock lane's preamps that .noise printed, V rms"""
    found = NOISE.findall(log_text)
    names = [name for name, _ in found]
    if sorted(names) != ["clock", "data"]:
        raise MeasureError(f"expected one data and one clock output noise in the log, found {names}")
    values = {}
    for name, text in found:
        value = float(text)
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} output noise {value} is not a positive number")
        values[name] = value
    return values["data"], values["clock"]


def from_ac(vectors, noise_rms, clock_noise_rms):
    """preamp gain and pad admittance from the .ac of the lane receiver driven at its pads"""
    frequency = np.real(vectors["frequency"])
    pad = vectors["v(padp)"] - vectors["v(padn)"]
    out = vectors["v(xrx.outp)"] - vectors["v(xrx.outn)"]
    current = (vectors["i(vmip)"] - vectors["i(vmin)"]) / 2
    if np.any(np.abs(pad) == 0) or not np.all(np.isfinite(out)):
        raise MeasureError("receiver .ac has no pad voltage or a non-finite output")
    gain = out / pad
    clock_pad = vectors["v(ackp)"] - vectors["v(ackn)"]
    if np.any(np.abs(clock_pad) == 0):
        raise MeasureError("receiver .ac has no clock pad voltage")
    clock_gain = (vectors["v(xacr.outp)"] - vectors["v(xacr.outn)"]) / clock_pad
    conductance, capacitance = fit_admittance(frequency, current / pad)
    for name, values in (("preamp", gain), ("clock lane preamp", clock_gain)):
        if not 0.5 < np.abs(values[0]) < 50:
            raise MeasureError(f"{name} gain {np.abs(values[0]):.3g} V/V is not a working preamp's")
    return Receiver(frequency=frequency, gain=gain, clock_gain=clock_gain, conductance=conductance,
                    capacitance=capacitance, noise_rms=noise_rms, clock_noise_rms=clock_noise_rms)


def bandwidth(receiver):
    """-3 dB frequency of the preamp from its .ac"""
    magnitude = np.abs(receiver.gain)
    below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2))
    if below.size == 0:
        raise MeasureError("preamp never falls 3 dB inside the .ac sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("preamp gain starts below its own -3 dB level")
    level = np.log(magnitude[0] / np.sqrt(2))
    f0, f1 = np.log(receiver.frequency[index - 1]), np.log(receiver.frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    return float(np.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0)))


# clock path

@dataclass
class ClockPath:
    """clkrx input crossing to clk at every code, clkb's offset and clk's duty error once the
    duty loops have settled, and the clock lane's pad clock and receive path at large signal"""
    delay: np.ndarray
    odd_offset: float
    duty_error: float
    receive_delay: float = 0.0
    pad_swing: float = 0.0
    pad_slope: float = 0.0
    input_slope: float = 0.0
    clk_edge: float = 0.0

    @property
    def steps(self):
        return np.diff(self.delay)


def last_before_gap(edges, period, before):
    """the edge ahead of the first interval, before the time given, that is longer than one
    and a half periods"""
    edges = edges[edges < before]
    gaps = np.flatnonzero(np.diff(edges) > 1.5 * period)
    if gaps.size == 0:
        raise MeasureError("the clock has no edge ahead of a gap before the code sweep")
    return edges[gaps[0]]


def clock_path(vectors, vdd, code_start, code_time, settled, codes=32, period=1e-9, settle=0.1e-9):
    """delay from the rising crossing at clkrx's input to clk rising at the slicers, for the
    first clock edge that enters clkrx settle after each code change; code c holds from
    code_start + c code_time. The delay is followed from code to code, and its whole periods
    are those of the last edge ahead of the clock lane's missing pulse. clkb's offset and
    clk's duty error come from the settled window, after the sweep."""
    time = vectors["time"]
    source = vectors["v(xckr.outp)"] - vectors["v(xckr.outn)"]
    inputs = crossings(time, source, 0.0, +1)
    clk = crossings(time, vectors["v(xrx.clk)"], vdd / 2, +1)
    clk_fall = crossings(time, vectors["v(xrx.clk)"], vdd / 2, -1)
    clkb = crossings(time, vectors["v(xrx.clkb)"], vdd / 2, +1)
    if inputs.size < 4 or clk.size < 4 or clkb.size < 4:
        raise MeasureError("clock path gave too few edges")

    # The clock lane leaves out one pulse. The clock path loses edges after a pause, at start
    # and the first after the gap at ss, but never the last before it, so the edges ahead of
    # the gap at clkrx's input and at the slicers belong together.
    delay_previous = last_before_gap(clk, period, code_start) - last_before_gap(inputs, period, code_start)
    if not 0 < delay_previous < code_start:
        raise MeasureError("the clock lane's gap reached the slicers before it entered clkrx")
    delays = []
    for code in range(codes):
        start = code_start + code * code_time + settle
        entering = inputs[(inputs >= start) & (inputs < start + period)]
        if entering.size != 1:
            raise MeasureError(f"code {code}: {entering.size} clock edges in its window")
        nearest = clk[np.argmin(np.abs(clk - entering[0] - delay_previous))]
        delay = nearest - entering[0]
        if abs(delay - delay_previous) > period / 4:
            raise MeasureError(f"code {code}: delay jumps by {1e12 * (delay - delay_previous):.0f} ps")
        if nearest > code_start + (code + 1) * code_time:
            raise MeasureError(f"code {code}: clk edge leaves after the next code change")
        delays.append(delay)
        delay_previous = delay
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise MeasureError(f"clock path delay does not rise at code {int(np.argmin(np.diff(delays))) + 1}")
    if settled[0] < code_start + codes * code_time:
        raise MeasureError("the settled window starts inside the code sweep")
    odd_offset, duty_error = settled_clocks(clk, clk_fall, clkb, settled, period)
    lane = clock_lane(vectors, vdd, (code_start, code_start + codes * code_time))
    return ClockPath(delay=delays, odd_offset=odd_offset, duty_error=duty_error, **lane)


def settled_clocks(clk, clk_fall, clkb, window, period=1e-9, drift=1e-12):
    """clkb's rising edge after clk's and clk's duty error, averaged over the clk periods in
    window; an offset whose two halves of the window differ by more than drift fails"""
    start, stop = window
    rising = clk[(clk >= start) & (clk < stop - period)]
    if rising.size < 8:
        raise MeasureError(f"{rising.size} clk periods in the settled window, 8 needed")
    offsets, highs = [], []
    for at in rising:
        odd = clkb[clkb > at]
        falling = clk_fall[clk_fall > at]
        if odd.size == 0 or falling.size == 0 or odd[0] - at > period or falling[0] - at > period:
            raise MeasureError("clkb or clk misses an edge in the settled window")
        offsets.append(odd[0] - at)
        highs.append(falling[0] - at)
    offsets = np.array(offsets)
    half = offsets.size // 2
    change = np.mean(offsets[half:]) - np.mean(offsets[:half])
    if abs(change) > drift:
        raise MeasureError(f"clkb's offset moves by {1e12 * change:.1f} ps over the settled window, "
                           "so the duty loops have not settled")
    return float(np.mean(offsets)), float(np.mean(highs) / period - 0.5)


def clock_lane(vectors, vdd, window):
    """the clock lane at large signal over window: the delay from each rising crossing at its
    pads to the next at clkrx's input, the pad clock's swing and slope, the slope at clkrx's
    input and clk's 20-80% edge at the slicers"""
    time = vectors["time"]
    inside = (time >= window[0]) & (time <= window[1])
    pad = vectors["v(ckp)"] - vectors["v(ckn)"]
    source = vectors["v(xckr.outp)"] - vectors["v(xckr.outn)"]
    pad_edges = crossings(time[inside], pad[inside], 0.0, +1)
    input_edges = crossings(time[inside], source[inside], 0.0, +1)
    if pad_edges.size < 4 or input_edges.size < 4:
        raise MeasureError("the clock lane gave too few edges at its pads or at clkrx")
    delays = []
    for at in pad_edges:
        later = input_edges[input_edges > at]
        if later.size:
            delays.append(later[0] - at)
    delays = np.array(delays)
    if not (delays.size >= 4 and np.all(delays < 0.5e-9)):
        raise MeasureError("clkrx's input does not follow the clock lane's pads within half a period")
    swing = (np.percentile(pad[inside], 99) - np.percentile(pad[inside], 1)) / 2
    return {"receive_delay": float(np.mean(delays)),
            "pad_swing": float(swing),
            "pad_slope": float(np.mean(slope_at(time, pad, pad_edges))),
            "input_slope": float(np.mean(slope_at(time, source, input_edges))),
            "clk_edge": float(np.mean(rise_times(time, vectors["v(xrx.clk)"], 0.2 * vdd, 0.8 * vdd,
                                                 window)))}

import re
from dataclasses import dataclass

import numpy as np

from sim.measure import MeasureError, crossings
from model.driver import fit_admittance

NOISE = re.compile(r"^onoise_total\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


@dataclass
class Receiver:
    """far-end load and preamp of one corner"""
    frequency: np.ndarray
    gain: np.ndarray
    clock_gain: np.ndarray
    conductance: float
    capacitance: float
    noise_rms: float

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
    """total output noise that .noise printed, V rms"""
    found = NOISE.findall(log_text)
    if len(found) != 1:
        raise MeasureError(f"expected one onoise_total in the log, found {len(found)}")
    value = float(found[0])
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"output noise {value} is not a positive number")
    return value


def from_ac(vectors, noise_rms):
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
                    capacitance=capacitance, noise_rms=noise_rms)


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
    """clkrx input crossing to the slicer clocks, at every code"""
    delay: np.ndarray
    odd_offset: np.ndarray
    duty_error: np.ndarray

    @property
    def steps(self):
        return np.diff(self.delay)


def clock_path(vectors, vdd, code_start, code_time, codes=32, period=1e-9, settle=0.1e-9):
    """delay from the rising crossing at clkrx's input to clk rising at the slicers, for the
    first clock edge that enters clkrx settle after each code change; code c holds from
    code_start + c code_time. The delay is followed from code to code, and its whole periods
    are those of the first edge after start."""
    time = vectors["time"]
    source = vectors["v(xckr.outp)"] - vectors["v(xckr.outn)"]
    inputs = crossings(time, source, 0.0, +1)
    clk = crossings(time, vectors["v(xrx.clk)"], vdd / 2, +1)
    clk_fall = crossings(time, vectors["v(xrx.clk)"], vdd / 2, -1)
    clkb = crossings(time, vectors["v(xrx.clkb)"], vdd / 2, +1)
    if inputs.size < 4 or clk.size < 4 or clkb.size < 4:
        raise MeasureError("clock path gave too few edges")

    first = clk[clk > inputs[0]]
    if first.size == 0:
        raise MeasureError("no clock reached the slicers")
    delay_previous = first[0] - inputs[0]
    delays, offsets, duties = [], [], []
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
        falling = clk_fall[clk_fall > nearest]
        odd = clkb[clkb > nearest]
        if falling.size == 0 or odd.size == 0:
            raise MeasureError(f"code {code}: clk has no falling edge or clkb no rising edge")
        delays.append(delay)
        offsets.append(odd[0] - nearest)
        duties.append((falling[0] - nearest) / period - 0.5)
        delay_previous = delay
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise MeasureError(f"clock path delay does not rise at code {int(np.argmin(np.diff(delays))) + 1}")
    return ClockPath(delay=delays, odd_offset=np.array(offsets), duty_error=np.array(duties))

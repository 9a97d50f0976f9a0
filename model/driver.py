from dataclasses import dataclass

import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.linalg import lsqr

from sim.measure import MeasureError, crossings

UI = 500e-12
STEPS_PER_UI = 128
DT = UI / STEPS_PER_UI
BEFORE = 1
AFTER = 10
# an edge after a run of up to SHORT_RUNS bits has a step of its own, and a longer run takes
# the step after a long run
SHORT_RUNS = 6
KINDS = tuple(f"{edge}_{run}" for run in ["long"] + list(range(1, SHORT_RUNS + 1))
              for edge in ("rise", "fall"))


# least-squares fit of the receive path's responses, at 32 points a UI over 7 UI from 1 UI
# ahead of the edge, over the pattern from bit 30
FIT_STEPS_PER_UI = 32
FIT_WINDOW_UI = 7
FIT_FROM_BIT = 30
FIT_TOLERANCE = 0.05


def kind(rise, run):
    return ("rise" if rise else "fall") + ("_long" if run > SHORT_RUNS else f"_{run}")


@dataclass
class EdgeModel:
    """differential output current of the driver into 100 ohm and its pads: settled levels and
    one step response a kind of edge, sampled every DT from BEFORE UI ahead of the bit boundary"""
    high: float
    low: float
    steps: dict
    latency: int = 0

    @property
    def swing(self):
        return self.high - self.low


def fit_admittance(frequency, admittance, top=5e9):
    """G + j omega C by least squares up to top"""
    frequency = np.real(np.asarray(frequency))
    admittance = np.asarray(admittance, dtype=complex)
    keep = (frequency > 0) & (frequency <= top)
    if np.count_nonzero(keep) < 3 or not np.all(np.isfinite(admittance[keep])):
        raise MeasureError("too few finite admittance points to fit")
    omega = 2 * np.pi * frequency[keep]
    conductance = float(np.mean(admittance[keep].real))
    capacitance = float(np.sum(admittance[keep].imag * omega) / np.sum(omega**2))
    return conductance, capacitance


def boundaries(serial):
    """index of every bit whose value differs from the one before, with the length of the run
    that it ends"""
    serial = np.asarray(serial)
    edges = np.flatnonzero(serial[1:] != serial[:-1]) + 1
    runs = np.diff(np.concatenate([[0], edges]))
    return edges, runs


def bit_latency(time, current, serial, bit_time):
    """whole UI from bit_time + k UI, where serial bit k is nominally launched, to the bit
    boundary at or before the first crossing of the output"""
    edges, _ = boundaries(serial)
    if edges.size == 0:
        raise MeasureError("pattern has no edge")
    middle = 0.5 * (np.max(current) + np.min(current))
    first_rise = serial[edges[0]] == 1
    found = crossings(time, current, middle)
    found = found[found > bit_time + (edges[0] - 2) * UI]
    if found.size == 0:
        raise MeasureError("driver output never crosses its middle")
    rising = np.interp(found[0] + 0.1 * UI, time, current) > middle
    if rising != first_rise:
        raise MeasureError("driver output moves against the data")
    return int(np.floor((found[0] - bit_time) / UI)) - int(edges[0])


def on_grid(time, value, start, count):
    grid = start + DT * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("edge window lies outside the simulated time")
    return np.interp(grid, time, value)


def extract(time, current, serial, bit_time):
    """step response of every kind of edge from a run of edge_pattern(); current is the
    driver's differential output current, or any waveform that follows the same bits, on the
    simulator's time points"""
    serial = np.asarray(serial, dtype=np.int8)
    latency = bit_latency(time, current, serial, bit_time)
    edges, runs = boundaries(serial)
    length = (BEFORE + AFTER + 1) * STEPS_PER_UI

    def window(index):
        start = bit_time + (index + latency - BEFORE) * UI
        return on_grid(time, current, start, length)

    def settled(index):
        return float(window(index)[:STEPS_PER_UI // 2].mean())

    def first(kind_rise, run):
        for index, length in zip(edges, runs):
            if serial[index] == kind_rise and (length > SHORT_RUNS if run is None else length == run) \
                    and index > 30:
                return index
        raise MeasureError("edge pattern lacks an edge of every kind")

    rise_long, fall_long = first(1, None), first(0, None)
    low, high = settled(rise_long), settled(fall_long)
    swing = high - low
    if not swing > 0:
        raise MeasureError("driver output does not rise with the data")
    steps = {"rise_long": window(rise_long) - low, "fall_long": window(fall_long) - high}

    # an edge after a short run is taken as the long edge that began the run plus its own step
    for run in range(1, SHORT_RUNS + 1):
        for rise in (1, 0):
            index = first(rise, run)
            before = steps["fall_long" if rise else "rise_long"]
            level = high if rise else low
            shift = run * STEPS_PER_UI
            ahead = np.concatenate([before[shift:], np.full(shift, before[-1])])
            steps[kind(rise, run)] = window(index) - level - ahead

    for name in KINDS:
        target = swing if name.startswith("rise") else -swing
        steps[name] = steps[name] + (target - steps[name][-1]) * np.linspace(0, 1, length)
    return EdgeModel(high=high, low=low, steps=steps, latency=latency), latency


def fit_steps(time, value, serial, bit_time, rate=FIT_STEPS_PER_UI, window=FIT_WINDOW_UI,
              settled=False):
    """step response of every kind of edge fitted by least squares to the whole run of the
    pattern, at rate points a UI over window UI from BEFORE UI ahead of each edge, so that
    their sum follows a stage whose response to an edge depends on more than the run before
    it; levels and latency are those of extract(). With settled, each step ends at the settled
    swing, so that a pattern unlike the fitted run, such as 1010, does not drift."""
    serial = np.asarray(serial, dtype=np.int8)
    if STEPS_PER_UI % rate or not BEFORE < window <= BEFORE + AFTER + 1:
        raise ValueError(f"a fit at {rate} points a UI over {window} UI does not fit the steps' grid")
    taken, latency = extract(time, value, serial, bit_time)
    width = window * rate
    free = width - 1 if settled else width
    first, last = FIT_FROM_BIT * rate, (serial.size - 2) * rate
    if last - first < 4 * width:
        raise MeasureError("pattern is too short to fit the edge responses")
    at = bit_time + latency * UI + (UI / rate) * np.arange(first, last)
    target = on_grid(time, value, at[0], at.size) if rate == STEPS_PER_UI else \
        np.interp(at, time, value)
    if at[-1] > time[-1] or not np.all(np.isfinite(target)):
        raise MeasureError("fit window lies outside the simulated time or holds a value that is not finite")
    start = taken.high if serial[0] else taken.low

    names = list(KINDS)
    rows, columns = [], []
    known = np.zeros(last - first)
    edges, runs = boundaries(serial)
    for index, run in zip(edges, runs):
        column = names.index(kind(serial[index], run)) * free
        origin = (index - BEFORE) * rate
        inside = np.arange(max(origin, first), min(origin + free, last))
        rows.append(inside - first)
        columns.append(column + inside - origin)
        held = np.arange(max(origin + free, first), last)
        if settled:
            known[held - first] += taken.swing if serial[index] else -taken.swing
        else:
            rows.append(held - first)
            columns.append(np.full(held.size, column + width - 1))
    rows, columns = np.concatenate(rows), np.concatenate(columns)
    matrix = csr_matrix((np.ones(rows.size), (rows, columns)), shape=(last - first, len(names) * free))
    wanted = target - start - known
    solution = lsqr(matrix, wanted, atol=1e-10, btol=1e-10, iter_lim=20000)[0]
    residual = np.sqrt(np.mean((matrix @ solution - wanted) ** 2))
    if not residual < FIT_TOLERANCE * taken.swing:
        raise MeasureError(f"edge responses fit the run only to {residual:.3g} rms")

    length = (BEFORE + AFTER + 1) * STEPS_PER_UI
    position = np.arange(length) * rate / STEPS_PER_UI
    steps = {}
    for index, name in enumerate(names):
        fitted = solution[index * free:(index + 1) * free]
        if settled:
            fitted = np.append(fitted, taken.swing if name.startswith("rise") else -taken.swing)
        steps[name] = np.interp(position, np.arange(width), fitted)
    return EdgeModel(high=taken.high, low=taken.low, steps=steps, latency=latency), latency


def synthesise(model, bits, repeats=3):
    """periodic output current for bits sent over and over; sample n of the result lies at
    n DT after the nominal boundary of bits[0]"""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("bit pattern is empty or not binary")
    if bits.all() or not bits.any():
        raise MeasureError("bit pattern has no edge")
    period = bits.size * STEPS_PER_UI
    stream = np.tile(bits, repeats)
    total = stream.size * STEPS_PER_UI + (AFTER + 2) * STEPS_PER_UI
    current = np.full(total, model.high if stream[0] else model.low)
    edges, runs = boundaries(stream)
    for index, run in zip(edges, runs):
        step = model.steps[kind(stream[index], run)]
        start = (index - BEFORE) * STEPS_PER_UI
        stop = start + step.size
        current[start:stop] += step
        current[stop:] += step[-1]
    last = (repeats - 1) * period
    return current[last:last + period]

import numpy as np

UI = 500e-12
WORD_BITS = 8
PRBS7_PERIOD = 127
# a block that draws almost nothing, such as a demux slot on steady data, reads a few fJ either way
IDLE_ENERGY = 5e-15


class MeasureError(Exception):
    pass


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, the bit leaving first is the feedback of the first shift"""
    if not 0 < seed < 128:
        raise MeasureError(f"prbs7 seed {seed} is not a nonzero 7-bit state")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def _checked_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is empty or its time and value differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time does not increase")
    return time, value


def crossings(time, value, level, direction=0):
    """times where value crosses level, linearly interpolated; direction +1 rising, -1 falling"""
    time, value = _checked_wave(time, value)
    above = value > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    time, value = _checked_wave(time, value)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sampling time outside the waveform")
    return np.interp(at, time, value)


SLOT_ORDER = ("qe0", "qo0", "qe1", "qo1", "qe2", "qo2", "qe3", "qo3")


def compare_slots(slots, sent):
    """Align the demux slots with the sent stream and count bit errors.

    slots: one array of recovered bits a slot, all the same length, one bit a word, given in
    SLOT_ORDER, so slot n carries serial bit n of each byte. Word w of slot n must equal
    sent[base + WORD_BITS * w + n] for one base common to all eight slots; the base with the
    fewest errors is taken and every mismatch against it counts. A sent pattern whose period
    lets a second base within half the compared bits do as well cannot fix the word lag, so
    it is not comparable.
    """
    slots = [np.asarray(slot) for slot in slots]
    sent = np.asarray(sent, dtype=np.int8)
    if len(slots) != WORD_BITS:
        raise MeasureError(f"{len(slots)} slots given, {WORD_BITS} expected")
    words = len(slots[0])
    if words == 0 or any(len(slot) != words for slot in slots):
        raise MeasureError("slots are empty or of unequal length")
    if not all(np.isin(slot, (0, 1)).all() for slot in slots):
        raise MeasureError("a recovered bit is neither 0 nor 1")
    span = WORD_BITS * words
    last_base = len(sent) - span
    if last_base < 0:
        raise MeasureError("sent stream is too short for the words compared")

    received = np.stack(slots, axis=1).reshape(-1).astype(np.int8)
    errors = np.array([np.count_nonzero(received != sent[base:base + span])
                       for base in range(last_base + 1)])
    base = int(np.argmin(errors))
    tied = np.flatnonzero(errors == errors[base])
    if np.any((tied != base) & (np.abs(tied - base) < span // 2)):
        raise MeasureError("the sent pattern repeats within the compared bits, so more than one "
                           "word lag passes and the bits are not comparable")
    return {"bit_errors": int(errors[base]), "bits": span, "base": base}


def pad_eye(time, value, sent, bit_time, window, ui=UI, phases=200, max_latency_bits=64):
    """Eye height and width of a differential NRZ waveform against the bits sent.

    sent[k] is launched over [bit_time + k ui, bit_time + (k + 1) ui]. The latency is found
    from the crossings and the bits; the eye is folded over window = (start, stop).
    Height is the best inner opening over the phases (lowest one less highest zero).
    Width is the span of phases around that best phase where every one lies above 0 V
    and every zero below, in UI.
    """
    time, value = _checked_wave(time, value)
    start, stop = window
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("eye window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], value[inside], 0.0)
    if edges.size < 4:
        raise MeasureError("too few crossings in the eye window")
    angle = 2 * np.pi * ((edges - bit_time) / ui)
    boundary = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)

    first = int(np.ceil((start - bit_time) / ui - boundary))
    last = int(np.floor((stop - bit_time) / ui - boundary)) - 1
    if last - first < 16:
        raise MeasureError("eye window holds too few bits")
    index = np.arange(first, last + 1)
    origin = bit_time + (index + boundary) * ui
    centres = sample(time, value, origin + ui / 2)
    received = (centres > 0).astype(np.int8)

    best = None
    for latency in range(0, max_latency_bits + 1):
        source = index - latency
        if source[0] < 0 or source[-1] >= len(sent):
            continue
        agree = np.count_nonzero(received == sent[source])
        if best is None or agree > best[0]:
            best = (agree, latency)
    if best is None:
        raise MeasureError("sent stream does not cover the eye window")
    latency = best[1]
    expected = np.asarray(sent)[index - latency].astype(bool)
    if expected.all() or not expected.any():
        raise MeasureError("eye window holds only one bit value")

    grid = np.arange(phases) / phases * ui
    folded = sample(time, value, origin[:, None] + grid[None, :])
    low_one = folded[expected].min(axis=0)
    high_zero = folded[~expected].max(axis=0)
    height = low_one - high_zero
    centre = int(np.argmax(height))
    open_at = (low_one > 0) & (high_zero < 0)
    width = 0
    if open_at[centre]:
        width = 1
        for step in (1, -1):
            at = centre + step
            while 0 <= at < phases and open_at[at]:
                width += 1
                at += step
    return {"eye_height": float(max(height[centre], 0.0)),
            "eye_width_ui": width / phases,
            "best_phase_ui": grid[centre] / ui,
            "latency_bits": latency,
            "boundary_ui": boundary}


def energy_per_bit(time, supply_volts, supply_current, window, ui=UI):
    """energy drawn from a supply over window, per bit time; current flows out of the source's + pin"""
    time, current = _checked_wave(time, supply_current)
    start, stop = window
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("energy window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = supply_volts * np.interp(grid, time, current)
    energy = np.trapezoid(power, grid) / ((stop - start) / ui)
    if energy < -IDLE_ENERGY:
        raise MeasureError("supply takes energy back: a current of the wrong sign")
    return energy


def duty_error(time, value, level, window):
    """high time over period less one half, averaged over the whole periods in window"""
    time, value = _checked_wave(time, value)
    start, stop = window
    inside = (time >= start) & (time <= stop)
    rising = crossings(time[inside], value[inside], level, +1)
    falling = crossings(time[inside], value[inside], level, -1)
    if rising.size < 3:
        raise MeasureError("too few clock periods in the window")
    period = np.diff(rising)
    high = np.array([falling[(falling > a) & (falling < b)][0] - a
                     for a, b in zip(rising[:-1], rising[1:])
                     if np.any((falling > a) & (falling < b))])
    if high.size != period.size:
        raise MeasureError("clock has a period without a falling edge")
    return float(np.mean(high / period) - 0.5)


def largest_magnitude(values):
    """the value farthest from zero, with its sign"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to choose from")
    return float(values[np.argmax(np.abs(values))])


def slope_at(time, value, at):
    """dv/dt at each time in at, from the two simulator points around it"""
    time, value = _checked_wave(time, value)
    at = np.asarray(at, dtype=float)
    if at.size == 0 or at.min() <= time[0] or at.max() >= time[-1]:
        raise MeasureError("slope asked outside the waveform")
    right = np.searchsorted(time, at)
    left = right - 1
    return (value[right] - value[left]) / (time[right] - time[left])


def rise_times(time, value, low, high, window):
    """time from low to high on every rising edge that completes inside window"""
    time, value = _checked_wave(time, value)
    if not low < high:
        raise MeasureError("rise time levels are in the wrong order")
    start, stop = window
    inside = (time >= start) & (time <= stop)
    leaving = crossings(time[inside], value[inside], low, +1)
    arriving = crossings(time[inside], value[inside], high, +1)
    times = []
    for at in leaving:
        later = arriving[arriving > at]
        if later.size:
            times.append(later[0] - at)
    if len(times) < 2:
        raise MeasureError("too few rising edges for a rise time")
    return np.array(times)


def crossing_spread(edges, ui=UI):
    """circular mean of crossing times modulo ui, and the peak-to-peak spread of the crossings
    about it, both in UI"""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4 or not np.all(np.isfinite(edges)):
        raise MeasureError("too few crossings for a spread")
    angle = np.exp(2j * np.pi * edges / ui)
    if abs(np.mean(angle)) < 1e-3:
        raise MeasureError("crossings are spread evenly over the UI, so they have no mean")
    mean = np.angle(np.mean(angle)) / (2 * np.pi)
    offset = (edges / ui - mean + 0.5) % 1.0 - 0.5
    return float(mean % 1.0), float(offset.max() - offset.min())


def wrapped(phase):
    """a phase difference in UI, brought into -0.5 to 0.5"""
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5

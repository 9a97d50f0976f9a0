import numpy as np
from scipy.special import ndtr, ndtri

from sim.measure import MeasureError

JITTER_SPAN = 9.0
JITTER_STEPS_PER_SIGMA = 8
PHASES = 500


def q_for(rate):
    """Gaussian Q that a tail probability of rate needs: 7.03 at 1e-12"""
    return float(-ndtri(rate))


def jitter_weights(sigma):
    """offsets and probabilities of a Gaussian timing error, each bin's own share of the
    distribution, so the far tail is exact"""
    if sigma <= 0:
        return np.zeros(1), np.ones(1)
    count = int(2 * JITTER_SPAN * JITTER_STEPS_PER_SIGMA) + 1
    offsets = np.linspace(-JITTER_SPAN, JITTER_SPAN, count)
    half = (offsets[1] - offsets[0]) / 2
    edges = np.concatenate([[-np.inf], offsets[:-1] + half, [np.inf]])
    return offsets * sigma, np.diff(ndtr(edges))


def bathtub(waveform, bits, ui, samples_per_ui, crossing, noise_rms, jitter_rms,
            threshold=0.0, phases=PHASES):
    """error rate against sampling phase for one period of a periodic waveform.

    waveform[n] lies at n ui / samples_per_ui; bit k is carried from crossing + k ui to
    crossing + (k + 1) ui, so phase 0 is the data crossing. Each sample sees Gaussian voltage
    noise and Gaussian timing jitter; the rate is averaged over the bits."""
    waveform = np.asarray(waveform, dtype=float)
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits are missing or not binary")
    if waveform.size != bits.size * samples_per_ui or not np.all(np.isfinite(waveform)):
        raise MeasureError("waveform does not hold one period of the bits")
    if not noise_rms > 0 or jitter_rms < 0:
        raise MeasureError("noise must be positive and jitter not negative")

    period = bits.size * ui
    offsets, weights = jitter_weights(jitter_rms)
    phase = (np.arange(phases) + 0.5) / phases
    sign = np.where(bits == 1, 1.0, -1.0)
    rate = np.zeros(phases)
    grid = np.arange(waveform.size + 1) * ui / samples_per_ui
    closed = np.concatenate([waveform, waveform[:1]])
    for offset, weight in zip(offsets, weights):
        when = (crossing + (np.arange(bits.size)[:, None] + phase[None, :]) * ui + offset) % period
        value = np.interp(when, grid, closed)
        wrong = ndtr(-sign[:, None] * (value - threshold) / noise_rms)
        rate += weight * wrong.mean(axis=0)
    return phase, rate


def walls(phase, rate, level):
    """phases on either side of the best phase where the rate climbs through level,
    interpolated in log rate; None where the eye is shut at that level"""
    phase = np.asarray(phase, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if phase.size < 3 or phase.shape != rate.shape or not np.all(np.isfinite(rate)):
        raise MeasureError("bathtub is empty or not finite")
    best = int(np.argmin(rate))
    if rate[best] >= level:
        return None
    log_rate = np.log10(np.maximum(rate, 1e-300))
    target = np.log10(level)

    def cross(step):
        index = best
        while 0 <= index + step < phase.size and rate[index + step] < level:
            index += step
        if not 0 <= index + step < phase.size:
            raise MeasureError("bathtub stays open to the end of the phase range")
        a, b = index, index + step
        share = (target - log_rate[a]) / (log_rate[b] - log_rate[a])
        return phase[a] + share * (phase[b] - phase[a])

    return cross(-1), cross(+1)


def margin(opening, sample_phases):
    """twice the smallest distance from any slicer's sampling phase to the walls, in UI;
    zero where the eye is shut"""
    if opening is None:
        return 0.0
    left, right = opening
    if not sample_phases:
        raise MeasureError("no sampling phase given")
    distance = min(min(phase - left, right - phase) for phase in sample_phases)
    return 2 * distance

import numpy as np
import pytest
from scipy.special import ndtr

from sim.measure import MeasureError
from model import link, statistics

UI = 500e-12
STEPS = 100


def square(bits, crossing=0.0):
    """ideal NRZ of +/-1 V, bit k from crossing + k UI; a sample on a boundary is 0 V, so the
    interpolated crossing falls exactly there"""
    bits = np.asarray(bits)
    position = np.arange(len(bits) * STEPS) / STEPS - crossing / UI
    levels = np.where(bits == 1, 1.0, -1.0)
    before = levels[np.floor(position - 1e-9).astype(int) % len(bits)]
    after = levels[np.floor(position + 1e-9).astype(int) % len(bits)]
    return (before + after) / 2


def test_q_at_1e12():
    assert statistics.q_for(1e-12) == pytest.approx(7.034, abs=0.001)


def test_jitter_weights_keep_the_gaussian_tail():
    offsets, weights = statistics.jitter_weights(2e-12)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    tail = weights[offsets > 7.03 * 2e-12 + 1e-15].sum()
    assert 0.5e-12 < tail < 1.2e-12


@pytest.mark.parametrize("sigma", [2e-12, 5e-12])
def test_alternating_bathtub_walls_at_q_sigma(sigma):
    bits = np.array([1, 0] * 8)
    phase, rate = statistics.bathtub(square(bits), bits, UI, STEPS, 0.0, 1e-3, sigma)
    left, right = statistics.walls(phase, rate, 1e-12)
    assert left * UI == pytest.approx(7.034 * sigma, abs=0.1 * sigma)
    assert (1 - right) * UI == pytest.approx(7.034 * sigma, abs=0.1 * sigma)


def test_half_transition_density_moves_the_wall_in():
    bits = np.array([1, 1, 0, 0] * 4)
    sigma = 5e-12
    phase, rate = statistics.bathtub(square(bits), bits, UI, STEPS, 0.0, 1e-3, sigma)
    left, _ = statistics.walls(phase, rate, 1e-12)
    assert left * UI == pytest.approx(6.93 * sigma, abs=0.1 * sigma)


def test_crossing_shifts_the_bathtub():
    bits = np.array([1, 0] * 8)
    shifted = statistics.bathtub(square(bits, 0.3 * UI), bits, UI, STEPS, 0.3 * UI, 1e-3, 2e-12)
    left, right = statistics.walls(*shifted, 1e-12)
    assert left == pytest.approx(7.034 * 2e-12 / UI, abs=0.002)
    assert right == pytest.approx(1 - 7.034 * 2e-12 / UI, abs=0.002)


@pytest.mark.parametrize("threshold", [0.3, -0.3])
def test_voltage_noise_and_threshold(threshold):
    bits = np.array([1, 1, 0, 0] * 4)
    noise = 0.25
    _, rate = statistics.bathtub(square(bits), bits, UI, STEPS, 0.0, noise, 0.0, threshold)
    expected = 0.5 * (ndtr(-(1 - threshold) / noise) + ndtr(-(1 + threshold) / noise))
    assert rate[len(rate) // 2] == pytest.approx(expected, rel=1e-6)


def test_a_swapped_bit_label_shuts_the_eye():
    bits = np.array([1, 1, 0, 0] * 4)
    phase, rate = statistics.bathtub(-square(bits), bits, UI, STEPS, 0.0, 0.05, 1e-12)
    assert rate[len(rate) // 2] > 0.99
    assert statistics.walls(phase, rate, 1e-12) is None


def test_bathtub_rejects_garbled_input():
    bits = np.array([1, 0] * 4)
    with pytest.raises(MeasureError):
        statistics.bathtub(square(bits)[:-3], bits, UI, STEPS, 0.0, 1e-3, 1e-12)
    with pytest.raises(MeasureError):
        statistics.bathtub(square(bits), np.array([1, 2] * 4), UI, STEPS, 0.0, 1e-3, 1e-12)
    with pytest.raises(MeasureError):
        statistics.bathtub(square(bits), bits, UI, STEPS, 0.0, 0.0, 1e-12)
    wave = square(bits)
    wave[5] = np.nan
    with pytest.raises(MeasureError):
        statistics.bathtub(wave, bits, UI, STEPS, 0.0, 1e-3, 1e-12)


def test_walls_of_a_log_linear_bathtub():
    phase = np.linspace(0, 1, 1001)
    rate = 10.0 ** (-20 + 40 * np.abs(phase - 0.55))
    left, right = statistics.walls(phase, rate, 1e-12)
    assert left == pytest.approx(0.35, abs=1e-6)
    assert right == pytest.approx(0.75, abs=1e-6)


def test_walls_of_a_shut_or_broken_bathtub():
    phase = np.linspace(0, 1, 101)
    assert statistics.walls(phase, np.full(101, 1e-9), 1e-12) is None
    with pytest.raises(MeasureError):
        statistics.walls(phase, np.full(101, np.nan), 1e-12)
    with pytest.raises(MeasureError):
        statistics.walls(phase, np.full(101, 1e-20), 1e-12)


@pytest.mark.parametrize("phases", [(0.5, 0.45), (0.45, 0.5)])
def test_margin_takes_the_worse_slicer(phases):
    assert statistics.margin((0.3, 0.7), phases) == pytest.approx(0.3)


@pytest.mark.parametrize("phases", [(0.62, 0.5), (0.5, 0.62)])
def test_margin_takes_the_nearer_wall(phases):
    assert statistics.margin((0.3, 0.7), phases) == pytest.approx(0.16)


def test_margin_of_a_shut_eye_or_no_slicer():
    assert statistics.margin(None, (0.5,)) == 0.0
    with pytest.raises(MeasureError):
        statistics.margin((0.3, 0.7), ())


@pytest.mark.parametrize("openings", [[(0.3, 0.7), (0.35, 0.72)], [(0.35, 0.72), (0.3, 0.7)]])
def test_worst_offset_in_either_order(openings):
    assert link.worst_margin(openings, (0.5, 0.5)) == pytest.approx(0.3)

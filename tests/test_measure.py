import numpy as np
import pytest

from sim.measure import (UI, MeasureError, compare_slots, crossing_spread, crossings, duty_error,
                         rise_times, slope_at, wrapped,
                          energy_per_bit, largest_magnitude, pad_eye, prbs7)


def nrz(bits, amplitude, edge, start=0.0, step=1e-12, shift=None):
    """differential NRZ with linear edges of 0 to 100% time edge, centred on the UI boundary"""
    bits = np.asarray(bits)
    shift = np.zeros(len(bits)) if shift is None else np.asarray(shift)
    time = np.arange(start, start + len(bits) * UI, step)
    level = np.where(bits, amplitude, -amplitude).astype(float)
    value = np.full(time.shape, level[0])
    for index in range(1, len(bits)):
        if level[index] == level[index - 1]:
            continue
        centre = start + index * UI + shift[index]
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value = np.where(time >= centre - edge / 2,
                         level[index - 1] + (level[index] - level[index - 1]) * ramp, value)
        value = np.where(time >= centre + edge / 2, level[index], value)
    return time, value


def test_prbs7_period_and_weight():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasureError):
        prbs7(10, seed=0)


def test_crossings_of_a_sine_in_both_directions():
    time = np.linspace(0.1e-9, 1.9e-9, 18001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = crossings(time, value, 0.0, +1)
    falling = crossings(time, value, 0.0, -1)
    assert np.allclose(rising, [1e-9], atol=1e-13)
    assert np.allclose(falling, [0.5e-9, 1.5e-9], atol=1e-13)


def slots_from(sent, base, lags, words):
    return [sent[base + lag + 8 * np.arange(words)] for lag in lags]


def test_compare_clean_and_one_error():
    sent = prbs7(400)
    slots = slots_from(sent, 21, range(8), 26)
    result = compare_slots(slots, sent)
    assert result["bit_errors"] == 0
    assert result["bits"] == 208
    slots[3] = slots[3].copy()
    slots[3][10] ^= 1
    assert compare_slots(slots, sent)["bit_errors"] == 1


def test_compare_finds_the_common_word_lag():
    sent = prbs7(400)
    for base in (0, 5, 13):
        result = compare_slots(slots_from(sent, base, range(8), 20), sent)
        assert result["bit_errors"] == 0
        assert result["base"] == base


def test_compare_fails_a_scrambled_word():
    sent = prbs7(400)
    slots = slots_from(sent, 11, range(8), 18)
    slots[0], slots[1] = slots[1], slots[0]
    slots[4] = sent[11 + 4 + 8 + 8 * np.arange(18)]
    assert compare_slots(slots, sent)["bit_errors"] >= 20


@pytest.mark.parametrize("late", [0, 7])
def test_compare_counts_one_slot_a_word_late(late):
    sent = prbs7(400)
    lags = list(range(8))
    lags[late] += 8
    assert compare_slots(slots_from(sent, 3, lags, 20), sent)["bit_errors"] >= 5


def test_compare_counts_the_odd_half_in_reverse_order():
    sent = prbs7(400)
    lags = [0, 7, 2, 5, 4, 3, 6, 1]
    assert compare_slots(slots_from(sent, 3, lags, 20), sent)["bit_errors"] >= 10


def test_compare_counts_a_duplicated_slot_and_a_stuck_slot():
    sent = prbs7(400)
    lags = [0, 1, 2, 3, 4, 5, 6, 6]
    assert compare_slots(slots_from(sent, 9, lags, 26), sent)["bit_errors"] >= 5
    slots = slots_from(sent, 9, range(8), 26)
    slots[2] = np.zeros(26, dtype=np.int8)
    assert compare_slots(slots, sent)["bit_errors"] >= 8


def test_compare_of_a_1010_pattern_is_not_comparable():
    sent = np.array([1, 0] * 400, dtype=np.int8)
    words = 16
    slots = [np.array([sent[40 + 8 * word + slot] for word in range(words)]) for slot in range(8)]
    with pytest.raises(MeasureError, match="not comparable"):
        compare_slots(slots, sent)


def test_compare_of_a_repeated_marker_word_is_not_comparable():
    marker = np.array([1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0], dtype=np.int8)
    sent = np.tile(marker, 40)
    slots = [np.array([sent[48 + 8 * word + slot] for word in range(16)]) for slot in range(8)]
    with pytest.raises(MeasureError, match="not comparable"):
        compare_slots(slots, sent)


def test_compare_of_prbs7_over_more_than_its_period_is_comparable():
    sent = prbs7(1600)
    slots = [np.array([sent[70 + 8 * word + slot] for word in range(16)]) for slot in range(8)]
    result = compare_slots(slots, sent)
    assert result["bit_errors"] == 0 and result["bits"] == 128 and result["base"] == 70


def test_compare_rejects_missing_or_garbled_input():
    sent = prbs7(400)
    good = slots_from(sent, 0, range(8), 20)
    with pytest.raises(MeasureError):
        compare_slots(good[:7], sent)
    with pytest.raises(MeasureError):
        compare_slots([np.array([], dtype=np.int8)] * 8, sent)
    with pytest.raises(MeasureError):
        compare_slots(good[:7] + [good[7][:-1]], sent)
    with pytest.raises(MeasureError):
        compare_slots(good[:7] + [good[7] * 2], sent)
    with pytest.raises(MeasureError):
        compare_slots(good, sent[:100])


def test_eye_of_a_clean_stream():
    sent = prbs7(200)
    time, value = nrz(sent, 0.1, 100e-12)
    eye = pad_eye(time, value, sent, 0.0, (10e-9, 90e-9))
    assert eye["eye_height"] == pytest.approx(0.2, abs=1e-6)
    assert eye["eye_width_ui"] == pytest.approx(1.0, abs=0.011)
    assert eye["latency_bits"] == 0


def test_eye_finds_latency_and_jitter_width():
    sent = prbs7(200)
    shift = np.where(np.arange(200) % 2, 25e-12, -25e-12)
    time, value = nrz(sent, 0.15, 50e-12, shift=shift)
    delay = 3 * UI + 120e-12
    eye = pad_eye(time + delay, value, sent, 0.0, (10e-9, 90e-9))
    assert eye["latency_bits"] == 3
    assert eye["eye_height"] == pytest.approx(0.3, abs=1e-6)
    assert eye["eye_width_ui"] == pytest.approx(1 - 50e-12 / UI, abs=0.011)


@pytest.mark.parametrize("order", [(0.08, 0.06), (0.06, 0.08)])
def test_eye_takes_the_lower_one_in_either_order(order):
    sent = prbs7(200)
    time, value = nrz(sent, 0.1, 60e-12)
    ones = np.flatnonzero(sent[20:180]) + 20
    middle = (time >= ones[4] * UI) & (time < (ones[4] + 1) * UI)
    later = (time >= ones[40] * UI) & (time < (ones[40] + 1) * UI)
    value = value.copy()
    value[middle] = np.minimum(value[middle], order[0])
    value[later] = np.minimum(value[later], order[1])
    eye = pad_eye(time, value, sent, 0.0, (10e-9, 90e-9))
    assert eye["eye_height"] == pytest.approx(0.06 + 0.1, abs=1e-6)


def test_eye_of_an_inverted_stream_is_shut():
    sent = prbs7(200)
    time, value = nrz(sent, 0.1, 60e-12)
    eye = pad_eye(time, -value, sent, 0.0, (10e-9, 90e-9), max_latency_bits=0)
    assert eye["eye_height"] == 0.0
    assert eye["eye_width_ui"] == 0.0


def test_eye_rejects_garbled_input():
    sent = prbs7(200)
    time, value = nrz(sent, 0.1, 60e-12)
    with pytest.raises(MeasureError):
        pad_eye(time, value[:-1], sent, 0.0, (10e-9, 90e-9))
    with pytest.raises(MeasureError):
        pad_eye(time, np.where(time > 50e-9, np.nan, value), sent, 0.0, (10e-9, 90e-9))
    with pytest.raises(MeasureError):
        pad_eye(time, np.zeros_like(value) + 0.1, sent, 0.0, (10e-9, 90e-9))
    with pytest.raises(MeasureError):
        pad_eye(time, value, sent, 0.0, (10e-9, 200e-9))


def test_energy_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.shape, 2e-3)
    assert energy_per_bit(time, 1.8, current, (10e-9, 90e-9)) == pytest.approx(1.8e-12)


def test_energy_rejects_a_swapped_sign():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        energy_per_bit(time, 1.8, np.full(time.shape, -2e-3), (10e-9, 90e-9))


def test_energy_of_a_block_that_draws_almost_nothing_is_a_figure():
    time = np.linspace(0, 100e-9, 1001)
    # a demux slot on 1010 data: its supply averages -0.02 uA
    idle = energy_per_bit(time, 1.8, np.full(time.shape, -0.02e-6), (10e-9, 90e-9))
    assert idle == pytest.approx(-1.8e-17)
    assert energy_per_bit(time, 1.8, np.zeros(time.shape), (10e-9, 90e-9)) == 0.0
    # a real block wired with the wrong sign still fails
    with pytest.raises(MeasureError):
        energy_per_bit(time, 1.8, np.full(time.shape, -20e-6), (10e-9, 90e-9))


def test_duty_error_of_a_known_clock():
    time = np.arange(0, 20e-9, 1e-12)
    value = ((time % 1e-9) < 0.6e-9).astype(float)
    assert duty_error(time, value, 0.5, (0.5e-9, 19.5e-9)) == pytest.approx(0.1, abs=2e-3)
    assert duty_error(time, 1 - value, 0.5, (0.5e-9, 19.5e-9)) == pytest.approx(-0.1, abs=2e-3)


def test_duty_error_rejects_a_dead_clock():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        duty_error(time, np.zeros_like(time), 0.5, (0.5e-9, 19.5e-9))


@pytest.mark.parametrize("values", [(0.004, -0.011), (-0.011, 0.004)])
def test_largest_magnitude_in_either_order(values):
    assert largest_magnitude(values) == -0.011


def test_slope_of_a_known_ramp():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where(time < 5e-9, 2e9 * time, 10.0 - 3e9 * (time - 5e-9))
    assert slope_at(time, value, [2e-9, 7e-9]) == pytest.approx([2e9, -3e9], rel=1e-6)
    with pytest.raises(MeasureError):
        slope_at(time, value, [11e-9])


@pytest.mark.parametrize("edge", [40e-12, 80e-12])
def test_rise_time_of_a_known_clock(edge):
    time = np.arange(0, 10e-9, 1e-12)
    phase = (time % 1e-9)
    value = np.clip(phase / edge, 0, 1) * (phase < 0.5e-9) + \
        np.clip(1 - (phase - 0.5e-9) / edge, 0, 1) * (phase >= 0.5e-9)
    times = rise_times(time, 1.8 * value, 0.36, 1.44, (0.2e-9, 9.8e-9))
    assert times == pytest.approx(np.full(times.size, 0.6 * edge), abs=1.5e-12)
    with pytest.raises(MeasureError):
        rise_times(time, 1.8 * value, 1.44, 0.36, (0.2e-9, 9.8e-9))
    with pytest.raises(MeasureError):
        rise_times(time, np.zeros_like(time), 0.36, 1.44, (0.2e-9, 9.8e-9))


def test_crossing_spread_of_known_crossings():
    edges = UI * (np.arange(20) + np.tile([0.30, 0.35, 0.40, 0.32], 5))
    mean, spread = crossing_spread(edges)
    assert spread == pytest.approx(0.10, abs=1e-9)
    assert mean == pytest.approx(0.3425, abs=0.002)
    around = UI * (np.arange(20) + np.tile([0.95, 0.05, 0.0, 0.98], 5))
    mean, spread = crossing_spread(around)
    assert spread == pytest.approx(0.10, abs=1e-9)
    assert min(mean, 1 - mean) < 0.01
    with pytest.raises(MeasureError):
        crossing_spread(UI * np.arange(2))
    with pytest.raises(MeasureError):
        crossing_spread(UI * (np.arange(20) + np.tile([0.0, 0.5], 10)))


def test_wrapped_phase_difference():
    assert wrapped(0.95 - 0.05) == pytest.approx(-0.1)
    assert wrapped(0.05 - 0.95) == pytest.approx(0.1)
    assert wrapped(0.02) == pytest.approx(0.02)


def test_largest_magnitude_rejects_nothing_or_nan():
    with pytest.raises(MeasureError):
        largest_magnitude([])
    with pytest.raises(MeasureError):
        largest_magnitude([0.1, np.nan])

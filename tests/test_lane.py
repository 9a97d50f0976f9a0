import numpy as np
import pytest

from lane import lane
from lane.measure import UI, MeasureError


def square(time, period, rising_at, vdd=1.8):
    return np.where(((time - rising_at) % period) < period / 2, vdd, 0.0)


def vectors_with(data_crossing, clk_rising, stop=30e-9):
    time = np.arange(0, stop, 1e-12)
    data = 0.2 * np.sin(np.pi * (time - data_crossing) / UI)
    return {"time": time, "v(xrx.outp)": 1.1 + data / 2, "v(xrx.outn)": 1.1 - data / 2,
            "v(xrx.clk)": square(time, 2 * UI, clk_rising),
            "v(xrx.clkb)": square(time, 2 * UI, clk_rising + UI)}


@pytest.mark.parametrize("offset, expected", [(250e-12, 0.5), (150e-12, 0.3), (400e-12, 0.8)])
def test_slicer_phase_from_the_data_crossings(offset, expected):
    phases = lane.slicer_phases(vectors_with(100e-12, 100e-12 + offset), (5e-9, 25e-9), 1.8)
    assert phases["clk"] == pytest.approx(expected, abs=0.01)
    assert phases["clkb"] == pytest.approx(expected, abs=0.01)


def test_slicer_phase_fails_without_a_clock():
    vectors = vectors_with(100e-12, 350e-12)
    vectors["v(xrx.clkb)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        lane.slicer_phases(vectors, (5e-9, 25e-9), 1.8)


def test_code_moves_the_sample_to_the_eye_centre():
    delays = 1.6e-9 + 20e-12 * np.arange(32)
    code, distance = lane.choose_code({"clk": 0.3, "clkb": 0.3}, delays)
    assert code == 21
    assert distance == pytest.approx(0.5, abs=1e-9)
    code, _ = lane.choose_code({"clk": 0.7, "clkb": 0.7}, delays)
    assert code == 11


@pytest.mark.parametrize("phases", [{"clk": 0.3, "clkb": 0.4}, {"clk": 0.4, "clkb": 0.3}])
def test_code_serves_both_slicers_in_either_order(phases):
    delays = 1.6e-9 + 20e-12 * np.arange(32)
    code, distance = lane.choose_code(phases, delays)
    assert code == 20
    assert distance == pytest.approx(0.44, abs=1e-9)


def test_slots_sampled_before_each_capture_edge():
    time = np.arange(0, 110e-9, 5e-12)
    words = lane.WORDS
    bits = np.random.default_rng(7).integers(0, 2, size=(8, words + 10))
    vectors = {"time": time, "v(ck4e)": square(time, 4e-9, 2e-9), "v(ck4o)": square(time, 4e-9, 2.5e-9)}
    for half, start, first in (("e", 2e-9, 0), ("o", 2.5e-9, 4)):
        index = np.clip(np.floor((time - start + 1.8e-9) / 4e-9).astype(int), 0, words + 9)
        for pin in range(4):
            vectors[f"v(q{half}{pin})"] = 1.8 * bits[first + pin][index]
    slots = lane.recovered_slots(vectors, (20e-9, 110e-9), 1.8)
    edge = int(np.ceil((20e-9 - 2e-9) / 4e-9))
    assert np.array_equal(slots[0], bits[0][edge:edge + words])
    assert len(slots) == 8 and all(len(slot) == words for slot in slots)


def test_slots_fail_on_a_dead_divider():
    time = np.arange(0, 110e-9, 5e-12)
    vectors = {"time": time, "v(ck4e)": np.zeros_like(time), "v(ck4o)": square(time, 4e-9, 0)}
    for half in "eo":
        for pin in range(4):
            vectors[f"v(q{half}{pin})"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        lane.recovered_slots(vectors, (20e-9, 110e-9), 1.8)

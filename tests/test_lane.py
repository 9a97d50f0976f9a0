import numpy as np
import pytest

from lane import lane
from sim.measure import UI, MeasureError, compare_slots, prbs7
from model import decks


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


def test_crossing_spread_at_the_slicer_input():
    phases = lane.slicer_phases(vectors_with(100e-12, 350e-12), (5e-9, 25e-9), 1.8)
    assert phases["spread"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("model, transistor, expected", [
    ((0.514, 0.521), (0.428, 0.437), 0.086),
    ((0.428, 0.437), (0.514, 0.521), -0.086),
    ((0.50, 0.52), (0.49, 0.55), -0.03),
    ((0.52, 0.50), (0.55, 0.49), -0.03),
    ((0.98, 0.50), (0.02, 0.49), -0.04),
])
def test_phase_error_is_the_larger_with_its_sign(model, transistor, expected):
    assert lane.phase_error(model, transistor) == pytest.approx(expected, abs=1e-9)


def test_phase_error_rejects_a_missing_phase():
    with pytest.raises(MeasureError):
        lane.phase_error((0.5, np.nan), (0.5, 0.5))


def test_slicer_phase_fails_without_a_clock():
    vectors = vectors_with(100e-12, 350e-12)
    vectors["v(xrx.clkb)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        lane.slicer_phases(vectors, (5e-9, 25e-9), 1.8)


def demux_vectors(bits, words, ck4e_rising=2e-9, odd_lag=0.5e-9, stop=110e-9):
    """q pins that change on ck4e falling (even) and half a clock later (odd), word w
    holding serial bits 8w .. 8w + 7"""
    time = np.arange(0, stop, 5e-12)
    falling = ck4e_rising + 2e-9
    vectors = {"time": time, "v(ck4e)": square(time, 4e-9, ck4e_rising),
               "v(ck4o)": square(time, 4e-9, ck4e_rising + odd_lag)}
    for half, lag, first in (("e", 0.0, 0), ("o", odd_lag, 1)):
        word = np.clip(np.floor((time - falling - lag) / 4e-9).astype(int), 0, words - 1)
        for pin in range(4):
            vectors[f"v(q{half}{pin})"] = 1.8 * bits[8 * word + first + 2 * pin]
    return vectors


def test_slots_come_in_serial_bit_order():
    words = 30
    bits = np.random.default_rng(7).integers(0, 2, size=8 * words)
    slots = lane.recovered_slots(demux_vectors(bits, words), (20e-9, 110e-9), 1.8)
    edge = int(np.ceil((20e-9 - 2e-9) / 4e-9))
    first_word = edge - 1
    assert len(slots) == 8 and all(len(slot) == lane.WORDS for slot in slots)
    for n in range(8):
        expected = bits[8 * np.arange(first_word, first_word + lane.WORDS) + n]
        assert np.array_equal(slots[n], expected), n


def test_slots_pass_the_bit_compare_and_a_swap_fails():
    words = 30
    bits = np.random.default_rng(3).integers(0, 2, size=8 * words).astype(np.int8)
    slots = lane.recovered_slots(demux_vectors(bits, words), (20e-9, 110e-9), 1.8)
    assert compare_slots(slots, bits)["bit_errors"] == 0
    swapped = [slots[1], slots[0]] + slots[2:]
    assert compare_slots(swapped, bits)["bit_errors"] > 0


def test_slots_fail_on_a_dead_divider():
    time = np.arange(0, 110e-9, 5e-12)
    vectors = {"time": time, "v(ck4e)": np.zeros_like(time), "v(ck4o)": square(time, 4e-9, 0)}
    for half in "eo":
        for pin in range(4):
            vectors[f"v(q{half}{pin})"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        lane.recovered_slots(vectors, (20e-9, 110e-9), 1.8)


@pytest.mark.parametrize("model, transistor, expected", [(0.36, 0.45, 20.0), (0.54, 0.45, 20.0),
                                                        (0.9, 0.45, 100.0)])
def test_eye_error_in_percent_either_way(model, transistor, expected):
    assert lane.error_pct(model, transistor) == pytest.approx(expected)


def test_eye_error_against_a_shut_eye_fails():
    with pytest.raises(MeasureError):
        lane.error_pct(0.4, 0.0)


def test_lane_deck_holds_the_duty_loops_until_the_clock_reaches_dly():
    spec = {"name": "ss", "vdd": 1.71, "header": "h.spice", "netlist": "c.spice"}
    text = lane.lane_deck(spec, prbs7(lane.SENT_BITS), 13, 100e-9, "long", "lane.raw")
    tune, tuneb = lane.DUTY_START["ss"]
    assert f"vtune_held tune_held 0 dc {tune:.4g}\n" in text
    assert f"vtuneb_held tuneb_held 0 dc {tuneb:.4g}\n" in text
    assert "vsense_held sense_held 0 dc 0.855\n" in text
    assert f"max(0, min(1, ({lane.DUTY_RELEASE + 10e-12:.6g} - time) / 1e-11))" in text
    assert "\n.options klu\n" in text
    assert lane.DUTY_RELEASE + 10e-9 <= lane.SETTLE


def test_lane_deck_needs_a_known_corner():
    spec = {"name": "sf", "vdd": 1.8, "header": "h.spice", "netlist": "c.spice"}
    with pytest.raises(ValueError):
        lane.lane_deck(spec, prbs7(lane.SENT_BITS), 13, 100e-9, "long", "lane.raw")


@pytest.mark.parametrize("phase", [0.1e-9, 2.0e-9, 3.95e-9])
def test_one_word_past_the_compared_words_holds_every_ck4e_edge(phase):
    words = 30
    bits = np.random.default_rng(5).integers(0, 2, size=8 * words).astype(np.int8)
    stop = lane.SETTLE + (lane.WORDS + 1) * lane.WORD
    slots = lane.recovered_slots(demux_vectors(bits, words, ck4e_rising=phase), (lane.SETTLE, stop), 1.8)
    assert compare_slots(slots, bits)["bits"] == 8 * lane.WORDS


def test_short_route_figures_carry_their_route():
    assert lane.suffix("long") == ""
    assert lane.suffix("short") == "_short"

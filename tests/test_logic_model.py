import math

import pytest

from logic import model, registers


def lane(**changes):
    description = {"ui_ps": 500.0, "code_delay_ps": model.linear_delays(1600.0, 25.0), "data_delay_ps": 100.0,
                   "odd_offset_ps": 500.0, "open_ui": [0.25, 0.75]}
    description.update(changes)
    return model.check_lane(description)


def test_sample_phase_known_answer():
    assert model.sample_phase(lane(), 10) == pytest.approx(3.5)
    assert model.sample_phase(lane(), 10, skew_ps=100.0) == pytest.approx(3.7)


def test_passing_codes_known_answer():
    # phase is 3 + code / 20, so the window holds codes 6 to 14 and 26 to 31
    assert model.runs(model.passing_codes(lane())) == [(6, 14), (26, 31)]


def test_odd_slicer_narrows_the_run_on_its_own_side():
    # the odd slicer samples 0.2 UI after the next bit starts
    assert model.runs(model.passing_codes(lane(odd_offset_ps=600.0))) == [(6, 10), (26, 30)]
    assert model.runs(model.passing_codes(lane(odd_offset_ps=400.0))) == [(10, 14), (30, 31)]


def test_positive_skew_samples_later():
    assert model.runs(model.passing_codes(lane(), skew_ps=100.0)) == [(2, 10), (22, 30)]
    assert model.runs(model.passing_codes(lane(), skew_ps=-100.0)) == [(10, 18), (30, 31)]


def test_runs_split_at_gaps():
    assert model.runs([31, 0, 1, 2, 5, 6]) == [(0, 2), (5, 6), (31, 31)]
    assert model.runs([]) == []


def test_skew_to_centre_puts_the_window_middle_on_the_code():
    description = lane(odd_offset_ps=520.0)
    for code in (0, 7, 31):
        skew = model.skew_to_centre(description, code)
        assert model.centre_error_ui(description, code, skew) == pytest.approx(0.0, abs=1e-9)
        assert model.centre_error_ui(description, code, skew + 50.0) == pytest.approx(0.1)
        assert abs(skew) <= 250.0
    assert code in model.passing_codes(description, skew)


def test_skew_placing_between_codes():
    description = lane()
    skew = model.skew_placing(description, 12.5, 0.1)
    phase = model.centre_phase(description, 12.5, skew)
    assert phase - math.floor(phase) == pytest.approx(0.1)
    assert model.centre_phase(description, 12.5) == pytest.approx(3.625)


def test_ring_period_counts_both_edges_and_the_divider():
    assert model.ring_period_ps(2000.0) == pytest.approx(16000.0)
    assert model.ring_period_ps(2000.0, divide=8) == pytest.approx(32000.0)


def test_ring_leaves_out_the_comparator_drift():
    loop = model.ring_loop_ps([1000.0, 1100.0], drift=1.0)
    assert loop == pytest.approx([965.0, 1065.0])
    assert model.ring_loop_ps([1000.0], drift=0.0) == [1000.0]


def test_drift_ends_follow_the_review_numbers():
    cold = model.drift_delays(model.COLD)
    hot = model.drift_delays(model.HOT)
    assert cold[0] == pytest.approx(369 + 1464)
    assert hot[31] == pytest.approx(438 + 1755 + 31 * 24.8)
    assert all(later > earlier for earlier, later in zip(cold, hot))


def test_corner_lanes():
    tt = model.corner_lane("tt")
    assert tt["code_delay_ps"][0] == pytest.approx(402 + 1609)
    assert tt["code_delay_ps"][31] - tt["code_delay_ps"][0] == pytest.approx(31 * 22.6)
    ss = model.corner_lane("ss")
    steps = [b - a for a, b in zip(ss["code_delay_ps"], ss["code_delay_ps"][1:])]
    assert 30.0 <= min(steps) and max(steps) <= 38.0
    assert ss["open_ui"][1] - ss["open_ui"][0] == pytest.approx(0.45)
    ff = model.corner_lane("ff")
    assert ff["code_delay_ps"][1] - ff["code_delay_ps"][0] == pytest.approx(16.5)
    for description in (tt, ss, ff):
        model.check_lane(description)


def test_pack_round_trip_with_negative_values():
    values = [0, -1, 1250000, -2147483648, 2147483647]
    assert model.unpack(model.pack(values), len(values)) == values
    assert model.pack([1, 2]) == 1 | 2 << 32


def test_pack_refuses_a_value_that_does_not_fit():
    with pytest.raises(model.LaneError):
        model.pack([1 << 31])


@pytest.mark.parametrize("change", [
    {"code_delay_ps": [1.0] * 31},
    {"code_delay_ps": list(reversed(model.linear_delays(1600.0, 25.0)))},
    {"code_delay_ps": ["fast"] * 32},
    {"open_ui": [0.8, 0.2]},
    {"open_ui": [0.2]},
    {"ui_ps": float("nan")},
    {"data_delay_ps": None},
    {"ring_divide": 0},
])
def test_garbled_lane_fails(change):
    description = {"ui_ps": 500.0, "code_delay_ps": model.linear_delays(1600.0, 25.0), "data_delay_ps": 100.0,
                   "odd_offset_ps": 500.0, "open_ui": [0.25, 0.75]}
    description.update(change)
    with pytest.raises(model.LaneError):
        model.check_lane(description)


def test_missing_key_fails():
    with pytest.raises(model.LaneError, match="open_ui"):
        model.check_lane({"ui_ps": 500.0, "code_delay_ps": model.linear_delays(1600.0, 25.0),
                          "data_delay_ps": 100.0, "odd_offset_ps": 500.0})
    with pytest.raises(model.LaneError):
        model.check_lane([1, 2, 3])


def test_register_decoding():
    assert registers.state_name(8) == "TRACK"
    assert registers.state_name(10) == "CLOCK_FAIL"
    assert registers.state_name(12) == "state 12"
    assert registers.cause_names(0x24) == ["SKEW", "VERIFY"]
    assert registers.cause_names(0) == ["none"]
    assert registers.lane_register(0x0245) == {"code": 5, "slip": -1, "cause": "SKEW"}
    assert registers.lane_register(0x053F) == {"code": 31, "slip": 1, "cause": "DRIFT"}
    assert registers.cause_names(0x200) == ["STUCK"]
    assert registers.cause_names(0x300) == ["SHADOW", "STUCK"]
    assert registers.lane_register(0x0710) == {"code": 16, "slip": 0, "cause": "STUCK"}
    assert registers.failed_lanes(0x8021, 1) == [0, 5, 15, 16]
    assert registers.failed_lanes(0, 0) == []


def test_line_delays_pass_through_the_benched_codes():
    delays = model.line_delays((1000.0, 1320.0, 1620.0))
    assert len(delays) == model.CODES
    assert (delays[0], delays[16], delays[31]) == pytest.approx((1000.0, 1320.0, 1620.0))
    assert delays[8] == pytest.approx(1160.0)
    assert delays[20] == pytest.approx(1400.0)


def test_path_and_ring_delays_known_answer():
    point = {"clkrx_ps": 300.0, "dly_ps": (1000.0, 1320.0, 1620.0), "ring_period0_ps": 2400.0}
    path = model.path_delays(point)
    ring = model.ring_delays(point)
    assert (path[0], path[31]) == pytest.approx((1300.0, 1920.0))
    # half the ring's period at code 0, then the line's own steps
    assert (ring[0], ring[16], ring[31]) == pytest.approx((1200.0, 1520.0, 1820.0))


def test_fast_corner_ring_gives_29_codes_to_the_ui():
    ring = model.ring_delays(model.FF_COLD)
    assert round(model.UI_PS / ((ring[31] - ring[0]) / 31)) == 29
    assert model.path_delays(model.FF_WARM)[0] > model.path_delays(model.FF_COLD)[0]

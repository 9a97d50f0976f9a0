import pytest

from logic import cases, model


def maps_from(codes_by_lane):
    return [sum(1 << code for code in codes) for codes in codes_by_lane]


@pytest.fixture
def setup():
    return {"lane": cases.SS, "skew_ps": cases.spread(2)}


def expected(setup):
    return [model.passing_codes(setup["lane"], skew) for skew in setup["skew_ps"]]


def test_pass_maps_equal_to_the_model_pass(monkeypatch, setup):
    monkeypatch.setattr(cases.sim, "bitmaps", lambda dut: maps_from(expected(setup)))
    record = cases.Record("pass_map_ss")
    cases.check_pass_maps(None, record, setup)
    assert record.misses == []


@pytest.mark.parametrize("edge", ["first", "last"])
def test_a_pass_map_one_code_short_at_either_end_is_a_miss(monkeypatch, setup, edge):
    codes = expected(setup)
    lane = 3
    assert codes[lane], "lane 3 must have an eye in this setting"
    codes[lane] = codes[lane][1:] if edge == "first" else codes[lane][:-1]
    monkeypatch.setattr(cases.sim, "bitmaps", lambda dut: maps_from(codes))
    record = cases.Record("pass_map_ss")
    cases.check_pass_maps(None, record, setup)
    assert len(record.misses) == 1 and record.misses[0].startswith("lane 3 ")


def test_a_pass_map_one_code_long_is_a_miss(monkeypatch, setup):
    codes = expected(setup)
    codes[0] = sorted(set(codes[0]) | {(codes[0][-1] + 1) % model.CODES})
    monkeypatch.setattr(cases.sim, "bitmaps", lambda dut: maps_from(codes))
    record = cases.Record("pass_map_ss")
    cases.check_pass_maps(None, record, setup)
    assert len(record.misses) == 1 and record.misses[0].startswith("lane 0 ")


def test_report_bound_is_the_window_path():
    # 6 words to the aligned word, 1 for a word wholly stuck, 31 to a window's end, 1 to the
    # verdict and 20 of status handshake
    assert cases.report_bound() == 59


def test_repair_bound_follows_the_management_path():
    assert cases.repair_bound(16) == 150
    assert cases.repair_bound(400) - cases.repair_bound(16) == 2 * 384
    assert cases.repair_bound(16, recentring=True) == 217
    assert cases.repair_bound(400, recentring=True) - cases.repair_bound(16, recentring=True) == 384


def test_shadow_bound_follows_the_management_path():
    # 18 round trips of latency + 14 words and 3,178 words of interval, confirmation and handshake
    assert cases.shadow_bound(16) == 3718
    assert cases.shadow_bound(2) == 3466
    assert cases.shadow_bound(400) - cases.shadow_bound(16) == 18 * 384

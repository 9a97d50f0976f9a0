import pytest

from sim.measure import MeasureError
from model.decks import ALL_SETTINGS, Setting
from model.setting import choose


def sweep(margins, eyes):
    """the same figures at every corner, then the worst corner's own changes"""
    figures = {}
    for corner in ("tt", "ss", "ff"):
        figures[corner] = {}
        for setting in ALL_SETTINGS:
            figures[corner][f"margin_short_{setting.name}_ui"] = margins.get(setting, 0.8)
            figures[corner][f"pad_eye_short_{setting.name}_mv"] = eyes.get(setting, 300.0)
    return figures


def test_lowest_current_with_pre_charge_off_first():
    chosen, _ = choose(sweep({}, {}))
    assert chosen == Setting(0.6, 0)


def test_a_small_eye_moves_the_setting_up():
    eyes = {Setting(0.6, 0): 74.0, Setting(0.6, 1): 95.0}
    chosen, _ = choose(sweep({}, eyes))
    assert chosen == Setting(1.2, 0)


@pytest.mark.parametrize("worst", ["tt", "ss", "ff"])
def test_the_worst_corner_decides(worst):
    figures = sweep({}, {})
    figures[worst]["margin_short_0p6ma_pce_off_ui"] = 0.29
    figures[worst]["pad_eye_short_0p6ma_pce_on_mv"] = 96.5
    chosen, rows = choose(figures)
    assert chosen == Setting(0.6, 1)
    assert rows[0][1] == pytest.approx(0.29)


@pytest.mark.parametrize("first, second", [(0.31, 0.2), (0.2, 0.31)])
def test_margin_in_either_corner_order(first, second):
    figures = sweep({}, {})
    figures["tt"]["margin_short_0p6ma_pce_off_ui"] = first
    figures["ff"]["margin_short_0p6ma_pce_off_ui"] = second
    chosen, _ = choose(figures)
    assert chosen == Setting(0.6, 1)


def test_no_setting_holds():
    margins = {setting: 0.1 for setting in ALL_SETTINGS}
    chosen, rows = choose(sweep(margins, {}))
    assert chosen is None and len(rows) == 6


def test_missing_corner_or_figure_fails():
    figures = sweep({}, {})
    del figures["ss"]
    with pytest.raises(MeasureError):
        choose(figures)
    figures = sweep({}, {})
    del figures["ff"]["pad_eye_short_3ma_pce_on_mv"]
    with pytest.raises(MeasureError):
        choose(figures)

import re

import numpy as np
import pytest

from model import decks, driver


def pwl_points(text):
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("code", [0, 1, 2, 15, 16, 30, 31])
def test_code_holds_from_its_own_start(code):
    at = decks.CODE_START + code * decks.CODE_TIME + decks.CODE_TIME / 2
    value = 0
    for bit in (4, 3, 2, 1, 0):
        time, level = pwl_points(decks.code_source(bit, 1.8))
        value |= int(np.interp(at, time, level) > 0.9) << bit
    assert value == code


def test_edge_pattern_holds_every_kind_of_edge():
    serial = decks.edge_pattern()
    edges, runs = driver.boundaries(serial)
    kinds = {(int(serial[index]), run == 1) for index, run in zip(edges, runs) if index > 30}
    assert kinds == {(1, True), (1, False), (0, True), (0, False)}
    assert len(serial) <= 8 * decks.EDGE_WORDS - 16


@pytest.mark.parametrize("current, bits", [(0.6, (0, 1)), (1.2, (1, 0)), (3.0, (1, 1))])
def test_setting_controls(current, bits):
    for pce in (0, 1):
        controls = decks.Setting(current, pce).controls
        assert (controls["isel1"], controls["isel0"]) == bits
        assert controls["pce"] == pce and controls["en"] == 1


def test_driver_deck_has_one_driver_a_setting():
    spec = {"name": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "c.spice"}
    text, serial = decks.driver_deck(spec, [decks.Setting(3.0, 1), decks.Setting(0.6, 0)], "drive")
    assert len(re.findall(r"^xdrv_s\d ", text, re.MULTILINE)) == 2
    assert "vpce_s1 pce_s1_src 0 dc 0" in text
    assert "visel0_s1 isel0_s1_src 0 dc 1.8" in text
    assert np.array_equal(serial, decks.edge_pattern())

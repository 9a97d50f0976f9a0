import re

import numpy as np
import pytest

from model import decks, driver


def pwl_points(text):
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("period", [3e-9, 5e-9])
@pytest.mark.parametrize("code", [0, 1, 2, 15, 16, 30, 31])
def test_code_holds_from_its_own_start(code, period):
    at = decks.CODE_START + code * period + period / 2
    value = 0
    for bit in (4, 3, 2, 1, 0):
        time, level = pwl_points(decks.code_source(bit, 1.8, period))
        value |= int(np.interp(at, time, level) > 0.9) << bit
    assert value == code


def test_edge_pattern_holds_every_kind_of_edge():
    serial = decks.edge_pattern()
    edges, runs = driver.boundaries(serial)
    kinds = {driver.kind(int(serial[index]), run) for index, run in zip(edges, runs) if index > 30}
    assert kinds == set(driver.KINDS)
    assert len(serial) <= 8 * decks.EDGE_WORDS - 16
    # the first edge of every kind, the one taken, is followed by a whole step window
    following = np.diff(np.concatenate([edges, [serial.size]]))
    first = {}
    for position, (index, run) in enumerate(zip(edges, runs)):
        if index > 30:
            first.setdefault(driver.kind(int(serial[index]), run), position)
    assert all(following[position] >= driver.AFTER + 1 for position in first.values())


@pytest.mark.parametrize("current, bits", [(0.6, (0, 1)), (1.2, (1, 0)), (3.0, (1, 1))])
def test_setting_controls(current, bits):
    for pce in (0, 1):
        controls = decks.Setting(current, pce).controls
        assert (controls["isel1"], controls["isel0"]) == bits
        assert controls["pce"] == pce and controls["en"] == 1


SPEC = {"name": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "c.spice"}


CASES = [("long", decks.Setting(3.0, 1)), ("short", decks.Setting(0.6, 0))]


def test_driver_deck_has_one_serializer_and_one_driver_at_the_case_setting():
    text, serial = decks.driver_deck(SPEC, CASES[1], "drive")
    assert len(re.findall(r"^xdrv ", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^xser ", text, re.MULTILINE)) == 1
    assert re.search(r"^xser .* dp dn vdd 0 txser$", text, re.MULTILINE)
    assert re.search(r"^xdrv dp dn isel1 isel0 pce en ib outp outn vdd 0 txdrv$", text, re.MULTILINE)
    assert "vpce pce_src 0 dc 0" in text
    assert "visel0 isel0_src 0 dc 1.8" in text and "visel1 isel1_src 0 dc 0" in text
    assert np.array_equal(serial, decks.edge_pattern())


@pytest.mark.parametrize("route, other", [("long", "short"), ("short", "long")])
def test_driver_deck_drives_its_route_into_the_receive_front(route, other):
    text, _ = decks.driver_deck(SPEC, (route, decks.Setting(3.0, 1)), "drive")
    assert f"xroute padp padn farp farn route_{route}" in text
    assert re.search(r"^xfront farp farn slclk slclkb ibrx vdd 0 lane_rx_front$", text, re.MULTILINE)
    assert text.count(f"channel/{route}.sp") == 1 and f"channel/{other}.sp" not in text
    assert "v(xfront.outp)" in text and "i(vmp)" in text
    assert "vslclk slclk_src 0 dc 1.8" in text and "vslclkb slclkb_src 0 dc 0" in text


def test_driver_deck_takes_its_operating_point_from_the_transient():
    text, _ = decks.driver_deck(SPEC, CASES[0], "drive")
    commands = control(text).splitlines()
    assert "op" not in commands
    assert re.search(r"^tran 5p \S+ 0 20p$", text, re.MULTILINE)
    assert "write drive_tran.raw v(padp) v(padn) i(vmp) i(vmn) v(dp) v(dn)" in text


def test_receive_front_is_the_lane_receivers_front_end():
    text = decks.receive_front()
    lines = text.strip().splitlines()
    assert lines[0] == ".subckt lane_rx_front padp padn clk clkb ibias vdd vss"
    assert lines[-1] == ".ends lane_rx_front"
    assert any(line.startswith("xpre padp padn outp outn ibias vdd vss rxpre") for line in lines)
    assert len([line for line in lines if line.startswith("xslc")]) == 2
    assert not any("vdd_" in line or line.startswith(("xdly", "xdiv", "xdmx")) for line in lines)


def test_driver_deck_runs_past_the_last_edge_window_and_the_fit():
    text, serial = decks.driver_deck(SPEC, CASES[0], "drive")
    stop = float(re.search(r"^tran 5p (\S+) ", text, re.MULTILINE).group(1))
    edges, runs = driver.boundaries(serial)
    taken = max(index for index, run in zip(edges, runs) if index < 270)
    latency = 10
    window_end = decks.CLOCK_START + (taken + latency + driver.AFTER + 1) * driver.UI
    fit_end = decks.CLOCK_START + (serial.size - 2 + latency) * driver.UI
    assert window_end < stop and fit_end < stop < decks.CLOCK_START + (serial.size + 16) * driver.UI


def control(text):
    return text[text.index(".control"):]


def test_receiver_ac_deck_has_no_transient_and_no_klu():
    text = decks.receiver_ac_deck(SPEC, "receive")
    assert "\nac dec" in text and "\nnoise v(xrx.outp,xrx.outn) vin" in text
    assert "\nnoise v(xacr.outp,xacr.outn) vin" in text
    assert "print data_onoise" in text and "print clock_onoise" in text
    # noise at the threshold, where the eye's walls are
    assert "vin srcp cm dc 0 ac 0.5" in text
    assert "tran " not in control(text) and "klu" not in text
    assert "pwl" not in text


def held_levels(text):
    levels = dict(re.findall(r"^v(tune|tuneb|sense)_held \S+ 0 dc (\S+)$", text, re.MULTILINE))
    holds = re.findall(r"^b\w+_hold xrx\.xdly\.(\w+) 0 i = 0\.1 \* max\(0, min\(1, "
                       r"\((\S+) - time\) / 1e-11\)\) \* \(v\(xrx\.xdly\.\1\) - v\((\w+)\)\)$",
                       text, re.MULTILINE)
    held = {node: source for node, _, source in holds}
    release = {float(end) for _, end, _ in holds}
    return {name: float(value) for name, value in levels.items()}, held, release


def test_clock_path_deck_runs_under_klu_and_holds_the_duty_loops_until_the_clock_runs():
    text = decks.clock_path_deck(SPEC, "clock")
    assert "\n.options klu rshunt=1e12\n" in text
    assert "noise" not in control(text) and "\nac " not in control(text)
    levels, held, release = held_levels(text)
    assert levels == pytest.approx({"tune": decks.DUTY_START["tt"][0],
                                    "tuneb": decks.DUTY_START["tt"][1], "sense": 0.9}, abs=1e-4)
    assert held == {"tune": "tune_held", "tuneb": "tuneb_held", "sclk": "sense_held",
                    "sclkb": "sense_held"}
    assert len(release) == 1 and release.pop() == pytest.approx(decks.DUTY_RELEASE + 10e-12)
    assert decks.CLOCK_START + 8e-9 < decks.DUTY_RELEASE < decks.CODE_START - 2e-9
    assert decks.CODE_START / 1e-9 % 1 == pytest.approx(0.9)
    stop = float(re.search(r"^tran 5p (\S+) ", text, re.MULTILINE).group(1))
    assert stop == pytest.approx(decks.settled_window(SPEC)[1] + 0.5e-9)


@pytest.mark.parametrize("corner, period", [("tt", 4e-9), ("ss", 5e-9), ("ff", 3e-9)])
def test_settled_window_follows_the_sweep_with_code_31_held(corner, period):
    spec = dict(SPEC, name=corner)
    start, stop = decks.settled_window(spec)
    sweep_end = decks.CODE_START + decks.CODES * period
    assert start >= sweep_end + (40e-9 if corner == "ss" else 20e-9)
    assert stop - start == pytest.approx(decks.SETTLED_WINDOW)
    text = decks.clock_path_deck(spec, "clock")
    for bit in (4, 3, 2, 1, 0):
        time, level = pwl_points(re.search(rf"^vcode{bit} .*$", text, re.MULTILINE).group(0))
        assert np.interp(stop, time, level) > 0.9 * SPEC["vdd"]
        assert time[-1] < sweep_end
    pads, _ = pwl_points(re.search(r"^vcdp .*$", text, re.MULTILINE).group(0))
    assert pads[-1] > stop


def test_clock_path_deck_takes_its_clock_from_the_clock_lane():
    text = decks.clock_path_deck(SPEC, "clock")
    assert re.search(r"^xtxc cdp cdn cisel1 cisel0 cpce cen ibtxc ctxp ctxn vdd 0 txdrv$", text,
                     re.MULTILINE)
    assert "xroutec ctxp ctxn ckp ckn route_long" in text
    assert "vcpce cpce_src 0 dc 1.8" in text and "vcisel1 cisel1_src 0 dc 1.8" in text
    assert "rcdp cdp_src cdp 50" in text and "rcdn cdn_src cdn 50" in text
    assert "v(ckp) v(ckn)" in text


@pytest.mark.parametrize("corner, period", [("tt", 4e-9), ("ss", 5e-9), ("ff", 3e-9)])
def test_clock_path_code_time_follows_the_corner(corner, period):
    assert decks.code_time(dict(SPEC, name=corner)) == period
    assert period / 1e-9 % 1 == pytest.approx(0.0)
    text = decks.clock_path_deck(dict(SPEC, name=corner), "clock")
    time, _ = pwl_points(re.search(r"^vcode0 .*$", text, re.MULTILINE).group(0))
    assert np.diff(time[1::2]).min() == pytest.approx(period)


def test_clock_path_code_time_of_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        decks.code_time(dict(SPEC, name="sf"))


def test_clock_receiver_is_lane_rx_without_the_demultiplexers():
    text = decks.clock_receiver()
    lane_rx = (decks.ROOT / "circuits" / "lane_rx.sp").read_text().splitlines()
    lines = text.splitlines()
    assert lines[0] == lane_rx[0].replace("lane_rx", "lane_rx_clock", 1)
    assert lines[-1] == ".ends lane_rx_clock"
    assert not any(line.startswith("xdmx") for line in lines)
    assert [line for line in lane_rx[1:-1] if not line.startswith("xdmx")] == lines[1:-9]
    assert len([line for line in lines if line.startswith("rq")]) == 8
    deck = decks.clock_path_deck(SPEC, "clock")
    assert re.search(r"^xrx .* lane_rx_clock$", deck, re.MULTILINE)


def test_duty_loop_start_follows_the_corner():
    starts = {name: held_levels(decks.duty_start(dict(SPEC, name=name), "xrx.xdly", 5e-9))[0]
              for name in ("tt", "ss", "ff")}
    assert starts["ss"]["tune"] != starts["tt"]["tune"] != starts["ff"]["tune"]
    assert starts["ss"]["sense"] == pytest.approx(0.9)
    with pytest.raises(ValueError):
        decks.duty_start(dict(SPEC, name="sf"), "xrx.xdly", 5e-9)

from dataclasses import replace
from functools import lru_cache

import numpy as np
import pytest

from channel import route
from channel.route import ChannelError

TARGETS = {"long": (30e-3, -7.0), "short": (4e-3, -2.0)}


@lru_cache(maxsize=None)
def ladder_pulse(name):
    return route.ladder_pulse(name)


@lru_cache(maxsize=None)
def model_pulse(name):
    return route.fft_pulse(route.model_transfer(name))


# line loss

@pytest.mark.parametrize("name", ["long", "short"])
def test_line_loss_at_1ghz(name):
    length, target = TARGETS[name]
    section = route.fitted(name)
    assert section.length == pytest.approx(length)
    loss = route.db(route.sdd21(section, 1e9, pads=False))[0]
    assert abs(loss - target) <= 0.1


# low frequencies

def test_skin_depth_of_copper():
    assert route.skin_depth(10e6) == pytest.approx(20.87e-6, rel=0.002)
    assert route.skin_frequency(2.5e-6) == pytest.approx(697.1e6, rel=0.002)
    for section in route.ROUTES.values():
        assert route.skin_depth(section.skin_onset) == pytest.approx(section.thickness / 2)


@pytest.mark.parametrize("name", ["long", "short"])
def test_skin_term_is_zero_below_the_onset(name):
    section = route.fitted(name)
    onset = section.skin_onset
    resistance = section.internal_impedance(np.array([10e6, onset / 10])).real
    np.testing.assert_allclose(resistance, section.resistance_dc, rtol=0.01)


@pytest.mark.parametrize("name", ["long", "short"])
def test_skin_term_grows_as_sqrt_f_above_the_onset(name):
    section = route.fitted(name)
    onset = section.skin_onset
    resistance = section.internal_impedance(np.array([100 * onset, 400 * onset])).real
    expected = section.resistance_dc + section.skin * np.sqrt(onset) * np.array([9, 19])
    np.testing.assert_allclose(resistance, expected, rtol=0.005)


@pytest.mark.parametrize("name", ["long", "short"])
def test_loss_at_10mhz_is_that_of_the_dc_resistance(name):
    section = route.fitted(name)
    series = 2 * section.resistance_dc * section.length
    dc_loss = 20 * np.log10(200 / (200 + series))
    assert route.db(route.sdd21(section, 10e6))[0] == pytest.approx(dc_loss, abs=0.05)


@pytest.mark.parametrize("name", ["long", "short"])
def test_run_of_equal_bits_settles_within_16_bits(name):
    assert route.settling_bits(route.model_transfer(name)) <= 16


def test_settling_of_a_first_order_lowpass():
    def transfer(frequency, tau=1e-9, gain=0.5):
        return gain / (1 + 2j * np.pi * frequency * tau)

    assert route.settling_bits(transfer) == pytest.approx(np.log(100) * 1e-9 / 500e-12, abs=0.02)
    assert route.settling_bits(transfer, tolerance=0.1) == pytest.approx(
        np.log(10) * 1e-9 / 500e-12, abs=0.02)
    assert route.settling_bits(lambda frequency: transfer(frequency, tau=100e-9)) == np.inf


def test_settling_rejects_a_transfer_without_dc():
    with pytest.raises(ChannelError):
        route.settling_bits(lambda frequency: 2j * np.pi * frequency * 1e-9)


def test_long_cross_section_cannot_make_the_short_route():
    cut = replace(route.fitted("long"), length=TARGETS["short"][0])
    loss = route.db(route.sdd21(cut, 1e9, pads=False))[0]
    assert abs(loss - TARGETS["short"][1]) > 0.3


@pytest.mark.parametrize("pads", [False, True])
def test_sdd21_is_the_odd_mode_half_circuit(pads):
    section = route.fitted("long")
    frequency = np.array([1e7, 1e9, 5e9])
    series = section.series_impedance(frequency)
    shunt = section.shunt_admittance(frequency)
    z_odd = series[:, 0, 0] - series[:, 0, 1]
    y_odd = shunt[:, 0, 0] - shunt[:, 0, 1]
    gamma = np.sqrt(z_odd * y_odd)
    impedance = np.sqrt(z_odd / y_odd)
    theta = gamma * section.length

    # chain matrix of pad, line, pad for one wire against the odd-mode ground
    chain = np.array([[np.cosh(theta), impedance * np.sinh(theta)],
                      [np.sinh(theta) / impedance, np.cosh(theta)]]).transpose(2, 0, 1)
    if pads:
        pad = np.zeros_like(chain)
        pad[:, 0, 0] = pad[:, 1, 1] = 1
        pad[:, 1, 0] = 2j * np.pi * frequency * route.PAD_CAPACITANCE
        chain = pad @ chain @ pad
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    expected = 2 / (a + b / 50 + c * 50 + d)

    np.testing.assert_allclose(route.sdd21(section, frequency, pads=pads), expected, rtol=1e-9)


def test_lossless_differential_impedance():
    for section in route.ROUTES.values():
        odd = np.sqrt(section.odd_inductance / section.odd_capacitance)
        assert 2 * odd == pytest.approx(100.0)
        inductance = section.self_inductance - section.mutual_inductance
        capacitance = section.ground_capacitance + 2 * section.mutual_capacitance
        assert 2 * np.sqrt(inductance / capacitance) == pytest.approx(100.0)


# generated ladders

@pytest.mark.parametrize("name", ["long", "short"])
def test_committed_ladder_is_current(name):
    committed = route.ladder_path(name).read_text()
    assert committed == route.ladder(name)


@pytest.mark.parametrize("name", ["long", "short"])
def test_ladder_uses_plain_elements(name):
    text = route.ladder_path(name).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("*") and "channel/route.py" in lines[0]
    assert lines[1] == f".subckt {route.ROUTES[name].name} inp inn outp outn"
    assert lines[-1] == f".ends {route.ROUTES[name].name}"
    elements = [line.split() for line in lines[2:-1] if not line.startswith("*")]
    assert {fields[0][0] for fields in elements} == {"r", "l", "c", "k"}
    nodes = {node for fields in elements if fields[0][0] != "k" for node in fields[1:3]}
    assert "eq" not in nodes
    pads = [fields for fields in elements if fields[0].startswith("cpad")]
    assert sorted(fields[1] for fields in pads) == ["inn", "inp", "outn", "outp"]
    assert all(fields[2] == "0" and float(fields[3]) == 200e-15 for fields in pads)


# ladder against the S-parameters

@pytest.mark.parametrize("name", ["long", "short"])
def test_ladder_ac_within_0p3_db(name):
    assert route.ladder_path(name).is_file()
    frequency, transfer = route.ladder_ac(name)
    assert frequency.size > 50
    expected = route.sdd21(route.fitted(name), frequency)
    error = route.db(transfer) - route.db(expected)
    assert np.max(np.abs(error)) <= 0.3


# A 500 ps pulse puts most of its energy below 2 GHz, where the .ac error is under 0.1 dB,
# so the peak may differ by 3% (0.26 dB), no looser than the .ac limit. The delay may
# differ by 3 ps, half the 5.8 ps flight time of one 1 mm section, so a lost or doubled
# section fails. The 20 ps edges reach above the 5 GHz that the branches are fitted to, so
# single points may differ by 3.5% of the peak (the 0.3 dB of the .ac limit) and the whole
# waveform by 1% rms.
@pytest.mark.parametrize("name", ["long", "short"])
def test_ladder_pulse_against_fft(name):
    assert route.ladder_path(name).is_file()
    time, ladder = ladder_pulse(name)
    model_time, model = model_pulse(name)
    np.testing.assert_allclose(time, model_time, atol=1e-15)

    peak, _, delay = route.pulse_figures(time, ladder)
    model_peak, _, model_delay = route.pulse_figures(model_time, model)
    assert abs(peak - model_peak) <= 0.03 * model_peak
    assert abs(delay - model_delay) <= 3e-12
    difference = ladder - model
    assert np.max(np.abs(difference)) <= 0.035 * model_peak
    assert np.sqrt(np.mean(difference**2)) <= 0.01 * model_peak


@pytest.mark.parametrize("name", ["long", "short"])
def test_pulse_is_lower_and_later_than_the_source(name):
    peak, _, delay = route.pulse_figures(*model_pulse(name))
    assert 0 < peak < route.PULSE_AMPLITUDE
    assert delay > route.ROUTES[name].length * np.sqrt(route.ROUTES[name].eps_eff) / 3e8


def test_long_route_loses_more_than_short():
    long_peak = route.pulse_figures(*model_pulse("long"))[0]
    short_peak = route.pulse_figures(*model_pulse("short"))[0]
    assert long_peak < short_peak


# measurement helpers

def test_fft_pulse_through_a_matched_thru():
    time, response = route.fft_pulse(lambda frequency: np.ones_like(frequency, dtype=complex))
    peak, _, delay = route.pulse_figures(time, response)
    assert peak == pytest.approx(route.PULSE_AMPLITUDE, rel=1e-6)
    assert delay == pytest.approx(0, abs=0.1e-12)


def test_fft_pulse_through_a_delay_and_loss():
    def transfer(frequency):
        return 0.25 * np.exp(-2j * np.pi * frequency * 200e-12)

    time, response = route.fft_pulse(transfer)
    peak, _, delay = route.pulse_figures(time, response)
    assert peak == pytest.approx(0.25 * route.PULSE_AMPLITUDE, rel=1e-6)
    assert delay == pytest.approx(200e-12, abs=0.1e-12)


def test_pulse_figures_of_a_triangle():
    time = np.arange(0, 2e-9, 1e-12)
    corners = route.PULSE_DELAY + route.PULSE_EDGE / 2 + np.array([0, 100e-12, 400e-12])
    rising = np.interp(time, corners, [0, 2, 0])
    peak, peak_time, delay = route.pulse_figures(time, rising)
    assert peak == pytest.approx(2)
    assert peak_time == pytest.approx(corners[1])
    assert delay == pytest.approx(50e-12, abs=1e-15)


def test_pulse_figures_rejects_a_negative_pulse():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ChannelError):
        route.pulse_figures(time, -np.interp(time, [1e-10, 2e-10, 3e-10], [0, 1, 0]))


def test_read_wrdata(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text(" time vd\n 0 0.5\n 1e-12 0.25\n")
    time, value = route.read_wrdata(path, ["time", "vd"])
    np.testing.assert_array_equal(value, [0.5, 0.25])


@pytest.mark.parametrize("text", [
    "",
    " time vd\n",
    " time vd\n 0 0.5\n 1e-12\n",
    " time vd\n 0 0.5\n 1e-12 nan\n",
    " time vd\n 0 0.5\n 1e-12 x\n",
    " frequency vd vd\n 0 0.5 0\n 1 0.5 0\n",
])
def test_read_wrdata_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "result.txt"
    path.write_text(text)
    with pytest.raises(ChannelError):
        route.read_wrdata(path, ["time", "vd"])


def test_read_wrdata_rejects_missing_output(tmp_path):
    with pytest.raises(ChannelError):
        route.read_wrdata(tmp_path / "result.txt", ["time", "vd"])


def test_missing_ladder_fails(tmp_path):
    with pytest.raises(ChannelError):
        route.ladder_ac("long", tmp_path / "long.sp")
    with pytest.raises(ChannelError):
        route.ladder_pulse("short", tmp_path / "short.sp")

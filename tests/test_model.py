import numpy as np
import pytest
import skrf

from sim.measure import MeasureError, prbs7
from model import channel, decks, driver, link, receiver

UI = driver.UI
START = decks.CLOCK_START
LATENCY = 7
DELAY = 0.4 * UI
SWING = 6e-3


def edge(time, at, rise, tau, boost=0.0):
    """first-order step of the full swing, with an extra decaying boost"""
    after = np.clip(time - at, 0, None)
    shape = (1 - np.exp(-after / tau)) + boost * (after / tau) * np.exp(1 - after / tau)
    return (1 if rise else -1) * SWING * np.where(time >= at, shape, 0.0)


def driven(serial, tau_long=25e-12, tau_single=15e-12, boost=0.2, step=1e-12):
    """Norton current of a driver whose single-bit edges are faster than the long ones"""
    stop = START + (len(serial) + LATENCY + 4) * UI
    time = np.arange(0, stop, step)
    current = np.full(time.size, -SWING / 2 if serial[0] == 0 else SWING / 2)
    edges, runs = driver.boundaries(serial)
    for index, run in zip(edges, runs):
        at = START + (index + LATENCY) * UI + DELAY
        tau = tau_single if run == 1 else tau_long
        current += edge(time, at, serial[index] == 1, tau, boost)
    return time, current


def test_edge_responses_rebuild_the_pattern():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    model, latency = driver.extract(time, current, serial, START)
    assert latency == LATENCY
    assert model.swing == pytest.approx(SWING, rel=1e-3)
    assert model.high == pytest.approx(SWING / 2, rel=1e-3)

    grid = np.arange(driver.BEFORE * driver.STEPS_PER_UI, driver.STEPS_PER_UI * 3) * driver.DT
    at = driver.BEFORE * UI + DELAY
    expected = edge(grid, at, True, 15e-12, 0.2)
    assert np.max(np.abs(model.steps["rise_1"][grid.size * 0 + np.arange(
        driver.BEFORE * driver.STEPS_PER_UI, driver.STEPS_PER_UI * 3)] - expected)) < 0.02 * SWING

    bits = prbs7(127)
    rebuilt = driver.synthesise(model, bits)
    time_prbs, current_prbs = driven(np.tile(bits, 3))
    last = START + (2 * 127 + LATENCY) * UI + driver.DT * np.arange(rebuilt.size)
    assert np.max(np.abs(rebuilt - np.interp(last, time_prbs, current_prbs))) < 0.02 * SWING


def limited(serial, limit=0.4 * SWING, **kwargs):
    """a stage that limits the driven current, so its edges do not superpose"""
    time, current = driven(serial, **kwargs)
    return time, limit * np.tanh(current / limit)


def test_fitted_responses_follow_a_limiting_stage_on_prbs7():
    serial = decks.edge_pattern()
    time, wave = limited(serial, tau_long=60e-12, tau_single=40e-12, boost=0.0)
    bits = prbs7(127)
    time_prbs, wave_prbs = limited(np.tile(bits, 3), tau_long=60e-12, tau_single=40e-12, boost=0.0)
    # a limited sum of settling steps superposes well, so this holds the fit to the known
    # answer rather than showing it beat extract()
    fitted, latency = driver.fit_steps(time, wave, serial, START)
    taken, _ = driver.extract(time, wave, serial, START)
    assert latency == LATENCY and fitted.latency == LATENCY
    last = START + (2 * 127 + LATENCY) * UI + driver.DT * np.arange(127 * driver.STEPS_PER_UI)
    truth = np.interp(last, time_prbs, wave_prbs)
    mean = {}
    for name, model in (("fitted", fitted), ("taken", taken), ("truth", None)):
        wave_model = truth if model is None else driver.synthesise(model, bits)
        mean[name] = link.data_delay(wave_model, bits)
    assert mean["fitted"] == pytest.approx(mean["truth"], abs=0.005 * UI)
    assert mean["taken"] == pytest.approx(mean["truth"], abs=0.005 * UI)


def test_fitted_responses_of_a_linear_driver_match_the_taken_ones():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    fitted, _ = driver.fit_steps(time, current, serial, START)
    bits = prbs7(127)
    difference = driver.synthesise(fitted, bits) - driver.synthesise(
        driver.extract(time, current, serial, START)[0], bits)
    assert np.sqrt(np.mean(difference ** 2)) < 0.03 * SWING


def test_settled_fit_ends_at_the_swing_and_follows_1010():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    fitted, _ = driver.fit_steps(time, current, serial, START, rate=64, window=7, settled=True)
    for name, step in fitted.steps.items():
        assert step[-1] == pytest.approx(SWING if name.startswith("rise") else -SWING, rel=1e-9)
    clock = np.array([1, 0] * 64, dtype=np.int8)
    time_clock, current_clock = driven(np.tile(clock, 3))
    last = START + (2 * 128 + LATENCY) * UI + driver.DT * np.arange(128 * driver.STEPS_PER_UI)
    rebuilt = driver.synthesise(fitted, clock)
    # a 64-point grid rounds the 15 ps edges, so the rms is held, and the mean for drift
    difference = rebuilt - np.interp(last, time_clock, current_clock)
    assert np.sqrt(np.mean(difference ** 2)) < 0.03 * SWING
    assert abs(np.mean(difference)) < 0.005 * SWING


def drive_run(serial, vdd=1.8):
    """the vectors of a drive run whose driver is a linear current into a limiting receive path"""
    time, current = driven(serial, step=2e-12)
    _, slicer = limited(serial, tau_long=60e-12, tau_single=40e-12, boost=0.0, step=2e-12)
    high = vdd if serial[0] else 0.0
    return {"time": time, "i(vmp)": current, "i(vmn)": -current, "v(dp)": np.full(time.size, high),
            "v(dn)": np.full(time.size, vdd - high), "v(xfront.outp)": slicer / 2,
            "v(xfront.outn)": -slicer / 2}


def test_drive_run_gives_the_driver_and_the_slicer_responses():
    serial = decks.edge_pattern()
    vectors = drive_run(serial)
    edges, slicer = link.drive_responses(vectors, serial, 1.8, "drive_long")
    assert edges.swing == pytest.approx(SWING, rel=0.01)
    assert edges.steps["rise_long"][-1] == pytest.approx(SWING, rel=1e-9)
    assert slicer.swing == pytest.approx(2 * 0.4 * SWING * np.tanh(0.5 / 0.4), rel=0.01)
    assert edges.latency == slicer.latency == LATENCY
    # the driver's current is the mean of its two pads, the slicer input their difference
    halved = dict(vectors, **{"i(vmn)": np.zeros_like(vectors["i(vmn)"])})
    assert link.drive_responses(halved, serial, 1.8, "drive_long")[0].swing == \
        pytest.approx(SWING / 2, rel=0.01)


@pytest.mark.parametrize("change", ["missing", "late", "unsettled", "flat"])
def test_a_drive_run_that_is_incomplete_or_unsettled_fails(change):
    serial = decks.edge_pattern()
    vectors = drive_run(serial)
    if change == "missing":
        del vectors["v(xfront.outn)"]
    elif change == "late":
        vectors = {name: values[1:] for name, values in vectors.items()}
    elif change == "unsettled":
        vectors["v(dn)"] = vectors["v(dp)"] - 0.5
    else:
        vectors["i(vmp)"] = np.zeros_like(vectors["i(vmp)"])
        vectors["i(vmn)"] = np.zeros_like(vectors["i(vmn)"])
    with pytest.raises(MeasureError):
        link.drive_responses(vectors, serial, 1.8, "drive_long")


def test_fit_on_a_grid_that_does_not_divide_the_steps_fails():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    with pytest.raises(ValueError):
        driver.fit_steps(time, current, serial, START, rate=48)
    with pytest.raises(ValueError):
        driver.fit_steps(time, current, serial, START, window=13)


def test_fit_of_a_garbled_or_short_run_fails():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    with pytest.raises(MeasureError):
        driver.fit_steps(time, np.where(time > 100e-9, np.nan, current), serial, START)
    keep = time < START + 200 * UI
    with pytest.raises(MeasureError):
        driver.fit_steps(time[keep], current[keep], serial, START)


def test_single_and_long_edges_differ():
    serial = decks.edge_pattern()
    model, _ = driver.extract(*driven(serial, tau_long=40e-12, tau_single=10e-12), serial, START)
    index = (driver.BEFORE * driver.STEPS_PER_UI + int(round((DELAY + 20e-12) / driver.DT)))
    assert model.steps["rise_1"][index] > model.steps["rise_long"][index] + 0.2 * SWING
    assert model.steps["fall_1"][index] < model.steps["fall_long"][index] - 0.2 * SWING


def test_an_inverted_driver_fails():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    with pytest.raises(MeasureError):
        driver.extract(time, -current, serial, START)


def test_a_pattern_without_single_bits_fails():
    serial = np.array([0] * 40 + [1] * 12 + [0] * 12 + [1] * 12, dtype=np.int8)
    with pytest.raises(MeasureError):
        driver.extract(*driven(serial), serial, START)


def test_a_short_run_fails():
    serial = decks.edge_pattern()
    time, current = driven(serial)
    keep = time < START + 60 * UI
    with pytest.raises(MeasureError):
        driver.extract(time[keep], current[keep], serial, START)


def test_synthesis_of_a_slow_pattern_settles_at_the_levels():
    serial = decks.edge_pattern()
    model, _ = driver.extract(*driven(serial), serial, START)
    bits = np.array([1] * 16 + [0] * 16, dtype=np.int8)
    current = driver.synthesise(model, bits)
    per = driver.STEPS_PER_UI
    assert current[14 * per] == pytest.approx(SWING / 2, rel=1e-3)
    assert current[30 * per] == pytest.approx(-SWING / 2, rel=1e-3)
    with pytest.raises(MeasureError):
        driver.synthesise(model, np.ones(8, dtype=np.int8))
    with pytest.raises(MeasureError):
        driver.synthesise(model, np.array([0, 1, 2, 1]))


def test_admittance_fit():
    frequency = np.geomspace(10e6, 10e9, 61)
    admittance = 1.5e-3 + 2j * np.pi * frequency * 180e-15
    conductance, capacitance = driver.fit_admittance(frequency, admittance)
    assert conductance == pytest.approx(1.5e-3, rel=1e-6)
    assert capacitance == pytest.approx(180e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        driver.fit_admittance(frequency, admittance * np.nan)


# channel

def tee(frequency, series_in, shunt, series_out):
    """resistive T network as a 100 ohm two-port"""
    z = np.array([[series_in + shunt, shunt], [shunt, series_out + shunt]], dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           z=np.repeat(z[None], frequency.size, axis=0), z0=100.0)
    return network


@pytest.fixture(scope="module")
def fitted_tee():
    frequency = np.linspace(10e6, 10e9, 200)
    return channel.fit_network("tee", tee(frequency, 10.0, 100.0, 30.0), 0.0, 1, 1)


def test_transfer_of_a_known_tee(fitted_tee):
    far, near = channel.transfer(fitted_tee, np.array([1e8, 1e9]), 0.0, 1 / 100)
    assert np.abs(far) == pytest.approx([43.48, 43.48], abs=0.05)
    assert np.abs(near) == pytest.approx([66.52, 66.52], abs=0.05)


def test_transfer_takes_the_source_admittance(fitted_tee):
    far, near = channel.transfer(fitted_tee, np.array([1e9]), 1 / 100, 1 / 100)
    assert np.abs(near[0]) == pytest.approx(39.95, abs=0.05)
    assert np.abs(far[0]) == pytest.approx(26.11, abs=0.05)


def test_vector_fit_of_a_rational_function_with_delay():
    frequency = np.linspace(10e6, 10e9, 300)
    s = 2j * np.pi * frequency
    pole = -2 * np.pi * 3e9
    through = (-pole / (s - pole))
    reflection = 0.1 * (-pole / (s - pole)) * s / (s - pole)
    delay = 200e-12
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = reflection
    matrix[:, 1, 0] = matrix[:, 0, 1] = through * np.exp(-s * delay)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=100.0)
    fitted = channel.fit_network("rational", network, delay, 2, 2)
    between = np.array([1.234e9, 4.321e9])
    expected = (-pole / (2j * np.pi * between - pole)) * np.exp(-2j * np.pi * between * delay)
    assert fitted.s(between)[:, 1, 0] == pytest.approx(expected, abs=1e-4)
    assert fitted.rms_error < 1e-4


def test_vector_fit_with_a_wrong_delay_fails():
    frequency = np.linspace(10e6, 10e9, 300)
    s = 2j * np.pi * frequency
    matrix = np.zeros((frequency.size, 2, 2), dtype=complex)
    matrix[:, 1, 0] = matrix[:, 0, 1] = np.exp(-s * 1e-9)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=100.0)
    with pytest.raises(MeasureError):
        channel.fit_network("late", network, 0.0, 1, 1)


def test_long_route_fit_keeps_its_loss_and_delay():
    fitted = channel.fit_route("long")
    assert fitted.delay == pytest.approx(30e-3 * np.sqrt(3.0) / 299792458.0, rel=1e-6)
    exact = channel.differential_network("long", np.array([1e9]))
    loss = 20 * np.log10(np.abs(fitted.s(np.array([1e9]))[0, 1, 0]))
    assert loss == pytest.approx(20 * np.log10(np.abs(exact.s[0, 1, 0])), abs=0.01)
    assert -7.5 < loss < -6.9
    far, _ = channel.transfer(fitted, np.array([0.0]), 0.0, 1 / 100)
    assert np.abs(far[0]) == pytest.approx(100.0, rel=1e-3)


# receiver and clock path

def test_output_noise_from_the_log():
    text = "x\ndata_onoise = 1.434177e-03\nclock_onoise = 5.2e-04\n"
    assert receiver.output_noise(text) == pytest.approx((1.434177e-3, 5.2e-4))
    swapped = "clock_onoise = 5.2e-04\ndata_onoise = 1.434177e-03\n"
    assert receiver.output_noise(swapped) == pytest.approx((1.434177e-3, 5.2e-4))
    for text in ("nothing here\n", "data_onoise = 1e-3\n", "data_onoise = 1e-3\ndata_onoise = 2e-3\n",
                 "data_onoise = -1e-3\nclock_onoise = 1e-3\n",
                 "data_onoise = nan\nclock_onoise = 1e-3\n"):
        with pytest.raises(MeasureError):
            receiver.output_noise(text)


def ac_vectors(gain=3.0, pole=2e9):
    frequency = np.geomspace(10e6, 10e9, 61).astype(complex)
    pad = 0.5 * np.ones(frequency.size, dtype=complex)
    admittance = 0.01 + 2j * np.pi * frequency * 150e-15
    out = gain / (1 + 1j * frequency / pole) * pad
    current = admittance * pad
    clock_pad = 0.3 * np.ones(frequency.size, dtype=complex)
    clock_out = 2.5 / (1 + 1j * frequency / 3e9) * clock_pad
    return {"frequency": frequency, "v(padp)": pad / 2, "v(padn)": -pad / 2,
            "v(xrx.outp)": out / 2, "v(xrx.outn)": -out / 2,
            "i(vmip)": current, "i(vmin)": -current,
            "v(ackp)": clock_pad / 2, "v(ackn)": -clock_pad / 2,
            "v(xacr.outp)": clock_out / 2, "v(xacr.outn)": -clock_out / 2}


def test_preamp_gain_bandwidth_and_load():
    front = receiver.from_ac(ac_vectors(), 1e-3, 0.5e-3)
    assert front.dc_gain() == pytest.approx(3.0, rel=1e-3)
    assert receiver.bandwidth(front) == pytest.approx(2e9, rel=0.01)
    assert front.conductance == pytest.approx(0.01, rel=1e-6)
    assert front.capacitance == pytest.approx(150e-15, rel=1e-6)
    assert np.abs(front.preamp(np.array([20e9]))[0]) < np.abs(front.preamp(np.array([10e9]))[0])
    clock = front.clock_preamp(np.array([1e6, 3e9]))
    assert np.abs(clock) == pytest.approx([2.5, 2.5 / np.sqrt(2)], rel=0.01)
    assert np.degrees(np.angle(clock[1])) == pytest.approx(-45, abs=1)


def test_a_dead_preamp_fails():
    with pytest.raises(MeasureError):
        receiver.from_ac(ac_vectors(gain=1e-3), 1e-3, 0.5e-3)


def square(time, period, rising, vdd=1.8, high=0.5):
    return np.where(((time - rising) % period) < high * period, vdd, 0.0)


def ramp_clock(time, rises, width, edge, vdd=1.8):
    """a clock that rises at each time in rises, linearly over edge, and stays high for width"""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        wave = np.maximum(wave, vdd * (up - down))
    return wave


SETTLED = (23.9e-9 + 32 * 5e-9 + 10e-9, 23.9e-9 + 32 * 5e-9 + 20e-9)


def clock_vectors(delays, odd_ps=3e-12, duty=0.5, code_start=23.9e-9, code_time=5e-9,
                  receive=120e-12, pad_swing=0.26, pad_edge=300e-12, input_edge=100e-12,
                  clk_edge=40e-12, sweep_odd_ps=None):
    """clock lane pads with linear edges, clkrx's input receive later, clk at every code and
    code 31 held to SETTLED; clkb follows clk by half a period and odd_ps, or sweep_odd_ps
    until the sweep has ended"""
    time = np.arange(0, SETTLED[1] + 1e-9, 1e-12)
    # the clock lane leaves out its fourth pulse
    pad_rises = 1.12e-9 - receive + 1e-9 * np.delete(np.arange(int(time[-1] / 1e-9) + 1), 3)

    def trapezoid(rises, swing, edge):
        up = ramp_clock(time, rises - edge / 2, 0.5e-9, edge, vdd=1.0)
        return swing * (2 * up - 1)

    pad = trapezoid(pad_rises, pad_swing, pad_edge)
    source = trapezoid(pad_rises + receive, 0.2, input_edge)
    rises = []
    for k in np.delete(np.arange(int(time[-1] / 1e-9) + 1), 3):
        edge_in = 1.12e-9 + k * 1e-9
        code = int(np.clip(np.floor((edge_in - code_start) / code_time), 0, 31)) if edge_in >= code_start else 0
        rises.append(edge_in + delays[code] - clk_edge / 2)
    rises = np.array(rises)
    clk = ramp_clock(time, rises, duty * 1e-9, clk_edge)
    odd = np.full(rises.size, odd_ps)
    if sweep_odd_ps is not None:
        odd[rises < code_start + 32 * code_time] = sweep_odd_ps
    clkb = ramp_clock(time, rises + 0.5e-9 + odd, duty * 1e-9, clk_edge)
    return {"time": time, "v(xckr.outp)": source / 2, "v(xckr.outn)": -source / 2,
            "v(ckp)": 0.9 + pad / 2, "v(ckn)": 0.9 - pad / 2,
            "v(xrx.clk)": clk, "v(xrx.clkb)": clkb}


def test_clock_path_at_every_code():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    path = receiver.clock_path(clock_vectors(delays), 1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.delay == pytest.approx(delays, abs=1.5e-12)
    assert path.steps == pytest.approx(np.full(31, 22e-12), abs=2.5e-12)
    assert path.odd_offset == pytest.approx(503e-12, abs=1e-12)
    assert path.duty_error == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("settled_ps, sweep_ps", [(10e-12, 18e-12), (18e-12, 10e-12)])
def test_clkb_offset_is_taken_after_the_sweep(settled_ps, sweep_ps):
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    path = receiver.clock_path(clock_vectors(delays, odd_ps=settled_ps, sweep_odd_ps=sweep_ps),
                               1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.odd_offset == pytest.approx(0.5e-9 + settled_ps, abs=1e-12)


def test_clkb_that_leads_clk_gives_its_offset_over_half_a_period():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    path = receiver.clock_path(clock_vectors(delays, odd_ps=-20e-12), 1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.odd_offset == pytest.approx(480e-12, abs=1e-12)


def test_clkb_offset_that_drifts_in_the_settled_window_fails():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    vectors = clock_vectors(delays)
    late = vectors["time"] > SETTLED[0] + 5e-9
    shift = 5
    vectors["v(xrx.clkb)"][late] = vectors["v(xrx.clkb)"][np.flatnonzero(late) - shift]
    with pytest.raises(MeasureError, match="not settled"):
        receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, SETTLED)


def test_settled_window_without_clkb_or_inside_the_sweep_fails():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    vectors = clock_vectors(delays)
    with pytest.raises(MeasureError):
        receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, (170e-9, 180e-9))
    quiet = dict(vectors)
    quiet["v(xrx.clkb)"] = np.where(vectors["time"] > SETTLED[0], 0.0, vectors["v(xrx.clkb)"])
    with pytest.raises(MeasureError):
        receiver.clock_path(quiet, 1.8, 23.9e-9, 5e-9, SETTLED)
    with pytest.raises(MeasureError):
        receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, (SETTLED[1], SETTLED[1] + 10e-9))


def test_clock_lane_at_large_signal():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    path = receiver.clock_path(clock_vectors(delays), 1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.receive_delay == pytest.approx(120e-12, abs=1e-12)
    assert path.pad_swing == pytest.approx(0.26, rel=0.01)
    assert path.pad_slope == pytest.approx(2 * 0.26 / 300e-12, rel=0.02)
    assert path.input_slope == pytest.approx(0.4 / 100e-12, rel=0.02)
    assert path.clk_edge == pytest.approx(0.6 * 40e-12, abs=1.5e-12)

    other = receiver.clock_path(clock_vectors(delays, receive=180e-12, pad_swing=0.17,
                                              pad_edge=450e-12, clk_edge=60e-12),
                                1.8, 23.9e-9, 5e-9, SETTLED)
    assert other.receive_delay == pytest.approx(180e-12, abs=1e-12)
    assert other.pad_swing == pytest.approx(0.17, rel=0.01)
    assert other.pad_slope == pytest.approx(2 * 0.17 / 450e-12, rel=0.02)
    assert other.clk_edge == pytest.approx(0.6 * 60e-12, abs=1.5e-12)


def test_clock_lane_whose_receiver_lags_half_a_period_fails():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    with pytest.raises(MeasureError):
        receiver.clock_path(clock_vectors(delays, receive=600e-12), 1.8, 23.9e-9, 5e-9, SETTLED)


def test_clock_jitter_is_noise_over_slope():
    assert link.clock_jitter(1e-3, 4e9) == pytest.approx(0.25e-12)
    assert link.clock_jitter(1e-3, -4e9) == pytest.approx(0.25e-12)
    assert link.clock_jitter(2e-3, 4e9) == pytest.approx(0.5e-12)
    for noise, slope in ((0.0, 4e9), (1e-3, 0.0), (float("nan"), 4e9)):
        with pytest.raises(MeasureError):
            link.clock_jitter(noise, slope)


def test_corner_jitter_adds_the_assumed_terms():
    class Front:
        clock_noise_rms = 1.2e-3

    class Path:
        input_slope = 1e9

    corner = link.Corner(name="tt", vdd=1.8, edges={}, slicers={}, receiver=Front(), clock=Path())
    expected = np.sqrt(1.2e-12 ** 2 + link.JITTER_HOST_RMS ** 2 + link.JITTER_BUFFERS_RMS ** 2)
    assert corner.jitter_rms() == pytest.approx(expected)


@pytest.mark.parametrize("lost", [0, 1])
def test_clock_path_counts_whole_periods_from_the_gap(lost):
    delays = 2.9e-9 + 30e-12 * np.arange(32)
    vectors = clock_vectors(delays)
    if lost:
        # the clock path loses the first two edges and the first after the gap, as at ss
        time = vectors["time"]
        lost = ((time > 1.12e-9 + delays[0] - 0.1e-9) & (time < 2.12e-9 + delays[0] + 0.7e-9)) | \
            ((time > 4.12e-9 + delays[0] - 0.1e-9) & (time < 4.12e-9 + delays[0] + 0.7e-9))
        vectors["v(xrx.clk)"] = np.where(lost, 0.0, vectors["v(xrx.clk)"])
    path = receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.delay == pytest.approx(delays, abs=1.5e-12)


def test_clock_path_that_loses_every_edge_ahead_of_the_gap_fails():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    vectors = clock_vectors(delays)
    time = vectors["time"]
    lost = time < 3.12e-9 + delays[0] + 0.7e-9
    vectors["v(xrx.clk)"] = np.where(lost, 0.0, vectors["v(xrx.clk)"])
    with pytest.raises(MeasureError):
        receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, SETTLED)


def test_clock_path_whose_clock_starts_late_fails():
    vectors = clock_vectors(2.0e-9 + 22e-12 * np.arange(32))
    early = vectors["time"] < 30e-9
    vectors["v(xckr.outp)"] = np.where(early, -0.1, vectors["v(xckr.outp)"])
    vectors["v(xckr.outn)"] = -vectors["v(xckr.outp)"]
    with pytest.raises(MeasureError):
        receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, SETTLED)


def test_clock_path_with_a_skewed_duty():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    path = receiver.clock_path(clock_vectors(delays, duty=0.52), 1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.duty_error == pytest.approx(0.02, abs=0.002)
    path = receiver.clock_path(clock_vectors(delays, duty=0.48), 1.8, 23.9e-9, 5e-9, SETTLED)
    assert path.duty_error == pytest.approx(-0.02, abs=0.002)


def test_clock_path_that_does_not_rise_fails():
    delays = 2.0e-9 + 22e-12 * np.arange(32)
    delays[9] = delays[8] - 5e-12
    with pytest.raises(MeasureError):
        receiver.clock_path(clock_vectors(delays), 1.8, 23.9e-9, 5e-9, SETTLED)


def test_clock_path_fails_without_a_clock():
    vectors = clock_vectors(2.0e-9 + 22e-12 * np.arange(32))
    vectors["v(xrx.clk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        receiver.clock_path(vectors, 1.8, 23.9e-9, 5e-9, SETTLED)


# timing at the slicer

def smooth_nrz(bits, crossing, steps=driver.STEPS_PER_UI):
    position = np.arange(len(bits) * steps) / steps - crossing / UI
    index = np.floor(position).astype(int)
    level = np.where(bits[index % len(bits)] == 1, 1.0, -1.0)
    previous = np.where(bits[(index - 1) % len(bits)] == 1, 1.0, -1.0)
    blend = np.clip((position - index) / 0.2, 0, 1)
    return previous + (level - previous) * (0.5 - 0.5 * np.cos(np.pi * blend))


@pytest.mark.parametrize("crossing_ui", [2.3, 0.7])
def test_data_delay_from_the_crossings(crossing_ui):
    bits = prbs7(127)
    wave = smooth_nrz(bits, crossing_ui * UI - 0.1 * UI)
    assert link.data_delay(wave, bits) == pytest.approx(crossing_ui * UI, abs=1e-12)


def test_data_delay_of_a_shut_eye_is_none():
    bits = prbs7(127)
    wave = smooth_nrz(bits, 0.0)
    assert link.data_delay(-wave, bits) is None
    assert link.data_delay(np.full(wave.size, 0.3), bits) is None


def test_data_delay_of_a_garbled_input_fails():
    bits = prbs7(127)
    wave = smooth_nrz(bits, 0.0)
    with pytest.raises(MeasureError):
        link.data_delay(wave[:-5], bits)
    with pytest.raises(MeasureError):
        link.data_delay(np.where(np.arange(wave.size) == 900, np.nan, wave), bits)
    with pytest.raises(MeasureError):
        link.data_delay(wave, np.where(bits == 1, 2, 0))


def test_clock_crossing_nearest_the_data():
    bits = np.array([1, 0] * 64, dtype=np.int8)
    wave = smooth_nrz(bits, 0.6 * UI - 0.1 * UI)
    assert link.clock_crossing(wave, 0.0, 5.1 * UI) == pytest.approx(4.6 * UI, abs=1e-12)
    assert link.clock_crossing(wave, 0.0, 7.9 * UI) == pytest.approx(8.6 * UI, abs=1e-12)
    assert link.clock_crossing(wave, 0.3 * UI, 5.1 * UI) == pytest.approx(4.9 * UI, abs=1e-12)


def nrz_with_late_runs(bits, crossing, late, steps=driver.STEPS_PER_UI):
    """smooth NRZ whose edges after a run of two or more bits cross late UI later"""
    time = np.arange(len(bits) * steps) / steps
    stream = np.tile(bits, 3)
    edges, runs = driver.boundaries(stream)
    at = edges - len(bits) + crossing / UI + np.where(runs > 1, late, 0.0)
    last = np.searchsorted(at - 0.1, time, side="right") - 1
    new = np.where(stream[edges[last]] == 1, 1.0, -1.0)
    blend = np.clip((time - at[last] + 0.1) / 0.2, 0, 1)
    return -new + 2 * new * (0.5 - 0.5 * np.cos(np.pi * blend))


@pytest.mark.parametrize("late", [0.0, 0.1, 0.3])
def test_crossing_spread_at_the_slicer(late):
    bits = prbs7(127)
    wave = smooth_nrz(bits, 0.3 * UI)
    assert link.crossing_spread(wave) == pytest.approx(0.0, abs=0.01)
    assert link.crossing_spread(nrz_with_late_runs(bits, 0.3 * UI, late)) == \
        pytest.approx(late, abs=0.01)


def test_width_and_best_code():
    assert link.width_at([(0.2, 0.8), (0.25, 0.7)]) == pytest.approx(0.45)
    assert link.width_at([(0.25, 0.7), (0.2, 0.8)]) == pytest.approx(0.45)
    assert link.width_at([None, (0.2, 0.8)]) == 0.0

    class Path:
        odd_offset = 500e-12

    class Corner:
        clock = Path()

    lane = {"ui_ps": 500.0, "code_delay_ps": [2000.0 + 10 * c for c in range(32)],
            "data_delay_ps": 1750.0}
    code, margin = link.best_code_margin(lane, Corner(), [(0.1, 0.9)])
    # code c samples at (250 + 10 c) / 500 UI, so code 0 sits at 0.5, the centre
    assert code == 0
    assert margin == pytest.approx(0.8)
    lane["data_delay_ps"] = 1950.0
    code, margin = link.best_code_margin(lane, Corner(), [(0.1, 0.9)])
    assert code == 20 and margin == pytest.approx(0.8)
    code, margin = link.best_code_margin(lane, Corner(), [(0.1, 0.9), (0.2, 0.9)])
    assert code in (22, 23) and margin == pytest.approx(0.68)


def test_sample_phases_and_lane_description():
    lane = {"ui_ps": 500.0, "code_delay_ps": [2000.0 + 20 * c for c in range(32)],
            "data_delay_ps": 1150.0}
    even, odd = link.sample_phases(lane, 5, 510.0)
    assert even == pytest.approx(0.9)
    assert odd == pytest.approx(0.92)


def test_model_pad_eye_of_an_ideal_wave():
    bits = prbs7(127)
    wave = 0.2 * smooth_nrz(bits, 0.3 * UI)
    eye = link.pad_eye(wave, bits)
    assert eye["eye_height"] == pytest.approx(0.4, abs=0.005)
    assert eye["eye_width_ui"] == pytest.approx(0.995, abs=0.006)


def test_lane_description_counts_from_the_clock_crossing():
    class Path:
        delay = 2.0e-9 + 22e-12 * np.arange(32)
        odd_offset = 503e-12

    class Corner:
        clock = Path()

    lane = link.lane_description(Corner(), 1.1e-9, 0.9e-9, (0.1, 0.9))
    assert lane["code_delay_ps"][0] == pytest.approx(2000.0)
    assert lane["code_delay_ps"][31] == pytest.approx(2682.0)
    assert lane["data_delay_ps"] == pytest.approx(200.0)
    assert lane["odd_offset_ps"] == pytest.approx(503.0)
    even, odd = link.sample_phases(lane, 10, 503.0)
    assert even == pytest.approx((2220.0 - 200.0) / 500.0 % 1.0)


# shut and open eyes

def square_nrz(bits, crossing=0.0, steps=driver.STEPS_PER_UI):
    """ideal NRZ of +/-1 V; a sample on a boundary is 0 V"""
    position = np.arange(len(bits) * steps) / steps - crossing / UI
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    before = levels[np.floor(position - 1e-9).astype(int) % len(bits)]
    after = levels[np.floor(position + 1e-9).astype(int) % len(bits)]
    return (before + after) / 2


@pytest.mark.parametrize("sigma", [2e-12, 4e-12])
def test_open_eye_has_its_known_width(sigma):
    bits = prbs7(127)
    timing = link.slicer_timing(square_nrz(bits, 0.25 * UI), bits, 1e-3, sigma)
    assert timing["crossing"] == pytest.approx(0.25 * UI, abs=1e-13)
    # PRBS7 changes at 64 of 127 boundaries, which puts the 1e-12 wall at 6.93 sigma
    assert link.width_at(timing["target"]) == pytest.approx(1 - 2 * 6.93 * sigma / UI, abs=0.002)
    assert link.worst_margin(timing["target"], (0.5, 0.5)) == pytest.approx(
        1 - 2 * 6.93 * sigma / UI, abs=0.006)


@pytest.mark.parametrize("wave", ["inverted", "flat", "slow"])
def test_shut_eye_gives_zero_width_and_margin(wave):
    bits = prbs7(127)
    shapes = {"inverted": -square_nrz(bits), "flat": np.full(127 * driver.STEPS_PER_UI, -0.2),
              "slow": np.convolve(np.tile(square_nrz(bits), 2),
                                  np.full(3 * driver.STEPS_PER_UI, 1 / (3 * driver.STEPS_PER_UI)),
                                  "same")[127 * driver.STEPS_PER_UI:254 * driver.STEPS_PER_UI]}
    timing = link.slicer_timing(shapes[wave], bits, 1e-3, 2e-12)
    assert timing["dwell"] is None
    assert link.width_at(timing["target"]) == 0.0
    assert link.worst_margin(timing["target"], (0.5, 0.5)) == 0.0


def ideal_edges(swing, tau, latency=3, delay=0.0):
    """first-order steps of a stage that settles within a UI, or not, by tau"""
    length = (driver.BEFORE + driver.AFTER + 1) * driver.STEPS_PER_UI
    after = np.clip(np.arange(length) * driver.DT - driver.BEFORE * UI - delay, 0, None)
    shape = np.where(after > 0, 1 - np.exp(-after / tau), 0.0)
    shape = shape + (1 - shape[-1]) * np.linspace(0, 1, length)
    steps = {name: (swing if name.startswith("rise") else -swing) * shape for name in driver.KINDS}
    return driver.EdgeModel(high=swing / 2, low=-swing / 2, steps=steps, latency=latency)


def corner_with(slicer_tau, route):
    setting = link.LONG_PCE_OFF
    current = ideal_edges(6e-3, 30e-12)
    frequency = np.geomspace(1e6, 10e9, 41)
    front = receiver.Receiver(frequency=frequency, gain=np.full(41, 3.0), clock_gain=np.full(41, 3.0),
                              conductance=0.01, capacitance=0.0, noise_rms=1e-3,
                              clock_noise_rms=1e-4)
    clock = receiver.ClockPath(delay=2e-9 + 20e-12 * np.arange(32), odd_offset=500e-12,
                               duty_error=0.0, receive_delay=100e-12, pad_swing=0.3,
                               pad_slope=2e9, input_slope=10e9, clk_edge=1e-15)
    corner = link.Corner(name="tt", vdd=1.8,
                         edges={(route.name, setting): current, (route.name, decks.CLOCK_LANE): current},
                         slicers={(route.name, setting): ideal_edges(1.0, slicer_tau, latency=4)},
                         receiver=front, clock=clock)
    return corner, setting


def test_evaluate_gives_a_shut_eye_as_a_figure(fitted_tee, tmp_path):
    corner, setting = corner_with(3 * UI, fitted_tee)

    def never(lane, workdir):
        raise AssertionError("a shut eye has no code to train")

    result = link.evaluate(corner, setting, fitted_tee, tmp_path, choose=never)
    assert result["width_ui"] == 0.0 and result["margin_ui"] == 0.0
    assert result["code"] is None and result["best_margin_ui"] == 0.0
    assert result["eye_height"] > 0.2


def test_evaluate_trains_an_open_eye(fitted_tee, tmp_path):
    corner, setting = corner_with(20e-12, fitted_tee)
    result = link.evaluate(corner, setting, fitted_tee, tmp_path, choose=lambda lane, workdir: {"code": 7})
    assert result["code"] == 7
    assert 0.8 < result["width_ui"] < 0.97
    assert 0 < result["margin_ui"] <= result["width_ui"]
    assert result["best_margin_ui"] >= result["margin_ui"]


def test_evaluate_needs_the_clock_lane_on_the_route(fitted_tee, tmp_path):
    corner, setting = corner_with(20e-12, fitted_tee)
    del corner.edges[(fitted_tee.name, decks.CLOCK_LANE)]
    with pytest.raises(MeasureError):
        link.evaluate(corner, setting, fitted_tee, tmp_path, choose=lambda lane, workdir: {"code": 7})


def test_clock_lane_runs_at_its_own_setting(fitted_tee, tmp_path):
    lanes = {}
    for late in (0.0, 100e-12):
        corner, setting = corner_with(20e-12, fitted_tee)
        corner.edges[(fitted_tee.name, decks.CLOCK_LANE)] = ideal_edges(6e-3, 30e-12, delay=late)
        lanes[late] = link.evaluate(corner, setting, fitted_tee, tmp_path,
                                    choose=lambda lane, workdir: {"code": 7})["lane"]
    assert lanes[0.0]["data_delay_ps"] - lanes[100e-12]["data_delay_ps"] == pytest.approx(100.0, abs=1.0)

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import measure, spice
from sim.measure import MeasureError
from model import channel, decks, driver, receiver, statistics
from model.decks import Setting

UI = driver.UI
DT = driver.DT
PRBS_BITS = 127

LONG = Setting(3.0, 1)
LONG_PCE_OFF = Setting(3.0, 0)
SHORT = Setting(0.6, 0)

# The driver's current is fitted over the edge pattern and PRBS7 as the receive path is, at a
# finer grid because its edges are sharper. Left free, the steps' final values drift on 1010,
# which the clock lane sends and the fit never saw, so they are held at the settled swing.
DRIVER_FIT = {"rate": 64, "window": 7, "settled": True}

TARGET_RATE = 1e-12
DWELL_RATE = 1e-6

# assumptions, listed in the model notes
JITTER_HOST_RMS = 1e-12
JITTER_BUFFERS_RMS = 2e-12
SLICER_OFFSET_SIGMA = 3.6e-3
OFFSET_SIGMAS = 3.0


def sessions():
    """ngspice sessions run side by side; one where the caller shares its cores more tightly"""
    value = os.environ.get("ALAVEK_SPICE_SESSIONS", "2")
    if value not in ("1", "2"):
        raise SystemExit(f"ALAVEK_SPICE_SESSIONS must be 1 or 2, not {value}")
    return int(value)


@dataclass
class Corner:
    """edges holds the driver's current into the route and slicers the slicer input, each as
    edge responses, by (route name, setting)"""
    name: str
    vdd: float
    edges: dict
    slicers: dict
    receiver: receiver.Receiver
    clock: receiver.ClockPath

    def jitter_rms(self):
        """clock lane preamp noise over the slope at clkrx's input, with the assumed host clock
        and clock buffer terms"""
        return np.sqrt(clock_jitter(self.receiver.clock_noise_rms, self.clock.input_slope) ** 2
                       + JITTER_HOST_RMS ** 2 + JITTER_BUFFERS_RMS ** 2)

    def aperture(self):
        """the slicer's aperture, taken as clk's 20-80% edge at the slicers"""
        return self.clock.clk_edge


def clock_jitter(noise_rms, slope):
    if not (noise_rms > 0 and abs(slope) > 0):
        raise MeasureError("clock jitter needs a positive noise and a slope")
    return noise_rms / abs(slope)


def drive_name(case):
    route, setting = case
    return f"drive_{route}_{setting.name}"


def characterise(spec, cases, folder):
    """driver and receive path runs, one a (route name, setting) case, and the receiver and
    clock path runs of one corner, at most sessions() ngspice sessions at once"""
    folder = Path(folder)
    cases = list(dict.fromkeys(cases))
    # the clock path's run is the longest, so it starts first
    jobs = {"clock": decks.clock_path_deck(spec, "clock")}
    for case in cases:
        jobs[drive_name(case)] = decks.driver_deck(spec, case, drive_name(case))[0]
    jobs["receive"] = decks.receiver_ac_deck(spec, "receive")
    with ThreadPoolExecutor(max_workers=sessions()) as pool:
        runs = [pool.submit(spice.run_shared, text, folder, name) for name, text in jobs.items()]
        for run in runs:
            run.result()
    return load(spec, cases, folder)


def drive_responses(vectors, serial, vdd, name):
    """the driver's current and the slicer input of one drive run, each as edge responses"""
    try:
        time = vectors["time"]
        # the transient's first point is its operating point
        dp, dn = vectors["v(dp)"][0], vectors["v(dn)"][0]
        current = (vectors["i(vmp)"] - vectors["i(vmn)"]) / 2
        slicer = vectors["v(xfront.outp)"] - vectors["v(xfront.outn)"]
    except KeyError as missing:
        raise MeasureError(f"the drive run {name} lacks {missing.args[0]}")
    if time[0] != 0:
        raise MeasureError(f"the drive run {name} does not start at its operating point")
    if abs(dp - dn) < 0.8 * vdd:
        raise MeasureError(f"{name}: serializer output is not settled at the operating point")
    edges, _ = driver.fit_steps(time, current, serial, decks.CLOCK_START, **DRIVER_FIT)
    slicer, _ = driver.fit_steps(time, slicer, serial, decks.CLOCK_START)
    return edges, slicer


def load(spec, cases, folder):
    """the corner's model from the raw files and logs of characterise()"""
    folder = Path(folder)
    cases = list(dict.fromkeys(cases))
    serial = decks.edge_pattern()
    edges, slicers = {}, {}
    for case in cases:
        name = drive_name(case)
        vectors = spice.read_raw(folder / f"{name}_tran.raw")
        edges[case], slicers[case] = drive_responses(vectors, serial, spec["vdd"], name)

    log = folder / "receive.log"
    if not log.is_file():
        raise MeasureError(f"no receive log in {folder}")
    noise = receiver.output_noise(log.read_text(errors="replace"))
    front = receiver.from_ac(spice.read_raw(folder / "receive_ac.raw"), *noise)
    clock = receiver.clock_path(spice.read_raw(folder / "clock_tran.raw"), spec["vdd"],
                                decks.CODE_START, decks.code_time(spec), decks.settled_window(spec))
    return Corner(name=spec["name"], vdd=spec["vdd"], edges=edges, slicers=slicers,
                  receiver=front, clock=clock)


# waveforms

def aperture(frequency, width):
    """the slicer integrates its input over its aperture"""
    return np.sinc(np.asarray(frequency) * width)


def pad_wave(corner, setting, route, bits):
    """far pad over one period of bits sent over and over, from the driver's current through
    the fitted route; sample n lies at n DT after the nominal boundary of bits[0]"""
    case = (route.name, setting)
    if case not in corner.edges:
        raise MeasureError(f"{setting.name} was not characterised on the {route.name} route")
    current = driver.synthesise(corner.edges[case], bits)
    frequency = np.fft.rfftfreq(current.size, DT)
    far, _ = channel.transfer(route, frequency, np.zeros(frequency.size),
                              corner.receiver.admittance(frequency))
    return np.fft.irfft(np.fft.rfft(current) * far, current.size)


def waveforms(corner, setting, route, bits):
    """far pad, slicer input, and the slicer input as the slicer sees it through its aperture,
    over one period of bits sent over and over. The slicer input comes from the receive path's
    own edge responses on that route."""
    case = (route.name, setting)
    pad = pad_wave(corner, setting, route, bits)
    # both waveforms are counted from the driver current's latency
    edges = corner.slicers[case]
    later = (edges.latency - corner.edges[case].latency) * driver.STEPS_PER_UI
    slicer = np.roll(driver.synthesise(edges, bits), later)
    frequency = np.fft.rfftfreq(slicer.size, DT)
    seen = np.fft.irfft(np.fft.rfft(slicer) * aperture(frequency, corner.aperture()), slicer.size)
    return pad, slicer, seen


def periodic_crossings(wave, direction=0):
    """crossings of zero in one period, in s from sample 0"""
    closed = np.concatenate([wave, wave[:1]])
    time = np.arange(closed.size) * DT
    return measure.crossings(time, closed, 0.0, direction)


def data_delay(slicer, bits):
    """mean crossing at the slicer input after the nominal bit boundary, with the whole UI of
    latency that labels the bits right; None where the input never opens, so that no latency
    labels every bit"""
    slicer = np.asarray(slicer, dtype=float)
    bits = np.asarray(bits)
    steps = int(round(UI / DT))
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits are missing or not binary")
    if slicer.size != bits.size * steps:
        raise MeasureError("slicer input does not hold one period of the bits")
    edges = periodic_crossings(slicer)
    if edges.size < 4:
        return None
    fraction = (np.angle(np.mean(np.exp(2j * np.pi * edges / UI))) / (2 * np.pi)) % 1.0
    best = None
    for latency in range(0, 16):
        centre = (np.arange(bits.size) + latency + fraction + 0.5) * steps
        level = slicer[np.round(centre).astype(int) % slicer.size]
        agree = np.count_nonzero((level > 0) == (bits == 1))
        if best is None or agree > best[0]:
            best = (agree, latency)
    if best[0] != bits.size:
        return None
    return (best[1] + fraction) * UI


def clock_crossing(clock_pad, receive_delay, near):
    """rising crossing of the clock lane's 1010 at clkrx's input: its pad crossing of period
    2 UI and the clock lane's receive delay at large signal, the one closest to near"""
    rising = periodic_crossings(clock_pad, +1)
    if rising.size < 4:
        raise MeasureError("too few clock crossings at the clock lane's pads")
    period = 2 * UI
    at = (np.angle(np.mean(np.exp(2j * np.pi * rising / period))) / (2 * np.pi)) % 1.0 * period
    at += receive_delay
    return at + period * np.round((near - at) / period)


def crossing_spread(slicer):
    """peak-to-peak spread of the zero crossings at the slicer input, in UI; None where it
    crosses too seldom to have one"""
    edges = periodic_crossings(slicer)
    if edges.size < 4:
        return None
    return measure.crossing_spread(edges, UI)[1]


def pad_eye(pad, bits, repeats=3):
    """the lane bench's pad eye, on repeats periods of the model's far-pad waveform"""
    time = decks.CLOCK_START + DT * np.arange(repeats * pad.size)
    period = pad.size * DT
    sent = np.tile(bits, repeats + 1)
    window = (decks.CLOCK_START + period, decks.CLOCK_START + 2 * period)
    return measure.pad_eye(time, np.tile(pad, repeats), sent, decks.CLOCK_START, window)


# timing

def lane_description(corner, data_ps, clock_ps, opening):
    """the clock path's own delay from clkrx's input at every code, and the data crossing
    counted from the clock lane's crossing at clkrx's input, so the ring in rx_logic's model
    sees the delay that dlyring copies"""
    codes = corner.clock.delay
    return {"ui_ps": UI * 1e12,
            "code_delay_ps": [float(1e12 * delay) for delay in codes],
            "data_delay_ps": float(1e12 * (data_ps - clock_ps)),
            "odd_offset_ps": float(1e12 * corner.clock.odd_offset),
            "open_ui": [float(opening[0]), float(opening[1])]}


def sample_phases(lane, code, odd_offset_ps):
    even = (lane["code_delay_ps"][code] - lane["data_delay_ps"]) / lane["ui_ps"]
    odd = even + odd_offset_ps / lane["ui_ps"]
    return even % 1.0, odd % 1.0


def worst_margin(openings, phases):
    """smallest margin over the slicer offsets tried"""
    return min(statistics.margin(opening, phases) for opening in openings)


def width_at(openings):
    """1e-12 eye width in UI, the narrower over the slicer offsets tried; 0 where shut"""
    if any(opening is None for opening in openings):
        return 0.0
    return min(right - left for left, right in openings)


def best_code_margin(lane, corner, openings):
    """the code with the largest margin, and that margin"""
    margins = [worst_margin(openings, sample_phases(lane, code, 1e12 * corner.clock.odd_offset))
               for code in range(decks.CODES)]
    best = int(np.argmax(margins))
    return best, margins[best]


def train_code(lane, workdir):
    try:
        from logic.train import train
    except ImportError as missing:
        raise SystemExit(f"model: rx_logic's training is not available ({missing})")
    return train(lane, workdir)


def slicer_timing(slicer, bits, noise, jitter):
    """data crossing, bathtubs at the nominal threshold and at +/-3 sigma of the slicer's
    offset, the walls at 1e-12 for both offsets and at the dwell rate; the crossing and the
    walls are None where the eye is shut"""
    crossing = data_delay(slicer, bits)
    if crossing is None:
        return {"crossing": None, "bathtub": None, "target": [None, None], "dwell": None}
    steps = int(round(UI / DT))
    tubs = {}
    for name, threshold in (("low", -OFFSET_SIGMAS * SLICER_OFFSET_SIGMA), ("nominal", 0.0),
                            ("high", OFFSET_SIGMAS * SLICER_OFFSET_SIGMA)):
        tubs[name] = statistics.bathtub(slicer, bits, UI, steps, crossing, noise, jitter, threshold)
    return {"crossing": crossing, "bathtub": tubs["nominal"],
            "target": [statistics.walls(*tubs[name], TARGET_RATE) for name in ("low", "high")],
            "dwell": statistics.walls(*tubs["nominal"], DWELL_RATE)}


def evaluate(corner, setting, route, workdir, choose=train_code):
    """pad eye, bathtubs, the code rx_logic picks and the margin there, one route and setting;
    a shut eye gives width and margin 0 and no code"""
    bits = measure.prbs7(PRBS_BITS)
    pad, node, slicer = waveforms(corner, setting, route, bits)
    eye = pad_eye(pad, bits)
    jitter = corner.jitter_rms()
    timing = slicer_timing(slicer, bits, corner.receiver.noise_rms, jitter)
    result = {"margin_ui": 0.0, "width_ui": width_at(timing["target"]), "code": None,
              "phases": None, "best_code": None, "best_margin_ui": 0.0,
              "spread_ui": crossing_spread(node), "jitter_rms": jitter,
              "walls": timing["target"], "dwell": timing["dwell"], "lane": None, "trained": None,
              "eye_height": eye["eye_height"], "eye_width_ui": eye["eye_width_ui"],
              "bathtub": timing["bathtub"], "pad": pad, "bits": bits}
    if timing["dwell"] is None:
        return result

    # the clock lane runs at its own setting on either route
    clock_pad = pad_wave(corner, decks.CLOCK_LANE, route, np.array([1, 0] * 64, dtype=np.int8))
    clock_at = clock_crossing(clock_pad, corner.clock.receive_delay, timing["crossing"])
    lane = lane_description(corner, timing["crossing"], clock_at, timing["dwell"])
    trained = choose(lane, workdir)
    code = int(trained["code"])
    if not 0 <= code < decks.CODES:
        raise MeasureError(f"training returned code {code}")
    phases = sample_phases(lane, code, 1e12 * corner.clock.odd_offset)
    best_code, best_margin = best_code_margin(lane, corner, timing["target"])
    result.update({"margin_ui": worst_margin(timing["target"], phases), "code": code,
                   "phases": phases, "best_code": best_code, "best_margin_ui": best_margin,
                   "lane": lane, "trained": trained})
    return result

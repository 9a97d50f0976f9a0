import math

import numpy as np

UI_PS = 500.0
CODES = 32
LANES = 17
SPARE = 16
# dlyring divides its ring node by four (dlyring note, Ports and Operation)
RING_DIVIDE = 4

# schematic benches at each corner (the dly, clkrx and rxpre notes, Results)
CLKRX_PS = {"tt": 402.0, "ss": 477.0, "ff": 338.0}
DLY_CODE0_PS = {"tt": 1609.0, "ss": 2133.0, "ff": 1262.0}
LSB_PS = {"tt": 22.6, "ff": 16.5}
SS_STEP_PS = (30.0, 38.0)

# newest bit's slicer clock edge to the change of the demux byte at ss, the longer corner
# (rxdemux note, Results)
DEMUX_DELAY_PS = 2170.0

# preamp small-signal delay, 96 to 134 ps at tt (rxpre note); no run gives ss or ff
DATA_DELAY_PS = 115.0

# odd slicer clock, from the lane note's clock_duty_error_pct (0.81, 2.29, -1.21 %)
ODD_OFFSET_PS = {"tt": 508.1, "ss": 522.9, "ff": 487.9}

# error-free window of the slicer's fractional phase over one dwell.  ss holds the
# 0.45 UI eye of the design review's DR2, ff the eye of about 18 codes of 17.6 ps (DR13)
OPEN_UI = {"tt": (0.25, 0.75), "ss": (0.275, 0.725), "ff": (0.185, 0.815)}

# clock path at tt process from 1.89 V, -40 C to 1.71 V, 125 C (design review, DR15)
COLD = {"clkrx_ps": 369.0, "dly_code0_ps": 1464.0, "lsb_ps": 20.5}
HOT = {"clkrx_ps": 438.0, "dly_code0_ps": 1755.0, "lsb_ps": 24.8}

# clock path at ff and 1.89 V, cold and warm: clkrx's delay, dly's delay at codes 0, 16 and 31, and
# dlyring's period at code 0 (clkrx, dly and dlyring notes, Crossed corners and supply points)
FF_COLD = {"clkrx_ps": 338.0, "dly_ps": (1460.0, 1735.0, 1995.0), "ring_period0_ps": 3515.0}
FF_WARM = {"clkrx_ps": 388.2, "dly_ps": (1520.1, 1818.4, 2106.4), "ring_period0_ps": 3730.3}

# clkrx comparator drift over the same range, which the ring does not copy
# (architecture, Sampling and timing budget)
COMPARATOR_DRIFT_PS = 35.0

LANE_KEYS = ("ui_ps", "code_delay_ps", "data_delay_ps", "odd_offset_ps", "open_ui")


class LaneError(ValueError):
    pass


def linear_delays(zero_ps, lsb_ps):
    return [zero_ps + lsb_ps * code for code in range(CODES)]


def stepped_delays(zero_ps, low_ps, high_ps, seed):
    steps = np.random.default_rng(seed).uniform(low_ps, high_ps, CODES - 1)
    return [zero_ps] + list(zero_ps + np.cumsum(steps))


def corner_lane(corner):
    zero = CLKRX_PS[corner] + DLY_CODE0_PS[corner]
    if corner == "ss":
        delays = stepped_delays(zero, *SS_STEP_PS, seed=2)
    else:
        delays = linear_delays(zero, LSB_PS[corner])
    return {"ui_ps": UI_PS, "code_delay_ps": delays, "data_delay_ps": DATA_DELAY_PS,
            "odd_offset_ps": ODD_OFFSET_PS[corner], "open_ui": list(OPEN_UI[corner])}


def drift_delays(end):
    return linear_delays(end["clkrx_ps"] + end["dly_code0_ps"], end["lsb_ps"])


def line_delays(points):
    """dly's delay at every code, straight between the benched codes 0, 16 and 31"""
    return [float(value) for value in np.interp(range(CODES), (0, 16, CODES - 1), points)]


def path_delays(point):
    return [point["clkrx_ps"] + delay for delay in line_delays(point["dly_ps"])]


def ring_delays(point):
    """dlyring's loop: its benched delay at code 0 plus the lane line's delay above code 0"""
    line = line_delays(point["dly_ps"])
    return [point["ring_period0_ps"] / 2 + delay - line[0] for delay in line]


def check_lane(lane):
    if not isinstance(lane, dict):
        raise LaneError("lane description is not a mapping")
    missing = [key for key in LANE_KEYS if key not in lane]
    if missing:
        raise LaneError(f"lane description lacks {', '.join(missing)}")
    try:
        delays = [float(value) for value in lane["code_delay_ps"]]
        ui = float(lane["ui_ps"])
        data = float(lane["data_delay_ps"])
        odd = float(lane["odd_offset_ps"])
        low, high = (float(value) for value in lane["open_ui"])
        divide = int(lane.get("ring_divide", RING_DIVIDE))
    except (TypeError, ValueError) as error:
        raise LaneError(f"lane description holds a value that is not a number: {error}") from None
    values = delays + [ui, data, odd, low, high]
    if not all(math.isfinite(value) for value in values):
        raise LaneError("lane description holds a value that is not finite")
    if len(delays) != CODES:
        raise LaneError(f"code_delay_ps has {len(delays)} entries, not {CODES}")
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise LaneError("code_delay_ps does not rise with the code")
    if delays[0] <= 0 or ui <= 0:
        raise LaneError("code delay and UI must be positive")
    if not 0.0 <= low < high <= 1.0:
        raise LaneError(f"open_ui ({low}, {high}) is not a window inside one UI")
    if divide < 1:
        raise LaneError("ring_divide must be at least 1")
    return {"ui_ps": ui, "code_delay_ps": delays, "data_delay_ps": data, "odd_offset_ps": odd,
            "open_ui": [low, high], "ring_divide": divide}


def sample_phase(lane, code, skew_ps=0.0):
    return (lane["code_delay_ps"][code] + skew_ps - lane["data_delay_ps"]) / lane["ui_ps"]


def inside(phase, window):
    fraction = phase - math.floor(phase)
    return window[0] < fraction < window[1]


def passing_codes(lane, skew_ps=0.0):
    codes = []
    for code in range(CODES):
        even = sample_phase(lane, code, skew_ps)
        odd = even + lane["odd_offset_ps"] / lane["ui_ps"]
        if inside(even, lane["open_ui"]) and inside(odd, lane["open_ui"]):
            codes.append(code)
    return codes


def runs(codes):
    found = []
    for code in sorted(codes):
        if found and code == found[-1][-1] + 1:
            found[-1].append(code)
        else:
            found.append([code])
    return [(run[0], run[-1]) for run in found]


def centre_phase(lane, code, skew_ps=0.0):
    """Phase midway between the even and odd slicers at a code, fractional codes interpolated."""
    delay = float(np.interp(code, range(CODES), lane["code_delay_ps"]))
    even = (delay + skew_ps - lane["data_delay_ps"]) / lane["ui_ps"]
    return even + (lane["odd_offset_ps"] / lane["ui_ps"] - 1.0) / 2


def skew_placing(lane, code, fraction):
    """Skew that gives the centre phase this fractional part at this code."""
    phase = centre_phase(lane, code)
    move = (fraction - (phase - math.floor(phase)) + 0.5) % 1.0 - 0.5
    return move * lane["ui_ps"]


def window_centre(lane):
    return (lane["open_ui"][0] + lane["open_ui"][1]) / 2


def skew_to_centre(lane, code):
    return skew_placing(lane, code, window_centre(lane))


def centre_error_ui(lane, code, skew_ps=0.0):
    """Distance from the centre phase to the middle of the open window, in UI."""
    phase = centre_phase(lane, code, skew_ps)
    return abs((phase - math.floor(phase) - window_centre(lane) + 0.5) % 1.0 - 0.5)


def ring_period_ps(loop_ps, divide=RING_DIVIDE):
    # the ring is one inverting loop, so an edge passes it twice a period
    return 2.0 * divide * loop_ps


def ring_loop_ps(code_delay_ps, drift=0.0):
    return [delay - COMPARATOR_DRIFT_PS * drift for delay in code_delay_ps]


def to_fs(value_ps):
    return int(round(value_ps * 1000.0))


def pack(values, width=32):
    word = 0
    mask = (1 << width) - 1
    for index, value in enumerate(values):
        if not -(1 << (width - 1)) <= value < (1 << (width - 1)):
            raise LaneError(f"{value} does not fit in {width} bits")
        word |= (value & mask) << (index * width)
    return word


def unpack(word, count, width=32):
    values = []
    for index in range(count):
        value = (word >> (index * width)) & ((1 << width) - 1)
        if value >> (width - 1):
            value -= 1 << width
        values.append(value)
    return values

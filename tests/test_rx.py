import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rx_post  # noqa: E402
from sim.measure import SLOT_ORDER, MeasureError, compare_slots, prbs7  # noqa: E402

VDD = 1.8
STEP = 5e-12


def ramp(time, edges, levels, edge=50e-12):
    """piecewise-constant levels joined by linear edges of 0 to 100% time edge, centred on edges"""
    value = np.full(time.shape, float(levels[0]))
    for at, old, new in zip(edges, levels[:-1], levels[1:]):
        share = np.clip((time - at) / edge + 0.5, 0, 1)
        value = np.where(time >= at - edge / 2, old + (new - old) * share, value)
    return value


def clock(time, first_rise, period, count):
    edges = []
    for k in range(count):
        edges += [first_rise + k * period, first_rise + (k + 0.5) * period]
    return ramp(time, edges, [0] + [VDD, 0] * count)


def demux_run(stop=75e-9, late=None, swap=None, flip=None):
    """rstn released at 2 ns, ck4e falling at 5 + 4k ns; every output takes word k of the
    stream at the k-th falling edge, 200 ps late"""
    time = np.arange(0, stop, STEP)
    sent = prbs7(400)
    rstn = ramp(time, [2e-9], [0, VDD])
    ck4e = clock(time, 3e-9, 4e-9, 20)
    falls = 5e-9 + 4e-9 * np.arange(18)
    outputs = {}
    for slot, name in enumerate(SLOT_ORDER):
        shift = 1 if name == late else 0
        words = [sent[30 + 8 * (k - shift) + slot] for k in range(len(falls))]
        if flip == name:
            words[6] ^= 1
        outputs[name] = ramp(time, falls + 200e-12, [0] + [VDD * bit for bit in words])
    if swap:
        first, second = swap
        outputs[first], outputs[second] = outputs[second], outputs[first]
    return time, sent, rstn, ck4e, outputs


def compared(run):
    time, sent, rstn, ck4e, outputs = run
    release = rx_post.release_time(time, rstn, VDD)
    edges = rx_post.sampling_edges(time, ck4e, release, VDD)
    return compare_slots(rx_post.recovered_slots(time, outputs, edges, VDD), sent)


def test_word_order_as_stated_has_no_errors():
    result = compared(demux_run())
    assert result["bit_errors"] == 0
    assert result["bits"] == 128


def test_sampling_starts_at_the_second_word_after_release():
    time, sent, rstn, ck4e, outputs = demux_run()
    edges = rx_post.sampling_edges(time, ck4e, rx_post.release_time(time, rstn, VDD), VDD)
    assert edges.size == 16
    assert edges[0] == pytest.approx(11e-9, abs=5e-12)
    assert edges[-1] == pytest.approx(71e-9, abs=5e-12)


def test_two_outputs_swapped_and_one_a_word_late_fail():
    assert compared(demux_run(late="qe2", swap=("qe0", "qo0")))["bit_errors"] >= 20


def test_one_output_a_word_late_fails():
    assert compared(demux_run(late="qo3"))["bit_errors"] >= 4


def test_one_wrong_bit_counts_once():
    assert compared(demux_run(flip="qe1"))["bit_errors"] == 1


def test_output_between_levels_is_rejected():
    time, sent, rstn, ck4e, outputs = demux_run()
    outputs["qo1"] = np.full(time.shape, VDD / 2)
    with pytest.raises(MeasureError):
        compared((time, sent, rstn, ck4e, outputs))


def test_missing_output_is_rejected():
    time, sent, rstn, ck4e, outputs = demux_run()
    del outputs["qe3"]
    with pytest.raises(MeasureError):
        compared((time, sent, rstn, ck4e, outputs))


def test_short_run_is_rejected():
    with pytest.raises(MeasureError):
        compared(demux_run(stop=50e-9))


def test_reset_that_never_releases_is_rejected():
    time, sent, rstn, ck4e, outputs = demux_run()
    with pytest.raises(MeasureError):
        rx_post.release_time(time, np.zeros(time.shape), VDD)


def source_wave(bits, amplitude):
    time = np.arange(0, rx_post.SOURCE_START + (len(bits) + 1) * rx_post.UI, STEP)
    edges = rx_post.SOURCE_START + np.arange(1, len(bits)) * rx_post.UI
    levels = [amplitude * (2 * int(bit) - 1) for bit in bits]
    return time, ramp(time, edges, levels, edge=100e-12)


def test_sent_bits_are_prbs7():
    time, value = source_wave(prbs7(200), 0.08)
    assert np.array_equal(rx_post.sent_bits(time, value), prbs7(199))


def test_sent_bits_reject_a_changed_bit():
    bits = prbs7(200)
    bits[50] ^= 1
    time, value = source_wave(bits, 0.08)
    with pytest.raises(MeasureError):
        rx_post.sent_bits(time, value)


def test_peak_to_peak_of_a_known_stream():
    time, value = source_wave(prbs7(200), 0.04)
    assert rx_post.peak_to_peak(time, value, (10e-9, 90e-9)) == pytest.approx(0.08, abs=1e-9)
    assert rx_post.peak_to_peak(time, 2 * value, (10e-9, 90e-9)) == pytest.approx(0.16, abs=1e-9)


def test_peak_to_peak_needs_samples():
    time, value = source_wave(prbs7(200), 0.04)
    with pytest.raises(MeasureError):
        rx_post.peak_to_peak(time, value, (200e-9, 300e-9))


def test_least_magnitude_in_both_orders():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-0.30, 0.10, -0.05, 0.20])
    assert rx_post.least_at(time, value, [0.0, 1.0, 2.0, 3.0]) == pytest.approx(0.05)
    assert rx_post.least_at(time, value[::-1], [0.0, 1.0, 2.0, 3.0]) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        rx_post.least_at(time, value, [])


def slicer_run(data_delay, ck2_delay, stop=40e-9):
    """slicer clock rising on whole ns, data 300 ps (or data_delay) after it with 50 ps edges,
    ck2 toggling ck2_delay after every falling edge of the clock"""
    time = np.arange(0, stop, STEP)
    launch = clock(time, 1e-9, 1e-9, int(stop / 1e-9) - 1)
    bits = prbs7(int(stop / 1e-9))
    changes = [1e-9 * k + data_delay for k in range(1, len(bits))]
    data = ramp(time, changes, [VDD * bit for bit in bits])
    toggles = [1e-9 * k + 0.5e-9 + ck2_delay for k in range(1, len(bits))]
    ck2 = ramp(time, toggles, [VDD * (k % 2) for k in range(len(bits))])
    return time, data, launch, ck2


def test_demux_margins_known_answer():
    time, data, launch, ck2 = slicer_run(300e-12, 250e-12)
    setup, hold = rx_post.demux_margins(time, data, launch, ck2, (5e-9, 35e-9), VDD)
    # 90% of a 50 ps edge is 20 ps after its centre
    assert setup == pytest.approx(750e-12 - 320e-12, abs=2e-12)
    assert hold == pytest.approx(280e-12 - (-250e-12), abs=2e-12)


def test_demux_margins_late_data_go_negative():
    time, data, launch, ck2 = slicer_run(800e-12, 150e-12)
    setup, _ = rx_post.demux_margins(time, data, launch, ck2, (5e-9, 35e-9), VDD)
    assert setup == pytest.approx(650e-12 - 820e-12, abs=2e-12)


def test_sample_phase_known_answer():
    time = np.arange(0, 40e-9, STEP)
    bits = prbs7(80)
    edges = rx_post.UI * np.arange(1, len(bits)) + 100e-12
    data = ramp(time, edges, [0.1 * (2 * int(bit) - 1) for bit in bits])
    for offset, phase in ((350e-12, 0.5), (400e-12, 0.6), (150e-12, 0.1)):
        ticks = clock(time, 1e-9 + offset, 1e-9, 38)
        assert rx_post.sample_phase(time, data, ticks, (5e-9, 35e-9), VDD) == pytest.approx(phase, abs=0.01)


def test_figures_reject_a_missing_vector():
    with pytest.raises(MeasureError):
        rx_post.figures({"time": np.arange(10.0)}, VDD)


def test_post_outside_signoff_exits_non_zero():
    script = Path(rx_post.__file__)
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def deck_times():
    """the control section's timeline and the ends of the duty-loop holds, in seconds"""
    text = (Path(rx_post.__file__).parent / "rx.sp").read_text()
    scale = {"n": 1e-9, "p": 1e-12}
    times = {name: float(value) * scale[unit]
             for name, value, unit in re.findall(r"(?m)^let (\w+) = ([\d.]+)([np])(?: \+ later)?$", text)}
    for name in ("hold", "sense"):
        points = re.search(rf"(?m)^v{name} {name} 0 pwl\(([^)]*)\)", text)[1].split()
        times[f"{name}_end"] = float(points[-2][:-1]) * scale[points[-2][-1]]
    return times


def test_deck_lets_the_loops_go_before_the_first_look():
    times = deck_times()
    assert times["sense_end"] < times["hold_end"] < times["first_look"]
    assert times["first_look"] < times["first_stop"] < times["second_look"] < times["second_stop"]


def test_deck_runs_sixteen_words_past_the_release():
    # at ss, 125 C the sixteenth sampling edge came 71.5 ns after the release
    times = deck_times()
    assert times["release"] - times["second_stop"] >= 4e-9
    assert times["stop"] - times["release"] >= 72.5e-9

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "tests" / "cases" / "lane_model_check.sv"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("lane_model") / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "lane_model_check", str(DRIVER),
                    str(ROOT / "logic" / "lane_model.sv")], check=True)
    return path


def simulate(image, **settings):
    done = subprocess.run(["vvp", str(image)] + [f"+{key}={value}" for key, value in settings.items()],
                          capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


def received(image, **settings):
    rows = [line.split() for line in simulate(image, **settings) if line.startswith("q ")]
    return [(int(row[1]), int(row[2])) for row in rows]


def outside(image, **settings):
    counts = [int(line.split()[1]) for line in simulate(image, **settings) if line.startswith("outside ")]
    assert len(counts) == 1
    return counts[0]


def sent_bits(count):
    bits = []
    for k in range(count):
        value = (k * 37 + 11) % 256
        bits += [value >> i & 1 for i in range(8)]
    return bits


def expected_bytes(first_bit, count):
    bits = sent_bits(200)
    return [sum(bits[first_bit + 8 * b + i] << i for i in range(8)) for b in range(count)]


def wrong_bits(got, want):
    return sum(bin(a ^ b).count("1") for a, b in zip(got, want))


def test_bytes_and_clock_at_a_known_phase(image):
    # code 10: 1800 ps of clock against 100 ps of data is 3.4 UI, so bit latency 3, inside the window.
    # rxdiv counts from pad edge 173, the first whose delayed copy follows the release at 200.3 ns.
    rows = received(image, code=10)
    times = [time for time, _ in rows]
    assert times[:3] == [201800, 205800, 209800]
    got = [value for _, value in rows[1:40]]
    assert got == expected_bytes(2 * 173 + 3, len(got))


@pytest.mark.parametrize("demux_ps", [2170, 4000])
def test_demux_delay_moves_bytes_and_clock_together(image, demux_ps):
    rows = received(image, code=10, demux_ps=demux_ps)
    assert rows[0][0] == 201800 + demux_ps
    got = [value for _, value in rows[1:40]]
    assert got == expected_bytes(2 * 173 + 3, len(got))


def test_skew_moves_the_bit_latency_its_own_way(image):
    rows = received(image, code=10, skew_fs=1000000)
    got = [value for _, value in rows[1:40]]
    assert got == expected_bytes(2 * 173 + 5, len(got))
    assert rows[0][0] == 201800


def test_start_phase_delays_the_byte_boundary(image):
    rows = received(image, code=10, start=1)
    got = [value for _, value in rows[1:40]]
    assert got == expected_bytes(2 * 174 + 3, len(got))
    assert rows[0][0] == 202800


def test_code_moves_the_lane_clock(image):
    rows = received(image, code=15)
    assert rows[0][0] == 201900
    got = [value for _, value in rows[1:40]]
    assert got == expected_bytes(2 * 173 + 3, len(got))


@pytest.mark.parametrize("code", [0, 5])
def test_phase_outside_the_window_scrambles_bits(image, code):
    rows = received(image, code=code)
    got = [value for _, value in rows[1:60]]
    for first in range(2 * 173 - 4, 2 * 173 + 12):
        share = wrong_bits(got, expected_bytes(first, len(got))) / (8 * len(got))
        assert 0.3 < share < 0.7


def test_edges_outside_the_window_are_counted(image):
    # 150 bytes of host clock end at 610 ns; the divider runs from 200.3 ns, about 410 edges
    assert outside(image, code=10) == 0
    assert 400 <= outside(image, code=0) <= 412
    assert outside(image, code=10, stuck_high=1) == 0


def test_stuck_lane_reads_ones(image):
    rows = received(image, code=10, stuck_high=1)
    assert {value for _, value in rows[1:]} == {255}


# hot line 600 ps slower than the cold one at every code
HOT_OFFSET = 600000


@pytest.mark.parametrize("drift_ppm, first_clock, first_edge, latency", [
    (0, 201800, 173, 3),          # 1800 ps, 3.4 UI
    (250000, 201950, 173, 3),     # 1950 ps, 3.7 UI
    (1000000, 201400, 172, 4),    # 2400 ps, 4.6 UI, so the release at 200.3 ns catches edge 172
])
def test_drift_moves_the_clock_path_between_the_tables(image, drift_ppm, first_clock, first_edge, latency):
    rows = received(image, drift_ppm=drift_ppm, hot_offset_fs=HOT_OFFSET)
    assert rows[0][0] == first_clock
    got = [value for _, value in rows[1:40]]
    assert got == expected_bytes(2 * first_edge + latency, len(got))
    assert outside(image, drift_ppm=drift_ppm, hot_offset_fs=HOT_OFFSET) == 0


def test_drift_between_windows_scrambles_bits(image):
    # 2040 ps is 3.88 UI, outside the window
    rows = received(image, drift_ppm=400000, hot_offset_fs=HOT_OFFSET)
    got = [value for _, value in rows[1:60]]
    for first in range(2 * 173 - 4, 2 * 173 + 12):
        share = wrong_bits(got, expected_bytes(first, len(got))) / (8 * len(got))
        assert 0.3 < share < 0.7
    assert outside(image, drift_ppm=400000, hot_offset_fs=HOT_OFFSET) > 400

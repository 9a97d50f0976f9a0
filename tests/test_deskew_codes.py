import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deskew_codes  # noqa: E402


def decode(waves, time):
    """code the bit waves hold at time"""
    code = 0
    for bit, points in waves.items():
        level = [value for at, value in points if at <= time][-1]
        code |= level << bit
    return code


def test_every_step_moves_one_code():
    for steps in (deskew_codes.deskew_schedule(), deskew_codes.ring_schedule()):
        codes = [0] + [code for _, code in steps]
        assert all(abs(b - a) == 1 for a, b in zip(codes, codes[1:]))
        times = [time for time, _ in steps]
        assert times == sorted(times)


def test_deskew_schedule_covers_every_code_both_ways():
    codes = [code for _, code in deskew_codes.deskew_schedule()]
    assert codes[:31] == list(range(1, 32))
    assert codes[31:] == list(range(30, -1, -1))


def test_bits_settle_to_each_code():
    steps = deskew_codes.deskew_schedule()
    waves = deskew_codes.bit_waves(steps)
    for time, code in steps:
        assert decode(waves, time + 200e-12) == code
        assert decode(waves, time - 1e-12) != code


def test_bit_order_follows_direction():
    waves = deskew_codes.bit_waves([(10e-9, 1), (20e-9, 2), (30e-9, 1)])
    up = {bit: [at for at, _ in points if 19e-9 < at < 21e-9] for bit, points in waves.items()}
    assert up[0][0] < up[1][0]
    down = {bit: [at for at, _ in points if 29e-9 < at < 31e-9] for bit, points in waves.items()}
    assert down[1][0] < down[0][0]


def test_decks_hold_the_generated_sources():
    for name, steps in (("dly.sp", deskew_codes.deskew_schedule()),
                        ("dlyring.sp", deskew_codes.ring_schedule())):
        text = (deskew_codes.BENCHES / name).read_text()
        assert deskew_codes.block(steps) in text

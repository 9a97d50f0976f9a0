"""Writes the code sources of the deskew and dlyring testbenches between their markers."""
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
BEGIN = "* code sources, written by benches/deskew_codes.py\n"
END = "* end of code sources\n"

HOLD = 50e-9
UP_STEP = 6.125e-9
DOWN_STEP = 4.125e-9
TURN = 8e-9
BIT_SKEW = 12.5e-12
EDGE = 50e-12


def deskew_schedule():
    """code after each step, with its time; up from 0 to 31, a hold, then down to 0"""
    steps = [(HOLD + k * UP_STEP, k) for k in range(1, 32)]
    top = HOLD + 31 * UP_STEP + TURN
    steps += [(top + k * DOWN_STEP, 31 - k) for k in range(1, 32)]
    return steps


def ring_schedule():
    """up from 0 to 31 one step every 10 ns, with holds at 0, 16 and 31 for the periods"""
    steps = [(100e-9 + k * 10e-9, k) for k in range(1, 17)]
    steps += [(340e-9 + (k - 17) * 10e-9, k) for k in range(17, 32)]
    return steps


def bit_waves(steps):
    """pwl points of each bit; up steps send bit 0 first, down steps bit 4 first"""
    waves = {bit: [(0.0, 0)] for bit in range(5)}
    code = 0
    for time, new in steps:
        rising = new > code
        for bit in range(5):
            old_level, new_level = (code >> bit) & 1, (new >> bit) & 1
            if old_level == new_level:
                continue
            order = bit if rising else 4 - bit
            start = time + order * BIT_SKEW
            waves[bit].append((start, old_level))
            waves[bit].append((start + EDGE, new_level))
        code = new
    return waves


def block(steps):
    text = BEGIN
    for bit, points in bit_waves(steps).items():
        pairs = [f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points]
        text += f"vcode{bit} cs{bit} 0 pwl(\n"
        for start in range(0, len(pairs), 8):
            text += "+ " + " ".join(pairs[start:start + 8]) + "\n"
        text += "+ )\n"
    return text + END


def write(deck, steps):
    text = deck.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{deck} lacks the code source markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    deck.write_text(head + block(steps) + tail)


def main():
    write(BENCHES / "dly.sp", deskew_schedule())
    write(BENCHES / "dlyring.sp", ring_schedule())


if __name__ == "__main__":
    main()

import numpy as np
import pytest

PERIOD = 127
FOLD = [1] * 8 + [0] * 8
WINDOW_BITS = 16 * 16


def prbs7(bits):
    # x^7 + x^6 + 1 from 0x7F, d[n] = d[n-6] ^ d[n-7]
    stream = [1] * 7
    while len(stream) < bits + 7:
        stream.append(stream[-6] ^ stream[-7])
    return np.array(stream[7:], dtype=np.uint8)


def scrambler(lane, bits, fold):
    delayed = np.roll(prbs7(bits + PERIOD * 2), 7 * (lane + 1))[PERIOD:PERIOD + bits]
    if fold:
        delayed = delayed ^ np.resize(np.array(FOLD, dtype=np.uint8), bits)
    return delayed


def silent_lanes(payload, fold):
    """lanes whose wire shows no 1 or no 0 over a 16-word window"""
    silent = []
    for lane in range(16):
        wire = payload[:WINDOW_BITS] ^ scrambler(lane, WINDOW_BITS, fold)
        if wire.min() == wire.max():
            silent.append(lane)
    return silent


def phases_that_silence(fold):
    stream = prbs7(WINDOW_BITS + 2 * PERIOD)
    return [phase for phase in range(PERIOD) if silent_lanes(stream[phase:phase + WINDOW_BITS], fold)]


def test_prbs7_is_an_m_sequence():
    stream = prbs7(2 * PERIOD)
    assert stream[:PERIOD].sum() == 64
    assert (stream[:PERIOD] == stream[PERIOD:]).all()
    assert not (stream[:PERIOD] == np.roll(stream[:PERIOD], 1)).all()


def test_plain_prbs7_payload_silences_a_lane_without_the_fold():
    # two shifts of one m-sequence add to a third shift or to zero
    assert len(phases_that_silence(fold=False)) == 16


def test_the_fold_leaves_no_prbs7_phase_that_silences_a_lane():
    assert phases_that_silence(fold=True) == []


@pytest.mark.parametrize("word", [0x0000, 0xFFFF, 0x5555, 0x00FF, 0x1234])
def test_constant_payload_words_never_silence_a_lane(word):
    bits = np.array([(word >> i) & 1 for i in range(16)] * 16, dtype=np.uint8)
    assert silent_lanes(bits, fold=True) == []


def test_the_one_colliding_payload_is_silenced():
    # the lane's own scrambler as payload leaves nothing on the wire
    assert silent_lanes(scrambler(15, WINDOW_BITS, fold=True), fold=True) == [15]

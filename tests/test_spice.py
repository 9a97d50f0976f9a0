import numpy as np
import pytest

from sim.measure import MeasureError
from sim.spice import SimulationError, read_raw, run

RC_DECK = """rc step
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 1p 3n
write rc.raw v(out)
quit
.endc
.end
"""


def test_raw_of_a_known_rc_step(tmp_path):
    run(RC_DECK, tmp_path, "rc")
    vectors = read_raw(tmp_path / "rc.raw")
    at_tau = np.interp(1e-9, vectors["time"], vectors["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_truncated_or_missing_raw_fails(tmp_path):
    run(RC_DECK, tmp_path, "rc")
    blob = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-12])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: nothing\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run("broken\nr1 a 0 1k\nx1 a b nosuchcell\n.control\ntran 1p 1n\nquit\n.endc\n.end\n",
            tmp_path, "broken")


AC_DECK = """rc ac
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
ac lin 3 79.577m 159.155meg
write rc_ac.raw v(out)
quit
.endc
.end
"""


def test_complex_raw_of_a_known_rc(tmp_path):
    run(AC_DECK, tmp_path, "rc_ac")
    vectors = read_raw(tmp_path / "rc_ac.raw")
    corner = vectors["v(out)"][-1]
    assert np.real(vectors["frequency"][-1]) == pytest.approx(159.155e6, rel=1e-4)
    assert abs(corner) == pytest.approx(1 / np.sqrt(2), abs=1e-3)
    assert np.degrees(np.angle(corner)) == pytest.approx(-45.0, abs=0.1)
    assert abs(vectors["v(out)"][0]) == pytest.approx(1.0, abs=1e-6)


OP_DECK = """divider
v1 in 0 pwl(0 1 1n 3)
r1 in out 1k
r2 out 0 3k
c1 out 0 1p
.control
set filetype=binary
tran 10p 2n
write op.raw v(out)
quit
.endc
.end
"""


def test_a_transient_starts_at_its_operating_point(tmp_path):
    run(OP_DECK, tmp_path, "op")
    vectors = read_raw(tmp_path / "op.raw")
    assert vectors["time"][0] == 0
    assert vectors["v(out)"][0] == pytest.approx(0.75, rel=1e-6)
    assert vectors["v(out)"][-1] > 2

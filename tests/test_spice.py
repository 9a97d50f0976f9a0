from pathlib import Path

import numpy as np
import pytest

from sim import spice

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


SHARED_DECK = """rc step with its load included
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
.include load.spice
.control
set filetype=binary
tran 1p 3n
write rc_tran.raw v(out)
quit
.endc
.end
"""


def counted_runs(monkeypatch):
    calls = []
    plain = spice.run

    def counting(deck, folder, name):
        calls.append(Path(folder))
        return plain(deck, folder, name)

    monkeypatch.setattr(spice, "run", counting)
    return calls


def shared_folder(root, name, load):
    folder = root / name
    folder.mkdir()
    (folder / "load.spice").write_text(load)
    return folder


def test_a_shared_run_is_copied_to_a_folder_with_equal_includes(tmp_path, monkeypatch):
    calls = counted_runs(monkeypatch)
    first = shared_folder(tmp_path, "first", "* cells of bench model\nc1 out 0 1p\n")
    second = shared_folder(tmp_path, "second", "* cells of bench lane\nc1 out 0 1p\n")
    spice.run_shared(SHARED_DECK, first, "rc", cache=tmp_path / "cache")
    spice.run_shared(SHARED_DECK, second, "rc", cache=tmp_path / "cache")
    assert calls == [first]
    copied = read_raw(second / "rc_tran.raw")
    assert copied["v(out)"][-1] == pytest.approx(read_raw(first / "rc_tran.raw")["v(out)"][-1])
    assert copied["v(out)"][-1] == pytest.approx(1 - np.exp(-3), abs=2e-3)
    assert (second / "rc.log").is_file() and (second / "rc.sp").read_text() == SHARED_DECK


def test_a_changed_include_runs_again(tmp_path, monkeypatch):
    calls = counted_runs(monkeypatch)
    first = shared_folder(tmp_path, "first", "c1 out 0 1p\n")
    second = shared_folder(tmp_path, "second", "c1 out 0 2p\n")
    spice.run_shared(SHARED_DECK, first, "rc", cache=tmp_path / "cache")
    spice.run_shared(SHARED_DECK, second, "rc", cache=tmp_path / "cache")
    assert calls == [first, second]
    assert read_raw(second / "rc_tran.raw")["v(out)"][-1] == pytest.approx(1 - np.exp(-1.5), abs=2e-3)


def test_a_failed_shared_run_is_not_kept(tmp_path, monkeypatch):
    calls = counted_runs(monkeypatch)
    broken = "broken\nr1 a 0 1k\nx1 a b nosuchcell\n.control\ntran 1p 1n\nquit\n.endc\n.end\n"
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        with pytest.raises(SimulationError):
            spice.run_shared(broken, folder, "broken", cache=tmp_path / "cache")
    assert len(calls) == 2
    assert not [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]


def test_without_a_cache_every_run_is_its_own(tmp_path, monkeypatch):
    monkeypatch.delenv("ALAVEK_SPICE_CACHE", raising=False)
    calls = counted_runs(monkeypatch)
    for name in ("first", "second"):
        spice.run_shared(SHARED_DECK, shared_folder(tmp_path, name, "c1 out 0 1p\n"), "rc")
    assert len(calls) == 2


def test_two_benches_at_once_run_one_session(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    calls = counted_runs(monkeypatch)
    folders = [shared_folder(tmp_path, name, "c1 out 0 1p\n") for name in ("first", "second")]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda folder: spice.run_shared(SHARED_DECK, folder, "rc", cache=tmp_path / "cache"), folders))
    assert len(calls) == 1
    for folder in folders:
        assert read_raw(folder / "rc_tran.raw")["v(out)"][-1] == pytest.approx(1 - np.exp(-3), abs=2e-3)


def test_a_cached_session_that_lost_a_file_runs_again(tmp_path, monkeypatch):
    calls = counted_runs(monkeypatch)
    first = shared_folder(tmp_path, "first", "c1 out 0 1p\n")
    second = shared_folder(tmp_path, "second", "c1 out 0 1p\n")
    spice.run_shared(SHARED_DECK, first, "rc", cache=tmp_path / "cache")
    [entry] = [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]
    (entry / "_tran.raw").unlink()
    spice.run_shared(SHARED_DECK, second, "rc", cache=tmp_path / "cache")
    assert calls == [first, second]
    assert spice.complete(entry)
    assert read_raw(second / "rc_tran.raw")["v(out)"][-1] == pytest.approx(1 - np.exp(-3), abs=2e-3)

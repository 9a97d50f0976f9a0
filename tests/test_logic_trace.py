import json

import pytest

from logic import model, trace


def written(path, **changes):
    figures = {"words": [1, 2, 3, 4, 5, 6],
               "states": [0, 1, 1, 3, 3, 8],
               "codes": [[16] * model.LANES, [16] * model.LANES, [16] * model.LANES,
                         [15] * model.LANES, [14] * model.LANES, [14] * model.LANES],
               "bringup_words": 5, "spare": 0, "failed": []}
    figures.update(changes)
    path.write_text(json.dumps({"case": "trace", "passed": True, "misses": [], "notes": [], "figures": figures}))
    return path


def test_steps_known_answer():
    spans = trace.steps([1, 2, 3, 4, 5, 6, 7], [0, 1, 1, 0, 2, 3, 8])
    assert spans == [("IDLE", 1, 1), ("CLOCK_WAIT", 2, 3), ("IDLE", 4, 4), ("DIV_SYNC", 5, 5),
                     ("SWEEP", 6, 6), ("TRACK", 7, 7)]


def test_read_trace_round_trip(tmp_path):
    result = trace.read_trace(written(tmp_path / "result.json"))
    assert result["words"] == [1, 2, 3, 4, 5, 6]
    assert result["codes"][-1] == [14] * model.LANES
    assert result["bringup_words"] == 5


def test_missing_trace_fails(tmp_path):
    with pytest.raises(trace.TraceError):
        trace.read_trace(tmp_path / "absent.json")


@pytest.mark.parametrize("changes", [
    {"words": [1, 2, 2, 4, 5, 6]},
    {"states": [0, 1, 1, 3, 3, 11]},
    {"codes": [[16] * model.LANES] * 5 + [[32] * model.LANES]},
    {"codes": [[16] * model.LANES] * 5 + [[16] * (model.LANES - 1)]},
    {"states": [0, 1, 1, 3, 3]},
    {"bringup_words": 0},
    {"codes": 16},
])
def test_garbled_trace_fails(tmp_path, changes):
    with pytest.raises(trace.TraceError):
        trace.read_trace(written(tmp_path / "result.json", **changes))


def test_truncated_trace_fails(tmp_path):
    path = written(tmp_path / "result.json")
    path.write_text(path.read_text()[:200])
    with pytest.raises(trace.TraceError):
        trace.read_trace(path)


def test_figure_is_small(tmp_path):
    figure = tmp_path / "trace.png"
    trace.draw(trace.read_trace(written(tmp_path / "result.json")), figure)
    assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert figure.stat().st_size < 60_000

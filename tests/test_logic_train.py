import json
from pathlib import Path

from logic import model, train

LANE = Path(__file__).resolve().parent / "cases" / "logic_lane_tt.json"


def test_rx_logic_centres_seventeen_equal_lanes(tmp_path):
    lane = json.loads(LANE.read_text())
    result = train.train(lane, tmp_path)
    runs = [run for run in model.runs(result["passing"]) if run[0] > 0 and run[1] < model.CODES - 1]
    assert result["state"] == "TRACK"
    assert len(set(result["codes"])) == 1
    assert any(abs(result["code"] - (first + last) / 2) <= 1 for first, last in runs)
    assert 0 < result["bringup_word_clocks"] <= 4096

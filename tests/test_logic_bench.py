import json

import pytest

from logic import bench, model, run, train


def record(name, verdict, **figures):
    return {"case": name, "verdict": verdict, "detail": "" if verdict == "pass" else "seen", "figures": figures}


def test_summary_counts_failures_and_takes_bring_up_from_the_clean_case():
    records = [record("slow_step", "pass", bringup_word_clocks=3000), record("clean_tt", "pass", bringup_word_clocks=1843),
               record("no_ack", "fail")]
    figures, errors = bench.summarise(records)
    assert figures == {"failures": 1, "cases": 3, "bringup_word_clocks": 1843}
    assert errors == []


def test_summary_sets_aside_undecided_cases():
    records = [record("clean_tt", "fail"), record("reset", "error")]
    figures, errors = bench.summarise(records)
    assert figures == {"failures": 1, "cases": 1}
    assert [entry["case"] for entry in errors] == ["reset"]


def fake_bench(monkeypatch, tmp_path, verdicts):
    monkeypatch.setattr(run, "build", lambda workdir: tmp_path / "image")
    monkeypatch.setattr(run, "run_case", lambda image, workdir, name, extra=None: record(name, verdicts.get(name, "pass"),
                                                                                      bringup_word_clocks=1900))


def test_bench_exits_zero_with_a_listed_miss(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {"no_ack": "fail"})
    assert bench.main(["--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 1" in out
    assert f"cases = {len(bench.CASES)}" in out
    assert "bringup_word_clocks = 1900" in out
    assert "case no_ack: fail" in out


def test_bench_fails_when_a_case_decides_nothing(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {"reset": "error"})
    assert bench.main(["--workdir", str(tmp_path)]) != 0


def test_bench_fails_when_the_simulator_cannot_build(monkeypatch, tmp_path):
    def refuse(workdir):
        raise run.SimulatorError("iverilog failed")

    monkeypatch.setattr(run, "build", refuse)
    assert bench.main(["--workdir", str(tmp_path)]) != 0


def test_bench_refuses_an_unknown_case(tmp_path):
    with pytest.raises(SystemExit):
        bench.main(["no_such_case", "--workdir", str(tmp_path)])


def test_result_reading(tmp_path):
    path = tmp_path / "result.json"
    assert run.read_result(path, "clean_tt", 0)["verdict"] == "error"
    path.write_text("{not json")
    assert run.read_result(path, "clean_tt", 0)["verdict"] == "error"
    path.write_text(json.dumps({"case": "clean_tt", "passed": True, "misses": ["state LINK_FAIL"]}))
    assert run.read_result(path, "clean_tt", 0)["verdict"] == "error"
    path.write_text(json.dumps({"case": "reset", "passed": True, "misses": []}))
    assert run.read_result(path, "clean_tt", 0)["verdict"] == "error"
    path.write_text(json.dumps({"case": "clean_tt", "passed": False, "misses": ["a", "b"]}))
    assert run.read_result(path, "clean_tt", 1)["verdict"] == "fail"
    assert run.read_result(path, "clean_tt", 1)["detail"] == "a; b"
    path.write_text(json.dumps({"case": "clean_tt", "passed": True, "misses": []}))
    assert run.read_result(path, "clean_tt", 0)["verdict"] == "pass"


def tt_lane():
    return model.corner_lane("tt")


def fake_training(monkeypatch, tmp_path, result):
    monkeypatch.setattr(run, "build", lambda workdir: tmp_path / "image")
    monkeypatch.setattr(run, "run_case", lambda image, workdir, name, extra=None: result)


def test_train_returns_lane_zero_and_the_model_eye(monkeypatch, tmp_path):
    codes = list(range(17))
    fake_training(monkeypatch, tmp_path, {"case": "train", "verdict": "pass", "detail": "",
                                          "figures": {"codes": codes, "state": "TRACK", "bringup_word_clocks": 1900}})
    result = train.train(tt_lane(), tmp_path)
    assert result["code"] == 0 and result["codes"] == codes
    assert result["state"] == "TRACK" and result["bringup_word_clocks"] == 1900
    assert result["passing"] == model.passing_codes(model.check_lane(tt_lane()))
    assert json.loads((tmp_path / "lane.json").read_text())["ui_ps"] == 500.0


@pytest.mark.parametrize("result", [
    {"case": "train", "verdict": "error", "detail": "no result"},
    {"case": "train", "verdict": "fail", "detail": "no TRACK", "figures": {"state": "LINK_FAIL"}},
    {"case": "train", "verdict": "pass", "detail": "", "figures": {"codes": [3] * 16, "state": "TRACK",
                                                                 "bringup_word_clocks": 1900}},
    {"case": "train", "verdict": "pass", "detail": "", "figures": {"codes": [40] * 17, "state": "TRACK",
                                                                 "bringup_word_clocks": 1900}},
])
def test_train_raises_unless_rx_logic_reaches_track(monkeypatch, tmp_path, result):
    fake_training(monkeypatch, tmp_path, result)
    with pytest.raises(train.TrainError):
        train.train(tt_lane(), tmp_path)


def test_train_refuses_a_garbled_lane_before_simulating(monkeypatch, tmp_path):
    def never(*args, **kwargs):
        raise AssertionError("simulated")

    monkeypatch.setattr(run, "build", never)
    broken = tt_lane()
    del broken["open_ui"]
    with pytest.raises(model.LaneError):
        train.train(broken, tmp_path)


def test_cases_side_by_side_print_in_the_order_of_the_list(monkeypatch, tmp_path, capsys):
    import time as clock

    monkeypatch.setattr(run, "build", lambda workdir: tmp_path / "image")

    def slow_first(image, workdir, name, extra=None):
        clock.sleep(0.2 if name == bench.CASES[0][0] else 0.0)
        return record(name, "pass", bringup_word_clocks=1900)

    monkeypatch.setattr(run, "run_case", slow_first)
    assert bench.main(["--workdir", str(tmp_path), "--jobs", "3"]) == 0
    printed = [text.split(":")[0][len("case "):] for text in capsys.readouterr().out.splitlines()
               if text.startswith("case ")]
    assert printed == [name for name, _ in bench.CASES]


def test_default_jobs_take_half_the_cores_up_to_four():
    assert bench.default_jobs(8) == 4
    assert bench.default_jobs(16) == 4
    assert bench.default_jobs(2) == 1
    assert bench.default_jobs(1) == 1


def test_bench_refuses_no_jobs(tmp_path):
    with pytest.raises(SystemExit):
        bench.main(["--workdir", str(tmp_path), "--jobs", "0"])

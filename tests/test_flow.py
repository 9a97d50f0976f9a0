import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import report, run

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def finished_run(folder, top="tx_logic"):
    """a run folder laid out as the flow leaves it, from the cases"""
    places = report.folders(folder, top)
    for place in places.values():
        place.mkdir(parents=True)
    shutil.copyfile(CASES / "route.txt", places["logs"] / "5_2_route.log")
    shutil.copyfile(CASES / "place.txt", places["logs"] / "3_3_place_gp.log")
    shutil.copyfile(CASES / "metrics.json", places["logs"] / "6_report.json")
    shutil.copyfile(CASES / "corners.rpt", places["reports"] / "6_corners.rpt")
    shutil.copyfile(CASES / "constraints.sdc", places["reports"] / "6_corners.sdc")
    shutil.copyfile(CASES / "time.json", Path(folder) / "time.json")
    return places


# timing

def test_worst_path_at_each_corner():
    worst = report.corner_slacks(report.corner_paths(text("corners.rpt")))
    assert worst[("slow", "setup")] == {
        "slack": -0.182886, "start": "payload[18]", "end": "physical_q[258]$_DFF_PN0_", "depth": 7}
    assert worst[("slow", "hold")]["slack"] == 0.103496
    assert worst[("fast", "setup")]["slack"] == 2.684745
    assert worst[("fast", "hold")]["slack"] == 0.096770
    assert worst[("fast", "hold")]["depth"] == 0


def test_worst_path_is_the_least_slack_in_either_order():
    sections = text("corners.rpt").split("corner slow hold\n")
    setup = sections[0].split("\n\nStartpoint: payload[18]")
    swapped = ("corner slow setup\nStartpoint: payload[18]" + setup[1] + "\n\n" + setup[0].split("\n", 1)[1]
               + "corner slow hold\n" + sections[1])
    assert report.corner_slacks(report.corner_paths(swapped))[("slow", "setup")]["slack"] == -0.182886


def test_missing_corner_fails():
    cut = text("corners.rpt").split("corner fast hold")[0]
    with pytest.raises(report.ReportError, match="hold report at the fast corner"):
        report.corner_slacks(report.corner_paths(cut))


def test_corner_without_paths_fails():
    empty = text("corners.rpt").split("corner fast hold")[0] + "corner fast hold\nNo paths found.\n"
    with pytest.raises(report.ReportError, match="no path"):
        report.corner_slacks(report.corner_paths(empty))


@pytest.mark.parametrize("line", ["   -0.18288x   slack (VIOLATED)", "   slack (VIOLATED)",
                                  "   0.182886   slack (VIOLATED)"])
def test_garbled_slack_fails(line):
    garbled = text("corners.rpt").replace("                     -0.182886   slack (VIOLATED)", line)
    with pytest.raises(report.ReportError):
        report.corner_slacks(report.corner_paths(garbled))


# derate

def test_derate_from_written_constraints():
    assert report.derate_pct(text("constraints.sdc")) == pytest.approx(5.0)
    uneven = text("constraints.sdc").replace("-early 0.9500", "-early 0.9700")
    assert report.derate_pct(uneven) == pytest.approx(3.0)


def test_derate_needs_both_sides():
    with pytest.raises(report.ReportError, match="early and late"):
        report.derate_pct(text("constraints.sdc").replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(report.ReportError, match="unreadable derate"):
        report.derate_pct(text("constraints.sdc").replace("-late 1.0500", "-late"))


def test_derate_applied_in_the_paths():
    paths = [lines for found in report.corner_paths(text("corners.rpt")).values() for _, lines in found]
    assert report.applied_derate_pct(paths) == pytest.approx(5.0, abs=0.01)


def underated(report_text):
    """the report with every capture clock delay set to its launch twin, as if no derate applied"""
    lines, early, capture = [], {}, False
    for line in report_text.splitlines():
        if line.startswith("Startpoint:"):
            early, capture = {}, False
        if "data arrival time" in line:
            capture = True
        match = report.POINT_LINE.match(line)
        if match and match.group(1):
            if not capture:
                early[match.group(4)] = match.group(2)
            elif match.group(4) in early:
                line = line.replace(match.group(2), early[match.group(4)], 1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_derate_missing_from_the_paths_fails(tmp_path):
    flat = underated(text("corners.rpt"))
    paths = [lines for found in report.corner_paths(flat).values() for _, lines in found]
    assert report.applied_derate_pct(paths) == pytest.approx(0.0)

    places = finished_run(tmp_path)
    (places["reports"] / "6_corners.rpt").write_text(flat)
    with pytest.raises(report.ReportError, match="derate"):
        report.read_top(tmp_path, "tx_logic")


# route and antennas

def test_violations_after_the_last_iteration():
    assert report.route_violations(text("route.txt")) == 0
    assert report.antenna_violations(text("route.txt")) == 0
    lines = text("route.txt").splitlines()
    lines[8] = "[INFO DRT-0199]   Number of violations = 3."
    lines[12] = "[INFO ANT-0002] Found 2 net violations."
    assert report.route_violations("\n".join(lines)) == 3
    assert report.antenna_violations("\n".join(lines)) == 2


def test_violations_by_pass_and_iteration():
    assert report.route_passes(text("route.txt")) == [[4837, 3298, 0], [192, 37, 0]]


def test_unfinished_route_pass_fails():
    cut = text("route.txt").split("[INFO DRT-0199]   Number of violations = 37.")[0]
    with pytest.raises(report.ReportError, match="did not finish"):
        report.route_passes(cut)
    with pytest.raises(report.ReportError, match="without a violation count"):
        report.route_passes("[INFO DRT-0198] Complete detail routing.\n")


def test_log_without_counts_fails():
    with pytest.raises(report.ReportError, match="detailed-route"):
        report.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(report.ReportError, match="antenna"):
        report.antenna_violations(text("route.txt").replace("ANT-0002", "ANT-0003"))


# placement

def test_global_placement_figures():
    assert report.placement(text("place.txt")) == {"iterations": 6035, "routability_iterations": 5899,
                                                   "overflow": 0.099}


def test_placement_overflow_is_read_at_the_last_iteration():
    moved = text("place.txt").replace("     6035 |   0.0990 |", "     6036 |   0.0990 |")
    with pytest.raises(report.ReportError, match="last iteration 6035"):
        report.placement(moved)


@pytest.mark.parametrize("cut", ["[INFO GPL-1001]", "[INFO GPL-1003] Routability"])
def test_placement_without_its_end_fails(cut):
    lines = [line for line in text("place.txt").splitlines() if not line.startswith(cut)]
    with pytest.raises(report.ReportError, match="did not report its end"):
        report.placement("\n".join(lines))


def test_garbled_overflow_fails():
    with pytest.raises(report.ReportError, match="no overflow"):
        report.placement(text("place.txt").replace("   0.0990 |", "   0.O990 |"))


# cells and run time

def test_placed_cells_leave_out_tap_and_fill():
    metrics = json.loads(text("metrics.json"))
    assert report.placed_cells(metrics) == 5753 - 1276
    metrics["finish__design__instance__count__class:decap_cell"] = 40
    metrics["finish__design__instance__count__class:timing_repair_buffer"] += 40
    assert report.placed_cells(metrics) == 5753 - 1276 + 40


def test_placed_cells_need_the_classes():
    metrics = json.loads(text("metrics.json"))
    del metrics["finish__design__instance__count__class:tap_cell"]
    with pytest.raises(report.ReportError, match="tap cells"):
        report.placed_cells(metrics)
    metrics = json.loads(text("metrics.json"))
    metrics["finish__design__instance__count__class:sequential_cell"] = "685"
    with pytest.raises(report.ReportError, match="sequential_cell is missing"):
        report.placed_cells(metrics)
    metrics = json.loads(text("metrics.json"))
    metrics["finish__design__instance__count__stdcell"] = 4000
    with pytest.raises(report.ReportError, match="more cells"):
        report.placed_cells(metrics)


def test_run_time():
    assert report.run_time(text("time.json")) == {"cores": 2, "wall_minutes": 58.29, "cpu_minutes": 106.24}


@pytest.mark.parametrize("garbled", ['{"cores": 2, "wall_minutes": 58.29}', '{"cores": 2, "wall_minutes": 58.29, '
                                     '"cpu_minutes": "106"}', '{"cores": 0, "wall_minutes": 1, "cpu_minutes": 1}',
                                     "58.29", "[]", ""])
def test_garbled_run_time_fails(garbled):
    with pytest.raises(report.ReportError):
        report.run_time(garbled)


# one top and both

def test_read_top(tmp_path):
    finished_run(tmp_path)
    figures = report.read_top(tmp_path, "tx_logic")
    assert figures["setup_slack_slow_ns"] == -0.182886
    assert figures["hold_slack_fast_ns"] == 0.096770
    assert figures["route_violations"] == 0
    assert figures["derate_pct"] == 5.0
    assert figures["cells"] == 4477
    assert figures["core_area_um2"] == pytest.approx(97278.3)
    assert figures["wall_minutes"] == 58.29
    assert figures["cpu_minutes"] == 106.24
    assert figures["placement"]["routability_iterations"] == 5899
    assert figures["route_passes"][0] == [4837, 3298, 0]


@pytest.mark.parametrize("name", ["5_2_route.log", "6_report.json", "6_corners.rpt", "6_corners.sdc",
                                  "3_3_place_gp.log", "time.json"])
def test_missing_report_fails(tmp_path, name):
    places = finished_run(tmp_path)
    for place in list(places.values()) + [tmp_path]:
        if (place / name).exists():
            (place / name).unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.read_top(tmp_path, "tx_logic")


def test_worst_of_both_tops_in_either_order():
    tx = {"route_violations": 0, "antenna_violations": 2, "setup_slack_slow_ns": -0.4, "hold_slack_slow_ns": 0.3,
          "setup_slack_fast_ns": 2.0, "hold_slack_fast_ns": 0.05, "derate_pct": 5.0}
    rx = {"route_violations": 3, "antenna_violations": 1, "setup_slack_slow_ns": 0.2, "hold_slack_slow_ns": 0.1,
          "setup_slack_fast_ns": 1.5, "hold_slack_fast_ns": 0.12, "derate_pct": 4.5}
    expected = {"route_violations": 3, "antenna_violations": 3, "setup_slack_slow_ns": -0.4,
                "hold_slack_slow_ns": 0.1, "setup_slack_fast_ns": 1.5, "hold_slack_fast_ns": 0.05,
                "derate_pct": 4.5}
    assert report.worst([tx, rx]) == expected
    assert report.worst([rx, tx]) == expected


# the bench

def test_shares():
    assert run.shares(run.TOPS, None, 8) == {"tx_logic": 1, "rx_logic": 4}
    assert run.shares(run.TOPS, None, 3) == {"tx_logic": 1, "rx_logic": 1}
    assert run.shares(run.TOPS, None, 2) == {"tx_logic": 1, "rx_logic": 1}
    assert run.shares(["rx_logic"], None, 1) == {"rx_logic": 1}
    assert run.shares(["tx_logic"], 3) == {"tx_logic": 3}
    with pytest.raises(run.FlowError):
        run.shares(["tx_logic"], 0)


def test_each_flow_gets_its_own_cpu_time(monkeypatch):
    monkeypatch.setattr(run, "POLL_SECONDS", 0.05)
    busy = subprocess.Popen([sys.executable, "-c", "sum(range(30000000))"])
    idle = subprocess.Popen([sys.executable, "-c", "import sys, time; time.sleep(0.5); sys.exit(3)"])
    ended = run.wait({"busy": busy, "idle": idle})
    assert ended["busy"][0] == 0 and ended["idle"][0] == 3
    assert ended["busy"][2] > 2 * ended["idle"][2]
    assert ended["idle"][1] >= 0.5


def test_bench_prints_no_figure_when_a_report_fails(monkeypatch, capsys, tmp_path):
    def broken(cores, fresh):
        finished_run(tmp_path / "tx_logic")
        (tmp_path / "tx_logic" / "time.json").unlink()
        return {"tx_logic": tmp_path / "tx_logic"}

    monkeypatch.setattr(run, "run_tops", broken)
    assert run.main(["tx_logic"]) == 1
    assert " = " not in capsys.readouterr().out


def test_bench_prints_each_top_and_the_worst_figures(monkeypatch, capsys, tmp_path):
    def finished(cores, fresh):
        assert cores == run.shares(run.TOPS, None)
        folders = {}
        for top in cores:
            folder = tmp_path / top
            finished_run(folder, top)
            if top == "rx_logic":
                corners = folder / "reports" / report.PLATFORM / top / "base" / "6_corners.rpt"
                corners.write_text(corners.read_text().replace("      0.096770   slack (MET)",
                                                               "      0.012000   slack (MET)"))
                (folder / "time.json").write_text('{"cores": 2, "wall_minutes": 30.5, "cpu_minutes": 41.25}\n')
            folders[top] = folder
        return folders

    monkeypatch.setattr(run, "run_tops", finished)
    assert run.main([]) == 0
    out = capsys.readouterr().out
    assert "tx_logic_cells = 4477" in out
    assert "rx_logic_cpu_minutes = 41.25" in out
    assert "tx_logic_wall_minutes = 58.29" in out
    assert "cpu_minutes = 147.49" in out
    assert "setup_slack_slow_ns = -0.182886" in out
    assert "hold_slack_fast_ns = 0.012" in out
    assert "derate_pct = 5.0" in out


def test_a_second_bench_waits_for_the_flow_in_progress_and_reads_it(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    monkeypatch.setattr(run, "POLL_SECONDS", 0.05)
    started = []

    def fake_start(top, folder, cores):
        started.append(top)
        return subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.5)"])

    monkeypatch.setattr(run, "start", fake_start)
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda _: run.run_tops({"tx_logic": 1}, False, root=tmp_path), range(2)))
    assert started == ["tx_logic"]
    assert runs[0] == runs[1] == {"tx_logic": tmp_path / "build" / "flow" / "tx_logic"}
    assert (tmp_path / "build" / "flow" / "tx_logic" / "sources.sha256").read_text().strip() == run.digest("tx_logic")


def test_a_failed_flow_is_run_again_by_the_next_caller(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "POLL_SECONDS", 0.05)
    codes = [2, 0]

    def fake_start(top, folder, cores):
        return subprocess.Popen([sys.executable, "-c", f"import sys; sys.exit({codes.pop(0)})"])

    monkeypatch.setattr(run, "start", fake_start)
    with pytest.raises(run.FlowError):
        run.run_tops({"tx_logic": 1}, False, root=tmp_path)
    assert run.run_tops({"tx_logic": 1}, False, root=tmp_path) == {"tx_logic": tmp_path / "build" / "flow" / "tx_logic"}
    assert codes == []

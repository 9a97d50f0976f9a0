import json
import re
from pathlib import Path

PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
SECTION_LINE = re.compile(r"^corner (\S+) (\S+)\s*$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DERATE_LINE = re.compile(r"^set_timing_derate\b(.*)$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")
POINT_LINE = re.compile(r"^\s*(?:(\d+)\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+)(?:\s+\(|\s*$)")
ROUTE_DONE_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.\s*$")
GPL_ROW = re.compile(r"^\s*(\d+)\s*\|\s*(\d+\.\d+)\s*\|\s*\S+\s*\|")
GPL_DONE_LINE = re.compile(r"\[INFO GPL-1001\] Global placement finished at iteration (\d+)\s*$")
GPL_ROUTABILITY_LINE = re.compile(r"\[INFO GPL-\d+\] Routability mode iteration count: (\d+)\s*$")
NOT_PLACED = ("tap", "fill", "decap", "endcap")


class ReportError(RuntimeError):
    pass


def folders(run, top):
    run = Path(run)
    return {kind: run / kind / PLATFORM / top / "base" for kind in ("logs", "reports", "results")}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = [int(match.group(1)) for match in map(pattern.search, text.splitlines()) if match]
    if not counts:
        raise ReportError(f"no {what} count in the log")
    return counts[-1]


def route_violations(text):
    """violations left after the detailed router's last iteration"""
    return last_count(text, ROUTE_LINE, "detailed-route violation")


def route_passes(text):
    """violations after each detailed-router iteration, one list a pass"""
    passes, current = [], []
    for line in text.splitlines():
        match = ROUTE_LINE.search(line)
        if match:
            current.append(int(match.group(1)))
        elif ROUTE_DONE_LINE.search(line):
            if not current:
                raise ReportError("a detailed-route pass without a violation count")
            passes.append(current)
            current = []
    if current or not passes:
        raise ReportError("the detailed router did not finish")
    return passes


def placement(text):
    """iterations, routability iterations and the overflow at which global placement stopped"""
    done = [int(match.group(1)) for match in map(GPL_DONE_LINE.search, text.splitlines()) if match]
    routability = [int(match.group(1)) for match in map(GPL_ROUTABILITY_LINE.search, text.splitlines()) if match]
    rows = [(int(match.group(1)), float(match.group(2))) for match in map(GPL_ROW.match, text.splitlines()) if match]
    if len(done) != 1 or len(routability) != 1:
        raise ReportError("global placement did not report its end")
    last = [overflow for iteration, overflow in rows if iteration == done[0]]
    if not last:
        raise ReportError(f"no overflow at global placement's last iteration {done[0]}")
    return {"iterations": done[0], "routability_iterations": routability[0], "overflow": last[-1]}


def antenna_violations(text):
    """nets that break the antenna rule at the last check after detailed routing"""
    return last_count(text, ANTENNA_LINE, "antenna")


def path_points(lines):
    """(pin, delay) of each cell output and pin line of a path, launch and capture apart"""
    launch, capture = [], []
    side = launch
    for line in lines:
        if "data arrival time" in line:
            side = capture
            continue
        match = POINT_LINE.match(line)
        if match:
            side.append((match.group(4), float(match.group(2)), match.group(1) is not None))
    return launch, capture


def path_summary(lines):
    """start, end and logic depth (cells after the launching register or port) of one reported path"""
    start = end = None
    for line in lines:
        if line.startswith("Startpoint:"):
            start = line.split()[1]
        elif line.startswith("Endpoint:"):
            end = line.split()[1]
    if start is None or end is None:
        raise ReportError("a path without its start or end point")
    launch, _ = path_points(lines)
    depth = None
    for pin, _, driven in launch:
        if pin == start or pin.startswith(start + "/"):
            if driven:
                depth = 0
        elif depth is not None and driven:
            depth += 1
    if depth is None:
        raise ReportError(f"the path from {start} does not show its start point")
    return {"start": start, "end": end, "depth": depth}


def applied_derate_pct(paths):
    """derate read off the delays of a clock cell that a path passes in both its launch and capture
    clocks: one is timed early and one late, so their ratio is (1 + d) / (1 - d)"""
    best = None
    for lines in paths:
        launch, capture = path_points(lines)
        early = {pin: delay for pin, delay, driven in launch if driven and "/" in pin}
        for pin, delay, driven in capture:
            if pin in early and driven and min(delay, early[pin]) >= 0.05:
                pair = (min(delay, early[pin]), max(delay, early[pin]))
                if best is None or pair[0] > best[0]:
                    best = pair
    if best is None:
        raise ReportError("no clock cell is timed in both the launch and capture clock of a path")
    ratio = best[1] / best[0]
    return 100 * (ratio - 1) / (ratio + 1)


def corner_paths(text):
    """{(corner, check): [(slack, path lines)]} from the per-corner report_checks sections"""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION_LINE.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise ReportError(f"corner {current[0]} {current[1]} is reported twice")
            sections[current] = []
        elif current:
            sections[current].append(line)

    paths = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in sections:
                raise ReportError(f"no {check} report at the {corner} corner")
            found, block = [], []
            for line in sections[(corner, check)]:
                block.append(line)
                if "slack (" in line:
                    match = SLACK_LINE.match(line)
                    if not match:
                        raise ReportError(f"unreadable slack line at {corner} {check}: {line.strip()!r}")
                    slack = float(match.group(1))
                    if (slack < 0) != (match.group(2) == "VIOLATED"):
                        raise ReportError(f"slack {slack} marked {match.group(2)} at {corner} {check}")
                    found.append((slack, block))
                    block = []
            if not found:
                raise ReportError(f"no path in the {check} report at the {corner} corner")
            paths[(corner, check)] = found
    return paths


def corner_slacks(paths):
    """{(corner, check): worst path with its slack, start, end and depth}"""
    worst = {}
    for key, found in paths.items():
        slack, lines = min(found, key=lambda item: item[0])
        worst[key] = dict(path_summary(lines), slack=slack)
    return worst


def derate_pct(text):
    """least early or late derate, in percent, among the set_timing_derate lines of a written SDC"""
    early, late = [], []
    for line in text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        factors = [word for word in words if NUMBER.match(word)]
        if len(factors) != 1 or ("-early" in words) == ("-late" in words):
            raise ReportError(f"unreadable derate line: {line.strip()!r}")
        factor = float(factors[0])
        if not 0.5 < factor < 1.5:
            raise ReportError(f"derate factor {factor} out of range")
        (early if "-early" in words else late).append(factor)
    if not early or not late:
        raise ReportError("the written constraints hold no early and late derate")
    return round(100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late)), 3)


def metric(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"metric {name} is missing")
    return value


def placed_cells(metrics):
    """standard cells of the final layout by class, tap, fill, decap and end cells apart"""
    prefix = "finish__design__instance__count__class:"
    classes = {name[len(prefix):]: metric(metrics, name) for name in metrics if name.startswith(prefix)}
    if "tap_cell" not in classes:
        raise ReportError("the final report holds no count of tap cells")
    cells = sum(count for name, count in classes.items() if not any(word in name for word in NOT_PLACED))
    if cells > metric(metrics, "finish__design__instance__count__stdcell"):
        raise ReportError("the cell classes hold more cells than the design")
    return int(cells)


def run_time(text):
    """cores, wall minutes and CPU minutes of one top's flow"""
    try:
        figures = json.loads(text)
    except ValueError:
        raise ReportError("the run time is unreadable") from None
    if not isinstance(figures, dict):
        raise ReportError("the run time is unreadable")
    for name in ("cores", "wall_minutes", "cpu_minutes"):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ReportError(f"the run time holds no {name.replace('_', ' ')}")
    return {name: figures[name] for name in ("cores", "wall_minutes", "cpu_minutes")}


def read_top(run, top):
    places = folders(run, top)
    route_log = read(places["logs"] / "5_2_route.log")
    paths = corner_paths(read(places["reports"] / "6_corners.rpt"))
    slacks = corner_slacks(paths)
    try:
        metrics = json.loads(read(places["logs"] / "6_report.json"))
    except ValueError as error:
        raise ReportError(f"6_report.json is unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("6_report.json holds no metrics")

    written = derate_pct(read(places["reports"] / "6_corners.sdc"))
    applied = applied_derate_pct([lines for found in paths.values() for _, lines in found])
    if abs(written - applied) > 0.1:
        raise ReportError(f"the paths show a {applied:.2f}% derate where the constraints hold {written:.2f}%")

    figures = {
        "route_violations": route_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        "derate_pct": round(min(written, applied), 2),
        "cells": placed_cells(metrics),
        "core_area_um2": float(metric(metrics, "finish__design__core__area")),
        "placement": placement(read(places["logs"] / "3_3_place_gp.log")),
        "route_passes": route_passes(route_log),
        "worst_paths": [],
    }
    figures.update(run_time(read(Path(run) / "time.json")))
    for (corner, check), path in slacks.items():
        figures[f"{check}_slack_{corner}_ns"] = path["slack"]
        figures["worst_paths"].append(
            f"{corner} {check}: {path['slack']:.3f} ns from {path['start']} to {path['end']}, "
            f"logic depth {path['depth']}")
    return figures


FIGURES = ("route_violations", "antenna_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct")


def worst(tops):
    """both tops as one: violations summed, the least slack and the least derate"""
    if not tops:
        raise ReportError("no top was reported")
    combined = {}
    for name in FIGURES:
        values = [top[name] for top in tops]
        combined[name] = sum(values) if name.endswith("violations") else min(values)
    return combined

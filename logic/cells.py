import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("tx_logic", "rx_logic")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class CellsError(RuntimeError):
    pass


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellsError("PDK_ROOT is not set, so the sky130hd library cannot be found")
    path = Path(root) / LIBERTY
    if not path.is_file():
        raise CellsError(f"{path} is missing")
    return path


def script(top, library, report):
    design = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    return "\n".join([
        f"read_slang {design} --top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library}",
        "opt_clean",
        f"tee -q -o {report} stat -json -liberty {library}",
        "",
    ])


def parse_stat(text, top):
    """cells, area and sequential area of one top from Yosys's stat -json report"""
    try:
        report = json.loads(text)
        module = report["modules"]["\\" + top]
        cells = module["num_cells"]
        area = module["area"]
        sequential = module["sequential_area"]
    except (ValueError, KeyError, TypeError) as error:
        raise CellsError(f"stat report for {top} is unreadable: {error!r}") from None
    if not isinstance(cells, int) or isinstance(cells, bool) or cells <= 0:
        raise CellsError(f"stat report for {top} gives {cells!r} cells")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (area, sequential)):
        raise CellsError(f"stat report for {top} gives no numeric area")
    if not 0 < area or not 0 <= sequential <= area:
        raise CellsError(f"stat report for {top} gives area {area} and sequential area {sequential}")
    return {"cells": cells, "area_um2": float(area), "sequential_area_um2": float(sequential)}


def synthesise(top, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.json"
    if report.exists():
        report.unlink()
    commands = workdir / f"{top}.ys"
    commands.write_text(script(top, liberty(), report))
    # abc hangs where TMPDIR is long or TERM is unset
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(workdir / f"{top}.log"), "-s", str(commands)],
                              capture_output=True, text=True, env=env, cwd=workdir)
    except FileNotFoundError:
        raise CellsError("yosys is not installed") from None
    if done.returncode != 0:
        raise CellsError(f"yosys failed on {top} ({done.returncode}): {(done.stderr or done.stdout)[-2000:]}")
    if not report.exists():
        raise CellsError(f"yosys wrote no stat report for {top}")
    return parse_stat(report.read_text(), top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.cells")
    parser.add_argument("tops", nargs="*", help="tops to synthesise, both when none is named")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "cells"))
    options = parser.parse_args(argv)
    unknown = [top for top in options.tops if top not in TOPS]
    if unknown:
        parser.error(f"unknown top {', '.join(unknown)}")

    failed = False
    for top in options.tops or TOPS:
        try:
            figures = synthesise(top, options.workdir)
        except CellsError as error:
            print(f"{top}: {error}")
            failed = True
            continue
        share = 100.0 * figures["sequential_area_um2"] / figures["area_um2"]
        print(f"{top}: {figures['cells']} cells, {figures['area_um2']:.0f} um2 "
              f"({figures['area_um2'] / 1e6:.3f} mm2, flops {share:.0f}% of the area)")
        print(f"cells_{top} = {figures['cells']}")
        print(f"area_{top}_um2 = {figures['area_um2']:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import hashlib
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import report

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("tx_logic", "rx_logic")
CONFIG = ("common.mk", "budget.tcl", "padding.tcl", "post_cts.tcl", "post_grt.tcl", "corners.tcl")


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return Path(home)


def inputs(top):
    files = sorted((ROOT / "rtl").glob("*.sv"))
    files += [ROOT / "flow" / name for name in CONFIG + (f"{top}.mk", f"{top}.sdc")]
    return files


def digest(top):
    """hash of the sources, the flow's configuration and the tools' homes"""
    hasher = hashlib.sha256()
    for path in inputs(top):
        hasher.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        hasher.update(os.environ.get(name, "").encode() + b"\0")
    return hasher.hexdigest()


def prepare(top, run):
    if run.exists():
        shutil.rmtree(run)
    (run / "src").mkdir(parents=True)
    (run / "config").mkdir()
    for path in inputs(top):
        target = run / ("src" if path.suffix == ".sv" else "config") / path.name
        shutil.copyfile(path, target)


def flow(top, run, cores):
    home = flow_home()
    target = report.folders(run, top)["logs"] / "6_report.log"
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={run / 'config' / (top + '.mk')}",
               f"WORK_HOME={run}", f"NUM_CORES={cores}", str(target)]
    env = dict(os.environ, FLOW_RUN=str(run), TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    began = time.monotonic()
    with open(run / "flow.txt", "w") as log:
        done = subprocess.run(command, cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - began) / 60
    if done.returncode != 0:
        raise FlowError(f"the flow stopped on {top} ({done.returncode}); see {run / 'flow.txt'}")
    (run / "minutes.txt").write_text(f"{minutes:.1f}\n")


def run_top(top, cores, fresh):
    run = ROOT / "build" / "flow" / top
    stamp = run / "sources.sha256"
    wanted = digest(top)
    if not fresh and stamp.exists() and stamp.read_text().strip() == wanted:
        print(f"{top}: finished run of the same sources in {run}")
    else:
        prepare(top, run)
        print(f"{top}: flow on {cores} cores in {run}", flush=True)
        flow(top, run, cores)
        stamp.write_text(wanted + "\n")
    return report.read_top(run, top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.run")
    parser.add_argument("tops", nargs="*", help="tops to run, both when none is named")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES") or os.cpu_count() or 1))
    parser.add_argument("--fresh", action="store_true", help="run even where a finished run of the same sources is there")
    options = parser.parse_args(argv)
    unknown = [top for top in options.tops if top not in TOPS]
    if unknown:
        parser.error(f"unknown top {', '.join(unknown)}")

    results = {}
    try:
        for top in options.tops or TOPS:
            results[top] = run_top(top, options.cores, options.fresh)
            figures = results[top]
            print(f"{top}: {figures['cells']} cells, core {figures['core_area_um2']:.0f} um2, "
                  f"{figures['minutes']:.1f} minutes")
            for line in figures["worst_paths"]:
                print(f"    {line}")
    except (FlowError, report.ReportError, OSError) as error:
        print(f"flow failed: {error}")
        return 1

    for name, value in report.worst(list(results.values())).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

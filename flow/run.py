import argparse
import fcntl
import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from flow import report

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("tx_logic", "rx_logic")
CONFIG = ("common.mk", "budget.tcl", "padding.tcl", "access.tcl", "fastroute.tcl", "post_cts.tcl", "post_grt.tcl",
          "corners.tcl")
POLL_SECONDS = 5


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


def start(top, run, cores):
    home = flow_home()
    target = report.folders(run, top)["logs"] / "6_report.log"
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={run / 'config' / (top + '.mk')}",
               f"WORK_HOME={run}", f"NUM_CORES={cores}", str(target)]
    env = dict(os.environ, FLOW_RUN=str(run), TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    with open(run / "flow.txt", "w") as log:
        return subprocess.Popen(command, cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT,
                                start_new_session=True)


def wait(processes):
    """{top: (exit code, wall seconds, CPU seconds)} as each flow ends"""
    # wait4 gives each flow its own children's CPU time, which RUSAGE_CHILDREN
    # cannot split between two flows that run at once
    began = time.monotonic()
    ended = {}
    while len(ended) < len(processes):
        for top, process in processes.items():
            if top in ended:
                continue
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                ended[top] = (process.returncode, time.monotonic() - began, usage.ru_utime + usage.ru_stime)
        if len(ended) < len(processes):
            time.sleep(POLL_SECONDS)
    return ended


def run_tops(cores, fresh, root=None):
    """run the stale tops side by side, each on its own share of threads; {top: run folder}.
    A second caller waits for the first and then reads the runs that it finished."""
    folder = (root or ROOT) / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return run_stale(cores, fresh, folder)


def run_stale(cores, fresh, folder):
    runs, stale = {}, {}
    for top, threads in cores.items():
        run = folder / top
        runs[top] = run
        wanted = digest(top)
        stamp = run / "sources.sha256"
        if not fresh and stamp.exists() and stamp.read_text().strip() == wanted:
            print(f"{top}: finished run of the same sources in {run}")
            continue
        prepare(top, run)
        stale[top] = wanted

    processes = {}
    try:
        for top in stale:
            print(f"{top}: flow on {cores[top]} threads in {runs[top]}", flush=True)
            processes[top] = start(top, runs[top], cores[top])
        ended = wait(processes)
    except BaseException:
        for process in processes.values():
            if process.returncode is None:
                os.killpg(process.pid, signal.SIGTERM)
        raise

    failed = []
    for top, (code, wall, cpu) in ended.items():
        times = {"cores": cores[top], "wall_minutes": round(wall / 60, 2), "cpu_minutes": round(cpu / 60, 2)}
        (runs[top] / "time.json").write_text(json.dumps(times) + "\n")
        if code != 0:
            failed.append(f"the flow stopped on {top} ({code}); see {runs[top] / 'flow.txt'}")
        else:
            (runs[top] / "sources.sha256").write_text(stale[top] + "\n")
    if failed:
        raise FlowError("; ".join(failed))
    return runs


def default_shares(available):
    """tx_logic one thread, rx_logic half of the cores that this process may use, so the
    simulations that signoff runs beside the flow keep the rest"""
    return {"tx_logic": 1, "rx_logic": max(1, available // 2)}


def shares(tops, cores, available=None):
    if cores is None:
        every = default_shares(available or len(os.sched_getaffinity(0)))
        return {top: every[top] for top in tops}
    if cores < 1:
        raise FlowError("--cores must be at least 1")
    return {top: cores for top in tops}


def summary(top, figures):
    placement = figures["placement"]
    passes = "; ".join(" ".join(str(count) for count in found) for found in figures["route_passes"])
    lines = [f"{top}: {figures['cells']} placed cells, core {figures['core_area_um2']:.0f} um2, "
             f"{figures['cores']} threads, {figures['wall_minutes']:.1f} wall minutes, "
             f"{figures['cpu_minutes']:.1f} CPU minutes",
             f"    global placement: {placement['iterations']} iterations, "
             f"{placement['routability_iterations']} of them routability, overflow {placement['overflow']}",
             f"    detailed-route violations by iteration: {passes}"]
    lines += [f"    {line}" for line in figures["worst_paths"]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.run")
    parser.add_argument("tops", nargs="*", help="tops to run, both when none is named")
    parser.add_argument("--cores", type=int, help="threads for each named top, in place of its share")
    parser.add_argument("--fresh", action="store_true", help="run even where a finished run of the same sources is there")
    options = parser.parse_args(argv)
    unknown = [top for top in options.tops if top not in TOPS]
    if unknown:
        parser.error(f"unknown top {', '.join(unknown)}")

    results = {}
    try:
        cores = shares(options.tops or TOPS, options.cores)
        runs = run_tops(cores, options.fresh)
        for top, run in runs.items():
            results[top] = report.read_top(run, top)
    except (FlowError, report.ReportError, OSError) as error:
        print(f"flow failed: {error}")
        return 1

    for top, figures in results.items():
        print("\n".join(summary(top, figures)))
    for top, figures in results.items():
        for name in ("cells", "core_area_um2", "wall_minutes", "cpu_minutes"):
            print(f"{top}_{name} = {figures[name]}")
    print(f"cpu_minutes = {round(sum(figures['cpu_minutes'] for figures in results.values()), 2)}")
    for name, value in report.worst(list(results.values())).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    # a terminated bench takes its flows down with it, which run in sessions of their own
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    sys.exit(main())

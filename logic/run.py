import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ["bench_top.sv", "lane_model.sv", "host_path.sv", "ring_model.sv"]
TOP = "logic_bench"

# a hung simulator is caught here; every case bounds itself in word clocks
HANG_SECONDS = 1200


class SimulatorError(RuntimeError):
    pass


def sources():
    design = sorted((ROOT / "rtl").glob("*.sv"))
    names = {path.name for path in design}
    for top in ("tx_logic.sv", "rx_logic.sv"):
        if top not in names:
            raise SimulatorError(f"rtl/{top} is missing")
    return design + [ROOT / "logic" / name for name in HARNESS]


def work_folder(given, name):
    """the folder asked for, else NAME under signoff's run folder, else a new one in /tmp"""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    return Path(tempfile.mkdtemp(prefix=f"{name}-", dir="/tmp"))


def build(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "logic_bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP] + [str(path) for path in sources()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    (workdir / "build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise SimulatorError(f"iverilog failed ({done.returncode}):\n{done.stderr[-3000:]}")
    return image


def environment(result, extra):
    import find_libpython
    from cocotb_tools import config

    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise SimulatorError("libpython was not found, so cocotb cannot start")
    env = dict(os.environ)
    env.update({
        "COCOTB_TOPLEVEL": TOP,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": "logic.cases",
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_ANSI_OUTPUT": "0",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{libpython};{config.pygpi_entry_point()}",
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + [path for path in sys.path if path]),
        "LOGIC_RESULT": str(result),
        "TMPDIR": "/tmp",
        # the cases need no BLAS threads, which otherwise take CPU time beside the simulator
        "OPENBLAS_NUM_THREADS": "1",
    })
    env["PATH"] = env.get("PATH", "") + os.pathsep + str(config.libs_dir)
    env.update(extra)
    return env


def run_case(image, workdir, name, extra=None):
    """Run one cocotb case; returns its record, or one with verdict 'error' when it decided nothing."""
    from cocotb_tools import config

    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    if result.exists():
        result.unlink()
    env = environment(result, extra or {})
    env["COCOTB_TEST_FILTER"] = rf"\.{name}$"
    env["COCOTB_RESULTS_FILE"] = str(folder / "results.xml")
    command = ["vvp", "-m", config.lib_entry("vpi", "icarus"), str(image), "-none"]
    log = folder / "sim.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=folder,
                                  timeout=HANG_SECONDS)
        code = done.returncode
    except subprocess.TimeoutExpired:
        return {"case": name, "verdict": "error", "detail": f"simulator still running after {HANG_SECONDS} s"}
    return read_result(result, name, code, log)


def read_result(path, name, code, log=None):
    where = f" (see {log})" if log else ""
    if not Path(path).exists():
        return {"case": name, "verdict": "error", "detail": f"no result; simulator exit {code}{where}"}
    try:
        record = json.loads(Path(path).read_text())
        passed = record["passed"]
        misses = record["misses"]
    except (ValueError, KeyError, TypeError) as error:
        return {"case": name, "verdict": "error", "detail": f"result unreadable: {error}{where}"}
    if record.get("case") != name or not isinstance(passed, bool) or passed == bool(misses):
        return {"case": name, "verdict": "error", "detail": f"result inconsistent{where}"}
    record["verdict"] = "pass" if passed else "fail"
    record["detail"] = "; ".join(misses)
    return record

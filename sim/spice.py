import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from sim.measure import MeasureError

FAILURE = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*timestep too small.*|.*singular matrix.*)$",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def run(deck, folder, name):
    """write deck to folder/name.sp, run ngspice in batch, raise on any failure"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in FAILURE.findall(text) if "warning" not in line.lower()]
    if status != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {status}"
        raise SimulationError(f"ngspice failed on {path}: {detail}")
    return text


INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


def content_key(deck, folder, seen=None):
    """digest of a deck with every included file's content in place of its path, so that two
    run folders with equal netlists and headers give the same key; comment lines are left out"""
    folder = Path(folder)
    # comment lines differ between benches (signoff names the bench in cells.spice)
    deck = "\n".join(line for line in deck.splitlines() if not line.lstrip().startswith("*"))
    digest = hashlib.sha256()
    position = 0
    for found in INCLUDE.finditer(deck):
        digest.update(deck[position:found.start()].encode())
        path = Path(found.group(2).strip("'\""))
        path = path if path.is_absolute() else folder / path
        # a file that is not there is left to ngspice to report
        content = included_key(path, seen) if path.is_file() else str(path)
        digest.update(f".{found.group(1).lower()} {content}{found.group(3)}".encode())
        position = found.end()
    digest.update(deck[position:].encode())
    init = folder / ".spiceinit"
    if init.is_file():
        digest.update(init.read_bytes())
    return digest.hexdigest()


def included_key(path, seen=None):
    seen = {} if seen is None else seen
    path = path.resolve()
    if path not in seen:
        seen[path] = "cycle"
        seen[path] = content_key(path.read_text(errors="replace"), path.parent, seen)
    return seen[path]


def written_by(path, name, before):
    """whether the session called name wrote this file (its raw files and log)"""
    tail = path.name[len(name):]
    return (path.is_file() and path.name.startswith(name) and tail[:1] in ("_", ".")
            and tail != ".sp" and before.get(path.name) != path.stat().st_mtime_ns)


def complete(entry):
    """whether a cached session holds every file that its list names, at its size; a copy of
    the project may lack large files"""
    listing = entry / "done"
    if not listing.is_file():
        return False
    for line in listing.read_text().splitlines():
        tail, _, size = line.rpartition(" ")
        if not tail or not size.isdigit():
            return False
        path = entry / tail
        if not path.is_file() or path.stat().st_size != int(size):
            return False
    return True


def run_shared(deck, folder, name, cache=None):
    """run() with the session's results kept in cache under the deck's content key, so that a
    second bench with the same deck and netlists copies them; a bench that finds the key
    locked waits for the run in progress"""
    cache = cache or os.environ.get("ALAVEK_SPICE_CACHE")
    if not cache:
        return run(deck, folder, name)
    folder, cache = Path(folder), Path(cache)
    folder.mkdir(parents=True, exist_ok=True)
    cache.mkdir(parents=True, exist_ok=True)
    key = content_key(deck, folder)
    entry = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not complete(entry):
            shutil.rmtree(entry, ignore_errors=True)
            before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir()}
            text = run(deck, folder, name)
            made = [path for path in folder.iterdir() if written_by(path, name, before)]
            staging = cache / f"{key}.part"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            for path in made:
                shutil.copy2(path, staging / path.name[len(name):])
            (staging / "done").write_text("".join(f"{path.name[len(name):]} {path.stat().st_size}\n" for path in made))
            staging.rename(entry)
            return text
        (folder / f"{name}.sp").write_text(deck)
        for line in (entry / "done").read_text().splitlines():
            tail = line.rsplit(" ", 1)[0]
            shutil.copy2(entry / tail, folder / f"{name}{tail}")
    log = folder / f"{name}.log"
    if not log.is_file():
        raise SimulationError(f"the cached session {entry} has no log")
    return log.read_text(errors="replace")


def read_raw(path):
    """vectors of an ngspice binary raw file of one plot, by lower-case name; an .ac plot
    comes back complex, its frequency too"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    complex_plot = "complex" in fields.get("Flags", "")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count")
    if count != len(names) or count == 0:
        raise MeasureError(f"{path} lists {len(names)} variables, its header says {count}")
    body = blob[marker + len(b"Binary:\n"):]
    width = 16 if complex_plot else 8
    if len(body) != width * count * points:
        raise MeasureError(f"{path} holds {len(body)} bytes of data, expected {width * count * points}")
    data = np.frombuffer(body, dtype="<c16" if complex_plot else "<f8")
    table = data.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}

import re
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

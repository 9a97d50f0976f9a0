"""Writes the extracted txdrv with the parallel fingers of each device joined into one instance
with m = fingers, so that ngspice evaluates one model where Magic gives one per finger."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
GEOMETRY = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FingersError(RuntimeError):
    pass


def value(text):
    """a SPICE number with its scale suffix (2.46876k is 2468.76)"""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_mosfet(line):
    """name, drain, gate, source, bulk, model and parameters of one extracted transistor, or None
    for a line that is not one"""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOSFET.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise FingersError(f"unreadable parameter {word!r} in {line.strip()!r}")
        try:
            parameters[match.group(1).lower()] = value(match.group(2))
        except ValueError:
            raise FingersError(f"unreadable value {word!r} in {line.strip()!r}") from None
    missing = [key for key in ("w", "l", *GEOMETRY) if key not in parameters]
    if missing:
        raise FingersError(f"{words[0]} has no {', '.join(missing)}")
    if "m" in parameters or "nf" in parameters:
        raise FingersError(f"{words[0]} already has m or nf, which this join does not expect")
    name, drain, gate, source, bulk, model = words[:6]
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, **parameters}


def join(devices):
    """one instance for each set of fingers that share model, gate, bulk, width, length and the
    same two channel nets in either order; each net keeps the junction area and perimeter that its
    fingers gave it"""
    groups = defaultdict(list)
    for device in devices:
        ends = tuple(sorted((device["d"], device["s"])))
        groups[(device["model"], device["g"], device["b"], ends, device["w"], device["l"])].append(device)

    joined = []
    for (model, gate, bulk, ends, width, length), fingers in groups.items():
        first, second = ends
        area = {first: 0.0, second: 0.0}
        perimeter = {first: 0.0, second: 0.0}
        for finger in fingers:
            area[finger["d"]] += finger["ad"]
            perimeter[finger["d"]] += finger["pd"]
            area[finger["s"]] += finger["as"]
            perimeter[finger["s"]] += finger["ps"]
        count = len(fingers)
        if first == second:
            share_d = share_s = area[first] / 2 / count, perimeter[first] / 2 / count
        else:
            share_d = area[first] / count, perimeter[first] / count
            share_s = area[second] / count, perimeter[second] / count
        joined.append({"name": fingers[0]["name"], "d": first, "g": gate, "s": second, "b": bulk,
                       "model": model, "w": width, "l": length, "m": count,
                       "ad": share_d[0], "pd": share_d[1], "as": share_s[0], "ps": share_s[1]})
    return joined


def line(device):
    return (f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} "
            f"ad={device['ad']:.6g} pd={device['pd']:.6g} as={device['as']:.6g} ps={device['ps']:.6g} "
            f"w={device['w']:g} l={device['l']:g} m={device['m']}")


def rewrite(text):
    """the netlist with its transistors joined, every other line as it was"""
    kept, devices = [], []
    for row in text.splitlines():
        device = parse_mosfet(row)
        if device is None:
            kept.append(row)
        else:
            devices.append(device)
    if not devices:
        raise FingersError("the netlist has no transistor")
    ends = [index for index, row in enumerate(kept) if row.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise FingersError(f"the netlist has {len(ends)} .ends lines, not one")
    joined = [line(device) for device in join(devices)]
    return "\n".join(kept[:ends[0]] + joined + kept[ends[0]:]) + "\n", len(devices), len(joined)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/fingers.py")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(argv)
    try:
        text = options.extracted.read_text()
        joined, fingers, devices = rewrite(text)
    except (OSError, FingersError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(joined)
    print(f"fingers: {fingers} fingers joined into {devices} transistors in {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

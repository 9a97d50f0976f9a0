import argparse
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

PORTS = "dp dn isel1 isel0 pce en ibias padp padn vdd vss".split()
PROBED = "top bot top_pulse bot_pulse steer_a steer_b sense cp_on cp_low".split()

PAIRS = [("padp", "padn"), ("gate_pp", "gate_pn"), ("gate_np", "gate_nn"), ("dp_drive", "dn_drive"),
         ("dp_mid", "dn_mid"), ("dp_buf", "dn_buf"), ("dp_late", "dn_late"), ("dp_lateb", "dn_lateb"),
         ("dp_d2", "dn_d2"), ("dp_d3", "dn_d3"), ("dp", "dn")]

# nets that carry the tail or pulse current, or feed a whole array
WIDE = {"top", "bot", "padp", "padn", "vdd", "vss", "top_pulse", "bot_pulse", "cp_low"}

# rows from the bottom: kind, then (device, fingers, finger width)
# a device split over two entries is drawn as two parallel pieces
ROWS = [
    ("n", [("xdec1n", 1, 1), ("xdec2n", 1, 1), ("xdec3n", 1, 1), ("xdec4n", 1, 1), ("xdec5n", 1, 1),
           ("xdec6n", 1, 1), ("xdec7n", 1, 1), ("xdec8n", 1, 1), ("xdec9n", 1, 1), ("xdec10n", 1, 1),
           ("xdec11n", 1, 1), ("xdec12n", 1, 1), ("xdec13n", 1, 1), ("xdec14n", 1, 1), ("xdec15n", 1, 1),
           ("xdec16n", 1, 1), ("xdec17n", 1, 1), ("xdec18n", 1, 1), ("xdec19n", 1, 1), ("xdec20n", 1, 1),
           ("xdec21n", 1, 1), ("xref", 10, 2.5), ("xmidpass", 1, 1), ("xmidoff", 1, 1), ("xmidleg", 6, 2.5),
           ("xhighpass", 1, 1), ("xhighoff", 1, 1), ("xhighleg", 9, 2.5), ("xlowpass", 1, 1),
           ("xlowoff", 1, 1), ("xlowleg", 3, 2.5), ("xbref", 3, 5), ("xboff", 1, 2), ("xplowsink", 3, 5),
           ("xplowswitch", 1, 2), ("xnlow", 6, 5), ("xtgpassn", 1, 8), ("xbgpass", 1, 8), ("xbgoff", 1, 1),
           ("xdlyn", 4, 2.5), ("xdlyd", 1, 0.5)]),
    ("p", [("xdec1p", 1, 2), ("xdec2p", 1, 2), ("xdec3p", 1, 2), ("xdec4p", 1, 2), ("xdec5p", 1, 2),
           ("xdec6p", 1, 2), ("xdec7p", 1, 2), ("xdec8p", 1, 2), ("xdec9p", 1, 2), ("xdec10p", 1, 2),
           ("xdec11p", 1, 2), ("xdec12p", 1, 2), ("xdec13p", 1, 2), ("xdec14p", 1, 2), ("xdec15p", 1, 2),
           ("xdec16p", 1, 2), ("xdec17p", 1, 2), ("xdec18p", 1, 2), ("xdec19p", 1, 2), ("xdec20p", 1, 2),
           ("xdec21p", 1, 2), ("xpref", 5, 5), ("xpoff", 1, 2), ("xbcopy", 5, 5), ("xplow", 10, 5),
           ("xnlowsource", 5, 5), ("xnlowswitch", 1, 2), ("xtgpass", 1, 8), ("xtgoff", 1, 1),
           ("xdlyp", 2, 5), ("xdlyq", 2, 5), ("xloadd", 1, 1), ("xloado", 1, 1)]),
    ("n", [("xbot", 107, 5)]),
    ("n", [("xinteg", 8, 10), ("xrefcap", 1, 10), ("xdlycap", 1, 5), ("xpairs", 1, 2), ("xpairr", 1, 2),
           ("xtail", 1, 0.42), ("xtailsw", 1, 1), ("xprops", 8, 5), ("xpropr", 8, 5), ("xproptail", 24, 5),
           ("xctloff", 1, 1), ("xtrim", 8, 5)]),
    ("r", [("xrefhi",), ("xreflo",)]),
    ("r", [("xsensep",), ("xsensen",)]),
    ("n", [("xbotia", 102, 5), ("xcpsw", 16, 5), ("xswnp", 4, 8), ("xswnn", 4, 8), ("xboton", 3, 8)]),
    ("n", [("xdps2", 8, 8), ("xdpd2n", 1, 4), ("xdpd2o", 1, 1), ("xdpd3n", 1, 4), ("xdpd4n", 3, 8),
           ("xdplbn", 1, 4), ("xdns2", 8, 8), ("xdnd2n", 1, 4), ("xdnd2o", 1, 1), ("xdnd3n", 1, 4),
           ("xdnd4n", 3, 8), ("xdnlbn", 1, 4), ("xsdp1n", 2, 6), ("xdpmidn", 1, 3), ("xdpdrvn", 2, 5),
           ("xsdn1n", 2, 6), ("xdnmidn", 1, 3), ("xdndrvn", 2, 5), ("xpan1", 4, 8), ("xpan2", 4, 8),
           ("xpan3", 4, 8), ("xpan4", 4, 8), ("xpbn1", 1, 8), ("xpbn2", 1, 8), ("xpbn3", 1, 8),
           ("xpbn4", 1, 8), ("xgppn", 4, 7.5), ("xgnpn", 1, 8), ("xgpnn", 4, 7.5), ("xgnnn", 1, 8),
           ("xcpgn", 1, 1)]),
    ("p", [("xdpd2p", 1, 6), ("xdpd2h", 2, 6), ("xdpd3p", 3, 6), ("xdpd4p", 2, 8), ("xdplbp", 1, 8),
           ("xdnd2p", 1, 6), ("xdnd2h", 2, 6), ("xdnd3p", 3, 6), ("xdnd4p", 2, 8), ("xdnlbp", 1, 8),
           ("xsdp1p", 3, 8), ("xdpmidp", 1, 6), ("xdpdrvp", 4, 5), ("xsdn1p", 3, 8), ("xdnmidp", 1, 6),
           ("xdndrvp", 4, 5), ("xpap1", 2, 8), ("xpap2", 2, 8), ("xpap3", 2, 8), ("xpap4", 2, 8),
           ("xpbp1", 3, 8), ("xpbp2", 3, 8), ("xpbp3", 3, 8), ("xpbp4", 3, 8), ("xgppp", 2, 8),
           ("xgnpp", 2, 8), ("xgpnp", 2, 8), ("xgnnp", 2, 8), ("xcpgp", 1, 2)]),
    ("p", [("xswpp", 16, 6.5), ("xswpn", 16, 6.5), ("xtopon", 10, 6.5)]),
    ("p", [("xtopia", 76, 5), ("xtopia", 76, 5)]),
    ("p", [("xtop", 105, 5)]),
    ("p", [("xtop", 105, 5)]),
]

SD = 0.36
TRACK_SPACE = 0.8
GAP = 1.2
ISLAND_GAP = 3.0
LVT_GAP = 1.5


def snap(value):
    return round(value / GRID) * GRID


def read_schematic(path):
    """device name -> (model, nets, params) from the txdrv subcircuit"""
    devices = {}
    lines = Path(path).read_text().splitlines()
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == "txdrv"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=")
                params[key] = float(value)
            else:
                positional.append(word)
        devices[words[0]] = (positional[-1], positional[:-1], params)
    return devices


class Layout:
    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID / 2 or y2 - y1 < GRID / 2:
            raise ValueError(f"empty {layer} rectangle at {x1} {y1}")
        self.rects.append((layer, x1, y1, x2, y2))

    def label(self, text, layer, x1, y1, x2, y2, port=None):
        self.labels.append((text, layer, snap(x1), snap(y1), snap(x2), snap(y2), port))

    def tcl(self, cell):
        def box(x1, y1, x2, y2):
            return "box values " + " ".join(f"{round(v / GRID)}i" for v in (x1, y1, x2, y2))

        out = ["snap internal", f"cellname rename (UNNAMED) {cell}", "tech unlock *"]
        order = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "nfetlvt", "ppolyres", "xpolyres",
                 "xpc", "ndc", "pdc", "psc", "nsc", "pc", "li", "mcon", "m1", "via1", "m2", "via2",
                 "m3", "mimcap", "mimcc", "via3", "m4"]
        by_layer = defaultdict(list)
        for layer, *coords in self.rects:
            by_layer[layer].append(coords)
        for layer in order + sorted(set(by_layer) - set(order)):
            for coords in by_layer.get(layer, []):
                out.append(box(*coords))
                out.append(f"paint {layer}")
        for text, layer, x1, y1, x2, y2, port in self.labels:
            out.append(box(x1, y1, x2, y2))
            out.append(f"label {text} c {layer}")
            if port is not None:
                out.append(f"port make {port}")
        return out


class Terminal:
    """a metal2 stub that leaves a device upwards at x1..x2 from height y"""

    def __init__(self, net, x1, x2, y):
        self.net, self.x1, self.x2, self.y = net, snap(x1), snap(x2), snap(y)


def wide_for(net, total_width):
    return net in WIDE and total_width >= 10


def draw_mos(lay, x, y, kind, fingers, width, length, nets):
    """a folded transistor with its diffusion's lower left corner at (x, y)

    sources on even columns join a metal1 bar below, drains on odd columns a metal2 strap,
    gates a poly bar above; returns the terminals and the device's right edge
    """
    drain, gate, source = nets
    pitch = length + SD
    span = fingers * pitch + SD
    top = y + width
    diffusion, contact = ("pdiff", "pdc") if kind == "p" else ("ndiff", "ndc")
    wide_d = wide_for(drain, fingers * width)
    wide_s = wide_for(source, fingers * width)
    lay.rect(diffusion, x, y, x + span, top)

    drains = []
    for column in range(fingers + 1):
        cx = x + column * pitch
        lay.rect(contact, cx + 0.095, y + 0.1, cx + 0.265, top - 0.1)
        lay.rect("li", cx + 0.095, y + 0.02, cx + 0.265, top - 0.02)
        lay.rect("mcon", cx + 0.095, y + 0.1, cx + 0.265, top - 0.1)
        if column % 2 == 0:
            lay.rect("m1", cx + 0.05, y - 0.6, cx + 0.31, top - 0.04)
        else:
            lay.rect("m1", cx + 0.05, y + 0.04, cx + 0.31, top - 0.04)
            drains.append(cx)
        if column < fingers:
            gx = cx + SD
            lay.rect("poly", gx, y - 0.13, gx + length, top + 0.71)
            if kind == "nlvt":
                lay.rect("nfetlvt", gx, y, gx + length, top)

    # gate bar
    lay.rect("poly", x, top + 0.15, x + span, top + 0.71)
    lay.rect("pc", x + 0.1, top + 0.345, x + span - 0.1, top + 0.515)
    lay.rect("li", x + 0.02, top + 0.345, x + span - 0.02, top + 0.515)
    lay.rect("mcon", x + 0.1, top + 0.345, x + span - 0.1, top + 0.515)
    lay.rect("m1", x + 0.04, top + 0.285, x + span - 0.04, top + 0.575)
    lay.rect("via1", x + 0.07, top + 0.3, x + 0.33, top + 0.56)
    terminals = [Terminal(gate, x + 0.05, x + 0.35, top + 0.24)]

    # drain strap
    middle = y + width / 2
    half = max(0.15, min(width / 2 - 0.3, 1.0)) if wide_d else 0.15
    for cx in drains:
        lay.rect("via1", cx + 0.05, middle - half + 0.02, cx + 0.31, middle + half - 0.02)
    lay.rect("m2", drains[0] - 0.01, middle - half, drains[-1] + 0.37, middle + half)
    last = drains[-1]
    if wide_d:
        left = max(x + 0.7, last + 0.31 - 1.5)
        terminals.append(Terminal(drain, left, last + 0.31, middle - half))
    else:
        terminals.append(Terminal(drain, last + 0.03, last + 0.33, middle - half))

    # source bar, with a riser at its left end
    if wide_s:
        # and one at its right end too, so that neither via array nor the bar carries more than half
        lay.rect("m1", x - 1.5, y - 2.05, x + span + 1.5, y - 0.45)
        lay.rect("via1", x - 1.45, y - 2.0, x - 0.45, y - 0.5)
        lay.rect("via1", x + span + 0.45, y - 2.0, x + span + 1.45, y - 0.5)
        terminals.append(Terminal(source, x - 1.45, x - 0.45, y - 2.1))
        terminals.append(Terminal(source, x + span + 0.45, x + span + 1.45, y - 2.1))
        span += 1.5
    else:
        lay.rect("m1", x - 0.8, y - 0.75, x + span - 0.05, y - 0.45)
        lay.rect("via1", x - 0.77, y - 0.73, x - 0.47, y - 0.47)
        terminals.append(Terminal(source, x - 0.77, x - 0.47, y - 0.8))
    return terminals, x + span


def left_margin(source, total_width):
    return 1.5 if wide_for(source, total_width) else 0.8


def draw_resistor(lay, x, y, model, width, length, nets):
    """a straight poly resistor lying along x, heads at both ends; returns terminals and right edge"""
    body = "ppolyres" if model.endswith("res_high_po") else "xpolyres"
    head = 2.16
    drawn = length - 0.16
    ends = [(x, x + head), (x + head + drawn, x + 2 * head + drawn)]
    lay.rect(body, x + head, y, x + head + drawn, y + width)
    terminals = []
    for (h1, h2), net in zip(ends, nets):
        lay.rect("xpc", h1, y, h2, y + width)
        inner1 = h1 + (0.09 if h1 == x else 0.085)
        inner2 = h2 - (0.085 if h1 == x else 0.09)
        lay.rect("mcon", inner1, y + 0.08, inner2, y + width - 0.08)
        lay.rect("m1", inner1 - 0.06, y + 0.05, inner2 + 0.06, y + width - 0.05)
        middle = (h1 + h2) / 2
        lay.rect("via1", middle - 0.13, y + width / 2 - 0.13, middle + 0.13, y + width / 2 + 0.13)
        terminals.append(Terminal(net, middle - 0.15, middle + 0.15, y + width / 2 - 0.2))
    return terminals, x + 2 * head + drawn


def draw_tap(lay, kind, x1, x2, y):
    """a substrate or well tap strip under a row, with its metal1 rail"""
    diffusion, contact = ("nsd", "nsc") if kind == "p" else ("psd", "psc")
    lay.rect(diffusion, x1, y - 2.95, x2, y - 2.45)
    lay.rect(contact, x1 + 0.15, y - 2.785, x2 - 0.15, y - 2.615)
    lay.rect("li", x1 + 0.07, y - 2.785, x2 - 0.07, y - 2.615)
    lay.rect("mcon", x1 + 0.15, y - 2.785, x2 - 0.15, y - 2.615)
    lay.rect("m1", x1 + 0.05, y - 3.0, x2 - 0.05, y - 2.4)


def place_row(lay, kind, entries, devices, y, x=0.0):
    """returns the row's terminals, its right edge and its top"""
    terminals = []
    top = y
    if kind == "r":
        for (name,) in entries:
            model, nets, params = devices[name]
            made, right = draw_resistor(lay, x, y, model, params["w"], params["l"], nets[:2])
            terminals += made
            top = max(top, y + params["w"])
            x = right + 3.0
        return terminals, x - 3.0, top

    # islands of one body net and one threshold
    islands = []
    for entry in entries:
        name, fingers, width = entry
        model, nets, params = devices[name]
        body = nets[3]
        flavour = "nlvt" if model.endswith("nfet_01v8_lvt") else kind
        if islands and islands[-1][0] == body and islands[-1][1] == flavour:
            islands[-1][2].append(entry)
        else:
            islands.append((body, flavour, [entry]))

    for index, (body, flavour, members) in enumerate(islands):
        if index:
            x += ISLAND_GAP if kind == "p" else LVT_GAP
        start = x
        x += 0.5
        riser = x
        x += 0.3
        for name, fingers, width in members:
            model, nets, params = devices[name]
            drain, gate, source = nets[0], nets[1], nets[2]
            x += 0.4 + left_margin(source, fingers * width)
            made, right = draw_mos(lay, x, y, flavour, fingers, width, params["l"], (drain, gate, source))
            terminals += made
            top = max(top, y + width)
            x = right + GAP - 0.4
        end = x
        draw_tap(lay, kind, start, end, y)
        lay.rect("via1", riser, y - 2.97, riser + 0.3, y - 2.43)
        terminals.append(Terminal(body, riser, riser + 0.3, y - 3.05))
        if kind == "p":
            lay.rect("nwell", start - 0.3, y - 3.25, end + 0.3, top + 0.2)
    return terminals, x, top


def assign_tracks(spans):
    """left-edge assignment of (net, x1, x2, width) spans to tracks; returns net -> track and the widths"""
    tracks = []
    placed = {}
    for net, x1, x2, width in sorted(spans, key=lambda span: span[1]):
        for index, (end, track_width) in enumerate(tracks):
            if end + 0.6 < x1 and track_width == width:
                tracks[index] = (x2, track_width)
                placed[net] = index
                break
        else:
            placed[net] = len(tracks)
            tracks.append((x2, width))
    return placed, [width for _, width in tracks]


def build(schematic):
    devices = read_schematic(schematic)
    lay = Layout()

    drawn = {entry[0] for kind, entries in ROWS if kind != "r" for entry in entries}
    missing = [name for name, (model, nets, params) in devices.items()
               if "cap_mim" not in model and "res_" not in model and name not in drawn]
    if missing:
        raise SystemExit(f"layout: devices not placed: {' '.join(missing)}")

    # first pass at y = 0 for the terminals' x, which sets spines and tracks
    rights = [place_row(Layout(), kind, entries, devices, 0.0)[1] for kind, entries in ROWS]
    widest = max(rights)
    shapes = [place_row(Layout(), kind, entries, devices, 0.0, widest - right)
              for (kind, entries), right in zip(ROWS, rights)]

    channels_of = defaultdict(set)
    for index, (terminals, right, top) in enumerate(shapes):
        for terminal in terminals:
            channels_of[terminal.net].add(index)
    spined = {net for net, seen in channels_of.items() if len(seen) > 1 or net in PORTS}

    # ports, supplies and top run at the right edge, top last because cp's plate meets it
    edge = sorted(net for net in spined if net in PORTS and net != "top") + ["top"]
    x = widest + 3.0
    spine_x = {}
    for net in edge:
        width = 3.0 if net in WIDE else 0.4
        spine_x[net] = (x, x + width)
        x += width + (1.0 if net in WIDE else TRACK_SPACE)

    # every other spine sits over its own terminals, moved sideways only to clear one already placed
    centres = defaultdict(list)
    for terminals, right, top in shapes:
        for terminal in terminals:
            centres[terminal.net].append((terminal.x1 + terminal.x2) / 2)
    local = sorted(spined - set(edge), key=lambda net: (-(max(channels_of[net]) - min(channels_of[net])), net))
    taken = []
    for net in local:
        width = 3.0 if net in WIDE else 0.4
        rows_of = (min(channels_of[net]), max(channels_of[net]))
        wanted = sorted(centres[net])[len(centres[net]) // 2] - width / 2
        for step in range(4000):
            offset = (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
            x1 = snap(min(max(wanted + offset, 0.0), widest - width))
            clear = all(x1 + width + 0.8 <= other1 or other2 + 0.8 <= x1
                        or rows_of[1] < low or high < rows_of[0]
                        for other1, other2, low, high in taken)
            if clear:
                break
        else:
            raise SystemExit(f"layout: no room for the spine of {net}")
        spine_x[net] = (x1, x1 + width)
        taken.append((x1, x1 + width, *rows_of))
    spines_end = x

    plans = []
    for terminals, right, top in shapes:
        by_net = defaultdict(list)
        for terminal in terminals:
            by_net[terminal.net].append(terminal)
        spans = []
        for net, members in by_net.items():
            x1 = min(terminal.x1 for terminal in members) - 0.1
            x2 = max(terminal.x2 for terminal in members) + 0.1
            if net in edge:
                x2 = spine_x[net][1]
            elif net in spine_x:
                x1 = min(x1, spine_x[net][0] - 0.1)
                x2 = max(x2, spine_x[net][1] + 0.1)
            if net == "cp_low":
                x2 = spines_end + 2.0
            spans.append((net, x1, x2, 2.0 if net in WIDE else 0.4))
        # the two nets of a differential pair start their tracks together, so both carry the same length
        starts = {net: x1 for net, x1, x2, width in spans}
        for first, second in PAIRS:
            if first in starts and second in starts:
                starts[first] = starts[second] = min(starts[first], starts[second])
        spans = [(net, starts[net], x2, width) for net, x1, x2, width in spans]
        placed, widths = assign_tracks(spans)
        plans.append((spans, placed, widths))

    spine_span = defaultdict(list)
    cp_low_track = None
    y = 0.0
    for (kind, entries), (spans, placed, widths), right in zip(ROWS, plans, rights):
        terminals, right, top = place_row(lay, kind, entries, devices, y, widest - right)
        by_net = defaultdict(list)
        for terminal in terminals:
            by_net[terminal.net].append(terminal)
        base = top + (1.4 if kind != "r" else 0.8)
        offsets = []
        for width in widths:
            offsets.append(base)
            base += width + TRACK_SPACE
        for net, x1, x2, width in spans:
            ty = offsets[placed[net]]
            tw = widths[placed[net]]
            lay.rect("m3", x1, ty, x2, ty + tw)
            for terminal in by_net[net]:
                lay.rect("m2", terminal.x1, terminal.y, terminal.x2, ty + tw)
                lay.rect("via2", terminal.x1 + 0.01, ty + 0.06, terminal.x2 - 0.01, ty + tw - 0.06)
            if net in spine_x:
                sx1, sx2 = spine_x[net]
                lay.rect("via3", sx1 + 0.04, ty + 0.04, sx2 - 0.04, ty + tw - 0.04)
                spine_span[net].append((ty, ty + tw))
            elif net in PROBED:
                lay.label(net, "m3", x1, ty, x1 + 0.4, ty + tw)
            if net == "cp_low":
                cp_low_track = (ty, ty + tw)
        y = base + 3.5

    # cp, its bottom plate reached by the cp_low track
    mx = spines_end + 2.0
    my = cp_low_track[0] - 11.0
    lay.rect("m3", mx - 0.2, my - 0.2, mx + 22.4, my + 22.4)
    lay.rect("mimcap", mx, my, mx + 22.2, my + 22.2)
    lay.rect("mimcc", mx + 0.2, my + 0.2, mx + 22.0, my + 22.0)
    lay.rect("m4", mx + 0.195, my + 0.195, mx + 22.005, my + 22.005)
    sx1, sx2 = spine_x["top"]
    lay.rect("m4", sx1, my + 5.0, mx + 1.0, my + 17.0)
    spine_span["top"].append((my + 5.0, my + 17.0))

    for net, spans in spine_span.items():
        sx1, sx2 = spine_x[net]
        y1 = min(span[0] for span in spans)
        y2 = max(span[1] for span in spans)
        lay.rect("m4", sx1, y1, sx2, y2)
        port = PORTS.index(net) + 1 if net in PORTS else None
        if net in PORTS or net in PROBED:
            lay.label(net, "m4", sx1, y2 - 0.4, sx2, y2, port)
    return lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=str(ROOT / "circuits/txdrv.sp"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/txdrv.gds"))
    parser.add_argument("--drc", action="store_true", help="also print magic's drc errors")
    args = parser.parse_args()

    lay = build(args.schematic)
    gds = Path(args.gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = gds.with_suffix(".tcl")
    lines = lay.tcl("txdrv")
    if args.drc:
        lines += ["select top cell", "drc check", "drc catchup",
                  "set errors [drc listall why]",
                  "foreach {why boxes} $errors { puts \"drc: $why ([llength $boxes])\"",
                  "  foreach b [lrange $boxes 0 2] { puts \"  at $b\" } }",
                  "puts \"drc count: [drc listall count total]\""]
    lines += [f"gds write {gds}", "quit -noprompt"]
    script.write_text("\n".join(lines) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=gds.parent)
    for line in result.stdout.splitlines():
        if line.startswith(("drc", "  at", "Error", "error")):
            print(line)
    if result.returncode != 0 or not gds.exists():
        print(result.stdout[-3000:], result.stderr[-3000:], file=sys.stderr)
        raise SystemExit("layout: magic failed")
    print(f"layout: wrote {gds}")


if __name__ == "__main__":
    main()

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lane import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = measure.UI
WORD = 8 * UI
CLOCK_START = 1e-9
LAUNCH_DELAY = 400e-12
RESET_RELEASE = 6.3e-9
SETTLE = 16e-9
WORDS = 18
PRERUN_STOP = 20e-9
CODE_START = 16
CHARACTERISED_CODES = (0, 8, 16, 24, 31)
SOURCE_EDGE = 50e-12
CAPTURE_SETUP = 50e-12

DATA_BLOCKS = ["ser", "drv", "pre", "slc", "dmx", "div", "dly"]


def corner():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "dir": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"lane: {missing.args[0]} is not set; run this through signoff")


def pulse_clock(name, node, period, vdd, inverted=False):
    low, high = (vdd, 0) if inverted else (0, vdd)
    delay = CLOCK_START - SOURCE_EDGE / 2
    width = period / 2 - SOURCE_EDGE
    return (f"v{name} {node}_src 0 pulse({low} {high} {delay:.4g} {SOURCE_EDGE:.4g} "
            f"{SOURCE_EDGE:.4g} {width:.4g} {period:.4g})\n"
            f"r{name} {node}_src {node} 50\n")


def pwl_bits(name, node, levels, start, period, vdd):
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + index * period
            points.append((edge - SOURCE_EDGE / 2, levels[index - 1] * vdd))
            points.append((edge + SOURCE_EDGE / 2, levels[index] * vdd))
    text = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
    return f"v{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} 50\n"


def static(name, node, level, vdd):
    return f"v{name} {node}_src 0 dc {level * vdd}\nr{name} {node}_src {node} 50\n"


def host_clocks(prefix, vdd):
    text = ""
    for name, period in (("ck1", 1e-9), ("ck2", 2e-9), ("ck4", 4e-9)):
        text += pulse_clock(f"{prefix}{name}", f"{prefix}{name}", period, vdd)
        text += pulse_clock(f"{prefix}{name}b", f"{prefix}{name}b", period, vdd, inverted=True)
    return text


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


SPINE = """
.subckt spine_arm in t1 t2 t3 t4 t5 t6 t7 t8 t9
* 100 um of met4 a segment
r1 in t1 5
c1 t1 0 20f
r2 t1 t2 5
c2 t2 0 20f
r3 t2 t3 5
c3 t3 0 20f
r4 t3 t4 5
c4 t4 0 20f
r5 t4 t5 5
c5 t5 0 20f
r6 t5 t6 5
c6 t6 0 20f
r7 t6 t7 5
c7 t7 0 20f
r8 t7 t8 5
c8 t8 0 20f
r9 t8 t9 5
c9 t9 0 20f
.ends spine_arm

.subckt dly_load in vdd vss
* input stage of another lane's deskew line, as in dly
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cout out vss 6f
.ends dly_load
"""


def lane_deck(spec, sent, code, stop, route, raw):
    vdd = spec["vdd"]
    words = int(np.ceil((stop - CLOCK_START) / WORD)) + 1
    lines = [f"* alavek lane, {route} route, {spec['name']}",
             f".include {spec['header']}",
             f".include {spec['netlist']}"]
    for name in ("lane_tx", "lane_rx", "clock_rx"):
        lines.append(f".include {ROOT / 'circuits' / (name + '.sp')}")
    lines.append(f".include {ROOT / 'channel' / (route + '.sp')}")
    text = "\n".join(lines) + "\n" + SPINE

    text += "\n* supplies\n"
    for block in DATA_BLOCKS + ["clk", "ref"]:
        text += f"vdd_{block} vdd_{block} 0 dc {vdd}\n"

    text += "\n* host clocks and bias\n"
    text += host_clocks("d", vdd) + host_clocks("c", vdd)
    for name in ("ibtx_data", "ibtx_clk", "ibrx_data", "ibrx_clk", "ibclk"):
        text += f"i{name} vdd_ref {name} dc 50u\n"

    text += "\n* data lane words, launched after each ck4 rising edge\n"
    for bit in range(8):
        levels = [int(sent[8 * word + bit]) for word in range(words)]
        text += pwl_bits(f"d{bit}", f"d{bit}", levels, CLOCK_START + LAUNCH_DELAY, WORD, vdd)
    for bit in range(8):
        text += static(f"c{bit}", f"c{bit}", 1 - bit % 2, vdd)
    for name, level in (("isel1", 1), ("isel0", 1), ("pce", 1), ("en", 1)):
        text += static(name, name, level, vdd)
    for bit, level in zip((4, 3, 2, 1, 0), code_bits(code)):
        text += static(f"code{bit}", f"code{bit}", level, vdd)
    text += pwl_bits("rstn", "rstn", [0, 1], 0.0, RESET_RELEASE, vdd)

    data_pins = " ".join(f"d{bit}" for bit in range(8))
    clock_pins = " ".join(f"c{bit}" for bit in range(8))
    text += f"""
* transmitters and routes
xtxd {data_pins} dck1 dck1b dck2 dck2b dck4 dck4b isel1 isel0 pce en ibtx_data txp txn vdd_ser vdd_drv 0 lane_tx
xtxc {clock_pins} cck1 cck1b cck2 cck2b cck4 cck4b isel1 isel0 pce en ibtx_clk tcp tcn vdd_clk vdd_clk 0 lane_tx
xchd txp txn rxp rxn route_{route}
xchc tcp tcn rcp rcn route_{route}

* clock lane receiver and spine, the lane under test at the far end
xckr rcp rcn ibrx_clk ibclk spine vdd_clk 0 clock_rx
xarmr spine r1 r2 r3 r4 r5 r6 r7 r8 r9 spine_arm
xarml spine l1 l2 l3 l4 l5 l6 l7 l8 l9 spine_arm
"""
    for tap in [f"r{k}" for k in range(1, 9)] + [f"l{k}" for k in range(1, 10)]:
        text += f"xload_{tap} {tap} vdd_clk 0 dly_load\n"

    text += """
* data lane receiver, outputs into the lane logic's flops
xrx rxp rxn r9 code4 code3 code2 code1 code0 rstn ibrx_data qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 ck4e ck4o
+ vdd_pre vdd_slc vdd_dmx vdd_div vdd_dly 0 lane_rx
"""
    for pin in ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0", "ck4e", "ck4o"]:
        text += (f"xflop_{pin} 0 {pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 f"cwire_{pin} {pin} 0 8f\n")

    saved = ["v(rxp)", "v(rxn)", "v(xrx.outp)", "v(xrx.outn)", "v(xrx.clk)", "v(xrx.clkb)",
             "v(r9)", "v(ck4e)", "v(ck4o)"]
    saved += [f"v({pin})" for pin in ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0"]]
    saved += [f"i(vdd_{block})" for block in DATA_BLOCKS]
    text += f"""
.control
set num_threads=1
set filetype=binary
save {' '.join(saved)}
tran 5p {stop:.6g} 0 10p
write {raw} {' '.join(saved)}
quit
.endc
.end
"""
    return text


def delay_deck(spec, raw_prefix):
    """the lane receiver alone, clock into ckin, at each deskew code"""
    vdd = spec["vdd"]
    text = f"""* alavek deskew line delay against code, {spec['name']}
.include {spec['header']}
.include {spec['netlist']}
.include {ROOT / 'circuits' / 'lane_rx.sp'}
vdd vdd 0 dc {vdd}
vref vdd_ref 0 dc {vdd}
iib vdd_ref ib dc 50u
vpadp padp_src 0 dc {0.9 + 0.05}
vpadn padn_src 0 dc {0.9 - 0.05}
rpadp padp_src padp 50
rpadn padn_src padn 50
vck ck_src 0 pulse(0 {vdd} {CLOCK_START - SOURCE_EDGE / 2:.4g} {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {0.5e-9 - SOURCE_EDGE:.4g} 1e-9)
rck ck_src ck_in 50
* spine driver replica
xpa ck_mid ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xna ck_mid ck_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpb ckin ck_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xnb ckin ck_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
vrstn rstn 0 dc {vdd}
"""
    for bit in (4, 3, 2, 1, 0):
        text += f"vcode{bit} code{bit}_src 0 dc 0\nrcode{bit} code{bit}_src code{bit} 50\n"
    text += ("xrx padp padn ckin code4 code3 code2 code1 code0 rstn ib qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 "
             "ck4e ck4o vdd vdd vdd vdd vdd 0 lane_rx\n")
    text += ".control\nset num_threads=1\nset filetype=binary\n"
    for code in CHARACTERISED_CODES:
        for bit, level in zip((4, 3, 2, 1, 0), code_bits(code)):
            text += f"alter vcode{bit} dc={level * vdd}\n"
        text += ("tran 10p 6n 0 10p\n"
                 f"write {raw_prefix}{code}.raw v(ckin) v(xrx.clk) v(xrx.clkb)\n"
                 "destroy all\n")
    text += "quit\n.endc\n.end\n"
    return text


def code_delays(spec, folder):
    """delay from ckin to clk at every code, modulo the clock period, interpolated between
    the characterised codes because a transistor run of all 32 costs more than the lane"""
    spice.run(delay_deck(spec, "delay"), folder, "delay")
    delays = []
    level = spec["vdd"] / 2
    for code in CHARACTERISED_CODES:
        vectors = spice.read_raw(folder / f"delay{code}.raw")
        time = vectors["time"]
        inputs = measure.crossings(time, vectors["v(ckin)"], level, +1)
        outputs = measure.crossings(time, vectors["v(xrx.clk)"], level, +1)
        inputs, outputs = inputs[inputs > 3e-9], outputs[outputs > 4e-9]
        if inputs.size == 0 or outputs.size == 0:
            raise measure.MeasureError(f"no clock at the deskew line's output at code {code}")
        delays.append((outputs[0] - inputs[0]) % 1e-9)
    delays = np.unwrap(np.array(delays) * 2 * np.pi / 1e-9) * 1e-9 / (2 * np.pi)
    return np.interp(np.arange(32), CHARACTERISED_CODES, delays)


def slicer_phases(vectors, window, vdd):
    """sampling phase of each slicer clock against the data crossings at the slicer input, in UI"""
    time = vectors["time"]
    inside = (time >= window[0]) & (time <= window[1])
    data = vectors["v(xrx.outp)"] - vectors["v(xrx.outn)"]
    edges = measure.crossings(time[inside], data[inside], 0.0)
    if edges.size < 8:
        raise measure.MeasureError("too few data crossings at the slicer input")
    angle = np.exp(2j * np.pi * edges / UI)
    crossing = np.angle(np.mean(angle)) / (2 * np.pi)
    phases = {}
    for name in ("clk", "clkb"):
        rising = measure.crossings(time[inside], vectors[f"v(xrx.{name})"][inside], vdd / 2, +1)
        if rising.size < 4:
            raise measure.MeasureError(f"too few {name} edges at the slicers")
        at = np.angle(np.mean(np.exp(2j * np.pi * rising / UI))) / (2 * np.pi)
        phases[name] = (at - crossing) % 1.0
    return phases


def choose_code(phases, delays, start=CODE_START):
    """code whose sampling phases lie furthest inside the eye, both slicers"""
    best = None
    for code in range(32):
        shift = (delays[code] - delays[start]) / UI
        distance = min(0.5 - abs(((phases[name] + shift - 0.5) + 0.5) % 1.0 - 0.5)
                       for name in phases)
        if best is None or distance > best[0]:
            best = (distance, code)
    return best[1], best[0]


def recovered_slots(vectors, window, vdd):
    time = vectors["time"]
    slots = []
    for half, clock in (("e", "v(ck4e)"), ("o", "v(ck4o)")):
        edges = measure.crossings(time, vectors[clock], vdd / 2, +1)
        edges = edges[(edges >= window[0]) & (edges <= window[1])][:WORDS]
        if edges.size < WORDS:
            raise measure.MeasureError(f"ck4{half} gave {edges.size} edges, {WORDS} needed")
        for pin in range(4):
            level = measure.sample(time, vectors[f"v(q{half}{pin})"], edges - CAPTURE_SETUP)
            slots.append((level > vdd / 2).astype(np.int8))
    return slots


def main():
    spec = corner()
    route = "long"
    folder = spec["dir"]
    sent = measure.prbs7(8 * 200)

    delays = code_delays(spec, folder)
    spice.run(lane_deck(spec, sent, CODE_START, PRERUN_STOP, route, "prerun.raw"), folder, "prerun")
    prerun = spice.read_raw(folder / "prerun.raw")
    phases = slicer_phases(prerun, (PRERUN_STOP - 10e-9, PRERUN_STOP), spec["vdd"])
    code, distance = choose_code(phases, delays)

    stop = SETTLE + (WORDS + 2) * WORD
    spice.run(lane_deck(spec, sent, code, stop, route, "lane.raw"), folder, "lane")
    vectors = spice.read_raw(folder / "lane.raw")
    time = vectors["time"]
    window = (SETTLE, stop - WORD)

    slots = recovered_slots(vectors, (SETTLE, stop), spec["vdd"])
    compared = measure.compare_slots(slots, sent)
    pad = vectors["v(rxp)"] - vectors["v(rxn)"]
    eye = measure.pad_eye(time, pad, sent, CLOCK_START, window)
    energy = {block: measure.energy_per_bit(time, spec["vdd"], -vectors[f"i(vdd_{block})"], window)
              for block in DATA_BLOCKS}
    duty = [measure.duty_error(time, vectors[f"v(xrx.{name})"], spec["vdd"] / 2, window)
            for name in ("clk", "clkb")]
    phases_now = slicer_phases(vectors, window, spec["vdd"])

    print(f"deskew_code = {code}")
    print(f"code_step_ps = {1e12 * (delays[31] - delays[0]) / 31:.2f}")
    print(f"sample_phase_even_ui = {phases_now['clk']:.3f}")
    print(f"sample_phase_odd_ui = {phases_now['clkb']:.3f}")
    print(f"bit_errors = {compared['bit_errors']}")
    print(f"bits = {compared['bits']}")
    print(f"eye_height_mv = {1e3 * eye['eye_height']:.1f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    for block, value in energy.items():
        print(f"energy_{block}_pj = {1e12 * value:.3f}")
    print(f"energy_pj_per_bit = {1e12 * sum(energy.values()):.3f}")
    print(f"clock_duty_error_pct = {100 * measure.largest_magnitude(duty):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)

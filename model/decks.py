from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.driver import SHORT_RUNS
from sim.measure import prbs7

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
CLOCK_START = 1e-9
LAUNCH_DELAY = 400e-12
SOURCE_EDGE = 50e-12
RESET_RELEASE = 6.3e-9
PAD_CAPACITANCE = 200e-15
CODES = 32

ISEL = {0.6: (0, 1), 1.2: (1, 0), 3.0: (1, 1)}


@dataclass(frozen=True)
class Setting:
    current_ma: float
    pce: int

    @property
    def name(self):
        return f"{self.current_ma:g}ma_pce_{'on' if self.pce else 'off'}".replace(".", "p")

    @property
    def controls(self):
        isel1, isel0 = ISEL[self.current_ma]
        return {"isel1": isel1, "isel0": isel0, "pce": self.pce, "en": 1}


CLOCK_LANE = Setting(3.0, 1)
ALL_SETTINGS = tuple(Setting(current, pce) for current in (0.6, 1.2, 3.0) for pce in (0, 1))


# sources, every one behind 50 ohm

def pulse_clock(name, node, period, vdd, inverted=False, start=CLOCK_START):
    low, high = (vdd, 0) if inverted else (0, vdd)
    delay = start - SOURCE_EDGE / 2
    width = period / 2 - SOURCE_EDGE
    return (f"v{name} {node}_src 0 pulse({low} {high} {delay:.4g} {SOURCE_EDGE:.4g} "
            f"{SOURCE_EDGE:.4g} {width:.4g} {period:.4g})\n"
            f"r{name} {node}_src {node} 50\n")


def pwl_text(levels, start, period, low, high, edge=SOURCE_EDGE):
    points = [(0.0, low + levels[0] * (high - low))]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * period
            points.append((at - edge / 2, low + levels[index - 1] * (high - low)))
            points.append((at + edge / 2, low + levels[index] * (high - low)))
    return " ".join(f"{time:.6g} {value:.5g}" for time, value in points)


def pwl_bits(name, node, levels, start, period, vdd):
    return (f"v{name} {node}_src 0 pwl({pwl_text(levels, start, period, 0.0, vdd)})\n"
            f"r{name} {node}_src {node} 50\n")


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


def word_levels(serial, bit, words):
    """level of txser input d<bit> in each word; serial bit 8w + n leaves on d<n>"""
    padded = np.concatenate([serial, np.zeros(8 * words, dtype=np.int8)])
    return [int(padded[8 * word + bit]) for word in range(words)]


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


def spine_text(source, supply):
    text = (f"xarmr {source} r1 r2 r3 r4 r5 r6 r7 r8 r9 spine_arm\n"
            f"xarml {source} l1 l2 l3 l4 l5 l6 l7 l8 l9 spine_arm\n")
    for tap in [f"r{k}" for k in range(1, 9)] + [f"l{k}" for k in range(1, 10)]:
        text += f"xload_{tap} {tap} {supply} 0 dly_load\n"
    return text


def header(title, spec, includes=()):
    lines = [f"* {title}, {spec['name']}",
             f".include {spec['header']}",
             f".include {spec['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in includes]
    return "\n".join(lines) + "\n"


# driver edge responses

def edge_pattern():
    """serial bits: a rise and a fall after long runs, and after runs of 1 to SHORT_RUNS bits
    that each follow a long run, every edge followed by 12 bits for its step window; then a
    PRBS7 period and more, over which the receive path's responses are fitted as well"""
    runs = [(0, 24), (1, 12), (0, 12)]
    for run in range(1, SHORT_RUNS + 1):
        runs += [(1, 12), (0, run)]
    runs += [(1, 12)]
    for run in range(1, SHORT_RUNS + 1):
        runs += [(0, 12), (1, run)]
    runs += [(0, 12), (1, 8)]
    edges = np.concatenate([np.full(length, level, dtype=np.int8) for level, length in runs])
    return np.concatenate([edges, prbs7(PRBS_FIT_BITS)])


EDGE_WORDS = 56
PRBS_FIT_BITS = 160
# The drive runs take 20 ps steps at most, a third fewer Newton iterations than 10 ps, which
# moved the model's margins by 0.008 UI or less and its pad eyes by 1.2 mV or less at tt and ss.
# The clock path keeps 10 ps, because 20 ps moved its sampling phase by 0.013 UI at tt.
DRIVE_STEP = 20e-12
ROUTE_INCLUDES = {"long": "long.sp", "short": "short.sp"}


def receive_front():
    """rxterm, rxpre and both slicers of lane_rx with its routed capacitance on those nets,
    for the receive path's large-signal responses"""
    lines = (ROOT / "circuits" / "lane_rx.sp").read_text().splitlines()
    kept_nets = ("coutp ", "coutn ", "cclk ", "cclkb ", "cse ", "cso ", "cseb ", "csob ")
    body = [line for line in lines
            if line.startswith(("xterm ", "xpre ", "xslce ", "xslco ")) or line.startswith(kept_nets)]
    if len(body) != 12:
        raise ValueError("lane_rx no longer has the termination, preamp, slicers and their routes")
    for old in ("vdd_pre", "vdd_slc"):
        body = [line.replace(old, "vdd") for line in body]
    return ("\n.subckt lane_rx_front padp padn clk clkb ibias vdd vss\n" + "\n".join(body)
            + "\n.ends lane_rx_front\n")


def driver_deck(spec, case, raw_prefix):
    """one txser driving a txdrv at the case's (route, setting) into that route, with the
    lane's receive front at its far end. The slicers are held, the even one evaluating and the
    odd one precharging, which is the load that a running clock presents on average."""
    route, setting = case
    vdd = spec["vdd"]
    serial = edge_pattern()
    text = header("alavek driver and receive path edge responses", spec)
    text += f".include {ROOT / 'channel' / ROUTE_INCLUDES[route]}\n"
    text += receive_front()
    text += f"vdd vdd 0 dc {vdd}\nvref vdd_ref 0 dc {vdd}\n"
    text += static("slclk", "slclk", 1, vdd) + static("slclkb", "slclkb", 0, vdd)
    text += host_clocks("h", vdd)
    for bit in range(8):
        levels = word_levels(serial, bit, EDGE_WORDS)
        text += (f"vd{bit} d{bit}_src 0 "
                 f"pwl({pwl_text(levels, CLOCK_START + LAUNCH_DELAY, WORD, 0.0, vdd)})\n")
        text += f"rd{bit} d{bit}_src d{bit} 50\n"
    clock_pins = []
    for name in ("ck1", "ck1b", "ck2", "ck2b", "ck4", "ck4b"):
        text += f"r{name} h{name}_src {name} 50\n"
        clock_pins.append(name)
    data_pins = " ".join(f"d{bit}" for bit in range(8))
    for name, level in setting.controls.items():
        text += static(name, name, level, vdd)
    text += f"""
* serializer
xser {data_pins} {' '.join(clock_pins)} dp dn vdd 0 txser
cdp dp 0 6f
cdn dn 0 6f

* {setting.name} into the {route} route
iib vdd_ref ib dc 50u
iibrx vdd_ref ibrx dc 50u
xdrv dp dn isel1 isel0 pce en ib outp outn vdd 0 txdrv
vmp outp padp 0
vmn outn padn 0
xroute padp padn farp farn route_{route}
xfront farp farn slclk slclkb ibrx vdd 0 lane_rx_front
"""
    saved = ("v(padp) v(padn) i(vmp) i(vmn) v(dp) v(dn) v(farp) v(farn) v(xfront.outp) "
             "v(xfront.outn)")
    # the slicer input lags the bits by up to 10 UI, and its fit runs to the last bit
    stop = CLOCK_START + LAUNCH_DELAY + (serial.size + 14) * UI
    text += f"""
* KLU for the route ladder
.options klu

.control
set num_threads=1
set filetype=binary
save {saved}
tran 5p {stop:.6g} 0 {DRIVE_STEP * 1e12:g}p
write {raw_prefix}_tran.raw {saved}
rusage all
quit
.endc
.end
"""
    return text, serial


# receiver and clock path

# the clock lane's driver inputs lead by the delay of txdrv and the route, about 0.35 ns
CLOCK_LEAD = 350e-12
# At ss clk passes no clock lane edge that enters clkrx before 4.4 ns, so the missing fourth
# pulse, whose first edge after it enters clkrx near 5.5 ns, marks which clk edge belongs to
# which input edge. The duty loops are held until that edge has left dly at every corner.
DUTY_RELEASE = 9.5e-9
CODE_START = 11.9e-9
# each code holds until its first clock edge has left the line with 0.5 ns to spare: code 31's
# edge reaches the slicers 3.15, 4.06 and 2.50 ns after its change at tt, ss and ff
CODE_TIME = {"tt": 4e-9, "ss": 5e-9, "ff": 3e-9}
# Every code step kicks dly's duty loops, which settle over 15 to 35 ns, so during the sweep
# clkb's offset is up to 8 ps from where it settles. Code 31 therefore holds after the sweep,
# and clkb's offset and clk's duty are taken over the last SETTLED_WINDOW. Settled, the offset
# is the same at every code within 0.3 ps. At tt and ff it lies within 0.2 ps of its value
# 30 ns after the sweep from 15 ns on, while at ss it still moves by up to 0.6 ps after 20 ns.
SETTLE_TIME = {"tt": 20e-9, "ss": 40e-9, "ff": 20e-9}
SETTLED_WINDOW = 10e-9
# The clock path deck holds its data pads at 25 mV so that the slicers decide the same way
# every cycle. The receive session's .ac and .noise are taken at the threshold, 0 V.
STATIC_DATA = 0.025
REST_CLOCK = 0.26


# dly's duty loop integrators, tune and tuneb, where they settle at code 0 with the clock running
DUTY_START = {"tt": (0.635, 0.55), "ss": (0.556, 0.754), "ff": (0.745, 0.575)}


def duty_start(spec, instance, release, levels=DUTY_START):
    """dly's integrators held at levels, tune and tuneb by corner, and their sense nodes at
    vdd/2 until release; the clock must reach dly before then"""
    if spec["name"] not in levels:
        raise ValueError(f"no settled duty loop levels for corner {spec['name']}")
    tune, tuneb = levels[spec["name"]]
    text = f"""
* duty loops held until {release * 1e9:g} ns
* While the clock is stopped the integrators run to their clamps within a few ns, so an .ic
* alone is lost before the first edge. A 10 ohm conductance that fades out over 10 ps holds
* them until the clock runs; a hysteretic switch there broke the operating point at ff.
vtune_held tune_held 0 dc {tune:.4g}
vtuneb_held tuneb_held 0 dc {tuneb:.4g}
vsense_held sense_held 0 dc {spec["vdd"] / 2:.4g}
"""
    hold = f"0.1 * max(0, min(1, ({release + 10e-12:.6g} - time) / 1e-11))"
    for node, held in (("tune", "tune_held"), ("tuneb", "tuneb_held"), ("sclk", "sense_held"),
                       ("sclkb", "sense_held")):
        text += (f"b{node}_hold {instance}.{node} 0 "
                 f"i = {hold} * (v({instance}.{node}) - v({held}))\n")
    return text


def clock_lane(stop, vdd, setting=CLOCK_LANE):
    """the clock lane's txdrv on a 1 GHz 1010 from 50 ohm sources with 50 ps edges, through
    the long route to the clock receiver's pads ckp and ckn; its fourth pulse is left out"""
    start = CLOCK_START - CLOCK_LEAD
    periods = int(np.ceil((stop - start) / 1e-9))
    levels = [1, 0] * 3 + [0, 0] + [1, 0] * periods
    text = f".include {ROOT / 'channel' / ROUTE_INCLUDES['long']}\n"
    for name, low, high in (("cdp", 0.0, vdd), ("cdn", vdd, 0.0)):
        text += (f"v{name} {name}_src 0 pwl({pwl_text([0] + levels, start - UI, UI, low, high)})\n"
                 f"r{name} {name}_src {name} 50\n")
    for name, level in setting.controls.items():
        text += static(f"c{name}", f"c{name}", level, vdd)
    text += f"""iibtxc vdd_ref ibtxc dc 50u
xtxc cdp cdn cisel1 cisel0 cpce cen ibtxc ctxp ctxn vdd 0 txdrv
xroutec ctxp ctxn ckp ckn route_long
"""
    return text


def code_time(spec):
    if spec["name"] not in CODE_TIME:
        raise ValueError(f"no code time for corner {spec['name']}")
    return CODE_TIME[spec["name"]]


def settled_window(spec):
    start = CODE_START + CODES * code_time(spec) + SETTLE_TIME[spec["name"]]
    return start, start + SETTLED_WINDOW


def code_source(bit, vdd, period):
    levels = [(code >> bit) & 1 for code in range(CODES)]
    return (f"vcode{bit} code{bit}_src 0 pwl({pwl_text(levels, CODE_START, period, 0.0, vdd)})\n"
            f"rcode{bit} code{bit}_src code{bit} 50\n")


def receiver_ac_deck(spec, raw_prefix):
    """the lane receiver and a clock lane receiver driven at their pads from one source, for
    .ac and .noise; the clock, the codes and rstn sit where the clock path deck starts"""
    vdd = spec["vdd"]
    text = header("alavek receiver .ac and .noise", spec, ("lane_rx", "clock_rx")) + SPINE
    text += f"vdd vdd 0 dc {vdd}\nvref vdd_ref 0 dc {vdd}\n"
    for name in ("ibclk_pre", "ibclk", "ibrx", "ibac_pre", "ibac"):
        text += f"i{name} vdd_ref {name} dc 50u\n"
    text += f"""
* data pads: one source drives both through 50 ohm and serves as the noise input
vcm cm 0 dc 0.9
vin srcp cm dc 0 ac 0.5
einn srcn cm srcp cm -1
rsrcp srcp inp 50
rsrcn srcn inn 50
vmip inp padp 0
vmin inn padn 0

* a clock lane receiver on the same source for the clock preamp's .ac, because the running
* one sits at a full input swing; its output drives no spine
rsrccp srcp ackp 50
rsrccn srcn ackn 50
xacr ackp ackn ibac_pre ibac ackout vdd 0 clock_rx
cackout ackout 0 400f

* the clock lane's receiver and spine at rest, so ckin has the clock path deck's source
"""
    for name, sign in (("ckp", 1), ("ckn", -1)):
        level = 0.9 - sign * REST_CLOCK
        text += f"v{name} {name}_src 0 dc {level:.4g}\nr{name} {name}_src {name} 50\n"
    text += "xckr ckp ckn ibclk_pre ibclk spine vdd 0 clock_rx\n" + spine_text("spine", "vdd")
    for bit in (4, 3, 2, 1, 0):
        text += static(f"code{bit}", f"code{bit}", 0, vdd)
    text += static("rstn", "rstn", 0, vdd)
    text += receiver_under_test("r9")
    saved = ("v(padp) v(padn) v(xrx.outp) v(xrx.outn) i(vmip) i(vmin) "
             "v(ackp) v(ackn) v(xacr.outp) v(xacr.outn)")
    text += f"""
.control
set num_threads=1
set filetype=binary
ac dec 20 10meg 10g
write {raw_prefix}_ac.raw {saved}
noise v(xrx.outp,xrx.outn) vin dec 20 1meg 10g
setplot noise2
let data_onoise = onoise_total
print data_onoise
noise v(xacr.outp,xacr.outn) vin dec 20 1meg 10g
setplot noise4
let clock_onoise = onoise_total
print clock_onoise
quit
.endc
.end
"""
    return text


def receiver_under_test(clock, cell="lane_rx"):
    text = (f"xrx padp padn {clock} code4 code3 code2 code1 code0 rstn ibrx "
            f"qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 ck4e ck4o vdd vdd vdd vdd vdd 0 {cell}\n")
    for pin in ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0", "ck4e", "ck4o"]:
        text += (f"xflop_{pin} 0 {pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 f"cwire_{pin} {pin} 0 8f\n")
    return text


def clock_receiver():
    """lane_rx without its two demultiplexers, which hang on rxdiv's outputs and the slicers'
    and not on clk; each q pin keeps a path to ground"""
    lines = (ROOT / "circuits" / "lane_rx.sp").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("xdmx")]
    if len(lines) - len(kept) != 2 or not lines[0].startswith(".subckt lane_rx "):
        raise ValueError("lane_rx no longer has one .subckt line and two demultiplexers")
    kept[0] = kept[0].replace(".subckt lane_rx ", ".subckt lane_rx_clock ", 1)
    ends = kept.index(".ends lane_rx")
    kept[ends:ends + 1] = [f"rq{pin} {pin} vss 1g" for pin in ("qe3", "qe2", "qe1", "qe0", "qo3",
                                                             "qo2", "qo1", "qo0")]
    kept.append(".ends lane_rx_clock")
    return "\n".join(kept) + "\n"


def clock_path_deck(spec, raw_prefix):
    """the clock lane's receiver and spine into a lane receiver stepping through every code,
    its pads at a small static input"""
    vdd = spec["vdd"]
    period = code_time(spec)
    stop = settled_window(spec)[1] + 0.5e-9
    text = header("alavek clock path", spec, ("clock_rx",)) + SPINE + clock_receiver()
    text += f"vdd vdd 0 dc {vdd}\nvref vdd_ref 0 dc {vdd}\n"
    for name in ("ibclk_pre", "ibclk", "ibrx"):
        text += f"i{name} vdd_ref {name} dc 50u\n"
    text += clock_lane(stop, vdd)
    text += f"""
* data pads
vcm cm 0 dc 0.9
vin srcp cm dc {STATIC_DATA / 2}
einn srcn cm srcp cm -1
rsrcp srcp padp 50
rsrcn srcn padn 50
"""
    for bit in (4, 3, 2, 1, 0):
        text += code_source(bit, vdd, period)
    text += pwl_bits("rstn", "rstn", [0, 1], 0.0, RESET_RELEASE, vdd)
    text += "\nxckr ckp ckn ibclk_pre ibclk spine vdd 0 clock_rx\n" + spine_text("spine", "vdd")
    text += receiver_under_test("r9", "lane_rx_clock")
    text += duty_start(spec, "xrx.xdly", DUTY_RELEASE)
    saved = "v(ckp) v(ckn) v(xckr.outp) v(xckr.outn) v(xrx.clk) v(xrx.clkb)"
    text += f"""
* without the demultiplexers the operating point fails under KLU at ff unless every node
* has a path to ground
.options klu rshunt=1e12

.control
set num_threads=1
set filetype=binary
save {saved}
tran 5p {stop:.6g} 0 10p
write {raw_prefix}_tran.raw {saved}
rusage all
quit
.endc
.end
"""
    return text

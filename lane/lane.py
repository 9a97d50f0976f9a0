import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel, decks, link, receiver  # noqa: E402
from sim import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = measure.UI
WORD = decks.WORD
CLOCK_START = decks.CLOCK_START
LAUNCH_DELAY = decks.LAUNCH_DELAY
RESET_RELEASE = decks.RESET_RELEASE
# dly's duty loops start where they settled in a 132 ns run at the trained code, held until
# the clock has reached dly at every corner (11.3 ns at ss)
DUTY_START = {"tt": (0.6484, 0.4758), "ss": (0.5797, 0.7165), "ff": (0.7800, 0.5033)}
DUTY_RELEASE = 13e-9
# a window that starts before 33 ns finds a pad eye 2 mV smaller at every corner
SETTLE = 35e-9
WORDS = 16
CAPTURE_SETUP = 50e-12
SENT_BITS = 8 * 200

SETTINGS = {"long": link.LONG, "short": link.SHORT}
DATA_BLOCKS = ["ser", "drv", "pre", "slc", "dmx", "div", "dly"]
SLOT_PINS = measure.SLOT_ORDER


def corner():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "dir": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"lane: {missing.args[0]} is not set; run this through signoff")


def lane_deck(spec, sent, code, stop, route, raw, setting=link.LONG):
    vdd = spec["vdd"]
    words = int(np.ceil((stop - CLOCK_START) / WORD)) + 1
    text = decks.header(f"alavek lane, {route} route", spec, ("lane_tx", "lane_rx", "clock_rx"))
    text += f".include {ROOT / 'channel' / (route + '.sp')}\n" + decks.SPINE

    text += "\n* supplies\n"
    for block in DATA_BLOCKS + ["clk", "ref"]:
        text += f"vdd_{block} vdd_{block} 0 dc {vdd}\n"

    text += "\n* host clocks and bias\n"
    text += decks.host_clocks("d", vdd) + decks.host_clocks("c", vdd)
    for name in ("ibtx_data", "ibtx_clk", "ibrx_data", "ibrx_clk", "ibclk"):
        text += f"i{name} vdd_ref {name} dc 50u\n"

    text += "\n* data lane words, launched after each ck4 rising edge\n"
    for bit in range(8):
        levels = [int(sent[8 * word + bit]) for word in range(words)]
        text += decks.pwl_bits(f"d{bit}", f"d{bit}", levels, CLOCK_START + LAUNCH_DELAY, WORD, vdd)
    for bit in range(8):
        text += decks.static(f"c{bit}", f"c{bit}", 1 - bit % 2, vdd)
    for name, level in setting.controls.items():
        text += decks.static(name, name, level, vdd)
    for name, level in decks.CLOCK_LANE.controls.items():
        text += decks.static(f"clock_{name}", f"clock_{name}", level, vdd)
    for bit, level in zip((4, 3, 2, 1, 0), decks.code_bits(code)):
        text += decks.static(f"code{bit}", f"code{bit}", level, vdd)
    text += decks.pwl_bits("rstn", "rstn", [0, 1], 0.0, RESET_RELEASE, vdd)

    data_pins = " ".join(f"d{bit}" for bit in range(8))
    clock_pins = " ".join(f"c{bit}" for bit in range(8))
    text += f"""
* transmitters and routes
xtxd {data_pins} dck1 dck1b dck2 dck2b dck4 dck4b isel1 isel0 pce en ibtx_data txp txn vdd_ser vdd_drv 0 lane_tx
xtxc {clock_pins} cck1 cck1b cck2 cck2b cck4 cck4b clock_isel1 clock_isel0 clock_pce clock_en ibtx_clk tcp tcn
+ vdd_clk vdd_clk 0 lane_tx
xchd txp txn rxp rxn route_{route}
xchc tcp tcn rcp rcn route_{route}

* clock lane receiver and spine, the lane under test at the far end
xckr rcp rcn ibrx_clk ibclk spine vdd_clk 0 clock_rx
"""
    text += decks.spine_text("spine", "vdd_clk")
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
    text += decks.duty_start(spec, "xrx.xdly", DUTY_RELEASE, DUTY_START)
    text += f"""
* KLU halves the CPU time of this deck against the default solver at the same time points
.options klu

.control
set num_threads=1
set filetype=binary
save {' '.join(saved)}
tran 5p {stop:.6g} 0 10p
write {raw} {' '.join(saved)}
rusage all
quit
.endc
.end
"""
    return text


def slicer_phases(vectors, window, vdd):
    """sampling phase of each slicer clock against the data crossings at the slicer input, in
    UI, and the crossings' spread"""
    time = vectors["time"]
    inside = (time >= window[0]) & (time <= window[1])
    data = vectors["v(xrx.outp)"] - vectors["v(xrx.outn)"]
    edges = measure.crossings(time[inside], data[inside], 0.0)
    if edges.size < 8:
        raise measure.MeasureError("too few data crossings at the slicer input")
    crossing, spread = measure.crossing_spread(edges, UI)
    phases = {"spread": spread}
    for name in ("clk", "clkb"):
        rising = measure.crossings(time[inside], vectors[f"v(xrx.{name})"][inside], vdd / 2, +1)
        if rising.size < 4:
            raise measure.MeasureError(f"too few {name} edges at the slicers")
        at = np.angle(np.mean(np.exp(2j * np.pi * rising / UI))) / (2 * np.pi)
        phases[name] = (at - crossing) % 1.0
    return phases


def recovered_slots(vectors, window, vdd):
    """both demuxes sampled just before each ck4e rising edge, in serial bit order"""
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(ck4e)"], vdd / 2, +1)
    edges = edges[(edges >= window[0]) & (edges <= window[1])][:WORDS]
    if edges.size < WORDS:
        raise measure.MeasureError(f"ck4e gave {edges.size} edges, {WORDS} needed")
    slots = []
    for pin in SLOT_PINS:
        level = measure.sample(time, vectors[f"v({pin})"], edges - CAPTURE_SETUP)
        slots.append((level > vdd / 2).astype(np.int8))
    return slots


def phase_error(model, lane):
    """model phase less lane phase for each slicer, wrapped into half a UI; the one of larger
    magnitude, with its sign"""
    return measure.largest_magnitude(measure.wrapped(np.subtract(model, lane)))


def error_pct(model, transistor):
    if not transistor > 0:
        raise measure.MeasureError("transistor eye is shut, so the model cannot be compared with it")
    return 100 * abs(model - transistor) / transistor


def run_model(spec, folder, sweep):
    cases = [("long", link.LONG), ("long", link.LONG_PCE_OFF), ("short", link.SHORT),
             ("short", decks.CLOCK_LANE)]
    if sweep:
        cases += [("short", setting) for setting in decks.ALL_SETTINGS]
    cases = list(dict.fromkeys(cases))
    corner_model = link.characterise(spec, cases, folder)
    routes = {name: channel.fit_route(name) for name in ("long", "short")}

    results = {}
    for route, setting in cases:
        if (route, setting) == ("short", decks.CLOCK_LANE) and not sweep:
            continue
        results[(route, setting)] = link.evaluate(corner_model, setting, routes[route],
                                                  folder / f"train_{route}_{setting.name}")
    long, off, short = (results[("long", link.LONG)], results[("long", link.LONG_PCE_OFF)],
                        results[("short", link.SHORT)])
    save_bathtubs(folder, {"long": long, "short": short})

    front = corner_model.receiver
    steps = corner_model.clock.steps
    print_trained(long)
    print_inputs(corner_model)
    print(f"margin_long_pce_off_ui = {off['margin_ui']:.3f}")
    print(f"margin_short_ui = {short['margin_ui']:.3f}")
    for name, result in (("long_pce_off", off), ("short", short)):
        if result["code"] is not None:
            print(f"code_{name} = {result['code']}")
    for name, result in (("long", long), ("long_pce_off", off)):
        print(f"width_1e12_{name}_ui = {result['width_ui']:.3f}")
        print(f"margin_best_{name}_ui = {result['best_margin_ui']:.3f}")
        if result["best_code"] is not None:
            print(f"code_best_{name} = {result['best_code']}")
    for name, result in (("long_pce_off", off), ("short", short)):
        print(f"pad_eye_{name}_mv = {1e3 * result['eye_height']:.1f}")
        print(f"pad_eye_width_{name}_ui = {result['eye_width_ui']:.3f}")
    print(f"short_current_ma = {link.SHORT.current_ma:g}")
    print(f"short_pce = {link.SHORT.pce}")
    print(f"preamp_gain_vv = {front.dc_gain():.2f}")
    print(f"preamp_noise_mv = {1e3 * front.noise_rms:.3f}")
    print(f"preamp_bandwidth_ghz = {1e-9 * receiver.bandwidth(front):.2f}")
    print(f"code_step_max_ps = {1e12 * steps.max():.1f}")
    print(f"code_step_min_ps = {1e12 * steps.min():.1f}")
    if long["trained"] is not None:
        print(f"bringup_word_clocks_long = {long['trained']['bringup_word_clocks']}")
    if sweep:
        for setting in decks.ALL_SETTINGS:
            result = results[("short", setting)]
            print(f"margin_short_{setting.name}_ui = {result['margin_ui']:.3f}")
            print(f"pad_eye_short_{setting.name}_mv = {1e3 * result['eye_height']:.1f}")


def save_bathtubs(folder, results):
    """bathtubs for model/plot.py; a shut eye has none"""
    saved = {}
    for name, result in results.items():
        if result["bathtub"] is None:
            continue
        saved[f"{name}_phase"], saved[f"{name}_rate"] = result["bathtub"]
        if result["phases"] is not None:
            saved[f"{name}_samples"] = np.array(result["phases"])
        saved[f"{name}_margin"] = np.array(result["margin_ui"])
    np.savez(folder / "bathtub.npz", **saved)


def suffix(route):
    """figures of the long route keep their plain names, the short route's carry _short"""
    return "" if route == "long" else f"_{route}"


def run_lane_model(spec, folder, routes):
    """the model at each route's one setting, which gives the lane its code and the eye that
    it is compared with; the clock lane runs at its own setting on every route"""
    cases = [(route, SETTINGS[route]) for route in routes]
    cases += [(route, decks.CLOCK_LANE) for route in routes]
    corner_model = link.characterise(spec, cases, folder)
    trained = {}
    for route in routes:
        setting = SETTINGS[route]
        result = link.evaluate(corner_model, setting, channel.fit_route(route),
                               folder / f"train_{route}_{setting.name}")
        print_trained(result, route, suffix(route))
        print_inputs(corner_model, route, suffix(route))
        if result["code"] is None:
            raise measure.MeasureError(f"the model's eye on the {route} route is shut, so rx_logic "
                                       "has no code for the transistor lane")
        trained[route] = result
    return trained


def print_trained(trained, route="long", tag=""):
    print(f"margin_{route}_ui = {trained['margin_ui']:.3f}")
    print(f"pad_eye_height{tag}_mv = {1e3 * trained['eye_height']:.1f}")
    print(f"pad_eye_width{tag}_ui = {trained['eye_width_ui']:.3f}")
    if trained["code"] is not None:
        print(f"code_{route} = {trained['code']}")
        print(f"model_phase_even{tag}_ui = {trained['phases'][0]:.3f}")
        print(f"model_phase_odd{tag}_ui = {trained['phases'][1]:.3f}")
    if trained["spread_ui"] is not None:
        print(f"model_crossing_spread{tag}_ui = {trained['spread_ui']:.3f}")
    print(f"model_jitter{tag}_ps = {1e12 * trained['jitter_rms']:.2f}")


def print_inputs(corner_model, route="long", tag=""):
    """the model inputs that come from this corner's runs"""
    clock = corner_model.clock
    slicer = corner_model.slicers[(route, SETTINGS[route])]
    print(f"slicer_swing{tag}_mv = {1e3 * slicer.swing / 2:.1f}")
    if tag:
        return
    print(f"clock_pad_swing_mv = {1e3 * clock.pad_swing:.1f}")
    print(f"clock_pad_slope_v_per_ns = {1e-9 * clock.pad_slope:.2f}")
    print(f"clock_receive_delay_ps = {1e12 * clock.receive_delay:.1f}")
    print(f"clock_input_slope_v_per_ns = {1e-9 * clock.input_slope:.2f}")
    print(f"clock_preamp_noise_mv = {1e3 * corner_model.receiver.clock_noise_rms:.3f}")
    print(f"clock_noise_jitter_ps = "
          f"{1e12 * link.clock_jitter(corner_model.receiver.clock_noise_rms, clock.input_slope):.3f}")
    print(f"slicer_aperture_ps = {1e12 * corner_model.aperture():.1f}")


def simulate_lane(spec, folder, code, seed, route):
    sent = measure.prbs7(SENT_BITS, seed=seed)
    stop = SETTLE + (WORDS + 1) * WORD
    name = "lane" + suffix(route)
    spice.run(lane_deck(spec, sent, code, stop, route, f"{name}.raw", SETTINGS[route]), folder, name)
    return sent, stop, folder / f"{name}.raw"


def measure_lane(spec, simulated, code, model, tag):
    sent, stop, raw = simulated
    vectors = spice.read_raw(raw)
    time = vectors["time"]
    window = (SETTLE, stop - WORD)

    slots = recovered_slots(vectors, (SETTLE, stop), spec["vdd"])
    compared = measure.compare_slots(slots, sent)
    print(f"deskew_code{tag} = {code}")
    print(f"bit_errors{tag} = {compared['bit_errors']}")
    print(f"bits{tag} = {compared['bits']}")
    print(f"first_bit_compared{tag} = {compared['base']}")

    pad = vectors["v(rxp)"] - vectors["v(rxn)"]
    eye = measure.pad_eye(time, pad, sent, CLOCK_START, window)
    print(f"eye_height{tag}_mv = {1e3 * eye['eye_height']:.1f}")
    print(f"eye_width{tag}_ui = {eye['eye_width_ui']:.3f}")
    print(f"eye_height_error{tag}_pct = {error_pct(model['eye_height'], eye['eye_height']):.1f}")
    print(f"eye_width_error{tag}_pct = {error_pct(model['eye_width_ui'], eye['eye_width_ui']):.1f}")

    phases = slicer_phases(vectors, window, spec["vdd"])
    print(f"sample_phase_even{tag}_ui = {phases['clk']:.3f}")
    print(f"sample_phase_odd{tag}_ui = {phases['clkb']:.3f}")
    print(f"sample_phase_error{tag}_ui = "
          f"{phase_error(model['phases'], (phases['clk'], phases['clkb'])):.3f}")
    print(f"crossing_spread{tag}_ui = {phases['spread']:.3f}")

    # energy last, so that a block's figure cannot hold back the bits and the eye
    energy = {block: measure.energy_per_bit(time, spec["vdd"], -vectors[f"i(vdd_{block})"], window)
              for block in DATA_BLOCKS}
    duty = [measure.duty_error(time, vectors[f"v(xrx.{name})"], spec["vdd"] / 2, window)
            for name in ("clk", "clkb")]
    for block, value in energy.items():
        print(f"energy_{block}{tag}_pj = {1e12 * value:.3f}")
    print(f"energy_pj_per_bit{tag} = {1e12 * sum(energy.values()):.3f}")
    print(f"clock_duty_error{tag}_pct = {100 * measure.largest_magnitude(duty):.2f}")


def run_lanes(spec, folder, trained, seed):
    """the transistor lane of every route side by side, each measured and printed in turn,
    the long route first"""
    with ThreadPoolExecutor(max_workers=link.sessions()) as pool:
        runs = {route: pool.submit(simulate_lane, spec, folder, result["code"], seed, route)
                for route, result in trained.items()}
        for route, run in runs.items():
            measure_lane(spec, run.result(), trained[route]["code"], trained[route], suffix(route))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model and lane benches of one corner")
    parser.add_argument("bench", choices=("model", "lane"))
    parser.add_argument("--data-seed", type=int, default=0x7F,
                        help="PRBS7 seed of the data sent in the transistor lane after training")
    parser.add_argument("--short-at", action="append", default=[], metavar="CORNER",
                        help="corner at which the lane bench runs the short route's transistor "
                             "lane as well, at that route's own setting")
    arguments = parser.parse_args(argv)
    spec = corner()
    folder = spec["dir"]
    sweep = os.environ.get("ALAVEK_SHORT_SWEEP") == "1"

    start = clock.monotonic()
    if arguments.bench == "model":
        run_model(spec, folder, sweep)
        print(f"model_seconds = {clock.monotonic() - start:.0f}")
        return
    routes = ["long"] + (["short"] if spec["name"] in arguments.short_at else [])
    trained = run_lane_model(spec, folder, routes)
    print(f"model_seconds = {clock.monotonic() - start:.0f}")
    run_lanes(spec, folder, trained, arguments.data_seed)
    print(f"bench_seconds = {clock.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, RuntimeError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)

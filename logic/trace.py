import argparse
import io
import json
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

from logic import model, run, sim
from logic.cases import STATUS_SETTLE, TT, Record, spread, summary
from logic.registers import CLOCK_FAIL, STATES, TRACK, state_name
from logic.sim import WORD_NS, counter

ROOT = Path(__file__).resolve().parent.parent
FIGURE = ROOT / "doc" / "training_trace.png"
STUCK = 5
TRACE_LIMIT = 8000
TAIL_WORDS = 200
CLOCK_WAIT = STATES.index("CLOCK_WAIT")


class TraceError(RuntimeError):
    pass


def setup():
    return {"lane": TT, "skew_ps": spread(1), "refclk_ppm": 37, "refclk_phase_ps": 3217, "stuck_low": [STUCK]}


def state_now(dut):
    # STATE as rx_regs forms it, but with the sequencer's state taken ahead of its handshake
    # to refclk, which trails by 10 to 17 word clocks, so that the steps line up with the codes
    phase, state = dut.rx.regs.phase.value, dut.rx.sequencer.state.value
    if not (phase.is_resolvable and state.is_resolvable):
        raise sim.Unreadable(f"watchdog phase {phase}, sequencer state {state}")
    return {0: 0, 1: CLOCK_WAIT, 2: int(state), 3: CLOCK_FAIL}[int(phase)]


@cocotb.test()
async def trace(dut):
    record = Record("trace")
    words, states, codes = [], [], []
    try:
        await sim.power_up(dut, setup())
        up_at = None

        # sample mid-cycle, after every rising-edge update has settled
        for _ in range(TRACE_LIMIT):
            await FallingEdge(dut.clk_word)
            words.append(counter(dut, "rx_words"))
            states.append(state_now(dut))
            codes.append(sim.codes(dut))
            if up_at is None and sim.link_is_up(dut):
                up_at = len(words)
            if up_at is not None and len(words) - up_at >= TAIL_WORDS:
                break

        await Timer(STATUS_SETTLE * WORD_NS, unit="ns")
        status = await sim.status(dut)
        record.note(summary(status))
        record.expect(up_at is not None and status["state"] == TRACK,
                      f"no TRACK within {TRACE_LIMIT} word clocks: {summary(status)}")
        record.figures.update({"bringup_words": status["bringup_words"], "spare": status["spare"],
                               "failed": status["failed"]})
    except sim.Unreadable as error:
        record.expect(False, f"read failed: {error}")
    record.figures.update({"words": words, "states": states, "codes": codes})
    record.save()


def read_trace(path):
    """Load and check a trace written by the simulator run."""
    try:
        record = json.loads(Path(path).read_text())
        figures = record["figures"]
        words, states, codes = figures["words"], figures["states"], figures["codes"]
        bringup = figures["bringup_words"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TraceError(f"trace {path} unreadable: {error}") from None

    if not all(isinstance(items, list) for items in (words, states, codes)):
        raise TraceError(f"trace {path} holds no lists of words, states and codes")
    if not words or not len(words) == len(states) == len(codes):
        raise TraceError(f"trace {path} has {len(words)} words, {len(states)} states and {len(codes)} code rows")
    if any(not isinstance(word, int) for word in words) or any(b <= a for a, b in zip(words, words[1:])):
        raise TraceError(f"trace {path} has word clocks out of order")
    if any(not isinstance(state, int) or not 0 <= state < len(STATES) for state in states):
        raise TraceError(f"trace {path} holds an unknown state")
    for row in codes:
        if (not isinstance(row, list) or len(row) != model.LANES
                or any(not isinstance(code, int) or not 0 <= code < model.CODES for code in row)):
            raise TraceError(f"trace {path} holds a garbled code row: {row}")
    if not isinstance(bringup, int) or bringup <= 0:
        raise TraceError(f"trace {path} has BRINGUP_WORDS {bringup}")
    return {"words": words, "states": states, "codes": codes, "bringup_words": bringup,
            "spare": figures.get("spare"), "failed": figures.get("failed", [])}


def steps(words, states):
    """Spans of equal state as (name, first word, last word), in order."""
    spans = []
    for word, state in zip(words, states):
        name = state_name(state)
        if spans and spans[-1][0] == name:
            spans[-1][2] = word
        else:
            spans.append([name, word, word])
    return [tuple(span) for span in spans]


def lane_name(lane):
    if lane == model.SPARE:
        return "spare"
    if lane == STUCK:
        return f"{lane} (stuck)"
    return str(lane)


def draw(trace, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image, PngImagePlugin

    words = trace["words"]
    spans = steps(words, trace["states"])
    order = list(dict.fromkeys(name for name, _, _ in spans))
    colours = pyplot.get_cmap("turbo")

    figure, (axes, strip) = pyplot.subplots(2, 1, sharex=True, figsize=(7.6, 5.2), dpi=90,
                                             gridspec_kw={"height_ratios": (3, 1)})
    for lane in range(model.LANES):
        series = [row[lane] for row in trace["codes"]]
        if lane == model.SPARE:
            style = {"color": "black", "linewidth": 1.4, "linestyle": "--", "label": "spare (16)"}
        elif lane == STUCK:
            style = {"color": "tab:red", "linewidth": 1.4, "label": f"lane {STUCK}, stuck at 0"}
        else:
            style = {"color": colours(lane / (model.LANES - 1) * 0.9), "linewidth": 0.8, "alpha": 0.8}
        axes.step(words, series, where="post", **style)
    for _, first, _ in spans[1:]:
        axes.axvline(first, color="grey", linewidth=0.5, alpha=0.6)
        strip.axvline(first, color="grey", linewidth=0.5, alpha=0.6)
    settled = {}
    for lane, code in enumerate(trace["codes"][-1]):
        settled.setdefault(code, []).append(lane_name(lane))
    for code, names in settled.items():
        axes.annotate(", ".join(names), (1.01, code), xycoords=("axes fraction", "data"), va="center",
                      fontsize=6.5)
    axes.set_ylabel("lane_code")
    axes.set_ylim(-1, model.CODES)
    axes.set_yticks(range(0, model.CODES, 4))
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", framealpha=0.9)
    axes.set_title(f"rx_logic bring-up, logic bench lane model at tt (a model, not transistors)\n"
                   f"clean-case skews with lane {STUCK} stuck at 0, lanes named by their code in TRACK",
                   fontsize=9)

    strip.step(words, [order.index(state_name(state)) for state in trace["states"]], where="post",
               color="black", linewidth=1.2)
    strip.set_yticks(range(len(order)))
    strip.set_yticklabels(order, fontsize=7)
    strip.set_ylim(-0.5, len(order) - 0.5)
    strip.set_ylabel("STATE", fontsize=8)
    strip.set_xlabel("rx word clocks since por_n released")
    strip.set_xlim(words[0], words[-1])
    strip.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()

    # a 64-colour palette keeps the committed figure small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot.close(figure)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "logic/trace.py (make training-trace)")
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True, pnginfo=text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.trace")
    parser.add_argument("--out", type=Path, default=FIGURE, help=f"figure, default {FIGURE.relative_to(ROOT)}")
    parser.add_argument("--workdir", help="work folder, default $SIGNOFF_DIR/trace or a new temporary one")
    options = parser.parse_args(argv)

    workdir = run.work_folder(options.workdir, "trace")
    print(f"work folder {workdir}")

    try:
        image = run.build(workdir)
    except run.SimulatorError as error:
        print(f"build failed: {error}")
        return 2
    record = run.run_case(image, workdir, "trace", {"COCOTB_TEST_MODULES": "logic.trace"})
    if record["verdict"] != "pass":
        print(f"trace run {record['verdict']}: {record['detail']}")
        return 1
    trace = read_trace(workdir / "trace" / "result.json")

    draw(trace, options.out)
    for name, first, last in steps(trace["words"], trace["states"]):
        print(f"{name:<10} word clocks {first} to {last}")
    print(f"codes in TRACK {trace['codes'][-1]}")
    print(f"failed lanes {trace['failed']}, SPARE 0x{trace['spare']:02x}")
    print(f"bringup_word_clocks = {trace['bringup_words']}")
    print(f"figure {options.out} ({options.out.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

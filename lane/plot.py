import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lane import lane  # noqa: E402
from model.plot import save_small  # noqa: E402
from sim import measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="pad eye of a lane run")
    parser.add_argument("run", type=Path, help="the lane bench's run folder, holding lane.raw")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--data-seed", type=int, default=0x7F)
    arguments = parser.parse_args()

    vectors = spice.read_raw(arguments.run / "lane.raw")
    time = vectors["time"]
    pad = vectors["v(rxp)"] - vectors["v(rxn)"]
    stop = lane.SETTLE + (lane.WORDS + 2) * lane.WORD
    window = (lane.SETTLE, stop - lane.WORD)
    sent = measure.prbs7(lane.SENT_BITS, seed=arguments.data_seed)
    eye = measure.pad_eye(time, pad, sent, lane.CLOCK_START, window)

    ui = measure.UI
    first = int(np.ceil((window[0] - lane.CLOCK_START) / ui - eye["boundary_ui"]))
    last = int(np.floor((window[1] - lane.CLOCK_START) / ui - eye["boundary_ui"])) - 2
    phase = np.linspace(-0.5, 1.5, 401)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    for index in range(first, last):
        origin = lane.CLOCK_START + (index + eye["boundary_ui"]) * ui
        trace = measure.sample(time, pad, origin + phase * ui)
        axes.plot(phase, 1e3 * trace, color="tab:blue", linewidth=0.4)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("padp - padn (mV)")
    axes.set_title(arguments.title or f"height {1e3 * eye['eye_height']:.0f} mV, "
                   f"width {eye['eye_width_ui']:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_small(figure, arguments.output)


if __name__ == "__main__":
    main()

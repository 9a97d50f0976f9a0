import argparse
import io
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402


def save_small(figure, path):
    """8-bit palette PNG, a fraction of matplotlib's own size"""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=32)
    image.save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="bathtubs of a model bench run")
    parser.add_argument("run", type=Path, help="the model bench's run folder, holding bathtub.npz")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    data = np.load(arguments.run / "bathtub.npz")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    drawn = 0
    for route, colour in (("long", "tab:blue"), ("short", "tab:orange")):
        # a shut eye has no bathtub, and no sampling phases where no code was trained
        if f"{route}_phase" not in data:
            continue
        phase, rate = data[f"{route}_phase"], data[f"{route}_rate"]
        axes.semilogy(phase, np.maximum(rate, 1e-30), color=colour,
                      label=f"{route} route, margin {float(data[f'{route}_margin']):.2f} UI")
        drawn += 1
        for sample in data[f"{route}_samples"] if f"{route}_samples" in data else []:
            axes.axvline(sample, color=colour, linewidth=0.6, linestyle="--")
    if not drawn:
        raise SystemExit(f"plot: {arguments.run / 'bathtub.npz'} holds no bathtub")
    axes.axhline(1e-12, color="black", linewidth=0.6)
    axes.set_ylim(1e-30, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling phase after the data crossing (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=7, loc="lower center")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_small(figure, arguments.output)


if __name__ == "__main__":
    main()

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim.measure import MeasureError  # noqa: E402
from model.decks import ALL_SETTINGS  # noqa: E402

CORNERS = ("tt", "ss", "ff")
MARGIN_MIN_UI = 0.3
RECEIVER_TESTED_MV = 80.0
EYE_FLOOR_MV = 1.2 * RECEIVER_TESTED_MV
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def choose(figures):
    """lowest current, pre-charge off before on, whose short-route margin holds at every
    corner and whose worst pad eye stays 20% above the receiver's tested level.

    figures: corner -> {figure name: value}, as the model bench prints them in its sweep"""
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise MeasureError(f"no sweep figures for {', '.join(missing)}")
    rows = []
    for setting in sorted(ALL_SETTINGS, key=lambda item: (item.current_ma, item.pce)):
        try:
            margins = [figures[corner][f"margin_short_{setting.name}_ui"] for corner in CORNERS]
            eyes = [figures[corner][f"pad_eye_short_{setting.name}_mv"] for corner in CORNERS]
        except KeyError as name:
            raise MeasureError(f"sweep lacks {name.args[0]}")
        rows.append((setting, min(margins), min(eyes)))
    for setting, margin, eye in rows:
        if margin >= MARGIN_MIN_UI and eye >= EYE_FLOOR_MV:
            return setting, rows
    return None, rows


def sweep(corner):
    """the model bench at one corner with every setting; figures from its own log, because
    signoff's summary line shortens a long list"""
    environment = dict(os.environ, ALAVEK_SHORT_SWEEP="1")
    out = Path("build/signoff") / f"short_setting_{corner}"
    done = subprocess.run(["signoff", "sim", "signoff/alavek.toml", "model", "--corner", corner,
                           "--out", str(out)], capture_output=True, text=True, env=environment)
    log = out / "spec" / "model" / corner / "command.log"
    if done.returncode != 0 or not log.is_file():
        raise MeasureError(f"model sweep at {corner} failed:\n{done.stdout}\n{done.stderr}")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def main():
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        figures = dict(zip(CORNERS, pool.map(sweep, CORNERS)))
    chosen, rows = choose(figures)
    print("| Setting | Worst margin (UI) | Worst pad eye (mV) |")
    print("|---|---|---|")
    for setting, margin, eye in rows:
        print(f"| {setting.current_ma:g} mA, pre-charge {'on' if setting.pce else 'off'} | "
              f"{margin:.3f} | {eye:.1f} |")
    if chosen is None:
        print("short-setting: no setting holds the margin and the pad eye at every corner")
        return 1
    print(f"short-setting: {chosen.current_ma:g} mA, pre-charge {'on' if chosen.pce else 'off'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

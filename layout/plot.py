import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/txdrv.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/txdrv_layout.png"
    if not gds.exists():
        raise SystemExit(f"plot: no layout at {gds}; run make layout first")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    if colours.exists():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 900, 820)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main()

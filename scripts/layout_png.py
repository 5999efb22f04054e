#!/usr/bin/env python3
# Layout picture of the drawn core

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="draw a GDS into a PNG with the kit's layer colours")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/capmon_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/layout_core.png"))
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=1100)
    args = parser.parse_args()

    # Check the inputs first, since a view of a missing file is simply blank
    for path in (Path(args.gds), LAYERS):
        if not path.is_file():
            sys.exit(f"layout_png: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.out, args.width, args.height)
    print(f"layout_png: wrote {args.out} from {args.gds}", flush=True)


if __name__ == "__main__":
    main()

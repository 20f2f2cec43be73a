#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    routed fujor_logic drawn from its final GDS
# ----------------------------------------------------------------------------
"""Draw the routed logic block from 6_final.gds with the klayout module.

Run with the Python that carries klayout ($PYTHON_EXE), for example
    $PYTHON_EXE tools/plot_layout.py build/flow/work/results/asap7/fujor_logic/base/6_final.gds
which writes doc/plots/logic_layout.png.
"""

import argparse
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: the klayout module is missing (run with $PYTHON_EXE)")

ROOT = Path(__file__).resolve().parent.parent

# Routing layers of the ASAP7 GDS map, bottom first, and their colours
METALS = [
    ("M1", "19/0", 0x9a9a9a),
    ("M2", "20/0", 0x3b6fd8),
    ("M3", "30/0", 0x2fa84f),
    ("M4", "40/0", 0xd8453b),
    ("M5", "50/0", 0xe09a20),
    ("M6", "60/0", 0x8e44ad),
    ("M7", "70/0", 0x17a2b8),
]
DIE_AREA = "235/5"


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic block from its GDS.")
    parser.add_argument("gds", type=Path, help="6_final.gds of the flow")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "logic_layout.png")
    parser.add_argument("--pixels", type=int, default=720, help="width and height of the image")
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"plot_layout: no GDS at {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")

    # Metal only
    view.clear_layers()
    for name, source, colour in METALS + [("die", DIE_AREA, 0x000000)]:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{source}@1"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 1 if name == "die" else 0
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)

    view.max_hier()
    view.zoom_fit()

    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.pixels, args.pixels)
    if not args.output.is_file():
        sys.exit(f"plot_layout: {args.output} was not written")
    print(f"plot_layout: wrote {args.output} ({args.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

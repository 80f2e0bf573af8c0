"""Draws a layout (GDS) to a small PNG with KLayout, in the kit's layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py LAYOUT.gds OUT.png [--label TEXT] [--width PX]
The GDS is a build product (make layout); the PNG is the committed picture of it.
"""
import argparse
import os
import sys
from pathlib import Path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--label", default="")
    ap.add_argument("--width", type=int, default=640)
    args = ap.parse_args(argv)
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError:
        sys.exit("plot_layout: no klayout module in this Python (run it with $PYTHON_EXE)")
    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout {gds} (make layout first)")
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        sys.exit(f"plot_layout: the kit's layer properties {lyp} are missing (is PDK_ROOT set?)")
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} has an empty top cell")
    height = max(200, int(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if args.label:
        # the label as a text on a layer of its own above the cell
        lay = layout.layer(kdb.LayerInfo(255, 0, "label"))
        top.shapes(lay).insert(kdb.DText(args.label, kdb.DTrans(box.left, box.top + 0.02 * box.height())))
        view.add_missing_layers()
        view.zoom_fit()
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height} px) from {gds}, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

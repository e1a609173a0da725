# Layout pictures
# This script writes the layout pictures in doc/ from the GDS files that make
# gds builds. The PNGs are committed and are made anew only by this script.
import argparse
import os
import pathlib
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: the klayout module is missing, run this script with $PYTHON_EXE")

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# layers that would hide the devices under them
HIDDEN = {(126, 0), (134, 0), (8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2), (134, 2)}


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a small PNG.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=900, help="largest width in pixels")
    parser.add_argument("--height", type=int, default=450, help="largest height in pixels")
    args = parser.parse_args()

    # Load the layout
    if not args.gds.is_file():
        sys.exit(f"plot_layout: {args.gds} does not exist")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout: {LAYER_PROPERTIES} does not exist")
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide the top metals and pin marks
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()

    # Write a picture of the cell's aspect within both bounds
    box = view.active_cellview().cell.dbbox()
    scale = min(args.width / box.width(), args.height / box.height())
    width = round(scale * box.width())
    height = max(200, round(scale * box.height()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), width, height)
    print(f"plot_layout: wrote {args.png} ({width} x {height}, {args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

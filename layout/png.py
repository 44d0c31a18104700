# Layout picture for the documents
import argparse
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers worth seeing at block scale, as layer/datatype
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main():
    parser = argparse.ArgumentParser(description="Draw a block's GDS as a PNG")
    parser.add_argument("cell")
    parser.add_argument("--size", type=int, default=700, help="longer side in pixels")
    args = parser.parse_args()
    gds = ROOT / "build" / "gds" / f"{args.cell}.gds"
    out = ROOT / "doc" / "img" / f"{args.cell}_layout.png"

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide the implants, markers and cuts
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = f"{node.source_layer}/{node.source_datatype}"
        node.visible = source in SHOWN
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.width() >= box.height():
        width, height = args.size, max(1, int(args.size * box.height() / box.width()))
    else:
        width, height = max(1, int(args.size * box.width() / box.height())), args.size
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    print(f"{args.cell}: {width} x {height} px, {out.stat().st_size // 1024} kB in {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

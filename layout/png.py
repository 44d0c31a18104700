# Layout picture for the documents
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers worth seeing at block scale, as layer/datatype
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}

# Names and scale bar of a row of blocks, on a layer the kit does not use
LABEL = "255/0"
GAP_UM = 20.0
LABEL_UM = 7.0
BAR_UM = 50.0


def gds_file(folder, name):
    gds = folder / f"{name}.gds"
    if not gds.is_file():
        sys.exit(f"png.py: {gds} not found, run make layout first")
    return gds


def read_block(folder, name):
    layout = db.Layout()
    layout.read(str(gds_file(folder, name)))
    return layout


def text(layout, string, height_um):
    generator = db.TextGenerator.default_generator()
    return generator.text(string, layout.dbu, height_um / (generator.height() * generator.dbu()))


def row_of_blocks(folder, names):
    """One layout with the blocks side by side, bottoms aligned, each named below."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("_".join(names))
    label = layout.layer(db.LayerInfo(*map(int, LABEL.split("/"))))
    x = 0.0
    for name in names:
        source = read_block(folder, name)
        tops = source.top_cells()
        if len(tops) != 1:
            sys.exit(f"png.py: {name}.gds has {len(tops)} top cells, expected one")
        block = layout.create_cell(name)
        block.copy_tree(tops[0])
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x - box.left, -box.bottom)))

        # Centre the name under the block
        words = text(layout, name, LABEL_UM)
        width = words.bbox().width() * layout.dbu
        shift = db.DTrans(x + (box.width() - width) / 2, -2.2 * LABEL_UM).to_itype(layout.dbu)
        top.shapes(label).insert(words.transformed(shift))
        x += box.width() + GAP_UM

    # Draw a scale bar at the right end, under the last block
    right = x - GAP_UM
    bar = db.DBox(right - BAR_UM, -3.9 * LABEL_UM, right, -3.6 * LABEL_UM)
    top.shapes(label).insert(bar)
    words = text(layout, f"{BAR_UM:g} um", LABEL_UM)
    width = words.bbox().width() * layout.dbu
    shift = db.DTrans(right - BAR_UM - width - LABEL_UM, -4.15 * LABEL_UM).to_itype(layout.dbu)
    top.shapes(label).insert(words.transformed(shift))
    return layout


def main():
    parser = argparse.ArgumentParser(description="Draw a block's GDS as a PNG, or several blocks side by side")
    parser.add_argument("cells", nargs="+", help="one block, or several drawn in a row at one scale")
    parser.add_argument("--size", type=int, default=700, help="longer side in pixels")
    parser.add_argument("--out", type=pathlib.Path, help="PNG to write (default doc/img/CELL_layout.png)")
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "gds",
                        help="folder of the GDS files")
    args = parser.parse_args()
    if len(args.cells) > 1 and args.out is None:
        parser.error("--out is needed for several cells")
    out = (args.out or ROOT / "doc" / "img" / f"{args.cells[0]}_layout.png").resolve()

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    if len(args.cells) == 1:
        view.load_layout(str(gds_file(args.gds, args.cells[0])), True)
    else:
        view.show_layout(row_of_blocks(args.gds, args.cells), True)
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

    # Draw the names and the scale bar in solid black
    if len(args.cells) > 1:
        node = lay.LayerPropertiesNode()
        node.source = LABEL
        node.fill_color = node.frame_color = 0x000000
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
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
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    print(f"{' '.join(args.cells)}: {width} x {height} px, {out.stat().st_size // 1024} kB in {shown}")


if __name__ == "__main__":
    main()

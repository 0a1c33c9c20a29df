# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour and KLayout stipple, drawn bottom to top
# Metals are hatched so that the devices under them stay visible.
LAYERS = [
    ("nwell", 64, 20, 0xe4def4, 0),
    ("diffusion", 65, 20, 0x70c070, 0),
    ("tap", 65, 44, 0xa8b860, 0),
    ("poly", 66, 20, 0xe05050, 0),
    ("poly resistor", 66, 13, 0xf0a0a0, 0),
    ("local interconnect", 67, 20, 0x30a0b0, 5),
    ("metal1", 68, 20, 0x3050d0, 9),
    ("metal2", 69, 20, 0xb030b0, 5),
    ("metal3", 70, 20, 0xd08020, 9),
    ("metal4", 71, 20, 0x606060, 5),
    ("licon", 66, 44, 0x202020, 0),
    ("mcon", 67, 44, 0x202020, 0),
    ("via1", 68, 44, 0x202020, 0),
    ("via2", 69, 44, 0x202020, 0),
]
WIDTH = 720


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 2:
        fail("usage: picture.py LAYOUT.gds PICTURE.png")
    source, target = arguments

    # Read the layout
    if not os.path.isfile(source):
        fail(f"no layout file {source}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{source} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{source}: cell {top.name} is empty")
    print(f"picture: {top.name} is {box.width():.2f} by {box.height():.2f} um")

    # Turn a tall cell on its side, so that the picture is wide
    # The frame is a new top cell holding the original, rotated by 90 degrees when it is taller than wide.
    frame = layout.create_cell(f"{top.name}_picture")
    turned = box.height() > box.width()
    rotation = db.Trans.R90 if turned else db.Trans.R0
    frame.insert(db.CellInstArray(top.cell_index(), db.Trans(rotation, 0, 0)))
    if turned:
        print("picture: drawn turned by 90 degrees")

    # Set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.0")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = frame
    view.clear_layers()
    for name, number, datatype, colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Save the picture
    span = frame.dbbox()
    height = max(120, round(WIDTH * span.height() / span.width()))
    view.save_image(target, WIDTH, height)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        fail(f"no picture written to {target}")
    print(f"picture: wrote {target}, {WIDTH} by {height} px, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main(sys.argv[1:])

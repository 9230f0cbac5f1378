import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600           # default picture width in pixels
MARGIN = 0.03          # share of the cell width left around it
BACKGROUND = "#ffffff"
OUTLINE = "#000000"

# Drawn in this order, so later layers lie over earlier ones.
# (layer, datatype, name, colour, dither pattern)
LAYERS = [
    (64, 20, "nwell", "#b8b8b8", 2),
    (65, 20, "diff", "#2fa32f", 0),
    (65, 44, "tap", "#156b4a", 0),
    (66, 20, "poly", "#d42a2a", 10),
    (66, 13, "poly resistor", "#ff9a1f", 4),
    (66, 44, "licon", "#3a3a3a", 0),
    (67, 20, "li1", "#9a6fd0", 5),
    (67, 44, "mcon", "#3a3a3a", 0),
    (68, 20, "met1", "#2f6fe0", 7),
    (68, 44, "via", "#1c2f80", 0),
    (69, 20, "met2", "#d03fb0", 11),
    (69, 44, "via2", "#70105a", 0),
    (70, 20, "met3", "#1ba6a6", 7),
    (70, 44, "via3", "#0c5050", 0),
    (89, 44, "capm", "#7a5a2a", 4),
    (71, 20, "met4", "#e0a000", 11),
    (71, 44, "via4", "#6a4c00", 0),
    (97, 44, "cap2m", "#7a5a2a", 8),
    (72, 20, "met5", "#7a6a5a", 12),
]


def fail(message):
    sys.stderr.write("floorplan: " + message + "\n")
    sys.exit(1)


def warn(message):
    sys.stderr.write("floorplan: " + message + "\n")


# ARGUMENTS

def arguments():
    parser = argparse.ArgumentParser(
        prog="floorplan.py",
        description="Render a layout cell and its blocks to a PNG.")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("png", metavar="PNG")
    parser.add_argument("--labels", nargs="+", default=[], metavar="INSTANCE=TEXT",
                        help="text for the block of a child cell")
    parser.add_argument("--width", type=int, default=WIDTH, metavar="PIXELS",
                        help=f"picture width, 200 to 4000 (default {WIDTH})")
    options = parser.parse_args()
    if not 200 <= options.width <= 4000:
        fail(f"--width must be 200 to 4000 pixels, not {options.width}")

    labels = {}
    for pair in options.labels:
        name, equals, text = pair.partition("=")
        if not equals or not name or not text:
            fail(f"label \"{pair}\" is not of the form INSTANCE=TEXT")
        labels[name] = text
    options.labels = labels
    return options


def check_paths(options):
    if not os.path.exists(options.gds):
        fail(f"GDS file {options.gds} does not exist")
    if not os.path.isfile(options.gds):
        fail(f"GDS path {options.gds} is not a file")
    if not os.access(options.gds, os.R_OK):
        fail(f"GDS file {options.gds} cannot be read")

    if not options.png.lower().endswith(".png"):
        fail(f"picture path {options.png} does not end in .png")
    folder = os.path.dirname(os.path.abspath(options.png))
    if not os.path.isdir(folder):
        fail(f"folder {folder} for the picture does not exist")
    if os.path.isdir(options.png):
        fail(f"picture path {options.png} is a folder")
    if os.path.exists(options.png) and os.path.samefile(options.png, options.gds):
        fail(f"picture path {options.png} is the GDS file itself")


# LAYOUT

def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read GDS file {path}: {error}")
    if layout.cells() == 0:
        fail(f"GDS file {path} contains no cells")
    return layout


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        fail(f"cell {name} is not in {path}, which has: {' '.join(names)}")
    return cell


def blocks(cell):
    found = []
    for instance in cell.each_inst():
        found.append((instance.cell.name, instance.dbbox()))
    return found


# DRAWING

def text_region(layout, text, height):
    generator = db.TextGenerator.default_generator()
    scale = height / (generator.height() * generator.dbu())
    return generator.text(text, layout.dbu, scale)


def place(region, layout, centre):
    box = region.bbox().to_dtype(layout.dbu)
    shift = centre - box.center()
    return region.moved(db.Vector(round(shift.x / layout.dbu), round(shift.y / layout.dbu)))


def fitted_label(layout, text, box, height):
    region = text_region(layout, text, height)
    width = region.bbox().width() * layout.dbu
    if width > 0.9 * box.width():
        region = text_region(layout, text, height * 0.9 * box.width() / width)
    return place(region, layout, box.center())


def scale_length(width):
    target = width / 5
    step = 10 ** math.floor(math.log10(target))
    for factor in (5, 2, 1):
        if factor * step <= target:
            return factor * step
    return step


def annotate(layout, cell, found, labels, extent, text_height):
    outline = layout.layer(db.LayerInfo("floorplan_outline"))
    plate = layout.layer(db.LayerInfo("floorplan_plate"))
    lettering = layout.layer(db.LayerInfo("floorplan_text"))

    # block outlines and names
    for name, box in found:
        cell.shapes(outline).insert(box)
        text = labels.get(name, name)
        region = fitted_label(layout, text, box, text_height)
        cell.shapes(lettering).insert(region)
        pad = round(0.25 * text_height / layout.dbu)
        cell.shapes(plate).insert(region.bbox().enlarged(pad, pad))

    # caption and scale bar under the cell
    row = extent.bottom - 2.2 * text_height
    caption = f"{cell.name}  {extent.width():.2f} x {extent.height():.2f} um"
    region = text_region(layout, caption, text_height)
    left = extent.left + region.bbox().width() * layout.dbu / 2
    cell.shapes(lettering).insert(place(region, layout, db.DPoint(left, row)))

    length = scale_length(extent.width())
    bar = db.DBox(extent.right - length, row - 0.2 * text_height,
                  extent.right, row + 0.2 * text_height)
    cell.shapes(lettering).insert(bar)
    region = text_region(layout, f"{length:g} um", text_height)
    label_width = region.bbox().width() * layout.dbu
    centre = db.DPoint(bar.left - 0.6 * text_height - label_width / 2, row)
    cell.shapes(lettering).insert(place(region, layout, centre))

    return outline, plate, lettering, row - 1.2 * text_height


def style_layers(view, layout, outline, plate, lettering):
    for number, datatype, name, colour, dither in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    # annotation layers lie over the layout
    extras = [
        (outline, OUTLINE, 1, 3),
        (plate, BACKGROUND, 0, 0),
        (lettering, OUTLINE, 0, 1),
    ]
    for index, colour, dither, width in extras:
        node = lay.LayerPropertiesNode()
        node.source = layout.get_info(index).name + "@1"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.width = width
        view.insert_layer(view.end_layers(), node)


def render(layout, cell, extras, view_box, png, width, height):
    view = lay.LayoutView()
    for key, value in [
        ("background-color", BACKGROUND),
        ("grid-visible", "false"),
        ("text-visible", "false"),
        ("cell-box-visible", "false"),
    ]:
        view.set_config(key, value)
    # The view takes the layout over and frees it on return, so the caller
    # must not touch the layout or its cells afterwards.
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.clear_layers()
    style_layers(view, layout, *extras)
    view.max_hier_levels = 99
    view.zoom_box(view_box)

    try:
        view.save_image_with_options(png, width, height, 0, 2, 0, view_box, False)
    except RuntimeError as error:
        fail(f"cannot write {png}: {error}")


def main():
    options = arguments()
    check_paths(options)

    layout = read_layout(options.gds)
    cell = find_cell(layout, options.cell, options.gds)

    found = blocks(cell)
    if not found:
        warn(f"cell {cell.name} is flat (no child instances), so no blocks are outlined")
    unknown = sorted(set(options.labels) - {name for name, box in found})
    if unknown:
        present = sorted({name for name, box in found})
        fail(f"--labels names {' '.join(unknown)}, which {'is' if len(unknown) == 1 else 'are'} not "
             f"a child cell of {cell.name} (children: {' '.join(present) or 'none'})")

    extent = cell.dbbox()
    if extent.empty():
        fail(f"cell {cell.name} is empty")

    text_height = extent.width() / 55
    outline, plate, lettering, bottom = annotate(layout, cell, found, options.labels,
                                                extent, text_height)

    margin = MARGIN * extent.width()
    view_box = db.DBox(extent.left - margin, bottom - margin,
                       extent.right + margin, extent.top + margin)
    height = round(options.width * view_box.height() / view_box.width())
    render(layout, cell, (outline, plate, lettering), view_box, options.png, options.width, height)
    print(f"{options.png}: {options.cell}, {extent.width():.2f} x {extent.height():.2f} um, "
          f"{len(found)} blocks, {options.width} x {height} px")


if __name__ == "__main__":
    main()

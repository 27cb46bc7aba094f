import os
import re
import sys
from pathlib import Path

from klayout import db, lay

LAYER_FILE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
BOUNDARY = "prBoundary.drawing"
SHOWN = (
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "Metal1.drawing",
    "Via1.drawing",
    "Metal2.drawing",
    "NWell.drawing",
    "pSD.drawing",
    "nSD.drawing",
    "ThickGateOx.drawing",
    "Metal1.text",
    "Metal2.text",
    "TEXT.drawing",
    BOUNDARY,
)
DEFAULT_WIDTH = 800
WIDTHS = range(100, 2001)
MARGIN = 0.06  # of the boundary's larger side
TALLEST = 4 / 3  # picture height over width


class Refusal(Exception):
    pass


def one_line(error):
    text = " ".join(str(error).split())
    return re.sub(r" in \w+\.\w+$", "", text)


def options(values):
    missing = [name for name in ("gds", "cell", "out") if not values.get(name)]
    if missing:
        raise Refusal("missing " + ", ".join("-rd " + name for name in missing))

    text = values.get("width")
    if text is None:
        width = DEFAULT_WIDTH
    else:
        try:
            width = int(text)
        except ValueError:
            raise Refusal(f"width {text!r} is not a whole number of pixels") from None
        if width not in WIDTHS:
            raise Refusal(f"width {width} is outside {WIDTHS.start} to {WIDTHS.stop - 1} pixels")

    return Path(values["gds"]), values["cell"], Path(values["out"]), width


def layer_file(environment):
    root = environment.get("PDK_ROOT")
    if not root:
        raise Refusal("PDK_ROOT is not set, so the kit's layer file cannot be found")
    path = Path(root) / LAYER_FILE
    if not path.is_file():
        raise Refusal(f"{path}: layer file not found")
    return path


def picture_size(box, width):
    aspect = min(box.height() / box.width(), TALLEST)
    return width, round(width * aspect)


def shape_count(cell, layer, box):
    if layer < 0:
        return 0
    region = db.Region(cell.begin_shapes_rec_touching(layer, box))
    texts = db.Texts(cell.begin_shapes_rec_touching(layer, box))
    return region.count() + texts.count()


def render(gds, cell_name, layers, width):
    if not gds.is_file():
        raise Refusal(f"{gds}: GDS file not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")

    # the scale bar without the grid
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")

    # labels in a large outline font, white to read over hatching
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.25")
    view.set_config("text-color", "#ffffff")

    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise Refusal(f"{gds}: {one_line(error)}") from None
    cellview = view.cellview(index)
    layout = cellview.layout()
    if not layout.has_cell(cell_name):
        raise Refusal(f"{gds}: no cell {cell_name}")
    cellview.cell_name = cell_name
    cell = layout.cell(cell_name)

    # kit colours, only the layers a reader needs
    try:
        view.load_layer_props(str(layers), index, False)
    except RuntimeError as error:
        raise Refusal(f"{layers}: {one_line(error)}") from None
    found = {}
    for node in view.each_layer():
        node.visible = node.name in SHOWN
        if node.visible:
            found[node.name] = node.layer_index()
    absent = [name for name in SHOWN if name not in found]
    if absent:
        raise Refusal(f"{layers}: no entry for {', '.join(absent)}")

    boundary = db.Box()
    if found[BOUNDARY] >= 0:
        boundary = db.Region(cell.begin_shapes_rec(found[BOUNDARY])).bbox()
    if boundary.empty():
        raise Refusal(f"{gds}: cell {cell_name} has no {BOUNDARY} shape")
    if boundary.width() == 0 or boundary.height() == 0:
        raise Refusal(f"{gds}: cell {cell_name} has an empty {BOUNDARY}")
    frame = boundary.enlarged(round(MARGIN * max(boundary.width(), boundary.height())))

    drawn = sum(shape_count(cell, layer, frame) for name, layer in found.items() if name != BOUNDARY)
    if drawn == 0:
        raise Refusal(f"{gds}: cell {cell_name} has no shapes of the shown layers inside the picture")

    view.max_hier()
    picture_width, picture_height = picture_size(frame, width)
    return view.get_pixels_with_options(picture_width, picture_height, 1, 1, 0, frame.to_dtype(layout.dbu))


def write(pixels, out):
    if not out.parent.is_dir():
        raise Refusal(f"{out.parent}: folder not found")

    # a failed write leaves no partial picture under the final name
    partial = out.with_name(out.name + ".part")
    try:
        pixels.write_png(str(partial))
    except RuntimeError as error:
        partial.unlink(missing_ok=True)
        raise Refusal(f"{out}: {one_line(error)}") from None
    os.replace(partial, out)


def main(values, environment):
    try:
        gds, cell, out, width = options(values)
        layers = layer_file(environment)
        write(render(gds, cell, layers, width), out)
    except Refusal as refusal:
        return f"draw.py: {refusal}"
    return None


if __name__ == "__main__":
    reason = main({name: globals().get(name) for name in ("gds", "cell", "out", "width")}, os.environ)
    if reason:
        print(reason, file=sys.stderr)
        sys.exit(1)

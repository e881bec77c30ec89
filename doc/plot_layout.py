"""Small PNG of a GDS top cell in the kit's layer colours, with a scale bar."""

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 800        # pixels
MARGIN = 0.04          # of the long side, around the cell
BAR_SPACE = 0.08       # of the long side, below the cell for the scale bar


class PlotError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def top_cell(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PlotError(f"{path}: cannot read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PlotError(f"{path}: need one top cell, found {names}")
    if tops[0].dbbox().empty():
        raise PlotError(f"{path}: top cell {tops[0].name} is empty")
    return tops[0].name, tops[0].dbbox()


def scale_bar(length):
    """Round length (1, 2 or 5 times a power of ten) near a fifth of the given one."""
    target = length / 5
    decade = 10 ** math.floor(math.log10(target))
    return max(step * decade for step in (1, 2, 5) if step * decade <= target)


def plot(gds, png):
    name, box = top_cell(gds)
    long_side = max(box.width(), box.height())
    margin = MARGIN * long_side
    space = BAR_SPACE * long_side
    target = db.DBox(box.left - margin, box.bottom - margin - space, box.right + margin, box.top + margin)
    if target.width() >= target.height():
        width, height = LONG_SIDE, max(1, round(LONG_SIDE * target.height() / target.width()))
    else:
        width, height = max(1, round(LONG_SIDE * target.width() / target.height())), LONG_SIDE

    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.cellview(index).cell_name = name
    view.load_layer_props(layer_properties(), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")

    # SCALE BAR
    bar = scale_bar(target.width())
    y = box.bottom - margin - space / 2
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + bar, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar:g} um"
    view.insert_annotation(ruler)

    view.save_image_with_options(png, width, height, 0, 0, 0, target, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise PlotError(f"{png}: no image written")
    return f"{name}: {box.width():.2f} x {box.height():.2f} um, scale bar {bar:g} um, {width} x {height} px"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    try:
        print(plot(argv[1], argv[2]))
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

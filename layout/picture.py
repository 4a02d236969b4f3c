import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

WIDTH = 800
MAX_BYTES = 250_000
# the macro's pins stand 4 um apart, which its picture resolves at this width
ASSEMBLY_WIDTH = 1200

# kit markers that only crowd the picture: TEXT and HeatTrans
HIDDEN = {(63, 0), (51, 0)}

# font 0 draws a text at a fixed size in pixels, whatever the scale: advance of a character, and a line with its gap
CHARACTER_PX = 7.7
LINE_PX = 11


def spread_labels(layout, top, box, width):
    """Moves a leaf's texts apart in the view's copy, each away from the cell's middle, until none overlap; returns the box grown to hold them."""
    scale = width / box.width()
    middle = top.bbox().center().y
    shapes = [shape for index in layout.layer_indexes()
              if (layout.get_info(index).layer, layout.get_info(index).datatype) not in HIDDEN
              for shape in top.shapes(index).each(db.Shapes.STexts)]

    # the upper texts from the bottom up, then the lower ones from the top down
    def order(shape):
        upward = shape.text.y >= middle
        return (not upward, shape.text.y if upward else -shape.text.y, shape.text.x)

    placed = []
    for shape in sorted(shapes, key=order):
        text = shape.text
        upward = text.y >= middle
        x, y = text.x * layout.dbu * scale, text.y * layout.dbu * scale
        half = CHARACTER_PX * len(text.string) / 2 + 1
        while True:
            clashes = [other_y for other_x, other_half, other_y in placed
                       if abs(other_x - x) < other_half + half and abs(other_y - y) < LINE_PX - 1e-6]
            if not clashes:
                break
            y = max(clashes) + LINE_PX if upward else min(clashes) - LINE_PX
        placed.append((x, half, y))
        shift = round(y / scale / layout.dbu) - text.y
        if shift:
            shape.text = text.moved(db.Vector(0, shift))

    if not placed:
        return box
    low = min(y for _, _, y in placed) / scale - LINE_PX / scale
    high = max(y for _, _, y in placed) / scale + LINE_PX / scale
    return db.DBox(box.left, min(box.bottom, low), box.right, max(box.top, high))


def render(cell_name, width=WIDTH):
    gds = ROOT / "build" / "gds" / f"{cell_name}.gds"
    if not gds.is_file():
        raise SystemExit(f"picture: {gds} not found; run layout/{cell_name}.py first")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"picture: {LAYER_PROPERTIES} not found")

    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-lazy-rendering", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(LAYER_PROPERTIES))

    layout = view.cellview(0).layout()
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"picture: {gds} has no cell {cell_name}")
    view.select_cell(top.cell_index(), 0)

    # an assembly shows its own pins only, those on the lower edge printed along their wires
    if not top.is_leaf():
        for index in layout.layer_indexes():
            for cell in layout.each_cell():
                if cell.cell_index() != top.cell_index():
                    for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                        cell.shapes(index).erase(shape)
            bottom = top.bbox().bottom
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                text = shape.text
                if text.y - bottom < 1000:
                    shape.text = db.Text(text.string, db.Trans(1, False, text.x, text.y + 1500))
        view.set_config("apply-text-trans", "true")
        view.set_config("text-font", "1")
        view.set_config("default-text-size", "3.2")
    view.max_hier()

    box = top.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)

    # pins closer than their texts are long, such as TRIM0 and TRIM1, get their texts spread
    if top.is_leaf():
        box = spread_labels(layout, top, box, width)

    # layers in use only
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())
            if not top.bbox_per_layer(layout.layer(info)).empty()}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current().dup()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN
        view.set_layer_properties(iterator, node)
        iterator.next()

    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)

    out = ROOT / "doc" / f"layout_{cell_name}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    return out


def main(arguments):
    if len(arguments) != 1:
        print("usage: picture.py CELL", file=sys.stderr)
        return 2
    width = ASSEMBLY_WIDTH if arguments[0] == "knitbandgap" else WIDTH
    while True:
        out = render(arguments[0], width)
        size = out.stat().st_size
        if size < MAX_BYTES:
            break
        if width <= 200:
            print(f"picture: {out} is {size} bytes even at {width} px", file=sys.stderr)
            return 1
        width = int(width * 0.8)
    print(f"{out.relative_to(ROOT)}: {width} px wide, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

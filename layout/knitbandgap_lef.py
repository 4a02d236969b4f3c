import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from layers import (METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL3, METAL4, METAL5, PR_BOUNDARY,
                    TOPMETAL1, TOPMETAL2)

ROOT = Path(__file__).resolve().parent.parent
CELL = "knitbandgap"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
NETLIST = ROOT / "spice" / f"{CELL}.spice"
TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# the kit's manufacturing grid (um)
GRID = 0.005

# metals under their names in the kit's technology LEF, bottom up
METALS = [
    ("Metal1", METAL1),
    ("Metal2", METAL2),
    ("Metal3", METAL3),
    ("Metal4", METAL4),
    ("Metal5", METAL5),
    ("TopMetal1", TOPMETAL1),
    ("TopMetal2", TOPMETAL2),
]
PIN_DATATYPE = METAL1_PIN[1]
TEXT_DATATYPE = METAL1_TEXT[1]

# direction and use by port name
PORT_RULES = [
    (r"VDD", "INOUT", "POWER"),
    (r"VSS", "INOUT", "GROUND"),
    (r"VREF", "OUTPUT", "ANALOG"),
    (r"(TRIM|SLOPE)\d+", "INPUT", "SIGNAL"),
    (r"PD", "INPUT", "SIGNAL"),
]


class LefError(ValueError):
    pass


def port_kind(name):
    for pattern, direction, use in PORT_RULES:
        if re.fullmatch(pattern, name):
            return direction, use
    raise LefError(f"port {name} has no direction in the port table")


def read_ports(netlist, cell=CELL):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LefError(f"{netlist}: no such file")
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise LefError(f"{netlist}: subcircuit {cell} has no ports")
            return ports
    raise LefError(f"{netlist}: no subcircuit {cell}")


def read_pitches(tech_lef):
    tech_lef = Path(tech_lef)
    if not tech_lef.is_file():
        raise LefError(f"{tech_lef}: no such file")
    pitches = {}
    layer, routing = None, False
    for line in tech_lef.read_text().splitlines():
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2:
            layer, routing = words[1], False
        elif layer and words[0] == "END" and words[1:2] == [layer]:
            layer = None
        elif layer and words[:2] == ["TYPE", "ROUTING"]:
            routing = True
        elif layer and routing and words[0] == "PITCH":
            pitches[layer] = max(float(word) for word in words[1:] if word != ";")
    missing = [name for name, _ in METALS if name not in pitches]
    if missing:
        raise LefError(f"{tech_lef}: no routing layer with a pitch named {' '.join(missing)}")
    return pitches


def load(gds, cell=CELL):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: unreadable ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell) if layout.has_cell(cell) else None
    if top is None or not top.is_top():
        raise LefError(f"{gds}: no top cell {cell}")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def snap_down(value, grid):
    return math.floor(value / grid) * grid


def snap_up(value, grid):
    return math.ceil(value / grid) * grid


def outline(layout, top, grid):
    index = layout.find_layer(*PR_BOUNDARY)
    box = db.Region(top.shapes(index)).bbox() if index is not None else db.Box()
    if box.empty():
        box = top.bbox()
    if box.empty():
        raise LefError(f"top cell {top.name} is empty")
    return db.Box(snap_down(box.left, grid), snap_down(box.bottom, grid),
                  snap_up(box.right, grid), snap_up(box.top, grid))


# pin boxes and their labels, top cell only

def find_pins(layout, top, ports):
    pins = {port: [] for port in ports}
    dbu = layout.dbu
    for name, (number, _) in METALS:
        pin_index = layout.find_layer(number, PIN_DATATYPE)
        text_index = layout.find_layer(number, TEXT_DATATYPE)
        shapes = []
        if pin_index is not None:
            shapes = [shape.polygon for shape in top.shapes(pin_index).each()
                      if shape.is_box() or shape.is_polygon() or shape.is_path()]
        labels = [[] for _ in shapes]
        # some leaves put the label on the pin datatype, so both are read
        for index in (text_index, pin_index):
            if index is None:
                continue
            for text in top.shapes(index).each(db.Shapes.STexts):
                point = db.Point(text.text_pos.x, text.text_pos.y)
                where = f"{text.text_string} on {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f})"
                holders = [n for n, polygon in enumerate(shapes) if polygon.inside(point)]
                if not holders:
                    raise LefError(f"label {where} lies on no pin box")
                if text.text_string not in pins:
                    raise LefError(f"label {where} is not a port of {top.name}")
                for n in holders:
                    labels[n].append(text.text_string)
        for polygon, names in zip(shapes, labels):
            box = polygon.bbox()
            where = f"pin box on {name} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            if not names:
                raise LefError(f"{where} carries no label")
            if len(set(names)) > 1:
                raise LefError(f"{where} carries labels {' '.join(sorted(set(names)))}")
            pins[names[0]].append((name, polygon))
    missing = [port for port, found in pins.items() if not found]
    if missing:
        raise LefError(f"ports without a labelled pin box: {' '.join(missing)}")
    return pins


def straight_run(pin, metal, boundary):
    """The wire through a pin box, at the pin's width and across the nearest edge, for as far as
    the metal spans that width with nothing joining it from the side."""
    distances = {"left": pin.left - boundary.left, "right": boundary.right - pin.right,
                 "bottom": pin.bottom - boundary.bottom, "top": boundary.top - pin.top}
    vertical = min(distances, key=distances.get) in ("bottom", "top")
    if vertical:
        strip = db.Box(pin.left, boundary.bottom, pin.right, boundary.top)
        low, high, start, end = boundary.bottom, boundary.top, pin.bottom, pin.top
    else:
        strip = db.Box(boundary.left, pin.bottom, boundary.right, pin.top)
        low, high, start, end = boundary.left, boundary.right, pin.left, pin.right
    strip = db.Region(strip)
    gaps = [piece.bbox() for piece in (strip - metal).each()]
    joins = [edge.bbox() for edge in (strip.edges() & (metal - strip).edges()).each()]
    for box in gaps + joins:
        first, last = (box.bottom, box.top) if vertical else (box.left, box.right)
        if last > end:
            high = min(high, max(first, end))
        if first < start:
            low = max(low, min(last, start))
    if vertical:
        return db.Box(pin.left, low, pin.right, high)
    return db.Box(low, pin.bottom, high, pin.top)


def boxes(region):
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region().each()]


def abstract(gds, netlist=NETLIST, tech_lef=None, cell=CELL):
    ports = read_ports(netlist, cell)
    kinds = {port: port_kind(port) for port in ports}
    pitches = read_pitches(tech_lef or default_tech_lef())
    layout, top = load(gds, cell)
    dbu = layout.dbu
    grid = round(GRID / dbu)
    if abs(grid * dbu - GRID) > 1e-9:
        raise LefError(f"{gds}: database unit {dbu} um does not divide the {GRID} um grid")
    boundary = outline(layout, top, grid)
    origin = db.Trans(-boundary.left, -boundary.bottom)
    pins = find_pins(layout, top, ports)

    metals = {name: flat_region(layout, top, layer) for name, layer in METALS}
    outside = [name for name, metal in metals.items() if not (metal - db.Region(boundary)).is_empty()]
    if outside:
        raise LefError(f"{gds}: metal outside the outline on {' '.join(outside)}")

    # each pin with its run to the edge is the port, and is cut out of the obstructions on its
    # metal with a pitch around it; a rail that nothing joins on its own metal is a port whole
    cuts = {name: db.Region() for name in metals}
    pin_rects = {}
    for port, shapes in pins.items():
        rects = []
        for name, polygon in shapes:
            run = straight_run(polygon.bbox(), metals[name], boundary)
            pitch = round(pitches[name] / dbu)
            wire = (db.Region(polygon) + db.Region(run)).merged()
            cuts[name] += wire.sized(pitch)
            # pin rects are snapped inwards so that they stay on the drawn metal
            for box in boxes(wire):
                left, bottom = snap_up(box.left, grid), snap_up(box.bottom, grid)
                right, top = snap_down(box.right, grid), snap_down(box.top, grid)
                if right <= left or top <= bottom:
                    raise LefError(f"pin box of {port} on {name} is narrower than the grid")
                rect = (name, db.Box(left, bottom, right, top).transformed(origin))
                # both ends of a rail find the same whole rail
                if rect not in rects:
                    rects.append(rect)
        pin_rects[port] = rects

    # everything else is an obstruction
    obstructions = {}
    for name, metal in metals.items():
        rest = metal - cuts[name]
        if rest.is_empty():
            continue
        obstructions[name] = [db.Box(snap_down(box.left, grid), snap_down(box.bottom, grid),
                                     snap_up(box.right, grid), snap_up(box.top, grid)).transformed(origin)
                              for box in boxes(rest)]

    # metal in neither PIN nor OBS
    uncovered = 0
    for name, metal in metals.items():
        covered = db.Region()
        for box in obstructions.get(name, []):
            covered.insert(box)
        for rects in pin_rects.values():
            for layer, box in rects:
                if layer == name:
                    covered.insert(box)
        uncovered += (metal.transformed(origin) - covered).area()

    return {
        "cell": cell,
        "dbu": dbu,
        "uncovered_um2": uncovered * dbu * dbu,
        "size": (boundary.width(), boundary.height()),
        "foreign": (-boundary.left, -boundary.bottom),
        "pins": [(port, *kinds[port], pin_rects[port]) for port in ports],
        "obstructions": obstructions,
    }


def default_tech_lef():
    if "PDK_ROOT" not in os.environ:
        raise LefError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / TECH_LEF


# writing

def um(value, dbu):
    text = f"{value * dbu:.3f}"
    return "0.000" if text == "-0.000" else text


def lef_text(macro):
    dbu = macro["dbu"]

    def rect(box):
        corners = (box.left, box.bottom, box.right, box.top)
        return "RECT " + " ".join(um(value, dbu) for value in corners) + " ;"

    cell = macro["cell"]
    width, height = macro["size"]
    x, y = macro["foreign"]
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} {um(x, dbu)} {um(y, dbu)} ;",
        f"  SIZE {um(width, dbu)} BY {um(height, dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, direction, use, rects in macro["pins"]:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in dict.fromkeys(name for name, _ in rects):
            lines.append(f"      LAYER {name} ;")
            lines += [f"        {rect(box)}" for layer, box in rects if layer == name]
        lines += ["    END", f"  END {port}"]
    if macro["obstructions"]:
        lines.append("  OBS")
        for name, rects in macro["obstructions"].items():
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {rect(box)}" for box in rects]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# reading back, for the checks

def read_lef(path):
    """Pin and obstruction rects of the one macro in a LEF from lef_text, in nm."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    macro = {"size": None, "pins": {}, "obstructions": []}
    section, pin, layer = None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS", "ORIGIN", "FOREIGN",
                   "SYMMETRY", "DIRECTION", "USE", "PORT"):
            continue
        if key == "SIZE" and len(words) == 4 and words[2] == "BY":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif key == "PIN" and len(words) == 2:
            section, pin = "pin", words[1]
            macro["pins"][pin] = []
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER" and len(words) == 2 and section:
            layer = words[1]
        elif key == "RECT" and len(words) == 5 and layer:
            box = db.Box(*(nm(word) for word in words[1:]))
            if section == "pin":
                macro["pins"][pin].append((layer, box))
            else:
                macro["obstructions"].append((layer, box))
        elif key == "END":
            layer = None
            if section == "pin" and words[1:] == [pin] or section == "obs" and len(words) == 1:
                section = None
        else:
            raise LefError(f"{path}:{number}: unexpected line: {line.strip()}")
    if macro["size"] is None:
        raise LefError(f"{path}: no SIZE")
    return macro


def nm(word):
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise LefError(f"not a number: {word}") from None


def check(path):
    macro = read_lef(path)
    obstructions = {}
    for layer, box in macro["obstructions"]:
        obstructions.setdefault(layer, db.Region()).insert(box)
    overlapping = 0
    for rects in macro["pins"].values():
        for layer, box in rects:
            if layer in obstructions and not (obstructions[layer] & db.Region(box)).is_empty():
                overlapping += 1
    return {
        "pins": len(macro["pins"]),
        "pin_rects": sum(len(rects) for rects in macro["pins"].values()),
        "obs_rects": len(macro["obstructions"]),
        "pins_overlapping_obs": overlapping,
    }


def write(gds, lef, netlist=NETLIST, tech_lef=None):
    macro = abstract(gds, netlist, tech_lef)
    lef = Path(lef)
    lef.parent.mkdir(parents=True, exist_ok=True)
    # written aside and moved in place once checked, so make never sees a bad abstract as built
    scratch = lef.with_name(lef.name + ".tmp")
    scratch.write_text(lef_text(macro))
    try:
        figures = check(scratch)
    except LefError:
        scratch.unlink()
        raise
    if figures["pins_overlapping_obs"]:
        scratch.unlink()
        raise LefError(f"{figures['pins_overlapping_obs']} pin rects overlap an obstruction")
    scratch.replace(lef)
    return {**figures, "uncovered_metal_um2": round(macro["uncovered_um2"], 3)}


def main(arguments):
    parser = argparse.ArgumentParser(prog="knitbandgap_lef.py")
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("lef", nargs="?", default=str(LEF))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--tech", help="technology LEF (default: the kit's, under PDK_ROOT)")
    options = parser.parse_args(arguments)
    try:
        figures = write(options.gds, options.lef, options.netlist, options.tech)
    except LefError as error:
        print(f"knitbandgap_lef: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

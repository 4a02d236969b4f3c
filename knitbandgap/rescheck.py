import dataclasses
import re
import sys
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

# two steps of the kit's 5 nm grid
TOLERANCE_NM = 10

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0),
    "metal3": (30, 0), "nwell": (31, 0), "extblock": (111, 0), "polyres": (128, 0),
}
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
# kit devices that the schematics instance, left unexpanded (rppd is read as a unit)
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "cap_cmim"}
# rppd parameters that leave W and L alone: signoff's rc extraction writes postsim=1 on a unit
# whose contacts its wires already hold
IGNORED_PARAMETERS = {"postsim"}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class RescheckError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    length: int
    width: int
    nets: tuple

    @property
    def shorted(self):
        return len(set(self.nets)) == 1


def nanometres(metres):
    return int((metres * Decimal(10) ** 9).quantize(Decimal(1), rounding=ROUND_HALF_UP))


def spice_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise RescheckError(f"cannot read the value {text!r}")
    try:
        number = Decimal(match.group(1))
    except InvalidOperation:
        raise RescheckError(f"cannot read the value {text!r}") from None
    suffix = (match.group(2) or "").lower()
    return number.scaleb(SCALE.get(suffix, 0))


# schematic

def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise RescheckError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    path: Path
    instances: list = dataclasses.field(default_factory=list)


def read_subcircuits(path, what="schematic"):
    path = Path(path)
    if not path.is_file():
        raise RescheckError(f"no {what} at {path}")
    found, global_nets, inside = {}, set(), None
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise RescheckError(f"line {number}: a .subckt inside {inside.name}")
            if len(words) < 2:
                raise RescheckError(f"line {number}: a .subckt without a name")
            if words[1].lower() in found:
                raise RescheckError(f"line {number}: {path} defines the subcircuit {words[1]} twice")
            inside = Subcircuit(words[1], words[2:], path)
        elif keyword == ".ends":
            if inside is None:
                raise RescheckError(f"line {number}: .ends outside a subcircuit")
            found[inside.name.lower()] = inside
            inside = None
        elif keyword == ".end" and inside is None:
            break
        elif keyword == ".global":
            global_nets.update(words[1:])
        elif keyword.startswith("x") and inside is not None:
            inside.instances.append((number, words))
        elif keyword[0] in "rcl" and inside is not None and len(words) == 4:
            spice_value(words[3])
        else:
            raise RescheckError(f"line {number}: cannot read {line.strip()!r}")
    if inside is not None:
        raise RescheckError(f"{path} ends inside {inside.name}, with no .ends")
    return found, global_nets


def read_netlist(path, cell, what="schematic"):
    """The rppd units written directly inside the cell, as in a flat extraction."""
    subcircuit = read_subcircuits(path, what)[0].get(cell.lower())
    if subcircuit is None or subcircuit.name != cell:
        raise RescheckError(f"{path} holds no subcircuit {cell}")
    found = [resistor for resistor in (read_instance(words, number) for number, words in subcircuit.instances) if resistor]
    if not found:
        raise RescheckError(f"no rppd in the subcircuit {cell} of {path}")
    if what == "schematic":
        return found
    # an rc extraction names each piece of a net NET__PIECE, so a dummy's two heads on one
    # net read as two nets until the pieces are joined again
    return [dataclasses.replace(resistor, nets=tuple(net.split("__")[0] for net in resistor.nets)) for resistor in found]


def read_schematic(paths, cell):
    """The rppd units of the cell and of every subcircuit instance below it, once per occurrence."""
    definitions, global_nets = {}, {"0"}
    for path in paths:
        subcircuits, named = read_subcircuits(path)
        global_nets |= named
        for key, subcircuit in subcircuits.items():
            if key in definitions:
                raise RescheckError(f"the subcircuit {subcircuit.name} is defined in both "
                                    f"{definitions[key].path} and {path}")
            definitions[key] = subcircuit
    top = definitions.get(cell.lower())
    if top is None:
        raise RescheckError(f"no subcircuit {cell} in {', '.join(map(str, paths))}")
    found = expand(definitions, global_nets, top, "", {}, (top.name,))
    if not found:
        raise RescheckError(f"no rppd in the subcircuit {cell} or below it")
    return found


def expand(definitions, global_nets, subcircuit, prefix, outside, chain):
    # ports take the parent's nets and inner nets the instance path, so a unit shorted
    # only by the parent's wiring is seen as shorted, as in a flat extraction
    def net(name):
        return outside.get(name, name if name in global_nets else prefix + name)

    found = []
    for number, words in subcircuit.instances:
        where = f"{subcircuit.path} line {number}"
        resistor = read_instance(words, number)
        if resistor:
            found.append(Resistor(prefix + resistor.name, resistor.length, resistor.width,
                                  tuple(map(net, resistor.nets))))
            continue

        first = next((n for n, word in enumerate(words) if "=" in word), len(words))
        nodes, child, named = words[1:first - 1], words[first - 1], words[first:]
        if child.lower() in KIT_DEVICES:
            continue
        if child.lower() not in definitions:
            raise RescheckError(f"{where}: {words[0]} is an instance of {child}, "
                                f"which no schematic file defines and which is no kit device")
        if named:
            # m= or any other parameter would change what the instance holds
            raise RescheckError(f"{where}: {words[0]} passes {' '.join(named)} to {child}, "
                                f"and parameters on a subcircuit instance are not read")
        inner = definitions[child.lower()]
        if inner.name.lower() in (name.lower() for name in chain):
            raise RescheckError(f"{where}: instance loop {' -> '.join(chain + (inner.name,))}")
        if any("=" in port or port.lower() == "params:" for port in inner.ports):
            raise RescheckError(f"{inner.path}: the subcircuit {inner.name} takes parameters, which are not read")
        if len(nodes) != len(inner.ports):
            raise RescheckError(f"{where}: {words[0]} has {len(nodes)} nodes and {inner.name} "
                                f"{len(inner.ports)} ports")
        found += expand(definitions, global_nets, inner, f"{prefix}{words[0]}/",
                        dict(zip(inner.ports, map(net, nodes))), chain + (inner.name,))
    return found


def read_instance(words, number):
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    positional, named = words[:first], words[first:]
    if len(positional) < 2:
        raise RescheckError(f"line {number}: an instance without a subcircuit")
    if "rppd" not in (word.lower() for word in positional[1:]):
        return None
    if positional[-1].lower() != "rppd":
        raise RescheckError(f"line {number}: cannot read the rppd line {' '.join(words)!r}")
    parameters = {}
    for word in named:
        key, _, value = word.partition("=")
        if "=" not in word or not key or not value or key.lower() in parameters:
            raise RescheckError(f"line {number}: cannot read the parameter {word!r}")
        parameters[key.lower()] = spice_value(value)
    unknown = sorted(set(parameters) - {"w", "l"} - IGNORED_PARAMETERS)
    if unknown:
        raise RescheckError(f"line {number}: unknown rppd parameter {', '.join(unknown)} in {' '.join(words)!r}")
    nodes = positional[1:-1]
    if len(nodes) != 3 or not {"w", "l"} <= set(parameters):
        raise RescheckError(f"line {number}: an rppd needs three nodes, w and l")
    return Resistor(words[0], nanometres(parameters["l"]), nanometres(parameters["w"]), tuple(nodes))


# layout

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RescheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RescheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RescheckError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def flat(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    bodies = (flat("polyres") & flat("extblock") & flat("psd") & flat("salblock")) - flat("nsd")
    bodies.merge()
    if bodies.is_empty():
        raise RescheckError(f"no rppd in {path}")
    nwell = flat("nwell")
    for polygon in bodies.each():
        where = polygon.bbox().center() * layout.dbu
        if not polygon.is_box():
            raise RescheckError(f"the rppd body at {where} is not a straight bar, and only straight units are read")
        if not (nwell & db.Region(polygon)).is_empty():
            raise RescheckError(f"the rppd body at {where} lies over an NWell, and only bodies over the substrate are read")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        layers[name] = l2n.make_layer(index, name)
    resistive = layers["polyres"] & layers["extblock"] & layers["psd"] & layers["salblock"] - layers["nsd"]
    heads = layers["gatpoly"] - layers["polyres"]
    bulk = resistive.dup()
    ties = (layers["activ"] & layers["psd"]) - layers["nwell"] - layers["gatpoly"]
    for name, region in (("resistive", resistive), ("heads", heads), ("bulk", bulk), ("ties", ties)):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorResistorWithBulk("rppd", 260.0), {"R": resistive, "C": heads, "W": bulk})

    chain = [heads, layers["cont"], layers["metal1"], layers["via1"], layers["metal2"], layers["via2"], layers["metal3"]]
    for region in chain + [bulk, ties]:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(ties, layers["cont"])
    l2n.connect_global(ties, "substrate")
    l2n.connect_global(bulk, "substrate")
    l2n.extract_netlist()

    found = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            nets = []
            for terminal in range(3):
                net = device.net_for_terminal(terminal)
                nets.append(net.expanded_name() if net else f"open{device.id()}.{terminal}")
            name = f"{device.expanded_name()}@{device.trans.disp}"
            found.append(Resistor(name, micrometres_to_nm(device.parameter("L")),
                                  micrometres_to_nm(device.parameter("W")), tuple(nets)))
    if len(found) != bodies.count():
        raise RescheckError(f"{bodies.count()} rppd bodies but {len(found)} resistors with two heads in {path}")
    return top.name, found


def micrometres_to_nm(value):
    return nanometres(Decimal(repr(value)).scaleb(-6))


# pairing

def compare(drawn, wanted, tolerance=TOLERANCE_NM):
    """Pair both sides in the order of the exact (L, W) in nm, then hold each pair to the tolerance."""
    order = lambda resistor: (resistor.length, resistor.width)
    kept_drawn = sorted((one for one in drawn if not one.shorted), key=order)
    kept_wanted = sorted((one for one in wanted if not one.shorted), key=order)
    pairs = list(zip(kept_drawn, kept_wanted))
    mismatched = [(a, b) for a, b in pairs
                  if abs(a.length - b.length) > tolerance or abs(a.width - b.width) > tolerance]
    unpaired = kept_drawn[len(pairs):] + kept_wanted[len(pairs):]
    return {
        "drawn": len(drawn),
        "drawn_shorted": len(drawn) - len(kept_drawn),
        "schematic": len(wanted),
        "schematic_shorted": len(wanted) - len(kept_wanted),
        "pairs": len(pairs),
        "mismatched": mismatched,
        "unpaired": unpaired,
    }


def report(result, side, prefix=""):
    for a, b in result["mismatched"]:
        print(f"mismatch: {side} {a.name} L {a.length} nm W {a.width} nm, "
              f"schematic {b.name} L {b.length} nm W {b.width} nm", file=sys.stderr)
    for one in result["unpaired"]:
        print(f"unpaired: {one.name} L {one.length} nm W {one.width} nm", file=sys.stderr)
    print(f"{side} = {result['drawn']}")
    print(f"{side}_shorted = {result['drawn_shorted']}")
    print(f"{prefix}pairs = {result['pairs']}")
    print(f"{prefix}mismatched = {len(result['mismatched'])}")
    print(f"{prefix}unpaired = {len(result['unpaired'])}")


USAGE = ("usage: python -m knitbandgap.rescheck [--counts] LAYOUT.gds SCHEMATIC.spice [EXTRACTED.spice] "
         "[--include CHILD.spice ...]")


def main(arguments):
    # --counts prints the counts and leaves them to the sign-off rows; alone, any fault fails
    counts = arguments[:1] == ["--counts"]
    if counts:
        arguments = arguments[1:]
    includes = []
    if "--include" in arguments:
        start = arguments.index("--include")
        arguments, includes = arguments[:start], arguments[start + 1:]
        if not includes or any(word.startswith("--") for word in includes):
            raise RescheckError(USAGE)
    if len(arguments) not in (2, 3) or any(word.startswith("--") for word in arguments):
        raise RescheckError(USAGE)
    cell, drawn = read_layout(arguments[0])
    wanted = read_schematic([arguments[1], *includes], cell)
    extracted = read_netlist(arguments[2], cell, "extracted netlist") if len(arguments) == 3 else None
    result = compare(drawn, wanted)
    print(f"schematic = {result['schematic']}")
    print(f"schematic_shorted = {result['schematic_shorted']}")
    print(f"tolerance_nm = {TOLERANCE_NM}")
    report(result, "drawn")
    faults = len(result["mismatched"]) + len(result["unpaired"])

    # the extraction that is simulated, held to the same schematic
    if extracted is not None:
        checked = compare(extracted, wanted)
        report(checked, "extracted", "extracted_")
        faults += len(checked["mismatched"]) + len(checked["unpaired"])
    return 0 if counts or not faults else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RescheckError as error:
        print(f"rescheck: {error}", file=sys.stderr)
        sys.exit(2)

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = "npn13g2"
PARAMETER = re.compile(r"^[A-Za-z_]\w*=\S+$")


class ExtractError(ValueError):
    pass


def logical_lines(text):
    """Physical lines grouped so that each group is one SPICE line with its continuations."""
    groups = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not groups or groups[-1][1][0].lstrip().startswith("*"):
                raise ExtractError(f"line {number}: continuation with nothing to continue")
            groups[-1][1].append(line)
        else:
            groups.append((number, [line]))
    return groups


def without_selft(number, physical):
    tokens = " ".join(line.lstrip("+") for line in physical).split()
    if not tokens or tokens[0].startswith("*") or MODEL not in (token.lower() for token in tokens):
        return None
    if tokens[0][:1] not in "xX" or len(tokens) < 6 or tokens[5].lower() != MODEL:
        raise ExtractError(f"line {number}: {MODEL} instance without four nodes: {' '.join(tokens)}")
    parameters = tokens[6:]
    for parameter in parameters:
        if not PARAMETER.match(parameter):
            raise ExtractError(f"line {number}: unreadable parameter {parameter!r}")
    names = [parameter.split("=")[0].lower() for parameter in parameters]
    if "nx" not in names:
        raise ExtractError(f"line {number}: {MODEL} instance without nx")
    kept = [parameter for parameter, name in zip(parameters, names) if name != "selft"]
    return tokens[:6] + kept


def rewrite(text, cell="knit_npn"):
    if not text.strip():
        raise ExtractError("empty netlist")
    groups = logical_lines(text)
    heads = [physical[0].split() for _, physical in groups]
    opened = [index for index, head in enumerate(heads) if head[:2] and head[0].lower() == ".subckt" and head[1:2] == [cell]]
    closed = [index for index, head in enumerate(heads) if head[:1] and head[0].lower() == ".ends"]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise ExtractError(f"no single .subckt {cell} ... .ends in the netlist")

    instances, dummies = {}, set()
    for index, (number, physical) in enumerate(groups):
        tokens = without_selft(number, physical)
        if tokens is None:
            continue
        if not opened[0] < index < closed[0]:
            raise ExtractError(f"line {number}: {MODEL} instance outside .subckt {cell}")
        if len({node.lower() for node in tokens[1:5]}) == 1:
            dummies.add(index)
        else:
            instances[index] = " ".join(tokens + ["selft=0"])
    if not instances:
        raise ExtractError(f"no {MODEL} instance in the netlist")

    out = []
    for index, (_, physical) in enumerate(groups):
        if index == opened[0]:
            # self-heating is off as in the schematic, because a unit at 20 nW heats by under
            # 1 mK and the thermal node of a unit with no current stalls the operating point.
            # dummies with every terminal on one net are dropped, as an lvs match drops them:
            # they carry no current, and at zero bias they took most of the solver's time
            out.append(f"* selft=0 on all {len(instances)} {MODEL} units, {len(dummies)} shorted dummies "
                       "dropped, written by layout/npn_selft.py")
        if index in dummies:
            continue
        if index in instances:
            out.append(instances[index])
        else:
            out += physical
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="an extraction with self-heating off on every npn13g2")
    parser.add_argument("--cell", default="knit_npn")
    parser.add_argument("source", nargs="?", type=pathlib.Path)
    parser.add_argument("target", nargs="?", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    source = arguments.source or ROOT / "build" / "extracted" / f"{arguments.cell}.spice"
    target = arguments.target or ROOT / "build" / arguments.cell / f"{arguments.cell}.spice"
    try:
        text = source.read_text()
        result = rewrite(text, arguments.cell)
    except (OSError, ExtractError) as error:
        print(f"npn_selft: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

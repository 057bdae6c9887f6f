"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a transistor as a device of its own, which makes the
whole receiver three times slower in ngspice. Fingers with the same model, gate,
bulk, length and finger width, and the same pair of source and drain nets, become
one device with nf fingers. Every other line, the wiring capacitors too, is kept.

Each merged device takes its drain and source from the schematic where the schematic names
its nets, so that ngspice sees it the way round it runs. A finger whose size the schematic draws
only as one-finger devices (the trim units) stays a device of its own, because such units are
separate devices to draw their own mismatch and to bin as the schematic bins them.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")
SUPPLY_SOURCE = {"nfet": "vss", "pfet": "vdd"}


class MergeError(ValueError):
    pass


def parameters(text, number):
    values = {}
    for name, value in PARAMETER.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {name}={value} is not a number") from None
    missing = [name for name in ("w", "l") + AREAS if name not in values]
    if missing:
        raise MergeError(f"line {number}: no {', '.join(missing)}")
    if "nf" in values and values["nf"] != 1:
        raise MergeError(f"line {number}: already has nf={values['nf']:g}")
    return values


def kind(model):
    return "pfet" if "pfet" in model.lower() else "nfet"


def schematic_sides(lines, top):
    """({(kind, gate, drain, source)}, {(kind, finger width, length)} drawn only as one finger)
    of every transistor in the schematic of cell top.

    Nets inside an instance take the names that the layout gives them, instance_net.
    """
    cells = {}
    current = None
    for line in _joined(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1].lower(), {"ports": words[2:], "lines": []})
            continue
        if words[0].lower().startswith(".ends"):
            current = None
            continue
        if current is not None and words[0][0].lower() == "x":
            current["lines"].append(words)
    if top.lower() not in cells:
        raise MergeError(f"the schematic has no cell {top}")

    sides = set()
    fingers = {}

    def walk(cell, nets, prefix):
        for words in cells[cell]["lines"]:
            model = next((word for word in words[1:] if not word.startswith("$") and "=" not in word and
                          (word.lower() in cells or word.lower().startswith("sky130_"))), None)
            if model is None:
                continue
            pins = words[1:words.index(model)]
            named = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
            if "fet_01v8" in model.lower():
                drain, gate, source = named[:3]
                sides.add((kind(model), gate, drain, source))
                size = {}
                for word in words[words.index(model) + 1:]:
                    if word.startswith("$"):
                        break
                    name, _, value = word.partition("=")
                    size[name.lower()] = value
                try:
                    count = int(float(size.get("nf", "1")))
                    geometry = (kind(model), round(float(size["w"]) / count, 4), round(float(size["l"]), 4))
                except (KeyError, ValueError):
                    raise MergeError(f"schematic device {words[0]} has no readable w, l and nf") from None
                fingers.setdefault(geometry, set()).add(count)
            elif model.lower() in cells and not prefix:
                inner = dict(zip(cells[model.lower()]["ports"], named))
                walk(model.lower(), inner, f"{words[0].lower()}_")

    walk(top.lower(), {port: port for port in cells[top.lower()]["ports"]}, "")
    single = {geometry for geometry, counts in fingers.items() if counts == {1}}
    return sides, single


def _joined(lines):
    """Lines with their + continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def orient(model, gate, drain, source, sides):
    """(drain, source) as the schematic has them.

    A device whose nets the layout leaves unnamed takes the side of a net that the schematic's
    devices of its kind use only as a drain or only as a source, first among those with the
    same gate. A device that nothing places keeps its source on the supply rail.
    """
    device = kind(model)
    if (device, gate, source, drain) in sides:
        return source, drain
    if (device, gate, drain, source) in sides:
        return drain, source
    for same_gate in (True, False):
        roles = {}
        for side_kind, side_gate, side_drain, side_source in sides:
            if side_kind != device or (same_gate and side_gate != gate):
                continue
            roles.setdefault(side_drain, set()).add("drain")
            roles.setdefault(side_source, set()).add("source")
        for net, other in ((drain, source), (source, drain)):
            if roles.get(net) == {"drain"}:
                return net, other
            if roles.get(net) == {"source"}:
                return other, net
    if drain == SUPPLY_SOURCE[device] and source != drain:
        return source, drain
    return drain, source


def merge(lines, sides=frozenset(), single=frozenset()):
    """Lines of the merged netlist, and the device count before and after."""
    groups = OrderedDict()
    order = []
    devices = 0
    for number, line in enumerate(lines, 1):
        found = MOS.match(line.strip())
        if not found:
            if line.strip().lower().startswith("x") and "fet_01v8" in line.lower():
                raise MergeError(f"line {number}: unreadable device: {line.strip()[:60]}")
            order.append(line.rstrip("\n"))
            continue
        devices += 1
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest, number)
        # a finger drawn the other way round has its drain and source exchanged
        key = (model.lower(), gate, bulk, values["w"], values["l"], frozenset((drain, source)))
        if (kind(model), round(values["w"], 4), round(values["l"], 4)) in single:
            key += (name,)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["fingers"] += 1
        group["ad"] += values["as" if flipped else "ad"]
        group["as"] += values["ad" if flipped else "as"]
        group["pd"] += values["ps" if flipped else "pd"]
        group["ps"] += values["pd" if flipped else "ps"]
    if devices == 0:
        raise MergeError("no transistors")

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, width, length = item[:5]
        group = groups[item]
        fingers = group["fingers"]
        drain, source = orient(model, gate, group["drain"], group["source"], sides)
        if drain != group["drain"]:
            group["ad"], group["as"], group["pd"], group["ps"] = group["as"], group["ad"], group["ps"], group["pd"]
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                      f"w={width * fingers:.6g} l={length:.6g} nf={fingers} "
                      f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return merged, devices, len(groups)


def main(argv):
    if len(argv) < 2:
        print("usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC ...]", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            lines = handle.readlines()
        sides, single = set(), set()
        if argv[2:]:
            schematic = []
            for path in argv[2:]:
                with open(path) as handle:
                    schematic += handle.readlines()
            top = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
            if top is None:
                raise MergeError("the extracted netlist has no .subckt line")
            sides, single = schematic_sides(schematic, top)
        merged, before, after = merge(lines, sides, single)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a transistor as a device of its own, which makes the
whole receiver three times slower in ngspice. Fingers with the same model, gate,
bulk, length and finger width, and the same pair of source and drain nets, become
one device with nf fingers. Every other line, the wiring capacitors too, is kept.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")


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


def merge(lines):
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
        model, gate, bulk, width, length, _ = item
        group = groups[item]
        fingers = group["fingers"]
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"w={width * fingers:.6g} l={length:.6g} nf={fingers} "
                      f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return merged, devices, len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            merged, before, after = merge(handle.readlines())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

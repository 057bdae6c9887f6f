"""Input-referred noise of every device, grouped by block, from an ngspice print of the noise2 plot."""

import math
import os
import re
import sys
from collections import defaultdict

TOTAL = "inoise_total"
MOS = re.compile(r"^inoise_total\.m\.(\S+)\.msky130_fd_pr__[np]fet_01v8$")
RESISTOR = re.compile(r"^inoise_total_r\.(\S+)\.r(?:body|head)$")
LINE = re.compile(r"^(\S+) = (\S+)$")
CORE = "xdut.xcore."


class NoiseTableError(ValueError):
    pass


def read(lines):
    """Total and per-device rms input noise (A) from 'name = value' lines."""
    total = None
    devices = defaultdict(float)
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        found = LINE.match(line)
        if not found:
            raise NoiseTableError(f"line {number}: not 'name = value': {line[:60]}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseTableError(f"line {number}: not a number: {text}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseTableError(f"line {number}: {name} is {text}")
        if name == TOTAL:
            total = value
            continue
        device = MOS.match(name) or RESISTOR.match(name)
        if device:
            # head and body of a resistor add in power
            devices[device.group(1)] += value * value
    if total is None:
        raise NoiseTableError(f"no {TOTAL}")
    if not devices:
        raise NoiseTableError("no device contributions")
    return total, {name: math.sqrt(power) for name, power in devices.items()}


def block(device):
    """Block name of a device path."""
    if not device.startswith(CORE):
        return "testbench"
    parts = device[len(CORE):].split(".")
    top = parts[0]
    if top == "xline" and len(parts) > 1:
        cell = re.match(r"x(?:apc|trim|bank)(\d)", parts[1])
        return f"apc{cell.group(1)}" if cell else "line bias and dummy"
    if top == "xtia" and len(parts) > 1:
        name = parts[1]
        if name.startswith("xrf"):
            return "tia filters"
        if re.fullmatch(r"x(?:m[1-6]|r[abls])p", name):
            return "tia signal half"
        if re.fullmatch(r"x(?:m[1-6]|r[abls])n", name):
            return "tia dummy half"
        return "tia bias and cm loop"
    return {"xbias": "bias", "xpa": "pa", "xsum": "sum and sf"}.get(top, top[1:])


def group(devices):
    """rms noise of each block, the devices adding in power."""
    power = defaultdict(float)
    for device, value in devices.items():
        power[block(device)] += value * value
    return {name: math.sqrt(value) for name, value in power.items()}


def main(argv):
    if len(argv) > 1:
        print("usage: noise_table.py [NOISE_PRINT]", file=sys.stderr)
        return 2
    # as a post script, the print lies in the run folder
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_all.txt")
    try:
        with open(path) as handle:
            total, devices = read(handle)
    except (OSError, NoiseTableError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    print(f"inoise_na = {total * 1e9:.2f}")
    print(f"# sum of device powers {math.sqrt(sum(v * v for v in devices.values())) * 1e9:.2f} nA")
    for name, value in sorted(group(devices).items(), key=lambda item: -item[1]):
        print(f"# block {name:22s} {value * 1e9:8.2f} nA")
    for name, value in sorted(devices.items(), key=lambda item: -item[1]):
        print(f"# device {name:50s} {value * 1e9:8.2f} nA")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Dark output offset of the transistor receiver, before and after the trim search.

Runs as a command testbench: the corner, seed and cells come from the
SIGNOFF_HEADER and SIGNOFF_NETLIST files, and one ngspice run is made for
each trim code that the search asks for.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from model.trim import MID, TrimError, search

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LEVELS = ["cells/delay_line.spice", "cells/coife.spice", "benches/fixture.spice", "benches/dut.spice"]
OFFSET = re.compile(r"^offset_v\s*=\s*(\S+)\s*$", re.MULTILINE)


def deck(header, netlist, mbps, code):
    rng = 1 if mbps >= 400 else 0
    lines = [f"dark offset at {mbps:g} Mb/s, trim code {code}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [".control", "set num_threads=1",
              f"alterparam rng={rng}", "alterparam idc=0", f"alterparam trim_code={code}", "reset",
              "op", "let offset = v(outp) - v(outn)", 'echo "offset_v = $&offset"', ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(workdir, header, netlist, mbps, code):
    path = workdir / f"offset_{mbps:g}_{code:02d}.sp"
    path.write_text(deck(header, netlist, mbps, code))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True, timeout=600)
    (workdir / f"{path.stem}.log").write_text(result.stdout + result.stderr)
    found = OFFSET.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1 or "error" in result.stderr.lower():
        raise TrimError(f"ngspice failed at trim code {code}, see {path.stem}.log")
    try:
        return float(found[0])
    except ValueError:
        raise TrimError(f"unreadable offset '{found[0]}' at trim code {code}") from None


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"offset: {missing} is not set", file=sys.stderr)
        return 2
    mbps = float(os.environ.get("SIGNOFF_MBPS", "800"))
    (workdir / ".spiceinit").write_text(SPICEINIT)

    try:
        code, trimmed, seen = search(lambda c: simulate(workdir, header, netlist, mbps, c))
        untrimmed = seen[MID] if MID in seen else simulate(workdir, header, netlist, mbps, MID)
    except TrimError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

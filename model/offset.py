"""Dark output offset of the transistor receiver, before and after the trim search.

Runs as a command testbench: the corner, seed and cells come from the
SIGNOFF_HEADER and SIGNOFF_NETLIST files. One DC sweep of the fixture's trim
code source gives the offset at every code, each point solved from the one
before, and the search reads its codes from that table.
"""

import os
import sys

from model import cost
from model.receiver import LEVELS
from model.spice import ROOT, Corner, SpiceError
from model.trim import BITS, MID, TrimError, search
from model.waveform import WaveformError, read_table

TOP = (1 << BITS) - 1
TABLE = "offset_{mbps:g}.txt"


def body(mbps, codes=None):
    """Range, dark inputs and codes, and the sweep of the trim code."""
    settings = {"rng": 1 if mbps >= 400 else 0, "idc": 0, **(codes or {})}
    lines = [f".param {name}={value}" for name, value in sorted(settings.items())]
    # a step of the code can turn over most of the trim switches, which takes more newton
    # iterations than a dc sweep allows by default
    lines.append(".options klu noopiter itl2=200")
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "save outp outn",
                    f"dc vtrimcode 0 {TOP} 1", "let offset = v(outp) - v(outn)",
                    f"wrdata {TABLE.format(mbps=mbps)} offset", ".endc"]


def deck(corner, mbps, codes=None):
    return corner.deck(f"dark offset at {mbps:g} Mb/s", LEVELS, body(mbps, codes))


def read(path):
    """Offsets in V at codes 0 to TOP from the sweep's table."""
    try:
        rows = read_table(path, 2)
    except WaveformError as error:
        raise TrimError(str(error)) from None
    codes = [row[0] for row in rows]
    if codes != [float(code) for code in range(TOP + 1)]:
        raise TrimError(f"{path}: codes {codes[:3]}... are not 0 to {TOP} in steps of one")
    return [row[1] for row in rows]


class Session:
    """The offset at every trim code of one sample and range, from one DC sweep."""

    def __init__(self, corner, mbps, codes=None, timeout=1800):
        try:
            corner.run(f"offset_{mbps:g}", f"dark offset at {mbps:g} Mb/s", LEVELS, body(mbps, codes),
                       timeout=timeout)
        except SpiceError as error:
            raise TrimError(str(error)) from None
        self.table = read(corner.workdir / TABLE.format(mbps=mbps))

    def offset(self, code):
        return self.table[code]



def trim(session):
    """(code, trimmed, offsets) of one sample: the search, and the offsets at the mid and end codes."""
    code, trimmed, seen = search(session.offset)
    ends = {at: seen[at] if at in seen else session.offset(at) for at in (MID, 0, TOP)}
    return code, trimmed, ends


def main():
    try:
        corner = Corner.from_environment()
    except SpiceError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    mbps = float(os.environ.get("SIGNOFF_MBPS", "800"))

    try:
        session = Session(corner, mbps)
        code, trimmed, ends = trim(session)
    except TrimError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"untrimmed_mv = {ends[MID] * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"offset_trim0_mv = {ends[0] * 1e3:.4f}")
    print(f"offset_trim{TOP}_mv = {ends[TOP] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

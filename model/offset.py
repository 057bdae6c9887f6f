"""Dark output offset of the transistor receiver, before and after the trim search.

Runs as a command testbench: the corner, seed and cells come from the
SIGNOFF_HEADER and SIGNOFF_NETLIST files. One ngspice process in pipe mode
holds the sample, and an operating point is solved for each trim code that
the search asks for. The code is the value of the fixture's trim code source,
so a step needs no reset and the circuit is read once.
"""

import os
import re
import sys

from model import cost
from model.receiver import LEVELS
from model.spice import FALLBACK, FRESH, ROOT, ConvergenceError, Corner, Pipe, SpiceError, check
from model.trim import BITS, MID, TrimError, search

OFFSET = re.compile(r"^offset_v\s*=\s*(\S+)$")
TOP = (1 << BITS) - 1


def deck(corner, mbps, codes=None):
    settings = {"rng": 1 if mbps >= 400 else 0, "idc": 0, **(codes or {})}
    lines = [f"dark offset at {mbps:g} Mb/s", *corner.includes()]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += corner.parameters()
    lines += [f".param {name}={value}" for name, value in sorted(settings.items())]
    # every operating point starts cold, where direct newton fails, so go straight to gmin
    # stepping; klu halves the cost of an iteration
    lines += [".options klu noopiter", ".end", ""]
    return "\n".join(lines)


def parse(line, code):
    """The offset in a line of ngspice output, None for other lines."""
    if FALLBACK.search(line):
        check(line)
    if re.search(r"error|not available", line, re.IGNORECASE):
        raise TrimError(f"ngspice at trim code {code}: {line.strip()}")
    found = OFFSET.match(line.strip())
    if not found:
        return None
    try:
        return float(found.group(1))
    except ValueError:
        raise TrimError(f"unreadable offset '{found.group(1)}' at trim code {code}") from None


class Session:
    """One ngspice process in pipe mode that holds the sample while the trim code steps.

    An operating point that does not converge is solved again in fresh processes (FRESH), where
    it starts from nothing that the process solved before (ff_cold, "Operating points that
    depend on what came before" in the design notes); one that fails there too fails the run.
    """

    def __init__(self, corner, mbps, codes=None, timeout=600):
        self.solved = []
        try:
            self.pipe = Pipe(corner.workdir, f"offset_{mbps:g}", deck(corner, mbps, codes), timeout)
        except SpiceError as error:
            raise TrimError(str(error)) from None

    @property
    def restarts(self):
        return self.pipe.starts - 1

    def offset(self, code):
        self.solved.append(code)
        commands = [f"alter vtrimcode dc={code}", "op", "let offset = v(outp) - v(outn)", 'echo "offset_v = $&offset"']
        try:
            for extra in (None, *FRESH):
                if extra is not None:
                    self.pipe.restart()
                try:
                    return self.pipe.ask((extra or []) + commands, lambda line: parse(line, code))
                except ConvergenceError as error:
                    failed = error
            raise TrimError(f"trim code {code}: {failed}, also in fresh ngspice processes ({len(FRESH)} tries)")
        except SpiceError as error:
            raise TrimError(f"trim code {code}: {error}") from None

    def close(self):
        self.pipe.close()


# the offset record (make offset-record) sets this to 1 for the offsets at both end codes, from
# which doc/reach.py takes the trim's reach; the sign-off run leaves them out
ENDS = "COIFE_TRIM_ENDS"


def trim(session, ends=False):
    """(code, trimmed, offsets) of one sample: the search, and the offsets at the mid code and,
    with ends, at both end codes."""
    code, trimmed, seen = search(session.offset)
    wanted = (MID, 0, TOP) if ends else (MID,)
    offsets = {at: seen[at] if at in seen else session.offset(at) for at in wanted}
    return code, trimmed, offsets


def main():
    try:
        corner = Corner.from_environment()
    except SpiceError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    mbps = float(os.environ.get("SIGNOFF_MBPS", "800"))
    ends = os.environ.get(ENDS, "0")
    if ends not in ("0", "1"):
        print(f"offset: {ENDS}={ends}, expected 0 or 1", file=sys.stderr)
        return 2

    session = Session(corner, mbps)
    try:
        code, trimmed, offsets = trim(session, ends == "1")
    except TrimError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    print(f"trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"untrimmed_mv = {offsets[MID] * 1e3:.4f}")
    print(f"trim_code = {code}")
    if ends == "1":
        print(f"offset_trim0_mv = {offsets[0] * 1e3:.4f}")
        print(f"offset_trim{TOP}_mv = {offsets[TOP] * 1e3:.4f}")
    print(f"operating_points = {len(session.solved)}")
    print(f"ngspice_restarts = {session.restarts}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

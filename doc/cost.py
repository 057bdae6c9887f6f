"""Core-minutes of each testbench and planted fault, from the run folders of signoff.

    python3 doc/cost.py build/signoff/coife

Every command testbench ends its log with a '# cpu_seconds = N' note (model/cost.py). A fault
reruns its row's testbench in a copy of the project, under faults/NAME.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NOTE = re.compile(r"^# cpu_seconds = (\S+)\s*$", re.MULTILINE)


class CostError(ValueError):
    pass


def seconds(log):
    """CPU seconds of one command log."""
    found = NOTE.findall(Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise CostError(f"{log}: {len(found)} cpu_seconds notes, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise CostError(f"{log}: cpu_seconds = {found[0]} is not a number") from None
    if not value >= 0:
        raise CostError(f"{log}: cpu_seconds = {found[0]} is not a time")
    return value


def owner(log, root):
    """('testbench', NAME) or ('fault', NAME) that a command log belongs to."""
    parts = Path(log).relative_to(root).parts
    for kind, marker in (("fault", "faults"), ("testbench", "spec")):
        if marker in parts[:-1]:
            return kind, parts[parts.index(marker) + 1]
    raise CostError(f"{log}: neither under spec nor under faults")


def table(root):
    """{(kind, name): (runs, core-minutes)} over every command log below root."""
    root = Path(root)
    logs = sorted(root.rglob("command.log"))
    if not logs:
        raise CostError(f"no command.log below {root}")
    totals = defaultdict(lambda: [0, 0.0])
    for log in logs:
        entry = totals[owner(log, root)]
        entry[0] += 1
        entry[1] += seconds(log) / 60
    return {key: tuple(value) for key, value in totals.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("roots", nargs="+", help="run folders of signoff run (build/signoff/NAME)")
    args = parser.parse_args(argv)
    try:
        rows = {}
        for root in args.roots:
            rows.update({(Path(root).name, *key): value for key, value in table(root).items()})
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print("configuration  kind       name                             runs  core_minutes")
    for (config, kind, name), (runs, minutes) in sorted(rows.items(), key=lambda item: -item[1][1]):
        print(f"{config:14s} {kind:10s} {name:32s} {runs:4d}  {minutes:12.1f}")
    print(f"{'total':58s} {sum(runs for runs, _ in rows.values()):4d}  {sum(m for _, m in rows.values()):12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

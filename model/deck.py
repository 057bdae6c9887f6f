"""A plain ngspice testbench deck run as a command testbench, with its corner's calibrated codes.

A plain deck cannot know its corner by name, so the receiver's decks run through this command:

    python3 -m model.deck benches/noise.sp [--post benches/loops_post.py] [--param cpd=300f]

The deck keeps its title line and its includes. An include of a cell file whose subcircuits
the signoff netlist already holds is dropped, so a listed cell is simulated from that netlist
(the drawn delay line from its extraction). The log is written to deck.log in the run folder,
where a post script finds it with the deck's other output files.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from model import cost
from model.spice import FIGURE, ROOT, Corner, SpiceError, failure

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LOG = "deck.log"


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def compose(deck, corner, root=ROOT):
    """Deck text for one corner: title, corner includes, then the deck less the cells in the netlist."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("a deck starts with its title line")
    listed = subcircuits(corner.netlist.read_text())
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        target = root / match.group(1).strip("\"'")
        if not target.is_file():
            raise SpiceError(f"the deck includes {match.group(1)}, which does not exist")
        defined = subcircuits(target.read_text())
        if target.parent == root / "cells" and defined and defined <= listed:
            continue
        body.append(f".include {target}")
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0], *corner.includes(), *body, *corner.parameters(), ".end", ""])


def check_log(log, need_figures=True):
    """Figures and '# ' notes of a deck's log; any ngspice error, or a log without figures where they
    are needed, fails."""
    for line in log.splitlines():
        if failure(line):
            raise SpiceError(failure(line))
    found = [line.strip() for line in log.splitlines() if FIGURE.match(line.strip()) or line.startswith("# ")]
    figures = [line for line in found if FIGURE.match(line)]
    if not figures and need_figures:
        raise SpiceError("the deck printed no figure")
    for line in figures:
        value = FIGURE.match(line).group(2)
        try:
            float(value)
        except ValueError:
            raise SpiceError(f"unreadable figure: {line}") from None
    return found


def run(deck_path, corner, post=None, timeout=3600):
    deck_path = Path(deck_path)
    text = compose(deck_path.read_text(), corner)
    name = deck_path.stem
    (corner.workdir / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.workdir, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
    (corner.workdir / LOG).write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {LOG}")
    lines = check_log(result.stdout, need_figures=not post)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(corner.workdir))
        done = subprocess.run([sys.executable, str(ROOT / post), str(corner.workdir / LOG)], cwd=ROOT, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment, timeout=600)
        if done.returncode != 0:
            raise SpiceError(f"{post} failed: {done.stdout.strip()}")
        lines += [line for line in done.stdout.splitlines() if line.strip()]
        if not any(FIGURE.match(line.strip()) for line in lines):
            raise SpiceError(f"neither the deck nor {post} printed a figure")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a testbench deck with its corner's codes")
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the run folder and prints more figures")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a parameter of the deck, for records")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(args.param)
        lines = run(args.deck, corner, args.post)
    except (OSError, SpiceError) as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

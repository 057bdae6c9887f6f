"""Bank code choice and tap spacings of the delay_ac testbench, read from the log given."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bank import choose  # noqa: E402

CODES = range(8)
LINE = re.compile(r"^(delay|delay12)_code(\d)_ns = (\S+)$", re.MULTILINE)

if len(sys.argv) != 2:
    print("usage: delay_post.py LOG", file=sys.stderr)
    sys.exit(2)
log = Path(sys.argv[1]).read_text()
found = {}
for name, code, value in LINE.findall(log):
    found[(name, int(code))] = float(value)
missing = [f"{name}_code{code}" for code in CODES for name in ("delay", "delay12") if (name, code) not in found]
if missing:
    print(f"delay_post: {sys.argv[1]} lacks {', '.join(missing)}", file=sys.stderr)
    sys.exit(1)

table = {code: (found[("delay", code)], found[("delay12", code)]) for code in CODES}
try:
    code = choose(table)
except ValueError as error:
    print(f"delay_post: {error}", file=sys.stderr)
    sys.exit(1)
print(f"bank_code = {code}")
for spacing in table[code]:
    print(f"spacing_ns = {spacing:.4f}")

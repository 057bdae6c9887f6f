"""Tap transconductance against DAC code, its smooth fit, differential nonlinearity and inversion."""

import re
import sys

import numpy as np
from scipy.optimize import least_squares

from model import cost
from model.spice import FIGURE, FRESH, ConvergenceError, Corner, Pipe, SpiceError
from model.spice import check as check_line

TAPS = (0, 1, 2)
FULL = 63
CODES = np.arange(-FULL, FULL + 1)
FREQUENCY = 10e6


class TableError(ValueError):
    pass


def bits(code):
    """Sign bit and magnitude bits 5..0 of a signed code, as 0/1."""
    magnitude = abs(int(code))
    if magnitude > FULL:
        raise TableError(f"code {code} lies outside -{FULL}..{FULL}")
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def measure(corner, codes=CODES):
    """Transconductance in S of each tap at every code, from one ngspice session.

    The table goes to tap_table.txt in the run folder, as 'gm<tap>_<code> = value' lines.
    """
    search = Search(corner)
    try:
        tables = {tap: check(codes, [search.gain(int(code), tap) for code in codes]) for tap in TAPS}
    finally:
        search.close()
    lines = [f"gm{tap}_{code_name(code)} = {value:.6e}" for tap in TAPS for code, value in zip(codes, tables[tap])]
    (corner.workdir / "tap_table.txt").write_text("# written by model.taps\n" + "\n".join(lines) + "\n")
    return tables, search.restarts


class Search:
    """Tap transconductances at 10 MHz at the codes asked for, from one ngspice session of the
    table's circuit, which steps the three taps' code by alter.

    An ac analysis solves its operating point from a cold start. One that does not converge is
    solved again in fresh processes (FRESH), and one that fails there too fails the search.
    """

    def __init__(self, corner, timeout=600):
        self.gains = {}
        text = corner.deck("tap transconductance against code", ["benches/model/tap_table.spice"],
                           ["vcode code 0 0", ".options klu noopiter"])
        self.pipe = Pipe(corner.workdir, "tap_table", text, timeout)

    @property
    def restarts(self):
        return self.pipe.starts - 1

    def gain(self, code, tap):
        """Transconductance in S of one tap at one code; the three taps are measured together."""
        if code not in self.gains:
            bits(code)
            lines = [f"alter vcode dc={code}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
            for each in TAPS:
                lines.append(f"let g = real((i(vm{each}p) - i(vm{each}n)) / (v(x{each}p) - v(x{each}n)))")
                lines.append(f'echo "gm{each} = $&g"')
            lines.append("destroy all")
            for extra in (None, *FRESH):
                if extra is not None:
                    self.pipe.restart()
                found = {}
                try:
                    self.pipe.ask((extra or []) + lines, lambda line: read_gain(line, found, code))
                    break
                except ConvergenceError as error:
                    failed = error
            else:
                raise SpiceError(f"tap table at code {code}: {failed}, also in fresh ngspice processes")
            self.gains[code] = found
        return self.gains[code][tap]

    def close(self):
        self.pipe.close()


def read_gain(line, found, code):
    """Collect the gm lines of one code; the found dict once all three taps are in, else None."""
    check_line(line)
    if re.search(r"error|not available", line, re.IGNORECASE):
        raise SpiceError(f"tap table at code {code}: {line.strip()}")
    match = FIGURE.match(line.strip())
    if match and re.fullmatch(r"gm[0-2]", match.group(1)):
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"tap table at code {code}: unreadable {line.strip()}") from None
        if not np.isfinite(value):
            raise TableError(f"tap table at code {code}: {line.strip()} is not finite")
        found[int(match.group(1)[2])] = value
    return found if len(found) == len(TAPS) else None


def choose(gain, weight, full=FULL):
    """Code whose gain over the full-scale gain lies nearest the weight, by bisection.

    gain(code) gives the tap's transconductance. The table must rise with the code, as
    tap_monotonic holds it, and then the nearest code is one of the two that straddle the
    weight, which the bisection finds in seven steps of the 127 codes. Ties take the smaller
    magnitude, as code_for does over a whole table.
    """
    if not np.isfinite(weight):
        raise TableError(f"weight {weight} is not finite")
    top = gain(full)
    if not top > 0 or not gain(-full) < 0:
        raise TableError(f"the table does not rise from code -{full} to code {full}")

    def ratio(code):
        return gain(code) / top

    low, high = -full, full
    while high - low > 1:
        middle = (low + high) // 2
        if ratio(middle) < weight:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: (abs(ratio(code) - weight), abs(code)))


def check(codes, values):
    codes = np.asarray(codes, dtype=int)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 8:
        raise TableError("a gain table needs one value for each of at least eight codes")
    if np.any(np.diff(codes) <= 0):
        raise TableError("table codes are not increasing")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    return values


def pair_gm(current, scale, degeneration, exponent):
    """Transconductance of a degenerated pair whose own gm follows current**exponent."""
    raw = scale * np.abs(current) ** exponent
    return raw / (1.0 + degeneration * raw / scale)


def tap_gm(codes, scale, degeneration, exponent, tail, offset=0.0):
    """Difference of the two pairs' gm, with tails tail + c/64 and tail - c/64 (in units of I0)."""
    share = np.asarray(codes, dtype=float) / (FULL + 1)
    difference = pair_gm(tail + share, scale, degeneration, exponent) - pair_gm(tail - share, scale, degeneration, exponent)
    return difference + offset


LOWER = (0.0, 0.0, 0.2, (FULL + 0.5) / (FULL + 1), -np.inf)
UPPER = (np.inf, 10.0, 1.5, 3.0, np.inf)
EVALUATIONS = 5000

# starting grid, with scale and offset solved linearly at each point
DEGENERATIONS = np.linspace(0.0, 4.0, 17)
EXPONENTS = np.linspace(0.3, 1.4, 12)
TAILS = np.array([1.0, 1.05, 1.15, 1.3, 1.6, 2.0, 2.6])


def start(codes, target):
    """Grid point of (degeneration, exponent, tail) with its best scale and offset."""
    best = None
    ones = np.ones(len(codes))
    for degeneration in DEGENERATIONS:
        for exponent in EXPONENTS:
            for tail in TAILS:
                shape = tap_gm(codes, 1.0, degeneration, exponent, tail)
                basis = np.column_stack([shape, ones])
                (scale, offset), *_ = np.linalg.lstsq(basis, target, rcond=None)
                if scale <= 0:
                    continue
                error = float(np.sum((basis @ [scale, offset] - target) ** 2))
                if best is None or error < best[0]:
                    best = (error, [scale, degeneration, exponent, max(tail, LOWER[3]), offset])
    if best is None:
        raise TableError("no starting point fits the table")
    return best[1]


def fit(codes, values):
    """Parameters (scale, degeneration, exponent, tail, offset) of tap_gm that best match the table."""
    values = check(codes, values)
    span = float(np.max(np.abs(values)))
    if span == 0:
        raise TableError("the table is zero at every code")
    sign = 1.0 if values[-1] >= values[0] else -1.0
    target = sign * values / span
    result = least_squares(lambda p: tap_gm(codes, *p) - target, start(codes, target),
                           bounds=(LOWER, UPPER), x_scale="jac", max_nfev=EVALUATIONS)
    if not result.success:
        raise TableError(f"the table does not fit the degenerated pair: {result.message}")
    scale, degeneration, exponent, tail, offset = result.x
    return sign * scale * span, degeneration, exponent, tail, sign * offset * span


def smooth(codes, values):
    """The table as its fitted degenerated pairs give it, without step errors."""
    return tap_gm(codes, *fit(codes, values))


def dnl(codes, values):
    """Each step of the table over the same step of its smooth fit, less one, in LSB."""
    values = check(codes, values)
    steps = np.diff(smooth(codes, values))
    if np.any(steps == 0) or np.any(np.sign(steps) != np.sign(steps[len(steps) // 2])):
        raise TableError("the smooth fit is not monotonic, so the table has no LSB")
    return np.diff(values) / steps - 1.0


def negative_steps(codes, values):
    """Number of steps against the table's direction, over both signs of the code."""
    values = check(codes, values)
    direction = np.sign(values[-1] - values[0])
    if direction == 0:
        raise TableError("the table ends at the value it starts from, so it has no direction")
    return int(np.count_nonzero(np.sign(np.diff(values)) == -direction))


def largest_step(codes, values):
    """(code, dnl) of the table's largest |dnl|; the code is the upper end of the step."""
    errors = dnl(codes, values)
    index = int(np.argmax(np.abs(errors)))
    return int(codes[index + 1]), float(errors[index])


def worst(tables, codes=CODES):
    """(tap, code, dnl) of the largest |dnl| over the tables."""
    return pick({tap: largest_step(codes, tables[tap]) for tap in tables})


def pick(steps):
    """(tap, code, dnl) of the largest |dnl| among each tap's largest steps; ties take the lower tap."""
    if not steps:
        raise TableError("no tables")
    tap = max(steps, key=lambda t: (abs(steps[t][1]), -t))
    return (tap, *steps[tap])


def relative(codes, values, full=FULL):
    """Table over its value at the positive full-scale code."""
    values = check(codes, values)
    codes = list(np.asarray(codes))
    if full not in codes:
        raise TableError(f"table lacks code {full}")
    reference = values[codes.index(full)]
    if reference == 0:
        raise TableError("full-scale gain is zero")
    return values / reference


def at(values, code, codes=CODES):
    """Table value at one code."""
    codes = list(np.asarray(codes))
    if code not in codes:
        raise TableError(f"table lacks code {code}")
    return float(values[codes.index(code)])


def code_for(weight, codes, values):
    """Code whose gain, relative to full scale, lies nearest the weight; ties take the smaller magnitude."""
    if not np.isfinite(weight):
        raise TableError(f"weight {weight} is not finite")
    ratio = relative(codes, values)
    order = sorted(range(len(codes)), key=lambda i: (abs(ratio[i] - weight), abs(codes[i])))
    return int(codes[order[0]])


def main():
    try:
        corner = Corner.from_environment()
        tables, restarts = measure(corner)
        steps = {tap: largest_step(CODES, tables[tap]) for tap in TAPS}
        negative = {tap: negative_steps(CODES, tables[tap]) for tap in TAPS}
    except (SpiceError, TableError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for tap in TAPS:
        values = tables[tap]
        print(f"tap{tap}_gm_full_ms = {values[-1] * 1e3:.4f}")
        print(f"tap{tap}_gm_negative_full_ms = {values[0] * 1e3:.4f}")
        print(f"tap{tap}_dnl_lsb = {abs(steps[tap][1]):.4f}")
        print(f"tap{tap}_negative_steps = {negative[tap]}")
    tap, code, value = pick(steps)
    print(f"tap_dnl_tap = {tap}")
    print(f"tap_dnl_code = {code}")
    print(f"tap_dnl_lsb = {abs(value):.4f}")
    print(f"tap_negative_steps = {sum(negative.values())}")
    print(f"ngspice_restarts = {restarts}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

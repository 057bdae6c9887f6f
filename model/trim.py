"""Offset trim search: binary search on the sign of the output offset."""

import math

BITS = 5
MID = 1 << (BITS - 1)


class TrimError(RuntimeError):
    pass


def search(measure, bits=BITS):
    """Return (code, offset) for the trim code with the smallest |offset|.

    The slope of offset against code is taken from the two end codes, so the
    search serves either sense of the trim. A binary search from the MSB ends
    on the last code C whose offset still lies on the starting side of zero,
    and the best of C - 1, C and C + 1 is kept, because the crossing can lie on
    either side of C.
    """
    top = (1 << bits) - 1
    seen = {}

    def offset(code):
        if code not in seen:
            value = measure(code)
            if value is None or not math.isfinite(value):
                raise TrimError(f"no offset at trim code {code}")
            seen[code] = float(value)
        return seen[code]

    slope = offset(top) - offset(0)
    if slope == 0:
        raise TrimError("offset does not move with the trim code")
    sense = 1.0 if slope > 0 else -1.0

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if sense * offset(trial) < 0:
            code = trial

    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c <= top]
    best = min(candidates, key=lambda c: (abs(offset(c)), c))
    return best, offset(best), dict(seen)

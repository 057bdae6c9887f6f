"""Offset trim search: from the mid code, straight-line steps to the sign change."""

import math

BITS = 5
MID = 1 << (BITS - 1)
# offset per trim code that the first step assumes, in V: the trim's LSB lies between 3.3 and
# 6.0 mV over the corners and ranges, and the offset rises with the code. From the second
# point on the search takes the slope from its own points, so this sets only its first step.
SLOPE = 4.5e-3


class TrimError(RuntimeError):
    pass


def search(measure, bits=BITS, slope=SLOPE):
    """Return (code, offset, seen) for the trim code with the smallest |offset|.

    The mid code gives the untrimmed offset, and the first step goes to the zero of a line of
    the assumed slope through it. Every later step goes to the zero of the line through two
    measured codes: the neighbouring pair whose offsets have opposite signs once there is one,
    the two with the smallest |offset| before. The search ends at two neighbouring codes whose
    offsets straddle zero, and keeps the better one, or at an end code whose offset is smaller
    than its neighbour's and of the same sign. A step never lands on a measured code or outside
    a straddling pair, so a wrong slope costs steps and never the result. A linear table takes
    three or four operating points, against five or six for a search that measured both end
    codes first.
    """
    top = (1 << bits) - 1
    mid = 1 << (bits - 1)
    seen = {}

    def offset(code):
        if code not in seen:
            value = measure(code)
            if value is None or not math.isfinite(value):
                raise TrimError(f"no offset at trim code {code}")
            seen[code] = float(value)
        return seen[code]

    def positive(code):
        return offset(code) > 0

    def nearest_zero(codes):
        return sorted(codes, key=lambda c: (abs(offset(c)), c))

    def done():
        """The codes to choose from once the crossing is found, else None."""
        zeros = [c for c in seen if offset(c) == 0]
        if zeros:
            return zeros
        for low in sorted(seen):
            if low + 1 in seen and positive(low) != positive(low + 1):
                return [low, low + 1]
        for end, inner in ((0, 1), (top, top - 1)):
            if end in seen and inner in seen and positive(end) == positive(inner) \
                    and abs(offset(end)) < abs(offset(inner)):
                return [end]
        return None

    def straddling():
        """The neighbouring measured codes whose offsets have opposite signs, nearest zero first."""
        codes = sorted(seen)
        pairs = [(a, b) for a, b in zip(codes, codes[1:]) if positive(a) != positive(b)]
        return min(pairs, key=lambda p: (abs(offset(nearest_zero(p)[0])), p)) if pairs else None

    offset(mid)
    while (choice := done()) is None:
        codes = sorted(seen)
        pair = straddling()
        if len(codes) == 1:
            target = mid - offset(mid) / slope
        else:
            first, second = pair or nearest_zero(codes)[:2]
            rise = offset(second) - offset(first)
            if rise == 0:
                raise TrimError(f"offset does not move between trim codes {first} and {second}")
            target = first - offset(first) * (second - first) / rise
        lowest, highest = (pair[0] + 1, pair[1] - 1) if pair else (0, top)
        code = min(max(math.floor(target + 0.5), lowest), highest)
        if code in seen:
            # the line points at a measured code: take a free neighbour of the code nearest zero,
            # on the side of the line's zero first
            nearest = nearest_zero(codes)[0]
            steps = sorted((nearest + 1, nearest - 1), key=lambda c: abs(c - target))
            free = [c for c in steps if lowest <= c <= highest and c not in seen]
            if not free:
                raise TrimError(f"the search has no code left to try beside trim code {nearest}")
            code = free[0]
        offset(code)

    best = min(choice, key=lambda c: (abs(offset(c)), c))
    return best, offset(best), dict(seen)

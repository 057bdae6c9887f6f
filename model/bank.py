"""Bank code choice from the per-code tap spacings."""

TARGET_NS = 0.94


def choose(table, target=TARGET_NS):
    """Code whose worse spacing lies nearest the target; ties take the lower code.

    table maps code to the spacings (x0 to x1, x1 to x2) in ns.
    """
    if not table:
        raise ValueError("empty delay table")
    for code, spacings in table.items():
        if len(spacings) != 2 or any(s is None or not s > 0 for s in spacings):
            raise ValueError(f"bank code {code}: spacings {spacings} are not two positive delays")

    def error(code):
        return max(abs(s - target) for s in table[code])

    return min(sorted(table), key=error)


def worse(spacings, target=TARGET_NS):
    """The spacing farther from the target."""
    return max(spacings, key=lambda s: abs(s - target))

"""Reading of ngspice wrdata tables."""

import math


class WaveformError(ValueError):
    pass


def read_table(path, columns=2):
    """Rows of floats from a wrdata file; a header line of names is allowed."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}")
            if len(values) != columns:
                raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path}:{number}: value not finite")
            rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: no data")
    return rows

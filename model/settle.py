"""Settling time of a transient record: from an event to the last excursion beyond a tolerance.

    python3 -m model.settle TABLE=EVENT_S ...

Each table holds time and value columns (wrdata). The final value is the mean of the last
tenth of the record, which must itself stay within a fifth of the tolerance, so a record that
is still moving at its end fails rather than giving a short time.
"""

import sys

import numpy as np

from model.waveform import WaveformError, read_table

TOLERANCE = 1e-3


def settling_time(time, value, event, tolerance=TOLERANCE):
    """Time from event to the last sample farther than tolerance from the final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 20:
        raise WaveformError("a settling record needs matching time and value columns of 20 samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("record time does not increase")
    if not time[0] <= event < time[-1]:
        raise WaveformError(f"event at {event:g} s lies outside the record")
    tail = time >= time[-1] - 0.1 * (time[-1] - event)
    final = float(np.mean(value[tail]))
    if np.ptp(value[tail]) > tolerance / 5:
        raise WaveformError(f"the record still moves by {np.ptp(value[tail]) * 1e3:.3f} mV over its last tenth, "
                            "so it has not settled")
    outside = np.nonzero((time >= event) & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise WaveformError("the record ends outside the tolerance")
    # interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - event)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m model.settle TABLE=EVENT_S ...", file=sys.stderr)
        return 2
    try:
        for item in argv:
            path, _, event = item.rpartition("=")
            if not path:
                raise WaveformError(f"'{item}' is not TABLE=EVENT_S")
            rows = np.array(read_table(path, 2))
            name = path.rsplit("/", 1)[-1].removesuffix(".txt")
            print(f"{name}_us = {settling_time(rows[:, 0], rows[:, 1], float(event)) * 1e6:.3f}")
    except (OSError, ValueError, WaveformError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

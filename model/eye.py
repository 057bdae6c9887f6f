"""Vertical eye opening of a sampled NRZ waveform at its best sampling instant."""

import argparse
import sys

import numpy as np

from model.prbs import prbs7
from model.waveform import WaveformError, read_table


def eye_opening(time, value, bits, ui, start, first, last, steps_per_ui=40, search_ui=8):
    """Best opening min(ones) - max(zeros) over sampling delays of 0 to search_ui bits.

    Bit k of the repeating pattern is sent from start + k*ui; it is sampled at
    start + k*ui + delay, and only samples between first and last count.
    A polarity error gives a negative opening.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal-length vectors")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not increasing")
    if not np.all(np.isfinite(value)):
        raise WaveformError("waveform has non-finite values")
    if first < time[0] or last > time[-1] or last <= first:
        raise WaveformError(f"window {first:g}..{last:g} s lies outside the waveform {time[0]:g}..{time[-1]:g} s")
    period = len(bits)
    if (last - first) < period * ui:
        raise WaveformError("window shorter than one pattern period")

    best = None
    for step in range(int(search_ui * steps_per_ui)):
        delay = step * ui / steps_per_ui
        ones, zeros = levels(time, value, bits, ui, start, first, last, delay)
        opening = ones.min() - zeros.max()
        if best is None or opening > best[0]:
            best = (opening, delay)
    return best


def levels(time, value, bits, ui, start, first, last, delay):
    """Samples of the ones and of the zeros at one sampling delay, inside the window."""
    period = len(bits)
    pattern = np.asarray(bits, dtype=int)
    index = np.arange(int(np.ceil((first - start - delay) / ui)), int(np.floor((last - start - delay) / ui)) + 1)
    index = index[index >= 0]
    samples = np.interp(start + index * ui + delay, time, value)
    symbols = pattern[index % period]
    ones = samples[symbols == 1]
    zeros = samples[symbols == 0]
    if ones.size == 0 or zeros.size == 0:
        raise WaveformError("window holds no ones or no zeros")
    return ones, zeros


def main_cursor(time, value, bits, ui, start, first, last, delay):
    """Mean of the ones less the mean of the zeros: the main cursor, with the other cursors averaged out."""
    ones, zeros = levels(np.asarray(time, float), np.asarray(value, float), bits, ui, start, first, last, delay)
    return float(ones.mean() - zeros.mean())


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye opening of an ngspice wrdata file (time, differential output)")
    parser.add_argument("table")
    parser.add_argument("--seed", type=lambda s: int(s, 0), default=0x5A)
    parser.add_argument("--mbps", type=float, default=800.0)
    parser.add_argument("--start-ns", type=float, required=True, help="time at which bit 0 is sent")
    parser.add_argument("--first-ns", type=float, required=True)
    parser.add_argument("--last-ns", type=float, required=True)
    parser.add_argument("--name", default="eye_mv")
    args = parser.parse_args(argv)

    try:
        rows = np.array(read_table(args.table, 2))
        opening, delay = eye_opening(rows[:, 0], rows[:, 1], prbs7(args.seed), 1e-6 / args.mbps,
                                     args.start_ns * 1e-9, args.first_ns * 1e-9, args.last_ns * 1e-9)
    except WaveformError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {opening * 1e3:.3f}")
    print(f"eye_delay_ns = {delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

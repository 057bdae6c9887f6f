"""Loop gain and phase margin from a double-injection (Middlebrook) probe.

The loop is opened between node o (output of the loop's last stage) and node
i (the node it drives) by a probe `vp i o` in series and `ip 0 i` into i.
Run 1 drives vp with 1 V AC (ip off), run 2 drives ip with 1 A AC (vp off).
"""

import argparse
import sys

import numpy as np

from model.waveform import WaveformError, read_table


def loop_gain(v_o1, v_i1, i_p2):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(o)/v(i) and Ti = i(vp)/(1 - i(vp))."""
    v_o1, v_i1, i_p2 = (np.asarray(x, dtype=complex) for x in (v_o1, v_i1, i_p2))
    t_v = -v_o1 / v_i1
    t_i = i_p2 / (1.0 - i_p2)
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def phase_margin(freq, gain):
    """Worst phase margin in degrees over the crossings where |T| falls through 1.

    The phase is unwrapped and counted from its value where |T| peaks, taken
    within -270 to 90 degrees, so a loop that is positive there reads as a lag
    of 180 degrees and its margin is negative.
    A loop inside a slower one (the dummy tia half inside the cm loop) starts
    below 1 and rises, so its low-frequency part is not a crossing.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise WaveformError("frequency is not increasing")
    if not np.all(np.isfinite(gain)):
        raise WaveformError("loop gain has non-finite values")
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1.0:
        raise WaveformError(f"loop gain never exceeds 1 (peak {magnitude[peak]:.3g})")
    if magnitude[-1] > 1.0:
        raise WaveformError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if phase[peak] > np.pi / 2:
        phase -= 2 * np.pi

    margins = []
    for k in np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0] + 1:
        x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
        y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
        share = y0 / (y0 - y1)
        crossing = np.exp(x0 + share * (x1 - x0))
        phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
        margins.append((180.0 + np.degrees(phase_at), crossing))
    return min(margins)


def read_probe(path):
    """Columns freq, re/im v(o) and v(i) of run 1, re/im i(vp) of run 2."""
    rows = np.array(read_table(path, 7))
    freq = rows[:, 0]
    v_o1 = rows[:, 1] + 1j * rows[:, 2]
    v_i1 = rows[:, 3] + 1j * rows[:, 4]
    i_p2 = rows[:, 5] + 1j * rows[:, 6]
    return freq, loop_gain(v_o1, v_i1, i_p2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of each probe table, printed as NAME = degrees")
    parser.add_argument("pairs", nargs="+", help="NAME=TABLE")
    args = parser.parse_args(argv)

    status = 0
    for pair in args.pairs:
        name, _, path = pair.partition("=")
        if not path:
            print(f"loopgain: expected NAME=TABLE, got {pair}", file=sys.stderr)
            return 2
        try:
            freq, gain = read_probe(path)
            margin, crossing = phase_margin(freq, gain)
        except WaveformError as error:
            print(f"loopgain: {path}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {margin:.2f}")
        print(f"# {path}: peak gain {np.abs(gain).max():.3g}, unity at {crossing / 1e6:.4g} MHz")
    return status


if __name__ == "__main__":
    sys.exit(main())

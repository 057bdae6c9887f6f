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
    """Phase margin in degrees at the first unity crossing of |T| from above."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise WaveformError("frequency is not increasing")
    if not np.all(np.isfinite(gain)):
        raise WaveformError("loop gain has non-finite values")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise WaveformError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is not above 1")
    phase = np.unwrap(np.angle(gain))
    if phase[0] > np.pi / 2:
        # a loop that is positive at dc counts its phase from -180 degrees, so its margin is negative
        phase -= 2 * np.pi
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise WaveformError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = np.exp(x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(phase_at), crossing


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
        print(f"# {path}: dc gain {abs(gain[0]):.3g}, unity at {crossing / 1e6:.4g} MHz")
    return status


if __name__ == "__main__":
    sys.exit(main())

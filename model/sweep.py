"""Model eye against input amplitude in both ranges, with a bit error ratio estimated from .noise.

The model is linear, so it scales the eye only up to each range's nominal input: above it the
transistor eye compresses, and the input range record (model.calibrate --uapp) gives the eye
on transistors there.
"""

import math
import sys

from model import receiver
from model.calibrate import Calibration
from model.spice import Corner, SpiceError, figures, require

AMPLITUDES = {800: [10e-6, 20e-6, 30e-6, 40e-6], 200: [2.5e-6, 5e-6, 7.5e-6, 10e-6]}
NOISE_BAND = (1e6, 10e9)
TARGET_Q = 7.034


def noise_control(span, codes):
    lines = [".control", "set num_threads=1"]
    lines += span.settings(codes)
    lines += ["reset", f"noise v(outp, outn) vbits dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot noise2", 'echo "output_noise_v = $&onoise_total"', ".endc"]
    return lines


def output_noise(corner, span, codes):
    """Rms differential output noise in V over the whole band, from .noise at the calibrated codes."""
    log = corner.run(f"noise_{span.mbps}", "output noise with the calibrated codes",
                     receiver.LEVELS + ["benches/model/input_ac.spice"], noise_control(span, codes))
    (value,) = require(figures(log), ["output_noise_v"], "noise")
    if not value > 0:
        raise SpiceError(f"output noise {value} is not positive")
    return value


def bit_error_ratio(eye, sigma):
    """Both rails sit eye/2 from the slicer at their worst; Gaussian noise of sigma crosses it."""
    if sigma <= 0:
        raise ValueError("noise must be positive")
    if eye <= 0:
        return 0.5
    return 0.5 * math.erfc(eye / 2 / (sigma * math.sqrt(2)))


def sensitivity(eye, sigma, amplitude):
    """Input amplitude whose eye holds each rail TARGET_Q sigma from the slicer (a ratio of 1e-12)."""
    if eye <= 0 or sigma <= 0:
        raise ValueError("sensitivity needs an open eye and positive noise")
    return amplitude * 2 * TARGET_Q * sigma / eye


def main():
    try:
        corner = Corner.from_environment()
        for mbps in (800, 200):
            span = receiver.RANGES[mbps]
            with Calibration(corner, span) as calibration:
                eye = calibration.model_eye()
                codes = calibration.fixture_codes()
            sigma = output_noise(corner, span, codes)
            print(f"noise_{mbps}_mv = {sigma * 1e3:.4f}")
            print(f"sensitivity_{mbps}_ua = {sensitivity(eye, sigma, span.amplitude) * 1e6:.3f}")
            for amplitude in AMPLITUDES[mbps]:
                if amplitude > span.amplitude:
                    raise ValueError(f"the linear model does not scale the eye above {span.amplitude * 1e6:g} uApp")
                scaled = eye * amplitude / span.amplitude
                label = f"{mbps}_{amplitude * 1e6:g}ua".replace(".", "p")
                print(f"eye_{label}_mv = {scaled * 1e3:.3f}")
                print(f"ber_{label} = {bit_error_ratio(scaled, sigma):.3e}")
    except (SpiceError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

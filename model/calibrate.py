"""Calibration of the receiver from the model, then its eye on transistors with the chosen codes."""

import argparse
import sys

import numpy as np

from model import bank, codes, cost, eye, fir, fit, offset, receiver, taps
from model.spice import Corner, SpiceError
from model.trim import TrimError
from model.waveform import WaveformError, read_table

START = 5e-9
WINDOW = {800: (38e-9, 198e-9), 200: (38e-9, 674e-9)}
# the step limit is half the 100 ps edge at 800 Mb/s; at 200 Mb/s a limit of 200 ps already
# moves the eye by 0.8 mV, so that range keeps one edge
RUN = {800: "tran 50p 200n", 200: "tran 100p 675n"}
NAMES = {800: ("eye_mv", "model_eye_mv", "model_error_pct"),
         200: ("eye200_mv", "model_eye200_mv", "model_error200_pct")}


class Calibration:
    """Codes of one range at one corner and the model's output with them.

    It holds an ngspice session of the receiver until it is closed, so use it in a with block.
    """

    def __init__(self, corner, span):
        self.corner = corner
        self.span = span
        # one ngspice session serves the delay table, the block responses and the trim
        self.session = receiver.Session(corner, f"receiver_{span.mbps}")
        try:
            self.delays = self.session.delay_table()
            self.bank_code = bank.choose(self.delays)
            self.blocks = self.session.responses(span, self.bank_code)
            self.pulses = {tap: receiver.pulse(receiver.path(self.blocks[tap], tap, 1.0), span) for tap in span.taps}

            if span.mbps == 800:
                center = fit.main_time(*self.pulses[1])
                samples = {tap: fit.cursors(*self.pulses[tap], span.ui, center) for tap in span.taps}
                self.weights = fit.weights(samples)
            else:
                self.weights = {1: self.level_of_800()}
            search = taps.Search(corner)
            try:
                self.full = {tap: search.gain(taps.FULL, tap) for tap in span.taps}
                self.codes = {tap: self.code(tap, search) for tap in span.taps}
                self.gains = {tap: search.gain(self.codes[tap], tap) for tap in span.taps}
            finally:
                search.close()
        except BaseException:
            self.session.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        self.session.close()

    def trim(self):
        """(code, trimmed, offsets) of the dark receiver with the calibrated codes."""
        self.session.dark(self.span, self.fixture_codes())
        return offset.trim(self.session)

    def level_of_800(self):
        """Weight of tap1_200 that gives the main pulse the peak it has at 800 Mb/s with tap1 at full scale.

        Both ranges then present the same level to the comparator, and the trim step at the
        output stays as small as at 800 Mb/s.
        """
        fast = receiver.RANGES[800]
        blocks = self.session.responses(fast, self.bank_code, tap_list=(1,))
        peak_800 = fit.main_peak(receiver.pulse(receiver.path(blocks[1], 1, 1.0), fast)[1])
        peak_200 = fit.main_peak(self.pulses[1][1])
        return min(1.0, peak_800 / peak_200)

    def code(self, tap, search):
        if tap == 1 and self.span.mbps == 800:
            return taps.FULL
        return taps.choose(lambda code: search.gain(code, tap), self.weights[tap])

    def ratio(self, tap):
        """Gain of a tap at its code over its gain at full scale."""
        return self.gains[tap] / self.full[tap]

    def output(self, bits):
        response = sum(receiver.path(self.blocks[tap], tap, self.ratio(tap)) for tap in self.span.taps)
        return receiver.periodic(response, self.span, bits)

    def model_eye(self):
        bits = receiver.pattern_bits()
        time, value = self.output(bits)
        period = self.span.period
        tiled_time = np.concatenate([time + k * period for k in range(3)])
        tiled = np.tile(value, 3)
        opening, _ = eye.eye_opening(tiled_time, tiled, bits, self.span.ui, 0.0, period, 2 * period)
        return opening

    def fixture_codes(self):
        codes = {"bank_code": self.bank_code}
        codes.update(receiver.tap_codes(self.span, {tap: self.codes.get(tap, 0) for tap in (0, 1, 2)}))
        return codes

    def coefficients(self):
        """FIR taps in S: each tap's transconductance at its code."""
        return dict(self.gains)


def eye_control(span, settings, amplitude, name):
    """Netlist option and control lines of the PRBS7 transient."""
    # klu serves this transient alone, because ngspice refuses .noise under it; it must be a
    # netlist option, since the solver is chosen when the circuit is read
    lines = [".option klu noopiter", ".control", "set num_threads=1", "set wr_singlescale",
             "save " + " ".join(receiver.probes(receiver.NODES["out"], receiver.NODES["x0"]))]
    lines += span.settings(settings, small_signal=False)
    lines += [f"alterparam amplitude={amplitude:g}", f"alterparam idc={amplitude / 2:g}"]
    lines += ["reset", RUN[span.mbps],
              f"let out = {receiver.NODES['out']}", f"let x0 = {receiver.NODES['x0']}",
              f"wrdata {name}.txt out x0", ".endc"]
    return lines


def transistor_eye(corner, span, settings, amplitude):
    """Output and x0 of the whole receiver on transistors for PRBS7 with the given codes and amplitude."""
    name = f"eye_{span.mbps}"
    if amplitude != span.amplitude:
        name += f"_{amplitude * 1e6:g}ua".replace(".", "p")
    corner.run(name, f"eye at {span.mbps} Mb/s with the calibrated codes",
               receiver.LEVELS + [f"benches/model/input_prbs_{span.mbps}.spice"],
               eye_control(span, settings, amplitude, name), timeout=3600)
    rows = np.array(read_table(corner.workdir / f"{name}.txt", 3))
    return rows[:, 0], rows[:, 1], rows[:, 2]


def measure_eye(corner, span, calibration, settings, amplitude):
    """(opening, main cursor, FIR error in %) of the transistor eye at one amplitude."""
    time, out, front = transistor_eye(corner, span, settings, amplitude)
    bits = receiver.pattern_bits()
    first, last = WINDOW[span.mbps]
    opening, delay = eye.eye_opening(time, out, bits, span.ui, START, first, last)
    if opening <= 0:
        raise WaveformError(f"the transistor eye is closed ({opening * 1e3:.1f} mV) at {amplitude * 1e6:g} uApp, "
                            "so the model error has no base")
    cursor = eye.main_cursor(time, out, bits, span.ui, START, first, last, delay)
    fir_pct, _, _ = fir.error(time, front, out, calibration.coefficients(), cursor, first, last)
    return opening, cursor, fir_pct


def run(corner, mbps):
    span = receiver.RANGES[mbps]
    with Calibration(corner, span) as calibration:
        model_eye = calibration.model_eye()
        settings = calibration.fixture_codes()
        trim_code, trimmed, ends = calibration.trim()
    untrimmed = ends[offset.MID]
    settings["trim_code"] = trim_code
    opening, cursor, fir_pct = measure_eye(corner, span, calibration, settings, span.amplitude)

    committed = codes.read(corner.name)
    drift_name, drift = codes.drift(calibration.fixture_codes(), committed, list(codes.RANGE_NAMES[mbps]))

    eye_name, model_name, error_name = NAMES[mbps]
    print(f"{eye_name} = {opening * 1e3:.3f}")
    print(f"{model_name} = {model_eye * 1e3:.3f}")
    print(f"{error_name} = {abs(model_eye - opening) / opening * 100:.3f}")
    print(f"fir_error_pct = {fir_pct:.3f}")
    print(f"bank_code = {calibration.bank_code}")
    for tap in span.taps:
        name = f"tap{tap}_code" if mbps == 800 else "tap1_200_code"
        print(f"{name} = {calibration.codes[tap]}")
    print(f"trim_code = {trim_code}")
    print(f"code_drift_lsb = {drift}")
    print(f"# largest drift from {codes.path(corner.name).name} at {drift_name}")
    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"main_cursor_mv = {cursor * 1e3:.3f}")
    for tap in span.taps:
        print(f"weight{tap} = {calibration.weights[tap]:.4f}")


def input_range(corner, mbps, amplitudes):
    """Transistor eyes at other input amplitudes with the codes calibrated at the nominal one.

    The model is linear, so its eye scales with the amplitude; its error against each
    transistor eye says where its figures stand.
    """
    span = receiver.RANGES[mbps]
    with Calibration(corner, span) as calibration:
        model_eye = calibration.model_eye()
        settings = calibration.fixture_codes()
        trim_code, _, _ = calibration.trim()
    settings["trim_code"] = trim_code
    print(f"bank_code = {calibration.bank_code}")
    print(f"trim_code = {trim_code}")
    for amplitude in amplitudes:
        label = f"{mbps}_{amplitude * 1e6:g}ua".replace(".", "p")
        opening, _, _ = measure_eye(corner, span, calibration, settings, amplitude)
        scaled = model_eye * amplitude / span.amplitude
        print(f"eye_{label}_mv = {opening * 1e3:.3f}")
        print(f"model_eye_{label}_mv = {scaled * 1e3:.3f}")
        print(f"model_error_{label}_pct = {abs(scaled - opening) / opening * 100:.3f}")


def amplitudes(text):
    try:
        values = [float(item) * 1e-6 for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of amplitudes in uApp") from None
    if not values or any(not value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds an amplitude that is not positive")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibrate the receiver and run its eye on transistors")
    parser.add_argument("--mbps", type=int, choices=sorted(receiver.RANGES), default=800)
    parser.add_argument("--uapp", type=amplitudes,
                        help="other input amplitudes in uApp, comma separated, for the input range record")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a testbench parameter, for records (cpd=300f)")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(args.param)
        if args.uapp:
            input_range(corner, args.mbps, args.uapp)
        else:
            run(corner, args.mbps)
    except (SpiceError, TrimError, WaveformError, taps.TableError, fit.FitError, codes.CodeError, ValueError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

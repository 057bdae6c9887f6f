"""Small-signal model of the receiver from its block responses, and the transistor runs that feed it."""

import re
from dataclasses import dataclass

import numpy as np

from model.prbs import PERIOD, prbs7
from model.spice import SpiceError, figures, require
from model.waveform import WaveformError, read_table

LEVELS = ["cells/coife.spice", "benches/fixture.spice", "benches/dut.spice"]
NODES = {
    "x0": "v(xdut.xcore.x0p) - v(xdut.xcore.x0n)",
    "x1": "v(xdut.xcore.x1p) - v(xdut.xcore.x1n)",
    "x2": "v(xdut.xcore.x2p) - v(xdut.xcore.x2n)",
    "sum": "v(xdut.xcore.sump) - v(xdut.xcore.sumn)",
    "out": "v(outp) - v(outn)",
}
EDGE = 100e-12
SEED = 0x5A
DELAY_FREQUENCY = 20e6
TOP_FREQUENCY = 10e9


def probes(*expressions):
    """Nodes whose voltages a set of v() expressions reads, in order and without repeats."""
    nodes = []
    for expression in expressions:
        found = re.findall(r"v\(([^()\s]+)\)", expression)
        if not found:
            raise SpiceError(f"'{expression}' reads no node voltage")
        nodes += [node for node in found if node not in nodes]
    return nodes


SAVED = " ".join(probes(*NODES.values()))


@dataclass(frozen=True)
class Range:
    mbps: int
    rng: int
    amplitude: float
    taps: tuple

    @property
    def ui(self):
        return 1e-6 / self.mbps

    @property
    def period(self):
        return PERIOD * self.ui

    @property
    def harmonics(self):
        return int(TOP_FREQUENCY * self.period)

    def settings(self, codes, small_signal=True):
        """alterparam lines for the range, its mean input and a set of codes."""
        lines = [f"alterparam rng={self.rng}", f"alterparam idc={self.amplitude / 2:g}"]
        if small_signal:
            lines.append(f"alterparam amplitude={self.amplitude:g}")
        return lines + [f"alterparam {name}={value}" for name, value in sorted(codes.items())]


RANGES = {
    800: Range(800, 1, 40e-6, (0, 1, 2)),
    200: Range(200, 0, 10e-6, (1,)),
}


def tap_codes(span, weights):
    """Code parameters of the fixture for the given tap codes of a range."""
    if span.mbps == 200:
        return {"tap1_200_code": weights[1]}
    return {f"tap{tap}_code": weights[tap] for tap in (0, 1, 2)}


# delay table

def delay_control(span, vdd):
    lines = [".options klu noopiter", ".control", "set num_threads=1", "save " + SAVED]
    lines += span.settings({}) + ["reset"]
    for code in range(8):
        # the bank drivers are sources, so alter needs no reset and the circuit is parsed once
        lines += [f"alter vbank{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in range(3)]
        lines += [f"ac lin 1 {DELAY_FREQUENCY:g} {DELAY_FREQUENCY:g}",
                  f"let x0 = {NODES['x0']}", f"let x1 = {NODES['x1']}", f"let x2 = {NODES['x2']}",
                  f"let first = -cph(x1 / x0) / (2 * pi * {DELAY_FREQUENCY:g}) * 1e9",
                  f"let second = -cph(x2 / x1) / (2 * pi * {DELAY_FREQUENCY:g}) * 1e9",
                  f'echo "delay01_code{code}_ns = $&first"', f'echo "delay12_code{code}_ns = $&second"']
    return lines + [".endc"]


def delay_table(corner, span=None):
    """Both tap spacings in ns at each bank code, in the receiver.

    The bank register serves both ranges, so the table is taken in the 800 Mb/s range.
    """
    span = span or RANGES[800]
    log = corner.run(f"delay_table_{span.mbps}", "delay table of the line in the receiver",
                     LEVELS + ["benches/model/input_ac.spice"], delay_control(span, corner.vdd))
    found = figures(log)
    table = {}
    for code in range(8):
        table[code] = tuple(require(found, [f"delay01_code{code}_ns", f"delay12_code{code}_ns"], "delay table"))
    return table


# block responses

def response_control(span, bank_code, tap, name):
    codes = {"bank_code": bank_code, "tap0_code": 0, "tap1_code": 0, "tap2_code": 0, "tap1_200_code": 0}
    codes.update(tap_codes(span, {0: 0, 1: 0, 2: 0, tap: 63}))
    first = 1.0 / span.period
    lines = [".options klu noopiter", ".control", "set num_threads=1", "set wr_singlescale", "save " + SAVED]
    lines += span.settings(codes)
    lines += ["reset", f"ac lin {span.harmonics} {first:.9g} {span.harmonics * first:.9g}"]
    lines += [f"let {node} = {expression}" for node, expression in NODES.items()]
    lines += [f"wrdata {name}.txt " + " ".join(NODES), ".endc"]
    return lines


@dataclass
class Blocks:
    """Responses of one tap's path at code 63, from the transmitter level to each node."""
    frequency: np.ndarray
    nodes: dict

    @property
    def front(self):
        return self.nodes["x0"]

    def line(self, tap):
        return self.nodes[f"x{tap}"] / self.nodes["x0"]

    def tap(self, tap):
        return self.nodes["sum"] / self.nodes[f"x{tap}"]

    @property
    def stage(self):
        return self.nodes["out"] / self.nodes["sum"]


def read_response(path, harmonics):
    columns = 1 + 2 * len(NODES)
    rows = np.array(read_table(path, columns))
    if rows.shape[0] != harmonics:
        raise WaveformError(f"{path}: {rows.shape[0]} frequencies, expected {harmonics}")
    nodes = {}
    for index, node in enumerate(NODES):
        nodes[node] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return Blocks(rows[:, 0], nodes)


def responses(corner, span, bank_code, tap_list=None):
    """Blocks of each running tap's path, one AC run a tap."""
    found = {}
    for tap in tap_list or span.taps:
        name = f"response_{span.mbps}_tap{tap}"
        corner.run(name, f"block responses with tap{tap} alone", LEVELS + ["benches/model/input_ac.spice"],
                   response_control(span, bank_code, tap, name))
        found[tap] = read_response(corner.workdir / f"{name}.txt", span.harmonics)
    check_responses(found, tap_list or span.taps)
    return found


# model equations

def path(blocks, tap, ratio):
    """Transmitter level to output through one tap: front end, line, tap at its code, output stage."""
    return blocks.front * blocks.line(tap) * ratio * blocks.tap(tap) * blocks.stage


def bit_spectrum(frequency, ui, edge=EDGE):
    """Fourier transform of one 0-1-0 bit whose linear edges start at 0 and at ui."""
    f = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * f
    with np.errstate(divide="ignore", invalid="ignore"):
        shape = np.sinc(f * edge) * np.exp(-0.5j * omega * edge) * (1 - np.exp(-1j * omega * ui)) / (1j * omega)
    return np.where(f == 0, ui, shape)


def periodic(response, span, bits, step=5e-12):
    """One period of the output for a repeating bit pattern; time 0 is the start of bit 0.

    response holds the transfer at harmonics 1..N of the pattern period. The DC term takes
    the first harmonic's real part, because the loops below it hold no differential gain of
    their own.
    """
    period = span.period
    samples = int(round(period / step))
    harmonics = np.arange(1, len(response) + 1)
    frequency = harmonics / period
    pattern = np.exp(-2j * np.pi * np.outer(frequency, np.arange(len(bits)) * span.ui)) @ np.asarray(bits, float)
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    count = min(len(response), samples // 2)
    spectrum[1:count + 1] = (bit_spectrum(frequency, span.ui) * pattern * response)[:count] / period
    spectrum[0] = np.sum(bits) * span.ui / period * response[0].real
    value = np.fft.irfft(spectrum * samples, samples)
    return np.arange(samples) * (period / samples), value


def pulse(response, span, step=5e-12):
    """Response to a single bit, as one period of its repetition."""
    bits = [1] + [0] * (PERIOD - 1)
    return periodic(response, span, bits, step)


def pattern_bits():
    return prbs7(SEED)


def check_responses(found, tap_list):
    for tap in tap_list:
        if tap not in found:
            raise SpiceError(f"no response for tap{tap}")
        for node, values in found[tap].nodes.items():
            if not np.all(np.isfinite(values)) or np.all(values == 0):
                raise SpiceError(f"tap{tap} response at {node} is empty or not finite")

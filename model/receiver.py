"""Small-signal model of the receiver from its block responses, and the transistor runs that feed it."""

import re
from dataclasses import dataclass

import numpy as np

from model.prbs import PERIOD, prbs7
from model.spice import FRESH, ConvergenceError, Pipe, SpiceError, collect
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


# one ngspice session for the delay table, the block responses and the trim search

def sources(span, codes, vdd):
    """Values of the fixture's range, bank and tap code sources for a range and a set of codes.

    The tap code sources follow the range as the fixture's parameters pick them: the 800 Mb/s
    codes in that range, and in the 200 Mb/s range tap1_200 on tap1 and zero on tap0 and tap2.
    """
    fast = span.rng > 0
    values = {"vrng": vdd * span.rng,
              "vtap0code": codes.get("tap0_code", 0) if fast else 0,
              "vtap1code": codes.get("tap1_code", 0) if fast else codes.get("tap1_200_code", 0),
              "vtap2code": codes.get("tap2_code", 0) if fast else 0}
    if "bank_code" in codes:
        values.update({f"vbank{bit}": vdd * ((codes["bank_code"] >> bit) & 1) for bit in range(3)})
    return values


def response_codes(span, bank_code, tap):
    """Codes of one tap's response: that tap at full scale, the others at zero."""
    codes = {"bank_code": bank_code, "tap0_code": 0, "tap1_code": 0, "tap2_code": 0, "tap1_200_code": 0}
    codes.update(tap_codes(span, {0: 0, 1: 0, 2: 0, tap: 63}))
    return codes


class Session:
    """One ngspice process in pipe mode on the receiver with its small-signal input.

    The delay table, the block responses and the trim search of a calibration set the range,
    the input and the codes by alter of the fixture's sources, so the circuit is read once. It
    is read in the 800 Mb/s range with the corner's committed codes, in which the delay table
    is taken, so the delay table comes first. An analysis whose operating point does not
    converge runs again in fresh processes (FRESH), with the last settings made again.
    """

    def __init__(self, corner, name, timeout=1800):
        self.vdd = corner.vdd
        fast = RANGES[800]
        settings = [f".param rng={fast.rng}", f".param idc={fast.amplitude / 2:g}",
                    f".param amplitude={fast.amplitude:g}"]
        text = corner.deck("delay table, block responses and trim of the receiver",
                           LEVELS + ["benches/model/input_ac.spice"], settings + [".options klu noopiter"])
        self.pipe = Pipe(corner.workdir, name, text, timeout)
        self.state = []
        self.prepare()

    def prepare(self):
        """Output settings of the process, and the range, input and codes last set."""
        lines = ["set num_threads=1", "set wr_singlescale", "save " + SAVED, *self.state, 'echo "session_ready = 1"']
        self.pipe.ask(lines, collect(["session_ready"]))

    def ask(self, lines, names, state=None):
        """The named figures after the lines; state, when given, is the part of them that sets
        the range, input and codes, which a fresh process must be given again."""
        if state is not None:
            self.state = list(state)
        try:
            return self.pipe.ask(lines, collect(names))
        except ConvergenceError as error:
            failed = error
        for extra in FRESH:
            self.pipe.restart()
            self.prepare()
            try:
                return self.pipe.ask(extra + lines, collect(names))
            except ConvergenceError as error:
                failed = error
        raise SpiceError(f"{failed}, also in fresh ngspice processes ({len(FRESH)} tries)")

    def set(self, span, codes, dark=False):
        """The range, its mean input (none when dark) and the codes, by alter."""
        idc, amplitude = (0, 0) if dark else (span.amplitude / 2, span.amplitude)
        lines = [f"alter idum dc={idc:g}", f"alter gpd gain={amplitude:g}"]
        lines += [f"alter {source} dc={value:g}" for source, value in sources(span, codes, self.vdd).items()]
        return lines

    def delay_table(self):
        """Both tap spacings in ns at each bank code, in the 800 Mb/s range with the committed codes.

        The bank register serves both ranges, so the table is taken in the 800 Mb/s range.
        """
        table = {}
        for code in range(8):
            lines = [f"alter vbank{bit} dc={self.vdd * ((code >> bit) & 1):g}" for bit in range(3)]
            lines += [f"ac lin 1 {DELAY_FREQUENCY:g} {DELAY_FREQUENCY:g}",
                      f"let x0 = {NODES['x0']}", f"let x1 = {NODES['x1']}", f"let x2 = {NODES['x2']}",
                      f"let first = -cph(x1 / x0) / (2 * pi * {DELAY_FREQUENCY:g}) * 1e9",
                      f"let second = -cph(x2 / x1) / (2 * pi * {DELAY_FREQUENCY:g}) * 1e9",
                      f'echo "delay01_code{code}_ns = $&first"', f'echo "delay12_code{code}_ns = $&second"',
                      "destroy all"]
            names = [f"delay01_code{code}_ns", f"delay12_code{code}_ns"]
            found = self.ask(lines, names)
            table[code] = tuple(found[name] for name in names)
        return table

    def responses(self, span, bank_code, tap_list=None):
        """Blocks of each running tap's path, one ac analysis a tap."""
        found = {}
        for tap in tap_list or span.taps:
            name = f"response_{span.mbps}_tap{tap}"
            first = 1.0 / span.period
            state = self.set(span, response_codes(span, bank_code, tap))
            lines = state + [f"ac lin {span.harmonics} {first:.9g} {span.harmonics * first:.9g}"]
            lines += [f"let {node} = {expression}" for node, expression in NODES.items()]
            lines += [f"wrdata {name}.txt " + " ".join(NODES), "destroy all", f'echo "{name} = 1"']
            self.ask(lines, [name], state)
            found[tap] = read_response(self.pipe.workdir / f"{name}.txt", span.harmonics)
        check_responses(found, tap_list or span.taps)
        return found

    def dark(self, span, codes):
        """Set the range and codes with no input, for the trim search."""
        state = self.set(span, codes, dark=True)
        self.ask(state + ['echo "dark = 1"'], ["dark"], state)

    def offset(self, code):
        """Dark differential output in V at one trim code, after dark()."""
        lines = [f"alter vtrimcode dc={code}", "op", "let offset = v(outp) - v(outn)",
                 'echo "offset_v = $&offset"', "destroy all"]
        return self.ask(lines, ["offset_v"])["offset_v"]

    def close(self):
        self.pipe.close()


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

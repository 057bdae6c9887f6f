from pathlib import Path

import pytest

from model import calibrate, receiver
from model.spice import SpiceError
from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CODES = {"bank_code": 3, "tap0_code": -2, "tap1_code": 63, "tap2_code": -37, "trim_code": 16}


def transient(mbps):
    """(step, stop, step limit) of a range's transient, in s."""
    words = calibrate.RUN[mbps].split()
    assert words[0] == "tran"
    values = [float(word.replace("p", "e-12").replace("n", "e-9")) for word in words[1:]]
    step, stop = values[:2]
    return step, stop, values[3] if len(values) > 3 else step


def test_probes_read_each_node_once_in_order():
    assert receiver.probes("v(a) - v(b)", "v(c)-v(a)") == ["a", "b", "c"]
    assert receiver.probes(receiver.NODES["out"], receiver.NODES["x0"]) == [
        "outp", "outn", "xdut.xcore.x0p", "xdut.xcore.x0n"]


def test_probes_fail_on_an_expression_without_a_node():
    with pytest.raises(SpiceError):
        receiver.probes("v(outp) - v(outn)", "i(vdd)")


@pytest.mark.parametrize("mbps", sorted(receiver.RANGES))
def test_eye_deck_saves_only_the_measured_nodes(mbps):
    lines = calibrate.eye_control(receiver.RANGES[mbps], CODES, 40e-6, "eye")
    saved = [line for line in lines if line.startswith("save ")]
    assert saved == ["save outp outn xdut.xcore.x0p xdut.xcore.x0n"]
    assert "wrdata eye.txt out x0" in lines


@pytest.mark.parametrize("mbps", sorted(receiver.RANGES))
def test_eye_deck_sets_klu_in_the_netlist(mbps):
    lines = calibrate.eye_control(receiver.RANGES[mbps], CODES, 40e-6, "eye")
    assert next(i for i, line in enumerate(lines) if line.startswith(".option klu")) < lines.index(".control")
    assert not any(line.startswith("option") for line in lines)


@pytest.mark.parametrize("mbps", sorted(receiver.RANGES))
def test_eye_deck_sets_the_amplitude_after_the_range(mbps):
    lines = calibrate.eye_control(receiver.RANGES[mbps], CODES, 25e-6, "eye")
    dc = [line for line in lines if line.startswith("alterparam idc=")]
    assert dc[-1] == "alterparam idc=1.25e-05"
    assert lines.index("alterparam amplitude=2.5e-05") < lines.index("reset") < lines.index(calibrate.RUN[mbps])


@pytest.mark.parametrize("mbps", sorted(receiver.RANGES))
def test_transient_covers_the_window_and_resolves_the_edges(mbps):
    _, stop, limit = transient(mbps)
    assert stop >= calibrate.WINDOW[mbps][1]
    assert limit <= receiver.EDGE


class Corner:
    """Stands in for a corner: writes the given table text in place of ngspice."""

    def __init__(self, folder, text):
        self.workdir = folder
        self.text = text
        self.decks = []

    def run(self, name, title, levels, body, timeout):
        self.decks.append((name, body))
        if self.text is not None:
            (self.workdir / f"{name}.txt").write_text(self.text)


def test_transistor_eye_returns_time_output_and_front_in_order(tmp_path):
    corner = Corner(tmp_path, "time out x0\n0 0.1 -0.2\n1e-9 0.3 -0.4\n")
    time, out, front = calibrate.transistor_eye(corner, receiver.RANGES[800], CODES, 40e-6)
    assert list(time) == [0, 1e-9]
    assert list(out) == [0.1, 0.3]
    assert list(front) == [-0.2, -0.4]
    assert corner.decks[0][0] == "eye_800"


def test_transistor_eye_names_another_amplitude(tmp_path):
    corner = Corner(tmp_path, "0 0.1 -0.2\n1e-9 0.3 -0.4\n")
    calibrate.transistor_eye(corner, receiver.RANGES[200], CODES, 2.5e-6)
    assert corner.decks[0][0] == "eye_200_2p5ua"


@pytest.mark.parametrize("text", [None, "", "0 0.1\n1e-9 0.3\n", "0 0.1 -0.2\n1e-9 nan -0.4\n"])
def test_transistor_eye_fails_without_a_whole_table(tmp_path, text):
    with pytest.raises(WaveformError):
        calibrate.transistor_eye(Corner(tmp_path, text), receiver.RANGES[800], CODES, 40e-6)


def test_klu_stays_out_of_the_noise_testbench():
    # ngspice refuses .noise under klu
    assert "klu" not in (ROOT / "benches/noise.sp").read_text().lower()

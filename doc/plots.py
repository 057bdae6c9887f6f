"""Draws the datasheet plots (doc/*.png) from the run folders of a signoff run or signoff sim --out."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runs  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
LARGEST = 100_000
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
SPACING_NS = (0.893, 0.987)
OFFSET_LIMIT_MV = 3
EYE_START = 5e-9
EYE_WINDOW = (38e-9, 198e-9)
UI = 1.25e-9
SUPPLY_LIMIT_DB = -12


def read_transimpedance(root):
    return {corner: runs.transimpedance(root, corner) for corner in runs.CORNERS}


def read_noise(root):
    return runs.noise_density(root, "ss_hot")


def read_psrr(root):
    return {corner: runs.supply_rejection(root, corner) for corner in runs.CORNERS}


def read_delay(root):
    return {corner: runs.delay_table(root, corner) for corner in runs.CORNERS}


def read_taps(root):
    return runs.tap_table(root, "tt")


def read_offset(root):
    return {(corner, mbps): runs.offsets(root, corner, mbps) for mbps in runs.RANGES for corner in runs.CORNERS}


def read_eye(root):
    openings = runs.eye_openings(root)
    worst = runs.smallest(openings)
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    return {corner: (openings[corner], runs.eye_trace(root, corner, *EYE_WINDOW)) for corner in shown}


def draw_transimpedance(data, axes):
    for corner, curves in data.items():
        for mbps, style in zip(runs.RANGES, ("-", "--")):
            frequency, zt = curves[mbps]
            axes.semilogx(frequency, zt, style, color=COLOURS[corner], linewidth=1,
                          label=corner if mbps == 800 else None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Transimpedance, 800 Mb/s range (solid) and 200 Mb/s range (dashed)", fontsize=10)
    axes.legend(fontsize=8)


def draw_noise(data, axes):
    frequency, density = data
    axes.semilogx(frequency, density * 1e12, color="black", linewidth=1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.set_title("Input-referred noise density, 800 Mb/s range, ss_hot", fontsize=10)


def draw_psrr(data, figure):
    figure.set_layout_engine("constrained")
    panels = figure.subplots(1, 2, sharey=True)
    for axes, mbps in zip(panels, runs.RANGES):
        for corner, curves in data.items():
            frequency, gain = curves[(mbps, "following")]
            axes.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1, label=corner)
            frequency, gain = curves[(mbps, "quiet")]
            axes.semilogx(frequency, gain, ":", color=COLOURS[corner], linewidth=1)
        axes.axhline(SUPPLY_LIMIT_DB, color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(True, which="both", linewidth=0.3)
        axes.set_xlabel("frequency (Hz)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.set_title(f"{mbps} Mb/s range", fontsize=9)
    panels[0].set_ylabel("(outp - outn) / vdd (dB)", fontsize=8)
    figure.suptitle("Supply to output, cathode following the supply (solid) and quiet (dotted)", fontsize=10)
    figure.legend(*panels[0].get_legend_handles_labels(), loc="outside lower center", ncol=5, fontsize=8)


def draw_delay(data, axes):
    codes = np.array(runs.BANK_CODES)
    axes.axhspan(*SPACING_NS, color="0.9", label="0.94 ns within 5%")
    for corner, (first, second) in data.items():
        axes.plot(codes, first, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
        axes.plot(codes, second, "s--", color=COLOURS[corner], markersize=3, linewidth=1)
    axes.set_xlabel("bank code")
    axes.set_ylabel("delay at 20 MHz (ns)")
    axes.set_title("Tap spacing x0 to x1 (solid) and x1 to x2 (dashed)", fontsize=10)
    axes.legend(fontsize=8)


def draw_taps(data, axes):
    codes, table = data
    # tap0 and tap2 are the same half-scale circuit, so tap2 is dashed over a wider tap0
    styles = {0: ("tab:blue", "-", 3), 1: ("black", "-", 1), 2: ("tab:red", "--", 1)}
    for tap in runs.TAPS:
        colour, line, width = styles[tap]
        axes.plot(codes, table[tap] * 1e3, line, color=colour, linewidth=width, label=f"tap{tap}")
    axes.set_xlabel("signed code")
    axes.set_ylabel("transconductance at 10 MHz (mS)")
    axes.set_title("Tap transconductance at tt", fontsize=10)
    axes.legend(fontsize=8)


def draw_offset(data, figure):
    figure.set_layout_engine("constrained")
    panels = figure.subplots(1, 2, sharey=True)
    for axes, mbps in zip(panels, runs.RANGES):
        for position, corner in enumerate(runs.CORNERS):
            untrimmed, trimmed, _ = data[(corner, mbps)]
            axes.plot(np.full(untrimmed.size, position - 0.15), untrimmed, "o", color="0.6", markersize=3,
                      label="before trim" if position == 0 else None)
            axes.plot(np.full(trimmed.size, position + 0.15), trimmed, "o", color="tab:blue", markersize=3,
                      label="after trim (magnitude)" if position == 0 else None)
        axes.axhline(OFFSET_LIMIT_MV, color="tab:red", linewidth=0.8, linestyle="--", label="limit after trim")
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_xticks(range(len(runs.CORNERS)), runs.CORNERS, fontsize=7)
        axes.set_title(f"{mbps} Mb/s range", fontsize=10)
    panels[0].set_ylabel("output offset (mV)")
    figure.legend(*panels[0].get_legend_handles_labels(), loc="outside lower center", ncol=3, fontsize=8)


def draw_eye(data, figure):
    panels = figure.subplots(2, len(data), sharex=True, sharey="row", squeeze=False)
    for column, (corner, (opening, (time, output, front))) in enumerate(data.items()):
        for row, (value, node) in enumerate(((output, "outp - outn"), (front, "x0"))):
            axes = panels[row][column]
            for piece_time, piece_value in runs.fold(time, value, EYE_START, *EYE_WINDOW, 2 * UI):
                axes.plot(piece_time * 1e9, piece_value * 1e3, color=COLOURS[corner], linewidth=0.5)
            axes.set_xlim(0, 2 * UI * 1e9)
            axes.tick_params(labelsize=7)
            if column == 0:
                axes.set_ylabel(f"{node} (mV)", fontsize=8)
        panels[0][column].set_title(f"{corner}, eye {opening:.1f} mV", fontsize=9)
        panels[1][column].set_xlabel("time in two bit periods (ns)", fontsize=8)


def render(name, data):
    _, draw, whole = PLOTS[name]
    figure = plt.figure(figsize=SIZE, dpi=DPI)
    try:
        if whole:
            draw(data, figure)
        else:
            axes = figure.add_subplot()
            draw(data, axes)
            axes.grid(True, which="both", linewidth=0.3)
        if figure.get_layout_engine() is None:
            figure.tight_layout()
        return compact(figure)
    finally:
        plt.close(figure)


def compact(figure):
    """PNG bytes of the figure on a palette of 256 colours, which keeps a dense eye under the size limit."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    buffer = io.BytesIO()
    image.save(buffer, format="png", optimize=True)
    if buffer.tell() > LARGEST:
        raise ValueError(f"{buffer.tell()} bytes, more than {LARGEST}")
    return buffer.getvalue()


PLOTS = {
    "transimpedance": (read_transimpedance, draw_transimpedance, False),
    "noise": (read_noise, draw_noise, False),
    "psrr": (read_psrr, draw_psrr, True),
    "delay": (read_delay, draw_delay, False),
    "taps": (read_taps, draw_taps, False),
    "offset": (read_offset, draw_offset, True),
    "eye": (read_eye, draw_eye, True),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a run, such as build/signoff/coife/spec")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, all by default: {', '.join(PLOTS)}")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder of the PNG files")
    args = parser.parse_args(argv)

    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    root = Path(args.run)
    if not root.is_dir():
        print(f"plots: no run folder {root}", file=sys.stderr)
        return 1

    # read and draw everything first, so that a missing run leaves every plot as it was
    chosen = args.plots or list(PLOTS)
    data = {}
    for name in chosen:
        try:
            data[name] = PLOTS[name][0](root)
        except runs.RunError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1

    images = {}
    for name in chosen:
        try:
            images[name] = render(name, data[name])
        except ValueError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1

    for name, image in images.items():
        path = Path(args.out) / f"{name}.png"
        path.write_bytes(image)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures and curves of the datasheet, read from the run folders of signoff."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.waveform import WaveformError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = [800, 200]
SAMPLES = 10
BANK_CODES = range(8)
TAPS = range(3)
TAP_CODES = range(-63, 64)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(ValueError):
    pass


def run_folder(root, bench, corner, mbps=None, sample=None):
    """Folder of one run, named as signoff names it (tt, tt_mbps_800_sample_3)."""
    # signoff run names a point by the row's value, signoff sim --at by the parsed number
    spellings = [None] if mbps is None else [mbps, float(mbps)]
    folders = []
    for spelling in spellings:
        name = corner
        if spelling is not None:
            name += f"_mbps_{spelling}"
        if sample is not None:
            name += f"_sample_{sample}"
        folders.append(Path(root) / bench / name)
    for folder in folders:
        if folder.is_dir():
            return folder
    raise RunError(f"no run folder {folders[0]}")


def figures(path, names):
    """Values of the named 'name = value' lines of a log, each printed exactly once."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise RunError(f"{path}: {name} is printed more than once")
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{path}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} = {word} is not finite")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise RunError(f"{path} lacks {shown}")
    return found


def curve(path, columns=2):
    """Columns of a wrdata table, the first (the scale) strictly increasing."""
    try:
        rows = np.array(read_table(path, columns))
    except WaveformError as error:
        raise RunError(str(error)) from None
    if rows.shape[0] < 2 or np.any(np.diff(rows[:, 0]) <= 0):
        raise RunError(f"{path}: first column is not increasing")
    return tuple(rows[:, column] for column in range(columns))


def transimpedance(root, corner):
    """Frequency (Hz) and transimpedance (dBohm) of tia_ac in each range."""
    folder = run_folder(root, "tia_ac", corner)
    return {mbps: curve(folder / f"zt{mbps}.txt") for mbps in RANGES}


def noise_density(root, corner="ss_hot"):
    """Frequency (Hz) and input-referred noise density (A/rtHz) of the first .noise run."""
    folder = run_folder(root, "noise", corner)
    frequency, density = curve(folder / "inoise_density.txt")
    if np.any(density <= 0):
        raise RunError(f"{folder / 'inoise_density.txt'}: density is not positive")
    return frequency, density


def supply_rejection(root, corner):
    """Frequency (Hz) and (outp - outn)/vdd (dB) of psrr in each range, cathode following and quiet."""
    folder = run_folder(root, "psrr", corner)
    found = {}
    for mbps, bit in zip(RANGES, (1, 0)):
        for case, prefix in (("following", "psrr"), ("quiet", "psrr_quiet")):
            found[(mbps, case)] = curve(folder / f"{prefix}_{bit}.txt")
    return found


def delay_table(root, corner):
    """Delays x0 to x1 and x1 to x2 (ns) at each bank code, from delay_ac's command.log."""
    names = [f"{prefix}_code{code}_ns" for code in BANK_CODES for prefix in ("delay", "delay12")]
    found = figures(run_folder(root, "delay_ac", corner) / "command.log", names)
    first = np.array([found[f"delay_code{code}_ns"] for code in BANK_CODES])
    second = np.array([found[f"delay12_code{code}_ns"] for code in BANK_CODES])
    return first, second


def tap_table(root, corner="tt"):
    """Signed codes and transconductance (S) of each tap, from the table the taps testbench writes."""
    def name(tap, code):
        return f"gm{tap}_{'m' if code < 0 else 'p'}{abs(code)}"

    names = [name(tap, code) for tap in TAPS for code in TAP_CODES]
    found = figures(run_folder(root, "taps", corner) / "tap_table.txt", names)
    codes = np.array(TAP_CODES)
    return codes, {tap: np.array([found[name(tap, code)] for code in TAP_CODES]) for tap in TAPS}


def offsets(root, corner, mbps, samples=SAMPLES):
    """Untrimmed offset (mV, signed), trimmed offset (mV, magnitude) and trim code of each sample."""
    untrimmed, trimmed, codes = [], [], []
    for sample in range(1, samples + 1):
        log = run_folder(root, "offset", corner, mbps, sample) / "command.log"
        found = figures(log, ["untrimmed_mv", "trimmed_mv", "trim_code"])
        if found["trimmed_mv"] < 0:
            raise RunError(f"{log}: trimmed_mv is negative, expected a magnitude")
        if found["trim_code"] != int(found["trim_code"]) or not 0 <= found["trim_code"] <= 31:
            raise RunError(f"{log}: trim_code = {found['trim_code']:g} is not a 5-bit code")
        untrimmed.append(found["untrimmed_mv"])
        trimmed.append(found["trimmed_mv"])
        codes.append(int(found["trim_code"]))
    return np.array(untrimmed), np.array(trimmed), np.array(codes)


def trim_spans(root, corner, mbps, samples=SAMPLES):
    """Output offset (mV, signed) of each sample at the mid trim code and at codes 0 and 31."""
    names = ["untrimmed_mv", "offset_trim0_mv", "offset_trim31_mv"]
    rows = []
    for sample in range(1, samples + 1):
        log = run_folder(root, "offset", corner, mbps, sample) / "command.log"
        found = figures(log, names)
        rows.append([found[name] for name in names])
    middle, low, high = np.array(rows).T
    return middle, low, high


def residuals(root, corner, mbps, samples=SAMPLES):
    """Output offset (mV, magnitude) of each sample after the trim search."""
    return np.array([figures(run_folder(root, "offset", corner, mbps, sample) / "command.log",
                             ["trimmed_mv"])["trimmed_mv"] for sample in range(1, samples + 1)])


def reach(middle, low, high):
    """Trim reach against the untrimmed spread of a set of samples.

    Returns the sigma of the untrimmed offsets, the smallest side of any sample's span (the
    distance from its untrimmed offset to the nearer of its two end offsets), their ratio,
    and the smallest and largest LSB (the span over 31 steps).
    """
    middle, low, high = (np.asarray(values, dtype=float) for values in (middle, low, high))
    if middle.size < 2 or not middle.shape == low.shape == high.shape:
        raise RunError("reach needs at least two samples, each with both end offsets")
    if np.any((low - middle) * (high - middle) >= 0):
        raise RunError("a trim span does not reach both sides of its untrimmed offset")
    sigma = np.std(middle, ddof=1)
    if sigma <= 0:
        raise RunError("the untrimmed offsets do not spread")
    side = np.min(np.minimum(np.abs(low - middle), np.abs(high - middle)))
    lsb = np.abs(high - low) / 31
    return sigma, side, side / sigma, lsb.min(), lsb.max()


def eye_openings(root, corners=CORNERS):
    """eye_mv that the eye command printed at each corner."""
    return {corner: figures(run_folder(root, "eye", corner) / "command.log", ["eye_mv"])["eye_mv"]
            for corner in corners}


def smallest(openings):
    """Corner of the smallest eye. A closed (negative) eye is smaller than any open one."""
    if not openings:
        raise RunError("no eye openings to compare")
    return min(openings, key=openings.get)


def eye_trace(root, corner, first=38e-9, last=198e-9):
    """Time (s), differential output and x0 (V) of eye_800.txt, covering the judged window."""
    path = run_folder(root, "eye", corner) / "eye_800.txt"
    time, output, front = curve(path, 3)
    if time[0] > first or time[-1] < last:
        raise RunError(f"{path}: runs from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                       f"short of the window {first * 1e9:g} to {last * 1e9:g} ns")
    return time, output, front


def fold(time, value, start, first, last, span):
    """Pieces of the waveform between first and last, each one span long, on a time axis 0 to span.

    Piece k runs from start + k*span, and its ends are interpolated so that the traces reach both edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if last <= first or first < time[0] or last > time[-1]:
        raise RunError(f"window {first:g} to {last:g} s lies outside the trace")
    pieces = []
    for k in range(math.floor((first - start) / span), math.ceil((last - start) / span)):
        begin = max(first, start + k * span)
        end = min(last, start + (k + 1) * span)
        if end <= begin:
            continue
        inside = (time > begin) & (time < end)
        points = np.concatenate([[begin], time[inside], [end]])
        pieces.append((points - start - k * span, np.interp(points, time, value)))
    return pieces

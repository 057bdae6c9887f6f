"""Compile and run the coife_ctrl testbench in Icarus, and print its two figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import cost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "coife_ctrl.sv", ROOT / "rtl" / "ctrl_bench.sv"]
TIMEOUT_S = 600

SUMMARY = re.compile(r"^summary failures=(\d+) unknown_outputs=(\d+) checks=(\d+)$")


class BenchError(Exception):
    pass


def read_summary(text):
    """Return (failures, unknown_outputs) from the testbench's log."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    failures, unknown, checks = (int(group) for group in found[0].groups())
    if checks == 0:
        raise BenchError("the testbench made no checks")
    return failures, unknown


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing {source}")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ctrl_bench.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "ctrl_bench", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{compile_run.stderr.strip()}")

    try:
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                    timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp did not finish in {TIMEOUT_S} s") from error
    log = simulation.stdout + simulation.stderr
    (folder / "vvp.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}")

    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return read_summary(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_bench"))
    try:
        failures, unknown = run(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

"""Take coife_ctrl through the stock OpenROAD flow and print its slack and violation figures."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import cost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "rtl" / "flow"
RUN = ROOT / "build" / "ctrl_flow"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600
REPORT_TIMEOUT_S = 600

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) ")
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is {text}, so nothing was timed")
    return value


def read_timing(text):
    """Worst setup and hold slack (ns) and the count of limit and constraint problems of one corner."""
    lines = [line.strip() for line in text.splitlines()]
    if "end of timing report" not in lines:
        raise FlowError("timing report is cut short")
    slack = {}
    problems = 0
    for line in lines:
        match = WORST_SLACK.match(line)
        if match:
            if match[1] in slack:
                raise FlowError(f"two worst {match[1]} slacks in one report")
            slack[match[1]] = finite(match[2], f"worst {match[1]} slack")
        elif line.endswith("(VIOLATED)"):
            problems += 1
        elif SETUP_WARNING.match(line):
            problems += int(SETUP_WARNING.match(line)[1])
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"timing report has no worst {kind} slack")
    return {"setup": slack["max"], "hold": slack["min"], "problems": problems}


def read_drc(text):
    """Violations in a detailed-route DRC report, which is empty when the layout is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unread line in DRC report: {line!r}")
    return count


def read_layout(text):
    """Antenna and unrouted nets, logic cells and area from the layout report."""
    found = {}
    for line in (line.strip() for line in text.splitlines()):
        if ANTENNA_NETS.search(line):
            found["antenna_nets"] = int(ANTENNA_NETS.search(line)[1])
        elif line.startswith("unrouted nets "):
            found["unrouted_nets"] = int(line.split()[-1])
        elif line.startswith("logic cells "):
            found["cells"] = int(line.split()[-1])
        elif DESIGN_AREA.match(line):
            match = DESIGN_AREA.match(line)
            found["area_um2"] = finite(match[1], "design area")
            found["utilization_pct"] = finite(match[2], "utilization")
        elif line == "end of layout report":
            found["end"] = True
    missing = {"antenna_nets", "unrouted_nets", "cells", "area_um2", "end"} - found.keys()
    if missing:
        raise FlowError(f"layout report lacks {', '.join(sorted(missing))}")
    del found["end"]
    return found


def worst(corners, key):
    """Smallest value of key over the corners, and the corner that gave it."""
    if not corners:
        raise FlowError("no corner was timed")
    name = min(corners, key=lambda corner: corners[corner][key])
    return corners[name][key], name


def figures(timing, layout, drc):
    setup, _ = worst(timing, "setup")
    hold, _ = worst(timing, "hold")
    violations = (drc + layout["antenna_nets"] + layout["unrouted_nets"]
                  + sum(corner["problems"] for corner in timing.values()))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def make_variables(flow_home, environment, names):
    command = ["make", "-s", "-f", str(flow_home / "Makefile"), *[f"print-{name}" for name in names]]
    result = subprocess.run(command, cwd=RUN, env=environment, capture_output=True, text=True,
                            timeout=REPORT_TIMEOUT_S)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    if result.returncode != 0 or set(values) != set(names) or not all(values.values()):
        raise FlowError(f"the flow did not give {', '.join(names)}:\n{result.stderr.strip()}")
    return values


def openroad(script, environment, log):
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=RUN, env=environment,
                            capture_output=True, text=True, timeout=REPORT_TIMEOUT_S)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad {script.name} failed, see {log}")
    return result.stdout


def run():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {flow_home}; set FLOW_HOME")

    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(RUN),
                       DESIGN_CONFIG=str(FLOW_DIR / "config.mk"), TMPDIR="/tmp")
    # one core: on a block this small the flow's threads wait more than they work (the flow took
    # 3.9 minutes on one core and on eight, with 240 against 515 CPU seconds), and signoff runs
    # the other testbenches on the other cores
    environment.setdefault("NUM_CORES", "1")

    start = time.monotonic()
    with open(RUN / "flow.log", "w") as log:
        try:
            flow = subprocess.run(["make", "-f", str(flow_home / "Makefile"), "finish"], cwd=RUN,
                                  env=environment, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow did not finish in {FLOW_TIMEOUT_S} s") from error
    minutes = (time.monotonic() - start) / 60
    if flow.returncode != 0:
        raise FlowError(f"the flow failed, see {RUN / 'flow.log'}")

    paths = make_variables(flow_home, environment,
                           ["RESULTS_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(paths["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    environment.update(CTRL_ODB=str(results / "6_final.odb"), CTRL_SPEF=str(results / "6_final.spef"),
                       CTRL_SDC=paths["SDC_FILE"], CTRL_DRC_REPORT=str(RUN / "final_drc.rpt"))

    timing = {}
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {libraries}")
        environment["CTRL_LIB"] = libraries[0]
        text = openroad(FLOW_DIR / "ctrl_timing.tcl", environment, RUN / f"timing_{corner}.rpt")
        timing[corner] = read_timing(text)

    layout = read_layout(openroad(FLOW_DIR / "ctrl_layout.tcl", environment, RUN / "layout.rpt"))
    drc_report = RUN / "final_drc.rpt"
    if not drc_report.is_file():
        raise FlowError("the DRC check wrote no report")
    drc = read_drc(drc_report.read_text())

    for corner, values in timing.items():
        print(f"ctrl_flow: {corner}: setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns, "
              f"{values['problems']} limit or constraint problems", file=sys.stderr)
    print(f"ctrl_flow: {drc} DRC violations, {layout['antenna_nets']} antenna nets, "
          f"{layout['unrouted_nets']} unrouted nets, {layout['cells']} logic cells, "
          f"{layout['area_um2']:g} um2 with taps ({layout['utilization_pct']:g}% of the core), "
          f"flow {minutes:.1f} min on {environment['NUM_CORES']} cores", file=sys.stderr)
    return figures(timing, layout, drc)


def main():
    try:
        result = run()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cost.note())
    sys.exit(status)

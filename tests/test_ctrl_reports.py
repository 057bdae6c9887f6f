from pathlib import Path

import pytest

from rtl import ctrl_bench, ctrl_flow
from rtl.ctrl_bench import BenchError, read_summary
from rtl.ctrl_flow import FlowError, figures, read_drc, read_layout, read_timing, worst

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# testbench summary

def test_summary_of_a_clean_run():
    assert read_summary(case("ctrl_bench_pass.log")) == (0, 0)


def test_summary_of_the_tap0_fault():
    assert read_summary(case("ctrl_bench_tap0_200.log")) == (25001, 0)


def test_summary_keeps_unknown_outputs_apart_from_failures():
    assert read_summary("summary failures=3 unknown_outputs=17 checks=40\n") == (3, 17)


@pytest.mark.parametrize("text", [
    "",
    "FAIL 10 ns: read 0x01 gave 0x00, model 0x25\n",
    "summary failures=x unknown_outputs=0 checks=10\n",
    "summary failures=0 checks=10\n",
    "summary failures=0 unknown_outputs=0 checks=0\n",
    "summary failures=0 unknown_outputs=0 checks=9\nsummary failures=0 unknown_outputs=0 checks=9\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        read_summary(text)


def test_bench_without_icarus_prints_no_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ctrl_bench.shutil, "which", lambda tool: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main() == 1
    assert capsys.readouterr().out == ""


# flow reports

def test_slow_corner_report():
    timing = read_timing(case("ctrl_timing_slow.rpt"))
    assert timing["setup"] == pytest.approx(2.1828, abs=1e-4)
    assert timing["hold"] == pytest.approx(1.0032, abs=1e-4)
    assert timing["problems"] == 0


def test_fast_corner_report():
    timing = read_timing(case("ctrl_timing_fast.rpt"))
    assert timing["setup"] == pytest.approx(4.0846, abs=1e-4)
    assert timing["hold"] == pytest.approx(0.3156, abs=1e-4)


def test_limit_and_constraint_problems_are_counted():
    timing = read_timing(case("ctrl_timing_problems.rpt"))
    assert timing["problems"] == 19 + 2 + 1 + 1


def test_negative_slack_keeps_its_sign():
    timing = read_timing("worst slack max -0.2500\nworst slack min -0.0125\nend of timing report\n")
    assert timing["setup"] == pytest.approx(-0.25)
    assert timing["hold"] == pytest.approx(-0.0125)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 2.1828\nworst slack min 1.0032\n",
    "worst slack max 2.1828\nend of timing report\n",
    "worst slack max INF\nworst slack min 1.0032\nend of timing report\n",
    "worst slack max 1e+30\nworst slack min 1.0032\nend of timing report\n",
    "worst slack max 2,18\nworst slack min 1.0032\nend of timing report\n",
    "worst slack max 2.1\nworst slack max 2.2\nworst slack min 1.0\nend of timing report\n",
])
def test_missing_or_garbled_timing_report_fails(text):
    with pytest.raises(FlowError):
        read_timing(text)


def test_worst_slack_slow_corner_worse():
    corners = {"slow": {"setup": 2.1828, "hold": 1.0032}, "fast": {"setup": 4.0846, "hold": 0.3156}}
    assert worst(corners, "setup") == (2.1828, "slow")
    assert worst(corners, "hold") == (0.3156, "fast")


def test_worst_slack_fast_corner_worse():
    corners = {"slow": {"setup": 4.0, "hold": 0.2}, "fast": {"setup": 3.5, "hold": 0.7}}
    assert worst(corners, "setup") == (3.5, "fast")
    assert worst(corners, "hold") == (0.2, "slow")


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        worst({}, "setup")


def test_figures_of_the_routed_block():
    timing = {name: read_timing(case(f"ctrl_timing_{name}.rpt")) for name in ("slow", "fast")}
    layout = read_layout(case("ctrl_layout.rpt"))
    result = figures(timing, layout, drc=0)
    assert result["setup_slack_ns"] == pytest.approx(2.1828, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.3156, abs=1e-4)
    assert result["violations"] == 0


def test_violations_add_up_over_layout_and_corners():
    timing = {"slow": {"setup": 1.0, "hold": 0.5, "problems": 2}, "fast": {"setup": 2.0, "hold": 0.1, "problems": 5}}
    layout = {"antenna_nets": 3, "unrouted_nets": 1, "cells": 10, "area_um2": 100.0}
    assert figures(timing, layout, drc=4)["violations"] == 2 + 5 + 3 + 1 + 4


def test_layout_report():
    layout = read_layout(case("ctrl_layout.rpt"))
    assert layout["cells"] == 284
    assert layout["area_um2"] == pytest.approx(4038)
    assert layout["utilization_pct"] == pytest.approx(39)
    assert layout["antenna_nets"] == 0 and layout["unrouted_nets"] == 0


def test_layout_report_cut_short_fails():
    text = case("ctrl_layout.rpt").replace("end of layout report", "")
    with pytest.raises(FlowError):
        read_layout(text)


def test_layout_report_without_antenna_check_fails():
    text = "\n".join(line for line in case("ctrl_layout.rpt").splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError):
        read_layout(text)


def test_drc_report_with_violations():
    assert read_drc(case("ctrl_drc.rpt")) == 4


def test_empty_drc_report_is_clean():
    assert read_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        read_drc("Metal Spacing at (25.9, 36.3)\n")


def test_flow_without_openroad_prints_no_figures(monkeypatch, capsys):
    monkeypatch.setattr(ctrl_flow.shutil, "which", lambda tool: None)
    assert ctrl_flow.main() == 1
    assert capsys.readouterr().out == ""

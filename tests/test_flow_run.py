import importlib.util
import os
import subprocess
import sys
from importlib.machinery import SourceFileLoader
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run"

loader = SourceFileLoader("flow_run", str(SCRIPT))
spec = importlib.util.spec_from_loader("flow_run", loader)
flow_run = importlib.util.module_from_spec(spec)
loader.exec_module(flow_run)


def route_log(*counts, complete=True):
    lines = ["detailed_route -output_drc 5_route_drc.rpt"]
    for number, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {number}th optimization iteration.",
                  f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def timing_report(setup="8.895", hold="0.418", unannotated=0, problems=0, unit="1ns"):
    return "\n".join([
        f" time {unit}",
        " capacitance 1pF",
        f"unannotated loaded drivers {unannotated}",
        "cells 50",
        "die 140.00 140.00",
        f"setup and limit report lines {problems}",
        "Startpoint: rst_n (input port clocked by clk)",
        "            8.895   slack (MET)",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
    ]) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# route log

def test_last_count_after_a_falling_run(tmp_path):
    assert flow_run.route_violations(write(tmp_path, "route.log", route_log(2, 2, 0))) == 0


def test_last_count_after_a_rising_run(tmp_path):
    assert flow_run.route_violations(write(tmp_path, "route.log", route_log(0, 3))) == 3


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(write(tmp_path, "route.log", route_log()))


def test_unfinished_routing_fails(tmp_path):
    log = write(tmp_path, "route.log", route_log(4, 0, complete=False))
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(log)


# timing report

def test_hold_is_the_worst(tmp_path):
    slack, cells, die = flow_run.corner_figures(write(tmp_path, "t.rpt", timing_report()))
    assert slack == {"setup": 8.895, "hold": 0.418, "worst": 0.418}
    assert cells == 50
    assert die == (140.0, 140.0)


def test_setup_is_the_worst(tmp_path):
    report = write(tmp_path, "t.rpt", timing_report(setup="-0.250", hold="0.418"))
    slack, _, _ = flow_run.corner_figures(report)
    assert slack == {"setup": -0.25, "hold": 0.418, "worst": -0.25}


@pytest.mark.parametrize("changes", [
    {"hold": "INF"},
    {"setup": "garbled"},
    {"unannotated": 46},
    {"problems": 3},
    {"unit": "1ps"},
])
def test_bad_report_fails(tmp_path, changes):
    report = write(tmp_path, "t.rpt", timing_report(**changes))
    with pytest.raises((flow_run.FlowError, ValueError)):
        flow_run.corner_figures(report)


def test_truncated_report_fails(tmp_path):
    text = timing_report()
    report = write(tmp_path, "t.rpt", text[:text.index("worst slack min")])
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_figures(report)


def test_repeated_slack_line_fails(tmp_path):
    report = write(tmp_path, "t.rpt", timing_report() + "worst slack min 0.100\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_figures(report)


# whole script

def run_with_fake_flow(tmp_path, recipe):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)


def test_stopped_flow_prints_no_figure(tmp_path):
    result = run_with_fake_flow(tmp_path, "exit 2")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_flow_without_layout_prints_no_figure(tmp_path):
    result = run_with_fake_flow(tmp_path, "true")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "6_final.odb" in result.stderr

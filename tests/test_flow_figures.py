# ------------------------------------------------------------------
# test_flow_figures.py  figures of the logic's flow script
# ------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.tcl"
CASES = ROOT / "tests" / "cases"
ROUTE_KEY = "detailedroute__route__drc_errors"


def call(procedure, *words):
    """Runs one reader of flow.tcl in tclsh; its result or its error."""
    command = " ".join([procedure] + [f"{{{word}}}" for word in words])
    program = (f"source {{{SCRIPT}}}\n"
               f"if {{[catch {{{command}}} result]}} {{puts stderr $result; exit 1}}\n"
               "puts $result\n")
    run = subprocess.run(["tclsh"], input=program, capture_output=True, text=True)
    return run.returncode, run.stdout.strip(), run.stderr


def corner(path):
    status, output, error = call("corner_figures", path)
    assert status == 0, error
    words = output.split()
    return {name: float(value) for name, value in zip(words[::2], words[1::2])}


def insertion_log(tmp_path, worst_bit, worst=0.9, other=0.3):
    """Slow-corner case file with one word_o bit launched late."""
    lines = []
    for line in (CASES / "flow_figures_slow.log").read_text().splitlines():
        if line.startswith("insertion word_o["):
            bit = int(line.split("[")[1].split("]")[0])
            line = f"insertion word_o[{bit}] = {worst if bit == worst_bit else other:.4f}"
        lines.append(line)
    path = tmp_path / f"late_{worst_bit}.log"
    path.write_text("\n".join(lines) + "\n")
    return path


# ==================================================================
# one corner
# ==================================================================

def test_slow_corner_known_answer():
    figures = corner(CASES / "flow_figures_slow.log")
    assert figures == {
        "setup_slack_ns": 0.4119,
        "hold_slack_ns": 0.2758,
        "insertion_ns": 0.3658,
        "cells": 2021,
        "core_area_um2": 82736.6,
    }


def test_fast_corner_known_answer():
    figures = corner(CASES / "flow_figures_fast.log")
    assert figures["setup_slack_ns"] == 0.8683
    assert figures["hold_slack_ns"] == 0.1178
    assert figures["insertion_ns"] == 0.1890


@pytest.mark.parametrize("worst_bit", [0, 31])
def test_latest_launch_in_either_order(tmp_path, worst_bit):
    assert corner(insertion_log(tmp_path, worst_bit))["insertion_ns"] == 0.9


def test_negative_slack_is_kept(tmp_path):
    text = (CASES / "flow_figures_slow.log").read_text()
    path = tmp_path / "negative.log"
    path.write_text(text.replace("setup_slack_ns = 0.4119", "setup_slack_ns = -0.0125"))
    assert corner(path)["setup_slack_ns"] == -0.0125


@pytest.mark.parametrize(
    "old, new",
    [
        ("hold_slack_ns = 0.2758\n", ""),
        ("insertion word_o[7] = 0.3658\n", ""),
        ("setup_slack_ns = 0.4119", "setup_slack_ns = 1.0000e+30"),
        ("cells = 2021", "cells = 2021\ncells = 2021"),
        ("cells = 2021", "[WARNING STA-1554] instance u1 not found.\ncells = 2021"),
    ],
    ids=["no_hold", "one_bit_missing", "unconstrained", "twice", "warning"],
)
def test_incomplete_corner_fails(tmp_path, old, new):
    text = (CASES / "flow_figures_slow.log").read_text()
    assert old in text
    path = tmp_path / "case.log"
    path.write_text(text.replace(old, new))
    status, output, _ = call("corner_figures", path)
    assert status != 0 and "slack" not in output


def test_garbled_corner_fails():
    status, output, error = call("corner_figures", CASES / "flow_figures_garbled.log")
    assert status != 0 and "unparsed" in error


def test_missing_corner_fails(tmp_path):
    status, _, error = call("corner_figures", tmp_path / "none.log")
    assert status != 0 and "cannot read" in error


# ==================================================================
# routing
# ==================================================================

def test_route_violations_known_answer():
    # The case file's earlier iterations left 643, 181 and 132.
    assert call("metric_count", CASES / "flow_route.json", ROUTE_KEY)[1] == "0"


def test_route_violations_counted(tmp_path):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 7
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert call("metric_count", path, ROUTE_KEY)[1] == "7"


def test_route_without_count_fails(tmp_path):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    del metrics["detailedroute__route__drc_errors"]
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert call("metric_count", path, ROUTE_KEY)[0] != 0


def test_garbled_route_fails():
    assert call("metric_count", CASES / "flow_route_garbled.json", ROUTE_KEY)[0] != 0


def test_drive_violations_known_answer():
    # The case run's clock roots drove 16 buffers against a limit of 8.
    assert call("drive_violations", CASES / "flow_report.json")[1] == "2"


def test_drive_violations_add_up(tmp_path):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    metrics["finish__timing__drv__max_slew"] = 3
    metrics["finish__timing__drv__max_cap"] = 5
    path = tmp_path / "report.json"
    path.write_text(json.dumps(metrics))
    assert call("drive_violations", path)[1] == "10"


def test_drive_without_count_fails(tmp_path):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    del metrics["finish__timing__drv__max_cap"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(metrics))
    assert call("drive_violations", path)[0] != 0


# ==================================================================
# whole script on stand-in tools
# ==================================================================

# Stands in for make: writes the route metrics, or fails.
FAKE_MAKE = """#!{python}
import os, shutil, sys
work = [a.split("=", 1)[1] for a in sys.argv if a.startswith("WORK_HOME=")][0]
logs = os.path.join(work, "logs", "ihp-sg13g2", "rovex_logic", "base")
os.makedirs(logs, exist_ok=True)
if os.environ["FAKE_ROUTE"]:
    shutil.copy(os.environ["FAKE_ROUTE"], os.path.join(logs, "5_2_route.json"))
shutil.copy(os.environ["FAKE_REPORT"], os.path.join(logs, "6_report.json"))
sys.exit(int(os.environ["FAKE_MAKE_STATUS"]))
"""

# Stands in for openroad: prints the corner's case file.
FAKE_OPENROAD = """#!{python}
import os, sys
corner = "SLOW" if "slow" in os.environ["FIGURES_LIBERTY"] else "FAST"
sys.stdout.write(open(os.environ["FAKE_" + corner]).read())
"""


@pytest.fixture
def flow(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)):
        (tools / name).write_text(text.format(python=sys.executable))
        (tools / name).chmod(0o755)

    def run(make_status=0, route=CASES / "flow_route.json",
            fast=CASES / "flow_figures_fast.log"):
        env = dict(os.environ)
        env.update(
            PATH=f"{tools}{os.pathsep}{env['PATH']}",
            SIGNOFF_DIR=str(tmp_path / "run"),
            FAKE_MAKE_STATUS=str(make_status),
            FAKE_ROUTE=str(route) if route else "",
            FAKE_REPORT=str(CASES / "flow_report.json"),
            FAKE_SLOW=str(CASES / "flow_figures_slow.log"),
            FAKE_FAST=str(fast),
        )
        return subprocess.run(["tclsh", str(SCRIPT)], env=env, capture_output=True, text=True)

    return run


def test_figures_printed(flow):
    run = flow()
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["setup_slack_slow_ns"] == "0.4119"
    assert figures["hold_slack_fast_ns"] == "0.1178"
    assert figures["route_violations"] == "0"
    assert figures["drive_violations"] == "2"
    assert figures["insertion_slow_ns"] == "0.3658"
    assert figures["insertion_fast_ns"] == "0.1890"


@pytest.mark.parametrize(
    "case",
    [
        {"make_status": 2},
        {"route": None},
        {"fast": CASES / "flow_figures_garbled.log"},
    ],
    ids=["flow_failed", "no_route_metrics", "garbled_fast"],
)
def test_failure_prints_no_figure(flow, case):
    run = flow(**case)
    assert run.returncode != 0
    assert " = " not in run.stdout

# ------------------------------------------------------------------
# test_cosim_reversals.py  co-simulation step-backs of the lane log
# ------------------------------------------------------------------
import os
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOG = ROOT / "tests" / "cases" / "lane_log_reversals.log"
WITHIN = "Error: time reversal (1.523481223e-08->1.523231223e-08) in Icarus Shim VPI!"


def reversals(text, limit):
    """Run stage::cosim_reversals on TEXT as stage::read_text reads it from a
    log. tclsh reads the script from a file, since it exits 0 after an error
    in a script from standard input."""
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "lane.log"
        log.write_bytes(text.encode())
        script = Path(folder) / "harness.tcl"
        script.write_text(f"""source {{{ROOT / "bench" / "op" / "stage.tcl"}}}
lassign [stage::cosim_reversals [stage::read_text {{{log}}}] {limit} {{{log}}}] count kept
puts "count = $count"
puts $kept
""")
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        return subprocess.run(["tclsh", str(script)], env=environment, capture_output=True, text=True)


def case():
    """The case log with its carriage returns, as ngspice wrote it."""
    return LOG.read_bytes().decode()


def test_reversals_within_the_step_pass():
    result = reversals(case(), 4e-12)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "count = 2"
    assert not any("time reversal" in line for line in lines)
    assert any(line.startswith("tree_delay") for line in lines)
    assert "ngspice-45 done" in lines


def test_step_back_equal_to_the_step_passes():
    result = reversals(WITHIN + "\n", 2.5e-12)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "count = 1"


BEYOND = "Error: time reversal (2.107000391e-08->2.106610391e-08) in Icarus Shim VPI!"


@pytest.mark.parametrize("limit", [3e-12, 3.8e-12])
@pytest.mark.parametrize("order", [(WITHIN, BEYOND), (BEYOND, WITHIN)])
def test_reversal_beyond_the_step_fails(limit, order):
    result = reversals("\n".join(order) + "\nngspice-45 done\n", limit)
    assert result.returncode == 1
    assert "stepped back 3.9 ps" in result.stderr


def test_deck_without_co_simulation_takes_no_reversal():
    result = reversals(WITHIN + "\n", 0)
    assert result.returncode == 1
    assert "stepped back 2.5 ps" in result.stderr


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.523481223e-08->) in Icarus Shim VPI!",
    "Error: time reversal (1.523481223e-08->1.523231223e-0x) in Icarus Shim VPI!",
    "tree_delay = 5.2e-10Error: time reversal (1.523481223e-08->1.523231223e-08) in Icarus Shim VPI!",
    "Error: time reversal (1.523231223e-08->1.523481223e-08) in Icarus Shim VPI!",
    "Icarus shim failed to load VVP library",
])
def test_garbled_reversal_line_fails(line):
    result = reversals(case().replace(WITHIN, line), 4e-12)
    assert result.returncode == 1
    assert "co-simulation" in result.stderr


def test_other_error_lines_are_kept():
    text = case().replace("ngspice-45 done", "Error: no such vector far")
    result = reversals(text, 4e-12)
    assert result.returncode == 0, result.stderr
    assert "Error: no such vector far" in result.stdout.splitlines()

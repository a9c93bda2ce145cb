# ------------------------------------------------------------------
# test_rout_bench.py  rout command bench on stand-in ngspice runs
# ------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "rout.tcl"

# Stands in for ngspice: the table deck gets the decision file of the test,
# the pad deck the log lines of the test.
FAKE_NGSPICE = """#!{python}
import os, shutil, sys
deck = sys.argv[-1]
if "table" in deck:
    shutil.copy(os.environ["FAKE_DECISIONS"], "decisions.dat")
    print(os.environ.get("FAKE_TABLE_LOG", ""))
else:
    print(os.environ["FAKE_PADS_LOG"])
"""

# Stands in for the sequencer: the last code whose decision is 1.
FAKE_SEARCH = """set source [open [lindex $argv 0]]
set code 0
foreach line [split [string trim [read $source]] \\n] {
    if {[lindex $line 1] == 1} { set code [lindex $line 0] }
}
puts "cal_code = $code"
puts "cal_timeout = 0"
"""


def decisions(last_one, rows=32, margin=0.5):
    """wrdata rows of the table deck: code, decision, code, margin."""
    return "".join(f" {code:.8e}  {float(code <= last_one):.8e}  {code:.8e}  {margin:.8e} \n" for code in range(rows))


@pytest.fixture
def bench(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE_NGSPICE.format(python=sys.executable))
    ngspice.chmod(0o755)
    search = tools / "search.tcl"
    search.write_text(FAKE_SEARCH)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt driver_core ip in\n.ends\n")

    def run(table, pads_log, table_log="", search_path=search):
        table_file = tmp_path / "decisions.in"
        table_file.write_text(table)
        env = dict(os.environ)
        env.update(
            PATH=f"{tools}{os.pathsep}{env['PATH']}",
            SIGNOFF_DIR=str(folder),
            SIGNOFF_CORNER="tt",
            SIGNOFF_HEADER=str(tmp_path / "header.spice"),
            SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
            FAKE_DECISIONS=str(table_file),
            FAKE_TABLE_LOG=table_log,
            FAKE_PADS_LOG=pads_log,
        )
        return subprocess.run(["tclsh", str(BENCH), "--search", str(search_path)],
                              cwd=ROOT, env=env, capture_output=True, text=True)

    run.folder = folder
    return run


def figures(stdout, name):
    return [line.split("=")[1].strip() for line in stdout.splitlines() if line.startswith(f"{name} =")]


# known answers
def test_code_and_both_pads_in_order(bench):
    result = bench(decisions(9), "pad_rout padp = 49.5\npad_rout padn = 50.7")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "rout_ohm") == ["49.5000", "50.7000"]
    assert figures(result.stdout, "cal_code") == ["9"]
    assert float(figures(result.stdout, "cpu_seconds")[0]) >= 0


def test_pad_order_follows_the_pads(bench):
    result = bench(decisions(9), "pad_rout padn = 49.5\npad_rout padp = 50.7")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "rout_ohm") == ["50.7000", "49.5000"]


def test_table_holds_every_code_once(bench):
    result = bench(decisions(20), "pad_rout padp = 50\npad_rout padn = 50")
    assert result.returncode == 0, result.stderr
    table = (bench.folder / "decisions.txt").read_text().splitlines()
    assert table[0] == "0 1" and table[20] == "20 1" and table[21] == "21 0" and table[31] == "31 0"
    assert len(table) == 32


def test_pad_deck_takes_the_found_code(bench):
    result = bench(decisions(9), "pad_rout padp = 50\npad_rout padn = 50")
    assert result.returncode == 0, result.stderr
    deck = (bench.folder / "pads.sp").read_text()
    # 9 is 01001: bits 0 and 3 on at 0 V, the others off at VCC
    assert "vcb0   cb0    0       0" in deck
    assert "vcb1   cb1    0       {vcc}" in deck
    assert "vcb3   cb3    0       0" in deck
    assert "vcb4   cb4    0       {vcc}" in deck


# failures
def test_missing_netlist_fails(bench, tmp_path):
    (tmp_path / "cells.spice").unlink()
    result = bench(decisions(9), "pad_rout padp = 50\npad_rout padn = 50")
    assert result.returncode != 0
    assert "rout_ohm" not in result.stdout


def test_short_table_fails(bench):
    result = bench(decisions(9, rows=31), "pad_rout padp = 50\npad_rout padn = 50")
    assert result.returncode != 0
    assert "rout_ohm" not in result.stdout


def test_garbled_table_fails(bench):
    result = bench(decisions(9).replace("1.00000000e+00", "x", 1), "pad_rout padp = 50\npad_rout padn = 50")
    assert result.returncode != 0


def test_error_line_in_a_log_fails(bench):
    result = bench(decisions(9), "pad_rout padp = 50\npad_rout padn = 50", table_log="Error: no such vector")
    assert result.returncode != 0


def test_decision_outside_zero_and_one_fails(bench):
    result = bench(decisions(9).replace("  1.00000000e+00", "  5.00000000e-01", 1), "pad_rout padp = 50\npad_rout padn = 50")
    assert result.returncode != 0


def test_missing_pad_fails(bench):
    result = bench(decisions(9), "pad_rout padp = 50")
    assert result.returncode != 0
    assert "rout_ohm" not in result.stdout


def test_empty_pad_value_fails(bench):
    result = bench(decisions(9), "pad_rout padp = \npad_rout padn = 50")
    assert result.returncode != 0


def test_missing_search_fails(bench, tmp_path):
    result = bench(decisions(9), "pad_rout padp = 50\npad_rout padn = 50", search_path=tmp_path / "none.tcl")
    assert result.returncode != 0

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
# the calibration transient its events, mirror current and log, and the pad
# deck the log lines of the test.
FAKE_NGSPICE = """#!{python}
import os, shutil, sys
deck = sys.argv[-1]
if "calibration" in deck:
    shutil.copy(os.environ["FAKE_EVENTS"], "calibration_events.txt")
    shutil.copy(os.environ["FAKE_MIRROR"], "mirror.dat")
    print(os.environ.get("FAKE_CALIBRATION_LOG", ""))
elif "table" in deck:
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


# Replica on at 163.2 ns, first comparator sample 1150 ns later, code 17 kept.
EVENTS = """enable 163.2010
decision 1313.2010 1363.2010 16 1
decision 1713.2010 1763.2010 17 0
kept 1788.2000 17 0
"""


def mirror_rows(step_ns=563.2, dips=()):
    """wrdata rows of the transient: time, mirror current, enable. Half the
    final 4 mA until STEP_NS, and half again at each dip time (ns)."""
    rows = []
    for index in range(300):
        time = index * 10e-9
        current = 4e-3 if time >= step_ns * 1e-9 else 2e-3
        if any(abs(time - dip * 1e-9) < 1e-12 for dip in dips):
            current = 2e-3
        rows.append(f" {time:.8e}  {current:.8e}  1.2 \n")
    return "".join(rows)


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

    def run(table, pads_log, table_log="", search_path=search, sample="1",
            events=None, mirror=None, calibration_log="ngspice-45 done"):
        table_file = tmp_path / "decisions.in"
        table_file.write_text(table)
        events_file = tmp_path / "events.in"
        events_file.write_text(events if events is not None else EVENTS)
        mirror_file = tmp_path / "mirror.in"
        mirror_file.write_text(mirror if mirror is not None else mirror_rows())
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
            FAKE_EVENTS=str(events_file),
            FAKE_MIRROR=str(mirror_file),
            FAKE_CALIBRATION_LOG=calibration_log,
        )
        if sample is None:
            env["SIGNOFF_SEED"] = ""
        else:
            env["SIGNOFF_SEED"] = sample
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


# calibration transient of a corner run
CLEAN_PADS = "pad_rout padp = 50\npad_rout padn = 50"


def test_corner_run_takes_the_transient_code(bench):
    result = bench(decisions(9), CLEAN_PADS, sample=None)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "cal_code") == ["17"]
    assert figures(result.stdout, "first_decision_ns") == ["1150.0"]
    # last sample below 98 % of 4 mA at 560 ns, the replica on at 163.2 ns
    assert figures(result.stdout, "replica_settle_ns") == ["396.8"]
    assert figures(result.stdout, "cal_hbt_warnings") == ["0"]
    assert float(figures(result.stdout, "cal_cpu_seconds")[0]) >= 0
    assert "vcb0   cb0    0       0" in (bench.folder / "pads.sp").read_text()
    assert not (bench.folder / "table.sp").exists()


def test_sample_run_prints_no_transient_figures(bench):
    result = bench(decisions(9), CLEAN_PADS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "cal_code") == ["9"]
    assert figures(result.stdout, "first_decision_ns") == []


def test_settling_takes_the_last_excursion_in_either_order(bench):
    early = bench(decisions(9), CLEAN_PADS, sample=None, mirror=mirror_rows(step_ns=1003.2, dips=(400e0,)))
    late = bench(decisions(9), CLEAN_PADS, sample=None, mirror=mirror_rows(step_ns=403.2, dips=(1000e0,)))
    assert early.returncode == 0 and late.returncode == 0, early.stderr + late.stderr
    assert figures(early.stdout, "replica_settle_ns") == ["836.8"]
    assert figures(late.stdout, "replica_settle_ns") == ["836.8"]


def test_hbt_warnings_fail_the_run(bench):
    warning = ("Instance: q.xrep.xq2.qnpn13g2 Model: xrep.xq2:npn13g2_nx_vbic Time: 4.6e-08 "
               "|Vce|=1.66 has exceeded Vce_max=1.6")
    result = bench(decisions(9), CLEAN_PADS, sample=None, calibration_log=f"{warning}\n{warning}\nngspice-45 done")
    assert result.returncode != 0
    assert figures(result.stdout, "cal_hbt_warnings") == ["2"]


def test_garbled_events_fail(bench):
    result = bench(decisions(9), CLEAN_PADS, sample=None, events=EVENTS.replace("decision 1313", "decison 1313"))
    assert result.returncode != 0
    assert "rout_ohm" not in result.stdout


def test_calibration_that_never_ends_fails(bench):
    result = bench(decisions(9), CLEAN_PADS, sample=None, events=EVENTS.replace("kept 1788.2000 17 0\n", ""))
    assert result.returncode != 0
    assert "rout_ohm" not in result.stdout


def test_short_mirror_record_fails(bench):
    result = bench(decisions(9), CLEAN_PADS, sample=None, mirror=mirror_rows()[:2000])
    assert result.returncode != 0

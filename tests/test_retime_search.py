# ------------------------------------------------------------------
# test_retime_search.py  retime search against made-up edges
# ------------------------------------------------------------------
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "bench" / "retime_search.tcl"
EDGES = ROOT / "tests" / "cases" / "retime" / "edges.txt"
ROWS = {"setup": [("select", "setup"), ("capture", "setup")],
        "hold": [("select", "hold"), ("capture", "hold")]}

# Each shift passes a crossing while its size stays below that edge, as a
# run of the bench would.
DRIVER = """
source {%s}
search::reset
array set truth {%s}
foreach {key value} {%s} {
    lassign [split $key ,] point side
    search::guess $point $side $value
}
foreach point $search::points { search::record $point 0 1 }
set runs 1
set rounds 0
while {![search::done]} {
    set shifts [search::plan]
    if {![llength $shifts]} { error "no shifts planned while a row is open" }
    incr rounds
    foreach shift $shifts {
        incr runs
        foreach point $search::points {
            set side [search::side_of $point $shift]
            search::record $point $shift [expr {abs($shift) < $truth($point,$side)}]
        }
    }
    if {$runs > 30} { error "no end" }
}
puts "runs $runs"
puts "rounds $rounds"
foreach row {setup hold} { puts "$row [search::bounds $row]" }
"""


def tclsh(script):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as source:
        source.write(script)
        source.flush()
        return subprocess.run(["tclsh", source.name], capture_output=True, text=True)


def edges(corner):
    truth, guesses = {}, {}
    for line in EDGES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, point, side, edge, guess = line.split()
        if name == corner:
            truth[(point, side)] = int(edge)
            guesses[(point, side)] = int(guess)
    return truth, guesses


def search(truth, guesses):
    tcl = lambda table: " ".join(f"{point},{side} {value}" for (point, side), value in table.items())
    script = DRIVER % (SEARCH, tcl(truth), tcl(guesses))
    result = tclsh(script)
    if result.returncode:
        raise RuntimeError(result.stderr.strip())
    found = {}
    for line in result.stdout.splitlines():
        key, *values = line.split()
        found[key] = [int(value) if value else None for value in values]
    return found


def check_rows(found, truth):
    for row, members in ROWS.items():
        edge = min(truth[member] for member in members)
        low, high = found[row]
        assert low < edge <= high
        assert high - low <= 20


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_rows_found_within_resolution(corner):
    truth, guesses = edges(corner)
    found = search(truth, guesses)
    check_rows(found, truth)
    assert found["runs"][0] <= 10
    assert found["rounds"][0] <= 3


@pytest.mark.parametrize("error", [-60, 45, 120])
def test_rows_found_from_wrong_guesses(error):
    truth, guesses = edges("tt")
    found = search(truth, {key: value + error for key, value in guesses.items()})
    check_rows(found, truth)
    assert found["runs"][0] <= 20


def test_other_crossing_must_pass_at_the_margin():
    # select hold fails first on the hold side, so the capture hold edge
    # alone does not close the row
    truth, guesses = edges("tt")
    truth[("select", "hold")] = 250
    found = search(truth, guesses)
    check_rows(found, truth)


def test_window_of_two_intervals_fails():
    script = f"""
source {{{SEARCH}}}
search::reset
search::record select -200 0
search::record select -250 1
"""
    result = tclsh(script)
    assert result.returncode != 0
    assert "not one interval" in result.stderr


def test_unshifted_failure_fails():
    script = f"""
source {{{SEARCH}}}
search::reset
search::record capture 0 0
"""
    result = tclsh(script)
    assert result.returncode != 0
    assert "fails without a shift" in result.stderr

# ------------------------------------------------------------------
# test_retime_cost.py  retime cost comparison on made-up figures
# ------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COST = ROOT / "bench" / "retime_cost.tcl"
CASES = ROOT / "tests" / "cases" / "retime"


def compare(reference, present):
    return subprocess.run(["tclsh", str(COST), "--compare", str(CASES / reference), str(CASES / present)],
                          capture_output=True, text=True)


def rows(stdout):
    found = {}
    for line in stdout.splitlines()[1:]:
        words = line.split()
        if words[0] in ("setup", "hold"):
            found[words[0]] = words[1:]
        elif len(words) > 2 and words[1] in ("setup", "hold"):
            found[" ".join(words[:2])] = words[2:]
    return found


def test_rows_within_resolution_pass():
    result = compare("reference.txt", "present.txt")
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert found["setup"][:3] == ["364", "357", "-7"]
    assert found["hold"][:3] == ["291", "282", "-9"]
    assert "within 20 ps" in " ".join(found["select setup"])


def test_edges_left_open_show_as_bounds():
    found = rows(compare("reference.txt", "present.txt").stdout)
    assert "bound only, passes at 357 ps" in " ".join(found["capture setup"])
    assert "fails at 282 ps" in " ".join(found["handover setup"])


def test_cost_side_by_side():
    result = compare("reference.txt", "present.txt")
    lines = {line.split()[0] + " " + line.split()[1]: line.split()[2:] for line in result.stdout.splitlines()
             if line.startswith(("runs", "cpu"))}
    assert lines["cpu seconds"] == ["2679", "410", "-2269"]
    assert lines["runs 17"] == ["6", "-11"]


def test_row_off_by_more_than_resolution_fails():
    result = compare("reference.txt", "present_off.txt")
    assert result.returncode == 1
    assert "setup_margin_ps" in result.stderr
    assert "differs by more than 20 ps" in result.stdout


def test_missing_figures_fail():
    result = compare("reference.txt", "edges.txt")
    assert result.returncode == 1
    assert "no setup_margin_ps" in result.stderr

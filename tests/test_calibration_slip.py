# ------------------------------------------------------------------
# test_calibration_slip.py  planted calibration slip at ss
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "calibration_slip.patch"

# Code that the clean tree keeps at ss in the calibration transient
# (schematic, tclsh bench/rout.tcl --corner ss).
CLEAN_CODE_SS = 26


def figures(stdout, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", stdout, re.M)]


def test_slip_keeps_a_wrong_code_at_ss(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("bench", "ip", "rtl", "scripts"):
        shutil.copytree(ROOT / folder, tree / folder)
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr

    result = subprocess.run(["tclsh", str(tree / "bench" / "rout.tcl"), "--corner", "ss",
                             "--folder", str(tmp_path / "run")],
                            cwd=tree, capture_output=True, text=True)

    # Until the replica's start-up stays inside the HBT safe operating area,
    # the bench prints its figures and then fails on the warnings.
    if result.returncode != 0:
        assert "HBT safe-operating-area warnings" in result.stderr, result.stderr
    codes = figures(result.stdout, "cal_code")
    first = figures(result.stdout, "first_decision_ns")
    settle = figures(result.stdout, "replica_settle_ns")
    assert len(codes) == 1 and len(first) == 1 and len(settle) == 1, result.stdout + result.stderr
    assert first[0] < settle[0]
    assert codes[0] != CLEAN_CODE_SS

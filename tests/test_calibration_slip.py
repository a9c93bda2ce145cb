# ------------------------------------------------------------------
# test_calibration_slip.py  planted calibration slip at ss
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "calibration_slip.patch"

# Code that the clean tree keeps at ss in the calibration transient
# (schematic, tclsh bench/rout.tcl --corner ss).
CLEAN_CODE_SS = 26


def figures(stdout, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", stdout, re.M)]


# Listed miss. The slip kept code 15 at ss while the replica needed about
# 640 ns to settle. Since the replica's start-up repair it settles in 162 ns
# at ss, before the slip's first decision at 350 ns, so the slip keeps the
# clean code 26 and this case no longer sees it (calibration notes, section 7).
@pytest.mark.xfail(reason="listed miss: the repaired replica settles before the slip's first decision",
                   raises=AssertionError, strict=False)
def test_slip_keeps_a_wrong_code_at_ss(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("bench", "ip", "rtl", "scripts"):
        shutil.copytree(ROOT / folder, tree / folder)
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr

    result = subprocess.run(["tclsh", str(tree / "bench" / "rout.tcl"), "--corner", "ss",
                             "--folder", str(tmp_path / "run")],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    codes = figures(result.stdout, "cal_code")
    first = figures(result.stdout, "first_decision_ns")
    assert len(codes) == 1 and len(first) == 1, result.stdout + result.stderr
    assert first[0] == 350.0
    assert codes[0] != CLEAN_CODE_SS

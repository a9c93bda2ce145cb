# ------------------------------------------------------------------
# test_mismatch_summary.py  rout statistics over mismatch samples
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "mismatch_summary.tcl"
CASE = ROOT / "tests" / "cases" / "mismatch_run"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def summarise(folder):
    return subprocess.run(["tclsh", str(SCRIPT), str(folder)], capture_output=True, text=True)


def rows(text):
    table = {}
    for line in text.splitlines()[1:]:
        corner, pad, count, low, high, mean, sigma, codes = line.split()
        table[corner, pad] = (int(count), float(low), float(high), float(mean), float(sigma), codes)
    return table


# known answer
def test_statistics_per_corner_and_pad(run):
    result = summarise(run)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert set(table) == {("tt", "padp"), ("tt", "padn"), ("ss", "padp"), ("ss", "padn")}
    assert table["tt", "padp"][:4] == (3, 50.0, 53.0, pytest.approx(51.333, abs=1e-3))
    assert table["tt", "padp"][4] == pytest.approx(1.528, abs=1e-3)
    assert table["tt", "padn"][:5] == (3, 48.0, 50.0, 49.0, 1.0)
    assert table["tt", "padp"][5] == "13..15"
    assert table["ss", "padn"][:4] == (2, 49.5, 50.5, 50.0)
    assert table["ss", "padn"][4] == pytest.approx(0.707, abs=1e-3)
    assert (run / "summary.txt").read_text() == result.stdout


# the nominal run is no sample
def test_nominal_run_left_out(run):
    table = rows(summarise(run).stdout)
    assert table["tt", "padp"][2] == 53.0


# missing or garbled input
def test_missing_folder_fails(tmp_path):
    result = summarise(tmp_path / "none")
    assert result.returncode != 0
    assert "no runs" in result.stderr


def test_missing_sample_fails(run):
    shutil.rmtree(run / "spec" / "rout" / "tt_sample_2")
    result = summarise(run)
    assert result.returncode != 0
    assert "gap" in result.stderr


def test_missing_log_fails(run):
    (run / "spec" / "rout" / "ss_sample_1" / "command.log").unlink()
    assert summarise(run).returncode != 0


def test_one_pad_missing_fails(run):
    log = run / "spec" / "rout" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("rout_ohm = 48.0\n", ""))
    result = summarise(run)
    assert result.returncode != 0
    assert "1 rout_ohm lines" in result.stderr


@pytest.mark.parametrize("line", ["rout_ohm = nan", "rout_ohm = 5O.1", "Error: no convergence"])
def test_garbled_line_fails(run, line):
    log = run / "spec" / "rout" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text() + line + "\n")
    result = summarise(run)
    assert result.returncode != 0
    assert "bad line" in result.stderr or "rout_ohm lines" in result.stderr


def test_no_samples_fails(run):
    for path in (run / "spec" / "rout").glob("*_sample_*"):
        shutil.rmtree(path)
    result = summarise(run)
    assert result.returncode != 0
    assert "no mismatch samples" in result.stderr

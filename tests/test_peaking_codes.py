# ------------------------------------------------------------------
# test_peaking_codes.py  codes that the model searches
# ------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rovex import eye, peaking

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12


def write_run(folder, code, amplitude):
    """One code's pad and far-end columns and a flat noise density."""
    time = np.arange(0, 3e-9, STEP)
    local = np.clip(time - 100e-12, 0, None)
    tau = 20e-12
    pad = amplitude * ((1 - np.exp(-local / tau)) - (1 - np.exp(-np.clip(local - eye.BIT_TIME, 0, None) / tau)))
    _, far = peaking.far_from_pad(time, pad, "6db")
    rows = [f" {t:.8e} {v:.8e}  {t:.8e} {p:.8e} " for t, v, p in zip(time, far[:len(time)], pad)]
    (folder / f"pulse_code_{code}").write_text("\n".join(rows) + "\n")
    f = np.logspace(6, np.log10(28e9), 90)
    (folder / f"noise_code_{code}").write_text("".join(f" {x:.8e}  {1e-8:.8e} \n" for x in f))


def write_deck(folder, codes):
    (folder / "model_pulse.sp").write_text(f"pulse\n.control\nset codes = ( {codes} )\nforeach code $codes\nend\n.endc\n")


def run_model(folder):
    return subprocess.run(["python3", str(ROOT / "model" / "rovex" / "peaking.py"), "--folder", str(folder)],
                          capture_output=True, text=True)


def values(folder):
    return dict(line.split(" = ") for line in (folder / "model.txt").read_text().splitlines())


@pytest.fixture
def folder(tmp_path):
    # launch largest at code 9 and falling by 1 % a code on either side
    for code in peaking.CODES:
        write_run(tmp_path, code, 0.3 * (1 - 0.01 * abs(code - 9)))
    return tmp_path


def test_deck_codes_are_the_search(folder):
    write_deck(folder, "14 15")
    result = run_model(folder)
    assert result.returncode == 0, result.stderr
    found = values(folder)
    assert found["peaking_code_6db"] == "14" and found["peaking_code_2db"] == "14"
    assert "eye_height_mv_6db_code13" not in found and "eye_height_mv_6db_code15" in found


@pytest.mark.parametrize("order", ["3 12", "12 3"])
def test_best_code_in_either_order(folder, order):
    write_deck(folder, order)
    result = run_model(folder)
    assert result.returncode == 0, result.stderr
    assert values(folder)["peaking_code_6db"] == "12"


def test_no_deck_searches_every_code(folder):
    assert peaking.run_codes(folder) == list(range(16))


def test_only_listed_runs_are_needed(tmp_path):
    for code in (14, 15):
        write_run(tmp_path, code, 0.3)
    write_deck(tmp_path, "15 14")
    assert peaking.run_codes(tmp_path) == [14, 15]
    assert run_model(tmp_path).returncode == 0


@pytest.mark.parametrize("codes", ["", "14 x", "14 14", "15 16", "-1 15"])
def test_bad_code_list_fails(folder, codes):
    write_deck(folder, codes)
    result = run_model(folder)
    assert result.returncode != 0
    assert "code list" in result.stderr
    assert not (folder / "model.txt").exists()


def test_two_code_lists_fail(folder):
    write_deck(folder, "14 15")
    with open(folder / "model_pulse.sp", "a") as deck:
        deck.write("set codes = ( 0 1 )\n")
    with pytest.raises(peaking.ModelError, match="2 code lists"):
        peaking.run_codes(folder)


def test_listed_code_without_run_fails(folder):
    write_deck(folder, "14 15")
    (folder / "pulse_code_15").unlink()
    result = run_model(folder)
    assert result.returncode != 0
    assert "pulse_code_15" in result.stderr

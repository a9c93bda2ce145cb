# ------------------------------------------------------------------
# test_training_plot.py  reader of the calibration trace
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from rovex import training_plot

CASES = Path(__file__).resolve().parent / "cases"


def test_trace_columns():
    time, state, code, above = training_plot.read_trace(CASES / "training_trace.txt")
    assert time.tolist() == [0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0]
    assert state.tolist() == [0, 0, 1, 1, 1, 2, 3]
    assert code.tolist() == [16, 16, 16, 15, 14, 14, 14]
    assert above.tolist() == [0, 0, 0, 0, 1, 0, 0]


def test_calibration_span_and_code():
    start, end, found = training_plot.calibration(*training_plot.read_trace(CASES / "training_trace.txt")[:3])
    assert (start, end, found) == (50.0, 125.0, 14)


def test_code_is_the_one_held_at_align():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    state = np.array([1, 1, 2, 2])
    code = np.array([20, 21, 19, 3])
    assert training_plot.calibration(time, state, code)[2] == 19


def test_trace_without_cal_fails():
    with pytest.raises(training_plot.TraceError):
        training_plot.calibration(*training_plot.read_trace(CASES / "training_no_cal.txt")[:3])


@pytest.mark.parametrize("name", ["training_garbled.txt", "training_backwards.txt", "training_none.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(CASES / name)


def test_code_out_of_range_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time_ns state cal_code cal_above\n0 0 16 0\n25 1 32 0\n")
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0 0 16 0\n25 1 16 0\n")
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(path)


def test_missing_trace_writes_no_plot(tmp_path):
    out = tmp_path / "training.png"
    assert training_plot.main(["--trace", str(tmp_path / "none.txt"), "--out", str(out),
                               "--corner", "tt"]) == 1
    assert not out.exists()


def test_plot_names_the_code(tmp_path, capsys):
    out = tmp_path / "training.png"
    assert training_plot.main(["--trace", str(CASES / "training_trace.txt"), "--out", str(out),
                               "--corner", "tt"]) == 0
    assert out.stat().st_size > 0
    assert "cal_code = 14" in capsys.readouterr().out

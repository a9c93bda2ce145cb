# ------------------------------------------------------------------
# test_eye_plot.py  folding of the lane's far-end record
# ------------------------------------------------------------------
import numpy as np
import pytest

from rovex import eye_plot, measure

UI = 100e-12


def test_fold_centres_each_trace_on_its_instant():
    time = np.linspace(0.0, 20 * UI, 2001)
    volts = time.copy()
    offsets, traces = eye_plot.fold(time, volts, 3 * UI, UI, 0.25 * UI)
    assert offsets[0] == pytest.approx(-UI)
    assert offsets[-1] == pytest.approx(UI)
    centre = len(offsets) // 2
    for k, trace in enumerate(traces):
        assert trace[centre] == pytest.approx(3.25 * UI + k * UI, rel=1e-9)


def test_fold_keeps_the_sign_of_the_signal():
    time = np.linspace(0.0, 10 * UI, 1001)
    volts = -np.ones_like(time)
    _, traces = eye_plot.fold(time, volts, 2 * UI, UI, 0.0)
    assert np.all(traces < 0)


def test_fold_of_a_short_record_fails():
    time = np.linspace(0.0, 1.5 * UI, 151)
    with pytest.raises(measure.MeasureError):
        eye_plot.fold(time, time, UI, UI, 0.0)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["eye_plot", "--far", str(tmp_path / "none.dat"),
                                     "--sent", str(tmp_path / "none.txt"),
                                     "--out", str(tmp_path / "eye.png"), "--first-sample", "1e-9"])
    assert eye_plot.main() == 1
    assert not (tmp_path / "eye.png").exists()

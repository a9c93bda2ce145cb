# ------------------------------------------------------------------
# test_model.py  statistical eye, pattern eye and code table
# ------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr
from scipy.stats import norm

from rovex import channel, eye, peaking

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12
T = eye.BIT_TIME


def rectangles(heights, start=200e-12, length=8e-9):
    """Pulse built of whole bits: heights[k] over bit k from start."""
    time = np.arange(0, length, STEP)
    wave = np.zeros_like(time)
    for k, height in enumerate(heights):
        wave[(time >= start + k * T - STEP / 2) & (time < start + (k + 1) * T - STEP / 2)] = height
    return eye.Pulse(time, wave)


def rc_pulse(amplitude, ratio, start=200e-12, length=8e-9):
    """One bit through a first-order RC, a = exp(-T/tau) = ratio."""
    tau = T / np.log(1 / ratio)
    time = np.arange(0, length, STEP)
    local = time - start
    rising = amplitude * (1 - np.exp(-np.clip(local, 0, T) / tau))
    wave = np.where(local < T, rising, amplitude * (1 - ratio) * np.exp(-(local - T) / tau))
    return eye.Pulse(time, np.where(local < 0, 0.0, wave))


# ==================================================================
# known answers
# ==================================================================

@pytest.mark.parametrize("ratio", [0.2, 0.3])
def test_rc_pattern_eye_is_one_less_twice_the_ratio(ratio):
    # Sampled at the bit's end, c_0 = A(1 - a) and the post cursors sum to A a,
    # so PRBS7, whose runs reach 7 ones and 6 zeros, leaves A(1 - 2a) to a^7.
    amplitude = 0.3
    height = eye.pattern_eye(rc_pulse(amplitude, ratio), eye.prbs7())
    assert height == pytest.approx(amplitude * (1 - 2 * ratio), rel=2e-3)


def test_rc_statistical_eye_without_noise_is_the_worst_case():
    amplitude, ratio = 0.3, 0.2
    height, width = eye.statistical_eye(rc_pulse(amplitude, ratio), 0.0, 0.0)
    assert height == pytest.approx(amplitude * (1 - 2 * ratio), abs=0.5e-3)
    assert 0 < width < T


def two_cursor_height(main, post, sigma, target):
    """Threshold range where 1/2 P(y1 < v) + 1/2 P(y0 > v) stays under the target."""
    def ber(v):
        ones = 0.5 * (ndtr((v - main / 2 + post / 2) / sigma) + ndtr((v - main / 2 - post / 2) / sigma))
        zeros = 0.5 * (ndtr((-v - main / 2 + post / 2) / sigma) + ndtr((-v - main / 2 - post / 2) / sigma))
        return 0.5 * ones + 0.5 * zeros - target
    return 2 * brentq(ber, 0, main / 2)


@pytest.mark.parametrize("post", [0.04, -0.04])
def test_two_cursor_eye_with_noise(post):
    main, sigma = 0.2, 2e-3
    height, _ = eye.statistical_eye(rectangles([main, post]), sigma, 0.0)
    expected = two_cursor_height(main, post, sigma, eye.TARGET_BER)
    assert expected == pytest.approx(0.16 - 2 * sigma * norm.isf(4e-12), abs=0.2e-3)
    assert height == pytest.approx(expected, abs=0.3e-3)


def test_two_cursor_eye_without_noise():
    height, _ = eye.statistical_eye(rectangles([0.2, 0.05, -0.02]), 0.0, 0.0)
    assert height == pytest.approx(0.2 - 0.05 - 0.02, abs=0.3e-3)


@pytest.mark.parametrize("sigma", [1e-12, 2e-12])
def test_gaussian_jitter_width_follows_from_q(sigma):
    # An error needs the sample past an edge (P = Phi(-d/sigma)) and a differing
    # neighbour (1/2), so each edge closes by sigma Q(2e-12).
    _, width = eye.statistical_eye(rectangles([0.2]), 0.0, sigma)
    assert width == pytest.approx(T - 2 * sigma * norm.isf(2 * eye.TARGET_BER), abs=1e-12)


def test_jitter_and_noise_close_the_eye():
    pulse = rc_pulse(0.3, 0.2)
    height, width = eye.statistical_eye(pulse, 0.0, 0.0)
    noisy_height, _ = eye.statistical_eye(pulse, 3e-3, 0.0)
    _, jittered_width = eye.statistical_eye(pulse, 0.0, 1e-12)
    assert noisy_height < height - 30e-3
    assert jittered_width < width - 10e-12


def test_bathtub_is_lowest_in_the_middle():
    offset, ber = eye.bathtub(rectangles([0.2]), 0.0, 1e-12)
    assert ber[np.argmin(np.abs(offset))] < 1e-30
    assert ber[0] > 0.1 and ber[-1] > 0.1


def test_prbs7_period_and_runs():
    bits = eye.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    text = "".join(map(str, np.concatenate([bits, bits[:7]])))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


# ==================================================================
# choices of best
# ==================================================================

@pytest.mark.parametrize("values, index", [([0.18, 0.19, 0.17], 1), ([0.17, 0.19, 0.18], 1),
                                           ([0.2, 0.1], 0), ([0.1, 0.2], 1), ([-0.1, -0.3], 0)])
def test_best_takes_the_largest(values, index):
    assert eye.best(values) == index


@pytest.mark.parametrize("order", [1, -1])
def test_best_row_in_both_orders(order):
    rows = [{"code": code, "eye_height": height} for code, height in enumerate([0.15, 0.19, 0.17])]
    assert peaking.best_row(rows[::order])["code"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_open_extent_in_both_orders(order):
    # open from index 2 to 4, then 8/17 and 8/14 of a step in log BER to 1e-12
    values = np.array([0.5, 1e-3, 1e-20, 1e-30, 1e-20, 1e-6, 0.5])[::order]
    assert eye.open_extent(values, 1e-12, 1.0) == pytest.approx(2 + 8 / 17 + 8 / 14)


# ==================================================================
# channel from the pad
# ==================================================================

def test_pad_transfer_matches_the_line_with_far_pads():
    # With a 50 ohm source, V_pad / V_source = S11 + 1 at the pad, so
    # S21 of pad, line and far pad equals T (1 + S11).
    f = np.array([1e8, 1e9, 5e9, 10e9])
    network = channel.channel_network("6db", f, pads=True)
    s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
    assert peaking.pad_to_far("6db", f) * (1 + s11) == pytest.approx(s21, rel=1e-6, abs=1e-9)


def test_pad_transfer_loss_of_both_channels():
    f = np.array([5e9])
    assert -20 * np.log10(abs(peaking.pad_to_far("6db", f)[0])) > -20 * np.log10(abs(peaking.pad_to_far("2db", f)[0])) + 3


# ==================================================================
# inputs
# ==================================================================

def test_pulse_rejects_garbled_input():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(eye.EyeError):
        eye.Pulse(time, np.zeros(len(time) - 1))
    with pytest.raises(eye.EyeError):
        eye.Pulse(time, np.full_like(time, np.nan))
    with pytest.raises(eye.EyeError):
        eye.Pulse(time[::-1], np.ones_like(time))
    with pytest.raises(eye.EyeError):
        eye.Pulse(time, -np.ones_like(time))
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(rectangles([0.2]), -1e-3, 0.0)


def write_run(folder, code, amplitude):
    """Pad and far-end columns as ngspice wrdata writes them, and a flat noise density."""
    time = np.arange(0, 3e-9, STEP)
    local = np.clip(time - 100e-12, 0, None)
    tau = 20e-12
    pad = amplitude * ((1 - np.exp(-local / tau)) - (1 - np.exp(-np.clip(local - T, 0, None) / tau)))
    long_time, far = peaking.far_from_pad(time, pad, "6db")
    rows = [f" {t:.8e} {v - amplitude:.8e}  {t:.8e} {p - amplitude:.8e} "
            for t, v, p in zip(time, far[:len(time)], pad)]
    (folder / f"pulse_code_{code}").write_text("\n".join(rows) + "\n")
    f = np.logspace(6, np.log10(28e9), 90)
    (folder / f"noise_code_{code}").write_text("".join(f" {x:.8e}  {1e-8:.8e} \n" for x in f))


@pytest.fixture
def run_folder(tmp_path):
    # the largest launch is at code 9, so it must be the best code on both channels
    folder = tmp_path / "run"
    folder.mkdir()
    for code in peaking.CODES:
        write_run(folder, code, 0.3 * (1 - 0.01 * abs(code - 9)))
    return folder


def run_model(folder):
    return subprocess.run(["python3", str(ROOT / "model" / "rovex" / "peaking.py"), "--folder", str(folder)],
                          capture_output=True, text=True)


def test_case_folder_gives_every_figure(run_folder):
    result = run_model(run_folder)
    assert result.returncode == 0, result.stderr
    text = (run_folder / "model.txt").read_text()
    for name in ("peaking_code_6db", "peaking_code_2db", "pattern_eye_height_mv", "eye_height_mv",
                 "eye_width_ui", "rj_ps", "noise_mv"):
        assert f"\n{name} = " in "\n" + text, name
    assert "eye_height_mv = " in result.stdout
    values = dict(line.split(" = ") for line in text.splitlines())
    assert values["peaking_code_6db"] == "9" and values["peaking_code_2db"] == "9"
    assert float(values["eye_height_mv"]) < float(values["eye_height_2db_mv"])


def test_missing_code_fails(run_folder):
    (run_folder / "pulse_code_7").unlink()
    result = run_model(run_folder)
    assert result.returncode != 0
    assert "pulse_code_7" in result.stderr
    assert not (run_folder / "model.txt").exists()


@pytest.mark.parametrize("garble", ["text", "columns", "nan"])
def test_garbled_run_output_fails(run_folder, garble):
    path = run_folder / "pulse_code_3"
    lines = path.read_text().splitlines()
    lines[40] = {"text": "Error: simulation interrupted",
                 "columns": " ".join(lines[40].split()[:3]),
                 "nan": lines[40].replace(lines[40].split()[1], "nan", 1)}[garble]
    path.write_text("\n".join(lines) + "\n")
    result = run_model(run_folder)
    assert result.returncode != 0
    assert not (run_folder / "model.txt").exists()


def test_garbled_noise_fails(run_folder):
    path = run_folder / "noise_code_0"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[3]] + lines[6:]) + "\n")
    assert run_model(run_folder).returncode != 0


# ==================================================================
# model bench
# ==================================================================

def run_bench(folder, arguments=(), cells=""):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.2 vcc=2.5\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run(["tclsh", str(ROOT / "bench" / "model.tcl"), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_bench_fails_when_the_simulation_fails(tmp_path):
    (tmp_path / "model.txt").write_text("eye_height_mv = 250\n")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert " = " not in result.stdout
    assert not (tmp_path / "model.txt").exists()


def test_bench_rejects_unknown_options(tmp_path):
    result = run_bench(tmp_path, ["--corners", "tt"])
    assert result.returncode == 2
    assert "usage" in result.stderr

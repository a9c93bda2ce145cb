# ------------------------------------------------------------------
# test_measure.py  lane measurement on signals with known answers
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rovex import measure

CASES = Path(__file__).resolve().parent / "cases"
MEASURE = Path(measure.__file__)
UI = 100e-12


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=np.int8)


def nrz(bits, amplitude, isi, edge, start=0.0):
    """Bit k holds amplitude s(k) + isi s(k-1) and ramps linearly over edge, centred on its boundary."""
    signs = 2.0 * bits - 1
    levels = amplitude * signs + isi * np.concatenate([[signs[0]], signs[:-1]])
    times, volts = [start], [levels[0]]
    for k in range(1, len(bits)):
        boundary = start + k * UI
        times += [boundary - edge / 2, boundary + edge / 2]
        volts += [levels[k - 1], levels[k]]
    times.append(start + len(bits) * UI)
    volts.append(levels[-1])
    grid = np.arange(times[0], times[-1], 1e-12)
    return grid, np.interp(grid, times, volts)


# ==================================================================
# eye on a synthetic NRZ record
# ==================================================================

# A = 200 mV, 50 mV of one-bit ISI and 80 ps edges: the eye is 2 (A - isi) = 300 mV
# high, and crossings spread over edge isi / (2 A) = 10 ps, so it is 0.9 UI wide.
SENT = prbs7(400)
LAG = 37


def record(sign=1.0, flipped=()):
    bits = SENT[LAG:LAG + 200].copy()
    bits[list(flipped)] ^= 1
    time, volts = nrz(bits, 0.2, 0.05, 80e-12)
    return time, sign * volts


def test_eye_height_and_width():
    time, volts = record()
    errors, bits, height, width = measure.eye(time, volts, SENT, 10 * UI, UI)
    assert errors == 0
    assert bits == 188
    assert height == pytest.approx(0.300, abs=0.002)
    assert width == pytest.approx(0.90, abs=0.015)


def test_flipped_sign_is_not_an_open_eye():
    time, volts = record(sign=-1.0)
    errors, bits, height, width = measure.eye(time, volts, SENT, 10 * UI, UI)
    assert errors > bits // 8
    assert height < 0
    assert width == 0.0


def test_known_error_count():
    time, volts = record(flipped=(20, 55, 140))
    errors, bits, height, width = measure.eye(time, volts, SENT, 10 * UI, UI)
    assert errors == 3
    assert bits == 188


def test_align_finds_the_lag():
    received = SENT[LAG:LAG + 150]
    assert measure.align(received, SENT) == (LAG, 0)
    damaged = received.copy()
    damaged[[3, 90]] ^= 1
    assert measure.align(damaged, SENT) == (LAG, 2)


def test_align_refuses_short_records():
    with pytest.raises(measure.MeasureError):
        measure.align(SENT[:10], SENT)
    with pytest.raises(measure.MeasureError):
        measure.align(SENT[:150], SENT[:100])


# ==================================================================
# worst and best picks
# ==================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_takes_worst_samples(order):
    volts = np.array([0.30, 0.10, -0.20, -0.05])[::order]
    bits = np.array([1, 1, 0, 0])[::order]
    assert measure.eye_height(volts, bits) == pytest.approx(0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_margin_takes_worse_side(order):
    bits = np.array([1, 1, 0, 0])[::order]
    assert measure.threshold_margin(np.array([0.30, 0.10, -0.20, -0.25])[::order], bits) == pytest.approx(0.10)
    assert measure.threshold_margin(np.array([0.30, 0.20, -0.20, -0.04])[::order], bits) == pytest.approx(0.04)


def test_open_region_interpolates_each_edge():
    offsets = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    margins = np.array([-1.0, 1.0, 3.0, 1.0, -3.0])
    assert measure.open_region(offsets, margins) == pytest.approx((2.75, -0.125))
    assert measure.open_region(offsets, margins[::-1]) == pytest.approx((2.75, 0.125))


def test_open_region_follows_the_best_margin():
    offsets = np.arange(7.0)
    margins = np.array([0.2, -1.0, -1.0, 1.0, 4.0, 1.0, -1.0])
    assert measure.open_region(offsets, margins) == pytest.approx((3.0, 4.0))
    assert measure.open_region(offsets, -np.ones(7))[0] == 0.0


# ==================================================================
# worst-pattern eye
# ==================================================================

# Cursors from -2 to +14 UI in mV, for symbols of +1 and -1, with the echo
# at +4 UI. The others sum to 25.4 mV in magnitude and 4.6 mV with their
# signs, so the worst eye is 2 (110 - 25.4) = 169.2 mV. A sign slip gives
# 210.8 mV and a lost factor of two 84.6 mV.
CURSORS = np.array([1.0, -4.4, 110.0, -6.0, 2.0, 3.0, 2.4, 1.5, 1.2,
                    1.0, 0.8, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1]) * 1e-3
OFFSET = 3e-3
WORST = 169.2e-3


def levels(cursors, offset=OFFSET):
    """Level of every sent bit for the response, bits before the first taken as zero."""
    symbols = 2.0 * SENT - 1
    full = np.convolve(symbols, cursors)
    return offset + full[measure.PRE_CURSORS:measure.PRE_CURSORS + len(SENT)]


def peaked(values, symbols, dip=20e-3, shoulder=30e-12):
    """Each value at its bit centre, less dip times the bit's symbol 30 ps either side.

    The peak at the centre makes it the only best sampling phase, with the
    samples there exactly the given values."""
    times, volts = [], []
    for k, (value, symbol) in enumerate(zip(values, symbols)):
        centre = (k + 0.5) * UI
        times += [centre - shoulder, centre, centre + shoulder]
        volts += [value - dip * symbol, value, value - dip * symbol]
    grid = np.arange(0.0, len(values) * UI, 1e-12)
    return grid, np.interp(grid, times, volts)


def response_record(cursors, count=200, noise=0.0):
    values = levels(cursors)[LAG:LAG + count]
    values = values + noise * np.random.default_rng(7).standard_normal(count)
    return peaked(values, 2.0 * SENT[LAG:LAG + count] - 1)


def test_fit_finds_the_known_response():
    time, volts = response_record(CURSORS)
    cursors, offset, error = measure.pulse_response(time, volts, SENT, 10 * UI, UI)
    assert cursors == pytest.approx(CURSORS, abs=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-6)
    assert error < 1e-6
    assert measure.worst_eye_height(cursors) == pytest.approx(WORST, abs=1e-5)
    assert measure.largest_post_cursor(cursors) == pytest.approx((-6.0e-3, 1), abs=1e-6)


def test_pattern_eye_hides_part_of_the_margin():
    time, volts = response_record(CURSORS)
    height = measure.eye(time, volts, SENT, 10 * UI, UI)[2]
    assert WORST + 5e-3 < height < 2 * CURSORS[2]


@pytest.mark.parametrize("index", [1, 3, 6])
def test_flipped_cursor_keeps_the_worst_eye(index):
    flipped = CURSORS.copy()
    flipped[index] *= -1
    time, volts = response_record(flipped)
    cursors, offset, error = measure.pulse_response(time, volts, SENT, 10 * UI, UI)
    assert cursors == pytest.approx(flipped, abs=1e-6)
    assert measure.worst_eye_height(cursors) == pytest.approx(WORST, abs=1e-5)


def test_worst_eye_of_known_cursors():
    assert measure.worst_eye_height(np.array([0.01, 0.1, -0.02, 0.005]), pre=1) == pytest.approx(0.13)
    assert measure.worst_eye_height(np.array([-0.01, 0.1, 0.02, -0.005]), pre=1) == pytest.approx(0.13)


@pytest.mark.parametrize("post, expected", [([0.5, 2.0, -3.0], (-3.0, 3)), ([-3.0, 2.0, 0.5], (-3.0, 1)),
                                            ([2.5, -2.0, 0.5], (2.5, 1)), ([0.5, -2.0, 2.5], (2.5, 3))])
def test_largest_post_cursor_in_both_orders(post, expected):
    cursors = np.array([0.1, -0.2, 10.0, *post])
    assert measure.largest_post_cursor(cursors) == pytest.approx(expected)


def test_fit_error_of_a_noisy_record():
    time, volts = response_record(CURSORS, noise=2e-3)
    cursors, offset, error = measure.pulse_response(time, volts, SENT, 10 * UI, UI)
    assert error == pytest.approx(2e-3, rel=0.2)
    assert measure.worst_eye_height(cursors) == pytest.approx(WORST, abs=8e-3)


def test_fit_refuses_a_large_error():
    time, volts = response_record(CURSORS, noise=8e-3)
    with pytest.raises(measure.MeasureError, match="fit error"):
        measure.pulse_response(time, volts, SENT, 10 * UI, UI)


def test_fit_refuses_an_inverted_record():
    values = -levels(CURSORS)[LAG:LAG + 150]
    with pytest.raises(measure.MeasureError, match="main cursor"):
        measure.fit_cursors(values, SENT, LAG)


def test_fit_needs_four_bits_an_unknown():
    values = levels(CURSORS)
    needed = measure.ROWS_PER_UNKNOWN * (measure.PRE_CURSORS + measure.POST_CURSORS + 2)
    cursors = measure.fit_cursors(values[LAG:LAG + needed], SENT, LAG)[0]
    assert cursors == pytest.approx(CURSORS, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="compared bits"):
        measure.fit_cursors(values[LAG:LAG + needed - 1], SENT, LAG)


def test_fit_drops_bits_without_history():
    values = levels(CURSORS)
    needed = measure.ROWS_PER_UNKNOWN * (measure.PRE_CURSORS + measure.POST_CURSORS + 2)
    with pytest.raises(measure.MeasureError, match="compared bits"):
        measure.fit_cursors(values[5:5 + needed], SENT, 5)


def test_short_record_fails():
    time, volts = response_record(CURSORS, count=80)
    with pytest.raises(measure.MeasureError, match="compared bits"):
        measure.pulse_response(time, volts, SENT, 10 * UI, UI)


# ==================================================================
# latency
# ==================================================================

# The record starts with stream bit LAG at 0.35 ns, so stream bit 0 would
# start at 0.35 ns - 37 UI. Words of 32 bits are launched every 3.2 ns from
# an edge 3.45 ns before that, so each word's bit 0 starts 3.45 ns after
# its launching edge.
RECORD_START = 0.35e-9
FIRST_EDGE = RECORD_START - LAG * UI - 3.45e-9


def launch_clock(first_edge, period=3.2e-9, end=40e-9):
    """Clock low until its first rising edge, as the slice's clock is in reset."""
    time = np.arange(first_edge - 1e-9, end, 1e-12)
    phase = np.mod(time - first_edge, period)
    volts = np.where(phase < period / 2, 1.2, 0.0)
    return time, volts


def test_stream_start_of_a_known_record():
    bits = SENT[LAG:LAG + 200]
    time, volts = nrz(bits, 0.2, 0.0, 80e-12, start=RECORD_START)
    start = measure.stream_start(time, volts, SENT, RECORD_START + 10 * UI, UI)
    assert start == pytest.approx(RECORD_START - LAG * UI, abs=1e-12)


def test_rising_edges_ignore_falling_ones():
    time, volts = launch_clock(0.2e-9, end=10e-9)
    edges = measure.rising_edges(time, volts, 0.6)
    assert edges == pytest.approx([0.2e-9, 3.4e-9, 6.6e-9, 9.8e-9], abs=1e-12)
    falling = measure.rising_edges(time, 1.2 - volts, 0.6)
    assert falling[0] == pytest.approx(1.8e-9, abs=1e-12)


def test_analog_latency_of_a_known_launch():
    start = RECORD_START - LAG * UI
    edges = FIRST_EDGE + 3.2e-9 * np.arange(20)
    latency = measure.analog_latency(edges, start, UI, (1e-9, 20e-9))
    assert latency == pytest.approx(3.45e-9, abs=1e-12)


def test_analog_latency_counts_words_from_the_first_edge():
    start = RECORD_START - LAG * UI
    edges = FIRST_EDGE + 3.2e-9 * np.arange(20)
    assert measure.analog_latency(edges[1:], start, UI, (1e-9, 20e-9)) == pytest.approx(0.25e-9, abs=1e-12)


def test_analog_latency_refuses_an_irregular_clock():
    start = RECORD_START - LAG * UI
    edges = FIRST_EDGE + 3.2e-9 * np.arange(20)
    edges[4] += 0.5e-9
    with pytest.raises(measure.MeasureError):
        measure.analog_latency(edges, start, UI, (1e-9, 20e-9))
    with pytest.raises(measure.MeasureError):
        measure.analog_latency(edges, start, UI, (100e-9, 110e-9))


def test_stream_start_refuses_a_record_with_errors():
    bits = SENT[LAG:LAG + 200].copy()
    bits[50] ^= 1
    time, volts = nrz(bits, 0.2, 0.05, 80e-12, start=RECORD_START)
    with pytest.raises(measure.MeasureError):
        measure.stream_start(time, volts, SENT, RECORD_START + 10 * UI, UI)


# ==================================================================
# energy and log
# ==================================================================

def test_energy_of_constant_power():
    time = np.linspace(0, 20e-9, 2001)
    power = np.full_like(time, 0.135)
    assert measure.energy_per_bit(time, power, 3e-9, 3.2e-9) == pytest.approx(13.5e-12, rel=1e-6)


def test_energy_over_whole_word_cycles():
    time = np.linspace(0, 20e-9, 20001)
    power = 0.1 + 0.05 * np.sin(2 * np.pi * time / 3.2e-9) + 0.02 * np.sin(2 * np.pi * time / 1.6e-9)
    for start in (1e-9, 2.3e-9, 7.7e-9):
        assert measure.energy_per_bit(time, power, start, 3.2e-9) == pytest.approx(10e-12, rel=1e-4)


def test_energy_needs_a_whole_cycle():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.ones_like(time), 3e-9, 3.2e-9)


def test_log_counts_hbt_warnings_only():
    log = (CASES / "lane_log_excerpt.log").read_text()
    assert measure.soa_events(log) == 2
    assert measure.cpu_seconds(log) == pytest.approx(297.25)


def test_log_without_analysis_time_fails():
    with pytest.raises(measure.MeasureError):
        measure.cpu_seconds("Total elapsed time (seconds) = 3.0\n")


# ==================================================================
# inputs
# ==================================================================

@pytest.mark.parametrize("name", ["far_garbled.dat", "far_backwards.dat", "far_cut_short.dat"])
def test_garbled_table_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ["far"])


def test_table_without_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "far_garbled.dat", ["vcc_amps"])


def test_garbled_bits_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_bits(CASES / "sent_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "far.dat", ["far"])
    with pytest.raises(OSError):
        measure.read_bits(tmp_path / "sent.txt")


# ==================================================================
# command
# ==================================================================

def write_run(folder, far=None):
    time, volts = record() if far is None else far
    np.savetxt(folder / "far.dat", np.column_stack([time, volts]), header="time far", comments="")
    supply = np.column_stack([time, np.full_like(time, 2.5), np.full_like(time, 0.048),
                              np.full_like(time, 1.2), np.full_like(time, 0.0125)])
    np.savetxt(folder / "supply.dat", supply, header="time vcc_volts vcc_amps vdd_volts vdd_amps", comments="")
    (folder / "sent.txt").write_text("".join(map(str, SENT)) + "\n")
    (folder / "run.log").write_text((CASES / "lane_log_excerpt.log").read_text())
    return ["--far", str(folder / "far.dat"), "--supply", str(folder / "supply.dat"),
            "--sent", str(folder / "sent.txt"), "--log", str(folder / "run.log"),
            "--first-sample", str(10 * UI)]


def test_command_prints_exactly_the_figures(tmp_path, capsys):
    measure.main(write_run(tmp_path))
    lines = capsys.readouterr().out.strip().split("\n")
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["errors", "bits", "eye_height_mv", "eye_width_ui", "worst_eye_height_mv",
                             "pulse_fit_rms_mv", "pre_cursor_mv", "main_cursor_mv", "largest_post_cursor_mv",
                             "largest_post_cursor_ui", "energy_pj_per_bit", "soa_events", "cpu_seconds"]
    assert int(figures["errors"]) == 0
    assert float(figures["eye_height_mv"]) == pytest.approx(300, abs=2)
    assert float(figures["worst_eye_height_mv"]) == pytest.approx(300, abs=0.1)
    assert float(figures["largest_post_cursor_mv"]) == pytest.approx(50, abs=0.01)
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(13.5, abs=0.01)
    assert int(figures["soa_events"]) == 2


def test_command_prints_the_fitted_response(tmp_path, capsys):
    measure.main(write_run(tmp_path, response_record(CURSORS)))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["worst_eye_height_mv"]) == pytest.approx(169.2, abs=0.05)
    assert float(figures["pulse_fit_rms_mv"]) == pytest.approx(0, abs=0.005)
    assert float(figures["pre_cursor_mv"]) == pytest.approx(-4.4, abs=0.005)
    assert float(figures["main_cursor_mv"]) == pytest.approx(110, abs=0.005)
    assert float(figures["largest_post_cursor_mv"]) == pytest.approx(-6, abs=0.005)
    assert int(figures["largest_post_cursor_ui"]) == 1


def test_command_fails_on_a_short_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.main(write_run(tmp_path, response_record(CURSORS, count=80)))


@pytest.mark.parametrize("case", ["far_garbled.dat", "far_cut_short.dat", None])
def test_script_exits_non_zero_on_a_bad_record(tmp_path, case):
    arguments = write_run(tmp_path)
    far = tmp_path / "far.dat"
    if case is None:
        far.unlink()
    else:
        far.write_text((CASES / case).read_text())
    result = subprocess.run([sys.executable, str(MEASURE), *arguments], capture_output=True, text=True)
    assert result.returncode == 1
    assert "measure.py:" in result.stderr
    assert "eye_height_mv" not in result.stdout


def write_latency(folder, arguments):
    bits = SENT[LAG:LAG + 200]
    time, volts = nrz(bits, 0.2, 0.0, 80e-12, start=RECORD_START)
    np.savetxt(folder / "pad.dat", np.column_stack([time, volts]), header="time pad", comments="")
    time, volts = launch_clock(FIRST_EDGE, end=time[-1])
    np.savetxt(folder / "clock.dat", np.column_stack([time, volts]), header="time ck312", comments="")
    return arguments + ["--pad", str(folder / "pad.dat"), "--launch", str(folder / "clock.dat"),
                        "--logic-latency", "9.6"]


def test_command_prints_latency(tmp_path, capsys):
    arguments = write_latency(tmp_path, write_run(tmp_path))
    arguments[arguments.index("--first-sample") + 1] = str(RECORD_START + 10 * UI)
    measure.main(arguments)
    lines = capsys.readouterr().out.strip().split("\n")
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures)[-2:] == ["latency_ns", "cpu_seconds"]
    assert float(figures["latency_ns"]) == pytest.approx(9.6 + 3.45, abs=0.002)


def test_command_refuses_latency_without_logic_share(tmp_path):
    arguments = write_latency(tmp_path, write_run(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(arguments[:-2])


def test_command_takes_the_cpu_time_given(tmp_path, capsys):
    measure.main(write_run(tmp_path) + ["--cpu-seconds", "812.5"])
    assert "cpu_seconds = 812.5" in capsys.readouterr().out
    with pytest.raises(measure.MeasureError):
        measure.main(write_run(tmp_path) + ["--cpu-seconds", "0"])


def test_command_fails_on_missing_record(tmp_path):
    arguments = write_run(tmp_path)
    (tmp_path / "supply.dat").unlink()
    with pytest.raises(OSError):
        measure.main(arguments)

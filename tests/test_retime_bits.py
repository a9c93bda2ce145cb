# ------------------------------------------------------------------
# test_retime_bits.py  bit check of the retime bench on made-up waves
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import retime_bits as rb  # noqa: E402

STEP = 1e-12
BIT = rb.BIT
VDD = 1.2


def nrz(time, bits, start, period, low, high, edge=20e-12):
    """Bit k from start + k period, with linear edges centred there."""
    level = np.full_like(time, high if bits[0] else low)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            ramp = np.clip((time - (start + k * period) + edge / 2) / edge, 0, 1)
            level = level + (high - low) * (1 if bits[k] else -1) * ramp
    return level


def square(time, period, first_rise, low, high, edge=20e-12):
    count = int((time[-1] - first_rise) / (period / 2)) + 2
    bits = [0] + [(k + 1) % 2 for k in range(count)]
    return nrz(time, bits, first_rise - period / 2, period / 2, low, high, edge)


# ------------------------------------------------------------------
# edges
# ------------------------------------------------------------------

def test_crossings_rising_and_falling():
    time = np.arange(0, 3e-9, STEP)
    clock = square(time, BIT, 100e-12, 0, VDD)
    rises = rb.crossings(time, clock, VDD / 2, True)
    falls = rb.crossings(time, clock, VDD / 2, False)
    assert np.allclose(rises[:3], [100e-12, 900e-12, 1700e-12], atol=0.5e-12)
    assert np.allclose(falls[:3], [500e-12, 1300e-12, 2100e-12], atol=0.5e-12)


def test_capture_edges_finds_the_edge_before_each_fall():
    reference = np.array([1.0, 1.8, 2.6, 3.4, 4.2, 5.0, 5.8]) * 1e-9
    falls = np.array([2.0, 5.2]) * 1e-9
    assert rb.capture_edges(reference, falls) == 1


def test_capture_edges_rejects_captures_not_four_apart():
    reference = np.array([1.0, 1.8, 2.6, 3.4, 4.2, 5.0, 5.8]) * 1e-9
    with pytest.raises(rb.RunError):
        rb.capture_edges(reference, np.array([2.0, 4.4]) * 1e-9)
    with pytest.raises(rb.RunError):
        rb.capture_edges(reference, np.array([2.0]) * 1e-9)


def test_paired_edges_follow_the_shift_and_its_sign():
    reference = np.arange(1, 9) * BIT
    rb.paired_edges(reference, reference + 150e-12, 150e-12)
    with pytest.raises(rb.RunError):
        rb.paired_edges(reference, reference + 150e-12, -150e-12)
    with pytest.raises(rb.RunError):
        rb.paired_edges(reference, reference + 150e-12, 75e-12)


# ------------------------------------------------------------------
# 4:1 cell
# ------------------------------------------------------------------

def cell_case(bits, delay=200e-12):
    time = np.arange(0, 12e-9, STEP)
    edges = np.arange(1, 14) * BIT
    # the bit before the first word, then the eight checked ones
    q = nrz(time, [0, 0, 0] + bits, edges[0] + delay - BIT, BIT, 0, VDD)
    return time, q, edges


def test_cell_reads_the_bits_after_their_edges():
    bits = [0, 1, 0, 0, 1, 1, 0, 0]
    time, q, edges = cell_case(bits)
    assert rb.check_cell(time, q, edges, 1, bits, VDD) == 0
    wrong = list(bits)
    wrong[2] = 1
    assert rb.check_cell(time, q, edges, 1, wrong, VDD) == 1


def test_cell_reads_its_slots_after_a_delay_of_more_than_half_a_bit():
    bits = [0, 1, 0, 0, 1, 1, 0, 0]
    time, q, edges = cell_case(bits, delay=500e-12)
    assert rb.check_cell(time, q, edges, 1, bits, VDD) == 0


def test_cell_counts_a_slot_slip():
    bits = [0, 1, 0, 0, 1, 1, 0, 0]
    time, q, edges = cell_case(bits)
    # read one edge late, every bit is its neighbour's
    errors = rb.check_cell(time, q, edges, 2, bits, VDD)
    assert errors == sum(a != b for a, b in zip(bits[1:] + [0], bits))


def test_cell_counts_an_undecided_level():
    bits = [1, 0, 1, 0, 1, 0, 1, 0]
    time, q, edges = cell_case(bits)
    q = np.where(time > 5 * BIT, VDD / 2, q)
    assert rb.check_cell(time, q, edges, 1, bits, VDD) > 0


def test_cell_slack_of_the_select_flops():
    time = np.arange(0, 9e-9, STEP)
    edges = np.arange(1, 10) * BIT
    clock = square(time, BIT, BIT, 0, VDD)
    # h0 changes 300 ps after each edge, f0 250 ps before the next
    h0 = square(time, 2 * BIT, BIT + 300e-12, 0, VDD)
    f0 = square(time, 2 * BIT, 2 * BIT - 250e-12, 0, VDD)
    m = square(time, BIT, BIT + 180e-12, 0, VDD)
    setup, hold, retime = rb.cell_slack(time, edges, 0, 6, [h0, f0], clock, clock, m, VDD)
    assert setup == pytest.approx(250e-12, abs=1e-12)
    assert hold == pytest.approx(300e-12, abs=1e-12)
    # m changes 180 and 580 ps after each edge
    assert retime == pytest.approx(220e-12, abs=1e-12)
    # the worst of the two data inputs, in either order
    setup2, hold2, _ = rb.cell_slack(time, edges, 0, 6, [f0, h0], clock, clock, m, VDD)
    assert (setup2, hold2) == pytest.approx((setup, hold), abs=1e-13)


# ------------------------------------------------------------------
# 8:4 capture
# ------------------------------------------------------------------

def capture_case(shift, delay=350e-12, fall_offset=400e-12):
    """Cell bits at the 8:4 input delay after the copy's edges, the
    reference clock falling fall_offset into each unshifted bit."""
    time = np.arange(0, 12e-9, STEP)
    nominal = np.arange(1, 14) * BIT
    edges = nominal + shift
    bits = [0, 0, 0, 1, 0, 0, 1, 1, 0, 0, 0]
    data = nrz(time, bits, edges[0] + delay, BIT, -0.15, 0.15)
    falls = nominal + delay + fall_offset
    rises = falls + BIT / 2
    # an ideal latch: what data holds at each fall, kept until the rise
    master = np.zeros_like(time)
    for fall, rise in zip(falls, rises):
        level = np.interp(fall, time, data)
        master = np.where((time >= fall) & (time < rise), np.sign(level) * 0.15, master)
    return time, data, master, edges, nominal, falls, rises


def test_capture_slack_and_no_error_without_a_shift():
    time, data, master, edges, nominal, falls, rises = capture_case(0)
    errors, bits, void, values, setup, hold = rb.check_capture(time, data, master, edges, nominal, 1, 8, falls, rises)
    assert (errors, void) == (0, 0)
    assert bits == 8
    assert setup == pytest.approx(400e-12, abs=1e-12)
    assert hold == pytest.approx(400e-12, abs=1e-12)


def test_capture_setup_and_hold_slack_are_not_swapped():
    time, data, master, edges, nominal, falls, rises = capture_case(0, fall_offset=300e-12)
    _, _, _, _, setup, hold = rb.check_capture(time, data, master, edges, nominal, 1, 8, falls, rises)
    assert setup == pytest.approx(300e-12, abs=1e-12)
    assert hold == pytest.approx(500e-12, abs=1e-12)


def test_capture_errors_once_the_data_passes_the_edge():
    # data later than its capture edge by more than the setup slack
    time, data, master, edges, nominal, falls, rises = capture_case(450e-12)
    errors, *_ = rb.check_capture(time, data, master, edges, nominal, 1, 8, falls, rises)
    assert errors > 0
    # data earlier by more than the hold slack
    time, data, master, edges, nominal, falls, rises = capture_case(-450e-12)
    errors, *_ = rb.check_capture(time, data, master, edges, nominal, 1, 8, falls, rises)
    assert errors > 0
    # within the window
    time, data, master, edges, nominal, falls, rises = capture_case(-300e-12)
    errors, *_ = rb.check_capture(time, data, master, edges, nominal, 1, 8, falls, rises)
    assert errors == 0


def test_capture_stops_at_the_end_of_the_run():
    time, data, master, edges, nominal, falls, rises = capture_case(0)
    end = np.searchsorted(time, 7.5e-9)
    errors, bits, *_ = rb.check_capture(time[:end], data[:end], master[:end], edges, nominal, 1, 8,
                                        falls[falls < 7.5e-9], rises[rises < 7.5e-9])
    assert errors == 0
    assert 0 < bits < 8


# ------------------------------------------------------------------
# hand-over
# ------------------------------------------------------------------

def handover_case(shift, delay=90e-12):
    time = np.arange(0, 12e-9, STEP)
    half = BIT / 2
    crossings = np.arange(2, 28) * half
    bits = [0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1]
    data = nrz(time, bits, crossings[0] + delay - half, half, -0.15, 0.15)
    # the 4:2 clock rises on each crossing, moved by the shift
    rises = crossings[::2] + shift
    falls = rises + half
    master = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level = np.interp(rise, time, data)
        master = np.where((time >= rise) & (time < fall), np.sign(level) * 0.15, master)
    return time, data, master, crossings, rises, falls


def test_handover_slack_without_a_shift():
    time, data, master, crossings, rises, falls = handover_case(0)
    errors, bits, values, setup, hold = rb.check_handover(time, data, master, crossings, rises, falls, 0)
    assert errors == 0 and bits > 8
    assert hold == pytest.approx(90e-12, abs=1e-12)
    assert setup == pytest.approx(310e-12, abs=1e-12)


def test_handover_errors_past_its_hold_slack_only():
    time, data, master, crossings, rises, falls = handover_case(120e-12)
    errors, *_ = rb.check_handover(time, data, master, crossings, rises, falls, 120e-12)
    assert errors > 0
    time, data, master, crossings, rises, falls = handover_case(-120e-12)
    errors, *_ = rb.check_handover(time, data, master, crossings, rises, falls, -120e-12)
    assert errors == 0


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(rb.RunError):
        rb.read_waves(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(ck1g25)\n0 0\n1e-12 not\n")
    with pytest.raises(rb.RunError):
        rb.read_waves(garbled)
    args = ["--waves", str(garbled), "--shifts", "0", "--vdd", "1.2",
            "--words-a", "01001100", "--words-b", "10010010", "--word-change", "4e-9"]
    assert rb.main(args) == 1


def test_missing_signal_fails():
    with pytest.raises(rb.RunError):
        rb.signal({"ck1g25": np.zeros(3)}, "ck312")


def test_value_outside_the_run_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(rb.RunError):
        rb.value_at(time, np.zeros_like(time), 2e-9)

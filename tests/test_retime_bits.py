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
PERIOD = 800e-12


def square(time, period, delay, low=-0.15, high=0.15, edge=20e-12):
    """Clock held low until its first rising crossing at delay, then with its
    rising crossings at delay + k period, as a chain after its reset."""
    phase = np.mod(time - delay + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    running = time >= delay - edge / 2
    return low + (high - low) * (up - down) * running


def bits_wave(time, bits, period, delay, edge=20e-12):
    """NRZ data, bit k from delay + k period, +-0.15 V."""
    level = np.full_like(time, -0.15 if not bits[0] else 0.15)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = delay + k * period - edge / 2
            ramp = np.clip((time - start) / edge, 0, 1)
            level = level + (0.3 if bits[k] else -0.3) * ramp
    return level


def test_crossings_rising_and_falling():
    time = np.arange(0, 3e-9, STEP)
    clock = square(time, PERIOD, 100e-12)
    rises = rb.crossings(time, clock, 0.0, True)
    falls = rb.crossings(time, clock, 0.0, False)
    assert np.allclose(rises[:3], [100e-12, 900e-12, 1700e-12], atol=0.5e-12)
    assert np.allclose(falls[:3], [500e-12, 1300e-12, 2100e-12], atol=0.5e-12)


def test_pair_edges_rejects_a_wrong_shift():
    data = np.array([1e-9, 2e-9, 3e-9])
    rb.pair_edges(data, data + 200e-12, 200e-12)
    with pytest.raises(rb.RunError):
        rb.pair_edges(data, data + 200e-12, -200e-12)


def latch_waves(shift, hold_late=False):
    """Data on chain a, its capture on chain k shifted by shift; the latch
    holds the data at the capture edge of its own chain."""
    time = np.arange(0, 12e-9, STEP)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0]
    start = 1e-9
    data_delay = start + 300e-12
    waves = {
        "ck1g25pa": square(time, PERIOD, start),
        "ck1g25na": -square(time, PERIOD, start),
        "ck1g25pk": square(time, PERIOD, start + shift),
        "ck1g25nk": -square(time, PERIOD, start + shift),
        "cmlr0p": bits_wave(time, bits, PERIOD, data_delay),
        "cmlr0n": -bits_wave(time, bits, PERIOD, data_delay),
    }
    # capture at the falling clock, from 400 ps + k period + shift
    held = []
    for k in range(len(bits)):
        instant = start + 400e-12 + k * PERIOD + shift + (750e-12 if hold_late else 0.0)
        index = int(np.clip(np.floor((instant - data_delay) / PERIOD), 0, len(bits) - 1))
        held.append(bits[index])
    latch = bits_wave(time, held, PERIOD, start + 400e-12 + shift + 30e-12)
    waves["xs84c.a1p"] = latch
    waves["xs84c.a1n"] = -latch
    return time, waves


def test_latch_check_known_slack_and_no_errors():
    time, waves = latch_waves(0.0)
    checked, errors, covered, setup, hold = rb.check_latches(
        time, waves, 0.0, (("xs84c.a1", "cmlr0"),), "ck1g25a", "ck1g25k", False)
    assert checked >= 10 and errors == 0
    assert {sense for _, sense in covered} == {0, 1}
    # data changes at 300 ps + k period, the capture falls at 400 ps + k period
    assert setup == pytest.approx(100e-12, abs=2e-12)
    assert hold == pytest.approx(700e-12, abs=2e-12)


def test_latch_check_sees_a_late_capture():
    time, waves = latch_waves(0.0, hold_late=True)
    _, errors, _, _, _ = rb.check_latches(
        time, waves, 0.0, (("xs84c.a1", "cmlr0"),), "ck1g25a", "ck1g25k", False)
    assert errors > 0


def test_latch_check_follows_the_shift_in_both_signs():
    # 100 ps of setup slack and 700 ps of hold slack
    for shift, wrong in ((200e-12, False), (-50e-12, False), (-200e-12, True), (750e-12, True)):
        time, waves = latch_waves(shift)
        _, errors, _, _, _ = rb.check_latches(
            time, waves, shift, (("xs84c.a1", "cmlr0"),), "ck1g25a", "ck1g25k", False)
        assert (errors > 0) == wrong


def test_transitions_by_position_and_sense():
    stream = [(0, 0), (1, 1), (2, 1), (3, 0), (0, 1)]
    assert rb.transitions(stream) == {(1, 1), (3, 0), (0, 1)}


def test_missing_signal_fails():
    time, waves = latch_waves(0.0)
    del waves["cmlr0n"]
    with pytest.raises(rb.RunError):
        rb.check_latches(time, waves, 0.0, (("xs84c.a1", "cmlr0"),), "ck1g25a", "ck1g25k", False)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "waves.dat"
    garbled.write_text("time v(ck1g25a)\n1e-12 zero\n")
    with pytest.raises(rb.RunError):
        rb.read_waves(garbled)
    with pytest.raises(rb.RunError):
        rb.read_waves(tmp_path / "none.dat")
    assert rb.main(["--waves", str(tmp_path / "none.dat"), "--shift-ps", "0", "--vdd", "1.2"]) == 1

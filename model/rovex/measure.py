# ------------------------------------------------------------------
# measure.py  lane bit errors, far-end eyes and energy
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

BIT_RATE = 10e9
PHASE_STEPS = 100
MIN_ALIGNED_BITS = 32

# fitted single-bit response
PRE_CURSORS = 2
POST_CURSORS = 14
ROWS_PER_UNKNOWN = 4
FIT_ERROR_LIMIT = 0.05          # RMS error against the main cursor

SOA_WARNING = re.compile(r"^Instance:\s+\S+\s+Model:\s+\S*npn\S*\s+Time:\s+\S+\s+.*has exceeded\s+\w+_max", re.I | re.M)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class MeasureError(Exception):
    pass


# ==================================================================
# inputs
# ==================================================================

def read_table(path, names):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not finite")
    time = rows[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [rows[:, header.index(name)] for name in names]


def read_bits(path):
    text = "".join(Path(path).read_text().split())
    if not text or set(text) - {"0", "1"}:
        raise MeasureError(f"{path}: not a sequence of 0 and 1")
    return np.array([int(bit) for bit in text], dtype=np.int8)


# ==================================================================
# bits and eye
# ==================================================================

def align(received, sent):
    """Lag of the sent sequence that matches the received bits best: (lag, errors)."""
    count = len(received)
    if count < MIN_ALIGNED_BITS:
        raise MeasureError(f"only {count} received bits to align")
    if len(sent) < count:
        raise MeasureError(f"{len(sent)} sent bits cover fewer than the {count} received")
    windows = np.lib.stride_tricks.sliding_window_view(sent, count)
    errors = np.count_nonzero(windows != received, axis=1)
    lag = int(np.argmin(errors))
    return lag, int(errors[lag])


def eye_height(volts, bits):
    """Lowest sampled 1 less highest sampled 0."""
    ones, zeros = volts[bits == 1], volts[bits == 0]
    if not len(ones) or not len(zeros):
        raise MeasureError("the compared bits hold only one value")
    return ones.min() - zeros.max()


def threshold_margin(volts, bits):
    """Distance of the worst sample from the zero threshold, negative when on the wrong side."""
    ones, zeros = volts[bits == 1], volts[bits == 0]
    if not len(ones) or not len(zeros):
        raise MeasureError("the compared bits hold only one value")
    return min(ones.min(), -zeros.max())


def open_region(offsets, margins):
    """Width and middle of the open region around the best margin, zero crossings interpolated."""
    peak = int(np.argmax(margins))
    if margins[peak] <= 0:
        return 0.0, offsets[peak]
    left = peak
    while left > 0 and margins[left - 1] > 0:
        left -= 1
    right = peak
    while right < len(margins) - 1 and margins[right + 1] > 0:
        right += 1
    start, end = offsets[left], offsets[right]
    if left > 0:
        start -= margins[left] / (margins[left] - margins[left - 1]) * (offsets[left] - offsets[left - 1])
    if right < len(margins) - 1:
        end += margins[right] / (margins[right] - margins[right + 1]) * (offsets[right + 1] - offsets[right])
    return end - start, (start + end) / 2


def sample(time, volts, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling instants fall outside the waveform")
    return np.interp(instants, time, volts)


def best_phase(time, volts, sent, first_sample, unit_interval):
    """Sampling phase with the fewest errors, then the largest height: (phase, lag, errors, expected, height)."""
    step = unit_interval / PHASE_STEPS
    count = int(np.floor((time[-1] - first_sample - 2 * unit_interval) / unit_interval)) + 1
    if first_sample - unit_interval < time[0] or count < 1:
        raise MeasureError("the waveform does not cover the sampling window")
    instants = first_sample + unit_interval * np.arange(count)

    # Fewest errors first, so a record with a few wrong bits is not read at an
    # edge where those bits happen to sit near zero.
    best = None
    for phase in step * np.arange(PHASE_STEPS):
        volts_at = sample(time, volts, instants + phase)
        received = (volts_at > 0).astype(np.int8)
        lag, errors = align(received, sent)
        expected = sent[lag:lag + count]
        height = eye_height(volts_at, expected)
        if best is None or (-errors, height) > (-best[2], best[4]):
            best = (phase, lag, errors, expected, height)
    return best


def eye(time, volts, sent, first_sample, unit_interval):
    """Errors, compared bits, eye height (V) and eye width (UI) at the best phase."""
    phase, lag, errors, expected, height = best_phase(time, volts, sent, first_sample, unit_interval)
    count = len(expected)
    instants = first_sample + unit_interval * np.arange(count)

    # The second pass centres the window on the open region found by the first.
    step = unit_interval / PHASE_STEPS
    offsets = step * np.arange(-PHASE_STEPS // 2, PHASE_STEPS // 2 + 1)
    centre = phase
    for _ in range(2):
        margins = np.array([threshold_margin(sample(time, volts, instants + centre + offset), expected)
                            for offset in offsets])
        width, middle = open_region(offsets, margins)
        centre += middle
    return errors, count, height, min(width / unit_interval, 1.0)


# ==================================================================
# worst-pattern eye
# ==================================================================

def fit_cursors(volts, sent, lag, pre=PRE_CURSORS, post=POST_CURSORS):
    """Cursors from -pre to +post UI, offset and RMS error (V) of a least-squares fit.

    Sample k of volts belongs to sent bit lag + k and is modelled as the
    offset plus the sum of cursor j times the symbol (+1 or -1) of bit
    lag + k - j."""
    unknowns = pre + post + 2
    rows = np.arange(len(volts))
    rows = rows[(lag + rows - post >= 0) & (lag + rows + pre < len(sent))]
    if len(rows) < ROWS_PER_UNKNOWN * unknowns:
        raise MeasureError(f"{len(rows)} compared bits for {unknowns} unknowns of the fit, "
                           f"at least {ROWS_PER_UNKNOWN * unknowns} needed")
    symbols = 2.0 * sent - 1
    matrix = np.column_stack([symbols[lag + rows - j] for j in range(-pre, post + 1)] + [np.ones(len(rows))])
    solution, _, rank, _ = np.linalg.lstsq(matrix, volts[rows], rcond=None)
    if rank < unknowns:
        raise MeasureError("the compared bits do not determine every cursor")
    cursors, offset = solution[:-1], solution[-1]

    residual = volts[rows] - matrix @ solution
    error = float(np.sqrt(np.mean(residual ** 2)))
    main = cursors[pre]
    if main <= 0:
        raise MeasureError(f"main cursor {main * 1e3:.1f} mV is not positive")
    if error > FIT_ERROR_LIMIT * main:
        raise MeasureError(f"fit error {error * 1e3:.2f} mV RMS exceeds {FIT_ERROR_LIMIT:.0%} "
                           f"of the {main * 1e3:.1f} mV main cursor")
    return cursors, float(offset), error


def worst_eye_height(cursors, pre=PRE_CURSORS):
    """Main cursor less the magnitudes of all others, doubled: the eye of the worst pattern."""
    main = cursors[pre]
    return 2 * (main - (np.sum(np.abs(cursors)) - abs(main)))


def largest_post_cursor(cursors, pre=PRE_CURSORS):
    """Post-cursor of largest magnitude, the earliest on a tie: (volts, position in UI)."""
    post = np.asarray(cursors[pre + 1:])
    if not len(post):
        raise MeasureError("no post-cursor")
    index = int(np.argmax(np.abs(post)))
    return float(post[index]), index + 1


def pulse_response(time, volts, sent, first_sample, unit_interval):
    """Cursors, offset and fit error at the phase of the best eye."""
    phase, lag, errors, expected, height = best_phase(time, volts, sent, first_sample, unit_interval)
    instants = first_sample + phase + unit_interval * np.arange(len(expected))
    return fit_cursors(sample(time, volts, instants), sent, lag)


# ==================================================================
# latency
# ==================================================================

def rising_edges(time, volts, threshold):
    """Times at which the record rises through the threshold, interpolated."""
    above = volts > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = time[index], time[index + 1]
    low, high = volts[index], volts[index + 1]
    return start + (threshold - low) / (high - low) * (end - start)


def stream_start(time, volts, sent, first_sample, unit_interval):
    """Time at which bit 0 of the sent stream would start in a differential record.

    Bit n starts where the record crosses zero between bits n - 1 and n, and
    the start of bit 0 is the median over every such crossing less n unit
    intervals."""
    phase, lag, errors, expected, height = best_phase(time, volts, sent, first_sample, unit_interval)
    if errors:
        raise MeasureError(f"{errors} bit errors in the record that sets the bit boundaries")
    starts = []
    for m in range(1, len(expected)):
        if expected[m] == expected[m - 1]:
            continue
        low = first_sample + phase + (m - 1) * unit_interval
        inside = (time >= low) & (time <= low + unit_interval)
        window_time, window_volts = time[inside], volts[inside]
        sign = 1 if expected[m] else -1
        after = np.nonzero(sign * window_volts > 0)[0]
        if len(after) == 0 or after[0] == 0:
            raise MeasureError("no crossing between two different bits")
        k = after[0]
        crossing = window_time[k - 1] + window_volts[k - 1] / (window_volts[k - 1] - window_volts[k]) * (
            window_time[k] - window_time[k - 1])
        starts.append(crossing - (lag + m) * unit_interval)
    if not starts:
        raise MeasureError("the record holds no transition")
    return float(np.median(starts))


def analog_latency(launch_edges, start, unit_interval, window, width=32):
    """Time from the launching edge of word j to the start of its bit 0 at the pad.

    launch_edges[j] launches word j, whose bit 0 is stream bit width * j. Only
    words whose bit 0 falls inside the window (first, last) count, and they
    must agree to a tenth of a unit interval."""
    latencies = []
    for word, edge in enumerate(launch_edges):
        first_bit = start + width * word * unit_interval
        if window[0] <= first_bit <= window[1]:
            latencies.append(first_bit - edge)
    if not latencies:
        raise MeasureError("no word's first bit inside the record")
    if max(latencies) - min(latencies) > unit_interval / 10:
        raise MeasureError("launch edges and bits disagree from word to word")
    return float(np.median(latencies))


# ==================================================================
# energy and log
# ==================================================================

def energy_per_bit(time, power, start, word_period):
    """Average supply power over whole word cycles from start, per bit (J)."""
    cycles = int(np.floor((time[-1] - start) / word_period + 1e-9))
    if start < time[0] or cycles < 1:
        raise MeasureError("no whole word cycle in the supply record")
    end = start + cycles * word_period
    inside = (time > start) & (time < end)
    instants = np.concatenate([[start], time[inside], [end]])
    watts = np.interp(instants, time, power)
    average = np.sum((watts[1:] + watts[:-1]) / 2 * np.diff(instants)) / (end - start)
    return average / BIT_RATE


def soa_events(log):
    return len(SOA_WARNING.findall(log))


def cpu_seconds(log):
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise MeasureError("the log holds no analysis time")
    return float(found[-1])


# ==================================================================
# command
# ==================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure a lane run.")
    parser.add_argument("--far", required=True)
    parser.add_argument("--supply", required=True)
    parser.add_argument("--sent", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--first-sample", type=float, required=True)
    parser.add_argument("--unit-interval", type=float, default=100e-12)
    parser.add_argument("--word-period", type=float, default=3.2e-9)
    parser.add_argument("--pad", help="pad record, column pad")
    parser.add_argument("--launch", help="launch clock record, column ck312")
    parser.add_argument("--logic-latency", type=float, help="logic share, ns")
    parser.add_argument("--cpu-seconds", type=float, help="CPU time of every simulation of the run")
    options = parser.parse_args(arguments)
    latency_inputs = [options.pad, options.launch, options.logic_latency]
    if any(value is not None for value in latency_inputs) and None in latency_inputs:
        raise MeasureError("latency needs --pad, --launch and --logic-latency together")

    time, (far,) = read_table(options.far, ["far"])
    supply_time, (vcc_volts, vcc_amps, vdd_volts, vdd_amps) = read_table(
        options.supply, ["vcc_volts", "vcc_amps", "vdd_volts", "vdd_amps"])
    sent = read_bits(options.sent)
    log = Path(options.log).read_text(errors="replace")

    errors, bits, height, width = eye(time, far, sent, options.first_sample, options.unit_interval)
    cursors, offset, fit_error = pulse_response(time, far, sent, options.first_sample, options.unit_interval)
    post_cursor, post_position = largest_post_cursor(cursors)
    power = vcc_volts * vcc_amps + vdd_volts * vdd_amps
    energy = energy_per_bit(supply_time, power, options.first_sample, options.word_period)

    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"eye_height_mv = {height * 1e3:.1f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"worst_eye_height_mv = {worst_eye_height(cursors) * 1e3:.1f}")
    print(f"pulse_fit_rms_mv = {fit_error * 1e3:.2f}")
    print(f"pre_cursor_mv = {cursors[PRE_CURSORS - 1] * 1e3:.2f}")
    print(f"main_cursor_mv = {cursors[PRE_CURSORS] * 1e3:.2f}")
    print(f"largest_post_cursor_mv = {post_cursor * 1e3:.2f}")
    print(f"largest_post_cursor_ui = {post_position}")
    print(f"energy_pj_per_bit = {energy * 1e12:.2f}")
    print(f"soa_events = {soa_events(log)}")
    if options.pad is not None:
        pad_time, (pad,) = read_table(options.pad, ["pad"])
        clock_time, (clock,) = read_table(options.launch, ["ck312"])
        start = stream_start(pad_time, pad, sent, options.first_sample, options.unit_interval)
        edges = rising_edges(clock_time, clock, (clock.max() + clock.min()) / 2)
        analog = analog_latency(edges, start, options.unit_interval, (options.first_sample, pad_time[-1]))
        print(f"latency_ns = {options.logic_latency + analog * 1e9:.3f}")
    total = cpu_seconds(log) if options.cpu_seconds is None else options.cpu_seconds
    if total <= 0:
        raise MeasureError("no CPU time")
    print(f"cpu_seconds = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)

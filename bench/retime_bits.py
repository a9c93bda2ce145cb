# ------------------------------------------------------------------
# retime_bits.py  bit check of one retime run
# ------------------------------------------------------------------
"""Reads the waves of one run of bench/retime.tcl and prints, for each
shifted copy, the bits checked and the wrong ones at each crossing, and the
timing slack of the CML crossings, as name = number lines."""
import argparse
import sys

import numpy as np

BIT = 800e-12              # one 1.25 GHz bit
HOLD_END = 5e-12           # a latch is read this long before it opens again
CML_SETTLED = 0.1          # volts of a CML difference
CMOS_SETTLED = 0.2         # fraction of VDD from a rail
ALIGN = 30e-12             # largest error of a copy's edges against its shift


class RunError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as source:
            header = source.readline().split()
            rows = np.loadtxt(source, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read {path}: {error}")
    if len(header) < 2 or rows.shape[0] < 10 or rows.shape[1] != len(header):
        raise RunError(f"{path} has no usable table")
    names = [name.lower() for name in header]
    if names[0] != "time":
        raise RunError(f"{path} does not start with time")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RunError(f"{path} has a time column that does not rise")
    waves = {}
    for column, name in enumerate(names[1:], start=1):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        waves[key] = rows[:, column]
    return time, waves


def signal(waves, name):
    if name not in waves:
        raise RunError(f"no {name} in the waves")
    return waves[name]


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def changes(time, values, level):
    """Times where values cross level in either direction, in order."""
    return np.sort(np.concatenate([crossings(time, values, level, True), crossings(time, values, level, False)]))


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise RunError(f"no value at {instant * 1e9:.4f} ns, outside the run")
    return float(np.interp(instant, time, values))


def cmos_bit(level, vdd):
    """1, 0, or None while the level is between the rails."""
    if level > (1 - CMOS_SETTLED) * vdd:
        return 1
    if level < CMOS_SETTLED * vdd:
        return 0
    return None


def cml_bit(level):
    if level > CML_SETTLED:
        return 1
    if level < -CML_SETTLED:
        return 0
    return None


def last_before(edges, instant):
    """Index of the last edge before instant, or None."""
    index = np.searchsorted(edges, instant) - 1
    return int(index) if index >= 0 else None


def capture_edges(reference, ck312_falls):
    """Index of the first reference ck1g25 edge that captures a word, and
    check that the next capture comes four edges later."""
    found = []
    for fall in ck312_falls:
        index = last_before(reference, fall)
        if index is not None:
            found.append(index)
    if len(found) < 2:
        raise RunError("fewer than two word captures in the run")
    if found[1] != found[0] + 4:
        raise RunError(f"word captures at edges {found[0]} and {found[1]}, not four apart")
    return found[0]


def paired_edges(reference, copy, shift):
    """The copy's edges, which must be the reference edges moved by shift."""
    count = min(len(reference), len(copy))
    if count < 4:
        raise RunError("fewer than four clock edges in the run")
    error = copy[:count] - reference[:count] - shift
    if np.max(np.abs(error)) > ALIGN:
        raise RunError(f"copy edges do not follow the shift {shift * 1e12:.0f} ps "
                       f"(off by up to {np.max(np.abs(error)) * 1e12:.1f} ps)")
    return copy[:count]


def median_delay(edges, transitions):
    """Median time from the last edge to each transition."""
    delays = []
    for instant in transitions:
        index = last_before(edges, instant)
        if index is not None:
            delays.append(instant - edges[index])
    if not delays:
        raise RunError("no transition to time")
    return float(np.median(delays))


def senses(values):
    """Set of (before, after) pairs where a sequence changes."""
    return {(a, b) for a, b in zip(values[:-1], values[1:]) if a != b and None not in (a, b)}


def check_cell(time, q, edges, first, expected, vdd):
    """Bits read in the middle of each output slot, against the expected
    ones. A slot starts one clock-to-output delay after its edge, the
    median over the run's transitions of q, which the retiming flip-flop
    launches on the copy's own clock whatever the shift. At ss that delay
    is more than half a bit, so a read half a bit after the edge would take
    the bit before."""
    delay = median_delay(edges, changes(time, q, vdd / 2))
    if not 0 < delay < BIT / 2 + BIT / 4:
        raise RunError(f"clock to output of a cell is {delay * 1e12:.0f} ps, outside its slot")
    errors = 0
    for index, want in enumerate(expected):
        edge = first + 1 + index
        if edge >= len(edges):
            raise RunError("the run ends before the last bit of a cell")
        got = cmos_bit(value_at(time, q, edges[edge] + delay + BIT / 2), vdd)
        if got != want:
            errors += 1
    return errors


def cell_slack(time, edges, first, count, data, select_clock, retiming_clock, m, vdd):
    """Setup and hold slack of the select flip-flops, whose data h0 and f0
    come from the reference divider, at each ck1g25 edge at the cell's pin;
    and the setup slack of the retiming flip-flop, the time from the last
    change of m to the edge that takes it."""
    level = vdd / 2
    data_changes = np.sort(np.concatenate([changes(time, wave, level) for wave in data]))
    selects = crossings(time, select_clock, level, True)
    retiming = crossings(time, retiming_clock, level, True)
    m_changes = changes(time, m, level)
    setup = hold = retime = np.inf
    for index in range(first + 1, min(first + 1 + count, len(edges))):
        window = (edges[index] - BIT / 2, edges[index] + BIT / 2)
        near = selects[(selects > window[0]) & (selects < window[1])]
        if len(near) != 1:
            raise RunError("no single select clock edge at a copy edge")
        before = data_changes[data_changes < near[0]]
        after = data_changes[data_changes > near[0]]
        if len(before):
            setup = min(setup, near[0] - before[-1])
        if len(after):
            hold = min(hold, after[0] - near[0])
        near = retiming[(retiming > window[0]) & (retiming < window[1])]
        if len(near) != 1:
            raise RunError("no single retiming clock edge at a copy edge")
        before = m_changes[m_changes < near[0]]
        if len(before):
            retime = min(retime, near[0] - before[-1])
    return setup, hold, retime


def check_capture(time, data, master, edges, nominal, first, count, falls, rises):
    """Each bit slot of data at the 8:4 input against what the master latch
    holds after the reference falling edge inside that slot's unshifted
    place. Returns errors, bits, void slots, setup slack and hold slack."""
    transitions = changes(time, data, 0.0)
    delay = median_delay(edges, transitions)
    if not 0 < delay < BIT:
        raise RunError(f"converter output {delay * 1e12:.0f} ps after its edge")
    errors = bits = void = 0
    values = []
    setup = hold = np.inf
    for index in range(count):
        edge = first + 1 + index
        if edge + 1 >= len(edges):
            break
        start, end = edges[edge] + delay, edges[edge + 1] + delay
        place = nominal[edge] + delay
        if place + BIT > time[-1]:
            break
        inside = falls[(falls >= place) & (falls < place + BIT)]
        if len(inside) != 1:
            raise RunError("no single capture edge in a bit's place")
        fall = inside[0]
        opening = rises[rises > fall]
        if not len(opening) or opening[0] > time[-1]:
            break
        want = cml_bit(value_at(time, data, (start + end) / 2))
        values.append(want)
        if want is None:
            void += 1
            continue
        got = cml_bit(value_at(time, master, opening[0] - HOLD_END))
        bits += 1
        if got != want:
            errors += 1
        before = values[-2] if len(values) > 1 else None
        if before is not None and before != want:
            setup = min(setup, fall - start)
        after = cml_bit(value_at(time, data, end + BIT / 2)) if end + BIT / 2 < time[-1] else None
        if after is not None and after != want:
            hold = min(hold, end - fall)
    return errors, bits, void, values, setup, hold


def check_handover(time, data, master, reference_crossings, clock_rises, clock_falls, shift):
    """Each capture of the 4:2 master against the 8:4 output slot that its
    edge would sit in without the shift."""
    transitions = changes(time, data, 0.0)
    if len(transitions) < 2:
        raise RunError("the 8:4 output does not change")
    delay = median_delay(reference_crossings, transitions)
    half = BIT / 2
    if not 0 < delay < half:
        raise RunError(f"8:4 output {delay * 1e12:.0f} ps after its edge")
    errors = bits = 0
    values = []
    setup = hold = np.inf
    first_change = transitions[0]
    for rise in clock_rises:
        slot = last_before(reference_crossings + delay, rise - shift)
        if slot is None or slot + 1 >= len(reference_crossings):
            continue
        start = reference_crossings[slot] + delay
        end = reference_crossings[slot + 1] + delay
        if end < first_change - half:
            continue
        closing = clock_falls[clock_falls > rise]
        if not len(closing) or closing[0] > time[-1]:
            break
        want = cml_bit(value_at(time, data, (start + end) / 2))
        if want is None:
            raise RunError("the 8:4 output is not settled in a slot")
        got = cml_bit(value_at(time, master, closing[0] - HOLD_END))
        bits += 1
        values.append(want)
        if got != want:
            errors += 1
        before = cml_bit(value_at(time, data, start - half / 2))
        if before is not None and before != want:
            setup = min(setup, rise - start)
        if end + half / 2 < time[-1]:
            after = cml_bit(value_at(time, data, end + half / 2))
            if after is not None and after != want:
                hold = min(hold, end - rise)
    return errors, bits, values, setup, hold


def report(args):
    time, waves = read_waves(args.waves)
    vdd = args.vdd
    shifts = [float(value) * 1e-12 for value in args.shifts.split(",")]
    expected = {cell: [int(c) for c in text] for cell, text in (("a", args.words_a), ("b", args.words_b))}
    for cell, bits in expected.items():
        if len(bits) != 8 or set(bits) - {0, 1}:
            raise RunError(f"words of cell {cell} are not eight bits")

    reference = crossings(time, signal(waves, "ck1g25"), vdd / 2, True)
    ck312_falls = crossings(time, signal(waves, "ck312"), vdd / 2, False)
    first = capture_edges(reference, ck312_falls)
    if not ck312_falls[0] + 0.3e-9 < args.word_change < ck312_falls[1] - 0.5e-9:
        raise RunError("the second word does not change inside the capture window")
    # the 8:4 stages' clock, behind the serializer's delay rppd
    clock = signal(waves, "d1g25p") - signal(waves, "d1g25n")
    falls = crossings(time, clock, 0.0, False)
    rises = crossings(time, clock, 0.0, True)
    reference_crossings = np.sort(np.concatenate([falls, rises]))

    lines = []
    for number, shift in enumerate(shifts, start=1):
        name = f"xc{number}."
        edges = paired_edges(reference, crossings(time, signal(waves, name + "ck1g25"), vdd / 2, True), shift)
        cell_errors = 0
        cell_setup, cell_hold, retiming_setup = cell_slack(
            time, edges, first, 8, [signal(waves, name + "xcella.h0"), signal(waves, name + "xcella.f0")],
            signal(waves, name + "ck1g25"), signal(waves, name + "ck1g25"),
            signal(waves, name + "xcella.m"), vdd)
        capture_errors = capture_bits = capture_void = 0
        capture_values = []
        capture_setup = capture_hold = np.inf
        for cell in ("a", "b"):
            cell_errors += check_cell(time, signal(waves, name + "q" + cell), edges, first, expected[cell], vdd)
            data = signal(waves, name + f"cml{cell}p") - signal(waves, name + f"cml{cell}n")
            master = signal(waves, name + f"x84.{cell}1p") - signal(waves, name + f"x84.{cell}1n")
            errors, bits, void, values, setup, hold = check_capture(
                time, data, master, edges, reference, first, 8, falls, rises)
            capture_errors += errors
            capture_bits += bits
            capture_void += void
            capture_values.append(values)
            capture_setup = min(capture_setup, setup)
            capture_hold = min(capture_hold, hold)
        if len(set().union(*(senses(values) for values in capture_values))) < 2:
            raise RunError(f"copy {number}: the 8:4 inputs do not change in both senses")

        clock2 = signal(waves, name + "ck2g5p") - signal(waves, name + "ck2g5n")
        handover = check_handover(
            time, signal(waves, name + "halfp") - signal(waves, name + "halfn"),
            signal(waves, name + "x42.a1p") - signal(waves, name + "x42.a1n"),
            reference_crossings, crossings(time, clock2, 0.0, True), crossings(time, clock2, 0.0, False), shift)
        handover_errors, handover_bits, handover_values, handover_setup, handover_hold = handover
        if len(senses(handover_values)) < 2:
            raise RunError(f"copy {number}: the 8:4 output does not change in both senses")

        figures = [
            ("cell_errors", cell_errors), ("cell_bits", 16),
            ("capture_errors", capture_errors), ("capture_bits", capture_bits), ("capture_void", capture_void),
            ("handover_errors", handover_errors), ("handover_bits", handover_bits),
        ]
        for key, value in (("cell_setup_slack_ps", cell_setup), ("cell_hold_slack_ps", cell_hold),
                           ("retiming_setup_slack_ps", retiming_setup),
                           ("capture_setup_slack_ps", capture_setup), ("capture_hold_slack_ps", capture_hold),
                           ("handover_setup_slack_ps", handover_setup), ("handover_hold_slack_ps", handover_hold)):
            if not np.isfinite(value):
                raise RunError(f"copy {number}: no {key}")
            figures.append((key, round(value * 1e12, 1)))
        lines += [f"copy{number}_{key} = {value}" for key, value in figures]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--shifts", required=True, help="shift of each copy, ps, comma separated")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--words-a", required=True, help="eight bits of cell a, d0 of the first word first")
    parser.add_argument("--words-b", required=True)
    parser.add_argument("--word-change", type=float, required=True, help="time the second word is applied, s")
    args = parser.parse_args(argv)
    try:
        for line in report(args):
            print(line)
    except RunError as error:
        print(f"retime_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

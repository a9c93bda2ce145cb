# ------------------------------------------------------------------
# retime_bits.py  bit check of one retime run
# ------------------------------------------------------------------
"""Reads the waves of one run of bench/retime.tcl and prints, for each
crossing, the bits checked, the wrong ones and the timing slack of the data
on its own chain, as name = number lines."""
import argparse
import sys

import numpy as np

SAMPLE_DELAY = 600e-12     # a 4:1 output is read this long after its edge
HOLD_END = 5e-12           # a latch is read this long before it opens again
SETTLED = 0.1              # volts of CML, or fraction of VDD from the rails
ALIGN = 100e-12            # largest error of the chains' edge pairing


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


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def pair_edges(data_edges, capture_edges, shift):
    """The capture chain repeats the data chain shifted, so edge k of one is
    edge k of the other. Returns the pairs that both records hold."""
    count = min(len(data_edges), len(capture_edges))
    if count == 0:
        raise RunError("a clock has no edges")
    error = np.abs(capture_edges[:count] - data_edges[:count] - shift)
    if np.max(error) > ALIGN:
        raise RunError(f"the chains' edges are {np.max(error) * 1e12:.0f} ps off the shift")
    return data_edges[:count], capture_edges[:count]


def transitions(bits):
    """(position, sense) of every change in a list of (position, bit)."""
    found = set()
    for (_, before), (position, after) in zip(bits, bits[1:]):
        if before != after:
            found.add((position, after))
    return found


def check_cells(time, waves, shift, vdd, cells):
    """4:1 cells: every word captured on a falling ck312 of chain r must leave
    q bit by bit, bit k read after rising edge j + k + 1 of the cells' own
    ck1g25 from chain a, where edge j of chain r starts the word's slot 0.
    Also returns the earliest and latest change of q after its edge."""
    data_ck = crossings(time, signal(waves, "ck1g25r"), vdd / 2, True)
    own_ck = crossings(time, signal(waves, "ck1g25a"), vdd / 2, True)
    data_ck, own_ck = pair_edges(data_ck, own_ck, shift)
    falls = crossings(time, signal(waves, "ck312r"), vdd / 2, False)
    checked = errors = 0
    covered = set()
    delays = []
    for cell in cells:
        q = signal(waves, f"q{cell}")
        stream = []
        for fall in falls:
            j = int(np.searchsorted(data_ck, fall)) - 1
            if j < 0:
                continue
            for bit in range(4):
                if j + bit + 1 >= len(own_ck) or own_ck[j + bit + 1] + SAMPLE_DELAY > time[-1]:
                    break
                pin = signal(waves, f"d{cell}{bit}")
                level = value_at(time, pin, fall)
                if SETTLED * vdd < level < (1 - SETTLED) * vdd:
                    raise RunError(f"d{cell}{bit} is not settled at the capture edge {fall * 1e9:.3f} ns")
                sent = int(level > vdd / 2)
                read = value_at(time, q, own_ck[j + bit + 1] + SAMPLE_DELAY)
                right = read > (1 - SETTLED) * vdd if sent else read < SETTLED * vdd
                checked += 1
                errors += 0 if right else 1
                stream.append((bit, sent))
        covered |= transitions(stream)
        for rising in (True, False):
            for change in crossings(time, q, vdd / 2, rising):
                k = int(np.searchsorted(own_ck, change)) - 1
                if k >= 0:
                    delays.append(change - own_ck[k])
    if not delays:
        raise RunError("the 4:1 outputs never change")
    return checked, errors, covered, min(delays), max(delays)


def divider_slack(time, waves, vdd):
    """Time from each rising ck1g25 of chain r to the ck312 and ck625 changes
    it makes, and from those changes to the next rising edge."""
    edges = crossings(time, signal(waves, "ck1g25r"), vdd / 2, True)
    changes = []
    for name in ("ck312r", "ck625r"):
        values = signal(waves, name)
        changes += list(crossings(time, values, vdd / 2, True)) + list(crossings(time, values, vdd / 2, False))
    late = early = None
    for change in changes:
        k = int(np.searchsorted(edges, change)) - 1
        if k < 0 or k + 1 >= len(edges):
            continue
        after, before = change - edges[k], edges[k + 1] - change
        late = after if late is None else min(late, after)
        early = before if early is None else min(early, before)
    if late is None:
        raise RunError("the divider outputs do not change between ck1g25 edges")
    return early, late


def check_latches(time, waves, shift, latches, data_clock, capture_clock, capture_rising):
    """CML master latches on the capture chain: the bit each holds at the end
    of its hold phase must be the bit on its input at the matching capture
    instant of the data chain. Returns the bits, the wrong ones, the
    transitions seen and the setup and hold slack of the input at its own
    capture instants."""
    def differential(name):
        return signal(waves, name + "p") - signal(waves, name + "n")

    def clock(name):
        return signal(waves, name[:-1] + "p" + name[-1]) - signal(waves, name[:-1] + "n" + name[-1])

    data_edges = crossings(time, clock(data_clock), 0.0, capture_rising)
    capture = clock(capture_clock)
    capture_edges = crossings(time, capture, 0.0, capture_rising)
    ends = crossings(time, capture, 0.0, not capture_rising)
    data_edges, capture_edges = pair_edges(data_edges, capture_edges, shift)
    checked = errors = 0
    covered = set()
    setup = hold = None
    for latch, source in latches:
        held = differential(latch)
        sent = differential(source)
        changes = np.sort(np.concatenate([crossings(time, sent, 0.0, True), crossings(time, sent, 0.0, False)]))
        stream = []
        for index, (data_edge, capture_edge) in enumerate(zip(data_edges, capture_edges)):
            later = ends[ends > capture_edge]
            if not len(later) or later[0] > time[-1]:
                continue
            level = value_at(time, sent, data_edge)
            if abs(level) < SETTLED:
                raise RunError(f"{source} is not settled at the capture edge {data_edge * 1e9:.3f} ns")
            bit = int(level > 0)
            read = value_at(time, held, later[0] - HOLD_END)
            right = read > SETTLED if bit else read < -SETTLED
            checked += 1
            errors += 0 if right else 1
            stream.append((latch, bit))
            before = changes[changes < data_edge]
            after = changes[changes > data_edge]
            if len(before):
                setup = data_edge - before[-1] if setup is None else min(setup, data_edge - before[-1])
            if len(after):
                hold = after[0] - data_edge if hold is None else min(hold, after[0] - data_edge)
        covered |= transitions(stream)
    if setup is None or hold is None:
        raise RunError(f"no data changes at {latches[0][0]}")
    return checked, errors, covered, setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--shift-ps", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    shift = args.shift_ps * 1e-12
    try:
        time, waves = read_waves(args.waves)
        lines = []

        checked, errors, covered, early, late = check_cells(time, waves, shift, args.vdd, ("r0", "r1"))
        if covered != {(bit, sense) for bit in range(4) for sense in (0, 1)}:
            raise RunError("the 4:1 words do not change at every slot boundary in both senses")
        lines += [("cell_bits", checked), ("cell_errors", errors),
                  ("cell_q_early_ps", early * 1e12), ("cell_q_late_ps", late * 1e12)]
        before, after = divider_slack(time, waves, args.vdd)
        lines += [("cell_setup_slack_ps", before * 1e12), ("cell_hold_slack_ps", after * 1e12)]

        # chain r, which clocks the CML stages under test, runs ahead of
        # chain a by the shift
        for name, latches, data_clock, capture_clock, rising in (
                ("capture", (("xs84c.a1", "cmlr0"), ("xs84c.b1", "cmlr1")), "ck1g25a", "ck1g25r", False),
                ("handover", (("xs42.b1", "halfh"),), "ck2g5a", "ck2g5r", True)):
            checked, errors, covered, setup, hold = check_latches(
                time, waves, -shift, latches, data_clock, capture_clock, rising)
            if {sense for _, sense in covered} != {0, 1}:
                raise RunError(f"the {name} bits do not change in both senses")
            lines += [(f"{name}_bits", checked), (f"{name}_errors", errors),
                      (f"{name}_setup_slack_ps", setup * 1e12), (f"{name}_hold_slack_ps", hold * 1e12)]
    except RunError as error:
        print(f"retime_bits: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

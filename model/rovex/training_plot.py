# ------------------------------------------------------------------
# training_plot.py  calibration code against time from the logic trace
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

HEADER = ["time_ns", "state", "cal_code", "cal_above"]
STATES = ["BIAS", "CAL", "ALIGN", "RUN"]
CODES = 32


class TraceError(Exception):
    pass


# ==================================================================
# trace
# ==================================================================

def read_trace(path):
    """Columns of a training trace: time (ns), state, code and comparator decision."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise TraceError(f"{path}: the first line is not '{' '.join(HEADER)}'")

    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 4:
            raise TraceError(f"{path}: not four fields: {line!r}")
        try:
            row = (float(fields[0]), int(fields[1]), int(fields[2]), int(fields[3]))
        except ValueError:
            raise TraceError(f"{path}: not a number: {line!r}") from None
        time, state, code, above = row
        if not 0 <= state < len(STATES) or not 0 <= code < CODES or above not in (0, 1):
            raise TraceError(f"{path}: value out of range: {line!r}")
        if rows and not time > rows[-1][0]:
            raise TraceError(f"{path}: time does not rise at {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise TraceError(f"{path}: {len(rows)} samples, at least 2 needed")

    time, state, code, above = (np.array(column) for column in zip(*rows))
    return time, state, code, above


def calibration(time, state, code):
    """CAL start and end (ns) and the code held when CAL ends."""
    inside = np.flatnonzero(state == 1)
    after = np.flatnonzero(state >= 2)
    if inside.size == 0 or after.size == 0 or after[0] < inside[0]:
        raise TraceError("the trace does not pass through CAL into ALIGN")
    end = after[0]
    return time[inside[0]], time[end], int(code[end])


# ==================================================================
# plot
# ==================================================================

def plot(trace, out, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, state, code, above = read_trace(trace)
    start, end, found = calibration(time, state, code)
    micro = time / 1e3

    figure, (axes, decision) = plt.subplots(2, 1, figsize=(5, 3.4), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})

    # state bands
    edges = np.flatnonzero(np.diff(state)) + 1
    bounds = np.concatenate([[0], edges, [len(state)]])
    for index, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        left = micro[first]
        right = micro[last] if last < len(micro) else micro[-1]
        shade = "0.92" if state[first] % 2 else "white"
        for panel in (axes, decision):
            panel.axvspan(left, right, color=shade, linewidth=0)
        height = 35.5 if index % 2 == 0 else 33.3
        axes.text((left + right) / 2, height, STATES[state[first]], ha="center", va="top", fontsize=7)

    axes.step(micro, code, where="post", color="tab:blue")
    axes.set_ylim(0, 36)
    axes.set_yticks([0, 8, 16, 24, 31])
    axes.set_ylabel("cal_code")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"RTL sequencer on the replica model, {corner}, rext 50 \u03a9: "
                   f"code {found}", fontsize=9)

    decision.step(micro, above, where="post", color="tab:red")
    decision.set_ylim(-0.2, 1.2)
    decision.set_yticks([0, 1])
    decision.set_ylabel("cal_above")
    decision.set_xlabel("time after reset release (us)")
    decision.set_xlim(micro[0], micro[-1])

    figure.tight_layout()
    figure.savefig(out)
    print(f"cal_code = {found}")
    print(f"cal_ns = {end - start:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration code against time from a training trace")
    parser.add_argument("--trace", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", required=True)
    options = parser.parse_args(argv)
    try:
        plot(options.trace, options.out, options.corner)
    except TraceError as error:
        print(f"training_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

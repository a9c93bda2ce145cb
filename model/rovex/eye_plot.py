# ------------------------------------------------------------------
# eye_plot.py  far-end eye diagram of a lane run
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rovex import measure


def fold(time, volts, first_sample, unit_interval, phase):
    """Traces two unit intervals long, each centred on one sampling instant."""
    start = first_sample + phase - unit_interval
    count = int(np.floor((time[-1] - start) / unit_interval)) - 1
    if count < 1:
        raise measure.MeasureError("the waveform does not cover one trace")
    offsets = np.linspace(0.0, 2 * unit_interval, 201)
    traces = [np.interp(start + k * unit_interval + offsets, time, volts) for k in range(count)]
    return offsets - unit_interval, np.array(traces)


def plot(far, sent, out, title, first_sample, unit_interval):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, (volts,) = measure.read_table(far, ["far"])
    bits = measure.read_bits(sent)
    errors, count, height, width = measure.eye(time, volts, bits, first_sample, unit_interval)
    phase = measure.best_phase(time, volts, bits, first_sample, unit_interval)[0]
    offsets, traces = fold(time, volts, first_sample, unit_interval, phase)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for trace in traces:
        axes.plot(offsets / unit_interval, trace * 1e3, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.axvline(0.0, color="grey", linewidth=0.8)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"{title}: {height * 1e3:.1f} mV, {width:.3f} UI, "
                   f"{errors} errors in {count} bits", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="eye diagram of a lane run folder")
    parser.add_argument("--far", required=True)
    parser.add_argument("--sent", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="lane")
    parser.add_argument("--first-sample", type=float, required=True)
    parser.add_argument("--unit-interval", type=float, default=100e-12)
    options = parser.parse_args()
    try:
        plot(options.far, options.sent, options.out, options.title,
             options.first_sample, options.unit_interval)
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"eye_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# lane_cost.py  cost and figures of two lane settings
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rovex import measure

UNIT_INTERVAL = 100e-12
WORD_PERIOD = 3.2e-9
RUNS = ("reference", "standard")

# largest difference from the reference that a faster setting may make
LIMITS = {
    "eye_height_mv":       1.0,
    "eye_width_ui":        0.01,
    "worst_eye_height_mv": 1.0,
    "energy_pj_per_bit":   0.1,
    "latency_ns":          0.001,
}
FIGURES = ["errors", "bits", *LIMITS]
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class CostError(Exception):
    pass


# ==================================================================
# inputs
# ==================================================================

def read_settings(folder):
    """Settings a lane run wrote beside its deck, numbers converted."""
    path = Path(folder) / "settings.txt"
    if not path.exists():
        raise CostError(f"{path}: no such file")
    settings = {}
    for name, value in FIGURE_LINE.findall(path.read_text()):
        try:
            settings[name] = float(value)
        except ValueError:
            settings[name] = value
    for name in ("release", "first_sample", "stop", "logic_latency"):
        if not isinstance(settings.get(name), float):
            raise CostError(f"{path}: no {name}")
    return settings


def cpu_seconds(path):
    """Last cpu_seconds figure the lane printed."""
    found = re.findall(r"^cpu_seconds = (\S+)\s*$", Path(path).read_text(errors="replace"), re.M)
    if not found:
        raise CostError(f"{path}: no cpu_seconds figure")
    seconds = float(found[-1])
    if seconds <= 0:
        raise CostError(f"{path}: no CPU time")
    return seconds


def cut(table, end):
    """Rows of a record up to time end, with a row interpolated at end itself."""
    time, columns = table
    if end > time[-1] + 1e-15:
        raise CostError(f"record ends at {time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    keep = time < end - 1e-15
    return (np.append(time[keep], end),
            [np.append(column[keep], np.interp(end, time, column)) for column in columns])


# ==================================================================
# figures
# ==================================================================

def figures(folder, settings, first_sample, end):
    """Lane figures of one run over the bits sampled from first_sample to the record's end at end."""
    folder = Path(folder)
    sent = measure.read_bits(folder / "sent.txt")
    time, (far,) = cut(measure.read_table(folder / "far.dat", ["far"]), end)
    supply_time, (vcc_volts, vcc_amps, vdd_volts, vdd_amps) = cut(
        measure.read_table(folder / "supply.dat", ["vcc_volts", "vcc_amps", "vdd_volts", "vdd_amps"]), end)
    pad_time, (pad,) = cut(measure.read_table(folder / "pad.dat", ["pad"]), end)
    clock_time, (clock,) = cut(measure.read_table(folder / "clock.dat", ["ck312"]), end)

    errors, bits, height, width = measure.eye(time, far, sent, first_sample, UNIT_INTERVAL)
    phase, lag, *_ = measure.best_phase(time, far, sent, first_sample, UNIT_INTERVAL)
    cursors, _, _ = measure.pulse_response(time, far, sent, first_sample, UNIT_INTERVAL)
    power = vcc_volts * vcc_amps + vdd_volts * vdd_amps
    energy = measure.energy_per_bit(supply_time, power, first_sample, WORD_PERIOD)
    start = measure.stream_start(pad_time, pad, sent, first_sample, UNIT_INTERVAL)
    edges = measure.rising_edges(clock_time, clock, (clock.max() + clock.min()) / 2)
    analog = measure.analog_latency(edges, start, UNIT_INTERVAL, (first_sample, pad_time[-1]))
    return {
        "errors": errors,
        "bits": bits,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "worst_eye_height_mv": measure.worst_eye_height(cursors) * 1e3,
        "energy_pj_per_bit": energy * 1e12,
        "latency_ns": settings["logic_latency"] + analog * 1e9,
        "first_bit": lag,
    }


def shared_window(settings):
    """First sample and end of the bits every run compares, from each run's reset release."""
    start = max(run["first_sample"] - run["release"] for run in settings.values())
    end = min(run["stop"] - run["release"] for run in settings.values())
    if end - start < 72 * UNIT_INTERVAL:
        raise CostError("the runs share too few compared bits")
    return start, end


def differences(reference, standard):
    """Standard less reference for every figure, and whether all stay within the limits."""
    spread = {name: standard[name] - reference[name] for name in FIGURES}
    within = reference["errors"] == 0 and standard["errors"] == 0
    within = within and all(abs(spread[name]) <= limit + 1e-9 for name, limit in LIMITS.items())
    return spread, within


# ==================================================================
# report
# ==================================================================

FORMATS = {
    "errors": "{:.0f}", "bits": "{:.0f}", "eye_height_mv": "{:.1f}", "eye_width_ui": "{:.3f}",
    "worst_eye_height_mv": "{:.1f}", "energy_pj_per_bit": "{:.2f}", "latency_ns": "{:.4f}",
}


def table(title, reference, standard, spread):
    lines = [f"{title:<24} {'reference':>11} {'standard':>11} {'difference':>11} {'limit':>8}"]
    for name in FIGURES:
        form = FORMATS[name]
        limit = form.format(LIMITS[name]) if name in LIMITS else ("0" if name == "errors" else "")
        lines.append(f"{name:<24} {form.format(reference[name]):>11} {form.format(standard[name]):>11} "
                     f"{form.format(spread[name]):>11} {limit:>8}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the cost and figures of two lane runs.")
    for name in RUNS:
        parser.add_argument(f"--{name}", required=True, help="run folder")
        parser.add_argument(f"--{name}-output", help="output of the run's command, command.log of the folder by default")
    options = parser.parse_args(arguments)
    folders = {name: Path(getattr(options, name)) for name in RUNS}
    outputs = {name: Path(getattr(options, f"{name}_output") or folders[name] / "command.log") for name in RUNS}

    settings = {name: read_settings(folders[name]) for name in RUNS}
    own = {name: figures(folders[name], settings[name], settings[name]["first_sample"], settings[name]["stop"])
           for name in RUNS}
    start, end = shared_window(settings)
    shared = {name: figures(folders[name], settings[name], settings[name]["release"] + start,
                            settings[name]["release"] + end) for name in RUNS}
    if shared["reference"]["first_bit"] != shared["standard"]["first_bit"]:
        raise CostError("the shared window holds different stream bits in the two runs")

    cost = {}
    for name in RUNS:
        seconds = cpu_seconds(outputs[name])
        cost[name] = {
            "cpu_seconds": seconds,
            "simulated_bits": int(round(settings[name]["stop"] / UNIT_INTERVAL)),
            "compared_bits": own[name]["bits"],
            "cpu_seconds_per_bit": seconds / own[name]["bits"],
        }
    ratio = cost["reference"]["cpu_seconds_per_bit"] / cost["standard"]["cpu_seconds_per_bit"]

    lines = [f"{'cost':<24} {'reference':>11} {'standard':>11}"]
    for name, form in (("cpu_seconds", "{:.1f}"), ("simulated_bits", "{:d}"), ("compared_bits", "{:d}"),
                       ("cpu_seconds_per_bit", "{:.2f}")):
        lines.append(f"{name:<24} {form.format(cost['reference'][name]):>11} "
                     f"{form.format(cost['standard'][name]):>11}")
    lines.append("")
    spread, within = differences(shared["reference"], shared["standard"])
    lines += table("shared bits", shared["reference"], shared["standard"], spread)
    lines.append("")
    own_spread, _ = differences(own["reference"], own["standard"])
    lines += table("own bits", own["reference"], own["standard"], own_spread)
    lines.append("")
    lines.append(f"shared_first_bit = {shared['standard']['first_bit']}")
    lines.append(f"shared_bits = {shared['standard']['bits']}")
    lines.append(f"cost_ratio = {ratio:.2f}")
    lines.append(f"within_limits = {int(within)}")
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CostError, measure.MeasureError, OSError) as error:
        print(f"lane_cost.py: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------
# peaking.py  statistical eye and peaking-code table of one corner
# ------------------------------------------------------------------
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rovex import channel, eye

CODES = range(16)
CHANNELS = ("6db", "2db")

# Random jitter is not simulated here. 1 ps RMS allows for the board's
# 5 GHz clock, the clock receiver and the half-rate mux, which sit ahead of
# the driver runs. The driver's own noise enters as voltage noise.
RJ_RMS = 1.0e-12

# far-end tail carried past the end of the transistor run
WINDOW = 8e-9
F_MAX = 100e9

# far-end load of one line: half the 100 ohm termination and the pad
FAR_RESISTANCE = 50.0
FAR_CAPACITANCE = channel.PAD_CAPACITANCE


class ModelError(RuntimeError):
    pass


# ==================================================================
# transistor runs
# ==================================================================

def read_columns(path, count):
    """Numeric table of an ngspice wrdata file with a fixed column count."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no run output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ModelError(f"{path.name}:{number}: not a number row") from None
        if len(values) != count:
            raise ModelError(f"{path.name}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 10:
        raise ModelError(f"{path.name}: too few rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name}: value that is not a number")
    return table


def read_pulse(folder, code):
    """Time, far-end and pad differential voltage of one code's run."""
    table = read_columns(Path(folder) / f"pulse_code_{code}", 4)
    if np.max(np.abs(table[:, 0] - table[:, 2])) > 1e-15:
        raise ModelError(f"pulse_code_{code}: columns on different time scales")
    return table[:, 0], table[:, 1], table[:, 3]


def run_codes(folder):
    """Peaking codes that the folder's driver deck ran, or every code when it holds no deck."""
    deck = Path(folder) / "model_pulse.sp"
    if not deck.is_file():
        return list(CODES)
    lists = re.findall(r"^set codes = \(([^)]*)\)\s*$", deck.read_text(), flags=re.M)
    if len(lists) != 1:
        raise ModelError(f"{deck.name}: {len(lists)} code lists, expected 1")
    try:
        codes = [int(field) for field in lists[0].split()]
    except ValueError:
        raise ModelError(f"{deck.name}: code list '{lists[0].strip()}' is not whole numbers") from None
    if not codes or len(set(codes)) != len(codes) or not set(codes) <= set(CODES):
        raise ModelError(f"{deck.name}: code list '{lists[0].strip()}' is empty, repeats or leaves 0 to 15")
    return sorted(codes)


def read_noise(folder, code):
    """Frequency and differential pad noise density (V/sqrt(Hz)) of one code's run."""
    table = read_columns(Path(folder) / f"noise_code_{code}", 2)
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] < 0):
        raise ModelError(f"noise_code_{code}: garbled noise spectrum")
    return table[:, 0], table[:, 1]


# ==================================================================
# channel from the pad
# ==================================================================

def pad_to_far(name, f, line=None):
    """V_far / V_pad of one line into its far-end load, T = 1 / (cosh(gl) + Z0/ZL sinh(gl))."""
    line = line or channel.Line.from_file()
    f = np.maximum(np.asarray(f, dtype=float), 1e3)
    length = line.length(name)
    gamma_length = line.gamma(f) * length
    z0 = line.characteristic_impedance(f)
    load = 1 / (1 / FAR_RESISTANCE + 2j * np.pi * f * FAR_CAPACITANCE)
    return 1 / (np.cosh(gamma_length) + z0 / load * np.sinh(gamma_length))


def far_from_pad(time, pad, name, line=None, window=WINDOW):
    """Far-end pulse from the pad pulse by the line's transfer, over a longer window."""
    step = time[1] - time[0]
    points = int(round(window / step))
    if points < len(time):
        raise ModelError("window shorter than the transistor run")
    launch = np.zeros(points)
    launch[:len(pad)] = pad - pad[0]
    f = np.fft.rfftfreq(points, step)
    transfer = np.where(f <= F_MAX, pad_to_far(name, f, line), 0.0)
    return np.arange(points) * step, np.fft.irfft(np.fft.rfft(launch) * transfer, n=points)


def far_pulse(time, far, pad, name, line=None):
    """6 dB: the transistor far end, then its tail from the pad. 2 dB: from the pad."""
    long_time, converted = far_from_pad(time, pad, name, line)
    if name == "6db":
        converted[:len(far)] = far - far[0]
    return long_time, converted


def far_noise(f, density, name, line=None):
    """RMS far-end noise, the pad density carried by |T|^2 and integrated."""
    gain = np.abs(pad_to_far(name, f, line))
    return float(np.sqrt(np.trapezoid((density * gain) ** 2, f)))


# ==================================================================
# code table
# ==================================================================

def code_table(folder, line=None, rj_rms=RJ_RMS):
    """Eye height, width, pattern eye and noise for every code and channel."""
    line = line or channel.Line.from_file()
    codes = run_codes(folder)
    runs = [(read_pulse(folder, code), read_noise(folder, code)) for code in codes]
    bits = eye.prbs7()
    table = {name: [] for name in CHANNELS}
    for code, ((time_axis, far, pad), (f, density)) in zip(codes, runs):
        for name in CHANNELS:
            pulse = eye.Pulse(*far_pulse(time_axis, far, pad, name, line))
            noise = far_noise(f, density, name, line)
            height, width = eye.statistical_eye(pulse, noise, rj_rms)
            table[name].append({
                "code": code,
                "eye_height": height,
                "eye_width": width / eye.BIT_TIME,
                "pattern_eye_height": eye.pattern_eye(pulse, bits),
                "noise": noise,
            })
    return table


def best_row(rows):
    """Row with the largest statistical eye height."""
    return rows[eye.best([row["eye_height"] for row in rows])]


def figures(table, rj_rms=RJ_RMS):
    best = {name: best_row(rows) for name, rows in table.items()}
    main = best["6db"]
    result = {
        "eye_height_mv": main["eye_height"] * 1e3,
        "eye_width_ui": main["eye_width"],
        "peaking_code": main["code"],
        "peaking_code_6db": main["code"],
        "peaking_code_2db": best["2db"]["code"],
        "pattern_eye_height_mv": main["pattern_eye_height"] * 1e3,
        "rj_ps": rj_rms * 1e12,
        "noise_mv": main["noise"] * 1e3,
        "ber": eye.TARGET_BER,
        "eye_height_2db_mv": best["2db"]["eye_height"] * 1e3,
        "eye_width_2db_ui": best["2db"]["eye_width"],
        "pattern_eye_height_2db_mv": best["2db"]["pattern_eye_height"] * 1e3,
        "noise_2db_mv": best["2db"]["noise"] * 1e3,
    }
    for name, rows in table.items():
        for row in rows:
            code = row["code"]
            result[f"eye_height_mv_{name}_code{code}"] = row["eye_height"] * 1e3
            result[f"eye_width_ui_{name}_code{code}"] = row["eye_width"]
            result[f"pattern_eye_height_mv_{name}_code{code}"] = row["pattern_eye_height"] * 1e3
    return result


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


PRINTED = ("eye_height_mv", "eye_width_ui", "peaking_code", "pattern_eye_height_mv",
           "peaking_code_2db", "rj_ps", "noise_mv")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="statistical eye and peaking-code table from driver runs")
    parser.add_argument("--folder", required=True, help="run folder with pulse_code_N and noise_code_N")
    options = parser.parse_args(arguments)
    started = time.process_time()

    folder = Path(options.folder)
    try:
        result = figures(code_table(folder))
    except (ModelError, eye.EyeError, channel.ParamError, FileNotFoundError) as error:
        print(f"peaking.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"peaking.py: {name} is not a number", file=sys.stderr)
            return 1

    result["model_cpu_seconds"] = time.process_time() - started
    lines = [f"{name} = {format_value(value)}" for name, value in result.items()]
    (folder / "model.txt").write_text("\n".join(lines) + "\n")
    for name in PRINTED:
        print(f"{name} = {format_value(result[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

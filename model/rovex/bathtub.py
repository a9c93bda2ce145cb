# ------------------------------------------------------------------
# bathtub.py  bathtub plot of a model run at its best code
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rovex import eye, peaking


def read_model(folder):
    values = {}
    for line in (Path(folder) / "model.txt").read_text().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def plot(folder, out, corner, driver):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = read_model(folder)
    code = int(values["peaking_code_6db"])
    time_axis, far, pad = peaking.read_pulse(folder, code)
    f, density = peaking.read_noise(folder, code)
    pulse = eye.Pulse(*peaking.far_pulse(time_axis, far, pad, "6db"))
    noise = peaking.far_noise(f, density, "6db")
    offset, ber = eye.bathtub(pulse, noise, peaking.RJ_RMS)
    _, width = eye.statistical_eye(pulse, noise, peaking.RJ_RMS)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogy(offset, np.maximum(ber, 1e-30), "tab:blue")
    axes.axhline(eye.TARGET_BER, color="grey", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_xlabel("sampling offset from the pulse centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"model on the {driver} driver, {corner}, 6 dB, code {code}: "
                   f"{width / eye.BIT_TIME:.3f} UI at 1e-12", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"eye_width_ui = {width / eye.BIT_TIME:.4f}")


def main():
    parser = argparse.ArgumentParser(description="bathtub of a model run folder")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--driver", default="extracted")
    options = parser.parse_args()
    plot(options.folder, options.out, options.corner, options.driver)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------
# test_lane_cost.py  lane cost comparison on known runs
# ------------------------------------------------------------------
import numpy as np
import pytest

from rovex import lane_cost
from test_measure import launch_clock, nrz, prbs7

UI = 100e-12
SENT = prbs7(500)
SETTINGS = {
    "reference": {"release": 2e-9, "first_sample": 12e-9, "stop": 25.3e-9},
    "standard":  {"release": 0.4e-9, "first_sample": 10.4e-9, "stop": 36.1e-9},
}
LOGIC_LATENCY = 11.2
ANALOG_LATENCY = 3.45e-9


# Stream bit 0 starts 0.3 ns after the reset release, and each word's bit 0
# reaches the pad ANALOG_LATENCY after its launching edge.
def write_run(folder, name, amplitude=0.2, seconds=1000.0, settings=None):
    folder.mkdir()
    timing = dict(SETTINGS[name], **(settings or {}))
    lines = [f"settings = {name}"] + [f"{key} = {value}" for key, value in timing.items()]
    lines.append(f"logic_latency = {LOGIC_LATENCY}")
    (folder / "settings.txt").write_text("\n".join(lines) + "\n")
    (folder / "sent.txt").write_text("".join(map(str, SENT)) + "\n")

    start = timing["release"] + 0.3e-9
    count = int(np.ceil((timing["stop"] - start) / UI)) + 1
    time, volts = nrz(SENT[:count], amplitude, 0.0, 80e-12, start=start)
    np.savetxt(folder / "far.dat", np.column_stack([time, volts]), header="time far", comments="")
    np.savetxt(folder / "pad.dat", np.column_stack([time, volts]), header="time pad", comments="")
    supply = np.column_stack([time, np.full_like(time, 2.5), np.full_like(time, 0.048),
                              np.full_like(time, 1.2), np.full_like(time, 0.0125)])
    np.savetxt(folder / "supply.dat", supply, header="time vcc_volts vcc_amps vdd_volts vdd_amps", comments="")
    clock_time, clock = launch_clock(start - ANALOG_LATENCY, end=time[-1])
    np.savetxt(folder / "clock.dat", np.column_stack([clock_time, clock]), header="time ck312", comments="")

    (folder / "command.log").write_text(f"errors = 0\ncpu_seconds = {seconds}\n")
    return ["--" + name, str(folder)]


def report(capsys):
    lines = capsys.readouterr().out.strip().split("\n")
    return dict(line.split(" = ") for line in lines if " = " in line), lines


def test_identical_runs_are_within_the_limits(tmp_path, capsys):
    arguments = write_run(tmp_path / "reference", "reference", seconds=1000.0)
    arguments += write_run(tmp_path / "standard", "standard", seconds=500.0)
    assert lane_cost.main(arguments) == 0
    figures, lines = report(capsys)
    assert int(figures["shared_bits"]) == 132
    assert float(figures["cost_ratio"]) == pytest.approx((1000 / 132) / (500 / 256), abs=0.01)
    assert int(figures["within_limits"]) == 1
    cost = {line.split()[0]: line.split()[1:] for line in lines if line.strip()}
    assert cost["simulated_bits"] == ["253", "361"]
    assert cost["compared_bits"] == ["132", "256"]


def test_both_runs_give_the_known_figures(tmp_path):
    write_run(tmp_path / "standard", "standard")
    settings = lane_cost.read_settings(tmp_path / "standard")
    found = lane_cost.figures(tmp_path / "standard", settings, 10.4e-9, 23.7e-9)
    assert found["bits"] == 132
    assert found["errors"] == 0
    assert found["eye_height_mv"] == pytest.approx(400, abs=0.1)
    assert found["energy_pj_per_bit"] == pytest.approx(13.5, abs=0.01)
    assert found["latency_ns"] == pytest.approx(LOGIC_LATENCY + ANALOG_LATENCY * 1e9, abs=0.002)


def test_a_lower_eye_fails_the_limits(tmp_path, capsys):
    arguments = write_run(tmp_path / "reference", "reference")
    arguments += write_run(tmp_path / "standard", "standard", amplitude=0.198)
    assert lane_cost.main(arguments) == 1
    figures, lines = report(capsys)
    assert int(figures["within_limits"]) == 0
    row = next(line for line in lines if line.startswith("eye_height_mv"))
    assert float(row.split()[3]) == pytest.approx(-4.0, abs=0.1)


def test_shared_window_follows_the_release():
    settings = {name: dict(values) for name, values in SETTINGS.items()}
    start, end = lane_cost.shared_window(settings)
    assert start == pytest.approx(10e-9)
    assert end == pytest.approx(23.3e-9)


def test_runs_sharing_too_few_bits_fail():
    settings = {name: dict(values) for name, values in SETTINGS.items()}
    settings["reference"]["stop"] = 15e-9
    with pytest.raises(lane_cost.CostError):
        lane_cost.shared_window(settings)


def test_cut_adds_the_end_row():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    cut_time, (values,) = lane_cost.cut((time, [10 * time]), 2.5)
    assert list(cut_time) == [0.0, 1.0, 2.0, 2.5]
    assert values[-1] == pytest.approx(25.0)
    with pytest.raises(lane_cost.CostError):
        lane_cost.cut((time, [time]), 4.0)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(lane_cost.CostError):
        lane_cost.read_settings(tmp_path)


def test_output_without_cpu_time_fails(tmp_path):
    path = tmp_path / "run.out"
    path.write_text("errors = 0\n")
    with pytest.raises(lane_cost.CostError):
        lane_cost.cpu_seconds(path)

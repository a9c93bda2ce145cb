# ------------------------------------------------------------------
# test_channel.py  channel model against the SPICE ladder
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rovex import channel

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "scripts" / "bench.tcl"
LADDER = ROOT / "channel" / "ladder.tcl"
PULSE_DECK = ROOT / "bench" / "blocks" / "channel_pulse.sp"
LOSS_DECK = ROOT / "bench" / "blocks" / "channel_loss.sp"
ESD_DECK = ROOT / "bench" / "blocks" / "channel_esd_cap.sp"
PADS = ROOT / "channel" / "pads.sp"

# Ladders of about 5 ps sections stay within 1.7 % of the launch amplitude
# of the distributed line, while a 10 ps delay error moves the pulse by 11 %.
TOLERANCE = 0.025


def run_bench(deck, folder):
    result = subprocess.run(["tclsh", str(BENCH), str(deck), "tt", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr + result.stdout[-2000:]
    return result.stdout


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", log, re.MULTILINE)}


def deck_pulse(deck):
    """Launch amplitude, start, edge and bit time of the deck's source."""
    text = deck.read_text()
    launch = float(re.search(r"^\.param launch\s*=\s*(\S+)", text, re.MULTILINE).group(1))
    timing = re.search(r"^vbitp\s.*pulse\(\{[^}]*\}\s+\{[^}]*\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                       text, re.MULTILINE).groups()
    start, rise, fall, width = (channel.evaluate(value, {}) for value in timing)
    assert rise == fall
    return launch, start, rise, width + rise


def write(path, text):
    path.write_text(text)
    return path


# ==================================================================
# parameter file
# ==================================================================

def test_spice_numbers_and_expressions():
    params = channel.read_params()
    assert params["l_line"] == pytest.approx(350e-9)
    assert params["length_6db"] == pytest.approx(32e-3)
    assert channel.evaluate("1meg", {}) == pytest.approx(1e6)
    assert channel.evaluate("10pF", {}) == pytest.approx(10e-12)
    assert channel.evaluate("{2*a - 1.5m}", {"a": 3.0}) == pytest.approx(5.9985)


def test_missing_rlgc_file_fails(tmp_path):
    missing = tmp_path / "none.param"
    with pytest.raises(FileNotFoundError):
        channel.Line.from_file(missing)
    result = subprocess.run(["tclsh", str(LADDER), str(missing), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "channel_6db.sp").exists()


@pytest.mark.parametrize("garble", [
    (r"^\.param r_dc\s*=\s*\S+", ".param r_dc = 131.1.1"),
    (r"^\.param r_dc\s*=\s*\S+", "r_dc = 131.1"),
    (r"^\.param r_dc\s*=\s*\S+", ".param r_dc 131.1"),
    (r"^\.param r_dc\s*=\s*\S+", ".param r_dc = {r_ac * 2}"),
    (r"^\.param c_line\s*=\s*\S+", ""),
    (r"l_skin2\s*=\s*\S+", ""),
    (r"^\.param sections_2db\s*=\s*\S+", ".param sections_2db = 16\n.param l_skin5 = 1n"),
    (r"^\.param g_diel2\s*=\s*\S+", ".param g_diel2 = 0"),
], ids=["number", "no keyword", "no equals", "unknown name", "no c_line", "half branch", "lone branch",
        "zero branch"])
def test_garbled_rlgc_file_fails(tmp_path, garble):
    pattern, new = garble
    text, count = re.subn(pattern, new, channel.PARAM_FILE.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1
    path = write(tmp_path / "rlgc.param", text)
    with pytest.raises(channel.ParamError):
        channel.Line.from_file(path)
    result = subprocess.run(["tclsh", str(LADDER), str(path), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    assert not (tmp_path / "channel_6db.sp").exists()


def test_ladders_are_generated_from_current_file(tmp_path):
    subprocess.run(["tclsh", str(LADDER), str(channel.PARAM_FILE), str(tmp_path)], check=True)
    for name in ("channel_6db.sp", "channel_2db.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "channel" / name).read_text(), name


# ==================================================================
# line model
# ==================================================================

@pytest.mark.parametrize("name, loss", [("6db", 6.0), ("2db", 2.0)])
def test_loss_at_5ghz(name, loss):
    assert channel.loss_db(channel.channel_network(name, [5e9]))[0] == pytest.approx(loss, abs=0.1)


def test_loss_split_and_shape():
    line = channel.Line.from_file()
    conductor, dielectric = line.loss_split_db(5e9, line.length("6db"))
    assert conductor == pytest.approx(3.6, abs=0.1)
    assert dielectric == pytest.approx(2.4, abs=0.1)
    conductor_20, dielectric_20 = line.loss_split_db(20e9, line.length("6db"))
    assert conductor_20 / conductor == pytest.approx(2.0, rel=0.1)
    assert dielectric_20 / dielectric == pytest.approx(4.0, rel=0.1)


def test_lossless_line_delays_the_pulse():
    params = {"r_dc": 1e-9, "l_line": 250e-9, "c_line": 100e-12,
              "r_skin1": 1e-9, "l_skin1": 1e-15, "g_diel1": 1e-12, "c_diel1": 1e-18,
              "length_test": 0.04}
    line = channel.Line(params)
    time, wave = channel.pulse_response("test", pads=False, line=line, start=50e-12, f_max=400e9)
    delay = line.delay(0.04)
    assert delay == pytest.approx(200e-12)
    assert np.max(wave) == pytest.approx(1.0, abs=0.005)
    rising = time[np.argmax(wave > 0.5)]
    assert rising == pytest.approx(50e-12 + channel.EDGE_TIME / 2 + delay, abs=1e-12)
    assert channel.cursors(time, wave)[1] == pytest.approx(0.0, abs=0.01)


def test_cursors_of_known_samples():
    time = np.arange(0, 5e-9, 1e-12)
    wave = np.zeros_like(time)
    for bit, height in ((9, -0.05), (10, 0.7), (11, 0.2), (12, -0.1)):
        wave[np.abs(time - bit * 100e-12) < 0.5e-12] = height
    main, isi = channel.cursors(time, wave)
    assert main == pytest.approx(0.7)
    assert isi == pytest.approx(0.35)


def test_mismatch_takes_the_worst_of_either_sign():
    time = np.arange(0, 2e-9, 1e-12)
    base = np.zeros_like(time)
    other = base + 0.03 * (np.abs(time - 0.5e-9) < 20e-12) - 0.05 * (np.abs(time - 1.2e-9) < 20e-12)
    assert channel.pulse_mismatch(time, base, time, other) == pytest.approx(0.05)
    assert channel.pulse_mismatch(time, other, time, base) == pytest.approx(0.05)


# ==================================================================
# SPICE ladder against the line model
# ==================================================================

@pytest.fixture(scope="module")
def ladder_pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    run_bench(PULSE_DECK, folder)
    data = np.loadtxt(folder / "channel_pulse.txt", skiprows=1)
    launch, start, edge, bit_time = deck_pulse(PULSE_DECK)
    return {"time": data[:, 0], "6db": data[:, 1] / launch, "2db": data[:, 2] / launch,
            "start": start, "edge": edge, "bit_time": bit_time}


def reference(ladder_pulse, name, line=None, shift=0.0):
    return channel.pulse_response(name, line=line, start=ladder_pulse["start"] + shift,
                                  edge=ladder_pulse["edge"], bit_time=ladder_pulse["bit_time"])


def test_ladder_loss_at_5ghz(tmp_path):
    measured = figures(run_bench(LOSS_DECK, tmp_path))
    assert -measured["loss_6db_5g"] == pytest.approx(6.0, abs=0.1)
    assert -measured["loss_2db_5g"] == pytest.approx(2.0, abs=0.1)


def test_pad_and_esd_make_200ff(tmp_path):
    esd = figures(run_bench(ESD_DECK, tmp_path))["esd_cap_ff"] * 1e-15
    pad = re.search(r"^cpadp\s+txp\s+vss\s+(\S+)", PADS.read_text(), re.MULTILINE).group(1)
    assert channel.evaluate(pad, {}) + esd == pytest.approx(channel.PAD_CAPACITANCE, abs=1e-15)


@pytest.mark.parametrize("name", ["6db", "2db"])
def test_ladder_pulse_matches_s21(ladder_pulse, name):
    time = ladder_pulse["time"]
    mismatch = channel.pulse_mismatch(time, ladder_pulse[name], *reference(ladder_pulse, name),
                                      span=(0, time[-1]))
    assert mismatch < TOLERANCE


def scaled(params, factor, names):
    return channel.Line({key: value * factor if re.fullmatch(names, key) else value
                         for key, value in params.items()})


LOSS_TERMS = r"r_dc|[rl]_skin\d+|[gc]_diel\d+"
DELAY_TERMS = r"l_line|c_line"


@pytest.mark.parametrize("case", ["loss x2", "loss x0.5", "delay +5 %", "delay -5 %", "late 10 ps"])
def test_comparison_rejects_wrong_reference(ladder_pulse, case):
    params = channel.read_params()
    line, shift = channel.Line(params), 0.0
    if case.startswith("loss"):
        line = scaled(params, 2.0 if "x2" in case else 0.5, LOSS_TERMS)
    elif case.startswith("delay"):
        line = scaled(params, 1.05 if "+" in case else 0.95, DELAY_TERMS)
    else:
        shift = 10e-12
    time = ladder_pulse["time"]
    mismatch = channel.pulse_mismatch(time, ladder_pulse["6db"], *reference(ladder_pulse, "6db", line, shift),
                                      span=(0, time[-1]))
    assert mismatch > 2 * TOLERANCE

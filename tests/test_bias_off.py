# ------------------------------------------------------------------
# test_bias_off.py  lv stress procs of the bias-off operating point
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "op" / "bias_off.tcl"
CASES = ROOT / "tests" / "cases" / "bias_off"
BIAS_LOG = CASES / "logs" / "m20" / "bias_off_bias.log"

HEADER = f"""source {{{ROOT / "bench" / "op" / "stage.tcl"}}}
source {{{ROOT / "bench" / "op" / "stress.tcl"}}}
"""


def environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def tcl(body):
    """Run BODY after the stress procs. tclsh goes on after an error in a
    script read from standard input and exits 0, so the script is a file."""
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "harness.tcl"
        script.write_text(HEADER + body)
        return subprocess.run(["tclsh", str(script)], cwd=ROOT, env=environment(),
                              capture_output=True, text=True)


def tcl_list(items):
    return "{" + " ".join(tcl_list(item) if isinstance(item, (list, tuple)) else str(item) for item in items) + "}"


def tcl_dict(values):
    return "{" + " ".join(f"{node} {level}" for node, level in values.items()) + "}"


def device(name, nodes, composite="serializer", block="mux4_cmos"):
    return (name, tuple(nodes), composite, block)


def stress_rows(values, devices, prefixes=(), complete=1):
    """Rows of stress::rows as (volts, device, composite, block, pair)."""
    result = tcl(f"""foreach row [stress::rows {tcl_dict(values)} {tcl_list(devices)} {tcl_list(prefixes)} {complete}] {{
    puts [join $row {{ }}]
}}
""")
    rows = [line.split() for line in result.stdout.splitlines()]
    return result, [(float(row[0]), *row[1:]) for row in rows]


def worst(values, devices):
    """Worst row of each block and the highest terminal, as figure lines."""
    return tcl(f"""set devices {tcl_list(devices)}
set values {tcl_dict(values)}
dict for {{key row}} [stress::worst_by_block [stress::rows $values $devices]] {{
    puts "worst_[join $key _] = [lindex $row 1] [lindex $row 4] [format %.4f [lindex $row 0]]"
}}
lassign [stress::highest_terminal $values $devices] level node
puts "terminal_max_v = [format %.4f $level] $node"
""")


def figures(stdout):
    return dict(line.split(" = ", 1) for line in stdout.splitlines() if " = " in line)


# ==================================================================
# lv devices
# ==================================================================

def test_devices_of_small_lane():
    result = tcl(f"""stage::parse {{{CASES / "slice.sp"}}}
foreach found [stress::devices lane_tx xlane {{en rst vdd vcc 0}}] {{ puts $found }}
""")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "xlane.xbias.xmp {xlane.ok en vdd vdd} bias bias",
        "xlane.xbias.xmn {xlane.ok en 0 0} bias bias",
        "xlane.xclock.xrstn {xlane.xclock.rstb rst 0 0} clock_chain clock_chain",
        "xlane.xclock.xdiv.xsy1.xt1n {xlane.xclock.xdiv.q xlane.ck 0 0} clock_chain cmos_divider",
    ]


# ==================================================================
# stress of one device
# ==================================================================

def test_stress_known_answer():
    values = {"0": 0.0, "nd": "1.2000000000e+00", "ng": "-5.0000000000e-02",
              "ns": "3.0000000000e-01", "nb": "1.0000000000e-01"}
    result, rows = stress_rows(values, [device("xm1", ["nd", "ng", "ns", "nb"])])
    assert result.returncode == 0, result.stderr
    assert len(rows) == 1
    volts, name, composite, block, pair = rows[0]
    assert volts == pytest.approx(1.25, abs=1e-9)
    assert (name, composite, block, pair) == ("xm1", "serializer", "mux4_cmos", "d-g")


def test_stress_pair_follows_terminals():
    values = {"0": 0.0, "nd": "1.0000000000e-01", "ng": "2.0000000000e-01",
              "ns": "9.0000000000e-01", "nb": "3.0000000000e-01"}
    result, rows = stress_rows(values, [device("xm1", ["nd", "ng", "ns", "nb"])])
    assert result.returncode == 0, result.stderr
    assert rows[0][0] == pytest.approx(0.8, abs=1e-9)
    assert rows[0][4] == "s-d"


def test_stress_prefixes_and_part_decks():
    devices = [device("xlane.xclock.xrstn", ["xlane.xclock.rstb", "rst", "0", "0"], "clock_chain", "clock_chain"),
               device("xlane.xser.xcell0.xt1p", ["xlane.xser.q", "xlane.xser.d", "vdd", "vdd"])]
    values = {"0": 0.0, "rstb": "1.1000000000e+00", "rst": "2.0000000000e-01"}
    result, rows = stress_rows(values, devices, ("xlane.xclock.", "xlane."), 0)
    assert result.returncode == 0, result.stderr
    assert [row[1] for row in rows] == ["xlane.xclock.xrstn"]
    assert rows[0][0] == pytest.approx(1.1, abs=1e-9)
    assert rows[0][4] == "d-s"


# ==================================================================
# worst device, both orders
# ==================================================================

SLICE = [device("xlane.xser.xcell0.xt1p", ["a", "b", "vdd", "vdd"]),
         device("xlane.xser.xcell1.xt1p", ["c", "d", "vdd", "vdd"]),
         device("xlane.xbias.xmp5", ["e", "f", "0", "0"], "bias", "bias")]


def slice_values(first, second):
    return {"0": 0.0, "vdd": 1.2, "a": first, "b": 0.6, "c": second, "d": 0.6, "e": 0.5, "f": 0.25}


@pytest.mark.parametrize("first, second, device_name", [
    (1.5, 1.3, "xlane.xser.xcell0.xt1p"),
    (1.3, 1.5, "xlane.xser.xcell1.xt1p"),
])
def test_worst_device_moves_with_values(first, second, device_name):
    result = worst(slice_values(first, second), SLICE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["worst_serializer_mux4_cmos"] == f"{device_name} d-g 0.9000"
    assert found["worst_bias_bias"] == "xlane.xbias.xmp5 d-s 0.5000"


@pytest.mark.parametrize("first, second, node", [
    (1.5, 1.3, "a"),
    (1.3, 1.5, "c"),
])
def test_highest_terminal_moves_with_values(first, second, node):
    result = worst(slice_values(first, second), SLICE)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["terminal_max_v"] == f"1.5000 {node}"


@pytest.mark.parametrize("first, second, device_name", [
    (1.5, 1.3, "xlane.xser.xcell0.xt1p"),
    (1.3, 1.5, "xlane.xser.xcell1.xt1p"),
])
def test_rows_highest_first(first, second, device_name):
    result, rows = stress_rows(slice_values(first, second), SLICE)
    assert result.returncode == 0, result.stderr
    assert rows[0][1] == device_name
    assert [row[0] for row in rows] == pytest.approx([0.9, 0.7, 0.5], abs=1e-9)


# ==================================================================
# missing voltages
# ==================================================================

def test_terminal_without_voltage_fails():
    values = slice_values(1.5, 1.3)
    del values["d"]
    result = worst(values, SLICE)
    assert result.returncode != 0
    assert "1 lv terminals without a voltage" in result.stderr
    assert not figures(result.stdout)


def test_highest_terminal_without_voltage_fails():
    values = slice_values(1.5, 1.3)
    del values["c"]
    result = tcl(f"""puts "terminal_max_v = [stress::highest_terminal {tcl_dict(values)} {tcl_list(SLICE)}]"\n""")
    assert result.returncode != 0
    assert not figures(result.stdout)


# ==================================================================
# logs
# ==================================================================

def read_log(path, temperature=-20):
    return tcl(f"""set found [stress::read_log {{{path}}} {temperature}]
dict for {{node level}} [dict get $found values] {{ puts "$node = $level" }}
foreach key {{iterations seconds method}} {{ puts "log_$key = [dict get $found $key]" }}
""")


def edited_log(tmp_path, old, new):
    text = BIAS_LOG.read_text()
    assert old in text
    path = tmp_path / "bias_off_bias.log"
    path.write_text(text.replace(old, new))
    return path


def test_log_known_answer():
    result = read_log(BIAS_LOG)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["vbn"] == "3.2117041523e-02"
    assert found["leg"] == "2.6249804104e+00"
    assert found["xbias.y2"] == "2.4096329157e+00"
    assert found["0"] == "0.0"
    assert not any("#" in node for node in found)
    assert found["log_iterations"] == "344"
    assert found["log_seconds"] == "0.0941498"
    assert found["log_method"] == "gmin_stepping"


def test_log_at_wrong_temperature_fails():
    result = read_log(BIAS_LOG, 105)
    assert result.returncode != 0
    assert "is not at 105 C" in result.stderr
    assert not figures(result.stdout)


@pytest.mark.parametrize("old, new, message", [
    ("Total iterations = 344\n", "", "no iteration count"),
    ("TEMP = -20.000000", "TEMP = 27.000000", "is not at -20 C"),
    ("No. of Data Rows : 1\n", "Error: no convergence in gmin stepping\n", "ngspice failed"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    result = read_log(edited_log(tmp_path, old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures(result.stdout)


def test_log_without_node_voltages_fails(tmp_path):
    text = "".join(line for line in BIAS_LOG.read_text().splitlines(keepends=True)
                   if not line.startswith(("bias_ok", "en ", "leg", "vbn", "xbias", "XBIAS")))
    path = tmp_path / "bias_off_bias.log"
    path.write_text(text)
    result = read_log(path)
    assert result.returncode != 0
    assert "no node voltages" in result.stderr


def test_soa_events_counted(tmp_path):
    warning = ("Instance: q.xbias.xqc.qnpn13g2 Model: xbias.xqc:npn13g2_nx_vbic "
               "|Vce|=1.68034 has exceeded Vce_max=1.6\n")
    path = tmp_path / "bias_off_op.log"
    path.write_text(BIAS_LOG.read_text() + warning + warning.replace("Vce", "Vbe"))
    result = tcl(f"""puts "soa_events = [stress::soa_events {{{path}}}]"\n""")
    assert figures(result.stdout) == {"soa_events": "2"}
    result = tcl(f"""puts "soa_events = [stress::soa_events {{{BIAS_LOG}}}]"\n""")
    assert figures(result.stdout) == {"soa_events": "0"}


# ==================================================================
# script on earlier logs
# ==================================================================

@pytest.fixture
def logs(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(CASES / "logs", folder)

    def run(old="", new=""):
        path = folder / "m20" / "bias_off_bias.log"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
        return subprocess.run(["tclsh", str(BENCH), "--corner", "tt", "--logs", str(folder)],
                              cwd=ROOT, env=environment(), capture_output=True, text=True)

    return run


@pytest.mark.parametrize("old, new, message", [
    ("", "", "no log"),
    ("vbn = 3.2117041523e-02\n", "", "vbn"),
    ("Total iterations = 344\n", "", "no iteration count"),
    ("TEMP = -20.000000", "TEMP = 105.000000", "is not at -20 C"),
])
def test_script_on_broken_logs_fails(logs, old, new, message):
    result = logs(old, new)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""

# ------------------------------------------------------------------
# test_corners.py  lane verdicts of the crossed-corner script
# ------------------------------------------------------------------
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

LANE = {"errors": 0, "bits": 256, "eye_height_mv": 214.5, "eye_width_ui": 0.841, "worst_eye_height_mv": 202.6,
        "energy_pj_per_bit": 11.04, "soa_events": 0, "latency_ns": 15.078, "cpu_seconds": 777.6,
        "cosim_reversals": 17, "model_error_pct": 6.90}


def tcl(body):
    """Run BODY after the procs of scripts/corners.tcl, from a script file,
    since tclsh exits 0 after an error in a script from standard input."""
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "harness.tcl"
        script.write_text(f"source {{{ROOT / 'scripts' / 'corners.tcl'}}}\n{body}")
        return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def judge(figures, soa=0, method="direct", status="ran"):
    found = " ".join(f"{name} {value}" for name, value in figures.items())
    result = tcl(f'lassign [judge lane {status} {{{found}}} {soa} {method}] verdict shown\n'
                 f'puts $verdict\nputs [join $shown \\n]\n')
    assert result.returncode == 0, result.stderr
    verdict, *shown = result.stdout.splitlines()
    return verdict, shown


def method(tmp_path, text):
    if text is not None:
        (tmp_path / "operating_points.txt").write_text(text)
    result = tcl(f"puts [method lane {{{tmp_path}}}]\n")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_lane_at_the_rows_passes():
    verdict, shown = judge(LANE)
    assert verdict == "pass"
    assert shown[0] == "operating point direct"
    assert "eye_width_ui 0.841" in shown
    assert "cosim_reversals 17" in shown


@pytest.mark.parametrize("name, value", [("eye_height_mv", 199.6), ("eye_width_ui", 0.64), ("errors", 1),
                                         ("bits", 126), ("latency_ns", 20.1), ("model_error_pct", 20.5),
                                         ("soa_events", 1)])
def test_lane_beyond_a_row_misses(name, value):
    assert judge({**LANE, name: value})[0] == "miss"


def test_lane_without_a_figure_misses():
    figures = {name: value for name, value in LANE.items() if name != "eye_width_ui"}
    verdict, shown = judge(figures)
    assert verdict == "miss"
    assert "eye_width_ui missing" in shown


@pytest.mark.parametrize("found", ["transient", "missing"])
def test_lane_without_an_op_misses(found):
    assert judge(LANE, method=found)[0] == "miss"


def test_warnings_in_the_logs_miss():
    assert judge(LANE, soa=2)[0] == "miss"


def test_failed_run_fails():
    assert judge(LANE, status="failed")[0] == "failed"


def test_method_of_the_lane_run(tmp_path):
    record = "cml_tree_op    gmin_stepping      11.6 s\nlane           direct          \n"
    assert method(tmp_path, record) == "direct"
    assert method(tmp_path, record.replace("lane           direct", "lane           transient")) == "transient"


@pytest.mark.parametrize("text", [None, "", "lane           quickly\n", "cml_tree_op    direct   1.0 s\n"])
def test_method_missing_or_garbled(tmp_path, text):
    assert method(tmp_path, text) == "missing"


def test_figures_of_lane_output():
    text = "errors = 0\\nbits = 256\\neye_height_mv = 204.0\\nlane.tcl: settings standard, warn=1 klu\\n" \
           "cosim_reversals = 2\\nmodel_error_pct = 8.26\\n"
    result = tcl(f'dict for {{name value}} [figures "{text}"] {{ puts "$name $value" }}\n')
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["errors 0", "bits 256", "eye_height_mv 204.0", "cosim_reversals 2",
                                          "model_error_pct 8.26"]

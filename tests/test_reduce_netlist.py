# ------------------------------------------------------------------
# test_reduce_netlist.py  extracted driver made fit for the benches
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import reduce_netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"
SCRIPT = ROOT / "layout" / "reduce_netlist.py"


def devices(lines):
    """X lines by name, as (nets, model, parameters)."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        plain = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0]] = (plain[1:-1], plain[-1], params)
    return found


def merged_case():
    return reduce_netlist.reduce(CASE.read_text().splitlines())


def test_fingers_in_both_orientations_merge_with_their_count():
    found = devices(merged_case())
    nets, model, params = found["X0"]
    assert nets == ["d1", "g", "s", "s"]
    assert params["m"] == "4"
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("1.7p", "0.95p", "10.68u", "5.38u")
    assert "X1" not in found and "X2" not in found


def test_swapped_finger_first_gives_the_same_device():
    lines = CASE.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X0"))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    found = devices(reduce_netlist.reduce(lines))
    nets, _, params = found["X1"]
    assert nets == ["d1", "g", "s", "s"]
    assert params["m"] == "4"
    assert (params["ad"], params["as"]) == ("1.7p", "0.95p")


def test_other_nets_sizes_models_and_cells_stay_apart():
    found = devices(merged_case())
    assert found["X3"][0] == ["d2", "g", "s", "s"] and found["X3"][2]["m"] == "1"
    assert found["X4"][2]["w"] == "2.5u" and found["X4"][2]["m"] == "1"
    assert found["X5"][0] == ["d2", "g", "vdd", "vdd"] and found["X5"][2]["m"] == "2"
    assert "X6" not in found
    assert "m" not in found["X7"][2] and "m" not in found["X8"][2]
    text = "\n".join(merged_case())
    assert "Cw0 d1 s 1.2e-16" in text
    assert "Cw1 net_12_3 s 5.2e-16" in text
    assert found["X9"][0] == ["d1", "g", "s", "s"] and found["X9"][2]["m"] == "1"


def test_floating_net_resistor_is_lowered_to_one_gigaohm():
    text = "\n".join(merged_case())
    assert "Rfloat0 net_12_3 0 1e9" in text
    assert "1e15" not in text


def test_total_gate_width_is_kept():
    def width(lines):
        total = 0.0
        for nets, model, params in devices(lines).values():
            if model.startswith("sg13"):
                total += float(params["w"].rstrip("u")) * float(params.get("m", "1"))
        return total
    assert width(merged_case()) == pytest.approx(width(CASE.read_text().splitlines()))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("X3 d2 g s s sg13_hv_nmos", "X3 d2 g s sg13_hv_nmos"),
    lambda text: text.replace("w=2.5u", "w="),
    lambda text: text.replace(".ends other", ""),
    lambda text: text.replace("X4 d1 g s s sg13_hv_nmos ad=1.7p", "X4 d1 g s s sg13_hv_nmos\n+ ad=1.7p"),
    lambda text: text.replace("Rfloat0 net_12_3 0 1e15", "Rfloat0 net_12_3 s 1e15"),
    lambda text: text.replace("Rfloat0 net_12_3 0 1e15", "Rfloat0 net_12_3 0 1k"),
])
def test_garbled_netlists_fail(damage):
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.reduce(damage(CASE.read_text()).splitlines())


def test_command_fails_on_a_file_without_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_reduced_netlist(tmp_path):
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert devices(target.read_text().splitlines())["X0"][2]["m"] == "4"

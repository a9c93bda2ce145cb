# ------------------------------------------------------------------
# test_replica.py  replica leg and comparator table
# ------------------------------------------------------------------
import pytest

from rovex import replica


def change(table):
    """Last code whose decision is 1, with every later code 0."""
    ones = [code for code, decision in enumerate(table) if decision]
    assert ones == list(range(len(ones)))
    return len(ones) - 1


# leg at tt
def test_leg_matches_the_schematic_points():
    leg = replica.leg_resistance("tt")
    assert leg[0] == pytest.approx(58.61, abs=0.01)
    assert leg[14] == pytest.approx(50.12, abs=0.02)
    assert leg[31] == pytest.approx(42.62, abs=0.01)
    assert all(a > b for a, b in zip(leg, leg[1:]))


def test_other_corners_calibrate_at_their_codes():
    assert replica.leg_resistance("ss")[26] == pytest.approx(50.10, abs=0.03)
    assert replica.leg_resistance("ff")[5] == pytest.approx(49.75, abs=0.03)


# sign change
def test_sign_change_sits_where_the_leg_crosses_rext():
    leg = replica.leg_resistance("tt")
    table = replica.decisions(leg, 50.0)
    assert change(table) == 14
    assert leg[14] > 50.0 > leg[15]


@pytest.mark.parametrize("code", [3, 14, 27])
def test_rext_either_side_of_a_code(code):
    leg = replica.leg_resistance("tt")
    assert change(replica.decisions(leg, leg[code] - 0.01)) == code
    assert change(replica.decisions(leg, leg[code] + 0.01)) == code - 1


def test_out_of_range_references():
    leg = replica.leg_resistance("tt")
    assert replica.decisions(leg, 25.0) == [1] * 32
    assert replica.decisions(leg, 100.0) == [0] * 32


def test_offset_sign_and_size():
    leg = replica.leg_resistance("tt")
    # 3 mV at 4 mA is 0.75 ohm, which moves the 50 ohm change by one code
    # either way (steps near 50 ohm are 0.5 ohm).
    assert change(replica.decisions(leg, 50.0, offset=+3e-3)) == 15
    assert change(replica.decisions(leg, 50.0, offset=-3e-3)) == 12
    assert change(replica.decisions(leg, 50.0, offset=+1.5e-3)) == 14


# files
def test_leg_file_in_either_order(tmp_path):
    leg = replica.leg_resistance("ss")
    rows = [f"{code} {ohm:.6f}" for code, ohm in enumerate(leg)]
    forward, backward = tmp_path / "forward.txt", tmp_path / "backward.txt"
    forward.write_text("\n".join(rows) + "\n")
    backward.write_text("\n".join(reversed(rows)) + "\n")
    assert replica.read_leg(forward) == pytest.approx(leg, abs=1e-5)
    assert replica.read_leg(backward) == pytest.approx(leg, abs=1e-5)


def test_table_file(tmp_path):
    out, leg = tmp_path / "table.txt", tmp_path / "leg.txt"
    assert replica.main(["--corner", "tt", "--rext", "50", "--out", str(out), "--leg-out", str(leg)]) == 0
    lines = out.read_text().splitlines()
    assert len(lines) == 32
    assert lines[14] == "14 1" and lines[15] == "15 0"
    assert replica.read_leg(leg) == pytest.approx(replica.leg_resistance("tt"), abs=1e-5)


@pytest.mark.parametrize("text", [
    "0 58.6\n1 fifty\n",
    "\n".join(f"{code} 50.0" for code in range(31)) + "\n",
    "\n".join(f"{code % 31} 50.0" for code in range(32)) + "\n",
    "\n".join(f"{code} -50.0" for code in range(32)) + "\n",
    "\n".join(f"{code} 50.0 extra" for code in range(32)) + "\n",
])
def test_garbled_leg_fails(tmp_path, text):
    path = tmp_path / "leg.txt"
    path.write_text(text)
    with pytest.raises(replica.ReplicaError):
        replica.read_leg(path)


def test_missing_leg_fails(tmp_path):
    with pytest.raises(replica.ReplicaError):
        replica.read_leg(tmp_path / "absent.txt")
    assert replica.main(["--leg", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "t")]) == 1


def test_unknown_corner_fails():
    with pytest.raises(replica.ReplicaError):
        replica.leg_resistance("nokit")

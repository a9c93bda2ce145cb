# ------------------------------------------------------------------
# test_stress.py  device voltages from an operating point
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from rovex import stress

CASES = Path(__file__).parent / "cases"


def test_known_case():
    text = (CASES / "stress_two_points.log").read_text()
    lv_max, lv_name, vce_max, vce_name = stress.worst(text)

    # second point: nmos gate 1.25 V against its source
    assert lv_max == pytest.approx(1.25)
    assert lv_name == "x1.xm1.nsg13_lv_nmos"

    # first point: collector at vcc, emitter at 0.3 V
    assert vce_max == pytest.approx(2.2)
    assert vce_name == "x1.xq1.qnpn13g2"


def test_hv_device_is_not_judged():
    text = (CASES / "stress_two_points.log").read_text()
    lv, _ = stress.devices(text)
    assert "x1.xm3.nsg13_hv_nmos" not in lv


def test_worst_point_in_either_order():
    text = (CASES / "stress_two_points.log").read_text()
    head, _, tail = text.partition("vcc#branch = -1.0e-03\n")
    listing = "\n".join(line for line in head.splitlines() if ":" in line) + "\n"
    first = "\n".join(line for line in head.splitlines() if ":" not in line) + "\n"
    swapped = listing + tail + first
    assert stress.worst(swapped)[0] == pytest.approx(1.25)
    assert stress.worst(swapped)[2] == pytest.approx(2.2)


def test_missing_node_fails():
    text = (CASES / "stress_two_points.log").read_text().replace("g = 0.2\n", "")
    with pytest.raises(KeyError):
        stress.worst(text)


def test_empty_or_garbled_log_fails():
    with pytest.raises(ValueError):
        stress.worst("")
    with pytest.raises(ValueError):
        stress.worst("Circuit: nothing\nError: no such vector\n")

# ------------------------------------------------------------------
# stress.py  device voltages from an ngspice operating point
# ------------------------------------------------------------------
"""Largest terminal voltages of sg13_lv MOS and npn13G2 devices.

The input is an ngspice log holding the output of ``listing expand`` and of
``print all`` after each ``op``. Every operating point in the log is judged,
and the worst is returned.
"""
import re
import sys
from itertools import combinations

DEVICE = re.compile(r"^\s*\d+\s*:\s*([nq])\.(\S+)\s+(.*)$")
VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$")
LV_MODEL = re.compile(r":sg13g2_lv_[np]mos")
NPN_MODEL = re.compile(r":npn13g2", re.IGNORECASE)


def devices(text):
    """lv MOS and HBT instances with their terminal nodes, from the expanded listing."""
    lv, hbt = {}, {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        kind, name, rest = match.groups()
        words = rest.split()
        if kind == "n" and len(words) >= 5 and LV_MODEL.search(words[4]):
            lv[name] = words[:4]
        elif kind == "q" and len(words) >= 6 and NPN_MODEL.search(words[5]):
            hbt[name] = words[:3]
    return lv, hbt


def operating_points(text):
    """Node voltages of every ``print all`` block, in order."""
    points, current = [], {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and "#" not in match[1]:
            name = match[1].lower()
            if name in current:
                points.append(current)
                current = {}
            current[name] = float(match[2])
    if current:
        points.append(current)
    return points


def voltage(point, node):
    node = node.lower()
    if node in ("0", "gnd"):
        return 0.0
    if node not in point:
        raise KeyError(f"no voltage for node {node}")
    return point[node]


def worst(text):
    """(largest lv terminal difference, its device, largest HBT V_CE, its device)."""
    lv, hbt = devices(text)
    points = operating_points(text)
    if not lv or not hbt:
        raise ValueError("the listing lacks lv MOS or HBT instances")
    if not points:
        raise ValueError("no operating point in the log")

    lv_max, lv_name = 0.0, None
    vce_max, vce_name = 0.0, None
    for point in points:
        for name, nodes in lv.items():
            volts = [voltage(point, node) for node in nodes]
            spread = max(abs(a - b) for a, b in combinations(volts, 2))
            if lv_name is None or spread > lv_max:
                lv_max, lv_name = spread, name
        for name, (collector, _, emitter) in hbt.items():
            vce = voltage(point, collector) - voltage(point, emitter)
            if vce_name is None or vce > vce_max:
                vce_max, vce_name = vce, name
    return lv_max, lv_name, vce_max, vce_name


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rovex.stress LOG", file=sys.stderr)
        return 2
    with open(argv[1]) as log:
        lv_max, lv_name, vce_max, vce_name = worst(log.read())
    print(f"lv_max_v = {lv_max:.4f}")
    print(f"hbt_vce_max_v = {vce_max:.4f}")
    print(f"worst lv device {lv_name}, worst HBT {vce_name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ------------------------------------------------------------------
# replica.py  calibration replica leg and comparator decisions
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

CODES = 32
CURRENT = 4e-3

# Leg resistance at code 0 and code 31, ohm (schematic, pullup_dc at 4 mA).
# The fixed rppd part is the leg at code 0, and each code adds one equal unit
# stripe in parallel, so the conductance is linear in the code.
LEG_ENDS = {
    "tt": (58.61, 42.62),
    "ss": (64.81, 48.00),
    "ff": (52.90, 38.00),
}


class ReplicaError(Exception):
    pass


# ==================================================================
# replica leg
# ==================================================================

def leg_resistance(corner):
    """Replica leg resistance for every code: fixed part in parallel with code units."""
    if corner not in LEG_ENDS:
        raise ReplicaError(f"no leg for corner {corner!r}")
    fixed, full = LEG_ENDS[corner]
    unit = (1 / full - 1 / fixed) / (CODES - 1)
    return [1 / (1 / fixed + code * unit) for code in range(CODES)]


def read_leg(path):
    """Leg resistance per code from lines 'code ohm', every code once, in any order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReplicaError(f"{path}: {error.strerror}") from None
    resistance = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\d+)\s+([-+0-9.eE]+)\s*", line)
        if not match:
            raise ReplicaError(f"{path}: not a line 'code ohm': {line!r}")
        code = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise ReplicaError(f"{path}: not a resistance: {line!r}") from None
        if code >= CODES or code in resistance:
            raise ReplicaError(f"{path}: code {code} out of range or repeated")
        if not value > 0:
            raise ReplicaError(f"{path}: resistance {value} at code {code}")
        resistance[code] = value
    if len(resistance) != CODES:
        raise ReplicaError(f"{path}: {len(resistance)} codes, {CODES} expected")
    return [resistance[code] for code in range(CODES)]


# ==================================================================
# comparator
# ==================================================================

def decisions(resistance, rext, offset=0.0, current=CURRENT):
    """1 while the replica drop exceeds the drop on rext, with the input offset in volts."""
    if not rext > 0:
        raise ReplicaError(f"rext {rext} ohm")
    return [1 if current * (ohm - rext) + offset > 0 else 0 for ohm in resistance]


def write_table(path, table):
    lines = [f"{code} {decision}" for code, decision in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_leg(path, resistance):
    lines = [f"{code} {ohm:.6f}" for code, ohm in enumerate(resistance)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="replica comparator decisions per code")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--corner", default="tt", help="leg from the built-in ends (tt, ss, ff)")
    source.add_argument("--leg", help="leg file of lines 'code ohm'")
    parser.add_argument("--rext", type=float, default=50.0, help="reference, ohm")
    parser.add_argument("--offset", type=float, default=0.0, help="comparator offset, V")
    parser.add_argument("--out", required=True, help="table file of lines 'code decision'")
    parser.add_argument("--leg-out", help="also write the leg as lines 'code ohm'")
    args = parser.parse_args(argv)

    try:
        resistance = read_leg(args.leg) if args.leg else leg_resistance(args.corner)
        write_table(args.out, decisions(resistance, args.rext, args.offset))
        if args.leg_out:
            write_leg(args.leg_out, resistance)
    except ReplicaError as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# reduce_netlist.py  extracted driver made fit for the benches
# ------------------------------------------------------------------
# Magic extracts every finger of a MOS as its own device, which made the
# benches of the drawn driver 30 times slower. Fingers on the same nets with
# the same sizes become one instance with m set to their count, which ngspice
# simulates exactly as the separate fingers.
#
# The extraction also leaves every rppd body as a net of its own that only
# capacitors reach, held by 1e15 ohm to ground, and Newton then fails on the
# nearly singular matrix at ff. That resistor is lowered to 1 Gohm, which at
# 10 MHz is still 60 times the body's 1 fF. Every other line, the wiring
# capacitors included, is copied unchanged.

import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# parameters that follow the drain and the source
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

FLOAT_RESISTOR = re.compile(r"^(Rfloat\d+)\s+(\S+)\s+0\s+(\S+)$")
FLOAT_OHMS     = "1e9"


class NetlistError(ValueError):
    pass


def parse_device(line):
    """Name, nets, model and parameters of an X line of a MOS, or None."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2 or plain[-1].lower() not in MOS_MODELS:
        return None
    if len(plain) != 6 or len(words) != len(plain) + sum("=" in word for word in words):
        raise NetlistError("not a four-terminal MOS line: %s" % line)
    params = {}
    for word in words[len(plain):]:
        key, _, value = word.partition("=")
        if "=" not in word or not key or not value:
            raise NetlistError("bad parameter %r in: %s" % (word, line))
        params[key.lower()] = value
    if any("=" in word for word in words[:len(plain)]):
        raise NetlistError("parameters before the model in: %s" % line)
    name, drain, gate, source, bulk, model = plain
    return name, [drain, gate, source, bulk], model.lower(), params


def canonical(nets, params):
    """Drain and source in a fixed order, with the areas that follow them."""
    drain, gate, source, bulk = nets
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return (drain, gate, source, bulk), params


def float_resistor(line):
    """A floating net's resistor to ground, at FLOAT_OHMS."""
    found = FLOAT_RESISTOR.match(line)
    if not found:
        raise NetlistError("not a floating-net resistor: %s" % line)
    name, net, ohms = found.groups()
    try:
        high = float(ohms) >= float(FLOAT_OHMS)
    except ValueError:
        high = False
    if not high:
        raise NetlistError("floating-net resistor under %s ohm: %s" % (FLOAT_OHMS, line))
    return "%s %s 0 %s" % (name, net, FLOAT_OHMS)


def reduce(lines):
    """Lines of a netlist with identical parallel MOS merged into the first."""
    out = []
    groups = {}
    inside = False
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt: %s" % stripped)
            inside = True
            groups = {}
        elif lower.startswith(".ends"):
            inside = False
        elif inside and stripped.startswith("+"):
            raise NetlistError("continuation lines are not read: %s" % stripped)
        if inside and stripped.startswith("Rfloat"):
            out.append(float_resistor(stripped))
            continue
        device = parse_device(stripped) if inside and stripped[:1] in ("X", "x") else None
        if device is None:
            out.append(line)
            continue
        name, nets, model, params = device
        nets, params = canonical(nets, params)
        count = float(params.pop("m", "1"))
        key = (model, nets, tuple(sorted(params.items())))
        if key in groups:
            groups[key]["count"] += count
            continue
        groups[key] = dict(name=name, nets=nets, model=model, params=params, count=count)
        out.append(groups[key])
    if inside:
        raise NetlistError("no .ends after the last .subckt")
    return [entry if isinstance(entry, str) else render(**entry) for entry in out]


def render(name, nets, model, params, count):
    fields = [name, *nets, model]
    fields += ["%s=%s" % (key, value) for key, value in params.items()]
    fields.append("m=%s" % (int(count) if count == int(count) else repr(count)))
    return " ".join(fields)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: reduce_netlist.py EXTRACTED.spice REDUCED.spice\n")
        return 2
    with open(argv[1]) as source:
        text = source.read()
    if not re.search(r"^\s*\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        sys.stderr.write("reduce_netlist.py: no .subckt in %s\n" % argv[1])
        return 1
    try:
        merged = reduce(text.splitlines())
    except NetlistError as error:
        sys.stderr.write("reduce_netlist.py: %s\n" % error)
        return 1
    with open(argv[2], "w") as target:
        target.write("* reduced by layout/reduce_netlist.py from %s\n" % argv[1])
        target.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

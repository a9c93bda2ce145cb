# ------------------------------------------------------------------
# driver_core.py  drawn output driver from the kit's cells
# ------------------------------------------------------------------
import os

import pya

# ==================================================================
# technology and drawing helpers
# ==================================================================

PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "nsd":       (7, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "mim":       (36, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1":   (126, 0),
    "thickgateox": (44, 0),
    "extblock":    (111, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS   = ["via1", "via2", "via3", "via4", "topvia1"]

# via size, space, enclosure below, enclosure above
CUT_RULES = {
    "via1":    (0.19, 0.29, 0.05, 0.05),
    "via2":    (0.19, 0.29, 0.05, 0.05),
    "via3":    (0.19, 0.29, 0.05, 0.05),
    "via4":    (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
_index = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
_pins = {name: ly.layer(spec[0], 2) for name, spec in LAYERS.items() if name in METALS}
_texts = {name: ly.layer(spec[0], 25) for name, spec in LAYERS.items() if name in METALS}

_fixed = {}


def layer(name):
    return _index[name]


def fixed_cell(name):
    # kit cells that are not PCells (npn13G2 draws clean only from the kit's GDS)
    if name not in _fixed:
        kit = pya.Layout()
        kit.read(PR_GDS)
        cell = ly.create_cell(name)
        cell.copy_tree(kit.cell(name))
        _fixed[name] = cell
    return _fixed[name]


def _span(lo, hi, size, space, margin):
    # centred cut positions in [lo, hi] with a margin at both ends
    room = hi - lo - 2 * margin
    count = int((room + space + 1e-6) // (size + space))
    if count < 1:
        raise ValueError("no room for a cut in %.3f um" % (hi - lo))
    used = count * size + (count - 1) * space
    start = lo + margin + (room - used) / 2
    start = round(start / 0.005) * 0.005
    return [round(start + k * (size + space), 3) for k in range(count)]


class Placed:
    # an instance with its shapes in the parent's coordinates

    def __init__(self, inst):
        self.inst = inst

    @property
    def bbox(self):
        return self.inst.dbbox()

    def boxes(self, name, datatype=0):
        li = ly.layer(LAYERS[name][0], datatype)
        found = []
        it = self.inst.cell.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if not shape.is_text():
                found.append(shape.dbbox().transformed(it.dtrans()).transformed(self.inst.dcplx_trans))
            it.next()
        return sorted(found, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


class Block:
    # one cell of the layout with drawing helpers

    def __init__(self, name):
        self.cell = ly.create_cell(name)

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pcell(self, kind, x, y, rot=0, mirror=False, **params):
        # parameters go as strings, as the kit's PCells expect
        params = {key: (value if isinstance(value, (str, int)) else str(value)) for key, value in params.items()}
        child = ly.create_cell(kind, "SG13_dev", params)
        if child is None:
            raise ValueError("no PCell %s" % kind)
        inst = self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, x, y)))
        return Placed(inst)

    def fixed(self, kind, x, y, rot=0, mirror=False):
        inst = self.cell.insert(pya.DCellInstArray(fixed_cell(kind).cell_index(), pya.DTrans(rot, mirror, x, y)))
        return Placed(inst)

    def place(self, block, x, y, rot=0, mirror=False):
        inst = self.cell.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(rot, mirror, x, y)))
        return Placed(inst)

    def via(self, x1, y1, x2, y2, low="metal1", high="metal2"):
        # metal on every level from low to high over the box, and a cut array between each pair
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            cut = CUTS[level]
            size, space, below, above = CUT_RULES[cut]
            margin = max(below, above)
            for cx in _span(x1, x2, size, space, margin):
                for cy in _span(y1, y2, size, space, margin):
                    self.rect(cut, cx, cy, cx + size, cy + size)

    def contacts(self, x1, y1, x2, y2, metal=True):
        # Cont array over poly or diffusion that already encloses the box by 0.07 um
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        for cx in _span(x1, x2, 0.16, 0.18, 0.05):
            for cy in _span(y1, y2, 0.16, 0.18, 0.05):
                self.rect("cont", cx, cy, cx + 0.16, cy + 0.16)
        if metal:
            self.rect("metal1", x1, y1, x2, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        # port metal with its pin shape and label
        box = self.rect(metal, x1, y1, x2, y2)
        self.cell.shapes(_pins[metal]).insert(box)
        self.cell.shapes(_texts[metal]).insert(pya.DText(net, box.center().x, box.center().y))


# ==================================================================
# shared by the cells
# ==================================================================

VSS_RAIL        = 1.5                            # Metal3, -1.5 to 1.5
VBN_LINE        = 0.5                            # Metal4, -0.5 to 0.5


def um(value):
    return "%gu" % round(value, 3)


def grid_via(block, x1, y1, x2, y2, low="metal1", high="metal2"):
    # Block.via centres its cuts, so the box is trimmed to whole 10 nm to keep them on the 5 nm grid
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    x2 = x1 + int((x2 - x1) * 100 + 1e-6) / 100
    y2 = y1 + int((y2 - y1) * 100 + 1e-6) / 100
    block.via(x1, y1, x2, y2, low, high)


class Half:
    # upper-half coordinates, mirrored about y = 0 for side -1

    def __init__(self, block, side):
        self.block = block
        self.side = side

    def rect(self, name, x1, y1, x2, y2):
        return self.block.rect(name, x1, self.side * y1, x2, self.side * y2)

    def via(self, x1, y1, x2, y2, low="metal1", high="metal2"):
        grid_via(self.block, x1, self.side * y1, x2, self.side * y2, low, high)

    def contacts(self, x1, y1, x2, y2):
        low, high = sorted((self.side * y1, self.side * y2))
        self.block.contacts(x1, low, x2, high)

    def pcell(self, kind, x, y, **params):
        return self.block.pcell(kind, x, self.side * y, mirror=self.side < 0, **params)

    def fixed(self, kind, x, y):
        return self.block.fixed(kind, x, self.side * y, mirror=self.side < 0)


# ==================================================================
# predriver
# ==================================================================

# stage sizes of the schematic
# Resistors are (w, l) in um and a cap is its side in um.
PREDRIVER_STAGES = [
    dict(hbts=1, tail=5,  degeneration=(1, 6.25), series=(1, 0.82), cap=1.83, base=(0.5, 5.56),
         branches=[(0.5, 6.00), (0.5, 2.86), (0.5, 1.30), (0.5, 0.51)], finger=1.9),
    dict(hbts=1, tail=10, degeneration=(1, 0.82), series=(2, 0.82), cap=3.46, base=(0.5, 4.0),
         branches=[(0.5, 2.84), (0.5, 1.28), (0.5, 0.51), (1, 0.51)], finger=3.7),
    dict(hbts=2, tail=15, degeneration=(2, 1.18), series=(2.5, 0.81), cap=10.3, base=(0.5, 5.0),
         branches=[(0.5, 1.82), (0.5, 0.77), (1, 0.77), (2, 0.77)], finger=5.6),
]
FOLLOWER_TAIL   = 4                              # fingers of 10 um
ZERO_CAP        = 4.47                           # cap between the first stage's outputs

# floorplan of the upper half, mirrored below the axis
VCC_RAIL        = 3.0                            # Metal3 along the outer edges
HALF_HEIGHT     = 52.5

TAIL_Y          = 2.6                            # activ bottom of the tails
TAIL_FINGER     = 10.0
TAIL_PITCH      = 1.38                           # finger pitch at l = 1 um
VSS_BUS         = (0.3, 1.3)
EMITTER_BUS     = (TAIL_Y + TAIL_FINGER + 0.3, TAIL_Y + TAIL_FINGER + 1.0)

NPN_PITCH       = 6.7
PAIR_Y          = 16.6
SERIES_Y        = PAIR_Y + 4.8                   # rppd pSD 0.31 um or more from the npn cells (pSD.b)
LOAD_Y          = 26.6

SWITCH_TOP      = HALF_HEIGHT - 8.4              # activ top of the peaking switches
SWITCH_PITCH    = 0.78                           # finger pitch at l = 0.4 um
SWITCH_GAP      = 1.7
SWITCH_ORDER    = [0, 1, 3, 2]                   # bit 3 sits over the load HBT
BAND_Y          = SWITCH_TOP + 1.6               # first peaking-code line, Metal4

CHANNEL_VCC     = (0.5, 3.5)                     # Metal5 strap joining both vcc rails
CHANNEL_CODE    = 4.5                            # first peaking-code riser, Metal5
CODE_PITCH      = 1.2
CHANNEL_END     = 8.6


def code_line(bit):
    low = BAND_Y + bit * 1.0
    return low, low + 0.5


# devices with their local wiring
def draw_tail(half, center, fingers):
    # tail NMOS and its wiring
    width = fingers * TAIL_PITCH + 0.3
    left = center - width / 2
    top = TAIL_Y + TAIL_FINGER
    half.pcell("nmosHV", left, TAIL_Y, w=um(fingers * TAIL_FINGER), l="1u", ng=str(fingers))

    # strips
    for i in range(fingers + 1):
        x = left + i * TAIL_PITCH
        if i % 2 == 0:
            half.rect("metal1", x + 0.07, VSS_BUS[0], x + 0.23, TAIL_Y + 0.5)
            half.via(x, VSS_BUS[0], x + 0.3, VSS_BUS[1], "metal1", "metal2")
        else:
            half.rect("metal1", x + 0.07, top - 0.5, x + 0.23, EMITTER_BUS[1])
            half.via(x, EMITTER_BUS[0], x + 0.3, EMITTER_BUS[1], "metal1", "metal2")
    half.via(left, VSS_BUS[0], left + width, VSS_BUS[1], "metal2", "metal3")
    half.rect("metal2", left, EMITTER_BUS[0], left + width, EMITTER_BUS[1])

    # gate strap and vbn leg
    half.rect("gatpoly", left - 1.02, TAIL_Y - 0.82, left + width - 0.34, TAIL_Y - 0.15)
    half.contacts(left - 0.95, TAIL_Y - 0.75, left - 0.45, TAIL_Y - 0.25)
    half.via(left - 0.95, TAIL_Y - 0.75, left - 0.45, TAIL_Y - 0.25, "metal1", "metal4")
    half.rect("metal4", left - 0.95, 0, left - 0.45, TAIL_Y - 0.25)

    # substrate tap
    half.pcell("ptap1", left + width + 0.6, VSS_BUS[0], w="1u", l="1u")
    half.via(left + width + 0.68, VSS_BUS[0] + 0.08, left + width + 1.52, VSS_BUS[0] + 0.92, "metal1", "metal3")


def draw_tie_riser(half, x, heights):
    # substrate ties on a Metal4 riser from the vss rail
    for y in heights:
        half.pcell("ptap1", x - 0.5, y - 0.5, w="1u", l="1u")
        half.via(x - 0.42, y - 0.42, x + 0.42, y + 0.42, "metal1", "metal4")
    half.rect("metal4", x - 0.25, VBN_LINE + 0.3, x + 0.25, max(heights))
    half.via(x - 0.25, VBN_LINE + 0.3, x + 0.25, VSS_RAIL - 0.1, "metal3", "metal4")


def draw_npns(half, center, count, y):
    xs = [center + (i - (count - 1) / 2) * NPN_PITCH for i in range(count)]
    for x in xs:
        half.fixed("npn13G2", x, y)
    if count > 1:
        half.rect("metal2", xs[0], y - 0.5, xs[-1], y + 0.5)
    return xs


def draw_pair(half, center, count, link_x):
    # pair HBTs and their wiring
    y = PAIR_Y
    xs = draw_npns(half, center, count, y)
    bus = y + (2.4 if count > 1 else 1.9)
    for x in xs:
        half.rect("metal1", x - 0.975, y - 1.7, x + 0.975, y - 1.02)
        half.via(x - 0.9, y - 1.7, x + 0.9, y - 1.21, "metal1", "metal2")
        half.rect("metal1", x - 0.925, y + 1.01, x + 0.925, bus)
        half.via(x - 0.9, y + 1.4, x + 0.9, bus, "metal1", "metal2")
        half.via(x - 0.6, y - 0.5, x + 0.6, y + 0.5, "metal2", "metal3")
        half.rect("metal3", x - 0.9, EMITTER_BUS[0], x + 0.9, y)
        half.via(x - 0.9, EMITTER_BUS[0], x + 0.9, EMITTER_BUS[1], "metal2", "metal3")
    half.rect("metal2", min(link_x, xs[0] - 0.9), y - 1.7, xs[-1] + 0.9, y - 1.21)
    half.rect("metal2", xs[0] - 0.9, y + 1.4, xs[-1] + 0.9, bus)
    return xs


def draw_link(half, x, low, high):
    # riser to the base landing
    half.rect("metal3", x - 0.25, low, x + 0.25, high)
    half.via(x - 0.25, PAIR_Y - 1.7, x + 0.25, PAIR_Y - 1.21, "metal2", "metal3")


def draw_load(half, center, count, series, cap):
    # active-inductor load
    width, length = series
    half.pcell("rppd", center - width / 2, SERIES_Y, w=um(width), l=um(length))
    reach = width / 2 - 0.02
    half.rect("metal1", center - reach, PAIR_Y + 1.4, center + reach, SERIES_Y - 0.13)
    if count > 1:
        half.via(center - reach, PAIR_Y + 1.4, center + reach, PAIR_Y + 2.4, "metal1", "metal2")
    head = SERIES_Y + length
    half.via(center - reach, head + 0.13, center + reach, head + 0.43, "metal1", "metal2")
    half.rect("metal2", center - reach, head + 0.13, center + reach, LOAD_Y)

    # HBT
    y = LOAD_Y
    xs = draw_npns(half, center, count, y)
    base_x = center - cap / 2 - 1.72
    half.rect("metal1", base_x - 0.3, y - 1.26, xs[-1] + 0.975, y - 1.02)
    half.via(base_x - 0.3, y - 1.5, base_x + 0.3, y - 0.9, "metal1", "metal3")
    for x in xs:
        half.rect("metal1", x - 0.925, y + 1.01, x + 0.925, y + 1.9)
        half.via(x - 0.6, y - 0.5, x + 0.6, y + 0.5, "metal2", "metal5")
    if count > 1:
        half.rect("metal1", xs[0], y + 1.01, xs[-1], y + 1.9)
        half.via(center - 2.4, y + 1.01, center + 2.4, y + 1.9, "metal1", "metal3")
    else:
        half.via(center - 0.9, y + 1.4, center + 0.9, y + 1.9, "metal1", "metal3")
    half.rect("metal3", center - 0.6, y + 1.4, center + 0.6, HALF_HEIGHT - VCC_RAIL + 0.5)

    # MIM, top plate out to the base riser
    half.pcell("cmim", center - cap / 2, y - cap / 2, w=um(cap), l=um(cap))
    half.rect("topmetal1", base_x - 0.82, y - 0.82, center + 0.82, y + 0.82)
    half.rect("topvia1", base_x - 0.21, y - 0.21, base_x + 0.21, y + 0.21)
    half.via(base_x - 0.4, y - 0.4, base_x + 0.4, y + 0.4, "metal3", "metal5")
    return base_x


def draw_bank(half, center, stage, base_x):
    # base resistor bank and its switches
    finger = stage["finger"]
    fingers = [1 << bit for bit in range(4)]
    widths = [n * SWITCH_PITCH + 0.3 for n in fingers]
    cursor = 0.0
    lefts = {}
    for bit in SWITCH_ORDER:
        lefts[bit] = cursor
        cursor += widths[bit] + SWITCH_GAP
    shift = center - (lefts[3] + widths[3] / 2)
    lefts = {bit: x + shift for bit, x in lefts.items()}
    first = lefts[SWITCH_ORDER[0]]
    last = lefts[SWITCH_ORDER[-1]] + widths[SWITCH_ORDER[-1]]
    base_center = first - 2.3
    tie_x = last + 1.0

    top = SWITCH_TOP
    bottom = top - finger
    longest = max([stage["base"][1]] + [length for _, length in stage["branches"]])
    foot = bottom - 1.91 - longest

    # resistors
    resistors = [(base_center, stage["base"])]
    for bit in range(4):
        resistors.append((lefts[bit] + widths[bit] / 2, stage["branches"][bit]))
    for x, (width, length) in resistors:
        half.pcell("rppd", x - width / 2, foot, w=um(width), l=um(length))
    x, (width, length) = resistors[0]
    half.rect("metal1", x - 0.23, foot + length + 0.13, x + 0.23, top + 1.3)
    for x, (width, length) in resistors[1:]:
        reach = min(width / 2 - 0.02, 0.3)
        half.rect("metal1", x - reach, foot + length + 0.13, x + reach, bottom - 0.4)
    right = max(x + width / 2 for x, (width, _) in resistors)
    half.rect("metal1", min(base_x, base_center) - 0.3, foot - 0.53, right - 0.02, foot - 0.13)
    half.via(base_x - 0.3, foot - 0.53, base_x + 0.3, foot - 0.13, "metal1", "metal3")
    half.rect("metal3", base_x - 0.3, LOAD_Y - 1.5, base_x + 0.3, foot - 0.13)

    # switches
    for bit in range(4):
        left, width, count = lefts[bit], widths[bit], fingers[bit]
        half.pcell("pmosHV", left, bottom, w=um(count * finger), l="0.4u", ng=str(count))
        for i in range(count + 1):
            x = left + i * SWITCH_PITCH
            if i % 2 == 0:
                half.rect("metal1", x + 0.07, top - 0.3, x + 0.23, top + 1.3)
            else:
                half.rect("metal1", x + 0.07, bottom - 0.8, x + 0.23, bottom + 0.3)
        half.rect("metal1", left + 0.07, bottom - 0.8, left + width - 0.07, bottom - 0.4)

        # gate to its code line
        half.rect("gatpoly", left - 1.02, top + 0.15, left + width - 0.34, top + 0.75)
        half.contacts(left - 0.95, top + 0.22, left - 0.45, top + 0.68)
        half.via(left - 0.95, top + 0.22, left - 0.45, top + 0.68, "metal1", "metal2")
        low, high = code_line(bit)
        half.rect("metal2", left - 0.85, top + 0.22, left - 0.55, high)
        half.via(left - 0.95, low, left - 0.45, high, "metal2", "metal4")

        # sources to the vcc rail
        middle = left + width / 2
        half.via(middle - 0.3, top + 0.9, middle + 0.3, top + 1.3, "metal1", "metal3")
        half.rect("metal3", middle - 0.3, top + 0.9, middle + 0.3, HALF_HEIGHT - VCC_RAIL + 0.5)

    # source line, well tie, well and thick oxide
    half.rect("metal1", base_center - 0.3, top + 0.9, tie_x + 1.0, top + 1.3)
    half.pcell("ntap1", tie_x, top + 0.3, w="1u", l="1u")
    # The tie keeps its own nBuLay 1 um inside the well edge, within the nBuLay the deck generates
    # under a wide well, because a partial overlap leaves slivers under 1 um (NBL.a).
    half.rect("nwell", first - 1.2, bottom - 0.7, tie_x + 2.3, top + 2.6)
    half.rect("thickgateox", first - 1.2, bottom - 0.7, tie_x + 2.3, top + 2.6)


def stage_extent(stage):
    # room left and right of the center line
    tail = stage["tail"] * TAIL_PITCH + 0.3
    npn = 3.35 + (stage["hbts"] - 1) * NPN_PITCH / 2 + 0.3
    left = max(tail / 2 + 4.9, npn, stage["cap"] / 2 + 2.8, 12.9)
    right = max(tail / 2 + 1.9, npn, stage["cap"] / 2 + 0.9, 12.1)
    return left, right


def draw_stage(block, left_edge, stage, feed_x, feed_low, feed_high):
    # one CML stage, both halves
    # The previous output arrives on Metal2 at feed_x, between feed_low and feed_high.
    left, right = stage_extent(stage)
    center = left_edge + left
    tail = stage["tail"] * TAIL_PITCH + 0.3
    link_x = center - tail / 2 - 4.4
    resistor_x = center - tail / 2 - 2.6

    # degeneration across the axis
    width, length = stage["degeneration"]
    block.pcell("rppd", resistor_x - width / 2, -length / 2, w=um(width), l=um(length))

    for side in (1, -1):
        half = Half(block, side)
        draw_tail(half, center, stage["tail"])
        half.via(resistor_x - 0.25, length / 2 + 0.13, resistor_x + 0.25, length / 2 + 0.43, "metal1", "metal2")
        half.rect("metal2", resistor_x - 0.25, length / 2 + 0.13, resistor_x + 0.25, EMITTER_BUS[1])
        half.rect("metal2", resistor_x - 0.25, EMITTER_BUS[0], center, EMITTER_BUS[1])

        # previous output to this pair
        half.rect("metal2", feed_x, feed_low, link_x + 0.25, feed_high)
        draw_link(half, link_x, min(feed_low, PAIR_Y - 1.7), max(feed_high, PAIR_Y - 1.21))
        half.via(link_x - 0.25, feed_low, link_x + 0.25, feed_high, "metal2", "metal3")

        xs = draw_pair(half, center, stage["hbts"], link_x - 0.25)
        base_x = draw_load(half, center, stage["hbts"], stage["series"], stage["cap"])
        draw_bank(half, center, stage, base_x)
        draw_tie_riser(half, xs[-1] + 4.2, [PAIR_Y - 2.1, LOAD_Y - 2.1])
    return dict(center=center, right=center + right, link_x=link_x, output_x=xs[-1] + 0.9)


def draw_followers(block, left_edge):
    # input emitter followers
    tail = FOLLOWER_TAIL * TAIL_PITCH + 0.3
    center = left_edge + max(tail / 2 + 1.2, 3.7)
    y = PAIR_Y
    for side in (1, -1):
        half = Half(block, side)
        draw_tail(half, center, FOLLOWER_TAIL)
        half.fixed("npn13G2", center, y)
        half.rect("metal1", center - 0.975, y - 1.7, center + 0.975, y - 1.02)
        half.via(center - 0.9, y - 1.7, center + 0.9, y - 1.21, "metal1", "metal2")
        half.rect("metal2", 0, y - 1.7, center, y - 1.21)
        half.via(center - 0.6, y - 0.5, center + 0.6, y + 0.5, "metal2", "metal3")
        half.rect("metal3", center - 0.3, EMITTER_BUS[0], center + 0.3, y)
        half.via(center - 0.3, EMITTER_BUS[0], center + 0.3, EMITTER_BUS[1], "metal2", "metal3")
        half.rect("metal1", center - 0.925, y + 1.01, center + 0.925, y + 1.9)
        half.via(center - 0.4, y + 1.4, center + 0.4, y + 1.9, "metal1", "metal3")
        half.rect("metal3", center - 0.3, y + 1.4, center + 0.3, HALF_HEIGHT - VCC_RAIL + 0.5)
        draw_tie_riser(half, center + 4.2, [y - 2.1])
    right = center + max(tail / 2 + 1.9, 3.7)
    return dict(center=center, right=right, output_x=center)


def draw_zero_cap(block, x):
    # 30 fF across the first stage outputs
    # The top plate reaches the lower output (ap) on TopMetal1, the bottom plate the upper one (an) on Metal5.
    half_side = ZERO_CAP / 2
    block.pcell("cmim", x - half_side, -half_side, w=um(ZERO_CAP), l=um(ZERO_CAP))
    riser = PAIR_Y + 1.65
    block.rect("metal5", x - 0.5, 0, x + 0.5, riser + 0.4)
    block.via(x - 0.4, riser - 0.4, x + 0.4, riser + 0.4, "metal3", "metal5")
    block.rect("topmetal1", x - 0.82, -riser - 0.82, x + 0.82, 0)
    block.rect("topvia1", x - 0.21, -riser - 0.21, x + 0.21, -riser + 0.21)
    block.via(x - 0.4, -riser - 0.4, x + 0.4, -riser + 0.4, "metal3", "metal5")


def draw_predriver():
    block = Block("predriver")

    followers = draw_followers(block, CHANNEL_END)
    feed = (followers["output_x"], PAIR_Y - 0.5, PAIR_Y + 0.5)
    stages = []
    edge = followers["right"]
    for stage in PREDRIVER_STAGES:
        placed = draw_stage(block, edge + 0.5, stage, *feed)
        stages.append(placed)
        feed = (placed["output_x"], PAIR_Y + 1.4, PAIR_Y + 1.9)
        edge = placed["right"]
    draw_zero_cap(block, stages[1]["link_x"])
    width = round(edge + 0.5, 2)
    top = HALF_HEIGHT

    # outputs to the right edge
    for side in (1, -1):
        Half(block, side).rect("metal2", feed[0], PAIR_Y + 1.4, width, PAIR_Y + 1.9)

    # rails
    block.rect("metal3", 0, -VSS_RAIL, width, VSS_RAIL)
    block.rect("metal4", 0, -VBN_LINE, width, VBN_LINE)
    for side in (1, -1):
        half = Half(block, side)
        half.rect("metal3", 0, top - VCC_RAIL, width, top)
        half.via(CHANNEL_VCC[0], top - VCC_RAIL, CHANNEL_VCC[1], top, "metal3", "metal5")
        for bit in range(4):
            low, high = code_line(bit)
            x = CHANNEL_CODE + bit * CODE_PITCH
            half.rect("metal4", x - 0.3, low, width - 0.5, high)
            half.via(x - 0.3, low, x + 0.3, high, "metal4", "metal5")
    block.rect("metal5", CHANNEL_VCC[0], -top, CHANNEL_VCC[1], top)

    # peaking-code risers, top edge to the lower code lines
    ports = {}
    for bit in range(4):
        x = CHANNEL_CODE + bit * CODE_PITCH
        low, high = code_line(bit)
        block.rect("metal5", x - 0.3, -high, x + 0.3, top)
        ports["pk%d" % bit] = ("metal5", pya.DBox(x - 0.3, top - 1.0, x + 0.3, top))

    ports["ip"] = ("metal2", pya.DBox(0, PAIR_Y - 1.7, 1.0, PAIR_Y - 1.21))
    ports["in"] = ("metal2", pya.DBox(0, -PAIR_Y + 1.21, 1.0, -PAIR_Y + 1.7))
    ports["on"] = ("metal2", pya.DBox(width - 1.0, PAIR_Y + 1.4, width, PAIR_Y + 1.9))
    ports["op"] = ("metal2", pya.DBox(width - 1.0, -PAIR_Y - 1.9, width, -PAIR_Y - 1.4))
    ports["vcc"] = ("metal3", pya.DBox(0, top - VCC_RAIL, width, top))
    ports["vss"] = ("metal3", pya.DBox(0, -VSS_RAIL, width, VSS_RAIL))
    ports["vbn"] = ("metal4", pya.DBox(0, -VBN_LINE, width, VBN_LINE))
    block.ports = ports
    return block


# ==================================================================
# output stage
# ==================================================================

# npn13G2 cell, relative to the emitter centre
NPN_PITCH_X     = 6.7
NPN_PITCH_Y     = 7.11
NPN_HALF_X      = 3.35
EMITTER_HALF_X  = 0.925
EMITTER_LOW     = -0.785
EMITTER_HIGH    = 0.77
BASE_LOW        = -1.26
BASE_HIGH       = -1.02
COLLECTOR_LOW   = 1.06
NPN_CELLS       = 4

# hv NMOS rows, relative to the row's Activ
FINGER_PITCH    = 1.38
FINGER_WIDTH    = 5.0
STRIP_WIDTH     = 0.3
SOURCE_BAR      = (0.3, 2.2)
DRAIN_BAR       = (2.8, 4.7)
GATE_POLY       = (5.15, 5.61)
TAIL_FINGERS    = 40
TAIL_ROWS       = (1.0, 7.1)
SINK_FINGERS    = 5
SINK_ROW        = 1.0

# rails
OUTPUT_VCC_RAIL = (17.0, 20.0)
INPUT_WIDTH     = 0.6

# cascode base network
MIM_X           = 1.6
MIM_SIZE        = 26.0
MIM_TAP         = (6.0, 8.6)
VCB_SPINE       = (29.6, 31.0)
VCB_STACK_X     = (29.2, 32.0)
BASE_RESISTOR   = (29.8, 12.3)
BASE_LENGTH     = 1.25
SINK_X          = 32.6

# pair and cascode
OUTPUT_PAIR_Y   = 4.5
CASCODE_Y       = OUTPUT_PAIR_Y + NPN_PITCH_Y
RING_WIDTH      = 1.0
RING_LEFT       = 41.5
NPN_X           = RING_LEFT + RING_WIDTH + 1.5 + 0.4 + NPN_HALF_X
DEGENERATION_W  = 8.0
BAR_WIDTH       = 28.0                           # Metal2 bar under every emitter strip
PAIR_CENTER_X   = NPN_X + NPN_PITCH_X * (NPN_CELLS - 1) / 2
RESISTOR_X      = PAIR_CENTER_X - DEGENERATION_W / 2
BAR_X           = PAIR_CENTER_X - BAR_WIDTH / 2
RING_RIGHT      = BAR_X + BAR_WIDTH + 0.68 + RING_WIDTH
STRAP_Y         = (11.2, 15.8)

# tails and right edge
TAIL_SPINE      = (RING_RIGHT + 0.6, RING_RIGHT + 1.8)
TAIL_X          = TAIL_SPINE[1] + 0.9
GATE_SPINE      = TAIL_X + FINGER_PITCH * TAIL_FINGERS + STRIP_WIDTH + 0.6
RIGHT_EDGE      = GATE_SPINE + 1.2


def tap_margin(length):
    # end margin of the Cont column that ptap1 centres along its length
    count = int((length - 0.32) / 0.34 + 1e-6) + 1
    return (length - 0.16 - 0.34 * (count - 1)) / 2


def guard_ring(block, x1, y1, x2, y2):
    # The sides abut the top and bottom pieces, so their end Cont must sit 0.1 um in (Cnt.b).
    if tap_margin(y2 - y1 - 2 * RING_WIDTH) < 0.1:
        raise ValueError("guard ring height %.3f um puts Cont too close at the corners" % (y2 - y1))
    for y in (y1, y2 - RING_WIDTH):
        block.pcell("ptap1", x1, y, w="%gu" % (x2 - x1), l="%gu" % RING_WIDTH)
    for x in (x1, x2 - RING_WIDTH):
        block.pcell("ptap1", x, y1 + RING_WIDTH, w="%gu" % RING_WIDTH, l="%gu" % round(y2 - y1 - 2 * RING_WIDTH, 3))

    # Metal1 over the joints
    inset = 0.08
    block.rect("metal1", x1 + inset, y1 + inset, x2 - inset, y1 + RING_WIDTH - inset)
    block.rect("metal1", x1 + inset, y2 - RING_WIDTH + inset, x2 - inset, y2 - inset)
    block.rect("metal1", x1 + inset, y1 + inset, x1 + RING_WIDTH - inset, y2 - inset)
    block.rect("metal1", x2 - RING_WIDTH + inset, y1 + inset, x2 - inset, y2 - inset)


def nmos_row(half, x0, y0, fingers, drain_from):
    # nmosHV row of 5 um fingers, sources on the even strips
    half.pcell("nmosHV", x0, y0, w="%gu" % (FINGER_WIDTH * fingers), l="1u", ng=fingers)
    width = FINGER_PITCH * fingers + STRIP_WIDTH
    for k in range(fingers + 1):
        x = x0 + FINGER_PITCH * k
        half.rect("metal1", x, y0, x + STRIP_WIDTH, y0 + FINGER_WIDTH)
        low, high = SOURCE_BAR if k % 2 == 0 else DRAIN_BAR
        half.via(x, y0 + low, x + STRIP_WIDTH, y0 + high)

    # source and drain bars
    half.rect("metal2", x0, y0 + SOURCE_BAR[0], x0 + width, y0 + SOURCE_BAR[1])
    half.rect("metal2", drain_from, y0 + DRAIN_BAR[0], x0 + width, y0 + DRAIN_BAR[1])

    # gate strap
    gate_left = x0 + 0.34
    gate_right = x0 + 0.34 + FINGER_PITCH * (fingers - 1) + 1.0
    half.rect("gatpoly", gate_left, y0 + GATE_POLY[0], gate_right, y0 + GATE_POLY[1])
    half.contacts(gate_left + 0.07, y0 + GATE_POLY[0] + 0.07, gate_right - 0.07, y0 + GATE_POLY[1] - 0.07)
    return width, (gate_right - 0.07, y0 + GATE_POLY[0] + 0.07, y0 + GATE_POLY[1] - 0.07)


def draw_hbt_half(half):
    # pair and cascode cells of one side
    centres = [NPN_X + NPN_PITCH_X * i for i in range(NPN_CELLS)]
    left = centres[0] - EMITTER_HALF_X
    right = centres[-1] + EMITTER_HALF_X
    for x in centres:
        half.fixed("npn13G2", x, OUTPUT_PAIR_Y)
        half.fixed("npn13G2", x, CASCODE_Y)

    # pair emitters, down to the degeneration and up to the Metal4 emitter bar
    for x in centres:
        half.rect("metal2", x - EMITTER_HALF_X, 2.0, x + EMITTER_HALF_X, OUTPUT_PAIR_Y + EMITTER_LOW)
        half.via(x - EMITTER_HALF_X, OUTPUT_PAIR_Y + EMITTER_LOW, x + EMITTER_HALF_X, OUTPUT_PAIR_Y + EMITTER_HIGH,
                 "metal2", "metal4")
    half.rect("metal4", left, 1.0, TAIL_SPINE[1], OUTPUT_PAIR_Y + EMITTER_HIGH)

    # pair collectors to cascode emitters
    for x in centres:
        half.via(x - EMITTER_HALF_X, OUTPUT_PAIR_Y + COLLECTOR_LOW, x + EMITTER_HALF_X, OUTPUT_PAIR_Y + 2.0)
        half.via(x - EMITTER_HALF_X, OUTPUT_PAIR_Y + COLLECTOR_LOW, x + EMITTER_HALF_X, CASCODE_Y + EMITTER_HIGH,
                 "metal2", "metal3")
    half.rect("metal3", left, OUTPUT_PAIR_Y + COLLECTOR_LOW, right, CASCODE_Y + EMITTER_HIGH)

    # cascode collectors to the pad strap
    for x in centres:
        half.rect("metal1", x - EMITTER_HALF_X, CASCODE_Y + COLLECTOR_LOW, x + EMITTER_HALF_X, CASCODE_Y + 2.9)
        half.via(x - EMITTER_HALF_X, CASCODE_Y + COLLECTOR_LOW, x + EMITTER_HALF_X, CASCODE_Y + 2.9,
                 "metal1", "metal5")
    half.via(left, CASCODE_Y + COLLECTOR_LOW, right, CASCODE_Y + 2.9, "metal5", "topmetal1")
    strap = half.rect("topmetal1", left, STRAP_Y[0], RIGHT_EDGE, STRAP_Y[1])

    # base lines
    stack_left = RING_LEFT + RING_WIDTH + 0.5
    stack_right = stack_left + 0.6
    for y, high in ((OUTPUT_PAIR_Y, "metal3"), (CASCODE_Y, "metal2")):
        half.rect("metal1", stack_left, y + BASE_LOW, centres[-1] + 0.975, y + BASE_HIGH)
        middle = y + (BASE_LOW + BASE_HIGH) / 2
        half.via(stack_left, middle - 0.3, stack_right, middle + 0.3, "metal1", high)

    # input line and cascode base line
    middle = OUTPUT_PAIR_Y + (BASE_LOW + BASE_HIGH) / 2
    port = half.rect("metal3", 0.0, middle - INPUT_WIDTH / 2, stack_right, middle + INPUT_WIDTH / 2)
    middle = CASCODE_Y + (BASE_LOW + BASE_HIGH) / 2
    half.rect("metal2", VCB_SPINE[0], middle - 0.3, stack_right, middle + 0.3)
    return port, strap


def draw_tail_half(half):
    # split tail of one side: two rows of 40 fingers
    gate_ends = []
    for y0 in TAIL_ROWS:
        width, gate = nmos_row(half, TAIL_X, y0, TAIL_FINGERS, TAIL_SPINE[0])
        gate_ends.append(gate)
    y0 = TAIL_ROWS[1]
    half.via(TAIL_X, y0 + SOURCE_BAR[0], TAIL_X + width, y0 + SOURCE_BAR[1], "metal2", "metal3")

    # drain spine, doubled on Metal4 up to the far row
    half.via(TAIL_SPINE[0], 2.0, TAIL_SPINE[1], TAIL_ROWS[1] + DRAIN_BAR[1], "metal2", "metal4")

    # gate spine down to vbn
    for x, low, high in gate_ends:
        half.rect("metal1", x, low, GATE_SPINE + 0.8, high)
    half.rect("metal1", GATE_SPINE, gate_ends[0][1], GATE_SPINE + 0.8, gate_ends[1][2])
    half.via(GATE_SPINE, gate_ends[0][1] - 0.2, GATE_SPINE + 0.8, gate_ends[0][2] + 0.2, "metal1", "metal4")
    half.rect("metal4", GATE_SPINE, 0.0, GATE_SPINE + 0.8, gate_ends[0][2] + 0.2)


def draw_sink_half(half):
    # half of the cascode base sink
    width, gate = nmos_row(half, SINK_X, SINK_ROW, SINK_FINGERS, VCB_SPINE[0])
    x, low, high = gate
    stack = SINK_X + width + 0.3
    half.rect("metal1", x, low, stack + 0.8, high)
    half.via(stack, low - 0.2, stack + 0.8, high + 0.2, "metal1", "metal4")
    half.rect("metal4", stack, 0.0, stack + 0.8, high + 0.2)


def draw_mim_half(half):
    # vcb tap of the top plate, and the bottom plate up to the vcc rail
    half.rect("topmetal1", MIM_X + MIM_SIZE - 1.6, MIM_TAP[0], VCB_STACK_X[1], MIM_TAP[1])
    half.via(VCB_STACK_X[0], MIM_TAP[0], VCB_STACK_X[1], MIM_TAP[1], "metal2", "topmetal1")
    half.rect("metal5", MIM_X - 0.6, MIM_SIZE / 2, MIM_X + MIM_SIZE + 0.6, OUTPUT_VCC_RAIL[1])
    half.via(MIM_X - 0.6, OUTPUT_VCC_RAIL[0] + 0.2, MIM_X + MIM_SIZE + 0.6, OUTPUT_VCC_RAIL[1] - 0.2, "metal3", "metal5")


def draw_output_stage():
    block = Block("output_stage")
    halves = [Half(block, 1), Half(block, -1)]

    # rails
    block.rect("metal3", 0.0, -VSS_RAIL, RIGHT_EDGE, VSS_RAIL)
    block.rect("metal4", 0.0, -VBN_LINE, GATE_SPINE + 0.8, VBN_LINE)
    for half in halves:
        half.rect("metal3", 0.0, OUTPUT_VCC_RAIL[0], RIGHT_EDGE, OUTPUT_VCC_RAIL[1])

    # pair, cascode and degeneration
    ports = {}
    for half, (input_net, pad_net) in zip(halves, (("ip", "padn"), ("in", "padp"))):
        port, strap = draw_hbt_half(half)
        ports[input_net] = ("metal3", pya.DBox(0.0, port.bottom, 1.0, port.top))
        ports[pad_net] = ("topmetal1", pya.DBox(RIGHT_EDGE - 2.0, strap.bottom, RIGHT_EDGE, strap.top))
    block.pcell("rppd", RESISTOR_X, -0.25, w="%gu" % DEGENERATION_W, l="0.5u", b=0)
    for half in halves:
        half.rect("metal1", RESISTOR_X + 0.02, 0.38, RESISTOR_X + DEGENERATION_W - 0.02, 1.3)
        half.via(RESISTOR_X + 0.1, 0.75, RESISTOR_X + DEGENERATION_W - 0.1, 1.3)
        half.rect("metal2", BAR_X, 0.75, BAR_X + BAR_WIDTH, 2.6)

    # guard ring
    guard_ring(block, RING_LEFT, -CASCODE_Y - 5.12, RING_RIGHT, CASCODE_Y + 5.12)
    for x in (RING_LEFT, RING_RIGHT - RING_WIDTH):
        grid_via(block, x + 0.1, -1.2, x + RING_WIDTH - 0.1, 1.2, "metal1", "metal3")

    # tails
    for half in halves:
        draw_tail_half(half)
    tail_width = FINGER_PITCH * TAIL_FINGERS + STRIP_WIDTH
    block.pcell("ptap1", TAIL_X, -0.5, w="%gu" % tail_width, l="1u")
    block.rect("metal2", TAIL_X, -TAIL_ROWS[0] - SOURCE_BAR[1], TAIL_X + tail_width, TAIL_ROWS[0] + SOURCE_BAR[1])
    grid_via(block, TAIL_X + 0.1, -0.35, TAIL_X + tail_width - 0.1, 0.35)
    grid_via(block, TAIL_X, -TAIL_ROWS[0] - SOURCE_BAR[1], TAIL_X + tail_width, TAIL_ROWS[0] + SOURCE_BAR[1],
             "metal2", "metal3")
    plane = TAIL_ROWS[1] + SOURCE_BAR[1] + 0.1
    block.rect("metal3", TAIL_X, -plane, TAIL_X + tail_width, plane)
    block.rect("thickgateox", TAIL_X - 0.5, -12.9, TAIL_X + tail_width + 0.5, 12.9)

    # cascode base sink and its taps
    for half in halves:
        draw_sink_half(half)
    sink_width = FINGER_PITCH * SINK_FINGERS + STRIP_WIDTH
    block.pcell("ptap1", SINK_X, -0.5, w="%gu" % sink_width, l="1u")
    block.rect("metal2", SINK_X, -SINK_ROW - SOURCE_BAR[1], SINK_X + sink_width, SINK_ROW + SOURCE_BAR[1])
    grid_via(block, SINK_X + 0.1, -0.35, SINK_X + sink_width - 0.1, 0.35)
    grid_via(block, SINK_X, -VSS_RAIL + 0.1, SINK_X + sink_width, VSS_RAIL - 0.1, "metal2", "metal3")
    block.rect("thickgateox", SINK_X - 0.5, -7.0, SINK_X + sink_width + 0.5, 7.0)

    # vcb spine, base resistor and MIM
    block.rect("metal2", VCB_SPINE[0], -CASCODE_Y + 0.84, VCB_SPINE[1], BASE_RESISTOR[1] - 0.13)
    x, y = BASE_RESISTOR
    block.pcell("rppd", x, y, w="1u", l="%gu" % BASE_LENGTH, b=0)
    grid_via(block, x, y - 0.8, x + 1.0, y - 0.13)
    grid_via(block, x, y + BASE_LENGTH + 0.13, x + 1.0, y + BASE_LENGTH + 1.2, "metal1", "metal3")
    block.rect("metal3", x, y + BASE_LENGTH + 0.43, x + 1.0, OUTPUT_VCC_RAIL[0])
    block.pcell("cmim", MIM_X, -MIM_SIZE / 2, w="%gu" % MIM_SIZE, l="%gu" % MIM_SIZE)
    for half in halves:
        draw_mim_half(half)

    # ports on the left edge
    ports["vss"] = ("metal3", pya.DBox(0.0, -VSS_RAIL, 1.0, VSS_RAIL))
    ports["vbn"] = ("metal4", pya.DBox(0.0, -VBN_LINE, 1.0, VBN_LINE))
    ports["vcc"] = ("metal3", pya.DBox(0.0, OUTPUT_VCC_RAIL[0], RIGHT_EDGE, OUTPUT_VCC_RAIL[1]))
    block.ports = ports
    return block


# ==================================================================
# pull-up leg
# ==================================================================

# switch units
PULLUP_UNIT_WIDTH      = 6.0       # um of gate width per unit
PULLUP_UNIT_FINGERS    = 20
PULLUP_GATE_LENGTH     = "0.4u"
PULLUP_FINGER_PITCH    = 0.78

# switch rows, one pair on each ntap strip, as (lower row, upper row)
# A segment is (group, units, first finger slot).
PULLUP_PAIRS = [
    ([(4, 4, 0)], [(4, 4, 0)]),
    ([(4, 4, 0)], [(4, 4, 0)]),
    ([(3, 4, 0)], [(3, 4, 0)]),
    ([(2, 4, 0)], [(1, 2, 0), (0, 1, 42)]),
]
PULLUP_PAIR_PITCH      = 3.86
PULLUP_ACTIVE_OFFSET   = 1.0       # ntap centre to switch Activ
PULLUP_ROW_START       = 2.2
PULLUP_ROW_CLEARANCE   = 2.6       # node bars to the first ntap centre
PULLUP_TAP_LENGTH      = 62.7
PULLUP_WELL_MARGIN     = 0.7
PULLUP_STACK_OFFSET    = 1.3       # gate via stack, left of its segment
PULLUP_STACK_WIDTH     = 0.7
PULLUP_CUT_HALF        = 0.145     # half of a one-cut via box

# resistor stripes
PULLUP_FIXED_COUNT     = 20
PULLUP_FIXED_WIDTH     = 1.0
PULLUP_FIXED_LENGTH    = 4.29
PULLUP_FIXED_PITCH     = 1.4
PULLUP_STRIPE_WIDTH    = 0.5
PULLUP_STRIPE_LENGTH   = 7.75
PULLUP_STRIPE_PITCH    = 0.9       # SalBlocks abut
PULLUP_STRIPE_START    = 31.0
PULLUP_STRIPE_ORDER    = [1, 2, 0, 3, 4]
PULLUP_STRIPE_BOTTOM   = 4.0       # body start, ends over the pad bus
PULLUP_LANDING_HEIGHT  = 0.9       # via stack under a stripe end, two cuts high

# rails and ports
PULLUP_PAD_HEIGHT      = 4.0
PULLUP_RAIL_HEIGHT     = 3.0
PULLUP_PORT_WIDTH      = 0.6
PULLUP_PORT_HEIGHT     = 0.5
PULLUP_FIXED_STRAPS    = [(2.6, 6.0), (8.0, 11.4), (13.4, 16.8), (18.8, 22.2), (24.2, 27.6)]
PULLUP_ARRAY_STRAPS    = []


def pullup_implants(block, first, last):
    # pSD and EXTBlock go over a whole stripe array, so the narrow gaps between stripes leave no notch
    box = pya.DBox(first.left, first.bottom, last.right, last.top)
    block.rect("psd", box.left, box.bottom, box.right, box.top)
    block.rect("extblock", box.left, box.bottom, box.right, box.top)


def pullup_heads(placed):
    # Metal1 ends of an rppd, bottom first
    return sorted(placed.boxes("metal1"), key=lambda box: box.bottom)


def pullup_row(block, y_centre, side, segments):
    # one row of switches beside an ntap strip, side +1 above it and -1 below
    def span(near, far):
        return sorted((y_centre + side * near, y_centre + side * far))

    active = PULLUP_ACTIVE_OFFSET
    finger = PULLUP_UNIT_WIDTH / PULLUP_UNIT_FINGERS
    far = active + finger
    half = PULLUP_CUT_HALF
    drawn = []
    for group, units, slot in segments:
        x = PULLUP_ROW_START + slot * PULLUP_FINGER_PITCH
        placed = block.pcell("pmosHV", x, y_centre + side * active, mirror=side < 0,
                             w="%gu" % (units * PULLUP_UNIT_WIDTH), l=PULLUP_GATE_LENGTH,
                             ng=str(units * PULLUP_UNIT_FINGERS))

        # sources to the tap, drains to the node bus
        drains = []
        for k, cont in enumerate(placed.boxes("cont")):
            centre = cont.center().x
            if k % 2 == 0:
                block.rect("metal1", centre - half, y_centre, centre + half, y_centre + side * far)
            else:
                low, high = span(active - 0.01, far + 0.01)
                block.via(centre - half, low, centre + half, high, "metal1", "metal2")
                drains.append(centre)
        low, high = span(active - 0.05, far + 0.05)
        bus = block.rect("metal2", drains[0] - half, low, drains[-1] + half, high)

        # gate strap beyond the poly end caps, and its via stack
        gates = [gate.center().x for gate in placed.boxes("gatpoly")]
        low, high = span(far + 0.18, far + 0.48)
        block.rect("gatpoly", gates[0] - 0.2, low, gates[-1] + 0.2, high)
        stack = pya.DBox(x - PULLUP_STACK_OFFSET, low, x - PULLUP_STACK_OFFSET + PULLUP_STACK_WIDTH, high)
        low, high = span(far + 0.2, far + 0.46)
        for centre in gates:
            block.contacts(centre - 0.13, low, centre + 0.13, high, metal=False)
        block.rect("metal1", stack.left, low, gates[-1] + 0.13, high)
        block.via(stack.left, stack.bottom, stack.right, stack.top, "metal1", "metal4")
        drawn.append((group, slot, bus, stack))
    return drawn


def draw_pullup():
    block = Block("pullup")
    ports = {}

    # fixed stripes
    fixed_heads = []
    fixed_boxes = []
    for i in range(PULLUP_FIXED_COUNT):
        placed = block.pcell("rppd", PULLUP_ROW_START + i * PULLUP_FIXED_PITCH, PULLUP_STRIPE_BOTTOM,
                             w="%gu" % PULLUP_FIXED_WIDTH, l="%gu" % PULLUP_FIXED_LENGTH)
        fixed_heads.append(pullup_heads(placed))
        fixed_boxes.append(placed.bbox)
    pullup_implants(block, fixed_boxes[0], fixed_boxes[-1])

    # switched stripes
    unit_heads = []
    unit_boxes = []
    position = PULLUP_STRIPE_START
    for group in PULLUP_STRIPE_ORDER:
        for i in range(2 ** group):
            placed = block.pcell("rppd", position, PULLUP_STRIPE_BOTTOM,
                                 w="%gu" % PULLUP_STRIPE_WIDTH, l="%gu" % PULLUP_STRIPE_LENGTH)
            unit_heads.append((group, pullup_heads(placed)))
            unit_boxes.append(placed.bbox)
            position += PULLUP_STRIPE_PITCH
    pullup_implants(block, unit_boxes[0], unit_boxes[-1])

    # pad bus
    # Each stripe end gets its own via stack rather than bars on Metal2 to Metal4, to keep the pad node small.
    width = PULLUP_ROW_START + PULLUP_TAP_LENGTH + 0.8
    for head in [heads[0] for heads in fixed_heads] + [heads[0] for _, heads in unit_heads]:
        block.via(head.left, head.top - PULLUP_LANDING_HEIGHT, head.right, head.top, "metal1", "metal5")
    ports["pad"] = ("metal5", block.rect("metal5", 0, 0, width, PULLUP_PAD_HEIGHT))

    # fixed stripe tops
    tops = [heads[1] for heads in fixed_heads]
    for head in tops:
        block.via(head.left, head.bottom, head.right, head.top, "metal1", "metal2")
    fixed_bar = block.rect("metal2", tops[0].left, tops[0].bottom, tops[-1].right, tops[0].top + 0.3)

    # group node bars
    node_bars = {}
    for group in PULLUP_STRIPE_ORDER:
        heads = [heads[1] for member, heads in unit_heads if member == group]
        for head in heads:
            block.via(head.left, head.bottom, head.right, head.top, "metal1", "metal2")
        node_bars[group] = block.rect("metal2", heads[0].left - 0.1, heads[0].bottom,
                                      heads[-1].right + 0.1, heads[0].top + 0.3)

    # switch pairs
    first = max(bar.top for bar in node_bars.values()) + PULLUP_ROW_CLEARANCE
    centres = [first + n * PULLUP_PAIR_PITCH for n in range(len(PULLUP_PAIRS))]
    stacks = {}
    buses = {}
    for centre, (lower, upper) in zip(centres, PULLUP_PAIRS):
        block.pcell("ntap1", PULLUP_ROW_START + PULLUP_TAP_LENGTH, centre - 0.5, rot=1,
                    w="1u", l="%gu" % PULLUP_TAP_LENGTH)
        block.via(PULLUP_ROW_START, centre - 0.3, PULLUP_ROW_START + PULLUP_TAP_LENGTH, centre + 0.3,
                  "metal1", "metal2")
        for side, segments in ((-1, lower), (1, upper)):
            for group, slot, bus, stack in pullup_row(block, centre, side, segments):
                stacks.setdefault(group, []).append((slot, stack, side, centre))
                buses.setdefault(group, []).append(bus)

    # well and thick oxide
    reach = PULLUP_ACTIVE_OFFSET + PULLUP_UNIT_WIDTH / PULLUP_UNIT_FINGERS + PULLUP_WELL_MARGIN
    well = pya.DBox(PULLUP_ROW_START - PULLUP_WELL_MARGIN, centres[0] - reach,
                    PULLUP_ROW_START + PULLUP_TAP_LENGTH + PULLUP_WELL_MARGIN, centres[-1] + reach)
    block.rect("nwell", well.left, well.bottom, well.right, well.top)
    block.rect("thickgateox", well.left, well.bottom, well.right, well.top)

    # vcc rail and straps
    rail = block.rect("metal3", 0, well.top, width, well.top + PULLUP_RAIL_HEIGHT)
    ports["vcc"] = ("metal3", rail)
    for left, right in PULLUP_FIXED_STRAPS:
        block.via(left, fixed_bar.bottom, right, fixed_bar.top, "metal2", "metal3")
        block.rect("metal3", left, fixed_bar.bottom, right, rail.bottom)
    for left, right in PULLUP_ARRAY_STRAPS:
        block.rect("metal3", left, centres[0] - 0.3, right, rail.bottom)
    for centre in centres:
        for left, right in PULLUP_FIXED_STRAPS + PULLUP_ARRAY_STRAPS:
            block.via(left, centre - 0.25, right, centre + 0.25, "metal2", "metal3")

    # group nodes up to their rows
    for group, bar in node_bars.items():
        x = bar.center().x
        for bus in buses[group]:
            assert bus.left + 0.3 < x < bus.right - 0.3, "group %d misses its row" % group
            block.via(x - 0.3, bus.bottom + 0.05, x + 0.3, bus.top - 0.05, "metal2", "metal3")
        block.via(x - 0.3, bar.bottom, x + 0.3, bar.top, "metal2", "metal3")
        block.rect("metal3", x - 0.3, bar.bottom, x + 0.3, max(bus.top for bus in buses[group]) - 0.05)

    # gates to the left edge
    for group, found in stacks.items():
        edges = []
        for slot, stack, side, centre in found:
            if slot == 0:
                block.rect("metal4", 0, stack.bottom, stack.right, stack.top)
                edges += [stack.bottom, stack.top]
            else:
                # a segment further along its row takes a lane over the Activ
                low, high = sorted((centre + side * 0.7, centre + side * 1.2))
                block.rect("metal4", 0, low, stack.right, high)
                block.rect("metal4", stack.left, min(low, stack.bottom), stack.right, max(high, stack.top))
                edges += [low, high]
        low, high = min(edges), max(max(edges), min(edges) + PULLUP_PORT_HEIGHT)
        ports["cb%d" % group] = ("metal4", block.rect("metal4", 0, low, PULLUP_PORT_WIDTH, high))

    block.ports = ports
    return block


# ==================================================================
# driver core
# ==================================================================

# Between the predriver and the output stage: the op and on jogs, then the
# vcc riser that joins the output stage's rails to the outer ones.
JOG_X           = 0.5                            # from the predriver's right edge
JOG_WIDTH       = 0.6
RISER_X         = (1.5, 3.7)
LEG_BOTTOM      = 20.84                          # leg vcc rail on the outer vcc rail
CODE_X          = 0.6                            # first code line, right of the legs
CODE_PITCH_X    = 1.1
CODE_WIDTH      = 0.5
EDGE_MARGIN     = 0.5


def draw_driver_core():
    core = Block("driver_core")
    predriver = draw_predriver()
    stage = draw_output_stage()
    leg = draw_pullup()

    # placement
    # The output stage is mirrored so that its ip meets the predriver's op in
    # the lower half without a crossing.
    pre_width = predriver.ports["vss"][1].right
    stage_x = pre_width + RISER_X[1]
    stage_width = stage.ports["vcc"][1].right
    right = stage_x + stage_width
    core.place(predriver, 0, 0)
    core.place(stage, stage_x, 0, mirror=True)
    leg_width = leg.ports["pad"][1].right
    core.place(leg, right, LEG_BOTTOM, rot=2, mirror=True)
    core.place(leg, right, -LEG_BOTTOM, rot=2)
    top = predriver.ports["vcc"][1].top

    def staged(net):
        metal, box = stage.ports[net]
        return metal, pya.DBox(stage_x + box.left, -box.top, stage_x + box.right, -box.bottom)

    # predriver outputs to the output stage inputs
    jog = pre_width + JOG_X
    for source, target in (("on", "in"), ("op", "ip")):
        out_box = predriver.ports[source][1]
        in_box = staged(target)[1]
        half = Half(core, 1 if in_box.center().y > 0 else -1)
        out_low, out_high = sorted((abs(out_box.bottom), abs(out_box.top)))
        in_low, in_high = sorted((abs(in_box.bottom), abs(in_box.top)))
        half.rect("metal2", out_box.left, out_low, jog + JOG_WIDTH, out_high)
        half.via(jog, out_low, jog + JOG_WIDTH, out_high, "metal2", "metal3")
        half.rect("metal3", jog, in_low, jog + JOG_WIDTH, out_high)
        half.rect("metal3", jog, in_low, stage_x + 1.0, in_high)

    # vss and vbn along the axis
    core.rect("metal3", pre_width - 1.0, -VSS_RAIL, stage_x + 1.0, VSS_RAIL)
    core.rect("metal4", pre_width - 1.0, -VBN_LINE, stage_x + 1.0, VBN_LINE)

    # vcc: outer rails over the whole core, risers down to the output stage
    rail_low = top - VCC_RAIL
    stage_rail = staged("vcc")[1]
    for side in (1, -1):
        half = Half(core, side)
        half.rect("metal3", pre_width - 1.0, rail_low, right, top)
        half.rect("metal3", pre_width + RISER_X[0], abs(stage_rail.top), stage_x + 1.0, top)

    # pad straps up to the legs
    edge = right + CODE_X + 4 * CODE_PITCH_X + CODE_WIDTH + EDGE_MARGIN
    pads = {}
    for net in ("padp", "padn"):
        strap = staged(net)[1]
        half = Half(core, 1 if strap.center().y > 0 else -1)
        low, high = sorted((abs(strap.bottom), abs(strap.top)))
        half.rect("topmetal1", right - leg_width, low, right, LEG_BOTTOM + PULLUP_PAD_HEIGHT)
        half.via(right - leg_width, LEG_BOTTOM, right, LEG_BOTTOM + PULLUP_PAD_HEIGHT, "metal5", "topmetal1")
        half.rect("topmetal1", right - 2.0, low, edge, high)
        pads[net] = pya.DBox(edge - 2.0, half.side * low, edge, half.side * high)

    # calibration code lines from the upper leg to the lower one
    codes = {}
    for bit in range(5):
        stub = leg.ports["cb%d" % bit][1]
        x = right + CODE_X + bit * CODE_PITCH_X
        reach = LEG_BOTTOM + stub.top
        core.rect("metal3", x, -reach, x + CODE_WIDTH, reach)
        for side in (1, -1):
            half = Half(core, side)
            half.rect("metal4", right - 0.6, LEG_BOTTOM + stub.bottom, x + CODE_WIDTH, LEG_BOTTOM + stub.top)
            half.via(x, LEG_BOTTOM + stub.bottom, x + CODE_WIDTH, LEG_BOTTOM + stub.top, "metal3", "metal4")
        codes["cb%d" % bit] = pya.DBox(x, -1.0, x + CODE_WIDTH, 1.0)

    # ports
    ports = {net: predriver.ports[net] for net in ("ip", "in", "pk0", "pk1", "pk2", "pk3")}
    ports["vss"] = ("metal3", pya.DBox(0, -VSS_RAIL, 1.0, VSS_RAIL))
    ports["vbn"] = ("metal4", pya.DBox(0, -VBN_LINE, 1.0, VBN_LINE))
    ports["vcc"] = ("metal3", pya.DBox(right - 2.0, rail_low, right, top))
    for net, box in pads.items():
        ports[net] = ("topmetal1", box)
    for net, box in codes.items():
        ports[net] = ("metal3", box)
    for net, (metal, box) in ports.items():
        core.pin(metal, net, box.left, box.bottom, box.right, box.top)
    return core


# ==================================================================
# run
# ==================================================================

# klayout -zz -rd gds=PATH [-rd png=PATH] -r layout/driver_core.py
def plot(layout_path, image_path, box):
    view = pya.LayoutView()
    view.load_layout(layout_path, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0)}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) not in shown:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(image_path, 1200, int(1200 * box.height() / box.width()))


gds = globals().get("gds", "build/layout/driver_core.gds")
top_cell = draw_driver_core()
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
ly.write(gds)
print("driver_core: %.2f x %.2f um, written to %s" % (top_cell.cell.dbbox().width(), top_cell.cell.dbbox().height(), gds))
if "png" in globals():
    plot(gds, png, top_cell.cell.dbbox())

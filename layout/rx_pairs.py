# ----------------------------------------------------------------------------
# rx_pairs.py : TIA and CTLE pairs drawn from the kit's PCells
# ----------------------------------------------------------------------------

import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Transistors as w, l and fingers, resistors and capacitors as w and l, all in
# um and named after the main device. The replica copies each of them.
SIZES = {
    "xm1n":  (10.4, 0.13, 4),
    "xm1p":  (20.8, 0.13, 4),
    "xm2n":  (6.4,  0.13, 2),
    "xm2p":  (12.8, 0.13, 2),
    "xm2dn": (2.8,  0.13, 2),
    "xm2dp": (5.6,  0.13, 2),
    "xm3n":  (4.2,  0.13, 2),
    "xm3p":  (8.4,  0.13, 2),
    "xm3dn": (4.1,  0.13, 2),
    "xm3dp": (8.2,  0.13, 2),
    "xrf2m": (0.57, 7.0),
    "xrfm":  (0.5,  10.3),
    "xcdum": (4.07, 4.07),
    "xcfm":  (1.36, 3.0),
    "xrfil": (20.0, 0.58),
    "xcdec": (1000.0, 2.0, 100),
    "xmn":   (5.8,  0.13, 4),
    "xmp":   (11.6, 0.13, 4),
    "xmln":  (5.2,  0.13, 4),
    "xmlp":  (31.2, 0.13, 8),
    "xrmn":  (1.0,  2.92),
    "xrmln": (1.0,  2.21),
    "xcmn":  (8.25, 8.25),
}

DECOUPLING_ROWS = 4

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

DRAWN = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "EXTBlock":  (111, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# PCell fingers sit 0.51 um apart. Islands of a row and the rows themselves
# stand further apart than the 0.21 um of diffusion spacing, because the
# Metal1 strips facing each other across a gap couple about 0.1 fF per um.
PITCH = 0.51
GAP = 0.6
WIRE = 0.2


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

class Block:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    # A DTrans of two whole numbers is read as a rotation and a mirror flag,
    # so offsets are always passed as vectors.
    def place(self, pcell, x, y, turn=db.DTrans.R0, **params):
        params = {key: f"{value:.3f}u" if isinstance(value, float) else value for key, value in params.items()}
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, y))))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*DRAWN[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, _ = DRAWN[layer]
        shapes = self.top.shapes(self.layout.layer(number, 25))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Stack from metal low to metal high, with a landing patch on a strip. The
    # pads meet the minimum metal area; a via inside a wire goes without them.
    def via(self, x, y, low, high, pads=True):
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.19)
        if pads:
            for level in range(max(low, 2), high + 1):
                self.square(METALS[level - 1], x, y, 0.38)
        if low == 1:
            self.rect("Metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)

    def wire(self, layer, *points, width=WIRE):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2
            self.rect(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                      max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


# ----------------------------------------------------------------------------
# Matched row of main (A) and replica (B) fingers
# ----------------------------------------------------------------------------

# Islands are lists of strip roles: D or S with the letter of the finger, and
# R for the rail strips of a dummy finger. A row holds one or more devices,
# with a dummy finger between two devices and at each end. It is centred on
# y = 0, and all wiring of A is drawn above it and that of B below it as its
# mirror image, because the supply rejection needs main and replica to see the
# same parasitics.
DUMMY = ["R", "R"]
SHARED = {
    4: [["DA", "S", "DB", "S", "DA"], ["DB", "S", "DA", "S", "DB"]],
    2: [["DA", "S", "DB"], ["DA", "S", "DB"]],
}


def island_width(roles):
    return 0.3 + PITCH * (len(roles) - 1)


class Row:

    # devices in order of increasing x
    def __init__(self, block, model, names, left, islands=SHARED):
        self.block = block
        self.strips, self.gates, self.dummies = [], [], []
        self.edge = {}
        fingers = [SIZES[name][0] / SIZES[name][2] for name in names]
        x = left
        for index, name in enumerate(names):
            finger = fingers[index]
            self.edge[name] = finger / 2
            x = self.dummy(model, x, max(fingers[max(index - 1, 0):index + 1]))
            for roles in islands[SIZES[name][2]]:
                count = len(roles) - 1
                block.place(model, x, -finger / 2, w=finger * count, l="0.13u", ng=str(count))
                self.strips += [(x + 0.15 + PITCH * k, name, role) for k, role in enumerate(roles)]
                for k in range(count):
                    letter = (roles[k] + roles[k + 1]).strip("DSR")[0]
                    self.gates.append((x + 0.405 + PITCH * k, name, letter))
                x += island_width(roles) + GAP
        x = self.dummy(model, x, fingers[-1])
        self.left, self.right = left, x - GAP
        if model == "pmos":
            height = max(fingers) / 2 + 0.3
            block.rect("pSD", left - 0.18, -height, self.right + 0.18, height)

    def dummy(self, model, x, finger):
        self.block.place(model, x, -finger / 2, w=finger, l="0.13u", ng="1")
        self.strips += [(x + 0.15, None, "R"), (x + 0.15 + PITCH, None, "R")]
        self.dummies.append((x, finger / 2))
        return x + island_width(DUMMY) + GAP

    # Gap between a device and the dummy that follows it towards the next
    # device, where a line can rise clear of both sets of strips.
    def beside(self, first, second):
        a = [x for x, device, _ in self.strips if device == first]
        b = [x for x, device, _ in self.strips if device == second]
        step = (0.3 + GAP) / 2
        return max(a) + step if max(a) < min(b) else min(a) - step

    def half_height(self):
        return max(self.edge.values())

    def xs(self, name, role):
        return [x for x, device, strip in self.strips if device == name and strip == role]

    def gate_xs(self, name, letter):
        return [x for x, device, gate in self.gates if device == name and gate == letter]

    # Rail on Metal5 along the centre line, where it couples least to the
    # drain strips it crosses; dummy gates tied at both edges.
    def rail(self, sources=True):
        if sources:
            for x, device, role in self.strips:
                if role == "S":
                    self.block.via(x, 0.0, 1, 5)
        for x, edge in self.dummies:
            for strip in (x + 0.15, x + 0.15 + PITCH):
                self.block.via(strip, 0.0, 1, 5, pads=False)
            for layer in ("Metal2", "Metal3", "Metal4"):
                self.block.rect(layer, x - 0.04, -0.19, x + 0.85, 0.19)
            tie_dummy(self.block, x, edge)
        self.block.wire("Metal5", (self.strips[0][0], 0.0), (self.strips[-1][0], 0.0), width=0.3)

    # drains of one letter of some devices on a Metal2 bus inside the diffusion
    def bus(self, names, letter, height):
        sign = +1 if letter == "A" else -1
        xs = [x for name in names for x in self.xs(name, "D" + letter)]
        for x in xs:
            self.block.via(x, sign * height, 1, 2, pads=False)
        self.block.wire("Metal2", (min(xs) - 0.1, sign * height), (max(xs) + 0.1, sign * height))
        return min(xs), max(xs)

    # Gates of one letter on a Metal1 strap beyond the diffusion, on the side
    # of the centre line given by sign; returns the strap's height and gates.
    def strap(self, name, letter, sign):
        edge = self.edge[name]
        y = sign * (edge + 0.54)
        xs = self.gate_xs(name, letter)
        for x in xs:
            self.pad(x, edge, sign)
        self.block.rect("Metal1", min(xs) - 0.15, y - 0.13, max(xs) + 0.15, y + 0.13)
        return y, xs

    # Each gate of a diode-connected device is tied to the drain strip beside
    # it, and the drains are joined on Metal2 over these ties, beyond the
    # diffusion, where the bus crosses no strip and stays clear of the other
    # letter's bus.
    def diode(self, name, letter):
        sign = +1 if letter == "A" else -1
        edge = self.edge[name]
        y = sign * (edge + 0.54)
        xs = []
        for x in self.gate_xs(name, letter):
            drain = min(self.xs(name, "D" + letter), key=lambda strip: abs(strip - x))
            self.pad(x, edge, sign)
            self.block.rect("Metal1", min(x, drain) - 0.08, y - 0.13, max(x, drain) + 0.08, y + 0.13)
            self.block.rect("Metal1", drain - 0.08, sign * (edge - 0.1), drain + 0.08, y + sign * 0.13)
            xs.append(round((x + drain) / 0.01) * 0.005)
            self.block.square("Via1", xs[-1], y, 0.19)
        self.block.wire("Metal2", (min(xs) - 0.1, y), (max(xs) + 0.1, y))
        return min(xs), max(xs), y

    def pad(self, x, edge, sign):
        y = sign * (edge + 0.54)
        self.block.rect("GatPoly", x - 0.065, sign * (edge + 0.18), x + 0.065, y)
        self.block.rect("GatPoly", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
        self.block.square("Cont", x, y, 0.16)


def tie_dummy(block, x, edge):
    for sign in (+1, -1):
        y = sign * edge
        block.rect("GatPoly", x + 0.255, y + sign * 0.18, x + 0.555, y + sign * 0.54)
        block.square("Cont", x + 0.405, y + sign * 0.36, 0.16)
        block.rect("Metal1", x + 0.07, y - sign * 0.1, x + 0.23, y + sign * 0.49)
        block.rect("Metal1", x + 0.58, y - sign * 0.1, x + 0.74, y + sign * 0.49)
        block.rect("Metal1", x + 0.07, y + sign * 0.23, x + 0.74, y + sign * 0.49)


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

# Vertical rppd stripe whose head at the end `sign` sits at height y; returns
# the height of the other head.
def stripe(block, name, x, y, sign):
    width, length = SIZES[name]
    bottom = y - 0.28 - length if sign > 0 else y + 0.28
    block.place("rppd", x - width / 2, bottom, w=width, l=length, b="0")
    return y - sign * (length + 0.56)


# Horizontal rppd stripe centred on height y, with the head on its near end at
# x and its body running in direction away; returns the far head's x.
def lying(block, name, x, y, away):
    width, length = SIZES[name]
    if away < 0:
        block.place("rppd", x - 0.28, y - width / 2, turn=db.DTrans.R90, w=width, l=length, b="0")
    else:
        block.place("rppd", x + 0.28, y + width / 2, turn=db.DTrans.R270, w=width, l=length, b="0")
    return x + away * (length + 0.56)


# Implant and extraction blocks of a group of stripes are drawn whole, because
# the stripes' own ones leave notches under 0.31 um where their ends differ.
def cover(block, x1, y1, x2, y2):
    for layer in ("pSD", "EXTBlock"):
        block.rect(layer, x1, y1, x2, y2)


# Top-plate landing: TopVia1 onto a Metal5 pad, stacked down to metal low
def landing(block, x, y, low):
    block.square("TopVia1", x, y, 0.42)
    block.square("Metal5", x, y, 0.62)
    block.via(x, y, low, 5)


# MIM with both plates brought to Metal4 pads. The capacitor lies above its
# landing at (x, y) for rise +1 and below it for -1.
def mim(block, name, x, y, rise, side, tab=0.5):
    size = SIZES[name][0]
    near = y + rise * 1.31
    low = min(near, near + rise * size)
    block.place("cmim", x - size / 2, low, w=size, l=size)
    block.rect("TopMetal1", x - 0.82, y - rise * 0.82, x + 0.82, near + rise * 0.6)
    landing(block, x, y, 4)
    tab_x, tab_y = x + side * (size / 2 + 1.2), round((low + tab * size) / 0.005) * 0.005
    block.rect("Metal5", tab_x + 0.3 * side, tab_y - 0.3, x, tab_y + 0.3)
    block.via(tab_x, tab_y, 4, 5)
    return tab_x, tab_y


# ----------------------------------------------------------------------------
# TIA pair
# ----------------------------------------------------------------------------

# Rows from the channel outward, on each side of it, in signal-flow order
TIA_ROWS = ["xm1", "xm2", "xm2d", "xm3", "xm3d"]
TIA_NETS = {
    +1: dict(input="inm", first="m1", second="m2", output="outm", feedback="fbm"),
    -1: dict(input="inr", first="r1", second="r2", output="outr", feedback="fbr"),
}

# Heights above the centre line of the lines that cross the channel. The
# first-stage drain runs inside the rows, the others above the straps.
N1_BUS = 1.1
N2_LANE = 3.6
OUT_LANE = 4.8
IN_LANE = 6.5

# Feedback capacitor over RF, between the centre line and the output lane
CF_LOW = 0.8

# NMOS diffusion inside the isolbox, nBuLay enclosure 1.24 um
ISOLBOX_MARGIN = 0.6

# Channel between the isolbox (left, NMOS) and the nwell (right, PMOS), with
# RF and RF2 of both TIAs side by side in its middle.
STRIPES = {"xrfm": 0.45, "xrf2m": 1.385}
COVER = 1.8
ISOLBOX_EDGE = -(COVER + 0.5)
NWELL_EDGE = COVER + 0.5
NMOS_INNER = ISOLBOX_EDGE - 1.05 - ISOLBOX_MARGIN
PMOS_INNER = NWELL_EDGE + 0.4

# Well ties run along both long sides of each row, inside its well.
PTAP = 2.8
ISOLBOX_TOP = 3.8
NTAP = 5.5
NWELL_TOP = 6.3


def tia_pair():
    block = Block("rx_tia_pair")
    names = TIA_ROWS

    # one row on each side of the channel
    rows = {}
    for side, model, suffix in ((-1, "nmos", "n"), (+1, "pmos", "p")):
        devices = [name + suffix for name in names]
        if side < 0:
            probe = Row(Block("probe"), model, devices[::-1], 0.0)
            rows[side] = Row(block, model, devices[::-1], NMOS_INNER - probe.right)
        else:
            rows[side] = Row(block, model, devices, PMOS_INNER)
        rows[side].rail()

    for sign, letter in ((+1, "A"), (-1, "B")):
        nets = TIA_NETS[sign]
        for side, suffix in ((-1, "n"), (+1, "p")):
            row = rows[side]
            first, second, diode2, third, diode3 = (name + suffix for name in names)
            inner = max if side < 0 else min
            outer = min if side < 0 else max
            straps = {name: row.strap(name, letter, sign) for name in (first, second, third)}
            loads = {name: row.diode(name, letter) for name in (diode2, diode3)}

            # first stage drains to the second stage's gates
            low, high = row.bus([first], letter, N1_BUS)
            block.wire("Metal2", ((high if side < 0 else low), sign * N1_BUS), (side * 0.1, sign * N1_BUS))
            end = low if side < 0 else high
            turn = row.beside(first, second)
            y, gates = straps[second]
            block.wire("Metal2", (end, sign * N1_BUS), (turn, sign * N1_BUS), (turn, y), (inner(gates), y))
            block.via(inner(gates), y, 1, 2)

            # second stage, its load and the output stage's gates
            height = row.edge[second] - 0.2
            low, high = row.bus([second], letter, height)
            near, far, load = loads[diode2]
            turn = row.beside(second, diode2)
            block.wire("Metal2", ((low, high)[side > 0], sign * height), (turn, sign * height), (turn, load), (inner(near, far), load))
            turn = row.beside(diode2, third)
            y, gates = straps[third]
            block.wire("Metal2", (outer(near, far), load), (turn, load), (turn, y), (inner(gates), y))
            block.via(inner(gates), y, 1, 2)
            x = inner(row.xs(second, "D" + letter))
            block.via(x, sign * height, 2, 3, pads=False)
            block.wire("Metal3", (x, sign * (height - 0.05)), (x, sign * N2_LANE), (0.0, sign * N2_LANE))

            # output stage and its load
            height = row.edge[third] - 0.2
            low, high = row.bus([third], letter, height)
            near, far, load = loads[diode3]
            turn = row.beside(third, diode3)
            block.wire("Metal2", ((low, high)[side > 0], sign * height), (turn, sign * height), (turn, load), (inner(near, far), load))
            x = inner(row.xs(third, "D" + letter))
            block.via(x, sign * height, 2, 5)
            block.wire("Metal5", (x, sign * height), (x, sign * OUT_LANE), (0.0, sign * OUT_LANE))

            # input straps over the channel
            y, gates = straps[first]
            x = inner(gates)
            block.via(x, y, 1, 2)
            block.via(x, sign * IN_LANE, 2, 3)
            block.wire("Metal2", (x, y), (x, sign * IN_LANE))
            block.wire("Metal3", (x, sign * IN_LANE), (0.0, sign * IN_LANE))

        # RF and RF2 stand in the channel with their replicas turned half a
        # turn about its centre. RF2's far end reaches the first-stage drain
        # on Metal4 at the edge of the stripes.
        x = -sign * STRIPES["xrfm"]
        far = stripe(block, "xrfm", x, sign * IN_LANE, sign)
        block.via(x, sign * IN_LANE, 1, 3)
        block.label("Metal1", nets["feedback"], x, far)

        # CF lies over its own RF. The top plate lands on the input beside
        # RF's head, and the bottom plate drops on Metal4 to RF's far end.
        width, length = SIZES["xcfm"]
        low = CF_LOW if sign > 0 else -CF_LOW - length
        block.place("cmim", x - width / 2, low, w=width, l=length)
        block.rect("TopMetal1", x - 0.82, sign * (CF_LOW + 0.2), x + 0.82, sign * (IN_LANE + 0.82))
        landing(block, x, sign * IN_LANE, 3)
        block.via(x, sign * (CF_LOW - 0.3), 4, 5)
        block.wire("Metal4", (x, sign * (CF_LOW - 0.3)), (x, far))
        block.via(x, far, 1, 4)
        x = -sign * STRIPES["xrf2m"]
        far = stripe(block, "xrf2m", x, sign * N2_LANE, sign)
        block.via(x, sign * N2_LANE, 1, 3)
        link = -sign * (COVER + 0.25)
        drop = far - sign * 0.35
        block.wire("Metal1", (x, far), (link, far), (link, drop), width=0.3)
        block.via(link, drop, 1, 4)
        block.wire("Metal4", (link, drop), (link, sign * N1_BUS))
        block.via(link, sign * N1_BUS, 2, 4)

        block.label("Metal3", nets["input"], 0.0, sign * IN_LANE)
        block.label("Metal5", nets["output"], 0.0, sign * OUT_LANE)
        block.label("Metal2", nets["first"], 0.0, sign * N1_BUS)
        block.label("Metal3", nets["second"], 0.0, sign * N2_LANE)

    cover(block, -COVER, -IN_LANE - 0.61, COVER, IN_LANE + 0.61)

    # wells and their ties
    nmos, pmos = rows[-1], rows[+1]
    inside = (nmos.left - ISOLBOX_MARGIN, NMOS_INNER + ISOLBOX_MARGIN)
    block.place("isolbox", inside[0], -ISOLBOX_TOP, l=inside[1] - inside[0] + 2.1, w=2 * ISOLBOX_TOP + 2.1, cont_ring="O")
    for sign in (+1, -1):
        block.place("ptap1", inside[0] + 0.6, sign * PTAP - 0.2, w=inside[1] - inside[0] - 1.2, l=0.4)
    block.label("Metal1", "vpw", inside[0] + 1.0, PTAP)
    block.label("Metal1", "vdd", inside[0] - 0.54, 0.0)
    well = (NWELL_EDGE, pmos.right + 0.4)
    block.rect("NWell", well[0], -NWELL_TOP, well[1], NWELL_TOP)
    for sign in (+1, -1):
        block.place("ntap1", well[0] + 0.6, sign * NTAP - 0.5, w=well[1] - well[0] - 1.2, l=1.0)
    block.label("Metal1", "vnw", well[0] + 1.2, NTAP)

    # supplies out of the row ends
    vss_x, vddt_x = inside[0] - 1.05 - 1.2, well[1] + 1.2
    block.wire("Metal5", (vss_x, 0.0), (nmos.strips[0][0], 0.0), width=0.6)
    block.wire("Metal5", (pmos.strips[-1][0], 0.0), (vddt_x, 0.0), width=0.6)
    for x in (vss_x, vddt_x):
        block.via(x, 0.0, 4, 5)
    block.label("Metal5", "vss", vss_x, 0.0)

    # photodiode and bond dummy below the replica input, bottom plate to vss
    tab = mim(block, "xcdum", STRIPES["xrfm"], -IN_LANE, -1, -1)
    block.via(STRIPES["xrfm"], -IN_LANE, 3, 4)
    block.wire("Metal4", tab, (vss_x, tab[1]), width=0.6)

    # supply filter under the isolbox, from its ring to the decoupling
    width, length = SIZES["xrfil"]
    filter_x, filter_y = inside[0] + 3.0, -ISOLBOX_TOP - 1.05 - 0.5 - length - 0.61
    block.place("rppd", filter_x, filter_y, w=width, l=length, b="0")
    block.rect("Metal1", filter_x + 1.0, filter_y + length + 0.13, filter_x + 1.6, -ISOLBOX_TOP - 0.5)

    # decoupling rows below the bond dummy, gates on vddt at the top of each row
    total, gate_length, fingers = SIZES["xcdec"]
    per_row = fingers // DECOUPLING_ROWS
    pitch = gate_length + 0.38
    span = per_row * pitch + 0.3
    row_x = (vss_x + vddt_x) / 2 - span / 2
    top_y = -IN_LANE - 1.31 - SIZES["xcdum"][0] - 2.2
    block.rect("Metal1", filter_x + 1.0, filter_y - 0.43, filter_x + 1.6, top_y)
    for index in range(DECOUPLING_ROWS):
        y = top_y - 10.49 - index * 11.64
        block.place("nmos", row_x, y, w=total / DECOUPLING_ROWS, l=gate_length, ng=str(per_row))
        block.rect("GatPoly", row_x + 0.34, y + 10.18, row_x + span - 0.34, y + 10.54)
        for finger in range(per_row):
            block.square("Cont", row_x + 0.34 + gate_length / 2 + pitch * finger, y + 10.36, 0.16)
        for strip in range(per_row + 1):
            block.rect("Metal1", row_x + 0.07 + pitch * strip, y - 0.25, row_x + 0.23 + pitch * strip, y)
        block.rect("Metal1", row_x + 0.34, y + 10.23, vddt_x + 0.3, y + 10.49)
        block.via(vddt_x, y + 10.36, 1, 4)
        block.place("ptap1", row_x, y - 0.75, w=span, l=0.4)
        block.rect("Metal1", vss_x - 0.3, y - 0.85, row_x + span, y - 0.25)
        block.via(vss_x, y - 0.55, 1, 4)
    bottom = top_y - DECOUPLING_ROWS * 11.64
    block.wire("Metal4", (vss_x, 0.0), (vss_x, bottom), width=1.0)
    block.wire("Metal4", (vddt_x, 0.0), (vddt_x, bottom + 1.0), width=1.0)
    return block


# ----------------------------------------------------------------------------
# CTLE pair
# ----------------------------------------------------------------------------

# Main and replica have sources of their own, so every finger is an island.
SINGLE = {count: [["DA", "SA"], ["SB", "DB"]] * count for count in (2, 4, 8)}
CTLE_NETS = {
    +1: dict(input="inm", output="outm"),
    -1: dict(input="inr", output="outr"),
}

# The channel holds only the 2 um between isolbox and nwell, and the
# degeneration resistors stand at the outer ends of the rows.
C_ISOLBOX_EDGE = -1.0
C_NWELL_EDGE = 1.0
C_NMOS_INNER = C_ISOLBOX_EDGE - 1.05 - ISOLBOX_MARGIN
C_PMOS_INNER = C_NWELL_EDGE + 0.4
SOURCE_VIA = 0.045
C_IN_LANE = 2.6
C_PTAP = 3.0
C_ISOLBOX_TOP = 3.8
C_NTAP = 5.0
C_NWELL_TOP = 5.8
C_LANDING = 3.3


def ctle_pair():
    block = Block("rx_ctle_pair")
    devices = {-1: ("xmn", "xmln"), +1: ("xmp", "xmlp")}

    # one row on each side of the channel
    rows = {}
    for side, model in ((-1, "nmos"), (+1, "pmos")):
        names = list(devices[side])
        if side < 0:
            probe = Row(Block("probe"), model, names[::-1], 0.0, SINGLE)
            rows[side] = Row(block, model, names[::-1], C_NMOS_INNER - probe.right, SINGLE)
        else:
            rows[side] = Row(block, model, names, C_PMOS_INNER, SINGLE)
        rows[side].rail(sources=False)

    ends = {}
    for sign, letter in ((+1, "A"), (-1, "B")):
        nets = CTLE_NETS[sign]
        crossing = {}
        for side in (-1, +1):
            row = rows[side]
            driver, load = devices[side]
            inner = max if side < 0 else min
            outer = min if side < 0 else max
            strap, gates = row.strap(driver, letter, sign)
            near, far, joined = row.diode(load, letter)

            # drains, across the channel at the middle
            height = row.edge[driver] - 0.15
            low, high = row.bus([driver], letter, height)
            block.wire("Metal2", ((high, low)[side > 0], sign * height), (0.0, sign * height))
            crossing[side] = height
            turn = row.beside(driver, load)
            block.wire("Metal2", ((low, high)[side > 0], sign * height), (turn, sign * height), (turn, joined), (inner(near, far), joined))

            # sources on stubs to buses above the row, to the row's end
            edge = row.half_height()
            lanes = {load: (edge + 1.0, 3), driver: (edge + 1.8, 4)}
            for name in (driver, load):
                y, level = lanes[name]
                xs = row.xs(name, "S" + letter)
                for x in xs:
                    block.via(x, sign * SOURCE_VIA, 1, 3, pads=False)
                    block.rect("Metal2", x - 0.25, sign * SOURCE_VIA - 0.145, x + 0.25, sign * SOURCE_VIA + 0.145)
                    block.wire("Metal3", (x, sign * (SOURCE_VIA - 0.15)), (x, sign * y))
                    block.via(x, sign * y, 3, level)
                far = row.left - 1.0 if side < 0 else row.right + 1.0
                block.wire(METALS[level - 1], (inner(xs), sign * y), (far, sign * y))
                ends[name, sign] = (far, sign * y, level)

            # input straps over the channel
            x = inner(gates)
            block.via(x, strap, 1, 2)
            block.wire("Metal2", (x, strap), (x, sign * C_IN_LANE), (0.0, sign * C_IN_LANE))

        block.wire("Metal2", (0.0, sign * crossing[-1]), (0.0, sign * crossing[+1]))
        block.label("Metal2", nets["input"], 0.0, sign * C_IN_LANE)
        block.label("Metal2", nets["output"], 0.0, sign * crossing[-1])

    # wells and their ties
    nmos, pmos = rows[-1], rows[+1]
    inside = (nmos.left - ISOLBOX_MARGIN, C_NMOS_INNER + ISOLBOX_MARGIN)
    block.place("isolbox", inside[0], -C_ISOLBOX_TOP, l=inside[1] - inside[0] + 2.1, w=2 * C_ISOLBOX_TOP + 2.1, cont_ring="O")
    for sign in (+1, -1):
        block.place("ptap1", inside[0] + 0.6, sign * C_PTAP - 0.2, w=inside[1] - inside[0] - 1.2, l=0.4)
    block.label("Metal1", "vpw", inside[0] + 1.0, C_PTAP)
    ring = inside[1] + 0.54
    block.label("Metal1", "vdd", ring, 0.0)
    well = (C_NWELL_EDGE, pmos.right + 0.4)
    block.rect("NWell", well[0], -C_NWELL_TOP, well[1], C_NWELL_TOP)
    for sign in (+1, -1):
        block.place("ntap1", well[0] + 1.4, sign * C_NTAP - 0.5, w=well[1] - well[0] - 2.0, l=1.0)
    block.label("Metal1", "vnw", well[0] + 2.0, C_NTAP)

    # ring to the PMOS rail, which is vdd
    block.via(ring, 0.0, 1, 5)
    block.wire("Metal5", (ring, 0.0), (pmos.strips[0][0], 0.0), width=0.3)

    # degeneration resistors at the row ends, main above and replica below
    for side, rail, outside in ((-1, "vss", inside[0] - 1.05), (+1, "vdd", well[1])):
        driver, load = devices[side]
        near = outside + side * 0.83
        heads = {}
        for name, resistor, y in ((load, "xrmln", 0.7), (driver, "xrmn", 2.1)):
            for sign in (+1, -1):
                heads[name] = lying(block, resistor, near, sign * y, side)
                far, height, level = ends[name, sign]
                head = sign * (y + 0.2)
                drop = near - side * (0.6 if name == driver else 0.0)
                block.wire(METALS[level - 1], (far, height), (drop, height), (drop, head))
                block.via(drop, head, 1, level)
                block.wire("Metal1", (drop, head), (near, head), width=0.3)
        length = SIZES["xrmn"][1]
        cover(block, near + side * (length + 0.89), -2.78, near - side * 0.33, 2.78)

        # far heads to the rail
        for name, y in ((load, 0.9), (driver, 2.3)):
            block.wire("Metal2", (heads[name], -y), (heads[name], y))
            for sign in (+1, -1):
                block.via(heads[name], sign * y, 1, 2)
        block.wire("Metal2", (heads[load], 0.0), (heads[driver], 0.0))
        row = rows[side]
        block.wire("Metal5", ((row.strips[0][0], row.strips[-1][0])[side > 0], 0.0), (heads[load], 0.0), width=0.3)
        block.via(heads[load], 0.0, 2, 5)
        ends[rail] = heads[driver]

    # degeneration capacitors above the resistors, replica below
    for sign in (+1, -1):
        height = ends["xmn", sign][1]
        drop = inside[0] - 1.05 - 0.83 + 0.6
        x = drop - 3.5
        block.wire("Metal4", (drop, height), (drop, sign * C_LANDING), (x, sign * C_LANDING))
        tab = mim(block, "xcmn", x, sign * C_LANDING, sign, -1)
        block.wire("Metal4", tab, (ends["vss"], tab[1]), (ends["vss"], sign * 2.3))
        block.via(ends["vss"], sign * 2.3, 2, 4)

        # PMOS side: top plate on vdd, bottom plate tapped near the source line
        far, height, level = ends["xmp", sign]
        x = well[1] + 0.83 + 0.085 + SIZES["xcmn"][0] / 2
        block.wire("Metal4", (ends["vdd"], sign * 2.3), (ends["vdd"], sign * C_LANDING), (x, sign * C_LANDING))
        block.via(ends["vdd"], sign * 2.3, 2, 4)
        tab = mim(block, "xcmn", x, sign * C_LANDING, sign, -1, tab=(0.1 if sign > 0 else 0.9))
        block.wire("Metal4", (far, height), (tab[0], height), tab)

    # substrate tie beyond the vss column
    block.place("ptap1", ends["vss"] - 1.4, -2.2, w=0.5, l=4.4)
    block.wire("Metal1", (ends["vss"] - 1.15, 0.0), (ends["vss"], 0.0), width=0.3)
    block.via(ends["vss"], 0.0, 1, 2)
    block.label("Metal2", "vss", ends["vss"], 0.0)
    return block


if __name__ == "__main__":
    tia_pair().write("build/gds/rx_tia_pair.gds")
    ctle_pair().write("build/gds/rx_ctle_pair.gds")

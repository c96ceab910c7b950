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
    "xrf2m": (0.5,  7.0),
    "xrfm":  (0.5,  10.3),
    "xcdum": (4.07, 4.07),
    "xrfil": (20.0, 0.58),
    "xcdec": (1000.0, 2.0, 100),
    "xmn":   (2.9,  0.13, 2),
    "xmp":   (5.8,  0.13, 2),
    "xmln":  (2.6,  0.13, 2),
    "xmlp":  (15.6, 0.13, 4),
    "xrmn":  (1.0,  5.64),
    "xrmln": (1.0,  4.2),
    "xcmn":  (5.83, 5.83),
}

DECOUPLING_ROWS = 5

# ----------------------------------------------------------------------------
# Layers and pitches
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
LABEL = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# PCell fingers sit 0.51 um apart, and islands of diffusion 0.21 um apart
# keep that pitch for their strips.
PITCH = 0.51
TRACK = 0.8
TRUNK = 0.9
WIRE = 0.3

# Gate straps of NMOS rows sit 0.9 um from the diffusion and leave on Metal3,
# those of PMOS rows 1.7 um away and leave on Metal4, so that the two rows'
# lines never meet in the channel.
NMOS_STRAP = (0.9, "Metal3")
PMOS_STRAP = (1.7, "Metal4")


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

class Block:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.taps = {}

    # A DTrans of two whole numbers is read as a rotation and a mirror flag,
    # so offsets are always passed as vectors.
    def place(self, pcell, x, y, **params):
        params = {key: f"{value:.3f}u" if isinstance(value, float) else value for key, value in params.items()}
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*DRAWN[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        shapes = self.top.shapes(self.layout.layer(*LABEL[layer]))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via(self, x, y, low, high):
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.19)
        for level in range(low, high + 1):
            self.square(METALS[level - 1], x, y, 0.4)

    def hline(self, y, x1, x2, layer="Metal3"):
        self.rect(layer, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2)

    def vline(self, x, y1, y2, layer="Metal2", width=WIRE):
        self.rect(layer, x - width / 2, min(y1, y2) - WIRE / 2, x + width / 2, max(y1, y2) + WIRE / 2)

    # line dropped onto its trunk
    def land(self, net, x, y, layer="Metal3"):
        self.via(x, y, 2, METALS.index(layer) + 1)
        self.reach(net, y)

    def reach(self, net, y):
        self.taps.setdefault(net, []).append(y)

    def trunks(self, columns, widths={}):
        for net, x in columns.items():
            if net in self.taps:
                self.vline(x, min(self.taps[net]), max(self.taps[net]), width=widths.get(net, WIRE))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


# ----------------------------------------------------------------------------
# Matched row of main (A) and replica (B) fingers
# ----------------------------------------------------------------------------

# Islands are strings of finger letters, with a dummy finger (d) closing each
# end of the row. A and B alternate, and all wiring of A is drawn above the
# diffusion and that of B below it as its mirror image, because the supply
# rejection needs main and replica to see the same parasitics.
def matched_row(block, model, width, islands, left, centre, nets, columns, side, strap):
    offset, layer = strap
    top, bottom = centre + width / 2, centre - width / 2
    edges = {+1: ("A", top), -1: ("B", bottom)}
    track_y = {}
    for sign, (letter, edge) in edges.items():
        names = dict.fromkeys([nets["D" + letter], nets["S" + letter], nets["rail"]])
        for index, net in enumerate(names):
            track_y[net, sign] = edge + sign * (offset + TRACK * (index + 1))

    strips, gates = [], []
    x = left
    for island in ["d", *islands, "d"]:
        fingers = len(island)
        block.place(model, x, bottom, w=width * fingers, l="0.13u", ng=str(fingers))
        strips += [(x + 0.15 + PITCH * index, net) for index, net in enumerate(strip_nets(island, nets))]
        if island == "d":
            tie_dummy(block, x, top, bottom)
        else:
            gates += [(x + 0.405 + PITCH * index, letter) for index, letter in enumerate(island)]
        x += PITCH * (fingers + 1)
    right = x - 0.21
    exit_x = right + 0.5 if side > 0 else left - 0.5

    # strips to their tracks
    for strip_x, net in strips:
        for sign, (letter, edge) in edges.items():
            if (net, sign) in track_y:
                y = edge - sign * 0.2
                block.rect("Metal1", strip_x - 0.125, y - 0.145, strip_x + 0.125, y + 0.145)
                block.square("Via1", strip_x, y, 0.19)
                block.rect("Metal2", strip_x - 0.1, y - sign * 0.145, strip_x + 0.1, track_y[net, sign] + sign * 0.15)
                block.square("Via2", strip_x, track_y[net, sign], 0.19)

    # tracks to their trunks
    for (net, sign), y in track_y.items():
        xs = [strip_x for strip_x, strip_net in strips if strip_net == net]
        if net in (nets["DA"], nets["DB"]):
            block.hline(y, min(xs + [exit_x]), max(xs + [exit_x]))
            if layer == "Metal4":
                block.via(exit_x, y, 3, 4)
            block.hline(y, exit_x, columns[net], layer)
            block.land(net, columns[net], y, layer)
        else:
            block.hline(y, min(xs + [columns[net]]), max(xs + [columns[net]]))
            block.land(net, columns[net], y)

    # gate straps
    for sign, (letter, edge) in edges.items():
        y = edge + sign * offset
        xs = [gate_x for gate_x, gate_letter in gates if gate_letter == letter]
        for gate_x in xs:
            block.rect("GatPoly", gate_x - 0.065, edge + sign * 0.18, gate_x + 0.065, y)
            block.rect("GatPoly", gate_x - 0.15, y - 0.18, gate_x + 0.15, y + 0.18)
            block.square("Cont", gate_x, y, 0.16)
        block.rect("Metal1", min(xs + [exit_x]) - 0.15, y - 0.13, max(xs + [exit_x]) + 0.15, y + 0.13)
        block.via(exit_x, y, 1, METALS.index(layer) + 1)
        block.hline(y, exit_x, columns[nets["G" + letter]], layer)
        block.land(nets["G" + letter], columns[nets["G" + letter]], y, layer)

    return right, track_y


# A single A finger turns its drain to the left and a single B finger to the
# right, so that the row stays its own mirror image with A and B exchanged.
def strip_nets(island, nets):
    if island == "d":
        return [nets["rail"]] * 2
    if island == "A":
        return [nets["DA"], nets["SA"]]
    if island == "B":
        return [nets["SB"], nets["DB"]]
    assert island == "AB" and nets["SA"] == nets["SB"]
    return [nets["DA"], nets["SA"], nets["DB"]]


# dummy tied at both ends
def tie_dummy(block, x, top, bottom):
    for edge, sign in ((top, +1), (bottom, -1)):
        block.rect("GatPoly", x + 0.255, edge + sign * 0.18, x + 0.555, edge + sign * 0.54)
        block.square("Cont", x + 0.405, edge + sign * 0.36, 0.16)
        block.rect("Metal1", x + 0.07, edge - sign * 0.1, x + 0.23, edge + sign * 0.49)
        block.rect("Metal1", x + 0.58, edge - sign * 0.1, x + 0.74, edge + sign * 0.49)
        block.rect("Metal1", x + 0.07, edge + sign * 0.23, x + 0.74, edge + sign * 0.49)


def row_width(islands):
    return PITCH * (sum(len(island) + 1 for island in islands) + 4) - 0.21


def transistor(name):
    width, length, fingers = SIZES[name]
    return width / fingers


# bands of NMOS and PMOS rows
def bands(block, rows, nmos_right, pmos_left, columns, islands_of):
    edges = {"nmos": [], "pmos": []}
    tracks = []
    centre, below = 0.0, None
    for nmos, pmos, nets in rows:
        count = len({nets["DA"], nets["SpA"], nets["prail"]})
        half = transistor(pmos) / 2 + PMOS_STRAP[0] + TRACK * count + 0.15
        centre += 0.0 if below is None else below + half + 0.4
        below = half
        band = {}
        for model, name, side, strap in (("nmos", nmos, +1, NMOS_STRAP), ("pmos", pmos, -1, PMOS_STRAP)):
            width = transistor(name)
            islands = islands_of(SIZES[name][2])
            row_nets = dict(nets, rail=nets[model[0] + "rail"], SA=nets["S" + model[0] + "A"], SB=nets["S" + model[0] + "B"])
            left = nmos_right - row_width(islands) if side > 0 else pmos_left
            right, band[model] = matched_row(block, model, width, islands, left, centre, row_nets, columns, side, strap)
            edges[model].append((left, right, centre - width / 2, centre + width / 2))
        tracks.append((centre, band))
    return edges, tracks


# isolated p-well and vpw tie
def isolated_well(block, edges, tie_x):
    left = tie_x - 0.8
    right = max(edge[1] for edge in edges) + 1.0
    bottom = min(edge[2] for edge in edges) - 1.8
    top = max(edge[3] for edge in edges) + 1.8
    block.place("isolbox", left, bottom, l=right - left + 2.1, w=top - bottom + 2.1, cont_ring="O")
    block.place("ptap1", tie_x, bottom + 1.0, w=0.5, l=top - bottom - 2.0)
    block.label("Metal1", "vpw", tie_x + 0.25, (top + bottom) / 2)
    block.label("Metal1", "vdd", left - 0.54, (top + bottom) / 2)
    return left - 1.05, right + 1.05, bottom - 1.05, top + 1.05


# biased nwell and vnw tie
def biased_well(block, edges):
    left = min(edge[0] for edge in edges) - 0.6
    tie_x = max(edge[1] for edge in edges) + 1.2
    bottom = min(edge[2] for edge in edges) - 2.2
    top = max(edge[3] for edge in edges) + 2.2
    block.rect("NWell", left, bottom, tie_x + 1.5, top)
    block.place("ntap1", tie_x, bottom + 0.6, w=1.0, l=top - bottom - 1.2)
    block.label("Metal1", "vnw", tie_x + 0.5, (top + bottom) / 2)
    return left, tie_x + 1.5, bottom, top


# resistor head to its trunk
def head(block, net, x_head, y, columns):
    x_trunk = columns[net]
    block.rect("Metal1", min(x_head, x_trunk) - 0.2, y - 0.15, max(x_head, x_trunk) + 0.2, y + 0.15)
    block.via(x_trunk, y, 1, 2)
    block.reach(net, y)


# stripe between two tracks
def stripe(block, name, x, centre, ends):
    width, length = SIZES[name]
    block.place("rppd", x - width / 2, centre - length / 2, w=width, l=length, b="0")
    for sign, line_y in zip((+1, -1), ends):
        y = centre + sign * (length / 2 + 0.28)
        block.via(x, y, 1, 2)
        block.vline(x, y, line_y)
        block.square("Via2", x, line_y, 0.19)


# Implant and extraction blocks of a group of stripes are drawn whole, because
# the stripes' own ones leave notches under 0.31 um where their ends differ.
def cover(block, x1, y1, x2, y2):
    for layer in ("pSD", "EXTBlock"):
        block.rect(layer, x1, y1, x2, y2)


# MIM with both plates brought to Metal4 pads. The capacitor lies above its
# landing at (x, y) for rise +1 and below it for -1.
def mim(block, name, x, y, rise, side):
    size = SIZES[name][0]
    near = y + rise * 1.31
    low = min(near, near + rise * size)
    block.place("cmim", x - size / 2, low, w=size, l=size)
    block.rect("TopMetal1", x - 0.82, y - rise * 0.82, x + 0.82, near + rise * 0.6)
    block.square("TopVia1", x, y, 0.42)
    block.square("Metal5", x, y, 0.62)
    block.via(x, y, 4, 5)
    tab = x + side * (size / 2 + 1.2)
    block.rect("Metal5", tab + 0.3 * side, low + size / 2 - 0.3, x, low + size / 2 + 0.3)
    block.via(tab, low + size / 2, 4, 5)
    return tab, low + size / 2


# Metal4 drop onto a track
def down(block, x, y_from, y_to):
    block.vline(x, y_from, y_to, "Metal4")
    block.via(x, y_to, 3, 4)


# channel trunks, replica mirrored
def channel(main, replica):
    columns = {net: -TRUNK * (index + 0.5) for index, net in enumerate(main)}
    columns.update({net: TRUNK * (index + 0.5) for index, net in enumerate(replica)})
    return columns


# ----------------------------------------------------------------------------
# TIA pair
# ----------------------------------------------------------------------------

def tia_pair():
    block = Block("rx_tia_pair")
    columns = channel(["inm", "m1", "m2", "outm"], ["inr", "r1", "r2", "outr"])
    columns.update(vss=-17.0, vddt=16.5)
    nmos_right, pmos_left = -5.4, 5.4

    # inverters and diode loads
    common = dict(nrail="vss", prail="vddt", SnA="vss", SnB="vss", SpA="vddt", SpB="vddt")
    rows = [
        ("xm1n", "xm1p", dict(common, GA="inm", GB="inr", DA="m1", DB="r1")),
        ("xm2n", "xm2p", dict(common, GA="m1", GB="r1", DA="m2", DB="r2")),
        ("xm2dn", "xm2dp", dict(common, GA="m2", GB="r2", DA="m2", DB="r2")),
        ("xm3n", "xm3p", dict(common, GA="m2", GB="r2", DA="outm", DB="outr")),
        ("xm3dn", "xm3dp", dict(common, GA="outm", GB="outr", DA="outm", DB="outr")),
    ]
    edges, tracks = bands(block, rows, nmos_right, pmos_left, columns, lambda fingers: ["AB"] * fingers)

    # RF and RF2 in the channel under their trunks. The far end of each RF
    # rises in its output's column and stops just short of the output trunk,
    # where the level above closes the loop. The replica stripes sit lower by
    # the offset between the two output trunks, so that inputs, returns and
    # RF2 get equal wiring.
    low = {net: min(block.taps[net]) for net in block.taps}
    high = {net: max(block.taps[net]) for net in block.taps}
    offset = low["outm"] - low["outr"]
    width, length = SIZES["xrfm"]
    start = {"inm": high["inm"], "inr": high["inm"] - offset}
    assert low["inr"] <= start["inr"] <= high["inr"]
    for sign, net, port, output in ((-1, "inm", "fbm", "outm"), (+1, "inr", "fbr", "outr")):
        x = sign * TRUNK / 2
        block.place("rppd", x - width / 2, start[net] + 0.28, w=width, l=length, b="0")
        head(block, net, x, start[net], columns)
        columns[port] = columns[output]
        head(block, port, x, start[net] + length + 0.56, columns)
        block.reach(port, low[output] - 0.6)
        block.label("Metal2", port, columns[port], low[output] - 0.6)

    # RF2 within the spans of both its trunks
    width, length = SIZES["xrf2m"]
    lowest = max(low["m1"], low["m2"] - length - 0.56, low["r1"] + offset, low["r2"] - length - 0.56 + offset)
    highest = min(high["m1"], high["m2"] - length - 0.56, high["r1"] + offset, high["r2"] - length - 0.56 + offset)
    assert lowest <= highest
    bottoms = []
    for sign, inner, outer, shift in ((-1, "m1", "m2", 0.0), (+1, "r1", "r2", offset)):
        x, y = sign * TRUNK * 1.5, (lowest + highest) / 2 - shift
        block.place("rppd", x - width / 2, y + 0.28, w=width, l=length, b="0")
        head(block, inner, x, y, columns)
        head(block, outer, x, y + length + 0.56, columns)
        bottoms.append(y)
    cover(block, -TRUNK * 2, min(bottoms + [start["inr"]]) - 0.33, TRUNK * 2,
          max(bottoms[0] + length, start["inm"] + SIZES["xrfm"][1]) + 0.89)

    # photodiode and bond dummy
    replica_strap = tracks[0][0] - transistor("xm1p") / 2 - PMOS_STRAP[0]
    tab = mim(block, "xcdum", columns["inr"], replica_strap, +1, -1)
    block.hline(tab[1], tab[0], columns["vss"], "Metal4")
    block.land("vss", columns["vss"], tab[1], "Metal4")

    # wells
    tie_x = nmos_right - row_width(["AB"] * 4) - 1.0
    iso_left, iso_right, iso_bottom, iso_top = isolated_well(block, edges["nmos"], tie_x)
    biased_well(block, edges["pmos"])

    # supply filter
    width, length = SIZES["xrfil"]
    filter_x, filter_y = iso_right - 1.5, iso_bottom - 2.2
    block.place("rppd", filter_x, filter_y, w=width, l=length, b="0")
    block.rect("Metal1", iso_right - 1.1, filter_y + 0.71, iso_right - 0.5, iso_bottom + 0.6)
    block.rect("Metal1", filter_x + width - 0.1, filter_y - 0.43, columns["vddt"] + 0.2, filter_y - 0.13)
    block.via(columns["vddt"], filter_y - 0.28, 1, 2)
    block.reach("vddt", filter_y - 0.28)

    # decoupling rows
    total, length, fingers = SIZES["xcdec"]
    per_row = fingers // DECOUPLING_ROWS
    pitch = length + 0.38
    span = per_row * pitch + 0.3
    row_x = columns["vss"] + 1.5
    for row in range(DECOUPLING_ROWS):
        y = filter_y - 2.0 - 11.64 * (row + 1)
        block.place("nmos", row_x, y, w=total / DECOUPLING_ROWS, l=length, ng=str(per_row))
        block.rect("GatPoly", row_x + 0.34, y + 10.18, row_x + span - 0.34, y + 10.54)
        for finger in range(per_row):
            block.square("Cont", row_x + 0.34 + length / 2 + pitch * finger, y + 10.36, 0.16)
        for strip in range(per_row + 1):
            block.rect("Metal1", row_x + 0.07 + pitch * strip, y - 0.25, row_x + 0.23 + pitch * strip, y)
        block.rect("Metal1", row_x + 0.34, y + 10.23, max(columns["vddt"] + 0.2, row_x + span - 0.34), y + 10.49)
        block.via(columns["vddt"], y + 10.36, 1, 2)
        block.reach("vddt", y + 10.36)
        block.place("ptap1", row_x, y - 0.75, w=span, l=0.4)
        block.rect("Metal1", columns["vss"] - 0.4, y - 0.85, row_x + span, y - 0.25)
        block.via(columns["vss"], y - 0.55, 1, 2)
        block.reach("vss", y - 0.55)

    block.trunks(columns, widths={"vss": 1.0, "vddt": 1.0})
    for net in ("inm", "inr", "outm", "outr", "vss"):
        block.label("Metal2", net, columns[net], max(block.taps[net]))
    return block


# ----------------------------------------------------------------------------
# CTLE pair
# ----------------------------------------------------------------------------

def ctle_pair():
    block = Block("rx_ctle_pair")
    columns = channel(["inm", "outm"], ["inr", "outr"])
    nmos_right, pmos_left = -2.6, 2.6
    islands = lambda fingers: ["A", "B"] * fingers

    # The main degeneration stripe is the nearer one on the NMOS side and the
    # farther one on the PMOS side, so that the source tracks come out equal.
    ring_left = nmos_right - row_width(islands(2)) - 2.85
    nwell_right = pmos_left + row_width(islands(4)) + 3.7
    near, far = ring_left - 1.2, ring_left - 2.6
    columns.update(msn=near, mln=near, rsn=far, rln=far)
    near, far = nwell_right + 1.2, nwell_right + 2.6
    columns.update(rsp=near, rlp=near, msp=far, mlp=far)
    columns.update(vss=ring_left - 12.6, vdd=nwell_right + 12.6)

    # degenerated inverters and diode loads
    common = dict(nrail="vss", prail="vdd")
    rows = [
        ("xmn", "xmp", dict(common, GA="inm", GB="inr", DA="outm", DB="outr",
                            SnA="msn", SnB="rsn", SpA="msp", SpB="rsp")),
        ("xmln", "xmlp", dict(common, GA="outm", GB="outr", DA="outm", DB="outr",
                              SnA="mln", SnB="rln", SpA="mlp", SpB="rlp")),
    ]
    edges, tracks = bands(block, rows, nmos_right, pmos_left, columns, islands)

    # degeneration resistors
    for (centre, band), (nmos, pmos, nets), name in zip(tracks, rows, ("xrmn", "xrmln")):
        for model, rail in (("nmos", "vss"), ("pmos", "vdd")):
            y = band[model]
            main, replica = nets["S" + model[0] + "A"], nets["S" + model[0] + "B"]
            stripe(block, name, columns[main], centre, (y[main, +1], y[rail, -1]))
            stripe(block, name, columns[replica], centre, (y[rail, +1], y[replica, -1]))
            length = SIZES[name][1]
            cover(block, min(columns[main], columns[replica]) - 0.7, centre - length / 2 - 0.61,
                  max(columns[main], columns[replica]) + 0.7, centre + length / 2 + 0.61)

    # degeneration capacitors
    centre, band = tracks[0]
    size = SIZES["xcmn"][0]
    for model, rail, side in (("nmos", "vss", -1), ("pmos", "vdd", +1)):
        y = band[model]
        x = columns["rsn" if side < 0 else "msp"] + side * (size / 2 + 1.8)
        if model == "nmos":
            for net, sign in (("msn", +1), ("rsn", -1)):
                block.hline(y[net, sign], columns[net], x)
                block.via(x, y[net, sign], 3, 4)
                tab = mim(block, "xcmn", x, y[net, sign], sign, side)
                down(block, tab[0], tab[1], y[rail, sign])
        else:
            for net, sign in (("msp", +1), ("rsp", -1)):
                block.via(x, y[rail, sign], 3, 4)
                tab = mim(block, "xcmn", x, y[rail, sign], sign, side)
                block.hline(y[net, sign], columns[net], tab[0])
                down(block, tab[0], tab[1], y[net, sign])

    # wells and ring tie
    tie_x = nmos_right - row_width(islands(2)) - 1.0
    iso_left, iso_right, iso_bottom, iso_top = isolated_well(block, edges["nmos"], tie_x)
    biased_well(block, edges["pmos"])
    ring_y = iso_top - 0.51
    block.via(iso_right - 1.5, ring_y, 1, 4)
    block.hline(ring_y, iso_right - 1.5, columns["vdd"], "Metal4")
    block.land("vdd", columns["vdd"], ring_y, "Metal4")

    # substrate tie
    low, high = min(block.taps["vss"]), max(block.taps["vss"])
    block.place("ptap1", columns["vss"] - 0.25, low, w=0.5, l=high - low)
    for y in (low + 0.3, high - 0.3):
        block.via(columns["vss"], y, 1, 2)

    block.trunks(columns, widths={"vss": 1.0, "vdd": 1.0})
    for net in ("inm", "inr", "outm", "outr", "vss", "vdd"):
        block.label("Metal2", net, columns[net], max(block.taps[net]))
    return block


if __name__ == "__main__":
    tia_pair().write("build/gds/rx_tia_pair.gds")
    ctle_pair().write("build/gds/rx_ctle_pair.gds")

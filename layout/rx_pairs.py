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
# Layers
# ----------------------------------------------------------------------------

DRAWN = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "EXTBlock":  (111, 0),
}
LABEL = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# PCell fingers sit 0.51 um apart, and neighbouring islands of diffusion
# 0.21 um apart keep that pitch for their strips.
PITCH = 0.51
TRACK = 0.55
WIRE = 0.3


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

    # horizontal wire on Metal3 and vertical trunk on Metal2
    def hline(self, y, x1, x2, layer="Metal3"):
        self.rect(layer, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2)

    def vline(self, x, y1, y2, layer="Metal2", width=WIRE):
        self.rect(layer, x - width / 2, min(y1, y2) - WIRE / 2, x + width / 2, max(y1, y2) + WIRE / 2)

    def tap(self, net, x, y):
        self.square("Via2", x, y, 0.19)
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

# Islands of diffusion are given as strings of finger letters, and a dummy
# finger closes the row at each end. Strips between an A and a B finger are
# shared sources, so only the TIA, whose sources are common, joins them.
# Gates of A are strapped 0.36 um below the diffusion, gates of B 0.96 um
# below, and both straps leave the row on the channel side. Every strip rises
# on Metal2 to its Metal3 track above the row.
def matched_row(block, model, width, islands, left, top, nets, tracks, columns, channel):
    bottom = top - width
    track_y = {net: top + 0.45 + TRACK * index for index, net in enumerate(tracks)}
    strips, gates = [], []

    x = left
    for island in ["d", *islands, "d"]:
        fingers = len(island)
        block.place(model, x, bottom, w=width * fingers, l="0.13u", ng=str(fingers))
        for index, net in enumerate(strip_nets(island, nets)):
            strips.append((x + 0.15 + PITCH * index, net))
        for index, letter in enumerate(island):
            gates.append((x + 0.405 + PITCH * index, letter))
        if island == "d":
            tie_dummy(block, x, top)
        x += PITCH * (fingers + 1)
    right = x - 0.21

    # strips up to their tracks
    for strip_x, net in strips:
        block.rect("Metal1", strip_x - 0.125, top - 0.345, strip_x + 0.125, top - 0.055)
        block.square("Via1", strip_x, top - 0.2, 0.19)
        block.rect("Metal2", strip_x - 0.13, top - 0.345, strip_x + 0.13, track_y[net] + 0.15)
        block.square("Via2", strip_x, track_y[net], 0.19)

    # tracks out to their columns
    for net, y in track_y.items():
        xs = [strip_x for strip_x, strip_net in strips if strip_net == net]
        block.hline(y, min(xs + [columns[net]]), max(xs + [columns[net]]))
        block.tap(net, columns[net], y)

    # gate straps, stacked up to Metal3 beside the row
    for level, letter in enumerate("AB"):
        centre = bottom - 0.36 - 0.6 * level
        xs = [gate_x for gate_x, gate_letter in gates if gate_letter == letter]
        for gate_x in xs:
            block.rect("GatPoly", gate_x - 0.065, centre, gate_x + 0.065, bottom - 0.18)
            block.rect("GatPoly", gate_x - 0.15, centre - 0.18, gate_x + 0.15, centre + 0.18)
            block.square("Cont", gate_x, centre, 0.16)
        exit_x = right + 0.5 + 0.7 * level if channel > 0 else left - 0.5 - 0.7 * level
        block.rect("Metal1", min(xs + [exit_x]) - 0.15, centre - 0.13, max(xs + [exit_x]) + 0.15, centre + 0.13)
        block.via(exit_x, centre, 1, 3)
        block.hline(centre, exit_x, columns[nets["G" + letter]])
        block.tap(nets["G" + letter], columns[nets["G" + letter]], centre)

    return right


# A dummy's strips and gate are joined over its top edge.
def tie_dummy(block, x, top):
    block.rect("GatPoly", x + 0.255, top + 0.18, x + 0.555, top + 0.54)
    block.square("Cont", x + 0.405, top + 0.36, 0.16)
    block.rect("Metal1", x + 0.07, top - 0.1, x + 0.23, top + 0.49)
    block.rect("Metal1", x + 0.58, top - 0.1, x + 0.74, top + 0.49)
    block.rect("Metal1", x + 0.07, top + 0.23, x + 0.74, top + 0.49)


# Source and drain alternate along an island, and where the letter changes
# the strip must be a source.
def strip_nets(island, nets):
    if island == "d":
        return [nets["rail"]] * 2
    changes = [index for index in range(1, len(island)) if island[index - 1] != island[index]]
    first = "D" if changes and changes[0] % 2 else "S"
    found = []
    for index in range(len(island) + 1):
        role = first if index % 2 == 0 else "SD"[first == "S"]
        letters = {island[max(index - 1, 0)], island[min(index, len(island) - 1)]}
        names = {nets[role + letter] for letter in letters}
        assert len(names) == 1, f"island {island} joins {names}"
        found.append(names.pop())
    return found


def row_width(islands):
    return PITCH * (sum(len(island) + 1 for island in islands) + 4) - 0.21


# ----------------------------------------------------------------------------
# Shared parts
# ----------------------------------------------------------------------------

def transistor(name):
    width, length, fingers = SIZES[name]
    return width / fingers


# Rows are drawn in bands, NMOS left of the channel and PMOS right of it, with
# the tops of their diffusion level so that drain tracks run straight across.
def bands(block, rows, channel_x, nmos_right, pmos_left, columns, islands_of):
    top = 0.0
    edges = {"nmos": [], "pmos": []}
    for nmos, pmos, nets in rows:
        top += 1.16 + transistor(pmos)
        for model, name, rail in (("nmos", nmos, nets["nrail"]), ("pmos", pmos, nets["prail"])):
            width = transistor(name)
            islands = islands_of(SIZES[name][2])
            row_nets = dict(nets, rail=rail, SA=nets["S" + model[0] + "A"], SB=nets["S" + model[0] + "B"])
            tracks = list(dict.fromkeys(row_nets[key] for key in ("rail", "SA", "SB", "DA", "DB")))
            if model == "nmos":
                left = nmos_right - row_width(islands)
                matched_row(block, model, width, islands, left, top, row_nets, tracks, columns, channel=+1)
                edges[model].append((left, nmos_right, top - width, top))
            else:
                right = matched_row(block, model, width, islands, pmos_left, top, row_nets, tracks, columns, channel=-1)
                edges[model].append((pmos_left, right, top - width, top))
        top += 0.45 + TRACK * (len(tracks) - 1) + 0.15 + 0.35
    return edges


# isolated p-well round the NMOS rows, its ring tied to vdd, with a vpw tie
def isolated_well(block, edges, tie_x):
    left = tie_x - 0.8
    right = max(edge[1] for edge in edges) + 1.8
    bottom = min(edge[2] for edge in edges) - 1.8
    top = max(edge[3] for edge in edges) + 1.2
    block.place("isolbox", left, bottom, l=right - left + 2.1, w=top - bottom + 2.1, cont_ring="O")
    block.place("ptap1", tie_x, bottom + 1.0, w=0.5, l=top - bottom - 2.0)
    block.label("Metal1", "vpw", tie_x + 0.25, (top + bottom) / 2)
    block.label("Metal1", "vdd", left - 0.54, (top + bottom) / 2)
    return left - 1.05, right + 1.05, bottom - 1.05, top + 1.05


# nwell round the PMOS rows with a vnw tie down its far side
def biased_well(block, edges):
    left = min(edge[0] for edge in edges) - 0.6
    tie_x = max(edge[1] for edge in edges) + 1.2
    bottom = min(edge[2] for edge in edges) - 1.8
    top = max(edge[3] for edge in edges) + 1.2
    block.rect("NWell", left, bottom, tie_x + 1.5, top)
    block.place("ntap1", tie_x, bottom + 0.6, w=1.0, l=top - bottom - 1.2)
    block.label("Metal1", "vnw", tie_x + 0.5, (top + bottom) / 2)
    return left, tie_x + 1.5, bottom, top


# resistor head joined to a trunk on Metal1
def head(block, net, x_head, y, columns):
    x_trunk = columns[net]
    block.rect("Metal1", min(x_head, x_trunk) - 0.2, y - 0.15, max(x_head, x_trunk) + 0.2, y + 0.15)
    block.via(x_trunk, y, 1, 2)
    block.reach(net, y)


# MIM whose top plate drops from a TopMetal1 tab below it, and whose bottom
# plate leaves from a Metal5 tab at its side. Both end on Metal4 pads.
def mim(block, name, x_centre, y_land, side):
    size = SIZES[name][0]
    x, y = x_centre - size / 2, y_land + 1.31
    block.place("cmim", x, y, w=size, l=size)
    block.rect("TopMetal1", x_centre - 0.82, y_land - 0.82, x_centre + 0.82, y + 0.6)
    block.square("TopVia1", x_centre, y_land, 0.42)
    block.square("Metal5", x_centre, y_land, 0.62)
    block.via(x_centre, y_land, 4, 5)
    tab = x - 1.2 if side < 0 else x + size + 1.2
    block.rect("Metal5", tab + 0.3 * side, y + size / 2 - 0.3, x_centre, y + size / 2 + 0.3)
    block.via(tab, y + size / 2, 4, 5)
    return (x_centre, y_land), (tab, y + size / 2)


# Metal4 run from a pad to a trunk, stacked down onto it
def drop(block, net, point, columns):
    x, y = point
    block.rect("Metal4", min(x, columns[net]) - 0.2, y - 0.2, max(x, columns[net]) + 0.2, y + 0.2)
    block.via(columns[net], y, 2, 4)
    block.reach(net, y)


# ----------------------------------------------------------------------------
# TIA pair
# ----------------------------------------------------------------------------

def tia_pair():
    block = Block("rx_tia_pair")
    channel = ["m2", "m1", "inm", "outm", "outr", "inr", "r1", "r2"]
    columns = {net: TRACK * (index - 3.5) for index, net in enumerate(channel)}
    columns.update(vss=-17.0, vddt=16.5)
    nmos_right, pmos_left = -5.25, 3.7

    # inverters and diode loads
    common = dict(nrail="vss", prail="vddt", SnA="vss", SnB="vss", SpA="vddt", SpB="vddt")
    rows = [
        ("xm1n", "xm1p", dict(common, GA="inm", GB="inr", DA="m1", DB="r1")),
        ("xm2n", "xm2p", dict(common, GA="m1", GB="r1", DA="m2", DB="r2")),
        ("xm2dn", "xm2dp", dict(common, GA="m2", GB="r2", DA="m2", DB="r2")),
        ("xm3n", "xm3p", dict(common, GA="m2", GB="r2", DA="outm", DB="outr")),
        ("xm3dn", "xm3dp", dict(common, GA="outm", GB="outr", DA="outm", DB="outr")),
    ]
    edges = bands(block, rows, 0.0, nmos_right, pmos_left, columns, lambda fingers: ["AB", "BA"] * (fingers // 2))
    first_top = edges["pmos"][0][3]
    first_bar = edges["pmos"][0][2] - 0.96

    # RF and RF2 stripes in the channel, main and replica mirrored
    for sign, rf2, rf, port, input_net, first, second in ((-1, "xrf2m", "xrfm", "fbm", "inm", "m1", "m2"),
                                                          (+1, "xrf2m", "xrfm", "fbr", "inr", "r1", "r2")):
        width, length = SIZES[rf]
        x = sign * 0.45
        block.place("rppd", x - width / 2, first_bar + 0.28, w=width, l=length, b="0")
        head(block, input_net, x, first_bar, columns)
        block.label("Metal1", port, x, first_bar + length + 0.56)
        width, length = SIZES[rf2]
        x = sign * 1.35
        block.place("rppd", x - width / 2, first_top + 1.28, w=width, l=length, b="0")
        head(block, first, x, first_top + 1.0, columns)
        head(block, second, x, first_top + length + 1.56, columns)

    # Implant and extraction blocks of the group are drawn whole, because the
    # stripes' own ones leave notches under 0.31 um where their ends differ.
    for layer in ("pSD", "EXTBlock"):
        block.rect(layer, -1.35 - 0.45, first_bar - 0.33, 1.35 + 0.45, first_top + 1.28 + SIZES["xrf2m"][1] + 0.61)

    # photodiode and bond dummy
    top, bottom = mim(block, "xcdum", columns["inr"], first_bar - 0.8, -1)
    drop(block, "inr", top, columns)
    drop(block, "vss", bottom, columns)

    # wells
    tie_x = nmos_right - row_width(["AB", "BA"] * 2) - 1.0
    iso_left, iso_right, iso_bottom, iso_top = isolated_well(block, edges["nmos"], tie_x)
    biased_well(block, edges["pmos"])

    # supply filter, vdd on the ring above it
    width, length = SIZES["xrfil"]
    filter_x, filter_y = columns["vddt"] + 0.3 - width, iso_bottom - 2.2
    block.place("rppd", filter_x, filter_y, w=width, l=length, b="0")
    block.rect("Metal1", filter_x + 0.02, filter_y + 0.71, iso_right - 0.5, iso_bottom + 0.6)
    block.via(columns["vddt"], filter_y - 0.28, 1, 2)
    block.reach("vddt", filter_y - 0.28)

    # decoupling rows: gates strapped on top, every strip down to a tied rail
    total, length, fingers = SIZES["xcdec"]
    per_row = fingers // DECOUPLING_ROWS
    row_x = columns["vss"] + 1.5
    for row in range(DECOUPLING_ROWS):
        y = filter_y - 2.0 - 11.64 * (row + 1)
        block.place("nmos", row_x, y, w=total / DECOUPLING_ROWS, l=length, ng=str(per_row))
        pitch = length + 0.38
        span = per_row * pitch + 0.3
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

# Resistor stripes standing side by side from a common rail at y = 0, each
# joined at its far end to the trunk above it
def degeneration(block, stripes, rail, first_x, step, columns):
    xs = [first_x + step * index for index in range(len(stripes))]
    for x, (name, net) in zip(xs, stripes):
        width, length = SIZES[name]
        block.place("rppd", x - width / 2, 0.28, w=width, l=length, b="0")
        head(block, net, x, length + 0.56, columns)
    block.rect("Metal1", min(xs + [columns[rail]]) - 0.4, -0.15, max(xs + [columns[rail]]) + 0.4, 0.15)
    block.via(columns[rail], 0.0, 1, 2)
    block.reach(rail, 0.0)
    lengths = [SIZES[name][1] for name, net in stripes]
    for layer in ("pSD", "EXTBlock"):
        block.rect(layer, min(xs) - 0.7, -0.33, max(xs) + 0.7, max(lengths) + 0.89)


def ctle_pair():
    block = Block("rx_ctle_pair")
    columns = {"inm": -0.825, "outm": -0.275, "outr": 0.275, "inr": 0.825}
    nmos_right, pmos_left = -2.7, 2.7
    ring_left = nmos_right - row_width(["A", "B", "B", "A"]) - 2.85
    nwell_right = pmos_left + row_width(["A", "B", "B", "A"] * 2) + 3.7
    nmos_stripes = [("xrmn", "msn"), ("xrmln", "mln"), ("xrmln", "rln"), ("xrmn", "rsn")]
    pmos_stripes = [("xrmn", "msp"), ("xrmln", "mlp"), ("xrmln", "rlp"), ("xrmn", "rsp")]
    for index, (name, net) in enumerate(nmos_stripes):
        columns[net] = ring_left - 1.4 * (index + 1)
    for index, (name, net) in enumerate(pmos_stripes):
        columns[net] = nwell_right + 1.4 * (index + 1)
    columns.update(vss=ring_left - 7.5, vdd=nwell_right + 7.5)

    # degenerated inverters and diode loads
    common = dict(nrail="vss", prail="vdd")
    rows = [
        ("xmn", "xmp", dict(common, GA="inm", GB="inr", DA="outm", DB="outr",
                            SnA="msn", SnB="rsn", SpA="msp", SpB="rsp")),
        ("xmln", "xmlp", dict(common, GA="outm", GB="outr", DA="outm", DB="outr",
                              SnA="mln", SnB="rln", SpA="mlp", SpB="rlp")),
    ]
    edges = bands(block, rows, 0.0, nmos_right, pmos_left, columns, lambda fingers: ["A", "B", "B", "A"] * (fingers // 2))

    # wells, with the ring tied to vdd on Metal4 below the rows
    tie_x = nmos_right - row_width(["A", "B", "B", "A"]) - 1.0
    iso_left, iso_right, iso_bottom, iso_top = isolated_well(block, edges["nmos"], tie_x)
    biased_well(block, edges["pmos"])
    ring_y = iso_bottom + 0.51
    block.via(iso_right - 2.0, ring_y, 1, 4)
    drop(block, "vdd", (iso_right - 2.0, ring_y), columns)

    # degeneration resistors, main and replica side by side
    degeneration(block, nmos_stripes, "vss", columns["msn"], -1.4, columns)
    degeneration(block, pmos_stripes, "vdd", columns["msp"], 1.4, columns)

    # degeneration capacitors below the resistors
    size = SIZES["xcmn"][0]
    land = -2.5 - size - 1.31
    top, bottom = mim(block, "xcmn", columns["rsn"], land, -1)
    drop(block, "rsn", top, columns)
    drop(block, "vss", bottom, columns)
    top, bottom = mim(block, "xcmn", columns["rsn"] + size + 1.6, land, +1)
    drop(block, "msn", top, columns)
    drop(block, "vss", bottom, columns)
    top, bottom = mim(block, "xcmn", columns["rsp"], land, +1)
    drop(block, "vdd", top, columns)
    drop(block, "rsp", bottom, columns)
    top, bottom = mim(block, "xcmn", columns["rsp"] - size - 1.6, land, -1)
    drop(block, "vdd", top, columns)
    drop(block, "msp", bottom, columns)

    # substrate tie under the vss trunk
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

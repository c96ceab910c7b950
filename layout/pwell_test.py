# ----------------------------------------------------------------------------
# pwell_test.py : NMOS in an isolated p-well, PMOS in its own nwell
# ----------------------------------------------------------------------------

import os

import klayout.db as db

OUTPUT = "build/gds/pwell_test.gds"

DRAWN = {
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "Via1":    (19, 0),
    "NWell":   (31, 0),
}
LABEL = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pwell_test")


# A DTrans of two whole numbers is read as a rotation and a mirror flag, so
# offsets are always passed as vectors.
def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*DRAWN[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ----------------------------------------------------------------------------
# Two-finger transistor with its wiring
# ----------------------------------------------------------------------------

# The PCell draws fingers 0.51 um apart, each diffusion strip 0.3 um wide,
# with Metal1 over every strip and bare poly 0.18 um past the diffusion.
PITCH = 0.51


def transistor(model, x, y, drain, gate, source):
    place(model, x, y, w="2u", l="0.13u", ng="2")
    left, middle, right = (x + 0.15 + PITCH * n for n in range(3))
    top_edge = y + 1.0

    # gate strap over both fingers
    rect("GatPoly", x + 0.34, top_edge + 0.18, x + 0.34 + PITCH + 0.13, top_edge + 0.54)
    rect("Cont", x + 0.41, top_edge + 0.28, x + 0.57, top_edge + 0.44)
    rect("Metal1", x - 0.6, top_edge + 0.23, x + 0.64, top_edge + 0.49)
    label("Metal1", gate, x - 0.45, top_edge + 0.36)

    # sources joined below the diffusion
    for strip in (left, right):
        rect("Metal1", strip - 0.08, y - 0.6, strip + 0.08, y)
    rect("Metal1", left - 0.08, y - 0.6, right + 0.08, y - 0.34)
    label("Metal1", source, middle, y - 0.47)

    # drain up on Metal2
    rect("Metal1", middle - 0.155, y + 0.345, middle + 0.155, y + 0.655)
    rect("Via1", middle - 0.095, y + 0.405, middle + 0.095, y + 0.595)
    rect("Metal2", middle - 0.155, y + 0.345, middle + 0.155, top_edge + 1.0)
    label("Metal2", drain, middle, top_edge + 0.85)


def tap(name, text, x, y, width, length):
    place(name, x, y, w=f"{width}u", l=f"{length}u")
    label("Metal1", text, x + width / 2, y + length / 2)


# ----------------------------------------------------------------------------
# NMOS in the isolated p-well
# ----------------------------------------------------------------------------

# The box's inner p-well spans (0, 0) to (6.9, 4.9), inside a 1.05 um nwell ring.
place("isolbox", 0, 0, l="9u", w="7u", cont_ring="O")
transistor("nmos", 1.5, 1.8, "d", "g", "s")
tap("ptap1", "vpw", 4.2, 1.9, 0.78, 0.78)

# The ring is contacted all round, because a tie's diffusion may reach at most
# 6 um beyond its nearest contact (LU.d).
label("Metal1", "vdd", -0.54, 2.45)

# ----------------------------------------------------------------------------
# Substrate tie
# ----------------------------------------------------------------------------

tap("ptap1", "vss", -4.5, 2.0, 0.78, 0.78)

# ----------------------------------------------------------------------------
# PMOS in its own nwell
# ----------------------------------------------------------------------------

rect("NWell", 12.0, 0.8, 17.0, 4.2)
transistor("pmos", 12.5, 1.8, "dp", "gp", "sp")
tap("ntap1", "vnw", 15.2, 1.8, 1.0, 1.0)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)

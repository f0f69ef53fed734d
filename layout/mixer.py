# BILHARM mixer: cross-coupled NMOS quad and its two input resistors
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    layer = layout.layer(*LAYERS[name])
    top.shapes(layer).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(name, x, y):
    lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3")}[name]
    rect(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def label(metal, text, x, y):
    layer = layout.layer(*PINS[metal])
    top.shapes(layer).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
    top.shapes(layer).insert(db.Text(text, db.Trans(um(x), um(y))))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


# quad geometry
# Each switch is the kit's 16 um device, four fingers of 4 um with five
# source/drain strips. Strips 1 and 3 go to the RF side (xp, xn), strips 0, 2
# and 4 to the IF side.
GAP = 2.4            # between the two columns, room for the gate crossing
CHANNEL = 2.4        # between the two rows, room for the gate bars
WIDTH = 2.34
HEIGHT = 4.0
STRIP = 0.51
columns = {"left": -GAP / 2 - WIDTH, "right": GAP / 2}
rows = {"top": CHANNEL / 2, "bottom": -CHANNEL / 2 - HEIGHT}


def strip_x(column, k):
    return columns[column] + 0.15 + STRIP * k


# Diagonal pairs share a phase: lop on top left and bottom right, lon on top
# right and bottom left. The left column is xp, the right xn, the top row ifp
# and the bottom row ifn, so either mirror of the quad swaps the two phases.
for column in columns:
    for row in rows:
        place("nmos", {"w": "16u", "l": "0.13u", "ng": "4"}, columns[column], rows[row])

# gate bars toward the channel, contacted in the gap
for column in columns:
    side = -1 if column == "left" else 1
    for row in rows:
        toward = -1 if row == "top" else 1
        edge = rows[row] if row == "top" else rows[row] + HEIGHT
        near, far = edge + toward * 0.18, edge + toward * 0.62
        outer = columns[column] + (0.34 if column == "left" else WIDTH - 0.34)
        rect("poly", outer, near, side * 0.45, far)
        centre = (near + far) / 2
        for x in (0.60, 0.96):
            rect("cont", side * x - 0.08, centre - 0.08, side * x + 0.08, centre + 0.08)
        rect("m1", side * 0.45, centre - 0.13, side * 1.09, centre + 0.13)
        via("via1", side * 0.6, centre)

gate_y = CHANNEL / 2 - 0.40
jog = 0.25

# lop on Metal2: top left, down to the upper jog, across, down to bottom right
rect("m2", -0.73, gate_y, -0.47, jog - 0.13)
rect("m2", -0.73, jog - 0.13, 0.73, jog + 0.13)
rect("m2", 0.47, jog + 0.13, 0.73, -gate_y)

# lon on Metal3, the lop route mirrored top to bottom
via("via2", 0.6, gate_y)
via("via2", -0.6, -gate_y)
rect("m2", 0.4, gate_y - 0.2, 0.8, gate_y + 0.2)
rect("m2", -0.4, -gate_y - 0.2, -0.8, -gate_y + 0.2)
rect("m3", 0.47, gate_y, 0.73, -jog + 0.13)
rect("m3", 0.73, -jog - 0.13, -0.73, -jog + 0.13)
rect("m3", -0.47, -jog - 0.13, -0.73, -gate_y)

# IF straps on Metal2 beyond each row
strap = {"top": rows["top"] + HEIGHT + 0.6, "bottom": rows["bottom"] - 0.6}
for row in rows:
    toward = 1 if row == "top" else -1
    edge = rows[row] + (HEIGHT if row == "top" else 0)
    for column in columns:
        for k in (0, 2, 4):
            x = strip_x(column, k)
            rect("m1", x - 0.08, edge, x + 0.08, strap[row])
            rect("m1", x - 0.145, strap[row] - 0.35, x + 0.145, strap[row] + 0.35)
            via("via1", x, strap[row] - 0.205)
            via("via1", x, strap[row] + 0.205)
    rect("m2", columns["left"], strap[row] - 0.35, columns["right"] + WIDTH, strap[row] + 0.35)

# RF strips run the whole column, through the channel, to a bar past each strap
bar = {"top": strap["top"] + 0.9, "bottom": strap["bottom"] - 0.9}
for column in columns:
    for k in (1, 3):
        x = strip_x(column, k)
        rect("m1", x - 0.08, bar["bottom"], x + 0.08, bar["top"])
    for row in rows:
        rect("m1", strip_x(column, 1) - 0.08, bar[row] - 0.15, strip_x(column, 3) + 0.08, bar[row] + 0.15)

# input resistors, side by side under their own columns
# rsil, 0.5 um by 57 um: 0.8 kohm each
resistor_top = bar["bottom"] - 1.0
for column in columns:
    centre = columns[column] + WIDTH / 2
    place("rsil", {"w": "0.5u", "l": "57u"}, centre - 0.25, resistor_top - 57.0)
    rect("m1", centre - 0.23, resistor_top + 0.07, centre + 0.23, bar["bottom"])

# substrate taps on both sides, joined over the top
tap_x = columns["right"] + WIDTH + 0.6
tap_bottom, tap_top = bar["bottom"], bar["top"]
for x in (-tap_x - 1.0, tap_x):
    place("ptap1", {"w": "1u", "l": "%gu" % round(tap_top - tap_bottom, 2)}, x, tap_bottom)
rect("m1", -tap_x - 0.92, tap_top + 0.5, tap_x + 0.92, tap_top + 1.0)
for x in (-tap_x - 0.5, tap_x + 0.5):
    rect("m1", x - 0.42, tap_top - 0.5, x + 0.42, tap_top + 1.0)

# ports
label("m1", "rfp", columns["left"] + WIDTH / 2, resistor_top - 57.2)
label("m1", "rfn", columns["right"] + WIDTH / 2, resistor_top - 57.2)
label("m2", "lop", 0.0, jog)
label("m3", "lon", 0.0, -jog)
label("m2", "ifp", 0.0, strap["top"])
label("m2", "ifn", 0.0, strap["bottom"])
label("m1", "vss", 0.0, tap_top + 0.75)

layout.write(output)

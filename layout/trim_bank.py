# BILHARM trim bank layout, run by `make build/gds/trim_bank.gds`
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
PIN_LAYERS = {"m3": 30, "tm1": 126}

devices = {}


def device(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in devices:
        devices[key] = layout.create_cell(name, "SG13_dev", parameters)
    return devices[key]


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, child, x, y, mirror=False):
    rotation = db.DTrans.M90 if mirror else db.DTrans.R0
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def via(cell, metals, x, y):
    """Stack of vias between two metals, with landing pads below Metal5, centred at x, y."""
    stack = ["m1", "m2", "m3", "m4", "m5"]
    first, last = stack.index(metals[0]), stack.index(metals[1])
    for bottom, top in zip(stack[first:last], stack[first + 1:last + 1]):
        rect(cell, "v" + bottom[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (bottom, top):
            if metal != "m5":
                rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# unit array
# A tile is 4.4 um wide, for a thin vss line on Metal5 half-way between the
# plates, and 9.6 um tall, for a Metal2 track of every gate net in every
# row, so that every plate sees the same wiring below it.
PITCH_X, PITCH_Y = 4.4, 9.6
COLUMNS, ROWS = 14, 15
SWITCH_X, SWITCH_Y = 0.3, 0.75
CAP_X, CAP_Y = SWITCH_X + 0.5, 1.2
STACK_X, STACK_Y = SWITCH_X + 1.12, 1.05
GATE_X = SWITCH_X + 0.405
TRACK_Y, TRACK_PITCH = 1.95, 0.48

# Gate of each inner unit, by inner row from the bottom. Units sit in
# side-by-side pairs of one gate, because a plate still couples to the plates
# beside it through the vss line, and only a neighbour that switches with it
# leaves its floor alone. A pair and the pair opposite it through the array's
# centre share a gate, so every bit's centroid is the centre. A seeded search
# placed the pairs so that each bit holds its share of edge and central
# places, and so that each major carry changes about as many boundaries
# between an on and an off plate as an average step does. The smallest bits
# and the half elements sit on the centre row, each half element's lower unit
# (its dummy switch on vss) at the left, where its top plate joins the vss
# ring. The right column of the ring collects ref.
GATES = [row.split() for row in [
    "rt4 rt4 rt5 rt5 t3 t3 rt3 rt3 t5 t5 range range",
    "rt3 rt3 t5 t5 range range rt5 rt5 t4 t4 t5 t5",
    "t4 t4 range range rt4 rt4 t4 t4 rt5 rt5 rt5 rt5",
    "t2 t2 t5 t5 range range range range rt5 rt5 t5 t5",
    "t3 t3 t4 t4 rt4 rt4 rt5 rt5 t5 t5 rt5 rt5",
    "vss rround rt5 rt5 t5 t5 t5 t5 rt2 rt2 rt4 rt4",
    "vss round rt1 range t1 t0 rt0 t1 range rt1 range range",
    "rt4 rt4 rt2 rt2 t5 t5 t5 t5 rt5 rt5 range range",
    "rt5 rt5 t5 t5 rt5 rt5 rt4 rt4 t4 t4 t3 t3",
    "t5 t5 rt5 rt5 range range range range t5 t5 t2 t2",
    "rt5 rt5 rt5 rt5 t4 t4 rt4 rt4 range range t4 t4",
    "t5 t5 t4 t4 rt5 rt5 range range t5 t5 rt3 rt3",
    "range range t5 t5 rt3 rt3 t3 t3 rt5 rt5 rt4 rt4",
]]
TRACKS = ["t0", "t1", "t2", "t3", "t4", "t5", "rt0", "rt1", "rt2", "rt3", "rt4", "rt5",
          "round", "rround", "range", "vss"]
HALF_LOWER = [(6, 1), (7, 1)]


def tile(cell, column, row, gate_track):
    """One unit: the switch, its gate to a track, its drain up to the plate, and the plate above."""
    x, y = column * PITCH_X, row * PITCH_Y
    place(cell, device("nmos", w="0.6u", l="0.13u", ng=1), x + SWITCH_X, y + SWITCH_Y)
    place(cell, device("cmim", w="1.25u", l="1.25u"), x + CAP_X, y + CAP_Y)

    # source to the row's rail
    rect(cell, "m1", x + SWITCH_X + 0.07, y + 0.15, x + SWITCH_X + 0.23, y + SWITCH_Y + 0.1)

    # gate contact above the channel, then Metal1 up to its track
    rect(cell, "poly", x + SWITCH_X + 0.34, y + SWITCH_Y + 0.7, x + SWITCH_X + 0.47, y + 1.83)
    rect(cell, "poly", x + GATE_X - 0.15, y + 1.53, x + GATE_X + 0.15, y + 1.83)
    rect(cell, "cont", x + GATE_X - 0.08, y + 1.6, x + GATE_X + 0.08, y + 1.76)
    track_y = y + TRACK_Y + TRACK_PITCH * gate_track
    rect(cell, "m1", x + GATE_X - 0.125, y + 1.55, x + GATE_X + 0.125, track_y + 0.15)
    rect(cell, "v1", x + GATE_X - 0.095, track_y - 0.095, x + GATE_X + 0.095, track_y + 0.095)

    # drain to the plate
    rect(cell, "m1", x + SWITCH_X + 0.58, y + STACK_Y - 0.2, x + STACK_X + 0.2, y + STACK_Y + 0.2)
    via(cell, ("m1", "m5"), x + STACK_X, y + STACK_Y)


def dummy(cell, column, row, grounded):
    """A ring unit: the plate alone, both its plates on vss, or on ref in the collecting column."""
    x, y = column * PITCH_X, row * PITCH_Y
    place(cell, device("cmim", w="1.25u", l="1.25u"), x + CAP_X, y + CAP_Y)
    if grounded:
        rect(cell, "m1", x + STACK_X - 0.2, y + 0.15, x + STACK_X + 0.2, y + STACK_Y + 0.2)
        via(cell, ("m1", "m5"), x + STACK_X, y + STACK_Y)


def unit_array():
    cell = layout.create_cell("trim_bank_array")
    width, height = COLUMNS * PITCH_X, ROWS * PITCH_Y
    for row in range(ROWS):
        y = row * PITCH_Y

        # vss rail over a substrate tie, the length of the row
        rect(cell, "m1", -1.0, y, width, y + 0.3)
        rect(cell, "activ", -1.0, y, width, y + 0.3)
        rect(cell, "psd", -1.03, y - 0.03, width + 0.03, y + 0.33)
        for column in range(COLUMNS):
            x = column * PITCH_X + 2.2
            rect(cell, "cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)

        for column in range(COLUMNS):
            inner = 1 <= column < COLUMNS - 1 and 1 <= row < ROWS - 1
            if inner:
                net = GATES[row - 1][column - 1]
                tile(cell, column, row, TRACKS.index(net))
            else:
                dummy(cell, column, row, column < COLUMNS - 1 or row in (0, ROWS - 1))

        # gate tracks, out to the right edge
        if 1 <= row < ROWS - 1:
            for index in range(len(TRACKS)):
                track_y = y + TRACK_Y + TRACK_PITCH * index
                rect(cell, "m2", PITCH_X, track_y - 0.13, width, track_y + 0.13)

    # vss spine that joins the rails
    rect(cell, "m1", -1.0, 0, -0.4, height - PITCH_Y + 0.3)

    # Metal5 grid on vss half-way between the plates, tied to the rails in
    # every row. Without it a plate coupled to its neighbours' plates, so its
    # off floor depended on whether they were on, and the DNL on extraction
    # reached a step. Lines close to the plates cost reach instead.
    plate_right = CAP_X + 1.85
    gap = PITCH_X - 2.45
    for column in range(COLUMNS - 1):
        x = column * PITCH_X + plate_right + gap / 2
        rect(cell, "m5", x - 0.1, 0, x + 0.1, height - PITCH_Y + 0.3)
        for row in range(ROWS):
            rect(cell, "m5", x - 0.1, row * PITCH_Y - 0.05, x + 0.1, row * PITCH_Y + 0.35)
            via(cell, ("m1", "m5"), x, row * PITCH_Y + 0.15)
    for row in range(ROWS - 1):
        y = row * PITCH_Y + CAP_Y + 1.85 + (PITCH_Y - 2.45) / 2
        rect(cell, "m5", 0, y - 0.15, width, y + 0.15)

    # half elements: each lower unit's plate joins its partner's on Metal4
    for row, column in HALF_LOWER:
        y = row * PITCH_Y + STACK_Y
        rect(cell, "m4", column * PITCH_X + STACK_X - 0.2, y - 0.2, (column + 1) * PITCH_X + STACK_X + 0.2, y + 0.2)

    # TopMetal1: a stripe along each inner row for the top plates, as tall as
    # the bottom plates so that it screens them from above, ending on
    # the right column of the ring, whose dummies are tied to it through
    # TopVia1. The rest of the ring is on vss, tied to its dummies' plates.
    pad_low, pad_high = CAP_Y - 0.005, CAP_Y + 1.255
    stripe_low, stripe_high = pad_low - 0.8, pad_high + 0.8
    lower_rows = [row for row, _ in HALF_LOWER]
    left_outer = CAP_X - 0.95
    right_outer = (COLUMNS - 1) * PITCH_X + CAP_X + 2.2
    for row in range(1, ROWS - 1):
        y = row * PITCH_Y
        first = 2 if row in lower_rows else 1
        rect(cell, "tm1", first * PITCH_X + CAP_X - 0.005, y + stripe_low, right_outer, y + stripe_high)
    for row in (0, ROWS - 1):
        rect(cell, "tm1", left_outer, row * PITCH_Y + stripe_low, right_outer, row * PITCH_Y + stripe_high)
    rect(cell, "tm1", left_outer, stripe_low, CAP_X + 1.255, (ROWS - 1) * PITCH_Y + stripe_high)
    rect(cell, "tm1", (COLUMNS - 1) * PITCH_X + CAP_X - 0.005, PITCH_Y + stripe_low, right_outer,
         (ROWS - 2) * PITCH_Y + stripe_high)
    for row, column in HALF_LOWER:
        rect(cell, "tm1", CAP_X + 1.255, row * PITCH_Y + stripe_low, PITCH_X + CAP_X + 1.255, row * PITCH_Y + stripe_high)
    for row in range(1, ROWS - 1):
        y = row * PITCH_Y + CAP_Y + 0.42
        rect(cell, "tv1", CAP_X - 0.5, y, CAP_X - 0.08, y + 0.42)
        x = (COLUMNS - 1) * PITCH_X + CAP_X
        rect(cell, "tv1", x + 1.33, y, x + 1.75, y + 0.42)
    return cell, right_outer - 1.0, (ROWS // 2) * PITCH_Y + CAP_Y + 0.625


# range gate
# The inverter for range_b on the left, the pass pair in the middle and the
# pull-down on the right, with the ports out to the left on Metal2.
def range_gate():
    cell = layout.create_cell("trim_and")
    nmos_y, pmos_y = 0.8, 4.6
    place(cell, device("nmos", w="0.3u", l="0.13u", ng=1), 1.0, nmos_y)
    place(cell, device("nmos", w="2u", l="0.13u", ng=1), 2.6, nmos_y)
    place(cell, device("nmos", w="2u", l="0.13u", ng=1), 4.2, nmos_y)
    place(cell, device("pmos", w="0.3u", l="0.13u", ng=1), 1.0, pmos_y)
    place(cell, device("pmos", w="2u", l="0.13u", ng=1), 2.6, pmos_y)
    place(cell, device("ntap1", w="1u", l="1u"), 4.2, 4.8)
    rect(cell, "nwell", 0.5, 4.0, 5.6, 7.1)

    # rails with a substrate tie under vss
    rect(cell, "m1", -0.4, 0.0, 5.6, 0.3)
    rect(cell, "activ", 0.0, 0.0, 5.6, 0.3)
    rect(cell, "psd", -0.03, -0.03, 5.63, 0.33)
    for x in (0.6, 2.2, 3.8, 5.2):
        rect(cell, "cont", x - 0.08, 0.07, x + 0.08, 0.23)
    rect(cell, "m1", -0.4, 7.2, 5.6, 7.5)
    rect(cell, "m1", 1.07, 0.15, 1.23, nmos_y + 0.1)
    rect(cell, "m1", 4.27, 0.15, 4.43, nmos_y + 0.1)
    rect(cell, "m1", 1.07, pmos_y + 0.2, 1.23, 7.35)
    rect(cell, "m1", 4.5, 5.7, 4.8, 7.35)

    # b on poly: both inverter gates and the pass NMOS
    rect(cell, "poly", 1.34, 1.28, 1.47, 4.42)
    rect(cell, "poly", 1.34, 3.0, 3.07, 3.15)
    rect(cell, "poly", 2.94, 2.98, 3.07, 3.15)
    rect(cell, "poly", 1.255, 3.55, 1.555, 3.85)
    rect(cell, "cont", 1.325, 3.62, 1.485, 3.78)
    rect(cell, "m1", 1.28, 3.57, 1.53, 3.83)

    # b_bar from the inverter to the pass PMOS and the pull-down
    rect(cell, "m1", 1.58, 0.9, 2.25, 1.1)
    rect(cell, "m1", 2.05, 0.9, 2.25, 4.85)
    rect(cell, "m1", 1.58, 4.65, 2.25, 4.85)
    rect(cell, "poly", 4.54, 2.98, 4.67, 3.28)
    rect(cell, "poly", 4.455, 2.98, 4.755, 3.28)
    rect(cell, "cont", 4.525, 3.05, 4.685, 3.21)
    rect(cell, "m1", 2.05, 3.0, 4.73, 3.26)
    rect(cell, "poly", 2.94, 4.12, 3.07, 4.42)
    rect(cell, "poly", 2.855, 4.12, 3.155, 4.42)
    rect(cell, "cont", 2.925, 4.19, 3.085, 4.35)
    rect(cell, "m1", 2.05, 4.14, 3.13, 4.40)

    # a on Metal2: the pass pair's sources
    via(cell, ("m1", "m2"), 2.75, 2.55)
    via(cell, ("m1", "m2"), 2.75, 5.85)
    rect(cell, "m2", 2.65, 2.4, 2.85, 6.05)

    # out on Metal2: the pass pair's drains and the pull-down's
    via(cell, ("m1", "m2"), 3.26, 1.35)
    via(cell, ("m1", "m2"), 3.26, 4.95)
    via(cell, ("m1", "m2"), 4.86, 1.35)
    rect(cell, "m2", 3.16, 1.2, 3.36, 5.1)
    rect(cell, "m2", 3.16, 1.25, 4.96, 1.45)

    # ports, out to the left edge at these heights
    via(cell, ("m1", "m2"), 1.405, 3.7)
    via(cell, ("m1", "m2"), -0.2, 0.15)
    via(cell, ("m1", "m2"), -0.2, 7.35)
    ports = {"a": 5.85, "b": 3.7, "out": 1.35, "vss": 0.15, "vdd": 7.35}
    ends = {"a": 2.75, "b": 1.405, "out": 3.26, "vss": -0.2, "vdd": -0.2}
    for name, y in ports.items():
        rect(cell, "m2", -0.6, y - 0.13, ends[name], y + 0.13)
    return cell, ports


# top cell
top = layout.create_cell("trim_bank")
array, ref_x, ref_y = unit_array()
width, height = COLUMNS * PITCH_X, ROWS * PITCH_Y
place(top, array, 0, 0)
place(top, array, -2.0, 0, mirror=True)

# buses on Metal3 right of the bank, one for each gate net and supply
BUSES = ["t0", "t1", "t2", "t3", "t4", "t5", "rt0", "rt1", "rt2", "rt3", "rt4", "rt5",
         "round", "rround", "range", "vss", "vdd"]
bus_x = {name: width + 1.0 + 0.6 * index for index, name in enumerate(BUSES)}
gate, gate_ports = range_gate()
GATE_PITCH = 8.0
bottom = -7 * GATE_PITCH - 1.0
for name, x in bus_x.items():
    rect(top, "m3", x - 0.15, bottom, x + 0.15, height)

# bank tracks to their buses
for row in range(1, ROWS - 1):
    for index, net in enumerate(TRACKS):
        y = row * PITCH_Y + TRACK_Y + TRACK_PITCH * index
        rect(top, "m2", width, y - 0.13, bus_x[net] + 0.2, y + 0.13)
        rect(top, "v2", bus_x[net] - 0.095, y - 0.095, bus_x[net] + 0.095, y + 0.095)

# rails to the vss bus
for row in range(ROWS):
    y = row * PITCH_Y + 0.15
    rect(top, "m1", width, y - 0.15, bus_x["vss"] + 0.2, y + 0.15)
    via(top, ("m1", "m3"), bus_x["vss"], y)

# floor tracks, all on vss, through a strap left of the mirrored array
strap_x = -2.0 - width - 1.0
rect(top, "m3", strap_x - 0.15, 0, strap_x + 0.15, height)
for row in range(ROWS):
    y = row * PITCH_Y + 0.15
    rect(top, "m1", strap_x - 0.2, y - 0.15, -2.0 - width, y + 0.15)
    via(top, ("m1", "m3"), strap_x, y)
    if 1 <= row < ROWS - 1:
        for index in range(len(TRACKS)):
            y = row * PITCH_Y + TRACK_Y + TRACK_PITCH * index
            rect(top, "m2", strap_x - 0.2, y - 0.13, -2.0 - width, y + 0.13)
            rect(top, "v2", strap_x - 0.095, y - 0.095, strap_x + 0.095, y + 0.095)

# the two arrays' vss spines meet in the gap
for row in range(ROWS):
    rect(top, "m1", -1.6, row * PITCH_Y, -0.4, row * PITCH_Y + 0.3)

# range gates below the buses, ports to the buses on Metal2
gate_x = bus_x["vdd"] + 1.5
for index, (a, out) in enumerate([("t0", "rt0"), ("t1", "rt1"), ("t2", "rt2"), ("t3", "rt3"),
                                  ("t4", "rt4"), ("t5", "rt5"), ("round", "rround")]):
    y = -(index + 1) * GATE_PITCH
    place(top, gate, gate_x, y)
    for port, net in (("a", a), ("b", "range"), ("out", out), ("vss", "vss"), ("vdd", "vdd")):
        py = y + gate_ports[port]
        rect(top, "m2", bus_x[net] - 0.2, py - 0.13, gate_x - 0.6, py + 0.13)
        rect(top, "v2", bus_x[net] - 0.095, py - 0.095, bus_x[net] + 0.095, py + 0.095)

# port labels
def label(name, metal, x, y):
    top.shapes(layout.layer(PIN_LAYERS[metal], 25)).insert(db.DText(name, db.DTrans(x, y)))
    top.shapes(layout.layer(PIN_LAYERS[metal], 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


label("ref", "tm1", ref_x, ref_y)
label("floor", "tm1", -2.0 - ref_x, ref_y)
for name in ["t0", "t1", "t2", "t3", "t4", "t5", "round", "range", "vdd", "vss"]:
    label(name, "m3", bus_x[name], height - 0.5)

layout.write(output)

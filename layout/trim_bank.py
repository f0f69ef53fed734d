# BILHARM trim bank layout, run by `make build/gds/trim_bank.gds`
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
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
# A tile is 9.6 um tall, for a Metal2 track of every gate net in every row, so
# that every plate sees the same wiring below it. Rows pair up into double
# rows, the lower row flipped, so that the two rows' plates face each other
# 0.5 um apart across their shared vss rail and one TopMetal1 strap covers
# both. Each edge of a strap loads ref with about 35 aF/um whatever lies below
# it, so one strap for two rows halves that load. Tiles are 3.4 um wide: with
# no line between side-by-side plates, a wider tile only lengthens the straps.
PITCH_X, PITCH_Y = 3.4, 9.6
COLUMNS, ROWS = 14, 15
SWITCH_X, SWITCH_Y = 0.3, 0.75
CAP_X, CAP_Y = SWITCH_X + 0.5, 0.85
STACK_X, STACK_Y = SWITCH_X + 1.12, 1.05
GATE_X = SWITCH_X + 0.405
TRACK_Y, TRACK_PITCH = 1.95, 0.48
MIM_MIDDLE = CAP_Y + 0.625

# Rows from the bottom: the ring, three double rows, the centre row, three
# double rows and the ring. The lower row of each double row is flipped, and
# so is the top ring row, so that every plate row but the centre one has its
# partner row on one side and two track bands on the other.
DOUBLE_ROWS = [(1, 2), (3, 4), (5, 6), (8, 9), (10, 11), (12, 13)]
CENTRE_ROW = 7
FLIPPED = {lower for lower, _ in DOUBLE_ROWS} | {ROWS - 1}

# Gate of each inner unit. In a double row the two units of a column share a
# gate, so the plates that face each other switch together and their coupling
# never reaches the floor. Side by side the plates couple about 0.16 fF, and an
# off plate next to an on one sees that as floor, so the pairs were placed by
# a seeded search on the extracted couplings until each major carry changes
# the floor as much as an average step does. A column pair and the one
# opposite it through the array's centre share a gate, so every bit's centroid
# is the centre, but for bit 1, whose t1 and rt1 pairs sit opposite each other
# next to the centre. The centre row holds the single units: bit 0 in the
# middle, range units, and a half element at each end, its lower unit (dummy
# switch, gate "vss") outermost, where its top plate joins the vss ring.
PAIRS = [row.split() for row in [
    "rt3 rt5 rt4 range rt5 range rt5 rt5 rt5 range t4 t4",
    "t5 t5 t5 rt5 t5 t2 t3 t3 t5 t4 rt4 t5",
    "range rt5 t5 rt5 rt2 t1 rt4 range t5 t4 rt4 rt3",
    "rt3 rt4 t4 t5 range rt4 rt1 rt2 rt5 t5 rt5 range",
    "t5 rt4 t4 t5 t3 t3 t2 t5 rt5 t5 t5 t5",
    "t4 t4 range rt5 rt5 rt5 range rt5 range rt4 rt5 rt3",
]]
CENTRE = "vss round range range range t0 rt0 range range range rround vss".split()
TRACKS = ["t0", "t1", "t2", "t3", "t4", "t5", "rt0", "rt1", "rt2", "rt3", "rt4", "rt5",
          "round", "rround", "range", "vss"]
HALF_LOWER = [(CENTRE_ROW, 1), (CENTRE_ROW, COLUMNS - 2)]
HALF_UPPER = [(CENTRE_ROW, 2), (CENTRE_ROW, COLUMNS - 3)]


def gate_of(row, column):
    """Gate net of an inner unit."""
    if row == CENTRE_ROW:
        return CENTRE[column - 1]
    for index, (lower, upper) in enumerate(DOUBLE_ROWS):
        if row in (lower, upper):
            return PAIRS[index][column - 1]
    raise ValueError(row)


def at(row, local):
    """Height in the array of a height measured in the row from its rail."""
    if row in FLIPPED:
        return (row + 1) * PITCH_Y - local
    return row * PITCH_Y + local


def span(row, low, high):
    return sorted((at(row, low), at(row, high)))


def rail_middles():
    """Middle of each vss rail; the two rows of a double row share theirs."""
    middles = sorted({round(at(row, 0.15), 3) for row in range(ROWS)})
    merged = []
    for y in middles:
        if merged and y - merged[-1][-1] < 0.5:
            merged[-1].append(y)
        else:
            merged.append([y])
    return [sum(group) / len(group) for group in merged]


def place_in_row(cell, child, row, x, local):
    rotation = db.DTrans.M0 if row in FLIPPED else db.DTrans.R0
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, at(row, local)))))


def tile(cell, column, row, gate_track):
    """One unit: the switch, its gate to a track, its drain up to the plate, and the plate above."""
    x = column * PITCH_X
    place_in_row(cell, device("nmos", w="0.6u", l="0.13u", ng=1), row, x + SWITCH_X, SWITCH_Y)
    place_in_row(cell, device("cmim", w="1.25u", l="1.25u"), row, x + CAP_X, CAP_Y)

    # source to the row's rail
    low, high = span(row, 0.15, SWITCH_Y + 0.1)
    rect(cell, "m1", x + SWITCH_X + 0.07, low, x + SWITCH_X + 0.23, high)

    # gate contact above the channel, then Metal1 up to its track
    low, high = span(row, SWITCH_Y + 0.7, 1.83)
    rect(cell, "poly", x + SWITCH_X + 0.34, low, x + SWITCH_X + 0.47, high)
    low, high = span(row, 1.53, 1.83)
    rect(cell, "poly", x + GATE_X - 0.15, low, x + GATE_X + 0.15, high)
    low, high = span(row, 1.6, 1.76)
    rect(cell, "cont", x + GATE_X - 0.08, low, x + GATE_X + 0.08, high)
    track = TRACK_Y + TRACK_PITCH * gate_track
    low, high = span(row, 1.55, track + 0.15)
    rect(cell, "m1", x + GATE_X - 0.125, low, x + GATE_X + 0.125, high)
    y = at(row, track)
    rect(cell, "v1", x + GATE_X - 0.095, y - 0.095, x + GATE_X + 0.095, y + 0.095)

    # drain to the plate
    low, high = span(row, STACK_Y - 0.2, STACK_Y + 0.2)
    rect(cell, "m1", x + SWITCH_X + 0.58, low, x + STACK_X + 0.2, high)
    via(cell, ("m1", "m5"), x + STACK_X, at(row, STACK_Y))


def dummy(cell, column, row):
    """A ring unit: the plate alone, both its plates on vss."""
    x = column * PITCH_X
    place_in_row(cell, device("cmim", w="1.25u", l="1.25u"), row, x + CAP_X, CAP_Y)
    low, high = span(row, 0.15, STACK_Y + 0.2)
    rect(cell, "m1", x + STACK_X - 0.2, low, x + STACK_X + 0.2, high)
    via(cell, ("m1", "m5"), x + STACK_X, at(row, STACK_Y))


def unit_array():
    cell = layout.create_cell("trim_bank_array")
    width, height = COLUMNS * PITCH_X, ROWS * PITCH_Y
    for row in range(ROWS):
        # vss rail over a substrate tie, the length of the row
        low, high = span(row, 0, 0.3)
        rect(cell, "m1", -1.0, low, width, high)
        rect(cell, "activ", -1.0, low, width, high)
        rect(cell, "psd", -1.03, low - 0.03, width + 0.03, high + 0.03)

        for column in range(COLUMNS):
            inner = 1 <= column < COLUMNS - 1 and 1 <= row < ROWS - 1
            if inner:
                tile(cell, column, row, TRACKS.index(gate_of(row, column)))
            else:
                dummy(cell, column, row)

        # gate tracks, out to the right edge
        if 1 <= row < ROWS - 1:
            for index in range(len(TRACKS)):
                y = at(row, TRACK_Y + TRACK_PITCH * index)
                rect(cell, "m2", PITCH_X, y - 0.13, width, y + 0.13)

    # vss spine that joins the rails and ties the lines between plate rows
    rect(cell, "m1", -1.0, 0, -0.4, height)
    for y in rail_middles():
        for column in range(COLUMNS):
            x = column * PITCH_X + 2.2
            rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # Metal5 lines on vss along the middle of the track bands, between plate
    # rows that do not face each other. Side by side the plates have no line
    # between them: lines under the straps loaded ref with 0.37 fF a
    # crossing, so the placement balances the plates' coupling instead.
    plate_rows = sorted(span(row, CAP_Y - 0.6, CAP_Y + 1.85) for row in range(ROWS))
    for (_, top), (bottom, _) in zip(plate_rows, plate_rows[1:]):
        if bottom - top > 2.0:
            y = (top + bottom) / 2
            rect(cell, "m5", -0.8, y - 0.15, width, y + 0.15)
            via(cell, ("m1", "m5"), -0.6, y)

    # half elements: each lower unit's plate joins its partner's on Metal4
    for (row, column), (upper_row, upper_column) in zip(HALF_LOWER, HALF_UPPER):
        x1, y1 = column * PITCH_X + STACK_X, at(row, STACK_Y)
        x2, y2 = upper_column * PITCH_X + STACK_X, at(upper_row, STACK_Y)
        rect(cell, "m4", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    # TopMetal1: one strap over each double row's MIM pads, and one over the
    # centre row that reaches past its plates' lower edge about as far as a
    # double row's strap reaches past its upper row's. The centre row's strap
    # runs between the half elements, whose lower units' pads join the vss
    # ring at either end. A TopMetal2 bus over the second last inner column
    # joins the straps, so that the ring is on vss all round and both edge
    # columns see the same.
    reach = 0.82
    first_x = PITCH_X + CAP_X - 0.005
    last_x = (COLUMNS - 2) * PITCH_X + CAP_X + 1.255
    bus_x = (COLUMNS - 3) * PITCH_X + CAP_X + 0.625
    straps = []
    for lower, upper in DOUBLE_ROWS:
        low, high = at(lower, MIM_MIDDLE) - reach, at(upper, MIM_MIDDLE) + reach
        straps.append(round((low + high) / 2, 2))
        rect(cell, "tm1", first_x, low, last_x, high)
    low = at(CENTRE_ROW, CAP_Y - 0.6) - 0.25
    high = at(CENTRE_ROW, MIM_MIDDLE) + reach
    straps.append(round((low + high) / 2, 2))
    rect(cell, "tm1", first_x + PITCH_X, low, bus_x + 0.95, high)

    # TopMetal2 bus, a TopVia2 on each strap
    for y in straps:
        rect(cell, "tv2", bus_x - 0.45, y - 0.45, bus_x + 0.45, y + 0.45)
    rect(cell, "tm2", bus_x - 1.0, min(straps) - 1.0, bus_x + 1.0, max(straps) + 1.0)

    # vss ring tops: a bar over each ring column, tied to its dummies' plates
    # through TopVia1, and a stripe along each ring row
    bars = [(CAP_X - 0.95, CAP_X + 1.255),
            ((COLUMNS - 1) * PITCH_X + CAP_X - 0.005, (COLUMNS - 1) * PITCH_X + CAP_X + 2.2)]
    for row in (0, ROWS - 1):
        y = at(row, MIM_MIDDLE)
        rect(cell, "tm1", bars[0][0], y - 0.82, bars[1][1], y + 0.82)
    for left, right in bars:
        rect(cell, "tm1", left, at(0, MIM_MIDDLE) - 0.82, right, at(ROWS - 1, MIM_MIDDLE) + 0.82)
    for row in range(ROWS):
        y = at(row, MIM_MIDDLE)
        rect(cell, "tv1", CAP_X - 0.5, y - 0.21, CAP_X - 0.08, y + 0.21)
        x = (COLUMNS - 1) * PITCH_X + CAP_X
        rect(cell, "tv1", x + 1.33, y - 0.21, x + 1.75, y + 0.21)
    y = at(CENTRE_ROW, MIM_MIDDLE)
    rect(cell, "tm1", bars[0][1] - 0.1, y - 0.82, PITCH_X + CAP_X + 1.255, y + 0.82)
    rect(cell, "tm1", (COLUMNS - 2) * PITCH_X + CAP_X - 0.005, y - 0.82, bars[1][0] + 0.1, y + 0.82)
    return cell, bus_x, at(CENTRE_ROW, MIM_MIDDLE)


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
        y = at(row, TRACK_Y + TRACK_PITCH * index)
        rect(top, "m2", width, y - 0.13, bus_x[net] + 0.2, y + 0.13)
        rect(top, "v2", bus_x[net] - 0.095, y - 0.095, bus_x[net] + 0.095, y + 0.095)

# rails to the vss bus
for y in rail_middles():
    rect(top, "m1", width, y - 0.15, bus_x["vss"] + 0.2, y + 0.15)
    via(top, ("m1", "m3"), bus_x["vss"], y)

# floor tracks, all on vss, through a strap left of the mirrored array
strap_x = -2.0 - width - 1.0
rect(top, "m3", strap_x - 0.15, 0, strap_x + 0.15, height)
for y in rail_middles():
    rect(top, "m1", strap_x - 0.2, y - 0.15, -2.0 - width, y + 0.15)
    via(top, ("m1", "m3"), strap_x, y)
for row in range(1, ROWS - 1):
    for index in range(len(TRACKS)):
        y = at(row, TRACK_Y + TRACK_PITCH * index)
        rect(top, "m2", strap_x - 0.2, y - 0.13, -2.0 - width, y + 0.13)
        rect(top, "v2", strap_x - 0.095, y - 0.095, strap_x + 0.095, y + 0.095)

# the two arrays' vss spines meet in the gap
for y in rail_middles():
    rect(top, "m1", -1.6, y - 0.15, -0.4, y + 0.15)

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


label("ref", "tm1", ref_x - 2 * PITCH_X, ref_y)
label("floor", "tm1", -2.0 - ref_x + 2 * PITCH_X, ref_y)
for name in ["t0", "t1", "t2", "t3", "t4", "t5", "round", "range", "vdd", "vss"]:
    label(name, "m3", bus_x[name], height - 0.5)

layout.write(output)

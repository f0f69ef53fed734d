# BILHARM bridge: four arms and four couplings in a common-centroid MIM array
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bridge")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def both(name, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    rect(name, -x1, y1, -x2, y2)


def stack(x, y, lower, upper, mirrored=False):
    """Vias from metal lower up to metal upper, centred on (x, y)."""
    draw = both if mirrored else rect
    for level in range(METALS.index(lower), METALS.index(upper)):
        if VIAS[level] == "topvia1":
            draw("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            draw("m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            draw("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        else:
            draw(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for metal in METALS[level:level + 2]:
                draw(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(name, points, width=0.3, mirrored=False):
    """Manhattan path through points, drawn as rectangles."""
    draw = both if mirrored else rect
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        draw(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(metal, text, x, y):
    layer = layout.layer(*PINS[metal])
    top.shapes(layer).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
    top.shapes(layer).insert(db.Text(text, db.Trans(um(x), um(y))))


cells = {}


def device(name, params, x, y, mirrored=False):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    cell = cells[key]
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    if mirrored:
        flip = db.Trans(db.Trans.M90, um(-x), um(y))
        top.insert(db.CellInstArray(cell.cell_index(), flip))


# array grid
# Every unit is 11.5 um square (200 fF). The array is mirror-symmetric about
# x = 0, which maps dp to dn, sense to ref and dump to dumn.
UNIT = 11.5
COLUMN_GAP = 7.0
ROW_GAP = 10.0
PITCH_X = UNIT + COLUMN_GAP
PITCH_Y = UNIT + ROW_GAP
CAP = {"w": "11.5u", "l": "11.5u"}


def column_left(index):
    # index 0 is the column next to the axis on the left, 1 the outer one, 2 the dummies
    return -COLUMN_GAP / 2 - UNIT - index * PITCH_X


def row_bottom(index):
    # index 0 is the arm row above the axis, -1 the coupling row, 1 and -2 the dummies
    return ROW_GAP / 2 + index * PITCH_Y


# The sense arm (as, cs) and the reference arm (ar, cr) sit on one diagonal
# each, so both have their centroid at the middle of the array. So do the
# dummy arms (ap, cp) and (an, cn) on the outer columns.
#   ap as | ar an      arm caps, top plates dp dp | dn dn
#   cn cr | cs cp      couplings, bottom plates outn outp | outp outn
device("cmim", CAP, column_left(0), row_bottom(0), mirrored=True)      # as, ar
device("cmim", CAP, column_left(1), row_bottom(0), mirrored=True)      # ap, an
device("cmim", CAP, column_left(0), row_bottom(-1), mirrored=True)     # cr, cs
device("cmim", CAP, column_left(1), row_bottom(-1), mirrored=True)     # cn, cp

# dummy ring, shorted and tied to vss
dummy_columns = [column_left(2), column_left(1), column_left(0)]
for left in dummy_columns:
    for row in (1, -2):
        device("cmim", CAP, left, row_bottom(row), mirrored=True)
for row in (0, -1):
    device("cmim", CAP, column_left(2), row_bottom(row), mirrored=True)

ring_left = column_left(2) - 0.6
ring_right = -ring_left
ring_bottom = row_bottom(-2) - 0.6
ring_top = row_bottom(1) + UNIT + 0.6

# Metal5 joins every dummy plate, except under the outp exit at the bottom
for row in (1, -2):
    y1, y2 = row_bottom(row) - 0.6, row_bottom(row) + UNIT + 0.6
    for index in (2, 1):
        both("m5", column_left(index) + UNIT, y1, column_left(index - 1), y2)
    if row == 1:
        rect("m5", -COLUMN_GAP / 2, y1, COLUMN_GAP / 2, y2)
x1, x2 = column_left(2) - 0.6, column_left(2) + UNIT + 0.6
for row in (1, 0, -1):
    both("m5", x1, row_bottom(row - 1) + UNIT, x2, row_bottom(row))

# TopMetal1 joins the dummy top plates, except where dp and dn leave
for row in (1, -2):
    y1, y2 = row_bottom(row) + 0.08, row_bottom(row) + UNIT - 0.08
    both("tm1", column_left(2) + UNIT - 0.08, y1, column_left(1) + 0.08, y2)
    if row == -2:
        both("tm1", column_left(1) + UNIT - 0.08, y1, column_left(0) + 0.08, y2)
    rect("tm1", column_left(0) + UNIT - 0.08, y1, -column_left(0) - UNIT + 0.08, y2)
x1, x2 = column_left(2) + 0.08, column_left(2) + UNIT - 0.08
for row in (1, 0, -1):
    both("tm1", x1, row_bottom(row - 1) + UNIT - 0.08, x2, row_bottom(row) + 0.08)

# top and bottom plates shorted where both sheets cross a gap
for x, y in ((0.0, row_bottom(1) + UNIT / 2), (column_left(2) + UNIT / 2, 0.0)):
    for dy in (-1.0, 0.0, 1.0):
        both("topvia1", x - 0.21, y + dy - 0.21, x + 0.21, y + dy + 0.21)

# dp and dn: top plates joined across their gap, leaving upward on TopMetal1
gap_x = column_left(0) - COLUMN_GAP / 2
arm_y = row_bottom(0) + UNIT / 2
both("tm1", column_left(1) + UNIT - 0.08, arm_y - 1.0, column_left(0) + 0.08, arm_y + 1.0)
both("tm1", gap_x - 1.0, arm_y - 1.0, gap_x + 1.0, ring_top + 0.6)
label("tm1", "dp", gap_x, ring_top)
label("tm1", "dn", -gap_x, ring_top)

# sense and ref: as and ar bottom plates, cr and cs top plates
# Each arm node leaves its arm cap downward and its coupling cap upward into
# the middle gap, where the two nodes cross. The crossing is the one place the
# halves differ. The dummy arms cross in the top gap the same way round, so
# what the two crossings leave largely cancels between outp and outn.
arm_tab_x = -COLUMN_GAP / 2 - 0.4
both("m5", arm_tab_x - 1.0, row_bottom(0) - 2.0, arm_tab_x + 1.0, row_bottom(0) - 0.6)
stack(arm_tab_x, row_bottom(0) - 1.6, "m4", "m5", mirrored=True)
coupling_tab_x = -COLUMN_GAP / 2 - 2.2
coupling_top = row_bottom(-1) + UNIT
both("tm1", coupling_tab_x - 0.82, coupling_top - 0.08, coupling_tab_x + 0.82, coupling_top + 2.5)
stack(coupling_tab_x, coupling_top + 1.6, "m4", "tm1", mirrored=True)

upper, lower, turn = 0.6, -0.6, 0.6
wire("m4", [(arm_tab_x, row_bottom(0) - 1.6), (arm_tab_x, upper)], mirrored=True)
wire("m4", [(coupling_tab_x, coupling_top + 1.6), (coupling_tab_x, lower)], mirrored=True)
stack(arm_tab_x, upper, "m3", "m4", mirrored=True)
stack(coupling_tab_x, lower, "m3", "m4", mirrored=True)
wire("m3", [(arm_tab_x, upper), (-turn, upper)], mirrored=True)


def crossing(upper, lower, reach):
    """Left upper track to right lower track, and its mirror. One turns on
    Metal2 under the other's hop on Metal4, so each leaves Metal3 once."""
    middle = (upper + lower) / 2
    wire("m3", [(-turn, upper), (0.0, upper)])
    stack(0.0, upper, "m2", "m3")
    wire("m2", [(0.0, upper), (0.0, lower)])
    stack(0.0, lower, "m2", "m3")
    wire("m3", [(0.0, lower), (reach, lower)])
    wire("m3", [(turn, upper), (turn, middle)])
    stack(turn, middle, "m3", "m4")
    wire("m4", [(turn, middle), (-turn, middle)])
    stack(-turn, middle, "m3", "m4")
    wire("m3", [(-turn, middle), (-turn, lower), (-reach, lower)])


crossing(upper, lower, -coupling_tab_x)

# sense and ref down the middle gap to their resistors
drop_x = -2.2
stack(drop_x, upper, "m3", "m4", mirrored=True)

# outp: cr and cs bottom plates joined, leaving downward on Metal5
coupling_y = row_bottom(-1) + UNIT / 2
rect("m5", -COLUMN_GAP / 2 - 0.6, coupling_y - 1.0, COLUMN_GAP / 2 + 0.6, coupling_y + 1.0)
rect("m5", -0.5, ring_bottom - 1.5, 0.5, coupling_y)
label("m5", "outp", 0.0, ring_bottom - 1.2)

# outn: cn and cp bottom plates joined along the bottom gap
outer_left = column_left(1)
outn_tab_x = outer_left + 3.0
outn_y = row_bottom(-1) - ROW_GAP + 1.7
both("m5", outn_tab_x - 1.0, row_bottom(-1) - 1.8, outn_tab_x + 1.0, row_bottom(-1) - 0.6)
stack(outn_tab_x, row_bottom(-1) - 1.3, "m4", "m5", mirrored=True)
wire("m4", [(outn_tab_x, row_bottom(-1) - 1.3), (outn_tab_x, outn_y)], mirrored=True)
stack(outn_tab_x, outn_y, "m3", "m4", mirrored=True)
wire("m3", [(outn_tab_x, outn_y), (-outn_tab_x, outn_y)])
label("m3", "outn", 0.0, outn_y)

# dump and dumn: ap and an bottom plates, cp and cn top plates
# They cross in the top gap, then run down the outer gaps.
dummy_tab_x = column_left(1) + UNIT - 1.0
both("m5", dummy_tab_x - 1.0, row_bottom(0) + UNIT + 0.6, dummy_tab_x + 1.0, row_bottom(0) + UNIT + 2.0)
stack(dummy_tab_x, row_bottom(0) + UNIT + 1.5, "m4", "m5", mirrored=True)
top_upper = row_bottom(0) + UNIT + 4.2
top_lower = row_bottom(0) + UNIT + 3.0
wire("m4", [(dummy_tab_x, row_bottom(0) + UNIT + 1.5), (dummy_tab_x, top_lower)], mirrored=True)
stack(dummy_tab_x, top_lower, "m3", "m4", mirrored=True)
wire("m3", [(dummy_tab_x, top_lower), (-turn, top_lower)], mirrored=True)
side_x = column_left(1) - 2.5
crossing(top_lower, top_upper, -side_x)
stack(side_x, top_upper, "m3", "m4", mirrored=True)

# cn and cp top plates reach the outer gaps on TopMetal1
both("tm1", side_x - 0.82, coupling_y - 0.82, column_left(1) + 0.08, coupling_y + 0.82)
stack(side_x, coupling_y, "m4", "tm1", mirrored=True)

# loads and discharge below the array
resistor_top = ring_bottom - 4.0
load_right = side_x - 2.5
load_specs = [
    ({"w": "11.1u", "l": "11.1u"}, 11.1, resistor_top - 14.0),
    ({"w": "8.25u", "l": "8.25u"}, 8.25, resistor_top - 28.0),
]
lowest_load = load_specs[-1][2] + load_specs[-1][1] / 2
wire("m4", [(side_x, top_upper), (side_x, lowest_load)], mirrored=True)
wire("m4", [(drop_x, upper), (drop_x, resistor_top)], mirrored=True)
label("m4", "sense", drop_x, ring_bottom - 2.0)
label("m4", "ref", -drop_x, ring_bottom - 2.0)

# discharge, rppd 0.5 um by 96 um, 50 kohm to vss
RESISTOR = {"w": "0.5u", "l": "96u", "b": "0"}
resistor_bottom = resistor_top - 96.43
for x in (drop_x, side_x):
    device("rppd", RESISTOR, x - 0.25, resistor_bottom, mirrored=True)
    stack(x, resistor_top + 0.15, "m1", "m4", mirrored=True)
    both("m1", x - 0.23, resistor_top - 0.3, x + 0.23, resistor_top + 0.35)
vss_y = resistor_bottom - 1.5
for x in (drop_x, side_x):
    both("m1", x - 0.23, vss_y, x + 0.23, resistor_bottom - 0.13)
rect("m1", side_x - 0.5, vss_y - 0.5, -side_x + 0.5, vss_y + 0.3)

# vss spine on Metal2 outside the ring
vss_x = ring_left - 1.5
wire("m2", [(vss_x, ring_bottom + 2.0), (vss_x, vss_y)], width=0.6, mirrored=True)
both("m1", vss_x - 0.3, vss_y - 0.5, side_x, vss_y + 0.3)
stack(vss_x, vss_y - 0.1, "m1", "m2", mirrored=True)

# dummy ring to vss
both("m5", vss_x - 0.4, ring_bottom + 1.5, ring_left + 0.5, ring_bottom + 2.5)
stack(vss_x, ring_bottom + 2.0, "m2", "m5", mirrored=True)

# dummy loads on each outer arm node
# 11.1 um (205 fF at wcs) to vss, and 8.25 um (114 fF) through the range switch
load_bottoms = []
for params, size, bottom in load_specs:
    left = load_right - size
    device("cmim", params, left, bottom, mirrored=True)
    middle = bottom + size / 2
    both("tm1", left + size / 2, middle - 0.82, side_x, middle + 0.82)
    stack(side_x, middle, "m4", "tm1", mirrored=True)
    load_bottoms.append((left, bottom, size))

# fixed load bottom plate to vss
(left, bottom, size) = load_bottoms[0]
both("m5", vss_x - 0.4, bottom + 1.0, left, bottom + 2.0)
stack(vss_x, bottom + 1.5, "m2", "m5", mirrored=True)

# switched load: bottom plate to the range switch drain
(left, bottom, size) = load_bottoms[1]
switch_x = left + size / 2 - 0.4
switch_y = bottom - 9.0
SWITCH_W = 5.8
device("nmos", {"w": f"{SWITCH_W}u", "l": "0.13u", "ng": "1"}, switch_x, switch_y, mirrored=True)
drain_x = switch_x + 0.66
source_x = switch_x + 0.15
both("m5", drain_x - 0.4, bottom - 2.0, drain_x + 0.4, bottom)
stack(drain_x, bottom - 1.6, "m1", "m5", mirrored=True)
both("m1", drain_x - 0.08, switch_y + SWITCH_W, drain_x + 0.08, bottom - 1.6)
both("m1", source_x - 0.08, switch_y + SWITCH_W, source_x + 0.08, switch_y + SWITCH_W + 0.6)
both("m1", vss_x - 0.3, switch_y + SWITCH_W + 0.3, source_x + 0.08, switch_y + SWITCH_W + 0.6)
stack(vss_x, switch_y + SWITCH_W + 0.45, "m1", "m2", mirrored=True)

# range gate contact below the switch, range across on Metal2
gate_x = switch_x + 0.405
both("poly", gate_x - 0.065, switch_y - 0.4, gate_x + 0.065, switch_y - 0.18)
both("poly", gate_x - 0.15, switch_y - 0.75, gate_x + 0.15, switch_y - 0.4)
both("cont", gate_x - 0.08, switch_y - 0.66, gate_x + 0.08, switch_y - 0.5)
stack(gate_x, switch_y - 0.6, "m1", "m2", mirrored=True)
range_y = switch_y - 3.0
wire("m2", [(gate_x, switch_y - 0.6), (gate_x, range_y), (-gate_x, range_y), (-gate_x, switch_y - 0.6)])
label("m2", "range", 0.0, range_y)

# substrate taps beside each switch
tap_x = switch_x - 2.0
device("ptap1", {"w": "1u", "l": "4u"}, tap_x, switch_y, mirrored=True)
both("m1", vss_x - 0.3, switch_y + 1.0, tap_x + 0.5, switch_y + 1.6)
stack(vss_x, switch_y + 1.3, "m1", "m2", mirrored=True)

label("m1", "vss", 0.0, vss_y - 0.1)

# vdd has nothing to reach inside the bridge, its pin is a stub
rect("m2", -1.0, vss_y - 3.0, 1.0, vss_y - 2.6)
label("m2", "vdd", 0.0, vss_y - 2.8)

layout.write(output)

import os

import pya

# device sizes, as in cells/switch_quad.spice and cells/polyphase.spice
SWITCH = {"w": "16u", "l": "0.13u", "ng": "8"}
COUPLING_CAP = {"w": "10u", "l": "10u"}
GATE_RESISTOR = {"w": "0.5u", "l": "20u"}
FILTER_RESISTOR = {"w": "10u", "l": "0.885u"}
FILTER_CAP = {"w": "12.1u", "l": "12.1u"}

# wiring, um
STUB_W = 0.7
BUS_W = 0.8
BUS_PITCH = 2.0
LO_W = 0.6
LO_PITCH = 2.4
FEED_W = 1.0
BIAS_W = 0.6
COLUMN_GAP = 1.0
CENTRE_GAP = 5.0
FILTER_COLUMN_GAP = 2.0
FILTER_ROW_GAP = 3.0
FILTER_SHIELD_W = 1.64
# q outputs get an M1 pad that makes up for the substrate capacitance of the
# i bottom plates
FILTER_TRIM_H = 8.5

# lo channel between the two rows of coupling capacitors, from the north;
# each lo line sits between its partner and a vss shield, so no i line
# runs beside a q line
LO_LINES = ["vss", "cip", "cin", "vss", "cqp", "cqn", "vss"]
# east ends run on past the last tongue, so that both lines of a pair carry
# the same wiring capacitance
LO_TRIM = {"cip": 0.45, "cin": 0.0, "cqp": 0.0, "cqn": 1.6}

# each row, from west to east: quad, switch, device, with the mains west
# of the centre gap and the extras east of it
# both rows of a column feed one lo line, and no plate sits beside its
# partner's plate, because plates and tongues side by side would load one
# lo pair more than the other
ROWS = {
    1: [("q", 4, "m"), ("i", 4, "m"), ("q", 1, "m"), ("i", 1, "m"),
        ("i", 1, "x"), ("q", 4, "x"), ("i", 4, "x"), ("q", 1, "x")],
    -1: [("q", 3, "m"), ("i", 3, "m"), ("q", 2, "m"), ("i", 2, "m"),
         ("i", 2, "x"), ("q", 3, "x"), ("i", 3, "x"), ("q", 2, "x")],
}
# the rf buses swap places between the rows, so rfp and rfn see the same
# neighbours and the same load
ROW_BUSES = {1: ["rfp", "rfn", "ifip", "ifqp"], -1: ["rfn", "rfp", "ifin", "ifqn"]}
PROBED = {"gi1m", "gi3m", "gq1m", "gq3m"}
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def layer(name):
    return layout.layer(*LAYERS[name])


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def extent(cell, name, trans=pya.DTrans()):
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    return [shape.bbox().to_dtype(layout.dbu).transformed(trans) for shape in region.merged().each()]


class Frame:
    """Column coordinates: x from the column's west edge, y away from the lo channel."""

    def __init__(self, x, y, sign):
        self.x, self.y, self.sign = x, y, sign

    def point(self, x, y):
        return self.x + x, self.y + self.sign * y

    def box(self, name, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        top.shapes(layer(name)).insert(pya.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def place(self, cell, x, y):
        gx, gy = self.point(x, y)
        rotation = pya.DTrans.M0 if self.sign < 0 else pya.DTrans.R0
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, gx, gy)))


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))


def via(x, y, bottom, upper, columns=2, rows=2):
    names = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}
    cell = pcell("via_stack", {"b_layer": names[bottom], "t_layer": names[upper],
                               "vn_columns": columns, "vn_rows": rows})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


# device variants
switch = pcell("nmos", SWITCH)
coupling = pcell("cmim", COUPLING_CAP)
gate_resistor = pcell("rppd", GATE_RESISTOR)
filter_resistor = pcell("rppd", FILTER_RESISTOR)
filter_cap = pcell("cmim", FILTER_CAP)
tap = pcell("ptap1", {"w": "0.78u", "l": "0.78u"})

strips = sorted(extent(switch, "m1"), key=lambda b: b.left)
fingers = sorted(extent(switch, "poly"), key=lambda b: b.left)
active = extent(switch, "activ")[0]
switch_w = active.width()
cap_plate = extent(coupling, "m5")[0]
cap_top = extent(coupling, "tm1")[0]
resistor_heads = sorted(extent(gate_resistor, "m1"), key=lambda b: b.bottom)

# heights away from the channel centre: lo lines, plate, gate stack, gate
# pad, switch (gate side facing the plate), substrate line, buses; the gate
# resistor runs outwards from the pad to the bias line at the outer edge
lo_y = {k: (len(LO_LINES) - 1) / 2 * LO_PITCH - k * LO_PITCH for k in range(len(LO_LINES))}
channel = max(lo_y.values()) + LO_W / 2
plate_y = channel + 1.0
stack_y = plate_y + cap_plate.height() + 1.6
pad_y = stack_y + 0.75
device_y = pad_y + active.top + 0.51
join = (device_y + 0.25, device_y + 0.61)
vss_y = (device_y + 0.95, device_y + 1.35)
bus_y = [vss_y[1] + 0.8 + BUS_W / 2 + k * BUS_PITCH for k in range(4)]
resistor_y = pad_y + 0.13 - resistor_heads[0].bottom
bias_y = (resistor_y + resistor_heads[1].bottom, resistor_y + resistor_heads[1].bottom + 0.4)

# column: plate from 0, switch under its east part, gate resistor beside it
device_x = cap_plate.width() - 0.4 - switch_w
resistor_x = device_x + switch_w + 1.2 - resistor_heads[0].left + 0.02
column_w = resistor_x + 0.7 + COLUMN_GAP
half = len(ROWS[1]) // 2
column_x = [k * column_w + (CENTRE_GAP if k >= half else 0) for k in range(len(ROWS[1]))]
array_east = column_x[-1] + column_w - COLUMN_GAP
gap_west = column_x[half - 1] + column_w - COLUMN_GAP
tongue_x = cap_plate.width() / 2 - 0.5
lo_east = column_x[-1] + tongue_x + 2.5
lo_west = -3.0
vss_x = array_east + 1.0

if_stub = (device_x + 0.6, device_x + 0.6 + STUB_W)
rf_stub = (device_x + 2.9, device_x + 2.9 + STUB_W)


def draw_switch(x0, sign, gate, lo, rf, intermediate):
    unit = Frame(x0, 0, sign)
    device = Frame(x0, sign * device_y, -sign)
    device.place(switch, device_x, 0)

    # outer strips joined beyond the device, inner strips by Metal2 over it
    middle = active.height() / 2
    for k, strip in enumerate(strips):
        left, right = device_x + strip.left, device_x + strip.right
        if k % 2 == 0:
            device.box("m1", left, -0.61, right, 0)
        else:
            device.box("m1", left - 0.025, middle - 0.2, right + 0.025, middle + 0.2)
            device.box("via1", left - 0.015, middle - 0.095, right + 0.015, middle + 0.095)
    device.box("m1", device_x + strips[0].left, -0.61, device_x + strips[-1].right, -0.25)
    device.box("m2", device_x + strips[1].left - 0.05, middle - 0.2, device_x + strips[-2].right + 0.05, middle + 0.2)
    for x in (if_stub[0] + 0.05, if_stub[0] + 0.46):
        device.box("via1", x, -0.525, x + 0.19, -0.335)

    # stubs out to the row's buses
    buses = ROW_BUSES[sign]
    unit.box("m2", if_stub[0], join[0], if_stub[1], bus_y[buses.index(intermediate)] + 0.4)
    unit.box("m2", rf_stub[0], device_y - middle - 0.2, rf_stub[1], bus_y[buses.index(rf)] + 0.4)
    for stub, net in ((if_stub, intermediate), (rf_stub, rf)):
        via(*unit.point(sum(stub) / 2, bus_y[buses.index(net)]), "m2", "m3")

    # gate strap and pad toward the plate, resistor beside the switch
    first, last = device_x + fingers[0].left, device_x + fingers[-1].right
    device.box("poly", first, active.top + 0.17, last, active.top + 0.58)
    x = first + 0.07
    while x + 0.16 <= last - 0.07:
        device.box("cont", x, active.top + 0.3, x + 0.16, active.top + 0.46)
        x += 0.5
    unit.box("m1", first, pad_y, resistor_x + resistor_heads[0].right, pad_y + 0.26)
    unit.place(gate_resistor, resistor_x, resistor_y)
    if gate in PROBED:
        label("m1", gate, *unit.point(first + 0.3, pad_y + 0.13))

    # gate stack up to the top plate
    stack_x = device_x + switch_w / 2
    unit.box("m1", stack_x - 0.35, stack_y, stack_x + 0.35, pad_y + 0.26)
    via(*unit.point(stack_x, stack_y), "m1", "tm1")
    unit.place(coupling, -cap_plate.left, plate_y - cap_plate.bottom)
    unit.box("tm1", stack_x - 0.82, plate_y - cap_plate.bottom + cap_top.top - 1.0, stack_x + 0.82, stack_y)

    # substrate tap
    tx, ty = unit.point(device_x - 2.0, sum(vss_y) / 2)
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(tx - 0.39, ty - 0.39)))

    # lo tongue from the bottom plate down to its line, where it meets the
    # tongue of the other row
    line = [k for k, name in enumerate(LO_LINES) if name == lo][0]
    end = sign * lo_y[line]
    unit.box("m5", tongue_x, end - 0.4, tongue_x + 1.0, plate_y + 0.1)
    via(*unit.point(tongue_x + 0.5, end), "m4", "m5")


for sign, row in ROWS.items():
    for k, (quad, number, kind) in enumerate(row):
        rf = "rfp" if number in (1, 3) else "rfn"
        intermediate = f"if{quad}p" if number in (1, 4) else f"if{quad}n"
        lo = f"c{quad}p" if number in (1, 2) else f"c{quad}n"
        draw_switch(column_x[k], sign, f"g{quad}{number}{kind}", lo, rf, intermediate)

    # buses: rf over the columns, if out to the east
    for k, net in enumerate(ROW_BUSES[sign]):
        y = sign * bus_y[k]
        east = array_east if net.startswith("rf") else vss_x + 3.0
        box("m3", column_x[0], y - BUS_W / 2, east, y + BUS_W / 2)
        if net.startswith("if"):
            label("m3", net, east - 0.5, y)

    # substrate line, bias lines split at the centre gap
    y1, y2 = sorted((sign * vss_y[0], sign * vss_y[1]))
    box("m1", column_x[0] - 1.0, y1, vss_x + 0.4, y2)
    via(vss_x, sign * sum(vss_y) / 2, "m1", "m2")
    y1, y2 = sorted((sign * bias_y[0], sign * bias_y[1]))
    box("m1", column_x[0] - 1.0, y1, gap_west + 1.2, y2)
    box("m1", column_x[half] - 1.2, y1, array_east, y2)
    via(gap_west + 0.9, (y1 + y2) / 2, "m1", "m2")
    via(column_x[half] - 0.9, (y1 + y2) / 2, "m1", "m2")
    if sign > 0:
        label("m1", "vgm", column_x[0] - 0.5, (y1 + y2) / 2)
        label("m1", "vgx", array_east - 0.5, (y1 + y2) / 2)
        label("m1", "vss", vss_x - 0.5, sign * sum(vss_y) / 2)

# centre gap: bias lines and rf crossings of the lo channel
reach = bias_y[1]
box("m2", gap_west + 0.6, -reach, gap_west + 1.2, reach)
box("m2", column_x[half] - 1.2, -reach, column_x[half] - 0.6, reach)
for net, x in (("rfp", gap_west + 1.7), ("rfn", gap_west + 3.3)):
    north, south = bus_y[ROW_BUSES[1].index(net)], bus_y[ROW_BUSES[-1].index(net)]
    box("m2", x, -south - 0.4, x + FEED_W, north + 0.4)
    via(x + FEED_W / 2, north, "m2", "m3")
    via(x + FEED_W / 2, -south, "m2", "m3")
    label("m2", net, x + FEED_W / 2, 0)

# polyphase filter west of the lo lines, point-symmetric about its centre:
# ip over qp in the west column, in under qn turned half a turn in the east
# column. Each q plate faces the i plate of the other lo line across the open
# gap between the columns, and that coupling cancels the one to its own lo
# line through its series resistor. A vss shield on TopMetal1 in the gap
# between the rows screens each q plate from the i plate of its own lo line,
# and vbb runs under it.
fplate = extent(filter_cap, "m5")[0]
ftop = extent(filter_cap, "tm1")[0]
rotated = pya.DTrans(pya.DTrans.R90)
heads = sorted(extent(filter_resistor, "m1", rotated), key=lambda b: b.left)
row_y = FILTER_ROW_GAP / 2 + fplate.height() / 2
span = FILTER_COLUMN_GAP / 2 + fplate.width() + 3.2 + heads[1].right - heads[0].left + 4.5 + 0.5
filter_x = lo_west - 3.0 - span
filter_west = filter_x - span
cap_east = filter_x - FILTER_COLUMN_GAP / 2
cap_west = cap_east - fplate.width()
resistor_dx = cap_west - 3.2 - heads[1].right
lop_x = resistor_dx + heads[0].left - 2.5
vbb_x = lop_x - 2.0


class Half:
    """One column of the filter; the n side is the p side turned about the filter centre."""

    def __init__(self, side):
        self.side = side
        self.trans = pya.DTrans() if side == "p" else pya.DTrans(pya.DTrans.R180, 2 * filter_x, 0)

    def box(self, name, x1, y1, x2, y2):
        top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2).transformed(self.trans))

    def via(self, x, y, bottom, upper):
        point = self.trans * pya.DPoint(x, y)
        via(point.x, point.y, bottom, upper)

    def label(self, name, stem, x, y):
        point = self.trans * pya.DPoint(x, y)
        label(name, stem + self.side, point.x, point.y)

    def unit(self, y):
        cap_trans = pya.DTrans(cap_west - fplate.left, y - fplate.center().y)
        res_y = y - heads[0].center().y
        res_trans = pya.DTrans(pya.DTrans.R90, resistor_dx, res_y)
        top.insert(pya.DCellInstArray(filter_cap.cell_index(), self.trans * cap_trans))
        top.insert(pya.DCellInstArray(filter_resistor.cell_index(), self.trans * res_trans))
        return (heads[0].moved(resistor_dx, res_y), heads[1].moved(resistor_dx, res_y),
                fplate.transformed(cap_trans), ftop.transformed(cap_trans))


for half in (Half("p"), Half("n")):
    # cr unit: lo on the top plate, bottom plate to the east head, vbb on the west head
    west, east, plate, upper = half.unit(row_y)
    half.box("m5", east.left, row_y - 1.0, plate.left + 0.5, row_y + 1.0)
    half.via(east.center().x, row_y, "m1", "m5")
    half.label("m1", "bi", east.center().x, row_y + 2.0)
    half.via(west.center().x, row_y, "m1", "m3")
    half.box("m3", vbb_x - 0.5, row_y - 0.4, west.center().x, row_y + 0.4)
    half.box("m3", vbb_x - 0.5, -BIAS_W / 2, vbb_x + 0.5, row_y + 0.4)
    half.box("m3", vbb_x - 0.5, -BIAS_W / 2, filter_x, BIAS_W / 2)
    stack = row_y + fplate.height() / 2 + 1.6
    half.box("tm1", upper.center().x - 0.82, upper.center().y, upper.center().x + 0.82, stack)
    half.via(upper.center().x, stack, "m2", "tm1")
    half.box("m2", lop_x - 0.5, stack - 0.4, upper.center().x, stack + 0.4)
    half.box("m2", lop_x - 0.5, -row_y - 0.4, lop_x + 0.5, stack)
    half.label("m2", "lo", lop_x, stack)

    # rc unit: lo on the west head, east head to the top plate, bottom plate to vss in the row gap
    west, east, plate, upper = half.unit(-row_y)
    half.box("tm1", east.center().x - 0.82, -row_y - 0.82, upper.left + 1.0, -row_y + 0.82)
    half.via(east.center().x, -row_y, "m1", "tm1")
    half.label("m1", "bq", east.center().x, -row_y + 2.0)
    half.box("m1", east.left, -row_y - FILTER_TRIM_H / 2, plate.left - 0.5, -row_y + FILTER_TRIM_H / 2)
    half.via(west.center().x, -row_y, "m1", "m2")
    half.box("m2", lop_x - 0.5, -row_y - 0.4, west.center().x, -row_y + 0.4)
    half.box("m5", plate.center().x - 1.0, plate.top - 0.5, plate.center().x + 1.0, 0.6)
    half.via(plate.center().x, 0, "m5", "tm1")
label("m3", "vbb", filter_x, 0)

# vss shield on TopMetal1 along the row gap, fed from the middle lo shield
filter_east = 2 * filter_x - filter_west
box("tm1", filter_west, -FILTER_SHIELD_W / 2, filter_east + 1.5, FILTER_SHIELD_W / 2)
via(filter_east + 1.0, 0, "m4", "tm1")

# lo lines and shields
for k, net in enumerate(LO_LINES):
    y = lo_y[k]
    if net == "vss":
        west = filter_east if y == 0 else lo_west
        box("m4", west, y - LO_W / 2, vss_x + 0.4, y + LO_W / 2)
        via(vss_x, y, "m2", "m4")
    else:
        box("m4", lo_west, y - LO_W / 2, lo_east + LO_TRIM[net], y + LO_W / 2)
        label("m4", net, lo_west + 0.5, y)
box("m2", vss_x - 0.4, -vss_y[1], vss_x + 0.4, vss_y[1])

os.makedirs("build/gds", exist_ok=True)
layout.write(os.environ.get("CORE_GDS", "build/gds/core.gds"))

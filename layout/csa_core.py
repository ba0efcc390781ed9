import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/csa_core.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "m3_label": (30, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]

# rules in um
CUT = 0.19
PAD = 0.38
WIRE = 0.3
CONTACT = 0.16
TRACK_PITCH = 0.8
ITEM_GAP = 0.6
GROUP_GAP = 2.6
TAP_HEIGHT = 0.6
TAP_Y = -2.8

# counts
CD_UNITS = 40
COPIES = 36
COPIES_PER_GROUP = 6
TRIM_BITS = 5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("csa_core")
pcells = {}
drops = []


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        square(METALS[level], x, y, PAD)
    for level in range(first, last):
        square(CUTS[level], x, y, CUT)


def via_array(x0, y0, x1, y1, lower, upper, pitch=0.48, margin=0.1):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x0, y0, x1, y1)
    columns = int((x1 - x0 - 2 * margin - CUT) // pitch) + 1
    rows = int((y1 - y0 - 2 * margin - CUT) // pitch) + 1
    left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            for level in range(first, last):
                square(CUTS[level], round(left + column * pitch, 3), round(bottom + row * pitch, 3), CUT)


def wire(layer, x0, y0, x1, y1, width=WIRE):
    half = width / 2
    if x0 == x1:
        box(layer, x0 - half, y0, x1 + half, y1)
    else:
        box(layer, x0, y0 - half, x1, y1 + half)


def place(name, params, x, y, rotation=0):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    cell = pcells[key]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))
    return cell


def shapes_of(cell, layer, x, y, rotation=0):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    turn = db.DTrans(rotation, False, x, y)
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(turn) for polygon in region.each()),
                  key=lambda found: found.left)


def drop_up(x, y, net):
    drops.append(("below", x, y, net))


def drop_down(x, y, net):
    drops.append(("above", x, y, net))


def wide_drop(x, y, net, width):
    drops.append(("wide", x, y, net, width))


def tap_strip(x0, x1, y0, y1, kind):
    box("activ", x0, y0, x1, y1)
    if kind == "ptap":
        box("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        box("nwell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    box("m1", x0, y0, x1, y1)
    along = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    count = int((length - 0.4) // 0.4) + 1
    start = round((((x0 if along else y0) + (x1 if along else y1)) / 2 - (count - 1) * 0.2) * 100) / 100
    middle = round(((y0 + y1) / 2 if along else (x0 + x1) / 2) * 100) / 100
    for index in range(count):
        spot = start + index * 0.4
        square("cont", spot if along else middle, middle if along else spot, CONTACT)


# transistor row

def mos(x, kind, w, l, ng, drain, gate, source, drain_bar=None, source_bar=None):
    cell = place(kind, {"w": w, "l": l, "ng": str(ng)}, x, 0)
    strips = shapes_of(cell, "m1", x, 0)
    active = cell.dbbox_per_layer(layout.layer(*LAYERS["activ"])).moved(x, 0)
    poly = cell.dbbox_per_layer(layout.layer(*LAYERS["poly"])).moved(x, 0)
    centre = [(strip.left + strip.right) / 2 for strip in strips]
    drains = strips[1::2]
    sources = strips[0::2]

    # gate bar and contact
    gate_y = poly.top + 0.26
    box("poly", centre[0] - 0.2, poly.top - 0.01, poly.right, poly.top + 0.46)
    square("cont", centre[0], gate_y, CONTACT)
    via(centre[0], gate_y, "m1", "m2")
    drop_up(centre[0], gate_y, gate)

    # A wide bar given by the caller is left for it to wire, so it gets no drop.
    if drain_bar:
        for strip in drains:
            box("m1", strip.left, strip.top - 0.01, strip.right, drain_bar[1])
        box("m1", drains[0].left, drain_bar[0], drains[-1].right, drain_bar[1])
        right, height = active.right, drain_bar[1]
    else:
        drain_y = poly.top + 0.83
        drain_x = active.right + 0.65
        for strip in drains:
            box("m1", strip.left, strip.top - 0.01, strip.right, drain_y)
        box("m1", drains[0].left, drain_y - 0.13, drain_x, drain_y + 0.13)
        via(drain_x, drain_y, "m1", "m2")
        drop_up(drain_x, drain_y, drain)
        right, height = drain_x + PAD / 2, drain_y + PAD / 2

    # source bar underneath
    last = strips[-1 if ng % 2 == 0 else -2]
    if source_bar:
        for strip in sources:
            box("m1", strip.left, source_bar[0], strip.right, strip.bottom + 0.01)
        box("m1", sources[0].left, source_bar[0], last.right, source_bar[1])
    else:
        source_y = poly.bottom - 0.83
        source_x = active.left - 0.75
        for strip in sources:
            box("m1", strip.left, source_y, strip.right, strip.bottom + 0.01)
        box("m1", source_x, source_y - 0.13, last.right, source_y + 0.13)
        via(source_x, source_y, "m1", "m2")
        drop_up(source_x, source_y, source)
    return right, height, active.top


def resistor(x, w, l, first, second):
    cell = place("rppd", {"w": w, "l": l, "b": "0"}, x, 0)
    pads = sorted(shapes_of(cell, "m1", x, 0), key=lambda found: found.bottom)
    low, high = pads[0], pads[-1]
    left = low.left - 0.75
    box("m1", left, low.bottom, low.right, low.top)
    via(left, low.center().y, "m1", "m2")
    drop_up(left, low.center().y, first)
    via(high.center().x, high.center().y, "m1", "m2")
    drop_up(high.center().x, high.center().y, second)
    return high.center().x + PAD / 2, high.top, 0


def lying_resistor(x, w, l, first, second):
    length = float(l[:-1])
    origin = x + length + 0.43
    cell = place("rppd", {"w": w, "l": l, "b": "0"}, origin, 0, rotation=1)
    near, far = shapes_of(cell, "m1", origin, 0, rotation=1)
    via(near.center().x, near.center().y, "m1", "m2")
    drop_up(near.center().x, near.center().y, first)
    via(far.center().x, far.center().y, "m1", "m2")
    drop_up(far.center().x, far.center().y, second)
    return origin + 0.61, far.top, 0


# sink, its degeneration and the foot switch

SINK = ("78u", "2.5u", 13, "fold", "vbn_f")
SINK_DEGENERATION = {"w": "24u", "l": "10u", "b": "0"}
FOOT = ("160u", "0.13u", 32, "pdb")
SINK_SOURCE_BAR = (-1.9, -0.4)
FOOT_DRAIN_BAR = (10.13, 11.2)
VSSA_DROP = 6.0


def sink_stack(x):
    # The sink's 850 uA runs on Metal1 bars with Metal2 to Metal4 stacked over them
    # and on via arrays, because every ohm here adds to the 115 ohm and a 0.26 um
    # bar or a single via would carry more than the kit allows.
    sink_pad, sink_top, active_top = mos(x, "nmos", *SINK, None, source_bar=SINK_SOURCE_BAR)

    # degeneration resistor upright, its heads widened to the bars
    resistor_x = sink_pad + 0.31
    cell = place("rppd", SINK_DEGENERATION, resistor_x, 0)
    low, high = sorted(shapes_of(cell, "m1", resistor_x, 0), key=lambda found: found.bottom)
    box("m1", low.left, SINK_SOURCE_BAR[0], low.right, low.top)
    box("m1", high.left, high.bottom, high.right, FOOT_DRAIN_BAR[1])
    via_array(x + 0.07, SINK_SOURCE_BAR[0], low.right, SINK_SOURCE_BAR[1], "m1", "m4")

    # foot switch, its drain bar level with the resistor's upper head
    foot_x = high.right + 0.62 + VSSA_DROP + 0.4
    foot_right, _, _ = mos(foot_x, "nmos", *FOOT[:3], "fsink", FOOT[3], None,
                           drain_bar=FOOT_DRAIN_BAR, source_bar=SINK_SOURCE_BAR)
    via_array(high.left, FOOT_DRAIN_BAR[0], high.right, FOOT_DRAIN_BAR[1], "m1", "m4")
    via_array(foot_x + 0.6, FOOT_DRAIN_BAR[0], foot_right - 0.07, FOOT_DRAIN_BAR[1], "m1", "m4")
    for layer in ("m1", "m3", "m4"):
        box(layer, high.left, FOOT_DRAIN_BAR[0], foot_right - 0.07, FOOT_DRAIN_BAR[1])

    # foot switch source to vssa
    drop_left = foot_x - 0.4 - VSSA_DROP
    via_array(drop_left, SINK_SOURCE_BAR[0], foot_right - 0.07, SINK_SOURCE_BAR[1], "m1", "m2")
    wide_drop(drop_left + VSSA_DROP / 2, SINK_SOURCE_BAR[0], "vssa", VSSA_DROP)
    return foot_right, max(sink_top, FOOT_DRAIN_BAR[1]), active_top


# Every item reaches 0.94 um left of its origin, its source or lower drop.
LEFT_REACH = 0.94


def row_group(x, kind, net, devices):
    start = x
    x += 1.0 + ITEM_GAP + LEFT_REACH
    metal_top = active_top = 0
    for device in devices:
        if device[0] == "rppd":
            right, height, active = resistor(x, *device[1:])
        elif device[0] == "lying":
            right, height, active = lying_resistor(x, *device[1:])
        elif device[0] == "stack":
            right, height, active = sink_stack(x)
        else:
            right, height, active = mos(x, *device)
        x = right + ITEM_GAP + LEFT_REACH
        metal_top = max(metal_top, height)
        active_top = max(active_top, active)
    end = right + 0.3

    # well tie along the bottom
    tap_strip(start, end, TAP_Y, TAP_Y + TAP_HEIGHT, kind)
    via(start + 0.5, TAP_Y + TAP_HEIGHT / 2, "m1", "m2")
    drop_up(start + 0.5, TAP_Y + TAP_HEIGHT / 2, net)
    if kind == "ntap":
        box("nwell", start - 0.24, TAP_Y - 0.24, end + 0.24, active_top + 0.31)
    return end + GROUP_GAP, metal_top


def ringed_device(x, device):
    start = x
    right, height, active = mos(x + 0.6 + 0.4 + LEFT_REACH, *device)
    end = right + 0.4 + 0.6
    ring_top = height + 0.4 + 0.6

    # guard ring to vdda
    tap_strip(start, end, TAP_Y, TAP_Y + 0.6, "ntap")
    tap_strip(start, end, ring_top - 0.6, ring_top, "ntap")
    tap_strip(start, start + 0.6, TAP_Y + 0.6, ring_top - 0.6, "ntap")
    tap_strip(end - 0.6, end, TAP_Y + 0.6, ring_top - 0.6, "ntap")
    box("nwell", start - 0.24, TAP_Y - 0.24, end + 0.24, ring_top + 0.24)
    via(start + 0.3, TAP_Y + 0.3, "m1", "m2")
    drop_up(start + 0.3, TAP_Y + 0.3, "vdda")
    return end + GROUP_GAP, ring_top


# level shift resistors

SHIFT_UNIT = {"w": "1u", "l": "63u", "b": "0"}
SHIFT_UNITS = 2
SHIFT_PITCH = 2.0


def shift_resistors(x, first, second):
    # Live units lie between two dummies, every unit turned to run along the row.
    # A dummy's far end is carried back over its own body on Metal2, so both of
    # its ends sit on the second net.
    start = x
    x += 1.0 + ITEM_GAP + LEFT_REACH + 1.0
    rows = SHIFT_UNITS + 2
    length = float(SHIFT_UNIT["l"][:-1])
    ends = []
    for row in range(rows):
        cell = place("rppd", SHIFT_UNIT, x + length + 0.61, row * SHIFT_PITCH, rotation=1)
        near, far = shapes_of(cell, "m1", x + length + 0.61, row * SHIFT_PITCH, rotation=1)
        ends.append((near, far))
    right = ends[0][1].right + 1.0

    # second net down the far ends
    box("m1", ends[0][1].left, ends[0][1].bottom, ends[-1][1].right, ends[-1][1].top)
    box("m1", ends[0][1].left, ends[0][1].center().y - 0.13, right, ends[0][1].center().y + 0.13)
    via(right, ends[0][1].center().y, "m1", "m2")
    drop_up(right, ends[0][1].center().y, second)

    # first net down the near ends of the live units
    live = ends[1:-1]
    joint_x = live[0][0].left - 1.0
    middle = (live[0][0].center().y + live[-1][0].center().y) / 2
    box("m1", live[0][0].left, live[0][0].bottom, live[-1][0].right, live[-1][0].top)
    box("m1", joint_x, middle - 0.13, live[0][0].right, middle + 0.13)
    via(joint_x, middle, "m1", "m2")
    drop_up(joint_x, middle, first)

    # dummies
    for near, far in (ends[0], ends[-1]):
        via(near.center().x, near.center().y, "m1", "m2")
        via(far.center().x, far.center().y, "m1", "m2")
        wire("m2", near.center().x, near.center().y, far.center().x, far.center().y)

    # substrate tie along the bottom
    end = right + 0.5
    tap_strip(start, end, TAP_Y, TAP_Y + TAP_HEIGHT, "ptap")
    via(start + 0.5, TAP_Y + TAP_HEIGHT / 2, "m1", "m2")
    drop_up(start + 0.5, TAP_Y + TAP_HEIGHT / 2, "vssa")
    return end + GROUP_GAP, (rows - 1) * SHIFT_PITCH + 1.2


# feedback and pole-zero array

COLUMN = 1.0
CONTACT_REACH = 0.9
SECTION = "5u"
SEGMENT = "4.845u"
TIE = 6.8
TIE_BELOW = 1.3
WELL_GAP = 2.3


def chain(first, last, name, count):
    return [first] + [f"{name}_{index}" for index in range(1, count)] + [last]


def array_column(x, y, length):
    cell = place("pmos", {"w": "0.15u", "l": length, "ng": "1"}, x + 0.3, y, rotation=1)
    active = cell.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
    height = active.width()
    return (x + 0.15, y + 0.15), (x + 0.15, y + height - 0.15)


def array_group(x, y, gate, length, chains, dummy_left=False, dummy_right=False, tied_end=False):
    columns = []
    if dummy_left:
        columns.append(None)
    for nets in chains:
        for index in range(len(nets) - 1):
            columns.append((nets, index))
    if dummy_right:
        columns.append(None)

    first = x + 0.605 + (0 if dummy_left else CONTACT_REACH)
    ends = []
    for number, column in enumerate(columns):
        column_x = first + number * COLUMN
        bottom, upper = array_column(column_x, y, length)
        ends.append((bottom, upper))
        if column is None:
            # dummy: both ends and both well ties on out
            for spot in (y - TIE_BELOW, bottom[1], upper[1], y + TIE):
                via(bottom[0], spot, "m1", "m4")
            drop_down(bottom[0], y + TIE, "out")
            continue
        nets, index = column
        if index % 2 == 1:
            box("m1", ends[-2][1][0] - 0.13, upper[1] - 0.08, upper[0] + 0.13, upper[1] + 0.08)
        elif index > 0:
            box("m1", ends[-2][0][0] - 0.13, bottom[1] - 0.08, bottom[0] + 0.13, bottom[1] + 0.08)
        if index == 0:
            via(bottom[0], bottom[1], "m1", "m4")
            drop_down(bottom[0], bottom[1], nets[0])
        if index == len(nets) - 2 and index % 2 == 1:
            via(bottom[0], bottom[1], "m1", "m4")
            drop_down(bottom[0], bottom[1], nets[-1])
            if tied_end:
                via(bottom[0], y - TIE_BELOW, "m1", "m4")
        elif index == len(nets) - 2:
            # An odd chain ends at the top of its column, right above its first drop,
            # so that end is carried on Metal2 to the tie column before the group.
            via(upper[0], upper[1], "m1", "m2")
            wire("m2", x - 0.3, upper[1], upper[0], upper[1])
            via(x - 0.3, upper[1], "m2", "m4")
            drop_down(x - 0.3, upper[1], nets[-1])
    last = first + (len(columns) - 1) * COLUMN

    # gate plate with a contact at each end that faces a gap
    gate_poly = float(length[:-1])
    middle = round(y + 0.37 + gate_poly / 2, 2)
    plate_left = first - 0.105 - CONTACT_REACH
    plate_right = last + 0.405 + CONTACT_REACH
    if dummy_left:
        dummy_gate(first, y, gate_poly, -1)
        plate_left = first + COLUMN - 0.105
    if dummy_right:
        dummy_gate(last, y, gate_poly, 1)
        plate_right = last - COLUMN + 0.405
    box("poly", plate_left, y + 0.37, plate_right, y + 0.37 + gate_poly)
    box("psd", first - 0.225, y - 0.18, last + 0.525, y + gate_poly + 0.92)
    for side, contact_x in ((dummy_left, plate_left + CONTACT_REACH / 2),
                            (dummy_right, plate_right - CONTACT_REACH / 2)):
        if not side:
            square("cont", contact_x, middle, CONTACT)
            via(contact_x, middle, "m1", "m4")
            drop_down(contact_x, middle, gate)
    return last + 0.905 if dummy_right else plate_right + 0.5


def dummy_gate(column_x, y, gate_poly, side):
    # the dummy's gate goes to the tie beside it, so all its terminals are on out
    centre = column_x + 0.15 + side * 0.455
    middle = round(y + 0.37 + gate_poly / 2, 2)
    box("poly", min(centre - 0.15, column_x), y + 0.37, max(centre + 0.15, column_x + 0.3), y + 0.37 + gate_poly)
    square("cont", centre, middle, CONTACT)
    box("m1", centre - 0.13 + min(side, 0) * 0.4, middle - 0.13, centre + 0.13 + max(side, 0) * 0.4, middle + 0.13)


def tied_well(x, y, groups):
    start = x
    for gate, length, chains, dummy_left, dummy_right, tied_end in groups:
        tap_strip(x, x + 0.6, y - TIE_BELOW + 0.3, y + TIE - 0.3, "ntap")
        x = array_group(x + 0.6, y, gate, length, chains, dummy_left, dummy_right, tied_end)
    tap_strip(x, x + 0.6, y - TIE_BELOW + 0.3, y + TIE - 0.3, "ntap")
    tap_strip(start, x + 0.6, y - TIE_BELOW - 0.3, y - TIE_BELOW + 0.3, "ntap")
    tap_strip(start, x + 0.6, y + TIE - 0.3, y + TIE + 0.3, "ntap")
    box("nwell", start - 0.3, y - TIE_BELOW - 0.54, x + 0.9, y + TIE + 0.54)
    return x + 0.9


def resistor_array(y):
    segments = {bit: chain("out", "pz", f"seg{bit}", 2 ** (TRIM_BITS - 1 - bit)) for bit in range(TRIM_BITS)}
    copies = [chain("out", "pz", f"rpz{copy}", 4) for copy in range(1, COPIES + 1)]
    feedback = chain("in", "out_s", "rf", 4)
    half = COPIES // 2
    left = [("gate0", SEGMENT, [segments[0]], True, False, False)] + [
        ("vg_pz", SECTION, copies[first:min(first + COPIES_PER_GROUP, half)], False, False, False)
        for first in range(0, half, COPIES_PER_GROUP)]
    right = [
        ("vg_pz", SECTION, copies[first:min(first + COPIES_PER_GROUP, COPIES)], False, False, False)
        for first in range(half, COPIES, COPIES_PER_GROUP)] + [
        (f"gate{bit}", SEGMENT, [segments[bit]], False, bit == TRIM_BITS - 1, False)
        for bit in range(1, TRIM_BITS)]

    # Rf stands in a well of its own on out_s between the copies' two wells on out.
    # Ties between the groups keep every section within 20 um of one.
    x = tied_well(0, y, left)
    x = tied_well(x + WELL_GAP, y, [("vg_rst", SECTION, [feedback], False, False, True)])
    return tied_well(x + WELL_GAP, y, right)


# capacitors

UNIT = "25.8u"
UNIT_PLATE = 27.0
UNIT_PITCH = 29.0

# Cf in the centre of five rows of units, Cd around it and a dummy in each corner
ARRAY_ROWS = 5
ARRAY_COLUMNS = (CD_UNITS + 1 + 4) // ARRAY_ROWS
if ARRAY_ROWS * ARRAY_COLUMNS != CD_UNITS + 5 or ARRAY_COLUMNS % 2 == 0:
    raise SystemExit(f"{CD_UNITS} Cd units do not fill an odd number of columns of {ARRAY_ROWS}")


def plate_tie(x, y, net):
    # top plate brought down to an island of Metal5 below the plate
    box("topmetal1", x - 1.0, y - 2.6, x + 1.0, y + 1.5)
    box("m5", x - 1.0, y - 2.6, x + 1.0, y - 0.6)
    square("topvia1", x, y - 1.6, 0.42)
    via(x, y - 1.6, "m4", "m5")
    drop_down(x, y - 1.6, net)


def capacitor(x, y, size, top_net, bottom_net, ties=(5, 10)):
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x + 0.6, y + 0.6)
    plate_tie(x + ties[0], y, top_net)
    via(x + ties[1], y + 0.3, "m4", "m5")
    drop_down(x + ties[1], y + 0.3, bottom_net)


def unit_array(x, y):
    kinds = {}
    centre = (ARRAY_COLUMNS // 2, ARRAY_ROWS // 2)
    for i in range(ARRAY_COLUMNS):
        for j in range(ARRAY_ROWS):
            corner = i in (0, ARRAY_COLUMNS - 1) and j in (0, ARRAY_ROWS - 1)
            kinds[i, j] = "dummy" if corner else "cf" if (i, j) == centre else "cd"
            place("cmim", {"w": UNIT, "l": UNIT}, x + i * UNIT_PITCH + 0.6, y + j * UNIT_PITCH + 0.6)
    gap = UNIT_PITCH - UNIT_PLATE
    half = UNIT_PLATE / 2
    for (i, j), kind in kinds.items():
        left, bottom = x + i * UNIT_PITCH, y + j * UNIT_PITCH
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) not in kinds:
                continue
            if di:
                span = (left + UNIT_PLATE - 1.2, bottom + half - 1.0, left + UNIT_PITCH + 1.2, bottom + half + 1.0)
            else:
                span = (left + half - 1.0, bottom + UNIT_PLATE - 1.2, left + half + 1.0, bottom + UNIT_PITCH + 1.2)
            box("topmetal1", *span)
            if kind == "cd" and kinds[i + di, j + dj] == "cd":
                if di:
                    box("m5", left + UNIT_PLATE - 0.1, bottom + half - 2.0, left + UNIT_PITCH + 0.1, bottom + half + 2.0)
                else:
                    box("m5", left + half - 2.0, bottom + UNIT_PLATE - 0.1, left + half + 2.0, bottom + UNIT_PITCH + 0.1)
        if kind == "dummy":
            # dummy plates shorted together on out
            outer = left - 2.6 if i == 0 else left + UNIT_PLATE
            box("m5", outer, bottom + half - 1.1, outer + 2.6, bottom + half + 1.1)
            box("topmetal1", min(outer, left + 1.0), bottom + half - 1.1, max(outer + 2.6, left + UNIT_PLATE - 1.0), bottom + half + 1.1)
            square("topvia1", outer + 1.3, bottom + half, 0.42)

    # ties below the array
    plate_tie(x + 2 * UNIT_PITCH + 8.5, y, "out")
    via(x + UNIT_PITCH + 13.5, y + 0.3, "m4", "m5")
    drop_down(x + UNIT_PITCH + 13.5, y + 0.3, "pz")
    centre_x = x + centre[0] * UNIT_PITCH
    centre_y = y + centre[1] * UNIT_PITCH + half
    corridor = centre_x - gap / 2
    via(centre_x + 0.3, centre_y, "m4", "m5")
    wire("m4", corridor - WIRE / 2, centre_y, centre_x + 0.3, centre_y)
    drop_down(corridor, centre_y, "in")
    return x + ARRAY_COLUMNS * UNIT_PITCH + 4.0


# devices of the row, as drain, gate, source

N, P = "nmos", "pmos"
SWITCH = ("0.3u", "0.13u", 1)

INPUT = (P, "800u", "0.45u", 80, "fold", "in", "vdda")

NMOS_ROW = [
    (N, "0.5u", "0.5u", 1, "in", "frst", "out_s"),
    (N, "1u", "0.13u", 1, "in", "pre", "vrep"),
    ("stack",),
    (N, "4u", "2.5u", 1, "mid", "vbn_f", "dmsink"),
    ("lying", "2u", "16.4u", "dmsink", "fmid"),
    (N, "4u", "0.13u", 1, "fmid", "pdb", "vssa"),
    (N, "3u", "0.5u", 1, "out", "qfg", "fout"),
    (N, "4u", "0.13u", 1, "fout", "pdb", "vssa"),
    (N, "0.15u", "10u", 1, "qfg", "vcn", "vbq"),
    (N, *SWITCH, "qfg", "frst", "vbq"),
    (N, "1.2u", "2.5u", 1, "vbn", "vbn", "dbn1"),
    ("lying", "1u", "36u", "dbn1", "fb1"),
    (N, *SWITCH, "fb1", "pdb", "vssa"),
    (N, "1u", "0.13u", 1, "vbn", "frst", "vbn_f"),
    (N, "0.7u", "4u", 1, "vcn", "vcn", "fb2"),
    (N, *SWITCH, "fb2", "pdb", "vssa"),
    (N, "1u", "0.13u", 1, "vcn", "frst", "vcn_f"),
    (N, "0.4u", "0.5u", 1, "vbq", "vbq", "fb3"),
    (N, *SWITCH, "fb3", "pdb", "vssa"),
    (N, *SWITCH, "vbn", "pd", "vssa"),
    (N, *SWITCH, "vcn", "pd", "vssa"),
    (N, *SWITCH, "vbq", "pd", "vssa"),
    ("rppd", "0.5u", "3.5u", "cz", "out"),
] + [(N, *SWITCH, f"gate{bit}", f"trim{bit}", "vg_pz") for bit in range(TRIM_BITS)] + [
    # cascode last, next to the load diode at the start of the PMOS row
    (N, "40u", "0.3u", 8, "load", "vcn_f", "fold"),
]

PMOS_ROW = [
    (P, "48u", "1.5u", 8, "load", "load", "vdda"),
    (P, "48u", "1.5u", 8, "mid", "load", "vdda"),
    (P, *SWITCH, "load", "pdb", "vdda"),
    (P, "1u", "0.5u", 1, "in", "frstb", "out_s"),
    (P, "2u", "0.13u", 1, "in", "preb", "vrep"),
    (P, "16u", "0.3u", 4, "out", "mid", "vdda"),
    (P, *SWITCH, "mid", "pdb", "vdda"),
    (P, *SWITCH, "ibp", "pdb", "vdda"),
    (P, "4u", "0.13u", 1, "rtop", "pd", "vdda"),
    (P, "2u", "1u", 1, "ibp", "ibp", "rtop"),
    (P, "2u", "1u", 1, "vbn", "ibp", "vdda"),
    (P, "2u", "1u", 1, "vcn", "ibp", "vdda"),
    (P, "1u", "1u", 1, "vbq", "ibp", "vdda"),
    (P, "1u", "0.13u", 1, "vbn", "frstb", "vbn_f"),
    (P, "1u", "0.13u", 1, "vcn", "frstb", "vcn_f"),
    (P, "20u", "0.13u", 4, "rsh", "pd", "vdda"),
    (P, "40u", "1u", 4, "ibs", "ibs", "rsh"),
    (P, "40u", "1u", 4, "out_s", "ibs", "rsh"),
    (P, *SWITCH, "ibs", "pdb", "vdda"),
] + [device for bit in range(TRIM_BITS) for device in (
    (P, *SWITCH, f"gate{bit}", f"trimb{bit}", "vg_pz"),
    (P, *SWITCH, f"gate{bit}", f"trim{bit}", "vdda"))]

FILTERS = [
    ("vbn_f", (P, "0.15u", "40u", 1, "vbn", "vssa", "vbn_f")),
    ("vcn_f", (P, "0.15u", "40u", 1, "vcn", "vssa", "vcn_f")),
]

# bias filter and loop capacitors in two rows, as offset from the left, size, nets and ties
CORRIDOR = 8.0
LOWER_CAPACITORS = [(0, 70, "vcn_f", "vssa", (5, 10)),
                    (71.2 + CORRIDOR, 60, "mid", "cz", (5, 10)),
                    (71.2 + 61.2 + 2 * CORRIDOR, 10, "mid", "qfg", (3, 8))]
# The upper row reaches the channel down the two corridors of the lower row.
UPPER_CAPACITORS = [(10, 70, "vbn_f", "vssa", (63.2, 67.2)),
                    (85.2, 70, "vbn_f", "vssa", (57.2, 61.2))]
UPPER_ROW = 71.2 + 6.0
# Two more vbn_f capacitors stand over the Rpz row and reach the channel down the
# gap between that row and the unit array.
SPARE_CAPACITORS = [(-2 * 71.2 - 5.0, 70, "vbn_f", "vssa", (5, 10)),
                    (-71.2 - 2.0, 70, "vbn_f", "vssa", (5, 10))]
GAP_TRACKS = {"vbn_f": 1.2, "vssa": 2.4}

PORTS = ["vdda", "vssa", "in", "out", "pz", "ibp", "ibs", "vrep", "vg_rst", "vg_pz",
         "trim4", "trim3", "trim2", "trim1", "trim0", "trimb4", "trimb3", "trimb2", "trimb1", "trimb0",
         "pd", "pdb", "pre", "preb", "frst", "frstb"]
LABELLED = ["out_s"]
# In runs between the supplies, away from out, out_s and pz. The pz track lies
# above it, so that the drops of the copies never cross it.
UPPER_NETS = ["out_s", "out", "pz", "vssa", "in", "vdda", "vg_pz", "vg_rst", "gate0", "gate1", "gate2", "gate3",
              "gate4", "vbn_f", "vcn_f", "mid", "cz", "qfg"]
TRACK_WIDTH = {"vssa": 3.0}


# row

x, ring_top = ringed_device(0, INPUT)
x, nmos_top = row_group(x, "ptap", "vssa", NMOS_ROW)
x, pmos_top = row_group(x, "ntap", "vdda", PMOS_ROW)
x, shift_top = shift_resistors(x, "out_s", "out")
filter_top = 0
for body, device in FILTERS:
    x, height = row_group(x, "ntap", body, [device])
    filter_top = max(filter_top, height)
row_top = max(ring_top, nmos_top, pmos_top, shift_top, filter_top)

# channel
nets = sorted({drop[3] for drop in drops} | set(PORTS) | {"pz"})
order = [net for net in UPPER_NETS if net in nets] + [net for net in nets if net not in UPPER_NETS]
channel_bottom = row_top + 2.0
track = {}
edge = channel_bottom - WIRE / 2
for net in reversed(order):
    width = TRACK_WIDTH.get(net, WIRE)
    track[net] = edge + width / 2
    edge += width + TRACK_PITCH - WIRE
channel_top = edge + WIRE / 2
upper = channel_top + 2.0

# upper tier
x = resistor_array(upper + 1.84)
spare_y = upper + 3.0 + UPPER_ROW
for offset, size, top_net, bottom_net, ties in SPARE_CAPACITORS:
    # their ties run along Metal4 to the gap instead of straight down
    count = len(drops)
    capacitor(x + offset, spare_y, size, top_net, bottom_net, ties)
    del drops[count:]
    for net, tie_y, tie in ((top_net, spare_y - 1.6, ties[0]), (bottom_net, spare_y + 0.3, ties[1])):
        wire("m4", x + offset + tie, tie_y, x + GAP_TRACKS[net] + WIRE / 2, tie_y)
for net, gap_x in GAP_TRACKS.items():
    drop_down(x + gap_x, spare_y - 1.6 if net == "vbn_f" else spare_y + 0.3, net)
x = unit_array(x + 4.0, upper + 3.0)
for offset, size, top_net, bottom_net, ties in LOWER_CAPACITORS:
    capacitor(x + offset, upper + 3.0, size, top_net, bottom_net, ties)
for offset, size, top_net, bottom_net, ties in UPPER_CAPACITORS:
    capacitor(x + offset, upper + 3.0 + UPPER_ROW, size, top_net, bottom_net, ties)

# tracks, drops and port labels
channel_left = -4.0
reach = {}
for side, drop_x, drop_y, net, *size in drops:
    if side == "wide":
        half, track_half = size[0] / 2, TRACK_WIDTH.get(net, WIRE) / 2
        box("m2", drop_x - half, drop_y, drop_x + half, track[net] + track_half)
        via_array(drop_x - half, track[net] - track_half, drop_x + half, track[net] + track_half, "m2", "m3")
    elif side == "below":
        wire("m2", drop_x, drop_y, drop_x, track[net])
        via(drop_x, track[net], "m2", "m3")
    else:
        wire("m4", drop_x, track[net], drop_x, drop_y)
        via(drop_x, track[net], "m3", "m4")
    spread = size[0] / 2 - WIRE / 2 if size else 0
    low, high = reach.get(net, (drop_x, drop_x))
    reach[net] = (min(low, drop_x - spread), max(high, drop_x + spread))
for net, (low, high) in reach.items():
    if net in PORTS:
        low = channel_left
    wire("m3", low - 0.19, track[net], high + 0.19, track[net], TRACK_WIDTH.get(net, WIRE))
for net in PORTS + LABELLED:
    label_x = channel_left + 0.3 if net in PORTS else reach[net][0]
    top.shapes(layout.layer(*LAYERS["m3_label"])).insert(db.DText(net, db.DTrans(label_x, track[net])))

top.flatten(True)
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

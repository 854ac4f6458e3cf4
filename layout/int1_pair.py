import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import RISER_PITCH, Drawing  # noqa: E402

# first-stage capacitor array: units of cap_cmim, a row a top plate
UNIT = 6.4
PITCH = 8.1
FEEDBACK = 51.57

# channel tracks twice the minimum pitch apart, to halve the coupling between long neighbours
TRACK_PITCH = 0.99
RESONATOR = 2.775
CROSS_RESONATOR = 2.685

# each top plate has four rows about the centre, and each row holds the three branches
# in a pattern that is symmetric about the array's upright axis
ROW_PLATES = ["ap", "bp", "bn", "an", "an", "bn", "bp", "ap", "ap", "bp", "bn", "an", "an", "bn", "bp", "ap"]
COLUMN_BRANCHES = ["sample", "crossin", "crossdac", "sample", "crossin", "crossdac",
                   "crossdac", "crossin", "sample", "crossdac", "crossin", "sample"]

# 16 sample, 15 cross input and 15 cross dac units a plate: one cross input and one cross dac
# unit stay empty in the plate's inner row nearer the bottom, mirrored between the paths
EMPTY = {"a": (4, 6), "b": (7, 5)}

# switches of one path, in the names of int1_path: name, a, b, enable, its complement, nmos and pmos width
SWITCHES = [
    ("sresetp", "topp", "vcm", "pse", "pseb", 4, 8),
    ("ssump", "topp", "vgp", "pie", "pieb", 8, 16),
    ("sresetn", "topn", "vcm", "pse", "pseb", 4, 8),
    ("ssumn", "topn", "vgn", "pie", "pieb", 8, 16),
    ("sinp", "samplep", "inp", "ps", "psb", 2, 4),
    ("sinn", "samplen", "inn", "ps", "psb", 2, 4),
    ("srefpp", "samplep", "vrefp", "selp", "selpb", 4, 8),
    ("srefnp", "samplep", "vrefn", "seln", "selnb", 4, 8),
    ("srefnn", "samplen", "vrefn", "selp", "selpb", 4, 8),
    ("srefpn", "samplen", "vrefp", "seln", "selnb", 4, 8),
    ("scip", "crossinp", "inn", "pi", "pib", 4, 8),
    ("scin", "crossinn", "inp", "pi", "pib", 4, 8),
    ("scresetp", "crossinp", "vcm", "ps", "psb", 2, 4),
    ("scresetn", "crossinn", "vcm", "ps", "psb", 2, 4),
    ("sdresetp", "crossdacp", "vcm", "ps", "psb", 2, 4),
    ("sdresetn", "crossdacn", "vcm", "ps", "psb", 2, 4),
    ("sdrefpp", "crossdacp", "vrefp", "crossselp", "crossselpb", 4, 8),
    ("sdrefnp", "crossdacp", "vrefn", "crossseln", "crossselnb", 4, 8),
    ("sdrefnn", "crossdacn", "vrefn", "crossselp", "crossselpb", 4, 8),
    ("sdrefpn", "crossdacn", "vrefp", "crossseln", "crossselnb", 4, 8),
    ("srp", "resonatorp", "x2n", "ps", "psb", 0.5, 1),
    ("srn", "resonatorn", "x2p", "ps", "psb", 0.5, 1),
    ("srresetp", "resonatorp", "vcm", "pi", "pib", 0.5, 1),
    ("srresetn", "resonatorn", "vcm", "pi", "pib", 0.5, 1),
    ("srxp", "crossresonatorp", "x2xp", "pi", "pib", 0.5, 1),
    ("srxn", "crossresonatorn", "x2xn", "pi", "pib", 0.5, 1),
    ("srxresetp", "crossresonatorp", "vcm", "ps", "psb", 0.5, 1),
    ("srxresetn", "crossresonatorn", "vcm", "ps", "psb", 0.5, 1),
]


# the reference selection of spice/dacsel.spice: decision, complement, outputs, stack nodes
def selection(prefix, decision, complement, select, stack):
    return [
        ("n", 1, 0.45, f"{select}pb", "pi", f"{stack}p"), ("n", 1, 0.45, f"{stack}p", decision, "vssa"),
        ("n", 1, 0.45, f"{select}p", f"{select}pb", "vssa"),
        ("n", 1, 0.45, f"{select}nb", "pi", f"{stack}n"), ("n", 1, 0.45, f"{stack}n", complement, "vssa"),
        ("n", 1, 0.45, f"{select}n", f"{select}nb", "vssa"),
        ("p", 1, 0.4, f"{select}pb", "pi", "vdda"), ("p", 1, 0.4, f"{select}pb", decision, "vdda"),
        ("p", 2, 0.4, f"{select}p", f"{select}pb", "vdda"),
        ("p", 1, 0.4, f"{select}nb", "pi", "vdda"), ("p", 1, 0.4, f"{select}nb", complement, "vdda"),
        ("p", 2, 0.4, f"{select}n", f"{select}nb", "vdda"),
    ]


SELECTIONS = selection("dac", "d", "db", "sel", "stack") + selection("crossdac", "dx", "dxb", "crosssel", "crossstack")

# path nets that are pins of int1_pair, for each path
PINS = {
    "a": {"outp": "x1ap", "outn": "x1an", "x2p": "x2ap", "x2n": "x2an", "x2xp": "x2bp", "x2xn": "x2bn",
          "d": "da", "db": "dab", "dx": "db", "dxb": "dbb", "ps": "p1", "psb": "p1b", "pse": "p1e",
          "pseb": "p1eb", "pi": "p2", "pib": "p2b", "pie": "p2e", "pieb": "p2eb"},
    "b": {"outp": "x1bp", "outn": "x1bn", "x2p": "x2bp", "x2n": "x2bn", "x2xp": "x2ap", "x2xn": "x2an",
          "d": "db", "db": "dbb", "dx": "da", "dxb": "dab", "ps": "p2", "psb": "p2b", "pse": "p2e",
          "pseb": "p2eb", "pi": "p1", "pib": "p1b", "pie": "p1e", "pieb": "p1eb"},
}
SHARED = ["inp", "inn", "vrefp", "vrefn", "vcm", "vbn", "vbnc", "vbpc", "vbp", "vdda", "vssa"]
PORTS = ["inp", "inn", "vrefp", "vrefn", "vcm", "x1ap", "x1an", "x1bp", "x1bn", "x2ap", "x2an", "x2bp", "x2bn",
         "da", "dab", "db", "dbb", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb",
         "vbn", "vbnc", "vbpc", "vbp", "vdda", "vssa"]
INNER = ["topp", "topn", "samplep", "samplen", "crossinp", "crossinn", "crossdacp", "crossdacn",
         "selp", "selpb", "seln", "selnb", "crossselp", "crossselpb", "crossseln", "crossselnb",
         "stackp", "stackn", "crossstackp", "crossstackn", "resonatorp", "resonatorn",
         "crossresonatorp", "crossresonatorn", "cmfb"]

# ota pins as the path wires them
OTA_PINS = {"inp": "vgn", "inn": "vgp", "outp": "outp", "outn": "outn", "cmsense": "cmfb", "cmgate": "cmfb",
            "vcm": "vcm", "vbn": "vbn", "vbnc": "vbnc", "vbpc": "vbpc", "vbp": "vbp", "ph1": "ps",
            "ph1b": "psb", "ph2": "pi", "ph2b": "pib", "vdda": "vdda", "vssa": "vssa"}


def net(path, name):
    if name in SHARED:
        return name
    if name in PINS[path]:
        return PINS[path][name]
    return f"{name}_{path}"


drawing = Drawing("int1_pair", switch_gap=5.0)

# the two otas, path b mirrored about the pair's axis
ota = pya.Layout()
ota.read("build/layout/ota.gds")
ota_cell = drawing.layout.create_cell("ota")
ota_cell.copy_tree(ota.top_cell())
ota_box = ota.top_cell().dbbox()
labels = ota.top_cell().shapes(ota.layer(10, 25))
ota_pins = {shape.text.string: shape.text.y * ota.dbu for shape in labels.each()}
fan = len(ota_pins) * RISER_PITCH + 1.0

# fan-out columns from the ota's edge outwards, not in the order of the pins' heights: both
# inputs and both cmfb columns get only supply or bias neighbours, because a clock beside
# cmfb and a neighbour on one input alone turned the common-mode recovery into a slow
# differential error
FAN = ["vssa", "inp", "inn", "vdda", "cmgate", "vbnc", "cmsense", "vbpc", "vbn", "outp", "outn", "vcm",
       "vbp", "ph1", "ph2", "ph1b", "ph2b"]
if sorted(FAN) != sorted(ota_pins):
    raise RuntimeError("the fan-out order does not list the ota's pins")

# the otas move apart when the array and the feedback capacitors beside it are wider than both
columns, rows = len(COLUMN_BRANCHES) + 4, len(ROW_PLATES) + 2
x0 = -columns * PITCH / 2 + (PITCH - UNIT) / 2
x_ota = min(-2.0 - ota_box.right, x0 - 5.0 - FEEDBACK - 7.5 - ota_box.left)
for sign, path in ((1, "a"), (-1, "b")):
    trans = pya.DTrans(x_ota, 0.0) if sign == 1 else pya.DTrans(pya.DTrans.M90, -x_ota, 0.0)
    drawing.top.insert(pya.DCellInstArray(ota_cell.cell_index(), trans))

    # ota pins fan out beyond its outer edge on metal 2, each to a column of its own
    for index, pin in enumerate(FAN):
        y = ota_pins[pin]
        edge = sign * (x_ota + ota_box.left)
        column = edge - sign * (0.6 + index * RISER_PITCH)
        drawing.box(drawing.metal[2], column, y - 0.125, edge, y + 0.125)
        drawing.terminals.append((net(path, OTA_PINS[pin]), column, column, y, False, 2))

# switch rows above the otas, nmos below pmos, each group between rows of body ties;
# path b mirrors the order of path a
nmos = [(name, "n", width_n, 0.45, 1, a, enable, b) for name, a, b, enable, complement, width_n, width_p in SWITCHES]
pmos = [(name, "p", width_p, 0.4, 1, a, complement, b) for name, a, b, enable, complement, width_n, width_p in SWITCHES]
nmos += [("sel", kind, width, length, 1, drain, gate, source)
         for kind, width, length, drain, gate, source in SELECTIONS if kind == "n"]
pmos += [("sel", kind, width, length, 1, drain, gate, source)
         for kind, width, length, drain, gate, source in SELECTIONS if kind == "p"]
PER_ROW = 10
DEVICE_PITCH = 8.6
CORRIDOR = 8.0

left = x_ota + ota_box.left + 4.0


def switch_rows(kind, devices, y):
    # row 0 lies next to the channel on both sides, so that each switch's nmos sits
    # straight under its pmos and their shared nets share a column
    tie, tie_net = ("ptap1", "vssa") if kind == "n" else ("ntap1", "vdda")
    bottom = y
    drawing.ties(tie, left, -left - 1.0, y, tie_net)
    y += 1.0 + 1.4
    chunks = [devices[start:start + PER_ROW] for start in range(0, len(devices), PER_ROW)]
    order = list(enumerate(chunks))
    if kind == "n":
        order.reverse()
    for index, chunk in order:
        stagger = CORRIDOR + index * 2.0
        height = max(device[2] for device in chunk)
        for path in ("a", "b"):
            wired = [(name, kind_, width, length, fingers, net(path, drain), net(path, gate), net(path, source))
                     for name, kind_, width, length, fingers, drain, gate, source in chunk]
            if path == "a":
                right = drawing.row(wired, left + stagger, y, DEVICE_PITCH)
                if right > -1.5:
                    raise RuntimeError(f"row of path a reaches x = {right:.2f}")
            else:
                start = -(left + stagger) - (len(chunk) - 1) * DEVICE_PITCH - 1.13
                drawing.row(list(reversed(wired)), start, y, DEVICE_PITCH)
        drawing.box(drawing.thick_oxide, left - 0.8, y - 0.8, -left + 0.8, y + height + 1.2)
        y += height + 1.2 + 1.8
    drawing.ties(tie, left, -left - 1.0, y, tie_net)
    if kind == "p":
        drawing.box(drawing.nwell, left - 1.0, bottom - 0.5, -left + 1.0, y + 1.5)
    return y + 1.0


# nmos rows under the channel, pmos rows over it, so that half the columns come from each side
y_channel = switch_rows("n", nmos, ota_box.top + 2.0) + 1.4


# array, resonator and feedback capacitors above the channel
# one track a net, or a pair of tracks at one height for the two paths' own nets
groups = [[name] for name in PORTS + ["vgp_a", "vgn_a", "vgp_b", "vgn_b"]]
groups += [[f"{name}_a", f"{name}_b"] for name in INNER]
y_above = switch_rows("p", pmos, y_channel + len(groups) * TRACK_PITCH + 1.4)

# small capacitors of each path beyond the buses, where their columns cross nothing
y_small = y_above + 3.0
for path, sign in (("a", -1), ("b", 1)):
    x = sign * (-x_ota - ota_box.left + fan + 1.5 + 9 * RISER_PITCH + 5.0)
    for side, top_net, bottom_net in ((RESONATOR, "topp", "resonatorp"), (RESONATOR, "topn", "resonatorn"),
                                      (CROSS_RESONATOR, "topp", "crossresonatorp"),
                                      (CROSS_RESONATOR, "topn", "crossresonatorn")):
        corner = x - side if sign < 0 else x
        drawing.capacitor(side, net(path, top_net), net(path, bottom_net), corner, y_small, outward=sign)
        x += sign * 7.0

# the unit array: columns 0 and 15 and rows 0 and 17 are dummies, columns 1 and 14 carry
# each row's top plate down to metal 4
y0 = y_small + 10.0
# each row's metal-4 tracks run out to columns beyond the ota pins, clear of the switch rows
buses = {}
for path, sign in (("a", -1), ("b", 1)):
    names = ["vssa", "topp", "topn", "samplep", "samplen", "crossinp", "crossinn", "crossdacp", "crossdacn"]
    for index, name in enumerate(names):
        buses[(path, name)] = sign * (-x_ota - ota_box.left + fan + 1.5 + index * RISER_PITCH)
tops = {}


def unit(column, row):
    x, y = x0 + column * PITCH, y0 + row * PITCH
    drawing.place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, y)
    return x, y


def bottom_track(row, branch):
    return y0 + row * PITCH + {"sample": -0.3, "crossin": 0.2, "crossdac": 0.7, "vssa": 1.2}[branch]


middle = UNIT / 2
for row in range(rows):
    plate = ROW_PLATES[row - 1] if 0 < row < rows - 1 else None
    path = plate[0] if plate else None
    for column in range(columns):
        dummy = plate is None or column in (0, columns - 1)
        slot = not dummy and column in (1, columns - 2)
        index = column - 2
        if slot:
            x = x0 + column * PITCH + middle
            y = y0 + row * PITCH + middle
            drawing.box(drawing.cut[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            drawing.box(drawing.metal[5], x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            drawing.via(4, x, y)
            drawing.box(drawing.metal[4], x - 0.4, y - 0.125, x + 0.4, y + 0.125)
            continue
        if dummy:
            x, y = unit(column, row)
            drawing.via(4, x + middle, bottom_track(row, "vssa"))
            continue
        branch = COLUMN_BRANCHES[index]
        row_of_plate = [r for r in range(1, rows - 1) if ROW_PLATES[r - 1] == plate]
        inner = sorted(row_of_plate, key=lambda r: (abs(r - rows / 2 + 0.5), r))[0]
        empty = EMPTY[path]
        if row == inner and (index, branch) in ((empty[0], "crossin"), (empty[1], "crossdac")):
            continue
        x, y = unit(column, row)
        drawing.via(4, x + middle, bottom_track(row, branch))

    if plate is None:
        continue

    # top plates on a top-metal strip between the two slots; metal 4 leaves on the path's side
    side_p = plate[1]
    strip_left = x0 + PITCH + middle - 0.82
    strip_right = x0 + (columns - 2) * PITCH + middle + 0.82
    y_mid = y0 + row * PITCH + middle
    drawing.box(drawing.metal[6], strip_left, y_mid - 0.82, strip_right, y_mid + 0.82)
    sign = -1 if path == "a" else 1
    exit_x = x0 + PITCH + middle if path == "a" else x0 + (columns - 2) * PITCH + middle
    top_name = "topp" if side_p == "p" else "topn"
    bus = buses[(path, top_name)]
    drawing.box(drawing.metal[4], exit_x, y_mid - 0.125, bus, y_mid + 0.125)
    drawing.via(3, bus, y_mid)
    tops[(path, top_name)] = max(tops.get((path, top_name), 0), y_mid)
    for branch in ("sample", "crossin", "crossdac"):
        y = bottom_track(row, branch)
        name = f"{branch}{side_p}"
        bus = buses[(path, name)]
        far = x0 + (columns - 1) * PITCH + UNIT if path == "a" else x0
        drawing.box(drawing.metal[4], far, y - 0.125, bus, y + 0.125)
        drawing.via(3, bus, y)
        tops[(path, name)] = max(tops.get((path, name), 0), y)

# dummies: bottom plates on metal 4, top plates on a top-metal ring
for row in range(rows):
    y = bottom_track(row, "vssa")
    plate = ROW_PLATES[row - 1] if 0 < row < rows - 1 else None
    sides = ("a", "b") if plate is None else (plate[0],)
    for path in sides:
        bus = buses[(path, "vssa")]
        far = x0 + (columns - 1) * PITCH + UNIT if path == "a" else x0
        drawing.box(drawing.metal[4], far, y - 0.125, bus, y + 0.125)
        drawing.via(3, bus, y)
        tops[(path, "vssa")] = max(tops.get((path, "vssa"), 0), y)
for column in (0, columns - 1):
    x = x0 + column * PITCH + middle
    drawing.box(drawing.metal[6], x - 0.82, y0 + middle, x + 0.82, y0 + (rows - 1) * PITCH + middle)
for row in (0, rows - 1):
    y = y0 + row * PITCH + middle
    drawing.box(drawing.metal[6], x0 + middle, y - 0.82, x0 + (columns - 1) * PITCH + middle, y + 0.82)
ring_x = x0 + middle
drawing.box(drawing.metal[6], ring_x - 0.82, y0 - 2.9, ring_x + 0.82, y0 + middle)
drawing.top_via(ring_x, y0 - 2.2)
drawing.box(drawing.metal[4], buses[("a", "vssa")], y0 - 2.35, ring_x + 0.1, y0 - 2.05)
drawing.via(3, buses[("a", "vssa")], y0 - 2.2)

for (path, name), x in buses.items():
    drawing.terminals.append((net(path, name), x, x, tops[(path, name)], True, 3))

# feedback capacitors crossed about the array's centre, their landings in the corridors
# both landings of each capacitor fall between the array rows' metal-4 tracks, which pass under it
# at these heights, and each path's pair is centred within 0.6 um of the array
y_low = y0 + 16.55
y_high = y0 + 77.1
for x, y, path, side, outward in ((left + 3.5, y_high, "a", "p", -1), (left + 3.5, y_low, "b", "p", -1),
                                  (-left - 3.5 - FEEDBACK, y_high, "b", "n", 1),
                                  (-left - 3.5 - FEEDBACK, y_low, "a", "n", 1)):
    drawing.capacitor(FEEDBACK, net(path, f"vg{side}"), net(path, f"out{side}"), x, y, tongue=1.2, outward=outward)

# nets whose landings lie mostly over the channel take the upper tracks, so that columns from
# above and below cross each other as little as possible
def share_above(group):
    landings = [terminal[3] > y_channel for terminal in drawing.terminals if terminal[0] in group]
    return sum(landings) / len(landings)


groups.sort(key=share_above)
tracks = {name: y_channel + index * TRACK_PITCH for index, group in enumerate(groups) for name in group}
drawing.route(tracks, PORTS, min(buses.values()) - 2.0, longest_first=True,
              upper_metal_above=y_channel + len(groups) * TRACK_PITCH)
os.makedirs("build/layout", exist_ok=True)
drawing.write("build/layout/int1_pair.gds")

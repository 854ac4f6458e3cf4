import os

import pya

# devices as in spice/ota.spice: name, kind, w, l, fingers, drain, gate, source
# the input pair is drawn as two halves each, crossed about the axis
ROWS = {
    "tail": [
        ("sinkp", "n", 20, 4, 4, "sinkp", "vbn", "vssa"),
        ("cmp", "n", 10, 4, 2, "sinkp", "cmgate", "vssa"),
        ("tail", "n", 40, 4, 8, "tail", "vbn", "vssa"),
        ("cmn", "n", 10, 4, 2, "sinkn", "cmgate", "vssa"),
        ("sinkn", "n", 20, 4, 4, "sinkn", "vbn", "vssa"),
    ],
    "pair": [
        ("ncasp", "n", 12, 0.5, 2, "outp", "vbnc", "sinkp"),
        ("inp1", "n", 28, 1.8, 4, "foldn", "inp", "tail"),
        ("inn1", "n", 28, 1.8, 4, "foldp", "inn", "tail"),
        ("inn2", "n", 28, 1.8, 4, "foldp", "inn", "tail"),
        ("inp2", "n", 28, 1.8, 4, "foldn", "inp", "tail"),
        ("ncasn", "n", 12, 0.5, 2, "outn", "vbnc", "sinkn"),
        ("holdop1", "n", 0.6, 0.45, 1, "outp", "ph1", "refoutp"),
        ("holdon1", "n", 0.6, 0.45, 1, "outn", "ph1", "refoutn"),
        ("holdsp1", "n", 0.6, 0.45, 1, "cmsense", "ph1", "refsensep"),
        ("holdsn1", "n", 0.6, 0.45, 1, "cmsense", "ph1", "refsensen"),
        ("intop1", "n", 0.6, 0.45, 1, "vcm", "ph2", "refoutp"),
        ("inton1", "n", 0.6, 0.45, 1, "vcm", "ph2", "refoutn"),
        ("intsp1", "n", 0.6, 0.45, 1, "vbn", "ph2", "refsensep"),
        ("intsn1", "n", 0.6, 0.45, 1, "vbn", "ph2", "refsensen"),
    ],
    "pmos": [
        ("holdop2", "p", 1.2, 0.4, 1, "outp", "ph1b", "refoutp"),
        ("holdon2", "p", 1.2, 0.4, 1, "outn", "ph1b", "refoutn"),
        ("holdsp2", "p", 1.2, 0.4, 1, "cmsense", "ph1b", "refsensep"),
        ("holdsn2", "p", 1.2, 0.4, 1, "cmsense", "ph1b", "refsensen"),
        ("intop2", "p", 1.2, 0.4, 1, "vcm", "ph2b", "refoutp"),
        ("inton2", "p", 1.2, 0.4, 1, "vcm", "ph2b", "refoutn"),
        ("intsp2", "p", 1.2, 0.4, 1, "vbn", "ph2b", "refsensep"),
        ("intsn2", "p", 1.2, 0.4, 1, "vbn", "ph2b", "refsensen"),
        ("srcp", "p", 72, 2.5, 8, "foldp", "vbp", "vdda"),
        ("casp", "p", 32, 0.5, 4, "outp", "vbpc", "foldp"),
        ("casn", "p", 32, 0.5, 4, "outn", "vbpc", "foldn"),
        ("srcn", "p", 72, 2.5, 8, "foldn", "vbp", "vdda"),
    ],
}

# capacitors: name, side in um, top plate, bottom plate
CAPS = [
    ("loadp", 12.85, "outp", "vssa"),
    ("sensep", 10.0, "outp", "cmsense"),
    ("refp", 7.0, "refoutp", "refsensep"),
    ("refn", 7.0, "refoutn", "refsensen"),
    ("sensen", 10.0, "outn", "cmsense"),
    ("loadn", 12.85, "outn", "vssa"),
]

# one horizontal track a net in the channel between the nmos and pmos rows
TRACKS = ["vssa", "cmgate", "tail", "sinkp", "sinkn", "inp", "inn", "vbnc", "ph1", "ph2", "vbn",
          "foldp", "foldn", "outp", "outn", "vcm", "cmsense", "refoutp", "refoutn", "refsensep",
          "refsensen", "ph1b", "ph2b", "vbpc", "vbp", "vdda"]
PORTS = ["inp", "inn", "outp", "outn", "cmsense", "cmgate", "vcm", "vbn", "vbnc", "vbpc", "vbp",
         "ph1", "ph1b", "ph2", "ph2b", "vdda", "vssa"]

GAP = 1.5
SWITCH_GAP = 3.6
RISER = 0.2
RISER_PITCH = 0.45

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0),
         4: layout.layer(50, 0), 5: layout.layer(67, 0), 6: layout.layer(126, 0)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0),
       4: layout.layer(66, 0), 5: layout.layer(125, 0)}
PIN = layout.layer(10, 2)
TEXT = layout.layer(10, 25)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(level, x, y):
    # square cut, with the end enclosure on the upright sides
    half = 0.095
    box(VIA[level], x - half, y - half, x + half, y + half)
    side = 0.01 if level == 1 else 0.005
    box(METAL[level], x - half - side, y - half - 0.05, x + half + side, y + half + 0.05)
    box(METAL[level + 1], x - half - 0.005, y - half - 0.05, x + half + 0.005, y + half + 0.05)


def place(cell_name, params, x, y):
    cell = layout.create_cell(cell_name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# terminals wait for their riser: net, lowest and highest x of the landing, y, whether x is fixed,
# and the metal the landing is on
terminals = []


def mos(name, kind, w, l, fingers, drain, gate, source, x, y):
    place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}, x, y)
    finger = w / fingers
    pitch = l + 0.38
    width = fingers * pitch + 0.30
    stripes = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    gates = [x + 0.34 + i * pitch for i in range(fingers)]

    # gate fingers joined by a poly bar above the active area
    bar = y + finger + 0.35
    for left in gates:
        box(POLY, left, y + finger, left + l, bar + 0.4)
    box(POLY, gates[0], bar, gates[-1] + l, bar + 0.4)
    for left in gates:
        centre = left + l / 2
        box(CONT, centre - 0.08, bar + 0.12, centre + 0.08, bar + 0.28)
    box(METAL[1], gates[0] - 0.05 if fingers > 1 else gates[0], bar + 0.05,
        gates[-1] + l + (0.05 if fingers > 1 else 0), bar + 0.35)

    if fingers == 1:
        # a switch: source and drain land on metal 2 beside their stripes, the gate to the right
        middle = y + finger / 2
        for net, stripe, reach in ((source, stripes[0], -1.0), (drain, stripes[1], 1.0)):
            via(1, stripe, middle)
            box(METAL[2], stripe, middle - 0.1, stripe + reach, middle + 0.1)
            terminals.append((net, min(stripe, stripe + reach) + 0.1, max(stripe, stripe + reach) - 0.1,
                              middle, False, 2))
        centre = gates[0] + l / 2
        via(1, centre, bar + 0.2)
        box(METAL[2], centre - 0.1, bar + 0.05, x + width + 1.9, bar + 0.35)
        terminals.append((gate, x + width + 0.6, x + width + 1.8, bar + 0.2, False, 2))
        return x + width

    # sources joined low, drains high, both on metal 2 across the device
    for i, stripe in enumerate(stripes):
        level = y + 0.25 if i % 2 == 0 else y + finger - 0.25
        via(1, stripe, level)
    reach = GAP / 2 - 0.25
    box(METAL[2], x - reach, y + 0.05, x + width + reach, y + 0.45)
    box(METAL[2], x - reach, y + finger - 0.45, x + width + reach, y + finger - 0.05)
    terminals.append((source, x - reach + 0.1, x + width + reach - 0.1, y + 0.25, False, 2))
    terminals.append((drain, x - reach + 0.1, x + width + reach - 0.1, y + finger - 0.25, False, 2))
    via(1, gates[0] + l / 2, bar + 0.2)
    box(METAL[2], gates[0], bar + 0.05, gates[-1] + l, bar + 0.35)
    terminals.append((gate, gates[0] + 0.1, gates[-1] + l - 0.1, bar + 0.2, False, 2))
    return x + width


def row(devices, y):
    x, right = 0.0, 0.0
    for device in devices:
        if right:
            x = right + (SWITCH_GAP if 1 in (device[4], previous) else GAP)
        right = mos(*device, x, y)
        previous = device[4]
    return right


def capacitor(name, side, top_net, bottom_net, x, y):
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)

    # bottom plate: metal 5 down to metal 3 in the plate's margin
    via(4, x + 0.6, y - 0.3)
    via(3, x + 0.6, y - 0.3)
    box(METAL[4], x + 0.5, y - 0.6, x + 0.7, y + 0.15)
    terminals.append((bottom_net, x + 0.6, x + 0.6, y - 0.3, True, 3))

    # top plate: a top-metal tongue over a metal-5 island below the plate
    centre = x + side / 2
    box(METAL[6], centre - 0.82, y - 2.9, centre + 0.82, y + 1.0)
    box(VIA[5], centre - 0.21, y - 2.41, centre + 0.21, y - 1.99)
    box(METAL[5], centre - 0.45, y - 2.65, centre + 0.45, y - 1.75)
    via(4, centre, y - 2.2)
    via(3, centre, y - 2.2)
    box(METAL[4], centre - 0.1, y - 2.575, centre + 0.1, y - 1.825)
    terminals.append((top_net, centre, centre, y - 2.2, True, 3))
    return x + side


# rows, bottom to top
y_tail = 0.0
y_pair = 8.5
width_tail = row(ROWS["tail"], y_tail)
width_pair = row(ROWS["pair"], y_pair)
channel = y_pair + 7.0 + 1.6
y_tracks = [channel + 0.6 + i * RISER_PITCH * 1.1 for i in range(len(TRACKS))]
y_pmos = y_tracks[-1] + 2.2
width_pmos = row(ROWS["pmos"], y_pmos)
y_caps = y_pmos + 9.0 + 3.2 + 3.6
# the capacitors' risers cross the pmos row, so the row starts where none of them meets a switch's
def span(net, y):
    track = y_tracks[TRACKS.index(net)]
    return min(y, track) - 0.4, max(y, track) + 0.4


def cap_columns(start):
    x, columns = start, []
    for name, side, top_net, bottom_net in CAPS:
        columns += [(x + 0.6, span(bottom_net, y_caps)), (x + side / 2, span(top_net, y_caps))]
        x += side + 3.0
    return columns


def clear(column, other):
    (x, (low, high)), (x_other, (low_other, high_other)) = column, other
    return abs(x - x_other) >= RISER_PITCH or high < low_other or low > high_other


switch_columns = [(terminal[1], span(terminal[0], terminal[3])) for terminal in terminals if terminal[4]]
start = next(0.05 * i for i in range(400)
             if all(clear(a, b) for a in cap_columns(0.05 * i) for b in switch_columns))
x = start
for cap in CAPS:
    x = capacitor(*cap, x, y_caps) + 3.0
width = max(width_tail, width_pair, width_pmos, x)

# one well and one thick-oxide region over each row
box(THICK_OXIDE, -0.8, y_pmos - 0.8, width_pmos + 0.8, y_pmos + 9.0 + 1.2)
box(THICK_OXIDE, -0.5, y_tail - 0.5, width_tail + 0.5, y_tail + 5.0 + 1.0)
box(THICK_OXIDE, -0.5, y_pair - 0.5, width_pair + 0.5, y_pair + 7.0 + 1.0)

# body ties: a row of taps every 16 um, joined on metal 1 and metal 2
def ties(cell_name, y, right):
    x = 0.0
    while x < right:
        place(cell_name, {"w": "1u", "l": "1u"}, x, y)
        via(1, x + 0.5, y + 0.5)
        x += 16.0
    box(METAL[1], 0.1, y + 0.3, x - 15.1, y + 0.7)
    box(METAL[2], 0.1, y + 0.4, x - 15.1, y + 0.6)
    return x - 15.1


right = ties("ptap1", y_tail + 5.0 + 1.4, width_tail)
terminals.append(("vssa", 0.3, right - 0.3, y_tail + 5.0 + 1.9, False, 2))
right = ties("ntap1", y_pmos + 9.0 + 1.7, width_pmos)
terminals.append(("vdda", 0.3, right - 0.3, y_pmos + 9.0 + 2.2, False, 2))
box(NWELL, -1.0, y_pmos - 1.0, max(width_pmos, right) + 1.0, y_pmos + 9.0 + 3.2)

# risers: each terminal climbs or drops on metal 3 to its track, at a free column
risers = []


def free(x, low, high):
    return all(abs(x - other) >= RISER_PITCH or high + 0.4 < other_low or low - 0.4 > other_high
               for other, other_low, other_high in risers)


def riser(net, left, right, y, fixed, level):
    track = y_tracks[TRACKS.index(net)]
    low, high = min(y, track), max(y, track)
    steps = int(round((right - left) / 0.05))
    for x in [left + i * 0.05 for i in range(steps + 1)]:
        if free(x, low, high):
            risers.append((x, low, high))
            box(METAL[3], x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
            via(2, x, track)
            if level == 2:
                via(2, x, y)
                if fixed:
                    box(METAL[2], x - 0.1, y - 0.375, x + 0.1, y + 0.375)
            return
    raise RuntimeError(f"no free column for {net} at x = {left:.2f}, y = {y:.2f}: " + str([r for r in risers if left - 0.5 < r[0] < right + 0.5]))


for terminal in sorted(terminals, key=lambda terminal: (not terminal[4], terminal[2] - terminal[1])):
    riser(*terminal)

# tracks, with the port labels at their left ends
for index, net in enumerate(TRACKS):
    y = y_tracks[index]
    xs = [x for (x, low, high) in risers if y in (low, high)]
    if not xs:
        raise RuntimeError(f"net {net} has no riser")
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if net in PORTS:
        left = min(left, -2.0)
        box(PIN, left, y - 0.125, left + 0.6, y + 0.125)
        top.shapes(TEXT).insert(pya.DText(net, pya.DTrans(left + 0.3, y)))
    box(METAL[2], left, y - 0.125, right, y + 0.125)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ota.gds")
print(f"ota: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(risers)} risers")

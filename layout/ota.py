import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import TRACK_PITCH, Drawing  # noqa: E402

# devices as in spice/ota.spice: name, kind, w, l, fingers, drain, gate, source
# the input pair is drawn as two halves each, crossed about the axis
ROWS = {
    "tail": [
        ("sinkp", "n", 20, 4, 4, "sinkp", "vbn", "vssa"),
        ("cmp", "n", 20, 4, 4, "sinkp", "cmgate", "vssa"),
        ("tail", "n", 80, 4, 16, "tail", "vbn", "vssa"),
        ("cmn", "n", 20, 4, 4, "sinkn", "cmgate", "vssa"),
        ("sinkn", "n", 20, 4, 4, "sinkn", "vbn", "vssa"),
    ],
    "pair": [
        ("ncasp", "n", 16, 0.5, 2, "outp", "vbnc", "sinkp"),
        ("inp1", "n", 200, 1, 20, "foldn", "inp", "tail"),
        ("inn1", "n", 200, 1, 20, "foldp", "inn", "tail"),
        ("inn2", "n", 200, 1, 20, "foldp", "inn", "tail"),
        ("inp2", "n", 200, 1, 20, "foldn", "inp", "tail"),
        ("ncasn", "n", 16, 0.5, 2, "outn", "vbnc", "sinkn"),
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
        ("srcp", "p", 115.2, 2.5, 16, "foldp", "vbp", "vdda"),
        ("casp", "p", 43.2, 0.5, 8, "outp", "vbpc", "foldp"),
        ("casn", "p", 43.2, 0.5, 8, "outn", "vbpc", "foldn"),
        ("srcn", "p", 115.2, 2.5, 16, "foldn", "vbp", "vdda"),
    ],
}

# capacitors: name, side in um, top plate, bottom plate
CAPS = [
    ("loadp", 11.58, "outp", "vssa"),
    ("sensep", 14.15, "outp", "cmsense"),
    ("refp", 10.0, "refoutp", "refsensep"),
    ("refn", 10.0, "refoutn", "refsensen"),
    ("sensen", 14.15, "outn", "cmsense"),
    ("loadn", 11.58, "outn", "vssa"),
]

# one horizontal track a net in the channel between the nmos and pmos rows
TRACKS = ["vssa", "cmgate", "tail", "sinkp", "sinkn", "inp", "inn", "vbnc", "ph1", "ph2", "vbn",
          "foldp", "foldn", "outp", "outn", "vcm", "cmsense", "refoutp", "refoutn", "refsensep",
          "refsensen", "ph1b", "ph2b", "vbpc", "vbp", "vdda"]
PORTS = ["inp", "inn", "outp", "outn", "cmsense", "cmgate", "vcm", "vbn", "vbnc", "vbpc", "vbp",
         "ph1", "ph1b", "ph2", "ph2b", "vdda", "vssa"]

drawing = Drawing("ota")
terminals = drawing.terminals

# rows, bottom to top, each as tall as its widest finger
height = {name: max(w / fingers for _, _, w, _, fingers, *nets in devices) for name, devices in ROWS.items()}
y_tail = 0.0
y_pair = y_tail + height["tail"] + 3.5
width_tail = drawing.row(ROWS["tail"], 0.0, y_tail)
width_pair = drawing.row(ROWS["pair"], 0.0, y_pair)
channel = y_pair + height["pair"] + 1.6
tracks = {net: channel + 0.6 + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
y_pmos = tracks[TRACKS[-1]] + 2.2
width_pmos = drawing.row(ROWS["pmos"], 0.0, y_pmos)
y_caps = y_pmos + height["pmos"] + 3.2 + 3.6


x = 3.5
for name, side, top_net, bottom_net in CAPS:
    x = drawing.capacitor(side, top_net, bottom_net, x, y_caps) + 3.0

# one thick-oxide region over each row, one well over the pmos row and its ties
drawing.box(drawing.thick_oxide, -0.8, y_pmos - 0.8, width_pmos + 0.8, y_pmos + height["pmos"] + 1.2)
drawing.box(drawing.thick_oxide, -0.5, y_tail - 0.5, width_tail + 0.5, y_tail + height["tail"] + 1.0)
drawing.box(drawing.thick_oxide, -0.5, y_pair - 0.5, width_pair + 0.5, y_pair + height["pair"] + 1.0)
drawing.ties("ptap1", 0.0, width_tail, y_tail + height["tail"] + 1.4, "vssa")
right = drawing.ties("ntap1", 0.0, width_pmos, y_pmos + height["pmos"] + 1.7, "vdda")
drawing.box(drawing.nwell, -1.0, y_pmos - 1.0, max(width_pmos, right) + 1.0, y_pmos + height["pmos"] + 3.2)

drawing.route(tracks, PORTS, -2.0)
os.makedirs("build/layout", exist_ok=True)
drawing.write("build/layout/ota.gds")

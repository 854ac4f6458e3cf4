import math

import pya

GAP = 1.5
SWITCH_GAP = 3.6
RISER = 0.2
RISER_PITCH = 0.45
TRACK_PITCH = 0.495
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name, switch_gap=SWITCH_GAP):
        self.switch_gap = switch_gap
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        layer = self.layout.layer
        self.poly, self.contact = layer(5, 0), layer(6, 0)
        self.metal = {1: layer(8, 0), 2: layer(10, 0), 3: layer(30, 0), 4: layer(50, 0),
                      5: layer(67, 0), 6: layer(126, 0)}
        self.cut = {1: layer(19, 0), 2: layer(29, 0), 3: layer(49, 0), 4: layer(66, 0), 5: layer(125, 0)}
        self.pin, self.text = layer(10, 2), layer(10, 25)
        self.nwell, self.thick_oxide = layer(31, 0), layer(44, 0)

        # terminals wait for their riser: net, lowest and highest x of the landing, y,
        # whether x is fixed, and the metal the landing is on
        self.terminals = []
        self.risers = []

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, level, x, y):
        # square cut, with the end enclosure on the upright sides
        half = 0.095
        self.box(self.cut[level], x - half, y - half, x + half, y + half)
        side = 0.01 if level == 1 else 0.005
        self.box(self.metal[level], x - half - side, y - half - 0.05, x + half + side, y + half + 0.05)
        self.box(self.metal[level + 1], x - half - 0.005, y - half - 0.05, x + half + 0.005, y + half + 0.05)

    def place(self, cell_name, params, x, y):
        cell = self.layout.create_cell(cell_name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def mos(self, name, kind, w, l, fingers, drain, gate, source, x, y):
        self.place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}, x, y)
        finger = w / fingers
        pitch = l + 0.38
        width = fingers * pitch + 0.30
        stripes = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        gates = [x + 0.34 + i * pitch for i in range(fingers)]

        # gate fingers joined by a poly bar above the active area
        bar = y + finger + 0.35
        for left in gates:
            self.box(self.poly, left, y + finger, left + l, bar + 0.4)
        self.box(self.poly, gates[0], bar, gates[-1] + l, bar + 0.4)
        for left in gates:
            centre = left + l / 2
            self.box(self.contact, centre - 0.08, bar + 0.12, centre + 0.08, bar + 0.28)
        overhang = 0.05 if fingers > 1 else 0.0
        self.box(self.metal[1], gates[0] - overhang, bar + 0.05, gates[-1] + l + overhang, bar + 0.35)

        if fingers == 1:
            # a switch: source and drain land on metal 2 beside their stripes, the gate to the right
            middle = y + finger / 2
            reach = (self.switch_gap - 0.6) / 2
            for net, stripe, extent in ((source, stripes[0], -reach), (drain, stripes[1], reach)):
                self.via(1, stripe, middle)
                self.box(self.metal[2], stripe, middle - 0.15, stripe + extent, middle + 0.15)
                self.terminals.append((net, min(stripe, stripe + extent) + 0.1, max(stripe, stripe + extent) - 0.1,
                                       middle, False, 2))
            centre = gates[0] + l / 2
            self.via(1, centre, bar + 0.2)
            end = x + width + self.switch_gap + 0.15 - reach - 0.3
            self.box(self.metal[2], centre - 0.1, bar + 0.05, end, bar + 0.35)
            self.terminals.append((gate, x + width + 0.6, end - 0.1, bar + 0.2, False, 2))
            return x + width

        # sources joined low, drains high, both on metal 2 across the device and into the gaps
        for i, stripe in enumerate(stripes):
            self.via(1, stripe, y + 0.25 if i % 2 == 0 else y + finger - 0.25)
        reach = GAP / 2 - 0.25
        self.box(self.metal[2], x - reach, y + 0.05, x + width + reach, y + 0.45)
        self.box(self.metal[2], x - reach, y + finger - 0.45, x + width + reach, y + finger - 0.05)
        self.terminals.append((source, x - reach + 0.1, x + width + reach - 0.1, y + 0.25, False, 2))
        self.terminals.append((drain, x - reach + 0.1, x + width + reach - 0.1, y + finger - 0.25, False, 2))
        self.via(1, gates[0] + l / 2, bar + 0.2)
        self.box(self.metal[2], gates[0], bar + 0.05, gates[-1] + l, bar + 0.35)
        self.terminals.append((gate, gates[0] + 0.1, gates[-1] + l - 0.1, bar + 0.2, False, 2))
        return x + width

    def row(self, devices, x, y, pitch=None):
        # devices side by side, or at a fixed pitch so that two rows line up
        right, start = None, x
        for index, device in enumerate(devices):
            if pitch is not None:
                x = start + index * pitch
            elif right is not None:
                x = right + (self.switch_gap if 1 in (device[4], previous) else GAP)
            right = self.mos(*device, x, y)
            previous = device[4]
        return right

    def capacitor(self, side, top_net, bottom_net, x, y, reach=3.0, tongue=None, outward=-1):
        # landings leave on the outward side, left by default
        cell = self.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
        plate = cell.dbbox_per_layer(self.metal[6])

        # bottom plate: metal 5 down to a metal-4 landing out of the plate's margin
        middle = snap(y + side / 2)
        edge = x - 0.3 if outward < 0 else x + side + 0.3
        self.via(4, edge, middle)
        self.box(self.metal[4], edge - outward * 0.1, middle - 0.15, edge + outward * reach, middle + 0.15)
        low, high = sorted((edge, edge + outward * (reach - 0.1)))
        self.terminals.append((bottom_net, low, high, middle, False, 4))

        # top plate: a top-metal tongue over a metal-5 island below the plate
        if tongue is None:
            centre = snap(x + side / 2)
        else:
            centre = snap(x + tongue if outward < 0 else x + side - tongue)
        # a narrow plate is widened to the top metal's minimum over its whole height
        self.box(self.metal[6], centre - 0.82, y - 2.9, centre + 0.82, y + (plate.top if plate.width() < 1.64 else 1.0))
        self.top_via(centre, y - 2.2)
        self.box(self.metal[4], centre - reach / 2, y - 2.35, centre + reach / 2, y - 2.05)
        self.terminals.append((top_net, centre - reach / 2 + 0.1, centre + reach / 2 - 0.1, y - 2.2, False, 4))
        return x + side

    def top_via(self, x, y):
        # top metal down to metal 4 through a metal-5 island
        self.box(self.cut[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box(self.metal[5], x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        self.via(4, x, y)
        self.box(self.metal[4], x - 0.1, y - 0.375, x + 0.1, y + 0.375)

    def ties(self, cell_name, left, right, y, net, pitch=16.0):
        # a row of taps, joined on metal 1 and metal 2
        x = left
        while x < right:
            self.place(cell_name, {"w": "1u", "l": "1u"}, x, y)
            self.via(1, x + 0.5, y + 0.5)
            x += pitch
        end = x - pitch + 0.9
        self.box(self.metal[1], left + 0.1, y + 0.3, end, y + 0.7)
        self.box(self.metal[2], left + 0.1, y + 0.4, end, y + 0.6)
        self.terminals.append((net, left + 0.3, end - 0.2, y + 0.5, False, 2))
        return end

    def free(self, net, x, low, high, metal):
        # a column of the same net may share the x, since both end on its track
        return all(metal != other_metal or abs(x - other) >= RISER_PITCH - 1e-6
                   or high + 0.4 < other_low or low - 0.4 > other_high
                   or (net == other_net and abs(x - other) < 1e-6)
                   for other, other_low, other_high, other_net, other_metal in self.risers)

    def riser(self, track, net, left, right, y, fixed, level, metal=3):
        # a column from the landing to the net's track, at the first free x; a metal-4
        # column leaves only its via pads on metal 3
        low, high = min(y, track), max(y, track)
        left = math.ceil(left / GRID - 1e-6) * GRID
        steps = int((right - left) / 0.05 + 1e-6)
        for x in [left + i * 0.05 for i in range(steps + 1)]:
            if not self.free(net, x, low, high, metal):
                continue
            if metal == 4 and not (self.free(net, x, y, y, 3) and self.free(net, x, track, track, 3)):
                continue
            self.risers.append((x, low, high, net, metal))
            self.box(self.metal[metal], x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
            self.via(2, x, track)
            if metal == 4:
                self.risers += [(x, y, y, net, 3), (x, track, track, net, 3)]
                self.via(3, x, track)
                self.box(self.metal[3], x - 0.1, track - 0.375, x + 0.1, track + 0.375)
                if level == 2:
                    self.via(2, x, y)
                    self.via(3, x, y)
                    self.box(self.metal[3], x - 0.1, y - 0.375, x + 0.1, y + 0.375)
            elif level == 2:
                self.via(2, x, y)
            elif level == 4:
                self.via(3, x, y)
            if level == 2 and fixed:
                self.box(self.metal[2], x - 0.1, y - 0.375, x + 0.1, y + 0.375)
            return x
        near = [column for column in self.risers if left - 0.5 < column[0] < right + 0.5]
        raise RuntimeError(f"{len(self.risers)} columns for {len(self.terminals)} landings: no free column "
                           f"for {net} between x = {left:.2f} and {right:.2f} at y = {y:.2f}: {near}")

    def route(self, tracks, ports, port_x, longest_first=False, upper_metal_above=None):
        # columns for every landing, fixed ones first, then either the narrowest landings
        # or the longest columns, then the tracks that join them; metal-2 landings above
        # upper_metal_above rise on metal 4
        ends = {}

        def upper(terminal):
            net, left, right, y, fixed, level = terminal
            return upper_metal_above is not None and level == 2 and y > upper_metal_above

        # metal-4 columns need metal 3 free at two points only, so they come last
        def order(terminal):
            net, left, right, y, fixed, level = terminal
            if longest_first:
                return not fixed, upper(terminal), -abs(tracks[net] - y), right - left
            return not fixed, right - left

        for terminal in sorted(self.terminals, key=order):
            x = self.riser(tracks[terminal[0]], *terminal, metal=4 if upper(terminal) else 3)
            net = terminal[0]
            ends.setdefault(net, []).append(x)
        for net, y in tracks.items():
            if net not in ends:
                raise RuntimeError(f"net {net} has no column")
            left, right = min(ends[net]) - 0.3, max(ends[net]) + 0.3
            if net in ports:
                left = min(left, port_x)
                self.label(net, 2, left, y - 0.125, left + 0.6, y + 0.125)
            self.box(self.metal[2], left, y - 0.125, right, y + 0.125)

    def label(self, net, level, x1, y1, x2, y2):
        pin = self.layout.layer(self.layout.get_info(self.metal[level]).layer, 2)
        text = self.layout.layer(self.layout.get_info(self.metal[level]).layer, 25)
        self.box(pin, x1, y1, x2, y2)
        self.top.shapes(text).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def write(self, path):
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.1f} x {box.height():.1f} um, {len(self.risers)} risers")

import pathlib
import sys

import gdstk

# device sizes in um, as in spice/preamp_core.spice
INPUT_FINGERS = 90
INPUT_FINGER_WIDTH = 5.0
INPUT_LENGTH = 0.13
INPUT_ROWS = 1
CASCODE_FINGERS = 40
CASCODE_FINGER_WIDTH = 5.0
CASCODE_LENGTH = 0.13
CASCODE_ROWS = 1
FOLD_FINGERS = 44
FOLD_FINGER_WIDTH = 7.5
FOLD_LENGTH = 0.5
FOLD_ROWS = 1
PMOS_CASCODE_FINGERS = 16
PMOS_CASCODE_FINGER_WIDTH = 5.0
PMOS_CASCODE_LENGTH = 0.3
NMOS_CASCODE_FINGERS = 4
NMOS_CASCODE_FINGER_WIDTH = 5.0
NMOS_CASCODE_LENGTH = 0.3
SINK_FINGERS = 48
SINK_FINGER_WIDTH = 5.0
SINK_LENGTH = 1.0
SINK_ROWS = 2
FEEDBACK_WIDTH = 8.0
FEEDBACK_LENGTH = 2.0
POLE_ZERO_COPIES = 8
IF_SINK_WIDTH = 0.2
IF_SINK_LENGTH = 20.0
CAP_SIDE = 9.95

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}
PIN = (30, 2)
TEXT = (30, 25)

GRID = 0.005
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
GATE_END = 0.18
VIA = 0.19
WIRE = 0.3
TRUNK = 0.6
TRUNK_PITCH = 1.4
ROW_GAP = 0.6

PORTS = ["in", "out", "pz", "gate", "rdrain", "vref", "bpfilt", "vbcfilt", "vbpcfilt", "vbncfilt",
         "sinkgate", "ifsink", "vdd", "vss"]
# trunk order, left to right; in sits between the quiet supplies, away from out and pz
NETS = ["out", "vbpcfilt", "fold", "pz", "vbncfilt", "nsink", "vref", "rdrain", "gate", "ifsink",
        "sinkgate", "bpfilt", "vbcfilt", "d1", "vss", "in", "vdd"]


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("preamp_core")
        self.taps = []
        self.upper_taps = []

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer] if isinstance(layer, str) else layer
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def contacts_column(self, x, y0, y1):
        count = int((y1 - y0 - 2 * CONT_IN_ACTIV + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-6)
        used = count * CONT + (count - 1) * CONT_SPACE
        start = y0 + (y1 - y0 - used) / 2
        for k in range(count):
            y = start + k * (CONT + CONT_SPACE)
            self.rect("Cont", x, y, x + CONT, y + CONT)

    def contacts_row(self, x0, x1, y):
        count = int((x1 - x0 + CONT_SPACE) / (CONT + 0.34) + 1e-6)
        pitch = CONT + 0.34
        used = count * CONT + (count - 1) * 0.34
        start = x0 + (x1 - x0 - used) / 2
        for k in range(count):
            self.rect("Cont", start + k * pitch, y, start + k * pitch + CONT, y + CONT)

    def via1(self, x, y):
        self.square("Via1", x, y, VIA)
        self.square("Metal1", x, y, VIA + 0.1)
        self.square("Metal2", x, y, VIA + 0.1)

    def tap(self, net, x, y):
        self.via1(x, y)
        self.taps.append((net, x, y))

    def tie(self, x0, x1, y, well):
        self.rect("Activ", x0, y, x1, y + 0.36)
        self.contacts_row(x0 + 0.1, x1 - 0.1, y + 0.1)
        self.rect("Metal1", x0, y + 0.03, x1, y + 0.33)
        if not well:
            self.rect("pSD", x0 - 0.18, y - 0.18, x1 + 0.18, y + 0.54)

    # multi-finger row: sources down to a metal1 bus, drains onto a metal2 bus across the
    # fingers, and a metal1 strap contacting the gate bar above every finger
    def mos_row(self, x0, y0, pmos, width, length, fingers, drain, gate, source, bulk):
        pitch = CONT + 2 * CONT_TO_GATE + length
        active_x1 = x0 + 2 * CONT_IN_ACTIV + CONT + fingers * pitch
        tie_y = y0
        source_y = y0 + 1.0
        active_y0 = y0 + 1.9
        active_y1 = active_y0 + width
        drain_y = (active_y0 + active_y1) / 2
        bar_y = active_y1 + 0.25
        top = bar_y + 0.3

        self.tie(x0, active_x1 + 1.6, tie_y, pmos)
        self.tap(bulk, active_x1 + 1.45, tie_y + 0.18)
        self.rect("Activ", x0, active_y0, active_x1, active_y1)

        for k in range(fingers + 1):
            strip_x = x0 + CONT_IN_ACTIV + k * pitch
            self.contacts_column(strip_x, active_y0, active_y1)
            if k % 2 == 0:
                self.rect("Metal1", strip_x, source_y, strip_x + CONT, active_y1 - 0.02)
            else:
                self.rect("Metal1", strip_x, active_y0 + 0.02, strip_x + CONT, active_y1 - 0.02)
                self.via1(strip_x + CONT / 2, drain_y)
            if k < fingers:
                gate_x = strip_x + CONT + CONT_TO_GATE
                self.rect("GatPoly", gate_x, active_y0 - GATE_END, gate_x + length, bar_y + 0.3)
                middle = gate_x + length / 2
                self.rect("Cont", middle - 0.08, bar_y + 0.07, middle + 0.08, bar_y + 0.23)

        bar_x = x0 + CONT_IN_ACTIV + CONT + CONT_TO_GATE + length / 2 - 0.15
        self.rect("GatPoly", bar_x, bar_y, active_x1 + 0.55, bar_y + 0.3)
        self.rect("Cont", active_x1 + 0.32, bar_y + 0.07, active_x1 + 0.48, bar_y + 0.23)
        self.rect("Metal1", bar_x, bar_y, active_x1 + 1.0, bar_y + 0.3)
        self.tap(gate, active_x1 + 0.8, bar_y + 0.15)

        self.rect("Metal1", x0 + CONT_IN_ACTIV, source_y, active_x1 + 1.6, source_y + 0.3)
        self.tap(source, active_x1 + 1.45, source_y + 0.15)
        first_drain = x0 + CONT_IN_ACTIV + pitch + CONT / 2
        self.rect("Metal2", first_drain - 0.145, drain_y - WIRE / 2, active_x1 + 0.6,
                  drain_y + WIRE / 2)
        self.taps.append((drain, active_x1 + 0.45, drain_y))

        if pmos:
            self.rect("pSD", x0 - 0.18, active_y0 - 0.3, active_x1 + 1.1, bar_y + 0.35)
            self.rect("NWell", x0 - 0.5, tie_y - 0.4 - ROW_GAP, active_x1 + 2.0, top)
        return active_x1 + 1.6, top

    # single-finger devices in one orientation, each dummy shorted to its source bus
    def feedback_row(self, x0, y0, devices, gate_track, gap):
        length = FEEDBACK_LENGTH
        width = FEEDBACK_WIDTH
        device_x = 2 * (CONT_IN_ACTIV + CONT + CONT_TO_GATE) + length
        pitch = device_x + gap
        tie_y = y0
        bus_y = y0 + 1.0
        active_y0 = y0 + 1.9
        active_y1 = active_y0 + width
        bar_y = active_y1 + 0.25
        x_end = x0 + len(devices) * pitch - gap

        self.tie(x0, x_end, tie_y, True)
        self.rect("Metal1", x0, bus_y, x_end, bus_y + 0.3)
        self.rect("Metal1", x0, tie_y, x0 + 0.3, bus_y + 0.3)

        real = [k for k, device in enumerate(devices) if device is not None]
        pole_zero = []
        for k, drain in enumerate(devices):
            x = x0 + k * pitch
            self.rect("Activ", x, active_y0, x + device_x, active_y1)
            gate_x = x + CONT_IN_ACTIV + CONT + CONT_TO_GATE
            source_x = x + CONT_IN_ACTIV
            drain_x = x + device_x - CONT_IN_ACTIV - CONT
            self.contacts_column(source_x, active_y0, active_y1)
            self.contacts_column(drain_x, active_y0, active_y1)
            self.rect("Metal1", source_x, bus_y, source_x + CONT, active_y1 - 0.02)
            if drain is None:
                self.rect("GatPoly", gate_x, bus_y, gate_x + length, active_y1 + GATE_END)
                self.rect("Cont", gate_x + length / 2 - 0.08, bus_y + 0.07,
                          gate_x + length / 2 + 0.08, bus_y + 0.23)
                self.rect("Metal1", drain_x, bus_y, drain_x + CONT, active_y1 - 0.02)
            else:
                net, track = drain
                self.rect("GatPoly", gate_x, active_y0 - GATE_END, gate_x + length, bar_y + 0.3)
                self.rect("Metal1", drain_x, active_y0 + 0.02, drain_x + CONT, track + 0.15)
                self.via1(drain_x + CONT / 2, track)
                if net == "pz":
                    pole_zero.append(drain_x + CONT / 2)
                    pz_track = track
                else:
                    self.taps.append((net, drain_x + CONT / 2, track))

        first = x0 + real[0] * pitch + CONT_IN_ACTIV + CONT + CONT_TO_GATE
        last = x0 + real[-1] * pitch + CONT_IN_ACTIV + CONT + CONT_TO_GATE + length
        self.rect("GatPoly", first, bar_y, last, bar_y + 0.3)
        contact_x = x0 + real[0] * pitch + CONT_IN_ACTIV
        self.rect("GatPoly", contact_x - 0.07, bar_y, first, bar_y + 0.3)
        self.rect("Cont", contact_x, bar_y + 0.07, contact_x + CONT, bar_y + 0.23)
        self.rect("Metal1", contact_x, bar_y, contact_x + CONT, gate_track + 0.15)
        self.via1(contact_x + CONT / 2, gate_track)
        self.taps.append(("gate", contact_x + CONT / 2, gate_track))

        if pole_zero:
            self.rect("Metal2", pole_zero[0] - 0.15, pz_track - WIRE / 2, pole_zero[-1] + 0.15,
                      pz_track + WIRE / 2)
            self.taps.append(("pz", pole_zero[-1], pz_track))

        self.rect("pSD", x0 - 0.18, active_y0 - 0.3, x_end + 0.18, bar_y + 0.5)
        self.rect("NWell", x0 - 0.5, tie_y - 0.4, x_end + 0.5, active_y1 + 0.7)
        return x_end, bus_y, tie_y

    def route(self, x0, top):
        trunk_x = {net: x0 + k * TRUNK_PITCH for k, net in enumerate(NETS)}
        spans = {}
        for net, x, y in self.taps:
            self.rect("Metal2", x - 0.15, y - WIRE / 2, trunk_x[net] + 0.15, y + WIRE / 2)
            self.square("Via2", trunk_x[net], y, VIA)
            spans.setdefault(net, []).append(y)
        for net, x, y in self.upper_taps:
            self.rect("Metal4", trunk_x[net] - 0.15, y - WIRE / 2, x + 0.15, y + WIRE / 2)
            self.square("Via3", trunk_x[net], y, VIA)
            spans.setdefault(net, []).append(y)

        for net, ys in spans.items():
            x = trunk_x[net]
            low, high = min(ys), max(ys)
            if net in PORTS:
                high = max(high, top)
            self.rect("Metal3", x - TRUNK / 2, low - 0.3, x + TRUNK / 2, high + 0.3)
            if net in PORTS:
                self.rect(PIN, x - TRUNK / 2, high - 0.7, x + TRUNK / 2, high + 0.3)
                self.cell.add(gdstk.Label(net, (snap(x), snap(high - 0.2)), layer=TEXT[0],
                                          texttype=TEXT[1]))
        return x0 + len(NETS) * TRUNK_PITCH

    # nine equal units inside a 5 x 5 array whose dummy ring has both plates on out
    def capacitor_array(self, x0, y0):
        pitch = 12.5
        count = 5
        vias = int((CAP_SIDE - 0.72 + 0.84) / 1.26 + 1e-6)
        via_offset = (CAP_SIDE - (vias * 1.26 - 0.84 + 0.72)) / 2 + 0.36
        plate_low = via_offset - 0.42
        plate_high = via_offset + (vias - 1) * 1.26 + 0.42 + 0.42
        centre = count // 2

        for i in range(count):
            for j in range(count):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.rect("MIM", x, y, x + CAP_SIDE, y + CAP_SIDE)
                self.rect("Metal5", x - 0.6, y - 0.6, x + CAP_SIDE + 0.6, y + CAP_SIDE + 0.6)
                for a in range(vias):
                    for b in range(vias):
                        vx = x + via_offset + a * 1.26
                        vy = y + via_offset + b * 1.26
                        self.rect("Vmim", vx, vy, vx + 0.42, vy + 0.42)
                self.rect("TopMetal1", x + plate_low, y + plate_low, x + plate_high,
                          y + plate_high)
                middle_x = x + CAP_SIDE / 2
                middle_y = y + CAP_SIDE / 2
                if i < count - 1:
                    self.rect("TopMetal1", x + plate_high - 0.5, middle_y - 1.0,
                              x + pitch + plate_low + 0.5, middle_y + 1.0)
                if j < count - 1:
                    self.rect("TopMetal1", middle_x - 1.0, y + plate_high - 0.5,
                              middle_x + 1.0, y + pitch + plate_low + 0.5)

        def inner(i, j):
            return 1 <= i <= count - 2 and 1 <= j <= count - 2

        def bridge(layer, i, j, di, dj, half):
            x = x0 + i * pitch
            y = y0 + j * pitch
            if di:
                self.rect(layer, x + CAP_SIDE, y + CAP_SIDE / 2 - half, x + pitch,
                          y + CAP_SIDE / 2 + half)
                return x + (CAP_SIDE + pitch) / 2, y + CAP_SIDE / 2
            self.rect(layer, x + CAP_SIDE / 2 - half, y + CAP_SIDE, x + CAP_SIDE / 2 + half,
                      y + pitch)
            return x + CAP_SIDE / 2, y + (CAP_SIDE + pitch) / 2

        # bottom plates: the dummy ring and the eight pole-zero units each form one piece
        for i in range(count):
            for j in range(count):
                for di, dj in ((1, 0), (0, 1)):
                    ni, nj = i + di, j + dj
                    if ni >= count or nj >= count:
                        continue
                    if not inner(i, j) and not inner(ni, nj):
                        x, y = bridge("Metal5", i, j, di, dj, 1.0)
                        self.square("TopVia1", x, y, 0.42)
                    elif inner(i, j) and inner(ni, nj) and (centre, centre) not in ((i, j), (ni, nj)):
                        bridge("Metal5", i, j, di, dj, 1.0)

        # exits on metal4 to the trunks at the left
        left = x0 - 0.6
        for net, (i, j), offset in (("out", (0, centre), -3.0), ("pz", (1, centre), 0.0),
                                    ("in", (centre, centre), 3.0)):
            x = x0 + i * pitch + CAP_SIDE / 2
            y = y0 + j * pitch + CAP_SIDE / 2 + offset
            self.square("Via4", x, y, VIA)
            self.square("Metal5", x, y, VIA + 0.1)
            self.rect("Metal4", left, y - WIRE / 2, x + 0.15, y + WIRE / 2)
            self.upper_taps.append((net, left, y))
        return x0 + count * pitch, y0 + count * pitch

    # sinks stand upright so that the 20 um channels pack side by side
    def sink_group(self, x0, y0, drains):
        pitch = 1.2
        pad = 0.3
        bottom_contact = y0 + CONT_IN_ACTIV
        gate_y0 = bottom_contact + CONT + 0.14
        gate_y1 = gate_y0 + IF_SINK_LENGTH
        top_contact = gate_y1 + 0.14
        top_pad = top_contact - CONT_IN_ACTIV
        middle = (gate_y0 + gate_y1) / 2
        bus_y = y0 - 0.8
        tracks = {"pz": top_pad + 1.0, "in": top_pad + 1.6, "rdrain": top_pad + 2.2}

        # ties run the full height, since the drain pads sit 21 um above the source bus
        tie_x0 = x0 - 2.0
        tie_x1 = x0 + len(drains) * pitch + 1.2
        tie_top = top_pad + pad
        for tie_x in (tie_x0, tie_x1):
            self.rect("Activ", tie_x, bus_y, tie_x + 0.36, tie_top)
            self.rect("pSD", tie_x - 0.18, bus_y - 0.18, tie_x + 0.54, tie_top + 0.18)
            self.contacts_column(tie_x + 0.1, bus_y, tie_top)
            self.rect("Metal1", tie_x + 0.03, bus_y, tie_x + 0.33, tie_top)
        self.rect("Metal1", tie_x0, bus_y, tie_x1 + 0.36, bus_y + 0.3)
        self.tap("vss", tie_x1 + 0.2, bus_y + 0.15)

        for k, drain in enumerate(drains):
            x = x0 + k * pitch
            self.rect("Activ", x, y0 + pad, x + IF_SINK_WIDTH, top_pad)
            self.rect("Activ", x - 0.05, y0, x + 0.25, y0 + pad)
            self.rect("Activ", x - 0.05, top_pad, x + 0.25, top_pad + pad)
            self.rect("Cont", x + 0.02, bottom_contact, x + 0.18, bottom_contact + CONT)
            self.rect("Cont", x + 0.02, top_contact, x + 0.18, top_contact + CONT)
            self.rect("GatPoly", x - GATE_END, gate_y0, x + IF_SINK_WIDTH + GATE_END, gate_y1)
            self.rect("GatPoly", x + 0.2, middle - 0.15, x + 0.64, middle + 0.15)
            self.rect("Cont", x + 0.41, middle - 0.08, x + 0.57, middle + 0.08)
            self.rect("Metal1", x + 0.01, bus_y, x + 0.19, bottom_contact + CONT + 0.05)
            self.rect("Metal1", x + 0.01, top_contact - 0.05, x + 0.19, tracks[drain] + 0.15)
            self.via1(x + 0.1, tracks[drain])
        self.rect("Metal1", x0 + 0.36, middle - 0.15, x0 + (len(drains) - 1) * pitch + 0.62,
                  middle + 0.15)
        x_end = x0 + (len(drains) - 1) * pitch + 0.62
        self.rect("Metal1", x_end, middle - 0.15, tie_x1 - 0.3, middle + 0.15)
        self.tap("ifsink", tie_x1 - 0.5, middle)

        pz_first = x0 + drains.index("pz") * pitch + 0.1
        pz_last = x0 + (len(drains) - 1 - drains[::-1].index("pz")) * pitch + 0.1
        self.rect("Metal2", pz_first - 0.15, tracks["pz"] - WIRE / 2, pz_last + 0.15,
                  tracks["pz"] + WIRE / 2)
        self.taps.append(("pz", pz_last, tracks["pz"]))
        self.taps.append(("in", x0 + drains.index("in") * pitch + 0.1, tracks["in"]))
        self.taps.append(("rdrain", x0 + drains.index("rdrain") * pitch + 0.1, tracks["rdrain"]))
        return tie_x1 + 0.36, tracks["rdrain"] + 0.6


def build():
    layout = Layout()
    y = 0.0
    right = 0.0

    # if sinks
    sinks = ["pz"] * 4 + ["in", "rdrain"] + ["pz"] * 4
    x_end, y = layout.sink_group(2.0, 1.0, sinks)
    right = max(right, x_end)
    y += ROW_GAP + 1.0

    # feedback row: dummies at both ends, mr in its own well on vref
    row_y = y + 0.4
    track = row_y + 1.9 + FEEDBACK_WIDTH + 1.1
    tracks = {"pz": track, "in": track + 0.6, "gate": track + 1.2, "rdrain": track + 1.8}
    copies = [("pz", tracks["pz"])] * (POLE_ZERO_COPIES // 2)
    devices = [None] + copies + [("in", tracks["in"])] + copies + [None]
    x_end, bus_y, tie_y = layout.feedback_row(0.5, row_y, devices, tracks["gate"], 0.6)
    layout.tap("out", x_end - 0.2, bus_y + 0.15)
    replica_x = x_end + 3.2
    replica_end, replica_bus, replica_tie = layout.feedback_row(
        replica_x, row_y, [None, ("rdrain", tracks["rdrain"]), None], tracks["gate"], 0.6)
    layout.rect("Metal1", replica_end - 0.3, replica_tie, replica_end, replica_bus + 0.3)
    layout.rect("Metal1", replica_end - 0.3, replica_tie - 1.0, replica_end, replica_tie)
    layout.tap("vref", replica_end - 0.15, replica_tie - 0.8)
    right = max(right, replica_end)
    y = tracks["rdrain"] + 0.6 + ROW_GAP

    # cascode branch sink, nmos cascode, pmos cascode
    for k in range(SINK_ROWS):
        x_end, y = layout.mos_row(0.5, y, False, SINK_FINGER_WIDTH, SINK_LENGTH,
                                  SINK_FINGERS // SINK_ROWS, "nsink", "sinkgate", "vss", "vss")
        right = max(right, x_end)
        y += ROW_GAP
    x_end, y = layout.mos_row(0.5, y, False, NMOS_CASCODE_FINGER_WIDTH, NMOS_CASCODE_LENGTH,
                              NMOS_CASCODE_FINGERS, "out", "vbncfilt", "nsink", "vss")
    right = max(right, x_end)
    y += ROW_GAP + 1.0
    x_end, y = layout.mos_row(0.5, y, True, PMOS_CASCODE_FINGER_WIDTH, PMOS_CASCODE_LENGTH,
                              PMOS_CASCODE_FINGERS, "out", "vbpcfilt", "fold", "vdd")
    right = max(right, x_end)
    y += ROW_GAP

    # folding source
    for k in range(FOLD_ROWS):
        x_end, y = layout.mos_row(0.5, y, True, FOLD_FINGER_WIDTH, FOLD_LENGTH,
                                  FOLD_FINGERS // FOLD_ROWS, "fold", "bpfilt", "vdd", "vdd")
        right = max(right, x_end)
        y += ROW_GAP
    y += 1.0

    # input cascode and input device
    for k in range(CASCODE_ROWS):
        x_end, y = layout.mos_row(0.5, y, False, CASCODE_FINGER_WIDTH, CASCODE_LENGTH,
                                  CASCODE_FINGERS // CASCODE_ROWS, "fold", "vbcfilt", "d1", "vss")
        right = max(right, x_end)
        y += ROW_GAP
    for k in range(INPUT_ROWS):
        x_end, y = layout.mos_row(0.5, y, False, INPUT_FINGER_WIDTH, INPUT_LENGTH,
                                  INPUT_FINGERS // INPUT_ROWS, "d1", "in", "vss", "vss")
        right = max(right, x_end)
        y += ROW_GAP

    # trunks between the devices and the capacitors
    channel = right + 2.0
    layout.capacitor_array(channel + len(NETS) * TRUNK_PITCH + 2.0, 1.0)
    layout.route(channel, y)
    return layout


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/preamp_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout = build()
    layout.library.write_gds(output)


if __name__ == "__main__":
    main()

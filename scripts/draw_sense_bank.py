#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_sense_bank.py    layout of the four-amplifier sense bank
# ----------------------------------------------------------------------------
"""Draws sense_bank on the SKY130 GDS layers and writes its GDS.

In the device rows the gates face the routing channel of the row, and the
sources and drains face away from it. Each net of a slot has one metal-2
column to a metal-3 track in the channel, and metal-4 spines join the tracks
of a net in different rows. Lengths are in nm.
"""

import argparse
import pathlib

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS   = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# ============================================================================
# Pitches
# ============================================================================

STRIP       = 340    # source or drain strip between gates
BUS_PITCH   = 450    # metal-1 buses above and below a device
STUB_PITCH  = 520    # metal-2 stubs in a row
TRACK_PITCH = 660    # metal-3 tracks in a channel, wider than the rule for less coupling
SPINE_PITCH = 860    # metal-4 spines
SLOT_MARGIN = 400    # diffusion to the edge of its slot, clears a neighbouring n-well
UNIT_WIDTH  = 3500   # trim unit


def snap(value):
    return int(round(value / 5.0)) * 5


class Canvas:
    """Shapes of one cell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.mirror = None

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror is not None:
            y1, y2 = self.mirror - y1, self.mirror - y2
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    # contacts and vias with their pads
    def mcon(self, x, y):
        self.square("mcon", x, y, 85)

    def via1(self, x, y):
        self.square("via1", x, y, 75)
        self.box("met2", x - 140, y - 160, x + 140, y + 160)

    def via2(self, x, y):
        self.square("via2", x, y, 100)
        self.box("met2", x - 140, y - 185, x + 140, y + 185)
        self.square("met3", x, y, 165)

    def via3(self, x, y):
        self.square("via3", x, y, 100)
        self.box("met3", x - 190, y - 165, x + 190, y + 165)
        self.square("met4", x, y, 165)

    def stack(self, x, y):
        """Metal 1 up to metal 4 at one point."""
        self.square("via1", x, y, 75)
        self.square("met2", x, y, 185)
        self.square("via2", x, y, 100)
        self.square("met3", x, y, 250)
        self.square("via3", x, y, 100)
        self.square("met4", x, y, 165)

    def stub(self, x, y1, y2):
        self.box("met2", x - 140, y1, x + 140, y2)

    def label(self, layer, x, y, text):
        self.square(layer, x, y, 150)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(
            db.Box(snap(x - 150), snap(y - 150), snap(x + 150), snap(y + 150)))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.Text(text, db.Trans(snap(x), snap(y))))


# ============================================================================
# Transistor
# ============================================================================

class Mos:
    """A diffusion with its gates, strips and optional body tap.

    strips holds one net per source or drain strip, None for an uncontacted
    strip inside a series stack; gates holds one net per gate. The origin is
    the left end of the slot's drawing, the bottom of the diffusion at y0.
    """

    def __init__(self, name, kind, w, l, strips, gates, body=None):
        assert len(strips) == len(gates) + 1
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.strips, self.gates, self.body = strips, gates, body
        self.gate_nets = list(dict.fromkeys(gates))
        self.strip_nets = list(dict.fromkeys([n for n in strips if n] + ([body] if body else [])))
        self.tap_width = 640 if body else 0
        self.width = self.tap_width + len(strips) * STRIP + len(gates) * l

    def buses(self, rails=()):
        return ([("gate", n) for n in self.gate_nets]
                + [("strip", n) for n in self.strip_nets if n not in rails])

    def levels(self, rails=()):
        return len([n for n in self.strip_nets if n not in rails])

    def below(self):
        return 550 + (len(self.gate_nets) - 1) * BUS_PITCH

    def gate_y(self, y0, net):
        return y0 - 405 - self.gate_nets.index(net) * BUS_PITCH

    def strip_y(self, y0, net, rails=None):
        if rails and net in rails:
            return rails[net]
        nets = [n for n in self.strip_nets if not rails or n not in rails]
        return y0 + self.w + 310 + nets.index(net) * BUS_PITCH

    def draw(self, canvas, x0, y0, rails=None):
        """Draws the device and returns {(side, net): [x of contacts]}.

        rails maps a net to the y of a rail that its strips reach instead of
        a bus of their own.
        """
        contacts = {}
        w, l = self.w, self.l
        dx0 = x0 + self.tap_width
        dx1 = x0 + self.width
        implant, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        canvas.box("diff", dx0, y0, dx1, y0 + w)
        canvas.box(implant, dx0 - 150 if self.body else dx0 - 125, y0 - 125, dx1 + 125, y0 + w + 125)

        # strips and gates
        x = dx0
        gate_x = []
        for index, net in enumerate(self.strips):
            centre = x + STRIP // 2
            if net:
                count = max(1, (w - 120 + 170) // 340)
                height = count * 340 - 170
                bottom = snap(y0 + (w - height) / 2)
                for k in range(count):
                    canvas.box("licon", centre - 85, bottom + k * 340, centre + 85, bottom + k * 340 + 170)
                bus = self.strip_y(y0, net, rails)
                canvas.box("li", centre - 85, bottom - 80, centre + 85, bus + 85)
                canvas.mcon(centre, bus)
                contacts.setdefault(("strip", net), []).append(centre)
            x += STRIP
            if index < len(self.gates):
                gate_x.append(x + l / 2)
                x += l

        pad = max(l, 270)
        for centre, net in zip(gate_x, self.gates):
            canvas.box("poly", centre - l / 2, y0 - 240, centre + l / 2, y0 + w + 130)
            canvas.box("poly", centre - pad / 2, y0 - 570, centre + pad / 2, y0 - 240)
            canvas.box("licon", centre - 85, y0 - 490, centre + 85, y0 - 320)
            bus = self.gate_y(y0, net)
            canvas.box("li", centre - 85, min(bus - 85, y0 - 575), centre + 85, y0 - 235)
            canvas.mcon(centre, bus)
            contacts.setdefault(("gate", net), []).append(centre)
        canvas.box("npc", gate_x[0] - 185, y0 - 590, gate_x[-1] + 185, y0 - 220)

        # body tap, left of the diffusion
        if self.body:
            height = max(w, 420)
            tx0 = x0
            centre = tx0 + 170
            canvas.box("tap", tx0, y0, tx0 + 340, y0 + height)
            canvas.box(other, tx0 - 125, y0 - 125, dx0 - 150, y0 + height + 125)
            count = max(1, (height - 240 + 170) // 340)
            bottom = snap(y0 + (height - (count * 340 - 170)) / 2)
            for k in range(count):
                canvas.box("licon", centre - 85, bottom + k * 340, centre + 85, bottom + k * 340 + 170)
            bus = self.strip_y(y0, self.body, rails)
            canvas.box("li", centre - 85, bottom - 80, centre + 85, bus + 85)
            canvas.mcon(centre, bus)
            contacts.setdefault(("strip", self.body), []).append(centre)
        return contacts


# ============================================================================
# Rows and channels
# ============================================================================

RAILS = ("VSS", "VDD")


def slot_nets(slot):
    nets = [net for device in slot for _, net in device.buses(RAILS)]
    return list(dict.fromkeys(nets))


def slot_width(slot):
    return max(max(d.width for d in slot) + 2 * SLOT_MARGIN, len(slot_nets(slot)) * STUB_PITCH + 80)


def row_width(slots):
    return sum(slot_width(slot) for slot in slots)


def device_row(canvas, slots, x_start, y_row, nets):
    """Places slots left to right, each an NMOS under a PMOS, with the
    channel between them.

    The NMOS are drawn mirrored, so that the gates of both devices face the
    channel, and VSS and VDD reach rails at the bottom and the top. Each
    other net of a slot gets one metal-2 column, which joins its buses in
    both devices and crosses the channel. Returns the columns (x, y1, y2,
    net), the channel, the rails and the row top.
    """
    n_devices = [d for slot in slots for d in slot if d.kind == "n"]
    p_devices = [d for slot in slots for d in slot if d.kind == "p"]

    # NMOS part, in its own coordinates y0 = 0 before the mirror
    rail_n = max(d.w for d in n_devices) + 310 + max(d.levels(RAILS) for d in n_devices) * BUS_PITCH
    mirror = y_row + 145 + rail_n
    channel = Channel(nets, mirror + max(d.below() for d in n_devices) + 400)

    # PMOS part
    y_p = channel.top + 100 + max(d.below() for d in p_devices)
    rail_p = (y_p + max(d.w for d in p_devices) + 310
              + max(d.levels(RAILS) for d in p_devices) * BUS_PITCH)
    canvas.box("nwell", x_start, y_p - 180, x_start + row_width(slots),
               y_p + max(max(d.w, 420) for d in p_devices) + 180)

    columns = []
    x = x_start
    for slot in slots:
        width = slot_width(slot)
        slot_columns = slot_nets(slot)
        first = snap(x + width / 2 - (len(slot_columns) - 1) * STUB_PITCH / 2)
        column = {net: first + i * STUB_PITCH for i, net in enumerate(slot_columns)}
        spans = {}
        for device in slot:
            if device.kind == "n":
                canvas.mirror, base, rails = mirror, 0, {"VSS": rail_n}
            else:
                canvas.mirror, base, rails = None, y_p, {"VDD": rail_p}
            contacts = device.draw(canvas, snap(x + (width - device.width) / 2), base, rails)
            for side, net in device.buses(RAILS):
                stub = column[net]
                xs = contacts[(side, net)] + [stub]
                y = device.gate_y(base, net) if side == "gate" else device.strip_y(base, net, rails)
                canvas.box("met1", max(min(xs) - 205, x + 90), y - 145,
                           min(max(xs) + 205, x + width - 90), y + 145)
                canvas.via1(stub, y)
                if canvas.mirror is not None:
                    y = canvas.mirror - y
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        canvas.mirror = None
        columns += [(column[net], low - 160, high + 160, net) for net, (low, high) in spans.items()]
        x += width
    return columns, channel, {"VSS": y_row + 145, "VDD": rail_p}, rail_p + 145


class Channel:
    """Metal-3 tracks over a row, in the order given.

    A supply may be listed more than once, as a shield; pins use its first
    track.
    """

    def __init__(self, nets, y_bottom):
        self.tracks = [(net, y_bottom + 365 + i * TRACK_PITCH) for i, net in enumerate(nets)]
        self.y = {}
        for net, y in self.tracks:
            self.y.setdefault(net, y)
        self.top = y_bottom + 365 + len(nets) * TRACK_PITCH + 200


# ============================================================================
# Trim unit
# ============================================================================

def draw_trim_unit(layout):
    """One trim unit: its gate inverter and its unit device.

    Pins D, ENB and S leave on metal 2 at the top edge. VSS and VDD are the
    bottom and top metal-1 rails, which join those of the next unit.
    """
    canvas = Canvas(layout, "sense_bank_trim_unit")
    width = UNIT_WIDTH

    # rails and their taps
    rails = {"VSS": (0, 410), "VDD": (5150, 5560)}
    for net, (y1, y2) in rails.items():
        canvas.box("tap", 200, y1, width - 200, y2)
        canvas.box("li", 200, y1 + 100, width - 200, y2 - 100)
        canvas.box("met1", 0, y1, width, y2)
        canvas.box("psdm" if net == "VSS" else "nsdm", 0, y1 - 125, width, y2 + 125)
        for x in range(330, width - 330 - 170 + 1, 340):
            canvas.box("licon", x, y1 + 120, x + 170, y1 + 290)
        for x in range(400, width - 400 + 1, 400):
            canvas.mcon(x, (y1 + y2) // 2)
    canvas.box("nwell", 0, 3070, width, 5740)

    # devices
    y_n, y_p = 1150, 3250
    inverter_n = Mos("XN1", "n", 420, 150, ["VSS", "G"], ["ENB"])
    unit = Mos("XM1", "n", 420, 900, ["S", "D"], ["G"])
    inverter_p = Mos("XP1", "p", 840, 150, ["VDD", "G"], ["ENB"])
    inverter_n.draw(canvas, 300, y_n)
    unit.draw(canvas, 1730, y_n)
    inverter_p.draw(canvas, 300, y_p)
    canvas.box("nsdm", 0, y_n - 125, width, y_n + 420 + 125)
    canvas.box("psdm", 0, y_p - 125, width, y_p + 840 + 125)

    # buses, extended to the metal-2 columns
    def bus(device, y0, side, net, x1, x2):
        y = device.gate_y(y0, net) if side == "gate" else device.strip_y(y0, net)
        canvas.box("met1", x1, y - 145, x2, y + 145)
        return y

    enb_n = bus(inverter_n, y_n, "gate", "ENB", 195, 860)
    enb_p = bus(inverter_p, y_p, "gate", "ENB", 195, 860)
    vss = bus(inverter_n, y_n, "strip", "VSS", 325, 1125)
    g_n = bus(inverter_n, y_n, "strip", "G", 815, 1645)
    g_p = bus(inverter_p, y_p, "strip", "G", 815, 1645)
    vdd = bus(inverter_p, y_p, "strip", "VDD", 325, 2165)
    g_unit = bus(unit, y_n, "gate", "G", 1235, 2665)
    source = bus(unit, y_n, "strip", "S", 1755, 2685)
    drain = bus(unit, y_n, "strip", "D", 2795, 3285)
    top = 5740

    # ENB to both inverter gates and out
    canvas.via1(400, enb_n)
    canvas.via1(400, enb_p)
    canvas.stub(400, enb_n - 160, top)

    # inverter output to the unit gate
    for y in (g_unit, g_n, g_p):
        canvas.via1(1440, y)
    canvas.stub(1440, g_unit - 160, g_p + 160)

    # supplies to the rails
    canvas.via1(920, vss)
    canvas.via1(920, 205)
    canvas.stub(920, 45, vss + 160)
    canvas.via1(1960, vdd)
    canvas.via1(1960, 5355)
    canvas.stub(1960, vdd - 160, 5515)

    # unit source and drain out
    canvas.via1(2480, source)
    canvas.stub(2480, source - 160, top)
    canvas.via1(3000, drain)
    canvas.stub(3000, drain - 160, top)

    pins = {"ENB": 400, "S": 2480, "D": 3000}
    return canvas.cell, pins, top, rails


# ============================================================================
# Amplifier
# ============================================================================

def pair_fingers():
    """Input pair XIN1 (A) and XIN2 (B), fingers in pairs ABBA BAAB.

    Each pair of fingers shares its drain, and the sources are the tail.
    A dummy finger at each end has gate, source and drain on the tail.
    """
    strips, gates = ["TAIL", "TAIL"], ["TAIL"]
    for side in "ABBABAAB":
        drain, gate = ("XP", "SA") if side == "A" else ("XN", "SAB")
        strips += [drain, "TAIL"]
        gates += [gate, gate]
    strips.append("TAIL")
    gates.append("TAIL")
    return strips, gates


def nand(name, a, b, y):
    return (Mos(name + "N", "n", 840, 150, [y, None, "VSS"], [a, b], body="VSS"),
            Mos(name + "P", "p", 840, 150, [y, "VDD", y], [a, b], body="VDD"))


def nor(name, a, b, y):
    return (Mos(name + "N", "n", 420, 150, [y, "VSS", y], [a, b], body="VSS"),
            Mos(name + "P", "p", 840, 150, ["VDD", None, y], [a, b], body="VDD"))


def inverter(name, a, y, wp=840, wn=420):
    return (Mos(name + "N", "n", wn, 150, ["VSS", y], [a], body="VSS"),
            Mos(name + "P", "p", wp, 150, ["VDD", y], [a], body="VDD"))


def amplifier_rows():
    """Rows of devices, bottom up, with the nets of the channel over each.

    Nets with many stubs or a heavy load take the lowest tracks. Around the
    pairs the orders are mirror images about TAIL, with a supply at each
    end, so that SA and SAB, XP and XN, OUTN and OUTP see the same
    neighbours.
    """
    strips, gates = pair_fingers()
    core = [
        (Mos("XEQ", "p", 1000, 150, ["VDD", "SA", "SAB", "VDD"], ["EQB"] * 3, body="VDD"),),
        (Mos("XTAILA", "n", 2000, 150, ["VSS", "TAIL"], ["SAE"], body="VSS"),
         Mos("XRS12", "p", 1000, 150, ["OUTN", "VDD", "OUTP"], ["SAE", "SAE"], body="VDD")),
        (Mos("XLN1", "n", 2000, 300, ["XP", "OUTN", "XP"], ["OUTP", "OUTP"], body="VSS"),
         Mos("XLP1", "p", 1500, 300, ["OUTN", "VDD", "OUTN"], ["OUTP", "OUTP"], body="VDD")),
        (Mos("XIN", "n", 1500, 300, strips, gates, body="VSS"),
         Mos("XRS34", "p", 1000, 150, ["XP", "VDD", "XN"], ["SAE", "SAE"], body="VDD")),
        (Mos("XLN2", "n", 2000, 300, ["XN", "OUTP", "XN"], ["OUTN", "OUTN"], body="VSS"),
         Mos("XLP2", "p", 1500, 300, ["OUTP", "VDD", "OUTP"], ["OUTN", "OUTN"], body="VDD")),
        (Mos("XTAILB", "n", 2000, 150, ["TAIL", "VSS"], ["SAE"], body="VSS"),
         Mos("XRS5", "p", 420, 150, ["TAIL", "VDD"], ["SAE"], body="VDD")),
    ]
    latch = [inverter("XBN", "OUTN", "SETQ"), nor("XL2", "SETQ", "QL", "QB"),
             inverter("XQ", "QB", "Q", wp=2000, wn=1000), nor("XL1", "RSTQ", "QB", "QL"),
             inverter("XBP", "OUTP", "RSTQ")]
    select = [inverter("XIS", "SIGN", "SIGNB")]
    select += [nand(f"XSELP{k}", f"MAG{k}", "SIGNB", f"ENP{k}") for k in (2, 1, 0)]
    select += [nand(f"XSELN{k}", f"MAG{k}", "SIGN", f"ENN{k}") for k in (0, 1, 2)]
    return [
        ("devices", latch, ["QB", "QL", "SETQ", "RSTQ", "Q", "OUTN", "OUTP"]),
        ("devices", core, ["SAE", "VSS", "SA", "OUTN", "XP", "TAIL", "XN", "OUTP", "SAB", "VDD",
                           "EQB"]),
        ("units", (["P0", "P2A", "P1A"], ["N0", "N2A", "N1A"]),
         ["ENP0", "ENP1", "ENP2", "XP", "TAIL", "XN", "ENN0", "ENN1", "ENN2"]),
        ("units", (["P2B", "P1B"], ["N2B", "N1B"]),
         ["ENP1", "ENP2", "XP", "TAIL", "XN", "ENN1", "ENN2"]),
        ("units", (["P2C", "P2D"], ["N2C", "N2D"]),
         ["ENP2", "XP", "TAIL", "XN", "ENN2"]),
        ("devices", select, ["SIGN", "SIGNB", "MAG0", "MAG1", "MAG2", "ENP0", "ENP1", "ENP2",
                             "ENN0", "ENN1", "ENN2"]),
    ]


# Signal spines stand on the amplifier's axis, TAIL on it and each right one
# the mirror of the left one, so that the tracks to them stay short. The
# supply spines stand at the edges, where the rails of the trim rows meet
# them.
SPINES_LEFT  = ["XP", "OUTN", "ENP0", "ENP1", "ENP2"]
SPINES_RIGHT = ["XN", "OUTP", "ENN0", "ENN1", "ENN2"]
SUPPLIES     = {"VDD", "VSS"}
GLOBAL_NETS  = {"VDD", "VSS", "SAE", "EQB"}    # their first track spans the bank


def draw_amplifier(layout, unit_cell, unit_pins, unit_top, unit_rails):
    canvas = Canvas(layout, "sense_bank_amp")
    rows = amplifier_rows()
    core = max(row_width(r[1]) if r[0] == "devices" else
               2 * max(len(r[1][0]), len(r[1][1])) * UNIT_WIDTH for r in rows)
    width = snap(core + 2400)
    axis = width // 2
    spine_x = {"TAIL": axis, "VDD": 465, "VSS": width - 465}
    for i, net in enumerate(SPINES_LEFT):
        spine_x[net] = axis - (i + 1) * SPINE_PITCH
    for i, net in enumerate(SPINES_RIGHT):
        spine_x[net] = axis + (i + 1) * SPINE_PITCH
    spine_points = {net: [] for net in spine_x}
    tracks = {}

    y = 0
    for kind, content, nets in rows:
        pins = []
        if kind == "devices":
            pins, channel, rails, top = device_row(
                canvas, content, axis - row_width(content) // 2, y, nets)
            for net, rail in rails.items():
                canvas.box("met1", 0, rail - 145, width, rail + 145)
                spine_points[net].append(rail)
                canvas.stack(spine_x[net], rail)
        else:
            left, right = content
            for side, names in ((0, left), (1, right)):
                for k, name in enumerate(names):
                    enb = ("ENP" if name[0] == "P" else "ENN") + name[1]
                    nets_of = {"ENB": enb, "S": "TAIL", "D": "XP" if name[0] == "P" else "XN"}
                    if side == 0:
                        x0 = axis - (k + 1) * UNIT_WIDTH
                        canvas.cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(x0, y)))
                        pins += [(x0 + x, y + unit_top, y + unit_top, nets_of[p])
                                 for p, x in unit_pins.items()]
                    else:
                        x0 = axis + (k + 1) * UNIT_WIDTH
                        canvas.cell.insert(db.CellInstArray(
                            unit_cell.cell_index(), db.Trans(db.Trans.M90, x0, y)))
                        pins += [(x0 - x, y + unit_top, y + unit_top, nets_of[p])
                                 for p, x in unit_pins.items()]
            for net, (y1, y2) in unit_rails.items():
                canvas.box("met1", 0, y + y1, width, y + y2)
                spine_points[net].append(y + (y1 + y2) // 2)
                canvas.stack(spine_x[net], y + (y1 + y2) // 2)
            top = y + unit_top
            channel = Channel(nets, top + 400)
        assert {net for *_, net in pins} <= set(nets), nets
        xs = sorted(x for x, *_ in pins)
        assert all(b - a >= STUB_PITCH - 20 for a, b in zip(xs, xs[1:])), "columns too close"
        for x, low, high, net in pins:
            track = channel.y[net]
            canvas.stub(x, min(low, track - 185), max(high, track + 185))
            canvas.via2(x, track)
        for net, ty in channel.tracks:
            xs = [x for x, *_, n in pins if n == net and channel.y[net] == ty]
            if net in spine_x:
                xs.append(spine_x[net])
                canvas.via3(spine_x[net], ty)
                spine_points[net].append(ty)
            x1, x2 = min(xs) - 250, max(xs) + 250
            if x2 - x1 < 800:
                x1, x2 = (x1 + x2) // 2 - 400, (x1 + x2) // 2 + 400
            if net in SUPPLIES or (net in GLOBAL_NETS and net not in tracks):
                x1, x2 = 0, width
            canvas.box("met3", x1, ty - 165, x2, ty + 165)
            tracks.setdefault(net, []).append((ty, x1, x2))
        y = max(channel.top, top + 300)

    for net, points in spine_points.items():
        assert len(points) >= 2, (net, points)
        x = spine_x[net]
        canvas.box("met4", x - 165, min(points) - 165, x + 165, max(points) + 165)

    # port positions
    ports = {}
    for net in ("SA", "SAB", "MAG0", "MAG1", "MAG2", "SIGN", "Q", "SAE", "EQB", "VDD", "VSS"):
        ty, x1, x2 = tracks[net][0]
        ports[net] = ("met3", (x1 + 250) if net not in GLOBAL_NETS else width // 2, ty)
    return canvas.cell, width, y, ports


# ============================================================================
# Bank
# ============================================================================

def draw_bank(path):
    layout = db.Layout()
    layout.dbu = 0.001
    unit_cell, unit_pins, unit_top, unit_rails = draw_trim_unit(layout)
    amp, width, height, ports = draw_amplifier(layout, unit_cell, unit_pins, unit_top, unit_rails)

    top = Canvas(layout, "sense_bank")
    for i in range(4):
        top.cell.insert(db.CellInstArray(amp.cell_index(), db.Trans(i * width, 0)))
        names = {"SA": f"SA{i}", "SAB": f"SAB{i}", "Q": f"Q{i}",
                 "MAG0": f"TRIM{4 * i}", "MAG1": f"TRIM{4 * i + 1}",
                 "MAG2": f"TRIM{4 * i + 2}", "SIGN": f"TRIM{4 * i + 3}"}
        if i == 0:
            names.update({net: net for net in ("SAE", "EQB", "VDD", "VSS")})
        for net, text in names.items():
            layer, x, y = ports[net]
            top.label(layer, i * width + x, y, text)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return 4 * width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/sense_bank.gds", type=pathlib.Path)
    args = parser.parse_args()
    width, height = draw_bank(args.out)
    print(f"{args.out}: {width / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main()

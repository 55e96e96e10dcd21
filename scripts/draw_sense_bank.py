#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_sense_bank.py    layout of the four-amplifier sense bank
# ----------------------------------------------------------------------------
"""Draws sense_bank on the SKY130 GDS layers and writes its GDS.

The amplifier core is placed by hand around the input pair. The trim
devices of each side share one diffusion under it, and the tail and the two
drain nets run on metal-1 lines between that row and the pair. The select gates are a slot
row, where each net of a slot has one metal-2 column to a metal-3 track in
the row's channel. The SR latch row is drawn like a standard-cell row, with
shared poly and li1 straps across the gap. Lengths are in nm.
"""

import argparse
import pathlib

import klayout.db as db

# ============================================================================
# Trim devices
# ============================================================================
# W and L in nm of sense_bank_trim1, _trim2 and _trim4; every other length
# of the trim row follows from these.

TRIM1_W        = 420     # XM1
TRIM1_L        = 1600
TRIM1_SWITCH_W = 420     # XM2
TRIM1_SWITCH_L = 150
TRIM2_W        = 420
TRIM2_L        = 1030
TRIM2_SWITCH_W = 420
TRIM2_SWITCH_L = 150
TRIM4_W        = 420
TRIM4_L        = 540
TRIM4_SWITCH_W = 840
TRIM4_SWITCH_L = 150
DRIVER_P_W     = 840     # XP1 of each trim cell
DRIVER_N_W     = 420     # XN1

# ============================================================================
# Resets
# ============================================================================

RESET_W = 420     # XRS1 to XRS5, width in nm

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvtp": (78, 44),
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
SLOT_MARGIN = 400    # diffusion to the edge of its slot, clears a neighbouring n-well
DRIVER_SPACING = 1100   # switch drivers of one side, G column to G column


def snap(value):
    return int(round(value / 5.0)) * 5


class Canvas:
    """Shapes of one cell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.mirror = None
        self.reflect = None

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror is not None:
            y1, y2 = self.mirror - y1, self.mirror - y2
        if self.reflect is not None:
            x1, x2 = 2 * self.reflect - x1, 2 * self.reflect - x2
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
    strip inside a series stack; gates holds one net per gate. l and w are
    one value for every gate or a list with one per gate. The diffusion is
    level at the bottom; where two gates of a strip differ in width, the
    wider one's diffusion reaches 250 nm into the strip, and the strip's
    contacts stay within the narrower one. levels puts a gate net on the bus
    of another. The origin is the left end of the drawing, the bottom of
    the diffusion at y0.
    """

    def __init__(self, name, kind, w, l, strips, gates, body=None, levels=None):
        assert len(strips) == len(gates) + 1
        self.name, self.kind = name, kind
        self.ls = list(l) if isinstance(l, (list, tuple)) else [l] * len(gates)
        self.ws = list(w) if isinstance(w, (list, tuple)) else [w] * len(gates)
        self.w, self.l = max(self.ws), max(self.ls)
        self.strips, self.gates, self.body = strips, gates, body
        self.gate_nets = list(dict.fromkeys(gates))
        self.level = {net: i for i, net in enumerate(n for n in self.gate_nets if n not in (levels or {}))}
        self.level.update(levels or {})
        self.strip_nets = list(dict.fromkeys([n for n in strips if n] + ([body] if body else [])))
        self.tap_width = 640 if body else 0
        self.width = self.tap_width + len(strips) * STRIP + sum(self.ls)

    def buses(self, rails=()):
        return ([("gate", n) for n in self.gate_nets]
                + [("strip", n) for n in self.strip_nets if n not in rails])

    def levels(self, rails=()):
        return len([n for n in self.strip_nets if n not in rails])

    def below(self):
        return 550 + max(self.level.values()) * BUS_PITCH

    def gate_y(self, y0, net):
        return y0 - 405 - self.level[net] * BUS_PITCH

    def strip_y(self, y0, net, rails=None):
        if rails and net in rails:
            return rails[net]
        nets = [n for n in self.strip_nets if not rails or n not in rails]
        return y0 + self.w + 310 + nets.index(net) * BUS_PITCH

    def strip_heights(self, index):
        """Widths of the gates on either side of a strip."""
        return [self.ws[i] for i in (index - 1, index) if 0 <= i < len(self.gates)]

    def draw(self, canvas, x0, y0, rails=None):
        """Draws the device and returns {(side, net): [x of contacts]}.

        rails maps a net to the y of a rail that its strips reach instead of
        a bus of their own.
        """
        contacts = {}
        dx0 = x0 + self.tap_width
        dx1 = x0 + self.width
        implant, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        canvas.box(implant, dx0 - 150 if self.body else dx0 - 125, y0 - 125, dx1 + 125, y0 + self.w + 125)

        # strips, gates and the diffusion under them
        x = dx0
        gate_x = []
        for index, net in enumerate(self.strips):
            heights = self.strip_heights(index)
            canvas.box("diff", x, y0, x + STRIP, y0 + min(heights))
            for side, height in zip((-1, 1) if index else (1,), heights):
                if height > min(heights):
                    edge = x if side < 0 else x + STRIP
                    canvas.box("diff", edge, y0, edge - side * 250, y0 + height)
            centre = x + STRIP // 2
            if net:
                w = min(heights)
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
                l, w = self.ls[index], self.ws[index]
                canvas.box("diff", x, y0, x + l, y0 + w)
                gate_x.append(x + l / 2)
                x += l

        for centre, net, l, w in zip(gate_x, self.gates, self.ls, self.ws):
            pad = max(l, 270)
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
            height = max(self.w, 420)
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
    return list(dict.fromkeys(net for device in slot for _, net in device.buses(RAILS)))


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
# Trim row
# ============================================================================

def tap_rail(canvas, net, x1, x2, y1, y2, skip=()):
    """A tap strip under a metal-1 rail, with no mcon near the x in skip."""
    canvas.box("tap", x1 + 200, y1, x2 - 200, y2)
    canvas.box("li", x1 + 200, y1 + 100, x2 - 200, y2 - 100)
    canvas.box("met1", x1, y1, x2, y2)
    canvas.box("psdm" if net == "VSS" else "nsdm", x1, y1 - 125, x2, y2 + 125)
    for x in range(x1 + 330, x2 - 330 - 170 + 1, 340):
        canvas.box("licon", x, y1 + 120, x + 170, y1 + 290)
    for x in range(x1 + 400, x2 - 400 + 1, 400):
        if all(abs(x - other) >= 400 for other in skip):
            canvas.mcon(x, (y1 + y2) // 2)


def trim_row():
    """Strips and gates of one side's trim row, from the axis outwards.

    Weight 1 has its S strip inner, weight 2 is turned round to share its D
    strip with weight 1, and weight 4 shares its S strip with weight 2.
    """
    return [
        ("S",),
        ("gate", 0, TRIM1_SWITCH_W, TRIM1_SWITCH_L),
        ("mid",),
        ("gate", "VDD", TRIM1_W, TRIM1_L),
        ("D",),
        ("gate", "VDD", TRIM2_W, TRIM2_L),
        ("mid",),
        ("gate", 1, TRIM2_SWITCH_W, TRIM2_SWITCH_L),
        ("S",),
        ("gate", 2, TRIM4_SWITCH_W, TRIM4_SWITCH_L),
        ("mid",),
        ("gate", "VDD", TRIM4_W, TRIM4_L),
        ("D",),
    ]


def draw_trim_side(canvas, x_inner, y0, y_tail, y_drain, enable_y, clear_x):
    """Trim devices of the XP side and their switch drivers, left of x_inner.

    The caller sets canvas.reflect for the XN side. The devices stand on one
    diffusion, bottom at y0, with their gate contacts below it. The XM1
    gates drop on li into the VDD rail under them, and each switch gate
    takes G on metal 2 from its driver, which stands between that rail and
    a VSS rail below. ENB leaves the drivers on metal 2 down to the enable
    tracks. Nothing on metal 2 comes within 420 nm of clear_x. Returns the
    x of the S and D strips and of the ENB columns, the rails and the outer
    end.
    """
    at = lambda u: x_inner - u
    row = trim_row()

    # strip and gate extents, u outwards from the inner S strip
    spans = []
    u = -STRIP // 2
    for index, item in enumerate(row):
        if item[0] == "gate":
            width = item[3]
        elif item[0] == "mid":
            equal = row[index - 1][2] == row[index + 1][2]
            width = 310 if equal else 340
        else:
            width = STRIP
        spans.append((u, u + width))
        u += width
    outer = u

    # diffusion and strips
    pins = {"S": [], "D": []}
    for index, (item, (u1, u2)) in enumerate(zip(row, spans)):
        if item[0] == "gate":
            canvas.box("diff", at(u1), y0, at(u2), y0 + item[2])
            continue
        sides = [(row[i][2], edge) for i, edge in ((index - 1, u1), (index + 1, u2)) if 0 <= i < len(row)]
        low = min(w for w, _ in sides)
        canvas.box("diff", at(u1), y0, at(u2), y0 + low)
        for w, edge in sides:
            if w > low:
                canvas.box("diff", at(edge), y0, at(edge + (250 if edge == u1 else -250)), y0 + w)
        if item[0] == "mid":
            continue
        centre = (u1 + u2) // 2
        count = max(1, (low - 120 + 170) // 340)
        bottom = snap(y0 + (low - (count * 340 - 170)) / 2)
        for k in range(count):
            canvas.box("licon", at(centre) - 85, bottom + k * 340, at(centre) + 85, bottom + k * 340 + 170)
        pad = y_tail if item[0] == "S" else y_drain
        canvas.box("li", at(centre) - 85, bottom - 80, at(centre) + 85, pad + 85)
        canvas.mcon(at(centre), pad)
        pins[item[0]].append(at(centre))
    canvas.box("nsdm", at(-STRIP // 2 - 125), y0 - 125, at(outer + 125), y0 + max(item[2] for item in row if item[0] == "gate") + 125)

    # rails and drivers, downwards from the gate contacts
    y_contact = y0 - 405
    vdd = (y0 - 1100, y0 - 690)
    p_top = vdd[0] - 270
    p_bottom = p_top - DRIVER_P_W
    y_input = p_bottom - 405
    n_top = y_input - 405
    n_bottom = n_top - DRIVER_N_W
    vss = (n_bottom - 680, n_bottom - 270)
    rail_x = (at(-STRIP // 2 - 300), at(max(outer + 300, DRIVER_COLUMNS[2] + 860)))
    tap_rail(canvas, "VDD", min(rail_x), max(rail_x), *vdd)
    tap_rail(canvas, "VSS", min(rail_x), max(rail_x), *vss)
    canvas.box("nwell", rail_x[0], p_bottom - 180, rail_x[1], y0 - 400)

    # gates: XM1 to the VDD rail, switches to their drivers
    switches = {}
    gates = [(item, span) for item, span in zip(row, spans) if item[0] == "gate"]
    for (_, net, w, l), (u1, u2) in gates:
        centre = (u1 + u2) / 2
        pad = max(l, 270)
        canvas.box("poly", at(u1), y0 - 240, at(u2), y0 + w + 130)
        canvas.box("poly", at(centre - pad / 2), y0 - 570, at(centre + pad / 2), y0 - 240)
        canvas.box("licon", at(centre) - 85, y_contact - 85, at(centre) + 85, y_contact + 85)
        if net == "VDD":
            canvas.box("li", at(centre) - 85, vdd[1] - 150, at(centre) + 85, y0 - 235)
        else:
            canvas.box("li", at(centre) - 85, y0 - 575, at(centre) + 85, y0 - 235)
            canvas.mcon(at(centre), y_contact)
            switches[net] = snap(centre)
    canvas.box("npc", at(gates[0][1][0] - 120), y0 - 590, at(gates[-1][1][1] + 120), y0 - 220)

    # Drivers stand at fixed places, so that L2 and L4 move only the metal-1
    # jogs of G at the gate contacts: weights 1 and 4 jog outwards, weight 2
    # inwards.
    enable_x = {}
    column = DRIVER_COLUMNS
    assert column[0] >= switches[0] and column[1] <= switches[1] and column[2] >= switches[2]
    assert column[0] - (x_inner - clear_x) >= 420
    assert column[1] - column[0] >= DRIVER_SPACING and column[2] - column[1] >= DRIVER_SPACING
    for bit, u_g in column.items():
        u_gate, u_input, u_supply = u_g + 245, u_g + 345, u_g + 490
        ends = sorted((u_g, switches[bit]))
        canvas.box("met1", at(ends[0] - (205 if ends[0] == u_g else 145)), y_contact - 145,
                   at(ends[1] + (205 if ends[1] == u_g else 145)), y_contact + 145)
        for y1, y2 in ((n_bottom, n_top), (p_bottom, p_top)):
            canvas.box("diff", at(u_g - 170), y1, at(u_supply + 170), y2)
            for u_strip in (u_g, u_supply):
                strip_licons(canvas, at(u_strip), y1, y2 - y1)
        canvas.box("poly", at(u_gate) - 75, n_bottom - 130, at(u_gate) + 75, p_top + 130)
        canvas.box("poly", at(u_input) - 135, y_input - 165, at(u_input) + 135, y_input + 165)
        canvas.box("licon", at(u_input) - 85, y_input - 85, at(u_input) + 85, y_input + 85)
        canvas.box("li", at(u_input) - 85, y_input - 170, at(u_input) + 85, y_input + 170)
        canvas.box("npc", at(u_input) - 185, y_input - 185, at(u_input) + 185, y_input + 185)
        canvas.box("li", at(u_g) - 85, n_bottom + 45, at(u_g) + 85, p_top - 45)
        canvas.box("li", at(u_supply) - 85, vss[1] - 100, at(u_supply) + 85, n_top - 45)
        canvas.box("li", at(u_supply) - 85, p_bottom + 45, at(u_supply) + 85, vdd[0] + 100)

        # G up to the switch, ENB down to its track
        y_g = (p_bottom + p_top) // 2
        canvas.mcon(at(u_g), y_g)
        via1_pad(canvas, at(u_g), y_g)
        canvas.stub(at(u_g), y_g - 160, y_contact + 160)
        canvas.via1(at(u_g), y_contact)
        canvas.mcon(at(u_input), y_input)
        via1_pad(canvas, at(u_input), y_input)
        canvas.stub(at(u_input), enable_y[bit] - 185, y_input + 160)
        canvas.via2(at(u_input), enable_y[bit])
        enable_x[bit] = at(u_input)
    drivers = [at(column[0] - 295), at(column[2] + 785)]
    canvas.box("nsdm", drivers[0], n_bottom - 125, drivers[1], n_top + 125)
    canvas.box("psdm", drivers[0], p_bottom - 125, drivers[1], p_top + 125)
    return {"S": pins["S"], "D": pins["D"], "ENB": enable_x, "outer": at(outer),
            "rails": [("VDD", sum(vdd) // 2), ("VSS", sum(vss) // 2)], "bottom": vss[0]}


# ============================================================================
# Placement helpers
# ============================================================================

def place(canvas, device, x0, bottom, flipped=False, rails=None):
    """Draws a device with its diffusion bottom at the given y.

    A flipped device has its strips below the diffusion and its gates above.
    rails maps nets to the y of the line that their strips reach. Returns
    {(side, net): (y, [x of contacts])}.
    """
    rails = rails or {}
    if flipped:
        mirror = bottom + device.w
        canvas.mirror = mirror
        frame = {net: mirror - y for net, y in rails.items()}
        contacts = device.draw(canvas, x0, 0, frame)
        canvas.mirror = None
        convert = lambda y: mirror - y
        base = 0
    else:
        frame = rails
        contacts = device.draw(canvas, x0, bottom, frame)
        convert = lambda y: y
        base = bottom
    buses = {}
    for (side, net), xs in contacts.items():
        y = device.gate_y(base, net) if side == "gate" else device.strip_y(base, net, frame)
        buses[(side, net)] = (convert(y), xs)
    return buses


def line(canvas, layer, y, x1, x2, half=145):
    x1, x2 = min(x1, x2), max(x1, x2)
    if layer == "met1":
        x1, x2 = x1 - 205, x2 + 205
    elif x2 - x1 < 800:
        x1, x2 = (x1 + x2) // 2 - 400, (x1 + x2) // 2 + 400
    canvas.box(layer, x1, y - half, x2, y + half)


# ============================================================================
# SR latch row
# ============================================================================

PAD_SHIFT   = 100   # gate contact off its poly, clear of the output strap
INNER_STRIP = 380   # between the two inputs of a NOR
ROW_GAP     = 540   # diffusion to diffusion between gates of the row


class Gate:
    """One static gate of the latch row, its NMOS under its PMOS.

    The poly of each input runs from the NMOS through the PMOS, with its
    contact in the gap between them. strips_n and strips_p name the nets
    left to right, None for the uncontacted node of the series pull-up.
    shift moves the gate contacts left (-1) or right (+1), away from the
    output strap that crosses the gap beside them. The strip between two
    inputs is wider, so that a shifted contact clears the other poly.
    """

    def __init__(self, name, gates, strips_n, strips_p, wp, wn, hvt=False, shift=-1):
        self.name, self.gates = name, gates
        self.strips_n, self.strips_p = strips_n, strips_p
        self.wp, self.wn, self.hvt, self.shift = wp, wn, hvt, shift
        self.strip_widths = [STRIP] + [INNER_STRIP] * (len(gates) - 1) + [STRIP]
        self.width = sum(self.strip_widths) + len(gates) * 150
        self.x0 = 0

    def strip_x(self, index):
        return self.x0 + sum(self.strip_widths[:index]) + index * 150 + self.strip_widths[index] // 2

    def gate_x(self, index):
        return self.x0 + sum(self.strip_widths[:index + 1]) + index * 150 + 75

    def pad_x(self, index):
        return self.gate_x(index) + self.shift * PAD_SHIFT


# Widths in nm; the reason for each size is beside the device in
# cells/sense_bank.spice.
LATCH_ROW = [
    Gate("XBN", ["OUTN"], ["VSS", "SETQ"], ["VDD", "SETQ"], 1680, 420, hvt=True),
    Gate("XQ", ["QB"], ["VSS", "Q"], ["VDD", "Q"], 2000, 1000, hvt=True),
    Gate("XL2", ["SETQ", "QL"], ["VSS", "QB", "VSS"], ["VDD", None, "QB"], 1680, 420),
    Gate("XL1", ["QB", "RSTQ"], ["VSS", "QL", "VSS"], ["QL", None, "VDD"], 840, 840, hvt=True, shift=1),
    Gate("XBP", ["OUTP"], ["RSTQ", "VSS"], ["RSTQ", "VDD"], 1680, 420, hvt=True, shift=1),
]


def strip_licons(canvas, x, bottom, w):
    """Contacts down a source or drain strip; returns the li extent."""
    count = max(1, (w - 120 + 170) // 340)
    height = count * 340 - 170
    first = snap(bottom + (w - height) / 2)
    for k in range(count):
        canvas.box("licon", x - 85, first + k * 340, x + 85, first + k * 340 + 170)
    return first - 80, first + height + 80


def via1_pad(canvas, x, y):
    """via1 on a metal-1 pad wide enough for its enclosure."""
    canvas.box("met1", x - 205, y - 145, x + 205, y + 145)
    canvas.via1(x, y)


def draw_latch_row(canvas, axis, y_vss, x_outn, x_outp):
    """Draws XBN, XQ, XL2, XL1 and XBP between a VSS rail at y_vss and a
    VDD rail above.

    Each output strap crosses the gap on li1 and the gate contacts stand in
    the middle of the gap. SETQ and RSTQ run on metal 2 from the output
    inverters, QB and QL cross on metal 1. Returns the VDD rail, the y where
    OUTN and OUTP land on their gates, and the Q pad.
    """
    cells = {gate.name: gate for gate in LATCH_ROW}
    xl2, xl1, xq, xbn, xbp = (cells[name] for name in ("XL2", "XL1", "XQ", "XBN", "XBP"))

    # placement: the latch pair about the axis, the buffers over their columns
    xl2.x0 = axis - ROW_GAP // 2 - xl2.width
    xl1.x0 = axis + ROW_GAP // 2
    xq.x0 = xl2.x0 - ROW_GAP - xq.width
    xbn.x0 = x_outn - xbn.shift * PAD_SHIFT - (xbn.gate_x(0) - xbn.x0)
    xbp.x0 = x_outp - xbp.shift * PAD_SHIFT - (xbp.gate_x(0) - xbp.x0)
    assert xbn.pad_x(0) == x_outn and xbp.pad_x(0) == x_outp
    assert xbn.x0 + xbn.width + ROW_GAP <= xq.x0

    # heights: diffusions meet the gap at y_n and y_p
    wn_max = max(gate.wn for gate in LATCH_ROW)
    wp_max = max(gate.wp for gate in LATCH_ROW)
    y_n = y_vss + 205 + 270 + wn_max
    y_low = y_n + 250
    y_gate = y_low + 450
    y_high = y_gate + 450
    y_p = y_high + 250
    y_vdd = y_p + wp_max + 475
    left, right = xbn.x0 - 400, xbp.x0 + xbp.width + 400

    # rails, wells and implants
    tap_rail(canvas, "VSS", left, right, y_vss - 205, y_vss + 205)
    tap_rail(canvas, "VDD", left, right, y_vdd - 205, y_vdd + 205)
    canvas.box("nwell", left, y_p - 400, right, y_vdd + 385)
    canvas.box("nsdm", left + 200, y_n - wn_max - 125, right - 200, y_n + 125)
    canvas.box("psdm", left + 200, y_p - 125, right - 200, y_p + wp_max + 125)
    canvas.box("npc", xbn.pad_x(0) - 185, y_gate - 185, xbp.pad_x(0) + 185, y_gate + 185)

    # high-Vt implant over each run of high-Vt PMOS
    runs = []
    for gate in LATCH_ROW:
        if gate.hvt and runs and runs[-1][-1].hvt:
            runs[-1].append(gate)
        else:
            runs.append([gate])
    for run in runs:
        if run[0].hvt:
            canvas.box("hvtp", run[0].x0 - 180, y_p - 180, run[-1].x0 + run[-1].width + 180,
                       y_p + max(gate.wp for gate in run) + 180)

    for gate in LATCH_ROW:
        x1, x2 = gate.x0, gate.x0 + gate.width
        canvas.box("diff", x1, y_n - gate.wn, x2, y_n)
        canvas.box("diff", x1, y_p, x2, y_p + gate.wp)

        # poly through both devices, contact in the middle of the gap
        for index in range(len(gate.gates)):
            x, pad = gate.gate_x(index), gate.pad_x(index)
            canvas.box("poly", x - 75, y_n - gate.wn - 130, x + 75, y_p + gate.wp + 130)
            canvas.box("poly", pad - 135, y_gate - 165, pad + 135, y_gate + 165)
            canvas.box("licon", pad - 85, y_gate - 85, pad + 85, y_gate + 85)
            canvas.box("li", pad - 85, y_gate - 170, pad + 85, y_gate + 170)
            canvas.mcon(pad, y_gate)

        # supply strips to the rails, drains into the gap
        for index, (net_n, net_p) in enumerate(zip(gate.strips_n, gate.strips_p)):
            x = gate.strip_x(index)
            low, high = strip_licons(canvas, x, y_n - gate.wn, gate.wn)
            if net_n == "VSS":
                canvas.box("li", x - 85, y_vss, x + 85, high)
            elif net_n == net_p:
                canvas.box("li", x - 85, low, x + 85, y_p)
            else:
                canvas.box("li", x - 85, low, x + 85, y_low + 85)
            if net_p is None:
                continue
            low, high = strip_licons(canvas, x, y_p, gate.wp)
            if net_p == "VDD":
                canvas.box("li", x - 85, low, x + 85, y_vdd)
            else:
                canvas.box("li", x - 85, min(low, y_p), x + 85, high)

    # the NOR outputs step from the middle NMOS drain to the outer PMOS drain
    x_qb, x_ql = xl2.strip_x(2), xl1.strip_x(0)
    canvas.box("li", xl2.strip_x(1) - 85, y_low - 85, x_qb + 85, y_low + 85)
    canvas.box("li", x_qb - 85, y_low - 85, x_qb + 85, y_p)
    canvas.box("li", x_ql - 85, y_low - 85, xl1.strip_x(1) + 85, y_low + 85)
    canvas.box("li", x_ql - 85, y_low - 85, x_ql + 85, y_p)

    # SETQ and RSTQ on metal 2, from the buffer drains to the NOR gates
    for source, sink in ((xbn.strip_x(1), xl2.pad_x(0)), (xbp.strip_x(0), xl1.pad_x(1))):
        step = source + 300 if sink > source else source - 300
        canvas.mcon(source, y_low)
        line(canvas, "met1", y_low, source, step)
        via1_pad(canvas, step, y_low)
        canvas.box("met2", min(step, sink) - 140, y_low - 145, max(step, sink) + 140, y_low + 145)
        canvas.stub(sink, y_low, y_gate)
        via1_pad(canvas, sink, y_gate)

    # QB: XL2 out to XQ below the gates, and to XL1 through the gap
    canvas.mcon(xl2.strip_x(1), y_low)
    line(canvas, "met1", y_low, xq.pad_x(0), xl2.strip_x(1))
    canvas.box("met1", xq.pad_x(0) - 115, y_low, xq.pad_x(0) + 115, y_gate + 145)
    x_tap = x_qb + 150
    canvas.box("li", x_qb - 85, y_gate - 85, x_tap + 85, y_gate + 85)
    canvas.mcon(x_tap, y_gate)
    canvas.box("met1", x_tap - 115, y_gate - 145, xl1.pad_x(0) + 115, y_gate + 145)

    # QL: XL1 out to XL2 above the gates
    canvas.mcon(x_ql, y_high)
    canvas.box("met1", xl2.pad_x(1) - 115, y_high - 145, x_ql + 115, y_high + 145)
    canvas.box("met1", xl2.pad_x(1) - 115, y_gate - 145, xl2.pad_x(1) + 115, y_high)

    # OUTN and OUTP land on their gate contacts
    for x in (x_outn, x_outp):
        via1_pad(canvas, x, y_gate)

    # Q up to metal 3
    x_q = xq.strip_x(1)
    canvas.mcon(x_q, y_high)
    via1_pad(canvas, x_q, y_high)
    canvas.via2(x_q, y_high)
    canvas.box("met3", x_q - 165, y_high - 400, x_q + 165, y_high + 400)
    return y_vdd, y_gate, (x_q, y_high)


# ============================================================================
# Amplifier
# ============================================================================

def nand(name, a, b, y):
    return (Mos(name + "N", "n", 840, 150, [y, None, "VSS"], [a, b], body="VSS"),
            Mos(name + "P", "p", 840, 150, [y, "VDD", y], [a, b], body="VDD"))


def inverter(name, a, y, wp=840, wn=420):
    return (Mos(name + "N", "n", wn, 150, ["VSS", y], [a], body="VSS"),
            Mos(name + "P", "p", wp, 150, ["VDD", y], [a], body="VDD"))


def input_pair():
    """XIN1 (A, drain XP) and XIN2 (B, drain XN), fingers in pairs A B B A,
    with the two fingers of XTAIL at the ends.

    Each pair of fingers shares its drain, so both devices have their
    centroid on the axis. The XTAIL fingers stand where dummies would, so
    the outer XIN1 fingers keep a gate beside them and the diffusion runs on
    past them. A shorted dummy on TAIL would carry the whole TAIL diffusion
    a second time in Magic's extraction. XTAIL takes its SAE contacts on
    the SAB bus level, clear of the SAB bus that ends inside the B fingers.
    """
    strips, gates = ["VSS", "TAIL"], ["SAE"]
    for side in "ABBA":
        drain, gate = ("XP", "SA") if side == "A" else ("XN", "SAB")
        strips += [drain, "TAIL"]
        gates += [gate, gate]
    strips.append("VSS")
    gates.append("SAE")
    lengths = [150] + [300] * 8 + [150]
    widths = [2000] + [3000] * 8 + [2000]
    return Mos("XIN", "n", widths, lengths, strips, gates, levels={"SAE": 1})


SELECT_NETS = ["SIGN", "SIGNB", "MAG0", "MAG1", "MAG2"]
# G columns of the trim drivers, out from the inner S strip. Their ENB
# columns, 345 nm further out, fall beside or exactly on the select columns
# that rise to the same tracks.
DRIVER_COLUMNS = {0: 1355, 1: 3355, 2: 4610}
EDGE = 1000         # widest band to the amplifier edge, room for the supply spines


class Wiring:
    """Metal-2 verticals of the core, checked for spacing as they are drawn."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.columns = []

    def vertical(self, x, y1, y2, vias=(), via2=()):
        low, high = min(y1, y2) - 185, max(y1, y2) + 185
        for other, a, b in self.columns:
            if a < high + 140 and low < b + 140:
                assert abs(other - x) >= 420, (x, other)
        self.columns.append((x, low, high))
        self.canvas.stub(x, low, high)
        for y in vias:
            self.canvas.via1(x, y)
        for y in via2:
            self.canvas.via2(x, y)


def draw_amplifier(layout):
    canvas = Canvas(layout, "sense_bank_amp")
    wires = Wiring(canvas)
    select = [nand(f"XSELP{k}", f"MAG{k}", "SIGNB", f"ENP{k}") for k in (2, 1, 0)]
    select += [inverter("XIS", "SIGN", "SIGNB")]
    select += [nand(f"XSELN{k}", f"MAG{k}", "SIGN", f"ENN{k}") for k in (0, 1, 2)]
    width = 200 * -(-(row_width(select) + 2 * EDGE) // 200)
    axis = width // 2
    rails = []              # (net, y) of every metal-1 rail
    mirrored = lambda x: 2 * axis - x

    # ------------------------------------------------------------------
    # select row and the channel of trim enables above it
    # ------------------------------------------------------------------
    columns, channel, row_rails, top = device_row(
        canvas, select, axis - row_width(select) // 2, 0, SELECT_NETS)
    rails += list(row_rails.items())
    enable_y = {k: top + 500 + k * TRACK_PITCH for k in range(3)}
    enable_x = {}
    for x, low, high, net in columns:
        if net in channel.y:
            track = channel.y[net]
            canvas.stub(x, min(low, track - 185), max(high, track + 185))
            canvas.via2(x, track)
        else:
            track = enable_y[int(net[-1])]
            canvas.stub(x, low, track + 185)
            canvas.via2(x, track)
            enable_x.setdefault(net, []).append(x)
    track_start = {}
    for net, ty in channel.tracks:
        xs = [x for x, *_, n in columns if n == net]
        line(canvas, "met3", ty, min(xs) - 250, max(xs) + 250, 165)
        track_start[net] = min(xs)
    tracks = dict(channel.y)

    # ------------------------------------------------------------------
    # input pair with XTAIL at its ends, over the lines
    # ------------------------------------------------------------------
    pair = input_pair()
    pair_x = axis - pair.width // 2
    strip_x = lambda index: (pair_x + index * STRIP + STRIP // 2 + sum(pair.ls[:index]))
    x_tail_vss, x_inner = strip_x(0), strip_x(1)

    # ------------------------------------------------------------------
    # trim rows, XP side left and its mirror image right
    # ------------------------------------------------------------------
    # The inner S strip of each side lies under the outer TAIL strip of the
    # pair, and both reach the TAIL line through one contact.
    y_dev = enable_y[2] + 400 + 2860 + DRIVER_P_W + DRIVER_N_W
    y_tail = y_dev + max(TRIM1_W, TRIM2_W, TRIM4_W) + 310
    y_drain = y_tail + BUS_PITCH
    y_xn = y_drain + BUS_PITCH
    y_out = y_xn + BUS_PITCH
    y_core = y_out + 310
    trim = {}
    for side in "PN":
        canvas.reflect = axis if side == "N" else None
        trim[side] = draw_trim_side(canvas, x_inner, y_dev, y_tail, y_drain, enable_y, x_tail_vss)
        canvas.reflect = None
    trim["N"]["S"] = [mirrored(x) for x in trim["N"]["S"]]
    trim["N"]["D"] = [mirrored(x) for x in trim["N"]["D"]]
    for side in "PN":
        for bit, x in trim[side]["ENB"].items():
            enable_x.setdefault(f"EN{side}{bit}", []).append(x if side == "P" else mirrored(x))
    for net, xs in enable_x.items():
        line(canvas, "met3", enable_y[int(net[-1])], min(xs) - 250, max(xs) + 250, 165)

    # A trim column runs down from the tracks above its own, a select column
    # up to its own, so they meet between the tracks of the lower bit.
    select_x = {net: xs[0] for net, xs in enable_x.items()}
    for side in "PN":
        for bit, x in trim[side]["ENB"].items():
            x = x if side == "P" else mirrored(x)
            for other in range(bit, 3):
                dx = abs(x - select_x[f"EN{side}{other}"])
                assert dx >= 420 or (other == bit and (dx == 0 or dx >= 400)), (side, bit, dx)
    rails += trim["P"]["rails"]
    assert trim["P"]["outer"] - 300 >= 700 + 600

    # ------------------------------------------------------------------
    # input pair and NMOS latch pair, strips down to the lines
    # ------------------------------------------------------------------
    # Under the pair TAIL drops one pitch, out of the way of XP, which
    # otherwise ran over it alone there. The outer TAIL strips reach both
    # levels on the li straps that they share with the inner trim S strips.
    y_tail_pair = y_tail - BUS_PITCH
    lines = {"TAIL": y_tail_pair, "XP": y_drain, "XN": y_xn}
    pair_buses = place(canvas, pair, pair_x, y_core, flipped=True, rails=lines)
    latch_n1 = Mos("XLN1", "n", 2000, 300, ["XP", "OUTN", "XP"], ["OUTP", "OUTP"])
    latch_n2 = Mos("XLN2", "n", 2000, 300, ["XN", "OUTP", "XN"], ["OUTN", "OUTN"])
    # the outer drain strip of XLN1 (XLN2) stands on the shared D strip of
    # trim weights 1 and 2
    ln1_x = max(trim["P"]["D"]) - STRIP // 2
    assert pair_x - (ln1_x + latch_n1.width) >= 270
    ln2_x = mirrored(ln1_x) - latch_n2.width
    ln1 = place(canvas, latch_n1, ln1_x, y_core, flipped=True,
                rails={"XP": y_drain, "OUTN": y_out})
    ln2 = place(canvas, latch_n2, ln2_x, y_core, flipped=True,
                rails={"XN": y_drain, "OUTP": y_out})
    canvas.box("nsdm", ln1_x - 125, y_core - 125, ln2_x + latch_n2.width + 125, y_core + pair.w + 125)

    # XTAIL sources: a metal-1 strap down each VSS strip, then metal 2 to the
    # VSS rail of the trim drivers
    y_vss_rail = trim["P"]["rails"][1][1]
    # the strap stops short of the OUTP gate line of XLN1, which ends over it
    y_ln_gate = ln1[("gate", "OUTP")][0]
    strap = range(y_core + pair.w - pair.ws[0] + 200, y_ln_gate - 430 + 1, 360)
    for x in (x_tail_vss, mirrored(x_tail_vss)):
        canvas.box("met1", x - 160, y_out - 145, x + 160, max(strap) + 145)
        for y in strap:
            canvas.mcon(x, y)
        wires.vertical(x, y_out, y_vss_rail, vias=[y_out, y_vss_rail])

    # Latch columns of the left half, mirrored on the right. The OUTP gate
    # column stands between XLN1 and the pair, so the crossings stay short.
    x_outn, x_outp_gate = ln1_x - 30, pair_x - 250
    x_outp, x_outn_gate = mirrored(x_outn), mirrored(x_outp_gate)

    # Resets of XP, TAIL and XN in the PMOS row, whose columns land on the
    # lines. The TAIL column stands 1.6 um from the OUTN column, since beside
    # XLP1 it put 0.75 fF between TAIL and OUTN alone.
    x_rs3, x_rs5 = axis - 8500, axis - 7400
    x_reset = {"XP": x_rs3 + 660, "TAIL": x_rs5 + 660, "XN": mirrored(x_rs3 + 660)}

    # Lines: TAIL across, XP from the left trim row through the pair, XN
    # through the pair and right, where it steps down to the drain line of
    # the right trim row and XLN2, the mirror image of XP on the left
    trim_s = trim["P"]["S"] + trim["N"]["S"] + [x_reset["TAIL"]]
    line(canvas, "met1", y_tail, min(trim_s), x_inner)
    line(canvas, "met1", y_tail, mirrored(x_inner), max(trim_s))
    line(canvas, "met1", y_tail_pair, x_inner, mirrored(x_inner))
    xp_x = trim["P"]["D"] + pair_buses[("strip", "XP")][1] + ln1[("strip", "XP")][1] + [x_reset["XP"]]
    line(canvas, "met1", y_drain, min(xp_x), max(xp_x))
    step = max(xp_x) + 550
    xn_x = pair_buses[("strip", "XN")][1] + [step]
    line(canvas, "met1", y_xn, min(xn_x), max(xn_x))
    xn_x = trim["N"]["D"] + ln2[("strip", "XN")][1] + [step, x_reset["XN"]]
    line(canvas, "met1", y_drain, min(xn_x), max(xn_x))
    canvas.box("met1", step - 145, y_drain, step + 145, y_xn)
    line(canvas, "met1", y_out, x_outn, ln1[("strip", "OUTN")][1][0])
    line(canvas, "met1", y_out, x_outp, ln2[("strip", "OUTP")][1][0])

    # pair gates; XTAIL goes up to SAE beside the OUTN and OUTP resets
    y_sa, xs = pair_buses[("gate", "SA")]
    x_sa, x_sab = axis - 1300, axis + 1300
    line(canvas, "met1", y_sa, min(xs), max(xs))
    y_sab, xs = pair_buses[("gate", "SAB")]
    line(canvas, "met1", y_sab, min(xs), x_sab)
    y_ln_gate, xs = ln1[("gate", "OUTP")]
    line(canvas, "met1", y_ln_gate, min(xs), x_outp_gate)
    y_ln_gate, xs = ln2[("gate", "OUTN")]
    line(canvas, "met1", y_ln_gate, x_outn_gate, max(xs))
    y_tail_gate, tail_gates = pair_buses[("gate", "SAE")]

    # ------------------------------------------------------------------
    # PMOS row: latch pair, resets and equalizer, gates down
    # ------------------------------------------------------------------
    y_p = y_sab + BUS_PITCH + 405
    y_sae = y_p - 405
    # The shield of SAE stands two tracks below it, not one, because on the
    # next track it put 5.3 fF on SAE across the bank. OUTN crosses three
    # tracks below OUTP, since adjacent tracks coupled the two outputs by
    # 2.4 fF.
    y_shield_sae = y_sae - 2 * TRACK_PITCH
    y_cross_p = y_shield_sae - TRACK_PITCH
    y_cross_n = y_cross_p - 3 * TRACK_PITCH
    vdd_rail = y_p + 1500 + 310 + 500
    y_eqb = vdd_rail + 875
    rail = {"VDD": vdd_rail}
    x_rs1 = ln1_x + latch_n1.width + 270
    pmos = [
        # device, x of its left end
        (Mos("XRS3", "p", RESET_W, 150, ["VDD", "XP"], ["SAE"]), x_rs3),
        (Mos("XRS5", "p", RESET_W, 150, ["VDD", "TAIL"], ["SAE"]), x_rs5),
        (Mos("XLP1", "p", 1500, 300, ["OUTN", "VDD", "OUTN"], ["OUTP", "OUTP"]), ln1_x),
        (Mos("XRS1", "p", RESET_W, 150, ["OUTN", "VDD"], ["SAE"]), x_rs1),
        (Mos("XEQ", "p", 1000, 150, ["VDD", "SA", "SAB", "VDD"], ["EQB"] * 3), axis - 905),
        (Mos("XRS2", "p", RESET_W, 150, ["VDD", "OUTP"], ["SAE"]), mirrored(x_rs1) - 830),
        (Mos("XLP2", "p", 1500, 300, ["OUTP", "VDD", "OUTP"], ["OUTN", "OUTN"]), ln2_x),
        (Mos("XRS4", "p", RESET_W, 150, ["XN", "VDD"], ["SAE"]), mirrored(x_rs3) - 830),
    ]
    placed = {}
    for device, x0 in pmos:
        placed[device.name] = place(canvas, device, x0, y_p, rails=rail)
    p_left = min(x0 for _, x0 in pmos)
    p_right = max(x0 + device.width for device, x0 in pmos)
    canvas.box("psdm", p_left - 125, y_p - 125, p_right + 125, y_p + 1500 + 125)
    canvas.box("nwell", p_left - 400, y_p - 180, p_right + 400, vdd_rail + 385)
    vdd_strips = [x for buses in placed.values() for x in buses.get(("strip", "VDD"), (0, []))[1]]
    tap_rail(canvas, "VDD", p_left - 400, p_right + 400, vdd_rail - 205, vdd_rail + 205, vdd_strips)
    canvas.box("met1", 0, vdd_rail - 205, width, vdd_rail + 205)
    rails.append(("VDD", vdd_rail))

    # SAE to the resets, EQB to the equalizer. EQB runs above the row, away
    # from SAE, because the two bank-wide lines side by side put 18 fF on SAE.
    # Both are at the minimum width of metal 3.
    line(canvas, "met3", y_sae, 0, width, 150)
    line(canvas, "met3", y_eqb, 0, width, 150)
    for name in ("XRS5", "XRS3", "XRS1", "XRS2", "XRS4"):
        y, xs = placed[name][("gate", "SAE")]
        x = xs[0] - 400 if name in ("XRS5", "XRS3") else xs[0] + 400 if name == "XRS4" else xs[0]
        line(canvas, "met1", y, xs[0], x)
        canvas.via1(x, y)
        canvas.via2(x, y)
    y, xs = placed["XEQ"][("gate", "EQB")]
    line(canvas, "met1", y, min(xs), max(xs))
    wires.vertical(axis, y, y_eqb, vias=[y], via2=[y_eqb])

    # XTAIL up to the SAE vias of XRS1 and XRS2
    for x_gate, name in zip(tail_gates, ("XRS1", "XRS2")):
        y, xs = placed[name][("gate", "SAE")]
        line(canvas, "met1", y_tail_gate, x_gate, xs[0])
        wires.vertical(xs[0], y_tail_gate, y, vias=[y_tail_gate])

    # SA and SAB up to the equalizer
    y, xs = placed["XEQ"][("strip", "SA")]
    line(canvas, "met1", y, x_sa, max(xs))
    wires.vertical(x_sa, y_sa, y, vias=[y_sa, y])
    y, xs = placed["XEQ"][("strip", "SAB")]
    line(canvas, "met1", y, min(xs), x_sab)
    wires.vertical(x_sab, y_sab, y, vias=[y_sab, y])

    # XP, XN and TAIL up to their resets
    for name, net, y_line in (("XRS3", "XP", y_drain), ("XRS4", "XN", y_drain), ("XRS5", "TAIL", y_tail)):
        y, xs = placed[name][("strip", net)]
        assert xs[0] == x_reset[net]
        line(canvas, "met1", y, xs[0], xs[0])
        wires.vertical(xs[0], y_line, y, vias=[y_line, y])

    # latch pair: drains up, gates across
    y, xs = placed["XLP1"][("strip", "OUTN")]
    line(canvas, "met1", y, x_outn, max(xs))
    y_rs, xs_rs = placed["XRS1"][("strip", "OUTN")]
    line(canvas, "met1", y_rs, x_outn, xs_rs[0])
    y_lp_gate, xs = placed["XLP1"][("gate", "OUTP")]
    line(canvas, "met1", y_lp_gate, min(xs), x_outp_gate)
    wires.vertical(x_outp_gate, ln1[("gate", "OUTP")][0], y_lp_gate,
                   vias=[ln1[("gate", "OUTP")][0], y_lp_gate], via2=[y_cross_p])
    y, xs = placed["XLP2"][("strip", "OUTP")]
    line(canvas, "met1", y, min(xs), x_outp)
    y_rs, xs_rs = placed["XRS2"][("strip", "OUTP")]
    line(canvas, "met1", y_rs, xs_rs[0], x_outp)
    y_lp_gate, xs = placed["XLP2"][("gate", "OUTN")]
    line(canvas, "met1", y_lp_gate, x_outn_gate, max(xs))
    wires.vertical(x_outn_gate, y_cross_n, y_lp_gate,
                   vias=[ln2[("gate", "OUTN")][0], y_lp_gate], via2=[y_cross_n])
    line(canvas, "met3", y_cross_n, x_outn, x_outn_gate, 165)
    line(canvas, "met3", y_cross_p, x_outp_gate, x_outp, 165)

    # VDD shields beside both crossings, so that SAE couples to neither
    # output more than to the other
    shield_x1 = min(x_outp_gate, x_outn, x_outn_gate, x_outp) - 700
    shield_x2 = max(x_outp_gate, x_outn, x_outn_gate, x_outp) + 700
    for y_shield in (y_shield_sae, y_cross_n - TRACK_PITCH):
        line(canvas, "met3", y_shield, shield_x1, shield_x2, 165)
        canvas.via3(shield_x1 + 200, y_shield)
        canvas.box("met4", 465 - 165, y_shield - 165, shield_x1 + 365, y_shield + 165)

    # ------------------------------------------------------------------
    # SR latch and Q driver
    # ------------------------------------------------------------------
    y_row = y_eqb + 875
    y_row_vdd, y_land, q_pad = draw_latch_row(canvas, axis, y_row, x_outn, x_outp)
    rails += [("VSS", y_row), ("VDD", y_row_vdd)]
    wires.vertical(x_outn, y_out, y_land, vias=[y_out, placed["XLP1"][("strip", "OUTN")][0],
                                                placed["XRS1"][("strip", "OUTN")][0]],
                   via2=[y_cross_n])
    wires.vertical(x_outp, y_out, y_land, vias=[y_out, placed["XLP2"][("strip", "OUTP")][0],
                                                placed["XRS2"][("strip", "OUTP")][0]],
                   via2=[y_cross_p])
    top = y_row_vdd + 205

    # ------------------------------------------------------------------
    # supplies: full-width rails, spines at the edges
    # ------------------------------------------------------------------
    spine_x = {"VDD": 465, "VSS": width - 465}
    points = {"VDD": [], "VSS": []}
    for net, y in rails:
        canvas.box("met1", 0, y - 145, width, y + 145)
        canvas.stack(spine_x[net], y)
        points[net].append(y)
    for net, ys in points.items():
        x = spine_x[net]
        canvas.box("met4", x - 165, min(ys) - 165, x + 165, max(ys) + 165)

    # port positions
    ports = {
        "SA": ("met2", x_sa, (y_sa + y_sab) // 2 + BUS_PITCH),
        "SAB": ("met2", x_sab, (y_sa + y_sab) // 2 + BUS_PITCH),
        "SAE": ("met3", axis + 2000, y_sae),
        "EQB": ("met3", axis + 2000, y_eqb),
        "VDD": ("met1", axis, vdd_rail),
        "VSS": ("met1", axis, y_row),
        "Q": ("met3", *q_pad),
    }
    for net in SELECT_NETS:
        ports[net] = ("met3", track_start[net], tracks[net])
    return canvas.cell, width, top, ports


# ============================================================================
# Bank
# ============================================================================

def draw_bank(path):
    layout = db.Layout()
    layout.dbu = 0.001
    amp, width, height, ports = draw_amplifier(layout)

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

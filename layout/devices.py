# Device and via drawing for sky130A with klayout.db
import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "subcut": (81, 53), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """A cell with rectangle helpers in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Shifted:
    """A canvas seen through a vertical offset."""

    def __init__(self, canvas, dy):
        self.canvas, self.dy = canvas, dy

    def rect(self, name, x0, y0, x1, y1):
        self.canvas.rect(name, x0, y0 + self.dy, x1, y1 + self.dy)

    def square(self, name, x, y, size):
        self.canvas.square(name, x, y + self.dy, size)


def cut_positions(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    span = (count - 1) * pitch
    middle = (start + stop) / 2
    first = snap(middle - span / 2)
    return [round(first + index * pitch, 3) for index in range(count)]


# Via landings: the cut, its size, and the half width and half height of the
# metal below and above it
VIAS = {
    "via1": (0.15, ("met1", 0.16, 0.15), ("met2", 0.14, 0.165)),
    "via2": (0.2, ("met2", 0.14, 0.19), ("met3", 0.17, 0.17)),
    "via3": (0.2, ("met3", 0.17, 0.19), ("met4", 0.17, 0.17)),
    "mcon": (0.17, ("met1", 0.16, 0.15), None),
}


def via(canvas, cut, x, y):
    size, *metals = VIAS[cut]
    canvas.square(cut, x, y, size)
    for metal in metals:
        if metal:
            name, half_width, half_height = metal
            canvas.rect(name, x - half_width, y - half_height, x + half_width, y + half_height)


# MOS transistor
# Fingers are vertical poly over one horizontal diffusion. From the bottom up: the
# gate strap (poly bar, li and met1), the source strap, the diffusion and the
# drain strap, each strap in met1 across the whole cell, so a via can land on
# any of them at any x.
SD_END = 0.31
SD_MID = 0.33
GATE_STRAP = (-1.20, -0.90)
POLY_BAR = (-1.215, -0.885)
SOURCE_STRAP = (-0.70, -0.40)
NPC_BAND = (-1.235, -0.865)
MIN_CELL = 1.4


def mos_width(length, fingers):
    return 2 * SD_END + fingers * length + (fingers - 1) * SD_MID


def mos_cell_width(length, fingers, minimum=MIN_CELL):
    return max(mos_width(length, fingers), minimum)


def draw_mos(canvas, x0, width, length, fingers, minimum=MIN_CELL):
    """Draws the device in [x0, x0 + cell width], diffusion bottom at y = 0.

    Returns the strap boxes of gate, source and drain and the diffusion box.
    """
    cell = mos_cell_width(length, fingers, minimum)
    diff_width = mos_width(length, fingers)
    left = x0 + (cell - diff_width) / 2
    canvas.rect("diff", left, 0, left + diff_width, width)

    # poly fingers and the bar that joins them
    gates = [left + SD_END + index * (length + SD_MID) for index in range(fingers)]
    for gate in gates:
        canvas.rect("poly", gate, POLY_BAR[1], gate + length, width + 0.13)
    bar_left = min(gates[0], gates[0] + length / 2 - 0.165)
    bar_right = max(gates[-1] + length, gates[-1] + length / 2 + 0.165)
    canvas.rect("poly", bar_left, POLY_BAR[0], bar_right, POLY_BAR[1])
    gate_y = (POLY_BAR[0] + POLY_BAR[1]) / 2
    licons = cut_positions(bar_left + 0.05, bar_right - 0.05, 0.17, 0.34)
    for x in licons:
        canvas.square("licon", x, gate_y, 0.17)
    canvas.rect("li", licons[0] - 0.165, gate_y - 0.085, licons[-1] + 0.165, gate_y + 0.085)
    for x in cut_positions(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.36):
        canvas.square("mcon", x, gate_y, 0.17)
    strap_left, strap_right = x0 + 0.05, x0 + cell - 0.05
    canvas.rect("met1", strap_left, GATE_STRAP[0], strap_right, GATE_STRAP[1])

    # source and drain columns, sources even
    columns = [left + 0.145]
    for gate in gates[1:]:
        columns.append(gate - SD_MID / 2)
    columns.append(left + diff_width - 0.145)
    for index, x in enumerate(columns):
        for y in cut_positions(0.065, width - 0.065, 0.17, 0.34):
            canvas.square("licon", x, y, 0.17)
        canvas.rect("li", x - 0.085, -0.02, x + 0.085, width + 0.02)
        for y in cut_positions(0.0, width, 0.17, 0.36):
            canvas.square("mcon", x, y, 0.17)
        if index % 2 == 0:
            canvas.rect("met1", x - 0.115, SOURCE_STRAP[0], x + 0.115, width + 0.07)
        else:
            canvas.rect("met1", x - 0.115, -0.07, x + 0.115, width + 0.70)
    canvas.rect("met1", strap_left, SOURCE_STRAP[0], strap_right, SOURCE_STRAP[1])
    canvas.rect("met1", strap_left, width + 0.40, strap_right, width + 0.70)

    straps = {
        "g": (strap_left, strap_right, sum(GATE_STRAP) / 2),
        "s": (strap_left, strap_right, sum(SOURCE_STRAP) / 2),
        "d": (strap_left, strap_right, width + 0.55),
    }
    gate_span = (gates[0], gates[-1] + length)
    return straps, (left, left + diff_width), gate_span


def draw_ring(canvas, x0, y0, x1, y1, ptype):
    """Tap ring whose inner edge is the box (x0, y0, x1, y1)."""
    implant = "psdm" if ptype else "nsdm"
    t = 0.17
    boxes = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for box in boxes:
        canvas.rect("tap", *box)
        canvas.rect("li", *box)
    canvas.rect(implant, x0 - t - 0.125, y0 - t - 0.125, x1 + t + 0.125, y0 + 0.125)
    canvas.rect(implant, x0 - t - 0.125, y1 - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    canvas.rect(implant, x0 - t - 0.125, y0 - t - 0.125, x0 + 0.125, y1 + t + 0.125)
    canvas.rect(implant, x1 - 0.125, y0 - t - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    for y in (y0 - t / 2, y1 + t / 2):
        for x in cut_positions(x0 + 0.3, x1 - 0.3, 0.17, 0.51):
            canvas.square("licon", x, y, 0.17)
    for x in (x0 - t / 2, x1 + t / 2):
        for y in cut_positions(y0 + 0.3, y1 - 0.3, 0.17, 0.51):
            canvas.square("licon", x, y, 0.17)
    return y1 + t / 2


def draw_mim(canvas, x0, size, y0=0.0):
    """MIM capacitor with capm at (x0, y0) to (x0 + size, y0 + size).

    Both plates are brought out above it: the bottom plate on a met3 tab at the
    left, the top plate on met4 at the right down to a met3 pad.
    Returns (bottom pin x range, y) and (top pin x range, y), both on met3.
    """
    canvas = Shifted(canvas, y0)
    canvas.rect("capm", x0, 0, x0 + size, size)
    canvas.rect("met3", x0 - 0.14, -0.14, x0 + size + 0.14, size + 0.14)
    canvas.rect("met3", x0 - 0.14, -0.14, x0 + 0.6, size + 1.0)
    for x in cut_positions(x0 + 0.14, x0 + size - 0.14, 0.2, 0.4):
        for y in cut_positions(0.14, size - 0.14, 0.2, 0.4):
            canvas.square("via3", x, y, 0.2)
    canvas.rect("met4", x0 + 0.075, 0.075, x0 + size - 0.075, size - 0.075)
    pad_x = x0 + size - 0.45
    canvas.rect("met4", pad_x - 0.3, size - 0.5, pad_x + 0.5, size + 2.3)
    canvas.rect("met3", pad_x - 0.3, size + 1.5, pad_x + 0.5, size + 2.3)
    canvas.square("via3", pad_x, size + 2.05, 0.2)
    bottom = ((x0 + 0.03, x0 + 0.43), y0 + size + 0.75)
    top = ((pad_x - 0.13, pad_x + 0.33), y0 + size + 1.75)
    return bottom, top


def draw_poly_resistor(canvas, x0, length, width):
    """High-sheet poly resistor along x, body from x0 to x0 + length, y 0 to width.

    Returns the pin ranges of both heads on met1 and the drawn extent.
    """
    head = 2.08
    left, right = x0 - head, x0 + length + head
    canvas.rect("poly", left, 0, right, width)
    canvas.rect("polyres", x0, 0, x0 + length, width)
    canvas.rect("rpm", left - 0.2, -0.29, right + 0.2, width + 0.29)
    canvas.rect("npc", left - 0.095, -0.095, right + 0.095, width + 0.095)
    pins = []
    for start, stop in ((left, x0), (x0 + length, right)):
        inner = x0 if start == left else x0 + length
        slot_start = inner - 2.0 if start == left else inner
        for y in cut_positions(0.08, width - 0.08, 0.19, 0.40):
            canvas.rect("licon", slot_start, y - 0.095, slot_start + 2.0, y + 0.095)
        li_start = start if start == left else inner - 0.08
        li_stop = inner + 0.08 if start == left else stop
        canvas.rect("li", li_start, 0, li_stop, width)
        metal_start, metal_stop = start + 0.03, stop - 0.03
        for x in cut_positions(metal_start + 0.06, metal_stop - 0.06, 0.17, 0.36):
            for y in cut_positions(0.09, width - 0.09, 0.17, 0.36):
                canvas.square("mcon", x, y, 0.17)
        canvas.rect("met1", metal_start, 0.03, metal_stop, width - 0.03)
        pins.append(((metal_start + 0.2, metal_stop - 0.2), width / 2))
    return pins, (left, right)

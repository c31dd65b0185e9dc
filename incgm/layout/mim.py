# MIM primitive

import math

import klayout.db as db

LAYERS = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "Metal1": "Metal1.drawing",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "Via3": "Via3.drawing",
    "Metal4": "Metal4.drawing",
    "Via4": "Via4.drawing",
    "Metal5": "Metal5.drawing",
    "MIM": "MIM.drawing",
    "TopVia1": "TopVia1.drawing",
    "TopMetal1": "TopMetal1.drawing",
    "TopVia2": "TopVia2.drawing",
    "TopMetal2": "TopMetal2.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal2.pin": "Metal2.pin",
    "Metal3.pin": "Metal3.pin",
    "Metal4.pin": "Metal4.pin",
    "Metal5.pin": "Metal5.pin",
    "TopMetal1.pin": "TopMetal1.pin",
    "TopMetal2.pin": "TopMetal2.pin",
}


class Canvas:
    """A cell with the kit's layers, drawn in um."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*kit.layer(name)) for key, name in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def pin(self, layer, left, bottom, right, top, text):
        self.box(layer, left, bottom, right, top)
        self.box(f"{layer}.pin", left, bottom, right, top)
        self.label(f"{layer}.pin", (left + right) / 2, (bottom + top) / 2, text)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))


def via_positions(low, high, size, space):
    """Via origins centred in [low, high]; at least one where it fits."""
    count = max(0, math.floor((high - low + space) / (size + space) + 1e-9))
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    start = low + (high - low - used) / 2
    grid = 0.005
    start = round(start / grid) * grid
    return [round(start + i * (size + space), 6) for i in range(count)]


def mim(canvas, left, bottom, width, length, strap, tap=0.0):
    """One MIM with its Metal5 plate, TopVia1 column and TopMetal1 strap.

    tap > 0 extends the Metal5 plate below the MIM by that much and puts a row of Via4
    there, kept Mim_i off the MIM, for the bottom-plate connection on Metal4.
    """
    kit = canvas.kit
    rule = kit.rule
    right, top = left + width, bottom + length
    overhang = (strap - width) / 2
    canvas.box("MIM", left, bottom, right, top)

    # Bottom plate
    enclosure = rule("Mim_c")
    canvas.box("Metal5", left - enclosure, bottom - (tap or enclosure), right + enclosure, top + enclosure)

    # Top-plate vias, kept Mim_d inside the MIM and TV1_d inside the strap
    size, space = rule("TV1_a"), rule("TV1_b")
    inset_x = max(rule("Mim_d"), rule("TV1_d") - overhang)
    inset_y = max(rule("Mim_d"), rule("TV1_d"))
    for x in via_positions(left + inset_x, right - inset_x, size, space):
        for y in via_positions(bottom + inset_y, top - inset_y, size, space):
            canvas.box("TopVia1", x, y, x + size, y + size)
    canvas.box("TopMetal1", left - overhang, bottom, right + overhang, top)

    # Bottom-plate tap
    if tap:
        size, space, end = rule("Vn_a"), rule("Vn_b"), rule("Vn_c1")
        via_top = bottom - kit.magic_rules["Mim_i"]
        for x in via_positions(left - enclosure + end, right + enclosure - end, size, space):
            canvas.box("Via4", x, via_top - size, x + size, via_top)
    return (left, bottom, right, top)

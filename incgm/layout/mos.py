# Transistor rows

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..kit import snap, snap_up

KINDS = ("nmos", "pmos")


@dataclass(frozen=True)
class Row:
    """One Activ strip of fingers with shared diffusion, sizes in um."""
    kind: str                # "nmos" or "pmos": sg13_lv_nmos or sg13_lv_pmos
    finger_um: float         # W of each finger
    length_um: float         # L
    columns: tuple           # net of each diffusion column, left to right
    gates: tuple             # net of each finger's gate, left to right
    track_widths: tuple = () # (net, um) pairs: Metal2 straps the caller widens for their current

    @property
    def fingers(self):
        return len(self.gates)


@dataclass
class RowGeometry:
    box: db.DBox             # everything drawn, wells and implants included
    active: db.DBox
    tracks: dict             # net -> Metal2 strap; a net on both sides maps to the strap above
    well: db.DBox | None     # the NWell of a pmos row
    gate_tracks: dict = field(default_factory=dict)   # gate net -> Metal2 strap below


class Rules:
    """The row's dimensions, derived from the kit's rules and rounded to its grid."""

    def __init__(self, kit):
        rule = kit.rule
        self.grid = grid = kit.grid
        self.rule = rule
        self.contact = rule("Cnt_a")
        self.contact_space = rule("Cnt_b")
        self.contact_in_activ = rule("Cnt_c")
        self.contact_in_poly = rule("Cnt_d")
        self.poly_contact_to_activ = rule("Cnt_e")
        self.contact_to_gate = rule("Cnt_f")
        self.via = rule("V1_a")
        self.via_space = rule("V1_b")
        self.metal1_space = rule("M1_b")
        self.metal1_endcap = rule("M1_c1")
        self.via_endcap = rule("V1_c1")
        self.metal2_enclosure = rule("Mn_c")
        self.metal1_area = rule("M1_d")
        self.metal2_area = rule("Mn_d")
        # Metal2 endcap round Via1 (M2.c1) has no key in the rule file; the via endcaps stand in
        self.metal2_endcap = max(rule("V1_c1"), rule("Vn_c1"))

        # Metal1 over a contact column, wide enough for Via1 and its enclosure
        inset = max(rule("M1_c"), (rule("M1_a") - self.contact) / 2,
                    (self.via + 2 * rule("V1_c") - self.contact) / 2)
        self.metal_inset = snap_up(inset, grid)
        self.metal = round(self.contact + 2 * self.metal_inset, 6)
        self.via_inset = math.floor(round((self.metal - self.via) / 2 / grid, 6)) * grid

        # Diffusion beyond the outer gates: the drain extension, or room for a contact
        self.end = snap_up(max(rule("Act_c"), self.contact_in_activ + self.contact + self.contact_to_gate), grid)

        # Least W, L and Metal2 strap
        self.least_finger = snap_up(max(rule("Act_a"), self.contact + 2 * self.contact_in_activ), grid)
        self.least_length = snap_up(max(rule("Gat_a"), rule("Gat_a1"), rule("Gat_a2")), grid)
        self.least_track = snap_up(max(rule("Mn_a"), self.via + 2 * self.metal2_enclosure), grid)

    def gate_offset(self, length):
        """Gate contact's left edge from its finger's left edge, on the grid."""
        return round(math.floor(round((length - self.contact) / 2 / self.grid, 6)) * self.grid, 6)

    def column(self, length):
        """Diffusion between two gates: the contact clear of both, poly pads and Metal1 spaced."""
        rule = self.rule
        offset = self.gate_offset(length)
        pad = max(length, offset + self.contact + self.contact_in_poly) - min(0.0, offset - self.contact_in_poly)
        inner = max(self.contact + 2 * self.contact_to_gate, rule("Gat_b"),
                    rule("Gat_b") + pad - length, self.metal + self.metal1_space - length)
        return round(self.contact + 2 * snap_up((inner - self.contact) / 2, self.grid), 6)

    def track_space(self, first, second):
        """Metal2 space between two straps of these widths, for a long common run."""
        rule = self.rule
        widest = max(first, second)
        if widest >= rule("Mn_f_w"):
            return rule("Mn_f")
        if widest >= rule("Mn_e_w"):
            return rule("Mn_e")
        return rule("Mn_b")


def positions(low, high, size, space, grid):
    """Left edges of as many cuts as fit in [low, high], centred on the grid."""
    count = math.floor(round((high - low + space) / (size + space), 6))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + math.floor(round((high - low - used) / 2 / grid, 6)) * grid
    return [round(start + i * (size + space), 6) for i in range(count)]


def nets_in_order(names):
    return list(dict.fromkeys(names))


def on_grid(value, grid):
    return abs(snap(value, grid) - value) < 1e-9


def order(given, nets, side):
    """Strap order on one side: the row's nets by first appearance, or the caller's order."""
    if given is None:
        return nets_in_order(nets)
    given = list(given)
    if len(set(given)) != len(given):
        raise ValueError(f"the strap order {side} names a net twice: {given}")
    missing = [net for net in nets_in_order(nets) if net not in given]
    if missing:
        raise ValueError(f"the strap order {side} {given} lacks the row's nets {missing}")
    return given


def check(rules, row, named=()):
    if row.kind not in KINDS:
        raise ValueError(f"row kind {row.kind!r} is not one of {', '.join(KINDS)}")
    if not row.gates:
        raise ValueError("a row needs at least one gate")
    if len(row.columns) != len(row.gates) + 1:
        raise ValueError(f"a row of {len(row.gates)} gates needs {len(row.gates) + 1} diffusion columns, "
                         f"not {len(row.columns)}: columns {row.columns}, gates {row.gates}")
    for name, value, least in (("W", row.finger_um, rules.least_finger), ("L", row.length_um, rules.least_length)):
        if not on_grid(value, rules.grid):
            raise ValueError(f"{name} = {value} um is not on the kit's {rules.grid} um grid")
        if value < least - 1e-9:
            raise ValueError(f"{name} = {value} um is below the row's least {name} of {least} um")
    nets = set(row.columns) | set(row.gates) | set(named)
    for net, width in row.track_widths:
        if net not in nets:
            raise ValueError(f"track width for {net!r}, which is not a net of the row")
        if width < rules.least_track - 1e-9 or not on_grid(width, rules.grid):
            raise ValueError(f"track width {width} um for {net!r} is off the grid or below {rules.least_track} um")


def stack(nets, widths, start, rules, upward):
    """Straps of these nets, spaced by the rules, from `start` up or down: {net: (bottom, top)}."""
    spans, edge, previous = {}, start, None
    for net in nets:
        width = widths.get(net, rules.least_track)
        if previous is not None:
            edge += rules.track_space(previous, width) if upward else -rules.track_space(previous, width)
        edge = round(edge, 6)
        spans[net] = (edge, round(edge + width, 6)) if upward else (round(edge - width, 6), edge)
        edge = spans[net][1] if upward else spans[net][0]
        previous = width
    return spans


def shapes(kit, row, above=None, below=None):
    """Every box of the row with its Activ's lower-left at the origin, and its geometry there.

    above and below, when given, order the Metal2 straps on each side and may name nets that
    the row lacks: their places stay empty, so rows drawn side by side with the same orders
    and track widths put each net's strap at one height.
    """
    rules = Rules(kit)
    above, below = order(above, row.columns, "above"), order(below, row.gates, "below")
    check(rules, row, above + below)
    grid = rules.grid
    width_finger, length = row.finger_um, row.length_um
    column = rules.column(length)
    pitch = round(column + length, 6)
    drawn = []

    # Activ and the fingers' left edges
    fingers = [round(rules.end + i * pitch, 6) for i in range(row.fingers)]
    active = db.DBox(0, 0, round(fingers[-1] + length + rules.end, 6), width_finger)
    drawn.append(("Activ", active))

    # Contact columns, each at Cnt_f from the gate beside it
    contact_x = [round(fingers[0] - rules.contact_to_gate - rules.contact, 6)]
    contact_x += [round(left + length + rules.contact_to_gate, 6) for left in fingers]
    contact_y = positions(rules.contact_in_activ, width_finger - rules.contact_in_activ,
                          rules.contact, rules.contact_space, grid)
    column_bottom = round(contact_y[0] - rules.metal1_endcap, 6)
    for x in contact_x:
        for y in contact_y:
            drawn.append(("Cont", db.DBox(x, y, x + rules.contact, y + rules.contact)))

    # Gate contacts below the Activ, clear of it and of the columns' Metal1
    rule = rules.rule
    contact_top = min(-rules.poly_contact_to_activ, -(rule("Gat_d") + rules.contact_in_poly),
                      contact_y[0] - rules.contact_space,
                      column_bottom - rules.metal1_space - rules.metal1_endcap)
    contact_top = math.floor(round(contact_top / grid, 6)) * grid
    contact_bottom = round(contact_top - rules.contact, 6)
    gate_x = [round(left + rules.gate_offset(length), 6) for left in fingers]
    pad_bottom = round(contact_bottom - rules.contact_in_poly, 6)
    pad_top = round(contact_top + rules.contact_in_poly, 6)

    # Fingers with their pads, and poly straps between neighbours on one gate net
    finger_top = round(width_finger + rule("Gat_c"), 6)
    pads = []
    for left, x in zip(fingers, gate_x):
        drawn.append(("GatPoly", db.DBox(left, pad_bottom, left + length, finger_top)))
        pad = db.DBox(min(left, x - rules.contact_in_poly), pad_bottom,
                      max(left + length, x + rules.contact + rules.contact_in_poly), pad_top)
        pads.append(pad)
        drawn.append(("GatPoly", pad))
        drawn.append(("Cont", db.DBox(x, contact_bottom, x + rules.contact, contact_top)))
    for i in range(row.fingers - 1):
        if row.gates[i] == row.gates[i + 1]:
            drawn.append(("GatPoly", db.DBox(pads[i].right, pad_bottom, pads[i + 1].left, pad_top)))

    # Metal2 straps: diffusion nets above the fingers, gate nets below the gate contacts
    widths = dict(row.track_widths)
    above = stack(above, widths, finger_top, rules, upward=True)
    below = stack(below, widths, contact_bottom, rules, upward=False)
    above = {net: span for net, span in above.items() if net in row.columns}
    below = {net: span for net, span in below.items() if net in row.gates}

    def strap_vias(left, span):
        """Via1 heights in a strap, and their boxes over a Metal1 column at left."""
        bottom, top = span
        via_y = positions(bottom + rules.metal2_enclosure, top - rules.metal2_enclosure,
                          rules.via, rules.via_space, grid)
        via_x = round(left + rules.via_inset, 6)
        return via_y, [db.DBox(via_x, y, via_x + rules.via, y + rules.via) for y in via_y]

    # Metal1 of each column up to its own strap, with Via1 only there
    vias = []
    for x, net in zip(contact_x, row.columns):
        left = round(x - rules.metal_inset, 6)
        via_y, boxes = strap_vias(left, above[net])
        vias += boxes
        metal_top = round(via_y[-1] + rules.via + rules.via_endcap, 6)
        drawn.append(("Metal1", db.DBox(left, column_bottom, left + rules.metal, metal_top)))

    # Metal1 of each gate down to its own strap
    for x, net in zip(gate_x, row.gates):
        left = round(x - rules.metal_inset, 6)
        via_y, boxes = strap_vias(left, below[net])
        vias += boxes
        metal_top = round(contact_top + rules.metal1_endcap, 6)
        metal_bottom = min(via_y[0] - rules.via_endcap, metal_top - rules.metal1_area / rules.metal)
        metal_bottom = round(math.floor(round(metal_bottom / grid, 6)) * grid, 6)
        drawn.append(("Metal1", db.DBox(left, metal_bottom, left + rules.metal, metal_top)))
    drawn += [("Via1", via) for via in vias]

    # Straps over the row and past its outer vias by the endcap
    left = min(0.0, min(via.left for via in vias) - rules.metal2_endcap)
    right = max(active.right, max(via.right for via in vias) + rules.metal2_endcap)
    right = max(right, left + max(rules.metal2_area / width for width in [rules.least_track, *widths.values()]))
    left, right = math.floor(round(left / grid, 6)) * grid, math.ceil(round(right / grid, 6)) * grid
    tracks = {net: db.DBox(left, bottom, right, top) for net, (bottom, top) in above.items()}
    gate_tracks = {net: db.DBox(left, bottom, right, top) for net, (bottom, top) in below.items()}
    drawn += [("Metal2", box) for box in list(tracks.values()) + list(gate_tracks.values())]

    # pmos: pSD over the Activ and round the gates, NWell round the Activ
    well = None
    if row.kind == "pmos":
        implant = snap_up(max(rule("pSD_c"), rule("pSD_i"), rule("Cnt_g2") - rules.contact_in_activ), grid)
        drawn.append(("pSD", active.enlarged(implant, implant)))
        enclosure = snap_up(rule("NW_c"), grid)
        well = active.enlarged(enclosure, enclosure)
        drawn.append(("NWell", well))

    box = db.DBox()
    for _, shape in drawn:
        box += shape
    for net, strap in gate_tracks.items():
        tracks.setdefault(net, strap)
    return drawn, RowGeometry(box=box, active=active, tracks=tracks, well=well, gate_tracks=gate_tracks)


def moved(box, x, y):
    if box is None:
        return None
    return db.DBox(round(box.left + x, 6), round(box.bottom + y, 6), round(box.right + x, 6), round(box.top + y, 6))


def draw_row(canvas, row, x, y, above=None, below=None):
    """Draw the row with its Activ's lower-left corner at (x, y) um; strap orders as in shapes."""
    grid = canvas.kit.grid
    if not (on_grid(x, grid) and on_grid(y, grid)):
        raise ValueError(f"row origin ({x}, {y}) is not on the kit's {grid} um grid")
    drawn, geometry = shapes(canvas.kit, row, above, below)
    for layer, box in drawn:
        shifted = moved(box, x, y)
        canvas.box(layer, shifted.left, shifted.bottom, shifted.right, shifted.top)
    return RowGeometry(box=moved(geometry.box, x, y), active=moved(geometry.active, x, y),
                       tracks={net: moved(box, x, y) for net, box in geometry.tracks.items()},
                       well=moved(geometry.well, x, y),
                       gate_tracks={net: moved(box, x, y) for net, box in geometry.gate_tracks.items()})


def row_width(kit, row):
    """Width of the row's Activ, um."""
    return shapes(kit, row)[1].active.width()


def row_height(kit, row, above=None, below=None):
    """Height of everything the row draws, um."""
    return shapes(kit, row, above, below)[1].box.height()

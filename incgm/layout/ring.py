# Guard rings

import math
from dataclasses import dataclass

import klayout.db as db

from ..kit import snap_up
from .mos import positions

KINDS = ("ptap", "ntap")


@dataclass
class RingGeometry:
    outer: db.DBox           # everything drawn: the pSD of a ptap ring, the NWell of an ntap ring
    inner: db.DBox           # the opening of the ring's Activ and Metal1
    metal: list              # the Metal1 boxes of the four sides
    well: db.DBox | None     # the NWell of an ntap ring, over the ring and all inside it
    net: str = ""            # the net the caller ties the ring to


def sides(hole, outer):
    """Bottom, top, left and right boxes of the band between two boxes."""
    return [db.DBox(outer.left, outer.bottom, outer.right, hole.bottom),
            db.DBox(outer.left, hole.top, outer.right, outer.top),
            db.DBox(outer.left, hole.bottom, hole.left, hole.top),
            db.DBox(hole.right, hole.bottom, outer.right, hole.top)]


def grown(box, by):
    return db.DBox(round(box.left - by, 6), round(box.bottom - by, 6), round(box.right + by, 6), round(box.top + by, 6))


def outward(box, grid):
    """The box grown to the grid."""
    def down(value):
        return round(math.floor(round(value / grid, 6)) * grid, 6)

    def up(value):
        return round(math.ceil(round(value / grid, 6)) * grid, 6)

    return db.DBox(down(box.left), down(box.bottom), up(box.right), up(box.top))


def dimensions(kit, kind):
    """Ring width, the implant beyond its Activ, and its gap to the inner box."""
    rule, grid = kit.rule, kit.grid
    contact, in_activ = rule("Cnt_a"), rule("Cnt_c")

    # pSD of a ptap ring: round the Activ in PWell and over its contacts
    implant = snap_up(max(rule("pSD_c1"), rule("Cnt_g2") - in_activ), grid) if kind == "ptap" else 0.0

    # Width: one contact line in Activ and Metal1, the pSD no narrower than its rule
    inset = max(in_activ, (rule("Act_a") - contact) / 2, (rule("M1_a") - contact) / 2)
    if kind == "ptap":
        inset = max(inset, (rule("pSD_a") - 2 * implant - contact) / 2)
    inset = snap_up(inset, grid)
    width = round(contact + 2 * inset, 6)

    # Gap: Activ, poly and Metal1 spaces, contacts off the gates inside
    metal_space = rule("M1_e") if width >= rule("M1_e_w") else rule("M1_b")
    gaps = [rule("Act_b"), rule("Gat_d"), metal_space, rule("Cnt_f") - inset]
    if kind == "ptap":
        # pSD off the N+ Activ and the NFET gates inside
        gaps += [implant + rule("pSD_d"), implant + rule("pSD_j")]
    else:
        # N+ tie off the pSD of the PMOS rows inside
        gaps += [rule("pSD_d1"), rule("Cnt_g1") - inset]
    return width, inset, implant, snap_up(max(gaps), grid)


def keep_out(canvas, kind, inner, band):
    """Refuse a ring whose band already holds shapes it would short or crowd."""
    dbu = canvas.layout.dbu
    region = db.Region(band.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    layers = ["Activ", "GatPoly", "Cont", "Metal1", "pSD"] + (["NWell"] if kind == "ptap" else [])
    for layer in layers:
        found = db.Region(canvas.cell.begin_shapes_rec(canvas.index[layer])) & region
        if not found.is_empty():
            where = found.bbox().to_dtype(dbu)
            raise ValueError(f"the {kind} ring round {inner} would overlap {layer} drawn at {where}: "
                             f"its inner box must hold everything inside the ring")


def draw_ring(canvas, kind, inner, net):
    """A closed tap ring round `inner` (um), kept the kit's spacings off it; labels nothing."""
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"the {kind} ring needs a non-empty inner box, not {inner}")
    kit = canvas.kit
    rule, grid = kit.rule, kit.grid
    width, inset, implant, gap = dimensions(kit, kind)
    inner = outward(inner, grid)
    hole = grown(inner, gap)
    outside = grown(hole, width)
    keep_out(canvas, kind, inner, outside)

    # Activ and Metal1, side by side
    metal = sides(hole, outside)
    for box in metal:
        canvas.box("Activ", box.left, box.bottom, box.right, box.top)
        canvas.box("Metal1", box.left, box.bottom, box.right, box.top)

    # Contacts along the bottom and top, then the sides between them
    contact, space = rule("Cnt_a"), rule("Cnt_b")
    along = positions(outside.left + inset, outside.right - inset, contact, space, grid)
    for y in (outside.bottom + inset, hole.top + inset):
        for x in along:
            canvas.box("Cont", x, y, x + contact, y + contact)
    low = outside.bottom + inset + contact + space
    high = outside.top - inset - contact - space
    for x in (outside.left + inset, hole.right + inset):
        for y in positions(low, high, contact, space, grid):
            canvas.box("Cont", x, y, x + contact, y + contact)

    # ptap: pSD over the ring; ntap: NWell over the ring and all inside
    well = None
    if kind == "ptap":
        for box in sides(grown(hole, -implant), grown(outside, implant)):
            canvas.box("pSD", box.left, box.bottom, box.right, box.top)
        drawn = grown(outside, implant)
    else:
        enclosure = snap_up(rule("NW_e"), grid)
        well = grown(outside, enclosure)
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)
        drawn = well
    return RingGeometry(outer=drawn, inner=hole, metal=metal, well=well, net=net)
